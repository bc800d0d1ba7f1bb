"""cp_core: the charge pump's output stage with its bias (fig. 3 of the UWB paper
without A1, A2 and the dummies; ../shared/refs/000_a6fcaaab03db27ee.txt lines 54-59).

IREF (the NMOS diode's drain and gate, VBN) mirrors into sink Mn1 under down switch
Mn2, and into a copy that feeds the PMOS diode VBP; VBP mirrors into source Mp1 over
up switch Mp2 (UPB, active low). A MIM from VBP to VDD decouples the bias.
"""
from __future__ import annotations

import os
from datetime import datetime
from pathlib import Path

import gdstk

from glasp.circuit import Circuit, Device
from glasp.devices.place import Block, build, to_library
from glasp.kits import Kit
from glasp.sizing.cp_core import default_sizes as _committed_sizes
from glasp.sizing.types import CpCoreSizes, MosSize

NAME = "cp_core"
PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, sz: MosSize) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, sz.w_nm, sz.l_nm, sz.nf, sz.m)


def default_sizes(kit: Kit) -> CpCoreSizes:
    """The block's committed default sizes for `kit` (glasp.sizing.cp_core.default_sizes)."""
    return _committed_sizes(kit)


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
GDS_TIMESTAMP = datetime(2000, 1, 1, 0, 0, 0)


def block(kit: Kit, circ: Circuit) -> Block:
    """The placed and routed cp_core block of `circ` (cp_core's devices and pins) on `kit`."""
    return build(kit, circ, LAYOUT_ROWS)


def layout(kit: Kit, sz: CpCoreSizes) -> gdstk.Library:
    """cp_core layout for `kit` at sizes `sz`: a gdstk library with top cell `cp_core`."""
    return to_library(kit, block(kit, schematic(kit, sz)), NAME)


def write_library(lib: gdstk.Library, path: Path) -> Path:
    """Write `lib` to `path` with the fixed timestamp (byte-identical for identical inputs)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")   # a reader never sees half a file
    lib.write_gds(str(tmp), timestamp=GDS_TIMESTAMP)
    os.replace(tmp, path)
    return path


def write_gds(kit: Kit, sz: CpCoreSizes, path: Path) -> Path:
    """Write the cp_core layout to `path` (byte-identical for identical inputs)."""
    return write_library(layout(kit, sz), path)
