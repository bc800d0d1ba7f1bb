"""Shared ngspice plumbing for the benches: model lines, .spiceinit, running a deck, reading data.

Every deck runs in its own folder with `ngspice -b`, one thread (`set num_threads=1` in a
.spiceinit beside the deck, after the kit's own .spiceinit content when the kit has one), through
a script `<stem>.sh` beside it that reruns the deck by hand.
The device under test is any netlist file with a `.subckt` of the block; it is instantiated by
pin NAME, so an extracted netlist with another pin order still connects right.

ngspice runs with its standard output unbuffered (UNBUFFERED), so that the log holds its output
and its notes (standard error) in the order it wrote them: a sweep deck that traces its swept
node (`trace`, sweep_methods) then shows, for each point, the notes of the point's own solution
just before the point's trace line.

The deck header makes the simulator report what it ran with: its temperature (`temper`) and
the values of the kit's probe parameters (`models: probe_params`, plus `probe_params_mismatch`
in a mismatch deck), `.param`s set by the loaded model section that tell the sections apart.
"""
from __future__ import annotations

import os
import re
from pathlib import Path
from typing import Any

import numpy as np

from glasp.kits import Corner, Kit
from glasp.runner import exit_text, need, run_tool, tool_env, write_rerun_script

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown subckt|no such file", re.IGNORECASE)


# ngspice's default reltol (1e-3) left the DC sweep 0.06 uA off its own transient steady state at
# the window's high edge (SKY130 slow: 96.088 vs 96.026 uA); at 1e-5 the DC and charge benches
# agree within 0.008 percentage point of mismatch, for ~20 % more run time (measured).
RELTOL = 1e-5
# Newton iterations of an operating point (itl1) and of each DC sweep point (itl2). ngspice's
# 100 and 50 made every 0.1 V step of the regulated pump's 40-copy Monte Carlo fall back to gmin
# and source stepping and then to the transient operating point, whose result is not refined by
# Newton (seen: SKY130 typical, the up current 1-4 uA off its neighbours at those points).
ITL1, ITL2 = 400, 400
# `fast_op` decks add the kit's `models: fast_op_options` (SKY130: no gmin stepping, which
# failed every time before source stepping converged and took most of a deck's time). Where
# source stepping then fails too, ngspice falls back to its transient operating point, which
# Newton does not refine: seen once with gmin stepping off (SKY130 fast, the floor bench, one
# point 2 % off its neighbours). So only these decks take it, each with the reader that proves
# its figures converged: the DC bench (glasp.benches.dc.run_dc: no kept point from the
# transient operating point, read point by point from its traced log, sweep_methods) and the
# Monte Carlo ensemble (glasp.benches.mc.run_mc, the same); the primed Monte Carlo and the
# fresh points (on-a-line checks, glasp.benches.mc.on_a_line); the priming decks, whose result
# is only a starting guess; and the loop bench, whose SKY130 fast-corner operating point falls
# back to the transient one either way (measured), with no such check.


class BenchError(RuntimeError):
    """A bench did not produce a trustworthy result (ngspice error, missing or short data)."""


# How every deck's ngspice runs (run_deck). Its standard output goes to a pipe, which the C
# library buffers in blocks, while its notes (standard error) are written at once: without
# `stdbuf -o0` the log held a sweep's trace lines after all of its stepping notes (measured,
# ngspice 45). `trace` writes through the terminal's capabilities, and ngspice 45 crashes
# (SIGSEGV) when TERM is unset or names a terminal without them (measured: unset, dumb): the
# deck runs with vt100's (ncurses-base's terminfo).
UNBUFFERED = ("env", "TERM=vt100", "stdbuf", "-o0")

# The convergence notes of an operating point (ngspice 45, cktop.c and the transient operating
# point), lower case: each method in the order ngspice tries them, started, then completed or
# failed.
CONVERGENCE_NOTES = (
    ("gmin_start", re.compile(r"starting (dynamic |true |spice3 )?gmin stepping")),
    ("gmin_done", re.compile(r"(dynamic |true |spice3 )?gmin stepping completed")),
    ("gmin_fail", re.compile(r"(dynamic |true |spice3 )?gmin stepping failed")),
    ("src_start", re.compile(r"starting (source|spice3 source) stepping")),
    ("src_done", re.compile(r"source stepping completed")),
    ("src_fail", re.compile(r"source stepping failed")),
    ("tran_start", re.compile(r"transient op started")),
    ("tran_done", re.compile(r"transient op finished successfully")),
    ("tran_fail", re.compile(r"transient op failed")))
METHOD_OF = {"gmin": "gmin", "src": "source", "tran": "transient"}
# A traced sweep point (`trace`): the sweep variable and its value, printed when the point is
# accepted (5 significant digits), e.g. "     v-sweep:   0.29235".
_TRACED = re.compile(r"^\s*([a-z]+-sweep):\s+(\S+)\s*$")
_PLOT_END = re.compile(r"^\s*no\. of data rows\s*:\s*(\d+)\s*$")
_ANSI = re.compile(r"\x1b\[[0-9;]*[a-z]", re.IGNORECASE)


def log_lines(text: str) -> list[str]:
    """The lines of an ngspice log in lower case, split at carriage returns too (the progress
    line `Reference value` ends with one) and without terminal control sequences (`trace`
    writes some)."""
    return [_ANSI.sub("", ln).strip().lower() for ln in re.split(r"[\r\n]", text)]


def note_of(line: str) -> str | None:
    """The CONVERGENCE_NOTES tag of one log line (log_lines), or None."""
    for tag, rx in CONVERGENCE_NOTES:
        if rx.search(line):
            return tag
    return None


def walk_notes(events: list[str]) -> tuple[str | None, str | None, str | None]:
    """(the method that completed, the stepping still open, the last one that failed) of one
    operating point's convergence notes (CONVERGENCE_NOTES tags, in order). BenchError for a
    sequence ngspice does not write: a completion or failure without its start, a stepping
    started inside another, anything after a method completed."""
    method, open_step, last_fail = None, None, None
    for ev in events:
        kind, what = ev.split("_")
        if method is not None:
            raise BenchError(f"log: {ev} after the op converged by {method} ({events})")
        if what == "start":
            if open_step is not None:
                raise BenchError(f"log: {kind} started inside {open_step} ({events})")
            open_step = kind
            continue
        if open_step != kind:
            raise BenchError(f"log: {ev} without its start ({events})")
        open_step = None
        if what == "done":
            method = METHOD_OF[kind]
        else:
            last_fail = kind
    return method, open_step, last_fail


def point_method(events: list[str]) -> str:
    """How ngspice solved one accepted sweep point, from the convergence notes logged since the
    point before (walk_notes): `newton` (none: Newton from the point before, or a restart
    from scratch whose plain Newton converged, which logs nothing), `gmin`, `source` or
    `transient` (the transient operating point, which Newton does not refine). BenchError
    when the notes end in no method (an accepted point needs one)."""
    if not events:
        return "newton"
    method, open_step, _ = walk_notes(events)
    if method is None or open_step is not None:
        raise BenchError(f"log: a sweep point was accepted after {events}")
    return method


def sweep_methods(log: str, sweeps: list[np.ndarray]) -> list[list[str]]:
    """Each point's point_method in a deck's traced DC sweeps (a `trace` of any node before
    them; one list a sweep, in order), from the deck's log. The notes before a point's trace
    line and after the one before (or after the sweep before, or from the log's start) are
    that point's. `sweeps`: each sweep's swept values as the data holds them (the `v-sweep`
    column), so that every trace line is placed on its point. BenchError when the log cannot
    be placed: another number of sweeps or of points in one, a traced value that is not the
    data's (to its 5 printed digits), a sweep whose row count ngspice printed differs, a note
    after a sweep's last point or after the last sweep."""
    out: list[list[str]] = []
    values: list[float] = []
    points: list[str] = []
    events: list[str] = []
    for ln in log_lines(log):
        m = _TRACED.match(ln)
        if m:
            try:
                values.append(float(m.group(2)))
            except ValueError as e:
                raise BenchError(f"log: trace line {ln!r} does not parse") from e
            points.append(point_method(events))
            events = []
            continue
        m = _PLOT_END.match(ln)
        if m:
            if events:
                raise BenchError(f"log: notes {events} after the last point of sweep {len(out)}")
            if not points or int(m.group(1)) != len(points):
                raise BenchError(f"log: sweep {len(out)} has {len(points)} traced points, "
                                 f"ngspice wrote {m.group(1)} rows")
            k = len(out)
            if k >= len(sweeps):
                raise BenchError(f"log: more than the {len(sweeps)} sweeps expected")
            want = np.asarray(sweeps[k], dtype=float)
            got = np.asarray(values)
            if len(want) != len(got) or not np.allclose(got, want, rtol=1e-4, atol=1e-12):
                raise BenchError(f"log: sweep {k} traced {len(got)} points, the data holds "
                                 f"{len(want)} (or other values)")
            out.append(points)
            values, points = [], []
            continue
        tag = note_of(ln)
        if tag:
            events.append(tag)
    if events or points:
        raise BenchError(f"log: notes {events} or {len(points)} traced points after the last "
                         "sweep's end")
    if len(out) != len(sweeps):
        raise BenchError(f"log: {len(out)} traced sweeps, expected {len(sweeps)}")
    return out


def unrefined_points(methods: list[str], values: np.ndarray, keep: slice,
                     where: str) -> list[list[Any]]:
    """[value, method] of each point of one traced sweep (sweep_methods' `methods`, the swept
    `values`) that needed more than Newton, among the points `keep` selects (those the bench
    reports); BenchError when one of them came from the transient operating point, which Newton
    does not refine (`where` names the deck in the message)."""
    idx = range(len(methods))[keep]
    bad = [float(values[k]) for k in idx if methods[k] == "transient"]
    if bad:
        raise BenchError(f"{where}: the points at {bad} came from ngspice's transient operating "
                         "point, which Newton does not refine: not a result")
    return [[float(values[k]), methods[k]] for k in idx if methods[k] != "newton"]


def corner_of(kit: Kit, corner: str) -> Corner:
    """Kit corner `corner`, or BenchError naming the known ones."""
    if corner not in kit.corners:
        known = ", ".join(kit.corners)
        raise BenchError(f"kit {kit.name}: unknown corner {corner!r}; known: {known}")
    return kit.corners[corner]


def section_lines(lib: Path, section: str, skip: list[str]) -> list[str]:
    """The body of `.lib <section>` in the kit's library file `lib`, read from the kit at call
    time, with every `.include` path made absolute and the includes whose path (relative to the
    library's folder) starts with a prefix of `skip` left out. BenchError when the section is
    missing."""
    out, inside = [], False
    for line in Path(lib).read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".lib" and words[1:2] == [section]:
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".endl":
            return out
        if not inside:
            continue
        if words[:1] and words[0].lower() == ".include":
            rel = words[1].strip("\"'")
            if any(rel.startswith(pre) for pre in skip):
                continue
            line = f".include {(Path(lib).parent / rel).resolve()}"
        out.append(line)
    raise BenchError(f"{lib}: no section {section!r}")


def model_lines(kit: Kit, c: Corner, mismatch: bool = False) -> list[str]:
    """The model lines of corner `c` (the mismatch section when `mismatch`): `.lib FILE SECTION`,
    or, where the kit data names `models: skip_includes`, the section's own lines without those
    includes (the device models the benches never instantiate)."""
    models = kit.data["models"]
    mos = c.mos_mm_section if mismatch else c.mos_section
    skip = list(models.get("skip_includes") or [])
    lib = kit.path(models["mos_lib"])
    if skip:
        lines = [f"* glasp: section {mos} of {lib} without the includes {' '.join(skip)}",
                 *section_lines(lib, mos, skip), f"* glasp: end of section {mos}"]
    else:
        lines = [f".lib {lib} {mos}"]
    if models.get("cap_lib") and c.cap_section:
        lines.append(f".lib {kit.path(models['cap_lib'])} {c.cap_section}")
    return lines


def spiceinit_text(kit: Kit) -> str:
    """The kit's .spiceinit content (if any) plus one thread a run."""
    rel = kit.data["models"].get("spiceinit")
    base = kit.path(rel).read_text() if rel else ""
    return base.rstrip("\n") + "\n* glasp: one thread a run\nset num_threads=1\n"


def relative_includes(deck: str, run_dir: Path, keep: tuple[str, ...] = ()) -> str:
    """`deck` with each absolute `.include` path written relative to `run_dir` (the deck's own
    folder, where ngspice runs), so a run tree that is moved or copied whole still reruns; `.lib`
    paths and the includes under a `keep` prefix (the kit's own files) stay absolute."""
    def rel(m: re.Match) -> str:
        if any(m.group(2).startswith(k) for k in keep):
            return m.group(0)
        return m.group(1) + os.path.relpath(m.group(2), Path(run_dir).resolve())

    return re.sub(r"^(\.include\s+)(/\S+)", rel, deck, flags=re.M | re.I)


def run_deck(kit: Kit, deck: str, run_dir: Path, stem: str, outputs: list[str]) -> Path:
    """Write `stem`.cir (relative_includes), .spiceinit and the rerun script `stem`.sh into
    `run_dir`, run the script (ngspice -b, its standard output unbuffered and TERM set:
    UNBUFFERED); return the log path.

    Raises BenchError when ngspice exits non-zero (no deck here ends with `quit`, so nothing
    explains another exit: not the abort at exit of `.options maxord=1` with `quit`), when the
    log shows an error, or when any file in `outputs` is missing or empty.
    """
    need("ngspice")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit))
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    cir = run_dir / f"{stem}.cir"
    cir.write_text(relative_includes(deck, run_dir, (str(Path(kit.pdk_root).resolve()) + os.sep,)))
    for tool in ("env", "stdbuf"):
        need(tool)
    script = write_rerun_script(run_dir / f"{stem}.sh", kit, [*UNBUFFERED, "ngspice", "-b",
                                                               cir.name])
    log = run_dir / f"{stem}.log"
    proc = run_tool(["/bin/sh", script.name], cwd=run_dir, log=log, env=tool_env(kit))
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if FATAL.search(ln)]
    missing = [n for n in outputs
               if not (run_dir / n).is_file() or (run_dir / n).stat().st_size == 0]
    if bad or missing or proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice run {cir}: {exit_text(proc.returncode)}, errors {bad[:5]} "
                         f"missing outputs {missing}\n{tail}")
    return log


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames, by vector name
    (lower case). Leading lines that start with `*` are comments and skipped (ngspice writes
    none; a test's planted file says what it is there). BenchError for a missing or empty file,
    a row that does not parse or has another column count than the names, or a value that is
    not finite."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"wrdata file {path} is missing or empty")
    lines = path.read_text(errors="replace").splitlines()
    while lines and lines[0].lstrip().startswith("*"):
        lines = lines[1:]
    if not lines:
        raise BenchError(f"wrdata file {path} holds only comments")
    names = lines[0].lower().split()
    try:
        rows = [[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    except ValueError as e:
        raise BenchError(f"wrdata file {path}: a row does not parse: {e}") from e
    if not names or any(len(r) != len(names) for r in rows):
        raise BenchError(f"wrdata file {path}: a row's column count differs from the "
                         f"{len(names)} names")
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise BenchError(f"wrdata file {path}: a value is not finite")
    return {n: data[:, i] for i, n in enumerate(names)}


def subckt_pins(netlist: Path, top: str | None = None) -> list[str]:
    """Pin names of `.subckt top` in the SPICE file `netlist` (the first .subckt when `top` is
    None; names compared without case; continuation lines joined; parameters dropped).
    [] when the file or the subckt is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        return []
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        words = line.split()
        if (len(words) >= 2 and words[0].lower() == ".subckt"
                and (top is None or words[1].lower() == top.lower())):
            return [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    return []


def dut_line(inst: str, netlist: Path, top: str, nodes: dict[str, str]) -> str:
    """Instance line of `top` from `netlist`, its pins wired by name to `nodes` (pin -> node)."""
    pins = subckt_pins(netlist, top)
    if not pins:
        raise BenchError(f"{netlist}: no .subckt {top}")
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


def probe_params(kit: Kit, mismatch: bool = False) -> list[str]:
    """Names of the model-section parameters a deck reports (kit data `models: probe_params`,
    plus `probe_params_mismatch` for a mismatch deck: those only the mismatch sections set)."""
    models = kit.data["models"]
    names = list(models.get("probe_params") or [])
    if mismatch:
        names += list(models.get("probe_params_mismatch") or [])
    return names


def probe_vectors(kit: Kit, mismatch: bool = False) -> str:
    """The `wrdata` vectors of the section probes that header() adds (space-separated)."""
    return " ".join(f"v(glasp_prb{k})" for k in range(len(probe_params(kit, mismatch))))


def read_probes(kit: Kit, data: dict[str, np.ndarray], mismatch: bool = False) -> dict[str, float]:
    """{parameter: value} of the section probes as the simulator reported them in `data`
    (read_wrdata columns of a deck whose wrdata line has probe_vectors())."""
    out = {}
    for k, name in enumerate(probe_params(kit, mismatch)):
        col = f"v(glasp_prb{k})"
        if col not in data:
            raise BenchError(f"section probe {name} ({col}) not in the bench output")
        out[name] = float(data[col][0])
    return out


def header(title: str, kit: Kit, c: Corner, netlist: Path | None,
           mismatch: bool = False, fast_op: bool = False) -> list[str]:
    """Deck head: title, model lines, the DUT netlist (if any), temperature, probes.

    The probe node `tmeas` carries the simulator's own temperature (B source `temper`) and each
    node `glasp_prb<k>` the value of the k-th probe_params() parameter of the loaded section, so
    the result records what ngspice used, not only what was asked for. `fast_op`: the kit's
    `models: fast_op_options` (only for decks whose reader proves convergence).
    """
    inc = [f".include {netlist.resolve()}"] if netlist else []
    probes = [f"BPRB{k} glasp_prb{k} 0 V={{{name}}}"
              for k, name in enumerate(probe_params(kit, mismatch))]
    return [f"* glasp {title}: kit {kit.name} corner {c.name}", *model_lines(kit, c, mismatch),
            *inc, f".options reltol={RELTOL:g} itl1={ITL1} itl2={ITL2}"
            + (f" {kit.data['models'].get('fast_op_options') or ''}".rstrip() if fast_op else ""),
            f".temp {c.temp_c:g}", "BTEMP tmeas 0 V=temper",
            *probes]
