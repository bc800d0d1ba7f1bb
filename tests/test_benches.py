"""ngspice benches on cp_core: DC at every spec corner, charge cross-check, Monte Carlo, corners.

The pump is built from sizes in tests/cases (written by glasp.sizing for each kit), so these
tests do not depend on a sizing run.
"""
import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from glasp.benches.charge import check_tstop, crosscheck, run_charge
from glasp.benches.corners import check_sections
from glasp.benches.dc import run_dc
from glasp.benches.mc import run_mc
from glasp.benches.ngspice import BenchError
from glasp.cells import cp_core
from glasp.circuit import subckt
from glasp.kits import load_kit
from glasp.sizing.types import CpCoreSizes
from glasp.spec import load_spec

HERE = Path(__file__).resolve().parent
RUNS = HERE.parent / "runs" / "test" / "benches"
KITS = ("sky130", "sg13g2")


def _netlist(kit, out: Path) -> Path:
    sz = CpCoreSizes.from_json(json.loads((HERE / "cases" / f"cp_core_sizes_{kit.name}.json").read_text()))
    out.mkdir(parents=True, exist_ok=True)
    net = out / "cp_core.spice"
    net.write_text(subckt(kit, cp_core.schematic(kit, sz), "sim"))
    return net


@pytest.fixture(scope="module", params=KITS)
def benches(request):
    kit = load_kit(request.param)
    out = RUNS / kit.name
    net = _netlist(kit, out)
    dc = {c: run_dc(kit, net, c, out / "dc" / c) for c in kit.corners}
    charge = run_charge(kit, net, "typical", out / "charge" / "typical")
    return kit, out, net, dc, charge


def test_bench_records_equal_the_spec_corners(benches):
    kit, _, _, dc, charge = benches
    spec = load_spec()
    assert set(dc) == set(spec["corners"])
    for name, res in list(dc.items()) + [("typical", charge)]:
        sc = spec["corners"][name]
        section = next(s for s in kit.data["corners"].values()
                       if (s["nmos"], s["pmos"]) == (sc["nmos"], sc["pmos"]))
        assert res["kit"] == kit.name and res["corner"] == name
        assert res["mos_section"] == section["mos"]
        assert (res["nmos_process"], res["pmos_process"]) == (sc["nmos"], sc["pmos"])
        assert res["supply_v"] == pytest.approx(kit.supply_v * sc["supply_scale"], abs=1e-9)
        assert res["temp_c"] == sc["temp_c"]
        assert res["sim_temp_c"] == pytest.approx(sc["temp_c"], abs=1e-6)
        assert res["rc"] == sc["rc"]
    for res in dc.values():
        assert res["sim_supply_v"] == pytest.approx(res["supply_v"], abs=1e-9)
        assert res["window_lo_v"] == pytest.approx(kit.window_v)
        assert res["window_hi_v"] == pytest.approx(res["supply_v"] - kit.window_v)


def test_dc_currents_plausible(benches):
    _, _, _, dc, _ = benches
    for corner, res in dc.items():
        for k in ("iup_ua", "idn_ua"):
            i = np.array(res[k])
            assert np.all((i > 80) & (i < 120)), (corner, k, i.min(), i.max())
        assert 0 <= res["mismatch_pct"] < 25 and 0 <= res["deviation_pct"] < 20
        # The figures are what the sweep says.
        iup, idn = np.array(res["iup_ua"]), np.array(res["idn_ua"])
        mm = np.max(np.abs(iup - idn) / ((iup + idn) / 2)) * 100
        assert res["mismatch_pct"] == pytest.approx(mm)


def test_charge_crosscheck_agrees_with_dc(benches):
    _, _, _, dc, charge = benches
    assert crosscheck(dc["typical"], charge) == []
    for p in ("lo", "mid", "hi"):
        assert charge["points"][p]["q_fixed_up_fc"] != 0.0
    assert charge["t_end_s"] >= charge["tstop_s"]


def test_crosscheck_fails_on_planted_factor_two(benches):
    _, _, _, dc, charge = benches
    for key in ("iup_ua", "idn_ua"):
        bad = copy.deepcopy(charge)
        for p in bad["points"].values():
            p[key] *= 2
            p["mismatch_signed_pct"] = 100 * (p["iup_ua"] - p["idn_ua"]) / ((p["iup_ua"] + p["idn_ua"]) / 2)
        assert crosscheck(dc["typical"], bad), key


def test_crosscheck_fails_on_swapped_up_down_sense(benches):
    _, _, _, dc, charge = benches
    bad = copy.deepcopy(charge)
    for p in bad["points"].values():
        p["iup_ua"], p["idn_ua"] = p["idn_ua"], p["iup_ua"]
        p["mismatch_signed_pct"] = -p["mismatch_signed_pct"]
    assert any("signed mismatch" in m for m in crosscheck(dc["typical"], bad))
    neg = copy.deepcopy(charge)
    for p in neg["points"].values():
        p["iup_ua"], p["idn_ua"] = -p["iup_ua"], -p["idn_ua"]
    assert crosscheck(dc["typical"], neg)


def test_crosscheck_fails_on_other_corner(benches):
    _, _, _, dc, charge = benches
    assert any("corner" in m for m in crosscheck(dc["slow"], charge))


def test_cut_short_transient_is_an_error():
    t = np.linspace(0, 500e-9, 1000)
    check_tstop(t, 500e-9)
    with pytest.raises(BenchError):
        check_tstop(t[:600], 500e-9)


def test_extracted_style_netlist_other_pin_order_and_names(benches):
    kit, out, net, dc, _ = benches
    text = net.read_text()
    head = re.search(r"^\.subckt cp_core (.*)$", text, re.M)
    pins = head.group(1).split()
    text = text.replace(head.group(0), ".subckt cp_core " + " ".join(reversed(pins)))
    text = re.sub(r"^X(\w+)", lambda m: f"Xext_{m.group(1).lower()}_0", text, flags=re.M)
    ext = out / "ext_like.spice"
    ext.write_text(text)
    res = run_dc(kit, ext, "typical", out / "dc_ext_like")
    assert res["mismatch_pct"] == pytest.approx(dc["typical"]["mismatch_pct"], abs=1e-6)
    assert res["deviation_pct"] == pytest.approx(dc["typical"]["deviation_pct"], abs=1e-6)


def test_mc_reproducible_and_seeded(benches):
    kit, out, net, _, _ = benches
    a = run_mc(kit, net, "typical", out / "mc_a", runs=6, seed=11)
    b = run_mc(kit, net, "typical", out / "mc_b", runs=6, seed=11)
    c = run_mc(kit, net, "typical", out / "mc_c", runs=6, seed=12)
    assert a["mismatch_mid_pct"] == b["mismatch_mid_pct"]
    assert a["mc_3sigma_pct"] == b["mc_3sigma_pct"]
    assert a["mismatch_mid_pct"] != c["mismatch_mid_pct"]
    # Every sample differs from the others (one draw per instance, not one per deck).
    assert len(set(np.round(a["mismatch_mid_pct"], 9))) == 6
    assert a["mos_section"] == kit.corners["typical"].mos_mm_section


def test_mc_40_runs_typical(benches):
    kit, out, net, dc, _ = benches
    res = run_mc(kit, net, "typical", out / "mc40")
    assert res["runs"] == 40
    # The samples scatter around the nominal mismatch at mid-window.
    assert res["mc_mean_pct"] == pytest.approx(dc["typical"]["points"]["mid"]["mismatch_signed_pct"],
                                               abs=0.5)
    assert 0.2 < res["mc_3sigma_pct"] <= 2.0
    assert res["mc_worst_3sigma_pct"] > 0


@pytest.mark.parametrize("name", KITS)
def test_kit_sections_do_what_their_labels_say(name):
    kit = load_kit(name)
    changes, wrong = check_sections(kit, RUNS / name / "sections")
    assert not wrong, wrong
    assert set(changes) == set(kit.data["corners"])
