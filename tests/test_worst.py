"""Worst, least and greatest values: every max or min that feeds a spec row, a cross-check or the
unmet list, on unequal synthetic inputs in both orders (no simulation). Each case puts the
least and the greatest value at different places and expects the right one by name, so a
reduction whose min and max changed places, or that looks at one end of a sweep only, fails.

Reductions (the benches call these pure functions, the same figures):
  glasp.benches.dc.window_figures        mismatch_pct, deviation_pct (cp, cp_core rows)
  glasp.benches.pump.floor_figures       iup_below_min_pct, idn_above_min_pct
  glasp.benches.pump.startup_err_pct     startup_err_pct
  glasp.benches.pump.pulse_figures       idle_step_mv
  glasp.cells.cp.dc_figures              idle_err_mv, a1_track_mv, a3_track_mv, VBP/VBN range
  glasp.benches.charge.q_fixed_max_fc    q_fixed_max_fc (largest magnitude)
  glasp.benches.amp.loop_figures         PM over a loop's crossings (lowest), UGF (highest)
  glasp.benches.amp.loop_summary         pm_deg over the window points (lowest): cp's
                                         pm_a1_deg, pm_a3_deg; cp_amp's pm_a1_deg, pm_a2_deg
  glasp.benches.amp.gain_summary         gain_db (lowest over CM points), offset_sys_mv
  glasp.benches.mc.mc_figures            mc_worst_* (each sample's worst window point)
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from glasp.benches.amp import gain_summary, loop_figures, loop_summary
from glasp.benches.charge import q_fixed_max_fc
from glasp.benches.dc import window_figures
from glasp.benches.mc import mc_figures
from glasp.benches.pump import FLOOR_STEPS, floor_figures, pulse_figures, startup_err_pct
from glasp.cells import cp

ORDERS = [False, True]        # the inputs as written, and reversed


def _ord(seq, rev: bool):
    return list(reversed(list(seq))) if rev else list(seq)


# ------------------------------------------------------------------ DC window


@pytest.mark.parametrize("rev", ORDERS)
def test_dc_window_mismatch_and_deviation_are_the_largest(rev):
    """A large negative mismatch at one place beats a smaller positive one elsewhere; the
    deviation is the largest of either current's; the least and greatest currents by name."""
    v = _ord([0.3, 0.6, 0.9, 1.2, 1.5], rev)
    iup = _ord([100.0, 101.0, 100.0, 100.0, 97.0], rev)
    idn = _ord([100.0, 100.0, 100.0, 102.5, 100.0], rev)
    f = window_figures(np.array(v), np.array(iup), np.array(idn), 100.0)
    # |Iup - Idn| / mean: 0, 0.995, 0, 2.5 (at 1.2 V, Idn high), 3.046 (at 1.5 V, Iup low)
    assert f["mismatch_pct"] == pytest.approx(100 * 3.0 / 98.5)
    assert f["mismatch_at_v"] == 1.5
    assert f["deviation_pct"] == pytest.approx(3.0) and f["deviation_at_v"] == 1.5
    assert (f["iup_min_ua"], f["iup_max_ua"]) == (97.0, 101.0)
    assert (f["idn_min_ua"], f["idn_max_ua"]) == (100.0, 102.5)


@pytest.mark.parametrize("rev", ORDERS)
def test_dc_window_deviation_from_the_down_current(rev):
    v = _ord([0.3, 0.9, 1.5], rev)
    f = window_figures(np.array(v), np.array(_ord([100.5, 100.0, 99.8], rev)),
                       np.array(_ord([100.0, 96.0, 101.0], rev)), 100.0)
    assert f["deviation_pct"] == pytest.approx(4.0) and f["deviation_at_v"] == 0.9


# ------------------------------------------------------------------ floor


def _floor(rev: bool, dip_at: int, peak_at: int):
    """Sweeps outside the window (FLOOR_STEPS points each, plus two inside it with extreme
    currents that must not count), a dip and a peak at the given places."""
    lo, hi, s = 0.3, 1.5, 1.8
    v_below = np.array([lo + 0.02, lo + 0.01] + [lo - lo * k / FLOOR_STEPS
                                                 for k in range(FLOOR_STEPS)])
    v_above = np.array([hi - 0.02, hi - 0.01] + [hi + (s - hi) * k / FLOOR_STEPS
                                                 for k in range(FLOOR_STEPS)])
    iup = np.full(FLOOR_STEPS + 2, 90.0)
    idn = np.full(FLOOR_STEPS + 2, 95.0)
    for i in (iup, idn):
        i[0], i[1] = 1.0, 500.0              # inside the window: not the floor's
        i[2 + dip_at] -= 30.0
        i[2 + peak_at] += 12.0
    if rev:
        v_below, v_above, iup, idn = v_below[::-1], v_above[::-1], iup[::-1], idn[::-1]
    return floor_figures(v_below, iup, v_above, idn, lo, hi, 100.0)


@pytest.mark.parametrize("rev", ORDERS)
@pytest.mark.parametrize("dip_at, peak_at", [(0, FLOOR_STEPS - 1), (FLOOR_STEPS - 1, 0), (7, 19)])
def test_floor_minimum_is_the_least_current_outside_the_window(rev, dip_at, peak_at):
    f = _floor(rev, dip_at, peak_at)
    assert (f["iup_below_min_ua"], f["iup_below_max_ua"]) == (60.0, 102.0)
    assert (f["idn_above_min_ua"], f["idn_above_max_ua"]) == (65.0, 107.0)
    assert (f["iup_below_min_pct"], f["idn_above_min_pct"]) == (pytest.approx(60.0),
                                                                pytest.approx(65.0))


# ------------------------------------------------------------------ start-up, pulse


@pytest.mark.parametrize("order", [("lo", "mid", "hi"), ("hi", "mid", "lo"), ("mid", "hi", "lo")])
def test_startup_error_is_the_largest_of_the_copies(order):
    errs = dict(zip(order, (0.004, 0.09, 0.03)))
    per = {k: {"err_pct": errs[k]} for k in ("lo", "mid", "hi")}
    assert startup_err_pct(per) == 0.09


@pytest.mark.parametrize("neg_first", [False, True])
def test_idle_step_is_the_largest_distance_either_way_after_the_first_pulse(neg_first):
    """The idle node swings +40 mV and -65 mV (either order) after the first pulse: 65 mV; a
    larger swing before it does not count; start and end errors stay signed."""
    t = np.linspace(0.0, 800e-9, 801)
    out = 0.9
    v = np.full_like(t, out + 0.002)
    v[:150] = out + 0.2                          # before t0: not the step
    swings = (-0.065, +0.040) if neg_first else (+0.040, -0.065)
    v[300], v[500] = out + swings[0], out + swings[1]
    v[-1] = out - 0.003
    f = pulse_figures(t, v, out, 200e-9)
    assert f["idle_step_mv"] == pytest.approx(65.0)
    assert f["idle_err_start_mv"] == pytest.approx(2.0)
    assert f["idle_err_end_mv"] == pytest.approx(-3.0)


# ------------------------------------------------------------------ cp's DC figures


def _cp_dc(rev: bool) -> dict:
    """A cp DC result with probes: the largest distances sit in different sweeps and signs."""
    n = 9
    v = np.linspace(0.3, 1.5, n)
    probe = {}
    for tag, shift in (("up", 0.0), ("dn", 0.0), ("idle", 0.0)):
        probe[tag] = {"xdut.n2": v + 0.001, "xdut.n3": v + 0.0005, "iref": v - 0.0002,
                      "xdut.vbp": np.full(n, 0.8), "xdut.vbn": np.full(n, 0.6)}
    probe["idle"]["xdut.n2"] = v + np.array([0.001, -0.030, 0.001, 0.001, 0.012, 0, 0, 0, 0])
    probe["dn"]["xdut.n3"] = v + np.array([0, 0, 0, 0, 0, 0, 0.0021, 0, -0.0047])  # A1: 4.7 mV
    probe["up"]["iref"] = v + np.array([0.0033, 0, 0, 0, 0, 0, 0, 0, -0.0011])     # A3: 3.3 mV
    probe["up"]["xdut.vbp"] = np.array([0.8] * 4 + [0.41] + [0.8] * 3 + [1.05])
    probe["idle"]["xdut.vbn"] = np.array([0.6, 0.2, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.93])
    sl = slice(None, None, -1) if rev else slice(None)
    return {"i_target_ua": 100.0, "out_v": v[sl].tolist(), "iup_ua": [100.0] * n,
            "idn_ua": [100.0] * n, "iidle_ua": [0.0] * n,
            "points": {"mid": {"iup_ua": 100.0, "idn_ua": 100.0}},
            **{f"probe_{tag}": {k: np.asarray(x)[sl].tolist() for k, x in p.items()}
               for tag, p in probe.items()}}


@pytest.mark.parametrize("rev", ORDERS)
def test_cp_idle_and_tracking_errors_are_the_largest_distances(rev):
    f = cp.dc_figures(_cp_dc(rev))
    assert f["idle_err_mv"] == pytest.approx(30.0)       # -30 mV beats +12 mV
    assert f["a1_track_mv"] == pytest.approx(4.7)        # in the down sweep, negative
    assert f["a3_track_mv"] == pytest.approx(3.3)        # in the up sweep, positive
    assert (f["vbp_min_v"], f["vbp_max_v"]) == (0.41, 1.05)
    assert (f["vbn_min_v"], f["vbn_max_v"]) == (0.2, 0.93)


# ------------------------------------------------------------------ fixed charge


@pytest.mark.parametrize("order", [("lo", "mid", "hi"), ("hi", "mid", "lo"), ("mid", "lo", "hi")])
@pytest.mark.parametrize("side", ["q_fixed_up_fc", "q_fixed_dn_fc"])
def test_fixed_charge_is_the_largest_magnitude(order, side):
    """-310 fC at one point beats +120 fC elsewhere (the largest magnitude, not the largest
    value) whichever side and point carries it."""
    vals = dict(zip(order, (-310.0, 120.0, 15.0)))
    other = "q_fixed_dn_fc" if side == "q_fixed_up_fc" else "q_fixed_up_fc"
    pts = {p: {side: vals[p], other: 40.0} for p in ("lo", "mid", "hi")}
    assert q_fixed_max_fc(pts) == 310.0
    pts[order[1]][other] = -400.0
    assert q_fixed_max_fc(pts) == 400.0


# ------------------------------------------------------------------ phase margins


def _loop_gain(pm_a: float, pm_b: float) -> tuple[np.ndarray, np.ndarray]:
    """A loop gain with two downward unity crossings (at 1 MHz and 100 MHz, |T| back above 1
    in between) whose phases give PMs pm_a and pm_b."""
    f = np.array([1e3, 1e5, 1e6, 1e7, 1e7 * 1.0001, 1e8, 1e9, 1e10])
    mag = np.array([1e4, 10.0, 1.0, 0.5, 2.0, 1.0, 0.1, 0.01])
    ph = np.array([0.0, -90.0, pm_a - 180.0, pm_a - 180.0, pm_b - 180.0, pm_b - 180.0,
                   pm_b - 180.0, pm_b - 180.0])
    return f, mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("pm_a, pm_b", [(45.0, 70.0), (70.0, 45.0)])
def test_pm_is_the_lowest_over_the_crossings_and_ugf_the_highest(pm_a, pm_b):
    out = loop_figures(*_loop_gain(pm_a, pm_b))
    assert len(out["crossings_mhz"]) == 2
    assert out["pm_deg"] == pytest.approx(45.0, abs=1e-6)
    assert out["ugf_mhz"] == pytest.approx(max(out["crossings_mhz"])) and out["ugf_mhz"] > 50


def _pt(pm, ugf, dc_db):
    return {"pm_deg": pm, "ugf_mhz": ugf, "dc_loop_gain_db": dc_db, "positive_feedback": False}


@pytest.mark.parametrize("order", [("lo", "mid", "hi"), ("hi", "mid", "lo"), ("mid", "hi", "lo")])
def test_loop_pm_is_the_lowest_over_the_window_points(order):
    """pm_a1_deg, pm_a3_deg (cp) and pm_a1_deg, pm_a2_deg (cp_amp) are loop_summary's pm_deg:
    the lowest of the three points wherever it sits; the UGF and DC gain their lowest too."""
    figs = dict(zip(order, (_pt(58.0, 3.0, 70.0), _pt(74.9, 9.0, 95.0), _pt(80.7, 5.0, 88.0))))
    s = loop_summary({p: figs[p] for p in ("lo", "mid", "hi")})
    assert (s["pm_deg"], s["ugf_mhz"], s["dc_loop_gain_db"]) == (58.0, 3.0, 70.0)
    figs[order[2]]["pm_deg"] = None                # a point without a PM: no figure
    assert loop_summary(figs)["pm_deg"] is None


# ------------------------------------------------------------------ amplifier gain


def _gain_pt(vcm, inp_ac, offset, flat):
    p = {"vcm_v": vcm, "offset_mv": offset, "at_rail": False, "gain_diff_ac_db": inp_ac + 1}
    for x in ("inp", "inn"):
        p.update({f"gain_{x}_ac_db": inp_ac + (0 if x == "inp" else 2),
                  f"gain_{x}_dc_db": inp_ac - 0.1, f"gain_{x}_ac_sign": 1,
                  f"gain_{x}_dc_sign": 1, f"gain_{x}_ac_flat_db": flat})
    return p


@pytest.mark.parametrize("rev", ORDERS)
def test_gain_is_the_lowest_and_offset_the_largest_magnitude(rev):
    pts = _ord([_gain_pt(0.3, 41.0, 1.2, 0.01), _gain_pt(0.9, 55.0, -3.4, 0.002),
                _gain_pt(1.5, 33.0, 2.0, 0.03)], rev)
    s = gain_summary(pts)
    assert (s["gain_db"], s["gain_db_at_v"]) == (33.0, 1.5)
    assert (s["gain_inn_db"], s["gain_dc_db"]) == (35.0, pytest.approx(32.9))
    assert (s["offset_sys_mv"], s["offset_sys_at_v"]) == (3.4, 0.9)
    assert s["gain_ac_flat_db"] == 0.03


# ------------------------------------------------------------------ Monte Carlo worst window


@pytest.mark.parametrize("rev", ORDERS)
def test_mc_worst_window_takes_each_samples_largest_magnitude(rev):
    """Each sample's worst-window mismatch is its largest |mismatch| over the sweep (a large
    negative one at one edge beats a smaller positive one at the other), computed here by
    hand; mc_worst_abs_max_pct the largest over every sample and point."""
    v = np.array(_ord([0.3, 0.9, 1.5], rev))
    # signed mismatch (%) per sample at lo, mid, hi
    mm = np.array([[-3.5, 0.1, 1.0], [0.5, -0.2, 1.5], [0.3, 0.0, -0.4], [-0.9, 0.4, 3.1]])
    if rev:
        mm = mm[:, ::-1]
    idn = np.full(mm.shape, 100.0)
    iup = idn * (200 + mm) / (200 - mm)          # (Iup - Idn) / mean = mm / 100
    f = mc_figures(v, iup, idn, 0.9)
    worst = [3.5, 1.5, 0.4, 3.1]
    mean = sum(worst) / 4
    sd = math.sqrt(sum((w - mean) ** 2 for w in worst) / 3)
    assert f["mismatch_worst_pct"] == pytest.approx(worst)
    assert f["mc_worst_mean_pct"] == pytest.approx(mean)
    assert f["mc_worst_3sigma_pct"] == pytest.approx(3 * sd)
    assert f["mc_worst_abs_max_pct"] == pytest.approx(3.5)      # negative, beats +3.1
    assert f["mismatch_mid_pct"] == pytest.approx([0.1, -0.2, 0.0, 0.4])
