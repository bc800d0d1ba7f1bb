"""Tiers stacked with a spine (glasp.devices.stack), signed off with the real tools on both kits.

One small circuit, written here: a two-stage amplifier and a load stage in four tiers, so
that every kind of facing occurs (PMOS-PMOS, NMOS-NMOS, PMOS-NMOS).
- "bias" (NMOS row below, PMOS above): the diode MNB on VBN, MN5 mirroring it into the PMOS
  diode MPB (net PB, used in this tier only);
- "amp" (PMOS below, NMOS above, so that its PMOS row faces the bias tier's): the mirror
  MP1/MP2 drawn "AABB", the pair MN1/MN2 "ABBA" with its tail MN3 (nf=2, m=2); X and TAIL stay
  in this tier, Y goes on to the output stage;
- "out" (NMOS below, facing the amp tier's NMOS row; PMOS above): MN4 on VBN, MP3 from Y to
  OUT;
- "load" (NMOS below, facing the out tier's PMOS row; PMOS above): MN6 from OUT into the
  diode MP4 (net Z, used in this tier only).
The expectations are stated here from this circuit (the sub-circuits' pins, which nets get a
trunk) and from the kit's rules (the spacing of facing rows), not from the code under test.
"""
from __future__ import annotations

import inspect
from collections import Counter
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from glasp.cells import BLOCKS, write_library
from glasp.circuit import Circuit, Device
from glasp.devices import stack as stack_mod
from glasp.devices.place import Matched, build, drop_pitch, dummy_devices
from glasp.devices.stack import Tier, build_stack, layer_space, sub_circuit, to_library
from glasp.kits import known_kits, load_kit
from glasp.signoff.area import area_um2
from glasp.signoff.drc import run_drc
from glasp.signoff.lvs import run_lvs
from glasp.signoff.rings import check_rings

from conftest import atomic

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test" / "stack"
KITS = ["sky130", "sg13g2"]
TOP = "stacked_amp"
PINS = ("VDD", "VSS", "VBN", "INP", "INN", "OUT")
MIRROR = Matched("MP1", "MP2", "AABB")
DIFF = Matched("MN1", "MN2", "ABBA")
BIAS = Tier("bias", (("MNB", "MN5"), ("MPB",)))
AMP = Tier("amp", ((MIRROR,), (DIFF, "MN3")))
OUT = Tier("out", (("MN4",), ("MP3",)))
LOAD = Tier("load", (("MN6",), ("MP4",)))
TIERS = (BIAS, AMP, OUT, LOAD)


def _mos(name: str, kind: str, d: str, g: str, s: str, w_nm: int, l_nm: int, nf: int = 1,
         m: int = 1) -> Device:
    b = "VSS" if kind == "nmos" else "VDD"
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, w_nm, l_nm, nf, m)


def devices() -> tuple[Device, ...]:
    """The circuit's own devices, without the pairs' dummies."""
    return (_mos("MNB", "nmos", "VBN", "VBN", "VSS", 2000, 1000),
            _mos("MN5", "nmos", "PB", "VBN", "VSS", 2000, 1000),
            _mos("MPB", "pmos", "PB", "PB", "VDD", 4000, 1000, 2),
            _mos("MP1", "pmos", "X", "X", "VDD", 4000, 1000, 2),
            _mos("MP2", "pmos", "Y", "X", "VDD", 4000, 1000, 2),
            _mos("MN1", "nmos", "X", "INP", "TAIL", 4000, 1000, 2),
            _mos("MN2", "nmos", "Y", "INN", "TAIL", 4000, 1000, 2),
            _mos("MN3", "nmos", "TAIL", "VBN", "VSS", 2000, 1000, 2, 2),
            _mos("MP3", "pmos", "OUT", "Y", "VDD", 8000, 500, 4),
            _mos("MN4", "nmos", "OUT", "VBN", "VSS", 4000, 1000, 2),
            _mos("MN6", "nmos", "Z", "OUT", "VSS", 2000, 1000),
            _mos("MP4", "pmos", "Z", "Z", "VDD", 4000, 1000, 2))


def circuit() -> Circuit:
    devs = devices()
    return Circuit(TOP, PINS, devs + dummy_devices(devs, AMP.rows))


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def stacked(kit):
    return build_stack(kit, circuit(), TIERS)


@pytest.fixture(scope="module")
def good_gds(kit, stacked) -> Path:
    return atomic(RUNS / kit.name / "good" / f"{TOP}.gds",
                  lambda p: write_library(to_library(kit, stacked, TOP), p))


def _outer_gap(st, lo: str, hi: str) -> int:
    """nm between the facing rings' outer tap edges of tiers `lo` (its top row) and `hi`
    (its bottom row)."""
    a, b = st.tier(lo), st.tier(hi)
    return (b.block.rows[0][0].ring.outer.y0 + b.dy) - (a.block.rows[1][0].ring.outer.y1 + a.dy)


# ------------------------------------------------------------------ sub-circuits, no tools


def test_sub_circuit_pins_by_hand():
    circ = circuit()
    got = {t.name: sub_circuit(circ, t.entries(), PINS).pins for t in TIERS}
    assert got == {
        "bias": ("VDD", "VSS", "VBN"),                           # PB stays in the tier
        "amp": ("VDD", "VSS", "VBN", "INP", "INN", "Y"),         # X, TAIL stay; Y leaves
        "out": ("VDD", "VSS", "VBN", "OUT", "Y"),
        "load": ("VDD", "VSS", "OUT"),                          # Z stays in the tier
    }


def test_sub_circuit_takes_the_pairs_dummies():
    circ = circuit()
    names = [d.name for d in sub_circuit(circ, AMP.entries(), PINS).devices]
    assert names == ["MP1", "MP2", "MP1_MP2_DUM0", "MP1_MP2_DUM1",
                     "MN1", "MN2", "MN1_MN2_DUM0", "MN1_MN2_DUM1", "MN3"]
    # a circuit without the dummies: the sub-circuit still carries them (the array draws them)
    bare = Circuit(TOP, PINS, devices())
    assert [d.name for d in sub_circuit(bare, AMP.entries(), PINS).devices] == names


def test_a_net_of_another_tier_is_a_pin_in_both_orders():
    """Y joins the amp and out tiers whichever is named first; a top pin used by one tier is
    that tier's pin only."""
    circ = circuit()
    for a, b in ((AMP, OUT), (OUT, AMP)):
        pa = sub_circuit(circ, a.entries(), PINS).pins
        pb = sub_circuit(circ, b.entries(), PINS).pins
        assert "Y" in pa and "Y" in pb
    assert "INP" not in sub_circuit(circ, OUT.entries(), PINS).pins
    assert "OUT" not in sub_circuit(circ, AMP.entries(), PINS).pins


def test_cover_is_checked():
    kit = load_kit(KITS[0])
    circ = circuit()
    with pytest.raises(ValueError, match="in no tier"):
        build_stack(kit, circ, (BIAS, AMP))
    with pytest.raises(ValueError, match="more than one tier"):
        build_stack(kit, circ, TIERS + (Tier("again", (("MN4",), ("MP3",))),))
    with pytest.raises(ValueError, match="dummies"):
        build_stack(kit, Circuit(TOP, PINS, devices()), TIERS)


def test_one_kind_on_two_bulk_nets_is_refused():
    """Facing PMOS rows whose wells would merge across two bulk nets."""
    kit = load_kit(KITS[0])
    circ = circuit()
    other = tuple(replace(d, nets={**d.nets, "b": "VDD2"}) if d.name == "MPB" else d
                  for d in circ.devices)
    with pytest.raises(ValueError, match="bulk nets"):
        build_stack(kit, Circuit(TOP, PINS + ("VDD2",), other), TIERS)


def test_layer_without_a_spacing_rule_is_refused():
    kit = load_kit(KITS[0])
    bare = replace(kit, rules={k: v for k, v in kit.rules.items() if k != "tap_space"})
    want = max(kit.rule("diff_space"), kit.rule("tap_space"))
    assert layer_space(kit, kit.layer("tap")) == want
    if kit.layer("tap") == kit.layer("diff"):
        assert layer_space(bare, kit.layer("tap")) == kit.rule("diff_space")
    else:
        with pytest.raises(ValueError, match="no spacing rule"):
            layer_space(bare, kit.layer("tap"))


def test_stack_names_no_kit_and_no_cell():
    words = set(known_kits()) | set(BLOCKS)
    for k in known_kits():
        data = load_kit(k).data
        words |= {data["pdk"]} | {str(d["model"]) for d in data["devices"].values()}
    text = (ROOT / "glasp" / "devices" / "stack.py").read_text().lower()
    assert not [w for w in words if w.lower() in text]


def test_build_pins_keyword():
    """place.build draws its pins by default (today's behaviour) and none with pins=False."""
    kit = load_kit(KITS[0])
    sub = sub_circuit(circuit(), OUT.entries(), PINS, name="out")
    assert inspect.signature(build).parameters["pins"].kind is inspect.Parameter.KEYWORD_ONLY
    with_pins = build(kit, sub, OUT.rows)
    without = build(kit, sub, OUT.rows, pins=False)
    pin_roles = {f"{m}_{p}" for m in ("met1", "met2", "met3")
                 for p in kit.data["layout"]["pin"]["rect"] + kit.data["layout"]["pin"]["text"]}
    assert sorted({lb.text for lb in with_pins.top.labels}) == sorted(sub.pins)
    assert without.top.labels == []
    assert not pin_roles & set(without.top.rects)
    drawn = {r: rs for r, rs in with_pins.top.rects.items() if r not in pin_roles}
    assert drawn == without.top.rects          # the same drawing less the pins


# ------------------------------------------------------------------ the stack, no tools


def test_trunk_per_shared_net_and_pin(kit, stacked):
    assert sorted(stacked.trunks) == sorted(PINS + ("Y",))    # not PB, X, TAIL, Z (one tier)
    assert sorted(stacked.pins) == sorted(PINS)
    for net, pin in stacked.pins.items():
        tr = stacked.trunks[net]
        assert tr.x0 <= pin.x0 and pin.x1 <= tr.x1 and tr.y0 <= pin.y0 and pin.y1 <= tr.y1


def test_pins_from_the_top_in_pin_order(stacked):
    ys = [stacked.pins[p].cy for p in PINS]
    assert ys == sorted(ys, reverse=True) and len(set(ys)) == len(ys)


def test_each_tier_meets_its_trunks(stacked):
    """A tap for every tier a trunk's net is a pin of (a bulk net: both rows' rings when it is
    the ring net of one), and every trunk covers its taps."""
    by = Counter((t.net, t.tier) for t in stacked.taps)
    for st in stacked.tiers:
        for net in st.circ.pins:
            assert by[(net, st.tier.name)] >= 1, (net, st.tier.name)
    for t in stacked.taps:
        tr = stacked.trunks[t.net]
        assert tr.y0 <= t.y <= tr.y1


def test_trunks_left_of_every_tier_at_the_riser_pitch(kit, stacked):
    left = min(st.outline.x0 for st in stacked.tiers)
    pitch = drop_pitch(kit)
    trunks = sorted(stacked.trunks.values(), key=lambda r: (r.x0, r.y0))
    for r in trunks:
        assert r.x1 < left
    for i, a in enumerate(trunks):
        for b in trunks[i + 1:]:
            if a.y0 < b.y1 + pitch and b.y0 < a.y1 + pitch:     # spans that meet share no column
                assert abs(a.cx - b.cx) >= pitch, (a, b)


def test_facing_rows_at_the_least_spacing(kit, stacked):
    """PMOS rows facing (bias, amp) and NMOS rows facing (amp, out): the taps at the tap
    spacing. out (PMOS on top) faces load (NMOS below): the well rule, the well around the n
    tap plus its space to the p tap."""
    assert _outer_gap(stacked, "bias", "amp") == kit.rule("tap_space")
    assert _outer_gap(stacked, "amp", "out") == kit.rule("tap_space")
    assert _outer_gap(stacked, "out", "load") == (kit.rule("nwell_enc_ntap")
                                                  + kit.rule("nwell_ptap_space"))


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_two_unequal_tiers_in_both_orders(kit, order):
    """A narrow, short tier and a wide, tall one facing with PMOS rows (either order): the
    taps at tap spacing, the boundary as wide as the wider tier plus the spine, as high as both
    tiers, every trunk left of both."""
    small = Tier("small", (("MNB", "MN5", "MN6"), ("MPB", "MP4")))
    large = Tier("large", (("MP1", "MP2", "MP3"), ("MN1", "MN2", "MN3", "MN4")))
    if order == "small_first":
        tiers = (small, large)
    else:
        tiers = (replace(large, rows=large.rows[::-1]), replace(small, rows=small.rows[::-1]))
    st = build_stack(kit, Circuit(TOP, PINS, devices()), tiers)
    lo, hi = st.tiers[0].tier.name, st.tiers[1].tier.name
    assert _outer_gap(st, lo, hi) == kit.rule("tap_space")
    w = {t.tier.name: t.outline for t in st.tiers}
    assert w["large"].w > w["small"].w and w["large"].h > w["small"].h
    assert st.boundary.x1 == max(o.x1 for o in w.values())
    assert st.boundary.y0 == st.tiers[0].outline.y0 and st.boundary.y1 >= st.tiers[1].outline.y1
    assert max(r.x1 for r in st.trunks.values()) < min(o.x0 for o in w.values())


def test_gds_is_byte_identical(kit, tmp_path):
    a = write_library(to_library(kit, build_stack(kit, circuit(), TIERS), TOP), tmp_path / "a.gds")
    b = write_library(to_library(kit, build_stack(kit, circuit(), TIERS), TOP), tmp_path / "b.gds")
    assert a.read_bytes() == b.read_bytes()


def test_labels_only_the_top_pins(kit, good_gds):
    """One top cell; its only texts are the top pins, once on each text purpose; no subcell
    has a text or a pin shape."""
    lib = gdstk.read_gds(str(good_gds))
    assert [c.name for c in lib.top_level()] == [TOP]
    lay = kit.data["layout"]
    want = Counter((p, kit.layer(f"{lay['riser']}_{pr}")) for p in PINS for pr in lay["pin"]["text"])
    for c in lib.cells:
        got = Counter((lb.text, (lb.layer, lb.texttype)) for lb in c.labels)
        assert got == (want if c.name == TOP else Counter()), c.name
    pin_layers = {kit.layer(r) for r in kit.layers if any(r.endswith(f"_{p}")
                                                        for p in lay["pin"]["rect"])}
    for c in lib.cells:
        n = sum(1 for p in c.polygons if (p.layer, p.datatype) in pin_layers)
        assert n == (len(PINS) if c.name == TOP else 0), c.name


# ------------------------------------------------------------------ sign-off with the tools


def test_drc_clean_on_every_deck(kit, good_gds):
    res = run_drc(kit, good_gds, TOP, RUNS / kit.name / "good" / "drc")
    want = [e.get("style") or e["deck"] for e in kit.data["signoff"]["drc"]]
    assert [r.deck for r in res] == want
    for r in res:
        assert r.passed and r.errors == 0, (r.deck, r.cause, r.details)


def test_lvs_matches_with_pins_and_sizes(kit, good_gds):
    r = run_lvs(kit, good_gds, TOP, circuit(), RUNS / kit.name / "good" / "lvs", pins=PINS)
    assert r.passed and r.errors == 0 and r.cause == "", (r.cause, r.details)
    assert r.details["property_errors"] == 0
    assert not r.details["pins"]["set_difference"] and not r.details["pins"]["unmatched"]
    assert sorted(p.upper() for p in r.proof["pins"]["layout"]) == sorted(PINS)


def test_a_wrong_size_fails_lvs(kit, good_gds):
    """The control: MP3 in the reference at m=2 is a size (or count) error on MP3."""
    circ = circuit()
    bad = replace(circ, devices=tuple(replace(d, m=2) if d.name == "MP3" else d
                                      for d in circ.devices))
    r = run_lvs(kit, good_gds, TOP, bad, RUNS / kit.name / "mp3_m2" / "lvs", pins=PINS)
    assert not r.passed and r.errors >= 1


def test_rings_and_area(kit, good_gds, stacked):
    res = check_rings(kit, good_gds, TOP)
    assert res.passed and res.errors == 0, res.details
    area, kbox = area_um2(kit, good_gds, TOP)
    b = stacked.boundary
    assert area == pytest.approx(b.w * b.h / 1e6)
    assert kbox == pytest.approx(area, rel=1e-9)


def test_module_has_no_kit_switch():
    src = inspect.getsource(stack_mod)
    assert "kit.name ==" not in src and "if kit ==" not in src
