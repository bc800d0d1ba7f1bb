"""The whole flow on each kit (one session run a kit, tests/conftest.py): every sign-off gate
clean and proven, figures at every corner the spec names, cross-checked; what the benches ran
with is read back from the simulator, not from the flow's own inputs."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from glasp.kits import load_kit
from glasp.spec import load_spec

SPEC = load_spec()


def test_drc_zero_on_every_deck_and_proven(flow):
    kit, _, s = flow
    decks = load_kit(kit).data["signoff"]["drc"]
    drc = [r for r in s["signoff"] if r["step"] == "drc"]
    assert len(drc) == len(decks) > 0
    for r in drc:
        assert r["passed"] and r["errors"] == 0 and not r["cause"], r
        assert r["proof"]["top_cell"] == "cp_core" and r["proof"]["rules_run"] > 0, r["proof"]
        if r["tool"] == "magic":
            assert r["proof"]["boxes"] > 0 and r["proof"]["read_errors"] == 0, r["proof"]
            assert r["proof"]["style"] == r["deck"] and r["proof"]["total"] == 0, r["proof"]
    assert all(v == 0 for v in s["drc"].values()), s["drc"]


def test_lvs_clean_and_rings(flow):
    _, _, s = flow
    assert s["lvs"]["verdict"] == "match", s["lvs"]
    lvs = next(r for r in s["signoff"] if r["step"] == "lvs")
    assert lvs["proof"]["proven"] and lvs["proof"]["devices"]["layout"] > 0, lvs["proof"]
    assert lvs["proof"]["devices"]["layout"] == lvs["proof"]["devices"]["schematic"]
    assert s["rings"] == 0


def test_area_within_spec_and_matches_klayout(flow):
    _, _, s = flow
    assert 0 < s["area_um2"] <= SPEC["rows"]["area_um2"]["limit"]
    assert s["area_klayout_um2"] == pytest.approx(s["area_um2"], rel=1e-3)
    assert s["crosscheck"]["area"] == []


def test_figures_at_every_spec_corner_and_view(flow):
    _, _, s = flow
    for key, row in SPEC["rows"].items():
        if row.get("pending") or not row["corners"]:
            continue
        for view in row.get("views", ["schematic", "extracted"]):
            for corner in row["corners"]:
                assert isinstance(s["figures"][view][corner][key], float), (view, corner, key)


def test_extracted_dc_figures_track_schematic(flow):
    # Extraction adds capacitance only: DC currents must barely move.
    _, _, s = flow
    for corner, e in s["figures"]["extracted"].items():
        sch = s["figures"]["schematic"][corner]
        for row in ("mismatch_pct", "deviation_pct"):
            assert abs(sch[row] - e[row]) < 0.05, (corner, row, sch[row], e[row])


def test_charge_crosscheck_agrees(flow):
    _, _, s = flow
    corners = set(SPEC["rows"]["mismatch_pct"]["corners"])
    for view in ("schematic", "extracted"):
        got = s["crosscheck"]["charge"][view]
        assert set(got) == corners, "a cross-check did not run"
        assert all(not v for v in got.values()), got
    assert s["crosscheck"]["mc_vs_pelgrom"] == []


def test_signoff_passed_and_unmet_rows_recomputed(flow):
    """spec_unmet against the spec's limits applied here to the summary's figures."""
    _, _, s = flow
    assert s["signoff_passed"] is True
    unmet = set()
    for key, row in SPEC["rows"].items():
        if not row["binding"]:
            continue
        if row.get("pending"):
            unmet.add(key)
            continue
        if not row["corners"]:
            vals = [s[key]]
        else:
            vals = [s["figures"][v][c][key] for v in row.get("views", ["schematic", "extracted"])
                    for c in row["corners"]]
        ok = [v <= row["limit"] if row["side"] == "max" else v >= row["limit"] for v in vals]
        if not all(ok):
            unmet.add(key)
    assert set(s["spec_unmet"]) == unmet


def test_checked_rows_carry_the_spec_limits(flow):
    """The rows the flow checked carry the spec file's limit and side, for every row and corner;
    this analog block has no SDC and no derates: the spec says so by having neither, and adding
    one must extend this test."""
    kit, _, s = flow
    assert "sdc" not in SPEC and "derates" not in SPEC, "SDC/derates appeared: compare them here"
    want = {(k, v, c) for k, row in SPEC["rows"].items()
            for v, cs in ((v, row["corners"]) for v in row.get("views", ["schematic", "extracted"]))
            for c in cs} | {(k, "layout", "-") for k, row in SPEC["rows"].items() if not row["corners"]}
    got = {(r["key"], r["view"], r["corner"]) for r in s["spec"]}
    assert got == want
    for r in s["spec"]:
        assert r["kit"] == kit
        assert (r["limit"], r["side"]) == (SPEC["rows"][r["key"]]["limit"], SPEC["rows"][r["key"]]["side"])


def test_paths_relative_and_present(flow):
    _, out, s = flow
    paths = [s["gds"], s["netlists"]["schematic"], s["netlists"]["lvs"],
             *s["netlists"]["extracted"].values(), *(r["report"] for r in s["signoff"])]
    for p in paths:
        assert not Path(p).is_absolute(), p
        assert (out / p).is_file(), p
    assert str(out) not in json.dumps(s), "an absolute run-folder path is in summary.json"
    assert ".new" not in json.dumps(s)


def test_tool_versions_are_real(flow):
    _, _, s = flow
    for tool, v in s["tool_versions"].items():
        assert v and set(v) - set("* ") and not v.startswith("unavailable"), (tool, v)
    assert "45" in s["tool_versions"]["ngspice"]


def test_fingerprints_are_this_spec_and_code(flow):
    from glasp.spec import fingerprints

    _, _, s = flow
    assert s["fingerprints"] == fingerprints()


def test_benches_ran_at_the_spec_corner_as_the_simulator_reports(flow):
    """Supply and temperature read back from ngspice's own output, for the DC, MC and charge
    benches alike, against the spec's corner (kit nominal supply x supply scale)."""
    kit_name, _, s = flow
    kit = load_kit(kit_name)
    seen = 0
    for view, benches in s["bench_detail"].items():
        for bench, by_corner in benches.items():
            for corner, rec in by_corner.items():
                sc = SPEC["corners"][corner]
                assert rec["corner"] == corner and rec["kit"] == kit_name
                assert rec["sim_supply_v"] == pytest.approx(kit.supply_v * sc["supply_scale"],
                                                            abs=1e-9), (view, bench, corner)
                assert rec["sim_temp_c"] == pytest.approx(sc["temp_c"], abs=1e-6)
                assert (rec["nmos_process"], rec["pmos_process"]) == (sc["nmos"], sc["pmos"])
                seen += 1
    assert {b for v in s["bench_detail"].values() for b in v} == {"dc", "mc", "charge"}
    assert seen >= 3 * len(SPEC["corners"])


def test_benches_ran_at_the_runs_operating_point(flow):
    _, _, s = flow
    inp = s["inputs"]
    assert inp["i_ua"] == 100.0
    for benches in s["bench_detail"].values():
        for by_corner in benches.values():
            for rec in by_corner.values():
                assert rec["i_target_ua"] == inp["i_ua"]
                assert rec["window_v"] == inp["window_v"]


def test_mc_seeds_fixed_distinct_and_recorded(flow):
    from glasp.benches.mc import corner_seed

    _, _, s = flow
    mc = s["bench_detail"]["schematic"]["mc"]
    assert set(mc) == set(SPEC["rows"]["mc_3sigma_pct"]["corners"])
    seeds = {c: r["seed"] for c, r in mc.items()}
    assert len(set(seeds.values())) == len(seeds), seeds
    assert s["mc_seeds"] == seeds == {c: corner_seed(c) for c in mc}


def test_extraction_settings_pair_with_the_spec_corners(flow):
    kit_name, _, s = flow
    kit = load_kit(kit_name)
    assert s["extraction"]["corner_rc"] == {c: v["rc"] for c, v in SPEC["corners"].items()}
    for rc, rec in s["extraction"]["settings"].items():
        assert rc in set(s["extraction"]["corner_rc"].values())
        assert rec["rc"] == rc
        want = kit.data["extraction"]["rc"][rc]["style"]
        assert rec["style"] == rec["style_ext"] == want, rec   # as Magic reported it


def test_mc_against_pelgrom_estimate_catches_factor_two():
    from glasp.flow import mc_vs_prediction
    from glasp.sizing.types import CpCoreSizes, MosSize

    m = MosSize(1000, 1000)
    sz = CpCoreSizes(100.0, m, m, m, m, 1000, 1000, predicted_mc_3sigma_pct=1.5)
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 1.6}) == []
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 3.0}), "a factor of 2 high must fail"
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 0.75}), "a factor of 2 low must fail"
    assert mc_vs_prediction(sz, {}), "a missing figure must fail"
