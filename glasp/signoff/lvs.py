"""Layout-versus-schematic: one entry point, one runner a tool (named by the kit data).

`run_lvs` writes the schematic in the kit's `lvs` netlist form, runs the tool the kit names
under `signoff: lvs: tool:` and returns a SignoffResult whose verdict is parsed from the
tool's own report (never from its exit code alone: netgen and the SG13G2 KLayout deck exit 0
on a fail; since they exit 0 whatever the compare finds, any other exit fails the result).

`details` (both tools): devices {model: [layout, schematic]}, nets [layout, schematic],
property_errors (count), property_mismatches (device pairs and the differing values),
bad_nets, pins {layout, schematic, unmatched, set_difference}; netgen adds final_result,
fail_markers, black_boxes, foreign_black_boxes; KLayout adds circuit_status, bad_devices,
ambiguous_nets, messages. `errors` = property errors + unmatched nets/devices/pins + device
count differences + foreign black boxes (at least 1 when the tool did not report a match).

A verdict is a pass only when the reports prove the tool ran on the named top cell
(`lvs_proof`): the cell was found in the layout netlist and in the schematic, devices were
extracted on both sides (more than none, the same count per class) and the pin names agree
(the same set on both sides; case-insensitive for KLayout, whose deck upper-cases the CDL).
Otherwise the result fails with `cause`: one sentence naming what is missing, with the tool's
own line (Magic's read error, netgen's final result, the KLayout deck's error) in brackets.
`proof` records what was found: the top cell on each side, devices per side and class, pins per
side. Bad input (a missing top cell, a truncated GDS, a layout without devices) gives a failed
result, never an exception; only glasp.runner.ToolMissing is raised.

Width tolerance, measured with the drawn width of a 2-finger NMOS at L = 2 um (the first pump
block's mirror output) changed:

- SKY130, netgen with sky130A_setup.tcl (`tolerance {w 0.01}` for MOS): netgen reports
  delta = |Wl - Ws| / mean(Wl, Ws) against cutoff = 1 %. W = 8 um: 8.08 um matches
  (delta 0.995 %), 8.09 um is a property error (delta 1.12 %). Same at W = 4 um: +40 nm
  matches, +45 nm fails.
- SG13G2, KLayout deck run_lvs.py: the deck sets no MOS tolerance; the device class compares
  W with a relative tolerance of about 1e-6. Schematic W = 8.000006 um matched an 8 um gate
  and 8.00001 um did not (4.000003 / 4.000005 um at 4 um). So any on-grid change of a drawn
  width fails: W = 8 um matches, 8.01 um (one 5 nm grid step a finger) is a property error.

Both numbers sit in the kit data (`signoff: lvs: width_tol`); read them with
`lvs_width_tolerance`; `tolerance_widths_nm` gives the on-grid widths either side.

Length tolerance, measured the same way on the first pump block's mirror output (the
schematic L moved by a relative step, the drawn layout the good one):

- SKY130, netgen (`tolerance {l 0.01}`): L = 3.245 um, |dL| / mean(Ll, Ls) = 0.999 % matches
  and 1.001 % is a property error ("delta=1%, cutoff=1%"), on either side. 0.999 % of the mean
  is 1.004 % of the drawn L and 1.001 % is 0.996 % of the schematic L, so the compare is
  relative to the mean, as for W.
- SG13G2, KLayout deck: L = 3.145 um, a relative change of 0.99e-6 matches and 1.01e-6 is a
  property error (on L), on either side: the class default, as for W.

Both sit in the kit data (`signoff: lvs: length_tol`, read with `lvs_length_tolerance`).

Pin order. Both tools match pins by name, so a reference whose .subckt line lists two ports
swapped matches the layout (measured: the first pump block with IREF and UPB exchanged reads a clean match
under netgen and KLayout alike), while a user who instances the cell by position would wire
them crossed. run_lvs therefore compares the reference's .subckt pin order with the cell's
interface order (`pins`, the block module's PINS, which the layout's labels carry): another
order is a failed result whose cause names each position that differs. Without `pins` the
order is the PINS of the block named by the top cell or by the reference Circuit; a cell that
is neither has no interface order to compare with, and its result fails.
"""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path
from typing import Any, Callable, Sequence, Union

from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.signoff.result import SignoffResult


def lvs_width_tolerance(kit: Kit) -> float:
    """Relative width tolerance of the kit's LVS compare (|dW| / mean W), from the kit data."""
    return float(kit.data["signoff"]["lvs"]["width_tol"])


def lvs_length_tolerance(kit: Kit) -> float:
    """Relative length tolerance of the kit's LVS compare (|dL| / mean L), from the kit data."""
    return float(kit.data["signoff"]["lvs"]["length_tol"])


def tolerance_sizes_nm(tol: float, x_nm: int, step_nm: int, wider: bool = True) -> tuple[int, int]:
    """The drawn size (nm) furthest from `x_nm` that still matches it under the relative
    tolerance `tol` (compare |Xl - Xs| / mean(Xl, Xs) <= tol), and the next one a step further
    that fails; sizes move in `step_nm`, above `x_nm` when `wider`, else below."""
    # wider: dx / (x + dx/2) <= tol -> dx <= tol x / (1 - tol/2); narrower: / (1 + tol/2)
    dx_max = tol * x_nm / (1.0 - tol / 2.0 if wider else 1.0 + tol / 2.0)
    inside = int(math.floor(dx_max / step_nm + 1e-9)) * step_nm
    sign = 1 if wider else -1
    return x_nm + sign * inside, x_nm + sign * (inside + step_nm)


def tolerance_widths_nm(kit: Kit, w_nm: int, step_nm: int | None = None) -> tuple[int, int]:
    """Widest drawn width that still matches `w_nm`, and the narrowest wider one that fails.

    Widths move in `step_nm` (default the kit grid; use grid * fingers for a multi-finger
    device). The compare is |Wl - Ws| / mean(Wl, Ws) <= tol.
    """
    return tolerance_sizes_nm(lvs_width_tolerance(kit), w_nm, step_nm or kit.grid_nm)


def lvs_proof(top: str, found: dict[str, bool], devices: dict[str, list[int]],
              pins: dict[str, list[str]], fold_case: bool = False) -> tuple[dict[str, Any], str]:
    """What shows the LVS tool ran on `top`, and the first reason it does not ("" when it does).

    `found`: {"layout": bool, "schematic": bool}, the top cell in each netlist the tool read;
    `devices`: {class: [layout, schematic]} counts; `pins`: {"layout": [...], "schematic": [...]}
    names, compared as sets (upper-cased when `fold_case`).
    """
    n_lay = sum(v[0] for v in devices.values())
    n_sch = sum(v[1] for v in devices.values())
    key = (lambda p: p.upper()) if fold_case else (lambda p: p)
    lay_pins, sch_pins = {key(p) for p in pins["layout"]}, {key(p) for p in pins["schematic"]}
    proof = {"top": top, "cell_found": dict(found),
             "devices": {"layout": n_lay, "schematic": n_sch,
                         "by_class": {k: list(v) for k, v in devices.items()}},
             "pins": {"layout": sorted(pins["layout"]), "schematic": sorted(pins["schematic"])}}
    reason = ""
    differ = {k: v for k, v in sorted(devices.items()) if v[0] != v[1]}
    if not found.get("layout"):
        reason = f"cell {top} not found in the layout"
    elif n_lay == 0:
        reason = f"no devices extracted from layout cell {top}"
    elif not found.get("schematic"):
        reason = f"cell {top} not found in the schematic netlist"
    elif n_sch == 0:
        reason = f"no devices in schematic cell {top}"
    elif differ:
        reason = "device counts differ (layout, schematic): " + ", ".join(
            f"{k} {a}, {b}" for k, (a, b) in differ.items())
    elif lay_pins != sch_pins:
        reason = (f"pin names differ: layout only {sorted(lay_pins - sch_pins)}, "
                  f"schematic only {sorted(sch_pins - lay_pins)}")
    proof["proven"] = not reason
    return proof, reason


Reference = Union[Circuit, Path]


def reference_netlist(kit: Kit, ref: Reference, top: str) -> tuple[str, tuple[str, ...]]:
    """The LVS reference as text in the kit's LVS form with its .subckt named `top`, and its
    pins: written from a Circuit, or read from a netlist file that has `.subckt top`
    (ValueError when it has none)."""
    if isinstance(ref, Circuit):
        return subckt(kit, ref, "lvs", name=top), tuple(ref.pins)
    from glasp.benches.ngspice import subckt_pins

    pins = subckt_pins(Path(ref), top)
    if not pins:
        raise ValueError(f"reference netlist {ref} has no .subckt {top}")
    return Path(ref).read_text(), tuple(pins)


def _runners() -> dict[str, Callable[[Kit, Path, str, Reference, Path], SignoffResult]]:
    from glasp.signoff.lvs_klayout import run_lvs_klayout
    from glasp.signoff.lvs_netgen import run_lvs_netgen
    return {"netgen": run_lvs_netgen, "klayout": run_lvs_klayout}


def interface_pins(top: str, circ: Reference,
                   pins: Sequence[str] | None) -> tuple[tuple[str, ...] | None, str]:
    """The cell's interface pin order and where it came from: `pins` ("caller"), else the
    PINS of the block named `top` ("block"), else the PINS of the block a Circuit reference
    is named for ("reference circuit's block": a block's layout under another cell name);
    (None, "none") for any other cell, whose reference is then checked against nothing and
    fails. A reference's own pins are never its interface: compared with themselves they
    would always agree."""
    from glasp.cells import BLOCKS, block_module

    if pins is not None:
        return tuple(pins), "caller"
    for name, source in ((top, "block"),
                         (circ.name if isinstance(circ, Circuit) else None,
                          "reference circuit's block")):
        order = getattr(block_module(name), "PINS", None) if name in BLOCKS else None
        if order:
            return tuple(order), source
    return None, "none"


def pin_order_problem(interface: Sequence[str], reference: Sequence[str]) -> str:
    """"" when the reference's .subckt pins are the interface pins in the interface order
    (names compared without case, as SPICE does); else one sentence naming each position
    (1-based) that differs, or the pins one side lacks."""
    a, b = [p.upper() for p in interface], [p.upper() for p in reference]
    if a == b:
        return ""
    if sorted(a) != sorted(b):
        return (f"reference .subckt pins {list(reference)} are not the interface pins "
                f"{list(interface)} (missing {sorted(set(a) - set(b))}, extra {sorted(set(b) - set(a))})")
    bad = [f"position {k + 1} is {reference[k]}, the interface has {interface[k]}"
           for k in range(len(a)) if a[k] != b[k]]
    return (f"reference .subckt pin order differs from the interface {' '.join(interface)}: "
            + "; ".join(bad))


def run_lvs(kit: Kit, gds: Path, top: str, circ: Reference, run_dir: Path,
            pins: Sequence[str] | None = None) -> SignoffResult:
    """LVS of cell `top` in `gds` against `circ` (a Circuit, or a reference netlist file with
    `.subckt top`); tool output goes into `run_dir`.

    `pins` is the cell's interface order (callers pass the block module's PINS; default: see
    interface_pins: a cell that is no block needs it). The reference's .subckt must list
    exactly these pins in this order, else the result fails (the tools match pins by name and
    would not notice); `proof["pin_order"]`
    records both orders. Raises glasp.runner.ToolMissing when a tool is not on PATH (never a
    pass), ValueError for a reference file without `.subckt top`.
    """
    tool = kit.data["signoff"]["lvs"]["tool"]
    try:
        runner = _runners()[tool]
    except KeyError as exc:
        raise ValueError(f"kit {kit.name}: no LVS runner for tool {tool!r}") from exc
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    _, ref_pins = reference_netlist(kit, circ, top)
    order, source = interface_pins(top, circ, pins)
    res = runner(kit, Path(gds).resolve(), top, circ, run_dir)
    problem = (pin_order_problem(order, ref_pins) if order is not None else
               f"no interface pin order for cell {top} to compare the reference's .subckt with")
    res.proof["pin_order"] = {"interface": list(order or []), "reference": list(ref_pins),
                              "source": source, "same": not problem}
    if problem:
        res = replace(res, passed=False, errors=res.errors + 1,
                      cause=problem + (f"; {res.cause}" if res.cause else ""))
    return res


def kit_models(kit: Kit) -> set[str]:
    """Model names of the kit's devices (the only cells LVS may treat as black boxes)."""
    return {str(d["model"]) for d in kit.data["devices"].values()}
