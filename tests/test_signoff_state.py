"""What a run's summary says it signed off, with every tool replaced by an instant stand-in
(no simulator, no DRC or LVS tool): a drawn block whose sign-off steps pass is `passed` and
takes the run's place; one failing step makes it `failed`, leaves it in `<target>.failed`, keeps
the last good run and puts it in `glasp check`'s unmet list; no state of a run that was not
signed off reads as a pass."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

import glasp.flow as flow_mod
from glasp.cells import cp_core
from glasp.cli import main
from glasp.flow import FAILED, NOT_SIGNED, PASSED, run_flow, run_folders
from glasp.signoff.result import SignoffResult
from glasp.spec import load_runs, load_spec

from conftest import RUNS

OUT = RUNS / "signoff_state"
SPEC = load_spec("cp_core")


def _passing(row: dict) -> float:
    return float(row["limit"]) * (0.5 if row["side"] == "max" else 2.0)


def _result(step: str, ok: bool) -> SignoffResult:
    return SignoffResult(step=step, tool="stand-in", deck=step, passed=ok, errors=0 if ok else 1,
                         report="-", cause="" if ok else f"{step} stand-in failed")


@pytest.fixture
def stand_ins(monkeypatch):
    """cp_core at its default sizes, each bench an instant passing figure, each sign-off step
    an instant result whose verdict `verdicts[step]` sets (default: pass)."""
    verdicts = {"drc": True, "lvs": True, "rings": True}

    def bench(name: str):
        def run(kit, netlist, corner, run_dir, inp):
            return {k: _passing(r) for k, r in SPEC["rows"].items() if r.get("bench") == name}
        return run

    def extract(kit, gds, top, run_dir, rc, variants=()):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "x.spice").write_text("* stand-in\n")
        return run_dir / "x.spice"

    monkeypatch.setattr(cp_core, "size",
                        lambda kit, inp, run_dir: (cp_core.default_sizes(kit), "defaults\n"))
    monkeypatch.setattr(cp_core, "BENCHES", {n: bench(n) for n in cp_core.BENCHES})
    monkeypatch.setattr(cp_core, "crosschecks", lambda kit, inp, sizes, results: {})
    monkeypatch.setattr(cp_core, "CROSSCHECKS", {}, raising=False)    # none declared here
    monkeypatch.setattr(flow_mod, "drc_job", lambda kit, gds, top, d: [_result("drc", verdicts["drc"])])
    monkeypatch.setattr(flow_mod, "lvs_job", lambda kit, gds, top, c, d, pins: _result("lvs", verdicts["lvs"]))
    monkeypatch.setattr(flow_mod, "rings_job", lambda kit, gds, top: _result("rings", verdicts["rings"]))
    monkeypatch.setattr(flow_mod, "extract_job", extract)
    import glasp.signoff.extract as ex
    monkeypatch.setattr(ex, "pex_settings", lambda p: {})
    return verdicts


def _unmet(root: Path) -> list[dict]:
    _, not_run = load_runs(root, kits=("sky130",), blocks=("cp_core",))
    return not_run


@pytest.mark.parametrize("step", ["drc", "lvs", "rings"])
def test_one_failing_signoff_step_fails_the_run_and_keeps_the_last_good_one(stand_ins, step,
                                                                          capsys):
    root = OUT / step
    out = root / "sky130" / "cp_core"
    good = run_flow("sky130", "cp_core", out, jobs=1)
    assert (good["signoff_state"], good["signoff_passed"]) == (PASSED, True)
    assert json.loads((out / "summary.json").read_text()) == good
    assert not [u for u in _unmet(root) if "sign-off" in u["reason"]]
    assert "sign-off PASS" in capsys.readouterr().out
    # the same run with one step failing
    stand_ins[step] = False
    bad = run_flow("sky130", "cp_core", out, jobs=1)
    assert (bad["signoff_state"], bad["signoff_passed"]) == (FAILED, False)
    assert json.loads((out / "summary.json").read_text()) == good       # the last good run
    assert json.loads((run_folders(out)[1] / "summary.json").read_text()) == bad
    assert "sign-off FAIL" in capsys.readouterr().out
    assert main(["flow", "--kit", "sky130", "--block", "cp_core", "--out", str(out), "-j", "1"]) == 1
    # what `glasp check` reads: a summary whose sign-off failed is unmet (planted in place)
    (out / "summary.json").write_text(json.dumps(bad))
    assert [u for u in _unmet(root) if u["reason"].startswith(f"sign-off {FAILED}")]


def test_no_state_of_an_unsigned_run_reads_as_a_pass():
    assert "pass" not in NOT_SIGNED.lower() and "pass" not in FAILED
    assert len({PASSED, FAILED, NOT_SIGNED}) == 3


@pytest.mark.parametrize("edit,why", [
    (lambda s: s.pop("signoff_state"), "no sign-off state"),
    (lambda s: s.pop("crosschecks_agree"), "no sign-off state"),
    (lambda s: s.update(signoff_passed=False), "sign-off passed"),
    (lambda s: s.update(signoff_state=NOT_SIGNED, signoff_passed=False), "sign-off not run"),
    (lambda s: s.update(crosschecks_agree=False, crosscheck_disagreements=["x off"]),
     "cross-checks disagree (1): x off"),
])
def test_check_lists_a_summary_that_is_not_signed_off(stand_ins, edit, why, request):
    """A drawn block's current summary with its state missing, its flag and state at odds, its
    state `not run`, or a cross-check disagreeing: each is one unmet entry naming it."""
    root = OUT / "garbled" / request.node.callspec.id       # each case its own run folder
    out = root / "sky130" / "cp_core"
    s = run_flow("sky130", "cp_core", out, jobs=1)
    assert not _unmet(root)
    edit(s)
    (out / "summary.json").write_text(json.dumps(s))
    assert any(why in u["reason"] for u in _unmet(root)), _unmet(root)
