"""DRC of cp_core with the real tools on every deck of each kit: the good layout is clean,
the planted metal-spacing fault is caught, a missing tool is an error (never a pass)."""
from __future__ import annotations

from pathlib import Path

import pytest

from glasp.cells import cp_core
from glasp.kits import load_kit
from glasp.runner import ToolMissing
from glasp.signoff.drc import lyrdb_counts, magic_counts, run_drc

from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "drc"
KITS = ["sky130", "sg13g2"]




@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


def drc(kit, tag: str, **kw):
    out = RUNS / kit.name / tag
    gds = cp_core.write_gds(kit, sizes(kit), out / f"{cp_core.NAME}.gds", **kw)
    return run_drc(kit, gds, cp_core.NAME, out / "drc")


def test_good_layout_is_clean_on_every_deck(kit):
    res = drc(kit, "good")
    assert len(res) == len(kit.data["signoff"]["drc"])
    for r in res:
        assert Path(r.report).is_file()
        assert r.errors == 0 and r.passed, (r.tool, r.deck, r.details)


def test_metal_spacing_fault_is_caught(kit):
    res = drc(kit, "metal_spacing", fault="metal_spacing")
    bus = kit.data["layout"]["bus"]
    space = kit.rules[f"{bus}_space"].rule_id
    klayout = [r for r in res if r.tool == "klayout"][0]
    assert not klayout.passed and klayout.errors >= 1
    assert any(space in rule for rule in klayout.details["rules"]), klayout.details
    for r in res:
        assert r.errors >= 1 and not r.passed, (r.tool, r.details)


def test_missing_tool_is_an_error(kit, tmp_path, monkeypatch):
    gds = cp_core.write_gds(kit, sizes(kit), tmp_path / "c.gds")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "empty" / "python3"))
    with pytest.raises(ToolMissing):
        run_drc(kit, gds, cp_core.NAME, tmp_path / "drc")


def test_report_parsers(tmp_path):
    """Counts come from the reports: items in a .lyrdb, boxes in the Magic listing."""
    rdb = tmp_path / "r.lyrdb"
    rdb.write_text("<report-database><categories/><items>"
                   "<item><category>'m2.2'</category></item><item><category>'m2.2'</category></item>"
                   "<item><category>'via.2'</category></item></items></report-database>")
    assert lyrdb_counts(rdb) == {"m2.2": 2, "via.2": 1}
    lst = tmp_path / "m.txt"
    lst.write_text("3\tMetal2 spacing < 0.14um (met2.2)\nTOTAL\t3\n")
    assert magic_counts(lst) == {"Metal2 spacing < 0.14um (met2.2)": 3}
    lst.write_text("3\tMetal2 spacing < 0.14um (met2.2)\n")
    with pytest.raises(RuntimeError):
        magic_counts(lst)
    with pytest.raises(RuntimeError):
        lyrdb_counts(tmp_path / "missing.lyrdb")
