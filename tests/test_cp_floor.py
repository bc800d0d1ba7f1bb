"""The floor's upper bound, the sweep back into the window and start-up from a discharged filter
(glasp.benches.pump.run_floor, glasp.benches.filter): their reductions on synthetic sweeps in
both orders, each new row just past and just inside its limit (read from spec/cp.yaml), one
corner, point or copy failing while the rest pass, and the floor_vs_filter cross-check each
side of its tolerance (spec/cp.yaml `crosschecks: floor_filter_rel`); the floor sweep's restarts,
each placed on its point by the log's trace lines (a recorded log, and the same log with notes
planted or garbled: tests/traced.py). No simulation here: the flow's own run
(tests/conftest.py) runs both benches at typical on each kit."""
from __future__ import annotations

import re

import numpy as np
import pytest
import yaml

from glasp.benches.filter import (COPIES, crossing_time, filter_err_pct, floor_filter_table,
                                  floor_vs_filter, merge_filter, reach)
from glasp.benches.ngspice import BenchError
from glasp.benches.pump import (FLOOR_STEPS, floor_figures, floor_index_pwl, floor_kinks,
                                return_figures, sweep_restarts)
from glasp.crosscheck import limits
from glasp.spec import check, gate, load_spec

import traced
from conftest import ROOT

ROWS = load_spec("cp")["rows"]
CORNERS = ("typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p")
ORDERS = (False, True)
LO, HI, S, I = 0.3, 1.5, 1.8, 100.0


def _ord(a, rev: bool) -> np.ndarray:
    a = np.asarray(a, float)
    return a[::-1] if rev else a


def _outside(peak_ua: float, dip_ua: float, rev: bool, peak_at: int = 3, dip_at: int = 20):
    """Floor sweeps outside the window (FLOOR_STEPS + 1 points a side) with a peak and a dip,
    plus two in-window points whose currents are more extreme and must not count."""
    v_lo = np.concatenate([[LO + 0.02, LO + 0.01], np.linspace(LO, 0.0, FLOOR_STEPS + 1)])
    v_hi = np.concatenate([[HI - 0.02, HI - 0.01], np.linspace(HI, S, FLOOR_STEPS + 1)])
    iup, idn = np.full(len(v_lo), 100.0), np.full(len(v_hi), 99.0)
    for i in (iup, idn):
        i[0], i[1] = 5000.0, 1.0             # inside the window: not the floor's
        i[2 + peak_at] = peak_ua
        i[2 + dip_at] = dip_ua
    return _ord(v_lo, rev), _ord(iup, rev), _ord(v_hi, rev), _ord(idn, rev)


# ------------------------------------------------------------------ upper bounds


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("peak_at, dip_at", [(0, FLOOR_STEPS), (FLOOR_STEPS, 0), (7, 19)])
def test_floor_upper_bounds_are_the_greatest_currents_outside_the_window(rev, peak_at, dip_at):
    f = floor_figures(*_outside(540.0, 60.0, rev, peak_at, dip_at), LO, HI, I)
    assert (f["iup_below_max_ua"], f["idn_above_max_ua"]) == (540.0, 540.0)
    assert (f["iup_below_max_pct"], f["idn_above_max_pct"]) == (pytest.approx(540.0),
                                                                pytest.approx(540.0))
    # min and max must not change places
    assert (f["iup_below_min_pct"], f["idn_above_min_pct"]) == (pytest.approx(60.0),
                                                                pytest.approx(60.0))
    assert f["iup_below_max_pct"] > f["iup_below_min_pct"]


@pytest.mark.parametrize("key", ["iup_below_max_pct", "idn_above_max_pct"])
@pytest.mark.parametrize("rev", ORDERS)
def test_upper_bound_rows_just_past_and_just_inside(key, rev):
    row = ROWS[key]
    assert row["side"] == "max" and row["binding"]
    lim = row["limit"]
    for scale, ok in ((1 + 1e-6, False), (1 - 1e-6, True)):
        f = floor_figures(*_outside(lim * I / 100 * scale, 80.0, rev), LO, HI, I)
        assert gate(row, f[key]) is ok, (scale, f[key])


@pytest.mark.parametrize("key", ["iup_below_max_pct", "idn_above_max_pct",
                                 "floor_return_err_pct"])
@pytest.mark.parametrize("planted", CORNERS)
def test_one_corner_past_the_upper_bound_fails_alone(key, planted):
    row = ROWS[key]
    assert tuple(row["corners"]) == CORNERS
    figs = {c: {key: row["limit"] * (1 + 1e-6 if c == planted else 0.5)} for c in CORNERS}
    rows = [e for e in check({"schematic": figs}, "sky130", load_spec("cp"))
            if e["key"] == key and e["view"] == "schematic"]
    assert {e["corner"]: e["status"] for e in rows} == {
        c: "fail" if c == planted else "pass" for c in CORNERS}


def test_floor_sweeps_short_outside_the_window_are_no_result():
    v_lo, iup, v_hi, idn = _outside(150.0, 80.0, False)
    with pytest.raises(BenchError):
        floor_figures(v_lo[:FLOOR_STEPS], iup[:FLOOR_STEPS], v_hi, idn, LO, HI, I)


# ------------------------------------------------------------------ the sweep back


def _legs(rev_points: bool, diffs: dict[int, float]):
    """A way out from mid-window (0.9 V) to 0 V and a way back, in-window points every 20 mV,
    outside every 10 mV; the way back differs from the way out by `diffs` (index in the way
    back's in-window points from the low edge -> uA)."""
    v_in = np.round(np.linspace(0.9, LO, 31), 9)
    v_out = np.concatenate([v_in, np.round(np.linspace(LO, 0.0, 31)[1:], 9)])
    i_out = np.where(v_out >= LO - 1e-9, 100.0 - 0.01 * (0.9 - v_out), 500.0)
    v_back, i_back = v_out[::-1].copy(), i_out[::-1].copy()
    i_back[0] += 300.0                         # outside the window: not the return's
    first_in = int(np.nonzero(v_back >= LO - 1e-9)[0][0])
    for k, d in diffs.items():
        i_back[first_in + k] += d
    if rev_points:
        v_back, i_back = v_back[::-1], i_back[::-1]
    return v_out, i_out, v_back, i_back


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("big_first", ORDERS)
def test_return_error_is_the_largest_difference_in_the_window(rev, big_first):
    small, big = (-0.02, 0.07) if not big_first else (0.07, -0.02)
    v_out, i_out, v_back, i_back = _legs(rev, {3: small, 20: big})
    f = return_figures(v_out, i_out, v_back, i_back, LO, HI)
    k_big = 20 if not big_first else 3
    at = np.round(np.linspace(LO, 0.9, 31), 9)[k_big]
    i_ref = 100.0 - 0.01 * (0.9 - at)
    assert f["return_err_pct"] == pytest.approx(100 * 0.07 / i_ref)
    assert f["return_at_v"] == pytest.approx(at)


def test_return_error_row_just_past_and_just_inside():
    row = ROWS["floor_return_err_pct"]
    assert row["side"] == "max" and row["limit"] == ROWS["startup_err_pct"]["limit"]
    for scale, ok in ((1 + 1e-6, False), (1 - 1e-6, True)):
        # the difference that gives the limit at the point (0.9 V: 100 uA)
        v_out, i_out, v_back, i_back = _legs(False, {30: row["limit"] * scale})
        f = return_figures(v_out, i_out, v_back, i_back, LO, HI)
        assert gate(row, f["return_err_pct"]) is ok


def test_return_error_needs_the_way_back_on_the_way_outs_voltages():
    v_out, i_out, v_back, i_back = _legs(False, {})
    with pytest.raises(BenchError):
        return_figures(v_out, i_out, v_back + 0.003, i_back, LO, HI)
    with pytest.raises(BenchError):          # no way-back point in the window
        return_figures(v_out, i_out, v_back[:5], i_back[:5], LO, HI)


def test_the_index_sweep_comes_back_on_its_own_voltages():
    """floor_index_pwl: the way back (index 2n - k) lands on the way out's voltage at k."""
    text = floor_index_pwl(0.9, LO, 0.0, 30, 150)
    nums = [float(x) for x in text[len("pwl(v(x), "):-1].split(",")]
    ks, vs = nums[0::2], nums[1::2]
    assert (ks, vs) == ([0, 30, 180, 330, 360], [0.9, LO, 0.0, LO, 0.9])
    idx = np.arange(361)
    v = np.interp(idx, ks, vs)
    assert np.allclose(v, v[::-1], atol=1e-12)
    assert np.allclose(np.diff(v[:31]), -0.02) and np.allclose(np.diff(v[30:181]), -0.002)


# ------------------------------------------------------------------ convergence


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("at", [0, 9, 30])
def test_an_unrefined_in_window_point_is_listed(rev, at):
    v = np.linspace(0.9, LO, 31)
    i = 100.0 - 0.01 * (0.9 - v)
    tol = 0.2
    assert floor_kinks(_ord(v, rev), _ord(i, rev), LO, HI, tol) == []
    i[at] += 1.5 * tol
    bad = floor_kinks(_ord(v, rev), _ord(i, rev), LO, HI, tol)
    assert any(f"{v[at]:.4f} V" in m for m in bad), bad
    i[at] -= 1.5 * tol - 0.5 * tol          # within the tolerance: smooth
    assert floor_kinks(_ord(v, rev), _ord(i, rev), LO, HI, tol) == []


def test_a_step_outside_the_window_is_not_a_kink():
    v = np.concatenate([np.linspace(0.9, LO, 31), np.linspace(LO, 0.0, 31)[1:]])
    i = np.where(v >= LO - 1e-9, 100.0, 500.0)
    assert floor_kinks(v, i, LO, HI, 0.2) == []
    with pytest.raises(BenchError):
        floor_kinks(v[29:], i[29:], LO, HI, 0.2)       # two in-window points: no check


# The floor's sweep log, each point placed by its trace line (tests/traced.py): the recorded
# down-side deck's only stepping notes are one dynamic gmin stepping that completed between the
# trace lines of index 180 (the rail) and 181 (the first point back), read from the file.
FLOOR_INDEX = np.arange(361.0)          # the recorded deck's sweep: dc VX 0 360 1


def test_each_restart_is_placed_on_its_point_by_its_trace_line():
    text = traced.log("floor_dn_traced")
    k = text.index("Starting dynamic gmin stepping")
    assert text.rindex("v-sweep: 180", 0, k) < k < text.index("v-sweep: 181")
    r = sweep_restarts(text, FLOOR_INDEX)
    assert r["restarts"] == 1 and r["unrefined"] == 0 and r["fallback_at"] == [[181.0, "gmin"]]
    assert len(r["methods"]) == 361 and r["methods"][181] == "gmin"


def test_a_fallback_before_the_first_progress_line_is_counted():
    """The issue's case: no `Reference value` progress line before the fallbacks (ngspice prints
    one at most every quarter second of CPU): a source stepping at index 1 and a transient
    operating point at index 7 are each placed on their point."""
    text = re.sub(r" Reference value :[^\r\n]*[\r\n]?", "", traced.log("floor_dn_traced"))
    assert "reference value" not in text.lower()
    text = traced.plant(traced.plant(text, 7, traced.notes("transient")), 1,
                        traced.notes("source"))
    r = sweep_restarts(text, FLOOR_INDEX)
    assert r["fallback_at"] == [[1.0, "source"], [7.0, "transient"], [181.0, "gmin"]]
    assert r["restarts"] == 3 and r["unrefined"] == 1


def test_the_first_points_own_op_is_no_restart_but_an_unrefined_one_counts():
    text = traced.plant(traced.log("floor_dn_traced"), 0, traced.notes("transient"))
    r = sweep_restarts(text, FLOOR_INDEX)
    assert r["restarts"] == 1 and r["unrefined"] == 1
    assert r["fallback_at"] == [[0.0, "transient"], [181.0, "gmin"]]


UNPLACED = {
    # the log the old reader read as 0 restarts: no trace line (and three progress lines)
    "no trace line": lambda t: traced.log("plain_dc_source"),
    "no data": lambda t: "no data",
    "a point's trace line lost": lambda t: traced.drop_trace(t, 200),
    "notes after the last point": lambda t: t.replace("No. of Data Rows",
                                                      traced.notes("gmin") + "No. of Data Rows"),
    "notes after the sweep's end": lambda t: t + traced.notes("gmin"),
    "a stepping that never ended": lambda t: traced.plant(t, 100,
                                                          "Note: Starting source stepping\n"),
    "a completion without its start": lambda t: traced.plant(t, 100,
                                                             "Note: Source stepping completed\n"),
    "the row count differs": lambda t: t.replace("No. of Data Rows : 361",
                                                 "No. of Data Rows : 360"),
    "a second sweep": lambda t: t + t,
}


@pytest.mark.parametrize("case", list(UNPLACED))
def test_a_floor_log_it_cannot_place_fails(case):
    with pytest.raises(BenchError):
        sweep_restarts(UNPLACED[case](traced.log("floor_dn_traced")), FLOOR_INDEX)


@pytest.mark.parametrize("shift", [1.0, -1.0])
def test_a_log_of_another_sweep_than_the_data_fails(shift):
    with pytest.raises(BenchError):
        sweep_restarts(traced.log("floor_dn_traced"), FLOOR_INDEX + shift)


# ------------------------------------------------------------------ start-up from a filter


def _per(errs: dict[str, tuple[float, float]], reached: dict[str, bool] | None = None):
    reached = reached or {}
    return {k: {"reached": reached.get(k, True),
                "sides": {"up": {"err_pct": e[0]}, "dn": {"err_pct": e[1]}}
                if reached.get(k, True) else {}}
            for k, e in errs.items()}


@pytest.mark.parametrize("order", [("c", "d"), ("d", "c")])
@pytest.mark.parametrize("side", [0, 1])
def test_filter_error_is_the_largest_over_copies_and_sides(order, side):
    big = [0.001, 0.001]
    big[side] = 0.08
    errs = dict(zip(order, ((0.004, 0.03), tuple(big))))
    assert filter_err_pct(_per(errs)) == 0.08


@pytest.mark.parametrize("failing", ["c", "d"])
def test_a_copy_that_never_reached_the_window_fails_while_the_other_passes(failing):
    row = ROWS["startup_filter_err_pct"]
    errs = {"c": (0.001, 0.002), "d": (0.003, 0.001)}
    assert gate(row, filter_err_pct(_per(errs)))
    f = filter_err_pct(_per(errs, {failing: False}))
    assert f == float("inf") and not gate(row, f)


@pytest.mark.parametrize("planted", [("c", 0), ("c", 1), ("d", 0), ("d", 1)])
def test_filter_row_just_past_and_just_inside(planted):
    row = ROWS["startup_filter_err_pct"]
    assert row["side"] == "max" and row["limit"] == ROWS["startup_err_pct"]["limit"]
    # a new bench runs at every corner of spec/corners.yaml (issue 15), on the start-up row's limit
    assert row["corners"] == list(yaml.safe_load((ROOT / "spec" / "corners.yaml").read_text())[
        "corners"])
    for scale, ok in ((1 + 1e-6, False), (1 - 1e-6, True)):
        errs = {"c": [0.001, 0.002], "d": [0.003, 0.001]}
        errs[planted[0]][planted[1]] = row["limit"] * scale
        assert gate(row, filter_err_pct(_per({k: tuple(v) for k, v in errs.items()}))) is ok


def _part(tag: str, err: tuple[float, float], reached: bool = True, supply_v: float = 1.8):
    """A copy's result as glasp.benches.filter.run_filter_copy returns it (figures only)."""
    side = COPIES[tag][0]
    name = "filter_iup_below" if side == "up" else "filter_idn_above"
    copy = _per({tag: err}, {tag: reached})[tag]
    return {"tag": tag, "record": {"bench": "filter", "sim_supply_v": supply_v,
                                   "sim_temp_c": 27.0},
            "copy": {**copy, "side": side},
            "charge": {f"charge_{tag}_out_v": [0.1 if side == "up" else 1.7],
                       f"charge_{tag}_i_ua": [300.0], f"{name}_min_ua": 300.0,
                       f"{name}_max_ua": 300.0},
            "failures": [] if reached else [f"copy {tag}: never reached"]}


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("worse", ["c", "d"])
def test_the_copies_merge_to_one_result_in_either_order(rev, worse):
    """One deck a copy (glasp.benches.filter): the merged row is the worse copy's, whichever
    copy comes first, with both copies' charge figures and each copy's supply."""
    errs = {"c": (0.001, 0.002), "d": (0.003, 0.001)}
    errs[worse] = (0.05, 0.002)
    parts = [_part("c", errs["c"], supply_v=1.8), _part("d", errs["d"], supply_v=1.79)]
    r = merge_filter(parts[::-1] if rev else parts)
    assert r["startup_filter_err_pct"] == 0.05
    assert set(r["copies"]) == set(COPIES) and r["failures"] == ""
    assert r["copy_records"]["c"]["sim_supply_v"] == 1.8
    assert r["copy_records"]["d"]["sim_supply_v"] == 1.79
    for tag in COPIES:
        assert r[f"charge_{tag}_i_ua"] == [300.0]


@pytest.mark.parametrize("failing", ["c", "d"])
def test_a_merged_copy_that_failed_fails_the_row(failing):
    parts = [_part(t, (0.001, 0.001), reached=t != failing) for t in COPIES]
    r = merge_filter(parts)
    assert r["startup_filter_err_pct"] == float("inf")
    assert r["failures"] == f"copy {failing}: never reached"


@pytest.mark.parametrize("tags", [["c"], ["d"], ["c", "c"], ["c", "d", "d"], []])
def test_a_missing_or_doubled_copy_is_no_result(tags):
    with pytest.raises(BenchError, match="copies"):
        merge_filter([_part(t, (0.001, 0.001)) for t in tags])


@pytest.mark.parametrize("rising", ORDERS)
def test_crossing_time_interpolates_the_first_crossing_after_t0(rising):
    t = np.linspace(0.0, 10e-6, 11)
    v = np.array([0.0, 0.5, 0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 0.9, 0.9, 0.9])
    if not rising:
        v = 1.8 - v
    edge = 0.3 if rising else 1.5
    # the first excursion (before t0) does not count; the crossing between 4 and 5 us
    assert crossing_time(t, v, 2e-6, edge, rising) == pytest.approx(4.5e-6)
    assert crossing_time(t, v, 2e-6, 0.95 if rising else 0.85, rising) is None


@pytest.mark.parametrize("side", ["up", "dn"])
def test_a_copy_reaches_the_window_only_by_crossing_its_edge_and_staying_in_it(side):
    t = np.linspace(0.0, 10e-6, 101)
    t_on, t_off = 2e-6, 8e-6

    def path(v_end: float) -> np.ndarray:      # from the rail towards v_end, from t_on
        start = 0.0 if side == "up" else S
        ramp = np.clip((t - t_on) / 3e-6, 0.0, 1.0)
        return start + (v_end - start) * ramp

    good = path(0.9)
    t_win, why = reach(t, good, t_on, t_off, 0.9, LO, HI, side)
    edge = LO if side == "up" else HI
    assert why == [] and t_win == pytest.approx(t_on + 3e-6 * abs(edge - good[0]) / 0.9)
    stalled = path(0.2 if side == "up" else 1.6)              # never reaches the edge
    t_win, why = reach(t, stalled, t_on, t_off, 0.9, LO, HI, side)
    assert t_win is None and len(why) == 2                     # no crossing, outside at t_off
    t_win, why = reach(t, good, t_on, t_off, 1.7 if side == "up" else 0.1, LO, HI, side)
    assert len(why) == 1 and "held" in why[0]                  # held outside the window
    late = good.copy()
    late[t < t_off + 1e-6] = good[0]                           # crosses only after t_off
    assert reach(t, late, t_on, t_off, 0.9, LO, HI, side)[1]


# ------------------------------------------------------------------ floor_vs_filter


def _xc_case(up_min: float, up_max: float, dn_min: float, dn_max: float, rev: bool = False):
    """A floor result (DC: up 540 -> 100 uA from 0 to 0.3 V, down 100 -> 200 uA from 1.5 to
    1.8 V) and a filter result whose capacitor currents have the given least and greatest
    (falling along the samples, or rising with `rev`)."""
    v_lo = np.linspace(LO, 0.0, 31)
    v_hi = np.linspace(HI, S, 31)
    floor = {"out_below_v": v_lo.tolist(), "iup_below_ua": (100 + 440 * (LO - v_lo) / LO).tolist(),
             "out_above_v": v_hi.tolist(), "idn_above_ua": (100 + 100 * (v_hi - HI) / 0.3).tolist()}
    tv_lo = np.linspace(0.005, 0.295, 40)
    tv_hi = np.linspace(1.795, 1.505, 40)
    filt = {"charge_c_out_v": tv_lo.tolist(),
            "charge_c_i_ua": _ord(np.linspace(up_max, up_min, 40), rev).tolist(),
            "charge_d_out_v": tv_hi.tolist(),
            "charge_d_i_ua": _ord(np.linspace(dn_max, dn_min, 40), rev).tolist()}
    return filt, floor


def _dc_at():
    """The DC sweep's least and greatest over the transient's voltages (second method:
    the straight lines of _xc_case at their ends)."""
    up = (100 + 440 * (LO - 0.295) / LO, 100 + 440 * (LO - 0.005) / LO)
    dn = (100 + 100 * (1.505 - HI) / 0.3, 100 + 100 * (1.795 - HI) / 0.3)
    return up, dn


@pytest.mark.parametrize("rev", ORDERS)
def test_floor_filter_table_reads_the_dc_sweep_at_the_transients_voltages(rev):
    (u0, u1), (d0, d1) = _dc_at()
    filt, floor = _xc_case(u0, u1, d0, d1, rev)
    floor = {k: v[::-1] if rev else v for k, v in floor.items()}     # the DC sweep either way
    t = floor_filter_table(filt, floor)
    assert (t["up"]["dc_min_ua"], t["up"]["dc_max_ua"]) == (pytest.approx(u0), pytest.approx(u1))
    assert (t["dn"]["dc_min_ua"], t["dn"]["dc_max_ua"]) == (pytest.approx(d0), pytest.approx(d1))
    assert (t["up"]["tran_min_ua"], t["up"]["tran_max_ua"]) == (pytest.approx(u0),
                                                               pytest.approx(u1))
    assert t["up"]["samples"] == 40 and floor_vs_filter(filt, floor, 0.0001) == []


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("which", range(4))
@pytest.mark.parametrize("sign", [+1, -1])
def test_floor_vs_filter_each_side_of_its_tolerance(which, sign, rev):
    tol = limits("cp")["floor_filter_rel"]
    (u0, u1), (d0, d1) = _dc_at()
    exact = [u0, u1, d0, d1]
    for scale, ok in ((1 + sign * tol * (1 + 1e-4), False), (1 + sign * tol * (1 - 1e-4), True)):
        vals = list(exact)
        vals[which] = exact[which] * scale
        assert vals[0] < vals[1] and vals[2] < vals[3]
        bad = floor_vs_filter(*_xc_case(*vals, rev=rev), tol)
        assert (bad == []) is ok, (scale, bad)


def test_floor_vs_filter_catches_a_factor_of_two_and_min_for_max():
    tol = limits("cp")["floor_filter_rel"]
    (u0, u1), (d0, d1) = _dc_at()
    assert floor_vs_filter(*_xc_case(u0, 2 * u1, d0, d1), tol)           # factor of 2
    assert floor_vs_filter(*_xc_case(u0 / 2, u1, d0, d1), tol)
    filt, floor = _xc_case(u0, u1, d0, d1)
    for side, key in (("up", "iup_below_ua"), ("dn", "idn_above_ua")):
        for pick in (max, min):                  # a DC sweep that gives its max (min) for both
            flat = dict(floor, **{key: [pick(floor[key])] * len(floor[key])})
            bad = floor_vs_filter(filt, flat, tol)
            assert len(bad) == 1 and ("least" if pick is max else "greatest") in bad[0], bad


def test_floor_vs_filter_without_samples_is_a_disagreement():
    (u0, u1), (d0, d1) = _dc_at()
    filt, floor = _xc_case(u0, u1, d0, d1)
    filt["charge_d_out_v"], filt["charge_d_i_ua"] = [], []
    bad = floor_vs_filter(filt, floor, 0.25)
    assert len(bad) == 1 and "down current" in bad[0]
