"""A tool that exits non-zero with no error text fails its step: the bench (BenchError), Magic
DRC, Magic extraction, netgen LVS and the KLayout LVS deck (a failed SignoffResult whose cause
gives the exit).

Each case puts a fake tool first on PATH (or as $PYTHON_EXE): a two-line script that runs the
real tool with the same arguments, so every report and output is written as usual, then exits
with a code of its own and prints nothing. Only the exit code tells that something went wrong.
The same step with the real tool is the control, in the same test.
"""
from __future__ import annotations

import copy
import functools
import os
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from glasp.benches.ngspice import BenchError, run_deck
from glasp.cells import cp_core
from glasp.faults import fault_gds
from glasp.kits import load_kit
from glasp.runner import python_exe
from glasp.signoff.drc import run_drc
from glasp.signoff.extract import ExtractionError, extract
from glasp.signoff.lvs import run_lvs

from conftest import KITS, RUNS as TEST_RUNS

RUNS = TEST_RUNS / "signoff_exit"
CODE = 3          # the fake tool's exit: no tool here gives it for a finished run


def fake_tool(folder: Path, name: str, real: str, code: int = CODE) -> Path:
    """`folder`/bin_`name`/`name` (a folder of its own: no other fake rides along on PATH):
    runs `real` with the same arguments, then exits `code`, adding no text."""
    path = folder / f"bin_{name}" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'#!/bin/sh\n"{real}" "$@"\nexit {code}\n')
    path.chmod(0o755)
    return path


def on_path(monkeypatch, folder: Path) -> None:
    """Put `folder` first on PATH for this test (read at call time by every runner)."""
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def real(tool: str) -> str:
    path = shutil.which(tool)
    assert path, f"{tool} not on PATH"
    return path


DECK = """* glasp exit-code test: a divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
op
wrdata div.dat v(b)
.endc
.end
"""


def test_ngspice_nonzero_exit_is_a_bench_error(monkeypatch):
    kit = load_kit("sky130")
    out = RUNS / "ngspice"
    log = run_deck(kit, DECK, out / "real", "div", ["div.dat"])           # the control
    assert log.is_file() and (out / "real" / "div.dat").stat().st_size > 0
    on_path(monkeypatch, fake_tool(out, "ngspice", real("ngspice")).parent)
    with pytest.raises(BenchError, match=rf"exit {CODE}"):
        run_deck(kit, DECK, out / "fake", "div", ["div.dat"])
    assert (out / "fake" / "div.dat").stat().st_size > 0    # its data were written all the same


@functools.lru_cache(maxsize=None)
def good_gds(name: str) -> Path:
    """cp_core's good layout on kit `name`, written once a worker."""
    kit = load_kit(name)
    return fault_gds(kit, cp_core.NAME, cp_core.default_sizes(kit),
                     RUNS / kit.name / "good" / f"{cp_core.NAME}.gds")


@pytest.fixture(scope="module", params=KITS)
def kit_gds(request):
    return load_kit(request.param), good_gds(request.param)


MAGIC_DRC_KITS = [k for k in KITS if any(e["tool"] == "magic" for e in load_kit(k).data["signoff"]["drc"])]


@pytest.mark.parametrize("name", MAGIC_DRC_KITS)
def test_magic_drc_nonzero_exit_fails(name, monkeypatch):
    """Magic writes a complete listing with no error, then exits non-zero: the deck fails."""
    kit, gds = load_kit(name), good_gds(name)
    data = copy.deepcopy(kit.data)
    data["signoff"]["drc"] = [e for e in data["signoff"]["drc"] if e["tool"] == "magic"]
    mkit = replace(kit, data=data)
    (good,) = run_drc(mkit, gds, cp_core.NAME, RUNS / kit.name / "magic_real")
    assert good.passed, good.cause
    on_path(monkeypatch, fake_tool(RUNS / kit.name, "magic", real("magic")).parent)
    (bad,) = run_drc(mkit, gds, cp_core.NAME, RUNS / kit.name / "magic_fake")
    assert not bad.passed and bad.errors >= 1 and f"exit {CODE}" in bad.cause, bad.cause
    assert bad.proof["total"] == 0 and bad.proof["exit"] == CODE, bad.proof


def test_magic_extraction_nonzero_exit_fails(kit_gds, monkeypatch):
    kit, gds = kit_gds
    net = extract(kit, gds, cp_core.NAME, RUNS / kit.name / "pex_real")
    assert net.is_file()
    on_path(monkeypatch, fake_tool(RUNS / kit.name, "magic", real("magic")).parent)
    with pytest.raises(ExtractionError, match=rf"exit {CODE}"):
        extract(kit, gds, cp_core.NAME, RUNS / kit.name / "pex_fake")


def test_lvs_tool_nonzero_exit_fails(kit_gds, monkeypatch):
    """netgen (SKY130) or the KLayout deck's driver (SG13G2, through $PYTHON_EXE): both exit 0
    whatever the compare finds, so another exit fails the result."""
    kit, gds = kit_gds
    circ = cp_core.schematic(kit, cp_core.default_sizes(kit))
    good = run_lvs(kit, gds, cp_core.NAME, circ, RUNS / kit.name / "lvs_real")
    assert good.passed, good.cause
    tool = kit.data["signoff"]["lvs"]["tool"]
    fakes = RUNS / kit.name
    if tool == "netgen":
        on_path(monkeypatch, fake_tool(fakes, "netgen", real("netgen")).parent)
        key = "netgen_exit"
    else:
        monkeypatch.setenv("PYTHON_EXE", str(fake_tool(fakes, "python3", python_exe())))
        key = "driver_exit"
    bad = run_lvs(kit, gds, cp_core.NAME, circ, RUNS / kit.name / "lvs_fake")
    assert not bad.passed and bad.errors >= 1 and f"exit {CODE}" in bad.cause, bad.cause
    assert bad.details[key] == CODE and good.details[key] == 0
