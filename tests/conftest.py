"""Shared fixtures: ONE flow run per kit for the whole session.

Under pytest-xdist (`--dist loadgroup`) every test that uses a kit's flow carries that kit's
xdist group, so one worker runs the flow and all its tests; the other workers take the rest.
"""
from __future__ import annotations

import functools
import os
from pathlib import Path
from typing import Callable

import pytest

from glasp.jobs import default_jobs

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs" / "test"
KITS = ("sky130", "sg13g2")
BLOCK = "cp_core"


def atomic(path: Path, write: Callable[[Path], object]) -> Path:
    """`write(tmp)` then rename to `path`: xdist workers that run the same module fixture write
    the same files, and none may read another's half-written one."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{os.getpid()}.{path.name}")
    write(tmp)
    os.replace(tmp, path)
    return path


def kit_params(prefix: str = "flow") -> list:
    """The kits as fixture params, each in its own xdist group `<prefix>_<kit>`."""
    return [pytest.param(k, marks=pytest.mark.xdist_group(f"{prefix}_{k}")) for k in KITS]


@functools.lru_cache(maxsize=None)
def flow_run(kit: str) -> tuple[str, Path, dict]:
    """(kit name, run folder, summary) of the session's one flow run of cp_core on `kit` (run
    on first use in this worker; the tests that use it carry the group `flow_<kit>`)."""
    from glasp.flow import run_flow

    out = RUNS / kit / BLOCK
    return kit, out, run_flow(kit, BLOCK, out, jobs=default_jobs())


@pytest.fixture(scope="session", params=kit_params())
def flow(request):
    """The session's flow run on each kit (flow_run)."""
    return flow_run(request.param)


@pytest.fixture(scope="session")
def flow_sg13g2():
    """The session's flow run on SG13G2 alone; tests using it carry `xdist_group("flow_sg13g2")`."""
    return flow_run("sg13g2")
