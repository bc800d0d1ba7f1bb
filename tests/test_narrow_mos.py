"""Narrow MOS fingers (issue 18): SG13G2 allows a 150 nm finger, narrower than a contact with
its diffusion enclosure (Cnt.a + 2 Cnt.c = 300 nm), and the regulated pump's sizing gives its
bias and start-up devices such fingers. The generator draws them as the kit's own nmos pycell
does: the diffusion keeps the finger width under the gate and widens around each source/drain
contact (glasp.devices.mos.sd_pad_nm, gate_cut_nm).

Expectations come from the kit's own files, not from glasp's kit data: the finger floor from
the pycell's `nmos_minW` / `pmos_minW` and the rule values from `techParams` of
libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json; the drawn widths from the real
sign-off tools (KLayout DRC with the extra rules, KLayout LVS with sizes, Magic's extraction).
The block drawn here holds the narrowest finger the sizing can give (150 nm at the minimum
length, both kinds), the narrow sizes the pump's committed defaults hold on SG13G2 (150/2000,
175/1000, 150/2565, 150/1000 nm), two narrow fingers on one device, a matched pair of narrow
fingers (the finger array) and a 295 nm finger (the widening's smallest step).
"""
from __future__ import annotations

import json
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from glasp.cells import cp
from glasp.cells.cp_core import write_library
from glasp.circuit import Circuit, Device
from glasp.devices.mos import check_size, mos, sd_pad_nm
from glasp.devices.place import Matched, build, dummy_devices, to_library
from glasp.kits import load_kit
from glasp.signoff.drc import run_drc
from glasp.signoff.extract import extract
from glasp.signoff.lvs import run_lvs
from glasp.signoff.rings import check_rings
from glasp.sizing.cp_core import mos_size

from conftest import atomic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test" / "narrow_mos"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
TOP = "narrow_mos"
PINS = ("VDD", "VSS", "G", "A", "B", "C", "D", "E", "F", "R", "P", "Q")
PAIR = Matched("MN6", "MN7", "ABBA")
ROWS = (["MN1", "MN2", "MN3", "MN4", "MN5", PAIR, "MN8"], ["MP1", "MP2"])
# one worker draws the block and runs its tools (their run folders are shared)
pytestmark = pytest.mark.xdist_group("narrow_mos")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def tech(kit) -> dict[str, float]:
    """The kit's own rule values (um) and device minima, from its pycell tech file."""
    return json.loads(kit.path(TECH_JSON).read_text())["techParams"]


def _nm(tech: dict, key: str) -> int:
    """A techParams value (um, or a string like '0.15u') in integer nm."""
    v = str(tech[key]).rstrip("u")
    return round(float(v) * 1000)


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, w_nm: int, l_nm: int,
         nf: int = 1) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, w_nm, l_nm, nf)


def devices() -> tuple[Device, ...]:
    return (_mos("MN1", "nmos", "A", "G", "VSS", "VSS", 150, 130),        # narrowest, shortest
            _mos("MN2", "nmos", "B", "B", "VSS", "VSS", 150, 2000),       # cp MBN, MBN2, A3_MTN
            _mos("MN3", "nmos", "C", "G", "B", "VSS", 175, 1000),         # cp MBC1 (source bussed)
            _mos("MN4", "nmos", "D", "G", "VSS", "VSS", 150, 2565),       # cp MBC2
            _mos("MN5", "nmos", "E", "G", "VSS", "VSS", 300, 1000, 2),    # cp MSU/MSV, two fingers
            _mos("MN6", "nmos", "F", "A", "R", "VSS", 150, 1000),
            _mos("MN7", "nmos", "R", "B", "R", "VSS", 150, 1000),
            _mos("MN8", "nmos", "E", "G", "R", "VSS", 295, 130),          # widened by one step
            _mos("MP1", "pmos", "P", "G", "VDD", "VDD", 150, 130),
            _mos("MP2", "pmos", "Q", "Q", "VDD", "VDD", 300, 2000, 2))


def circuit() -> Circuit:
    devs = devices()
    return Circuit(TOP, PINS, devs + dummy_devices(devs, ROWS))


@pytest.fixture(scope="module")
def gds(kit) -> Path:
    return atomic(RUNS / f"{TOP}.gds",
                  lambda p: write_library(to_library(kit, build(kit, circuit(), ROWS), TOP), p))


# ------------------------------------------------------------------ the size check


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_floor_is_the_kit_pycell_minimum(kit, tech, kind):
    """The sizing's narrowest device is the pycell's minimum width (150 nm); the size check
    draws it and refuses a finger one grid step narrower, alone or as one of two fingers."""
    floor = _nm(tech, f"{kind}_minW")
    assert floor == 150
    assert mos_size(kit, kind, 1.0, 1000).w_nm == floor          # the sizing's least width
    g = kit.grid_nm
    assert check_size(kit, kind, floor, 130, 1) == floor
    assert check_size(kit, kind, 2 * floor, 130, 2) == floor
    with pytest.raises(ValueError, match="below the kit minimum"):
        check_size(kit, kind, floor - g, 130, 1)
    with pytest.raises(ValueError, match="below the kit minimum"):
        check_size(kit, kind, 2 * (floor - g), 130, 2)
    with pytest.raises(ValueError, match="below the kit minimum"):
        mos(kit, kind, floor - g, 130, 1)
    assert mos(kit, kind, floor, 130, 1).w_nm == floor


@pytest.mark.parametrize("w_nm, l_nm, nf", [(152, 130, 1), (150, 132, 1), (305, 130, 2),
                                            (0, 130, 1), (-150, 130, 1), (150, 130, 0)])
def test_garbled_sizes_are_refused(kit, w_nm, l_nm, nf):
    """Off the grid, fingers that do not divide the width, zero or negative sizes."""
    with pytest.raises(ValueError):
        mos(kit, "nmos", w_nm, l_nm, nf)


def test_widening_starts_below_a_contact(kit, tech):
    """A finger of one contact and its enclosure (Cnt.a + 2 Cnt.c) is one rectangle of
    diffusion; one grid step narrower, the contacts' diffusion widens."""
    full = _nm(tech, "Cnt_a") + 2 * _nm(tech, "Cnt_c")
    assert full == 300
    assert sd_pad_nm(kit, full) == 0
    assert sd_pad_nm(kit, full - kit.grid_nm) > 0
    for w, merged_rects in ((full, True), (full - kit.grid_nm, False)):
        d = mos(kit, "nmos", w, 130, 1).drawing
        merged = gdstk.boolean([gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1))
                                for r in d.rects[kit.data["layout"]["diff"]]], [], "or")
        assert len(merged) == 1
        assert (len(merged[0].points) == 4) == merged_rects, (w, merged[0].points)


def test_sky130_never_widens():
    """SKY130's floor (420 nm) holds a contact and its enclosure: its drawing is untouched."""
    kit = load_kit("sky130")
    for kind in ("nmos", "pmos"):
        assert sd_pad_nm(kit, int(kit.device(kind)["wmin_nm"])) == 0


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_committed_pump_device_draws(name):
    """Each MOS of the pump's committed default sizes draws on its kit (SG13G2's bias and
    start-up devices are 150-175 nm fingers)."""
    kit = load_kit(name)
    circ = cp.schematic(kit, cp.default_sizes(kit))
    mos_devs = [d for d in circ.devices if d.kind in ("nmos", "pmos")]
    assert mos_devs
    for d in mos_devs:
        m = mos(kit, d.kind, d.w_nm * d.m, d.l_nm, d.nf * d.m)
        assert (m.w_nm, m.l_nm) == (d.w_nm * d.m, d.l_nm)


# ------------------------------------------------------------------ geometry, no tools


def _polys(d, role: str) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in d.rects.get(role, [])]


def _area(polys: list[gdstk.Polygon]) -> float:
    return sum(p.area() for p in polys)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w_nm, l_nm, nf", [(150, 130, 1), (175, 1000, 1), (300, 130, 2),
                                            (295, 2565, 1)])
def test_narrow_geometry_holds_the_kit_rules(kit, tech, kind, w_nm, l_nm, nf):
    """Gates are finger-wide rectangles (W as drawn); every diffusion contact is enclosed by
    Cnt.c and at least Cnt.f from the gate poly; the widened diffusion keeps Gat.d from the
    gate poly, at the rule (one grid step more reaches it) as the kit's pycell draws it."""
    lay = kit.data["layout"]
    m = mos(kit, kind, w_nm, l_nm, nf)
    d = m.drawing
    wf = w_nm // nf
    diff = gdstk.boolean(_polys(d, lay["diff"]), [], "or")
    poly = gdstk.boolean(_polys(d, lay["poly"]), [], "or")
    gates = gdstk.boolean(diff, poly, "and")
    assert len(gates) == nf
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert (round(x1 - x0), round(y1 - y0)) == (l_nm, wf) and len(gate.points) == 4
    cut = lay["stack"][0]["cut"]
    conts = [c for c in _polys(d, cut) if gdstk.boolean(c, diff, "and")]
    assert len(conts) >= nf + 1
    enc = _nm(tech, "Cnt_c")
    for c in conts:
        grown = gdstk.offset(c, enc, join="miter")
        assert not gdstk.boolean(grown, diff, "not"), "Cnt.c"
    gate_poly = [p for p in _polys(d, lay["poly"]) if gdstk.boolean(p, diff, "and")]
    near = gdstk.offset(gate_poly, _nm(tech, "Cnt_f") - 1, join="miter")
    assert not gdstk.boolean(near, conts, "and"), "Cnt.f"
    gat_d = _nm(tech, "Gat_d")
    neck = gdstk.boolean(diff, gdstk.offset(gate_poly, gat_d, join="miter"), "and")
    assert _area(neck) == pytest.approx(nf * (l_nm + 2 * gat_d) * wf)
    if sd_pad_nm(kit, wf):
        wider = gdstk.boolean(diff, gdstk.offset(gate_poly, gat_d + kit.grid_nm, join="miter"), "and")
        assert _area(wider) > nf * (l_nm + 2 * (gat_d + kit.grid_nm)) * wf


# ------------------------------------------------------------------ sign-off with the tools


def test_every_finger_is_drawn(kit, gds):
    flat = {c.name: c for c in gdstk.read_gds(str(gds)).cells}[TOP].copy("flat").flatten()
    lay = kit.data["layout"]
    diff, poly = (flat.get_polygons(layer=kit.layer(lay[r])[0], datatype=kit.layer(lay[r])[1])
                  for r in ("diff", "poly"))
    gates = gdstk.boolean(diff, poly, "and")
    assert all(len(g.points) == 4 for g in gates)
    # gates run along y in every row: a gate's height is its finger width
    widths = Counter(round((g.bounding_box()[1][1] - g.bounding_box()[0][1]) * 1000) for g in gates)
    want = Counter()
    for d in circuit().devices:
        want[d.w_nm // d.nf] += d.nf * d.m
    assert widths == want and min(widths) == 150


def test_drc_clean_on_every_deck(kit, gds):
    res = run_drc(kit, gds, TOP, RUNS / "drc")
    want = [e.get("style") or e["deck"] for e in kit.data["signoff"]["drc"]]
    assert [r.deck for r in res] == want
    for r in res:
        assert r.passed and r.errors == 0, (r.deck, r.cause, r.details)


def test_lvs_matches_with_sizes(kit, gds):
    circ = circuit()
    r = run_lvs(kit, gds, TOP, circ, RUNS / "lvs", pins=PINS)
    assert r.passed and r.errors == 0 and r.cause == "", (r.cause, r.details)
    assert r.details["property_errors"] == 0
    assert not r.details["pins"]["set_difference"] and not r.details["pins"]["unmatched"]
    assert sorted(p.upper() for p in r.proof["pins"]["layout"]) == sorted(PINS)


def test_rings(kit, gds):
    res = check_rings(kit, gds, TOP)
    assert res.passed and res.errors == 0, res.details
    assert res.details["mos"] == sum(len(r) for r in ROWS)


def test_extraction_gives_the_drawn_widths(kit, gds):
    """Magic's extraction (the flow's PEX) reads each widened finger at its drawn W and L."""
    pex = extract(kit, gds, TOP, RUNS / "pex", pins=PINS)
    got = set()
    for line in pex.read_text().splitlines():
        if line[:1].upper() != "X":
            continue
        model = line.split()[5]
        w = re.search(r"\bw=([0-9.]+)u", line)
        ln = re.search(r"\bl=([0-9.]+)u", line)
        assert w and ln, line
        got.add((model, round(float(w.group(1)) * 1000), round(float(ln.group(1)) * 1000)))
    want = {(kit.device(d.kind)["model"], d.w_nm // d.nf, d.l_nm) for d in circuit().devices}
    assert got == want
