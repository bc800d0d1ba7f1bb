"""Benches of the regulated pump (pins VDD VSS IREF and its controls and OUT; the caller names the
.subckt, `top`): its regulation loops, their step response, the currents outside the window,
start-up and the idle node during short pulses. Ideal sources live in these decks only.

IREF is an ideal current source from VDD with one diode of compliance (glasp.benches.dc); the
controls are driven as the block has them (glasp.benches.dc.control_levels).

run_loop     loop gain of one regulation loop, broken at its amplifier's output: the netlist
             is the block with that output net cut into two pins, LA (the amplifier's side) and
             LG (the gates' side); a series AC source from LA to LG and a shunt AC current into
             LA, combined by Middlebrook's double injection (glasp.benches.amp), at the
             window's low edge, middle and high edge (OUT held), both sides off; from 1 Hz;
             optionally a capacitor on IREF (the reference's own capacitance).
run_step     OUT steps by `step_mv` at mid-window (both sides off): each regulated node (e.g.
             n3 for A1, IREF for A3) follows OUT through its closed loop; its overshoot gives a
             phase margin by the second-order relation, to compare with run_loop's.
run_floor    the up current from mid-window out to 0 V and back, the down current from
             mid-window out to the supply and back: the floor and its upper bound outside the
             window, and whether the regulation returns to the same currents inside it.
run_startup  the supply ramps from 0 with both sides off and OUT held (window edges and
             middle); after the ramp, reference-length up and down pulses; then the DC currents
             with the same drive are compared with a fresh operating point's.
run_pulse    short up and down pulses (PULSE_NS) at mid-window: the idle node's largest distance
             from OUT during and after them (the charge it shares with OUT feeds the PFD's INL).
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.amp import (_control, _loop_common, _loop_control, _sim, pm_from_overshoot,
                               step_figures)
from glasp.benches.charge import check_tstop
from glasp.benches.dc import (DIODE_MODEL, compliance_line, control_alters, control_levels,
                              control_pins, window_points)
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, read_wrdata,
                                   run_deck, subckt_pins, sweep_methods, used_record)
from glasp.kits import Kit

BREAK_PINS = ("LA", "LG")
# The regulation loops cross unity at 0.7-23 MHz; at 1 Hz A1's and A3's carry 54-130 dB, A2's -7
# to 42 dB (measured, both kits, 5 corners), A1's and A3's first pole lying below 1 kHz. The
# sweep starts at 1 Hz, so that the loop's sign and gain are read where it is at DC (measured,
# SKY130 typical, A1's inputs swapped: at 1 kHz the loop's phase was 90.16 deg, its real part's
# sign 0.16 deg from the other; at 1 Hz 160-180 deg), and ends at 10 GHz; 20 points a decade
# resolve the crossings (measured: the PM within 0.03 deg of 40 points a decade).
# dc_loop_gain_db is the gain at 1 Hz.
LOOP_F_HZ = (1.0, 1e10)
LOOP_PTS_DEC = 20
STEP_MV = 5.0
STEP_AT_NS = 50.0
STEP_STOP_NS = 2000.0
# The step's largest time step: 1 ns against 0.5 ns moved the PM its overshoot gives by at most
# 0.48 deg (A2's held-bias loop, SG13G2 fast: 66.53 against 66.05 deg; every other loop and
# corner of both kits within 0.3 deg), a twentieth of the step cross-check's 10 deg tolerance,
# in 0.5-0.8 x the time (measured, 2026-12-17, 5 corners, both kits; the loops cross unity at
# 0.7-23 MHz, 43 ns or more a period).
STEP_TMAX_NS = 1.0
FLOOR_STEPS = 30          # points of each outside-the-window sweep (at least)
# The floor sweep steps outside the window at FLOOR_STEPS x FLOOR_SUBSTEPS: where A3 lets go of
# OUT and the clamp trips (~0.19 V, SKY130 typical) Newton does not reach the next point of a
# 10 mV step, and ngspice restarts the point from scratch (gmin, then source stepping): 4 such
# restarts and 34 s for the up deck at 10 mV steps, 1 and 10 s at 2 mV (measured).
FLOOR_SUBSTEPS = 5
# Start-up: supply ramp, then pulses of one reference length each way, then DC comparison.
RAMP_US = 1.0
SETTLE_US = 4.0
REF_PERIOD_NS = 100.0     # the reference period the pulses stand for (10 MHz reference)
N_PULSES = 5              # up and down pulses after the ramp, each PULSE_NS long
PULSE_NS = 2.0            # skew-length pulse (the INL row's +-2 ns)
PULSE_GAP_NS = 200.0
TRAN_TMAX_NS = 0.5
EDGE_NS = 0.1
FRESH_STEPS = 5           # the fresh operating point: the last of a 5-step sweep ...
FRESH_STEP_V = 0.005      # ... of 5 mV steps, ...
FRESH_REL = 2e-4          # ... on the line through two others within this x I


def _nodes(pins: list[str], tag: str, extra: dict[str, str] | None = None) -> dict[str, str]:
    """Pin -> bench node of one DUT copy `tag`: IREF and OUT its own, the rest shared."""
    own = {"IREF": f"iref_{tag}", "OUT": f"out_{tag}", "LA": f"la_{tag}", "LG": f"lg_{tag}"}
    return {p: own.get(p.upper(), p.lower()) for p in pins} | (extra or {})


def _copy(netlist: Path, top: str, pins: list[str], tag: str, i_ua: float, out: str) -> list[str]:
    """One DUT copy `tag`: its IREF source with compliance diode and its OUT node `out`."""
    nodes = _nodes(pins, tag, {"OUT": out})
    return [f"IREF_{tag} vdd iref_{tag} {i_ua:g}u", compliance_line(f"iref_{tag}", tag=f"_{tag}"),
            dut_line(f"DUT_{tag}", netlist, top, nodes)]


def nodesets(kit: Kit, netlist: Path, corner: str, i_ua: float, top: str,
             copies: dict[str, float], side: str, run_dir: Path,
             extra: dict[str, str] | None = None, skip: tuple[str, ...] = ()) -> list[str]:
    """`.nodeset` lines that start each DUT copy (instance XDUT_<tag>, OUT at `copies`[tag] V,
    `side` on: up, dn or idle) from a nominal copy's own converged operating point
    (glasp.benches.mc.primed_nodes on `netlist`); `extra` maps a deck node (`{tag}` filled in)
    to the internal node whose voltage it takes; `skip` names internal nodes the deck's DUT
    does not have (a cut net). A regulated pump's operating point found from
    nothing falls back to the transient operating point (14 s of a 3-copy loop deck on SKY130,
    its result not refined by Newton)."""
    from glasp.benches.mc import primed_nodes

    out = []
    for tag, v in copies.items():
        nodes = primed_nodes(kit, netlist, corner, i_ua, v, top, Path(run_dir) / f"prime_{tag}",
                             side=side)
        sets = [f"v(xdut_{tag}.{n})={x:.9g}" for n, x in sorted(nodes.items()) if n not in skip]
        sets += [f"v({node.format(tag=tag)})={nodes[src]:.9g}"
                 for node, src in sorted((extra or {}).items())]
        out.append(".nodeset " + " ".join(sets))
    return out


def _start(kit: Kit, c: Any, netlist: Path, title: str, pins: list[str],
           up: bool = False, dn: bool = False, vdd: str | None = None,
           fast_op: bool = False) -> list[str]:
    """Deck head: models, supplies (VDD `vdd` source text or the corner's), controls;
    `fast_op` as glasp.benches.ngspice.header."""
    s = c.supply_v
    return header(title, kit, c, netlist, fast_op=fast_op) + [
        f"VDD vdd 0 {vdd or f'{s:g}'}", "VSS vss 0 0", DIODE_MODEL,
        *(f"V{p} {p.lower()} 0 {v:g}" for p, v in control_levels(pins, s, up, dn).items())]


def _transient(kit: Kit, lines: list[str], run_dir: Path, stem: str, tstop_ns: float,
               dat: str | None = None) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Run a transient deck `stem` in `run_dir`; its wrdata columns and time axis (a run that
    stopped before `tstop_ns` is a BenchError)."""
    dat = dat or f"{stem}.dat"
    run_deck(kit, "\n".join(lines), run_dir, stem, [dat])
    d = read_wrdata(run_dir / dat)
    check_tstop(d["time"], tstop_ns * 1e-9)
    return d, d["time"]


def _base(kit: Kit, corner: str, netlist: Path, bench: str, i_ua: float,
          window_v: float | None) -> tuple[Any, float, dict[str, Any]]:
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    res = used_record(kit, c, Path(netlist))
    res.update({"bench": bench, "i_target_ua": float(i_ua), "window_v": window_v})
    return c, window_v, res


# ------------------------------------------------------------------ loop gain


def run_loop(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str, amp: str,
             i_ua: float = 100.0, window_v: float | None = None,
             points: tuple[str, ...] = ("lo", "mid", "hi"),
             prime: tuple[Path, str] | None = None,
             iref_cap_pf: float | None = None) -> dict[str, Any]:
    """Loop gain of amplifier `amp`'s regulation loop in `netlist` (.subckt `top` with the
    break pins LA, LG) at the window `points` (lo, mid, hi), LOOP_F_HZ at LOOP_PTS_DEC: per
    point ugf_mhz, pm_deg, dc_loop_gain_db (at the lowest frequency, dc_loop_f_hz); summary
    pm_deg (min), ugf_mhz (min), positive_feedback, pm_over_180 (see
    glasp.benches.amp.loop_figures). `prime` = (the unbroken netlist, the cut net's name in
    it): every copy starts from that netlist's nominal operating point (nodesets).
    `iref_cap_pf`: an ideal capacitor (pF) from each copy's IREF node to ground, the reference's
    own capacitance (recorded as iref_cap_pf, 0 without)."""
    if iref_cap_pf is not None and not iref_cap_pf >= 0:
        raise BenchError(f"IREF capacitance {iref_cap_pf} pF: not a capacitance")
    c, window_v, res = _base(kit, corner, netlist, "loop", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    if not all(p in [q.upper() for q in pins] for p in BREAK_PINS):
        raise BenchError(f"{netlist}: .subckt {top} has no break pins {BREAK_PINS}")
    pts = {p: v for p, v in window_points(c.supply_v, window_v).items() if p in points}
    lines = _start(kit, c, netlist, f"loop gain of {amp}", pins, fast_op=True)
    if prime:
        cut = prime[1].lower()
        lines += nodesets(kit, prime[0], corner, i_ua, top, pts, "idle", Path(run_dir),
                          {"la_{tag}": cut, "lg_{tag}": cut}, skip=(cut,))
    for p, v in pts.items():
        lines += [f"VOUT_{p} out_{p} 0 {v:.9g}", *_copy(netlist, top, pins, p, i_ua, f"out_{p}"),
                  f"VINJ_{p} lg_{p} la_{p} DC 0 AC 1", f"IINJ_{p} 0 la_{p} DC 0 AC 0"]
        if iref_cap_pf:
            lines.append(f"CIREF_{p} iref_{p} 0 {iref_cap_pf:g}p")
    stem = f"loop_{amp.lower()}"
    ctl = _loop_control(list(pts), "la", "lg", kit, stem, LOOP_F_HZ, LOOP_PTS_DEC)
    res.update({"amp": amp, "method": f"double injection at {amp}'s output",
                "iref_cap_pf": float(iref_cap_pf or 0.0)})
    res = _loop_common(kit, Path(run_dir), stem, "\n".join(lines + ctl), list(pts), pts, "la",
                       "lg", c, res)
    res["loop_f_hz"], res["loop_pts_dec"] = list(LOOP_F_HZ), LOOP_PTS_DEC
    return res


# ------------------------------------------------------------------ step


def run_step(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
             nodes: dict[str, str], i_ua: float = 100.0, window_v: float | None = None,
             step_mv: float = STEP_MV, prime: bool = False,
             stop_ns: float = STEP_STOP_NS) -> dict[str, Any]:
    """OUT steps by `step_mv` at mid-window with both sides off; for each of `nodes` (name ->
    node in the deck, e.g. {"A1": "xdut_s.n3", "A3": "iref_s"}) the step figures of that node
    (glasp.benches.amp.step_figures) and the PM its overshoot gives (`pm_from_os_deg`, None
    with no overshoot; `pm_from_os_min_deg` its bound), under `nodes`[name]. `prime`: the copy
    starts from its own nominal operating point (nodesets). `stop_ns`: the run's length (ns)."""
    c, window_v, res = _base(kit, corner, netlist, "step", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    mid = window_points(c.supply_v, window_v)["mid"]
    v1 = mid + step_mv * 1e-3
    pwl = f"PWL(0 {mid:.9g} {STEP_AT_NS:g}n {mid:.9g} {STEP_AT_NS + EDGE_NS:g}n {v1:.9g})"
    lines = _start(kit, c, netlist, "step of OUT", pins) + [
        ".options method=gear", f"VOUT out_s 0 {pwl}",
        *_copy(netlist, top, pins, "s", i_ua, "out_s")]
    if prime:
        lines += nodesets(kit, netlist, corner, i_ua, top, {"s": mid}, "idle", Path(run_dir))
    vecs = " ".join(f"v({n})" for n in nodes.values())
    lines += _control(f"tran {EDGE_NS / 10:g}n {stop_ns:g}n 0 {STEP_TMAX_NS:g}n",
                      f"wrdata step.dat v(out_s) {vecs} v(vdd) v(tmeas)")
    d, t = _transient(kit, lines, Path(run_dir), "step", stop_ns)
    res.update({"sim_supply_v": float(d["v(vdd)"][0]), "sim_temp_c": float(d["v(tmeas)"][0]),
                "step_mv": step_mv, "vcm_v": mid, "tstop_ns": stop_ns})
    for name, node in nodes.items():
        fig = step_figures(t, d[f"v({node})".lower()], STEP_AT_NS * 1e-9)
        gain = (fig["out_final_v"] - fig["out_initial_v"]) / (step_mv * 1e-3)
        settled = 0.5 < gain < 1.5 and fig["tail_ptp_mv"] <= 0.02 * step_mv
        os_pct = fig["overshoot_pct"] if fig["overshoot_pct"] is not None else float("nan")
        pm, bound = pm_from_overshoot(os_pct) if settled else (None, 0.0)
        res[name] = {**fig, "node": node, "step_gain": gain, "settled": bool(settled),
                     "pm_from_os_deg": pm, "pm_from_os_min_deg": bound}
    return res


# ------------------------------------------------------------------ outside the window


def floor_index_pwl(mid_v: float, edge_v: float, rail_v: float, n_in: int, n_out: int) -> str:
    """The OUT voltage of one floor copy as a function of the sweep index `v(x)` (a B-source
    pwl): from `mid_v` to the window's edge `edge_v` in `n_in` steps, on to the rail `rail_v` in
    `n_out` steps, back to the edge in `n_out` and to `mid_v` in `n_in` (index 0 .. 2 (n_in +
    n_out)); each integer index lands on its segment's grid, and the way back on the way out's
    voltages."""
    m, n = n_in, n_out
    pts = ((0, mid_v), (m, edge_v), (m + n, rail_v), (m + 2 * n, edge_v), (2 * m + 2 * n, mid_v))
    return "pwl(v(x), " + ", ".join(f"{k}, {v:.9g}" for k, v in pts) + ")"


def floor_kinks(v: np.ndarray, i_ua: np.ndarray, lo_v: float, hi_v: float,
                tol_ua: float) -> list[str]:
    """The in-window points of one leg of a floor sweep (OUT `v` V, current `i_ua` uA, in sweep
    order) off the line through their in-window neighbours by more than `tol_ua` (the two ends
    against the line through the next two): a point ngspice did not refine stands out ([] when
    every one lies on it). BenchError for fewer than 3 in-window points (no check can run)."""
    v, i = np.asarray(v, float), np.asarray(i_ua, float)
    keep = (v >= lo_v - 1e-9) & (v <= hi_v + 1e-9)
    vi, ii = v[keep], i[keep]
    if len(ii) < 3:
        raise BenchError(f"floor sweep: {len(ii)} in-window points, no convergence check")
    line = np.concatenate([[2 * ii[1] - ii[2]], (ii[:-2] + ii[2:]) / 2, [2 * ii[-2] - ii[-3]]])
    return [f"{vi[k]:.4f} V: {ii[k]:.4f} uA against {line[k]:.4f} uA from its neighbours"
            for k in np.nonzero(np.abs(ii - line) > tol_ua)[0]]


def return_figures(v_out: np.ndarray, i_out: np.ndarray, v_back: np.ndarray,
                   i_back: np.ndarray, lo_v: float, hi_v: float) -> dict[str, float]:
    """How the regulation returns after a floor sweep's excursion: over the in-window points
    (OUT within [`lo_v`, `hi_v`] V) of the way out (`v_out`, `i_out` uA) and the way back
    (`v_back`, `i_back`), matched by voltage (within 1 uV), the largest |I_back - I_out| /
    |I_out| in % (return_err_pct) and its OUT (return_at_v). BenchError when a way-back point
    has no way-out twin or none lies in the window."""
    v_out, i_out = np.asarray(v_out, float), np.asarray(i_out, float)
    v_back, i_back = np.asarray(v_back, float), np.asarray(i_back, float)
    errs = []
    for vb, ib in zip(v_back, i_back):
        if not lo_v - 1e-9 <= vb <= hi_v + 1e-9:
            continue
        k = int(np.argmin(np.abs(v_out - vb)))
        if abs(v_out[k] - vb) > 1e-6:
            raise BenchError(f"floor sweep: the way back's {vb:.6f} V is not on the way out")
        errs.append((float(100.0 * abs(ib - i_out[k]) / abs(i_out[k])), float(vb)))
    if not errs:
        raise BenchError("floor sweep: no in-window point on the way back")
    err, at = max(errs)
    return {"return_err_pct": err, "return_at_v": at}


FLOOR_PROBES = ("vbn", "vbp", "n3")     # nodes inside the DUT recorded along the floor sweeps


def sweep_restarts(log_text: str, index: np.ndarray) -> dict[str, Any]:
    """From a floor deck's log (one DC sweep of the index, its swept node traced) and the
    sweep's index values as its data holds them, each point placed by its trace line
    (glasp.benches.ngspice.sweep_methods): `methods`, how ngspice solved each point (newton,
    gmin, source, transient); `restarts`, how many points after the first it solved again
    from scratch with gmin or source stepping or the transient operating point; `unrefined`,
    how many points, the first included, came from the transient operating point, which Newton
    does not refine; `fallback_at`, [index, method] of each point that needed more than Newton.
    A restart from scratch whose plain Newton converged logs nothing: it is a converged Newton
    solution, as a continued point is, and not counted. BenchError when the log cannot be
    placed (no trace line, another number of points, a note after the last point)."""
    (methods,) = sweep_methods(log_text, [np.asarray(index, dtype=float)])
    at = [[float(x), m] for x, m in zip(index, methods) if m != "newton"]
    return {"methods": methods,
            "restarts": sum(m != "newton" for m in methods[1:]),
            "unrefined": sum(m == "transient" for m in methods),
            "fallback_at": at}


def _floor_side(kit: Kit, c: Any, netlist: Path, corner: str, run_dir: Path, top: str,
                pins: list[str], side: str, i_ua: float, pts: dict[str, float],
                edge: str, rail_v: float, n_in: int, prime: bool) -> dict[str, np.ndarray]:
    """One side's floor deck (`side` up or dn on): OUT from mid-window out to `rail_v` past the
    window's `edge` (lo, hi) and back, one DC sweep of the index (floor_index_pwl), so that every
    point continues from the one before; columns by name: out_v, i_ua (into OUT), the probes."""
    tag = "u" if side == "up" else "d"
    n_out = FLOOR_STEPS * FLOOR_SUBSTEPS
    pwl = floor_index_pwl(pts["mid"], pts[edge], rail_v, n_in, n_out)
    n = 2 * (n_in + n_out)
    lines = _start(kit, c, netlist, f"floor, {side} side on", pins, up=side == "up",
                   dn=side == "dn") + [
        "VX x 0 0", f"BOUT_{tag} bo_{tag} 0 V={pwl}", f"VM_{tag} out_{tag} bo_{tag} 0",
        *_copy(netlist, top, pins, tag, i_ua, f"out_{tag}")]
    if prime:       # the sweep's start: mid-window, this side on
        lines += nodesets(kit, netlist, corner, i_ua, top, {tag: pts["mid"]}, side,
                          Path(run_dir) / side)
    probes = " ".join(f"v(xdut_{tag}.{p})" for p in FLOOR_PROBES)
    lines += _control("trace v(x)", f"dc VX 0 {n} 1",
                      f"wrdata {side}.dat v(out_{tag}) i(VM_{tag}) {probes} v(vdd) v(tmeas)")
    log = run_deck(kit, "\n".join(lines), Path(run_dir), f"floor_{side}", [f"{side}.dat"])
    d = read_wrdata(Path(run_dir) / f"{side}.dat")
    if len(d["v-sweep"]) != n + 1:
        raise BenchError(f"{run_dir}: floor sweep ({side}) has {len(d['v-sweep'])} points, "
                         f"expected {n + 1}")
    restarts = sweep_restarts(log.read_text(errors="replace"), d["v-sweep"])
    if restarts["unrefined"]:
        at = [x for x, m in restarts["fallback_at"] if m == "transient"]
        raise BenchError(f"{log}: the points at index {at} came from ngspice's transient "
                         "operating point, which Newton does not refine: not a result")
    out = {"out_v": d[f"v(out_{tag})"], "i_ua": d[f"i(vm_{tag})"] * 1e6,
           "vdd": d["v(vdd)"], "tmeas": d["v(tmeas)"], "restarts": restarts["restarts"],
           "fallback_at": restarts["fallback_at"]}
    out.update({p: d[f"v(xdut_{tag}.{p})"] for p in FLOOR_PROBES})
    return out


def run_floor(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
              kink_rel: float, i_ua: float = 100.0, window_v: float | None = None,
              prime: bool = False) -> dict[str, Any]:
    """The up current from mid-window out to 0 V and back, and the down current from mid-window
    out to the supply and back (uA): one deck a side, OUT a function of one swept index
    (floor_index_pwl), so the way back continues from the way out's last solution; in the
    window the steps are the DC bench's (glasp.benches.dc.N_STEPS over the window), outside it
    FLOOR_STEPS x FLOOR_SUBSTEPS steps to the rail. Figures (floor_figures over both ways):
    iup_below_min_ua / _max_ua, idn_above_min_ua / _max_ua and each in % of `i_ua`;
    floor_return_err_pct: the larger of the two sides' return_figures (the regulation returns to
    the way out's currents). The sweeps: sweep_<side>_out_v, _i_ua and the probes
    (FLOOR_PROBES), in index order, the down current positive; out_below_v / iup_below_ua and
    out_above_v / idn_above_ua the way out's points outside the window. Every in-window point of
    each leg must lie within `kink_rel` x `i_ua` of the line through its neighbours
    (floor_kinks), and no point, in the window or outside it, the first included, may come from
    ngspice's transient operating point (each point placed by its trace line, sweep_restarts),
    else BenchError: an unrefined point is no result; the restarts from scratch are counted
    (restarts_up, restarts_dn; each with its sweep index and method, `fallbacks`) and the way
    back's difference outside the window kept (outside_return_up_pct, _dn_pct), as
    information. `prime`: each deck starts
    from a nominal copy's operating point at mid-window with its side on."""
    from glasp.benches.dc import N_STEPS

    c, window_v, res = _base(kit, corner, netlist, "floor", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    s = c.supply_v
    pts = window_points(s, window_v)
    n_in = N_STEPS // 2
    run_dir = Path(run_dir)
    up = _floor_side(kit, c, netlist, corner, run_dir, top, pins, "up", i_ua, pts, "lo", 0.0,
                     n_in, prime)
    dn = _floor_side(kit, c, netlist, corner, run_dir, top, pins, "dn", i_ua, pts, "hi", s,
                     n_in, prime)
    dn["i_ua"] = -dn["i_ua"]              # drawn from OUT: down is positive
    half = n_in + FLOOR_STEPS * FLOOR_SUBSTEPS     # the rail: the way out ends, back starts
    bad, ret, outside = [], {}, {}
    for side, d in (("up", up), ("dn", dn)):
        legs = {"out": slice(0, half + 1), "back": slice(half, None)}
        for leg, sl in legs.items():
            bad += [f"{side} {leg} {m}" for m in floor_kinks(d["out_v"][sl], d["i_ua"][sl],
                                                             pts["lo"], pts["hi"],
                                                             kink_rel * i_ua)]
        args = (d["out_v"][legs["out"]], d["i_ua"][legs["out"]], d["out_v"][legs["back"]],
                d["i_ua"][legs["back"]])
        ret[side] = return_figures(*args, pts["lo"], pts["hi"])
        # information: the same comparison outside the window (a hysteresis there)
        outside[side] = return_figures(*args, *((0.0, pts["lo"]) if side == "up"
                                                else (pts["hi"], s)))
    if bad:
        raise BenchError(f"{run_dir}: floor sweep not converged in the window: "
                         + "; ".join(bad[:4]))
    below = up["out_v"] <= pts["lo"] + 1e-9
    above = dn["out_v"] >= pts["hi"] - 1e-9
    out = np.arange(len(up["out_v"])) <= half
    sweep = {f"sweep_{side}_{k}": v.tolist() for side, d in (("up", up), ("dn", dn))
             for k, v in d.items() if k not in ("vdd", "tmeas", "restarts", "fallback_at")}
    res.update({"sim_supply_v": float(dn["vdd"][0]), "sim_temp_c": float(dn["tmeas"][0]),
                "out_below_v": up["out_v"][out & below].tolist(),
                "iup_below_ua": up["i_ua"][out & below].tolist(),
                "out_above_v": dn["out_v"][out & above].tolist(),
                "idn_above_ua": dn["i_ua"][out & above].tolist(),
                **sweep,
                "return_up": ret["up"], "return_dn": ret["dn"],
                "floor_return_err_pct": float(max(ret["up"]["return_err_pct"],
                                                  ret["dn"]["return_err_pct"])),
                "outside_return_up_pct": outside["up"]["return_err_pct"],
                "outside_return_dn_pct": outside["dn"]["return_err_pct"],
                "restarts_up": up["restarts"], "restarts_dn": dn["restarts"],
                "fallbacks": {"up": up["fallback_at"], "dn": dn["fallback_at"]},
                "kink_rel": kink_rel, "in_window_steps": n_in,
                "outside_steps": FLOOR_STEPS * FLOOR_SUBSTEPS})
    res.update(floor_figures(up["out_v"][below], up["i_ua"][below], dn["out_v"][above],
                             dn["i_ua"][above], pts["lo"], pts["hi"], i_ua))
    return res


def floor_figures(v_below: np.ndarray, iup_ua: np.ndarray, v_above: np.ndarray,
                  idn_ua: np.ndarray, lo_v: float, hi_v: float, i_ua: float) -> dict[str, float]:
    """The floor bench's figures: the least and greatest up current (uA) at OUT at or below the
    window's low edge `lo_v` (V) and the least and greatest down current at or above its high
    edge `hi_v`, each also in % of `i_ua` (iup_below_min_pct, iup_below_max_pct,
    idn_above_min_pct, idn_above_max_pct). BenchError when either sweep has fewer than
    FLOOR_STEPS points outside the window."""
    v_below, v_above = np.asarray(v_below), np.asarray(v_above)
    iup_ua, idn_ua = np.asarray(iup_ua), np.asarray(idn_ua)
    keep_lo, keep_hi = v_below <= lo_v + 1e-9, v_above >= hi_v - 1e-9
    if keep_lo.sum() < FLOOR_STEPS or keep_hi.sum() < FLOOR_STEPS:
        raise BenchError("floor sweeps are short")
    out = {"iup_below_min_ua": float(iup_ua[keep_lo].min()),
           "idn_above_min_ua": float(idn_ua[keep_hi].min()),
           "iup_below_max_ua": float(iup_ua[keep_lo].max()),
           "idn_above_max_ua": float(idn_ua[keep_hi].max())}
    for k in ("iup_below_min", "idn_above_min", "iup_below_max", "idn_above_max"):
        out[f"{k}_pct"] = 100 * out[f"{k}_ua"] / i_ua
    return out


# ------------------------------------------------------------------ start-up


def _pulse_train(s: float, t0_ns: float, n: int, width_ns: float, gap_ns: float,
                 active_low: bool) -> str:
    """PWL of `n` pulses of `width_ns` every `gap_ns` from `t0_ns` (0/`s` levels)."""
    idle, act = (s, 0.0) if active_low else (0.0, s)
    pts = [(0.0, idle)]
    for k in range(n):
        t = t0_ns + k * gap_ns
        pts += [(t, idle), (t + EDGE_NS, act), (t + width_ns, act), (t + width_ns + EDGE_NS, idle)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"


def fresh_current_ua(kit: Kit, netlist: Path, corner: str, i_ua: float, out_v: float, top: str,
                     side: str, run_dir: Path) -> float:
    """The current (uA) the DUT drives into OUT held at `out_v` V with `side` on, from a fresh
    deck (glasp.benches.mc.prime_deck: the last point of a DC sweep of FRESH_STEPS steps up to
    it). A first point can come back from the transient operating point unrefined (seen: 0.13-
    0.5 % off); the last one counts when it lies on the line through two other points of the
    sweep within FRESH_REL of I (glasp.benches.mc.on_a_line: a real slope passes, SG13G2 slow
    at the high edge 6 %/V), else BenchError."""
    from glasp.benches.mc import on_a_line, prime_deck

    run_deck(kit, prime_deck(kit, netlist, corner, i_ua, out_v, top, side, FRESH_STEPS,
                             FRESH_STEP_V), Path(run_dir), "fresh", ["prime.dat"])
    i = read_wrdata(Path(run_dir) / "prime.dat")["vout#branch"] * 1e6
    if not on_a_line(i, FRESH_REL * i_ua):
        raise BenchError(f"{run_dir}: the fresh operating point agrees with no other point of "
                         f"its sweep ({i.tolist()} uA)")
    return float(i[-1])


def run_startup(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
                i_ua: float = 100.0, window_v: float | None = None,
                points: tuple[str, ...] = ("lo", "mid", "hi")) -> dict[str, Any]:
    """The supply ramps from 0 to the corner's supply in RAMP_US with both sides off and OUT
    held at the window's low edge, middle and high edge (those of `points`, one copy each; the
    flow runs one deck a point and merges them, merge_startup). From the end of the
    ramp + SETTLE_US, N_PULSES up pulses then N_PULSES down pulses of REF_PERIOD_NS each, one
    per 2 REF_PERIOD_NS; then the up side is switched on and held, and the current into OUT at
    the end is compared with a fresh operating point's (same drive, its own deck: a short DC
    sweep ending at the point, glasp.benches.mc.prime_deck), per copy.
    startup_err_pct = max over the copies of |I_tran - I_op| / I_op x 100 (up side on)."""
    c, window_v, res = _base(kit, corner, netlist, "startup", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    s = c.supply_v
    every = window_points(s, window_v)
    if not points or any(p not in every for p in points) or len(set(points)) != len(points):
        raise BenchError(f"start-up bench: points {points!r}, expected some of {list(every)} once")
    pts = {k: v for k, v in every.items() if k in points}
    t_p = (RAMP_US + SETTLE_US) * 1e3
    t_on = t_p + 2 * N_PULSES * 2 * REF_PERIOD_NS + REF_PERIOD_NS
    t_stop = t_on + SETTLE_US * 1e3
    ramp = f"PWL(0 0 {RAMP_US:g}u {s:g})"
    drive = {}
    for p in control_pins(pins):
        side, high = {"UP": ("up", True), "UPB": ("up", False), "DN": ("dn", True),
                      "DNB": ("dn", False)}[p.upper()]
        t0 = t_p if side == "up" else t_p + N_PULSES * 2 * REF_PERIOD_NS
        train = _pulse_train(1.0, t0, N_PULSES, REF_PERIOD_NS, 2 * REF_PERIOD_NS, not high)
        if side == "up":   # after the pulses the up side stays on
            on = 1.0 if high else 0.0
            train = train[:-1] + f" {t_on:.4f}n {1.0 - on:g} {t_on + EDGE_NS:.4f}n {on:g})"
        # control levels follow the ramping supply: V = level x v(vdd)
        drive[p] = train
    lines = header("start-up", kit, c, netlist) + [
        f"VDD vdd 0 {ramp}", "VSS vss 0 0", DIODE_MODEL, ".options method=gear"]
    for p, train in drive.items():
        lines += [f"VL{p} l{p.lower()} 0 {train}", f"B{p} {p.lower()} 0 V=v(l{p.lower()})*v(vdd)"]
    for k, v in pts.items():
        lines += [f"VOUT_{k} out_{k} 0 {v:.9g}", *_copy(netlist, top, pins, k, i_ua, f"out_{k}")]
    amm = " ".join(f"i(VOUT_{k})" for k in pts)
    held = " ".join(f"v(xdut_{k}.{n})" for k in pts for n in SETTLED_NODES) + " " + \
        " ".join(f"v(iref_{k})" for k in pts)
    lines += _control(f"tran {EDGE_NS:g}n {t_stop:g}n 0 {TRAN_TMAX_NS * 20:g}n",
                      f"wrdata tran.dat {amm} {held} v(vdd) v(tmeas)")
    run_dir = Path(run_dir)
    d, t = _transient(kit, lines, run_dir, "startup", t_stop, "tran.dat")
    end = t >= t[-1] - 0.1 * SETTLE_US * 1e-6
    per = {}
    for k in pts:
        i_tr = float(np.mean(d[f"i(vout_{k})"][end])) * 1e6
        i_op = fresh_current_ua(kit, netlist, corner, i_ua, pts[k], top, "up",
                                run_dir / f"fresh_{k}")
        per[k] = {"out_v": pts[k], "i_tran_ua": i_tr, "i_op_ua": i_op,
                  "settled_mv": settled_mv(t, d, k, pts[k], t_p * 1e-9),
                  "err_pct": 100 * abs(i_tr - i_op) / abs(i_op) if i_op else float("inf")}
    res.update({"sim_supply_v": float(d["v(vdd)"][-1]), "sim_temp_c": float(d["v(tmeas)"][0]),
                "ramp_us": RAMP_US, "settle_us": SETTLE_US, "ref_period_ns": REF_PERIOD_NS,
                "n_pulses": N_PULSES, "t_stop_ns": t_stop, "points": per,
                "startup_err_pct": startup_err_pct(per)})
    return res


def merge_startup(parts: list[dict[str, Any]]) -> dict[str, Any]:
    """One start-up result from runs on parts of the window's points (run_startup with
    `points`, a deck each, any order): the record of the part with the low edge, every point
    (`points`), startup_err_pct over all of them. The low edge, middle and high edge each
    exactly once, else BenchError."""
    want = ["hi", "lo", "mid"]
    got = sorted(p for r in parts for p in (r.get("points") or {}))
    if got != want:
        raise BenchError(f"start-up bench: points {got} from the parts, expected each of "
                         f"{want} once")
    res = dict(next(r for r in parts if "lo" in r["points"]))
    per = {p: r["points"][p] for p in ("lo", "mid", "hi") for r in parts if p in r["points"]}
    res.update({"points": per, "startup_err_pct": startup_err_pct(per)})
    return res


# The idle state the transient reaches after the ramp (both sides off, OUT held): each node's
# distance from OUT, the idle-node and tracking errors of the DC bench's idle sweep found by
# another analysis (the supply ramped from 0 instead of an operating point).
SETTLED_NODES = ("n2", "n3")
SETTLED_AVG_US = 0.2      # averaged over the last 0.2 us of the settle time, before the pulses


def settled_mv(t_s: np.ndarray, d: dict[str, np.ndarray], tag: str, out_v: float,
               t_end_s: float) -> dict[str, float]:
    """Copy `tag`'s settled idle state before `t_end_s` (s): {node: mean V(node) - `out_v` in
    mV} over the last SETTLED_AVG_US, for SETTLED_NODES and the IREF pin (`iref`); BenchError
    when the transient has no sample in that span."""
    t = np.asarray(t_s)
    span = (t >= t_end_s - SETTLED_AVG_US * 1e-6) & (t < t_end_s)
    if not span.any():
        raise BenchError(f"start-up: no sample in the {SETTLED_AVG_US} us before {t_end_s} s")
    cols = {n: f"v(xdut_{tag}.{n})" for n in SETTLED_NODES} | {"iref": f"v(iref_{tag})"}
    return {n: float(1e3 * (np.mean(d[c][span]) - out_v)) for n, c in cols.items()}


def startup_err_pct(per: dict[str, dict[str, float]]) -> float:
    """The start-up figure: the largest `err_pct` (|I_tran - I_op| / I_op, %) over the copies."""
    return max(q["err_pct"] for q in per.values())


# ------------------------------------------------------------------ short pulses


def run_pulse(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str, idle_node: str,
              i_ua: float = 100.0, window_v: float | None = None,
              prime: bool = False) -> dict[str, Any]:
    """One PULSE_NS up pulse, then one down pulse, PULSE_GAP_NS apart, at mid-window (OUT held);
    `idle_node` names the idle node inside the DUT (e.g. `n2`). idle_step_mv: the idle node's
    largest distance from OUT from the first pulse to the end; idle_err_end_mv: its distance at
    the end (the recovery). `prime` as run_step."""
    c, window_v, res = _base(kit, corner, netlist, "pulse", i_ua, window_v)
    pins = subckt_pins(netlist, top)
    s = c.supply_v
    mid = window_points(s, window_v)["mid"]
    t0 = PULSE_GAP_NS
    t_stop = t0 + 3 * PULSE_GAP_NS
    lines = header("short pulses", kit, c, netlist) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", DIODE_MODEL, ".options method=gear"]
    for p in control_pins(pins):
        side, high = {"UP": ("up", True), "UPB": ("up", False), "DN": ("dn", True),
                      "DNB": ("dn", False)}[p.upper()]
        start = t0 if side == "up" else t0 + PULSE_GAP_NS
        lines.append(f"V{p} {p.lower()} 0 "
                     f"{_pulse_train(s, start, 1, PULSE_NS, PULSE_GAP_NS, not high)}")
    lines += [f"VOUT out_p 0 {mid:.9g}", *_copy(netlist, top, pins, "p", i_ua, "out_p")]
    if prime:
        lines += nodesets(kit, netlist, corner, i_ua, top, {"p": mid}, "idle", Path(run_dir))
    node = f"xdut_p.{idle_node}"
    lines += _control(f"tran {EDGE_NS / 10:g}n {t_stop:g}n 0 {TRAN_TMAX_NS / 5:g}n",
                      f"wrdata pulse.dat v({node}) i(VOUT) v(vdd) v(tmeas)")
    d, t = _transient(kit, lines, Path(run_dir), "pulse", t_stop)
    res.update({"sim_supply_v": float(d["v(vdd)"][0]), "sim_temp_c": float(d["v(tmeas)"][0]),
                "pulse_ns": PULSE_NS, "out_v": mid, "idle_node": idle_node})
    res.update(pulse_figures(t, d[f"v({node})"], mid, t0 * 1e-9))
    res["idle_step_in_pulse_mv"] = in_pulse_step_mv(
        t, d[f"v({node})"], mid, (t0 * 1e-9, (t0 + PULSE_GAP_NS) * 1e-9), PULSE_NS * 1e-9)
    return res


def in_pulse_step_mv(t_s: np.ndarray, v_idle: np.ndarray, out_v: float,
                     starts_s: tuple[float, ...], width_s: float) -> float:
    """The idle node's largest distance from OUT (mV) within `width_s` of each pulse start in
    `starts_s` (the steered current on the node, before the switches turn back)."""
    t = np.asarray(t_s)
    err = np.abs(np.asarray(v_idle) - out_v) * 1e3
    k = np.zeros(len(t), dtype=bool)
    for t0 in starts_s:
        k |= (t >= t0) & (t <= t0 + width_s)
    if not np.any(k):
        raise BenchError("no time point inside a pulse")
    return float(np.max(err[k]))


def pulse_figures(t_s: np.ndarray, v_idle: np.ndarray, out_v: float,
                  t0_s: float) -> dict[str, float]:
    """The idle node's distance from OUT (`out_v`, V) in mV: idle_step_mv the largest |distance|
    from `t0_s` (the first pulse) to the end, idle_err_start_mv (signed) just before it,
    idle_err_end_mv (signed) at the end."""
    err = (np.asarray(v_idle) - out_v) * 1e3
    after = np.asarray(t_s) >= t0_s
    return {"idle_err_start_mv": float(err[~after][-1]),
            "idle_step_mv": float(np.max(np.abs(err[after]))),
            "idle_err_end_mv": float(err[-1])}
