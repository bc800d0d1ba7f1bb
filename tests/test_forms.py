"""Run forms and split benches, without a simulator.

Forms (spec/corners.yaml `forms`): CI's `short` form measures the required rows at the corners
its form names and leaves the rest to make flow's `full` form; what a short run did not measure
is never a pass (a binding row is in the unmet list as not measured, and every row is printed
beside the list by corner), and a corner it did measure still fails alone. Split benches (glasp.jobs.Chunked, the Monte Carlo): the parts merge to the same
result whatever the worker count and order, and a lost or doubled part or sample is an error.
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import numpy as np
import pytest
import yaml

import glasp.spec as spec_mod
from glasp.benches.mc import primed_merge, sample_parts
from glasp.benches.ngspice import BenchError, probe_params
from glasp.flow import FlowError, Inputs, merge_parts, resolve_inputs
from glasp.jobs import Chunked, Job, run_jobs
from glasp.kits import load_kit
from glasp.sizing import SizingError
from glasp.spec import (OUT_OF_FORM, SpecError, check, in_form, load_form, load_spec,
                        print_report, unmet)

from conftest import ROOT, planted, says_planted

CORNERS = yaml.safe_load((ROOT / "spec" / "corners.yaml").read_text())
SHORT = CORNERS["forms"]["short"]["binding_corners"]      # the binding rows' corners
SHORT_OTHER = CORNERS["forms"]["short"]["corners"]         # every other row's
SHORT_EXTRACTED = CORNERS["forms"]["short"]["extracted"]   # the blocks on the extracted view


def _short_corners(spec_rows: dict, key: str) -> list[str]:
    """A second reading of the short form from the YAML: a row marked for the full form only at
    none, a binding row or one with a `required` figure at SHORT, any other at SHORT_OTHER plus
    wherever its bench runs for one of those."""
    row = spec_rows[key]
    if "short" not in row.get("forms", ["short"]):
        return []

    def held(r: dict) -> bool:
        return r["binding"] or r.get("required") is not None

    if held(row):
        return [c for c in row["corners"] if c in SHORT]
    bench = {c for r in spec_rows.values() if r.get("bench") and r.get("bench") == row.get("bench")
             and held(r) and "short" in r.get("forms", ["short"])
             for c in r["corners"] if c in SHORT}
    return [c for c in row["corners"] if c in SHORT_OTHER or c in bench]


def _short_views(row: dict, block: str) -> list[str]:
    """A second reading of the short form's views from the YAML: a row's own views (default
    both), the extracted one only for a block the form's `extracted` list names."""
    views = row.get("views", ["schematic", "extracted"])
    if SHORT_EXTRACTED != "all" and block not in SHORT_EXTRACTED:
        return [v for v in views if v != "extracted"]
    return list(views)


def _value(row: dict, inside: bool) -> float:
    """A value just inside (or just past) the row's limit, on the row's side."""
    lim, step = float(row["limit"]), 1e-3 * max(abs(float(row["limit"])), 1.0)
    sign = -1.0 if row["side"] == "max" else 1.0
    return lim + sign * step if inside else lim - sign * step


def _figures(spec: dict, corners: list[str], bad: tuple[str, str] | None = None) -> dict:
    """Figures of every row with corners at `corners` (both views), just inside their limits;
    `bad` = (row, corner) just past."""
    fig: dict = {}
    for view in ("schematic", "extracted"):
        for c in corners:
            fig.setdefault(view, {})[c] = {
                k: _value(r, (k, c) != bad) for k, r in spec["rows"].items() if r["corners"]}
    return fig


def test_the_short_form_is_the_requirements_three_corners():
    """CI holds every binding row at typical and the two extremes (the requirement's three
    corners), every other row at typical, and nothing else: no bench at fewer corners, no
    Monte Carlo at fewer samples (issue 24)."""
    assert SHORT == ["typical", "slow", "fast"] and SHORT_OTHER == ["typical"]
    assert set(CORNERS["forms"]["short"]) == {"binding_corners", "corners", "extracted"}
    assert load_form("short")["binding_corners"] == SHORT
    assert load_form("short")["corners"] == SHORT_OTHER
    assert load_form("full")["corners"] == load_form("full")["binding_corners"] == "all"
    # the extracted view: the plain pump only in CI, every block in make flow
    assert SHORT_EXTRACTED == load_form("short")["extracted"] == ["cp_core"]
    assert load_form("full")["extracted"] == "all"


@pytest.mark.parametrize("bad", ["nokit", "", None, 1, "required", ["noblock"], ["cp_core", ""],
                                 [["cp_core"]]])
def test_a_form_with_another_extracted_choice_is_refused(tmp_path, monkeypatch, bad):
    data = copy.deepcopy(CORNERS)
    data["forms"]["short"]["extracted"] = bad
    f = tmp_path / "corners.yaml"
    f.write_text(garbled_corners(data, f"the short form's extracted set to {bad!r}"))
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", f)
    with pytest.raises(SpecError, match="extracted"):
        load_form("short")


@pytest.mark.parametrize("block", ["cp_core", "cp_amp", "cp"])
def test_the_short_form_keeps_the_extracted_view_of_the_listed_blocks_only(block):
    """Every row of a block the short form's `extracted` list names keeps its views in CI's
    form; every row of any other block loses its extracted view there and keeps it in make
    flow's (cp_core keeps it, cp and cp_amp do not)."""
    spec = load_spec(block)
    short, full = in_form(spec, "short")["rows"], in_form(spec, "full")["rows"]
    for key, row in short.items():
        assert row.get("views", ["schematic", "extracted"]) == \
            _short_views(spec["rows"][key], block), key
        assert full[key].get("views", ["schematic", "extracted"]) == \
            spec["rows"][key].get("views", ["schematic", "extracted"]), key
    kept = {b for b in ("cp_core", "cp_amp", "cp") if any(
        "extracted" in r.get("views", ["schematic", "extracted"])
        for r in in_form(load_spec(b), "short")["rows"].values())}
    assert kept == {"cp_core"}


def garbled_corners(data: dict, what: str) -> str:
    """`data`, a garbled copy of spec/corners.yaml, as YAML behind a first line that says it is
    a deliberate test bug (`what` was planted)."""
    return planted("tests/test_forms.py", what, yaml.safe_dump(data), "#")


def test_a_garbled_corners_file_says_so_on_its_first_line():
    assert says_planted(garbled_corners(CORNERS, "nothing"), "#")


@pytest.mark.parametrize("bad", [{"samples": {"mc": 10}}, {"bench_corners": {"mc": ["typical"]}},
                                 {"required_corners": ["typical"]}])
def test_a_form_key_the_code_does_not_know_is_refused(tmp_path, monkeypatch, bad):
    """A form may say `corners` and `binding_corners` only: a sample count or a bench's own
    corners (what the short form used to carry) would let CI draw less than a row's own run."""
    data = copy.deepcopy(CORNERS)
    data["forms"]["short"].update(bad)
    f = tmp_path / "corners.yaml"
    f.write_text(garbled_corners(data, f"the short form given {sorted(bad)}"))
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", f)
    with pytest.raises(SpecError, match="nothing else"):
        load_form("short")


@pytest.mark.parametrize("bad", ["nokit_form", ""])
def test_an_unknown_form_is_refused(bad):
    with pytest.raises(SpecError, match="no run form"):
        load_form(bad)
    kit = load_kit("sky130")
    with pytest.raises(SizingError, match="no run form"):
        resolve_inputs(kit, "cp_core", 100.0, None, None, 40, bad)


def test_a_form_naming_an_unknown_corner_is_refused(tmp_path, monkeypatch):
    garbled = dict(CORNERS, forms={"short": {"binding_corners": ["typical", "nocorner"],
                                             "corners": ["typical"]}})
    path = tmp_path / "corners.yaml"
    path.write_text(garbled_corners(garbled, "the short form names a corner nocorner"))
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", path)
    with pytest.raises(SpecError, match="nocorner"):
        load_form("short")


def test_in_form_keeps_the_forms_corners_and_drops_full_only_rows():
    spec = load_spec("cp")
    short = in_form(spec, "short")
    for key, row in spec["rows"].items():
        if "short" not in row.get("forms", ["short"]):
            assert key not in short["rows"], key        # the long Monte Carlo
            continue
        want = _short_corners(spec["rows"], key)
        if row["corners"] and not want:
            assert key not in short["rows"], key
            continue
        assert short["rows"][key]["corners"] == want, key
    assert in_form(spec, "full")["rows"].keys() == spec["rows"].keys()
    assert "mc_long_3sigma_pct" in spec["rows"] and "mc_long_3sigma_pct" not in short["rows"]


@pytest.mark.parametrize("block", ["cp_core", "cp"])
def test_a_companion_bench_follows_its_form(block):
    """The charge bench runs beside the DC bench as its cross-check: wherever DC runs, in
    either form."""
    from glasp.cells import block_module
    from glasp.flow import bench_plan

    mod = block_module(block)
    assert mod.CROSSCHECK_BENCHES
    for form in ("full", "short"):
        plan = bench_plan(in_form(load_spec(block), form), mod.CROSSCHECK_BENCHES)
        for e, base in mod.CROSSCHECK_BENCHES.items():
            for (view, bench), corners in plan.items():
                if bench == base:
                    assert plan[(view, e)] == corners, (form, view, e, plan[(view, e)])


@pytest.mark.parametrize("block", ["cp_core", "cp"])
def test_a_short_run_never_passes_what_it_did_not_measure(block):
    spec = load_spec(block)
    rows = check(_figures(spec, SHORT), "sky130", spec, 1.0, form="short")
    out = [r for r in rows if r["status"] == OUT_OF_FORM]
    # outside the form's corners or views only, and every such entry there
    assert out and all(r["corner"] not in _short_corners(spec["rows"], r["key"]) or
                       r["view"] not in _short_views(spec["rows"][r["key"]], block) for r in out)
    measured = [r for r in rows if r["status"] != OUT_OF_FORM]
    assert all(r["corner"] in _short_corners(spec["rows"], r["key"]) and
               r["view"] in _short_views(spec["rows"][r["key"]], block) for r in measured
               if r["view"] != "layout")
    assert not any(r["status"] == "pass" for r in out)
    # the same figures (every row at SHORT) read as a full run: the cross corners are not
    # measured, so every binding row with one is unmet
    full = check(_figures(spec, SHORT), "sky130", spec, 1.0, form="full")
    assert not any(r["status"] == OUT_OF_FORM for r in full)
    missing = {u["key"] for u in unmet(full, spec)}
    assert missing >= {k for k, r in spec["rows"].items() if r["binding"] and
                       set(r["corners"]) - set(SHORT)}


def _planted() -> list[tuple[str, str, str]]:
    """(block, row, corner) for cp's mismatch row (max, required) and its floor row (min) at
    every corner the short form measures them."""
    spec = load_spec("cp")
    return [("cp", key, c) for key in ("mismatch_pct", "iup_below_min_pct")
            for c in _short_corners(spec["rows"], key)]


@pytest.mark.parametrize("block,key,corner", _planted())
def test_one_corner_of_a_short_run_just_past_its_limit_fails_alone(block, key, corner):
    """One in-form corner of a max row and of a min row just past its limit while every other
    figure sits just inside: that corner alone fails, and the unmet list names it."""
    spec = load_spec(block)
    rows = check(_figures(spec, SHORT, (key, corner)), "sky130", spec, 1.0, form="short")
    fails = [r for r in rows if r["status"] == "fail"]
    assert {(r["key"], r["corner"]) for r in fails} == {(key, corner)}, fails
    (u,) = [u for u in unmet(rows, spec) if u["key"] == key]
    assert f"/{corner}:" in u["reason"]


def test_print_report_lists_what_a_short_run_left_out(capsys):
    spec = load_spec("cp_core")
    s = {"kit": "sky130", "block": "cp_core", "figures": _figures(spec, SHORT),
         "area_um2": 1.0, "layout": {"drawn": True}, "inputs": {"form": "short"}}
    print_report([s], [])
    text = capsys.readouterr().out
    assert "not measured in these runs' form" in text
    line = next(ln for ln in text.splitlines() if ln.strip().startswith("cp_core/sky130 ("))
    cross = [c for c in CORNERS["corners"] if c not in SHORT]
    assert all(c in line for c in cross)
    # each row with the corners left out of it: the mismatch row (required) at the cross
    # corners only
    part = next(p for p in line.split("; ") if "mismatch_pct at" in p)
    assert set(part.split(" at ")[1].split(", ")) == set(cross), part


# ------------------------------------------------------------------ split benches


def _part(kit, netlist, corner, run_dir, inp, part):
    a, b = part
    return {"samples": list(range(a, b)), "x": [g * g for g in range(a, b)]}


def _merge(kit, netlist, corner, run_dir, inp, parts):
    xs = [x for p in parts for x in p["x"]]
    return {"corner": corner, "sum": sum(xs), "order": [g for p in parts for g in p["samples"]]}


SPLIT = Chunked(lambda kit, corner, inp: [(a, min(a + 3, 10)) for a in range(0, 10, 3)],
                _part, _merge)


def _split_jobs() -> list[Job]:
    parts = SPLIT.parts(None, "typical", None)
    return [Job(("part", "schematic", "mc", "typical", k), SPLIT.run_part,
                (None, None, "typical", Path("/nonexistent"), None, p)) for k, p in enumerate(parts)]


class _Mod:
    BENCHES = {"mc": SPLIT}


def test_split_parts_merge_in_order_whatever_the_worker_count():
    whole = SPLIT(None, None, "typical", Path("/nonexistent"), None)
    for n in (1, 2):
        got = merge_parts(None, None, _Mod, Path("/nonexistent"), run_jobs(_split_jobs(), n),
                          lambda view, corner: Path("/nonexistent"))
        assert got == {("bench", "schematic", "mc", "typical"): whole}
    assert whole["order"] == list(range(10)) and whole["sum"] == sum(g * g for g in range(10))


def test_a_lost_part_fails_the_merge():
    res = run_jobs(_split_jobs(), 1)
    res.pop(("part", "schematic", "mc", "typical", 1))
    with pytest.raises(FlowError, match="parts"):
        merge_parts(None, None, _Mod, Path("/x"), res, lambda view, corner: Path("/x"))


@pytest.mark.parametrize("runs,size,want", [(40, 10, [(0, 10), (10, 20), (20, 30), (30, 40)]),
                                            (25, 10, [(0, 10), (10, 20), (20, 25)]),
                                            (2, 10, [(0, 2)])])
def test_sample_parts_cover_every_sample_once(runs, size, want):
    assert sample_parts(runs, size) == want


def _mc_part(kit, samples: list[int], rng: np.random.Generator) -> dict:
    """A part as glasp.benches.mc.primed_part returns it: each sample's currents at the
    window's low edge, middle and high edge (SKY130 typical: 0.3, 0.9, 1.5 V)."""
    sim = {"v-sweep": 3.0, "v(vo)": 0.9, "v(vdd)": 1.8, "v(tmeas)": 27.0}
    sim.update({f"v(glasp_prb{k})": 0.0 for k in range(len(probe_params(kit, True)))})
    return {"samples": samples, "points": ["lo", "mid", "hi"], "out_v": [0.3, 0.9, 1.5],
            "iup_ua": (100 + rng.normal(0, 1, (len(samples), 3))).tolist(),
            "idn_ua": (100 + rng.normal(0, 1, (len(samples), 3))).tolist(), "sim": sim}


def test_monte_carlo_parts_merge_to_the_same_figures_in_any_order():
    kit = load_kit("sky130")
    rng = np.random.default_rng(7)
    parts = [_mc_part(kit, list(range(a, b)), rng) for a, b in sample_parts(12, 5)]
    kw = {"runs": 12, "seed": 1, "window_v": 0.3}
    a = primed_merge(kit, Path("x.spice"), "typical", parts, **kw)
    b = primed_merge(kit, Path("x.spice"), "typical", parts[::-1], **kw)
    assert json.dumps(a, sort_keys=True) == json.dumps(b, sort_keys=True)
    assert a["runs"] == 12 and a["parts"] == 3
    iup = np.concatenate([p["iup_ua"] for p in parts])[:, 1]      # mid-window
    idn = np.concatenate([p["idn_ua"] for p in parts])[:, 1]
    mm = 100 * (iup - idn) / ((iup + idn) / 2)
    assert a["mc_3sigma_pct"] == pytest.approx(3 * np.std(mm, ddof=1), rel=1e-12)


@pytest.mark.parametrize("edit", ["lost", "doubled", "too_few_runs"])
def test_a_lost_or_doubled_sample_fails_the_monte_carlo(edit):
    kit = load_kit("sky130")
    rng = np.random.default_rng(7)
    parts = [_mc_part(kit, list(range(a, b)), rng) for a, b in sample_parts(12, 5)]
    runs = 12
    if edit == "lost":
        parts = parts[:-1]
    elif edit == "doubled":
        parts = parts + parts[:1]
    else:
        runs = 13
    with pytest.raises(BenchError, match="expected 0..1"):
        primed_merge(kit, Path("x.spice"), "typical", parts, runs=runs, seed=1, window_v=0.3)


def test_inputs_record_their_form():
    assert Inputs("sky130", "cp", 100.0, 0.3, None, 40, "short").to_json()["form"] == "short"
