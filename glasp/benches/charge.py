"""Charge bench: an independent cross-check of the DC figures by integrating pulse charge.

Three copies of the pump in one transient, each with OUT held (ideal source through 1 ohm, so
a stiff source does not force tiny time steps) at the window's low edge, middle and high edge.
Time slots of SLOT_NS each: idle, up for T1, up for T2, down for T1, down for T2, the pulse
starting PULSE_AT_NS into its slot (>= 60 ns left for the bias to settle after each pulse).

Charge from a pulse of width T is I*T plus a fixed charge (bias kick, charge sharing), so:
  I        = (Q(T2) - Q(T1)) / (T2 - T1)          (DC-equivalent current; idle leakage cancels)
  Q_fixed  = Q(T1) - Q_idle - I*T1                (reported on its own, in fC)
A run that stopped before tstop is an error, never a number.
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import (CONTROLS, DIODE_MODEL, compliance_line, control_pins,
                              window_points)
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, subckt_pins,
                                   used_record)
from glasp.kits import Kit

# The pulse current still settles 40 ns into a pulse: SG13G2 at the slow corner and 50 uA, the
# down current is 0.16 uA above its final value at 40 ns and decays with ~9 ns (measured), which
# put a 40/80 ns pair 0.08 pp off the DC mismatch. From 60 ns on the tail is below 0.02 uA.
SLOT_NS = 190.0
PULSE_AT_NS = 5.0
T1_NS, T2_NS = 60.0, 120.0
EDGE_NS = 0.1
# Largest time step. Measured against 0.05 ns (SKY130 slow schematic, SG13G2 typical extracted):
# currents within 0.0005 uA, fixed charge within 0.3 fC, 3x faster on SG13G2's extracted netlist.
# The PWL breakpoints still resolve every edge.
TMAX_NS = 0.2
HOLD_R_OHM = 1.0
SLOTS = ("idle", "up1", "up2", "dn1", "dn2")
POINTS = ("lo", "mid", "hi")
# The cross-check's tolerances are the block's (the `crosschecks:` section of its spec, with
# their reasons; glasp.crosscheck.limits): the caller passes them to crosscheck().
RECORD_KEYS = ("kit", "corner", "supply_v", "temp_c", "i_target_ua", "window_v")


def _pwl(high: float, low: float, slots: tuple[str, ...], active_low: bool,
         slot_ns: float = SLOT_NS, widths_ns: tuple[float, float] = (T1_NS, T2_NS)) -> str:
    """PWL text of a control that is active during the pulses of `slots` (50 % points exact),
    each slot `slot_ns` long."""
    idle, act = (high, low) if active_low else (low, high)
    pts = [(0.0, idle)]
    for name in slots:
        t_on = SLOTS.index(name) * slot_ns + PULSE_AT_NS
        width = widths_ns[0] if name.endswith("1") else widths_ns[1]
        for t, val in ((t_on - EDGE_NS / 2, idle), (t_on + EDGE_NS / 2, act),
                       (t_on + width - EDGE_NS / 2, act), (t_on + width + EDGE_NS / 2, idle)):
            pts.append((t, val))
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"


def charge_deck(kit: Kit, netlist: Path, corner: str, i_ua: float, window_v: float,
                top: str, slot_ns: float = SLOT_NS, extra: list[str] | None = None,
                widths_ns: tuple[float, float] = (T1_NS, T2_NS), tmax_ns: float = TMAX_NS,
                points: tuple[str, ...] = POINTS, probes: tuple[str, ...] = ()) -> str:
    """The transient deck text; writes q.dat (time, one hold-source current per OUT point of
    `points`, a copy each, and the voltage of each of the block's internal nodes `probes` in
    each copy: v(xdut_<point>.<node>)). The control pins are driven as the block has them
    (glasp.benches.dc.CONTROLS); `extra` lines (e.g. nodesets of the copies XDUT_lo, XDUT_mid,
    XDUT_hi) go into the deck."""
    c = corner_of(kit, corner)
    s = c.supply_v
    pts = window_points(s, window_v)
    tstop = len(SLOTS) * slot_ns
    pins = subckt_pins(netlist, top)
    ctl = control_pins(pins)
    lines = header("charge bench", kit, c, netlist) + [
        ".options method=gear", f"VDD vdd 0 {s:g}", "VSS vss 0 0", DIODE_MODEL,
        *(f"V{pin} {pin.lower()} 0 "
          f"{_pwl(s, 0.0, (side + '1', side + '2'), not high, slot_ns, widths_ns)}"
          for pin in ctl for side, high in [CONTROLS[pin]])]
    for p in points:
        nodes = {"VDD": "vdd", "VSS": "vss", "IREF": f"iref_{p}", "OUT": f"out_{p}",
                 **{pin: pin.lower() for pin in ctl}}
        lines += [f"IREF_{p} vdd iref_{p} {i_ua:g}u", compliance_line(f"iref_{p}", tag=f"_{p}"),
                  f"RH_{p} out_{p} hold_{p} {HOLD_R_OHM:g}",
                  f"VH_{p} hold_{p} 0 {pts[p]:.9g}", dut_line(f"DUT_{p}", netlist, top, nodes)]
    amm = " ".join(f"i(VH_{p})" for p in points)
    amm += "".join(f" v(xdut_{p}.{n})" for p in points for n in probes)
    lines += list(extra or [])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {EDGE_NS / 10:g}n {tstop:g}n 0 {tmax_ns:g}n",
              f"wrdata q.dat {amm} v(vdd) v(tmeas) {probe_vectors(kit)}", ".endc", ".end", ""]
    return "\n".join(lines)


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoidal integral of y(t) from a to b (linear interpolation at the ends)."""
    cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)])
    return float(np.interp(b, t, cum) - np.interp(a, t, cum))


def point_charges(t: np.ndarray, i_a: np.ndarray, slot_ns: float = SLOT_NS,
                  widths_ns: tuple[float, float] = (T1_NS, T2_NS)) -> dict[str, float]:
    """Currents in uA, fixed charges in fC and signed mismatch in % of one held OUT point.

    `i_a` is the current in A into the held OUT node (up positive); slots `slot_ns` long.
    """
    q = {name: integral(t, i_a, k * slot_ns * 1e-9, (k + 1) * slot_ns * 1e-9)
         for k, name in enumerate(SLOTS)}
    t1_ns, t2_ns = widths_ns
    dt = (t2_ns - t1_ns) * 1e-9
    iup = (q["up2"] - q["up1"]) / dt
    idn = (q["dn1"] - q["dn2"]) / dt
    qf_up = q["up1"] - q["idle"] - iup * t1_ns * 1e-9
    qf_dn = -(q["dn1"] - q["idle"]) - idn * t1_ns * 1e-9
    return {"iup_ua": iup * 1e6, "idn_ua": idn * 1e6,
            "mismatch_signed_pct": 100.0 * (iup - idn) / ((iup + idn) / 2),
            "q_fixed_up_fc": qf_up * 1e15, "q_fixed_dn_fc": qf_dn * 1e15,
            "q_idle_fc": q["idle"] * 1e15,
            "iup_q_over_t_ua": (q["up1"] - q["idle"]) / (t1_ns * 1e-9) * 1e6}


PROBE_WINDOW_NS = 2.0     # the probes' step: the first 2 ns of each pulse (the INL row's 2 ns)


def pulse_steps_mv(t: np.ndarray, v: np.ndarray, out_v: float, slot_ns: float = SLOT_NS,
                   window_ns: float = PROBE_WINDOW_NS) -> dict[str, float]:
    """{slot: the largest |v - out_v| (mV) from the slot's pulse start to `window_ns` later}
    for the pulses up1 and dn1 (time `t` in s)."""
    out = {}
    for name in ("up1", "dn1"):
        t_on = (SLOTS.index(name) * slot_ns + PULSE_AT_NS) * 1e-9
        k = (t >= t_on) & (t <= t_on + window_ns * 1e-9)
        if not np.any(k):
            raise BenchError(f"no time point in the first {window_ns} ns of pulse {name}")
        out[name] = float(np.max(np.abs(np.asarray(v)[k] - out_v)) * 1e3)
    return out


def check_tstop(t: np.ndarray, tstop_s: float) -> None:
    """BenchError unless the transient's time axis reaches tstop (a cut-short run is no result)."""
    if len(t) < 100 or not np.all(np.diff(t) > 0) or t[-1] < tstop_s * (1 - 1e-9):
        end = t[-1] if len(t) else float("nan")
        raise BenchError(f"transient stopped at {end:.4g} s, before tstop {tstop_s:.4g} s "
                         f"({len(t)} points): not a result")


def run_charge(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
               i_ua: float = 100.0, window_v: float | None = None,
               slot_ns: float = SLOT_NS, extra: list[str] | None = None,
               widths_ns: tuple[float, float] = (T1_NS, T2_NS),
               tmax_ns: float = TMAX_NS, points: tuple[str, ...] = POINTS,
               probes: tuple[str, ...] = ()) -> dict[str, Any]:
    """Charge bench on `netlist` at `corner`: currents (uA), mismatch (%), fixed charge (fC).

    IREF is `i_ua` uA; OUT is held at `window_v` V (default the kit's) from either rail and mid.
    `points` holds, at the window's low edge, middle and high edge (those of `points`, one copy
    each in the deck): out_v, iup_ua, idn_ua, mismatch_signed_pct, q_fixed_up_fc,
    q_fixed_dn_fc; the same also flat as `<name>_<point>`. With `probes` (internal node names),
    each point also holds `probe_steps_mv`: {node: {slot: the node's largest distance from
    OUT (mV) in the first `probe_window_ns` of that slot's pulse}} (pulse_steps_mv).
    """
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    if not points or any(p not in POINTS for p in points) or len(set(points)) != len(points):
        raise BenchError(f"charge bench: points {points!r}, expected some of {POINTS} once")
    run_deck(kit, charge_deck(kit, netlist, corner, i_ua, window_v, top, slot_ns, extra,
                              widths_ns, tmax_ns, points, probes), run_dir, "charge", ["q.dat"])
    d = read_wrdata(run_dir / "q.dat")
    t = d["time"]
    tstop = len(SLOTS) * slot_ns * 1e-9
    check_tstop(t, tstop)
    res = used_record(kit, c, netlist)
    res.update({"bench": "charge", "i_target_ua": i_ua, "window_v": window_v,
                "sim_supply_v": float(d["v(vdd)"][0]), "sim_temp_c": float(d["v(tmeas)"][0]),
                "sim_section_probe": read_probes(kit, d),
                "tstop_s": tstop, "t_end_s": float(t[-1]), "timepoints": int(len(t)),
                "t1_ns": widths_ns[0], "t2_ns": widths_ns[1], "slot_ns": slot_ns,
                "tmax_ns": tmax_ns,
                "hold_r_ohm": HOLD_R_OHM})
    pts = {}
    for p, at in window_points(c.supply_v, window_v).items():
        if p not in points:
            continue
        fig = point_charges(t, d[f"i(vh_{p})"], slot_ns, widths_ns)
        fig["out_v"] = at
        if probes:
            fig["probe_steps_mv"] = {n: pulse_steps_mv(t, d[f"v(xdut_{p}.{n})"], at, slot_ns)
                                     for n in probes}
        pts[p] = fig
        res.update({f"{k}_{p}": v for k, v in fig.items()})
    res["points"] = pts
    res["q_fixed_max_fc"] = q_fixed_max_fc(pts)
    return res


def merge_charge(parts: list[dict[str, Any]]) -> dict[str, Any]:
    """One charge-bench result from runs of the same bench on parts of POINTS (run_charge with
    `points`, a deck each, in any order): the record of the part with the first point, every
    point's figures (`points` and flat), q_fixed_max_fc over all of them, `timepoints` summed,
    `t_end_s` the least over the decks. Every point exactly once, else BenchError."""
    got = [p for r in parts for p in (r.get("points") or {})]
    if sorted(got) != sorted(POINTS):
        raise BenchError(f"charge bench: points {sorted(got)} from the parts, expected each of "
                         f"{list(POINTS)} once")
    first = next(r for r in parts if POINTS[0] in r["points"])
    res = {k: v for k, v in first.items() if k not in ("points", "q_fixed_max_fc")
           and not any(k.endswith(f"_{p}") for p in POINTS)}
    pts = {p: r["points"][p] for p in POINTS for r in parts if p in r["points"]}
    for p, fig in pts.items():
        res.update({f"{k}_{p}": v for k, v in fig.items()})
    res.update({"points": pts, "q_fixed_max_fc": q_fixed_max_fc(pts),
                "timepoints": sum(int(r["timepoints"]) for r in parts),
                "t_end_s": min(float(r["t_end_s"]) for r in parts)})
    return res


def q_fixed_max_fc(points: dict[str, dict[str, float]]) -> float:
    """The largest magnitude (fC) of the up and down fixed charges over the held points (a
    large negative fixed charge counts as much as a large positive one)."""
    return max(max(abs(f["q_fixed_up_fc"]), abs(f["q_fixed_dn_fc"])) for f in points.values())


def _agree(a: float, b: float, tol: float) -> bool:
    """|a - b| within tol and the same sign."""
    return abs(a - b) <= tol and (a > 0) == (b > 0)


def crosscheck(dc: dict[str, Any], charge: dict[str, Any], *, current_tol_rel: float,
               mismatch_tol_pp: float, points: tuple[str, ...] = POINTS) -> list[str]:
    """Disagreements between the DC bench and the charge bench ([] when they agree).

    Both benches must have run the same kit, corner, supply, temperature, IREF and window. At
    each held OUT point of `points` (default all three): Iup and Idn from charge within
    `current_tol_rel` (fraction) of the DC figure, with the same sign; the signed mismatch
    (Iup - Idn)/mean within `mismatch_tol_pp` percentage point of the DC figure, with the same
    sign where the DC figure is larger than that tolerance. A point of `points` that either
    bench lacks is a disagreement (it was asked for and not compared).
    """
    out = []
    for key in RECORD_KEYS:
        if dc.get(key) != charge.get(key):
            out.append(f"{key}: dc ran {dc.get(key)!r}, charge ran {charge.get(key)!r}")
    for p in points:
        q = (charge.get("points") or {}).get(p)
        if q is None:
            out.append(f"{p}: no charge figure at this point")
            continue
        d = (dc.get("points") or {}).get(p)
        if d is None or abs(d["out_v"] - q["out_v"]) > 1e-6:
            out.append(f"{p}: no DC figure at OUT = {q['out_v']} V")
            continue
        for k in ("iup_ua", "idn_ua"):
            if not _agree(q[k], d[k], current_tol_rel * abs(d[k])):
                out.append(f"{p} ({d['out_v']:g} V): {k} charge {q[k]:.3f} vs DC {d[k]:.3f} "
                           f"(tolerance {100 * current_tol_rel:g} %, same sign)")
        m_q, m_d = q["mismatch_signed_pct"], d["mismatch_signed_pct"]
        sign_bad = abs(m_d) > mismatch_tol_pp and (m_q > 0) != (m_d > 0)
        if abs(m_q - m_d) > mismatch_tol_pp or sign_bad:
            out.append(f"{p} ({d['out_v']:g} V): signed mismatch charge {m_q:.3f} % vs DC "
                       f"{m_d:.3f} % (differ {m_q - m_d:+.3f} pp; tolerance "
                       f"{mismatch_tol_pp:g} pp, same sign)")
    return out
