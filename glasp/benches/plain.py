"""Plain testbench: the pump as a designer drops it into a top-level testbench.

Ideal supplies, an ideal reference current with one diode of compliance to VDD (as
glasp.benches.dc), OUT held by an ideal source, and nothing else: no nodesets, no priming, no
lead points, and ngspice's default tolerances and iteration limits (the deck head is
glasp.benches.ngspice.header without its `.options` line; the kit's own .spiceinit and one
thread a run stay). At each control state (up on, down on, both off):

- a plain `op` with OUT at mid-window, in a deck of its own; how ngspice got there is read from
  its log (op_method): `newton` (no stepping message), `gmin` (a gmin stepping completed),
  `source` (gmin stepping failed, source stepping completed), `transient` (both failed, the
  transient operating point finished) or `failed` (no operating point). A log that fits none of
  these (a stepping started and never ended, no end marker) is a BenchError;
- a DC sweep of OUT from one step below the window's low edge to one step above its high edge
  (the DC bench's step, glasp.benches.dc.N_STEPS intervals across the window), in a deck of its
  own, so that every in-window point has a neighbour on each side. The sweep's first point is
  an operating point from nothing too: where it comes back from the transient operating point
  unrefined, the first in-window point shows it. A sweep that stops short (ngspice found no
  solution at some OUT) is a BenchError, never a figure.

The decks change nothing a designer would not: the sweep steps as the DC bench's, and
`option numdgt` only sets the digits written.

Smoothness (kink_pct): the largest distance of any in-window point of the state's OUT current
from the line through its two neighbours, in % of the reference current. Figures:
plain_op_fallbacks (the states whose op needed the transient operating point or failed) and
plain_kink_pct (the largest kink_pct of the three states); the up and down sweeps also give
the window's mismatch and deviation (glasp.benches.dc.window_figures), to set beside the DC
bench's, and plain_op_vs_sweep_pct, the op's largest distance from its own sweep at
mid-window (a transient operating point is not refined by Newton).
"""
from __future__ import annotations

import re
import time
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.dc import (DIODE_MODEL, N_STEPS, compliance_line, control_levels,
                              control_pins, window_figures, window_points)
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, note_of,
                                   probe_vectors, read_wrdata, relative_includes, spiceinit_text,
                                   subckt_pins, used_record, walk_notes)
from glasp.kits import Kit
from glasp.runner import need, run_tool, tool_env, write_rerun_script

# state -> (up on, down on); the OUT current's sign: + into OUT (up), - out of it (down)
STATES = {"up": (True, False), "dn": (False, True), "idle": (False, False)}
SIGN = {"up": 1.0, "dn": -1.0, "idle": 1.0}
OP_METHODS = ("newton", "gmin", "source", "transient", "failed")
FALLBACKS = ("transient", "failed")   # what plain_op_fallbacks counts
END_MARK = "glasp-plain-end"          # echoed last: a log without it was cut short
EDGE_TOL_V = 1e-9

_ABORTED = re.compile(r"simulation\(s\) aborted")
_GMIN_DONE = re.compile(r"(dynamic |true |spice3 )?gmin stepping completed")
_SRC_DONE = re.compile(r"source stepping completed")
_TRAN_DONE = re.compile(r"transient op finished successfully")


def op_method(log: str) -> str:
    """How ngspice's operating point ended, from the text of its log (one `op` a deck): one of
    OP_METHODS. BenchError for a log that fits none: no END_MARK (cut short), a stepping that
    started and neither completed nor failed (a transient op that started is a failure only
    when the op aborted), a completion or failure without its start, a stepping started
    inside another, anything tried after a method completed, an abort after a success, every
    stepping failed with neither the transient op's failure nor an abort."""
    lines = [ln.strip().lower() for ln in log.splitlines()]
    if END_MARK not in lines:
        raise BenchError(f"op log has no end marker {END_MARK!r}: the run was cut short")
    aborted = any(_ABORTED.search(ln) for ln in lines)
    events = [t for t in (note_of(ln) for ln in lines) if t]
    method, open_step, last_fail = walk_notes(events)
    if method is not None:
        if aborted or open_step is not None:
            why = "the op aborted" if aborted else f"{open_step} started again"
            raise BenchError(f"op log: converged by {method}, yet {why} ({events})")
        return method
    if open_step is not None and not (open_step == "tran" and aborted):
        raise BenchError(f"op log: {open_step} started and never ended ({events})")
    if not events and not aborted:
        return "newton"
    if aborted or last_fail == "tran" or open_step == "tran":
        return "failed"
    raise BenchError(f"op log: every stepping failed but the op neither aborted nor tried the "
                     f"transient operating point ({events})")


def sweep_fallbacks(log: str) -> dict[str, int]:
    """How many points of a DC sweep needed help, from its log: {gmin, source, transient}
    (each the number of such steppings that completed; information)."""
    low = log.lower()
    return {"gmin": len(_GMIN_DONE.findall(low)), "source": len(_SRC_DONE.findall(low)),
            "transient": len(_TRAN_DONE.findall(low))}


def kink_pct(v: np.ndarray, i_ua: np.ndarray, lo_v: float, hi_v: float,
             iref_ua: float) -> tuple[float, float]:
    """(largest distance in % of `iref_ua` of any point with OUT in [`lo_v`, `hi_v`] (V) from the
    line through its two neighbours (by OUT, either sweep order), OUT of that point). BenchError
    when an in-window point lacks a neighbour on either side or the window has none."""
    v, i = np.asarray(v, dtype=float), np.asarray(i_ua, dtype=float)
    order = np.argsort(v, kind="stable")
    v, i = v[order], i[order]
    inside = np.nonzero((v >= lo_v - EDGE_TOL_V) & (v <= hi_v + EDGE_TOL_V))[0]
    if not len(inside):
        raise BenchError(f"no sweep point in the window [{lo_v}, {hi_v}] V")
    if inside[0] == 0 or inside[-1] == len(v) - 1:
        raise BenchError("the sweep does not reach one step beyond each edge of the window")
    k = inside
    t = (v[k] - v[k - 1]) / (v[k + 1] - v[k - 1])
    line = i[k - 1] + t * (i[k + 1] - i[k - 1])
    d = 100.0 * np.abs(i[k] - line) / iref_ua
    j = int(np.argmax(d))
    return float(d[j]), float(v[k[j]])


def plain_header(title: str, kit: Kit, c: Any, netlist: Path) -> list[str]:
    """glasp.benches.ngspice.header without its `.options` line (ngspice's defaults);
    BenchError unless the header had exactly one."""
    lines = header(title, kit, c, netlist)
    opts = [ln for ln in lines if ln.lower().startswith(".option")]
    if len(opts) != 1:
        raise BenchError(f"deck header has {len(opts)} .options lines, expected 1")
    return [ln for ln in lines if ln not in opts]


def plain_deck(kit: Kit, netlist: Path, corner: str, i_ua: float, window_v: float, top: str,
               state: str, analysis: str, probes: tuple[str, ...] = ()) -> str:
    """Deck text of one state (`up`, `dn`, `idle`) and one analysis (`op` at mid-window, or `dc`
    from one step below the window to one step above it); writes `<analysis>.dat`."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    step = (pts["hi"] - pts["lo"]) / N_STEPS
    pins = subckt_pins(netlist, top)
    s = c.supply_v
    nodes = {p: p.lower() for p in ("VDD", "VSS", "IREF", "OUT", *control_pins(pins))}
    up, dn = STATES[state]
    vecs = " ".join(["i(VOUT)", *(f"v({p})" for p in probes), "v(vdd) v(tmeas)",
                     probe_vectors(kit)])
    if analysis == "op":
        run = "op"
    elif analysis == "dc":
        run = f"dc VOUT {pts['lo'] - step:.9g} {pts['hi'] + step:.9g} {step:.9g}"
    else:
        raise BenchError(f"plain bench: unknown analysis {analysis!r}")
    lines = plain_header(f"plain testbench, {state}, {analysis}", kit, c, netlist) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", f"IREF vdd iref {i_ua:g}u", DIODE_MODEL,
        compliance_line("iref"),
        *(f"V{p} {p.lower()} 0 {v:g}" for p, v in control_levels(pins, s, up, dn).items()),
        f"VOUT out 0 {pts['mid']:.9g}", dut_line("DUT", netlist, top, nodes),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", run,
        f"wrdata {analysis}.dat {vecs}", f"echo {END_MARK}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_plain_deck(kit: Kit, deck: str, run_dir: Path, stem: str) -> tuple[str, float, int]:
    """Write `stem`.cir, .spiceinit (one thread) and the rerun script into `run_dir` and run it;
    (the log's text, wall seconds, exit status). Unlike glasp.benches.ngspice.run_deck nothing
    is judged here: a failed op is a result (op_method reads it), the caller judges the rest."""
    need("ngspice")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit))
    for old in run_dir.glob("*.dat"):
        old.unlink()
    cir = run_dir / f"{stem}.cir"
    cir.write_text(relative_includes(deck, run_dir, (str(Path(kit.pdk_root).resolve()) + "/",)))
    script = write_rerun_script(run_dir / f"{stem}.sh", kit, ["ngspice", "-b", cir.name])
    log = run_dir / f"{stem}.log"
    t0 = time.monotonic()
    proc = run_tool(["/bin/sh", script.name], cwd=run_dir, log=log, env=tool_env(kit))
    return log.read_text(errors="replace"), time.monotonic() - t0, proc.returncode


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-15:])


def _data(run_dir: Path, name: str) -> dict[str, np.ndarray] | None:
    """read_wrdata of `name` in `run_dir`, or None when it is missing or empty."""
    p = run_dir / name
    if not p.is_file() or p.stat().st_size == 0:
        return None
    return read_wrdata(p)


def run_state(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str, state: str,
              i_ua: float, window_v: float,
              probes: tuple[str, ...] = ()) -> tuple[dict[str, Any], np.ndarray, np.ndarray]:
    """One control state: (its record, the sweep's OUT in V, the OUT current in uA, + in the
    state's own sense). The record: the op's method, seconds and OUT current (uA; None when it
    failed), the probes' voltages at the op; the sweep's seconds, its own fallbacks, kink_pct
    and its OUT, the sweep's current at mid-window and the op's distance from it (% of
    `i_ua`). BenchError: an op log that op_method cannot read, a non-zero exit or missing data
    beside an op that did not fail, a sweep that exits non-zero or stops short."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    sign = SIGN[state]
    d_op = Path(run_dir) / state / "op"
    log, wall, rc = run_plain_deck(kit, plain_deck(kit, netlist, corner, i_ua, window_v, top,
                                                   state, "op", probes), d_op, "op")
    method = op_method(log)
    data = _data(d_op, "op.dat")
    if method != "failed" and (rc != 0 or data is None):
        raise BenchError(f"{d_op}: op by {method} but exit {rc}, op.dat "
                         f"{'missing' if data is None else 'written'}\n{_tail(log)}")
    op_ua = None if method == "failed" else sign * float(data["i(vout)"][0]) * 1e6
    rec: dict[str, Any] = {
        "state": state, "op_method": method, "op_s": round(wall, 2),
        "op_fallback": method in FALLBACKS, "op_out_ua": op_ua,
        "op_nodes": {} if method == "failed" else
        {p: float(data[f"v({p})".lower()][0]) for p in probes}}
    d_dc = Path(run_dir) / state / "dc"
    log, wall, rc = run_plain_deck(kit, plain_deck(kit, netlist, corner, i_ua, window_v, top,
                                                   state, "dc", probes), d_dc, "dc")
    data = _data(d_dc, "dc.dat")
    n = 0 if data is None else len(data["v-sweep"])
    ended = any(ln.strip().lower() == END_MARK for ln in log.splitlines())
    if rc != 0 or not ended or n != N_STEPS + 3:
        raise BenchError(f"{d_dc}: the plain sweep stopped short (exit {rc}, end marker "
                         f"{'seen' if ended else 'missing'}, {n} of {N_STEPS + 3} points): "
                         f"ngspice found no solution at some OUT\n{_tail(log)}")
    v = data["v-sweep"]
    cur = sign * data["i(vout)"] * 1e6
    k, at = kink_pct(v, cur, pts["lo"], pts["hi"], i_ua)
    j = int(np.argmin(np.abs(v - pts["mid"])))
    rec.update({"sweep_s": round(wall, 2), "sweep_fallbacks": sweep_fallbacks(log),
                "kink_pct": k, "kink_at_v": at, "sweep_mid_ua": float(cur[j]),
                "op_vs_sweep_pct": None if op_ua is None else 100.0 * abs(op_ua - cur[j]) / i_ua})
    return rec, v, cur


def plain_figures(states: dict[str, dict[str, Any]], v: np.ndarray, i_up_ua: np.ndarray,
                  i_dn_ua: np.ndarray, lo_v: float, hi_v: float, i_ua: float) -> dict[str, Any]:
    """The bench's figures from its state records (run_state) and the up and down sweeps (OUT
    `v` in V, currents in uA): plain_op_fallbacks (the states whose op needed the transient
    operating point or failed), plain_kink_pct (the largest state kink_pct) and the state it is
    in, plain_op_vs_sweep_pct (the op's largest distance from its own converged sweep, % of
    `i_ua`; None when an op failed), and the window's mismatch and deviation of the plain
    sweeps (plain_mismatch_pct, plain_deviation_pct, %; glasp.benches.dc.window_figures over
    the in-window points)."""
    worst = max(states, key=lambda s: states[s]["kink_pct"])
    gaps = [r["op_vs_sweep_pct"] for r in states.values()]
    v = np.asarray(v)
    keep = (v >= lo_v - EDGE_TOL_V) & (v <= hi_v + EDGE_TOL_V)
    w = window_figures(v[keep], np.asarray(i_up_ua)[keep], np.asarray(i_dn_ua)[keep], i_ua)
    return {"plain_op_fallbacks": float(sum(1 for r in states.values()
                                            if r["op_method"] in FALLBACKS)),
            "plain_op_methods": {s: r["op_method"] for s, r in states.items()},
            "plain_kink_pct": float(states[worst]["kink_pct"]), "plain_kink_state": worst,
            "plain_kink_at_v": states[worst]["kink_at_v"],
            "plain_op_vs_sweep_pct": None if None in gaps else float(max(gaps)),
            "plain_mismatch_pct": w["mismatch_pct"], "plain_deviation_pct": w["deviation_pct"]}


def run_plain(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
              i_ua: float = 100.0, window_v: float | None = None,
              probes: tuple[str, ...] = ()) -> dict[str, Any]:
    """The plain testbench at `corner`: each state's record under `states` and the figures of
    plain_figures; `probes` (node names such as `xdut.vbn`) are recorded at each op."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    pts = window_points(c.supply_v, window_v)
    t0 = time.monotonic()
    states, sweeps = {}, {}
    for s in STATES:
        states[s], v, sweeps[s] = run_state(kit, netlist, corner, run_dir, top=top, state=s,
                                             i_ua=i_ua, window_v=window_v, probes=probes)
        if s != "up" and not np.allclose(v, sweeps["out_v"]):
            raise BenchError(f"plain {s} sweep has other OUT points than the up sweep")
        sweeps.setdefault("out_v", v)
    res = used_record(kit, c, netlist)
    res.update({"bench": "plain", "i_target_ua": float(i_ua), "window_v": window_v,
                "window_lo_v": pts["lo"], "window_hi_v": pts["hi"],
                "tolerances": "ngspice defaults (no .options)", "states": states,
                "out_v": sweeps["out_v"].tolist(),
                **{f"i_{s}_ua": sweeps[s].tolist() for s in STATES}})
    res.update(plain_figures(states, sweeps["out_v"], sweeps["up"], sweeps["dn"], pts["lo"],
                             pts["hi"], i_ua))
    res["bench_s"] = round(time.monotonic() - t0, 1)
    return res
