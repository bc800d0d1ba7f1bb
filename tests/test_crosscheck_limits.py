"""Cross-check gates just past and just inside their limits, on each side (no simulation).

The tolerances are read here from spec/ itself (the block's `crosschecks:` section, the flow's
spec/flow.yaml), with plain YAML, not from the code under test: the code reads the same
entries, so a constant typed into the code instead, or a wrong entry read, fails these tests.
"""
import pytest
import yaml

from glasp.benches.charge import crosscheck
from glasp.cells.cp_core import mc_vs_prediction
from glasp.flow import area_crosscheck
from glasp.sizing.cp_core import CpCoreSizes
from glasp.sizing.types import MosSize

from conftest import ROOT

RUN = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27.0,
       "i_target_ua": 100.0, "window_v": 0.3}


def spec_tolerance(spec_file: str, name: str) -> float:
    """The value of cross-check tolerance `name` in spec/`spec_file` (its `crosschecks:`)."""
    entry = yaml.safe_load((ROOT / "spec" / spec_file).read_text())["crosschecks"][name]
    assert entry["unit"] and entry["reason"].strip(), (spec_file, name)
    return float(entry["value"])


CURRENT_REL = spec_tolerance("cp_core.yaml", "charge_current_rel")
MISMATCH_PP = spec_tolerance("cp_core.yaml", "charge_mismatch_pp")
MC_PREDICTION_RATIO = spec_tolerance("cp_core.yaml", "mc_prediction_ratio")
AREA_CROSSCHECK_REL = spec_tolerance("flow.yaml", "area_rel")


def _xc(dc: dict, q: dict, points: tuple[str, ...] = ("mid",)) -> list[str]:
    """glasp.benches.charge.crosscheck at the spec's tolerances, at `points` (the one-point
    results of _bench hold mid-window only)."""
    return crosscheck(dc, q, current_tol_rel=CURRENT_REL, mismatch_tol_pp=MISMATCH_PP,
                      points=points)


def _xc3(dc: dict, q: dict) -> list[str]:
    """The same at its default points: the window's edges and middle."""
    return crosscheck(dc, q, current_tol_rel=CURRENT_REL, mismatch_tol_pp=MISMATCH_PP)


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
    msgs = [m for m in _xc(dc, q) if key in m]
    assert (not msgs) == agree, msgs


@pytest.mark.parametrize("dm,agree", [(0.99 * MISMATCH_PP, True), (1.01 * MISMATCH_PP, False),
                                      (-0.99 * MISMATCH_PP, True), (-1.01 * MISMATCH_PP, False)])
@pytest.mark.parametrize("m_dc", [0.5, -3.0, 10.0])
def test_signed_mismatch_within_five_hundredths_pp_each_side(m_dc, dm, agree):
    dc = _bench(100.0, 100.0, m=m_dc)
    q = _bench(100.0, 100.0, m=m_dc + dm)
    msgs = [x for x in _xc(dc, q) if "signed mismatch" in x]
    assert (not msgs) == agree, msgs


def test_swapped_sense_fails_even_when_small():
    dc = _bench(100.0, 100.0, m=0.2)
    assert any("signed mismatch" in x for x in _xc(dc, _bench(100.0, 100.0, m=-0.2)))
    # below the tolerance the sign is within resolution
    assert _xc(_bench(100.0, 100.0, m=0.02), _bench(100.0, 100.0, m=-0.02)) == []


@pytest.mark.parametrize("key", ["kit", "corner", "supply_v", "temp_c", "i_target_ua", "window_v"])
def test_benches_at_another_operating_point_disagree(key):
    dc = _bench(100.0, 100.0)
    q = _bench(100.0, 100.0)
    q[key] = {"kit": "sg13g2", "corner": "slow"}.get(key, 0.5 * (q[key] if isinstance(q[key], float) else 1))
    assert any(key in m for m in _xc(dc, q))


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



def _three(iup: float = 100.0, idn: float = 100.0) -> dict:
    """A bench result with the three held points, all agreeing."""
    pts = {p: {"out_v": v, "iup_ua": iup, "idn_ua": idn, "mismatch_signed_pct": 0.0}
           for p, v in (("lo", 0.3), ("mid", 0.9), ("hi", 1.5))}
    return dict(RUN, points=pts)


@pytest.mark.parametrize("point", ["lo", "mid", "hi"])
def test_a_requested_point_missing_from_the_charge_result_fails(point):
    """A point the cross-check was asked to compare and the charge bench lacks is a
    disagreement, never a silent skip (issue 14, item 2); the full result agrees."""
    dc, q = _three(), _three()
    assert _xc3(dc, q) == []
    del q["points"][point]
    msgs = _xc3(dc, q)
    assert any(m.startswith(f"{point}:") for m in msgs), msgs
    assert _xc(dc, q, points=tuple(p for p in ("lo", "mid", "hi") if p != point)) == []


@pytest.mark.parametrize("point", ["lo", "mid", "hi"])
def test_a_requested_point_missing_from_the_dc_result_fails(point):
    dc, q = _three(), _three()
    del dc["points"][point]
    assert any(m.startswith(f"{point}:") for m in _xc3(dc, q))


@pytest.mark.parametrize("point", ["lo", "hi"])
@pytest.mark.parametrize("dm,agree", [(0.99, True), (1.01, False), (-1.01, False)])
def test_each_point_is_gated_alone(point, dm, agree):
    """One held point just past (either sense) fails while the other two agree; just inside
    passes."""
    dc, q = _three(), _three()
    q["points"][point]["mismatch_signed_pct"] = dm * MISMATCH_PP
    msgs = _xc3(dc, q)
    assert (msgs == []) == agree, msgs
    assert all(m.startswith(f"{point} (") for m in msgs), msgs
