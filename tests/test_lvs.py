"""LVS of cp_core on each kit with the real tools: the good layout matches; planted faults fail.

Faults are drawn by the layout generator (layout only, the schematic stays good):
MN1 width doubled (a property error), OUT opened, UPB shorted to VBP, and MN1 just past /
just inside the kit's LVS width tolerance.

Bad input must give a failed result with a cause read from the tool, never a traceback and
never a pass on nothing: a misspelled top cell, a GDS cut to 200 bytes, a cp_core holding only
metal and the pin labels (no devices), and one pin label renamed. Expected device counts and
pin names come from the schematic (cp_core.schematic / cp_core.PINS), not from the runner.

The reference's .subckt pin order must be the interface's (cp_core.PINS): two ports swapped in
a reference file fail (the tools match by name and would pass it), the same file in order
passes; the same holds for cp_core's layout under a cell name that is no block, with no order
passed (the interface is the PINS of the block the reference circuit is named for, never the
circuit's own pins). On the kit whose LVS is KLayout, an ambiguous net match (two identical inverters with
internal outputs) fails, and the same cell with the outputs as pins passes.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from glasp.cells import cp_core, write_library
from glasp.circuit import Circuit, Device, subckt
from glasp.faults import fault_gds
from glasp.kits import load_kit
from glasp.runner import ToolMissing
from glasp.signoff.lvs import run_lvs

from conftest import atomic, planted, says_planted
from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "lvs"
KITS = ["sky130", "sg13g2"]
TOP = cp_core.NAME




def layout_gds(kit, tag: str, **kw) -> Path:
    """cp_core GDS with the fault `kw` (glasp.faults.fault_gds), at runs/test/lvs/<kit>/<tag>."""
    return fault_gds(kit, TOP, sizes(kit), RUNS / kit.name / tag / f"{TOP}.gds", **kw)


def lvs_of(kit, gds: Path, tag: str, top: str = TOP):
    return run_lvs(kit, gds, top, cp_core.schematic(kit, sizes(kit)), RUNS / kit.name / tag / "lvs")


def lvs(kit, tag: str, **kw):
    return lvs_of(kit, layout_gds(kit, tag, **kw), tag)


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def good_gds(kit) -> Path:
    """The good layout, written once per kit and module; the bad-input cases derive from it."""
    return layout_gds(kit, "good")


def _models(kit) -> Counter:
    """Expected devices per model, counted from the schematic (lower-case model names)."""
    devs = cp_core.schematic(kit, sizes(kit)).devices
    return Counter(str(kit.device(d.kind)["model"]).lower() for d in devs)


def test_good_layout_matches(kit, good_gds):
    r = lvs_of(kit, good_gds, "good")
    assert r.passed and r.errors == 0 and r.cause == "", (r.cause, r.details)
    assert r.step == "lvs" and Path(r.report).is_file()
    d = r.details
    assert d["property_errors"] == 0
    assert not d["pins"]["set_difference"] and not d["pins"]["unmatched"]
    assert sorted(d["pins"]["schematic"]) == sorted(cp_core.PINS)
    want = _models(kit)
    counts = {k.lower(): v for k, v in d["devices"].items()}
    assert counts == {m: [n, n] for m, n in want.items()}, counts
    # the proof: the cell on both sides, every schematic device on both sides, the pins by name
    p = r.proof
    assert p["proven"] and p["top"] == TOP and all(p["cell_found"].values()), p
    assert p["devices"]["layout"] == p["devices"]["schematic"] == sum(want.values()), p
    assert sorted(x.upper() for x in p["pins"]["layout"]) == sorted(cp_core.PINS), p
    assert sorted(x.upper() for x in p["pins"]["schematic"]) == sorted(cp_core.PINS), p


def test_mn1_doubled_width_is_a_property_error(kit):
    w = sizes(kit).n_mirror.w_nm
    r = lvs(kit, "mn1_w_x2", width_nm=2 * w)
    assert cp_core.FAULTS["width"] == "MN1"
    assert not r.passed and r.errors >= 1 and r.cause
    assert r.details["property_errors"] >= 1, r.details
    mism = r.details["property_mismatches"]
    assert any("MN1" in str(m["schematic"]) for m in mism), mism
    assert "MN1" in r.cause, r.cause
    # the connectivity is right: the only fault is the size, and the proof holds
    assert not r.details["pins"]["set_difference"]
    assert r.proof["proven"], r.proof


@pytest.mark.parametrize("fault", ["open", "short"])
def test_connectivity_faults_fail(kit, fault):
    r = lvs(kit, fault, fault=fault)
    assert not r.passed and r.errors >= 1 and r.cause, r.details
    assert r.details["property_errors"] == 0
    text = str(r.details.get("bad_nets")) + str(r.details["pins"])
    net = "OUT" if fault == "open" else "VBP"     # cp_core.FAULTS: OUT opened, UPB-VBP
    assert net in text, r.details


# ------------------------------------------------------------------ bad input: fail, with a cause


def test_misspelled_top_cell_fails_with_cause(kit, good_gds):
    r = lvs_of(kit, good_gds, "top_misspelled", top="cp_cor")
    assert not r.passed and r.errors >= 1
    assert "cp_cor" in r.cause and "not found" in r.cause.lower(), r.cause
    assert r.proof["top"] == "cp_cor" and not r.proof["cell_found"]["layout"], r.proof


def test_truncated_gds_fails_with_cause(kit, good_gds):
    cut = atomic(RUNS / kit.name / "truncated" / f"{TOP}.gds",
                 lambda p: p.write_bytes(good_gds.read_bytes()[:200]))
    r = lvs_of(kit, cut, "truncated")
    assert not r.passed and r.errors >= 1
    assert re.search(r"(?i)\bEOF\b|end-of-file", r.cause), r.cause   # each tool's own words
    assert not r.proof.get("proven"), r.proof


def _metal_only(kit, path: Path) -> None:
    """cp_core with one met2 rectangle per pin, each with its pin shape and label: no devices."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(TOP)
    pin = kit.data["layout"]["pin"]
    for i, name in enumerate(cp_core.PINS):
        box = kdb.Box(0, 3000 * i, 5000, 3000 * i + 1000)
        for role in ["met2", *(f"met2_{p}" for p in pin["rect"])]:
            cell.shapes(ly.layer(*kit.layer(role))).insert(box)
        for p in pin["text"]:
            cell.shapes(ly.layer(*kit.layer(f"met2_{p}"))).insert(kdb.Text(name, kdb.Trans(box.center())))
    ly.write(str(path))


def test_layout_without_devices_fails_with_cause(kit):
    gds = atomic(RUNS / kit.name / "no_devices" / f"{TOP}.gds", lambda p: _metal_only(kit, p))
    r = lvs_of(kit, gds, "no_devices")
    assert not r.passed and r.errors >= 1
    assert "no devices" in r.cause.lower(), r.cause
    assert r.proof["devices"]["layout"] == 0 and not r.proof["proven"], r.proof


def _rename_label(src: Path, dst: Path, old: str, new: str) -> None:
    """Copy of `src` with every text `old` of the top cell renamed to `new` (klayout.db)."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.cell(TOP)
    for li in ly.layer_indexes():
        for s in top.shapes(li).each(kdb.Shapes.STexts):
            if s.text_string == old:
                s.text_string = new
    ly.write(str(dst))


def test_renamed_pin_label_fails_on_pin_names(kit, good_gds):
    gds = atomic(RUNS / kit.name / "pin_renamed" / f"{TOP}.gds",
                 lambda p: _rename_label(good_gds, p, "IREF", "IREFX"))
    r = lvs_of(kit, gds, "pin_renamed")
    assert not r.passed and r.errors >= 1
    assert "pin" in r.cause.lower() and "IREFX" in r.cause, r.cause
    assert "IREFX" in [p.upper() for p in r.proof["pins"]["layout"]], r.proof
    # the devices are all there: only the pin name gate can have failed it
    assert r.proof["devices"]["layout"] == sum(_models(kit).values()), r.proof


def test_missing_tool_raises(kit, monkeypatch, tmp_path):
    sz = sizes(kit)
    gds = fault_gds(kit, TOP, sz, tmp_path / "cp_core.gds")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolMissing):
        run_lvs(kit, gds, TOP, cp_core.schematic(kit, sz), tmp_path / "lvs")


# ------------------------------------------------------------------ the reference's pin order


def _reference_text(kit, pins: tuple[str, ...]) -> str:
    """cp_core's LVS reference as a netlist (the kit's LVS form, as `glasp signoff --netlist`
    takes it) with its .subckt ports in the order `pins`; behind a first line that says it is a
    deliberate test bug when `pins` is not cp_core.PINS."""
    circ = cp_core.schematic(kit, sizes(kit))
    text = subckt(kit, replace(circ, pins=pins), "lvs", name=TOP)
    if pins == tuple(cp_core.PINS):
        return text
    return planted("tests/test_lvs.py", f"the .subckt {TOP} ports in the order {' '.join(pins)}, "
                   "not the interface's", text, "*")


def _reference_file(kit, path: Path, pins: tuple[str, ...]) -> Path:
    """_reference_text written to `path`."""
    return atomic(path, lambda p: p.write_text(_reference_text(kit, pins)))


def test_a_reference_with_ports_out_of_order_says_it_is_planted(kit):
    pins = tuple(cp_core.PINS)
    assert says_planted(_reference_text(kit, (pins[1], pins[0], *pins[2:])), "*")
    assert not says_planted(_reference_text(kit, pins), "*")


def test_ports_swapped_in_the_reference_fail_on_pin_order(kit, good_gds):
    """IREF and UPB exchanged in the .subckt line: the tools match pins by name and pass it; the
    order check against the interface (cp_core.PINS) fails it, naming both positions. The same
    file in the interface order is the control."""
    pins = tuple(cp_core.PINS)
    i, u = pins.index("IREF"), pins.index("UPB")
    swapped = list(pins)
    swapped[i], swapped[u] = "UPB", "IREF"
    base = RUNS / kit.name / "ports"
    good = run_lvs(kit, good_gds, TOP, _reference_file(kit, base / "good" / "ref.spice", pins),
                   base / "good" / "lvs", pins=pins)
    assert good.passed and good.errors == 0, good.cause
    assert good.proof["pin_order"] == {"interface": list(pins), "reference": list(pins),
                                       "source": "caller", "same": True}, good.proof
    bad = run_lvs(kit, good_gds, TOP, _reference_file(kit, base / "swapped" / "ref.spice",
                                                      tuple(swapped)), base / "swapped" / "lvs", pins=pins)
    assert not bad.passed and bad.errors >= 1, bad.cause
    assert f"position {i + 1} is UPB" in bad.cause and f"position {u + 1} is IREF" in bad.cause, bad.cause
    assert bad.proof["pin_order"]["reference"] == swapped and not bad.proof["pin_order"]["same"]
    # the tool itself matched (pins by name): only the order check failed it
    assert bad.details["property_errors"] == 0 and not bad.details["pins"]["set_difference"]
    assert bad.errors == good.errors + 1, (bad.errors, good.errors)


def test_pin_order_without_pins_uses_the_blocks_interface(kit, good_gds):
    """A caller that passes no order still gets the block's PINS for a block's top cell."""
    pins = tuple(cp_core.PINS)
    swapped = (pins[1], pins[0], *pins[2:])
    ref = _reference_file(kit, RUNS / kit.name / "ports_default" / "ref.spice", swapped)
    r = run_lvs(kit, good_gds, TOP, ref, RUNS / kit.name / "ports_default" / "lvs")
    assert not r.passed and r.proof["pin_order"]["source"] == "block", r.proof
    assert "position 1" in r.cause and "position 2" in r.cause, r.cause


RENAMED = "cp_core_b"      # cp_core's layout under a cell name that is no block


def _rename_top(src: Path, dst: Path, new: str) -> None:
    """Copy of `src` with its top cell TOP renamed to `new` (klayout.db)."""
    ly = kdb.Layout()
    ly.read(str(src))
    ly.cell(TOP).name = new
    ly.write(str(dst))


def test_pin_order_of_a_blocks_circuit_under_another_cell_name_is_the_blocks(kit, good_gds):
    """cp_core's layout with its top cell renamed to a name that is no block, the reference
    the cp_core Circuit, no order passed: the interface is cp_core.PINS (the block the circuit
    is named for). The circuit with IREF and UPB exchanged fails on pin order, naming both
    positions; the circuit in the interface order is the control. (The fallback used to take
    the circuit's own pins as the interface, which always agree with themselves.)"""
    pins = tuple(cp_core.PINS)
    i, u = pins.index("IREF"), pins.index("UPB")
    swapped = list(pins)
    swapped[i], swapped[u] = "UPB", "IREF"
    base = RUNS / kit.name / "renamed_top"
    gds = atomic(base / f"{RENAMED}.gds", lambda p: _rename_top(good_gds, p, RENAMED))
    circ = cp_core.schematic(kit, sizes(kit))
    good = run_lvs(kit, gds, RENAMED, circ, base / "good" / "lvs")
    assert good.passed and good.errors == 0, good.cause
    bad = run_lvs(kit, gds, RENAMED, replace(circ, pins=tuple(swapped)), base / "swapped" / "lvs")
    assert not bad.passed, bad.proof["pin_order"]
    assert f"position {i + 1} is UPB" in bad.cause and f"position {u + 1} is IREF" in bad.cause, bad.cause
    assert good.proof["pin_order"] == {"interface": list(pins), "reference": list(pins),
                                       "source": "reference circuit's block", "same": True}
    assert bad.proof["pin_order"]["interface"] == list(pins)
    assert bad.details["property_errors"] == 0 and not bad.details["pins"]["set_difference"]


def test_interface_pins_never_a_reference_circuits_own():
    """No tools: where the interface order comes from. A Circuit of a cell that is no block,
    with no order passed, has none (run_lvs then fails it); a block's name, as the top cell or
    as the circuit's name, gives that block's PINS whatever order the circuit lists."""
    from glasp.signoff.lvs import interface_pins

    kit = load_kit("sky130")
    circ = cp_core.schematic(kit, sizes(kit))
    rev = replace(circ, pins=tuple(reversed(circ.pins)))
    assert interface_pins(TOP, rev, None) == (tuple(cp_core.PINS), "block")
    assert interface_pins(RENAMED, rev, None) == (tuple(cp_core.PINS), "reference circuit's block")
    assert interface_pins(TWIN, _twin(("VDD", "VSS", "G")), None) == (None, "none")
    assert interface_pins(TWIN, _twin(("VDD", "VSS", "G")), ("G", "VDD", "VSS")) == \
        (("G", "VDD", "VSS"), "caller")


def test_pin_order_problem_names_each_position():
    from glasp.signoff.lvs import pin_order_problem

    assert pin_order_problem(("A", "B", "C"), ("a", "b", "c")) == ""
    msg = pin_order_problem(("A", "B", "C"), ("A", "C", "B"))
    assert "position 2 is C, the interface has B" in msg and "position 3 is B" in msg, msg
    assert "position 1" not in msg
    msg = pin_order_problem(("A", "B", "C"), ("A", "B", "D"))
    assert "missing ['C']" in msg and "extra ['D']" in msg, msg


# ------------------------------------------------------------------ ambiguous matches (KLayout)

KLAYOUT_LVS_KITS = [k for k in KITS if load_kit(k).data["signoff"]["lvs"]["tool"] == "klayout"]
TWIN = "twin_inv"


def _twin(pins: tuple[str, ...]) -> Circuit:
    """Two identical inverters on one input G, outputs X1 and X2 (internal unless in `pins`):
    with X1 and X2 internal the compare can only guess which layout net is which."""
    def mos(name: str, kind: str, d: str, s: str) -> Device:
        return Device(name, kind, {"d": d, "g": "G", "s": s, "b": s}, 2000, 500, 1, 1)

    return Circuit(TWIN, pins, (mos("MA", "nmos", "X1", "VSS"), mos("MB", "nmos", "X2", "VSS"),
                                mos("PA", "pmos", "X1", "VDD"), mos("PB", "pmos", "X2", "VDD")))


@pytest.mark.parametrize("name", KLAYOUT_LVS_KITS)
def test_ambiguous_net_match_fails(name):
    """A real ambiguity: the KLayout compare pairs X1/X2 by a guess (net pairs MatchWithWarning,
    circuit status Match, the deck's match line printed); each ambiguous net is an error. The
    control draws X1 and X2 as pins (named, so nothing to guess) and passes."""
    from glasp.devices.place import build, to_library

    assert KLAYOUT_LVS_KITS, "no kit runs KLayout LVS"
    kit = load_kit(name)
    out = RUNS / kit.name / "ambiguous"
    for tag, pins in (("named", ("VDD", "VSS", "G", "X1", "X2")), ("internal", ("VDD", "VSS", "G"))):
        circ = _twin(pins)
        lib = to_library(kit, build(kit, circ, (["MA", "MB"], ["PA", "PB"])), TWIN)
        gds = atomic(out / tag / f"{TWIN}.gds", lambda p: write_library(lib, p))
        r = run_lvs(kit, gds, TWIN, circ, out / tag / "lvs", pins=pins)
        amb = r.details["ambiguous_nets"]
        if tag == "named":
            assert r.passed and r.errors == 0 and amb == [], (r.cause, amb)
            continue
        assert r.details["circuit_status"] == "Match" and r.details["match_line_found"], r.details
        assert sorted(e["schematic"] for e in amb) == ["X1", "X2"], amb
        assert not r.passed and r.errors == len(amb), (r.errors, r.cause)
        assert "matched ambiguously" in r.cause and "X1" in r.cause, r.cause
