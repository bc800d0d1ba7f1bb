"""cp_core: the charge pump's output stage with its bias (fig. 3 of the UWB paper
without A1, A2 and the dummies; ../shared/refs/000_a6fcaaab03db27ee.txt lines 54-59).

IREF (the NMOS diode's drain and gate, VBN) mirrors into sink Mn1 under down switch
Mn2, and into a copy that feeds the PMOS diode VBP; VBP mirrors into source Mp1 over
up switch Mp2 (UPB, active low). A MIM from VBP to VDD decouples the bias.
"""
from __future__ import annotations

from glasp.circuit import Circuit, Device
from glasp.kits import Kit
from glasp.sizing.types import CpCoreSizes, MosSize

NAME = "cp_core"
PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, sz: MosSize) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, sz.w_nm, sz.l_nm, sz.nf, sz.m)


def schematic(kit: Kit, sz: CpCoreSizes) -> Circuit:
    """The cp_core circuit for `kit` at sizes `sz` (the kit only picks device models)."""
    devs = (
        _mos("MNB", "nmos", "IREF", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MN1", "nmos", "NS", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MN2", "nmos", "OUT", "DN", "NS", "VSS", sz.n_switch),
        _mos("MNC", "nmos", "VBP", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MPB", "pmos", "VBP", "VBP", "VDD", "VDD", sz.p_mirror),
        _mos("MP1", "pmos", "PS", "VBP", "VDD", "VDD", sz.p_mirror),
        _mos("MP2", "pmos", "OUT", "UPB", "PS", "VDD", sz.p_switch),
        Device("CB", "mim", {"p": "VBP", "n": "VDD"}, sz.mim_w_nm, sz.mim_l_nm),
    )
    return Circuit(NAME, PINS, devs)
