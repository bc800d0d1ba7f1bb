"""Planted-fault campaign: copies of the good design with one fault each; the named gate must catch it.

Each row says which gate it targets and whether that gate behaved as the row demands (`caught`):
a fault row is caught when its gate fails for the planted reason, a control row (the good design,
or a case just inside a limit) when its gate passes. Every gate has its control in the same run,
so a gate that fails on everything cannot look like a catch. A campaign passes only when every
row is caught.

Gates and their cases:
- spec row deviation_pct (DC bench, typical corner): the up (MP1) and down (MN1) mirror outputs
  scaled with separate factors so that one current sits just past the limit (fails) or both just
  inside it (passes); the factors follow from the nominal sweep and each current's width exponent
  (I ~ W**b, from one sweep with both scaled by 1 + limit), and each case is then simulated;
- LVS: the good layout, an open and a short, and MN1's width on each side of the LVS width
  tolerance, just inside (passes) and just past (fails with a property error) - on the drawn
  width where the kit grid allows a width inside the tolerance, else on the schematic width;
- DRC (each deck): the good layout (whose lowest tracks sit exactly at the bus spacing rule)
  passes; the same gap one grid step short fails, as exactly one violation on every deck whose
  report lists one item per violation;
- the ring check: the good layout passes, one device without its ring is one error.

Layout faults are post-edits of the good block (`fault_gds`); the production placer carries none.
"""
from __future__ import annotations

import math
import time
from dataclasses import replace
from pathlib import Path
from typing import Any, Callable

import numpy as np

from glasp.cells import cp_core
from glasp.circuit import Circuit, Device, subckt
from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, snap_down
from glasp.devices.place import PIN_LEN_NM, Block, free_x, jumper, riser_width, to_library
from glasp.kits import Kit, load_kit
from glasp.runner import progress
from glasp.sizing.types import CpCoreSizes

TOP = cp_core.NAME


def with_device_width(circ: Circuit, name: str, w_nm: float, nf: int | None = None) -> Circuit:
    """A copy of `circ` with device `name` at total width `w_nm` (and `nf` fingers if given).
    A fractional `w_nm` is for a netlisted schematic only (never drawn)."""
    devs = tuple(replace(d, w_nm=w_nm, nf=nf or d.nf) if d.name == name else d
                 for d in circ.devices)
    return replace(circ, devices=devs)


def fingers_for(kit: Kit, dv: Device, w_nm: int) -> int:
    """Fingers for `dv` redrawn at total width `w_nm` (nm): its own, multiplied as needed to keep
    a changed width within the kit's finger maximum (`devices: KIND: wfinger_max_nm`)."""
    wmax = kit.device(dv.kind).get("wfinger_max_nm")
    nf = dv.nf
    while wmax and w_nm != dv.w_nm and w_nm > nf * wmax:
        nf += dv.nf
    return nf


# ---------------------------------------------------------------- layout faults
# Each planted layout fault is a post-edit of the good block (glasp.devices.place.Block) before
# it is written; the schematic stays the good one.


def _remove(d: Drawing, shapes: Drawing) -> None:
    """Take every rectangle of `shapes` out of `d` (all equal copies)."""
    for role, rs in shapes.rects.items():
        gone = set(rs)
        d.rects[role] = [r for r in d.rects.get(role, []) if r not in gone]


def _open(kit: Kit, blk: Block, terms: tuple[tuple[str, str], ...]) -> None:
    """Leave terminals (device, d|g|s) unrouted: their drops to the channel are removed."""
    for key in terms:
        _remove(blk.top, blk.drops[key])


def _short(kit: Kit, blk: Block, net_a: str, net_b: str) -> None:
    """Join the tracks of two nets by a jumper at the leftmost free riser column."""
    ta, tb = blk.track(net_a), blk.track(net_b)
    ya, yb = sorted((ta.cy, tb.cy))
    rw, g = riser_width(kit), kit.grid_nm
    x0 = max(ta.x0, tb.x0) + PIN_LEN_NM + blk.pitch
    x = free_x(x0, ya - rw // 2, yb + rw // 2, blk.busy, blk.pitch, g)
    if x + blk.pitch > min(ta.x1, tb.x1):
        raise ValueError(f"short {net_a}-{net_b}: no free column on both tracks")
    blk.busy.append(jumper(kit, blk.top, x, ya, yb))


def _spacing(kit: Kit, blk: Block) -> None:
    """Widen the lowest channel track towards the next one so that their gap is one grid step
    below the bus spacing rule, over a length of 2 * PIN_LEN_NM from a drop pitch past the pin."""
    bus, g = kit.data["layout"]["bus"], kit.grid_nm
    a, b = sorted(blk.tracks.values(), key=lambda r: r.y0)[:2]
    x0 = snap_down(a.x0 + PIN_LEN_NM + blk.pitch, g)
    blk.top.add(bus, Rect(x0, a.y1, x0 + 2 * PIN_LEN_NM, b.y0 - via.space(kit, bus) + g))


def _no_ring(kit: Kit, blk: Block, name: str) -> None:
    """Draw device `name` without its own tap ring (the neighbours keep their shared sides)."""
    p = blk.placed(name)
    at = (p.inner.x0, p.inner.y0)
    blk.rings = [r for r in blk.rings if (r[1], r[2]) != at]


LAYOUT_FAULTS: dict[str, Callable[[Kit, Block], None]] = {
    "out_open": lambda kit, blk: _open(kit, blk, (("MN2", "d"), ("MP2", "d"))),
    "upb_vbp_short": lambda kit, blk: _short(kit, blk, "UPB", "VBP"),
    "metal_spacing": _spacing,
    "no_ring": lambda kit, blk: _no_ring(kit, blk, "MN2"),
}


def fault_gds(kit: Kit, sz: CpCoreSizes, path: Path, fault: str | None = None,
              mn1_w_nm: int | None = None) -> Path:
    """Write the cp_core layout with one planted layout fault (None: the good layout) to `path`.

    `fault` is one of LAYOUT_FAULTS, a post-edit of the good block; `mn1_w_nm` lays out a copy of
    the circuit with MN1 at that total width in nm (fingers multiplied to keep the kit's finger
    maximum) while the schematic keeps its size. The one entry point for faulty layouts in tests.
    """
    if fault is not None and fault not in LAYOUT_FAULTS:
        raise ValueError(f"unknown layout fault {fault!r}; known: {', '.join(LAYOUT_FAULTS)}")
    circ = cp_core.schematic(kit, sz)
    if mn1_w_nm is not None:
        circ = with_device_width(circ, "MN1", mn1_w_nm, fingers_for(kit, circ.device("MN1"), mn1_w_nm))
    blk = cp_core.block(kit, circ)
    if fault is not None:
        LAYOUT_FAULTS[fault](kit, blk)
    blk.top.check_grid(kit.grid_nm)
    return cp_core.write_library(to_library(kit, blk, TOP), path)


def _row(fault: str, gate: str, caught: bool, evidence: str, **data: Any) -> dict[str, Any]:
    """One campaign row; `data` (figures, report paths) lets a reader check the row itself."""
    return {"fault": fault, "gate": gate, "caught": bool(caught), "evidence": evidence, "data": data}


# ---------------------------------------------------------------- sizing fault (spec gate)
NEAR_FRAC = 0.1    # sizing cases aim at limit * (1 +- NEAR_FRAC) ...
BAND_FRAC = 0.2    # ... and must land within limit * (1 +- BAND_FRAC), on their side of it
# (case, up-current target, down-current target): signed deviation in units of the limit,
# + above the target current, - below. One current past per "past" case, the other inside.
SIZING_CASES = (
    ("inside", 1 - NEAR_FRAC, -(1 - NEAR_FRAC)),
    ("inside", -(1 - NEAR_FRAC), 1 - NEAR_FRAC),
    ("past", 1 + NEAR_FRAC, -(1 - NEAR_FRAC)),
    ("past", 1 - NEAR_FRAC, -(1 + NEAR_FRAC)),
)
MIRROR_OUT = {"up": "MP1", "dn": "MN1"}   # the mirror output device that sets each current
CURRENT = {"up": "up", "dn": "down"}


def deviation_pct(i_ua: np.ndarray, target_ua: float) -> float:
    """max |I - target| / target over a sweep, in %."""
    return float(100.0 * np.max(np.abs(np.asarray(i_ua) - target_ua)) / target_ua)


def width_exponent(i0_ua: np.ndarray, i1_ua: np.ndarray, w_ratio: float) -> float:
    """Exponent beta of I ~ W**beta from two sweeps at widths in ratio `w_ratio` (mean over the
    sweep points)."""
    return float(np.mean(np.log(np.asarray(i1_ua) / np.asarray(i0_ua)) / math.log(w_ratio)))


def scale_for(i_ua: np.ndarray, target_ua: float, signed_pct: float, beta: float = 1.0) -> float:
    """Width factor that puts the sweep's extreme on the side of `signed_pct` (+: its maximum
    above the target, -: its minimum below) at |signed_pct| % from the target, taking the
    current as proportional to the width to the power `beta`."""
    i = np.asarray(i_ua)
    extreme = float(i.max()) if signed_pct >= 0 else float(i.min())
    return (target_ua * (1 + signed_pct / 100) / extreme) ** (1.0 / beta)


def _scaled_width(dv: Device, factor: float, grid_nm: int) -> int:
    """dv's total width times `factor`, on a whole grid step a finger (nm)."""
    step = grid_nm * dv.nf
    return max(step, int(round(dv.w_nm * factor / step)) * step)


def _scaled(kit: Kit, circ: Circuit, factors: dict[str, float]) -> tuple[Circuit, dict[str, int]]:
    """`circ` with each current's mirror output (MIRROR_OUT) scaled by its factor; new widths."""
    widths = {}
    for k, name in MIRROR_OUT.items():
        widths[k] = _scaled_width(circ.device(name), factors[k], kit.grid_nm)
        circ = with_device_width(circ, name, widths[k])
    return circ, widths


def sizing_faults(kit: Kit, sz: CpCoreSizes, run_dir: Path) -> list[dict[str, Any]]:
    """Mirror outputs scaled just past and just inside the deviation limit (typical corner).

    A nominal sweep and one with both mirror outputs scaled by 1 + limit give each current's
    width exponent; each case's widths follow from them, and the case is then simulated."""
    from glasp.benches.dc import run_dc
    from glasp.spec import gate, load_spec

    row = load_spec()["rows"]["deviation_pct"]
    limit = float(row["limit"])
    circ = cp_core.schematic(kit, sz)
    w0 = {k: circ.device(n).w_nm for k, n in MIRROR_OUT.items()}

    def dc(tag: str, c: Circuit) -> dict[str, Any]:
        progress(f"{kit.name}: sizing case {tag}: DC")
        net = run_dir / f"{tag}.spice"
        net.write_text(subckt(kit, c, "sim"))
        res = run_dc(kit, net, "typical", run_dir / tag, i_ua=sz.i_ua)
        return {"dev": res["deviation_pct"], "up": np.array(res["iup_ua"]),
                "dn": np.array(res["idn_ua"]), "dir": str(run_dir / tag)}

    nom = dc("sizing_nominal", circ)
    cal_c, cal_w = _scaled(kit, circ, {k: 1 + limit / 100 for k in MIRROR_OUT})
    cal = dc("sizing_calibration", cal_c)
    beta = {k: width_exponent(nom[k], cal[k], cal_w[k] / w0[k]) for k in MIRROR_OUT}
    nom_dev = {k: deviation_pct(nom[k], sz.i_ua) for k in MIRROR_OUT}
    basis = (f"nominal up {nom_dev['up']:.2f}, down {nom_dev['dn']:.2f} %; "
             f"I~W^b: up b={beta['up']:.3f}, down b={beta['dn']:.3f}")
    rows = []
    for n, (case, up, dn) in enumerate(SIZING_CASES):
        aim = {"up": up * limit, "dn": dn * limit}
        c, w = _scaled(kit, circ, {k: scale_for(nom[k], sz.i_ua, aim[k], beta[k]) for k in MIRROR_OUT})
        res = dc(f"sizing_{case}_{n}", c)
        dev = {k: deviation_pct(res[k], sz.i_ua) for k in MIRROR_OUT}
        v, ok = res["dev"], gate(row, res["dev"])
        # the bench's figure must be the larger of the two currents' own deviations
        consistent = math.isclose(v, max(dev.values()), rel_tol=1e-9, abs_tol=1e-9)
        moved = ", ".join(f"{MIRROR_OUT[k]} {w0[k]}->{w[k]} nm" for k in MIRROR_OUT)
        ev = (f"deviation {v:.2f} % (up {dev['up']:.2f}, down {dev['dn']:.2f}) vs limit {limit:g} %; "
              f"{moved}; {basis}")
        aims = f"up {aim['up']:+.2f} %, down {aim['dn']:+.2f} %"
        data = {"value": v, "limit": limit, "i_ua": sz.i_ua, "run_dir": res["dir"]}
        if case == "inside":
            rows.append(_row(f"control: just inside deviation_pct: {aims}", "spec deviation_pct passes",
                             ok and consistent and limit * (1 - BAND_FRAC) <= v <= limit, ev, **data))
        else:
            worst = max(aim, key=lambda k: abs(aim[k]))
            caught = (not ok and consistent and limit < v <= limit * (1 + BAND_FRAC)
                      and dev[worst] > limit and min(dev.values()) <= limit)
            rows.append(_row(f"sizing: {CURRENT[worst]} current just past: {aims}",
                             "spec deviation_pct fails", caught, ev, **data))
    return rows


# ---------------------------------------------------------------- LVS width tolerance cases
TOL_INSIDE = 0.5   # schematic-side perturbations, in units of the kit's LVS width tolerance
TOL_PAST = 1.5


def narrower_widths_nm(kit: Kit, w_nm: int, step_nm: int) -> tuple[int, int]:
    """Narrowest drawn width that still matches `w_nm` and the widest narrower one that fails
    (steps of `step_nm`; compare |Wl - Ws| / mean(Wl, Ws) <= tol, as
    glasp.signoff.lvs.tolerance_widths_nm for the wider side)."""
    from glasp.signoff.lvs import lvs_width_tolerance

    tol = lvs_width_tolerance(kit)
    dw_max = tol * w_nm / (1.0 + tol / 2.0)   # dw / (w - dw/2) <= tol
    inside = int(math.floor(dw_max / step_nm + 1e-9)) * step_nm
    return w_nm - inside, w_nm - inside - step_nm


def rel_diff(wl: float, ws: float) -> float:
    """|Wl - Ws| / mean(Wl, Ws): the LVS width compare."""
    return abs(wl - ws) / ((wl + ws) / 2)


def _schematic_width(w_nm: float, d: float, layout_wider: bool) -> float:
    """Schematic width (nm, fractional) whose compare with a drawn `w_nm` is exactly `d`."""
    return w_nm * (2 - d) / (2 + d) if layout_wider else w_nm * (2 + d) / (2 - d)


def width_cases(kit: Kit, sz: CpCoreSizes) -> list[dict[str, Any]]:
    """MN1 width cases: each side (layout wider / narrower) just inside and just past the kit's
    LVS width tolerance. Drawn widths move by one grid step a finger; when no such step fits
    inside the tolerance, the schematic width moves instead (the layout stays the good one)."""
    from glasp.signoff.lvs import lvs_width_tolerance, tolerance_widths_nm

    tol = lvs_width_tolerance(kit)
    w, nf = sz.n_mirror.w_nm, sz.n_mirror.nf
    step = kit.grid_nm * nf
    drawn = {"wider": tolerance_widths_nm(kit, w, step), "narrower": narrower_widths_nm(kit, w, step)}
    out = []
    for side, (w_in, w_past) in drawn.items():
        if w_in != w:
            for case, wl in (("inside", w_in), ("past", w_past)):
                out.append({"side": side, "case": case, "layout_w_nm": wl, "schematic_w_nm": w,
                            "moved": "drawn", "rel": rel_diff(wl, w)})
        else:
            for case, k in (("inside", TOL_INSIDE), ("past", TOL_PAST)):
                ws = _schematic_width(w, k * tol, side == "wider")
                out.append({"side": side, "case": case, "layout_w_nm": w, "schematic_w_nm": ws,
                            "moved": "schematic", "rel": rel_diff(w, ws)})
    return out


# ---------------------------------------------------------------- the layout fault campaign
def _compared(r: Any) -> bool:
    """The LVS result shows devices on both sides (the compare ran on the cell)."""
    devs = r.details.get("devices") or {}
    return any(v[0] for v in devs.values()) and any(v[1] for v in devs.values())


def _size_only(r: Any, name: str) -> bool:
    """LVS failed on device sizes only: property mismatches all on device `name`, the same
    device counts on both sides and every pin matched."""
    d = r.details
    props = d.get("property_mismatches") or []
    pins = d.get("pins") or {}
    return (not r.passed and _compared(r) and int(d.get("property_errors", 0)) > 0
            and all(str(m.get("schematic", "")).endswith(name) for m in props)
            and all(v[0] == v[1] for v in d["devices"].values())
            and not pins.get("unmatched") and not pins.get("set_difference"))


def _gds(kit: Kit, sz: CpCoreSizes, run_dir: Path, tag: str, **kw: Any) -> Path:
    return fault_gds(kit, sz, run_dir / tag / f"{TOP}.gds", **kw)


def _drc_counts(drc: list[Any]) -> dict[str, int]:
    return {f"{d.tool}:{Path(d.deck).name}": d.errors for d in drc}


def layout_faults(kit: Kit, sz: CpCoreSizes, run_dir: Path) -> list[dict[str, Any]]:
    """Layout faults against LVS, DRC and the ring check, each gate with its controls."""
    from glasp.signoff.drc import run_drc
    from glasp.signoff.lvs import lvs_width_tolerance, run_lvs
    from glasp.signoff.rings import check_rings

    circ = cp_core.schematic(kit, sz)
    rows = []
    good_gds = _gds(kit, sz, run_dir, "good")

    def lvs(tag: str, gds: Path, c: Circuit = circ):
        progress(f"{kit.name}: fault {tag}: LVS")
        return run_lvs(kit, gds, TOP, c, run_dir / tag / "lvs")

    # LVS: control, connectivity faults, width tolerance each side
    good = lvs("good", good_gds)
    rows.append(_row("control: good layout", "LVS passes", good.passed and _compared(good),
                     f"passed={good.passed} errors={good.errors} {good.cause}".strip()))
    for fault in ("out_open", "upb_vbp_short"):
        r = lvs(fault, _gds(kit, sz, run_dir, fault, fault=fault))
        rows.append(_row(f"layout: {fault}", "LVS fails", not r.passed and _compared(r) and r.errors > 0,
                         f"errors={r.errors} {r.cause}".strip()))
    tol = lvs_width_tolerance(kit)
    mn1 = circ.device("MN1")
    for wc in width_cases(kit, sz):
        tag = f"mn1_{wc['side']}_{wc['case']}"
        if wc["moved"] == "drawn":
            gds, c = _gds(kit, sz, run_dir, tag, mn1_w_nm=wc["layout_w_nm"]), circ
        else:
            gds, c = good_gds, with_device_width(circ, "MN1", wc["schematic_w_nm"])
        r = lvs(tag, gds, c)
        prop = int(r.details.get("property_errors", 0))
        what = (f"MN1 drawn {mn1.w_nm}->{wc['layout_w_nm']} nm" if wc["moved"] == "drawn" else
                f"MN1 schematic {mn1.w_nm}->{wc['schematic_w_nm']:.6f} nm")
        label = (f"just {wc['case']} LVS width tol ({tol:g}), layout {wc['side']}: {what} "
                 f"(|dW|/W {wc['rel']:.3g})")
        ev = f"passed={r.passed} errors={r.errors} property_errors={prop}"
        if wc["case"] == "inside":
            rows.append(_row("control: " + label, "LVS passes", r.passed and _compared(r), ev))
        else:
            rows.append(_row(label, "LVS property error", _size_only(r, "MN1"), ev))

    # DRC: the good layout is clean on each deck, its lowest track gap sits at the bus rule;
    # one grid step less is one violation
    bus = kit.data["layout"]["bus"]
    space, rule_id = via.space(kit, bus), kit.rules[f"{bus}_space"].rule_id
    progress(f"{kit.name}: control good: DRC")
    decks = kit.data["signoff"]["drc"]
    dg = run_drc(kit, good_gds, TOP, run_dir / "good" / "drc")
    rows.append(_row("control: good layout", "DRC passes (each deck)",
                     len(dg) == len(decks) and all(d.passed and d.errors == 0 for d in dg),
                     f"counts={_drc_counts(dg)}"))
    blk = cp_core.block(kit, circ)
    a, b = sorted(blk.tracks.values(), key=lambda r: r.y0)[:2]
    gap = b.y0 - a.y1
    rows.append(_row(f"control: just inside DRC: lowest track gap {gap} nm = {bus} space {space} nm",
                     "DRC passes (each deck)", gap == space and all(d.passed for d in dg),
                     f"counts={_drc_counts(dg)}"))
    progress(f"{kit.name}: fault metal_spacing: DRC")
    ds = run_drc(kit, _gds(kit, sz, run_dir, "metal_spacing", fault="metal_spacing"), TOP,
                 run_dir / "metal_spacing" / "drc")
    rules = {f"{d.tool}:{Path(d.deck).name}": d.details.get("rules", {}) for d in ds}
    rows.append(_row(f"layout: track gap {space - kit.grid_nm} nm < {bus} space {space} nm",
                     "DRC fails (each deck)",
                     len(ds) == len(decks) and all(not d.passed and d.details.get("rules") for d in ds),
                     f"counts={_drc_counts(ds)}"))
    per_item = [d for d in ds if Path(d.report).suffix == ".lyrdb"]
    one = all(d.errors == 1 and len(d.details.get("rules", {})) == 1
              and rule_id in next(iter(d.details["rules"])) for d in per_item)
    only = all(len(d.details.get("rules", {})) == 1 for d in ds)
    rows.append(_row(f"just past DRC: a count of one ({rule_id})", "DRC count == 1",
                     bool(per_item) and one and only,
                     f"rules={rules}; exactly 1 required on "
                     f"{[Path(d.deck).name for d in per_item]} (one item per violation)",
                     reports=[d.report for d in per_item], good_reports=[d.report for d in dg]))

    # ring check
    progress(f"{kit.name}: rings: good and no_ring")
    n_mos = len([d for d in circ.devices if d.kind != "mim"])
    rg = check_rings(kit, good_gds, TOP)
    rows.append(_row("control: good layout", "ring check passes",
                     rg.passed and rg.errors == 0 and rg.details["mos"] == n_mos,
                     f"errors={rg.errors} mos={rg.details['mos']}"))
    rr = check_rings(kit, _gds(kit, sz, run_dir, "no_ring", fault="no_ring"), TOP)
    rows.append(_row("layout: MN2's guard ring removed", "ring check: 1 error",
                     not rr.passed and rr.errors == 1 and rr.details["mos"] == n_mos,
                     f"errors={rr.errors} unringed={rr.details['unringed']}"))
    return rows


def run_campaign(kit_name: str, out: Path | None = None,
                 sizes: CpCoreSizes | None = None) -> list[dict[str, Any]]:
    """Every planted fault on one kit at `sizes` (default: the block's committed default sizes),
    with run folders under `out` (default runs/KIT/faults); each row's `caught` must be True.
    Rows carry the kit name; the printed rows are also written to `out`/campaign.txt."""
    kit = load_kit(kit_name)
    run_dir = (out or Path("runs") / kit.name / "faults").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    sizes = sizes or cp_core.default_sizes(kit)
    rows = sizing_faults(kit, sizes, run_dir)
    rows += layout_faults(kit, sizes, run_dir)
    for r in rows:
        r["kit"] = kit.name
    lines: list[str] = []
    print_campaign(rows, lines.append)
    (run_dir / "campaign.txt").write_text("\n".join(lines) + "\n")
    progress(f"{kit.name}: fault campaign {time.monotonic() - t0:.1f} s")
    return rows


def print_campaign(rows: list[dict[str, Any]], out: Callable[[str], None] = print) -> None:
    """One line per planted fault: kit, fault, gate, CAUGHT/MISSED, evidence."""
    for r in rows:
        out(f"{r['kit']:7s} {'CAUGHT' if r['caught'] else 'MISSED':6s} {r['fault']:72s} "
            f"-> {r['gate']:26s} {r['evidence']}")
