"""A block at schematic level only (LAYOUT = False): the flow plans and runs its schematic view
alone and says the layout is pending; the spec marks its extracted entries not measured and its
area an estimate, and the ONE unmet list keeps both; the fault campaign notes the layout faults
it cannot plant; `glasp signoff` refuses it.

cp_core stands in for such a block (monkeypatched: LAYOUT False, no block, write_gds or FAULTS,
an area estimate of its own); the flow test gives it instant benches, so nothing here runs a
simulator. Every expected string comes from the constants, every expected plan from the spec."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

import glasp.faults as faults_mod
from glasp.cells import BLOCKS, LAYOUT_PENDING, block_module, cp_core, has_layout, is_behavioural
from glasp.circuit import subckt
from glasp.cli import main
from glasp.faults import fault_row, layout_note, run_campaign
from glasp.flow import (NOT_SIGNED, VIEWS, Inputs, _plan_jobs, bench_plan, block_views, run_flow,
                        run_folders)
from glasp.kits import known_kits, load_kit
from glasp.spec import (AREA_ESTIMATE, ESTIMATE_MARK, NOT_MEASURED, check, fingerprints,
                        format_table, format_unmet, load_runs, load_spec, unmet)

from conftest import RUNS

OUT = RUNS / "nolayout"
SPEC = load_spec("cp_core")
AREA_LIMIT = float(SPEC["rows"]["area_um2"]["limit"])
LAYOUT_FACTOR = 2.0    # the stand-in's layout factor over its gate area (inside its area row)
EPS = 1e-6


def _estimate(kit, sizes) -> dict:
    """Gate area (um2) of the schematic's devices times LAYOUT_FACTOR."""
    devs = cp_core.schematic(kit, sizes).devices
    gate_um2 = sum(d.w_nm * d.l_nm * d.m for d in devs) / 1e6
    return {"area_um2": float(gate_um2 * LAYOUT_FACTOR), "method": f"gate area x {LAYOUT_FACTOR:g}"}


@pytest.fixture
def schematic_only(monkeypatch):
    """cp_core as a block without a layout, for this test only."""
    monkeypatch.setattr(cp_core, "LAYOUT", False, raising=False)
    for name in ("block", "write_gds", "FAULTS"):
        monkeypatch.delattr(cp_core, name)
    monkeypatch.setattr(cp_core, "area_estimate", _estimate, raising=False)
    return cp_core


def _passing(row: dict) -> float:
    """A value well inside the row's limit."""
    return float(row["limit"]) * (0.5 if row["side"] == "max" else 2.0)


def _figures() -> dict:
    """Passing figures of every row at every corner, in both views (extracted ones included:
    without a layout they must be ignored)."""
    fig = {c: {k: _passing(r) for k, r in SPEC["rows"].items() if r["corners"]}
           for c in SPEC["corners"]}
    return {"schematic": fig, "extracted": fig}


def _measured(view: str) -> set[str]:
    """Binding rows measured by a bench in `view` (from the spec file)."""
    return {k for k, r in SPEC["rows"].items() if r["binding"] and r["corners"] and
            not r.get("pending") and view in r.get("views", VIEWS)}


# ------------------------------------------------------------------ the plan


def _schematic_benches(mod) -> set[tuple]:
    """(bench, corner) of every row's bench on the schematic view, and of the block's companion
    benches wherever their base bench runs: read from the spec rows."""
    want = {(r["bench"], c) for r in SPEC["rows"].values() if r.get("bench")
            and not r.get("pending") and "schematic" in r.get("views", VIEWS) for c in r["corners"]}
    return want | {(extra, c) for extra, base in mod.CROSSCHECK_BENCHES.items()
                   for b, c in want if b == base}


def _plan(mod, gds: Path | None):
    kit = load_kit("sky130")
    circ = mod.schematic(kit, mod.default_sizes(kit))
    inp = Inputs("sky130", "cp_core", 100.0, kit.window_v, None)
    return _plan_jobs(kit, inp, SPEC, mod, OUT / "plan", gds, circ, OUT / "plan" / "cp_core.spice")


def test_plan_has_no_layout_jobs_and_no_extracted_benches(schematic_only):
    mod = block_module("cp_core")
    assert not has_layout(mod) and block_views(mod) == ("schematic",)
    jobs, follow = _plan(mod, None)
    want = {("bench", "schematic", b, c) for b, c in _schematic_benches(mod)}
    assert {j.key for j in jobs} == want
    assert follow(("extract", "nominal"), OUT / "x.spice") == []
    assert all(follow(j.key, {}) == [] for j in jobs)
    plan = bench_plan(SPEC, mod.CROSSCHECK_BENCHES, block_views(mod))
    assert {v for v, _ in plan} == {"schematic"}


def test_a_drawn_blocks_plan_keeps_its_layout_jobs():
    """The control: cp_core as it is plans DRC, LVS, rings, extraction and, after each
    extraction, the extracted benches."""
    mod = block_module("cp_core")
    assert has_layout(mod) and block_views(mod) == VIEWS
    jobs, follow = _plan(mod, OUT / "plan" / "cp_core.gds")
    keys = {j.key for j in jobs}
    assert {("drc",), ("lvs",), ("rings",)} <= keys and any(k[0] == "extract" for k in keys)
    rc = next(k[1] for k in keys if k[0] == "extract")
    then = follow(("extract", rc), OUT / "x.spice")
    assert then and {j.key[1] for j in then} == {"extracted"}


# ------------------------------------------------------------------ the spec


def test_check_marks_extracted_not_measured_and_the_area_an_estimate():
    inside, past = AREA_LIMIT * (1 - EPS), AREA_LIMIT * (1 + EPS)
    rows = check(_figures(), "sky130", SPEC, area_um2=inside, layout_drawn=False)
    drawn = check(_figures(), "sky130", SPEC, area_um2=inside)
    for r, d in zip(rows, drawn):
        assert (r["key"], r["view"], r["corner"]) == (d["key"], d["view"], d["corner"])
        if r["view"] == "extracted" and not SPEC["rows"][r["key"]].get("pending"):
            assert (r["status"], r["value"], r["reason"]) == (NOT_MEASURED, None, LAYOUT_PENDING), r
        elif r["view"] != "layout":
            assert r == d                          # the schematic view gated as ever
    (area,) = [r for r in rows if r["key"] == "area_um2"]
    assert (area["value"], area["status"], area["estimate"], area["reason"]) == \
        (inside, "pass", True, AREA_ESTIMATE)
    (over,) = [r for r in check(_figures(), "sky130", SPEC, past, layout_drawn=False)
               if r["key"] == "area_um2"]
    assert (over["status"], over["estimate"]) == ("fail", True)
    # a drawn layout's entries carry no flag: its summary is as before
    assert not any("estimate" in r for r in drawn)
    line = next(ln for ln in format_table(rows).splitlines() if " area_um2 " in ln)
    assert re.search(rf"\barea_um2\s+{inside:.4g} {re.escape(ESTIMATE_MARK)}\s", line), line
    assert ESTIMATE_MARK not in format_table(drawn)


def test_unmet_keeps_the_extracted_rows_and_the_estimated_area():
    """Every binding row with an extracted view is unmet for LAYOUT_PENDING at every kit and
    corner, the passing estimate too; schematic-only rows that pass are met. The same figures
    with a drawn layout meet every row but the pending ones."""
    rows = [r for k in known_kits() for r in
            check(_figures(), k, SPEC, AREA_LIMIT * (1 - EPS), layout_drawn=False)]
    reasons = {u["key"]: u["reason"] for u in unmet(rows, SPEC)}
    pending = {k for k, r in SPEC["rows"].items() if r["binding"] and r.get("pending")}
    extracted = _measured("extracted")
    assert set(reasons) == pending | extracted | {"area_um2"}
    for key in extracted:
        n = len(known_kits()) * len(SPEC["rows"][key]["corners"])
        assert reasons[key].startswith(f"not measured at {n} (") and \
            reasons[key].endswith(f"): {LAYOUT_PENDING}"), reasons[key]
    assert "only estimated" in reasons["area_um2"] and LAYOUT_PENDING in reasons["area_um2"]
    assert f"cp_core/area_um2: {reasons['area_um2']}" in format_unmet(unmet(rows, SPEC))
    drawn = [r for k in known_kits() for r in check(_figures(), k, SPEC, AREA_LIMIT * (1 - EPS))]
    assert {u["key"] for u in unmet(drawn, SPEC)} == pending


# ------------------------------------------------------------------ glasp check


def _summary(kit: str) -> dict:
    return {"kit": kit, "block": "cp_core", "figures": {"schematic": _figures()["schematic"],
                                                        "extracted": {}},
            "area_um2": 1000.0, "layout": {"drawn": False, "reason": LAYOUT_PENDING},
            "signoff_passed": False, "signoff_state": NOT_SIGNED, "crosschecks_agree": True,
            "crosscheck_disagreements": [], "fingerprints": fingerprints("cp_core")}


def _write(root: Path, s: dict) -> None:
    d = root / s["kit"] / s["block"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "summary.json").write_text(json.dumps(s))


def _layout_items(not_run: list[dict]) -> list[str]:
    return [u["key"] for u in not_run if u["reason"] == LAYOUT_PENDING]


def test_load_runs_lists_the_layout_once_a_kit(schematic_only, tmp_path, capsys):
    """With current summaries or none at all: one LAYOUT_PENDING entry per kit for the block
    without a layout, none for the others; `glasp check` prints them, the estimate marked."""
    # a behavioural block is never drawn: nothing of it waits for a layout
    want = [f"{b}/{k}" for b in BLOCKS if not has_layout(block_module(b))
            and not is_behavioural(block_module(b)) for k in known_kits()]
    assert [w for w in want if w.startswith("cp_core/")] == [f"cp_core/{k}" for k in known_kits()]
    _, not_run = load_runs(tmp_path)
    assert _layout_items(not_run) == want
    for k in known_kits():
        _write(tmp_path, _summary(k))
    summaries, not_run = load_runs(tmp_path)
    assert {s["kit"] for s in summaries if s["block"] == "cp_core"} == set(known_kits())
    assert _layout_items(not_run) == want
    assert [u["reason"] for u in not_run if u["key"] in want and u["reason"] == LAYOUT_PENDING] \
        == [LAYOUT_PENDING] * len(want)
    assert main(["check", "--runs", str(tmp_path)]) == 0
    table, items = capsys.readouterr().out.split("unmet binding rows")
    mark = re.escape(ESTIMATE_MARK)
    line = rf"^cp_core\s+{known_kits()[0]}\s.*\barea_um2\s+1000 {mark}"
    assert re.search(line, table, re.M), table
    for key in want:
        assert f"  {key}: {LAYOUT_PENDING}" in items.splitlines()
    for key in _measured("extracted"):
        assert f"cp_core/{key}: not measured at" in items and LAYOUT_PENDING in items


def test_load_runs_has_no_layout_entry_for_drawn_blocks(tmp_path):
    _, not_run = load_runs(tmp_path)
    assert _layout_items(not_run) == [f"{b}/{k}" for b in BLOCKS if not has_layout(block_module(b))
                                      and not is_behavioural(block_module(b))
                                      for k in known_kits()]
    assert not [u for u in not_run if u["reason"] == LAYOUT_PENDING
                and is_behavioural(block_module(u["key"].split("/")[0]))]
    assert all(not u["key"].startswith(("cp_core/", "cp_amp/")) for u in not_run
               if u["reason"] == LAYOUT_PENDING)


# ------------------------------------------------------------------ the command line


def test_signoff_refuses_a_block_without_layout(schematic_only, tmp_path, capsys):
    out = tmp_path / "signoff"
    assert main(["signoff", "--kit", "sky130", "--block", "cp_core", "--gds",
                 str(tmp_path / "none.gds"), "--out", str(out)]) == 2
    err = [ln for ln in capsys.readouterr().err.splitlines() if ln.strip()]
    assert len(err) == 1 and err[0].startswith("glasp: ") and LAYOUT_PENDING in err[0], err
    assert not out.exists()


def _fake_spec_faults(kit, sz, run_dir: Path) -> list[dict]:
    return [fault_row("control: fake good schematic", "spec fake passes", True, "ok"),
            fault_row("schematic: fake fault", "spec fake fails", True, "ok")]


def _no_layout_faults(*args, **kw):
    raise AssertionError("layout faults planted in a block without a layout")


def test_campaign_runs_spec_faults_only_and_notes_the_layout(schematic_only, monkeypatch, capsys):
    monkeypatch.setattr(cp_core, "spec_faults", _fake_spec_faults)
    monkeypatch.setattr(faults_mod, "layout_faults", _no_layout_faults)
    out = OUT / "campaign"
    rows = run_campaign("sky130", "cp_core", out)
    assert [r["fault"] for r in rows] == [r["fault"] for r in _fake_spec_faults(None, None, out)]
    lines = (out / "campaign.txt").read_text().splitlines()
    note = layout_note("sky130", "cp_core")
    assert len(lines) == len(rows) + 1 and lines[-1] == note
    assert LAYOUT_PENDING in note and "CAUGHT" not in note and "MISSED" not in note
    capsys.readouterr()
    assert main(["faults", "--kit", "sky130", "--block", "cp_core", "--out", str(out)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == note


# ------------------------------------------------------------------ the whole flow, instant benches


@pytest.fixture
def instant_benches(schematic_only, monkeypatch):
    """cp_core without a layout, sized at its defaults, each bench giving a passing figure of its
    rows at once; returns the list of (bench, netlist, corner) the flow ran."""
    ran: list[tuple[str, Path, str]] = []

    def bench(name: str):
        def run(kit, netlist, corner, run_dir, inp):
            ran.append((name, Path(netlist), corner))
            return {k: _passing(r) for k, r in SPEC["rows"].items() if r.get("bench") == name}
        return run

    monkeypatch.setattr(cp_core, "size",
                        lambda kit, inp, run_dir: (cp_core.default_sizes(kit), "defaults\n"))
    monkeypatch.setattr(cp_core, "BENCHES", {n: bench(n) for n in cp_core.BENCHES})
    monkeypatch.setattr(cp_core, "crosschecks", lambda kit, inp, sizes, results: {"fake": []})
    monkeypatch.setattr(cp_core, "CROSSCHECKS", {})      # the stand-in declares none
    return ran


def test_flow_without_layout_runs_the_schematic_view_and_says_so(instant_benches, monkeypatch,
                                                                  capsys):
    out = OUT / "flow" / "cp_core"
    s = run_flow("sky130", "cp_core", out, jobs=1)
    kit = load_kit("sky130")
    # what ran: the schematic benches of the spec, on the schematic netlist only
    assert {(b, c) for b, _, c in instant_benches} == _schematic_benches(cp_core)
    assert {n for _, n, _ in instant_benches} == {run_folders(out)[0] / "cp_core.spice"}
    assert (out / s["netlists"]["lvs"]).read_text() == \
        subckt(kit, cp_core.schematic(kit, cp_core.default_sizes(kit)), "lvs")
    assert not list(out.rglob("*.gds")) and not [p for p in ("drc", "lvs", "extract")
                                                 if (out / p).exists()]
    # what the summary says
    est = _estimate(kit, cp_core.default_sizes(kit))
    assert s["layout"] == {"drawn": False, "reason": LAYOUT_PENDING}
    assert (s["area_um2"], s["area_estimate"]) == (est["area_um2"], est)
    assert s["area_klayout_um2"] is None
    assert (s["drc"], s["lvs"], s["rings"], s["signoff"], s["gds"]) == ({}, None, None, [], None)
    assert s["netlists"]["extracted"] == s["extraction"]["settings"] == {}
    assert s["figures"]["extracted"] == {}
    # no area cross-check (no box to compare); nothing declared, nothing missing
    assert s["crosscheck"] == {"fake": [], "missing": []}
    # nothing was signed off: no state or flag reads as a pass; the cross-checks agree
    assert (s["signoff_state"], s["signoff_passed"]) == (NOT_SIGNED, False)
    assert (s["crosschecks_agree"], s["crosscheck_disagreements"]) == (True, [])
    assert "pass" not in s["signoff_state"].lower()
    assert set(s["spec_unmet"]) >= _measured("extracted") | {"area_um2"}
    assert not set(s["spec_unmet"]) & (_measured("schematic") - _measured("extracted"))
    (area,) = [r for r in s["spec"] if r["key"] == "area_um2"]
    # an estimate inside the limit passes its gate and still is no measured area
    assert (area["estimate"], area["value"], area["status"]) == (True, est["area_um2"], "pass")
    assert json.loads((out / "summary.json").read_text()) == s
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("sky130/cp_core: sign-off not run") and LAYOUT_PENDING in last, last
    assert "PASS" not in last
    # a run whose cross-checks disagree is complete: it takes the run's place, its summary and
    # `glasp check`'s unmet list name the disagreement, and `glasp flow` exits 1
    monkeypatch.setattr(cp_core, "crosschecks", lambda kit, inp, sizes, results: {"fake": ["off"]})
    bad = run_flow("sky130", "cp_core", out, jobs=1)
    assert (bad["crosschecks_agree"], bad["crosscheck_disagreements"]) == (False, ["fake: off"])
    assert json.loads((out / "summary.json").read_text()) == bad
    assert "cross-checks DISAGREE (1)" in capsys.readouterr().out
    assert main(["flow", "--kit", "sky130", "--block", "cp_core", "--out", str(out), "-j", "1"]) == 1
