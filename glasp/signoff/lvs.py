"""Layout-versus-schematic: one entry point, one runner a tool (named by the kit data).

`run_lvs` writes the schematic in the kit's `lvs` netlist form, runs the tool the kit names
under `signoff: lvs: tool:` and returns a SignoffResult whose verdict is parsed from the
tool's own report (never its exit code: netgen and the SG13G2 KLayout deck exit 0 on a fail).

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
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any, Callable, Union

from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.signoff.result import SignoffResult


def lvs_width_tolerance(kit: Kit) -> float:
    """Relative width tolerance of the kit's LVS compare (|dW| / mean W), from the kit data."""
    return float(kit.data["signoff"]["lvs"]["width_tol"])


def tolerance_widths_nm(kit: Kit, w_nm: int, step_nm: int | None = None) -> tuple[int, int]:
    """Widest drawn width that still matches `w_nm`, and the narrowest wider one that fails.

    Widths move in `step_nm` (default the kit grid; use grid * fingers for a multi-finger
    device). The compare is |Wl - Ws| / mean(Wl, Ws) <= tol.
    """
    step = step_nm or kit.grid_nm
    tol = lvs_width_tolerance(kit)
    # largest dw with dw / (w + dw/2) <= tol  ->  dw <= tol * w / (1 - tol/2)
    dw_max = tol * w_nm / (1.0 - tol / 2.0)
    inside = int(math.floor(dw_max / step + 1e-9)) * step
    return w_nm + inside, w_nm + inside + step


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


def run_lvs(kit: Kit, gds: Path, top: str, circ: Reference, run_dir: Path) -> SignoffResult:
    """LVS of cell `top` in `gds` against `circ` (a Circuit, or a reference netlist file with
    `.subckt top`); tool output goes into `run_dir`.

    Raises glasp.runner.ToolMissing when a tool is not on PATH (never a pass).
    """
    tool = kit.data["signoff"]["lvs"]["tool"]
    try:
        runner = _runners()[tool]
    except KeyError as exc:
        raise ValueError(f"kit {kit.name}: no LVS runner for tool {tool!r}") from exc
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return runner(kit, Path(gds).resolve(), top, circ, run_dir)


def kit_models(kit: Kit) -> set[str]:
    """Model names of the kit's devices (the only cells LVS may treat as black boxes)."""
    return {str(d["model"]) for d in kit.data["devices"].values()}
