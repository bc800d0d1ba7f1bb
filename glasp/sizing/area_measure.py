"""Measure the area model's factors (glasp.sizing.area) on drawn layouts, per kit.

Layouts (`layouts`): every block with a layout (glasp.cells.BLOCKS, has_layout) at its
committed default sizes; and each of them with a MIM the placer puts over its rows, again
with that MIM's plate widened to its longer row plus WIDEN_NM, so that the placer puts it
beside (on a kit where a MIM may sit over the devices, the only beside MIM it draws).

Method, each from the placed and routed block (glasp.devices.place.Block) the layout writes:
- tap_nm: the rings' tap width (outer less inner, each side); one value on every ring.
- drop_pitch_nm: the least inner width a slot needs is (drops + 1) drop pitches (the placer's
  own drop count of each device): the smallest inner width over drops + 1 of any slot.
- finger_sd_nm, end_nm (per class): least squares of inner width - fingers x L = fingers x
  finger_sd + end[kind] over the slots wider than their least width (one finger_sd a class,
  one end a class and kind); the largest residual is recorded.
- height_nm (per class and kind): the placer's required inner box of each drawn device
  (glasp.devices.place._inner_req) less its finger width: the largest of the class and kind.
- channel: least squares of the channel height (the top row's rings' outer bottom less the
  bottom row's outer top) against the drawn packed track rows (both halves), over the kit's
  layouts.
- cap: extra_w_nm, extra_l_nm: the drawn MIM cell's box less its plate (the largest);
  inset_nm: how far inside its ring row's outer edge a MIM hung from that ring over the
  devices starts (mean; null where no MIM is drawn over the devices); beside_gap_nm: from the
  rows' outer right edge to a beside MIM's box less the 2 n - 1 lane pitches of its n beside
  MIMs (mean); the placer's own pitches: lane_pitch_nm (glasp.devices.place.lane_pitch),
  mim_gap_nm (place.mim_gap), tile_extra_nm (what a MIM over the devices takes beside its
  box: its top plate's stack column left of it and the gap to the next).
- block: edge_w_nm, edge_h_nm: the drawn boundary less the model's box without edges (every
  factor above), mean over the kit's layouts.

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
    "every block with a layout (glasp.cells.BLOCKS) at its committed default sizes; and each "
    "of them with a MIM the placer puts over its rows, again with that MIM's plate widened to "
    f"its longer row plus {WIDEN_NM} nm, so that the placer puts it beside")


@dataclass(frozen=True)
class Layout:
    """One measured layout: a label (the block's name, and what was changed), the block's
    module name, the model's plan, the circuit drawn and its placed block."""

    label: str
    block: str
    plan: Plan
    circuit: Circuit
    drawn: Any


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


def layouts(kit: Kit) -> list[Layout]:
    """The measured layouts on `kit` (module docstring), in glasp.cells.BLOCKS order."""
    out = []
    for name in fitted_blocks():
        mod = block_module(name)
        sz = mod.default_sizes(kit)
        plan = mod.area_plan(kit, sz)
        circ = mod.schematic(kit, sz)
        blk = mod.block(kit, circ)
        out.append(Layout(name, name, plan, circ, blk))
        over = [i for i in range(len(blk.mims)) if not _beside(blk, i)]
        if not over:
            continue
        cap = [d for d in circ.devices if d.kind not in MOS][over[0]]
        rows = max(r[-1].ring.outer.x1 - r[0].ring.outer.x0 for r in blk.rows)
        g = kit.grid_nm
        wide = replace(cap, w_nm=-(-(rows + WIDEN_NM) // g) * g)
        devs = tuple(wide if d.name == cap.name else d for d in circ.devices)
        circ2 = replace(circ, devices=devs)
        plan2 = replace(plan, devices=tuple(wide if d.name == cap.name else d
                                            for d in plan.devices))
        out.append(Layout(f"{name}, its MIM {wide.w_nm} nm wide", name, plan2, circ2,
                          mod.block(kit, circ2)))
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
    slots = [s for lay in lays for s in _slot_records(kit, lay.drawn)]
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
        heights = {k: max(s["req_h"] - s["wf_nm"] for s in slots if s["cls"] == cls
                          and s["kind"] == k) for k in MOS if any(
                              s["cls"] == cls and s["kind"] == k for s in slots)}
        f[cls] = {"finger_sd_nm": round(float(x[0]), 1),
                  "end_nm": {k: round(float(v), 1) for k, v in zip(kinds, x[1:])},
                  "height_nm": {k: float(v) for k, v in heights.items()}}
        if cls == "array":
            f[cls]["dummy_fingers"] = 2
        fits[cls] = {"slots": len(body), "max_residual_nm": round(float(np.max(np.abs(res))), 1)}
    # channel: height against drawn packed rows
    pts = []
    for lay in lays:
        lo, hi = lay.drawn.rows
        pts.append((sum(lay.drawn.channel_rows), lo[0].ring.outer.y1, hi[0].ring.outer.y0))
    a = np.array([[n, 1.0] for n, _, _ in pts])
    y = np.array([y1 - y0 for _, y0, y1 in pts], dtype=float)
    (tp, gap), *_ = np.linalg.lstsq(a, y, rcond=None)
    f["channel"] = {"track_pitch_nm": round(float(tp), 1), "gap_nm": round(float(gap), 1)}
    fits["channel"] = {"points": [[n, round(float(h))] for (n, _, _), h in zip(pts, y)]}
    f["cap"], fits["cap"] = _caps(kit, lays)
    # edges: the drawn boundary less the model's box without them
    f["block"] = {"edge_w_nm": 0.0, "edge_h_nm": 0.0}
    dw, dh = [], []
    for lay in lays:
        w_um, h_um = _one(kit, f, lay.plan)["box_um"]
        dw.append(lay.drawn.boundary.w - w_um * 1e3)
        dh.append(lay.drawn.boundary.h - h_um * 1e3)
    f["block"] = {"edge_w_nm": round(float(np.mean(dw)), 1),
                  "edge_h_nm": round(float(np.mean(dh)), 1)}
    fits["block"] = {"edge_w_nm": [round(x, 1) for x in dw], "edge_h_nm": [round(x, 1) for x in dh]}
    fits["boundary_um"] = [[lay.drawn.boundary.w / 1e3, lay.drawn.boundary.h / 1e3]
                           for lay in lays]
    return {"factors": f, "fits": fits}


def _caps(kit: Kit, lays: list[Layout]) -> tuple[dict[str, Any], dict[str, Any]]:
    """The cap factors (module docstring) and the records they came from."""
    from glasp.devices.place import _top_half, lane_pitch, mim_gap

    ex_w, ex_l, insets, gaps, tiles = set(), set(), [], [], set()
    lp = lane_pitch(kit)
    for lay in lays:
        blk = lay.drawn
        lo, hi = blk.rows
        caps = [d for d in lay.circuit.devices if d.kind not in MOS]
        n_beside = sum(_beside(blk, i) for i in range(len(blk.mims)))
        for i, (cap, (mm, dx, dy)) in enumerate(zip(caps, blk.mims)):
            bb = mm.drawing.bbox()
            box = bb.move(dx, dy)
            ex_w.add(box.w - mm.w_nm)
            ex_l.add(box.h - mm.l_nm)
            if _beside(blk, i):
                gaps.append(box.x0 - _rows_x1(blk) - (2 * n_beside - 1) * lp)
                continue
            tiles.add(mm.stack_clear_nm + _top_half(kit) - (mm.cap.x0 - bb.x0) + mim_gap(kit))
            if cap.nets["n"] == hi[0].dev.nets["b"]:
                insets.append(hi[0].ring.outer.y1 - box.y1)
            elif cap.nets["n"] == lo[0].dev.nets["b"]:
                insets.append(box.y0 - lo[0].ring.outer.y0)
    f = {"extra_w_nm": float(max(ex_w)), "extra_l_nm": float(max(ex_l)),
         "inset_nm": round(float(np.mean(insets)), 1) if insets else None,
         "beside_gap_nm": round(float(np.mean(gaps)), 1) if gaps else None,
         "lane_pitch_nm": float(lp), "mim_gap_nm": float(mim_gap(kit)),
         "tile_extra_nm": float(max(tiles)) if tiles else None}
    return f, {"extra_w_nm": sorted(ex_w), "extra_l_nm": sorted(ex_l), "inset_nm": insets,
               "beside_gap_nm": gaps, "tile_extra_nm": sorted(tiles)}


HEADER = """\
# Area model factors (glasp.sizing.area), measured per kit by glasp.sizing.area_measure on the
# drawn layouts `measured_on` says (each list under `fits` in their order); nm. Rewrite with
# `python -m glasp.sizing.area_measure` after a change to the placer or the default sizes:
# tests/test_area_model.py re-measures and fails when this file is stale. The method of each
# factor is that module's docstring.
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
