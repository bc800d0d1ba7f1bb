"""The Monte Carlo across the window (issue 15): cp's row mc_window_3sigma_pct and its checks.

Pure functions on synthetic [run, point] arrays (no simulation), expectations computed here by
a second method (Python's statistics module on values the tests state, and each sample's
largest-magnitude value read off the stated arrays), limits and tolerances read from spec/cp.yaml
with plain YAML:
- the window figures (glasp.benches.mc.mc_window_figures): the worst point is the largest
  3 sigma whichever point holds it, in either order; |mean| + 3 sigma takes its own worst
  point; each sample's worst-window mismatch is its largest magnitude, with its sign;
- the merge of a split Monte Carlo's parts refuses parts measured elsewhere than the window
  points;
- the sweep plan (window_plan): every measured point ends PRIMED_LEAD equal fine steps in one
  state, approached from inside the window; the convergence check refuses a point off its
  approach and a truncated sweep;
- the Pelgrom compare (mc_vs_pelgrom) just past and just inside its ratio, each side, at one
  point and one corner while the rest pass;
- the recomputation from the raw .dat files, and its cross-check: a garbled, missing or
  misplaced file is a BenchError; a mixed-up sample disagrees; just past / just inside its
  tolerance each side.
And one small real run a kit (2 samples at typical, through cp's own merge): SKY130 runs both
sides in one deck, SG13G2 one deck a side (kit data `mc_sides_in_one_deck`); 16 s (SKY130)
and 8 s (SG13G2) on one core each, priming decks included (measured).
"""
from __future__ import annotations

import json
import statistics
from pathlib import Path

import numpy as np
import pytest
import yaml

from glasp.benches.dc import window_points
from glasp.benches.mc import (PRIMED_LEAD, WINDOW_COARSE_V, WINDOW_FINE_V, WINDOW_POINTS,
                              mc_figures, mc_window_figures, primed_merge, primed_part,
                              window_currents, window_plan)
from glasp.benches.ngspice import BenchError, probe_params
from glasp.cells import cp
from glasp.cells.cp import benches as cp_benches
from glasp.kits import load_kit

from conftest import ROOT, flow_run, kit_block_params, planted, says_planted

SPEC = yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())
RATIO = float(SPEC["crosschecks"]["mc_prediction_ratio"]["value"])
RAW_REL = float(SPEC["crosschecks"]["mc_raw_rel"]["value"])
ORDERS = [False, True]            # the points as written (lo, mid, hi), and lo and hi swapped


def _three_sigma(x) -> float:
    return 3 * statistics.stdev(list(x))


def _mm(sigmas: dict[str, float], means: dict[str, float] | None = None, n: int = 6) -> np.ndarray:
    """[run, point] signed mismatch (%): each point a fixed pattern of zero mean scaled to its
    `sigmas` (the sample sigma), plus its mean."""
    base = np.array([1.0, -1.0, 2.0, -2.0, 0.5, -0.5][:n])
    base = base / statistics.stdev(base)
    means = means or {}
    return np.array([[means.get(p, 0.0) + sigmas[p] * b for p in WINDOW_POINTS] for b in base])


# ------------------------------------------------------------------ window figures


@pytest.mark.parametrize("worst, least", [("lo", "hi"), ("hi", "lo"), ("mid", "lo"),
                                          ("mid", "hi"), ("lo", "mid"), ("hi", "mid")])
def test_the_window_3sigma_is_the_largest_points_whichever_holds_it(worst, least):
    """0.61 % at one point, 0.2 % at another, 0.4 % at the third: the row takes 3 x 0.61 and
    names the point, whichever it is (a min for max, or a row looking at one end, fails)."""
    other = next(p for p in WINDOW_POINTS if p not in (worst, least))
    sig = {worst: 0.61, least: 0.2, other: 0.4}
    mm = _mm(sig)
    f = mc_window_figures(mm)
    for j, p in enumerate(WINDOW_POINTS):
        assert f[f"mc_{p}_3sigma_pct"] == pytest.approx(_three_sigma(mm[:, j]))
        assert f[f"mc_{p}_mean_pct"] == pytest.approx(statistics.fmean(mm[:, j]), abs=1e-12)
    assert f["mc_window_3sigma_pct"] == pytest.approx(3 * 0.61)
    assert f["mc_window_worst_point"] == worst
    assert f["mc_window_3sigma_pct"] > f[f"mc_{least}_3sigma_pct"]


@pytest.mark.parametrize("swap", ORDERS)
def test_abs_mean_plus_3sigma_takes_its_own_worst_point(swap):
    """A point with the largest sigma (0.5 %) but no mean loses |mean| + 3 sigma to one with a
    smaller sigma (0.3 %) and a -1.2 % mean: 2.1 against 1.5; the 3 sigma row still takes the
    first. Either order of the edges."""
    a, b = ("hi", "lo") if swap else ("lo", "hi")
    mm = _mm({a: 0.5, "mid": 0.1, b: 0.3}, {b: -1.2, "mid": 0.05})
    f = mc_window_figures(mm)
    assert (f["mc_window_3sigma_pct"], f["mc_window_worst_point"]) == (pytest.approx(1.5), a)
    assert f["mc_window_abs_mean_plus_3sigma_pct"] == pytest.approx(1.2 + 0.9)
    assert f["mc_window_abs_mean_plus_3sigma_point"] == b
    assert f[f"mc_{b}_abs_mean_plus_3sigma_pct"] == pytest.approx(
        abs(statistics.fmean(mm[:, WINDOW_POINTS.index(b)])) + _three_sigma(
            mm[:, WINDOW_POINTS.index(b)]))


@pytest.mark.parametrize("swap", ORDERS)
def test_each_samples_worst_window_mismatch_is_its_largest_magnitude_with_its_sign(swap):
    """-3.5 % at one edge beats +3.1 % at the other in the same sample (its largest magnitude,
    negative); each sample's worst stated here (read off the array), their 3 sigma and mean by
    the statistics module, lo and hi either way round."""
    mm = np.array([[-3.5, 0.1, 3.1], [0.5, -0.2, 1.5], [0.3, 0.0, -0.4], [-0.9, 1.4, 0.2]])
    pts = ["lo", "mid", "hi"]
    if swap:
        mm, pts = mm[:, ::-1], ["hi", "mid", "lo"]
    want = [-3.5, 1.5, -0.4, 1.4]
    f = mc_window_figures(np.ascontiguousarray(mm))
    assert f["mismatch_window_worst_pct"] == pytest.approx(want)
    assert f["mismatch_window_worst_point"] == [pts[0], pts[2], pts[2], pts[1]]
    assert f["mc_sample_worst_3sigma_pct"] == pytest.approx(_three_sigma(want))
    assert f["mc_sample_worst_mean_pct"] == pytest.approx(statistics.fmean(want))


def test_window_figures_need_every_point_and_two_samples():
    with pytest.raises(BenchError):
        mc_window_figures(np.zeros((5, 2)))
    with pytest.raises(BenchError):
        mc_window_figures(np.zeros((1, 3)))


@pytest.mark.parametrize("swap", ORDERS)
def test_mc_figures_find_the_window_points_in_the_sweep(swap):
    """mc_figures takes each window point at its OUT voltage, whatever the sweep's order; the
    mid-window row figure (mc_3sigma_pct) is the mid point's."""
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    mm = np.array([[0.4, 9.0, 0.1, 9.0, -1.0], [-0.4, -9.0, -0.3, 9.0, 1.0],
                   [0.2, 5.0, 0.2, -5.0, 0.0]])
    if swap:
        v, mm = v[::-1], mm[:, ::-1]
    idn = np.full(mm.shape, 100.0)
    iup = idn * (200 + mm) / (200 - mm)          # (Iup - Idn) / mean = mm / 100
    f = mc_figures(v, iup, idn, 0.9, {"lo": 0.3, "mid": 0.9, "hi": 1.5})
    assert f["mc_lo_3sigma_pct"] == pytest.approx(_three_sigma([0.4, -0.4, 0.2]))
    assert f["mc_hi_3sigma_pct"] == pytest.approx(_three_sigma([-1.0, 1.0, 0.0]))
    assert f["mc_3sigma_pct"] == f["mc_mid_3sigma_pct"] == pytest.approx(
        _three_sigma([0.1, -0.3, 0.2]))
    assert f["mc_window_worst_point"] == "hi"
    with pytest.raises(BenchError, match="hi"):
        mc_figures(v, iup, idn, 0.9, {"lo": 0.3, "mid": 0.9, "hi": 1.45})


# ------------------------------------------------------------------ merge of parts


def _sim(kit) -> dict:
    sim = {"v-sweep": 3.0, "v(vo)": 0.9, "v(vdd)": 1.8, "v(tmeas)": 27.0}
    sim.update({f"v(glasp_prb{k})": 0.0 for k in range(len(probe_params(kit, True)))})
    return sim


def _parts(kit, mm: np.ndarray, size: int, out_v=None) -> list[dict]:
    """Parts of `size` samples whose currents give the signed mismatch `mm` [run, point]."""
    out_v = out_v or list(window_points(1.8, 0.3).values())
    idn = 100.0 + 0.0 * mm
    iup = idn * (200 + mm) / (200 - mm)
    return [{"samples": list(range(a, min(a + size, len(mm)))), "points": list(WINDOW_POINTS),
             "out_v": list(out_v), "iup_ua": iup[a:a + size].tolist(),
             "idn_ua": idn[a:a + size].tolist(), "sim": _sim(kit)}
            for a in range(0, len(mm), size)]


def test_merged_parts_give_the_window_figures_in_any_order():
    kit = load_kit("sky130")
    mm = _mm({"lo": 0.3, "mid": 0.2, "hi": 0.5}, {"hi": 0.4})
    parts = _parts(kit, mm, 4)
    kw = {"runs": len(mm), "seed": 1, "window_v": 0.3}
    a = primed_merge(kit, Path("x.spice"), "typical", parts, **kw)
    b = primed_merge(kit, Path("x.spice"), "typical", parts[::-1], **kw)
    assert json.dumps(a, sort_keys=True) == json.dumps(b, sort_keys=True)
    assert a["mc_window_3sigma_pct"] == pytest.approx(1.5) and a["mc_window_worst_point"] == "hi"
    assert a["mc_3sigma_pct"] == pytest.approx(0.6)
    assert a["mismatch_hi_pct"] == pytest.approx(mm[:, 2].tolist())


def test_a_part_measured_off_the_window_points_is_refused():
    kit = load_kit("sky130")
    mm = _mm({"lo": 0.3, "mid": 0.2, "hi": 0.5})
    parts = _parts(kit, mm, 3)
    parts[1]["out_v"] = [0.3, 0.9, 1.45]
    with pytest.raises(BenchError, match="expected"):
        primed_merge(kit, Path("x.spice"), "typical", parts, runs=len(mm), seed=1, window_v=0.3)


# ------------------------------------------------------------------ the sweep plan


@pytest.mark.parametrize("supply_v", [1.8, 1.62, 1.98, 1.2, 1.08, 1.32])
@pytest.mark.parametrize("sides", [("up", "dn"), ("up",), ("dn",)])
def test_every_point_ends_equal_fine_steps_in_one_state_from_inside_the_window(supply_v, sides):
    pts = window_points(supply_v, 0.3)
    rows = window_plan(pts, sides)
    v = np.array([r[0] for r in rows])
    assert np.max(np.abs(np.diff(v))) <= WINDOW_COARSE_V + 1e-12
    tags = [(k, r[2]) for k, r in enumerate(rows) if r[2]]
    assert sorted(t for _, t in tags) == sorted((s, p) for s in sides for p in WINDOW_POINTS)
    for k, (side, p) in tags:
        seg = rows[k - PRIMED_LEAD:k + 1]
        assert v[k] == pytest.approx(pts[p], abs=1e-9)
        assert len({r[1] for r in seg}) == 1 and seg[0][1] == (1.0 if side == "dn" else 0.0)
        steps = np.diff([r[0] for r in seg])
        assert steps == pytest.approx([steps[0]] * PRIMED_LEAD, abs=1e-12)
        assert abs(steps[0]) == pytest.approx(WINDOW_FINE_V)
        inside = [r[0] for r in seg[:-1]]
        assert all(pts["lo"] < x < pts["hi"] for x in inside), (p, inside)
    assert rows[0][0] == pytest.approx(pts["mid"] - PRIMED_LEAD * WINDOW_FINE_V)
    # the controls move only in a deck that holds both sides, and only at the primed start
    moving = [r for r in rows if r[1] not in (0.0, 1.0)]
    assert (len(moving) > 0) == (len(sides) == 2)
    assert all(r[0] == pytest.approx(rows[0][0]) for r in moving)


def _sweep(pts, sides, bad_at=None, cut=0):
    """read_wrdata-like columns of a sweep over window_plan's rows: 100 uA with a small slope
    and curvature; `bad_at` (side, point) 0.3 % off."""
    rows = window_plan(pts, sides)
    v = np.array([r[0] for r in rows])
    i = np.array([(-1 if r[1] < 0.5 else 1) * (100e-6 + 1e-7 * (x - 0.9) + 1e-7 * (x - 0.9) ** 2)
                  for r, x in zip(rows, v)])
    for k, r in enumerate(rows):
        if bad_at is not None and r[2] == bad_at:
            i[k] *= 1.003
    n = len(rows) - cut
    return {"v(vo)": v[:n], "i(vm0)": i[:n]}, rows


@pytest.mark.parametrize("bad_at", [("up", "lo"), ("up", "hi"), ("dn", "mid"), ("dn", "lo")])
def test_a_point_off_its_approach_is_no_result(bad_at):
    pts = window_points(1.8, 0.3)
    d, rows = _sweep(pts, ("up", "dn"))
    at = window_currents(d, rows, pts, Path("x"))
    assert {s: sorted(a) for s, a in at.items()} == {"up": sorted(WINDOW_POINTS),
                                                      "dn": sorted(WINDOW_POINTS)}
    d, rows = _sweep(pts, ("up", "dn"), bad_at)
    with pytest.raises(BenchError, match=f"{bad_at[0]}: the current at {bad_at[1]}"):
        window_currents(d, rows, pts, Path("x"))


def test_a_truncated_sweep_is_no_result():
    pts = window_points(1.2, 0.3)
    d, rows = _sweep(pts, ("dn",), cut=1)
    with pytest.raises(BenchError, match="sweep points"):
        window_currents(d, rows, pts, Path("x"))


# ------------------------------------------------------------------ Pelgrom at each point


def _record(sz, f: dict[str, float]) -> dict:
    """A Monte Carlo record whose 3 sigma at each point is f[point] x the Pelgrom estimate."""
    pred = sz.predicted_mc_3sigma_pct
    rec = {f"mc_{p}_3sigma_pct": pred * f.get(p, 1.0) for p in WINDOW_POINTS}
    rec["mc_3sigma_pct"] = rec["mc_mid_3sigma_pct"]
    rec["runs"] = 40            # the row's own count, for which the tolerance holds
    return rec


def _ratio(f: float) -> float:
    """f > 0: f x the ratio tolerance above the estimate; f < 0: |f| x it below."""
    return abs(f) * RATIO if f > 0 else 1 / (abs(f) * RATIO)


@pytest.mark.parametrize("point", WINDOW_POINTS)
@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False),
                                   (2.0 / RATIO, False), (-2.0 / RATIO, False)])
def test_pelgrom_each_point_each_side(point, f, ok):
    """One point just inside / just past the ratio (or a factor 2 off), the others at the
    estimate: only that point disagrees, by name."""
    sz = cp.default_sizes(load_kit("sky130"))
    bad = cp.mc_window_vs_prediction(sz, _record(sz, {point: _ratio(f)}), RATIO)
    assert (bad == []) == ok, bad
    assert all(m.startswith(f"{point}: ") for m in bad), bad


def test_pelgrom_without_a_figure_at_a_point_disagrees():
    sz = cp.default_sizes(load_kit("sg13g2"))
    rec = _record(sz, {})
    del rec["mc_hi_3sigma_pct"]
    assert cp.mc_window_vs_prediction(sz, rec, RATIO)[0].startswith("hi: no Monte Carlo")


@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_pelgrom_one_corner_fails_alone_through_the_blocks_crosschecks(f, ok, monkeypatch):
    """Monte Carlo records at typical, slow and fast; slow's low edge just past (or inside) the
    ratio: cp's crosschecks() reports slow alone, at its low edge; the other corners agree (the
    other sections' checks, which read other benches, left out here)."""
    monkeypatch.setattr(cp_benches, "XC_MORE", {})
    kit = load_kit("sky130")
    sz = cp.default_sizes(kit)
    results = {("schematic", "mc", c): _record(sz, {"lo": _ratio(f)} if c == "slow" else {})
               for c in ("typical", "slow", "fast")}
    got = cp.crosschecks(kit, None, sz, results)["mc_vs_pelgrom"]["schematic"]
    assert got["typical"] == [] and got["fast"] == []
    assert (got["slow"] == []) == ok
    assert all(m.startswith("lo: ") for m in got["slow"])


# ------------------------------------------------------------------ the mean against DC

MEAN_ERRS = float(SPEC["crosschecks"]["mc_mean_std_errors"]["value"])


def _mean_record(means: dict[str, float], s3: float = 1.2, runs: int = 40) -> dict:
    """A Monte Carlo record with 3 sigma `s3` (%) at every point and the given means (%)."""
    return {"runs": runs, **{f"mc_{p}_3sigma_pct": s3 for p in WINDOW_POINTS},
            **{f"mc_{p}_mean_pct": means.get(p, 0.0) for p in WINDOW_POINTS}}


def _dc_points(signed: dict[str, float]) -> dict:
    return {"points": {p: {"mismatch_signed_pct": signed.get(p, 0.0)} for p in WINDOW_POINTS}}


@pytest.mark.parametrize("point", WINDOW_POINTS)
@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_mean_against_dc_each_point_each_side(point, f, ok):
    """One point's mean f x the tolerance off the DC figure there (0.3 %): the standard error
    computed here as sigma / sqrt(n) with sigma = 1.2 / 3 % and n = 40 (0.0632 pp); only that
    point disagrees, by name."""
    err = (1.2 / 3) / 40 ** 0.5
    rec = _mean_record({q: 0.3 + (f * MEAN_ERRS * err if q == point else 0.0)
                        for q in WINDOW_POINTS})
    bad = cp.mc_mean_vs_dc(rec, _dc_points({q: 0.3 for q in WINDOW_POINTS}), MEAN_ERRS)
    assert (bad == []) == ok, bad
    assert all(m.startswith(f"{point}: ") for m in bad), bad


def test_mean_against_dc_catches_a_swapped_sign_and_another_point():
    """A DC mismatch well above the sampling error (0.6 % against 0.063 pp): the mean with its
    sign swapped, or taken at the low edge's point for the high edge's, disagrees."""
    dc = _dc_points({"lo": -0.6, "mid": 0.05, "hi": 0.6})
    assert cp.mc_mean_vs_dc(_mean_record({"lo": -0.6, "mid": 0.05, "hi": 0.6}), dc,
                            MEAN_ERRS) == []
    assert cp.mc_mean_vs_dc(_mean_record({"lo": 0.6, "mid": 0.05, "hi": -0.6}), dc, MEAN_ERRS)
    assert cp.mc_mean_vs_dc(_mean_record({"lo": -0.6, "mid": 0.05, "hi": -0.6}), dc,
                            MEAN_ERRS)[0].startswith("hi: ")


@pytest.mark.parametrize("edit", ["no_runs", "no_mean", "no_dc_point"])
def test_mean_against_dc_without_its_inputs_disagrees(edit):
    rec, dc = _mean_record({}), _dc_points({})
    if edit == "no_runs":
        del rec["runs"]
    elif edit == "no_mean":
        del rec["mc_mid_mean_pct"]
    else:
        del dc["points"]["lo"]
    assert cp.mc_mean_vs_dc(rec, dc, MEAN_ERRS)


@pytest.mark.parametrize("bench, check", [("mc", "mc_mean_vs_dc"),
                                          ("mc_long", "mc_long_mean_vs_dc")])
@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_each_runs_mean_check_through_the_blocks_crosschecks(bench, check, f, ok, monkeypatch):
    """The 40- and the 200-sample run each against the DC bench of its own corner: slow's low
    edge f x the tolerance off (typical agrees) is reported by that run's check alone, at slow;
    a run with no DC bench at its corner disagrees."""
    kit = load_kit("sky130")
    sz = cp.default_sizes(kit)
    monkeypatch.setattr(cp_benches, "XC_MORE", {check: cp.XC_MORE[check]})
    runs = 40 if bench == "mc" else 200
    err = (1.2 / 3) / runs ** 0.5
    res = {("schematic", bench, "typical"): _mean_record({}, runs=runs),
           ("schematic", bench, "slow"): _mean_record({"lo": f * MEAN_ERRS * err}, runs=runs),
           ("schematic", "dc", "typical"): {**_dc_points({}), "switch_sense": []},
           ("schematic", "dc", "slow"): {**_dc_points({}), "switch_sense": []}}
    got = cp.crosschecks(kit, None, sz, res)[check]["schematic"]
    assert got["typical"] == []
    assert (got["slow"] == []) == ok, got
    assert all(m.startswith("lo: ") for m in got["slow"])
    del res[("schematic", "dc", "slow")]
    assert cp.crosschecks(kit, None, sz, res)[check]["schematic"]["slow"]


@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_the_long_runs_pelgrom_compare_each_side_through_the_blocks_crosschecks(f, ok,
                                                                                 monkeypatch):
    """The long Monte Carlo (200 samples) at typical with its high edge just past (or inside)
    the ratio: cp's crosschecks() reports it in mc_long_vs_pelgrom, at that point."""
    kit = load_kit("sky130")
    sz = cp.default_sizes(kit)
    rec = {**_record(sz, {"hi": _ratio(f)}), "runs": 200}
    monkeypatch.setattr(cp_benches, "XC_MORE", {"mc_long_vs_pelgrom": cp.XC_MORE["mc_long_vs_pelgrom"]})
    got = cp.crosschecks(kit, None, sz, {("schematic", "mc_long", "typical"): rec})
    bad = got["mc_long_vs_pelgrom"]["schematic"]["typical"]
    assert (bad == []) == ok, bad
    assert all(m.startswith("hi: ") for m in bad)


# ------------------------------------------------------------------ raw files


def _write_raw(tmp: Path, mm: np.ndarray, pts: dict[str, float], one_deck: bool) -> list[dict]:
    """Raw mc.dat files (wrdata layout) of samples with signed mismatch `mm` [run, point], one
    file a sample (both sides) or one a side, a part a sample; each part's raw record."""
    parts = []
    for g, row in enumerate(mm):
        idn = 100e-6
        iup = idn * (200 + row) / (200 - row)
        raw = {}
        for sides in ([("up", "dn")] if one_deck else [("up",), ("dn",)]):
            lines = [" v-sweep v(vo) i(VM0) v(vdd)"]
            rows = {}
            for side in sides:
                for j, p in enumerate(WINDOW_POINTS):
                    for x in (pts[p] + 0.01, pts[p]):      # a row beside each point
                        i = -iup[j] if side == "up" else idn
                        rows.setdefault(side, {})[p] = len(lines) - 1
                        lines.append(f" {len(lines) - 1:.12e} {x:.12e} {i:.12e} 1.8")
            f = tmp / f"g{g:02d}" / sides[0] / "mc.dat"
            f.parent.mkdir(parents=True, exist_ok=True)
            f.write_text("\n".join(lines) + "\n")
            raw.update({s: {"file": str(f), "rows": rows[s]} for s in sides})
        parts.append({"samples": [g], "raw": [raw]})
    return parts


@pytest.mark.parametrize("one_deck", [True, False])
def test_raw_recomputation_gives_the_figures(tmp_path, one_deck):
    pts = window_points(1.8, 0.3)
    mm = _mm({"lo": 0.25, "mid": 0.4, "hi": 0.3}, {"lo": 0.2}, n=5)
    got = cp.mc_window_from_raw(_write_raw(tmp_path, mm, pts, one_deck), len(mm), pts)
    for j, p in enumerate(WINDOW_POINTS):
        assert got["figures"][f"mc_{p}_3sigma_pct"] == pytest.approx(_three_sigma(mm[:, j]))
    assert got["figures"]["mc_window_3sigma_pct"] == pytest.approx(1.2)
    assert got["figures"]["mc_window_worst_point"] == "mid"
    assert np.asarray(got["mismatch_pct"]) == pytest.approx(mm)


# a raw file's third data row made wrong, and what read_wrdata's refusal says of it
GARBLED_ROW = {"garbled": r"does not parse: .*e-0x", "short_row": r"differs from the 4 names",
               "not_finite": r"not finite"}


def garbled_raw(text: str, edit: str) -> str:
    """A raw mc.dat `text` with its third data row (line 3, counted from 0) made wrong by
    `edit` (a key of GARBLED_ROW), behind a first line, a comment read_wrdata skips, that says
    it is a deliberate test bug."""
    lines = text.splitlines()
    if edit == "garbled":
        lines[3] = lines[3].replace("e-04", "e-0x")
    elif edit == "short_row":
        lines[3] = " ".join(lines[3].split()[:-1])
    else:
        lines[3] = " ".join(lines[3].split()[:-1] + ["nan"])
    return planted("tests/test_mc_window.py", f"a raw mc.dat with a row {edit}",
                   "\n".join(lines) + "\n", "*")


@pytest.mark.parametrize("edit", sorted(GARBLED_ROW))
def test_a_garbled_raw_file_says_so_on_its_first_line(tmp_path, edit):
    parts = _write_raw(tmp_path, _mm({"lo": 0.25, "mid": 0.4, "hi": 0.3}, n=2),
                       window_points(1.8, 0.3), False)
    text = Path(parts[0]["raw"][0]["dn"]["file"]).read_text()
    bad = garbled_raw(text, edit)
    assert says_planted(bad, "*") and bad.splitlines()[4] != text.splitlines()[3]


@pytest.mark.parametrize("edit", ["garbled", "missing", "empty", "short_row", "not_finite",
                                  "off_point", "wrong_sign", "lost_sample"])
def test_raw_recomputation_fails_on_a_bad_file(tmp_path, edit):
    pts = window_points(1.8, 0.3)
    mm = _mm({"lo": 0.25, "mid": 0.4, "hi": 0.3}, n=4)
    parts = _write_raw(tmp_path, mm, pts, False)
    f = Path(parts[2]["raw"][0]["dn"]["file"])
    if edit in GARBLED_ROW:
        f.write_text(garbled_raw(f.read_text(), edit))
        with pytest.raises(BenchError, match=GARBLED_ROW[edit]):
            cp.mc_window_from_raw(parts, len(mm), pts)
        return
    if edit == "off_point":
        parts[2]["raw"][0]["dn"]["rows"]["hi"] -= 1
    elif edit == "wrong_sign":
        parts[2]["raw"][0]["dn"]["file"] = parts[2]["raw"][0]["up"]["file"]
    elif edit == "lost_sample":
        parts = parts[:-1]
    elif edit == "missing":
        f.unlink()
    elif edit == "empty":
        f.write_text("")
    with pytest.raises(BenchError):
        cp.mc_window_from_raw(parts, len(mm), pts)


def _agreeing(tmp: Path) -> dict:
    """A record with the raw recomputation beside it (as _mc_merge writes them), its figures
    from the same numbers the files hold (as the bench reads them)."""
    pts = window_points(1.8, 0.3)
    mm = _mm({"lo": 0.25, "mid": 0.4, "hi": 0.3}, n=5)
    raw = cp.mc_window_from_raw(_write_raw(tmp, mm, pts, True), len(mm), pts)
    rec = mc_window_figures(np.array(raw["mismatch_pct"]))
    rec.update({"mc_raw_figures": raw["figures"], "mismatch_window_raw_pct": raw["mismatch_pct"]})
    return rec


def test_raw_crosscheck_agrees_and_catches_a_mixed_up_sample(tmp_path):
    rec = _agreeing(tmp_path)
    assert cp.mc_raw_crosscheck(rec, RAW_REL) == []
    # two samples exchanged at one point: every 3 sigma stays, the samples disagree
    lo = rec["mismatch_lo_pct"]
    lo[0], lo[1] = lo[1], lo[0]
    assert any(m.startswith("sample ") for m in cp.mc_raw_crosscheck(rec, RAW_REL))
    del rec["mc_raw_figures"]
    assert cp.mc_raw_crosscheck(rec, RAW_REL) == ["no recomputation from the raw files to compare"]


@pytest.mark.parametrize("key", ["mc_hi_3sigma_pct", "mc_window_3sigma_pct", "sample"])
@pytest.mark.parametrize("f, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_raw_crosscheck_tolerance_each_side(tmp_path, key, f, ok):
    """A figure (or a sample's mismatch) moved by just inside / just past spec/cp.yaml's
    mc_raw_rel (of the raw figure; of the raw window 3 sigma for a sample), each way."""
    rec = _agreeing(tmp_path)
    if key == "sample":
        rec["mismatch_mid_pct"][2] += f * RAW_REL * rec["mc_raw_figures"]["mc_window_3sigma_pct"]
    else:
        rec[key] = rec["mc_raw_figures"][key] * (1 + f * RAW_REL)
    assert (cp.mc_raw_crosscheck(rec, RAW_REL) == []) == ok


# ------------------------------------------------------------------ one real run a kit


@pytest.mark.parametrize("kit_block", kit_block_params((cp.NAME,)))
def test_the_flows_monte_carlo_across_the_window(kit_block):
    """The session's cp flow (CI's short Monte Carlo at typical): every point measured (a point
    that did not converge is a BenchError, never a figure), the window figure the largest
    point's, the mid-window figure the row's, and the raw recomputation agreeing (the flow's
    mc_window_raw cross-check)."""
    kit_name, _ = kit_block
    _, _, s = flow_run(kit_name, cp.NAME)
    r = s["bench_detail"]["schematic"]["mc"]["typical"]
    three = [r[f"mc_{p}_3sigma_pct"] for p in WINDOW_POINTS]
    assert all(x > 0 for x in three), three
    assert r["mc_window_3sigma_pct"] == max(three)
    assert r["mc_3sigma_pct"] == r["mc_mid_3sigma_pct"]
    assert s["crosscheck"]["mc_window_raw"]["schematic"]["typical"] == []
