"""Start-up from a discharged filter: OUT is not held; it sits on a loop filter's capacitor.

Two copies of the pump, each in a deck of its own with its own IREF source and control sources:
copy `c` on a capacitor to ground (a discharged filter, OUT at 0 V), copy `d` on a capacitor to
VDD (a filter charged to the rail). One deck a copy, because a copy's time steps are its own:
below the window, 1.5 to 3.5 us after the ramp while A3 slews, copy c's VBP rings (SG13G2
typical: 12-35 ns periods, up to 49 mV peak to peak within 20 ns; SKY130 typical: excursions of
100-170 mV about 200 ns apart), and in one deck copy d was solved at those steps too (measured,
typical: SG13G2 75 s for both in one deck against 34 + 17 s apart; SKY130 25 against 15 + 7 s).
The flow runs the copies as parts (glasp.jobs.Chunked), merged by merge_filter. In each deck
the supply ramps from 0 in RAMP_US with both sides off (the phase detector starts in its reset
state) and stays PRE_US; then copy c's up side and copy d's down side switch on and charge
(discharge) the filter towards mid-window, where a bench comparator switches the side off again
(the side is fully on until OUT is within a few CMP_MV of the target); after CHARGE_US both
sides are off for SETTLE_US. Then each copy's OUT is held at the voltage it reached (a track-
and-hold followed by a clamp of CLAMP_S siemens, both behavioural, enabled at one instant), and
with OUT held the up side is on for MEAS_US, then the down side for MEAS_US. The current the
pump drives into OUT (the clamp's plus the capacitor's, each through its own ammeter) at the end
of each is compared with a fresh operating point's at the same OUT
(glasp.benches.pump.fresh_current_ua).

startup_filter_err_pct = max over the copies and sides of |I_tran - I_op| / |I_op| x 100;
    a copy whose OUT was not in the window at the end of its charge phase, or whose held OUT is
    not, is a failing figure (inf) with its reason under `failures`, never a pass.
The current into the capacitor (its ammeter) against V(OUT) while copy c charges from 0 V
below the window's low edge, and while copy d discharges from the supply above its high edge,
is the second method of the floor bench (glasp.benches.pump.run_floor): floor_vs_filter
compares the least and the greatest of each with the DC sweep's at the same voltages.

Ideal elements (the capacitor with RS_OHM in series, the comparator, the track-and-hold, the
clamp) live in this deck only; the deck integrates with gear (trapezoidal rings on the PSP
gate charge, and a large capacitor needs the series resistance on SG13G2).
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import DIODE_MODEL, compliance_line, control_pins, window_points
from glasp.benches.ngspice import BenchError, dut_line, header, subckt_pins
from glasp.benches.pump import RAMP_US, _base, _control, _transient, fresh_current_ua
from glasp.kits import Kit

# Both sides off after the ramp, OUT of copy c near 0 V: the regulated pump measured here
# settles into its state below the window (IREF, lifted to its compliance during the ramp,
# 2.27 V at SKY130 typical, slews down through the reference loop's Miller capacitor while
# that loop chases OUT; the two bias nodes are within 10 mV of their final values 2.6 to 3.5 us
# after the ramp on SKY130, 2.4 to 2.7 us on SG13G2, 5 corners; then the sink's bias sits near
# the supply and the clamp holds the source's bias low). After 0.5 us the side switched on into a pump still
# on its way there (SKY130 typical: VBN 0.83 V, 93-98 uA below the window); after 5 us into the
# settled state (5.3 x I), the deepest one the regulation has to leave.
PRE_US = 5.0
CHARGE_US = 3.0         # one side on: 0 -> mid-window at half the pump current into 100 pF: 1.8 us
SETTLE_US = 2.0         # both sides off before OUT is held
HOLD_NS = 100.0         # OUT held, both off, before the up side is measured
# OUT held: the up side on, then the down side, each MEAS_US; the current is the mean over the
# last AVG_FRAC of each (the held currents settle within 1e-4 in 0.42 us, SKY130, 5 corners).
MEAS_US = 2.0
AVG_FRAC = 0.1
EDGE_NS = 1.0           # edges of the control enables and of the hold, but ...
EN_FALL_NS = 20.0       # ... the charging enable's fall: OUT sits at the comparator's target
#                         with the switches' gates between the rails when it falls; a 1 ns fall
#                         there made SG13G2's transient chatter at sub-picosecond steps (compact
#                         pump, typical: over 15 min of one core for 9.0 to 9.0003 us), a 20 ns
#                         fall passes it in seconds (measured)
# Largest time step: 5 ns gives the same held currents to 1e-7 and the same capacitor currents
# outside the window to 0.5 uA as 2 ns (SG13G2 typical); below the window OUT then moves up to
# 28 mV a step (SKY130, 5.3 x I into 100 pF), where the current is flat.
TMAX_NS = 5.0
CMP_MV = 5.0            # the comparator's width (tanh) around its target
RS_OHM = 1.0            # the filter capacitor's series resistance
TRACK_S = 1e-3          # track-and-hold: 1 pF tracked through 1 mS (1 ns)
HOLD_PF = 1.0
CLAMP_S = 1.0           # the clamp: 100 uA moves the held OUT by 0.1 mV
# The capacitor's current against V(OUT) leaves out the switch-on edge: the switch's charge and
# the source node's (PS) discharge into OUT peak at the end of the 1 ns edge (SKY130 typical:
# 917 uA against 539 uA DC; fast 1299 against 870) and are within 0.5 % of the DC current 0.7 ns
# later (both kits, typical, slow, fast).
SKIP_NS = 2.0
COPIES = {"c": ("up", "lo"), "d": ("dn", "hi")}    # copy -> (side that charges, edge it crosses)


def schedule_ns() -> dict[str, float]:
    """The deck's instants (ns): the side on (t_on) and off (t_off), OUT held (t_hold), the up
    side on (t_up), the down side on (t_dn), the end (t_stop)."""
    t_on = (RAMP_US + PRE_US) * 1e3
    t_off = t_on + CHARGE_US * 1e3
    t_hold = t_off + SETTLE_US * 1e3
    t_up = t_hold + HOLD_NS
    t_dn = t_up + MEAS_US * 1e3
    return {"t_on": t_on, "t_off": t_off, "t_hold": t_hold, "t_up": t_up, "t_dn": t_dn,
            "t_stop": t_dn + MEAS_US * 1e3}


def _gate(t0: float, t1: float | None, fall_ns: float = EDGE_NS) -> str:
    """PWL (ns) of a 0/1 enable that rises at `t0` (EDGE_NS) and falls at `t1` in `fall_ns`
    (stays on when None)."""
    pts = [(0.0, 0), (t0, 0), (t0 + EDGE_NS, 1)]
    if t1 is not None:
        pts += [(t1, 1), (t1 + fall_ns, 0)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"


def filter_deck(kit: Kit, c: Any, netlist: Path, top: str, pins: list[str], i_ua: float,
                cap_pf: float, target_v: float, tags: tuple[str, ...] = tuple(COPIES)
                ) -> list[str]:
    """The deck's lines (without the control block): supply ramp, the enables, the copies
    `tags` (of COPIES)."""
    t = schedule_ns()
    s = c.supply_v
    w = CMP_MV * 1e-3
    lines = header("start-up from a discharged filter", kit, c, netlist) + [
        f"VDD vdd 0 PWL(0 0 {RAMP_US:g}u {s:g})", "VSS vss 0 0", DIODE_MODEL,
        ".options method=gear",
        f"VEN en 0 {_gate(t['t_on'], t['t_off'], EN_FALL_NS)}",
        f"VHE hen 0 {_gate(t['t_hold'], None)}",
        f"VMU mu 0 {_gate(t['t_up'], t['t_dn'])}", f"VMD md 0 {_gate(t['t_dn'], None)}"]
    for tag in tags:
        side = COPIES[tag][0]
        out = f"out_{tag}"
        sense = "1-" if side == "up" else "1+"    # on below the target (up), above it (down)
        charge = f"v(en)*0.5*({sense}tanh((v({out})-{target_v:.9g})/{w:g}))"
        on = {"up": f"({charge}+v(mu))" if side == "up" else "v(mu)",
              "dn": f"({charge}+v(md))" if side == "dn" else "v(md)"}
        nodes = {"VDD": "vdd", "VSS": "vss", "IREF": f"iref_{tag}", "OUT": out}
        for p in control_pins(pins):
            node = f"{p.lower()}_{tag}"
            nodes[p] = node
            high = p.upper() in ("UP", "DN")
            level = on["up" if p.upper().startswith("UP") else "dn"]
            lines.append(f"B{p}_{tag} {node} 0 V=v(vdd)*" + (level if high else f"(1-{level})"))
        lines += [f"IREF_{tag} vdd iref_{tag} {i_ua:g}u",
                  compliance_line(f"iref_{tag}", tag=f"_{tag}"),
                  dut_line(f"DUT_{tag}", netlist, top, {p: nodes[p.upper()] for p in pins}),
                  f"VAM_{tag} {out} am_{tag} 0", f"RS_{tag} am_{tag} cn_{tag} {RS_OHM:g}",
                  f"CF_{tag} cn_{tag} {'0' if side == 'up' else 'vdd'} {cap_pf:g}p",
                  f"BTH_{tag} 0 h_{tag} I={TRACK_S:g}*(v({out})-v(h_{tag}))*(1-v(hen))",
                  f"CH_{tag} h_{tag} 0 {HOLD_PF:g}p", f"RH_{tag} h_{tag} 0 1e15",
                  f"VCL_{tag} {out} k_{tag} 0",
                  f"BCL_{tag} k_{tag} 0 I={CLAMP_S:g}*(v(k_{tag})-v(h_{tag}))*v(hen)"]
    return lines


def _mean(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> float:
    """The time average of `x` over [t0, t1] (s) by the trapezoid rule on the solver's points."""
    k = (t >= t0) & (t <= t1)
    if k.sum() < 2:
        raise BenchError(f"no time points in [{t0:.4g}, {t1:.4g}] s to average")
    return float(np.trapezoid(x[k], t[k]) / (t[k][-1] - t[k][0]))


def crossing_time(t: np.ndarray, v: np.ndarray, t0: float, edge_v: float,
                  rising: bool) -> float | None:
    """The first time (s) at or after `t0` that `v` reaches `edge_v` (V) from below (`rising`)
    or from above, linearly interpolated; None when it never does."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero(t >= t0)[0]
    if not len(k):
        return None
    t, v = t[k], v[k]
    past = v >= edge_v if rising else v <= edge_v
    hit = np.nonzero(past)[0]
    if not len(hit):
        return None
    j = int(hit[0])
    if j == 0 or v[j] == v[j - 1]:
        return float(t[j])
    return float(t[j - 1] + (edge_v - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def reach(t_s: np.ndarray, v: np.ndarray, t_on_s: float, t_off_s: float, v_held: float,
          lo_v: float, hi_v: float, side: str) -> tuple[float | None, list[str]]:
    """Whether a copy charged its filter into the window [`lo_v`, `hi_v`] V: (the time, s, OUT
    `v` first reached the window's edge after `t_on_s` (the low edge rising for `side` up, the
    high edge falling for dn; None when never), the reasons it did not: no crossing before
    `t_off_s`, OUT outside the window at `t_off_s`, or the held OUT `v_held` outside it ([]
    when it did))."""
    edge_v = lo_v if side == "up" else hi_v
    t_win = crossing_time(t_s, v, t_on_s, edge_v, side == "up")
    why = []
    if t_win is None or t_win > t_off_s:
        why.append(f"OUT never crossed the window's edge {edge_v} V in the "
                   f"{(t_off_s - t_on_s) * 1e6:g} us charge phase")
    v_off = float(np.interp(t_off_s, t_s, v))
    for what, x in (("at the end of the charge phase", v_off), ("held", v_held)):
        if not lo_v <= x <= hi_v:
            why.append(f"OUT {what} {x:.4f} V, outside the window [{lo_v}, {hi_v}] V")
    return t_win, why


def filter_err_pct(per: dict[str, dict[str, Any]]) -> float:
    """The row figure: the largest `err_pct` over the copies' sides (%), inf when a copy did not
    reach the window (its `reached` false) or has no side measured."""
    errs = []
    for q in per.values():
        if not q.get("reached") or not q.get("sides"):
            return float("inf")
        errs += [s["err_pct"] for s in q["sides"].values()]
    return max(errs) if errs else float("inf")


def run_filter_copy(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
                    cap_pf: float, tag: str, i_ua: float = 100.0,
                    window_v: float | None = None) -> dict[str, Any]:
    """Copy `tag` of COPIES (c: from 0 V with the up side, d: from the supply with the down
    side) of the filter bench in a deck of its own in `run_dir`, the filter capacitor `cap_pf`
    pF: {"record": the run's record, "copy": the time from switch-on to the window's edge
    (t_window_us, None when never), OUT at the end of the charge phase and held, the held up
    and down currents against fresh operating points (`sides`), `reached`, `failure`;
    "charge": the capacitor's current against V(OUT) outside the window (charge_<tag>_out_v,
    _i_ua, the side's current into OUT and out of it, and _t_s, _vbn_v, _vbp_v, in time order
    from SKIP_NS after the switch-on edge) and its least and greatest (filter_iup_below_min_ua
    ... filter_idn_above_max_ua); "failures": why the copy failed, as the merged result words
    it ([] when it did not)} (merge_filter joins the copies). As information, the copy also
    gives the last OUT (over_2i_until_v) and time after switch-on (over_2i_for_us) at which the
    capacitor still took more than twice the pump current."""
    if not cap_pf > 0:
        raise BenchError(f"filter capacitor {cap_pf} pF: not a capacitance")
    if tag not in COPIES:
        raise BenchError(f"filter copy {tag!r}: not one of {sorted(COPIES)}")
    side = COPIES[tag][0]
    c, window_v, res = _base(kit, corner, netlist, "filter", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    pts = window_points(c.supply_v, window_v)
    sch = schedule_ns()
    lines = filter_deck(kit, c, netlist, top, pins, i_ua, cap_pf, pts["mid"], (tag,))
    lines += _control(f"tran {EDGE_NS / 10:g}n {sch['t_stop']:g}n 0 {TMAX_NS:g}n",
                      f"wrdata filter.dat v(out_{tag}) i(vam_{tag}) i(vcl_{tag}) v(h_{tag}) "
                      f"v(xdut_{tag}.vbn) v(xdut_{tag}.vbp) v(vdd) v(tmeas)")
    run_dir = Path(run_dir)
    d, t = _transient(kit, lines, run_dir, "filter", sch["t_stop"])
    ts = {k: v * 1e-9 for k, v in sch.items()}
    sign = 1.0 if side == "up" else -1.0        # the side's own current is positive
    v = d[f"v(out_{tag})"]
    i_into = (d[f"i(vam_{tag})"] + d[f"i(vcl_{tag})"]) * 1e6     # the pump's, into OUT
    v_held = float(np.interp(ts["t_up"], t, d[f"v(h_{tag})"]))
    q: dict[str, Any] = {"side": side, "v_start": float(np.interp(ts["t_on"], t, v)),
                         "v_end_charge": float(np.interp(ts["t_off"], t, v)),
                         "v_held": v_held, "sides": {}}
    t_win, why = reach(t, v, ts["t_on"], ts["t_off"], v_held, pts["lo"], pts["hi"], side)
    q["t_window_us"] = None if t_win is None else (t_win - ts["t_on"]) * 1e6
    q["reached"] = not why
    q["failure"] = "; ".join(why)
    failures = [f"copy {tag} ({side} side from {'0 V' if side == 'up' else 'the supply'}): {m}"
                for m in why]
    if not why:
        for s_side, (t0, t1) in (("up", (ts["t_up"], ts["t_dn"])),
                                 ("dn", (ts["t_dn"], ts["t_stop"]))):
            a = t1 - AVG_FRAC * (t1 - t0)
            i_tr = _mean(t, i_into, a, t1)
            v_at = _mean(t, v, a, t1)
            i_op = fresh_current_ua(kit, netlist, corner, i_ua, v_at, top, s_side,
                                    run_dir / f"fresh_{tag}_{s_side}")
            q["sides"][s_side] = {"out_v": v_at, "i_tran_ua": i_tr, "i_op_ua": i_op,
                                  "err_pct": 100 * abs(i_tr - i_op) / abs(i_op)
                                  if i_op else float("inf")}
    # the capacitor's current outside the window while the side charges it
    out_side = v <= pts["lo"] + 1e-9 if side == "up" else v >= pts["hi"] - 1e-9
    k = (t >= ts["t_on"] + (EDGE_NS + SKIP_NS) * 1e-9) & (t <= ts["t_off"]) & out_side
    i_cap = sign * d[f"i(vam_{tag})"][k] * 1e6
    charge = {f"charge_{tag}_t_s": t[k].tolist(), f"charge_{tag}_out_v": v[k].tolist(),
              f"charge_{tag}_i_ua": i_cap.tolist(),
              f"charge_{tag}_vbn_v": d[f"v(xdut_{tag}.vbn)"][k].tolist(),
              f"charge_{tag}_vbp_v": d[f"v(xdut_{tag}.vbp)"][k].tolist()}
    # information: how far into the window the side still drove over twice the pump current
    k_all = (t >= ts["t_on"] + (EDGE_NS + SKIP_NS) * 1e-9) & (t <= ts["t_off"])
    over = np.nonzero(sign * d[f"i(vam_{tag})"][k_all] * 1e6 > 2 * i_ua)[0]
    q["over_2i_until_v"] = float(v[k_all][over[-1]]) if len(over) else None
    q["over_2i_for_us"] = (float(t[k_all][over[-1]]) - ts["t_on"]) * 1e6 if len(over) \
        else None
    name = "filter_iup_below" if side == "up" else "filter_idn_above"
    charge[f"{name}_min_ua"] = float(i_cap.min()) if len(i_cap) else None
    charge[f"{name}_max_ua"] = float(i_cap.max()) if len(i_cap) else None
    res.update({"sim_supply_v": float(d["v(vdd)"][-1]), "sim_temp_c": float(d["v(tmeas)"][0]),
                "cap_pf": cap_pf, "rs_ohm": RS_OHM, "target_v": pts["mid"],
                "window_lo_v": pts["lo"], "window_hi_v": pts["hi"],
                "schedule_ns": sch, "tmax_ns": TMAX_NS})
    return {"tag": tag, "record": res, "copy": q, "charge": charge, "failures": failures}


def merge_filter(parts: list[dict[str, Any]]) -> dict[str, Any]:
    """The filter bench's result from its copies (run_filter_copy, one each of COPIES in any
    order): the record (the first copy's, with each copy's simulated supply and temperature
    under `copy_records`), `copies`, the charge figures of both, `failures` (one string, ""
    when none: the summary keeps it), startup_filter_err_pct (filter_err_pct). A copy missing
    or doubled is a BenchError."""
    tags = sorted(p["tag"] for p in parts)
    if tags != sorted(COPIES):
        raise BenchError(f"filter bench: copies {tags}, expected one each of {sorted(COPIES)}")
    by = {p["tag"]: p for p in parts}
    res = dict(by[next(iter(COPIES))]["record"])
    per: dict[str, dict[str, Any]] = {}
    failures: list[str] = []
    for tag in COPIES:
        p = by[tag]
        res.update(p["charge"])
        per[tag] = p["copy"]
        failures += p["failures"]
    res.update({"copies": per, "failures": "; ".join(failures),
                "copy_records": {t: {"sim_supply_v": by[t]["record"]["sim_supply_v"],
                                     "sim_temp_c": by[t]["record"]["sim_temp_c"]}
                                 for t in COPIES},
                "startup_filter_err_pct": filter_err_pct(per)})
    return res


def floor_filter_table(filt: dict[str, Any], floor: dict[str, Any]) -> dict[str, Any]:
    """The filter bench's capacitor current outside the window against the floor bench's DC
    sweep at the same voltages: per side (`up`: copy c below the window against iup_below_ua;
    `dn`: copy d above it against idn_above_ua) the transient's least and greatest current (uA)
    and the DC sweep's least and greatest over the transient's samples (interpolated at their
    voltages), the voltages covered, the sample count; a side with no sample inside the DC
    sweep's range (or a record without its sweeps) has `samples` 0 and no figures."""
    out: dict[str, Any] = {}
    for side, tag, vk, ik in (("up", "c", "out_below_v", "iup_below_ua"),
                              ("dn", "d", "out_above_v", "idn_above_ua")):
        v_tr = np.asarray(filt.get(f"charge_{tag}_out_v", []), float)
        i_tr = np.asarray(filt.get(f"charge_{tag}_i_ua", []), float)
        v_dc = np.asarray(floor.get(vk, []), float)
        i_dc = np.asarray(floor.get(ik, []), float)
        o = np.argsort(v_dc)
        k = ((v_tr >= v_dc.min() - 1e-6) & (v_tr <= v_dc.max() + 1e-6)
             if len(v_dc) and len(v_dc) == len(i_dc) and len(v_tr) == len(i_tr)
             else np.zeros(len(v_tr), bool))
        row: dict[str, Any] = {"samples": int(k.sum())}
        if k.sum():
            at = np.interp(v_tr[k], v_dc[o], i_dc[o])
            row.update({"v_from": float(v_tr[k].min()), "v_to": float(v_tr[k].max()),
                        "tran_min_ua": float(i_tr[k].min()), "tran_max_ua": float(i_tr[k].max()),
                        "dc_min_ua": float(at.min()), "dc_max_ua": float(at.max())})
        out[side] = row
    return out


def floor_vs_filter(filt: dict[str, Any], floor: dict[str, Any], tol_rel: float) -> list[str]:
    """The floor bench's second method ([] = agree): on each side (floor_filter_table) the
    transient's least current within `tol_rel` of the DC sweep's least at the same voltages, and
    its greatest within `tol_rel` of the DC's greatest (relative to the DC figure). A side the
    transient did not cover is a disagreement (the check could not run)."""
    out = []
    names = {"up": "up current below the window (copy c from 0 V)",
             "dn": "down current above the window (copy d from the supply)"}
    for side, row in floor_filter_table(filt, floor).items():
        if row["samples"] < 2:
            out.append(f"{names[side]}: {row['samples']} transient samples outside the window "
                       "and inside the DC sweep (or no sweep recorded): no comparison")
            continue
        for what in ("min", "max"):
            tr, dc = row[f"tran_{what}_ua"], row[f"dc_{what}_ua"]
            if not abs(tr - dc) <= tol_rel * abs(dc):
                out.append(f"{names[side]}: {'least' if what == 'min' else 'greatest'} "
                           f"{tr:.2f} uA in the transient vs {dc:.2f} uA on the DC sweep over "
                           f"{row['v_from']:.3f}-{row['v_to']:.3f} V (tolerance "
                           f"{100 * tol_rel:g} % of the DC figure)")
    return out
