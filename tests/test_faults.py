"""Planted faults: each is a copy of the good design with one fault; its gate must catch it."""
from pathlib import Path

import pytest

from glasp.faults import print_campaign, run_campaign

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_planted_fault_is_caught(kit, capsys):
    rows = run_campaign(kit, RUNS / kit / "faults")
    with capsys.disabled():
        print()
        print_campaign(rows)
    faults = {r["fault"] for r in rows}
    assert any("sizing" in f for f in faults)
    assert sum(r["gate"].startswith("LVS") for r in rows) >= 5
    missed = [r for r in rows if not r["caught"]]
    assert not missed, missed
