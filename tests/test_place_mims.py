"""Several MIMs in one block of the two-row placer, signed off with the real tools on both kits.

One small block, written here: an NMOS differential pair MN1/MN2 ("ABBA") with its tail MN3,
a PMOS mirror MP1/MP2 ("AABB") and a second stage MP3, and three MIMs:
- C1 from OUT to Y and C2 from TAIL to VBN: neither plate on a rail (a ring net), so each
  plate joins its net's channel track through a stack (the pump's Miller capacitors are so);
- C3 from X to VDD: its bottom plate on the top row's ring net.
Their sizes differ, and the rows are short: on the kit whose MIM bottom plate lies above the
riser metal (kit data layout.mim and layout.stack), one fits over the devices and the others
go beside; on the other kit (the bottom plate is the riser metal) all three stand beside, in
a column. Expectations come from this circuit and the kits' rules, not from the placer: the
devices LVS compares (the MIMs one each, the MOS merged in parallel as both tools do), the
MIMs' spacing (kit rule mim_space, cap to cap), where each MIM may go (over the rows only
where the kit's layers allow it).
Planted fault: C1's top-plate stack on its track removed (the top plate left floating)
fails LVS.
"""
from __future__ import annotations

from collections import Counter
from pathlib import Path

import pytest

from glasp.cells.cp_core import write_library
from glasp.circuit import Circuit, Device
from glasp.devices.place import Block, Matched, build, dummy_devices, to_library
from glasp.kits import load_kit
from glasp.signoff.drc import run_drc
from glasp.signoff.lvs import run_lvs
from glasp.signoff.rings import check_rings

from conftest import atomic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test" / "place_mims"
KITS = ["sky130", "sg13g2"]
TOP = "mims_amp"
PINS = ("VDD", "VSS", "INP", "INN", "VBN", "OUT")
ROWS = ([Matched("MN1", "MN2", "ABBA"), "MN3"], [Matched("MP1", "MP2", "AABB"), "MP3"])
CAPS = (Device("C1", "mim", {"p": "OUT", "n": "Y"}, 6000, 6000),
        Device("C2", "mim", {"p": "TAIL", "n": "VBN"}, 4000, 5000),
        Device("C3", "mim", {"p": "X", "n": "VDD"}, 5000, 4000))


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, w_nm: int, l_nm: int,
         nf: int = 1, m: int = 1) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, w_nm, l_nm, nf, m)


def circuit() -> Circuit:
    devs = (_mos("MN1", "nmos", "X", "INP", "TAIL", "VSS", 4000, 1000, 2),
            _mos("MN2", "nmos", "Y", "INN", "TAIL", "VSS", 4000, 1000, 2),
            _mos("MN3", "nmos", "TAIL", "VBN", "VSS", "VSS", 2000, 1000, 2, 2),
            _mos("MP1", "pmos", "X", "X", "VDD", "VDD", 4000, 1000, 2),
            _mos("MP2", "pmos", "Y", "X", "VDD", "VDD", 4000, 1000, 2),
            _mos("MP3", "pmos", "OUT", "Y", "VDD", "VDD", 8000, 500, 4))
    return Circuit(TOP, PINS, devs + dummy_devices(devs, ROWS) + CAPS)


def write(kit, blk: Block, tag: str) -> Path:
    return atomic(RUNS / kit.name / tag / f"{TOP}.gds",
                  lambda p: write_library(to_library(kit, blk, TOP), p))


def over_allowed(kit) -> bool:
    """The kit's MIM bottom plate lies above the riser metal (read from the kit data here)."""
    lay = kit.data["layout"]
    metals = [s["metal"] for s in lay["stack"]]
    return metals.index(lay["mim"]["bottom"]) > metals.index(lay["riser"])


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def blk(kit) -> Block:
    return build(kit, circuit(), ROWS)


@pytest.fixture(scope="module")
def good_gds(kit, blk) -> Path:
    return write(kit, blk, "good")


def _boxes(blk: Block) -> list:
    return [mm.cap.move(dx, dy) for mm, dx, dy in blk.mims]


def test_every_mim_is_drawn_apart_where_the_kit_allows(kit, blk):
    """Three MIMs, their caps the sizes of the circuit's, at least the kit's MIM spacing apart;
    over the rows only where the kit allows it (there at least one, the rows being too short
    for all three), else all beside: right of both rows."""
    caps = _boxes(blk)
    assert sorted((c.w, c.h) for c in caps) == sorted((d.w_nm, d.l_nm) for d in CAPS)
    space = kit.rule("mim_space")
    for i, a in enumerate(caps):
        for b in caps[i + 1:]:
            gap = max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)
            assert gap >= space, (a, b, gap)
    x1 = max(row[-1].ring.outer.x1 for row in blk.rows)
    beside = [c.x0 >= x1 for c in caps]
    if over_allowed(kit):
        assert 0 < beside.count(False) < 3, caps
    else:
        assert all(beside), caps


def test_rings_pass(kit, good_gds):
    res = check_rings(kit, good_gds, TOP)
    assert res.passed and res.errors == 0, res.details
    assert res.details["mos"] == sum(len(r) for r in ROWS)


def test_drc_clean_on_every_deck(kit, good_gds):
    res = run_drc(kit, good_gds, TOP, RUNS / kit.name / "good" / "drc")
    want = [e.get("style") or e["deck"] for e in kit.data["signoff"]["drc"]]
    assert [r.deck for r in res] == want
    for r in res:
        assert r.passed and r.errors == 0, (r.deck, r.cause, r.details)


def _merged_counts(kit, circ: Circuit) -> dict[str, int]:
    """Devices per model: MOS merged in parallel (same gate, bulk and length, the same
    source/drain pair) as both LVS tools do; each MIM on its own (no two share both nets)."""
    keys = {(kit.device(d.kind)["model"].lower(), d.nets["g"], d.nets["b"], d.l_nm,
             frozenset((d.nets["d"], d.nets["s"]))) for d in circ.devices if d.kind != "mim"}
    out = Counter(k[0] for k in keys)
    out[kit.device("mim")["model"].lower()] = sum(d.kind == "mim" for d in circ.devices)
    return dict(out)


def test_lvs_matches(kit, good_gds):
    circ = circuit()
    r = run_lvs(kit, good_gds, TOP, circ, RUNS / kit.name / "good" / "lvs", pins=PINS)
    assert r.passed and r.errors == 0 and r.cause == "", (r.cause, r.details)
    assert r.details["property_errors"] == 0
    assert not r.details["pins"]["set_difference"] and not r.details["pins"]["unmatched"]
    counts = {k.lower(): v for k, v in r.details["devices"].items()}
    assert counts == {m: [n, n] for m, n in _merged_counts(kit, circ).items()}, counts


def test_a_floating_top_plate_fails_lvs(kit):
    """C1's top plate cut from its track (the stack and strap from its track to the plate
    removed): LVS fails."""
    blk = build(kit, circuit(), ROWS)
    lay = kit.data["layout"]
    top = lay["mim"]["top"]
    mm, dx, dy = blk.mims[[d.name for d in CAPS].index("C1")]
    plate = mm.plate.move(dx, dy)
    straps = [r for r in blk.top.rects.get(top, []) if r.overlaps(plate)]
    assert straps
    reach = straps[0]
    for r in blk.top.rects[top]:           # the strap's other pieces and the stack's top pad
        if any(r.overlaps(s) or s.overlaps(r) for s in straps):
            reach = reach.union(r)
    gone = {r for r in blk.top.rects[top] if reach.x0 <= r.x0 and r.x1 <= reach.x1
            and reach.y0 <= r.y0 and r.y1 <= reach.y1}
    blk.top.rects[top] = [r for r in blk.top.rects[top] if r not in gone]
    r = run_lvs(kit, write(kit, blk, "c1_top_open"), TOP, circuit(),
                RUNS / kit.name / "c1_top_open" / "lvs", pins=PINS)
    assert not r.passed and r.errors >= 1 and r.cause, r.details
