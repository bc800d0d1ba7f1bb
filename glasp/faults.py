"""Planted-fault campaign: copies of the good design with one fault each; the named gate must catch it.

Each row says which gate it targets and whether that gate failed (`caught`). A campaign passes only
when every row is caught and the good design passes the same gates (so a gate that fails on
everything cannot look like a catch).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path
from typing import Any, Callable

from glasp.cells import cp_core
from glasp.circuit import Circuit, subckt
from glasp.kits import Kit, load_kit
from glasp.runner import progress
from glasp.sizing.types import CpCoreSizes

TOP = cp_core.NAME


def with_device_width(circ: Circuit, name: str, w_nm: int) -> Circuit:
    """A copy of `circ` with device `name` at total width `w_nm`."""
    devs = tuple(replace(d, w_nm=w_nm) if d.name == name else d for d in circ.devices)
    return replace(circ, devices=devs)


def _row(fault: str, gate: str, caught: bool, evidence: str) -> dict[str, Any]:
    return {"fault": fault, "gate": gate, "caught": bool(caught), "evidence": evidence}


def sizing_fault(kit: Kit, sz: CpCoreSizes, run_dir: Path) -> dict[str, Any]:
    """MN1's width doubled in the sizing: the deviation row must fail at the typical corner."""
    from glasp.benches.dc import run_dc
    from glasp.spec import gate, load_spec

    circ = with_device_width(cp_core.schematic(kit, sz), "MN1", 2 * sz.n_mirror.w_nm)
    net = run_dir / "sizing_mn1_x2.spice"
    net.write_text(subckt(kit, circ, "sim"))
    dc = run_dc(kit, net, "typical", run_dir / "sizing_mn1_x2")
    row = load_spec()["rows"]["deviation_pct"]
    ok = gate(row, dc["deviation_pct"])
    return _row("sizing: MN1 width x2", "spec row deviation_pct", not ok,
                f"deviation {dc['deviation_pct']:.2f} % vs limit {row['limit']} %")


def _gds(kit: Kit, sz: CpCoreSizes, run_dir: Path, tag: str, **kw: Any) -> Path:
    return cp_core.write_gds(kit, sz, run_dir / tag / f"{TOP}.gds", **kw)


def layout_faults(kit: Kit, sz: CpCoreSizes, run_dir: Path) -> list[dict[str, Any]]:
    """Layout-only faults against LVS, DRC and the ring check, with the good design as control."""
    from glasp.signoff.drc import run_drc
    from glasp.signoff.lvs import lvs_width_tolerance, run_lvs, tolerance_widths_nm
    from glasp.signoff.rings import check_rings

    circ = cp_core.schematic(kit, sz)
    rows = []

    def lvs(tag: str, **kw: Any):
        progress(f"{kit.name}: fault {tag}: LVS")
        return run_lvs(kit, _gds(kit, sz, run_dir, tag, **kw), TOP, circ, run_dir / tag / "lvs")

    good = lvs("good")
    rows.append(_row("control: good layout", "LVS passes", good.passed, f"errors={good.errors}"))
    w = sz.n_mirror.w_nm
    r = lvs("mn1_w_x2", mn1_w_nm=2 * w)
    prop = int(r.details.get("property_errors", 0))
    rows.append(_row("layout: MN1 width x2", "LVS property error", (not r.passed) and prop > 0,
                     f"passed={r.passed} property_errors={prop}"))
    for fault in ("out_open", "upb_vbp_short"):
        r = lvs(fault, fault=fault)
        rows.append(_row(f"layout: {fault}", "LVS", not r.passed, f"errors={r.errors}"))
    tol = lvs_width_tolerance(kit)
    inside, past = tolerance_widths_nm(kit, w, kit.grid_nm * sz.n_mirror.nf)
    r = lvs("mn1_w_past_tol", mn1_w_nm=past)
    rows.append(_row(f"just past LVS width tolerance ({100 * tol:g} %): MN1 {w}->{past} nm",
                     "LVS property error", not r.passed, f"errors={r.errors}"))
    if inside != w:
        r = lvs("mn1_w_inside_tol", mn1_w_nm=inside)
        rows.append(_row(f"control: just inside LVS width tolerance: MN1 {w}->{inside} nm",
                         "LVS passes", r.passed, f"errors={r.errors}"))
    progress(f"{kit.name}: fault metal_spacing: DRC")
    drc = run_drc(kit, _gds(kit, sz, run_dir, "metal_spacing", fault="metal_spacing"), TOP,
                  run_dir / "metal_spacing" / "drc")
    counts = {f"{d.tool}:{Path(d.deck).name}": d.errors for d in drc}
    rows.append(_row("layout: metal spacing below rule", "DRC", any(not d.passed for d in drc),
                     f"counts={counts}"))
    ones = [d for d in drc if d.errors == 1]
    rows.append(_row("just past DRC: a count of one", "DRC", bool(ones) and all(not d.passed for d in ones),
                     f"decks with exactly one violation: {[Path(d.deck).name for d in ones]}"))
    progress(f"{kit.name}: fault no_ring: ring check")
    rr = check_rings(kit, _gds(kit, sz, run_dir, "no_ring", fault="no_ring"), TOP)
    rows.append(_row("layout: guard ring removed", "own ring check", not rr.passed,
                     f"errors={rr.errors}"))
    return rows


def run_campaign(kit_name: str, out: Path | None = None) -> list[dict[str, Any]]:
    """Every planted fault on one kit; each row's `caught` must be True."""
    from glasp.sizing.cp_core import size

    kit = load_kit(kit_name)
    run_dir = (out or Path("runs") / kit.name / "faults").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    sz, _ = size(kit, run_dir=run_dir / "sizing")
    rows = [sizing_fault(kit, sz, run_dir)]
    rows += layout_faults(kit, sz, run_dir)
    for r in rows:
        r["kit"] = kit.name
    return rows


def print_campaign(rows: list[dict[str, Any]], out: Callable[[str], None] = print) -> None:
    """One line per planted fault: kit, fault, gate, CAUGHT/MISSED, evidence."""
    for r in rows:
        out(f"{r['kit']:7s} {'CAUGHT' if r['caught'] else 'MISSED':6s} {r['fault']:55s} "
            f"-> {r['gate']:22s} {r['evidence']}")
