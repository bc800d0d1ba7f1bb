"""The flow for one kit and block: size, netlist, simulate, lay out, sign off, extract, re-simulate.

Everything goes into one run folder (default runs/<kit>/<block>/); summary.json records it.
"""
from __future__ import annotations

import json
import time
from pathlib import Path
from typing import Any

from glasp import __version__
from glasp.cells import cp_core
from glasp.circuit import Circuit, subckt
from glasp.kits import Kit, load_kit
from glasp.runner import progress, tool_version
from glasp.signoff.result import SignoffResult
from glasp.sizing.types import CpCoreSizes

BLOCKS = {"cp_core": cp_core}
DC_CORNERS = ("typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p")
MC_CORNERS = ("typical", "slow", "fast")
CHARGE_CORNERS = DC_CORNERS
# The 40-sample sigma alone spreads ~11 % (1 sigma); the square law errs by ~10 %. A factor
# of 2 (e.g. sigma for 3-sigma slipped in, or a mismatch section not loaded) falls outside.
MC_PREDICTION_RATIO = 1.4


def block_module(block: str):
    """The cell module of `block`, or ValueError naming the known blocks."""
    if block not in BLOCKS:
        raise ValueError(f"unknown block {block!r}; known blocks: {', '.join(BLOCKS)}")
    return BLOCKS[block]


def write_netlists(kit: Kit, circ: Circuit, run_dir: Path) -> dict[str, Path]:
    """Write the simulation and LVS netlists of `circ`; return their paths."""
    sim = run_dir / f"{circ.name}.spice"
    sim.write_text(subckt(kit, circ, "sim"))
    lvs = run_dir / f"{circ.name}_lvs.{kit.data['signoff']['lvs'].get('netlist_ext', 'spice')}"
    lvs.write_text(subckt(kit, circ, "lvs"))
    return {"sim": sim, "lvs": lvs}


def simulate(kit: Kit, netlist: Path, run_dir: Path, mc: bool, charge: bool) -> dict[str, Any]:
    """DC figures at every corner, and Monte Carlo and the charge cross-check when asked."""
    from glasp.benches.charge import crosscheck, run_charge
    from glasp.benches.dc import run_dc
    from glasp.benches.mc import run_mc

    figures: dict[str, dict[str, float]] = {}
    detail: dict[str, Any] = {"dc": {}, "mc": {}, "charge": {}, "crosscheck": {}}
    for corner in DC_CORNERS:
        progress(f"{kit.name}: DC bench at {corner} on {netlist.name}")
        dc = run_dc(kit, netlist, corner, run_dir / "dc" / corner)
        detail["dc"][corner] = _scalars(dc)
        figures[corner] = {"mismatch_pct": dc["mismatch_pct"], "deviation_pct": dc["deviation_pct"]}
        if mc and corner in MC_CORNERS:
            progress(f"{kit.name}: Monte Carlo (40 runs) at {corner}")
            res = run_mc(kit, netlist, corner, run_dir / "mc" / corner)
            detail["mc"][corner] = _scalars(res)
            figures[corner]["mc_3sigma_pct"] = res["mc_3sigma_pct"]
            figures[corner]["mc_worst_3sigma_pct"] = res["mc_worst_3sigma_pct"]
        if charge and corner in CHARGE_CORNERS:
            progress(f"{kit.name}: charge cross-check at {corner}")
            q = run_charge(kit, netlist, corner, run_dir / "charge" / corner)
            detail["charge"][corner] = _scalars(q)
            detail["crosscheck"][corner] = crosscheck(dc, q)
    return {"figures": figures, "detail": detail}


def _scalars(d: dict[str, Any]) -> dict[str, Any]:
    """The JSON-friendly scalar entries of a bench result."""
    return {k: v for k, v in d.items() if isinstance(v, (int, float, str, bool)) or v is None}


def signoff(kit: Kit, gds: Path, top: str, circ: Circuit, run_dir: Path) -> list[SignoffResult]:
    """DRC on every deck, LVS and the own ring check on `gds`."""
    from glasp.signoff.drc import run_drc
    from glasp.signoff.lvs import run_lvs
    from glasp.signoff.rings import check_rings

    progress(f"{kit.name}: DRC ({len(kit.data['signoff']['drc'])} decks)")
    results = run_drc(kit, gds, top, run_dir / "drc")
    progress(f"{kit.name}: LVS ({kit.data['signoff']['lvs']['tool']})")
    results.append(run_lvs(kit, gds, top, circ, run_dir / "lvs"))
    progress(f"{kit.name}: own guard-ring check")
    results.append(check_rings(kit, gds, top))
    return results


def tool_versions() -> dict[str, str]:
    """Versions of the tools the flow runs."""
    return {
        "glasp": __version__,
        "ngspice": tool_version(["ngspice", "-v"]),
        "klayout": tool_version(["klayout", "-b", "-v"]),
        "magic": tool_version(["magic", "--version"]),
        "netgen": tool_version(["netgen", "-batch", "quit"]),
    }


def run_flow(kit_name: str, block: str, out: Path | None = None, i_ua: float = 100.0,
             window_v: float | None = None, l_nm: int | None = None) -> dict[str, Any]:
    """Run the whole flow for one kit and block; return the summary (also in summary.json).

    `i_ua` (uA), `window_v` (V from each rail; default the kit's) and `l_nm` (forced mirror L,
    nm) go to the sizing; bad values raise SizingError before the run folder is touched.
    """
    from glasp.signoff.area import area_um2
    from glasp.signoff.extract import extract
    from glasp.sizing.cp_core import size, write_sizing
    from glasp.spec import check, load_spec

    t0 = time.monotonic()
    kit = load_kit(kit_name)
    mod = block_module(block)
    run_dir = (out or Path("runs") / kit.name / block).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    progress(f"{kit.name}/{block}: sizing into {run_dir}")
    sz, report = size(kit, i_ua, window_v, l_nm, run_dir=run_dir / "sizing")
    write_sizing(run_dir, sz, report)
    circ = mod.schematic(kit, sz)
    nets = write_netlists(kit, circ, run_dir)
    sch = simulate(kit, nets["sim"], run_dir / "sim_schematic", mc=True, charge=True)
    progress(f"{kit.name}: layout")
    gds = mod.write_gds(kit, sz, run_dir / f"{block}.gds")
    results = signoff(kit, gds, block, circ, run_dir)
    area, area_kl = area_um2(kit, gds, block)
    progress(f"{kit.name}: extraction")
    ext_net = extract(kit, gds, block, run_dir / "extract")
    ext = simulate(kit, ext_net, run_dir / "sim_extracted", mc=False, charge=True)
    figures = {"schematic": sch["figures"], "extracted": ext["figures"]}
    sch["detail"]["crosscheck"]["typical"] = (sch["detail"]["crosscheck"]["typical"] +
                                              mc_vs_prediction(sz, figures["schematic"]["typical"]))
    spec_rows = check(figures, kit, load_spec(), area_um2=area)
    summary = {
        "kit": kit.name,
        "block": block,
        "drc": {f"{r.tool}:{Path(r.deck).name}": r.errors for r in results if r.step == "drc"},
        "lvs": next(({"tool": r.tool, "verdict": "match" if r.passed else "mismatch",
                      "errors": r.errors} for r in results if r.step == "lvs"), None),
        "rings": next((r.errors for r in results if r.step == "rings"), None),
        "area_um2": area,
        "area_klayout_um2": area_kl,
        "netlists": {"schematic": str(nets["sim"]), "lvs": str(nets["lvs"]),
                     "extracted": str(ext_net)},
        "gds": str(gds),
        "sizes": sz.to_json(),
        "figures": figures,
        "crosscheck": {view: res["detail"]["crosscheck"] for view, res in
                       (("schematic", sch), ("extracted", ext))},
        "bench_detail": {"schematic": sch["detail"], "extracted": ext["detail"]},
        "signoff": [r.to_json() for r in results],
        "spec": spec_rows,
        "tool_versions": tool_versions(),
        "wall_s": round(time.monotonic() - t0, 1),
    }
    summary["passed"] = flow_passed(summary, results)
    (run_dir / "summary.json").write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    progress(f"{kit.name}/{block}: done in {summary['wall_s']} s, "
             f"{'PASS' if summary['passed'] else 'FAIL'}")
    return summary


def mc_vs_prediction(sz: CpCoreSizes, typical: dict[str, float]) -> list[str]:
    """Monte Carlo 3-sigma at typical against the sizing's Pelgrom estimate: an independent
    figure within a factor of MC_PREDICTION_RATIO either way (catches a factor of 2)."""
    pred, mc = sz.predicted_mc_3sigma_pct, typical.get("mc_3sigma_pct")
    if not pred or mc is None:
        return [f"no Monte Carlo figure ({mc}) or no prediction ({pred}) to compare"]
    ratio = mc / pred
    if not 1 / MC_PREDICTION_RATIO <= ratio <= MC_PREDICTION_RATIO:
        return [f"Monte Carlo 3-sigma {mc:.3f} % vs Pelgrom estimate {pred:.3f} %: ratio {ratio:.2f}"]
    return []


def flow_passed(summary: dict[str, Any], results: list[SignoffResult]) -> bool:
    """True when every sign-off gate passed and every charge cross-check agreed."""
    gates_ok = all(r.passed for r in results)
    xcheck_ok = all(not v for view in summary["crosscheck"].values() for v in view.values())
    return gates_ok and xcheck_ok
