"""Shared ngspice plumbing for the benches: model lines, .spiceinit, running a deck, reading data.

Every deck runs in its own folder with `ngspice -b`, one thread (`set num_threads=1` in a
.spiceinit beside the deck, after the kit's own .spiceinit content when the kit has one).
The device under test is any netlist file with a `.subckt` of the block; it is instantiated by
pin NAME, so an extracted netlist with another pin order still connects right.
"""
from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Any

import numpy as np

from glasp.kits import Corner, Kit
from glasp.runner import run_tool

PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown subckt|no such file", re.IGNORECASE)


class BenchError(RuntimeError):
    """A bench did not produce a trustworthy result (ngspice error, missing or short data)."""


def corner_of(kit: Kit, corner: str) -> Corner:
    """Kit corner `corner`, or BenchError naming the known ones."""
    if corner not in kit.corners:
        known = ", ".join(kit.corners)
        raise BenchError(f"kit {kit.name}: unknown corner {corner!r}; known: {known}")
    return kit.corners[corner]


def model_lines(kit: Kit, c: Corner, mismatch: bool = False) -> list[str]:
    """The `.lib` lines of corner `c` (the mismatch section when `mismatch`)."""
    models = kit.data["models"]
    mos = c.mos_mm_section if mismatch else c.mos_section
    lines = [f".lib {kit.path(models['mos_lib'])} {mos}"]
    if models.get("cap_lib") and c.cap_section:
        lines.append(f".lib {kit.path(models['cap_lib'])} {c.cap_section}")
    return lines


def spiceinit_text(kit: Kit) -> str:
    """The kit's .spiceinit content (if any) plus one thread a run."""
    rel = kit.data["models"].get("spiceinit")
    base = kit.path(rel).read_text() if rel else ""
    return base.rstrip("\n") + "\n* glasp: one thread a run\nset num_threads=1\n"


def ngspice_env(kit: Kit) -> dict[str, str]:
    """Environment for ngspice: the caller's, with PDK_ROOT and the kit's own variables."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root)
    env.update({k: str(v) for k, v in (kit.data["models"].get("env") or {}).items()})
    return env


def run_deck(kit: Kit, deck: str, run_dir: Path, stem: str, outputs: list[str]) -> Path:
    """Write `stem`.cir and .spiceinit into `run_dir`, run ngspice -b; return the log path.

    Raises BenchError when the log shows an error or any file in `outputs` is missing or empty.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit))
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    cir = run_dir / f"{stem}.cir"
    cir.write_text(deck)
    log = run_dir / f"{stem}.log"
    run_tool(["ngspice", "-b", cir.name], cwd=run_dir, log=log, env=ngspice_env(kit))
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if FATAL.search(ln)]
    missing = [n for n in outputs
               if not (run_dir / n).is_file() or (run_dir / n).stat().st_size == 0]
    if bad or missing:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice run {cir}: errors {bad[:5]} missing outputs {missing}\n{tail}")
    return log


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames, by vector name."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def subckt_pins(netlist: Path, top: str) -> list[str]:
    """Pin names of `.subckt top` in `netlist` (continuation lines joined; params dropped)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == top.lower():
            return [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    raise BenchError(f"{netlist}: no .subckt {top}")


def dut_line(inst: str, netlist: Path, top: str, nodes: dict[str, str]) -> str:
    """Instance line of `top` from `netlist`, its pins wired by name to `nodes` (pin -> node)."""
    pins = subckt_pins(netlist, top)
    upper = {k.upper(): v for k, v in nodes.items()}
    if sorted(p.upper() for p in pins) != sorted(upper):
        raise BenchError(f"{netlist}: .subckt {top} pins {pins}, the bench needs {sorted(upper)}")
    return f"X{inst} {' '.join(upper[p.upper()] for p in pins)} {top}"


def used_record(kit: Kit, c: Corner, netlist: Path, mismatch: bool = False) -> dict[str, Any]:
    """What a bench ran with: kit, corner, model sections, supply V, temperature C, netlist."""
    return {"kit": kit.name, "corner": c.name,
            "mos_section": c.mos_mm_section if mismatch else c.mos_section,
            "cap_section": c.cap_section, "nmos_process": c.nmos_process,
            "pmos_process": c.pmos_process, "supply_v": c.supply_v, "temp_c": c.temp_c,
            "rc": c.rc, "netlist": str(netlist)}


def header(title: str, kit: Kit, c: Corner, netlist: Path | None,
           mismatch: bool = False) -> list[str]:
    """Deck head: title, model lines, the DUT netlist (if any), temperature, temperature probe.

    The probe node `tmeas` carries the simulator's own temperature (B source `temper`), so the
    result records the temperature ngspice used, not only the one asked for.
    """
    inc = [f".include {netlist.resolve()}"] if netlist else []
    return [f"* glasp {title}: kit {kit.name} corner {c.name}", *model_lines(kit, c, mismatch),
            *inc, f".temp {c.temp_c:g}", "BTEMP tmeas 0 V=temper"]
