"""Shared fixtures: ONE flow run per kit and block for the whole session.

Under pytest-xdist (`--dist loadgroup`) every test that uses a kit and block's flow carries
that pair's xdist group (`flow_<kit>_<block>`), so one worker runs the flow and all its tests;
the other workers take the rest.
"""
from __future__ import annotations

import functools
import os
import shutil
from pathlib import Path
from typing import Callable

import pytest

from glasp.cells import BLOCKS, block_module, has_layout, is_behavioural
from glasp.jobs import default_jobs

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test"
CASES = Path(__file__).resolve().parent / "cases"
KITS = ("sky130", "sg13g2")
TEST_FORM = "short"
# The blocks with a drawn layout: tests about the layout (DRC, LVS, rings, extraction, area against
# KLayout, the layout fault rows) take these; a block at schematic level only has none of it.
DRAWN = tuple(b for b in BLOCKS if has_layout(block_module(b)))
# The blocks built of devices (a schematic, an area, a fault campaign); the others are
# behavioural (glasp.cells.is_behavioural: the control side's XSPICE models and their loop).
CIRCUIT = tuple(b for b in BLOCKS if not is_behavioural(block_module(b)))


def pytest_configure(config) -> None:
    """In the controlling process only (not in an xdist worker): empty RUNS/misses, so that the
    listed misses `glasp check` prints are this session's (tests/misses.py)."""
    if not hasattr(config, "workerinput"):
        shutil.rmtree(RUNS / "misses", ignore_errors=True)


# The longest xdist groups start first, so that no worker is left with one at the end (measured
# on 2 cores, short form: the behavioural loop's flow and the regulated pump's, 300-330 s each, the amplifier's 80-120 s, a fault
# campaign 25-150 s, everything else shorter). Only the order changes; every test runs.
FIRST = ("flow_{kit}_loop_beh", "flow_{kit}_cp", "faults_{kit}_cp_amp", "faults_{kit}_cp_core", "flow_{kit}_cp_amp",
         "faults_{kit}_cp", "flow_{kit}_cp_core")


def _start_rank(item) -> int:
    """Where the item's xdist group sits in FIRST (len(FIRST) for any other)."""
    mark = item.get_closest_marker("xdist_group")
    group = (mark.args[0] if mark and mark.args else mark.kwargs.get("name", "")) if mark else ""
    for rank, pattern in enumerate(FIRST):
        if any(group == pattern.format(kit=k) for k in KITS):
            return rank
    return len(FIRST)


def pytest_collection_modifyitems(config, items) -> None:
    """Order the tests so that the longest groups (FIRST) are scheduled first; a stable sort,
    so the order within a group and among the rest stays as collected."""
    items.sort(key=_start_rank)


def atomic(path: Path, write: Callable[[Path], object]) -> Path:
    """`write(tmp)` then rename to `path`: xdist workers that run the same module fixture write
    the same files, and none may read another's half-written one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{os.getpid()}.{path.name}")
    write(tmp)
    os.replace(tmp, path)
    return path


BUG_MARK = "DELIBERATE TEST BUG"


def planted(test_file: str, what: str, text: str, comment: str) -> str:
    """`text`, a file a test writes as a deliberate fault, behind a first line that says so: a
    `comment` line (`*` for SPICE and wrdata, `#` for YAML) that its reader skips, naming the
    test file and what was planted."""
    return f"{comment} {BUG_MARK} ({test_file}): {what}\n" + text


def says_planted(text: str, comment: str) -> bool:
    """True when `text`'s first line is a `comment` line saying it is a deliberate test bug."""
    first = text.splitlines()[0] if text else ""
    return first.startswith(f"{comment} {BUG_MARK}")


def flow_group(kit: str, block: str) -> str:
    """The xdist group of the session's flow run of `block` on `kit` and of the tests that read it."""
    return f"flow_{kit}_{block}"


def kit_params(prefix: str = "flow") -> list:
    """The kits as fixture params, each in its own xdist group `<prefix>_<kit>`."""
    return [pytest.param(k, marks=pytest.mark.xdist_group(f"{prefix}_{k}")) for k in KITS]


def kit_block_params(blocks: tuple[str, ...] = BLOCKS, prefix: str | None = None) -> list:
    """(kit, block) fixture params for every kit and block, each in the group of its flow run
    (or `<prefix>_<kit>_<block>`)."""
    return [pytest.param((k, b), id=f"{k}-{b}", marks=pytest.mark.xdist_group(
        f"{prefix}_{k}_{b}" if prefix else flow_group(k, b))) for k in KITS for b in blocks]


@functools.lru_cache(maxsize=None)
def flow_run(kit: str, block: str) -> tuple[str, Path, dict]:
    """(kit name, run folder, summary) of the session's one flow run of `block` on `kit` (run on
    first use in this worker; the tests that use it carry the group flow_group(kit, block))."""
    from glasp.flow import run_flow

    out = RUNS / kit / block
    # CI's short form (spec/corners.yaml `forms`): the corners the requirement names, without
    # the long Monte Carlo; make flow runs the full form
    return kit, out, run_flow(kit, block, out, jobs=default_jobs(), form=TEST_FORM)


@pytest.fixture(scope="session", params=kit_block_params())
def block_flow(request):
    """The session's flow run of every block on each kit (flow_run)."""
    return flow_run(*request.param)


@pytest.fixture(scope="session", params=kit_block_params(DRAWN))
def drawn_flow(request):
    """The session's flow run of every block with a drawn layout on each kit (flow_run)."""
    return flow_run(*request.param)


@pytest.fixture(scope="session", params=kit_block_params(("cp_core",)))
def flow(request):
    """The session's flow run of cp_core on each kit (flow_run), for the tests about cp_core."""
    return flow_run(*request.param)


@pytest.fixture(scope="session")
def flow_sg13g2():
    """The session's cp_core flow run on SG13G2 alone; tests using it carry
    `xdist_group(flow_group("sg13g2", "cp_core"))`."""
    return flow_run("sg13g2", "cp_core")
