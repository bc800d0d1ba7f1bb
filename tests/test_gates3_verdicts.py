"""Issue 24, items 1 and 4: no verdict from what a run did not measure, and listed misses surface.

- A run of CI's short form with every figure it measured at its limit (a limit itself passes),
  its layout drawn and signed off, its cross-checks agreeing, leaves the binding rows it did not
  measure (the cross corners; a Monte Carlo row drawn at the form's short sample count) unmet:
  glasp.spec.unmet() lists each as not measured, the requirement's `block` entry is not
  satisfied, and `glasp check` prints them in the ONE unmet list and, beside it, by row and
  corner. The same figures at every corner of a full run satisfy the block (the control).
- load_spec refuses a row's `forms` that names an unknown form or is empty.
- A `view` entry's extracted view with nothing to show is not satisfied.
- A `fault` entry needs a control row of its gate in the same campaign.
- A listed miss (tests/misses.py) is printed in the unmet list; a garbled miss file stops
  `glasp check` (exit 2, one line).

Summaries, campaigns and misses are written here; the figures are placed from the spec files read
as YAML (never through the code under test); no simulator runs.
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest
import yaml

import glasp.requirements as req_mod
from glasp.cli import main
from glasp.kits import known_kits
from glasp.requirements import evaluate
from glasp.spec import OUT_OF_FORM, SpecError, check, fingerprints, load_spec, unmet

from conftest import ROOT
from misses import listed_miss

# CI's form measures every bench at typical, slow and fast (the item 2); the cross corners
# stay in make flow.
CI_CORNERS = ("typical", "slow", "fast")


def _raw(block: str) -> dict:
    """spec/<block>.yaml read as YAML (not through glasp.spec)."""
    return yaml.safe_load((ROOT / "spec" / f"{block}.yaml").read_text())


def _at_limit(block: str, corners: tuple[str, ...] | None) -> dict:
    """Figures of every row of `block` at its limit, in every view it names, at its corners
    that are in `corners` (None: all of them)."""
    raw = _raw(block)
    figs: dict = {}
    for key, row in raw["rows"].items():
        for view in row.get("views", raw["views"]):
            for c in row["corners"]:
                if corners is None or c in corners:
                    figs.setdefault(view, {}).setdefault(c, {})[key] = float(row["limit"])
    return figs


def _signed_off(block: str, kit: str, form: str, corners: tuple[str, ...] | None) -> dict:
    """A current summary of `block` on `kit` of run form `form`: figures at their limits at
    `corners`, the area at its limit, a drawn layout signed off, cross-checks agreeing."""
    raw = _raw(block)
    return {"kit": kit, "block": block, "figures": _at_limit(block, corners),
            "fingerprints": fingerprints(block), "inputs": {"form": form},
            "area_um2": float(raw["rows"]["area_um2"]["limit"]),
            "layout": {"drawn": True}, "gds": f"{block}.gds", "drc": {"klayout:deck": 0},
            "rings": 0, "lvs": {"tool": "klayout", "verdict": "match", "errors": 0},
            "netlists": {"extracted": {"nominal": "x.spice"}},
            "signoff_state": "passed", "signoff_passed": True,
            "crosschecks_agree": True, "crosscheck_disagreements": []}


def _not_measured_by_ci(block: str) -> dict[str, list[str]]:
    """The binding rows of `block` a run at CI_CORNERS leaves unmeasured, with those corners:
    each corner outside CI_CORNERS."""
    out = {}
    for key, row in _raw(block)["rows"].items():
        if not row["binding"]:
            continue
        left = [c for c in row["corners"] if c not in CI_CORNERS]
        if left:
            out[key] = left
    return out


def _entry(kind: str, **fields) -> dict:
    """A requirement entry as load_requirements returns it, on every kit."""
    return {"id": "e", "kind": kind, "what": "test", "kits": list(known_kits()), "missing": None,
            **fields}


# ------------------------------------------------------------------ item 1: a short run


def test_a_short_run_at_its_limits_leaves_the_rows_it_did_not_measure_unmet():
    """cp from the short form, every measured figure at its limit, signed off: at 43d10b2
    unmet() came back empty and the block entry satisfied while 17 binding rows were not
    measured at some or all corners."""
    spec = load_spec("cp")
    want = _not_measured_by_ci("cp")
    # among them rows of the requirement, a floor and a phase margin at the cross corners
    assert {"mismatch_pct", "deviation_pct", "iup_below_min_pct", "pm_a1_deg"} <= set(want), want
    sums = [_signed_off("cp", k, "short", CI_CORNERS) for k in known_kits()]
    rows = [r for s in sums for r in check(s["figures"], s["kit"], spec, s["area_um2"],
                                           layout_drawn=True, form="short")]
    assert not [r for r in rows if r["status"] == "fail"]
    got = {u["key"]: u["reason"] for u in unmet(rows, spec)}
    assert set(want) <= set(got), sorted(set(want) - set(got))
    for key, corners in want.items():
        assert got[key].startswith("not measured at "), (key, got[key])
        assert all(c in got[key] for c in corners if c not in CI_CORNERS), (key, got[key])
    # and so is every other binding row the run's form left out somewhere (whatever the form)
    assert {r["key"] for r in rows if r["binding"] and r["status"] == OUT_OF_FORM} <= set(got)
    block = _entry("block", block="cp")
    (v,) = evaluate([block], Path("/nonexistent"), sums)
    assert not v["satisfied"] and "binding rows unmet: " in v["reason"], v
    assert all(k in v["reason"] for k in want), v["reason"]


def test_the_same_figures_at_every_corner_of_a_full_run_satisfy_the_block():
    """The control: nothing else in the summary above keeps the block from being met."""
    spec = load_spec("cp")
    sums = [_signed_off("cp", k, "full", None) for k in known_kits()]
    rows = [r for s in sums for r in check(s["figures"], s["kit"], spec, s["area_um2"],
                                           layout_drawn=True, form="full")]
    assert unmet(rows, spec) == []
    (v,) = evaluate([_entry("block", block="cp")], Path("/nonexistent"), sums)
    assert v["satisfied"], v


def test_a_row_entry_never_reads_a_corner_the_runs_form_left_out(tmp_path):
    """A short run's summary carrying a figure at a cross corner (here at its limit): the row
    entry naming that corner is not satisfied, the corner not measured in the short form. At
    43d10b2 the figure was read as measured and the entry satisfied."""
    sums = [_signed_off("cp", k, "short", CI_CORNERS) for k in known_kits()]
    limit = float(_raw("cp")["rows"]["mismatch_pct"]["limit"])
    for s in sums:
        s["figures"]["schematic"]["slow_n_fast_p"] = {"mismatch_pct": limit}
    e = _entry("row", block="cp", row="mismatch_pct", corners=["typical", "slow_n_fast_p"],
               views=["schematic"])
    (v,) = evaluate([e], tmp_path, sums)
    assert not v["satisfied"], v
    assert "not measured at schematic/slow_n_fast_p (not in the short form)" in v["reason"], v
    for s in sums:
        s["inputs"]["form"] = "full"
    assert evaluate([e], tmp_path, sums)[0]["satisfied"]     # the control: a full run's figure


def test_one_corner_missing_from_a_full_run_fails_the_block():
    """A full run missing one figure (slow_n_fast_p of A1's phase margin, schematic, one kit)."""
    sums = [_signed_off("cp", k, "full", None) for k in known_kits()]
    del sums[0]["figures"]["schematic"]["slow_n_fast_p"]["pm_a1_deg"]
    (v,) = evaluate([_entry("block", block="cp")], Path("/nonexistent"), sums)
    assert not v["satisfied"] and v["reason"] == \
        f"binding rows unmet: pm_a1_deg ({sums[0]['kit']})", v


def _write(runs: Path, s: dict) -> None:
    d = runs / s["kit"] / s["block"]
    d.mkdir(parents=True, exist_ok=True)
    (d / "summary.json").write_text(json.dumps(s))


def _sections(out: str) -> tuple[str, str]:
    """(the ONE unmet list, what follows the requirements' count line) of `glasp check`."""
    listed, after = out.split("unmet binding rows:")[1].split(
        "\nrequirements (spec/requirements.yaml)")
    return listed, after


def test_glasp_check_prints_the_unmeasured_binding_rows_in_the_list_and_beside_it(tmp_path,
                                                                                  capsys):
    """At 43d10b2 the rows were printed beside the list only (binding and information rows
    mixed), none of them in the list."""
    for k in known_kits():
        _write(tmp_path, _signed_off("cp", k, "short", CI_CORNERS))
    assert main(["check", "--runs", str(tmp_path)]) == 0
    listed, after = _sections(capsys.readouterr().out)
    want = _not_measured_by_ci("cp")
    in_list = set(re.findall(r"^  cp/(\w+): not measured at ", listed, re.M))
    assert set(want) <= in_list, sorted(set(want) - in_list)
    line = next(ln for ln in listed.splitlines() if ln.startswith("  requirement pump_regulated:"))
    assert "binding rows unmet: " in line and all(k in line for k in want), line
    # beside the list: per block and kit, each binding row with the corners it was not measured at
    for k in known_kits():
        beside = next(ln for ln in after.splitlines() if ln.startswith(f"  cp/{k} ("))
        binding = beside.split("binding rows: ")[1].split("; information rows: ")[0]
        at = {p.split(" at ")[0]: set(p.split(" at ")[1].split(", ")) for p in binding.split("; ")}
        assert set(want) <= set(at) <= in_list, (sorted(set(want) - set(at)),
                                                 sorted(set(at) - in_list))
        for key, corners in want.items():
            assert {c for c in corners if c not in CI_CORNERS} <= at[key], (key, at[key])


# ------------------------------------------------------------------ item 1: forms of a row


def _spec_copy(tmp_path: Path, block: str, key: str, **edit) -> Path:
    raw = _raw(block)
    raw["rows"][key].update(edit)
    path = tmp_path / f"{block}.yaml"
    path.write_text(yaml.safe_dump(raw, sort_keys=False))
    return path


@pytest.mark.parametrize("forms", [["fulll"], [], "full", ["full", "full"], [None], ["full", 1]])
def test_a_mistyped_or_empty_forms_list_is_refused(tmp_path, forms):
    """`forms: [fulll]` on startup_err_pct dropped the row from every run (a figure 500 times
    its limit read "not in form"); an empty list drops it the same way."""
    with pytest.raises(SpecError, match=r"startup_err_pct: forms "):
        load_spec("cp", _spec_copy(tmp_path, "cp", "startup_err_pct", forms=forms))


@pytest.mark.parametrize("forms", [["full"], ["short"], ["short", "full"]])
def test_a_forms_list_of_known_forms_loads(tmp_path, forms):
    spec = load_spec("cp", _spec_copy(tmp_path, "cp", "startup_err_pct", forms=forms))
    assert spec["rows"]["startup_err_pct"]["forms"] == forms


# ------------------------------------------------------------------ item 1: the extracted view


def test_cp_cores_extracted_view_with_nothing_to_show_is_not_satisfied():
    """cp_core's binding rows with corners are all `pending` (they need the PFD): a drawn,
    signed-off full run with every other figure in place has no extracted figure to show. At
    43d10b2 the list of missing figures left pending rows out, came back empty and the view read
    satisfied."""
    pending = [k for k, r in _raw("cp_core")["rows"].items()
               if r["binding"] and r["corners"] and "extracted" in r.get("views", ["extracted"])]
    assert pending and all(_raw("cp_core")["rows"][k].get("pending") for k in pending)
    sums = [_signed_off("cp_core", k, "full", None) for k in known_kits()]
    (v,) = evaluate([_entry("view", block="cp_core", views=["extracted"])], Path("/x"), sums)
    assert not v["satisfied"] and v["reason"].startswith("no extracted figure to show"), v


def test_a_spec_without_a_binding_extracted_row_has_nothing_to_show(monkeypatch):
    spec = load_spec("cp")
    for row in spec["rows"].values():
        row["views"] = ["schematic"]
    monkeypatch.setattr(req_mod, "load_spec", lambda block: copy.deepcopy(spec))
    sums = [_signed_off("cp", k, "full", None) for k in known_kits()]
    (v,) = evaluate([_entry("view", block="cp", views=["extracted"])], Path("/x"), sums)
    assert not v["satisfied"] and v["reason"].startswith("nothing to show"), v


@pytest.mark.parametrize("case", ["every figure", "one missing", "short form"])
def test_the_extracted_view_needs_every_binding_row_at_every_corner(case):
    """cp drawn and signed off: every extracted figure of a full run satisfies the view; one
    missing does not; a short run's figures at CI's corners do not (the cross corners)."""
    form = "short" if case == "short form" else "full"
    sums = [_signed_off("cp", k, form, CI_CORNERS if form == "short" else None)
            for k in known_kits()]
    if case == "one missing":
        del sums[-1]["figures"]["extracted"]["fast_n_slow_p"]["deviation_pct"]
    (v,) = evaluate([_entry("view", block="cp", views=["extracted"])], Path("/x"), sums)
    assert v["satisfied"] == (case == "every figure"), v
    if case == "one missing":
        assert v["reason"].startswith("extracted figures missing at 1 of ") and \
            "deviation_pct/fast_n_slow_p" in v["reason"], v


# ------------------------------------------------------------------ item 1: a fault's control


def _campaign(runs: Path, kit: str, rows: list[dict]) -> None:
    d = runs / kit / "faults" / "cp_core"
    d.mkdir(parents=True, exist_ok=True)
    (d / "campaign.json").write_text(json.dumps(
        {"kit": kit, "block": "cp_core", "fingerprints": fingerprints("cp_core"), "rows": rows}))


RING = {"fault": "layout: M1's guard ring removed", "gate": "ring check: 1 error",
        "caught": True, "evidence": "errors=1"}
RING_CONTROL = {"fault": "control: good layout", "gate": "ring check passes", "caught": True,
                "evidence": "errors=0"}
LVS_CONTROL = {"fault": "control: good layout", "gate": "LVS passes", "caught": True,
               "evidence": "match"}


@pytest.mark.parametrize("controls, satisfied", [([], False), ([LVS_CONTROL], False),
                                                 ([RING_CONTROL], True),
                                                 ([LVS_CONTROL, RING_CONTROL], True)])
def test_a_fault_needs_the_control_of_its_gate_in_the_same_campaign(tmp_path, controls,
                                                                    satisfied):
    """The guard-ring fault caught: without a control row of the ring check (none at all, or
    only LVS's) the entry is not satisfied. At 43d10b2 a campaign with no control row satisfied
    it ("every control caught" is true of none)."""
    for k in known_kits():
        _campaign(tmp_path, k, [RING, *controls])
    e = _entry("fault", block="cp_core", gate="ring check: 1 error", match="guard ring removed")
    (v,) = evaluate([e], tmp_path, [])
    assert v["satisfied"] == satisfied, v
    if not satisfied:
        assert "no control row of the gate 'ring check'" in v["reason"], v


@pytest.mark.parametrize("fault_gate, control_gate", [
    ("spec mismatch_pct fails", "spec mismatch_pct passes"),
    ("spec deviation_pct fails", "spec deviation_pct passes"),
    ("LVS fails", "LVS passes"), ("LVS property error", "LVS passes"),
    ("DRC fails (each deck)", "DRC passes (each deck)"),
    ("ring check: 1 error", "ring check passes"),
    ("DC switch-sense check fails", "DC switch-sense check passes")])
def test_a_fault_gate_and_its_controls_gate_name_one_check(fault_gate, control_gate):
    """The gates glasp/faults.py and the blocks' campaigns write, in pairs."""
    from glasp.requirements import gate_subject

    assert gate_subject(fault_gate) == gate_subject(control_gate)


@pytest.mark.parametrize("a, b", [("spec mismatch_pct fails", "spec deviation_pct passes"),
                                  ("LVS fails", "DRC passes (each deck)"),
                                  ("ring check: 1 error", "LVS passes")])
def test_another_gates_control_is_not_the_faults(a, b):
    from glasp.requirements import gate_subject

    assert gate_subject(a) != gate_subject(b)


# ------------------------------------------------------------------ item 4: listed misses


MISS = ("tests/test_x.py::test_y[sky130]", "the y figure within its limit",
        "sky130 typical: 1.23 % vs 1 %")


def test_a_listed_miss_is_printed_in_the_unmet_list(tmp_path, capsys):
    listed_miss(*MISS, folder=tmp_path / "misses")
    assert main(["check", "--runs", str(tmp_path)]) == 0
    listed, after = _sections(capsys.readouterr().out)
    assert f"  test miss {MISS[0]}: {MISS[1]} ({MISS[2]})" in listed.splitlines()
    assert MISS[0] not in after


def test_two_misses_whose_names_read_alike_both_surface(tmp_path, capsys):
    """`a/b` and `a_b` make the same file-safe name: neither miss may overwrite the other."""
    for name in ("test_z[a/b]", "test_z[a_b]"):
        listed_miss(name, "z holds", f"evidence of {name}", folder=tmp_path / "misses")
    assert main(["check", "--runs", str(tmp_path)]) == 0
    listed, _ = _sections(capsys.readouterr().out)
    for name in ("test_z[a/b]", "test_z[a_b]"):
        assert f"  test miss {name}: z holds (evidence of {name})" in listed.splitlines()


def test_a_miss_without_evidence_is_not_written(tmp_path):
    with pytest.raises(ValueError, match="evidence"):
        listed_miss(MISS[0], MISS[1], " ", folder=tmp_path / "misses")
    assert not (tmp_path / "misses").exists()


GARBLED_MISSES = {   # what: how the misses folder is garbled
    "not JSON": lambda d: (d / "m.json").write_text('{"test": "t", "what'),
    "a list": lambda d: (d / "m.json").write_text(json.dumps(list(MISS))),
    "no evidence": lambda d: (d / "m.json").write_text(json.dumps({"test": "t", "what": "w"})),
    "an empty test": lambda d: (d / "m.json").write_text(
        json.dumps({"test": "", "what": "w", "evidence": "e"})),
    "what not text": lambda d: (d / "m.json").write_text(
        json.dumps({"test": "t", "what": 1, "evidence": "e"})),
    "an extra field": lambda d: (d / "m.json").write_text(
        json.dumps({"test": "t", "what": "w", "evidence": "e", "ok": True})),
    "a half-written miss": lambda d: (d / ".m.json.tmp").write_text('{"test": "t"'),
    "another file": lambda d: (d / "m.txt").write_text("t: w (e)\n"),
    "a folder": lambda d: (d / "m.json").mkdir(),
}


@pytest.mark.parametrize("what", list(GARBLED_MISSES))
def test_a_garbled_miss_file_stops_glasp_check(tmp_path, capsys, what):
    """Beside a good miss, one entry of the misses folder that is no miss: `glasp check` prints
    no list, one line naming the file, exit 2."""
    listed_miss(*MISS, folder=tmp_path / "misses")
    GARBLED_MISSES[what](tmp_path / "misses")
    assert main(["check", "--runs", str(tmp_path)]) == 2
    cap = capsys.readouterr()
    lines = [ln for ln in cap.err.splitlines() if ln.strip()]
    assert len(lines) == 1 and "not a listed miss" in lines[0], cap.err
    assert "unmet" not in cap.out, cap.out


def test_a_misses_path_that_is_a_file_stops_glasp_check(tmp_path, capsys):
    (tmp_path / "misses").write_text("test miss t: w (e)\n")
    assert main(["check", "--runs", str(tmp_path)]) == 2
    assert "not a folder of listed misses" in capsys.readouterr().err
