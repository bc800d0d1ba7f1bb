"""Each DC sweep point placed in ngspice's log by its trace line (glasp.benches.ngspice
sweep_methods), and the readers that take the kit's fast operating-point options with it: the
DC bench of every block and the Monte Carlo ensemble refuse a kept point that came from the
transient operating point (glasp.benches.dc.kept_fallbacks), and cp_core's DC bench refuses a
sweep that is not smooth (glasp.benches.dc.check_smooth at spec/cp_core.yaml's
`crosschecks: dc_kink_rel`).

Inputs: recorded logs (tests/traced.py) with notes planted before one point, the recorded DC
result of cp_core at SKY130 slow (tests/cases/cp_core_dc_sky130_slow.json) and synthetic
sweeps; one small real deck (tests/cases/traced_restarts.cir, no kit models, well under a
second) run with and without unbuffered output.
"""
from __future__ import annotations

import copy
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from glasp.benches import dc as dc_bench
from glasp.benches.dc import check_smooth, kept_fallbacks, kinks
from glasp.benches.ngspice import BenchError, read_wrdata, run_deck, sweep_methods
from glasp.cells import cp_core
from glasp.crosscheck import limits
from glasp.kits import load_kit
from glasp.runner import run_tool

import traced
from conftest import CASES

# The recorded DC deck's sweeps (its .cir: dc VOUT 0.2 1.5 0.02, 1.6 0.2 -0.02, 0.2 1.5 0.02)
UP = np.round(0.2 + 0.02 * np.arange(66), 9)
DN = np.round(1.6 - 0.02 * np.arange(71), 9)
DC_SWEPT = [UP, DN, UP]
LEAD = 5
# Read from the recorded DC log: source stepping completed before the trace lines of the up and
# the idle sweep's first three points (0.20, 0.22, 0.24 V) and the down sweep's first (1.60 V),
# all of them lead points; every other point by Newton.
SOURCE_AT = {"up": [0.2, 0.22, 0.24], "dn": [1.6], "idle": [0.2, 0.22, 0.24]}
MC_SWEPT = [np.round(0.3 + 0.1 * np.arange(13), 9)] * 2     # dc VOUT 0.3 1.5 0.1, twice


def test_the_recorded_dc_log_places_its_source_steppings_on_the_lead_points():
    methods = sweep_methods(traced.log("dc_traced"), DC_SWEPT)
    for name, m, v in zip(("up", "dn", "idle"), methods, DC_SWEPT):
        assert [float(v[k]) for k, x in enumerate(m) if x != "newton"] == SOURCE_AT[name]
        assert {x for x in m} <= {"newton", "source"}
    assert kept_fallbacks(traced.log("dc_traced"), DC_SWEPT, LEAD, True, "dc") == {
        "up": [], "dn": [], "idle": []}
    every = kept_fallbacks(traced.log("dc_traced"), DC_SWEPT, 0, False, "dc")
    assert {k: [x for x, _ in v] for k, v in every.items()} == SOURCE_AT


# (sweep, its index, kept): the first and last kept point and their dropped neighbours (the down
# sweep, chained, drops `LEAD` points at each end)
EDGES = [("up", LEAD - 1, False), ("up", LEAD, True), ("up", 65, True),
         ("dn", LEAD - 1, False), ("dn", LEAD, True), ("dn", 70 - LEAD, True),
         ("dn", 71 - LEAD, False), ("idle", LEAD - 1, False), ("idle", LEAD, True)]
OFFSET = {"up": 0, "dn": 66, "idle": 137}


@pytest.mark.parametrize("sweep, k, kept", EDGES)
def test_a_transient_op_at_a_kept_point_fails_at_a_dropped_one_not(sweep, k, kept):
    """A transient operating point planted at one point of one sweep, the other sweeps clean:
    at a kept point the reader fails naming that sweep; at a dropped lead point it passes and
    lists nothing."""
    text = traced.plant(traced.log("dc_traced"), OFFSET[sweep] + k, traced.notes("transient"))
    if kept:
        with pytest.raises(BenchError, match=rf"\({sweep}\)"):
            kept_fallbacks(text, DC_SWEPT, LEAD, True, "dc")
    else:
        assert kept_fallbacks(text, DC_SWEPT, LEAD, True, "dc") == {
            "up": [], "dn": [], "idle": []}


@pytest.mark.parametrize("method", ["gmin", "source"])
def test_a_kept_point_that_needed_stepping_is_listed(method):
    text = traced.plant(traced.log("dc_traced"), OFFSET["dn"] + 30, traced.notes(method))
    got = kept_fallbacks(text, DC_SWEPT, LEAD, True, "dc")
    assert got == {"up": [], "dn": [[float(DN[30]), method]], "idle": []}


DC_UNPLACED = {
    "no trace line": lambda t: traced.log("plain_dc_source"),
    "a point's trace line lost": lambda t: traced.drop_trace(t, 100),
    "a sweep's end lost": lambda t: t.replace("No. of Data Rows : 71", "", 1),
    "notes after the last sweep": lambda t: t + traced.notes("source"),
    "notes before a sweep's end": lambda t: t.replace("No. of Data Rows : 71",
                                                      traced.notes("gmin") + "No. of Data Rows"
                                                      " : 71"),
}


@pytest.mark.parametrize("case", list(DC_UNPLACED))
def test_a_dc_log_it_cannot_place_fails(case):
    with pytest.raises(BenchError):
        kept_fallbacks(DC_UNPLACED[case](traced.log("dc_traced")), DC_SWEPT, LEAD, True, "dc")


def test_a_dc_log_with_another_number_of_sweeps_fails():
    with pytest.raises(BenchError):
        kept_fallbacks(traced.log("dc_traced"), DC_SWEPT[:2], LEAD, True, "dc")
    with pytest.raises(BenchError):
        kept_fallbacks(traced.log("dc_traced"), [*DC_SWEPT, UP], LEAD, True, "dc")


@pytest.mark.parametrize("side, n", [("up", 0), ("dn", 13), ("dn", 25)])
def test_the_monte_carlos_kept_points_are_checked(side, n):
    """cp_core's ensemble (no lead points): a transient operating point at any point fails,
    the first point's included; with one lead point the first one is dropped."""
    text = traced.log("mc_traced")
    assert kept_fallbacks(text, MC_SWEPT, 0, False, "mc") == {"up": [], "dn": []}
    planted = traced.plant(text, n, traced.notes("transient"))
    with pytest.raises(BenchError, match=rf"\({side}\)"):
        kept_fallbacks(planted, MC_SWEPT, 0, False, "mc")
    if n in (0, 13):
        assert kept_fallbacks(planted, MC_SWEPT, 1, False, "mc") == {"up": [], "dn": []}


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


# ------------------------------------------------------------------ cp_core's DC bench


def _core_dc() -> dict:
    return json.loads((CASES / "cp_core_dc_sky130_slow.json").read_text())


def _core_bench(monkeypatch, r: dict, tmp_path: Path) -> dict:
    """cp_core's DC bench (its BENCHES entry) on the result `r` in place of a simulation."""
    monkeypatch.setattr(dc_bench, "run_dc", lambda *a, **k: copy.deepcopy(r))
    inp = SimpleNamespace(i_ua=r["i_target_ua"], window_v=0.3)
    return cp_core.BENCHES["dc"](load_kit("sky130"), tmp_path / "x.spice", "slow", tmp_path, inp)


def test_cp_core_dc_result_as_recorded_passes(monkeypatch, tmp_path):
    """The recorded sweep (the core's largest own curvature measured: SKY130 slow) passes."""
    r = _core_dc()
    assert _core_bench(monkeypatch, r, tmp_path)["iup_ua"] == r["iup_ua"]


@pytest.mark.parametrize("key", ["iup_ua", "idn_ua"])
@pytest.mark.parametrize("k", [0, 1, 30, 59, 60])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_cp_core_dc_result_with_a_bump_fails(monkeypatch, tmp_path, key, k, sign):
    """The issue's case: a 1.4 % bump (an unrefined point seen on cp) at one in-window point of
    one current, the window's edges and middle included, either sign."""
    r = _core_dc()
    r[key][k] *= 1 + sign * 0.014
    with pytest.raises(BenchError):
        _core_bench(monkeypatch, r, tmp_path)


CORE_KINK = limits("cp_core")["dc_kink_rel"]


def _line(i0: float = 100.0) -> dict:
    v = np.round(0.3 + 0.02 * np.arange(61), 9)
    return {"i_target_ua": i0, "out_v": v.tolist(), "iup_ua": (99.0 + 0.5 * v).tolist(),
            "idn_ua": (101.0 - 0.8 * v).tolist()}


@pytest.mark.parametrize("key", ["iup_ua", "idn_ua"])
@pytest.mark.parametrize("k", [0, 30, 60])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("factor, ok", [(1.001, False), (0.999, True)])
def test_cp_core_kink_just_past_fails_just_inside_passes(key, k, sign, factor, ok):
    """A bump of the spec's dc_kink_rel x the pump current x factor at one point of a straight
    sweep, either sign: that point sits the bump off its neighbours' line (an end point off
    the line through the next two), its neighbours half or less."""
    r = _line()
    r[key][k] += sign * factor * CORE_KINK * r["i_target_ua"]
    assert (kinks(r, CORE_KINK) == []) is ok
    if ok:
        assert check_smooth(r, CORE_KINK) is r
    else:
        with pytest.raises(BenchError):
            check_smooth(r, CORE_KINK)


@pytest.mark.parametrize("key", ["iup_ua", "idn_ua"])
def test_cp_core_dc_result_with_a_value_that_is_no_number_fails(key):
    r = _line()
    r[key][20] = float("nan")
    with pytest.raises(BenchError):
        check_smooth(r, CORE_KINK)
