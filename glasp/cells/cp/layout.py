"""cp's layout: the tiers of glasp.cells.cp.cell (`tiers`) stacked bottom up and joined by a
spine of trunks on the left (glasp.devices.stack), the pins on the spine at the left edge,
the side where the PFD sits (UP, UPB, DN, DNB with the others); and the planted layout faults'
data (FAULTS, glasp.faults).
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from glasp.circuit import Circuit
from glasp.devices.place import Block, label_nets, to_library
from glasp.devices.stack import Stacked, as_block, build_stack
from glasp.kits import Kit
from glasp.sizing.cp import CpSizes

from glasp.cells.cp.cell import NAME, schematic, tiers

# The fixed list of layout faults (glasp.faults), on the pump's own devices and A2:
# - "open": A2's output device MON's drain left unrouted (A2 no longer reaches the idle node);
# - "short": the up switch's control UPB joined to the down switch's DN (nets of the pump's own
#   tier only, so that the jumper stays in its channel);
# - "width": the reference mirror MNR (its width, and its length, each side of the LVS
#   tolerance: the property check; MN1 and MP1 are matched arrays, drawn equal to their replicas);
# - "no_ring": the down switch MN2 drawn without its tap ring.
FAULTS = {"open": (("A2_MON", "d"),), "short": ("UPB", "DN"), "width": "MNR",
          "no_ring": "MN2"}


def stacked(kit: Kit, circ: Circuit) -> Stacked:
    """The built stack of `circ` (cp's devices, MIMs and dummies) on `kit`: its tiers, their
    offsets and the spine (glasp.sizing.area_measure measures the area model's stack on it)."""
    return build_stack(kit, circ, tiers())


def block(kit: Kit, circ: Circuit) -> Block:
    """The placed and routed cp of `circ` on `kit`, as one Block in the stack's coordinates."""
    return as_block(stacked(kit, circ))


# The nets inside cp its benches probe (the idle node, the replica node, the mirrors' gates):
# named in the copy of the layout the extraction reads (write_gds with probes), so that the
# extracted netlist keeps their names.
PROBE_NETS = ("N2", "N3", "VBP", "VBN")


def circuit_layout(kit: Kit, circ: Circuit, probes: bool = False) -> gdstk.Library:
    """The layout of any circuit of cp's devices (the block's own, or a bench variant of it:
    VARIANTS in glasp.cells.cp.benches): a gdstk library with top cell `circ.name`; with
    `probes`, those of PROBE_NETS the circuit has named (plain net names, no pins:
    glasp.devices.place.label_nets)."""
    blk = block(kit, circ)
    if probes:
        label_nets(kit, blk, [n for n in PROBE_NETS if n in circ.nets()])
    return to_library(kit, blk, circ.name)


def write_circuit_gds(kit: Kit, circ: Circuit, path: Path, probes: bool = False) -> Path:
    """Write circuit_layout to `path` (byte-identical for identical inputs)."""
    from glasp.cells import write_library

    return write_library(circuit_layout(kit, circ, probes), path)


def layout(kit: Kit, sz: CpSizes, probes: bool = False) -> gdstk.Library:
    """cp's layout at sizes `sz`: a gdstk library with top cell `cp` (circuit_layout)."""
    return circuit_layout(kit, schematic(kit, sz), probes)


def write_gds(kit: Kit, sz: CpSizes, path: Path, probes: bool = False) -> Path:
    """Write cp's layout to `path` (byte-identical for identical inputs); `probes` as layout."""
    return write_circuit_gds(kit, schematic(kit, sz), path, probes)
