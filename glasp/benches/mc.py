"""Monte Carlo bench: local mismatch of the up/down currents, fixed seed, at one corner.

One ensemble deck holds `runs` copies of the pump, each with its own IREF source and its own
ammeter to a shared OUT source; the corner's mismatch section gives every device instance its
own draw. The seed is fixed: `setseed N` then `reset` before the first analysis (the same
mechanism on both kits). OUT is swept across the window with the up path on, then the down path.

mc_3sigma_pct       = 3 x sample sigma (ddof 1) of the signed mismatch (Iup - Idn)/mean at
                      mid-window
mc_worst_3sigma_pct = 3 x sample sigma of each sample's worst-window mismatch, max over the
                      window of |Iup - Idn|/mean (unsigned: the worst point can sit at either
                      edge, and a signed pick would mix the two edges' systematic offsets)
"""
from __future__ import annotations

import zlib
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import window_points
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, used_record)
from glasp.kits import Kit

MC_STEPS = 12           # sweep intervals across the window (edges and middle are points)
SEED_BASE = 20240611


def corner_seed(corner: str) -> int:
    """The fixed Monte Carlo seed of `corner`: SEED_BASE plus the CRC-32 of its name modulo 10^6
    (distinct for distinct corner names in practice; the flow checks its corners' seeds differ)."""
    return SEED_BASE + zlib.crc32(corner.encode()) % 1_000_000


def mc_deck(kit: Kit, netlist: Path, corner: str, runs: int, seed: int, i_ua: float,
            window_v: float, top: str) -> str:
    """The ensemble deck text; writes mc_up.dat and mc_dn.dat (one ammeter column per sample)."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    step = (pts["hi"] - pts["lo"]) / MC_STEPS
    s = c.supply_v
    lines = header("Monte Carlo bench", kit, c, netlist, mismatch=True) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", f"VUPB upb 0 {s:g}", "VDN dn 0 0",
        f"VOUT vo 0 {pts['mid']:g}"]
    for k in range(runs):
        nodes = {"VDD": "vdd", "VSS": "vss", "IREF": f"iref{k}", "UPB": "upb", "DN": "dn",
                 "OUT": f"out{k}"}
        lines += [f"IREF{k} vdd iref{k} {i_ua:g}u", f"VM{k} vo out{k} 0",
                  dut_line(f"DUT{k}", netlist, top, nodes)]
    amm = " ".join(f"i(VM{k})" for k in range(runs))
    sim = f"v(vdd) v(tmeas) {probe_vectors(kit, mismatch=True)}"
    sweep = f"dc VOUT {pts['lo']:.9g} {pts['hi']:.9g} {step:.9g}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"setseed {seed}", "reset",
              "alter VUPB dc=0", "alter VDN dc=0", sweep, f"wrdata mc_up.dat {amm} {sim}",
              f"alter VUPB dc={s:g}", f"alter VDN dc={s:g}", sweep,
              f"wrdata mc_dn.dat {amm} {sim}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_mc(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str, runs: int = 40,
           seed: int | None = None, i_ua: float = 100.0,
           window_v: float | None = None) -> dict[str, Any]:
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
    deck = mc_deck(kit, netlist, corner, runs, seed, i_ua, window_v, top)
    run_deck(kit, deck, run_dir, "mc", ["mc_up.dat", "mc_dn.dat"])
    up, dn = read_wrdata(run_dir / "mc_up.dat"), read_wrdata(run_dir / "mc_dn.dat")
    v = up["v-sweep"]
    if len(v) != MC_STEPS + 1:
        raise BenchError(f"Monte Carlo sweep has {len(v)} points, expected {MC_STEPS + 1}")
    iup = np.array([-up[f"i(vm{k})"] for k in range(runs)]) * 1e6    # [run, point] uA
    idn = np.array([dn[f"i(vm{k})"] for k in range(runs)]) * 1e6
    mm = 100.0 * (iup - idn) / ((iup + idn) / 2)
    mid = int(np.argmin(np.abs(v - window_points(c.supply_v, window_v)["mid"])))
    worst = np.max(np.abs(mm), axis=1)
    res = used_record(kit, c, netlist, mismatch=True)
    res.update({
        "bench": "mc", "runs": runs, "seed": seed, "i_target_ua": i_ua, "window_v": window_v,
        "sim_supply_v": float(up["v(vdd)"][0]), "sim_temp_c": float(up["v(tmeas)"][0]),
        "sim_section_probe": read_probes(kit, up, mismatch=True), "mid_v": float(v[mid]),
        "mc_3sigma_pct": float(3 * np.std(mm[:, mid], ddof=1)),
        "mc_mean_pct": float(np.mean(mm[:, mid])),
        "mc_worst_3sigma_pct": float(3 * np.std(worst, ddof=1)),
        "mc_worst_mean_pct": float(np.mean(worst)),
        "mc_worst_abs_max_pct": float(np.max(np.abs(mm))),
        "iup_sigma_pct": float(100 * np.std(iup[:, mid], ddof=1) / np.mean(iup[:, mid])),
        "idn_sigma_pct": float(100 * np.std(idn[:, mid], ddof=1) / np.mean(idn[:, mid])),
        "out_v": v.tolist(), "mismatch_mid_pct": mm[:, mid].tolist(),
        "mismatch_worst_pct": worst.tolist(),
    })
    return res
