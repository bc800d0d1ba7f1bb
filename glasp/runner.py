"""Run an external tool in a run folder, logging its output; the environment and rerun script
of a tool run on a kit; tool versions; progress lines."""
from __future__ import annotations

import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path
from typing import TYPE_CHECKING

if TYPE_CHECKING:
    from glasp.kits import Kit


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
    """Run `cmd` in `cwd`, write stdout+stderr to `log`; the caller parses reports.

    The caller also judges `returncode`: a non-zero exit that the step's own report does not
    explain fails the step (exit_text words it for the cause). Per tool (kit-facts): netgen and
    the SG13G2 KLayout LVS driver exit 0 even on a mismatch, so any other exit is unexplained;
    run_drc.py exits 1 on violations (the kit data's `violation_exit`); a KLayout .drc deck,
    Magic and ngspice exit 0 when they finished.
    """
    need(cmd[0])
    cwd.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run(cmd, cwd=cwd, env=env, input=stdin, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(proc.stdout)
    return proc


def exit_text(rc: int) -> str:
    """How a tool ended, for a cause: "exit 3", or "killed by SIGSEGV" for a negative code
    (a signal, from subprocess) or 128 + N (a signal, from a shell's exec)."""
    sig = -rc if rc < 0 else (rc - 128 if 128 < rc < 160 else 0)
    if sig:
        try:
            name = signal.Signals(sig).name
        except ValueError:
            name = f"signal {sig}"
        return f"exit {rc} (killed by {name})" if rc > 0 else f"killed by {name}"
    return f"exit {rc}"


def kit_env(kit: Kit) -> dict[str, str]:
    """The variables the kit's tool files expect: PDK_ROOT, PDK and the kit data's
    `models: env` entries (in that order, later ones win)."""
    env = {"PDK_ROOT": str(kit.pdk_root), "PDK": str(kit.data["pdk"])}
    env.update({k: str(v) for k, v in (kit.data["models"].get("env") or {}).items()})
    return env


def tool_env(kit: Kit) -> dict[str, str]:
    """Environment for any tool run on `kit` (ngspice, Magic): the caller's environment, read at
    call time, with kit_env(kit) on top."""
    env = dict(os.environ)
    env.update(kit_env(kit))
    return env


def _sh_word(word: str, pdk_root: str) -> str:
    """`word` quoted for sh; a path inside `pdk_root` is written as "$PDK_ROOT"/rest."""
    if pdk_root and word.startswith(pdk_root.rstrip("/") + "/"):
        return '"$PDK_ROOT"/' + shlex.quote(word[len(pdk_root.rstrip("/")) + 1:])
    return shlex.quote(word)


def write_rerun_script(path: Path, kit: Kit, cmd: list[str], stdin_null: bool = False) -> Path:
    """Write `path`: an executable sh script that reruns `cmd` by hand in its own folder.

    It exports kit_env(kit), changes to the script's folder and execs `cmd` (paths inside the
    kit's PDK_ROOT written through $PDK_ROOT; stdin from /dev/null when `stdin_null`).
    """
    env = kit_env(kit)
    lines = ["#!/bin/sh", f"# Rerun by hand (written by glasp): {path.name}",
             *(f"export {k}={shlex.quote(v)}" for k, v in env.items()),
             'cd "$(dirname "$0")" || exit 1',
             "exec " + " ".join(_sh_word(w, env["PDK_ROOT"]) for w in cmd)
             + (" </dev/null" if stdin_null else ""), ""]
    path.write_text("\n".join(lines))
    path.chmod(0o755)
    return path


def _version_output(cmd: list[str]) -> str:
    """Everything `cmd` prints (stdout and stderr), or "unavailable: <why>"."""
    try:
        return subprocess.run(cmd, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        return f"unavailable: {exc}"


# tool: (version query, pattern of the version in its output, format of the recorded string)
_VERSION_QUERIES: dict[str, tuple[list[str], str, str]] = {
    "ngspice": (["ngspice", "-v"], r"\b(ngspice-[\w.+-]+)", "{}"),
    "klayout": (["klayout", "-b", "-v"], r"\bKLayout\s+(\d[\w.+-]*)", "KLayout {}"),
    "magic": (["magic", "--version"], r"^\s*(\d+\.\d+\.\d+)\s*$", "Magic {}"),
    "netgen": (["netgen", "-batch", "quit"], r"\bNetgen\s+(\d[\w.+-]*)", "Netgen {}"),
}


def tool_versions() -> dict[str, str]:
    """glasp's version ("0.0.1") and each tool's version as the tool prints it ("ngspice-45",
    "KLayout 0.30.8", "Magic 8.3.629", "Netgen 1.5.321"); a tool that is missing or prints no
    version gives "unavailable: <why>"."""
    from glasp import __version__

    out = {"glasp": __version__}
    for tool, (cmd, pattern, fmt) in _VERSION_QUERIES.items():
        text = _version_output(cmd)
        m = re.search(pattern, text, re.M)
        if text.startswith("unavailable:"):
            out[tool] = text
        elif m:
            out[tool] = fmt.format(m.group(1))
        else:
            first = next((ln.strip() for ln in text.splitlines() if ln.strip()), "")
            out[tool] = f"unavailable: no version in {' '.join(cmd)} output {first[:60]!r}"
    return out
