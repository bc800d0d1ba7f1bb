"""The whole requirement in the ONE unmet list: spec/requirements.yaml (one entry a requirement,
each with what satisfies it), its loader and evaluator (glasp.requirements) and `glasp check`.

A planted runs folder (summaries, campaigns and a test report written here) satisfies some entries
of tests/cases/requirements_case.yaml and not others; `glasp check` must list exactly the ones it
does not. A missing or garbled requirements file stops `glasp check` before any list is printed.
Figures are placed from the spec files read as YAML here (never from the code under test).
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest
import yaml

import glasp.cells
import glasp.requirements as req_mod
from glasp.cli import main
from glasp.kits import known_kits
from glasp.requirements import RequirementsError, evaluate, load_requirements
from glasp.spec import fingerprints, load_spec, print_report

from conftest import CASES, ROOT, planted, says_planted

REAL = ROOT / "spec" / "requirements.yaml"
CASE = CASES / "requirements_case.yaml"
REL = 1e-4            # just past / just inside: the limit moved by this fraction of itself
KINDS = ("block", "view", "row", "fault", "bench", "test", "stretch")


def _raw(block: str) -> dict:
    """spec/<block>.yaml read as YAML (the second method: not through glasp.spec)."""
    return yaml.safe_load((ROOT / "spec" / f"{block}.yaml").read_text())


def _value(row: dict, where: str) -> float:
    """A value for `row`: `inside` half way inside its limit, `past` REL past it, `far` 10 REL."""
    lim, out = float(row["limit"]), 1 if row["side"] == "max" else -1
    step = {"inside": -0.5, "past": REL, "far": 10 * REL}[where]
    return lim * (1 + out * step)


def _summary(block: str, kit: str, drawn: bool, put: dict | None = None) -> dict:
    """A current summary of `block` on `kit`: every row of its spec half way inside its limit at
    every corner and view it names (the area too), but the values `put` {(view, corner, key):
    value}; a drawn layout clean and extracted, or none."""
    raw = _raw(block)
    figs: dict = {}
    for key, row in raw["rows"].items():
        for view in row.get("views", raw["views"]):
            for c in row["corners"]:
                figs.setdefault(view, {}).setdefault(c, {})[key] = _value(row, "inside")
    for (view, c, key), v in (put or {}).items():
        figs.setdefault(view, {}).setdefault(c, {})[key] = v
    if not drawn:
        figs.pop("extracted", None)
    s = {"kit": kit, "block": block, "figures": figs, "fingerprints": fingerprints(block),
         "area_um2": _value(raw["rows"]["area_um2"], "inside"),
         "layout": {"drawn": drawn}, "gds": f"{block}.gds" if drawn else None,
         "drc": {"klayout:deck": 0} if drawn else {}, "rings": 0 if drawn else None,
         "lvs": {"tool": "klayout", "verdict": "match", "errors": 0} if drawn else None,
         "netlists": {"extracted": {"nominal": "x.spice"} if drawn else {}},
         "bench_detail": {"schematic": {"dc": {c: {} for c in ("typical", "slow", "fast")}}},
         "signoff_state": "passed" if drawn else "not run", "signoff_passed": drawn,
         "crosschecks_agree": True, "crosscheck_disagreements": []}
    return s


def _write_summary(runs: Path, s: dict) -> None:
    d = runs / s["kit"] / s["block"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "summary.json").write_text(json.dumps(s))


def _campaign(block: str, kit: str, ring_caught: bool = True, drc_caught: bool = False,
              control_caught: bool = True, prints: dict | None = None) -> dict:
    """A campaign.json of `block` on `kit` as run_campaign would write it (see the report)."""
    rows = [{"fault": "control: good layout", "gate": "ring check passes", "caught": control_caught,
             "evidence": "errors=0"},
            {"fault": "layout: one device's guard ring removed", "gate": "ring check: 1 error",
             "caught": ring_caught, "evidence": "errors=1"},
            {"fault": "layout: track gap 130 nm < bus space 140 nm", "gate": "DRC fails (each deck)",
             "caught": drc_caught, "evidence": "counts={}"}]
    return {"kit": kit, "block": block, "fingerprints": prints or fingerprints(block), "rows": rows}


def _write_campaign(runs: Path, c: dict, tests_layout: bool = False) -> Path:
    """Where `glasp faults` puts it (RUNS/KIT/faults/BLOCK) or the tests (RUNS/faults/KIT/BLOCK)."""
    d = runs / "faults" / c["kit"] / c["block"] if tests_layout else runs / c["kit"] / "faults" / c["block"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "campaign.json").write_text(json.dumps(c))
    return d


def _junit(runs: Path, cases: list[tuple[str, str, str | None]]) -> None:
    """RUNS/junit.xml in pytest's format: (classname, name, failure tag or None) a case."""
    body = "".join(f'<testcase classname="{c}" name="{n}" time="0.1">'
                   + (f'<{t} message="x"/>' if t else "") + "</testcase>" for c, n, t in cases)
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "junit.xml").write_text(f'<?xml version="1.0"?><testsuites><testsuite name="pytest">'
                                    f'{body}</testsuite></testsuites>')


THIS = ("tests.test_requirements", "test_a_planted_test_entry_reads_the_junit_report")


def _planted(runs: Path, put: dict | None = None) -> Path:
    """A runs folder where the case file's `*_met` entries hold and its `*_unmet` do not: cp's
    mismatch past at slow and further past at fast (or `put`)."""
    mm = _raw("cp")["rows"]["mismatch_pct"]
    put = put if put is not None else {("schematic", "slow", "mismatch_pct"): _value(mm, "past"),
                                       ("schematic", "fast", "mismatch_pct"): _value(mm, "far")}
    for kit in known_kits():
        _write_summary(runs, _summary("cp_core", kit, drawn=True))
        _write_summary(runs, _summary("cp", kit, drawn=False, put=put))
        _write_campaign(runs, _campaign("cp_core", kit))
    _junit(runs, [(*THIS, None)])
    return runs


def _decided(runs: Path, path: Path = CASE) -> dict[str, dict]:
    from glasp.spec import load_runs

    summaries, _ = load_runs(runs)
    return {r["id"]: r for r in evaluate(load_requirements(path), runs, summaries)}


# ------------------------------------------------------------------ the real file


def test_the_real_file_loads_with_every_kind_and_cites_by_title():
    entries = load_requirements()
    kinds = {e["kind"] for e in entries}
    assert kinds == set(KINDS), kinds
    assert len({e["id"] for e in entries}) == len(entries)
    for e in entries:
        cite = e.get("cite", "")
        assert not re.search(r"\.txt\b|\blines? \d", cite), e["id"]
        if cite:
            assert cite.startswith("UWB synthesizer paper, section "), e["id"]
    # every entry but the test is decided on every kit
    assert all(e["kits"] == list(known_kits()) for e in entries if e["kind"] != "test")


def test_the_real_file_names_the_requirements_rows_at_typical_and_two_extremes():
    """The requirement's rows (the `required` figures of the spec files) each have a row entry
    at typical, slow and fast; a built block's row is binding with its limit at `required`."""
    entries = load_requirements()
    rows = {e["row"]: e for e in entries if e["kind"] == "row" and not e.get("planned")}
    planned = {e["row"] for e in entries if e["kind"] == "row" and e.get("planned")}
    for block in glasp.cells.BLOCKS:
        for key, row in _raw(block)["rows"].items():
            if row["binding"] and row["required"] is not None and key not in planned:
                assert key in rows, (block, key)
    for key, e in rows.items():
        row = _raw(e["block"])["rows"][key]
        # a customer figure is the limit; a row with none (the behavioural loop's static
        # offset: issue 17's check, its limit stated with its reason) still binds
        assert row["binding"] and (row["required"] is None
                                   or float(row["limit"]) == float(row["required"])), key
        if e["views"] != ["layout"]:
            assert {"typical", "slow", "fast"} <= set(e["corners"]), key
    assert {"inl_ps", "monotonic_skew_ps", "area_um2"} <= planned


def test_the_real_file_has_the_five_faults_and_every_drawn_blocks_views():
    entries = load_requirements()
    gates = {e["gate"] for e in entries if e["kind"] == "fault"}
    assert {"spec mismatch_pct fails", "spec deviation_pct fails", "LVS fails",
            "DRC fails (each deck)", "ring check: 1 error"} <= gates
    viewed = {e["block"] for e in entries if e["kind"] == "view"}
    # every block built of devices will be drawn; a behavioural block never is (no view)
    assert {b for b in glasp.cells.BLOCKS
            if not glasp.cells.is_behavioural(glasp.cells.block_module(b))} <= viewed
    for e in entries:
        if e["kind"] == "view":
            assert e["views"] == ["layout", "drc", "lvs", "rings", "extraction", "extracted"]


def test_on_an_empty_runs_folder_every_entry_is_listed_once(tmp_path, capsys):
    assert main(["check", "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    listed, after = out.split("unmet binding rows:")[1].split("\nrequirements (spec/requirements.yaml)")
    entries = load_requirements()
    for e in entries:
        n = listed.count(f"  requirement {e['id']}: ")
        assert n == (0 if e["kind"] == "stretch" else 1), e["id"]
    gating = [e for e in entries if e["kind"] != "stretch"]
    assert after.startswith(f": 0 of {len(gating)} satisfied"), after
    for e in entries:
        if e["kind"] == "stretch":    # not built, or built with no run in the empty folder
            assert f"  {e['id']}: " + ("not built" if e["evidence"].get("planned")
                                       else "no current run of") in after


# ------------------------------------------------------------------ planted evidence


def test_planted_runs_satisfy_the_met_entries_only(tmp_path):
    d = _decided(_planted(tmp_path))
    for rid, r in d.items():
        assert r["satisfied"] == rid.endswith("_met"), (rid, r["reason"])
    assert d["spur_stretch"]["gating"] is False and d["spur_stretch"]["reason"].startswith("not built")
    assert d["block_unmet"]["reason"].startswith("not built: a block the tests never build")
    assert d["view_unmet"]["reason"] == f"layout not drawn ({', '.join(known_kits())})"
    assert "MISSED layout: track gap" in d["fault_unmet"]["reason"]
    assert d["view_extracted_unmet"]["reason"].startswith("no extracted figure to show: none of 6 ")


def test_glasp_check_lists_the_unsatisfied_entries_with_their_reasons(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(req_mod, "REQUIREMENTS_PATH", CASE)
    runs = _planted(tmp_path)
    assert main(["check", "--runs", str(runs)]) == 0
    out = capsys.readouterr().out
    listed, after = out.split("unmet binding rows:")[1].split("\nrequirements (spec/requirements.yaml)")
    ids = re.findall(r"^  requirement (\w+): ", listed, re.M)
    assert sorted(ids) == ["block_unmet", "fault_unmet", "row_unmet", "view_extracted_unmet",
                           "view_unmet"], ids
    assert after.startswith(": 5 of 10 satisfied")
    assert re.search(r"^  spur_stretch: not built", after, re.M) and "spur_stretch" not in listed
    line = next(ln for ln in listed.splitlines() if "requirement row_unmet" in ln)
    unit, limit = _raw("cp")["rows"]["mismatch_pct"]["unit"], _raw("cp")["rows"]["mismatch_pct"]["limit"]
    assert f"fails at 2 of 3 (worst schematic/fast: " in line and f"{unit} vs max {float(limit):g}" in line


@pytest.mark.parametrize("side_block,side_key", [("cp", "mismatch_pct"), ("cp", "iup_below_min_pct")])
def test_a_row_entry_names_the_worst_of_two_failing_corners_in_either_order(tmp_path, side_block,
                                                                           side_key):
    """Two corners past the limit by unequal steps, placed either way round: the named worst is
    the one further past (a max row and a min row)."""
    row = _raw(side_block)["rows"][side_key]
    entry = [{"id": "r", "kind": "row", "block": side_block, "row": side_key,
              "corners": ["typical", "slow", "fast"], "views": ["schematic"], "what": "test"}]
    path = tmp_path / "req.yaml"
    path.write_text(yaml.safe_dump({"requirements": entry}))
    for near, far in (("slow", "fast"), ("fast", "slow")):
        runs = tmp_path / f"runs_{near}"
        _planted(runs, {("schematic", near, side_key): _value(row, "past"),
                        ("schematic", far, side_key): _value(row, "far")})
        reason = _decided(runs, path)["r"]["reason"]
        assert f"fails at 2 of 3 (worst schematic/{far}: " in reason, reason


def test_a_single_kit_failing_fails_the_entry_and_is_named(tmp_path):
    mm = _raw("cp")["rows"]["mismatch_pct"]
    runs = _planted(tmp_path, put={})
    bad_kit, good_kit = known_kits()[0], known_kits()[1]
    _write_summary(runs, _summary("cp", bad_kit, drawn=False,
                                  put={("schematic", "typical", "mismatch_pct"): _value(mm, "past")}))
    r = _decided(runs)["row_unmet"]
    assert not r["satisfied"] and r["reason"].endswith(f"({bad_kit})") and good_kit not in r["reason"]
    _write_summary(runs, _summary("cp", bad_kit, drawn=False,
                                  put={("schematic", "typical", "mismatch_pct"): _value(mm, "inside")}))
    assert _decided(runs)["row_unmet"]["satisfied"]


def test_a_row_entry_just_inside_passes_and_an_estimated_area_never_does(tmp_path):
    area = _raw("cp_core")["rows"]["area_um2"]
    runs = _planted(tmp_path)
    for kit in known_kits():
        s = _summary("cp_core", kit, drawn=True)
        s["area_um2"] = float(area["limit"]) * (1 - REL)
        _write_summary(runs, s)
    assert _decided(runs)["row_met"]["satisfied"]
    s["area_um2"] = float(area["limit"]) * (1 + REL)
    _write_summary(runs, s)
    assert "fails at 1 of 1" in _decided(runs)["row_met"]["reason"]
    s.update(area_um2=float(area["limit"]) / 2, layout={"drawn": False}, gds=None)
    _write_summary(runs, s)
    assert _decided(runs)["row_met"]["reason"].startswith("only estimated")


def test_fault_entries_need_a_current_campaign_with_its_controls(tmp_path):
    runs = _planted(tmp_path)
    kit = known_kits()[0]
    d = _write_campaign(runs, _campaign("cp_core", kit, control_caught=False))
    assert "control failed" in _decided(runs)["fault_met"]["reason"]
    _write_campaign(runs, _campaign("cp_core", kit, prints=dict(fingerprints("cp_core"), code="0")))
    assert "from another code" in _decided(runs)["fault_met"]["reason"]
    (d / "campaign.json").unlink()
    (d / "campaign.txt").write_text("CAUGHT everything\n")
    assert "undecided" in _decided(runs)["fault_met"]["reason"]
    (d / "campaign.txt").unlink()
    assert "no fault campaign" in _decided(runs)["fault_met"]["reason"]
    _write_campaign(runs, _campaign("cp_core", kit), tests_layout=True)   # where the tests put it
    assert _decided(runs)["fault_met"]["satisfied"]
    (runs / "faults" / kit / "cp_core" / "campaign.json").write_text('{"kit": ')
    with pytest.raises(Exception, match="not a campaign"):
        _decided(runs)


def test_a_planted_test_entry_reads_the_junit_report(tmp_path):
    runs = _planted(tmp_path)
    assert _decided(runs)["test_met"]["satisfied"]
    _junit(runs, [(*THIS, None), (THIS[0], THIS[1] + "[x]", "failure")])
    assert "1 of 2 cases failed" in _decided(runs)["test_met"]["reason"]
    _junit(runs, [(THIS[0], "test_other", None)])
    assert "is not in" in _decided(runs)["test_met"]["reason"]
    (runs / "junit.xml").unlink()
    assert "no test report" in _decided(runs)["test_met"]["reason"]


def test_the_list_is_empty_only_when_every_entry_is_satisfied(tmp_path, monkeypatch):
    """With a one-block project whose spec is met on every kit, the unmet list is `none` exactly
    when every requirement entry is satisfied; one unsatisfied entry makes it a list."""
    spec = load_spec("min_case", CASES / "min_side.yaml")
    raw = yaml.safe_load((CASES / "min_side.yaml").read_text())["rows"]
    figs = {"schematic": {c: {"gain_db": _value(raw["gain_db"], "inside")}
                          for c in raw["gain_db"]["corners"]}}
    monkeypatch.setattr(glasp.cells, "BLOCKS", ("min_case",))
    sums = [{"block": "min_case", "kit": k, "figures": figs} for k in known_kits()]
    met = {"id": "a", "kind": "row", "what": "", "gating": True, "satisfied": True, "reason": ""}
    lines: list[str] = []
    print_report(sums, [], lines.append, {"min_case": spec}, requirements=[met])
    assert "unmet binding rows: none" in lines and any("1 of 1 satisfied" in ln for ln in lines)
    lines.clear()
    print_report(sums, [], lines.append, {"min_case": spec},
                 requirements=[met, dict(met, id="b", satisfied=False, reason="not built: x")])
    assert "unmet binding rows: none" not in lines
    assert "  requirement b: not built: x" in "\n".join(lines).splitlines()
    lines.clear()
    print_report(sums, [], lines.append, {"min_case": spec})
    assert lines[-1].endswith("not evaluated")


# ------------------------------------------------------------------ a missing or garbled file


def _one_line_exit_2(capsys, argv: list[str]) -> str:
    assert main(argv) == 2
    cap = capsys.readouterr()
    lines = [ln for ln in cap.err.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("glasp: "), cap.err
    assert "unmet" not in cap.out and cap.out.strip() == "", cap.out    # no list at all
    return lines[0]


def test_check_without_the_requirements_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(req_mod, "REQUIREMENTS_PATH", tmp_path / "gone.yaml")
    line = _one_line_exit_2(capsys, ["check", "--runs", str(_planted(tmp_path / "runs"))])
    assert "gone.yaml" in line and "missing" in line


def _garbled(tmp_path: Path, edit) -> Path:
    """spec/requirements.yaml with `edit` applied to its entries, written to tmp_path behind a
    first line that says it is a deliberate test bug."""
    data = yaml.safe_load(REAL.read_text())
    edit(data["requirements"])
    path = tmp_path / "requirements.yaml"
    path.write_text(planted("tests/test_requirements.py", "a garbled copy of the requirements",
                            yaml.safe_dump(data, sort_keys=False), "#"))
    return path


def _by_id(entries: list, rid: str) -> dict:
    return next(e for e in entries if e["id"] == rid)


GARBLES = {   # what: (the edit, a word of the refusal)
    "unknown kind": (lambda es: es[0].update(kind="blok"), "unknown kind"),
    "missing field": (lambda es: _by_id(es, "row_mismatch").pop("row"), "missing row"),
    "missing what": (lambda es: _by_id(es, "row_mismatch").pop("what"), "missing what"),
    "id not one word": (lambda es: _by_id(es, "row_mismatch").update(id="row mismatch"),
                        "not one word"),
    "empty what": (lambda es: _by_id(es, "row_mismatch").update(what=" "), "non-empty"),
    "unknown field (a limit)": (lambda es: _by_id(es, "row_mismatch").update(limit=1.0),
                                "unknown fields"),
    "unknown block, not planned": (lambda es: _by_id(es, "pfd_reset_delay").pop("planned"),
                                   "not in glasp.cells.BLOCKS"),
    "unknown kit": (lambda es: _by_id(es, "row_mismatch").update(kits=["nokit"]), "unknown kits"),
    "unknown corner": (lambda es: _by_id(es, "row_mismatch").update(
        corners=["typical", "nocorner"]), "unknown corners"),
    "unknown view": (lambda es: _by_id(es, "row_mismatch").update(views=["schematic", "layoutx"]),
                     "unknown views"),
    "unknown sign-off view": (lambda es: _by_id(es, "signoff_cp").update(views=["layout", "erc"]),
                              "unknown views"),
    "corners as text": (lambda es: _by_id(es, "row_mismatch").update(corners="typical"),
                        "must be a list"),
    "duplicate id": (lambda es: es.append(copy.deepcopy(_by_id(es, "row_mismatch"))),
                     "duplicate id"),
    "information row": (lambda es: _by_id(es, "row_mismatch").update(row="q_fixed_max_fc"),
                        "not binding"),
    "unknown row, not planned": (lambda es: _by_id(es, "row_mismatch").update(row="nope_pct"),
                                 "has no row nope_pct"),
    "area row at corners": (lambda es: _by_id(es, "row_area").update(corners=["typical"]),
                            "layout view alone"),
    "unknown bench, not planned": (lambda es: _by_id(es, "band_word").update(
        block="cp_core", kits=["sky130"]) or _by_id(es, "band_word").pop("planned"),
        "has no bench band"),
    "test not built, not planned": (lambda es: _by_id(es, "divider_all_words").update(
        test="tests/test_no_such_file.py::test_x"), "does not exist"),
    "test not a node id": (lambda es: _by_id(es, "divider_all_words").update(test="test_divider"),
                           "not tests/<file>.py"),
    "test with kits": (lambda es: _by_id(es, "divider_all_words").update(kits=["sky130"]),
                       "unknown fields"),
    "stretch in a stretch": (lambda es: _by_id(es, "spur_equation_1").update(
        evidence={"kind": "stretch", "evidence": {}}), "evidence: unknown kind 'stretch'"),
    "stretch evidence garbled": (lambda es: _by_id(es, "spur_equation_1")["evidence"].update(
        kind="x"), "evidence: unknown kind"),
    "cite by file name": (lambda es: _by_id(es, "row_mismatch").update(
        cite="uwb-6g6-quadrature-synthesizer.txt"), "cite a document by title"),
    "entry not a mapping": (lambda es: es.append("row_mismatch"), "is a mapping"),
    "empty list": (lambda es: es.clear(), "non-empty list"),
}


def test_a_garbled_copy_says_so_on_its_first_line(tmp_path):
    assert says_planted(_garbled(tmp_path, GARBLES["unknown kind"][0]).read_text(), "#")


@pytest.mark.parametrize("what", list(GARBLES))
def test_a_garbled_entry_is_refused(tmp_path, what):
    edit, word = GARBLES[what]
    with pytest.raises(RequirementsError, match=re.escape(word)):
        load_requirements(_garbled(tmp_path, edit))


@pytest.mark.parametrize("text", ["", "requirements: []\n", "- id: a\n", "requirements: [\n",
                                  "requirements: []\nother: 1\n"])
def test_a_file_that_is_no_requirements_list_is_refused(tmp_path, text):
    path = tmp_path / "requirements.yaml"
    path.write_text(text)
    with pytest.raises(RequirementsError):
        load_requirements(path)


def test_check_with_a_garbled_entry_fails(tmp_path, capsys, monkeypatch):
    path = _garbled(tmp_path, GARBLES["unknown kind"][0])
    monkeypatch.setattr(req_mod, "REQUIREMENTS_PATH", path)
    line = _one_line_exit_2(capsys, ["check", "--runs", str(_planted(tmp_path / "runs"))])
    assert "unknown kind 'blok'" in line


def test_the_real_file_through_the_garbles_is_otherwise_intact(tmp_path):
    """The garbles above break one thing each: the file written back without an edit loads."""
    assert len(load_requirements(_garbled(tmp_path, lambda es: None))) == len(load_requirements())


@pytest.mark.parametrize("form", ["full", "short"])
@pytest.mark.parametrize("lost", [None, "typical", "slow", "fast"])
def test_the_monte_carlo_row_from_ci_s_form_and_from_make_flow(tmp_path, form, lost):
    """The requirement's Monte Carlo row (the real file's row_mc: typical, slow and fast) with
    every figure inside its limit: CI's short form measures it at those three corners with the
    row's own 40 samples, so a short run satisfies it as a full one does; a run that lost one
    of the three corners does not, and names it."""
    for kit in known_kits():
        s = _summary("cp", kit, drawn=False)
        if lost:
            del s["figures"]["schematic"][lost]["mc_3sigma_pct"]
        s["inputs"] = {"form": form}
        _write_summary(tmp_path, s)
    got = _decided(tmp_path, req_mod.REQUIREMENTS_PATH)["row_mc"]
    assert got["satisfied"] == (lost is None), got
    if lost:
        assert f"schematic/{lost}" in got["reason"], got
