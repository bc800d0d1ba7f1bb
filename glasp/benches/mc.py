"""Monte Carlo bench: local mismatch of the up/down currents, fixed seed, at one corner.

One ensemble deck holds `runs` copies of the pump, each with its own IREF source and its own
ammeter to a shared OUT source; the corner's mismatch section gives every device instance its
own draw. The seed is fixed: `.options seed=N`, drawn at parse time (the same mechanism on
both kits; one parse, where `setseed N` then `reset` parsed the deck twice). OUT is swept
across the window with the up path on, then the down path.

mc_3sigma_pct       = 3 x sample sigma (ddof 1) of the signed mismatch (Iup - Idn)/mean at
                      mid-window
mc_worst_3sigma_pct = 3 x sample sigma of each sample's worst-window mismatch, max over the
                      window of |Iup - Idn|/mean (unsigned: the worst point can sit at either
                      edge, and a signed pick would mix the two edges' systematic offsets)
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import zlib
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import (DIODE_MODEL, compliance_line, control_alters, control_levels,
                              control_pins, window_points)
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
              "option numdgt=12",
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
    same numbers.
    """
    if runs < 2:
        raise BenchError(f"Monte Carlo needs at least 2 runs, got {runs}")
    c = corner_of(kit, corner)
    seed = corner_seed(corner) if seed is None else int(seed)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    deck = mc_deck(kit, netlist, corner, runs, seed, i_ua, window_v, top, lead)
    run_deck(kit, deck, run_dir, "mc", ["mc_up.dat", "mc_dn.dat"])
    up, dn = ({k: col[lead:] for k, col in read_wrdata(run_dir / f).items()}
              for f in ("mc_up.dat", "mc_dn.dat"))
    v = up["v-sweep"]
    if len(v) != MC_STEPS + 1:
        raise BenchError(f"Monte Carlo sweep has {len(v)} points, expected {MC_STEPS + 1}")
    iup = np.array([-up[f"i(vm{k})"] for k in range(runs)]) * 1e6    # [run, point] uA
    idn = np.array([dn[f"i(vm{k})"] for k in range(runs)]) * 1e6
    res = used_record(kit, c, netlist, mismatch=True)
    res.update({"bench": "mc", "runs": runs, "seed": seed, "i_target_ua": i_ua,
                "window_v": window_v, "sim_supply_v": float(up["v(vdd)"][0]),
                "sim_temp_c": float(up["v(tmeas)"][0]),
                "sim_section_probe": read_probes(kit, up, mismatch=True)})
    res.update(mc_figures(v, iup, idn, window_points(c.supply_v, window_v)["mid"]))
    return res


def mc_figures(v: np.ndarray, iup: np.ndarray, idn: np.ndarray, mid_v: float) -> dict[str, Any]:
    """The Monte Carlo figures (%) of currents [run, point] (uA) swept over OUT = `v` (V)."""
    mm = 100.0 * (iup - idn) / ((iup + idn) / 2)
    mid = int(np.argmin(np.abs(v - mid_v)))
    if abs(v[mid] - mid_v) > 1e-6:
        raise BenchError(f"Monte Carlo sweep has no point at mid-window {mid_v} V")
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
    return res


# ------------------------------------------------------------------ primed ensembles
# A regulated pump's operating point is hard to find from nothing: each fresh `op` of a 40-copy
# ensemble fell back to gmin and source stepping and the transient operating point (55 s for 8
# copies, and its result not refined by Newton: up currents 1-4 uA off). Started from the
# nominal copy's own solution (.nodeset of every internal node), the ensemble converges by
# Newton in about a second. A sample runs both sides (up, then down), at mid-window only (the
# row's point): a 40-copy sweep out to the edges took 167 s a corner (SG13G2), the point alone a
# few seconds. Where the kit data says so (`mc_sides_in_one_deck`), one deck primed in the up
# state holds both sides: on SKY130 the down side converges from it by Newton (the same
# current to 1.5e-12 relative as a deck primed in the down state) and the deck's parse, most of
# its time, serves both: 1.6 s against 2.8 s in two decks. On SG13G2 the down side needs gmin
# stepping from the up state's solution: 2.0 s against 2 x 0.5 s (measured, typical).
FALLBACK = re.compile(r"Transient op started|source stepping failed", re.IGNORECASE)
# Each deck steps up to mid-window from PRIMED_LEAD steps below it: a sample's point that still
# fell back to the transient operating point (SKY130: 1 of 40, up to 0.3 % off) stands out
# against its neighbours. The mid-window value counts when it lies on the line through two
# other points of its own sweep within SMOOTH_REL of the current (on_a_line); otherwise the
# sample is no result.
PRIMED_LEAD = 3
SIDES = ("up", "dn")      # the sides of a primed deck, in order (the first one primes it)
PRIMED_STEP_V = 0.005
SMOOTH_REL = 1e-4


def on_a_line(i: np.ndarray, tol: float) -> bool:
    """True when the last value of a sweep at equal steps lies within `tol` of the straight
    line through some two earlier values (so an unrefined point among them cannot hide it, and
    a real slope passes)."""
    last = len(i) - 1
    return any(abs(i[last] - (i[k] + (i[k] - i[j]) * (last - k) / (k - j))) <= tol
               for j in range(last) for k in range(j + 1, last))


def primed_deck(kit: Kit, netlist: Path, corner: str, runs: int, seed: int, i_ua: float,
                window_v: float, top: str, sides: tuple[str, ...],
                nodeset: dict[str, float]) -> str:
    """The ensemble deck primed with `nodeset` (node inside the DUT -> V, the first side's
    nominal solution): for each of `sides` (`up`, `dn`) in turn, the controls set to it and a
    short sweep up to mid-window, written to mc_<side>.dat (the currents at each point). The
    other side starts from the first side's solution: one parse (most of a deck's time: 1.15 s
    of 1.3 s for the regulated pump on SKY130) serves both, the same draws for both."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    pins = subckt_pins(netlist, top)
    on = {"up": (True, False), "dn": (False, True)}
    lines = ensemble_lines(f"Monte Carlo bench ({', '.join(sides)}, primed)", kit, c, netlist, top,
                           pins, on[sides[0]], runs, i_ua, pts["mid"])
    for node, v in sorted(nodeset.items()):
        lines.append(".nodeset " + " ".join(f"v(xdut{k}.{node})={v:.9g}" for k in range(runs)))
    amm = " ".join(f"i(VM{k})" for k in range(runs))
    sim = f"v(vdd) v(tmeas) {probe_vectors(kit, mismatch=True)}"
    # `.options seed` draws at parse time (deterministic, measured: the same currents to 12
    # digits twice, other ones at another seed), so the deck needs no `reset`, whose second
    # parse doubled a small deck's run time
    lead = pts["mid"] - PRIMED_LEAD * PRIMED_STEP_V
    lines += [f".options seed={seed}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    for side in sides:
        lines += [*control_alters(pins, c.supply_v, *on[side]),
                  f"dc VOUT {lead:.9g} {pts['mid']:.9g} {PRIMED_STEP_V:g}",
                  f"wrdata mc_{side}.dat {amm} {sim}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
    are split: {"samples": [index], "iup_ua", "idn_ua": [mid-window current, uA, a sample],
    "sim": {column: value} of the up side in the last deck (OUT, supply, temperature, section
    probes)}. Where the kit data says so (`models: mc_sides_in_one_deck`), both sides of a
    sample run in one deck (primed_deck), primed by a nominal copy's operating point with the
    up side on; else one deck a side, each primed in its own state (primed_nodes, in
    `run_dir`). The samples' decks go in `run_dir`/g<index>[/<side>]. A side whose mid-window
    point agrees with no other point of its sweep (on_a_line) is a BenchError, never a
    number."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    pts = window_points(c.supply_v, window_v)
    start, stop = samples
    out: dict[str, Any] = {"samples": list(range(start, stop)), "iup_ua": [], "idn_ua": []}
    one_deck = bool(kit.data["models"].get("mc_sides_in_one_deck"))
    groups = [SIDES] if one_deck else [(s,) for s in SIDES]
    nodes = {grp: primed_nodes(kit, netlist, corner, i_ua, pts["mid"], top,
                               run_dir / f"prime_{grp[0]}", side=grp[0]) for grp in groups}
    for g in range(start, stop):
        for grp in groups:
            sub = run_dir / f"g{g:02d}" / ("" if one_deck else grp[0])
            deck = primed_deck(kit, netlist, corner, 1, seed + g, i_ua, window_v, top, grp,
                               nodes[grp])
            run_deck(kit, deck, sub, "mc", [f"mc_{side}.dat" for side in grp])
        for side, sign in zip(SIDES, (-1.0, 1.0)):
            sub = run_dir / f"g{g:02d}" / ("" if one_deck else side)
            d = read_wrdata(sub / f"mc_{side}.dat")
            if len(d["v-sweep"]) != PRIMED_LEAD + 1:
                raise BenchError(f"{sub}: {side}: {len(d['v-sweep'])} points")
            i = d["i(vm0)"]
            if not on_a_line(i, SMOOTH_REL * abs(i[-1])):
                raise BenchError(f"{sub}: {side}: the mid-window current agrees with no other "
                                 f"point of its sweep ({i.tolist()} A): not a converged result")
            if abs(float(d["v-sweep"][-1]) - pts["mid"]) > 1e-6:
                raise BenchError(f"{sub}: {side}: the last point is at {d['v-sweep'][-1]} V, "
                                 f"not at mid-window {pts['mid']} V")
            out[f"i{side}_ua"].append(float(i[-1]) * 1e6 * sign)
            if side == "up":       # the record reads the up side's columns
                out["sim"] = {k: float(col[-1]) for k, col in d.items()}
    return out


def primed_merge(kit: Kit, netlist: Path, corner: str, parts: list[dict[str, Any]], *,
                 runs: int, seed: int, i_ua: float = 100.0,
                 window_v: float | None = None) -> dict[str, Any]:
    """The primed Monte Carlo's record and figures (as run_mc_primed) from its parts
    (primed_part), whatever their order: the samples must be exactly 0..runs-1, each once."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    order = sorted((g, k, j) for k, p in enumerate(parts) for j, g in enumerate(p["samples"]))
    if [g for g, _, _ in order] != list(range(runs)):
        raise BenchError(f"Monte Carlo parts hold samples {[g for g, _, _ in order]}, "
                         f"expected 0..{runs - 1} once each")
    iup = np.array([[parts[k]["iup_ua"][j]] for _, k, j in order])     # [run, point] uA
    idn = np.array([[parts[k]["idn_ua"][j]] for _, k, j in order])
    sim = parts[order[-1][1]]["sim"]
    mid = window_points(c.supply_v, window_v)["mid"]
    res = used_record(kit, c, netlist, mismatch=True)
    res.update({"bench": "mc", "runs": runs, "seed": seed, "i_target_ua": i_ua,
                "window_v": window_v, "sim_supply_v": sim["v(vdd)"],
                "sim_temp_c": sim["v(tmeas)"], "primed": True, "group": 1,
                "parts": len(parts),
                "sim_section_probe": read_probes(kit, {k: np.array([v]) for k, v in sim.items()},
                                                 mismatch=True)})
    res.update(mc_figures(np.array([sim["v-sweep"]]), iup, idn, mid))
    return res


def run_mc_primed(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
                  runs: int = 40, seed: int | None = None, i_ua: float = 100.0,
                  window_v: float | None = None) -> dict[str, Any]:
    """run_mc for a regulated block, at mid-window: `runs` samples, sample g at seed + g
    (default seed: corner_seed), each side primed by a nominal copy's operating point
    (primed_part), in this process; figures as run_mc (the worst-window ones over the middle
    alone). The flow splits the same samples over its workers (glasp.jobs.Chunked) and gets the
    same figures."""
    seed = corner_seed(corner) if seed is None else int(seed)
    part = primed_part(kit, netlist, corner, run_dir, top=top, samples=(0, runs), seed=seed,
                       i_ua=i_ua, window_v=window_v)
    return primed_merge(kit, netlist, corner, [part], runs=runs, seed=seed, i_ua=i_ua,
                        window_v=window_v)
