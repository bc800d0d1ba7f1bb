"""Cross-check gates just past and just inside their limits, on each side (no simulation)."""
import pytest

from glasp.benches.charge import crosscheck
from glasp.flow import MC_PREDICTION_RATIO, mc_vs_prediction
from glasp.sizing.types import CpCoreSizes, MosSize

RUN = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27.0}


def _bench(iup: float, idn: float) -> dict:
    m = 100 * (iup - idn) / ((iup + idn) / 2)
    pt = {"out_v": 0.9, "iup_ua": iup, "idn_ua": idn, "mismatch_signed_pct": m}
    return dict(RUN, points={"mid": pt})


def _charge(iup: float, idn: float, m: float | None = None) -> dict:
    b = _bench(iup, idn)
    if m is not None:
        b["points"]["mid"]["mismatch_signed_pct"] = m
    return b


@pytest.mark.parametrize("scale,agree", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_current_within_ten_percent_each_side(scale, agree):
    dc = _bench(100.0, 100.0)
    q = _charge(100.0 * scale, 100.0, m=0.0)
    msgs = [m for m in crosscheck(dc, q) if "iup_ua" in m]
    assert (not msgs) == agree, msgs


@pytest.mark.parametrize("m,agree", [(0.59, True), (0.61, False), (0.41, True), (0.39, False)])
def test_small_mismatch_within_point_one_pp_each_side(m, agree):
    dc = _bench(100.25, 99.75)           # 0.5 % signed: the 0.1 pp floor governs
    q = _charge(100.25, 99.75, m=m)
    msgs = [x for x in crosscheck(dc, q) if "signed mismatch" in x]
    assert (not msgs) == agree, msgs


@pytest.mark.parametrize("m,agree", [(5.49, True), (5.51, False), (4.51, True), (4.49, False)])
def test_large_mismatch_within_ten_percent_each_side(m, agree):
    dc = _bench(102.5, 97.5)             # 5 % signed: 10 % of it (0.5 pp) governs
    q = _charge(102.5, 97.5, m=m)
    msgs = [x for x in crosscheck(dc, q) if "signed mismatch" in x]
    assert (not msgs) == agree, msgs


@pytest.mark.parametrize("ratio,agree", [(MC_PREDICTION_RATIO * 0.99, True),
                                         (MC_PREDICTION_RATIO * 1.01, False),
                                         (1 / MC_PREDICTION_RATIO * 1.01, True),
                                         (1 / MC_PREDICTION_RATIO * 0.99, False)])
def test_mc_against_prediction_each_side(ratio, agree):
    m = MosSize(1000, 1000)
    sz = CpCoreSizes(100.0, m, m, m, m, 1000, 1000, predicted_mc_3sigma_pct=1.5)
    assert (mc_vs_prediction(sz, {"mc_3sigma_pct": 1.5 * ratio}) == []) == agree
