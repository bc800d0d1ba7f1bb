"""Measure the area model's factors (glasp.sizing.area) on drawn layouts, per kit.

Layouts (`layouts`): every block with a layout (glasp.cells.BLOCKS, has_layout) at its
committed default sizes; and each of them with a MIM the placer puts over its rows, again
with that MIM's plate widened to its longer row plus WIDEN_NM, so that the placer puts it
beside (on a kit where a MIM may sit over the devices, the only beside MIM it draws). A block
whose area plan is a stack (glasp.sizing.area) is drawn by glasp.devices.stack.build_stack
(its module's `stacked`): its tiers are placed and routed blocks like the others', each
measured as one below (`units`: a plain layout's block, a stack's tiers bottom up; each
list under `fits` is in that order). A stack gets no widened variant: a MIM beside a tier,
taller than the tier's rows, pushes the next tier up when that one has MIMs too (the stack
spaces each layer's shapes by y alone; measured on the stack drawn on SG13G2, its second
tier's MIM widened: 2890 nm between the facing rows instead of 210), which the model does
not take.

Method, each from the placed and routed blocks (glasp.devices.place.Block) the layouts write:
- tap_nm: the rings' tap width (outer less inner, each side); one value on every ring.
- drop_pitch_nm: the least inner width a slot needs is (drops + 1) drop pitches (the placer's
  own drop count of each device): the smallest inner width over drops + 1 of any slot.
- finger_sd_nm, end_nm (per class): least squares of inner width - fingers x L = fingers x
  finger_sd + end[kind] over the slots wider than their least width (one finger_sd a class,
  one end a class and kind); the largest residual is recorded.
- height_nm, min_inner_nm (per class and kind): the placer's required inner box of each drawn
  device (glasp.devices.place._inner_req) less its finger width is its clearance. height_nm:
  the largest clearance of the slots whose finger width is at least the drop pitch (their
  fingers set the height). min_inner_nm: the largest inner box height of the narrower ones,
  whose contacts and buses (about a drop's via pad tall) set it instead (null when there are
  none).
- channel: least squares of the channel height (the top row's rings' outer bottom less the
  bottom row's outer top) against the drawn packed track rows (both halves), over the kit's
  layouts.
- cap: extra_w_nm, extra_l_nm: the drawn MIM cell's box less its plate (the largest, of the
  MIMs with a bottom pad); nopad_extra_l_nm: the same in length of the MIMs without one (over
  the devices, the bottom net on a track; null where none is drawn);
  inset_nm: how far inside its ring row's outer edge a MIM hung from that ring over the
  devices starts (mean; null where no MIM is drawn over the devices); beside_gap_nm: from the
  rows' outer right edge to a beside MIM's box less the 2 n - 1 lane pitches of its n beside
  MIMs (mean); the placer's own pitches: lane_pitch_nm (glasp.devices.place.lane_pitch),
  mim_gap_nm (place.mim_gap), tile_extra_nm (what a MIM over the devices takes beside its
  plate: its box's margin, its top plate's stack column left of it and the gap to the next;
  the largest).
- block: edge_w_nm, edge_h_nm: the drawn boundary less the model's box without edges (every
  factor above, with the drawn channel rows: the channel's packing is the model's own
  equation, its error no edge), mean over the kit's layouts.
- stack, from build_stack's result (glasp.devices.stack.Stacked) of every stacked layout:
  face_gap_nm (same, other): from the lower tier's top row's rings' outer top to the upper
  tier's bottom row's rings' outer bottom (the tier offsets), by whether the two facing rows
  hold one MOS kind (mean; null where no drawn stack has such a pair); trunk_pitch_nm: the
  riser pitch the spine's columns keep (glasp.devices.place.drop_pitch); spine_edge_w_nm: the
  drawn width less the widest tier's drawn box less the drawn trunk columns (distinct trunk
  x) times that pitch (mean); spine_edge_h_nm: the drawn height less the tiers' extent (the
  bottom tier's box bottom to the top tier's box top; mean).

`python -m glasp.sizing.area_measure` writes glasp/sizing/area_factors.yaml (every kit).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, replace
from typing import Any

import numpy as np
import yaml

from glasp.cells import BLOCKS, block_module, has_layout
from glasp.circuit import Circuit
from glasp.kits import Kit, known_kits, load_kit
from glasp.sizing.area import FACTORS_FILE, MOS, Plan, _one

WIDEN_NM = 10000
MEASURED_ON = (
    "every block with a layout (glasp.cells.BLOCKS) at its committed default sizes (a stacked "
    "block's tiers each as a block, its stack from build_stack); and each of them but a stack "
    "with a MIM the placer puts over its rows, again with that MIM's plate widened to its "
    f"longer row plus {WIDEN_NM} nm, so that the placer puts it beside")


@dataclass(frozen=True)
class Layout:
    """One measured layout: a label (the block's name, and what was changed), the block's
    module name, the model's plan, the circuit drawn and its placed block (a stacked block's:
    glasp.devices.stack.as_block), and for a stacked block the built stack (`stacked`)."""

    label: str
    block: str
    plan: Plan
    circuit: Circuit
    drawn: Any
    stacked: Any = None


@dataclass(frozen=True)
class Unit:
    """One placed and routed two-row block of a layout: its plan, its circuit, its Block
    (tier coordinates for a stack's tier)."""

    label: str
    plan: Plan
    circuit: Circuit
    drawn: Any


def units(lay: Layout) -> list[Unit]:
    """The two-row blocks of `lay`: the block itself, or a stack's tiers bottom up."""
    if lay.stacked is None:
        return [Unit(lay.label, lay.plan, lay.circuit, lay.drawn)]
    names = [t.tier.name for t in lay.stacked.tiers]
    if names != [n for n, _ in lay.plan.blocks]:
        raise ValueError(f"{lay.label}: the plan's tiers {[n for n, _ in lay.plan.blocks]} "
                         f"are not the drawn ones {names}")
    return [Unit(f"{lay.label}: {t.tier.name}", p, t.circ, t.block)
            for t, (_, p) in zip(lay.stacked.tiers, lay.plan.blocks)]


def _rows_x1(blk: Any) -> int:
    """The rows' outer right edge in nm."""
    return max(blk.rows[0][-1].ring.outer.x1, blk.rows[1][-1].ring.outer.x1)


def _beside(blk: Any, i: int) -> bool:
    """True when the block's i-th MIM lies right of both rows."""
    mm, dx, dy = blk.mims[i]
    return mm.drawing.bbox().move(dx, dy).x0 >= _rows_x1(blk)


def fitted_blocks() -> tuple[str, ...]:
    """The blocks whose layouts the factors are fitted on: every block with a layout, in
    glasp.cells.BLOCKS order. The model's figure against one of these layouts is a fit, not a
    prediction."""
    return tuple(b for b in BLOCKS if has_layout(block_module(b)))


def _drawn(kit: Kit, mod: Any, label: str, plan: Plan, circ: Circuit) -> Layout:
    """The layout of `circ` by block module `mod` (a stack when `plan` is one)."""
    if plan.stack:
        from glasp.devices.stack import as_block

        st = mod.stacked(kit, circ)
        return Layout(label, mod.NAME, plan, circ, as_block(st), st)
    return Layout(label, mod.NAME, plan, circ, mod.block(kit, circ))


def _with_device(plan: Plan, dev: Any) -> Plan:
    """`plan` with the device named like `dev` replaced by it, in its blocks too."""
    return replace(plan, devices=tuple(dev if d.name == dev.name else d for d in plan.devices),
                   blocks=tuple((n, _with_device(p, dev)) for n, p in plan.blocks))


def layouts(kit: Kit) -> list[Layout]:
    """The measured layouts on `kit` (module docstring), in glasp.cells.BLOCKS order."""
    out = []
    for name in fitted_blocks():
        mod = block_module(name)
        sz = mod.default_sizes(kit)
        plan = mod.area_plan(kit, sz)
        circ = mod.schematic(kit, sz)
        lay = _drawn(kit, mod, name, plan, circ)
        out.append(lay)
        over = [(u, i) for u in units(lay) for i in range(len(u.drawn.mims))
                if not _beside(u.drawn, i)]
        if not over or plan.stack:
            continue
        u, i = over[0]
        cap = [d for d in u.circuit.devices if d.kind not in MOS][i]
        rows = max(r[-1].ring.outer.x1 - r[0].ring.outer.x0 for r in u.drawn.rows)
        g = kit.grid_nm
        wide = replace(cap, w_nm=-(-(rows + WIDEN_NM) // g) * g)
        devs = tuple(wide if d.name == cap.name else d for d in circ.devices)
        out.append(_drawn(kit, mod, f"{name}, its MIM {wide.w_nm} nm wide",
                          _with_device(plan, wide), replace(circ, devices=devs)))
    return out


def _slot_records(kit: Kit, blk: Any) -> list[dict[str, Any]]:
    """Per placed device or array: class, kind, fingers, L, finger width, drops, inner box."""
    from glasp.devices.place import _inner_req, _n_drops

    out = []
    for p in (p for row in blk.rows for p in row):
        if p.group is not None:
            devs, cls, extra = (p.group.a, p.group.b), "array", len(p.group.match.dummy_names())
        else:
            devs, cls, extra = (p.dev,), "single", 0
        a = devs[0]
        out.append({"cls": cls, "kind": a.kind, "l_nm": a.l_nm,
                    "n": sum(d.nf * d.m for d in devs) + extra,
                    "wf_nm": max(d.w_nm / d.nf for d in devs), "drops": _n_drops(p.mos),
                    "inner_w": p.inner.w, "req_h": _inner_req(kit, p.mos, p.mirror).h,
                    "tap": (p.ring.outer.w - p.ring.inner.w) // 2})
    return out


def measure(kit: Kit, lays: list[Layout] | None = None) -> dict[str, Any]:
    """The kit's factors (nm) and the records they came from (each list in the order of `lays`),
    on `lays` (default: `layouts(kit)`)."""
    lays = layouts(kit) if lays is None else lays
    us = [u for lay in lays for u in units(lay)]
    slots = [s for u in us for s in _slot_records(kit, u.drawn)]
    taps = {s["tap"] for s in slots}
    if len(taps) != 1:
        raise ValueError(f"{kit.name}: ring tap widths differ: {sorted(taps)}")
    pitch = min(s["inner_w"] / (s["drops"] + 1) for s in slots)
    pitch = float(np.floor(pitch / kit.grid_nm) * kit.grid_nm)
    g2 = 2 * kit.grid_nm
    f: dict[str, Any] = {"tap_nm": float(taps.pop()), "drop_pitch_nm": pitch}
    fits: dict[str, Any] = {}
    for cls in ("single", "array"):
        body = [s for s in slots if s["cls"] == cls
                and s["inner_w"] > np.ceil((s["drops"] + 1) * pitch / g2) * g2]
        kinds = [k for k in MOS if any(s["kind"] == k for s in body)]
        a = np.array([[s["n"]] + [float(s["kind"] == k) for k in kinds] for s in body])
        y = np.array([s["inner_w"] - s["n"] * s["l_nm"] for s in body], dtype=float)
        x, *_ = np.linalg.lstsq(a, y, rcond=None)
        res = y - a @ x
        heights, floors = {}, {}
        for k in MOS:
            mine = [s for s in slots if s["cls"] == cls and s["kind"] == k]
            if not mine:
                continue
            wide = [s for s in mine if s["wf_nm"] >= pitch] or mine
            heights[k] = float(max(s["req_h"] - s["wf_nm"] for s in wide))
            narrow = [s["req_h"] for s in mine if s["wf_nm"] < pitch]
            floors[k] = float(max(narrow)) if narrow else None
        f[cls] = {"finger_sd_nm": round(float(x[0]), 1),
                  "end_nm": {k: round(float(v), 1) for k, v in zip(kinds, x[1:])},
                  "height_nm": heights, "min_inner_nm": floors}
        if cls == "array":
            f[cls]["dummy_fingers"] = 2
        fits[cls] = {"slots": len(body), "max_residual_nm": round(float(np.max(np.abs(res))), 1)}
    # channel: height against drawn packed rows
    pts = []
    for u in us:
        lo, hi = u.drawn.rows
        pts.append((sum(u.drawn.channel_rows), lo[0].ring.outer.y1, hi[0].ring.outer.y0))
    a = np.array([[n, 1.0] for n, _, _ in pts])
    y = np.array([y1 - y0 for _, y0, y1 in pts], dtype=float)
    (tp, gap), *_ = np.linalg.lstsq(a, y, rcond=None)
    f["channel"] = {"track_pitch_nm": round(float(tp), 1), "gap_nm": round(float(gap), 1)}
    fits["channel"] = {"points": [[n, round(float(h))] for (n, _, _), h in zip(pts, y)]}
    f["cap"], fits["cap"] = _caps(kit, us)
    # edges: the drawn boundary less the model's box without them
    f["block"] = {"edge_w_nm": 0.0, "edge_h_nm": 0.0}
    dw, dh = [], []
    for u in us:
        w_um, h_um = _one(kit, f, u.plan, sum(u.drawn.channel_rows))["box_um"]
        dw.append(u.drawn.boundary.w - w_um * 1e3)
        dh.append(u.drawn.boundary.h - h_um * 1e3)
    f["block"] = {"edge_w_nm": round(float(np.mean(dw)), 1),
                  "edge_h_nm": round(float(np.mean(dh)), 1)}
    fits["block"] = {"edge_w_nm": [round(x, 1) + 0.0 for x in dw],   # + 0.0: no -0.0
                     "edge_h_nm": [round(x, 1) + 0.0 for x in dh]}
    fits["boundary_um"] = [[u.drawn.boundary.w / 1e3, u.drawn.boundary.h / 1e3] for u in us]
    stacks = [lay.stacked for lay in lays if lay.stacked is not None]
    if stacks:
        f["stack"], fits["stack"] = _stack(kit, stacks)
    return {"factors": f, "fits": fits}


def stack_records(kit: Kit, st: Any) -> dict[str, Any]:
    """What one built stack (glasp.devices.stack.Stacked) shows (nm): each facing pair's
    kind (same, other) and gap between the facing rows' rings, the drawn trunk columns, the
    drawn width and height less the widest tier's box and the tiers' extent."""
    from glasp.devices.place import drop_pitch

    faces = []
    for lo, up in zip(st.tiers, st.tiers[1:]):
        a, b = lo.block.rows[1], up.block.rows[0]
        same = a[0].mos.kind == b[0].mos.kind
        y1 = max(p.ring.outer.y1 for p in a) + lo.dy
        y0 = min(p.ring.outer.y0 for p in b) + up.dy
        faces.append(("same" if same else "other", y0 - y1))
    boxes = [t.block.boundary.move(0, t.dy) for t in st.tiers]
    columns = len({r.x0 for r in st.trunks.values()})
    w_tiers = max(b.w for b in boxes)
    return {"faces": faces, "columns": columns, "trunks": len(st.trunks),
            "spine_w": st.boundary.w - w_tiers,
            "edge_w": st.boundary.w - w_tiers - columns * drop_pitch(kit),
            "edge_h": st.boundary.h - (boxes[-1].y1 - boxes[0].y0)}


def _stack(kit: Kit, stacks: list[Any]) -> tuple[dict[str, Any], dict[str, Any]]:
    """The stack factors (module docstring) and the records they came from."""
    from glasp.devices.place import drop_pitch

    recs = [stack_records(kit, st) for st in stacks]
    gaps = {k: [g for r in recs for kk, g in r["faces"] if kk == k] for k in ("same", "other")}
    f = {"face_gap_nm": {k: round(float(np.mean(v)), 1) if v else None for k, v in gaps.items()},
         "trunk_pitch_nm": float(drop_pitch(kit)),
         "spine_edge_w_nm": round(float(np.mean([r["edge_w"] for r in recs])), 1),
         "spine_edge_h_nm": round(float(np.mean([r["edge_h"] for r in recs])), 1)}
    return f, {"face_gap_nm": gaps, "columns": [r["columns"] for r in recs],
               "spine_edge_w_nm": [r["edge_w"] for r in recs],
               "spine_edge_h_nm": [r["edge_h"] for r in recs]}


def _caps(kit: Kit, us: list[Unit]) -> tuple[dict[str, Any], dict[str, Any]]:
    """The cap factors (module docstring) and the records they came from."""
    from glasp.devices.place import _top_half, lane_pitch, mim_gap

    ex_w, ex_l, nopad_l, insets, gaps, tiles = set(), set(), set(), [], [], set()
    lp = lane_pitch(kit)
    for lay in us:
        blk = lay.drawn
        lo, hi = blk.rows
        caps = [d for d in lay.circuit.devices if d.kind not in MOS]
        n_beside = sum(_beside(blk, i) for i in range(len(blk.mims)))
        for i, (cap, (mm, dx, dy)) in enumerate(zip(caps, blk.mims)):
            bb = mm.drawing.bbox()
            box = bb.move(dx, dy)
            if mm.bottom_pad:
                ex_w.add(box.w - mm.w_nm)
                ex_l.add(box.h - mm.l_nm)
            else:
                nopad_l.add(box.h - mm.l_nm)
            if _beside(blk, i):
                gaps.append(box.x0 - _rows_x1(blk) - (2 * n_beside - 1) * lp)
                continue
            tiles.add(box.w - mm.w_nm + mm.stack_clear_nm + _top_half(kit) - (mm.cap.x0 - bb.x0)
                      + mim_gap(kit))
            if cap.nets["n"] == hi[0].dev.nets["b"]:
                insets.append(hi[0].ring.outer.y1 - box.y1)
            elif cap.nets["n"] == lo[0].dev.nets["b"]:
                insets.append(box.y0 - lo[0].ring.outer.y0)
    f = {"extra_w_nm": float(max(ex_w)), "extra_l_nm": float(max(ex_l)),
         "nopad_extra_l_nm": float(max(nopad_l)) if nopad_l else None,
         "inset_nm": round(float(np.mean(insets)), 1) if insets else None,
         "beside_gap_nm": round(float(np.mean(gaps)), 1) if gaps else None,
         "lane_pitch_nm": float(lp), "mim_gap_nm": float(mim_gap(kit)),
         "tile_extra_nm": float(max(tiles)) if tiles else None}
    return f, {"extra_w_nm": sorted(ex_w), "extra_l_nm": sorted(ex_l),
               "nopad_extra_l_nm": sorted(nopad_l), "inset_nm": insets,
               "beside_gap_nm": gaps, "tile_extra_nm": sorted(tiles)}


HEADER = """\
# Area model factors (glasp.sizing.area), measured per kit by glasp.sizing.area_measure on the
# drawn layouts `measured_on` says (each list under `fits` in their order, a stack's tiers
# bottom up); nm. Rewrite with `python -m glasp.sizing.area_measure` after a change to the
# placer or the default sizes: tests/test_area_model.py re-measures and fails when this file
# is stale. The method of each factor is that module's docstring.
"""


def main(argv: list[str] | None = None) -> int:
    """Measure every kit (glasp.kits.known_kits) and write FACTORS_FILE."""
    data = {"method": "glasp.sizing.area_measure (module docstring)",
            "measured_on": MEASURED_ON, "kits": {}}
    for name in known_kits():
        kit = load_kit(name)
        m = measure(kit)
        data["kits"][name] = m
        print(f"{name}: {m['factors']}", flush=True)
    FACTORS_FILE.write_text(HEADER + yaml.safe_dump(data, sort_keys=True, width=100))
    print(f"wrote {FACTORS_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
