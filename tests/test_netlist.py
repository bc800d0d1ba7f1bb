"""Netlists from the one description: standalone sim .subckt, and each LVS tool's form."""
import pytest

from glasp.cells import cp_core
from glasp.circuit import subckt
from glasp.kits import load_kit
from glasp.sizing.cp_core import CpCoreSizes
from glasp.sizing.types import MosSize

SZ = CpCoreSizes(100.0, MosSize(8000, 2000, 2), MosSize(24000, 2000, 4), MosSize(2000, 150),
                 MosSize(4000, 150), 10000, 10000)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_sim_netlist_is_standalone_subckt(name):
    kit = load_kit(name)
    text = subckt(kit, cp_core.schematic(kit, SZ), "sim")
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert lines[0] == ".subckt cp_core VDD VSS IREF UPB DN OUT"
    assert lines[-1] == ".ends cp_core"
    assert not any(ln.lower().startswith((".lib", ".include")) for ln in lines)
    assert len(lines) == 2 + 8
    for dev in ("nmos", "pmos", "mim"):
        assert kit.device(dev)["model"] in text


def test_lvs_forms_differ_by_tool():
    sky = load_kit("sky130")
    ihp = load_kit("sg13g2")
    sky_lvs = subckt(sky, cp_core.schematic(sky, SZ), "lvs")
    ihp_lvs = subckt(ihp, cp_core.schematic(ihp, SZ), "lvs")
    # netgen takes X lines; KLayout's SG13G2 LVS takes M lines in a .SUBCKT named after the top.
    assert all(ln.startswith("X") for ln in sky_lvs.splitlines()[2:-2])
    mos = [ln for ln in ihp_lvs.splitlines() if "sg13_lv_" in ln]
    assert len(mos) == 7 and all(ln.startswith("M") for ln in mos)
    assert ".SUBCKT cp_core VDD VSS IREF UPB DN OUT" in ihp_lvs
