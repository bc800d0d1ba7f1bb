"""Planted-fault campaign of one block: copies of the good design with one fault each; the named
gate must catch it.

Each row says which gate it targets and whether that gate behaved as the row demands (`caught`):
a fault row is caught when its gate fails for the planted reason, a control row (the good design,
or a case just inside a limit) when its gate passes. Every gate has its control in the same run,
so a gate that fails on everything cannot look like a catch. A campaign passes only when every
row is caught.

Gates and their cases:
- the block's own spec rows: the block module's `spec_faults` (e.g. a pump's mirror outputs
  scaled just past and just inside its deviation limit), with the helpers below;
- LVS: the good layout, an open and a short, and the width of the block's `FAULTS["width"]`
  device on each side of the LVS width tolerance, just inside (passes) and just past (fails
  with a property error) - on the drawn width where the kit grid allows a width inside the
  tolerance, else on the schematic width; the same for the length (`FAULTS["length"]`, else
  the width device) against the LVS length tolerance, longer and shorter; the reference netlist
  (a file, as `glasp signoff --netlist` takes it) with the two ports at SWAP_PORTS exchanged in
  its .subckt line fails on the pin order, the same file in the interface order passes;
- DRC (each deck): the good layout (whose neighbouring track rows sit exactly at the bus
  spacing rule: `spacing_site`) passes; the same gap one grid step short fails, as exactly one
  violation on every deck whose report lists one item per violation;
- the ring check: the good layout passes, one device without its ring is one error.

Layout faults are post-edits of the good block (`fault_gds`); the production placer carries none.
Which terminals open, which nets short, which device's width moves and which device loses its
ring is the block's data (`FAULTS`, glasp/cells/__init__.py).

A block without a layout (glasp.cells.has_layout False) has nothing to plant layout faults in:
its campaign is its spec_faults alone, and campaign.txt (and `glasp faults`) ends with one NOTE
line (layout_note) naming LAYOUT_PENDING. The note is not a row: a row with caught False would
fail a campaign whose every planted fault was caught, and a caught row would claim a gate that
never ran. What remains is carried by `glasp check`'s unmet list (glasp.spec.load_runs: one
LAYOUT_PENDING entry per block and kit).
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import replace
from pathlib import Path
from typing import Any, Callable

import numpy as np

from glasp.cells import LAYOUT_PENDING, block_module, has_layout, write_library
from glasp.circuit import Circuit, Device
from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, snap_down
from glasp.devices.place import PIN_LEN_NM, Block, free_x, jumper, riser_width, to_library
from glasp.kits import Kit, load_kit
from glasp.runner import progress
from glasp.spec import fingerprints


def with_device_width(circ: Circuit, name: str, w_nm: float, nf: int | None = None) -> Circuit:
    """A copy of `circ` with device `name` at total width `w_nm` (and `nf` fingers if given).
    A fractional `w_nm` is for a netlisted schematic only (never drawn)."""
    devs = tuple(replace(d, w_nm=w_nm, nf=nf or d.nf) if d.name == name else d
                 for d in circ.devices)
    return replace(circ, devices=devs)


def with_device_length(circ: Circuit, name: str, l_nm: float) -> Circuit:
    """A copy of `circ` with device `name` at length `l_nm` (nm). A fractional `l_nm` is for a
    netlisted schematic only (never drawn)."""
    devs = tuple(replace(d, l_nm=l_nm) if d.name == name else d for d in circ.devices)
    return replace(circ, devices=devs)


def length_device(faults: dict[str, Any]) -> str:
    """The device whose length the LVS length cases move: FAULTS["length"], else FAULTS["width"]."""
    return str(faults.get("length") or faults["width"])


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
    """Join a track of each net by a jumper at the leftmost free riser column both tracks
    cover (of the nets' tracks, the pair sharing the longest x range that has one)."""
    rw, g = riser_width(kit), kit.grid_nm
    pairs = [(blk.tracks[ka], blk.tracks[kb]) for ka in sorted(blk.tracks) if ka[1] == net_a
             for kb in sorted(blk.tracks) if kb[1] == net_b]
    pairs.sort(key=lambda ab: -(min(ab[0].x1, ab[1].x1) - max(ab[0].x0, ab[1].x0)))
    for ta, tb in pairs:
        ya, yb = sorted((ta.cy, tb.cy))
        x0 = max(ta.x0, tb.x0) + PIN_LEN_NM + blk.pitch
        x = free_x(x0, ya - rw // 2, yb + rw // 2, blk.busy, blk.pitch, g)
        if x + blk.pitch <= min(ta.x1, tb.x1):
            blk.busy.append(jumper(kit, blk.top, x, ya, yb))
            return
    raise ValueError(f"short {net_a}-{net_b}: no free column on a track of each")


def spacing_site(blk: Block) -> tuple[Rect, Rect, int]:
    """Where the metal-spacing fault goes: the lowest two tracks `a` below `b` in neighbouring
    rows of one channel half (their gap the least of the channel) that share an x range of
    2 * PIN_LEN_NM at least a drop pitch from any drop or jumper landing on either track and
    from their ends (a drop pitch past a pin), and that range's left x (nm)."""
    ts = sorted(blk.tracks.values(), key=lambda r: (r.y0, r.x0))
    gaps = [b.y0 - a.y1 for a in ts for b in ts if b.y0 > a.y1]
    least = min(gaps, default=None)
    for a in ts:
        for b in ts:
            if b.y0 - a.y1 != least:
                continue
            x0 = max(a.x0, b.x0) + PIN_LEN_NM + blk.pitch
            hi = min(a.x1, b.x1) - blk.pitch
            while x0 + 2 * PIN_LEN_NM <= hi:
                near = [bx for bx, by0, by1 in blk.busy if by0 <= b.y1 and a.y0 <= by1
                        and x0 - blk.pitch < bx < x0 + 2 * PIN_LEN_NM + blk.pitch]
                if not near:
                    return a, b, x0
                x0 = max(near) + blk.pitch
    raise ValueError("no two neighbouring tracks share room for the metal-spacing fault")


def _spacing(kit: Kit, blk: Block) -> None:
    """Widen a track towards the one above it (`spacing_site`) so that their gap is one grid
    step below the bus spacing rule, over a length of 2 * PIN_LEN_NM."""
    bus, g = kit.data["layout"]["bus"], kit.grid_nm
    a, b, x0 = spacing_site(blk)
    x0 = snap_down(x0, g)
    blk.top.add(bus, Rect(x0, a.y1, x0 + 2 * PIN_LEN_NM, b.y0 - via.space(kit, bus) + g))


def _no_ring(kit: Kit, blk: Block, name: str) -> None:
    """Draw device `name` without its own tap ring (the neighbours keep their shared sides)."""
    p = blk.placed(name)
    at = (p.inner.x0, p.inner.y0)
    blk.rings = [r for r in blk.rings if (r[1], r[2]) != at]


# Each takes the kit, the good block and the block module's FAULTS data.
LAYOUT_FAULTS: dict[str, Callable[[Kit, Block, dict[str, Any]], None]] = {
    "open": lambda kit, blk, f: _open(kit, blk, tuple(map(tuple, f["open"]))),
    "short": lambda kit, blk, f: _short(kit, blk, *f["short"]),
    "metal_spacing": lambda kit, blk, f: _spacing(kit, blk),
    "no_ring": lambda kit, blk, f: _no_ring(kit, blk, f["no_ring"]),
}


def fault_gds(kit: Kit, block: str, sz: Any, path: Path, fault: str | None = None,
              width_nm: int | None = None, length_nm: int | None = None) -> Path:
    """Write the layout of `block` at sizes `sz` with one planted layout fault (None: the good
    layout) to `path`.

    `fault` is one of LAYOUT_FAULTS, a post-edit of the good block; `width_nm` lays out a copy of
    the circuit with the block's FAULTS["width"] device at that total width in nm (fingers
    multiplied to keep the kit's finger maximum), `length_nm` one with the length device
    (length_device) at that length in nm, while the schematic keeps its size. The one entry
    point for faulty layouts in tests.
    """
    if fault is not None and fault not in LAYOUT_FAULTS:
        raise ValueError(f"unknown layout fault {fault!r}; known: {', '.join(LAYOUT_FAULTS)}")
    mod = block_module(block)
    circ = mod.schematic(kit, sz)
    if width_nm is not None:
        name = mod.FAULTS["width"]
        circ = with_device_width(circ, name, width_nm, fingers_for(kit, circ.device(name), width_nm))
    if length_nm is not None:
        circ = with_device_length(circ, length_device(mod.FAULTS), length_nm)
    blk = mod.block(kit, circ)
    if fault is not None:
        LAYOUT_FAULTS[fault](kit, blk, mod.FAULTS)
    blk.top.check_grid(kit.grid_nm)
    return write_library(to_library(kit, blk, mod.NAME), path)


def fault_row(fault: str, gate: str, caught: bool, evidence: str, **data: Any) -> dict[str, Any]:
    """One campaign row; `data` (figures, report paths) lets a reader check the row itself."""
    return {"fault": fault, "gate": gate, "caught": bool(caught), "evidence": evidence, "data": data}


# ---------------------------------------------------------------- helpers for spec faults
# A block's spec_faults move a device's width to push a figure just past or just inside a limit.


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


def scaled_width(dv: Device, factor: float, grid_nm: int) -> int:
    """dv's total width times `factor`, on a whole grid step a finger (nm)."""
    step = grid_nm * dv.nf
    return max(step, int(round(dv.w_nm * factor / step)) * step)


# ---------------------------------------------------------------- LVS width tolerance cases
TOL_INSIDE = 0.5   # schematic-side perturbations, in units of the kit's LVS width tolerance
TOL_PAST = 1.5


def narrower_widths_nm(kit: Kit, w_nm: int, step_nm: int) -> tuple[int, int]:
    """Narrowest drawn width that still matches `w_nm` and the widest narrower one that fails
    (steps of `step_nm`; compare |Wl - Ws| / mean(Wl, Ws) <= tol, as
    glasp.signoff.lvs.tolerance_widths_nm for the wider side)."""
    from glasp.signoff.lvs import lvs_width_tolerance, tolerance_sizes_nm

    return tolerance_sizes_nm(lvs_width_tolerance(kit), w_nm, step_nm, wider=False)


def rel_diff(wl: float, ws: float) -> float:
    """|Wl - Ws| / mean(Wl, Ws): the LVS width compare."""
    return abs(wl - ws) / ((wl + ws) / 2)


def _schematic_width(w_nm: float, d: float, layout_wider: bool) -> float:
    """Schematic width (nm, fractional) whose compare with a drawn `w_nm` is exactly `d`."""
    return w_nm * (2 - d) / (2 + d) if layout_wider else w_nm * (2 + d) / (2 - d)


def width_cases(kit: Kit, dv: Device) -> list[dict[str, Any]]:
    """Width cases of device `dv`: each side (layout wider / narrower) just inside and just past
    the kit's LVS width tolerance. Drawn widths move by one grid step a finger; when no such step
    fits inside the tolerance, the schematic width moves instead (the layout stays the good one)."""
    from glasp.signoff.lvs import lvs_width_tolerance, tolerance_widths_nm

    tol = lvs_width_tolerance(kit)
    w, nf = dv.w_nm, dv.nf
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


def length_cases(kit: Kit, dv: Device) -> list[dict[str, Any]]:
    """Length cases of device `dv`: each side (layout longer / shorter) just inside and just past
    the kit's LVS length tolerance. Drawn lengths move by one grid step (every finger has the
    length); when no step fits inside the tolerance, the schematic length moves instead by
    TOL_INSIDE / TOL_PAST tolerances (the layout stays the good one)."""
    from glasp.signoff.lvs import lvs_length_tolerance, tolerance_sizes_nm

    tol = lvs_length_tolerance(kit)
    ln = dv.l_nm
    out = []
    for side, longer in (("longer", True), ("shorter", False)):
        l_in, l_past = tolerance_sizes_nm(tol, ln, kit.grid_nm, wider=longer)
        if l_in != ln:
            for case, ll in (("inside", l_in), ("past", l_past)):
                out.append({"side": side, "case": case, "layout_l_nm": ll, "schematic_l_nm": ln,
                            "moved": "drawn", "rel": rel_diff(ll, ln)})
        else:
            for case, k in (("inside", TOL_INSIDE), ("past", TOL_PAST)):
                ls = _schematic_width(ln, k * tol, longer)
                out.append({"side": side, "case": case, "layout_l_nm": ln, "schematic_l_nm": ls,
                            "moved": "schematic", "rel": rel_diff(ln, ls)})
    return out


# The reference's .subckt ports exchanged by the pin-order fault: the third and fourth (0-based
# 2, 3; in every block the first two after the supplies VDD VSS).
SWAP_PORTS = (2, 3)


def swapped_ports(pins: tuple[str, ...], at: tuple[int, int] = SWAP_PORTS) -> tuple[str, ...]:
    """`pins` with the two at positions `at` (0-based) exchanged."""
    out = list(pins)
    out[at[0]], out[at[1]] = out[at[1]], out[at[0]]
    return tuple(out)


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


def _drc_counts(drc: list[Any]) -> dict[str, int]:
    return {f"{d.tool}:{Path(d.deck).name}": d.errors for d in drc}


def _fault_label(fault: str, f: dict[str, Any]) -> str:
    """What a layout fault does to the block, from its FAULTS data."""
    if fault == "open":
        return "open " + ", ".join(f"{dev}.{term}" for dev, term in f["open"])
    if fault == "short":
        return "short " + "-".join(f["short"])
    return fault


def _length_rows(kit: Kit, circ: Circuit, name: str, lvs: Callable, gds_of: Callable,
                 good_gds: Path) -> list[dict[str, Any]]:
    """LVS rows of device `name`'s length each side of the LVS length tolerance: just inside
    passes, just past is a property error on that device alone."""
    from glasp.signoff.lvs import lvs_length_tolerance

    tol = lvs_length_tolerance(kit)
    dv = circ.device(name)
    rows = []
    for lc in length_cases(kit, dv):
        tag = f"{name.lower()}_l_{lc['side']}_{lc['case']}"
        if lc["moved"] == "drawn":
            gds, c = gds_of(tag, length_nm=lc["layout_l_nm"]), circ
            what = f"{name} drawn L {dv.l_nm}->{lc['layout_l_nm']} nm"
        else:
            gds, c = good_gds, with_device_length(circ, name, lc["schematic_l_nm"])
            what = f"{name} schematic L {dv.l_nm}->{lc['schematic_l_nm']:.6f} nm"
        r = lvs(tag, gds, c)
        prop = int(r.details.get("property_errors", 0))
        label = (f"just {lc['case']} LVS length tol ({tol:g}), layout {lc['side']}: {what} "
                 f"(|dL|/L {lc['rel']:.3g})")
        ev = f"passed={r.passed} errors={r.errors} property_errors={prop}"
        data = {"layout_l_nm": lc["layout_l_nm"], "schematic_l_nm": lc["schematic_l_nm"],
                "property_mismatches": r.details.get("property_mismatches", [])}
        if lc["case"] == "inside":
            rows.append(fault_row("control: " + label, "LVS passes",
                                  r.passed and _compared(r), ev, **data))
        else:
            rows.append(fault_row(label, "LVS property error", _size_only(r, name), ev, **data))
    return rows


def reference_file(kit: Kit, circ: Circuit, top: str, order: tuple[str, ...], path: Path) -> Path:
    """`circ` written to `path` as the LVS reference netlist a user hands in (the kit's LVS
    form, `.subckt top` with its ports in `order`)."""
    from glasp.circuit import subckt

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(kit, replace(circ, pins=order), "lvs", name=top))
    return path


def _port_rows(kit: Kit, circ: Circuit, top: str, pins: tuple[str, ...], lvs: Callable,
               good_gds: Path, run_dir: Path, good: tuple[Path, Any]) -> list[dict[str, Any]]:
    """LVS of the good layout against the reference netlist written as a file (the kit's LVS
    form): in the interface order it passes (the good layout's own control, `good` = (its
    reference file, its result): the same run); with the ports at SWAP_PORTS exchanged in its
    .subckt line it fails on the pin order alone (the tool's own compare matches by name)."""
    rows = []
    swapped = swapped_ports(tuple(circ.pins))
    a, b = (swapped[k] for k in SWAP_PORTS)
    for tag, order in (("ports_good", tuple(circ.pins)), ("ports_swapped", swapped)):
        if tag == "ports_good":
            ref, r = good
        else:
            ref = reference_file(kit, circ, top, order, run_dir / tag / f"{top}_ref.spice")
            r = lvs(tag, good_gds, ref)
        same = bool(r.proof.get("pin_order", {}).get("same"))
        ev = f"passed={r.passed} errors={r.errors} {r.cause}".strip()
        data = {"reference": str(ref), "pin_order": r.proof.get("pin_order")}
        if tag == "ports_good":
            rows.append(fault_row(f"control: reference .subckt {top} {' '.join(order)} "
                                  "(the interface order)", "LVS passes",
                                  r.passed and same and _compared(r), ev, **data))
        else:
            at = [f"position {k + 1}" for k in SWAP_PORTS]
            rows.append(fault_row(f"reference: .subckt {top} with {b} and {a} swapped "
                                  f"({' '.join(order)})", "LVS fails (pin order)",
                                  not r.passed and not same and _compared(r)
                                  and all(p in r.cause for p in at)
                                  and int(r.details.get("property_errors", 0)) == 0
                                  and tuple(pins) != order, ev, **data))
    return rows


def layout_faults(kit: Kit, block: str, sz: Any, run_dir: Path) -> list[dict[str, Any]]:
    """Layout faults of `block` against LVS, DRC and the ring check, each gate with its controls."""
    from glasp.signoff.drc import run_drc
    from glasp.signoff.lvs import lvs_width_tolerance, run_lvs
    from glasp.signoff.rings import check_rings

    mod = block_module(block)
    top, f = mod.NAME, mod.FAULTS
    circ = mod.schematic(kit, sz)
    rows = []

    def gds_of(tag: str, **kw: Any) -> Path:
        return fault_gds(kit, block, sz, run_dir / tag / f"{top}.gds", **kw)

    good_gds = gds_of("good")

    def lvs(tag: str, gds: Path, c: Circuit | Path = circ):
        progress(f"{kit.name}: fault {tag}: LVS")
        return run_lvs(kit, gds, top, c, run_dir / tag / "lvs", pins=mod.PINS)

    # LVS: control (against the reference written as a file in the interface order, which
    # also serves the port rows' control), connectivity faults, width tolerance each side
    good_ref = reference_file(kit, circ, top, tuple(circ.pins), run_dir / "good" / f"{top}_ref.spice")
    good = lvs("good", good_gds, good_ref)
    rows.append(fault_row("control: good layout", "LVS passes", good.passed and _compared(good),
                          f"passed={good.passed} errors={good.errors} {good.cause}".strip()))
    for fault in ("open", "short"):
        r = lvs(fault, gds_of(fault, fault=fault))
        rows.append(fault_row(f"layout: {_fault_label(fault, f)}", "LVS fails",
                              not r.passed and _compared(r) and r.errors > 0,
                              f"errors={r.errors} {r.cause}".strip()))
    tol = lvs_width_tolerance(kit)
    name = f["width"]
    dv = circ.device(name)
    for wc in width_cases(kit, dv):
        tag = f"{name.lower()}_{wc['side']}_{wc['case']}"
        if wc["moved"] == "drawn":
            gds, c = gds_of(tag, width_nm=wc["layout_w_nm"]), circ
        else:
            gds, c = good_gds, with_device_width(circ, name, wc["schematic_w_nm"])
        r = lvs(tag, gds, c)
        prop = int(r.details.get("property_errors", 0))
        what = (f"{name} drawn {dv.w_nm}->{wc['layout_w_nm']} nm" if wc["moved"] == "drawn" else
                f"{name} schematic {dv.w_nm}->{wc['schematic_w_nm']:.6f} nm")
        label = (f"just {wc['case']} LVS width tol ({tol:g}), layout {wc['side']}: {what} "
                 f"(|dW|/W {wc['rel']:.3g})")
        ev = f"passed={r.passed} errors={r.errors} property_errors={prop}"
        if wc["case"] == "inside":
            rows.append(fault_row("control: " + label, "LVS passes", r.passed and _compared(r), ev))
        else:
            rows.append(fault_row(label, "LVS property error", _size_only(r, name), ev))
    rows += _length_rows(kit, circ, length_device(f), lvs, gds_of, good_gds)
    rows += _port_rows(kit, circ, top, mod.PINS, lvs, good_gds, run_dir, (good_ref, good))

    # DRC: the good layout is clean on each deck, its track rows' gap sits at the bus rule;
    # one grid step less is one violation
    bus = kit.data["layout"]["bus"]
    space, rule_id = via.space(kit, bus), kit.rules[f"{bus}_space"].rule_id
    progress(f"{kit.name}: control good: DRC")
    decks = kit.data["signoff"]["drc"]
    dg = run_drc(kit, good_gds, top, run_dir / "good" / "drc")
    rows.append(fault_row("control: good layout", "DRC passes (each deck)",
                          len(dg) == len(decks) and all(d.passed and d.errors == 0 for d in dg),
                          f"counts={_drc_counts(dg)}"))
    blk = mod.block(kit, circ)
    a, b, _ = spacing_site(blk)
    gap = b.y0 - a.y1
    rows.append(fault_row(f"control: just inside DRC: track gap {gap} nm = {bus} space {space} nm",
                          "DRC passes (each deck)", gap == space and all(d.passed for d in dg),
                          f"counts={_drc_counts(dg)}"))
    progress(f"{kit.name}: fault metal_spacing: DRC")
    ds = run_drc(kit, gds_of("metal_spacing", fault="metal_spacing"), top,
                 run_dir / "metal_spacing" / "drc")
    rules = {f"{d.tool}:{Path(d.deck).name}": d.details.get("rules", {}) for d in ds}
    rows.append(fault_row(f"layout: track gap {space - kit.grid_nm} nm < {bus} space {space} nm",
                          "DRC fails (each deck)",
                          len(ds) == len(decks) and all(not d.passed and d.details.get("rules") for d in ds),
                          f"counts={_drc_counts(ds)}"))
    per_item = [d for d in ds if Path(d.report).suffix == ".lyrdb"]
    one = all(d.errors == 1 and len(d.details.get("rules", {})) == 1
              and rule_id in next(iter(d.details["rules"])) for d in per_item)
    only = all(len(d.details.get("rules", {})) == 1 for d in ds)
    rows.append(fault_row(f"just past DRC: a count of one ({rule_id})", "DRC count == 1",
                          bool(per_item) and one and only,
                          f"rules={rules}; exactly 1 required on "
                          f"{[Path(d.deck).name for d in per_item]} (one item per violation)",
                          reports=[d.report for d in per_item], good_reports=[d.report for d in dg]))

    # ring check
    progress(f"{kit.name}: rings: good and no_ring")
    # one diffusion a placed unit (a matched pair's array is one): what the ring check counts
    n_mos = sum(len(row) for row in blk.rows)
    rg = check_rings(kit, good_gds, top)
    rows.append(fault_row("control: good layout", "ring check passes",
                          rg.passed and rg.errors == 0 and rg.details["mos"] == n_mos,
                          f"errors={rg.errors} mos={rg.details['mos']}"))
    rr = check_rings(kit, gds_of("no_ring", fault="no_ring"), top)
    rows.append(fault_row(f"layout: {f['no_ring']}'s guard ring removed", "ring check: 1 error",
                          not rr.passed and rr.errors == 1 and rr.details["mos"] == n_mos,
                          f"errors={rr.errors} unringed={rr.details['unringed']}"))
    return rows


def run_campaign(kit_name: str, block: str, out: Path | None = None,
                 sizes: Any = None) -> list[dict[str, Any]]:
    """Every planted fault of `block` on one kit at `sizes` (default: the block's committed
    default sizes): the block's spec_faults, then the layout faults (none for a block without a
    layout: campaign.txt then ends with layout_note, which is no row); run folders under `out`
    (default runs/KIT/faults/BLOCK); each row's `caught` must be True. Rows carry the kit and
    block names; the printed rows are also written to `out`/campaign.txt."""
    kit = load_kit(kit_name)
    mod = block_module(block)
    run_dir = (out or Path("runs") / kit.name / "faults" / block).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    prints = fingerprints(block)
    sizes = sizes or mod.default_sizes(kit)
    rows = mod.spec_faults(kit, sizes, run_dir)
    drawn = has_layout(mod)
    rows += layout_faults(kit, block, sizes, run_dir) if drawn else []
    for r in rows:
        r["kit"], r["block"] = kit.name, block
    lines: list[str] = []
    print_campaign(rows, lines.append)
    lines += [] if drawn else [layout_note(kit.name, block)]
    (run_dir / "campaign.txt").write_text("\n".join(lines) + "\n")
    # the same rows for glasp.requirements (which faults of the requirement were caught), under
    # the fingerprints of the spec and code the campaign ran
    (run_dir / "campaign.json").write_text(json.dumps(
        {"kit": kit.name, "block": block, "fingerprints": prints, "layout_drawn": drawn,
         "rows": rows}, indent=1, default=str) + "\n")
    progress(f"{kit.name}/{block}: fault campaign {time.monotonic() - t0:.1f} s")
    return rows


def layout_note(kit_name: str, block: str) -> str:
    """The campaign line of a block without a layout: its layout faults (LVS, DRC, ring check)
    wait for the layout. A note, not a row: nothing is caught or missed."""
    return (f"{kit_name:7s} {block:10s} {'NOTE':6s} "
            f"{'layout faults not planted':72s} -> {'LVS, DRC, ring check':26s} {LAYOUT_PENDING}")


def print_campaign(rows: list[dict[str, Any]], out: Callable[[str], None] = print) -> None:
    """One line per planted fault: kit, block, CAUGHT/MISSED, fault, gate, evidence."""
    for r in rows:
        out(f"{r['kit']:7s} {r['block']:10s} {'CAUGHT' if r['caught'] else 'MISSED':6s} "
            f"{r['fault']:72s} -> {r['gate']:26s} {r['evidence']}")
