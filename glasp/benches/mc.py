"""Monte Carlo bench: local mismatch of the up/down currents, fixed seed, at one corner.

One ensemble deck holds `runs` copies of the pump, each with its own IREF source and its own
ammeter to a shared OUT source; the corner's mismatch section gives every device instance its
own draw. The seed is fixed: `.options seed=N`, drawn at parse time (the same mechanism on
both kits; one parse, where `setseed N` then `reset` parsed the deck twice). OUT is swept
across the window with the up path on, then the down path. The regulated pump's primed Monte
Carlo (primed_part, primed_merge) measures each sample at the window's low edge, middle and
high edge.

Figures (%, mc_figures), of the signed mismatch mm = (Iup - Idn)/mean of each sample:
mc_3sigma_pct, mc_mean_pct,   3 x sample sigma (ddof 1), mean, |mean| + 3 sigma of mm at
mc_abs_mean_plus_3sigma_pct   mid-window (the requirement's row at its point)
mc_<p>_3sigma_pct, ...        the same at each window point p of lo, mid, hi
mc_window_3sigma_pct          the largest of the three points' 3 sigma (mc_window_worst_point
                              names it); mc_window_abs_mean_plus_3sigma_pct likewise
mc_sample_worst_3sigma_pct    3 sigma of each sample's worst-window mismatch: the signed mm at
                              the point (lo, mid, hi) where its magnitude is largest
mc_worst_3sigma_pct, ...      over every OUT point of the sweep (out_v: 13 points across the
                              window for run_mc, the three window points for the primed one):
                              3 sigma of each sample's largest |mm| (unsigned)
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import zlib
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import (DIODE_MODEL, compliance_line, control_alters, control_levels,
                              control_pins, kept_fallbacks, window_points)
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, subckt_pins,
                                   used_record)
from glasp.kits import Kit

MC_STEPS = 12           # sweep intervals across the window (edges and middle are points)
SEED_BASE = 20240611


def corner_seed(corner: str) -> int:
    """The fixed Monte Carlo seed of `corner`: SEED_BASE plus the CRC-32 of its name modulo 10^6
    (distinct for distinct corner names in practice; the flow checks its corners' seeds differ)."""
    return SEED_BASE + zlib.crc32(corner.encode()) % 1_000_000


def ensemble_lines(title: str, kit: Kit, c: Any, netlist: Path, top: str, pins: list[str],
                   on: tuple[bool, bool], runs: int, i_ua: float, out_v: float) -> list[str]:
    """Head and DUT copies of an ensemble deck (mismatch section): supplies, the controls with
    (up, dn) = `on`, OUT held at `out_v` V through one ammeter VM<k> a copy, each copy with its
    own IREF source and compliance diode."""
    s = c.supply_v
    ctl = {p: p.lower() for p in control_pins(pins)}
    lines = header(title, kit, c, netlist, mismatch=True, fast_op=True) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", DIODE_MODEL,
        *(f"V{p} {p.lower()} 0 {v:g}" for p, v in control_levels(pins, s, *on).items()),
        f"VOUT vo 0 {out_v:g}"]
    for k in range(runs):
        nodes = {"VDD": "vdd", "VSS": "vss", "IREF": f"iref{k}", "OUT": f"out{k}", **ctl}
        lines += [f"IREF{k} vdd iref{k} {i_ua:g}u", compliance_line(f"iref{k}", tag=str(k)),
                  f"VM{k} vo out{k} 0", dut_line(f"DUT{k}", netlist, top, nodes)]
    return lines


def mc_deck(kit: Kit, netlist: Path, corner: str, runs: int, seed: int, i_ua: float,
            window_v: float, top: str, lead: int = 0) -> str:
    """The ensemble deck text; writes mc_up.dat and mc_dn.dat (one ammeter column per sample).
    The control pins are driven as the block has them (glasp.benches.dc.control_levels); each
    sweep starts `lead` steps below the window (points dropped by run_mc)."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    step = (pts["hi"] - pts["lo"]) / MC_STEPS
    s = c.supply_v
    pins = subckt_pins(netlist, top)
    lines = ensemble_lines("Monte Carlo bench", kit, c, netlist, top, pins, (False, False), runs,
                           i_ua, pts["mid"])
    amm = " ".join(f"i(VM{k})" for k in range(runs))
    sim = f"v(vdd) v(tmeas) {probe_vectors(kit, mismatch=True)}"
    sweep = f"dc VOUT {pts['lo'] - lead * step:.9g} {pts['hi']:.9g} {step:.9g}"
    lines += [f".options seed={seed}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "trace v(vo)",
              *control_alters(pins, s, True, False), sweep, f"wrdata mc_up.dat {amm} {sim}",
              *control_alters(pins, s, False, True), sweep,
              f"wrdata mc_dn.dat {amm} {sim}", ".endc", ".end", ""]
    return "\n".join(lines)


def prime_deck(kit: Kit, netlist: Path, corner: str, i_ua: float, out_v: float,
               top: str, side: str = "up", steps: int = 2, step_v: float = 0.01) -> str:
    """One nominal copy at `out_v` V with `side` on (up, dn, or idle: both off): a DC sweep
    of `steps` steps of `step_v` V ending at `out_v`, every vector to prime.dat."""
    c = corner_of(kit, corner)
    s = c.supply_v
    pins = subckt_pins(netlist, top)
    ctl = {p: p.lower() for p in control_pins(pins)}
    nodes = {"VDD": "vdd", "VSS": "vss", "IREF": "iref0", "OUT": "out0", **ctl}
    lines = header("Monte Carlo priming op", kit, c, netlist, fast_op=True) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", DIODE_MODEL,
        *(f"V{p} {p.lower()} 0 {v:g}"
          for p, v in control_levels(pins, s, side == "up", side == "dn").items()),
        f"VOUT out0 0 {out_v:.9g}", f"IREF0 vdd iref0 {i_ua:g}u", compliance_line("iref0"),
        dut_line("DUT0", netlist, top, nodes),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"dc VOUT {out_v - steps * step_v:.9g} {out_v:.9g} {step_v:g}", "wrdata prime.dat all",
        ".endc", ".end", ""]
    return "\n".join(lines)


_PRIMED: dict[tuple, dict[str, float]] = {}


PRIMED_DIR = "primed"    # beside the netlist: the priming solutions the run's workers share


def primed_nodes(kit: Kit, netlist: Path, corner: str, i_ua: float, out_v: float, top: str,
                 run_dir: Path, side: str = "up") -> dict[str, float]:
    """{node inside the DUT: V} of a nominal copy at `out_v` with `side` on (the last point of
    a short DC sweep, so that it is a converged Newton solution). The same netlist (path and
    contents), corner, current, point and side run once a run: kept for the process, and as
    `<netlist folder>/primed/<digest>.json` for the run's other workers (the digest covers the
    kit, the netlist's path and text and the priming deck; the file is written whole or not at
    all). The deck itself runs in `run_dir`."""
    deck = prime_deck(kit, netlist, corner, i_ua, out_v, top, side)
    key = (kit.name, str(Path(netlist).resolve()), Path(netlist).read_text(), deck)
    if key not in _PRIMED:
        digest = hashlib.sha256("\0".join(key).encode()).hexdigest()[:32]
        shared = Path(netlist).resolve().parent / PRIMED_DIR / f"{digest}.json"
        if shared.is_file():
            _PRIMED[key] = {k: float(v) for k, v in json.loads(shared.read_text()).items()}
        else:
            run_deck(kit, deck, run_dir, "prime", ["prime.dat"])
            d = read_wrdata(run_dir / "prime.dat")
            _PRIMED[key] = {k[len("xdut0."):]: float(v[-1]) for k, v in d.items()
                            if k.startswith("xdut0.") and "#" not in k}
            shared.parent.mkdir(parents=True, exist_ok=True)
            tmp = shared.with_name(f".{shared.name}.{os.getpid()}.tmp")
            tmp.write_text(json.dumps(_PRIMED[key], sort_keys=True))
            os.replace(tmp, shared)
    return dict(_PRIMED[key])


def run_mc(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str, runs: int = 40,
           seed: int | None = None, i_ua: float = 100.0,
           window_v: float | None = None, lead: int = 0) -> dict[str, Any]:
    """Run `runs` fixed-seed mismatch samples of `netlist` at `corner`; figures in %.

    IREF is `i_ua` uA, OUT sweeps `window_v` V (default the kit's) from either rail. `seed`
    defaults to the corner's own fixed seed (corner_seed). Same seed, netlist and corner: the
    same numbers. Each point of the two sweeps is placed in the log by its trace line
    (glasp.benches.dc.kept_fallbacks): a kept point (after the `lead` ones) that came from
    ngspice's transient operating point is a BenchError, never a figure, and those that needed
    gmin or source stepping are listed under `fallbacks` ({up, dn: [[OUT, method], ...]}).
    """
    if runs < 2:
        raise BenchError(f"Monte Carlo needs at least 2 runs, got {runs}")
    c = corner_of(kit, corner)
    seed = corner_seed(corner) if seed is None else int(seed)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    deck = mc_deck(kit, netlist, corner, runs, seed, i_ua, window_v, top, lead)
    log = run_deck(kit, deck, run_dir, "mc", ["mc_up.dat", "mc_dn.dat"])
    raw = [read_wrdata(run_dir / f) for f in ("mc_up.dat", "mc_dn.dat")]
    fallbacks = kept_fallbacks(log.read_text(errors="replace"), [d["v-sweep"] for d in raw],
                               lead, False, str(log))
    up, dn = ({k: col[lead:] for k, col in d.items()} for d in raw)
    v = up["v-sweep"]
    if len(v) != MC_STEPS + 1:
        raise BenchError(f"Monte Carlo sweep has {len(v)} points, expected {MC_STEPS + 1}")
    iup = np.array([-up[f"i(vm{k})"] for k in range(runs)]) * 1e6    # [run, point] uA
    idn = np.array([dn[f"i(vm{k})"] for k in range(runs)]) * 1e6
    res = used_record(kit, c, netlist, mismatch=True)
    res.update({"bench": "mc", "runs": runs, "seed": seed, "i_target_ua": i_ua,
                "window_v": window_v, "sim_supply_v": float(up["v(vdd)"][0]),
                "sim_temp_c": float(up["v(tmeas)"][0]), "fallbacks": fallbacks,
                "sim_section_probe": read_probes(kit, up, mismatch=True)})
    pts = window_points(c.supply_v, window_v)
    res.update(mc_figures(v, iup, idn, pts["mid"], pts))
    return res


WINDOW_POINTS = ("lo", "mid", "hi")     # the window points a primed sample is measured at


def point_index(v: np.ndarray, at_v: float, name: str) -> int:
    """The index of the sweep point of `v` (V) at `at_v` V (within 1 uV); BenchError when the
    sweep has none (`name` says which point, for the message)."""
    k = int(np.argmin(np.abs(np.asarray(v) - at_v)))
    if abs(float(v[k]) - at_v) > 1e-6:
        raise BenchError(f"Monte Carlo sweep has no point at {name} {at_v} V")
    return k


def mc_window_figures(mm: np.ndarray) -> dict[str, Any]:
    """The window figures (%) of the signed mismatch `mm` [run, point] (%), its columns the
    WINDOW_POINTS in order: per point 3 x sample sigma (ddof 1), mean and |mean| + 3 sigma;
    the largest 3 sigma and the largest |mean| + 3 sigma over the points, each with its point;
    each sample's worst-window mismatch (the signed value where its magnitude is largest, the
    first such point on a tie) and the 3 sigma and mean of those."""
    mm = np.asarray(mm, dtype=float)
    if mm.ndim != 2 or mm.shape[1] != len(WINDOW_POINTS) or mm.shape[0] < 2:
        raise BenchError(f"Monte Carlo window figures need [run >= 2, {len(WINDOW_POINTS)} "
                         f"points], got {mm.shape}")
    out: dict[str, Any] = {}
    s3 = 3 * np.std(mm, axis=0, ddof=1)
    mean = np.mean(mm, axis=0)
    amp = np.abs(mean) + s3
    for j, p in enumerate(WINDOW_POINTS):
        out[f"mc_{p}_3sigma_pct"] = float(s3[j])
        out[f"mc_{p}_mean_pct"] = float(mean[j])
        out[f"mc_{p}_abs_mean_plus_3sigma_pct"] = float(amp[j])
    j, k = int(np.argmax(s3)), int(np.argmax(amp))
    out.update({"mc_window_3sigma_pct": float(s3[j]), "mc_window_worst_point": WINDOW_POINTS[j],
                "mc_window_abs_mean_plus_3sigma_pct": float(amp[k]),
                "mc_window_abs_mean_plus_3sigma_point": WINDOW_POINTS[k]})
    at = np.argmax(np.abs(mm), axis=1)
    worst = mm[np.arange(mm.shape[0]), at]
    out.update({"mc_sample_worst_3sigma_pct": float(3 * np.std(worst, ddof=1)),
                "mc_sample_worst_mean_pct": float(np.mean(worst)),
                "mismatch_window_worst_pct": worst.tolist(),
                "mismatch_window_worst_point": [WINDOW_POINTS[a] for a in at],
                **{f"mismatch_{p}_pct": mm[:, j].tolist() for j, p in enumerate(WINDOW_POINTS)}})
    return out


def mc_figures(v: np.ndarray, iup: np.ndarray, idn: np.ndarray, mid_v: float,
               points: dict[str, float] | None = None) -> dict[str, Any]:
    """The Monte Carlo figures (%) of currents [run, point] (uA) swept over OUT = `v` (V): at
    mid-window (`mid_v` V), over every point of the sweep (mc_worst_*), and, with `points`
    ({lo, mid, hi: V}, glasp.benches.dc.window_points), at each window point
    (mc_window_figures)."""
    mm = 100.0 * (iup - idn) / ((iup + idn) / 2)
    mid = point_index(v, mid_v, "mid-window")
    worst = np.max(np.abs(mm), axis=1)
    res = {"mid_v": float(v[mid]),
        "mc_3sigma_pct": float(3 * np.std(mm[:, mid], ddof=1)),
        "mc_mean_pct": float(np.mean(mm[:, mid])),
        "mc_abs_mean_plus_3sigma_pct": float(abs(np.mean(mm[:, mid]))
                                             + 3 * np.std(mm[:, mid], ddof=1)),
        "mc_worst_3sigma_pct": float(3 * np.std(worst, ddof=1)),
        "mc_worst_mean_pct": float(np.mean(worst)),
        "mc_worst_abs_max_pct": float(np.max(np.abs(mm))),
        "iup_sigma_pct": float(100 * np.std(iup[:, mid], ddof=1) / np.mean(iup[:, mid])),
        "idn_sigma_pct": float(100 * np.std(idn[:, mid], ddof=1) / np.mean(idn[:, mid])),
        "out_v": v.tolist(), "mismatch_mid_pct": mm[:, mid].tolist(),
        "mismatch_worst_pct": worst.tolist(),
    }
    if points is not None:
        idx = [point_index(v, points[p], p) for p in WINDOW_POINTS]
        res["window_v_points"] = {p: float(v[k]) for p, k in zip(WINDOW_POINTS, idx)}
        res.update(mc_window_figures(mm[:, idx]))
    return res


# ------------------------------------------------------------------ primed ensembles
# A regulated pump's operating point is hard to find from nothing: each fresh `op` of a 40-copy
# ensemble fell back to gmin and source stepping and the transient operating point (55 s for 8
# copies, and its result not refined by Newton: up currents 1-4 uA off). Started from the
# nominal copy's own solution (.nodeset of every internal node), a copy converges by Newton in
# about a second. Each sample is a deck of its own (one copy at seed + its index), primed at
# mid-window, and is measured at the window's low edge, middle and high edge (WINDOW_POINTS) in
# ONE DC sweep a deck, a Newton continuation (window_plan): a dummy source VX steps 0, 1, 2, ...
# and OUT (and, where a deck holds both sides, the controls) are piecewise-linear functions of
# it (B sources), so the sweep goes into each point in PRIMED_LEAD equal fine steps and between
# points in coarse ones; a fresh operating point is solved once a deck, at the primed start.
# Where the kit data says so (`mc_sides_in_one_deck`), one deck primed in the up state holds
# both sides, the controls ramped from the up state to the down state at the primed start in
# CONTROL_RAMP_STEPS steps; else one deck a side, each primed in its own state. Measured
# (ngspice CPU time a sample at typical, 6 samples, the mean and the range): SKY130 one deck a
# side 3.8 s (3.0-4.5), no gmin or source stepping in any deck; both sides in one deck 4.7 s
# (2.1-6.6), its ramp falling back to source stepping or the transient operating point in 4
# of 6 decks (a ramp of the up side off and then the down side on, through the both-off
# state, did worse); the mid-only deck this replaced 3.3 s (1.5-6.3: its down side, started
# from a fresh operating point primed in the up state, fell back in 2 of 6). The 40 samples of
# a corner in 4 parts of 10 (4 workers, wall time, a shared machine): one deck 139 / 123 /
# 260 s at typical / slow / fast (22 / 21 / 39 of 40 decks fell back), one deck a side 47 /
# 42 / 50 s (1 / 0 / 3 of 80), the same figures to 1e-5 percentage point. SG13G2 typical: one
# deck a side 1.7 s, no notes; both in one deck 8.7 s (gmin stepping in the ramp, 10 or 40
# steps alike); mid-only 1.4 s. The mid-window currents agree with the mid-only deck's to
# 2e-6 uA (same draws).
# Each window point counts when it lies on the line through two other points of its own
# approach (the PRIMED_LEAD fine steps before it) within SMOOTH_REL of the current (on_a_line);
# otherwise the sample is no result. A point that fell back to the transient operating point
# stands out (SKY130: up to 0.3 % off); the fine step keeps a real curvature far below the
# tolerance: at 2.5 mV steps the second difference stayed below 6e-6 of the current (4 samples
# at typical, slow and fast on both kits); at 10 mV it reached 7.8e-5 at SG13G2 typical's low
# edge and 1.1e-4 at SKY130 typical's (approached from below), too close to SMOOTH_REL.
PRIMED_LEAD = 3
SIDES = ("up", "dn")      # the sides of a primed deck, in order (the first one primes it)
WINDOW_FINE_V = 0.0025    # the PRIMED_LEAD steps into each window point, V
WINDOW_COARSE_V = 0.05    # the largest step between window points, V (converged by Newton)
CONTROL_RAMP_STEPS = 10   # up state to down state, at fixed OUT, in a deck with both sides
SMOOTH_REL = 1e-4


def on_a_line(i: np.ndarray, tol: float) -> bool:
    """True when the last value of a sweep at equal steps lies within `tol` of the straight
    line through some two earlier values (so an unrefined point among them cannot hide it, and
    a real slope passes)."""
    last = len(i) - 1
    return any(abs(i[last] - (i[k] + (i[k] - i[j]) * (last - k) / (k - j))) <= tol
               for j in range(last) for k in range(j + 1, last))


Row = tuple[float, float, "tuple[str, str] | None"]


def window_plan(pts: dict[str, float], sides: tuple[str, ...], fine_v: float = WINDOW_FINE_V,
                coarse_v: float = WINDOW_COARSE_V, ramp: int = CONTROL_RAMP_STEPS,
                lead: int = PRIMED_LEAD) -> list[Row]:
    """The rows of a primed window sweep, one a step of the deck's DC sweep: (OUT in V, the
    controls' position from the up state (0) to the down state (1), (side, point) at a measured
    row, else None). `pts`: {lo, mid, hi: V} (glasp.benches.dc.window_points).

    The first row is the primed start, `lead` fine steps below mid-window. For each of `sides`
    in turn: up into mid-window in `lead` fine steps, on in coarse steps (at most `coarse_v`)
    to `lead` fine steps below the high edge and into it, down in coarse steps to `lead` fine
    steps above the low edge and into it (each point approached from inside the window). A
    later side first returns to the primed start in coarse steps and its controls ramp there in
    `ramp` steps. So every measured point ends `lead` equal fine steps in one state."""
    rows: list[Row] = []
    v = round(pts["mid"] - lead * fine_v, 12)

    def go(target: float, state: float) -> None:
        nonlocal v
        n = math.ceil(round(abs(target - v) / coarse_v, 9))
        a = v
        for k in range(1, n + 1):
            v = round(a + (target - a) * k / n, 12)
            rows.append((v, state, None))

    def into(point: str, d: int, state: float, side: str) -> None:
        nonlocal v
        for k in range(lead - 1, -1, -1):
            v = round(pts[point] - d * k * fine_v, 12)
            rows.append((v, state, (side, point) if k == 0 else None))

    for j, side in enumerate(sides):
        state = 1.0 if side == "dn" else 0.0
        if j == 0:
            rows.append((v, state, None))
        else:
            go(round(pts["mid"] - lead * fine_v, 12), rows[-1][1])
            a = rows[-1][1]
            rows += [(v, a + (state - a) * r / ramp, None) for r in range(1, ramp + 1)]
        into("mid", 1, state, side)
        go(round(pts["hi"] - lead * fine_v, 12), state)
        into("hi", 1, state, side)
        go(round(pts["lo"] + lead * fine_v, 12), state)
        into("lo", -1, state, side)
    return rows


def _pwl(name: str, node: str, values: list[float]) -> list[str]:
    """A B source `name` holding `node` at values[k] when the sweep source VX is at k (V),
    linear in between; continuation lines of eight pairs."""
    pairs = [f"{k}, {x:.12g}" for k, x in enumerate(values)]
    body = [", ".join(pairs[a:a + 8]) for a in range(0, len(pairs), 8)]
    return [f"{name} {node} 0 V=pwl(v(vx),", *(f"+ {b}," for b in body[:-1]), f"+ {body[-1]})"]


def primed_deck(kit: Kit, netlist: Path, corner: str, runs: int, seed: int, i_ua: float,
                window_v: float, top: str, sides: tuple[str, ...],
                nodeset: dict[str, float]) -> str:
    """The ensemble deck of `runs` copies primed with `nodeset` (node inside the DUT -> V, the
    first side's nominal solution at mid-window): one DC sweep of VX over the rows of
    window_plan(`sides`), OUT and every control that moves driven by B sources; writes mc.dat
    (v(vo), one ammeter column a copy, supply, temperature, section probes), a row a step."""
    c = corner_of(kit, corner)
    s = c.supply_v
    pins = subckt_pins(netlist, top)
    ctl = control_pins(pins)
    rows = window_plan(window_points(s, window_v), sides)
    up, dn = control_levels(pins, s, True, False), control_levels(pins, s, False, True)
    lines = header(f"Monte Carlo bench ({', '.join(sides)}, primed, across the window)", kit, c,
                   netlist, mismatch=True, fast_op=True) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", DIODE_MODEL, "VX vx 0 0",
        *_pwl("BOUT", "vo", [r[0] for r in rows])]
    for p in ctl:
        vals = [up[p] + (dn[p] - up[p]) * r[1] for r in rows]
        lines += ([f"V{p} {p.lower()} 0 {vals[0]:g}"] if len(set(vals)) == 1
                  else _pwl(f"B{p}", p.lower(), vals))
    for k in range(runs):
        nodes = {"VDD": "vdd", "VSS": "vss", "IREF": f"iref{k}", "OUT": f"out{k}",
                 **{p: p.lower() for p in ctl}}
        lines += [f"IREF{k} vdd iref{k} {i_ua:g}u", compliance_line(f"iref{k}", tag=str(k)),
                  f"VM{k} vo out{k} 0", dut_line(f"DUT{k}", netlist, top, nodes)]
    for node, v in sorted(nodeset.items()):
        lines.append(".nodeset " + " ".join(f"v(xdut{k}.{node})={v:.9g}" for k in range(runs)))
    amm = " ".join(f"i(VM{k})" for k in range(runs))
    sim = f"v(vdd) v(tmeas) {probe_vectors(kit, mismatch=True)}"
    # `.options seed` draws at parse time (deterministic, measured: the same currents to 12
    # digits twice, other ones at another seed), so the deck needs no `reset`, whose second
    # parse doubled a small deck's run time
    lines += [f".options seed={seed}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"dc VX 0 {len(rows) - 1} 1",
              f"wrdata mc.dat v(vo) {amm} {sim}", ".endc", ".end", ""]
    return "\n".join(lines)


def window_currents(d: dict[str, np.ndarray], rows: list[Row], pts: dict[str, float],
                    where: Path, lead: int = PRIMED_LEAD) -> dict[str, dict[str, int]]:
    """{side: {point: row index}} of a primed deck's mc.dat columns `d` (read_wrdata) swept over
    `rows` (window_plan): BenchError for a truncated sweep, a measured row off its window point,
    or a point that agrees with no other point of its approach (on_a_line over its `lead` fine
    steps: not a converged result)."""
    if len(d.get("v(vo)", [])) != len(rows):
        raise BenchError(f"{where}: {len(d.get('v(vo)', []))} sweep points, expected {len(rows)}")
    out: dict[str, dict[str, int]] = {}
    i = d["i(vm0)"]
    for k, (_, _, tag) in enumerate(rows):
        if tag is None:
            continue
        side, p = tag
        if abs(float(d["v(vo)"][k]) - pts[p]) > 1e-6:
            raise BenchError(f"{where}: {side}: row {k} at {d['v(vo)'][k]} V, not at the "
                             f"window's {p} {pts[p]} V")
        seg = i[k - lead:k + 1]
        if not on_a_line(seg, SMOOTH_REL * abs(i[k])):
            raise BenchError(f"{where}: {side}: the current at {p} ({pts[p]} V) agrees with no "
                             f"other point of its approach ({seg.tolist()} A): not a converged "
                             "result")
        out.setdefault(side, {})[p] = k
    return out


def sample_parts(runs: int, size: int) -> list[tuple[int, int]]:
    """The samples 0..runs-1 in consecutive parts of at most `size`: [(start, stop), ...]."""
    if runs < 2 or size < 1:
        raise BenchError(f"Monte Carlo needs at least 2 runs in parts of at least 1, got "
                         f"{runs} in parts of {size}")
    return [(a, min(a + size, runs)) for a in range(0, runs, size)]


def primed_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
                samples: tuple[int, int], seed: int, i_ua: float = 100.0,
                window_v: float | None = None) -> dict[str, Any]:
    """Samples start..stop-1 of the primed Monte Carlo (run_mc_primed), each one copy in a deck
    of its own at seed + its index, so that a sample's draw does not depend on how the samples
    are split: {"samples": [index], "points": WINDOW_POINTS, "out_v": [V at each point],
    "iup_ua", "idn_ua": [[current at each point, uA] a sample], "raw": [{side: {"file": the
    sample's mc.dat, "rows": {point: row}}} a sample], "sim": {column: value} of the up side at
    mid-window in the last deck (supply, temperature, section probes)}. Where the kit data says
    so (`models: mc_sides_in_one_deck`), both sides of a sample run in one deck (primed_deck),
    primed by a nominal copy's operating point at mid-window with the up side on; else one deck
    a side, each primed in its own state (primed_nodes, in `run_dir`). The samples' decks go in
    `run_dir`/g<index>[/<side>]. A point that agrees with no other point of its approach
    (window_currents) is a BenchError, never a number."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    pts = window_points(c.supply_v, window_v)
    start, stop = samples
    out: dict[str, Any] = {"samples": list(range(start, stop)), "points": list(WINDOW_POINTS),
                           "out_v": [pts[p] for p in WINDOW_POINTS], "iup_ua": [], "idn_ua": [],
                           "raw": []}
    one_deck = bool(kit.data["models"].get("mc_sides_in_one_deck"))
    groups = [SIDES] if one_deck else [(s,) for s in SIDES]
    nodes = {grp: primed_nodes(kit, netlist, corner, i_ua, pts["mid"], top,
                               run_dir / f"prime_{grp[0]}", side=grp[0]) for grp in groups}
    for g in range(start, stop):
        cur: dict[str, dict[str, float]] = {}
        raw: dict[str, Any] = {}
        for grp in groups:
            sub = run_dir / f"g{g:02d}" / ("" if one_deck else grp[0])
            deck = primed_deck(kit, netlist, corner, 1, seed + g, i_ua, window_v, top, grp,
                               nodes[grp])
            run_deck(kit, deck, sub, "mc", ["mc.dat"])
            d = read_wrdata(sub / "mc.dat")
            at = window_currents(d, window_plan(pts, grp), pts, sub)
            for side in grp:
                if sorted(at.get(side, {})) != sorted(WINDOW_POINTS):
                    raise BenchError(f"{sub}: {side}: measured at {sorted(at.get(side, {}))}")
                cur[side] = {p: float(d["i(vm0)"][k]) for p, k in at[side].items()}
                raw[side] = {"file": str((sub / "mc.dat").resolve()), "rows": dict(at[side])}
                if side == "up":       # the record reads the up side's columns at mid-window
                    out["sim"] = {k: float(col[at[side]["mid"]]) for k, col in d.items()}
        out["iup_ua"].append([-cur["up"][p] * 1e6 for p in WINDOW_POINTS])
        out["idn_ua"].append([cur["dn"][p] * 1e6 for p in WINDOW_POINTS])
        out["raw"].append(raw)
    return out


def primed_merge(kit: Kit, netlist: Path, corner: str, parts: list[dict[str, Any]], *,
                 runs: int, seed: int, i_ua: float = 100.0,
                 window_v: float | None = None) -> dict[str, Any]:
    """The primed Monte Carlo's record and figures (as run_mc_primed) from its parts
    (primed_part), whatever their order: the samples must be exactly 0..runs-1, each once, each
    measured at the corner's window points (WINDOW_POINTS)."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    order = sorted((g, k, j) for k, p in enumerate(parts) for j, g in enumerate(p["samples"]))
    if [g for g, _, _ in order] != list(range(runs)):
        raise BenchError(f"Monte Carlo parts hold samples {[g for g, _, _ in order]}, "
                         f"expected 0..{runs - 1} once each")
    pts = window_points(c.supply_v, window_v)
    want = [pts[p] for p in WINDOW_POINTS]
    for p in parts:
        if list(p.get("points", ())) != list(WINDOW_POINTS) or p.get("out_v") != want:
            raise BenchError(f"a Monte Carlo part measured {p.get('points')} at "
                             f"{p.get('out_v')} V, expected {list(WINDOW_POINTS)} at {want} V")
    iup = np.array([parts[k]["iup_ua"][j] for _, k, j in order], dtype=float)  # [run, point] uA
    idn = np.array([parts[k]["idn_ua"][j] for _, k, j in order], dtype=float)
    if iup.shape != (runs, len(WINDOW_POINTS)) or idn.shape != iup.shape:
        raise BenchError(f"Monte Carlo currents {iup.shape} and {idn.shape}, expected "
                         f"{(runs, len(WINDOW_POINTS))}")
    sim = parts[order[-1][1]]["sim"]
    res = used_record(kit, c, netlist, mismatch=True)
    res.update({"bench": "mc", "runs": runs, "seed": seed, "i_target_ua": i_ua,
                "window_v": window_v, "sim_supply_v": sim["v(vdd)"],
                "sim_temp_c": sim["v(tmeas)"], "primed": True, "group": 1,
                "parts": len(parts),
                "sim_section_probe": read_probes(kit, {k: np.array([v]) for k, v in sim.items()},
                                                 mismatch=True)})
    res.update(mc_figures(np.array(want), iup, idn, pts["mid"], pts))
    return res


def run_mc_primed(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
                  runs: int = 40, seed: int | None = None, i_ua: float = 100.0,
                  window_v: float | None = None) -> dict[str, Any]:
    """run_mc for a regulated block, at the window's low edge, middle and high edge: `runs`
    samples, sample g at seed + g (default seed: corner_seed), each primed by a nominal copy's
    operating point (primed_part), in this process; figures as mc_figures (mc_worst_* over the
    three window points). The flow splits the same samples over its workers
    (glasp.jobs.Chunked) and gets the same figures."""
    seed = corner_seed(corner) if seed is None else int(seed)
    part = primed_part(kit, netlist, corner, run_dir, top=top, samples=(0, runs), seed=seed,
                       i_ua=i_ua, window_v=window_v)
    return primed_merge(kit, netlist, corner, [part], runs=runs, seed=seed, i_ua=i_ua,
                        window_v=window_v)
