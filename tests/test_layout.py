"""cp_core layout generator on both kits: determinism, pins, outline and area, rule data,
size handling, and the planted faults of glasp.faults as post-edits of the good layout
(geometry only; DRC and LVS run in their own tests)."""
from __future__ import annotations

import inspect
from pathlib import Path

import gdstk
import pytest

from glasp.cells import cp_core
from glasp.devices import place
from glasp.devices.mos import mos
from glasp.faults import fault_gds
from glasp.kits import load_kit
from glasp.signoff.area import area_um2, boundary_um, klayout_bbox_um
from glasp.signoff.rings import check_rings
from glasp.sizing.types import MosSize
from glasp.spec import load_spec

from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "layout"
KITS = ["sky130", "sg13g2"]
AREA_MAX_UM2 = load_spec("cp_core")["rows"]["area_um2"]["limit"]   # from spec/cp_core.yaml




@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)




@pytest.fixture(scope="module")
def gds(kit) -> Path:
    return cp_core.write_gds(kit, sizes(kit), RUNS / kit.name / "cp_core.gds")


def _cells(path: Path) -> dict[str, gdstk.Cell]:
    return {c.name: c for c in gdstk.read_gds(str(path)).cells}


def test_gds_is_byte_identical(kit, tmp_path):
    a = cp_core.write_gds(kit, sizes(kit), tmp_path / "a.gds")
    b = cp_core.write_gds(kit, sizes(kit), tmp_path / "b.gds")
    assert a.read_bytes() == b.read_bytes()


def test_top_and_subcells(kit, gds):
    cells = _cells(gds)
    assert cp_core.NAME in cells
    lib = gdstk.read_gds(str(gds))
    assert [c.name for c in lib.top_level()] == [cp_core.NAME]
    names = set(cells) - {cp_core.NAME}
    assert any(n.startswith("nmos_w8000_l2000_nf2") for n in names)
    assert any(n.startswith("pmos_w24000_l2000_nf4") for n in names)
    assert "mim_w10000_l10000" in names
    assert any(n.startswith("ring_ptap_") for n in names) and any(n.startswith("ring_ntap_") for n in names)


def test_pins_on_tool_purposes(kit, gds):
    """Each pin: a pin rectangle with its text on every purpose the kit's tools read."""
    top = _cells(gds)[cp_core.NAME]
    lay = kit.data["layout"]
    for pin in cp_core.PINS:
        labels = [lb for lb in top.labels if lb.text == pin]
        found = {(lb.layer, lb.texttype) for lb in labels}
        metals = {r.split("_")[0] for r, v in kit.layers.items()
                  if (v[0], v[1]) in found and "_" in r}
        assert len(metals) == 1, (pin, found)
        metal = metals.pop()
        want = {kit.layer(f"{metal}_{p}") for p in lay["pin"]["text"]}
        assert found == want, (pin, found, want)
        rect_l = kit.layer(f"{metal}_{lay['pin']['rect'][0]}")
        rects = top.get_polygons(layer=rect_l[0], datatype=rect_l[1], depth=0)
        x, y = labels[0].origin
        assert any(gdstk.inside([(x, y)], r)[0] for r in rects), pin
        draw = kit.layer(metal)
        flat = _cells(gds)[cp_core.NAME].copy("flat").flatten()
        assert gdstk.any_inside([(x, y)], flat.get_polygons(layer=draw[0], datatype=draw[1]))
    assert len({lb.text for lb in top.labels}) == len(cp_core.PINS)


def test_no_substrate_texts(gds):
    """SG13G2 rule, kept on both kits: no Substrate 40/0 shapes and no sub!/well texts."""
    flat = _cells(gds)[cp_core.NAME].copy("flat").flatten()
    assert not flat.get_polygons(layer=40, datatype=0)
    assert not [lb for lb in flat.labels if lb.text in ("sub!", "well")]


def test_area_and_klayout_bbox(kit, gds):
    boundary, kbox = area_um2(kit, gds, cp_core.NAME)
    assert 0 < boundary <= AREA_MAX_UM2
    assert kbox == pytest.approx(boundary, rel=1e-9)
    assert boundary_um(kit, gds, cp_core.NAME) == pytest.approx(klayout_bbox_um(gds, cp_core.NAME))


def test_rules_have_ids_and_grid(kit):
    assert kit.grid_nm == 5
    for key, r in kit.rules.items():
        assert r.rule_id.strip(), key
        if not key.endswith("_area"):
            assert r.nm % kit.grid_nm == 0, key


def test_production_layout_has_no_fault_hooks():
    """Faults live in glasp.faults only: the cell and the placer take no fault or width override."""
    assert list(inspect.signature(cp_core.write_gds).parameters) == ["kit", "sz", "path"]
    assert list(inspect.signature(cp_core.layout).parameters) == ["kit", "sz"]
    params = inspect.signature(place.build).parameters
    assert list(params) == ["kit", "circ", "rows", "pins"]
    # `pins` only leaves the pins to an assembler (glasp.devices.stack); drawn by default
    assert params["pins"].kind is inspect.Parameter.KEYWORD_ONLY and params["pins"].default is True


def test_fault_gds_without_fault_is_the_good_layout(kit, gds, tmp_path):
    assert fault_gds(kit, "cp_core", sizes(kit), tmp_path / "g.gds").read_bytes() == gds.read_bytes()


def test_unknown_fault_raises(kit, tmp_path):
    with pytest.raises(ValueError):
        fault_gds(kit, "cp_core", sizes(kit), tmp_path / "x.gds", fault="bogus")


def _shapes(path: Path) -> dict[tuple[int, int], list[tuple]]:
    """Flattened top-cell rectangles by (layer, datatype), as sorted bounding boxes in nm."""
    flat = _cells(path)[cp_core.NAME].copy("flat").flatten()
    out: dict[tuple[int, int], list[tuple]] = {}
    for poly in flat.polygons:
        (x0, y0), (x1, y1) = poly.bounding_box()
        out.setdefault((poly.layer, poly.datatype), []).append(
            tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return {k: sorted(v) for k, v in out.items()}


def _diff(good: Path, bad: Path) -> tuple[dict, dict]:
    """Shapes only in `bad` (added) and only in `good` (removed), by layer."""
    a, b = _shapes(good), _shapes(bad)
    added = {k: sorted(set(b.get(k, [])) - set(a.get(k, []))) for k in set(a) | set(b)}
    removed = {k: sorted(set(a.get(k, [])) - set(b.get(k, []))) for k in set(a) | set(b)}
    return {k: v for k, v in added.items() if v}, {k: v for k, v in removed.items() if v}


def test_layout_faults_are_small_post_edits(kit, gds, tmp_path):
    """Each planted fault changes only what it names: a track widened one grid step past the
    bus spacing (one rectangle added), a jumper added (no shape removed), drops removed (none
    added), a ring removed (only tap-ring layers lose shapes)."""
    sz = sizes(kit)
    lay = kit.data["layout"]
    bus = kit.layer(lay["bus"])
    add, rem = _diff(gds, fault_gds(kit, "cp_core", sz, tmp_path / "s.gds", fault="metal_spacing"))
    assert not rem and list(add) == [bus] and len(add[bus]) == 1
    x0, y0, x1, y1 = add[bus][0]
    assert y1 - y0 == kit.grid_nm   # the gap to the next track loses exactly one grid step
    add, rem = _diff(gds, fault_gds(kit, "cp_core", sz, tmp_path / "j.gds", fault="short"))
    assert add and not rem and kit.layer(lay["riser"]) in add
    add, rem = _diff(gds, fault_gds(kit, "cp_core", sz, tmp_path / "o.gds", fault="open"))
    assert rem and not add and kit.layer(lay["riser"]) in rem
    add, rem = _diff(gds, fault_gds(kit, "cp_core", sz, tmp_path / "r.gds", fault="no_ring"))
    assert rem and not add
    assert kit.layer(lay["tap"]) in rem and kit.layer(lay["bus"]) not in rem


def test_mn1_width_changes_only_the_layout(kit, tmp_path):
    sz = sizes(kit)
    good = check_rings(kit, cp_core.write_gds(kit, sz, tmp_path / "g.gds"), cp_core.NAME)
    path = fault_gds(kit, "cp_core", sz, tmp_path / "w.gds", width_nm=16000)
    names = set(_cells(path))
    assert any(n.startswith("nmos_w16000_l2000_nf2") for n in names)
    assert cp_core.schematic(kit, sz).device("MN1").w_nm == 8000
    assert check_rings(kit, path, cp_core.NAME).details["mos"] == good.details["mos"]


def test_mn1_width_keeps_the_finger_limit(kit, tmp_path):
    """A redrawn width past nf * the kit's finger maximum gets more fingers (multiples of nf)."""
    sz = sizes(kit)
    wmax = kit.device("nmos")["wfinger_max_nm"]
    w = 2 * wmax + 2 * kit.grid_nm * sz.n_mirror.nf      # just past 2 fingers of wmax
    names = set(_cells(fault_gds(kit, "cp_core", sz, tmp_path / "w.gds", width_nm=w)))
    assert any(n.startswith(f"nmos_w{w}_l2000_nf4") for n in names), names


def test_finger_width_limit(kit):
    """SG13G2 keeps w/ng <= 10 um: a wider finger is refused; SKY130 has no such limit."""
    limit = kit.device("nmos").get("wfinger_max_nm")
    if limit is None:
        assert mos(kit, "nmos", 12000, 1000, 1) is not None
    else:
        with pytest.raises(ValueError):
            mos(kit, "nmos", limit + 1000, 1000, 1)
        assert mos(kit, "nmos", 2 * limit, 1000, 2) is not None


@pytest.mark.parametrize("case", [
    dict(n_mirror=MosSize(2000, 1000, 1), p_mirror=MosSize(4000, 1000, 1), mim_w_nm=5000, mim_l_nm=5000),
    dict(n_mirror=MosSize(40000, 4000, 4), p_mirror=MosSize(40000, 4000, 8), mim_w_nm=15000, mim_l_nm=15000),
    dict(n_mirror=MosSize(12000, 3000, 3), p_mirror=MosSize(30000, 1500, 5), mim_w_nm=8000, mim_l_nm=12000),
])
def test_size_range(kit, case, tmp_path):
    """Sizes across the expected range give a ringed layout within the area limit."""
    sz = sizes(kit, **case)
    path = cp_core.write_gds(kit, sz, tmp_path / "s.gds")
    res = check_rings(kit, path, cp_core.NAME)
    assert res.passed and res.details["mos"] == 7
    boundary, _ = area_um2(kit, path, cp_core.NAME)
    assert boundary <= AREA_MAX_UM2
