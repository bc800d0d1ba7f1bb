"""The blocks: one module a block, `glasp/cells/<block>.py`; `BLOCKS` names them. The flow, the
fault campaign and `glasp check` know a block only through this contract (and its spec,
`spec/<block>.yaml`):

Names
    NAME: str                      the block's name and its top cell / .subckt name
    PINS: tuple[str, ...]          pin order of the .subckt and the layout's pin labels

Sizing (`inp` is glasp.flow.Inputs: kit, block, i_ua, window_v, l_nm; the block reads what
it needs from it)
    check_inputs(kit, inp) -> None
        raise glasp.sizing.SizingError for inputs the block cannot size, before any file
    size(kit, inp, run_dir: Path) -> (sizes, report_md: str)
        the sizes at `inp` (measurement decks in `run_dir`) and a Markdown report
    default_sizes(kit) -> sizes    the committed sizes at the default inputs
    load_sizes(d: dict) -> sizes   inverse of `sizes.to_json()` (sizing.json)

Schematic and layout
    schematic(kit, sz) -> glasp.circuit.Circuit
    LAYOUT: bool                   optional (absent: True); False while the block exists at
                                   schematic level only (see "A block without a layout" below)
    block(kit, circ) -> glasp.devices.place.Block     the placed, routed block of `circ`
    write_gds(kit, sz, path: Path) -> Path             byte-identical for identical inputs
    stacked(kit, circ) -> glasp.devices.stack.Stacked  a block drawn as stacked tiers (its
                                   area_plan a stack) only: the built stack, which
                                   glasp.sizing.area_measure measures

Area (every block)
    area_estimate(kit, sizes) -> dict
        the area model's footprint (glasp.sizing.area.estimate): at least {"area_um2": float
        (um2), "method": str, "inputs": dict, "parts_um2": {class: um2}}; the block says which
        of its devices is in which class (its rows, its matched arrays, its sub-blocks). The
        flow puts it in every summary, beside the drawn area where one exists.

Benches
    BENCHES: dict[str, callable(kit, netlist: Path, corner: str, run_dir: Path, inp) -> dict]
        each bench's result dict carries the figure of every spec row that names the bench
        (`bench:`) under the row's key; the flow runs a bench at the corners and views its rows
        name
    CROSSCHECK_BENCHES: dict[str, str]
        benches no spec row names, run wherever the named bench runs, for crosschecks()
        ({} when none)
    crosschecks(kit, inp, sizes, results) -> dict[str, Any]
        `results` maps (view, bench, corner) to the bench dict; returns named lists of
        disagreement strings (empty: agree), a value may also be a dict of such lists (e.g. by
        view and corner). Any string anywhere is a disagreement: the summary's
        crosscheck_disagreements, in `glasp check`'s unmet list. (The area cross-check is the
        flow's own, for every block.) The tolerances are the `crosschecks:` section of the
        block's spec (each with value, unit, reason; glasp.crosscheck.limits), not constants.
    CROSSCHECKS: dict[str, str | tuple[str, tuple[str, ...]]]
        each cross-check crosschecks() returns, with the bench whose runs it must cover:
        `name: bench` (every (view, corner) the flow ran the bench at) or `name: (bench,
        corners)` (only those corners, e.g. a Monte Carlo check at typical). Its result is
        {view: {corner: [disagreements]}}, or a list where it covers one (view, corner). The
        flow adds `missing` to the cross-checks: a string for each declared check without a
        result where its bench ran (glasp.crosscheck.missing), a disagreement like any other.

Planted faults (glasp.faults)
    FAULTS: dict with "open": ((device, terminal d|g|s), ...) left unrouted; "short": (net_a,
        net_b) joined by a jumper; "width": the device whose drawn width the LVS tolerance cases
        move; "no_ring": the device drawn without its tap ring
    spec_faults(kit, sz, run_dir: Path) -> list[dict]
        the block's own spec/bench faults and their controls, as glasp.faults.fault_row rows

A behavioural block (BEHAVIOURAL = True, with LAYOUT = False; is_behavioural() reads it): the
control side's XSPICE models and the loop that co-simulates them with the pump (issue 17). It is
a bench model, never drawn: no devices, no layout, no area, no layout faults. Instead of
schematic, block, write_gds, FAULTS and area_estimate it has
    netlist(kit, sz) -> str        the SPICE its benches include (the flow writes it to the run)
The flow runs its schematic-view benches; its summary says `layout`: {"drawn": false,
"behavioural": true} and no area; nothing waits for a layout (no LAYOUT_PENDING entry), and its
`block` requirement is met by its current summary's rows and cross-checks alone. Its planted
faults are copies the tests make (its spec_faults returns none; it has no fault campaign).

A block without a layout (LAYOUT = False; has_layout() reads it)
    has no block, write_gds or FAULTS; its area is its area_estimate.
    The flow runs its schematic-view benches only (no GDS, DRC, LVS, ring check, extraction or
    extracted view) and records LAYOUT_PENDING; the spec marks its extracted entries not
    measured and its area an estimate, and `glasp check` lists it as unmet (glasp.spec); the
    fault campaign runs its spec_faults only (glasp.faults); `glasp signoff` refuses it.
"""
from __future__ import annotations

import importlib
import os
from datetime import datetime
from pathlib import Path
from types import ModuleType

import gdstk

BLOCKS = ("cp_core", "cp_amp", "cp", "divider", "loop_beh")
GDS_TIMESTAMP = datetime(2000, 1, 1, 0, 0, 0)
# Why a block without a layout has no sign-off: printed in the summary, the spec table's unmet
# list, the fault campaign and `glasp signoff`.
LAYOUT_PENDING = "layout not drawn yet: DRC, LVS, ring check and the extracted view"


class NoBlockError(ValueError):
    """Raised for a block name that has no module."""


def block_module(block: str) -> ModuleType:
    """The cell module of `block`, or NoBlockError naming the known blocks."""
    if block not in BLOCKS:
        raise NoBlockError(f"unknown block {block!r}; known blocks: {', '.join(BLOCKS)}")
    return importlib.import_module(f"glasp.cells.{block}")


def has_layout(mod: ModuleType) -> bool:
    """True unless the block module says `LAYOUT = False` (a block at schematic level only)."""
    return bool(getattr(mod, "LAYOUT", True))


def is_behavioural(mod: ModuleType) -> bool:
    """True when the block module says `BEHAVIOURAL = True` (an XSPICE model, never drawn)."""
    return bool(getattr(mod, "BEHAVIOURAL", False))


BEHAVIOURAL_NOTE = "behavioural block (XSPICE): never drawn, no layout, area or layout faults"


def write_library(lib: gdstk.Library, path: Path) -> Path:
    """Write `lib` to `path` with the fixed timestamp (byte-identical for identical inputs)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")   # a reader never sees half a file
    lib.write_gds(str(tmp), timestamp=GDS_TIMESTAMP)
    os.replace(tmp, path)
    return path
