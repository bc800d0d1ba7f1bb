"""cp's second methods of the idle and tracking errors, the start-up error and the idle step
(glasp.cells.cp, section "second methods"): each check passes just inside its tolerance and
fails just past it, on each side, with one point failing while the rest agree. The tolerances
are read from spec/cp.yaml (`crosschecks:`), never from the code under test."""
from __future__ import annotations

import numpy as np
import pytest

from glasp.benches.ngspice import BenchError
from glasp.benches.pump import settled_mv
from glasp.cells import cp
from glasp.crosscheck import limits

LIM = limits("cp")
POINTS = {"lo": 0.3, "mid": 0.9, "hi": 1.5}
# DC idle sweep: OUT from 0.3 to 1.5 V; each node a fixed distance (mV) from OUT, unequal
DC_MV = {"xdut.n2": 0.37, "xdut.n3": -0.30, "iref": 0.65}


def _dc() -> dict:
    v = np.linspace(0.3, 1.5, 61)
    return {"out_v": v.tolist(), "iup_ua": (100.0 + 0.01 * v).tolist(),
            "probe_idle": {p: (v + mv * 1e-3).tolist() for p, mv in DC_MV.items()}}


def _startup(delta_mv: dict[tuple[str, str], float] | None = None,
             i_tran: dict[str, float] | None = None, err: float | None = None) -> dict:
    """A start-up record whose settled nodes sit at the DC values plus `delta_mv`[(point,
    node)]; its currents `i_tran` (default the DC up current) and its figure `err` (default
    recomputed from the DC current)."""
    delta_mv = delta_mv or {}
    pts = {}
    for k, v in POINTS.items():
        settled = {n: DC_MV[p] + delta_mv.get((k, n), 0.0) for n, p in cp.SETTLED_PROBES.items()}
        i_dc = 100.0 + 0.01 * v
        pts[k] = {"out_v": v, "i_tran_ua": (i_tran or {}).get(k, i_dc), "settled_mv": settled}
    errs = [100 * abs(q["i_tran_ua"] - (100.0 + 0.01 * q["out_v"])) / (100.0 + 0.01 * q["out_v"])
            for q in pts.values()]
    return {"points": pts, "startup_err_pct": max(errs) if err is None else err}


def _tol(ref_mv: float) -> float:
    return max(LIM["idle_tran_rel"] * abs(ref_mv), LIM["idle_tran_abs_mv"])


def test_idle_tran_agrees_when_the_transient_settles_on_the_dc_values():
    assert cp.idle_tran_check(_dc(), _startup(), LIM["idle_tran_rel"],
                              LIM["idle_tran_abs_mv"]) == []


@pytest.mark.parametrize("point", list(POINTS))
@pytest.mark.parametrize("node", list(cp.SETTLED_PROBES))
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_idle_tran_one_point_just_past_fails_just_inside_passes(point, node, sign):
    ref = DC_MV[cp.SETTLED_PROBES[node]]
    tol = _tol(ref)
    for frac, ok in ((0.99, True), (1.01, False)):
        st = _startup({(point, node): sign * frac * tol})
        msg = cp.idle_tran_check(_dc(), st, LIM["idle_tran_rel"], LIM["idle_tran_abs_mv"])
        assert (msg == []) == ok, (frac, msg)
        if not ok:
            assert len(msg) == 1 and msg[0].startswith(point) and node in msg[0]


def test_idle_tran_catches_a_factor_of_two_and_a_swapped_sign():
    for node, probe in cp.SETTLED_PROBES.items():
        ref = DC_MV[probe]
        for wrong in (2 * ref, -ref):
            st = _startup({("mid", node): wrong - ref})
            assert cp.idle_tran_check(_dc(), st, LIM["idle_tran_rel"],
                                      LIM["idle_tran_abs_mv"]), (node, wrong)


def test_startup_dc_each_side_of_its_tolerance():
    tol = LIM["startup_dc_pp"]
    good = _startup(i_tran={"hi": 100.02})
    assert cp.startup_dc_check(_dc(), good, tol) == []
    for sign in (1.0, -1.0):
        assert cp.startup_dc_check(_dc(), {**good, "startup_err_pct":
                                           good["startup_err_pct"] + sign * 0.99 * tol}, tol) == []
        assert cp.startup_dc_check(_dc(), {**good, "startup_err_pct":
                                           good["startup_err_pct"] + sign * 1.01 * tol}, tol)


@pytest.mark.parametrize("worst", list(POINTS))
def test_startup_dc_recomputes_the_largest_copy_whichever_it_is(worst):
    """The recomputation takes the largest copy: a figure read off another copy fails."""
    st = _startup(i_tran={worst: 100.0 + 0.01 * POINTS[worst] + 0.08})
    assert cp.startup_dc_check(_dc(), st, LIM["startup_dc_pp"]) == []
    least = min(100 * abs(q["i_tran_ua"] - (100.0 + 0.01 * q["out_v"])) / 100.0
                for q in st["points"].values())
    assert cp.startup_dc_check(_dc(), {**st, "startup_err_pct": least}, LIM["startup_dc_pp"])


def test_settled_state_needs_samples_before_the_pulses():
    t = np.linspace(0, 1e-6, 11)
    d = {"v(xdut_lo.n2)": np.full(11, 0.3004), "v(xdut_lo.n3)": np.full(11, 0.2999),
         "v(iref_lo)": np.full(11, 0.3006)}
    got = settled_mv(t, d, "lo", 0.3, 1e-6)
    assert got == pytest.approx({"n2": 0.4, "n3": -0.1, "iref": 0.6}, abs=1e-9)
    with pytest.raises(BenchError):
        settled_mv(t, d, "lo", 0.3, 0.0)
