"""The command line: signoff on any GDS (good and hand-broken), check, unknown kit."""
import json
import shutil
from pathlib import Path

import pytest

from glasp.cells import cp_core
from glasp.cli import main
from glasp.kits import load_kit

HERE = Path(__file__).resolve().parent
RUNS = HERE.parent / "runs" / "test" / "cli"


def _sizing(kit: str, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    path = out / "sizing.json"
    shutil.copy(HERE / "cases" / f"cp_core_sizes_{kit}.json", path)
    return path


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_signoff_passes_good_and_fails_broken_gds(kit, capsys):
    k = load_kit(kit)
    out = RUNS / kit
    sizing = _sizing(kit, out)
    from glasp.sizing.cp_core import load_sizing
    sz = load_sizing(sizing)
    good = cp_core.write_gds(k, sz, out / "good" / "cp_core.gds")
    assert main(["signoff", "--kit", kit, "--gds", str(good), "--sizing", str(sizing),
                 "--out", str(out / "good")]) == 0
    assert "FAIL" not in capsys.readouterr().out
    bad = cp_core.write_gds(k, sz, out / "short" / "cp_core.gds", fault="upb_vbp_short")
    assert main(["signoff", "--kit", kit, "--gds", str(bad), "--sizing", str(sizing),
                 "--out", str(out / "short")]) == 1
    printed = capsys.readouterr().out
    assert "lvs" in printed and "FAIL" in printed


def test_unknown_kit_exits_with_nokit(capsys):
    assert main(["signoff", "--kit", "nokit", "--gds", "x.gds"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_check_prints_table_and_one_unmet_list(tmp_path, capsys):
    run = tmp_path / "sky130" / "cp_core"
    run.mkdir(parents=True)
    figs = {"typical": {"mismatch_pct": 0.5, "deviation_pct": 6.0, "mc_3sigma_pct": 1.0}}
    (run / "summary.json").write_text(json.dumps(
        {"kit": "sky130", "figures": {"schematic": figs, "extracted": figs}, "area_um2": 100.0}))
    assert main(["check", "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("unmet binding rows") == 1
    assert "deviation_pct" in out.split("unmet binding rows")[1]
    assert "inl_ps: not measured yet" in out


@pytest.mark.parametrize("bad", [["--i-ua", "0"], ["--i-ua", "-100"], ["--l-nm", "100"],
                                 ["--window-v", "0.9"]])
def test_flow_bad_input_stops_clearly_and_keeps_last_good(bad, capsys):
    out = RUNS / "bad_input" / "sky130"
    good = _sizing("sky130", out)
    before = good.read_bytes()
    assert main(["flow", "--kit", "sky130", "--out", str(out), *bad]) == 2
    last = capsys.readouterr().err.strip().splitlines()[-1]
    assert last.startswith("glasp: ") and len(last) > 20, last
    assert good.read_bytes() == before
    assert not (out / "summary.json").exists()
