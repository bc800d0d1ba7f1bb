"""`glasp signoff --netlist`: the reference's .subckt pin order is checked against the block's
interface (its PINS). cp_core's LVS netlist with IREF and UPB exchanged in the .subckt line
fails the LVS gate (the tools alone match pins by name and pass it), naming both positions;
the same netlist in the interface order passes every gate. SKY130 only: the CLI passes the
order to run_lvs the same way on every kit (tests/test_lvs.py checks both kits' LVS)."""
from __future__ import annotations

from dataclasses import replace

from glasp.cells import cp_core
from glasp.circuit import subckt
from glasp.cli import main
from glasp.faults import fault_gds
from glasp.kits import load_kit

from conftest import RUNS, planted, says_planted

OUT = RUNS / "signoff_cli_pins"


def swapped_ports(text: str) -> str:
    """The LVS netlist `text` (its ports already exchanged) behind a first line that says it is
    a deliberate test bug."""
    return planted("tests/test_signoff_cli_pins.py",
                   "IREF and UPB exchanged in the .subckt cp_core line", text, "*")


def test_the_planted_netlist_says_so_on_its_first_line():
    assert says_planted(swapped_ports(".subckt cp_core A B\n.ends cp_core\n"), "*")


def test_signoff_netlist_with_ports_swapped_fails(capsys):
    kit = load_kit("sky130")
    sz = cp_core.default_sizes(kit)
    gds = fault_gds(kit, "cp_core", sz, OUT / "good" / "cp_core.gds")
    pins = tuple(cp_core.PINS)
    i, u = pins.index("IREF"), pins.index("UPB")
    swapped = list(pins)
    swapped[i], swapped[u] = "UPB", "IREF"
    codes, printed = {}, {}
    for tag, order in (("in_order", pins), ("swapped", tuple(swapped))):
        net = OUT / tag / "cp_core.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        text = subckt(kit, replace(cp_core.schematic(kit, sz), pins=order), "lvs")
        net.write_text(text if tag == "in_order" else swapped_ports(text))
        codes[tag] = main(["signoff", "--kit", "sky130", "--gds", str(gds), "--netlist", str(net),
                           "--out", str(OUT / tag / "signoff")])
        printed[tag] = capsys.readouterr().out
    assert codes["in_order"] == 0 and "FAIL" not in printed["in_order"], printed["in_order"]
    assert codes["swapped"] == 1, printed["swapped"]
    (lvs,) = [ln for ln in printed["swapped"].splitlines() if ln.startswith("lvs")]
    assert "FAIL" in lvs and f"position {i + 1} is UPB" in lvs and f"position {u + 1} is IREF" in lvs
    others = [ln for ln in printed["swapped"].splitlines() if ln.startswith(("drc", "rings"))]
    assert others and all("PASS" in ln for ln in others), printed["swapped"]
