"""Run an external tool in a run folder, logging its output; report progress."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path


class ToolMissing(RuntimeError):
    """A tool the flow needs is not on PATH: always a failure."""


def need(tool: str) -> str:
    """Path of `tool`, or ToolMissing."""
    path = shutil.which(tool)
    if not path:
        raise ToolMissing(f"{tool} not found on PATH")
    return path


def progress(msg: str) -> None:
    """One progress line on stderr, with wall-clock time."""
    print(f"[glasp {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


def python_exe() -> str:
    """The Python that has the klayout module, for the kits' run_drc.py / run_lvs.py:
    $PYTHON_EXE (read at call time), else /opt/eda/bin/python3."""
    return need(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))


def run_tool(cmd: list[str], cwd: Path, log: Path, env: dict[str, str] | None = None,
             stdin: str | None = None) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd`, write stdout+stderr to `log`; the caller parses reports."""
    need(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=cwd, env=env, input=stdin, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(proc.stdout)
    return proc


def tool_version(cmd: list[str]) -> str:
    """First non-empty line a tool prints for its version query."""
    try:
        out = subprocess.run(cmd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"unavailable: {exc}"
    for line in out.splitlines():
        if line.strip():
            return line.strip()
    return "unknown"
