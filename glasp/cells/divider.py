"""divider: the programmable divider of the UWB synthesizer paper (section 2.4, equation (6),
figure 11): seven divide-by-2/3 cells in a chain, dividing by 128 to 255 as the control word
P6..P0 sets it. A behavioural block (BEHAVIOURAL): XSPICE gates and flip-flops between ADC and
DAC bridges (glasp/cells/xspice/control.spice, `divider`), never drawn; the paper's cells are
DCVSL, which a later issue may draw. Its bench runs every control word at each corner's supply.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from glasp.benches.words import timed_disagreements, words_bench
from glasp.crosscheck import limits
from glasp.benches.xspice import library_text
from glasp.kits import Kit

NAME = "divider"
PINS = ("VDD", "VSS", "IN", "OUT", "P0", "P1", "P2", "P3", "P4", "P5", "P6")
LAYOUT = False
BEHAVIOURAL = True
BENCHES = {"words": words_bench(NAME)}
CROSSCHECK_BENCHES: dict[str, str] = {}
# The bench reads each word twice: the counted input periods (the rows) and the timed edges
# (this cross-check, within spec/divider.yaml's ratio_timed_tol of the count).
CROSSCHECKS = {"timed_vs_counted": "words"}


@dataclass(frozen=True)
class DividerSizes:
    """Nothing to size: the delays are the library's (control.spice)."""

    def to_json(self) -> dict[str, Any]:
        return {}


def check_inputs(kit: Kit, inp: Any) -> None:
    """Any inputs: the divider reads none of them."""


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[DividerSizes, str]:
    """No sizing; the report says so."""
    return DividerSizes(), ("# divider\n\nA behavioural block: no sizes. Gate and flip-flop "
                            "delays 10 ps, bridges 1 ps (ADC) and 20 ps ramps (DAC), in "
                            "glasp/cells/xspice/control.spice.\n")


def default_sizes(kit: Kit) -> DividerSizes:
    return DividerSizes()


def load_sizes(d: dict[str, Any]) -> DividerSizes:
    return DividerSizes()


def netlist(kit: Kit, sz: DividerSizes) -> str:
    """The SPICE the benches include: the control library."""
    return library_text()


def crosschecks(kit: Kit, inp: Any, sizes: Any, results: dict) -> dict[str, Any]:
    """timed_vs_counted at every (view, corner) the word bench ran."""
    tol = limits(NAME)["ratio_timed_tol"]
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        if bench == "words":
            out.setdefault("timed_vs_counted", {}).setdefault(view, {})[corner] = \
                timed_disagreements(r["words"], tol)
    return out


def spec_faults(kit: Kit, sz: Any, run_dir: Path) -> list[dict[str, Any]]:
    """None here: the planted divider faults are copies the tests make (tests/
    test_divider_faults.py)."""
    return []
