"""cp_amp: the pump's amplifier, one cell for A1 and A2 (fig. 3 of the UWB paper,
../shared/refs/000_a6fcaaab03db27ee.txt lines 54-57): a rail-to-rail folded cascode.

Both input pairs see the window's common mode (0.3 V from either rail): the NMOS pair MN1/MN2
(tail MTN) works from about 0.6 V up, the PMOS pair MP1/MP2 (tail MTP) from about 0.75 V down
on SKY130 (docs/milestone1.md measures it per corner), and both fold into one output branch:
PMOS sources MS1/MS2, PMOS cascodes MC1/MC2, NMOS cascodes MK1/MK2, NMOS mirror MM1/MM2 (gates
on the left branch XL). OUT rises with INP through both pairs. Bias from IBIAS (a current into
the pin): NMOS diode MB; MBP feeds the PMOS diode MPB (VBP). Cascode gates from stacked
replicas: VBNC = diode MQN over triode MQT (fed by MQP), VBPC = diode MRP over triode MRT (fed
by MRN), so the mirror and the sources sit a set VDS from their rails. CC, a MIM from OUT to
VSS, is the compensation the A2 phase-margin row sizes.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from glasp.circuit import Circuit, Device
from glasp.devices.place import Block, Matched, build, dummy_devices, to_library
from glasp.kits import Kit
from glasp.sizing.cp_amp import CpAmpSizes

NAME = "cp_amp"
PINS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")

# name, type, d, g, s, b
NETS = (
    ("MB", "nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("MTN", "nmos", "TN", "IBIAS", "VSS", "VSS"),
    ("MN1", "nmos", "FTL", "INP", "TN", "VSS"),
    ("MN2", "nmos", "FTR", "INN", "TN", "VSS"),
    ("MBP", "nmos", "VBP", "IBIAS", "VSS", "VSS"),
    ("MPB", "pmos", "VBP", "VBP", "VDD", "VDD"),
    ("MTP", "pmos", "TP", "VBP", "VDD", "VDD"),
    ("MP1", "pmos", "FBL", "INP", "TP", "VDD"),
    ("MP2", "pmos", "FBR", "INN", "TP", "VDD"),
    ("MS1", "pmos", "FTL", "VBP", "VDD", "VDD"),
    ("MS2", "pmos", "FTR", "VBP", "VDD", "VDD"),
    ("MC1", "pmos", "XL", "VBPC", "FTL", "VDD"),
    ("MC2", "pmos", "OUT", "VBPC", "FTR", "VDD"),
    ("MK1", "nmos", "XL", "VBNC", "FBL", "VSS"),
    ("MK2", "nmos", "OUT", "VBNC", "FBR", "VSS"),
    ("MM1", "nmos", "FBL", "XL", "VSS", "VSS"),
    ("MM2", "nmos", "FBR", "XL", "VSS", "VSS"),
    ("MQP", "pmos", "VBNC", "VBP", "VDD", "VDD"),
    ("MQN", "nmos", "VBNC", "VBNC", "YN", "VSS"),
    ("MQT", "nmos", "YN", "VBNC", "VSS", "VSS"),
    ("MRN", "nmos", "VBPC", "IBIAS", "VSS", "VSS"),
    ("MRP", "pmos", "VBPC", "VBPC", "YP", "VDD"),
    ("MRT", "pmos", "YP", "VBPC", "VDD", "VDD"),
)

# Rows: NMOS at the bottom, PMOS on top; matched pairs interdigitated with end dummies.
ROWS = (
    [Matched("MN1", "MN2"), "MTN", "MB", "MBP", "MRN", Matched("MM1", "MM2"), "MK1", "MK2",
     "MQN", "MQT"],
    [Matched("MP1", "MP2"), "MTP", "MPB", "MQP", Matched("MS1", "MS2"), "MC1", "MC2", "MRP",
     "MRT"],
)


def schematic(kit: Kit, sz: CpAmpSizes) -> Circuit:
    """The cp_amp circuit at sizes `sz` (the kit only picks device models), with the dummy
    fingers of its matched pairs."""
    devs = tuple(Device(n, t, {"d": d, "g": g, "s": s, "b": b}, sz.devs[n].w_nm, sz.devs[n].l_nm,
                        sz.devs[n].nf, sz.devs[n].m) for n, t, d, g, s, b in NETS)
    devs += dummy_devices(devs, ROWS)
    devs += (Device("CC", "mim", {"p": "OUT", "n": "VSS"}, sz.cc_w_nm, sz.cc_l_nm),)
    return Circuit(NAME, PINS, devs)


def block(kit: Kit, circ: Circuit) -> Block:
    """The placed and routed cp_amp block of `circ`."""
    return build(kit, circ, ROWS)


def layout(kit: Kit, sz: CpAmpSizes) -> gdstk.Library:
    """cp_amp layout for `kit` at sizes `sz`: a gdstk library with top cell `cp_amp`."""
    return to_library(kit, block(kit, schematic(kit, sz)), NAME)


def write_gds(kit: Kit, sz: CpAmpSizes, path: Path) -> Path:
    """Write the cp_amp layout to `path` (byte-identical for identical inputs)."""
    from glasp.cells.cp_core import write_library

    return write_library(layout(kit, sz), path)
