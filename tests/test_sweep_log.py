"""Each DC sweep point placed in ngspice's log by its trace line (glasp.benches.ngspice
sweep_methods), on one small real deck (tests/cases/traced_restarts.cir, no kit models, well
under a second) run as the benches run a deck and without unbuffered output.
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from glasp.benches.ngspice import BenchError, read_wrdata, run_deck, sweep_methods
from glasp.kits import load_kit
from glasp.runner import run_tool

from conftest import CASES


# ------------------------------------------------------------------ a real deck


def _restart_deck(tmp_path: Path) -> tuple[Path, str]:
    run = tmp_path / "deck"
    run.mkdir()
    return run, (CASES / "traced_restarts.cir").read_text()


def test_a_real_sweep_places_its_restarts_with_unbuffered_output(tmp_path):
    """The deck's points 6 and 8 need gmin stepping (its comment says why): run as the benches
    run a deck (glasp.benches.ngspice.run_deck), the log places them there."""
    run, deck = _restart_deck(tmp_path)
    log = run_deck(load_kit("sky130"), deck, run, "t", ["t.dat"])
    swept = read_wrdata(run / "t.dat")["v-sweep"]
    (methods,) = sweep_methods(log.read_text(), [swept])
    assert [k for k, m in enumerate(methods) if m != "newton"] == [6, 8]
    assert {methods[6], methods[8]} == {"gmin"}


def test_the_same_sweep_with_buffered_output_cannot_be_placed(tmp_path):
    """ngspice run into a pipe without `stdbuf` (its standard output buffered; TERM set as the
    benches set it): the notes come before every trace line, so the first point would take both
    steppings; the reader refuses it."""
    run, deck = _restart_deck(tmp_path)
    (run / "t.cir").write_text(deck)
    log = run / "t.log"
    ngspice = shutil.which("ngspice") or "ngspice"
    proc = run_tool(["env", "TERM=vt100", ngspice, "-b", "t.cir"], cwd=run, log=log)
    assert proc.returncode == 0
    text = log.read_text()
    assert text.index("gmin stepping") < text.index("v-sweep")
    with pytest.raises(BenchError):
        sweep_methods(text, [read_wrdata(run / "t.dat")["v-sweep"]])
