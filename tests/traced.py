"""Test helpers for traced sweep logs (glasp.benches.ngspice.sweep_methods): recorded ngspice 45
logs in tests/cases, and the same logs with an operating point's convergence notes planted
before one point's trace line.

Recorded logs (each the log of one deck of the project's benches, run for issue 24 on the design
at commit 43d10b2, ngspice's standard output unbuffered; named *_log.txt since the repository
ignores *.log):
- floor_dn_traced_log: cp's floor bench, down side, SKY130 typical: `dc VX 0 360 1`, `trace v(x)`
- dc_traced_log: cp's DC bench, SKY130 typical, 5 lead points, chained: `dc VOUT 0.2 1.5 0.02`
  (up), `dc VOUT 1.6 0.2 -0.02` (down), `dc VOUT 0.2 1.5 0.02` (both off), `trace v(out)`
- mc_traced_log: cp_core's Monte Carlo ensemble (40 samples), SKY130 typical: `dc VOUT 0.3 1.5
  0.1` twice (up, down), `trace v(vo)`
The notes planted are the lines of the recorded operating-point logs plain_op_<method>_log.txt.
"""
from __future__ import annotations

import re

from conftest import CASES

TRACE = re.compile(r"^.*[a-z]+-sweep:.*$", re.MULTILINE)


def log(name: str) -> str:
    """The text of tests/cases/<name>_log.txt, as ngspice wrote it."""
    return (CASES / f"{name}_log.txt").read_text()


def notes(method: str) -> str:
    """The convergence notes of the recorded op log plain_op_<method>_log.txt (its lines that
    start with `Note: Starting`, or name a stepping or the transient op), in order."""
    keep = ("gmin stepping", "source stepping", "transient op")
    lines = [ln for ln in log(f"plain_op_{method}").splitlines()
             if any(k in ln.lower() for k in keep)]
    assert lines, method
    return "\n".join(lines) + "\n"


def plant(text: str, n: int, what: str) -> str:
    """`text` with `what` inserted at the start of its `n`-th trace line (0 = the first sweep
    point of the deck, counting on through the deck's sweeps)."""
    m = list(TRACE.finditer(text))[n]
    return text[:m.start()] + what + text[m.start():]


def drop_trace(text: str, n: int) -> str:
    """`text` without its `n`-th trace line."""
    m = list(TRACE.finditer(text))[n]
    return text[:m.start()] + text[m.end() + 1:]
