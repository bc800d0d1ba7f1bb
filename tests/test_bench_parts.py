"""Benches that run one deck a point of the window (the charge and start-up benches of cp, as
parts of glasp.jobs.Chunked): their merges on synthetic parts, in every order, with the worst
value of the merged figure on unequal inputs, and a missing or doubled point as no result. No
simulation here: the flow's own run (tests/conftest.py) runs both benches at typical on each
kit, and tests/test_benches.py and tests/test_crosscheck.py read their merged results."""
from __future__ import annotations

import itertools
from pathlib import Path

import pytest

from glasp.benches.charge import POINTS, merge_charge
from glasp.benches.ngspice import BenchError
from glasp.benches.pump import merge_startup
from glasp.flow import FlowError, merge_parts
from glasp.jobs import Chunked

ORDERS = list(itertools.permutations(range(3)))


def _charge_part(p: str, q_up_fc: float, timepoints: int = 1000, t_end_s: float = 5e-6):
    """A run_charge result at one point (figures only)."""
    fig = {"iup_ua": 100.0, "idn_ua": 100.0, "mismatch_signed_pct": 0.01,
           "q_fixed_up_fc": q_up_fc, "q_fixed_dn_fc": 1.0, "q_idle_fc": 0.0,
           "iup_q_over_t_ua": 100.0, "out_v": {"lo": 0.3, "mid": 0.9, "hi": 1.5}[p]}
    return {"bench": "charge", "kit": "nokit", "corner": "typical", "tstop_s": 5e-6,
            "timepoints": timepoints, "t_end_s": t_end_s, "points": {p: fig},
            "q_fixed_max_fc": max(abs(q_up_fc), 1.0), **{f"{k}_{p}": v for k, v in fig.items()}}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst", POINTS)
def test_charge_points_merge_to_the_worst_fixed_charge_in_any_order(order, worst):
    q = {p: 5.0 for p in POINTS}
    q[worst] = -80.0                   # the largest magnitude, negative
    parts = [_charge_part(p, q[p], 1000 + k, 5e-6 + k * 1e-9) for k, p in enumerate(POINTS)]
    r = merge_charge([parts[k] for k in order])
    assert r["q_fixed_max_fc"] == 80.0
    assert list(r["points"]) == list(POINTS)
    for p in POINTS:
        assert r[f"q_fixed_up_fc_{p}"] == q[p] and r["points"][p]["q_fixed_up_fc"] == q[p]
        assert r[f"out_v_{p}"] == r["points"][p]["out_v"]
    assert r["timepoints"] == 3003
    assert r["t_end_s"] == 5e-6        # the least over the decks: a short one shows


@pytest.mark.parametrize("pts", [["lo", "mid"], ["lo", "mid", "hi", "hi"], [], ["mid"]])
def test_a_missing_or_doubled_charge_point_is_no_result(pts):
    with pytest.raises(BenchError, match="points"):
        merge_charge([_charge_part(p, 1.0) for p in pts])


def _startup_part(p: str, err_pct: float, supply_v: float = 1.8):
    return {"bench": "startup", "sim_supply_v": supply_v,
            "points": {p: {"out_v": 0.9, "i_tran_ua": 100.0, "i_op_ua": 100.0,
                           "err_pct": err_pct, "settled_mv": {"n2": 0.1}}},
            "startup_err_pct": err_pct}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("worst", ["lo", "mid", "hi"])
def test_startup_points_merge_to_the_largest_error_in_any_order(order, worst):
    err = {p: 1e-4 for p in ("lo", "mid", "hi")}
    err[worst] = 0.07
    parts = [_startup_part(p, err[p], 1.8 if p == "lo" else 1.7) for p in ("lo", "mid", "hi")]
    r = merge_startup([parts[k] for k in order])
    assert r["startup_err_pct"] == 0.07
    assert list(r["points"]) == ["lo", "mid", "hi"]
    assert r["sim_supply_v"] == 1.8    # the record of the part with the low edge


@pytest.mark.parametrize("pts", [["lo", "hi"], ["lo", "mid", "hi", "mid"], []])
def test_a_missing_or_doubled_startup_point_is_no_result(pts):
    with pytest.raises(BenchError, match="points"):
        merge_startup([_startup_part(p, 1e-4) for p in pts])


# ------------------------------------------------------------------ the flow's merge of parts
# glasp.flow.merge_parts on a small split bench of 4 parts (no simulation): every part the flow
# sent (the bench's own parts()) must come back, no more, or the merge fails.

def _sum_part(kit, netlist, corner, run_dir, inp, part):
    return {"part": part, "sq": part * part}


def _sum_merge(kit, netlist, corner, run_dir, inp, parts):
    return {"order": [p["part"] for p in parts], "sum": sum(p["sq"] for p in parts)}


SENT = 4
_SPLIT4 = Chunked(lambda kit, corner, inp: list(range(SENT)), _sum_part, _sum_merge)


class _Mod4:
    BENCHES = {"split": _SPLIT4}


def _results(keys) -> dict:
    return {("part", "schematic", "split", "typical", k): _sum_part(None, None, "typical", None,
                                                                    None, k) for k in keys}


def _merge(res: dict) -> dict:
    return merge_parts(None, None, _Mod4, Path("/nonexistent"), res,
                       lambda view, corner: Path("/nonexistent"))


def test_every_part_back_merges_in_order():
    got = _merge(_results(reversed(range(SENT))))
    assert got == {("bench", "schematic", "split", "typical"): {"order": [0, 1, 2, 3], "sum": 14}}


@pytest.mark.parametrize("lost", range(SENT))
def test_a_lost_part_fails_the_merge_whichever_it_is(lost):
    # the last one too: parts 0..2 alone are 0..n-1 of what came back, not of what was sent
    with pytest.raises(FlowError, match="parts"):
        _merge(_results(k for k in range(SENT) if k != lost))


def test_a_part_that_was_not_sent_fails_the_merge():
    with pytest.raises(FlowError, match="parts"):
        _merge(_results(range(SENT + 1)))
