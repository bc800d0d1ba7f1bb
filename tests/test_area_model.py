"""The area model (glasp.sizing.area) against the drawing.

A fit, not a prediction: the model's factors (glasp/sizing/area_factors.yaml) are fitted by
glasp.sizing.area_measure on cp_core's and cp_amp's layouts (and, where the placer puts a MIM
over the devices, a variant of each with that MIM widened), and the tests below check the
model against those same layouts. Agreement here shows the equations reproduce the data they
were fitted on; it does not show the model predicts a layout it was not fitted on. That takes a layout left out of the fit (the pump's,
once drawn). The flow's summary says the same (`vs_drawn`: `fit`, `basis`).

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
from glasp.devices.place import to_library
from glasp.kits import KIT_DIR, load_kit
from glasp.signoff.area import area_um2
from glasp.sizing import area as model
from glasp.sizing.area_measure import layouts, measure

from conftest import CIRCUIT
from planted_area import scaled

KITS = ("sky130", "sg13g2")
ISSUE_REL = 0.15
MODEL_REL = 0.01
DRAWN_BLOCKS = {"cp_core": cp_core, "cp_amp": cp_amp}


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
    devices)."""
    kit, lays, areas = drawn[kit_name]
    errs = _errors(kit, lays, areas)
    assert all(abs(e) <= MODEL_REL for e in errs.values()), errs


@pytest.mark.parametrize("kit_name", KITS)
def test_classes_and_rows_agree_with_the_drawing(drawn, kit_name):
    """Second method for each class: the placement the model picks for each MIM is where the
    placer drew it (from the drawn boxes: right of both rows is beside, else over), the
    channel's track count (a track a net and half) and its packed rows are the drawn ones, each
    row's length and height are the drawn rings' within MODEL_REL."""
    kit, lays, _ = drawn[kit_name]
    for lay in lays:
        label, blk = lay.label, lay.drawn
        est = model.estimate(kit, lay.plan)
        lo, hi = blk.rows
        x1 = max(lo[-1].ring.outer.x1, hi[-1].ring.outer.x1)
        seen = ["beside" if mm.drawing.bbox().move(dx, dy).x0 >= x1 else "over"
                for mm, dx, dy in blk.mims]
        caps = [d.name for d in lay.circuit.devices if d.kind == "mim"]
        assert [est["inputs"]["classes"]["cap"][n] for n in caps] == seen, (label, seen)
        assert est["inputs"]["channel"]["tracks"] == len(blk.tracks), label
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
        placed = {v for lay in lays for v in model.estimate(kit, lay.plan)["inputs"]["classes"]
                  ["cap"].values()}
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
@pytest.mark.parametrize("cls", ["single", "array", "channel", "cap", "block"])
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
    for key in ("inset_nm", "tile_extra_nm"):  # never measured where it cannot happen: plant one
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
    """cp (no layout): a Miller MIM moves the cap part and no other class (the MIMs are a cell
    of their own); both matched PMOS mirrors widened move the array part and not the single
    one; a bias device widened the single part and not the array one (a longer row widens the
    channel, so that part may move with either)."""
    kit = load_kit(kit_name)
    sz = cp.default_sizes(kit)
    base = cp.area_estimate(kit, sz)
    m = replace(sz, caps={**sz.caps, "CM1": sz.caps["CM1"] + 4000})
    assert _moved(base, cp.area_estimate(kit, m)) & {"cap"}
    assert not _moved(base, cp.area_estimate(kit, m)) & {"single", "array", "channel"}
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
    """cp's estimate by part (issue 16's floorplan: the mirrors' own rows, then the switches,
    the bias, each amplifier and the MIMs as cells of their own): the parts add up to the
    area, each printed with the limit of its area row (read here from spec/cp.yaml)."""
    limit = yaml.safe_load((Path(cp.__file__).parents[3] / "spec" / "cp.yaml").read_text())[
        "rows"]["area_um2"]["limit"]
    for name in KITS:
        kit = load_kit(name)
        est = cp.area_estimate(kit, cp.default_sizes(kit))
        parts = est["by_part_um2"]
        assert set(parts) == {"mirrors", "switches", "bias", "A1", "A2", "A3", "caps"}
        assert set(est["blocks"]) == set(parts) - {"mirrors"}
        assert sum(parts.values()) == pytest.approx(est["area_um2"], abs=0.1 * len(parts))
        print(f"{name} cp: model {est['area_um2']:.0f} um2 by part {parts}, limit {limit:g} "
              f"um2; classes {est['parts_um2']}")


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
    """The factors are fitted on cp_core's and cp_amp's layouts (stated here, from the issue),
    and those are the layouts every test above checks: nothing here is a held-out layout."""
    from glasp.sizing.area_measure import fitted_blocks

    kit = load_kit(kit_name)
    assert fitted_blocks() == ("cp_core", "cp_amp")
    assert {lay.block for lay in layouts(kit)} == set(DRAWN_BLOCKS) == set(fitted_blocks())


@pytest.mark.parametrize("block,fit", [("cp_core", True), ("cp_amp", True), ("cp", False)])
def test_the_summarys_vs_drawn_says_fit_or_prediction(block, fit):
    """The flow's `vs_drawn` (glasp.flow.area_vs_drawn) for a block the factors were fitted on
    says it is a fit, not a prediction; for a block they were not fitted on (cp: no layout yet),
    a prediction. Error: 110 um2 against 100 um2 drawn is +10 %."""
    from glasp.flow import area_vs_drawn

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
