"""The area model (glasp.sizing.area) against the drawing.

A fit, not a prediction: the model's factors (glasp/sizing/area_factors.yaml) are fitted by
glasp.sizing.area_measure on cp_core's and cp_amp's layouts (and, where the placer puts a MIM
over the devices, a variant of each with that MIM widened) and on cp's (its tiers each as a
block, its stack of them), and the tests below check the model against those same layouts.
Agreement here shows the equations reproduce the data they were fitted on; it does not show
the model predicts a layout it was not fitted on. That takes a layout left out of the fit. The
flow's summary says the same (`vs_drawn`: `fit`, `basis`).

The drawn areas are measured by the project's own area function (glasp.signoff.area.area_um2,
the flow's) on the GDS each block writes; nothing here is typed in. The layouts are drawn once
a kit (module fixture); no simulator, DRC or LVS runs. Run time about 5 s on one core.

Tolerances:
- ISSUE_REL: the issue's bound on the model against cp_core's and cp_amp's drawn areas.
- MODEL_REL: the model restates the placer's floorplan (glasp.devices.place) by equations, so
  it should agree to within the rounding of its measured means (the block edges, the mean of
  two to four layouts: 0.6 % at most measured); 1 % still catches a factor of 2 in any one
  class's factors, which the issue's 15 % does not for the MIM's (nor, on SG13G2, for the
  packed channel's).
- STACK_REL: issue 18's bound on cp's estimate against its drawing (a miss past it means
  recalibrate). cp is held to MODEL_REL by parts instead of as a whole: its tiers with their
  drawn channel rows, and the stack's equations on its drawn tiers. Its channel rows are the
  model's own packing (glasp.sizing.area.channel_rows, by slot spans where the placer packs by
  drop columns), not a fitted factor: on cp's tiers it is off by -1 to +2 rows a tier, which
  moves cp's whole estimate by +1.05 % (SKY130) and +0.10 % (SG13G2), measured.
"""
from __future__ import annotations

import ast
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from glasp.cells import BLOCKS, block_module, cp, cp_amp, cp_core, write_library
from glasp.circuit import Device
from glasp.devices.place import to_library
from glasp.kits import KIT_DIR, load_kit
from glasp.signoff.area import area_um2
from glasp.sizing import area as model
from glasp.sizing.area_measure import layouts, measure, units

from conftest import CIRCUIT
from planted_area import scaled

KITS = ("sky130", "sg13g2")
ISSUE_REL = 0.15
MODEL_REL = 0.01
STACK_REL = 0.25
DRAWN_BLOCKS = {"cp_core": cp_core, "cp_amp": cp_amp}
STACKED_BLOCKS = {"cp": cp}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Per kit: the measured layouts (glasp.sizing.area_measure.layouts) and each one's drawn
    area (um2, by label) from its written GDS by glasp.signoff.area.area_um2: a block at its
    default sizes written by its own write_gds, a variant (its MIM widened) from its block."""
    out = {}
    for name in KITS:
        kit = load_kit(name)
        d = tmp_path_factory.mktemp(f"area_{name}")
        lays = layouts(kit)
        areas = {}
        for i, lay in enumerate(lays):
            mod = block_module(lay.block)
            gds = d / f"{i}_{lay.block}.gds"
            if lay.label == lay.block:
                mod.write_gds(kit, mod.default_sizes(kit), gds)
            else:
                write_library(to_library(kit, lay.drawn, mod.NAME), gds)
            areas[lay.label] = area_um2(kit, gds, mod.NAME)[0]
        out[name] = (kit, lays, areas)
    return out


def _errors(kit, lays, areas, f=None) -> dict[str, float]:
    """Relative error of the model (factors `f`, default the measured file) per layout."""
    return {lay.label: model.estimate(kit, lay.plan, f)["area_um2"] / areas[lay.label] - 1
            for lay in lays}


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("block", sorted(DRAWN_BLOCKS))
def test_model_within_the_issue_bound_of_the_drawn_area(drawn, kit_name, block):
    kit, lays, areas = drawn[kit_name]
    mod = DRAWN_BLOCKS[block]
    est = mod.area_estimate(kit, mod.default_sizes(kit))
    err = est["area_um2"] / areas[block] - 1
    print(f"{kit_name} {block}: model {est['area_um2']:.1f} um2, drawn {areas[block]:.1f} um2, "
          f"error {100 * err:+.2f} % (a fit: the factors were fitted on this layout)")
    assert abs(err) <= ISSUE_REL, (est["area_um2"], areas[block])
    assert abs(err) <= MODEL_REL, (est["area_um2"], areas[block])


@pytest.mark.parametrize("kit_name", KITS)
def test_model_matches_every_measured_layout(drawn, kit_name):
    """The variants too (a MIM widened past its rows: beside, on a kit that may put it over the
    devices). A stack (cp) is held to MODEL_REL by parts below, as a whole to STACK_REL."""
    kit, lays, areas = drawn[kit_name]
    errs = _errors(kit, lays, areas)
    plain = {lay.label for lay in lays if lay.stacked is None}
    assert plain and all(abs(errs[k]) <= MODEL_REL for k in plain), errs
    assert all(abs(e) <= STACK_REL for e in errs.values()), errs


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("block", sorted(STACKED_BLOCKS))
def test_stack_estimate_within_the_issue_bound_of_the_drawn_area(drawn, kit_name, block):
    """cp's estimate (its area_estimate: the stack model) against its drawn area (the GDS
    write_gds writes), within issue 18's 25 %; printed with its parts and the gate area."""
    kit, lays, areas = drawn[kit_name]
    mod = STACKED_BLOCKS[block]
    sz = mod.default_sizes(kit)
    est = mod.area_estimate(kit, sz)
    err = est["area_um2"] / areas[block] - 1
    circ = mod.schematic(kit, sz)
    gate = sum(d.w_nm * d.l_nm * d.m for d in circ.devices if d.kind in model.MOS) / 1e6
    mim = sum(d.w_nm * d.l_nm for d in circ.devices if d.kind not in model.MOS) / 1e6
    print(f"{kit_name} {block}: model {est['area_um2']:.1f} um2, drawn {areas[block]:.1f} um2, "
          f"error {100 * err:+.2f} % (a fit); gate area {gate:.1f} um2, MIM plates {mim:.1f} "
          f"um2; by part {est['by_part_um2']}")
    assert abs(err) <= STACK_REL, (est["area_um2"], areas[block])


def _tier_boxes(kit, lay):
    """Per tier of a stacked layout (bottom up): the model's box with the drawn channel rows
    (um) and the drawn box (um)."""
    out = []
    for u in units(lay):
        m = model._one(kit, model.factors(kit), u.plan, sum(u.drawn.channel_rows))
        out.append((u.label, m["box_um"], [u.drawn.boundary.w / 1e3, u.drawn.boundary.h / 1e3]))
    return out


@pytest.mark.parametrize("kit_name", KITS)
def test_stack_tiers_with_their_drawn_channel_rows_match(drawn, kit_name):
    """Each tier of cp by the block equations, given its drawn channel rows, within MODEL_REL
    of its drawn box in width and height."""
    kit, lays, _ = drawn[kit_name]
    for lay in (lay for lay in lays if lay.stacked is not None):
        for label, got, want in _tier_boxes(kit, lay):
            assert got[0] == pytest.approx(want[0], rel=MODEL_REL), (label, got, want)
            assert got[1] == pytest.approx(want[1], rel=MODEL_REL), (label, got, want)


@pytest.mark.parametrize("kit_name", KITS)
def test_stack_equations_on_the_drawn_tiers_give_the_drawn_box(drawn, kit_name):
    """The stack's equations (glasp.sizing.area._stack_box) with the measured factors, fed the
    drawn tiers (their boxes, their rows bands from the rings, their rows' kinds) and the
    drawn trunk columns, give the drawn boundary within MODEL_REL each way; and the model's
    trunk nets and columns are the drawn ones (cp: no two trunks share a column)."""
    kit, lays, _ = drawn[kit_name]
    sf = model.factors(kit)["stack"]
    for lay in (lay for lay in lays if lay.stacked is not None):
        st = lay.stacked
        tiers = []
        for t in st.tiers:
            lo, hi = t.block.rows
            band = max(p.ring.outer.y1 for p in hi) - min(p.ring.outer.y0 for p in lo)
            tiers.append(model.TierBox(t.tier.name, t.block.boundary.w, t.block.boundary.h,
                                       band, (lo[0].mos.kind, hi[0].mos.kind)))
        columns = len({r.x0 for r in st.trunks.values()})
        got = model._stack_box(sf, tiers, columns)
        assert got["w_nm"] == pytest.approx(st.boundary.w, rel=MODEL_REL), (got, st.boundary)
        assert got["h_nm"] == pytest.approx(st.boundary.h, rel=MODEL_REL), (got, st.boundary)
        est = model.estimate(kit, lay.plan)["inputs"]["stack"]
        assert sorted(est["trunks"]) == sorted(st.trunks), (est["trunks"], sorted(st.trunks))
        assert est["columns"] == columns, (est["columns"], columns)


@pytest.mark.parametrize("kit_name", KITS)
def test_classes_and_rows_agree_with_the_drawing(drawn, kit_name):
    """Second method for each class: the placement the model picks for each MIM is where the
    placer drew it (from the drawn boxes: right of both rows is beside, else over), the
    channel's track count (a track a net and half) and its packed rows are the drawn ones (a
    stack's tiers: the packed rows printed, the packing's prediction; see STACK_REL), each
    row's length and height are the drawn rings' within MODEL_REL. A stack's tiers each as a
    block."""
    kit, lays, _ = drawn[kit_name]
    for lay, tier in ((u, lay.stacked is not None) for lay in lays for u in units(lay)):
        label, blk = lay.label, lay.drawn
        est = model.estimate(kit, lay.plan)
        lo, hi = blk.rows
        x1 = max(lo[-1].ring.outer.x1, hi[-1].ring.outer.x1)
        seen = ["beside" if mm.drawing.bbox().move(dx, dy).x0 >= x1 else "over"
                for mm, dx, dy in blk.mims]
        caps = [d.name for d in lay.circuit.devices if d.kind == "mim"]
        assert [est["inputs"]["classes"]["cap"][n] for n in caps] == seen, (label, seen)
        assert est["inputs"]["channel"]["tracks"] == len(blk.tracks), label
        if tier:                    # a stack's tier: the packing's prediction (STACK_REL)
            print(f"{kit_name} {label}: channel rows model {est['inputs']['channel']['rows']}, "
                  f"drawn {sum(blk.channel_rows)}")
        else:
            assert est["inputs"]["channel"]["rows"] == sum(blk.channel_rows), label
        for row, drawn_row in zip(est["inputs"]["rows"], (lo, hi)):
            length = (drawn_row[-1].ring.outer.x1 - drawn_row[0].ring.outer.x0) / 1e3
            height = drawn_row[0].ring.outer.h / 1e3
            assert row["length_um"] == pytest.approx(length, rel=MODEL_REL), (label, row)
            assert row["height_um"] == pytest.approx(height, rel=MODEL_REL), (label, row)
        arrays = {"+".join((p.group.a.name, p.group.b.name)) for r in blk.rows for p in r
                  if p.group is not None}
        assert set(est["inputs"]["classes"]["array"]) == arrays, label
    # every placement the model knows is drawn somewhere on a kit that allows it
    if model.mim_over_allowed(kit):
        placed = {v for lay in lays for u in units(lay) for v in model.estimate(kit, u.plan)
                  ["inputs"]["classes"]["cap"].values()}
        assert placed == set(model.PLACEMENTS), placed


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cls", ["single", "array"])
def test_a_factor_of_2_in_a_class_fails_the_issue_bound(drawn, kit_name, cls):
    kit, lays, areas = drawn[kit_name]
    errs = _errors(kit, lays, areas, scaled(model.factors(kit), cls, 2.0))
    assert max(abs(e) for e in errs.values()) > ISSUE_REL, errs


def test_a_factor_of_2_in_the_channel_fails_the_issue_bound_on_sky130(drawn):
    """The packed channel is a small part of some blocks: doubled, it fails the issue bound on
    SKY130's layouts (cp_amp's channel there is about a fifth of its height). On SG13G2 it
    does not: the channel is about an eighth of cp_core's height, and cp_amp's MIM over the
    devices is about as tall as the rows with a doubled channel, so the area moves by less than
    15 %; the model's own bound catches it there
    (test_a_factor_of_2_in_any_class_fails_the_model_bound)."""
    kit, lays, areas = drawn["sky130"]
    errs = _errors(kit, lays, areas, scaled(model.factors(kit), "channel", 2.0))
    assert max(abs(e) for e in errs.values()) > ISSUE_REL, errs


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cls", ["single", "array", "channel", "cap", "block", "stack"])
def test_a_factor_of_2_in_any_class_fails_the_model_bound(drawn, kit_name, cls):
    kit, lays, areas = drawn[kit_name]
    errs = _errors(kit, lays, areas, scaled(model.factors(kit), cls, 2.0))
    assert max(abs(e) for e in errs.values()) > MODEL_REL, errs


@pytest.mark.parametrize("kit_name", KITS)
def test_the_wrong_mim_placement_fails_the_issue_bound(drawn, kit_name, monkeypatch):
    """The MIM's class is set by its placement, which the kit's layers decide: the opposite
    answer (over allowed on SKY130, not on SG13G2) misses a drawn area by more than 15 %."""
    kit, lays, areas = drawn[kit_name]
    right = model.mim_over_allowed(kit)
    monkeypatch.setattr(model, "mim_over_allowed", lambda k: not right)
    f = model.factors(kit)
    over = model.factors(load_kit("sg13g2"))["cap"]
    # never measured where it cannot happen: plant one
    for key in ("inset_nm", "tile_extra_nm", "nopad_extra_l_nm"):
        if f["cap"][key] is None:
            f = {**f, "cap": {**f["cap"], key: over[key]}}
    errs = _errors(kit, lays, areas, f)
    assert max(abs(e) for e in errs.values()) > ISSUE_REL, errs


@pytest.mark.parametrize("kit_name", KITS)
def test_factors_file_is_what_the_layouts_measure(drawn, kit_name):
    """The stored factors are today's drawing's: re-measured on the same layouts they agree
    exactly (a planted factor, or a placer change without `python -m glasp.sizing.area_measure`,
    fails here)."""
    kit, lays, _ = drawn[kit_name]
    assert measure(kit, lays)["factors"] == model.factors(kit)


def _moved(a: dict, b: dict) -> set[str]:
    return {k for k in model.CLASSES if a["parts_um2"][k] != b["parts_um2"][k]}


def _with(plan, name: str, **change):
    return replace(plan, devices=tuple(replace(d, **change) if d.name == name else d
                                       for d in plan.devices))


@pytest.mark.parametrize("kit_name", KITS)
def test_each_class_moves_with_its_own_devices_only(kit_name):
    """cp_amp's plan: a single device widened (more fingers) moves the single part and not the
    array's; both devices of an array widened move the array part and not the single's; the
    MIM's plate moves the cap part and no device class nor the channel; a drain on a new pin
    net (its track reaches the left edge) moves neither MOS class, and the channel exactly when
    it changes the packed rows, which some single device's drain does. A longer slot can change how the tracks pack (the channel
    moves with it), and a MIM part moves only with the channel or the rows' box (beside the
    rows it spans their height; over them, the rows' height bounds it)."""
    kit = load_kit(kit_name)
    plan = cp_amp.area_plan(kit, cp_amp.default_sizes(kit))
    base = model.estimate(kit, plan)
    in_arrays = {n for a in plan.arrays for n in a.members + a.dummies}
    singles = [n for row in plan.rows for n in row if n not in in_arrays]
    pair = plan.arrays[0].members
    cap = next(d for d in plan.devices if d.kind == "mim")
    s = model.estimate(kit, _with(plan, singles[0], m=2))
    assert "single" in _moved(base, s) and "array" not in _moved(base, s)
    p = plan
    for n in pair:
        p = _with(p, n, m=2)
    a = model.estimate(kit, p)
    assert "array" in _moved(base, a) and "single" not in _moved(base, a)
    c = model.estimate(kit, _with(plan, cap.name, w_nm=cap.w_nm + 2000, l_nm=cap.l_nm + 2000))
    assert "cap" in _moved(base, c) and not {"single", "array", "channel"} & _moved(base, c)
    rows_moved = 0
    for name in singles:
        d = next(d for d in plan.devices if d.name == name)
        ch = model.estimate(kit, replace(_with(plan, name, nets={**d.nets, "d": "NEW_NET"}),
                                         pins=plan.pins + ("NEW_NET",)))
        moved = _moved(base, ch)
        assert not {"single", "array"} & moved, (name, moved)
        more = ch["inputs"]["channel"]["rows"] != base["inputs"]["channel"]["rows"]
        assert ("channel" in moved) == more, (name, moved)
        rows_moved += more
    assert rows_moved, "no single device's drain on a new pin changes the channel's rows"


@pytest.mark.parametrize("kit_name", KITS)
def test_the_longer_row_sets_the_width_either_way(kit_name):
    """cp_core's plan with its bottom row made the longer one, and with its top row made the
    longer one: the box is as wide as the longer row (plus what a MIM beside adds: the gap to
    its column, its lanes, the column's width) in both."""
    kit = load_kit(kit_name)
    plan = cp_core.area_plan(kit, cp_core.default_sizes(kit))
    f = model.factors(kit)
    for row in (0, 1):
        p = _with(plan, plan.rows[row][0], m=4)
        est = model.estimate(kit, p)
        lengths = [r["length_um"] for r in est["inputs"]["rows"]]
        assert lengths[row] > lengths[1 - row]
        widths = [d.w_nm + f["cap"]["extra_w_nm"] for d in p.devices
                  if est["inputs"]["classes"]["cap"].get(d.name) == "beside"]
        beside = (f["cap"]["beside_gap_nm"] + (2 * len(widths) - 1) * f["cap"]["lane_pitch_nm"]
                  + max(widths)) if widths else 0.0
        want = lengths[row] + (beside + f["block"]["edge_w_nm"]) / 1e3
        assert est["inputs"]["box_um"][0] == pytest.approx(want, abs=2e-3), (row, lengths)


@pytest.mark.parametrize("kit_name", KITS)
def test_cp_classes_follow_its_sizes(kit_name):
    """cp (a stack of tiers): A1's Miller MIM grown moves the cap part and no MOS class, and
    A1's tier estimate alone of the tiers (the channel may move: a MIM over the devices has
    its stacks on A1's tracks); both matched PMOS mirrors widened move the array part and not
    the single one; a bias device widened the single part and not the array one (a longer
    row widens the channel, so that part may move with either)."""
    kit = load_kit(kit_name)
    sz = cp.default_sizes(kit)
    base = cp.area_estimate(kit, sz)
    m = cp.area_estimate(kit, replace(sz, caps={**sz.caps, "CM1": sz.caps["CM1"] + 4000}))
    assert "cap" in _moved(base, m) and not _moved(base, m) & {"single", "array"}
    assert [t for t in base["tiers"] if base["blocks"][t] != m["blocks"][t]] == ["A1"]
    devs = dict(sz.devs)
    for n in ("MP1", "MP1R"):
        devs[n] = replace(devs[n], m=2)
    a = cp.area_estimate(kit, replace(sz, devs=devs))
    assert "array" in _moved(base, a) and "single" not in _moved(base, a)
    devs = dict(sz.devs)
    devs["MBP"] = replace(devs["MBP"], m=3)
    s = cp.area_estimate(kit, replace(sz, devs=devs))
    assert "single" in _moved(base, s) and "array" not in _moved(base, s)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("block", CIRCUIT)
def test_every_block_estimate_is_complete_and_deterministic(kit_name, block):
    """Every block's estimate: area, method, inputs with the factors' source, parts per class
    adding up to the area (to their rounding); the same JSON from two calls."""
    kit = load_kit(kit_name)
    mod = block_module(block)
    sz = mod.default_sizes(kit)
    est = mod.area_estimate(kit, sz)
    assert isinstance(est["area_um2"], float) and est["area_um2"] > 0
    assert est["method"].strip() and "area_factors.yaml" in est["inputs"]["factors"]["source"]
    assert set(est["parts_um2"]) == set(model.CLASSES)
    assert sum(est["parts_um2"].values()) == pytest.approx(est["area_um2"], abs=0.1 * 6)
    assert json.dumps(est, sort_keys=True) == json.dumps(mod.area_estimate(kit, sz),
                                                         sort_keys=True)


def test_cp_estimate_by_part():
    """cp's estimate by part (the drawn floorplan, glasp.cells.cp.cell.tiers: the pump's own
    devices, A1, A2, A3 and the bias stacked, the spine on their left): each tier's box, the
    spine and the fill the stack adds; they add up to the area, printed with the limit of its
    area row (read here from spec/cp.yaml)."""
    limit = yaml.safe_load((Path(cp.__file__).parents[3] / "spec" / "cp.yaml").read_text())[
        "rows"]["area_um2"]["limit"]
    for name in KITS:
        kit = load_kit(name)
        est = cp.area_estimate(kit, cp.default_sizes(kit))
        parts = est["by_part_um2"]
        tiers = ["core", "A1", "A2", "A3", "bias"]
        assert list(parts) == tiers + ["spine", "stack_fill"]
        assert est["tiers"] == tiers and set(est["blocks"]) == set(tiers)
        assert sum(parts.values()) == pytest.approx(est["area_um2"], abs=0.1 * len(parts))
        print(f"{name} cp: model {est['area_um2']:.0f} um2 by part {parts}, limit {limit:g} "
              f"um2; classes {est['parts_um2']}")


# ---------------------------------------------------------------- the stack, by hand
# Stated factors (nm), round so that the tests below work every number by hand; the kit
# (SKY130) gives only its 5 nm grid (no MIM here).
HAND = {
    "tap_nm": 100.0, "drop_pitch_nm": 200.0,
    "single": {"finger_sd_nm": 100.0, "end_nm": {"nmos": 200.0, "pmos": 200.0},
               "height_nm": {"nmos": 300.0, "pmos": 300.0},
               "min_inner_nm": {"nmos": None, "pmos": None}},
    "array": {"finger_sd_nm": 100.0, "end_nm": {"nmos": 200.0, "pmos": 200.0},
              "height_nm": {"nmos": 300.0, "pmos": 300.0},
              "min_inner_nm": {"nmos": None, "pmos": None}, "dummy_fingers": 2},
    "channel": {"track_pitch_nm": 100.0, "gap_nm": 50.0},
    "cap": {"extra_w_nm": 0.0, "extra_l_nm": 0.0, "nopad_extra_l_nm": 0.0, "inset_nm": 0.0,
            "beside_gap_nm": 0.0, "lane_pitch_nm": 0.0, "mim_gap_nm": 0.0,
            "tile_extra_nm": 0.0},
    "block": {"edge_w_nm": 10.0, "edge_h_nm": 20.0},
    "stack": {"face_gap_nm": {"same": 30.0, "other": 40.0}, "trunk_pitch_nm": 50.0,
              "spine_edge_w_nm": 5.0, "spine_edge_h_nm": 7.0},
}


def _mos(name: str, kind: str, d: str, g: str, nf: int = 1) -> Device:
    """A single MOS, source and bulk on its kind's rail, fingers 1000 nm wide, L 150 nm."""
    rail = "VSS" if kind == "nmos" else "VDD"
    return Device(name, kind, {"d": d, "g": g, "s": rail, "b": rail}, 1000 * nf, 150, nf)


def _tier(name: str, bottom: Device, top: Device, pins: tuple[str, ...]) -> model.Plan:
    return model.Plan(name, (bottom, top), ((bottom.name,), (top.name,)), pins=pins)


def _ta(nf: int = 1) -> model.Plan:
    """Tier a: NMOS MNA (drain A, gate IN, nf fingers) below, PMOS MPA (drain A, gate B)
    above; B stays in the tier. By hand, nf = 1: each slot max((2 drops + 1) x 200,
    1 x (150 + 100) + 200) + 100 = 700, each row 700 + 100 = 800 long and 1000 + 300 + 2 x 100
    = 1500 high; channel: A and IN overlap in the lower half, A and B in the upper: 4 rows,
    4 x 100 + 50 = 450; rows band 1500 + 450 + 1500 = 3450; box (800 + 10) x (3450 + 20) =
    810 x 3470. nf = 2: the slot max(600, 2 x 250 + 200) + 100 = 800, the row 900, box 910
    wide; the channel the same."""
    return _tier("a", _mos("MNA", "nmos", "A", "IN", nf), _mos("MPA", "pmos", "A", "B"),
                 ("VDD", "VSS", "IN", "A"))


def _tb(nf: int = 4, gate_n: str = "A") -> model.Plan:
    """Tier b: PMOS MPB (drain OUT, gate A, nf fingers) below, NMOS MNB (drain OUT, gate
    `gate_n`) above. By hand, nf = 4: the slot max(600, 4 x 250 + 200) + 100 = 1300, the row
    1400; the top row 800; channel: OUT and A in the lower half, OUT and gate_n in the upper:
    4 rows, 450; box (1400 + 10) x 3470, band 3450. nf = 8: slot 2 x 1000 + 200 + 100 = 2300,
    row 2400, box 2410 wide."""
    pins = ("VDD", "VSS", "OUT", "A") + (("B",) if gate_n == "B" else ())
    return _tier("b", _mos("MPB", "pmos", "OUT", "A", nf), _mos("MNB", "nmos", "OUT", gate_n),
                 pins)


def _stack(*tiers: model.Plan, pins=("VDD", "VSS", "IN", "OUT")) -> model.Plan:
    return model.Plan("hand", (), ((), ()), blocks=tuple((t.name, t) for t in tiers),
                      pins=pins, stack=True)


def _hand(plan: model.Plan) -> dict:
    return model.estimate(load_kit("sky130"), plan, HAND)


def test_stack_equations_by_hand():
    """Tiers a then b (module constants above): a's top row (PMOS) faces b's bottom row
    (PMOS): one kind, face gap 30; each box reaches (3470 - 3450) / 2 = 10 past its rows, so
    the boxes are 30 - 10 - 10 = 10 apart; H = 3470 + 3470 + 10 + 7 = 6957. Trunks: the pins
    VDD, VSS, IN, OUT, and A (a track in both tiers); B (one tier, one track) none: 1 shared
    column + 4 pins = 5, spine 5 x 50 + 5 = 255; W = max(810, 1410) + 255 = 1665. Area 1665 x
    6957 nm2. Parts (nm2): single a's 2 x 700 x 1500, b's (1300 + 700) x 1500; channel a's
    800 x 450, b's 1400 x 450; spine 255 x 6957; fill the tiers' own (a: 810 x 3470 less its
    slots and channel, b likewise) and the stack's 1410 x 6957 - 810 x 3470 - 1410 x 3470."""
    est = _hand(_stack(_ta(), _tb()))
    st = est["inputs"]["stack"]
    assert st["box_um"] == [1.665, 6.957]
    assert est["area_um2"] == round(1665 * 6957 / 1e6, 1)
    assert st["facing"] == ["same"] and st["box_gaps_um"] == [0.01]
    assert sorted(st["trunks"]) == ["A", "IN", "OUT", "VDD", "VSS"]
    assert (st["columns"], st["shared_columns"], st["spine_w_um"]) == (5, 1, 0.255)
    assert [t["box_um"] for t in st["tiers"]] == [[0.81, 3.47], [1.41, 3.47]]
    single = 2 * 700 * 1500 + (1300 + 700) * 1500
    channel = 800 * 450 + 1400 * 450
    fill = (810 * 3470 - 2 * 700 * 1500 - 800 * 450 + 1410 * 3470 - (1300 + 700) * 1500
            - 1400 * 450 + 1410 * 6957 - 810 * 3470 - 1410 * 3470)
    want = {"single": single, "array": 0, "channel": channel, "cap": 0, "spine": 255 * 6957,
            "fill": fill}
    assert sum(want.values()) == 1665 * 6957
    assert est["parts_um2"] == {k: round(v / 1e6, 1) for k, v in want.items()}


def test_a_tier_width_moves_the_box_only_when_it_is_the_widest():
    """Tier a widened from 810 to 910 (nf 2) is still narrower than b's 1410: the box does not
    move; tier b widened from 1410 to 2410 (nf 8): the box is 1000 wider, as high."""
    base = _hand(_stack(_ta(), _tb()))["inputs"]["stack"]["box_um"]
    a2 = _hand(_stack(_ta(nf=2), _tb()))["inputs"]["stack"]
    assert a2["tiers"][0]["box_um"] == [0.91, 3.47] and a2["box_um"] == base
    b8 = _hand(_stack(_ta(), _tb(nf=8)))["inputs"]["stack"]
    assert b8["tiers"][1]["box_um"] == [2.41, 3.47]
    assert b8["box_um"] == [base[0] + 1.0, base[1]]


def test_the_widest_and_the_spans_either_order():
    """The widest tier sets the width whether it is the bottom or the top tier, and a net's
    trunk spans from its lowest to its highest tier either way: b below a (b's top row NMOS
    faces a's bottom row NMOS: one kind, the same gap) gives the same box and trunks; a, b, a
    again (A, VDD, VSS in all three tiers: A's trunk spans tiers 0 to 2) and b, a, b likewise
    both have b's width (a, b, a: B is in both a's, so it gets a trunk too, from tier 0 to 2,
    and a column of its own). a above a faces PMOS with NMOS: the other kind's gap, 40 - 10 -
    10 = 20."""
    ab = _hand(_stack(_ta(), _tb()))["inputs"]["stack"]
    ba = _hand(_stack(_tb(), _ta()))["inputs"]["stack"]
    assert ba["box_um"] == ab["box_um"] and ba["facing"] == ["same"]
    assert sorted(ba["trunks"]) == sorted(ab["trunks"]) and ba["columns"] == ab["columns"]
    a2 = replace(_ta(), name="a2")
    aba = _hand(_stack(_ta(), _tb(), a2))["inputs"]["stack"]
    b2 = replace(_tb(), name="b2")
    bab = _hand(_stack(_tb(), _ta(), b2))["inputs"]["stack"]
    assert aba["trunk_spans"]["A"] == [0, 2] and bab["trunk_spans"]["A"] == [0, 2]
    assert aba["trunk_spans"]["B"] == [0, 2] and "B" not in bab["trunks"]   # a's B twice
    assert (aba["columns"], bab["columns"]) == (6, 5)
    for st in (aba, bab):
        assert round(st["box_um"][0] - st["spine_w_um"], 3) == 1.41
    aa = _hand(_stack(_ta(), a2, pins=("VDD", "VSS", "IN")))["inputs"]["stack"]
    assert aa["facing"] == ["other"] and aa["box_gaps_um"] == [0.02]
    assert aa["box_um"][1] == round((3470 + 3470 + 20 + 7) / 1e3, 3)


def test_spine_count_just_past_a_shared_net():
    """B on one tier's track: no trunk; B on a track of each tier (b's top gate on B instead of
    A: the slots and channel rows the same): one trunk more, in a column of its own (its span
    meets A's), the spine a pitch (50) wider. In one tier alone (no pins), its ring net VSS
    on a track too (MNA's gate) has two shapes there: a trunk; VDD, a ring alone, and A, a
    track alone, none."""
    one = _hand(_stack(_ta(), _tb()))["inputs"]["stack"]
    two = _hand(_stack(_ta(), _tb(gate_n="B")))["inputs"]["stack"]
    assert "B" not in one["trunks"] and "B" in two["trunks"]
    assert [t["box_um"] for t in two["tiers"]] == [t["box_um"] for t in one["tiers"]]
    assert (two["columns"], two["shared_columns"]) == (one["columns"] + 1, 2)
    assert two["box_um"][0] == round(one["box_um"][0] + 0.05, 3)
    alone = _tier("a", _mos("MNA", "nmos", "A", "VSS"), _mos("MPA", "pmos", "A", "B"), ())
    st = _hand(_stack(alone, pins=()))["inputs"]["stack"]
    assert st["trunks"] == ["VSS"] and st["columns"] == 1


def test_stack_plans_the_model_refuses():
    """A stack with devices of its own, a tier of one row, rows of two kinds facing where no
    such gap was measured (null), and a stack pin no tier has: AreaModelError."""
    f = {**HAND, "stack": {**HAND["stack"], "face_gap_nm": {"same": 30.0, "other": None}}}
    kit = load_kit("sky130")
    with pytest.raises(model.AreaModelError, match="other kind"):
        model.estimate(kit, _stack(_ta(), replace(_ta(), name="a2"), pins=("IN",)), f)
    with pytest.raises(model.AreaModelError, match="no devices of its own"):
        model.estimate(kit, replace(_stack(_ta()), devices=_ta().devices), HAND)
    one_row = model.Plan("r", (_mos("MNA", "nmos", "A", "IN"),), (("MNA",), ()))
    with pytest.raises(model.AreaModelError, match="two-row"):
        model.estimate(kit, _stack(one_row, pins=()), HAND)
    with pytest.raises(model.AreaModelError, match="no shape"):
        model.estimate(kit, _stack(_ta(), pins=("NOWHERE",)), HAND)


@pytest.mark.parametrize("kit_name", KITS)
def test_factors_file_stack_entries_are_what_cp_measures(drawn, kit_name):
    """The stack's entries of the factors file against a re-measurement of cp's drawn stack
    (glasp.sizing.area_measure.stack_records on build_stack's result): every same-kind face
    gap, the trunk pitch (the placer's riser pitch), the spine's edges."""
    from glasp.devices.place import drop_pitch
    from glasp.sizing.area_measure import stack_records

    kit, lays, _ = drawn[kit_name]
    sf = model.factors(kit)["stack"]
    recs = [stack_records(kit, lay.stacked) for lay in lays if lay.stacked is not None]
    assert recs
    same = [g for r in recs for k, g in r["faces"] if k == "same"]
    other = [g for r in recs for k, g in r["faces"] if k == "other"]
    assert sf["face_gap_nm"]["same"] == pytest.approx(sum(same) / len(same))
    assert sf["face_gap_nm"]["other"] is None and not other    # cp faces one kind everywhere
    assert sf["trunk_pitch_nm"] == drop_pitch(kit)
    assert sf["spine_edge_w_nm"] == pytest.approx(sum(r["edge_w"] for r in recs) / len(recs))
    assert sf["spine_edge_h_nm"] == pytest.approx(sum(r["edge_h"] for r in recs) / len(recs))


def _kit_names() -> set[str]:
    names = set()
    for p in KIT_DIR.glob("*.yaml"):
        d = yaml.safe_load(p.read_text())
        names |= {str(d["name"]).lower(), str(d["pdk"]).lower()}
    return names


def test_model_names_no_kit_and_no_device():
    """The model's source holds no kit name (kit differences are kit data and measured
    factors), compares no kit name, and holds no device name of any block."""
    src = Path(model.__file__).read_text()
    strings = {n.value for n in ast.walk(ast.parse(src))
               if isinstance(n, ast.Constant) and isinstance(n.value, str)}
    kits = _kit_names()
    assert not [s for s in strings for k in kits if k in s.lower()]
    assert not re.search(r"kit\.name\s*(==|!=|\bin\b)", src)
    devices = set()
    for name in KITS:
        kit = load_kit(name)
        for b in CIRCUIT:
            mod = block_module(b)
            devices |= {d.name for d in mod.schematic(kit, mod.default_sizes(kit)).devices}
    words = {w for s in strings for w in re.findall(r"[A-Za-z0-9_]+", s)}
    assert not words & devices, sorted(words & devices)


@pytest.mark.parametrize("kit_name", KITS)
def test_the_layouts_checked_here_are_the_fitted_ones(kit_name):
    """The factors are fitted on cp_core's, cp_amp's and cp's layouts (stated here, from the
    issues: 16 drew the first two, 18 cp), and those are the layouts every test above checks:
    nothing here is a held-out layout."""
    from glasp.sizing.area_measure import fitted_blocks

    kit = load_kit(kit_name)
    assert fitted_blocks() == ("cp_core", "cp_amp", "cp")
    assert ({lay.block for lay in layouts(kit)} == set(DRAWN_BLOCKS) | set(STACKED_BLOCKS)
            == set(fitted_blocks()))
    assert {lay.block for lay in layouts(kit) if lay.stacked is not None} == set(STACKED_BLOCKS)


@pytest.mark.parametrize("block,fit,fitted", [
    ("cp_core", True, None), ("cp_amp", True, None), ("cp", True, None),
    ("cp", False, ("cp_core", "cp_amp"))])
def test_the_summarys_vs_drawn_says_fit_or_prediction(block, fit, fitted, monkeypatch):
    """The flow's `vs_drawn` (glasp.flow.area_vs_drawn) for a block the factors were fitted on
    says it is a fit, not a prediction (cp too, since its layout is one of the fitted); for a
    block they were not fitted on (cp, with fitted_blocks stated without it), a prediction.
    Error: 110 um2 against 100 um2 drawn is +10 %."""
    from glasp.flow import area_vs_drawn
    from glasp.sizing import area_measure

    if fitted is not None:
        monkeypatch.setattr(area_measure, "fitted_blocks", lambda: fitted)
    vs = area_vs_drawn(block, 110.0, 100.0)
    assert (vs["drawn_um2"], vs["error_pct"]) == (100.0, 10.0)
    assert vs["fit"] is fit, vs
    if fit:
        assert vs["basis"].startswith("a fit, not a prediction") and block in vs["basis"], vs
    else:
        assert vs["basis"].startswith("a prediction") and "fit, not" not in vs["basis"], vs


def _referenced(tree: ast.AST) -> set[str]:
    """Every name a module uses: names, attributes and what it imports."""
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.Name):
            out.add(n.id)
        elif isinstance(n, ast.Attribute):
            out.add(n.attr)
        elif isinstance(n, ast.ImportFrom):
            out |= {a.name for a in n.names}
    return out


def test_every_public_function_of_the_model_is_used_by_the_product():
    """Product and test code apart: each public function of glasp/sizing/area.py is used
    somewhere in glasp/ (a helper only tests use, such as planting a wrong factor, lives in
    tests/: tests/planted_area.py)."""
    glasp_dir = Path(model.__file__).parents[1]
    tree = ast.parse(Path(model.__file__).read_text())
    public = {n.name for n in tree.body if isinstance(n, ast.FunctionDef)
              and not n.name.startswith("_")}
    used = set()
    for p in glasp_dir.rglob("*.py"):
        used |= _referenced(ast.parse(p.read_text()))
    assert public and not public - used, sorted(public - used)
