"""Planted faults: each is a copy of the good design with one fault; its gate must catch it, and
every gate passes its controls (the good design, cases just inside a limit) in the same run.

Besides the campaign's own verdicts, the sizing rows are re-read from the bench's raw sweeps and
the spec file, and the DRC count-of-one from the KLayout report, by a second method here."""
from __future__ import annotations

from pathlib import Path

import klayout.rdb as rdb
import numpy as np
import pytest
import yaml

from glasp.cells import cp_core
from glasp.faults import print_campaign, run_campaign
from glasp.kits import load_kit

from conftest import ROOT, RUNS, kit_params

BAND = 0.2   # a sizing case must land within 20 % of the limit, on its side


def _deviation_pct(run_dir: Path, i_ua: float) -> float:
    """max | |I| - i_ua | / i_ua over both raw sweeps (up.dat, dn.dat: column 2 is i(VOUT) in A)."""
    devs = []
    for name in ("up.dat", "dn.dat"):
        i = np.abs(np.loadtxt(Path(run_dir) / name, skiprows=1)[:, 1]) * 1e6
        devs.append(np.max(np.abs(i - i_ua)) / i_ua * 100)
    return float(max(devs))


def _items(report: str) -> int:
    db = rdb.ReportDatabase("check")
    db.load(report)
    return sum(1 for _ in db.each_item())


@pytest.mark.parametrize("kit", kit_params("faults"))
def test_every_planted_fault_is_caught(kit, capsys):
    """One campaign a kit (the costly part), checked three ways below."""
    rows = run_campaign(kit, RUNS / "faults" / kit, sizes=cp_core.default_sizes(load_kit(kit)))
    printed = (RUNS / "faults" / kit / "campaign.txt").read_text().splitlines()
    assert len(printed) == len(rows) and all(ln.startswith(kit) for ln in printed)
    with capsys.disabled():
        print()
        print_campaign(rows)
    gates = [r["gate"] for r in rows]
    # every gate kind is exercised, with a control that passes and a fault that fails
    for kind in ("spec deviation_pct", "LVS", "DRC", "ring check"):
        assert any(g.startswith(kind) and "pass" in g for g in gates), kind
        assert any(g.startswith(kind) and "pass" not in g for g in gates), kind
    # each side of the LVS width tolerance, just inside and just past
    for side in ("wider", "narrower"):
        for case in ("inside", "past"):
            assert any(f"just {case} LVS width" in r["fault"] and f"layout {side}" in r["fault"]
                       for r in rows), (side, case)
    assert sum(r["fault"].startswith("control") for r in rows) >= 8
    missed = [r for r in rows if not r["caught"]]
    assert not missed, missed
    _check_sizing_rows(rows)
    _check_drc_count(rows)


def _check_sizing_rows(rows: list[dict]) -> None:
    """From the raw sweeps and spec/spec.yaml: past cases a little over the limit, controls a
    little under it, each matching the bench's own figure."""
    spec = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    limit = float(spec["rows"]["deviation_pct"]["limit"])
    sizing = [r for r in rows if r["gate"].startswith("spec deviation_pct")]
    assert len(sizing) == 4
    for r in sizing:
        dev = _deviation_pct(Path(r["data"]["run_dir"]), r["data"]["i_ua"])
        assert dev == pytest.approx(r["data"]["value"], rel=1e-6), r
        if r["fault"].startswith("control"):
            assert limit * (1 - BAND) <= dev <= limit, r
        else:
            assert limit < dev <= limit * (1 + BAND), r


def _check_drc_count(rows: list[dict]) -> None:
    """The KLayout reports, read here: the good layout has no item, the spacing fault one."""
    (row,) = [r for r in rows if r["gate"] == "DRC count == 1"]
    assert row["data"]["reports"]
    assert [_items(p) for p in row["data"]["reports"]] == [1] * len(row["data"]["reports"])
    lyrdb = [p for p in row["data"]["good_reports"] if p.endswith(".lyrdb")]
    assert lyrdb and [_items(p) for p in lyrdb] == [0] * len(lyrdb)
