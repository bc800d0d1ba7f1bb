"""cp_core: the charge pump's output stage with its bias (fig. 3 of the UWB paper
without A1, A2 and the dummies; ../shared/refs/000_a6fcaaab03db27ee.txt lines 54-59).

IREF (the NMOS diode's drain and gate, VBN) mirrors into sink Mn1 under down switch
Mn2, and into a copy that feeds the PMOS diode VBP; VBP mirrors into source Mp1 over
up switch Mp2 (UPB, active low). A MIM from VBP to VDD decouples the bias.
"""
from __future__ import annotations

from datetime import datetime
from pathlib import Path

import gdstk

from glasp.circuit import Circuit, Device
from glasp.devices.place import Faults, build, to_library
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


# ---------------------------------------------------------------- layout
# Rows: NMOS at the bottom (diode, copy, sink, down switch), PMOS on top (diode, source,
# up switch); the switches sit at the right end, above each other. The MIM goes over the
# PMOS row where the kit's MIM lies above the routing metals, else to the right.
LAYOUT_ROWS = (["MNB", "MNC", "MN1", "MN2"], ["MPB", "MP1", "MP2"])
FAULTS = ("out_open", "upb_vbp_short", "metal_spacing", "no_ring")
GDS_TIMESTAMP = datetime(2000, 1, 1, 0, 0, 0)


def _faults(fault: str | None) -> Faults:
    """The layout fault set for a named planted fault (None: a correct layout)."""
    if fault is None:
        return Faults()
    if fault == "out_open":
        return Faults(open_terms={("MN2", "d"), ("MP2", "d")})
    if fault == "upb_vbp_short":
        return Faults(short=("UPB", "VBP"))
    if fault == "metal_spacing":
        return Faults(spacing=True)
    if fault == "no_ring":
        return Faults(no_ring={"MN2"})
    raise ValueError(f"unknown layout fault {fault!r}; known: {', '.join(FAULTS)}")


def layout(kit: Kit, sz: CpCoreSizes, fault: str | None = None,
           mn1_w_nm: int | None = None) -> gdstk.Library:
    """cp_core layout for `kit` at sizes `sz`: a gdstk library with top cell `cp_core`.

    `fault` plants one layout fault (see FAULTS); `mn1_w_nm` draws MN1 at another total
    width in nm while the schematic keeps its size (an LVS fault).
    """
    faults = _faults(fault)
    widths = {"MN1": mn1_w_nm} if mn1_w_nm is not None else {}
    blk = build(kit, schematic(kit, sz), LAYOUT_ROWS, widths=widths, faults=faults)
    return to_library(kit, blk, NAME)


def write_gds(kit: Kit, sz: CpCoreSizes, path: Path, fault: str | None = None,
              mn1_w_nm: int | None = None) -> Path:
    """Write the cp_core layout to `path` (byte-identical for identical inputs)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout(kit, sz, fault=fault, mn1_w_nm=mn1_w_nm).write_gds(str(path), timestamp=GDS_TIMESTAMP)
    return path
