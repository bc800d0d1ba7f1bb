"""Cross-checks as data (glasp.crosscheck), on synthetic bench results (no simulation).

- Each block declares its cross-checks (CROSSCHECKS); its crosschecks() on a full, agreeing set
  of bench results (every (view, bench, corner) of the flow's plan) has a result for every one
  (glasp.crosscheck.missing gives []) and no disagreement; with one check's result dropped, or
  one view/corner of it, or its bench out of the plan, `missing` names it.
- Each block's cross-checks gate at the tolerances of its spec's `crosschecks:` section (read
  here with plain YAML): a planted difference just inside agrees, just past (each side)
  disagrees, through the block's own crosschecks().
- cp's charge cross-check gates every held point, the window's edges as well as the middle.
- The tolerance loader refuses a missing section, value, unit or reason.
"""
from __future__ import annotations

import copy
import functools

import pytest
import yaml

from glasp.cells import BLOCKS, block_module
from glasp.crosscheck import flow_limits, limits, missing, section_limits
from glasp.flow import bench_plan, block_views
from glasp.kits import load_kit as _load_kit
from glasp.spec import SpecError, load_spec

from conftest import CIRCUIT, ROOT, planted, says_planted

KIT = "sky130"
load_kit = functools.lru_cache(maxsize=None)(_load_kit)     # the kit data once a session
WINDOW = {"lo": 0.3, "mid": 0.9, "hi": 1.5}
PM_AC_DEG = 65.0


def spec_tolerances(block: str) -> dict[str, float]:
    """{name: value} of spec/<block>.yaml's `crosschecks:` read with plain YAML."""
    data = yaml.safe_load((ROOT / "spec" / f"{block}.yaml").read_text())
    return {k: float(v["value"]) for k, v in data["crosschecks"].items()}


# ------------------------------------------------------------------ synthetic bench results


def _rec(view: str, corner: str) -> dict:
    """What every bench records of its run (the same for all benches of one view and corner)."""
    return {"kit": KIT, "corner": corner, "supply_v": 1.8, "temp_c": 27.0, "window_v": 0.3,
            "i_target_ua": 100.0, "ibias_ua": 10.0, "netlist": f"{view}.spice",
            "c_load_ff": 20.0}


def _pump_points() -> dict:
    return {p: {"out_v": v, "iup_ua": 100.0, "idn_ua": 100.0, "mismatch_signed_pct": 0.0}
            for p, v in WINDOW.items()}


def _gain_record(rec: dict) -> dict:
    pt = {"vcm_v": 0.9, "out_v": 0.9, "offset_mv": 0.0, "at_rail": False}
    for x in ("inp", "inn"):
        pt.update({f"gain_{x}_ac_db": 40.0, f"gain_{x}_dc_db": 40.0, f"gain_{x}_ac_sign": 1,
                   f"gain_{x}_dc_sign": 1, f"gain_{x}_ac_flat_db": 0.0})
    return {**rec, "bench": "amp_gain", "positive_feedback": False, "points": [pt],
            "gain_db": 40.0, "gain_dc_db": 40.0, "gain_inn_db": 40.0, "gain_inn_dc_db": 40.0}


OUT_V = [0.3 + 0.02 * k for k in range(61)]            # the DC bench's sweep over the window
IDLE_MV = {"xdut.n2": 0.37, "xdut.n3": -0.30, "iref": 0.65}   # each node's distance from OUT
BELOW_V = [0.3 - 0.01 * k for k in range(31)]          # the floor sweeps outside the window
ABOVE_V = [1.5 + 0.01 * k for k in range(31)]
IDLE_STEP_MV = 120.0                                   # the idle step, both benches
MC_RUNS = {"mc": 40, "mc_long": 200}                   # samples of each Monte Carlo bench


def _floor_ua(v: float) -> float:
    """The synthetic up current below the window (uA): 100 at its edge, rising towards 0 V."""
    return 100.0 + 1000.0 * (0.3 - v)


def _step_run(rec: dict, step: dict) -> dict:
    return {**rec, "vcm_v": WINDOW["mid"], **step}


def _bench(bench: str, view: str, corner: str, sizes) -> dict:
    """An agreeing synthetic result of `bench` (the fields the blocks' cross-checks read)."""
    rec = _rec(view, corner)
    mid_pm = {"vcm_v": WINDOW["mid"], "pm_deg": PM_AC_DEG, "positive_feedback": False}
    step = {"settled": True, "step_gain": 1.0, "pm_from_os_deg": PM_AC_DEG, "overshoot_pct": 5.0}
    if bench in ("dc", "charge"):
        pts = _pump_points()
        if bench == "charge":
            pts["mid"]["probe_steps_mv"] = {"n2": {"up1": IDLE_STEP_MV, "dn1": 0.8 * IDLE_STEP_MV}}
        return {**rec, "bench": bench, "points": pts, "switch_sense": [],
                "iidle_ua": [0.0] * len(OUT_V), "out_v": list(OUT_V),
                "iup_ua": [100.0] * len(OUT_V), "idn_ua": [100.0] * len(OUT_V),
                "mismatch_pct": 0.01, "deviation_pct": 0.02,
                "probe_idle": {p: [v + mv * 1e-3 for v in OUT_V] for p, mv in IDLE_MV.items()}}
    if bench in ("mc", "mc_long"):
        pred = sizes.predicted_mc_3sigma_pct
        figs = {f"mc_{p}_3sigma_pct": pred for p in WINDOW}
        return {**rec, "runs": MC_RUNS[bench], **{f"mc_{p}_mean_pct": 0.0 for p in WINDOW},
                "mc_3sigma_pct": pred, **figs, "mc_window_3sigma_pct": pred,
                "mc_window_worst_point": "lo", **{f"mismatch_{p}_pct": [0.0] * 3 for p in WINDOW},
                "mc_raw_figures": {**figs, "mc_window_3sigma_pct": pred,
                                   "mc_window_worst_point": "lo"},
                "mismatch_window_raw_pct": [[0.0] * 3] * 3}
    if bench == "loop":
        return {**rec, **{a: {"points": {"mid": dict(mid_pm)}} for a in ("a1", "a2", "a3")},
                "a3_cap": {"points": {"mid": dict(mid_pm)}, "iref_cap_pf": 1.0}}
    if bench == "step":
        return {**rec, "vcm_v": WINDOW["mid"], "iref_cap_pf": 1.0,
                **{a: dict(step) for a in ("A1", "A2", "A3", "A3_cap")},
                "a2_run": _step_run(rec, {}), "cap_run": _step_run(rec, {})}
    if bench == "floor":
        return {**rec, "out_below_v": list(BELOW_V),
                "iup_below_ua": [_floor_ua(v) for v in BELOW_V],
                "out_above_v": list(ABOVE_V), "idn_above_ua": [100.0] * len(ABOVE_V)}
    if bench == "filter":
        vc = [0.29 - 0.02 * k for k in range(10)]
        vd = [1.52 + 0.02 * k for k in range(10)]
        return {**rec, "charge_c_out_v": vc, "charge_c_i_ua": [_floor_ua(v) for v in vc],
                "charge_d_out_v": vd, "charge_d_i_ua": [100.0] * len(vd)}
    if bench == "plain":      # its sweep one step past each edge of the window
        v = [round(OUT_V[0] - 0.02, 9), *OUT_V, round(OUT_V[-1] + 0.02, 9)]
        return {**rec, "plain_mismatch_pct": 0.01, "plain_deviation_pct": 0.02, "out_v": v,
                "window_lo_v": WINDOW["lo"], "window_hi_v": WINDOW["hi"],
                "i_up_ua": [100.0] * len(v), "i_dn_ua": [100.0] * len(v),
                "i_idle_ua": [0.0] * len(v),
                "states": {s: {"op_out_ua": 0.0 if s == "idle" else 100.0}
                           for s in ("up", "dn", "idle")}}
    if bench == "startup":
        pts = {p: {"out_v": v, "i_tran_ua": 100.0,
                   "settled_mv": {"n2": IDLE_MV["xdut.n2"], "n3": IDLE_MV["xdut.n3"],
                                  "iref": IDLE_MV["iref"]}} for p, v in WINDOW.items()}
        return {**rec, "points": pts, "startup_err_pct": 0.0}
    if bench == "pulse":
        return {**rec, "pulse_ns": 2.0, "idle_step_mv": IDLE_STEP_MV,
                "idle_step_in_pulse_mv": IDLE_STEP_MV}
    if bench == "amp_dc":
        return _gain_record(rec)
    if bench == "amp_loop":
        return {**rec, "a2": {**rec, "bench": "amp_loop_a2", "positive_feedback": False,
                              "points": {"mid": dict(mid_pm)}}}
    if bench == "amp_step":
        return {**rec, "bench": "amp_step", "vcm_v": WINDOW["mid"], "positive_feedback": False,
                "settled": True, "overshoot_pct": 5.0, "pm_from_os_deg": PM_AC_DEG,
                "pm_from_os_min_deg": PM_AC_DEG}
    if bench == "amp_mc":
        return {**rec, "runs": MC_RUNS["mc"], "offset_3sigma_mv": sizes.predicted_offset_3sigma_mv}
    return dict(rec)


def _plan(block: str) -> dict:
    mod = block_module(block)
    return bench_plan(load_spec(block), mod.CROSSCHECK_BENCHES, block_views(mod))


def _results(block: str) -> tuple[object, dict, dict]:
    """(module, plan, {(view, bench, corner): agreeing result}) of `block` at the default sizes."""
    mod = block_module(block)
    sizes = mod.default_sizes(load_kit(KIT))
    plan = _plan(block)
    res = {(v, b, c): _bench(b, v, c, sizes) for (v, b), cs in plan.items() for c in cs}
    return mod, plan, res


def _run(block: str, res: dict) -> dict:
    mod = block_module(block)
    return mod.crosschecks(load_kit(KIT), None, mod.default_sizes(load_kit(KIT)), res)


def _strings(x) -> list[str]:
    if isinstance(x, str):
        return [x]
    if isinstance(x, dict):
        return [m for v in x.values() for m in _strings(v)]
    if isinstance(x, (list, tuple)):
        return [m for v in x for m in _strings(v)]
    return []


# ------------------------------------------------------------------ coverage


@pytest.mark.parametrize("block", CIRCUIT)
def test_every_block_declares_its_crosschecks_and_the_full_result_covers_them(block):
    mod, plan, res = _results(block)
    assert mod.CROSSCHECKS, block
    xc = _run(block, res)
    assert set(mod.CROSSCHECKS) <= set(xc), (block, sorted(xc))
    assert missing(mod.CROSSCHECKS, plan, xc) == []
    assert _strings(xc) == [], _strings(xc)       # the synthetic results agree


def _nested(block: str) -> list[tuple[str, str, str]]:
    """(check, view, corner) of every nested result entry of `block`'s declared checks."""
    mod, plan, res = _results(block)
    xc = _run(block, res)
    return [(name, v, c) for name in mod.CROSSCHECKS if isinstance(xc[name], dict)
            for v, by_corner in xc[name].items() for c in by_corner]


@pytest.mark.parametrize("block", CIRCUIT)
def test_a_dropped_crosscheck_is_missing(block):
    """Each declared check's whole result dropped: `missing` names that check (and only it)."""
    mod, plan, res = _results(block)
    xc = _run(block, res)
    for name in mod.CROSSCHECKS:
        cut = {k: v for k, v in xc.items() if k != name}
        got = missing(mod.CROSSCHECKS, plan, cut)
        assert got and all(m.startswith(f"cross-check {name}:") for m in got), (name, got)


@pytest.mark.parametrize("block, name, view, corner",
                         [(b, *e) for b in CIRCUIT for e in _nested(b)])
def test_one_dropped_corner_of_a_crosscheck_is_missing(block, name, view, corner):
    """One view/corner of one check dropped (the rest there): `missing` names exactly it; the
    same entry with None for its list is missing too."""
    mod, plan, res = _results(block)
    xc = _run(block, res)
    how = mod.CROSSCHECKS[name]
    bench = how if isinstance(how, str) else how[0]
    cut = copy.deepcopy(xc)
    del cut[name][view][corner]
    assert missing(mod.CROSSCHECKS, plan, cut) == [
        f"cross-check {name}: no result at {view}/{corner} (the {bench} bench ran there)"]
    cut[name][view][corner] = None
    assert len(missing(mod.CROSSCHECKS, plan, cut)) == 1


@pytest.mark.parametrize("block", CIRCUIT)
def test_a_crosscheck_whose_bench_or_corner_did_not_run_is_missing(block):
    """A declared check's bench absent from the plan, or the declared corner absent from its
    bench's corners: the check could not run, and `missing` says so."""
    mod, plan, res = _results(block)
    xc = _run(block, res)
    for name, how in mod.CROSSCHECKS.items():
        bench = how if isinstance(how, str) else how[0]
        no_bench = {k: v for k, v in plan.items() if k[1] != bench}
        assert any(m.startswith(f"cross-check {name}: its bench {bench} did not run")
                   for m in missing(mod.CROSSCHECKS, no_bench, xc)), name
        if not isinstance(how, str):
            for c in how[1]:
                fewer = {k: [x for x in v if x != c] if k[1] == bench else v
                         for k, v in plan.items()}
                assert any(f"did not run at {c}" in m
                           for m in missing(mod.CROSSCHECKS, fewer, xc)), (name, c)


def test_a_list_result_covers_only_a_single_view_and_corner():
    """A flat list answers for a check that covers one (view, corner); for a check that covers
    more it is no result at any of them."""
    plan = {("schematic", "dc"): ["typical", "slow"], ("schematic", "mc"): ["typical"]}
    declared = {"a": "dc", "b": ("mc", ("typical",))}
    assert missing(declared, plan, {"a": {"schematic": {"typical": [], "slow": []}}, "b": []}) == []
    got = missing(declared, plan, {"a": [], "b": []})
    assert got == ["cross-check a: no result at schematic/typical (the dc bench ran there)",
                   "cross-check a: no result at schematic/slow (the dc bench ran there)"]


# ------------------------------------------------------------------ tolerances each side


def _set_mid_mismatch(res, block, f, tol):
    for k, r in res.items():
        if k[1] == "charge" and k[2] == "slow":
            r["points"]["mid"]["mismatch_signed_pct"] = f * tol


def _set_mid_iup(res, block, f, tol):
    for k, r in res.items():
        if k[1] == "charge" and k[2] == "slow":
            r["points"]["mid"]["iup_ua"] = 100.0 * (1 + f * tol)


def _set_mc(res, block, f, tol):
    """Monte Carlo at |f| x the ratio tolerance above the estimate (f > 0) or below it."""
    sz = block_module(block).default_sizes(load_kit(KIT))
    bench, field, pred = (("amp_mc", "offset_3sigma_mv", sz.predicted_offset_3sigma_mv)
                          if block == "cp_amp" else
                          ("mc", "mc_3sigma_pct", sz.predicted_mc_3sigma_pct))
    ratio = abs(f) * tol
    res[("schematic", bench, "typical")][field] = pred * ratio if f > 0 else pred / ratio


def _set_pm(res, block, f, tol):
    for k, r in res.items():
        if k[1] == "step" and k[2] == "fast":
            r["A3"]["pm_from_os_deg"] = PM_AC_DEG + f * tol
        if k[1] == "amp_step" and k[2] == "fast":
            r["pm_from_os_deg"] = PM_AC_DEG + f * tol


def _set_gain(res, block, f, tol):
    for k, r in res.items():
        if k[1] == "amp_dc" and k[2] == "fast":
            r["points"][0]["gain_inn_dc_db"] = 40.0 + f * tol
            r["gain_inn_dc_db"] = 40.0 + f * tol


def _set_flat(res, block, f, tol):
    for k, r in res.items():
        if k[1] == "amp_dc" and k[2] == "fast":
            r["points"][0]["gain_inp_ac_flat_db"] = abs(f) * tol


def _set_raw(res, block, f, tol):
    """cp's Monte Carlo high-edge 3 sigma at slow moved by f x the raw-file tolerance."""
    r = res[("schematic", "mc", "slow")]
    r["mc_hi_3sigma_pct"] = r["mc_raw_figures"]["mc_hi_3sigma_pct"] * (1 + f * tol)


def _set_filter(res, block, f, tol):
    """The filter's up current below the window at fast, every sample f x the tolerance off
    the DC sweep (its least and greatest with it)."""
    r = res[("schematic", "filter", "fast")]
    r["charge_c_i_ua"] = [_floor_ua(v) * (1 + f * tol) for v in r["charge_c_out_v"]]


def _set_idle_rel(res, block, f, tol):
    """A3's tracking after the start-up ramp at slow, high edge: f x 10 % off the DC figure."""
    q = res[("schematic", "startup", "slow")]["points"]["hi"]["settled_mv"]
    q["iref"] = IDLE_MV["iref"] * (1 + f * tol)


def _set_idle_abs(res, block, f, tol):
    """n3 at mid-window after the ramp, its DC figure set below the floor: f x the floor off."""
    for (v, b, c), r in res.items():
        if (v, b, c) == ("schematic", "dc", "slow"):     # the view whose start-up is planted
            r["probe_idle"]["xdut.n3"] = [x + 0.001e-3 for x in OUT_V]
    res[("schematic", "startup", "slow")]["points"]["mid"]["settled_mv"]["n3"] = 0.001 + f * tol
    for p in ("lo", "hi"):
        res[("schematic", "startup", "slow")]["points"][p]["settled_mv"]["n3"] = 0.001


def _set_startup(res, block, f, tol):
    """The start-up figure at fast f x the tolerance off its recomputation (which is 0)."""
    res[("schematic", "startup", "fast")]["startup_err_pct"] = abs(f) * tol if f > 0 else 0.0
    if f < 0:       # the recomputation off instead: one copy's current moved
        res[("schematic", "startup", "fast")]["points"]["lo"]["i_tran_ua"] = 100.0 * (1 + abs(f) * tol / 100)


def _set_step(res, block, f, tol):
    """The pulse bench's idle step at typical f x the tolerance (a fraction of the charge
    bench's step) above (f > 0) or below the charge bench's at mid-window."""
    r = res[("schematic", "pulse", "typical")]
    r["idle_step_in_pulse_mv"] = IDLE_STEP_MV * (1 + f * tol)


def _set_mean(res, block, f, tol):
    """The Monte Carlo mean at the high edge, slow, f x the tolerance (standard errors of the
    mean) off the DC bench's nominal mismatch there (0)."""
    r = res[("schematic", "mc", "slow")]
    err = r["mc_hi_3sigma_pct"] / 3 / r["runs"] ** 0.5
    r["mc_hi_mean_pct"] = f * tol * err


def _set_plain(res, block, f, tol):
    """The plain bench's down current at slow, one in-window point (0.7 V), f x the tolerance
    (`tol` of the mismatch row's limit, in % of the pump current) off the DC bench's."""
    lim = load_spec(block)["rows"]["mismatch_pct"]["limit"]
    r = res[("schematic", "plain", "slow")]
    k = min(range(len(r["out_v"])), key=lambda j: abs(r["out_v"][j] - 0.7))
    r["i_dn_ua"][k] = 100.0 + f * tol * lim / 100 * 100.0


PLANTS = {"charge_mismatch_pp": (_set_mid_mismatch, "charge"),
          "plain_dc_frac": (_set_plain, "plain_vs_dc"),
          "mc_mean_std_errors": (_set_mean, "mc_mean_vs_dc"),
          "mc_raw_rel": (_set_raw, "mc_window_raw"),
          "floor_filter_rel": (_set_filter, "floor_vs_filter"),
          "idle_tran_rel": (_set_idle_rel, "idle_tran"),
          "idle_tran_abs_mv": (_set_idle_abs, "idle_tran"),
          "startup_dc_pp": (_set_startup, "startup_dc"),
          "idle_step_charge_rel": (_set_step, "idle_step_vs_charge"),
          "charge_current_rel": (_set_mid_iup, "charge"),
          "mc_prediction_ratio": (_set_mc, "mc_vs_pelgrom"),
          "pm_tol_deg": (_set_pm, "pm"), "gain_tol_db": (_set_gain, "gain"),
          "gain_flat_db": (_set_flat, "gain")}
CASES = [(b, name) for b in CIRCUIT for name in spec_tolerances(b) if name in PLANTS]


def test_every_tolerance_a_crosscheck_reads_has_a_planted_case():
    """Every tolerance of a spec's `crosschecks:` is gated here through the block's
    crosschecks(), or (switch sense, DC kinks: judged inside cp's DC bench) in tests/test_cp.py,
    or (cp_core's DC kinks, judged inside its DC bench) in tests/test_sweep_log.py."""
    bench_side = {("cp", "switch_sense_min_frac"), ("cp", "switch_sense_idle_frac"),
                  ("cp", "dc_kink_rel"), ("cp_core", "dc_kink_rel"),
                  # the behavioural loop's settling check: tests/test_loop_beh.py, each side
                  ("loop_beh", "settle_rms"), ("loop_beh", "settle_overshoot_pp"),
                  # the divider's timed reading against its count: tests/test_divider.py
                  ("divider", "ratio_timed_tol")}
    for b in BLOCKS:
        for name in spec_tolerances(b):
            assert (b, name) in CASES or (b, name) in bench_side, (b, name)


@pytest.mark.parametrize("block, name", CASES)
@pytest.mark.parametrize("f, agree", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_each_crosscheck_tolerance_each_side_through_the_block(block, name, f, agree):
    """A planted difference just inside the spec's tolerance agrees, just past disagrees (each
    side), in the block's own crosschecks() at the spec's value."""
    tol = spec_tolerances(block)[name]
    plant, check = PLANTS[name]
    _, _, res = _results(block)
    plant(res, block, f, tol)
    xc = _run(block, res)
    bad = _strings(xc[check])
    if name == "charge_current_rel":       # the mismatch moves too: judge the current alone
        bad = [m for m in bad if "iup_ua" in m]
    assert (bad == []) == agree, (block, name, f, bad)


@pytest.mark.parametrize("block", CIRCUIT)
@pytest.mark.parametrize("runs", [40, 39, 41, 200, 10, None])
def test_the_pelgrom_tolerance_holds_from_the_rows_own_sample_count(block, runs):
    """The Monte Carlo-against-Pelgrom tolerance (1.4, the spec's mc_prediction_ratio) holds
    for a record of the Monte Carlo row's own 40 samples or more (the 200-sample run too); a
    record of 39, or one that does not say, has no tolerance: the compare is undecided, an
    error, never a pass (fails at 43d10b2: 39 and 10 samples read the short form's 1.8, a record
    without a count the full 1.4)."""
    from glasp.crosscheck import limits, mc_ratio

    lim = limits(block)
    rec = {} if runs is None else {"runs": runs}
    if runs is not None and runs >= 40:
        assert mc_ratio(lim, rec, 40) == spec_tolerances(block)["mc_prediction_ratio"] == 1.4
    else:
        with pytest.raises(SpecError, match="holds for at least 40"):
            mc_ratio(lim, rec, 40)


# ------------------------------------------------------------------ cp's charge edges


@pytest.mark.parametrize("point", ["lo", "mid", "hi"])
@pytest.mark.parametrize("f, agree", [(0.99, True), (1.01, False), (-1.01, False)])
def test_cp_charge_crosscheck_gates_every_point(point, f, agree):
    """cp's charge cross-check gates each held point it measures, the window's edges as well as
    the middle (issue 14: it was held at mid-window while the edges gated nothing): a point
    just past the spec's tolerance, the other two agreeing, disagrees; just inside agrees."""
    tol = spec_tolerances("cp")["charge_mismatch_pp"]
    _, _, res = _results("cp")
    res[("schematic", "charge", "slow")]["points"][point]["mismatch_signed_pct"] = f * tol
    xc = _run("cp", res)
    bad = _strings(xc["charge"])
    assert (bad == []) == agree, bad
    assert all(m.startswith(f"{point} (") for m in bad), bad
    assert xc["charge"]["schematic"]["slow"] == bad
    assert xc["charge_diff_pp"]["schematic"]["slow"][point] == pytest.approx(f * tol, abs=1e-4)


# ------------------------------------------------------------------ loader


def test_limits_are_the_spec_sections():
    """glasp.crosscheck reads the same values as plain YAML does, for every block and the flow."""
    for b in BLOCKS:
        assert limits(b) == spec_tolerances(b), b
    flow = yaml.safe_load((ROOT / "spec" / "flow.yaml").read_text())["crosschecks"]
    assert flow_limits() == {k: float(v["value"]) for k, v in flow.items()}


def cut_spec() -> str:
    """spec/cp_core.yaml cut before its `crosschecks:` section, behind a first line that says it
    is a deliberate test bug."""
    text = (ROOT / "spec" / "cp_core.yaml").read_text()
    return planted("tests/test_crosscheck.py", "cp_core's spec cut before crosschecks:",
                   text[:text.index("\ncrosschecks:")] + "\n", "#")


def test_the_cut_spec_says_so_on_its_first_line():
    assert says_planted(cut_spec(), "#") and "\ncrosschecks:" not in cut_spec()


@pytest.mark.parametrize("edit", ["no_section", "empty", "no_value", "no_unit", "no_reason",
                                  "blank_reason", "text_value", "bool_value"])
def test_a_malformed_tolerance_is_refused(edit, tmp_path):
    good = {"tol": {"value": 1.0, "unit": "dB", "reason": "why"}}
    sec = copy.deepcopy(good)
    if edit == "no_section":
        sec = None
    elif edit == "empty":
        sec = {}
    elif edit.startswith("no_"):
        del sec["tol"][edit[3:]]
    elif edit == "blank_reason":
        sec["tol"]["reason"] = "  "
    elif edit == "text_value":
        sec["tol"]["value"] = "1.0"
    else:
        sec["tol"]["value"] = True
    assert section_limits(good, "x.yaml") == {"tol": 1.0}
    with pytest.raises(SpecError):
        section_limits(sec, "x.yaml")
    # a block spec without the section, and a missing flow spec, are refused the same way
    cut = tmp_path / "cp_core.yaml"
    cut.write_text(cut_spec())
    with pytest.raises(SpecError):
        limits("cp_core", cut)
    with pytest.raises(SpecError):
        flow_limits(tmp_path / "flow.yaml")


# ------------------------------------------------------------------ the flow's wiring


@pytest.mark.parametrize("block", CIRCUIT)
def test_the_flow_puts_missing_crosschecks_among_the_disagreements(block, monkeypatch):
    """glasp.flow._assemble on synthetic bench results (every row's figure a number): with the
    block's own crosschecks() `missing` is empty; with one corner of one check's result
    dropped, `missing` names it and it is a disagreement (glasp.flow.disagreements)."""
    from glasp.flow import Inputs, _assemble, disagreements

    mod, plan, res = _results(block)
    spec = load_spec(block)
    for key, r in res.items():
        for row_key, row in spec["rows"].items():
            if row.get("bench") == key[1]:
                r.setdefault(row_key, 1.0)
    jobs = {("bench", *k): r for k, r in res.items()}
    kit = load_kit(KIT)
    inp = Inputs(KIT, block, 100.0, 0.3, None, 40)
    sz = mod.default_sizes(kit)
    out = _assemble(kit, inp, spec, mod, jobs, sz)
    assert out["crosscheck"]["missing"] == [] and disagreements(out["crosscheck"]) == []
    name = next(n for n in mod.CROSSCHECKS if isinstance(mod.CROSSCHECKS[n], str))
    real = mod.crosschecks

    def dropped(*args):
        xc = real(*args)
        view = sorted(xc[name])[0]
        corner = sorted(xc[name][view])[0]
        del xc[name][view][corner]
        return xc

    monkeypatch.setattr(mod, "crosschecks", dropped)
    out = _assemble(kit, inp, spec, mod, jobs, sz)
    assert len(out["crosscheck"]["missing"]) == 1
    assert disagreements(out["crosscheck"]) == out["crosscheck"]["missing"]
    assert out["crosscheck"]["missing"][0].startswith(f"cross-check {name}: no result at ")


# ------------------------------------------------------------------ checks a run's form leaves out


def _left_by_spec(block: str, form: str) -> dict[str, str]:
    """{check: bench} of the block's declared checks whose bench has rows in the spec and none
    in `form` (read from the rows' `forms` fields, not through bench_plan)."""
    mod = block_module(block)
    rows = load_spec(block)["rows"].values()
    benches = {r["bench"] for r in rows if r.get("bench")}
    kept = {r["bench"] for r in rows if r.get("bench") and form in r.get("forms", [form])}
    kept |= {e for e, base in mod.CROSSCHECK_BENCHES.items() if base in kept}
    out = {}
    for name, how in mod.CROSSCHECKS.items():
        bench = how if isinstance(how, str) else how[0]
        if bench in benches - kept:
            out[name] = bench
    return out


@pytest.mark.parametrize("block", CIRCUIT)
def test_the_short_form_leaves_out_the_checks_of_the_benches_it_leaves_out(block):
    """left_out against the rows' `forms` fields read directly: in the full form none; in the
    short one the checks of the benches whose every row is `forms: [full]` (cp: none of the
    start-up, filter and floor benches' idle_tran, startup_dc and floor_vs_filter, which CI's
    form runs)."""
    from glasp.crosscheck import left_out
    from glasp.flow import bench_plan
    from glasp.spec import in_form

    mod = block_module(block)
    full = bench_plan(load_spec(block), mod.CROSSCHECK_BENCHES)
    assert left_out(mod.CROSSCHECKS, full, full) == {}
    short = bench_plan(in_form(load_spec(block), "short"), mod.CROSSCHECK_BENCHES)
    assert left_out(mod.CROSSCHECKS, full, short) == _left_by_spec(block, "short")
    if block == "cp":
        # CI's ceiling (40 minutes on 2 cores) holds the start-up, filter and floor benches:
        # the short form runs them, so their checks are not left out
        assert not set(_left_by_spec(block, "short")) & {"idle_tran", "startup_dc",
                                                          "floor_vs_filter"}


def test_a_bench_no_form_runs_is_missing_not_left_out():
    """A check whose bench the full form does not run either is not left out (missing()
    reports it); one whose bench this run ran is not left out; (bench, corners) checks too."""
    from glasp.crosscheck import left_out

    declared = {"a": "b1", "b": ("b2", ["typical"]), "c": "b3"}
    full = {("schematic", "b1"): ["typical"], ("schematic", "b2"): ["typical"]}
    run = {("schematic", "b1"): ["typical"]}
    assert left_out(declared, full, run) == {"b": "b2"}
    assert left_out(declared, full, full) == {}
    got = missing({k: v for k, v in declared.items() if k not in left_out(declared, full, run)},
                  run, {"a": {"schematic": {"typical": []}}})
    assert got == ["cross-check c: its bench b3 did not run; no result"]


@pytest.mark.parametrize("block", CIRCUIT)
def test_a_short_run_lists_the_checks_it_left_out_and_misses_none(block):
    """glasp.flow._assemble on synthetic results of the short form's plan: `missing` empty, the
    left-out checks in `crosschecks_out_of_form` (each naming its bench), none a disagreement;
    `glasp check` prints them apart, never as a pass."""
    from glasp.flow import Inputs, _assemble, bench_plan, disagreements
    from glasp.spec import format_crosschecks_out_of_form, in_form

    mod = block_module(block)
    spec = in_form(load_spec(block), "short")
    plan = bench_plan(spec, mod.CROSSCHECK_BENCHES, block_views(mod))
    sizes = mod.default_sizes(load_kit(KIT))
    res = {(v, b, c): _bench(b, v, c, sizes) for (v, b), cs in plan.items() for c in cs}
    for key, r in res.items():
        for row_key, row in spec["rows"].items():
            if row.get("bench") == key[1]:
                r.setdefault(row_key, 1.0)
    inp = Inputs(KIT, block, 100.0, 0.3, None, 40, "short")
    out = _assemble(load_kit(KIT), inp, spec, mod, {("bench", *k): r for k, r in res.items()},
                    sizes)
    want = _left_by_spec(block, "short")
    assert out["crosscheck"]["missing"] == [] and disagreements(out["crosscheck"]) == []
    assert set(out["crosschecks_out_of_form"]) == set(want)
    for name, why in out["crosschecks_out_of_form"].items():
        assert f"its bench {want[name]} is not run in the short form" in why
    text = format_crosschecks_out_of_form([{"block": block, "kit": KIT, **out}])
    assert (text != "") == bool(want)
    assert all(name in text for name in want)
    assert "never a pass" in text or not want
