"""cp, the regulated pump, without a flow run: its topology as issue 7 states it, the Pelgrom
allocation against a brute-force search, the loop break, the fault variants, and every gate of
its own (switch sense, PM cross-check, Monte Carlo against Pelgrom) just inside and just past."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest
import yaml

from glasp.cells import cp
from glasp.kits import load_kit
from glasp.sizing import cp as sizing

from conftest import KITS, ROOT

ISSUE_PINS = ("VDD", "VSS", "IREF", "UP", "UPB", "DN", "DNB", "OUT")
# cp's cross-check tolerances, read here from spec/cp.yaml (`crosschecks:`) with plain YAML, not
# from the code under test
XC = {k: float(v["value"]) for k, v in
      yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())["crosschecks"].items()}
SENSE_MIN_FRAC, SENSE_IDLE_FRAC = XC["switch_sense_min_frac"], XC["switch_sense_idle_frac"]
PM_TOL_DEG, MC_PREDICTION_RATIO, KINK_REL = (XC["pm_tol_deg"], XC["mc_prediction_ratio"],
                                             XC["dc_kink_rel"])


@pytest.fixture(params=KITS)
def kit_circ(request):
    kit = load_kit(request.param)
    sz = cp.default_sizes(kit)
    return kit, sz, cp.schematic(kit, sz)


def _by_nets(circ, **nets):
    return [d for d in circ.devices if all(d.nets.get(k) == v for k, v in nets.items())]


def test_pins_and_current_steering_as_the_issue_states(kit_circ):
    """UP high with UPB low steers the up current into OUT (a PMOS gated by UPB), otherwise
    into n2 (a PMOS gated by UP); DN high steers the down current out of OUT (an NMOS gated by
    DN), DNB out of n2; both pairs share their source's node, which never switches off."""
    _, _, c = kit_circ
    assert c.pins == ISSUE_PINS
    (up_out,) = _by_nets(c, d="OUT", g="UPB")
    (up_n2,) = _by_nets(c, g="UP")
    (dn_out,) = _by_nets(c, d="OUT", g="DN")
    (dn_n2,) = _by_nets(c, g="DNB")
    assert up_out.kind == up_n2.kind == "pmos" and dn_out.kind == dn_n2.kind == "nmos"
    assert up_out.nets["s"] == up_n2.nets["s"] and dn_out.nets["s"] == dn_n2.nets["s"]
    assert up_n2.nets["d"] == dn_n2.nets["d"] == "N2"
    # the sources feeding the switches are mirrors with fixed gates (never switched)
    (src_p,) = _by_nets(c, d=up_out.nets["s"])
    (src_n,) = [d for d in _by_nets(c, d=dn_out.nets["s"]) if d.nets["s"] == "VSS"]
    assert src_p.nets["g"] == "VBP" and src_n.nets["g"] == "VBN"


def test_replica_dummies_and_amplifiers(kit_circ):
    """The replica branch repeats the main devices (mirrors and always-on dummy switches Mn3,
    Mp3 at the main switches' sizes); A1 compares n3 with OUT and drives the PMOS gates; A2 is
    a unity-gain buffer from OUT to n2 (its folded cascode drives the gates of its output
    devices MOP and MON, which invert: n2 on its INP side); A3 compares the IREF pin with OUT
    and drives VBN."""
    _, sz, c = kit_circ
    dv = {d.name: d for d in c.devices}
    size = lambda d: (d.w_nm, d.l_nm, d.nf, d.m)
    assert size(dv["MP3"]) == size(dv["MP2"]) and dv["MP3"].nets["g"] == "VSS"
    assert size(dv["MN3"]) == size(dv["MN2"]) and dv["MN3"].nets["g"] == "VDD"
    assert size(dv["MNRS"]) == size(dv["MN2"]) and dv["MNRS"].nets["g"] == "VDD"
    assert size(dv["MP1R"]) == size(dv["MP1"]) and size(dv["MN1R"]) == size(dv["MN1"])
    assert size(dv["MNR"]) == size(dv["MN1"])
    assert {dv["MP3"].nets["d"], dv["MN3"].nets["d"]} == {"N3"}
    for amp, inp, inn, top, bot in (("A1", "N3", "OUT", "VBP", "VBP"),
                                     ("A2", "N2", "OUT", "A2_GP", "A2_GN"),
                                     ("A3", "IREF", "OUT", "VBN", "VBN")):
        assert dv[f"{amp}_MN1"].nets["g"] == inp and dv[f"{amp}_MP1"].nets["g"] == inp
        assert dv[f"{amp}_MN2"].nets["g"] == inn and dv[f"{amp}_MP2"].nets["g"] == inn
        assert dv[f"{amp}_MC2"].nets["d"] == top and dv[f"{amp}_MK2"].nets["d"] == bot
    assert dv["A2_MOP"].nets["d"] == dv["A2_MON"].nets["d"] == "N2"
    assert (dv["A2_MOP"].kind, dv["A2_MOP"].nets["s"]) == ("pmos", "VDD")
    assert (dv["A2_MON"].kind, dv["A2_MON"].nets["s"]) == ("nmos", "VSS")
    # A1's and A3's clamp: the INN side's PMOS cascode gated by VL, the INP side's always on
    for amp in ("A1", "A3"):
        assert dv[f"{amp}_MLN"].nets["g"] == "VL" and dv[f"{amp}_MLN"].nets["s"] == \
            dv[f"{amp}_MP2"].nets["d"]
        assert dv[f"{amp}_MLP"].nets["g"] == "VSS" and dv[f"{amp}_MLP"].nets["s"] == \
            dv[f"{amp}_MP1"].nets["d"]
    gates_vbp = {d.name for d in c.devices if d.nets.get("g") == "VBP"}
    assert {"MP1", "MP1R"} <= gates_vbp
    # no device is an ideal element; the Miller capacitors are the kit's MIM
    assert {d.kind for d in c.devices} == {"nmos", "pmos", "mim"}


def test_loop_break_cuts_only_the_amplifier_output(kit_circ):
    _, _, c = kit_circ
    for amp, net in (("A1", "VBP"), ("A3", "VBN")):
        b = cp.broken(c, amp)
        assert b.pins == c.pins + cp.BREAK_PINS
        assert net not in b.nets()
        la = {d.name for d in b.devices if "LA" in d.nets.values()}
        lg = {d.name for d in b.devices if "LG" in d.nets.values()}
        assert la and all(n.startswith(f"{amp}_") for n in la)
        assert lg and not any(n.startswith(f"{amp}_") for n in lg)
        assert la | lg == {d.name for d in c.devices if net in d.nets.values()}


def test_pelgrom_allocation_is_the_least_area_by_brute_force():
    """A_i = c_i sum(n c) / sigma^2 against a search over the NMOS share of a fixed variance:
    no split reaches the target sigma with less total area."""
    c = {"nmos": 0.0227, "pmos": 0.0393}
    n = {"nmos": 2, "pmos": 2}
    sigma = 0.005
    a = sizing.pelgrom_areas_um2(c, n, sigma)
    total = sum(n[k] * a[k] for k in a)
    assert sizing.pelgrom_sigma(c, n, a) == pytest.approx(sigma, rel=1e-9)
    assert total == pytest.approx(sizing.pelgrom_min_area_um2(c, n, sigma), rel=1e-9)
    best = math.inf
    for share in np.linspace(0.01, 0.99, 9801):      # share of the variance on the NMOS
        var_n, var_p = share * sigma ** 2, (1 - share) * sigma ** 2
        area = n["nmos"] ** 2 * c["nmos"] ** 2 / var_n + n["pmos"] ** 2 * c["pmos"] ** 2 / var_p
        best = min(best, area)
    assert total == pytest.approx(best, rel=1e-4)
    assert total <= best * (1 + 1e-9)


def test_default_sizes_hold_the_design_sigma(kit_circ):
    """The committed mirrors reach the sizing's design sigma (MC_DESIGN_FRACTION of the spec
    row, from spec/cp.yaml) by Pelgrom, computed here from the kit's Avt and the drawn areas."""
    from glasp.spec import load_spec

    kit, sz, _ = kit_circ
    limit = float(load_spec("cp")["rows"]["mc_3sigma_pct"]["limit"])
    gmid = 2.0 / (sizing.VOV_FRAC * kit.window_v)
    var = 0.0
    for name, kind in (("MN1", "nmos"), ("MN1R", "nmos"), ("MP1", "pmos"), ("MP1R", "pmos")):
        d = sz.devs[name]
        avt_v_um = float(kit.device(kind)["avt_mv_um"]) * 1e-3
        var += (gmid * avt_v_um) ** 2 / (d.w_nm * d.l_nm * 1e-6)
    three_sigma = 300 * math.sqrt(var)
    assert three_sigma == pytest.approx(sz.predicted_mc_3sigma_pct, rel=1e-3)
    assert three_sigma <= sizing.MC_DESIGN_FRACTION * limit * 1.001


def test_fault_variants_change_only_what_they_name(kit_circ):
    _, _, c = kit_circ
    for amp in ("A1", "A2"):
        t = cp.tied_input(c, amp)
        diff = [(a.name, a.nets, b.nets) for a, b in zip(c.devices, t.devices) if a != b]
        assert {n for n, _, _ in diff} == {f"{amp}_MN1", f"{amp}_MP1"}
        assert all(nb["g"] == cp.TIE_NET for _, _, nb in diff)
        t = cp.tied_input(c, amp, tie="VSS")      # the tie named: only the gates move there
        diff = [(a.name, b.nets) for a, b in zip(c.devices, t.devices) if a != b]
        assert {n for n, _ in diff} == {f"{amp}_MN1", f"{amp}_MP1"}
        assert all(nb["g"] == "VSS" for _, nb in diff)
    w = cp.widened(c, "MN1", 2.0)
    assert [a.name for a, b in zip(c.devices, w.devices) if a != b] == ["MN1"]
    assert w.device("MN1").w_nm == 2 * c.device("MN1").w_nm
    s = cp.swapped_controls(c)
    changed = {a.name for a, b in zip(c.devices, s.devices) if a != b}
    assert changed == {d.name for d in c.devices if d.nets.get("g") in ("UP", "UPB")}
    for name in ("A2_MOP", "A2_MON"):
        o = cp.without(c, name)
        assert [d.name for d in c.devices if d not in o.devices] == [name]
        assert len(o.devices) == len(c.devices) - 1
    with pytest.raises(KeyError):
        cp.without(c, "NOSUCH")


# ------------------------------------------------------------------ gates each side


def _dc(iup=100.0, idn=100.0, idle=0.0):
    return {"i_target_ua": 100.0, "points": {"mid": {"iup_ua": iup, "idn_ua": idn}},
            "iidle_ua": [0.0, idle, -idle / 2]}


@pytest.mark.parametrize("args, ok", [
    ({}, True),
    ({"idle": 100 * SENSE_IDLE_FRAC * 0.99}, True),
    ({"idle": 100 * SENSE_IDLE_FRAC * 1.01}, False),
    ({"idle": -100 * SENSE_IDLE_FRAC * 1.01}, False),
    ({"iup": 100 * SENSE_MIN_FRAC * 1.01}, True),
    ({"iup": 100 * SENSE_MIN_FRAC * 0.99}, False),
    ({"idn": 100 * SENSE_MIN_FRAC * 0.99}, False),
    ({"iup": -100.0}, False),
])
def test_switch_sense_each_side(args, ok):
    assert (cp.switch_sense(_dc(**args)) == []) == ok


def _loop_step(pm_ac: float, pm_os: float | None, settled: bool = True):
    rec = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27,
           "window_v": 0.3, "i_target_ua": 100.0}
    mid = {"vcm_v": 0.9, "pm_deg": pm_ac, "positive_feedback": False}
    loop = {**rec, "a1": {"points": {"mid": mid}}}
    step = {**rec, "vcm_v": 0.9, "A1": {"settled": settled, "step_gain": 1.0,
                                        "pm_from_os_deg": pm_os, "overshoot_pct": 5.0}}
    return loop, step


@pytest.mark.parametrize("pm_ac, pm_os, ok", [
    (65.0, 65.0 + 0.99 * PM_TOL_DEG, True), (65.0, 65.0 + 1.01 * PM_TOL_DEG, False),
    (65.0, 65.0 - 0.99 * PM_TOL_DEG, True), (65.0, 65.0 - 1.01 * PM_TOL_DEG, False),
    (68.0, None, True), (60.0, None, False),
])
def test_pm_crosscheck_each_side(pm_ac, pm_os, ok):
    loop, step = _loop_step(pm_ac, pm_os)
    assert (cp.pm_crosscheck(loop, step, "A1") == []) == ok


def test_pm_crosscheck_needs_a_settled_step_at_the_same_point():
    loop, step = _loop_step(65.0, 65.0, settled=False)
    assert cp.pm_crosscheck(loop, step, "A1")
    loop, step = _loop_step(65.0, 65.0)
    step["corner"] = "slow"
    assert cp.pm_crosscheck(loop, step, "A1")


@pytest.mark.parametrize("ratio, ok", [(1.0, True), (0.99 * MC_PREDICTION_RATIO, True),
                                       (1.01 * MC_PREDICTION_RATIO, False),
                                       (1 / (0.99 * MC_PREDICTION_RATIO), True),
                                       (1 / (1.01 * MC_PREDICTION_RATIO), False),
                                       (2.0, False), (0.5, False)])
def test_mc_against_pelgrom_each_side(kit_circ, ratio, ok):
    _, sz, _ = kit_circ
    mc = {"mc_3sigma_pct": sz.predicted_mc_3sigma_pct * ratio}
    assert (cp.mc_vs_prediction(sz, mc) == []) == ok


def test_area_over_pelgrom_is_one_at_the_design_sigma(kit_circ):
    """At the Monte Carlo figure the sizing designed for, the drawn area is the Pelgrom least
    (the grid rounds it up a little); at twice the sigma a quarter suffices."""
    _, sz, _ = kit_circ
    r = cp.area_over_pelgrom(sz, sz.predicted_mc_3sigma_pct)
    assert 0.99 <= r <= 1.02
    assert cp.area_over_pelgrom(sz, 2 * sz.predicted_mc_3sigma_pct) == pytest.approx(4 * r, rel=1e-9)


def test_compensation_capacitors_sit_where_the_design_says(kit_circ):
    """Each loop's Miller capacitor between the gate its amplifier drives and the node it
    regulates (CM1: VBP to n3; CM3: VBN to the IREF pin), A2's pair from its output stage's
    gates to the idle node; square plates at the sizing's sides, nothing else a MIM."""
    _, sz, c = kit_circ
    want = {"CM1": ("VBP", "N3"), "CM3": ("VBN", "IREF"), "A2_CCP": ("A2_GP", "N2"),
            "A2_CCN": ("A2_GN", "N2")}
    mims = {d.name: d for d in c.devices if d.kind == "mim"}
    assert sorted(mims) == sorted(want) == sorted(sz.caps)
    for name, (p, n) in want.items():
        m = mims[name]
        assert (m.nets["p"], m.nets["n"]) == (p, n), name
        assert m.w_nm == m.l_nm == sz.caps[name], name
    assert c.device("A2_MOP").nets["g"] == "A2_GP" and c.device("A2_MON").nets["g"] == "A2_GN"


@pytest.mark.parametrize("bump, ok", [(0.99, True), (1.01, False), (-1.01, False)])
def test_dc_kink_check_each_side(bump, ok):
    """A point off the line through its neighbours by just under KINK_REL x I passes, just over
    (either sense) fails; an end point is checked against the line through the next two."""
    i0 = 100.0
    v = [0.3 + 0.02 * k for k in range(8)]
    for at in (3, 0, 7):
        iup = [i0 + 0.01 * k for k in range(8)]       # a real slope passes
        iup[at] += bump * KINK_REL * i0
        r = {"i_target_ua": i0, "out_v": v, "iup_ua": iup, "idn_ua": [i0] * 8}
        assert (cp.kinks(r) == []) == ok, (at, bump)


@pytest.mark.parametrize("off, ok", [(0.99, True), (1.01, False), (-1.01, False)])
def test_sweep_point_on_a_line_each_side(off, ok):
    from glasp.benches.mc import on_a_line

    i = np.array([100.0, 100.03, 100.06, 100.09])     # a 0.03 uA-a-step slope
    tol = 0.02
    i[-1] += off * tol
    assert on_a_line(i, tol) == ok
    j = np.array([100.0, 100.5, 100.06, 100.09])       # one bad earlier point cannot hide it
    assert on_a_line(j, tol)
