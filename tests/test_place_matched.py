"""Matched pairs and multipliers in the two-row placer, signed off with the real tools on both kits.

One small block a kit, written here: an NMOS differential pair MN1/MN2 drawn as one array
"ABBA" (single fingers interleaved, A's drain at both ends) with its tail MN3 (nf=2, m=2), and
a PMOS mirror MP1/MP2 on VDD drawn "AABB" (two-finger units, the source at both ends, so its
dummies sit wholly on VDD). The dummies come from the placer's schematic helper.

Expectations come from this circuit and from second methods, not from the placer: the dummy
nets from the finger order (an end region is the source when the end finger's neighbour is
the same device, else the end finger's drain), the device counts LVS compares from a parallel
merge of the schematic done here (the tools merge parallel devices), the drawn gates from
nf * m of every schematic device. Each kit's decks come from its data (`signoff: drc:`).
Planted faults: the pair's A drain opened (its drop removed) fails LVS on the A drain net;
MN3's schematic multiplier set to 1 fails LVS on MN3's size; the pair's ring removed is one
ring-check error.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from glasp.cells import BLOCKS
from glasp.cells.cp_core import write_library
from glasp.circuit import Circuit, Device
from glasp.devices.place import Block, Matched, build, dummy_devices, to_library
from glasp.kits import known_kits, load_kit
from glasp.signoff.drc import run_drc
from glasp.signoff.lvs import run_lvs
from glasp.signoff.rings import check_rings

from conftest import atomic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test" / "place_matched"
KITS = ["sky130", "sg13g2"]
TOP = "matched_amp"
PINS = ("VDD", "VSS", "INP", "INN", "VBN", "OUT")
DIFF = Matched("MN1", "MN2", "ABBA")
MIRROR = Matched("MP1", "MP2", "AABB")
ROWS = ([DIFF, "MN3"], [MIRROR])


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, w_nm: int, l_nm: int,
         nf: int = 1, m: int = 1) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, w_nm, l_nm, nf, m)


def devices() -> tuple[Device, ...]:
    """The block's own devices (a 5-transistor OTA), without the dummies."""
    return (_mos("MN1", "nmos", "X", "INP", "TAIL", "VSS", 4000, 1000, 2),
            _mos("MN2", "nmos", "OUT", "INN", "TAIL", "VSS", 4000, 1000, 2),
            _mos("MN3", "nmos", "TAIL", "VBN", "VSS", "VSS", 2000, 1000, 2, 2),
            _mos("MP1", "pmos", "X", "X", "VDD", "VDD", 4000, 1000, 2),
            _mos("MP2", "pmos", "OUT", "X", "VDD", "VDD", 4000, 1000, 2))


def circuit() -> Circuit:
    devs = devices()
    return Circuit(TOP, PINS, devs + dummy_devices(devs, ROWS))


def write(kit, blk: Block, tag: str) -> Path:
    return atomic(RUNS / kit.name / tag / f"{TOP}.gds",
                  lambda p: write_library(to_library(kit, blk, TOP), p))


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def good_gds(kit) -> Path:
    return write(kit, build(kit, circuit(), ROWS), "good")


# ------------------------------------------------------------------ API, no tools


def _end_net(order: str, dev: dict[str, Device], left: bool) -> str:
    """Second method for a dummy's drain: the end region is the source when the end finger's
    neighbour belongs to the same device, else the end finger's drain."""
    end, nxt = (order[0], order[1]) if left else (order[-1], order[-2])
    return dev["A"].nets["s"] if end == nxt else dev[end].nets["d"]


@pytest.mark.parametrize("group", [DIFF, MIRROR], ids=lambda g: g.name)
def test_dummies_follow_the_finger_order(group):
    by = {d.name: d for d in devices()}
    a, b = by[group.a], by[group.b]
    n = a.nf * a.m
    order = (group.pattern * n)[: 2 * n]
    dums = group.dummies(a, b)
    assert [d.name for d in dums] == [f"{a.name}_{b.name}_DUM0", f"{a.name}_{b.name}_DUM1"]
    bulk = a.nets["b"]
    for dm, left in zip(dums, (True, False)):
        want = _end_net(order, {"A": a, "B": b}, left)
        assert dm.nets == {"d": want, "g": bulk, "s": bulk, "b": bulk}, dm
        assert (dm.kind, dm.w_nm, dm.l_nm, dm.nf, dm.m) == (a.kind, a.w_nm // a.nf, a.l_nm, 1, 1)


def test_schematic_helper_lists_every_pair_s_dummies():
    by = {d.name: d for d in devices()}
    want = [f"{g.a}_{g.b}_DUM{i}" for g in (DIFF, MIRROR) for i in (0, 1)]
    got = dummy_devices(devices(), ROWS)
    assert [d.name for d in got] == want
    assert got == DIFF.dummies(by["MN1"], by["MN2"]) + MIRROR.dummies(by["MP1"], by["MP2"])


def test_bad_pairs_are_refused():
    kit = load_kit(KITS[0])
    by = {d.name: d for d in devices()}
    a, b = by["MN1"], by["MN2"]
    with pytest.raises(ValueError):      # a drain between A and B fingers
        Matched("MN1", "MN2", "AB").dummies(a, b)
    with pytest.raises(ValueError):      # 2 fingers each cannot be "AAAB"
        Matched("MN1", "MN2", "AAAB").dummies(a, b)
    with pytest.raises(ValueError):      # unequal sizes
        Matched("MN1", "MN2").dummies(a, replace(b, w_nm=2 * b.w_nm))
    with pytest.raises(ValueError):      # no common source
        Matched("MN1", "MN2").dummies(a, replace(b, nets={**b.nets, "s": "VSS"}))
    with pytest.raises(ValueError):      # a schematic without the dummies
        build(kit, Circuit(TOP, PINS, devices()), ROWS)


def test_placer_names_no_kit_and_no_cell():
    words = set(known_kits()) | set(BLOCKS)
    for k in known_kits():
        data = load_kit(k).data
        words |= {data["pdk"]} | {str(d["model"]) for d in data["devices"].values()}
    for name in ("place.py", "array.py", "channel.py", "mim.py"):
        text = (ROOT / "glasp" / "devices" / name).read_text().lower()
        assert not [w for w in words if w.lower() in text], name


# ------------------------------------------------------------------ geometry and rings


def _flat(gds: Path) -> gdstk.Cell:
    cells = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    return cells[TOP].copy("flat").flatten()


def test_every_finger_is_drawn(kit, good_gds):
    """Gates in the layout (poly over diffusion) = nf * m of every schematic device."""
    flat = _flat(good_gds)
    lay = kit.data["layout"]
    diff, poly = (flat.get_polygons(layer=kit.layer(lay[r])[0], datatype=kit.layer(lay[r])[1])
                  for r in ("diff", "poly"))
    gates = gdstk.boolean(diff, poly, "and")
    assert len(gates) == sum(d.nf * d.m for d in circuit().devices)


def test_rings_pass_and_one_removed_ring_fails(kit, good_gds):
    res = check_rings(kit, good_gds, TOP)
    assert res.passed and res.errors == 0, res.details
    assert res.details["mos"] == sum(len(r) for r in ROWS)   # one diffusion an entry
    blk = build(kit, circuit(), ROWS)
    p = blk.placed(DIFF.name)
    blk.rings = [r for r in blk.rings if (r[1], r[2]) != (p.inner.x0, p.inner.y0)]
    bad = check_rings(kit, write(kit, blk, "no_ring"), TOP)
    assert not bad.passed and bad.errors == 1, bad.details
    assert bad.details["unringed"][0]["type"] == "nmos"


# ------------------------------------------------------------------ DRC and LVS


def test_drc_clean_on_every_deck(kit, good_gds):
    res = run_drc(kit, good_gds, TOP, RUNS / kit.name / "good" / "drc")
    want = [e.get("style") or e["deck"] for e in kit.data["signoff"]["drc"]]
    assert [r.deck for r in res] == want
    for r in res:
        assert r.passed and r.errors == 0, (r.deck, r.cause, r.details)


def _merged_counts(kit, circ: Circuit) -> dict[str, int]:
    """Devices per model after merging parallel devices (same gate, bulk and length, the same
    source/drain pair), as both LVS tools do."""
    keys = {(kit.device(d.kind)["model"].lower(), d.nets["g"], d.nets["b"], d.l_nm,
             frozenset((d.nets["d"], d.nets["s"]))) for d in circ.devices}
    return dict(Counter(k[0] for k in keys))


def test_lvs_matches(kit, good_gds):
    circ = circuit()
    r = run_lvs(kit, good_gds, TOP, circ, RUNS / kit.name / "good" / "lvs", pins=PINS)
    assert r.passed and r.errors == 0 and r.cause == "", (r.cause, r.details)
    assert r.details["property_errors"] == 0
    assert not r.details["pins"]["set_difference"] and not r.details["pins"]["unmatched"]
    assert sorted(p.upper() for p in r.proof["pins"]["layout"]) == sorted(PINS)
    counts = {k.lower(): v for k, v in r.details["devices"].items()}
    assert counts == {m: [n, n] for m, n in _merged_counts(kit, circ).items()}, counts


def test_open_a_drain_fails_lvs(kit):
    blk = build(kit, circuit(), ROWS)
    for role, rs in blk.drops[(DIFF.a, "d")].rects.items():
        gone = set(rs)
        blk.top.rects[role] = [x for x in blk.top.rects[role] if x not in gone]
    r = run_lvs(kit, write(kit, blk, "a_drain_open"), TOP, circuit(),
                RUNS / kit.name / "a_drain_open" / "lvs", pins=PINS)
    assert not r.passed and r.errors >= 1 and r.cause
    assert r.details["property_errors"] == 0
    a_drain = circuit().device(DIFF.a).nets["d"]
    assert a_drain in str(r.details["bad_nets"]), r.details["bad_nets"]


def test_multiplier_is_compared(kit, good_gds):
    """The layout draws MN3's m=2; a schematic saying m=1 is a size mismatch on MN3."""
    circ = circuit()
    one = replace(circ, devices=tuple(replace(d, m=1) if d.name == "MN3" else d
                                      for d in circ.devices))
    r = run_lvs(kit, good_gds, TOP, one, RUNS / kit.name / "mn3_m1" / "lvs", pins=PINS)
    assert not r.passed and r.details["property_errors"] >= 1, r.details
    assert "MN3" in r.cause, r.cause
