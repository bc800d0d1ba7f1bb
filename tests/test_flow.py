"""The whole flow on each kit: every sign-off gate clean, figures at every corner, cross-checked."""
import json
from pathlib import Path

import pytest

from glasp.flow import DC_CORNERS, MC_CORNERS, run_flow

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test"


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def summary(request):
    out = RUNS / request.param / "cp_core"
    s = run_flow(request.param, "cp_core", out)
    assert json.loads((out / "summary.json").read_text())["kit"] == request.param
    return s


def test_drc_zero_on_every_deck(summary):
    assert summary["drc"], "no DRC deck ran"
    assert all(v == 0 for v in summary["drc"].values()), summary["drc"]


def test_lvs_clean(summary):
    assert summary["lvs"]["verdict"] == "match", summary["lvs"]
    assert summary["rings"] == 0


def test_area_within_spec_and_matches_klayout(summary):
    assert 0 < summary["area_um2"] <= 5000
    assert summary["area_klayout_um2"] == pytest.approx(summary["area_um2"], rel=0.01)


def test_figures_at_every_corner_schematic_and_extracted(summary):
    for view in ("schematic", "extracted"):
        figs = summary["figures"][view]
        assert set(figs) == set(DC_CORNERS)
        for corner in DC_CORNERS:
            assert {"mismatch_pct", "deviation_pct"} <= set(figs[corner])
    for corner in MC_CORNERS:
        assert "mc_3sigma_pct" in summary["figures"]["schematic"][corner]


def test_extracted_dc_figures_track_schematic(summary):
    # Extraction adds capacitance only: DC currents must barely move.
    for corner in DC_CORNERS:
        s = summary["figures"]["schematic"][corner]
        e = summary["figures"]["extracted"][corner]
        for row in ("mismatch_pct", "deviation_pct"):
            assert abs(s[row] - e[row]) < 0.5, (corner, row, s[row], e[row])


def test_charge_crosscheck_agrees(summary):
    for view in ("schematic", "extracted"):
        assert set(summary["crosscheck"][view]) == set(DC_CORNERS), "a cross-check did not run"
        assert all(not v for v in summary["crosscheck"][view].values()), summary["crosscheck"]


def test_summary_documents_tools_and_netlists(summary):
    for k in ("kit", "block", "drc", "lvs", "area_um2", "netlists", "figures", "tool_versions"):
        assert k in summary
    for k in ("schematic", "extracted"):
        assert Path(summary["netlists"][k]).is_file()
    assert all(v and not v.startswith("unavailable") for v in summary["tool_versions"].values())
    assert summary["passed"]


def test_benches_used_the_spec_corners_limits_and_rc(summary):
    """What the flow's benches actually used equals the spec: corner, supply, temperature, RC;
    the limits the checker applied equal the spec's. There is no SDC and no derate yet in this
    analog block: the spec says so by having neither, and adding one must extend this test."""
    from glasp.kits import load_kit
    from glasp.spec import load_spec

    spec = load_spec()
    kit = load_kit(summary["kit"])
    assert "sdc" not in spec and "derates" not in spec, "SDC/derates appeared: compare them here"
    for view in ("schematic", "extracted"):
        for bench in ("dc", "charge"):
            used = summary["bench_detail"][view][bench]
            assert set(used) == set(spec["corners"]), (view, bench)
            for corner, rec in used.items():
                sc = spec["corners"][corner]
                assert rec["supply_v"] == pytest.approx(kit.supply_v * sc["supply_scale"])
                assert rec["temp_c"] == sc["temp_c"]
                assert rec["rc"] == sc["rc"] == "nominal"
    for row in summary["spec"]:
        assert row["limit"] == spec["rows"][row["key"]]["limit"]
        assert row["side"] == spec["rows"][row["key"]]["side"]


def test_mc_against_pelgrom_estimate_catches_factor_two():
    from glasp.flow import mc_vs_prediction
    from glasp.sizing.types import CpCoreSizes, MosSize

    m = MosSize(1000, 1000)
    sz = CpCoreSizes(100.0, m, m, m, m, 1000, 1000, predicted_mc_3sigma_pct=1.5)
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 1.6}) == []
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 3.0}), "a factor of 2 high must fail"
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 0.75}), "a factor of 2 low must fail"
    assert mc_vs_prediction(sz, {}), "a missing figure must fail"
