"""The plain testbench (glasp.benches.plain): how ngspice's op ended, read from recorded logs;
the smoothness figure on synthetic sweeps; the rows' reductions over the three control states;
the plain bench's currents against the DC bench's (cp.plain_vs_dc, a gate) on both benches'
results recorded at SKY130 typical (tests/cases/cp_plain_dc_sky130_typical.json), with planted
differences.

Recorded ngspice 45 logs in tests/cases (each the log of one deck, the bench's end marker
echoed last; named *_log.txt, since the repository ignores *.log):
- plain_op_newton: Newton alone (cp without its start-up devices, started from nodesets at its
  no-bias state; SKY130 fast, both sides off)
- plain_op_gmin: dynamic gmin stepping completed (cp, SG13G2 typical, up on)
- plain_op_source: both gmin steppings failed, source stepping completed (cp without its
  start-up devices, SKY130 fast, both off: it lands on the no-bias state)
- plain_op_transient: gmin and source stepping failed, the transient op finished (cp, SKY130
  fast, both off: the issue's case)
- plain_op_failed: every method failed and the op aborted (a one-node circuit with no DC
  solution: a current that jumps from +1 mA to -1 mA at 0.5 V)
- plain_dc_source: a plain DC sweep whose points took source stepping three times (cp, SKY130
  typical, up on)
A garbled log (cut short, a stepping without its end, an end without its start) is derived
from these and must be a BenchError. Expectations come from the log text itself (the lines it
holds), from the spec's rows, and from a parabola's distance to the line through its
neighbours, derived by algebra in its test's docstring (a h^2).

One real op deck a kit (typical, up on), one ngspice thread: 1.7 s on SG13G2 and 5.6 s on
SKY130 with the netlist written (its op falls back to the transient operating point).
"""
from __future__ import annotations

import copy
import json
import time
from pathlib import Path

import numpy as np
import pytest

from glasp.benches import plain
from glasp.benches.dc import N_STEPS, window_points
from glasp.benches.ngspice import BenchError, header
from glasp.cells import cp
from glasp.crosscheck import limits
from glasp.kits import load_kit
from glasp.spec import gate, load_spec

from conftest import CASES, RUNS, flow_group, flow_run, kit_params

ROWS = load_spec("cp")["rows"]
KINK_ROW, FALLBACK_ROW = ROWS["plain_kink_pct"], ROWS["plain_op_fallbacks"]
I_UA = 100.0
# What plain_op_fallbacks counts, as spec/cp.yaml's row says it: "the number of states whose op
# needed the transient operating point or failed"
FALLBACK_METHODS = ("transient", "failed")


def _log(name: str) -> str:
    return (CASES / f"plain_op_{name}_log.txt").read_text()


# ------------------------------------------------------------------ how the op ended


@pytest.mark.parametrize("method", ["newton", "gmin", "source", "transient", "failed"])
def test_each_recorded_op_log_reads_as_its_method(method):
    assert plain.op_method(_log(method)) == method


def test_the_recorded_logs_hold_what_their_names_say():
    """A second reading of the fixtures, by their own lines: the transient one tried gmin and
    source stepping first; the newton one holds no stepping at all; the failed one aborted."""
    t = _log("transient")
    order = [t.index(s) for s in ("Starting dynamic gmin stepping", "Starting source stepping",
                                  "Transient op started", "Transient op finished successfully")]
    assert order == sorted(order)
    assert "stepping" not in _log("newton").lower()
    assert "op simulation(s) aborted" in _log("failed")
    assert "Dynamic gmin stepping completed" in _log("gmin")


def _drop(text: str, what: str) -> str:
    lines = text.splitlines()
    assert any(what in ln for ln in lines), what
    return "\n".join(ln for ln in lines if what not in ln)


GARBLED = {
    "cut short in the transient op": lambda: _log("transient").split("Transient op started")[0]
    + "Note: Transient op started\n",
    "no end marker": lambda: _drop(_log("gmin"), plain.END_MARK),
    "transient op never ended": lambda: _drop(_log("transient"), "finished successfully"),
    "gmin stepping completed without its start": lambda: _drop(_log("gmin"), "Starting dynamic"),
    "a stepping starts inside another": lambda: _drop(_log("source"),
                                                      "Dynamic gmin stepping failed"),
    "every method failed, no abort": lambda: _drop(_drop(_log("failed"), "Transient op"),
                                                   "aborted"),
    "a method after success": lambda: _log("gmin") + "\nNote: Starting source stepping\n",
    "an abort after success": lambda: _log("gmin") + "\nop simulation(s) aborted\n",
    "empty": lambda: "",
}


def test_the_abort_read_wherever_the_streams_put_it():
    """ngspice writes its notes to stderr and its output to stdout, the log takes both: the
    failed op's abort line moved before the transient op's failure still reads as failed, and
    a transient op that started with an abort and no end of its own too."""
    lines = _log("failed").splitlines()
    abort = next(ln for ln in lines if "aborted" in ln)
    rest = [ln for ln in lines if ln != abort]
    k = next(j for j, ln in enumerate(rest) if "Transient op failed" in ln)
    assert plain.op_method("\n".join(rest[:k] + [abort] + rest[k:])) == "failed"
    assert plain.op_method(_drop(_log("failed"), "Transient op failed")) == "failed"


@pytest.mark.parametrize("case", list(GARBLED))
def test_a_garbled_op_log_is_a_bench_error(case):
    with pytest.raises(BenchError):
        plain.op_method(GARBLED[case]())


def test_sweep_fallbacks_counted_from_the_recorded_sweep():
    text = (CASES / "plain_dc_source_log.txt").read_text()
    want = {"gmin": text.count("gmin stepping completed"),
            "source": text.count("Source stepping completed"),
            "transient": text.count("Transient op finished")}
    assert want["source"] == 3
    assert plain.sweep_fallbacks(text) == want


# ------------------------------------------------------------------ smoothness


LO, HI = 0.3, 1.5
STEP = (HI - LO) / N_STEPS


def _sweep() -> np.ndarray:
    """OUT from one step below the window to one step above it, as the bench sweeps."""
    return LO - STEP + STEP * np.arange(N_STEPS + 3)


def _kink(v, i, rev: bool) -> tuple[float, float]:
    if rev:
        v, i = v[::-1], i[::-1]
    return plain.kink_pct(v, i, LO, HI, I_UA)


@pytest.mark.parametrize("rev", [False, True])
def test_kink_is_the_largest_distance_from_the_neighbours_line(rev):
    """A sloped line with a +0.30 uA bump at one point and a -0.20 uA bump at another: the
    bumped point sits its bump off the line through its neighbours, each neighbour half of it."""
    v = _sweep()
    i = 95.0 + 4.0 * v
    i[40] += 0.30
    i[12] -= 0.20
    k, at = _kink(v, i, rev)
    assert k == pytest.approx(100 * 0.30 / I_UA) and at == pytest.approx(v[40])
    i[12] -= 0.25                       # now 0.45 uA at the other point: it wins
    k, at = _kink(v, i, rev)
    assert k == pytest.approx(100 * 0.45 / I_UA) and at == pytest.approx(v[12])


@pytest.mark.parametrize("rev", [False, True])
def test_kink_of_a_parabola_is_its_second_difference(rev):
    """i = a v^2 lies a h^2 off every chord through its neighbours (h the step): the chord
    through v - h and v + h is a ((v - h)^2 + (v + h)^2) / 2 = a (v^2 + h^2) at v, a h^2 above
    the parabola (algebra, stated here; not taken from the code under test)."""
    v = _sweep()
    a = 3.0
    k, _ = _kink(v, a * v ** 2, rev)
    assert k == pytest.approx(100 * a * STEP ** 2 / I_UA, rel=1e-6)


def test_the_points_outside_the_window_count_only_through_their_neighbour():
    """The first point (below the window) 2 uA off: the first in-window point shows half of it;
    the first point itself is not judged."""
    v = _sweep()
    i = np.full(len(v), 100.0)
    i[0] += 2.0
    k, at = plain.kink_pct(v, i, LO, HI, I_UA)
    assert k == pytest.approx(1.0) and at == pytest.approx(LO)


@pytest.mark.parametrize("side", [-1.0, 1.0])
@pytest.mark.parametrize("factor, ok", [(1.001, False), (0.999, True)])
def test_kink_row_just_past_fails_just_inside_passes(factor, ok, side):
    """A bump of the row's limit (% of IREF, from spec/cp.yaml) x factor, either sign."""
    v = _sweep()
    i = np.full(len(v), I_UA)
    i[30] += side * KINK_ROW["limit"] * factor * I_UA / 100
    k, _ = plain.kink_pct(v, i, LO, HI, I_UA)
    assert gate(KINK_ROW, k) is ok


def test_a_sweep_that_does_not_pass_the_edges_is_refused():
    v = _sweep()[1:-1]                  # starts at the low edge: no neighbour below it
    with pytest.raises(BenchError):
        plain.kink_pct(v, np.full(len(v), I_UA), LO, HI, I_UA)
    with pytest.raises(BenchError):
        plain.kink_pct(v + 5.0, np.full(len(v), I_UA), LO, HI, I_UA)


# ------------------------------------------------------------------ the rows over the states


def _state(method: str, kink: float, gap: float | None = 0.01) -> dict:
    return {"op_method": method, "kink_pct": kink, "kink_at_v": 0.9,
            "op_vs_sweep_pct": None if method == "failed" else gap}


def _figures(states: dict) -> dict:
    v = _sweep()
    up = np.full(len(v), I_UA + 0.2)
    dn = np.full(len(v), I_UA - 0.2)
    up[0] = 50.0                        # outside the window: must not count
    return plain.plain_figures(states, v, up, dn, LO, HI, I_UA)


@pytest.mark.parametrize("rev", [False, True])
@pytest.mark.parametrize("bad", ["transient", "failed"])
def test_one_state_falling_back_fails_the_row_while_the_others_pass(bad, rev):
    states = {"up": _state("gmin", 0.001), "dn": _state(bad, 0.002), "idle": _state("source", 0)}
    if rev:
        states = dict(reversed(list(states.items())))
    f = _figures(states)
    assert f["plain_op_fallbacks"] == 1 and not gate(FALLBACK_ROW, f["plain_op_fallbacks"])
    assert f["plain_op_methods"]["dn"] == bad
    ok = _figures({s: _state(m, 0.001) for s, m in
                   (("up", "newton"), ("dn", "gmin"), ("idle", "source"))})
    assert ok["plain_op_fallbacks"] == 0 and gate(FALLBACK_ROW, ok["plain_op_fallbacks"])


@pytest.mark.parametrize("method", ["newton", "gmin", "source", "transient", "failed"])
def test_the_row_counts_the_stated_fallbacks_and_nothing_else(method):
    """Every op method in one state, the others by Newton: the row counts it exactly when it is
    one of FALLBACK_METHODS (stated above from the row's text, not taken from the code)."""
    f = _figures({"up": _state("newton", 0), "dn": _state(method, 0),
                  "idle": _state("newton", 0)})
    assert f["plain_op_fallbacks"] == (1 if method in FALLBACK_METHODS else 0)


def test_every_state_falling_back_counts_three():
    f = _figures({s: _state("transient", 0.001) for s in plain.STATES})
    assert f["plain_op_fallbacks"] == 3


@pytest.mark.parametrize("rev", [False, True])
def test_the_kink_row_takes_the_worst_state(rev):
    """One state over the limit, the others well inside: the row is that state's figure."""
    lim = KINK_ROW["limit"]
    states = {"up": _state("gmin", 0.2 * lim, 0.03), "dn": _state("gmin", 1.5 * lim, 0.01),
              "idle": _state("gmin", 0.5 * lim, 0.02)}
    if rev:
        states = dict(reversed(list(states.items())))
    f = _figures(states)
    assert f["plain_kink_pct"] == pytest.approx(1.5 * lim) and f["plain_kink_state"] == "dn"
    assert not gate(KINK_ROW, f["plain_kink_pct"])
    assert f["plain_op_vs_sweep_pct"] == pytest.approx(0.03)
    # the window's figures from the in-window points only (the 50 uA point lies below it)
    assert f["plain_mismatch_pct"] == pytest.approx(100 * 0.4 / I_UA)
    assert f["plain_deviation_pct"] == pytest.approx(0.2)


def test_a_failed_op_leaves_no_op_distance():
    f = _figures({"up": _state("gmin", 0), "dn": _state("failed", 0), "idle": _state("gmin", 0)})
    assert f["plain_op_vs_sweep_pct"] is None and f["plain_op_fallbacks"] == 1


def test_plain_against_dc_in_percentage_points_is_information_at_each_corner_both_ran():
    res = {("schematic", "plain", "typical"): {"plain_mismatch_pct": 0.05,
                                               "plain_deviation_pct": 0.10},
           ("schematic", "dc", "typical"): {"mismatch_pct": 0.07, "deviation_pct": 0.07},
           ("schematic", "plain", "fast"): {"plain_mismatch_pct": 0.5,
                                            "plain_deviation_pct": 0.5}}
    out = cp.plain_vs_dc_pp(None, None, None, res, {})
    assert out == {"schematic": {"typical": {"mismatch_pp": -0.02, "deviation_pp": 0.03}}}


# ------------------------------------------------------------------ plain against DC (gate)
# The plain bench's currents against the DC bench's (cp.plain_vs_dc): every state, every
# in-window point of the plain sweep and the plain op at mid-window, within a tenth of the
# mismatch row (the figure; the row's limit from spec/cp.yaml) of the pump current.
# Input: both benches recorded at SKY130 typical on the design at commit 43d10b2
# (tests/cases/cp_plain_dc_sky130_typical.json; the largest difference there 0.0034 uA).
PLAIN_DC_TOL_PCT = ROWS["mismatch_pct"]["limit"] / 10
PLAIN_COLS = {"up": "iup_ua", "dn": "idn_ua", "idle": "iidle_ua"}


def _recorded() -> tuple[dict, dict]:
    d = json.loads((CASES / "cp_plain_dc_sky130_typical.json").read_text())
    return d["plain"], d["dc"]


def _gate(results: dict) -> dict:
    return cp.XC_MORE["plain_vs_dc"](None, None, None, results, cp.xc_limits())


def _at(plain: dict, v: float) -> int:
    return int(np.argmin(np.abs(np.asarray(plain["out_v"]) - v)))


def test_plain_against_dc_gates_at_a_tenth_of_the_mismatch_row():
    assert cp.CROSSCHECKS["plain_vs_dc"] == "plain"
    assert cp.plain_dc_tol_pct(cp.xc_limits()) == pytest.approx(PLAIN_DC_TOL_PCT)


def test_the_recorded_typical_runs_agree():
    plain, dc = _recorded()
    assert cp.plain_dc_check(plain, dc, PLAIN_DC_TOL_PCT) == []


def test_a_dead_plain_state_fails():
    """The issue's dead state: the plain op and sweep carry 0.000 uA up and down while the DC
    bench carries 100 uA."""
    plain, dc = _recorded()
    for s in ("up", "dn"):
        plain[f"i_{s}_ua"] = [0.0] * len(plain["out_v"])
        plain["states"][s]["op_out_ua"] = 0.0
    bad = _gate({("schematic", "plain", "typical"): plain, ("schematic", "dc", "typical"): dc})
    bad = bad["schematic"]["typical"]
    assert len(bad) == 4 and all(m.startswith(("up:", "dn:")) for m in bad), bad


@pytest.mark.parametrize("state", ["up", "dn", "idle"])
@pytest.mark.parametrize("where", ["sweep", "op"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("factor, ok", [(1.001, False), (0.999, True)])
def test_plain_against_dc_just_past_fails_just_inside_passes(state, where, sign, factor, ok):
    """One state's current at one point (a sweep point at 0.7 V, or the op) set to the DC
    bench's there plus or minus the tolerance x factor, everything else as recorded."""
    plain, dc = _recorded()
    tol_ua = PLAIN_DC_TOL_PCT / 100 * dc["i_target_ua"]
    v = np.asarray(dc["out_v"])
    if where == "sweep":
        j = int(np.argmin(np.abs(v - 0.7)))
        plain[f"i_{state}_ua"][_at(plain, 0.7)] = dc[PLAIN_COLS[state]][j] + sign * factor * tol_ua
    else:
        j = int(np.argmin(np.abs(v - 0.9)))
        plain["states"][state]["op_out_ua"] = dc[PLAIN_COLS[state]][j] + sign * factor * tol_ua
    bad = cp.plain_dc_check(plain, dc, PLAIN_DC_TOL_PCT)
    assert (bad == []) is ok, bad
    assert all(m.startswith(f"{state}:") for m in bad), bad


@pytest.mark.parametrize("failing", ["typical", "slow", "fast"])
def test_one_corner_failing_while_the_others_pass(failing):
    plain, dc = _recorded()
    res = {}
    for c in ("typical", "slow", "fast"):
        p = copy.deepcopy(plain)
        if c == failing:
            p["i_dn_ua"][_at(p, 1.1)] += 0.5
        res[("schematic", "plain", c)], res[("schematic", "dc", c)] = p, copy.deepcopy(dc)
    out = _gate(res)["schematic"]
    assert {c: bool(m) for c, m in out.items()} == {c: c == failing for c in out}


def test_a_point_outside_the_window_is_not_compared():
    """The plain sweep's points one step past each edge have no DC twin."""
    plain, dc = _recorded()
    plain["i_up_ua"][0] = plain["i_up_ua"][-1] = 0.0
    assert cp.plain_dc_check(plain, dc, PLAIN_DC_TOL_PCT) == []


def _no_dc(plain, dc):
    return {("schematic", "plain", "slow"): plain, ("schematic", "dc", "typical"): dc}


UNCOMPARABLE = {
    "the plain op failed": lambda p, d: p["states"]["dn"].update(op_out_ua=None),
    "a state missing": lambda p, d: p["states"].pop("idle"),
    "the DC bench without its idle sweep": lambda p, d: d.pop("iidle_ua"),
    "another OUT grid": lambda p, d: p.update(out_v=[x + 0.005 for x in p["out_v"]]),
    "a DC point missing": lambda p, d: [d[k].pop(30) for k in ("out_v", "iup_ua", "idn_ua",
                                                                "iidle_ua")],
}


@pytest.mark.parametrize("case", list(UNCOMPARABLE))
def test_what_cannot_be_compared_disagrees(case):
    plain, dc = _recorded()
    UNCOMPARABLE[case](plain, dc)
    assert cp.plain_dc_check(plain, dc, PLAIN_DC_TOL_PCT) != []


def test_a_plain_run_without_its_dc_bench_disagrees():
    plain, dc = _recorded()
    out = _gate(_no_dc(plain, dc))
    assert out["schematic"]["slow"] and "no DC bench" in out["schematic"]["slow"][0]


# ------------------------------------------------------------------ the deck


def _netlist(tmp_path: Path) -> Path:
    net = tmp_path / "cp.spice"
    net.write_text(".subckt cp VDD VSS IREF UP UPB DN DNB OUT\n.ends cp\n")
    return net


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_the_deck_keeps_ngspice_defaults_and_no_hints(kit_name, tmp_path):
    """No .options (the project's header has exactly one, which the plain head drops), no
    nodeset or initial condition; the op at mid-window; the sweep one step past each edge."""
    kit = load_kit(kit_name)
    c = kit.corners["typical"]
    head = header("x", kit, c, _netlist(tmp_path))
    assert sum(ln.lower().startswith(".option") for ln in head) == 1
    pts = window_points(c.supply_v, kit.window_v)
    step = (pts["hi"] - pts["lo"]) / N_STEPS
    for analysis in ("op", "dc"):
        deck = plain.plain_deck(kit, _netlist(tmp_path), "typical", I_UA, kit.window_v, "cp",
                                "idle", analysis)
        low = deck.lower()
        assert ".option" not in low and ".nodeset" not in low and ".ic " not in low
        assert "reltol" not in low and "gminsteps" not in low
        assert f"VOUT out 0 {pts['mid']:.9g}" in deck
        assert low.rstrip().splitlines()[-3] == f"echo {plain.END_MARK}"
    words = next(ln for ln in deck.splitlines() if ln.startswith("dc VOUT")).split()
    assert float(words[2]) == pytest.approx(pts["lo"] - step)
    assert float(words[3]) == pytest.approx(pts["hi"] + step)
    assert float(words[4]) == pytest.approx(step)


# ------------------------------------------------------------------ one real op a kit


@pytest.mark.parametrize("kit_name", kit_params("plain_op"))
def test_a_real_plain_op_reads_and_carries_the_pump_current(kit_name):
    """cp at its committed sizes, typical, up on, a plain op: its log reads as one of the
    methods and its OUT current is IREF within the deviation row (spec/cp.yaml)."""
    from glasp.circuit import subckt

    kit = load_kit(kit_name)
    out = RUNS / kit_name / "plain_op"
    out.mkdir(parents=True, exist_ok=True)
    net = out / "cp.spice"
    net.write_text(subckt(kit, cp.schematic(kit, cp.default_sizes(kit)), "sim"))
    t0 = time.monotonic()
    deck = plain.plain_deck(kit, net, "typical", I_UA, kit.window_v, cp.NAME, "up", "op")
    log, _, rc = plain.run_plain_deck(kit, deck, out / "op", "op")
    method = plain.op_method(log)
    print(f"{kit_name}: plain op by {method} in {time.monotonic() - t0:.1f} s")
    assert method in plain.OP_METHODS and method != "failed" and rc == 0
    i = float(plain.read_wrdata(out / "op" / "op.dat")["i(vout)"][0]) * 1e6
    assert 100 * abs(i - I_UA) / I_UA <= ROWS["deviation_pct"]["limit"]


# ------------------------------------------------------------------ in the flow


@pytest.mark.parametrize("kit_name", [pytest.param(k, marks=pytest.mark.xdist_group(
    flow_group(k, cp.NAME))) for k in ("sky130", "sg13g2")])
def test_the_flow_runs_the_plain_bench_and_its_sweeps_agree_with_dc(kit_name):
    """The session's cp flow measured both rows at typical, recorded each state's op method,
    and its plain sweeps' mismatch lies within a tenth of the mismatch row of the DC bench's
    (the same quantity two ways; a sign or a column read wrong is tens of %)."""
    _, _, s = flow_run(kit_name, cp.NAME)
    fig = s["figures"]["schematic"]["typical"]
    assert {"plain_op_fallbacks", "plain_kink_pct"} <= set(fig)
    states = s["bench_detail"]["schematic"]["plain"]["typical"]["states"]
    assert set(states) == set(plain.STATES)
    assert all(r["op_method"] in plain.OP_METHODS for r in states.values())
    assert fig["plain_op_fallbacks"] == sum(r["op_method"] in FALLBACK_METHODS
                                            for r in states.values())
    diff = s["crosscheck"]["plain_vs_dc_pp"]["schematic"]["typical"]
    tol = ROWS["mismatch_pct"]["limit"] / 10
    assert abs(diff["mismatch_pp"]) <= tol and abs(diff["deviation_pp"]) <= tol
    assert s["crosscheck"]["plain_vs_dc"]["schematic"]["typical"] == []
    assert limits("cp")       # the block's tolerances load beside the new rows
