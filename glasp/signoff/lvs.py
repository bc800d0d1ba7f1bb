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

Width tolerance, measured with MN1's drawn width changed (cp_core, L = 2 um, 2 fingers):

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
from typing import Callable

from glasp.circuit import Circuit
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


def _runners() -> dict[str, Callable[[Kit, Path, str, Circuit, Path], SignoffResult]]:
    from glasp.signoff.lvs_klayout import run_lvs_klayout
    from glasp.signoff.lvs_netgen import run_lvs_netgen
    return {"netgen": run_lvs_netgen, "klayout": run_lvs_klayout}


def run_lvs(kit: Kit, gds: Path, top: str, circ: Circuit, run_dir: Path) -> SignoffResult:
    """LVS of cell `top` in `gds` against `circ`; tool output goes into `run_dir`.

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
