"""LVS of cp_core on each kit with the real tools: the good layout matches; planted faults fail.

Faults are drawn by the layout generator (layout only, the schematic stays good):
MN1 width doubled (a property error), OUT opened, UPB shorted to VBP, and MN1 just past /
just inside the kit's LVS width tolerance.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from glasp.cells import cp_core
from glasp.kits import load_kit
from glasp.runner import ToolMissing
from glasp.signoff.lvs import lvs_width_tolerance, run_lvs, tolerance_widths_nm

from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "lvs"
KITS = ["sky130", "sg13g2"]




def lvs(kit, tag: str, **kw):
    sz = sizes(kit)
    out = RUNS / kit.name / tag
    gds = cp_core.write_gds(kit, sz, out / f"{cp_core.NAME}.gds", **kw)
    return run_lvs(kit, gds, cp_core.NAME, cp_core.schematic(kit, sz), out / "lvs")


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


def test_good_layout_matches(kit):
    r = lvs(kit, "good")
    assert r.passed and r.errors == 0, r.details
    assert r.step == "lvs" and Path(r.report).is_file()
    d = r.details
    assert d["property_errors"] == 0
    assert not d["pins"]["set_difference"] and not d["pins"]["unmatched"]
    assert sorted(d["pins"]["schematic"]) == sorted(cp_core.PINS)
    models = {str(kit.device(k)["model"]).lower() for k in ("nmos", "pmos", "mim")}
    counts = {k.lower(): v for k, v in d["devices"].items()}
    assert set(counts) == models
    assert all(a == b and a > 0 for a, b in counts.values()), counts


def test_mn1_doubled_width_is_a_property_error(kit):
    w = sizes(kit).n_mirror.w_nm
    r = lvs(kit, "mn1_w_x2", mn1_w_nm=2 * w)
    assert not r.passed and r.errors >= 1
    assert r.details["property_errors"] >= 1, r.details
    mism = r.details["property_mismatches"]
    assert any("MN1" in str(m["schematic"]) for m in mism), mism
    # the connectivity is right: the only fault is the size
    assert not r.details["pins"]["set_difference"]


@pytest.mark.parametrize("fault", ["out_open", "upb_vbp_short"])
def test_connectivity_faults_fail(kit, fault):
    r = lvs(kit, fault, fault=fault)
    assert not r.passed and r.errors >= 1, r.details
    assert r.details["property_errors"] == 0
    text = str(r.details.get("bad_nets")) + str(r.details["pins"])
    net = "OUT" if fault == "out_open" else "VBP"
    assert net in text, r.details


def test_width_tolerance_edges(kit):
    """Just inside the kit's tolerance matches; one step past it is a property error."""
    mn = sizes(kit).n_mirror
    inside, past = tolerance_widths_nm(kit, mn.w_nm, kit.grid_nm * mn.nf)
    assert past - mn.w_nm > lvs_width_tolerance(kit) * mn.w_nm
    r_in = lvs(kit, f"mn1_w_{inside}", mn1_w_nm=inside)
    r_past = lvs(kit, f"mn1_w_{past}", mn1_w_nm=past)
    assert r_in.passed, r_in.details
    assert not r_past.passed and r_past.details["property_errors"] >= 1, r_past.details


def test_missing_tool_raises(kit, monkeypatch, tmp_path):
    sz = sizes(kit)
    gds = cp_core.write_gds(kit, sz, tmp_path / "cp_core.gds")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolMissing):
        run_lvs(kit, gds, cp_core.NAME, cp_core.schematic(kit, sz), tmp_path / "lvs")
