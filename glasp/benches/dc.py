"""DC bench: up and down currents of the pump across the output window at one corner.

OUT is held by an ideal source and swept across [window, supply - window] at the corner's own
supply; once with the up path on (UPB low, DN low), once with the down path on (UPB high,
DN high). IREF is an ideal current source from VDD.

mismatch_pct  = max over the window of |Iup - Idn| / ((Iup + Idn) / 2) * 100
deviation_pct = max over the window and both currents of |I - i_ua| / i_ua * 100
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, used_record)
from glasp.kits import Kit

N_STEPS = 60          # sweep intervals: edges and middle are sweep points
PUMP_PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")   # the pins every pump bench drives


def window_points(supply_v: float, window_v: float) -> dict[str, float]:
    """OUT voltages in V of the window's low edge, middle and high edge: `window_v` V from each
    rail of `supply_v` V."""
    lo, hi = window_v, supply_v - window_v
    return {"lo": round(lo, 9), "mid": round((lo + hi) / 2, 9), "hi": round(hi, 9)}


def dc_deck(kit: Kit, netlist: Path, corner: str, i_ua: float, window_v: float, top: str) -> str:
    """The DC deck text; writes up.dat and dn.dat (OUT V, i(VOUT), v(VDD), temperature)."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    step = (pts["hi"] - pts["lo"]) / N_STEPS
    nodes = {p: p.lower() for p in PUMP_PINS}
    s = c.supply_v
    lines = header("DC bench", kit, c, netlist) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", f"IREF vdd iref {i_ua:g}u",
        f"VUPB upb 0 {s:g}", "VDN dn 0 0", f"VOUT out 0 {pts['mid']:g}",
        dut_line("DUT", netlist, top, nodes),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "alter VUPB dc=0", "alter VDN dc=0",
        f"dc VOUT {pts['lo']:.9g} {pts['hi']:.9g} {step:.9g}",
        f"wrdata up.dat i(VOUT) v(vdd) v(tmeas) {probe_vectors(kit)}",
        f"alter VUPB dc={s:g}", f"alter VDN dc={s:g}",
        f"dc VOUT {pts['lo']:.9g} {pts['hi']:.9g} {step:.9g}",
        f"wrdata dn.dat i(VOUT) v(vdd) v(tmeas) {probe_vectors(kit)}",
        ".endc", ".end", ""]
    return "\n".join(lines)


def point_figures(v: np.ndarray, iup: np.ndarray, idn: np.ndarray, at_v: float) -> dict[str, float]:
    """Iup, Idn in uA and the signed mismatch (Iup - Idn)/mean in % at OUT = `at_v` V."""
    k = int(np.argmin(np.abs(v - at_v)))
    if abs(v[k] - at_v) > 1e-6:
        raise BenchError(f"sweep has no point at {at_v} V (nearest {v[k]})")
    up, dn = float(iup[k]), float(idn[k])
    return {"out_v": float(v[k]), "iup_ua": up, "idn_ua": dn,
            "mismatch_signed_pct": 100.0 * (up - dn) / ((up + dn) / 2)}


def run_dc(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
           i_ua: float = 100.0, window_v: float | None = None) -> dict[str, Any]:
    """Run the DC bench on `netlist` (.subckt `top`) at `corner`; figures in % and uA.

    IREF is `i_ua` uA; OUT sweeps `window_v` V (default the kit's) from either rail.
    Returns flat records of what was used (kit, corner, sections, supply_v, temp_c, and the
    supply and temperature ngspice reported), mismatch_pct, deviation_pct, the sweep and the
    figures at the window's edges and middle (`points`).
    """
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    run_deck(kit, dc_deck(kit, netlist, corner, i_ua, window_v, top), run_dir, "dc",
             ["up.dat", "dn.dat"])
    up, dn = read_wrdata(run_dir / "up.dat"), read_wrdata(run_dir / "dn.dat")
    v = up["v-sweep"]
    if len(v) != N_STEPS + 1 or not np.allclose(v, dn["v-sweep"]):
        raise BenchError(f"DC sweep has {len(v)} points, expected {N_STEPS + 1}")
    iup = up["i(vout)"] * 1e6           # current into the held OUT node: up is positive
    idn = -dn["i(vout)"] * 1e6          # current drawn from OUT: down is positive
    mean = (iup + idn) / 2
    mm = 100.0 * (iup - idn) / mean
    dev = 100.0 * np.maximum(np.abs(iup - i_ua), np.abs(idn - i_ua)) / i_ua
    k_mm, k_dev = int(np.argmax(np.abs(mm))), int(np.argmax(dev))
    pts = {name: point_figures(v, iup, idn, at) for name, at in
           window_points(c.supply_v, window_v).items()}
    res = used_record(kit, c, netlist)
    res.update({
        "bench": "dc", "i_target_ua": i_ua, "window_v": window_v,
        "sim_supply_v": float(up["v(vdd)"][0]), "sim_temp_c": float(up["v(tmeas)"][0]),
        "sim_section_probe": read_probes(kit, up),
        "window_lo_v": pts["lo"]["out_v"], "window_hi_v": pts["hi"]["out_v"],
        "mismatch_pct": float(abs(mm[k_mm])), "mismatch_at_v": float(v[k_mm]),
        "deviation_pct": float(dev[k_dev]), "deviation_at_v": float(v[k_dev]),
        "iup_min_ua": float(iup.min()), "iup_max_ua": float(iup.max()),
        "idn_min_ua": float(idn.min()), "idn_max_ua": float(idn.max()),
        "out_v": v.tolist(), "iup_ua": iup.tolist(), "idn_ua": idn.tolist(),
        "mismatch_signed_pct": mm.tolist(), "points": pts,
    })
    return res
