"""Cross-check gates just past and just inside their limits, on each side (no simulation).

The tolerances are the ones glasp.benches.charge documents (each current within 1 % of its DC
figure, the signed mismatch within 0.05 percentage point); they are typed here as the issue
states them, so a loosened constant in the code fails these tests.
"""
import pytest

from glasp.benches.charge import crosscheck
from glasp.cells.cp_core import MC_PREDICTION_RATIO, mc_vs_prediction
from glasp.flow import AREA_CROSSCHECK_REL, area_crosscheck
from glasp.sizing.cp_core import CpCoreSizes
from glasp.sizing.types import MosSize

RUN = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27.0,
       "i_target_ua": 100.0, "window_v": 0.3}
CURRENT_REL = 0.01
MISMATCH_PP = 0.05


def _bench(iup: float, idn: float, m: float | None = None) -> dict:
    mm = 100 * (iup - idn) / ((iup + idn) / 2) if m is None else m
    pt = {"out_v": 0.9, "iup_ua": iup, "idn_ua": idn, "mismatch_signed_pct": mm}
    return dict(RUN, points={"mid": pt})


@pytest.mark.parametrize("key", ["iup_ua", "idn_ua"])
@pytest.mark.parametrize("scale,agree", [(1 + 0.99 * CURRENT_REL, True), (1 + 1.01 * CURRENT_REL, False),
                                         (1 - 0.99 * CURRENT_REL, True), (1 - 1.01 * CURRENT_REL, False)])
def test_each_current_within_one_percent_each_side(key, scale, agree):
    dc = _bench(100.0, 100.0)
    q = _bench(100.0 * scale if key == "iup_ua" else 100.0,
               100.0 * scale if key == "idn_ua" else 100.0, m=0.0)
    msgs = [m for m in crosscheck(dc, q) if key in m]
    assert (not msgs) == agree, msgs


@pytest.mark.parametrize("dm,agree", [(0.99 * MISMATCH_PP, True), (1.01 * MISMATCH_PP, False),
                                      (-0.99 * MISMATCH_PP, True), (-1.01 * MISMATCH_PP, False)])
@pytest.mark.parametrize("m_dc", [0.5, -3.0, 10.0])
def test_signed_mismatch_within_five_hundredths_pp_each_side(m_dc, dm, agree):
    dc = _bench(100.0, 100.0, m=m_dc)
    q = _bench(100.0, 100.0, m=m_dc + dm)
    msgs = [x for x in crosscheck(dc, q) if "signed mismatch" in x]
    assert (not msgs) == agree, msgs


def test_swapped_sense_fails_even_when_small():
    dc = _bench(100.0, 100.0, m=0.2)
    assert any("signed mismatch" in x for x in crosscheck(dc, _bench(100.0, 100.0, m=-0.2)))
    # below the tolerance the sign is within resolution
    assert crosscheck(_bench(100.0, 100.0, m=0.02), _bench(100.0, 100.0, m=-0.02)) == []


@pytest.mark.parametrize("key", ["kit", "corner", "supply_v", "temp_c", "i_target_ua", "window_v"])
def test_benches_at_another_operating_point_disagree(key):
    dc = _bench(100.0, 100.0)
    q = _bench(100.0, 100.0)
    q[key] = {"kit": "sg13g2", "corner": "slow"}.get(key, 0.5 * (q[key] if isinstance(q[key], float) else 1))
    assert any(key in m for m in crosscheck(dc, q))


@pytest.mark.parametrize("ratio,agree", [(MC_PREDICTION_RATIO * 0.99, True),
                                         (MC_PREDICTION_RATIO * 1.01, False),
                                         (1 / MC_PREDICTION_RATIO * 1.01, True),
                                         (1 / MC_PREDICTION_RATIO * 0.99, False)])
def test_mc_against_prediction_each_side(ratio, agree):
    m = MosSize(1000, 1000)
    sz = CpCoreSizes(100.0, m, m, m, m, 1000, 1000, predicted_mc_3sigma_pct=1.5)
    assert (mc_vs_prediction(sz, {"mc_3sigma_pct": 1.5 * ratio}) == []) == agree


@pytest.mark.parametrize("ratio,agree", [(1 + 0.99 * AREA_CROSSCHECK_REL, True),
                                         (1 + 1.01 * AREA_CROSSCHECK_REL, False),
                                         (1 - 0.99 * AREA_CROSSCHECK_REL, True),
                                         (1 - 1.01 * AREA_CROSSCHECK_REL, False)])
def test_area_against_klayout_each_side(ratio, agree):
    assert (area_crosscheck(3000.0 * ratio, 3000.0) == []) == agree
    assert area_crosscheck(3000.0, 0.0), "no KLayout area must fail"

