"""The command line as a new user meets it: sign-off on any GDS (good, broken, renamed, not a GDS),
the spec check on every kind of runs folder, and bad flow inputs: one line, exit 2, no traceback,
and the last good run untouched."""
from __future__ import annotations

import hashlib
import json
import shutil
from pathlib import Path

import gdstk
import pytest

from glasp.cells import BLOCKS, cp_core
from glasp.circuit import subckt
from glasp.cli import main
from glasp.faults import fault_gds
from glasp.kits import known_kits, load_kit
from glasp.spec import fingerprints

from conftest import RUNS, flow_group, planted, says_planted

OUT = RUNS / "cli"


def _one_line_exit_2(capsys, argv: list[str]) -> str:
    """Run the CLI, expect exit 2 with exactly one `glasp: ...` line on stderr; return it."""
    assert main(argv) == 2
    err = capsys.readouterr().err
    lines = [ln for ln in err.splitlines() if ln.strip() and not ln.startswith("[glasp ")]
    assert len(lines) == 1 and lines[0].startswith("glasp: "), err
    assert "Traceback" not in err
    return lines[0]


@pytest.fixture(scope="module")
def good_gds():
    kit = load_kit("sky130")
    return fault_gds(kit, "cp_core", cp_core.default_sizes(kit), OUT / "good" / "cp_core.gds")


def _lvs_netlist(name: str) -> Path:
    """The LVS netlist of the default sizes, as a user would hand it in with --netlist."""
    kit = load_kit("sky130")
    path = OUT / "netlists" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt(kit, cp_core.schematic(kit, cp_core.default_sizes(kit)), "lvs"))
    return path


def test_signoff_fails_broken_gds_against_a_given_netlist(capsys):
    kit = load_kit("sky130")
    bad = fault_gds(kit, "cp_core", cp_core.default_sizes(kit), OUT / "short" / "cp_core.gds",
                    fault="short")
    assert main(["signoff", "--kit", "sky130", "--gds", str(bad), "--netlist",
                 str(_lvs_netlist("cp_core.spice")), "--out", str(OUT / "short" / "signoff")]) == 1
    printed = capsys.readouterr().out
    assert any(ln.startswith("lvs") and "FAIL" in ln for ln in printed.splitlines()), printed


def test_signoff_of_a_renamed_cell_in_a_fresh_clone(good_gds, capsys):
    """The good layout with its top cell renamed (gdstk, in this test): without --top it is refused in one
    line; with --top it passes every gate, with no sizing.json anywhere (the LVS reference comes
    from the block's default sizes)."""
    lib = gdstk.read_gds(str(good_gds))
    next(c for c in lib.cells if c.name == "cp_core").name = "pump_renamed"
    renamed = OUT / "renamed" / "pump.gds"
    renamed.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(renamed))
    line = _one_line_exit_2(capsys, ["signoff", "--kit", "sky130", "--gds", str(renamed)])
    assert "no cell 'cp_core'" in line and "--top" in line
    out = OUT / "renamed" / "signoff"
    assert main(["signoff", "--kit", "sky130", "--gds", str(renamed), "--top", "pump_renamed",
                 "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    gates = len(load_kit("sky130").data["signoff"]["drc"]) + 2     # DRC decks, LVS, rings
    assert "FAIL" not in printed and printed.count("PASS") == gates, printed
    assert not list(out.rglob("sizing.json"))


@pytest.mark.parametrize("kind", ["missing", "empty", "text", "cut"])
def test_signoff_on_a_file_that_is_no_gds(kind, good_gds, capsys):
    path = OUT / "bad_gds" / f"{kind}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    if kind == "empty":
        path.write_bytes(b"")
    elif kind == "text":
        path.write_text("this is not a layout\n")
    elif kind == "cut":
        path.write_bytes(good_gds.read_bytes()[:200])
    line = _one_line_exit_2(capsys, ["signoff", "--kit", "sky130", "--gds", str(path)])
    assert str(path) in line


def renamed_netlist(text: str) -> str:
    """An LVS netlist `text` with cp_core renamed other_cell, behind a first line that says it
    is a deliberate test bug."""
    return planted("tests/test_cli.py", "cp_core renamed other_cell (no .subckt cp_core)",
                   text.replace("cp_core", "other_cell"), "*")


def test_the_planted_netlist_says_so_on_its_first_line():
    text = renamed_netlist(".subckt cp_core A B\n.ends cp_core\n")
    assert says_planted(text, "*") and "cp_core" not in text.split("\n", 1)[1]


def test_signoff_netlist_without_the_top_subckt(good_gds, capsys):
    other = _lvs_netlist("other.spice")
    other.write_text(renamed_netlist(other.read_text()))
    line = _one_line_exit_2(capsys, ["signoff", "--kit", "sky130", "--gds", str(good_gds),
                                     "--netlist", str(other)])
    assert "no .subckt cp_core" in line
    line = _one_line_exit_2(capsys, ["signoff", "--kit", "sky130", "--gds", str(good_gds),
                                     "--netlist", str(OUT / "no_such.spice")])
    assert "no such file" in line


def test_unknown_kit_exits_with_nokit(capsys):
    line = _one_line_exit_2(capsys, ["signoff", "--kit", "nokit", "--gds", "x.gds"])
    assert "nokit" in line and all(k in line for k in known_kits())


def test_unknown_block_names_the_known_ones(capsys):
    line = _one_line_exit_2(capsys, ["flow", "--kit", "sg13g2", "--block", "nosuchblock",
                                     "--out", str(OUT / "nosuchblock")])
    assert "nosuchblock" in line and all(b in line for b in BLOCKS)
    assert not (OUT / "nosuchblock").exists()


@pytest.mark.parametrize("argv", [["--kit", "nokit"], ["--kit", "sky130", "--block", "nosuchblock"]])
def test_faults_on_an_unknown_kit_or_block(argv, capsys):
    out = OUT / "faults_bad"
    shutil.rmtree(out, ignore_errors=True)
    line = _one_line_exit_2(capsys, ["faults", *argv, "--out", str(out)])
    assert argv[-1] in line and not out.exists()


def test_out_pointing_at_a_regular_file(capsys):
    f = OUT / "a_file"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("keep me\n")
    line = _one_line_exit_2(capsys, ["flow", "--kit", "sg13g2", "--out", str(f)])
    assert str(f) in line and f.read_text() == "keep me\n"


# ------------------------------------------------------------------ glasp check


def _summary(kit: str, prints: dict | None = None) -> dict:
    figs = {"typical": {"mismatch_pct": 0.5, "deviation_pct": 6.0, "mc_3sigma_pct": 1.0}}
    return {"kit": kit, "block": "cp_core", "figures": {"schematic": figs, "extracted": figs},
            "area_um2": 100.0, "signoff_passed": True, "signoff_state": "passed",
            "crosschecks_agree": True, "crosscheck_disagreements": [],
            "fingerprints": prints or fingerprints("cp_core")}


def _write(root: Path, kit: str, s: dict | str) -> None:
    d = root / kit / "cp_core"
    d.mkdir(parents=True, exist_ok=True)
    (d / "summary.json").write_text(s if isinstance(s, str) else json.dumps(s))


def test_check_prints_table_and_one_unmet_list(tmp_path, capsys):
    for k in known_kits():
        _write(tmp_path, k, _summary(k))
    assert main(["check", "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("unmet binding rows") == 1
    unmet = out.split("unmet binding rows")[1]
    assert "deviation_pct" in unmet and "inl_ps: not measured yet" in unmet
    # every kit's cp_core summary is there; only the blocks given no summary are "not run"
    not_run = [ln for ln in unmet.splitlines() if "not run" in ln]
    assert not_run and not any(ln.strip().startswith("cp_core/") for ln in not_run), not_run


def test_check_names_a_kit_without_a_run(tmp_path, capsys):
    _write(tmp_path, "sky130", _summary("sky130"))
    assert main(["check", "--runs", str(tmp_path)]) == 0
    unmet = capsys.readouterr().out.split("unmet binding rows")[1]
    assert "cp_core/sg13g2: not run" in unmet and "cp_core/sky130: not run" not in unmet


def test_check_on_an_empty_folder_names_every_kit(tmp_path, capsys):
    assert main(["check", "--runs", str(tmp_path)]) == 0
    unmet = capsys.readouterr().out.split("unmet binding rows")[1]
    for k in known_kits():
        assert f"cp_core/{k}: not run" in unmet


def test_check_treats_a_summary_of_another_spec_or_code_as_not_run(tmp_path, capsys):
    now = fingerprints("cp_core")
    _write(tmp_path, "sky130", _summary("sky130", dict(now, code="0" * 64)))
    _write(tmp_path, "sg13g2", _summary("sg13g2", dict(now, spec="0" * 64)))
    assert main(["check", "--runs", str(tmp_path)]) == 0
    unmet = capsys.readouterr().out.split("unmet binding rows")[1]
    assert "cp_core/sky130: not run at this code" in unmet
    assert "cp_core/sg13g2: not run at this spec" in unmet


def test_check_on_a_missing_folder_or_a_corrupt_summary(tmp_path, capsys):
    line = _one_line_exit_2(capsys, ["check", "--runs", str(tmp_path / "nothing")])
    assert "does not exist" in line
    _write(tmp_path, "sky130", '{"kit": "sky130", "figu')
    line = _one_line_exit_2(capsys, ["check", "--runs", str(tmp_path)])
    assert "corrupt" in line and "sky130" in line


# ------------------------------------------------------------------ bad flow inputs


def _tree_digest(root: Path) -> dict[str, str]:
    return {p.relative_to(root).as_posix(): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(root.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("bad", [["--i-ua", "0"], ["--i-ua", "-100"], ["--l-nm", "100"],
                                 ["--window-v", "0.9"]])
def test_flow_input_errors_stop_before_any_file(bad, capsys):
    out = OUT / "bad_input" / "cp_core"
    shutil.rmtree(out.parent, ignore_errors=True)
    _one_line_exit_2(capsys, ["flow", "--kit", "sg13g2", "--out", str(out), *bad])
    assert not out.parent.exists()


@pytest.mark.xdist_group(flow_group("sg13g2", "cp_core"))
@pytest.mark.parametrize("i_ua", ["1e6", "0.001"])
def test_sizing_that_cannot_settle_keeps_the_last_good_run(i_ua, flow_sg13g2, capsys):
    """Into the folder of the session's good run: exit 2, one line naming the failed folder,
    every file of the good run byte-identical."""
    kit, out, _ = flow_sg13g2
    before = _tree_digest(out)
    line = _one_line_exit_2(capsys, ["flow", "--kit", kit, "--out", str(out), "--i-ua", i_ua])
    failed = out.with_name(out.name + ".failed")
    assert str(failed) in line and failed.is_dir()
    assert _tree_digest(out) == before
