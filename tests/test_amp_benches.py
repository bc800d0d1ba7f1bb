"""Amplifier benches (glasp.benches.amp) for cp_amp.

Three kinds of evidence:
- an ideal two-stage amplifier (tests/cases/cp_amp_ideal.spice) whose gain, offset, loop gain
  and step response follow from hand analysis of its element values (read from the file);
- stand-in 5-transistor OTAs on both kits (tests/cases/cp_amp_<kit>.spice) at the typical, slow
  and fast corners, where the independent benches must agree with each other (gain from AC and
  from the DC slope, the follower's loop gain against the gain bench's INN gain, the step's
  final value against the gains, the step's overshoot against the AC phase margin);
- planted faults (a factor 2 on one side, an inverted input sense) that each cross-check must
  catch, and the tolerances (1 dB, 10 deg: spec/cp_amp.yaml `crosschecks:`, read here with
  plain YAML) just inside and just past on each side.
"""
from __future__ import annotations

import copy
import functools
import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from glasp.benches import amp
from glasp.benches.dc import window_points
from glasp.benches.ngspice import BenchError, read_wrdata
from glasp.kits import load_kit

from conftest import planted, says_planted
from test_benches import expected_probe

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
RUNS = HERE.parent / "runs" / "test" / "amp"
KITS = ("sky130", "sg13g2")
CORNERS = ("typical", "slow", "fast")
# The cross-checks' tolerances, from spec/cp_amp.yaml `crosschecks:` (read here, not from the
# code under test).
XC = {k: v["value"] for k, v in
      yaml.safe_load((HERE.parent / "spec" / "cp_amp.yaml").read_text())["crosschecks"].items()}
GAIN_TOL_DB = float(XC["gain_tol_db"])
FLAT_DB = float(XC["gain_flat_db"])
PM_TOL_DEG = float(XC["pm_tol_deg"])
# Bench parameters of these tests (the real roles' loads come from the pump's own benches).
IBIAS_UA = 10.0
TOP = "cp_amp"            # the stand-in netlists' .subckt name
C_LOAD_FF = 20.0           # A2 load with a visible overshoot on the stand-ins (PM ~60-68 deg)
C_LOAD_BIG_FF = 1000.0     # A2 load with no overshoot (PM ~88-91 deg)
STEP_FAST = dict(tstop_ns=100.0, tmax_ns=0.02)
STEP_SLOW = dict(tstop_ns=1000.0, tmax_ns=0.5)
A1 = dict(c_gate_ff=200.0, gm_us=100.0, r_n3_kohm=50.0, c_n3_ff=500.0, cc_ff=1000.0)
IDEAL_KIT = "sg13g2"       # any kit: the ideal amplifier uses no model (this one loads fastest)
IDEAL_C_LOAD_FF = 100.0


def crosscheck_gain(gain: dict) -> list[str]:
    """glasp.benches.amp.crosscheck_gain at the spec's tolerances."""
    return amp.crosscheck_gain(gain, tol_db=GAIN_TOL_DB, flat_db=FLAT_DB)


def crosscheck_pm(loop_a2: dict, step: dict) -> list[str]:
    """glasp.benches.amp.crosscheck_pm at the spec's tolerance."""
    return amp.crosscheck_pm(loop_a2, step, tol_deg=PM_TOL_DEG)


def _pm_second_order_numeric(zeta: float) -> float:
    """PM in deg of the unity-feedback loop T = wn^2 / (s (s + 2 zeta wn)) (wn = 1), found by
    bisection on |T(jw)| = 1: a second method for glasp.benches.amp.pm_from_zeta."""
    lo, hi = 1e-6, 10.0
    for _ in range(200):
        w = math.sqrt(lo * hi)
        if abs(1 / (1j * w * (1j * w + 2 * zeta))) > 1:
            lo = w
        else:
            hi = w
    w = math.sqrt(lo * hi)
    return 180 + math.degrees(np.angle(1 / (1j * w * (1j * w + 2 * zeta))))


PM_NO_OVERSHOOT = _pm_second_order_numeric(1.0)     # ~76.35 deg


# ------------------------------------------------------------------ runs, cached per worker

@functools.lru_cache(maxsize=None)
def standin(kit_name: str, corner: str) -> dict:
    """Every bench on the stand-in OTA of `kit_name` at `corner` (run once per worker)."""
    kit = load_kit(kit_name)
    c = kit.corners[corner]
    net = CASES / f"cp_amp_{kit_name}.spice"
    rd = RUNS / kit_name / corner
    return {
        "gain": amp.run_gain(kit, net, corner, rd / "gain", ibias_ua=IBIAS_UA, top=TOP),
        "mc": amp.run_mc_offset(kit, net, corner, rd / "mc", ibias_ua=IBIAS_UA, top=TOP),
        "a2": amp.run_loop_a2(kit, net, corner, rd / "a2", ibias_ua=IBIAS_UA, top=TOP,
                              c_load_ff=C_LOAD_FF),
        "a1": amp.run_loop_a1(kit, net, corner, rd / "a1", ibias_ua=IBIAS_UA, top=TOP,
                              vg_ref_v=c.supply_v / 2, **A1),
        "step": amp.run_step(kit, net, corner, rd / "step", ibias_ua=IBIAS_UA, top=TOP,
                             c_load_ff=C_LOAD_FF, **STEP_FAST),
    }


def swapped_text(kit_name: str) -> str:
    """The stand-in OTA with INP and INN exchanged inside (the pin list unchanged)."""
    text = (CASES / f"cp_amp_{kit_name}.spice").read_text()
    out = []
    for line in text.splitlines():
        if line[:1].upper() in "XGM":
            line = re.sub(r"\bINP\b", "@P@", line)
            line = re.sub(r"\bINN\b", "INP", line).replace("@P@", "INN")
        out.append(line)
    return planted("tests/test_amp_benches.py", "INP and INN exchanged inside the stand-in OTA",
                   "\n".join(out) + "\n", "*")


def swapped_netlist(kit_name: str) -> Path:
    """swapped_text written to a file of its own."""
    path = RUNS / kit_name / "swapped" / "cp_amp_swapped.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(swapped_text(kit_name))
    return path


def inverted_ideal_text() -> str:
    """The ideal amplifier with G1's inputs exchanged (its input sense inverted)."""
    text = (CASES / "cp_amp_ideal.spice").read_text()
    assert text.count("G1 VSS n1 INP INN") == 1
    return planted("tests/test_amp_benches.py", "G1's inputs exchanged in the ideal amplifier",
                   text.replace("G1 VSS n1 INP INN", "G1 VSS n1 INN INP"), "*")


def test_each_planted_file_says_so_on_its_first_line():
    """The netlists this module writes as deliberate faults each begin with a comment line
    saying so."""
    for text in [swapped_text(k) for k in KITS] + [inverted_ideal_text()]:
        assert says_planted(text, "*"), text.splitlines()[0]


def ideal_values() -> dict[str, float]:
    """Element values of tests/cases/cp_amp_ideal.spice by element name (SI units)."""
    vals = {}
    for line in (CASES / "cp_amp_ideal.spice").read_text().splitlines():
        w = line.split()
        if w and w[0][0].upper() in "RGC":
            vals[w[0].upper()] = float(w[-1])
    return vals


@functools.lru_cache(maxsize=None)
def ideal() -> dict:
    kit = load_kit(IDEAL_KIT)
    net = CASES / "cp_amp_ideal.spice"
    rd = RUNS / "ideal"
    c = kit.corners["typical"]
    return {
        "gain": amp.run_gain(kit, net, "typical", rd / "gain", ibias_ua=IBIAS_UA, top=TOP),
        "a2": amp.run_loop_a2(kit, net, "typical", rd / "a2", ibias_ua=IBIAS_UA, top=TOP,
                              c_load_ff=IDEAL_C_LOAD_FF),
        "a1": amp.run_loop_a1(kit, net, "typical", rd / "a1", ibias_ua=IBIAS_UA, top=TOP,
                              vg_ref_v=c.supply_v / 2, **A1),
        "step": amp.run_step(kit, net, "typical", rd / "step", ibias_ua=IBIAS_UA, top=TOP,
                             c_load_ff=IDEAL_C_LOAD_FF, tstop_ns=200.0, tmax_ns=0.01),
        "dir": rd,
    }


def _loop_t(run_dir: Path, stem: str, point: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(f, T by double injection, T by voltage injection alone) read back from a loop bench."""
    v = read_wrdata(run_dir / f"{stem}_v.dat")
    i = read_wrdata(run_dir / f"{stem}_i.dat")
    tv = v[f"tvr_{point}"] + 1j * v[f"tvi_{point}"]
    return v["frequency"], amp.double_injection(tv, i[f"ifr_{point}"] + 1j * i[f"ifi_{point}"]), tv


def _crossover(f: np.ndarray, t: np.ndarray) -> tuple[float, float]:
    """(UGF in MHz, PM in deg) of an analytic T on a dense grid, by bisection between the two
    grid points around the last |T| = 1 crossing (a method apart from amp.loop_figures)."""
    mag = np.abs(t)
    k = int(np.nonzero(mag >= 1)[0][-1])
    lo, hi = math.log(f[k]), math.log(f[k + 1])
    ph = np.degrees(np.unwrap(np.angle(t)))
    for _ in range(60):
        m = (lo + hi) / 2
        if np.interp(m, np.log(f), np.log(mag)) >= 0:
            lo = m
        else:
            hi = m
    return math.exp(lo) / 1e6, 180 + float(np.interp(lo, np.log(f), ph))


def kit_corner_params() -> list:
    return [pytest.param(k, c, marks=pytest.mark.xdist_group(f"amp_{k}_{c}"))
            for k in KITS for c in CORNERS]


# ------------------------------------------------------------------ the ideal amplifier

@pytest.mark.xdist_group("amp_ideal")
def test_ideal_gain_and_offset_are_the_hand_values():
    r, v = ideal()["gain"], ideal_values()
    a0 = v["G1"] * v["R1"] * v["G2"] * v["R2"]
    for p in r["points"]:
        for key in ("gain_inp_ac_db", "gain_inp_dc_db", "gain_inn_ac_db", "gain_inn_dc_db"):
            assert p[key] == pytest.approx(20 * math.log10(a0), abs=0.01), key
        # follower of a gain-a0 amplifier: OUT = VCM a0 / (1 + a0)
        assert p["offset_mv"] == pytest.approx(-1e3 * p["vcm_v"] / (1 + a0), rel=1e-4)
    assert crosscheck_gain(r) == []
    assert r["positive_feedback"] is False


@pytest.mark.xdist_group("amp_ideal")
def test_ideal_loop_gain_is_the_nodal_analysis():
    """T from the A2 and A1 benches (double injection) against the small-signal nodal solution
    with the input gate capacitance on the return side; voltage injection alone is off."""
    run, v = ideal(), ideal_values()
    s_of = lambda f: 2j * np.pi * f                       # noqa: E731
    y1 = lambda s: 1 / v["R1"] + s * v["C1"]             # noqa: E731
    f, t_a2, tv_a2 = _loop_t(run["dir"] / "a2", "loop_a2", "mid")
    s = s_of(f)
    want_a2 = v["G1"] * v["G2"] / (y1(s) * (1 / v["R2"] + s * (v["C2"] + IDEAL_C_LOAD_FF * 1e-15
                                                              + v["CIN"])))
    assert np.max(np.abs(t_a2 / want_a2 - 1)) < 1e-4
    assert np.max(np.abs(tv_a2 / want_a2 - 1)) > 0.05     # what double injection corrects

    f1, t_a1, _ = _loop_t(run["dir"] / "a1", "loop_a1", "mid")
    s = s_of(f1)
    cg, cc, gm = A1["c_gate_ff"] * 1e-15, A1["cc_ff"] * 1e-15, A1["gm_us"] * 1e-6
    yn3 = 1 / (A1["r_n3_kohm"] * 1e3) + s * (A1["c_n3_ff"] * 1e-15 + v["CIP"] + cc)
    yo = 1 / v["R2"] + s * (v["C2"] + cg + cc)
    v1 = v["G1"] / y1(s)                                  # INP = 1, INN = 0
    # [yo, -s cc; gm - s cc, yn3] [vo, v3] = [g2 v1, 0]
    det = yo * yn3 + s * cc * (gm - s * cc)
    v3 = -(gm - s * cc) * v["G2"] * v1 / det
    assert np.max(np.abs(-v3 / t_a1 - 1)) < 1e-4

    fd = np.logspace(0, 11, 20001)
    ugf, pm = _crossover(fd, v["G1"] * v["G2"] / (y1(s_of(fd)) * (
        1 / v["R2"] + s_of(fd) * (v["C2"] + IDEAL_C_LOAD_FF * 1e-15 + v["CIN"]))))
    mid = run["a2"]["points"]["mid"]
    assert mid["ugf_mhz"] == pytest.approx(ugf, rel=2e-3)
    assert mid["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert mid["dc_loop_gain_db"] == pytest.approx(20 * math.log10(
        v["G1"] * v["R1"] * v["G2"] * v["R2"]), abs=0.01)


@pytest.mark.xdist_group("amp_ideal")
def test_ideal_step_is_the_second_order_response():
    """Closed loop of the two-pole ideal amplifier: wn^2 = w1 w2 (1 + a0), 2 zeta wn = w1 + w2;
    overshoot exp(-pi zeta / sqrt(1 - zeta^2)), rise time from the analytic step response."""
    run, v = ideal(), ideal_values()
    a0 = v["G1"] * v["R1"] * v["G2"] * v["R2"]
    w1 = 1 / (v["R1"] * v["C1"])
    w2 = 1 / (v["R2"] * (v["C2"] + IDEAL_C_LOAD_FF * 1e-15 + v["CIN"]))
    wn = math.sqrt(w1 * w2 * (1 + a0))
    zeta = (w1 + w2) / (2 * wn)
    os_pct = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    t = np.linspace(0, 20 / wn, 200001)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2)
                                      * np.sin(wd * t))
    rise_ns = 1e9 * (t[np.argmax(y >= 0.9)] - t[np.argmax(y >= 0.1)])
    st = run["step"]
    assert st["settled"] and not st["positive_feedback"]
    assert st["overshoot_pct"] == pytest.approx(os_pct, abs=0.05)
    assert st["rise_ns"] == pytest.approx(rise_ns, rel=0.01)
    assert st["step_gain"] == pytest.approx(a0 / (1 + a0), rel=1e-4)
    assert st["pm_from_os_deg"] == pytest.approx(run["a2"]["points"]["mid"]["pm_deg"], abs=1.0)
    assert crosscheck_pm(run["a2"], st) == []


@pytest.mark.xdist_group("amp_ideal")
def test_planted_factor_two_fails_the_pm_crosscheck():
    """On a two-pole loop (PM ~51 deg) a factor 2 on the loop gain (either way) or on the
    overshoot moves the PM past 10 deg. (On the stand-in OTAs, whose PM is set by the mirror
    doublet, a factor 2 on T moves it only 3-7 deg: there the cross-check cannot see it.)"""
    run = ideal()
    a2, st = run["a2"], run["step"]
    assert crosscheck_pm(a2, st) == []
    f, t, _ = _loop_t(run["dir"] / "a2", "loop_a2", "mid")
    for factor in (2.0, 0.5):
        bad = copy.deepcopy(a2)
        bad["points"]["mid"]["pm_deg"] = amp.loop_figures(f, factor * t)["pm_deg"]
        assert any("PM from overshoot" in m for m in crosscheck_pm(bad, st)), factor
    bad_st = copy.deepcopy(st)
    bad_st["overshoot_pct"] *= 2
    bad_st["pm_from_os_deg"] = amp.pm_from_overshoot(bad_st["overshoot_pct"])[0]
    assert any("PM from overshoot" in m for m in crosscheck_pm(a2, bad_st))


@pytest.mark.xdist_group("amp_ideal")
def test_ideal_inverted_sense_is_positive_feedback():
    """The ideal amplifier with G1's inputs exchanged: linear, so the follower finds its
    (unstable) equilibrium instead of a rail; the gain signs and the loop's DC sign say so."""
    kit = load_kit(IDEAL_KIT)
    net = RUNS / "ideal_swapped" / "cp_amp_ideal_swapped.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(inverted_ideal_text())
    g = amp.run_gain(kit, net, "typical", net.parent / "gain", ibias_ua=IBIAS_UA, top=TOP)
    a2 = amp.run_loop_a2(kit, net, "typical", net.parent / "a2", ibias_ua=IBIAS_UA, top=TOP,
                         c_load_ff=IDEAL_C_LOAD_FF)
    assert g["positive_feedback"] and a2["positive_feedback"]
    assert all(p["gain_inp_ac_sign"] == -1 and p["gain_inp_dc_sign"] == -1 for p in g["points"])
    assert any("sign" in m for m in crosscheck_gain(g))
    assert a2["pm_deg"] is None
    assert any("positive feedback" in m for m in crosscheck_pm(a2, ideal()["step"]))


# ------------------------------------------------------------------ stand-in OTAs, 3 corners

@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_benches_report_what_they_ran(kit_name, corner):
    kit = load_kit(kit_name)
    c = kit.corners[corner]
    for name, r in standin(kit_name, corner).items():
        assert r["corner"] == corner and r["kit"] == kit_name, name
        assert r["sim_supply_v"] == pytest.approx(c.supply_v, abs=1e-9), name
        assert r["sim_temp_c"] == pytest.approx(c.temp_c, abs=1e-9), name
        mm = name == "mc"
        assert r["mos_section"] == (c.mos_mm_section if mm else c.mos_section), name
        want = expected_probe(kit, r["mos_section"], mm)
        for p, val in want.items():
            assert r["sim_section_probe"][p] == pytest.approx(val, rel=1e-9, abs=1e-12), (name, p)


@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_gain_two_ways_agree(kit_name, corner):
    g = standin(kit_name, corner)["gain"]
    assert crosscheck_gain(g) == []
    c = load_kit(kit_name).corners[corner]
    vcms = [p["vcm_v"] for p in g["points"]]
    assert len(vcms) >= 7 and vcms[0] == pytest.approx(g["window_v"])
    assert vcms[-1] == pytest.approx(c.supply_v - g["window_v"])
    assert g["gain_db"] == min(p["gain_inp_ac_db"] for p in g["points"])
    assert g["offset_sys_mv"] == max(abs(p["offset_mv"]) for p in g["points"])
    assert not g["positive_feedback"]


@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_loop_and_step_agree_with_the_gain_bench(kit_name, corner):
    """The follower's DC loop gain (A2 bench, double injection at INN) is the gain bench's INN
    gain at the same CM; the step's final value is g_inp / (1 + g_inn) of the gain bench."""
    r = standin(kit_name, corner)
    by_cm = {round(p["vcm_v"], 6): p for p in r["gain"]["points"]}
    c = load_kit(kit_name).corners[corner]
    for name, v in window_points(c.supply_v, r["gain"]["window_v"]).items():
        p = by_cm[round(v, 6)]
        assert r["a2"]["points"][name]["dc_loop_gain_db"] == pytest.approx(
            p["gain_inn_ac_db"], abs=0.05), name
        assert r["a2"]["points"][name]["out_v"] == pytest.approx(p["out_v"], abs=1e-6), name
    mid = by_cm[round(window_points(c.supply_v, r["gain"]["window_v"])["mid"], 6)]
    gp, gn = 10 ** (mid["gain_inp_dc_db"] / 20), 10 ** (mid["gain_inn_dc_db"] / 20)
    assert r["step"]["step_gain"] == pytest.approx(gp / (1 + gn), rel=2e-3)


@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_step_pm_agrees_with_ac_pm(kit_name, corner):
    r = standin(kit_name, corner)
    assert r["step"]["overshoot_pct"] > 1.0          # a real overshoot at this load
    assert r["step"]["pm_from_os_deg"] is not None
    assert crosscheck_pm(r["a2"], r["step"]) == []
    assert r["a2"]["pm_deg"] == min(q["pm_deg"] for q in r["a2"]["points"].values())


@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_a1_loop_holds_the_gate_where_it_regulates(kit_name, corner):
    """Where the A1 loop has gain (DC loop gain > 20 dB) its op holds OUT within 10 mV of
    vg_ref (the input offset divided by gm r_n3 = 5); every point reports its figures."""
    a1 = standin(kit_name, corner)["a1"]
    assert set(a1["points"]) == {"lo", "mid", "hi"}
    for name, q in a1["points"].items():
        if q["dc_loop_gain_db"] > 20:
            assert abs(q["out_minus_vg_ref_mv"]) < 10, name
            assert q["ugf_mhz"] > 0 and q["pm_deg"] is not None, name
    assert a1["points"]["mid"]["dc_loop_gain_db"] > 20


@pytest.mark.parametrize("kit_name,corner", kit_corner_params())
def test_standin_mc_offset_scatters_around_the_nominal_offset(kit_name, corner):
    r = standin(kit_name, corner)
    mc = r["mc"]
    assert mc["runs"] == 40 and len(mc["offset_mc_mv"]) == 40
    assert mc["offset_3sigma_mv"] == pytest.approx(3 * np.std(mc["offset_mc_mv"], ddof=1))
    assert mc["offset_3sigma_mv"] > 0
    nominal = next(p["offset_mv"] for p in r["gain"]["points"]
                   if abs(p["vcm_v"] - mc["mid_v"]) < 1e-6)
    # the sample mean lies within 4 standard errors of the nominal follower offset
    assert abs(mc["offset_mc_mean_mv"] - nominal) < 4 * mc["offset_mc_sigma_mv"] / math.sqrt(40)


# ------------------------------------------------------------------ planted faults, stand-ins

@pytest.mark.xdist_group("amp_sky130_typical")
@pytest.mark.parametrize("x", ["inp", "inn"])
@pytest.mark.parametrize("method", ["ac", "dc"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_planted_factor_two_fails_the_gain_crosscheck(x, method, factor):
    g = standin("sky130", "typical")["gain"]
    bad = copy.deepcopy(g)
    p = bad["points"][len(bad["points"]) // 2]
    p[f"gain_{x}_{method}_db"] += 20 * math.log10(factor)
    for name, key in (("gain_db", "gain_inp_ac_db"), ("gain_dc_db", "gain_inp_dc_db"),
                      ("gain_inn_db", "gain_inn_ac_db"), ("gain_inn_dc_db", "gain_inn_dc_db")):
        bad[name] = min(q[key] for q in bad["points"])
    msgs = crosscheck_gain(bad)
    assert len(msgs) == 1 and "vs DC slope" in msgs[0], msgs


@pytest.mark.parametrize("kit_name", [pytest.param(k, marks=pytest.mark.xdist_group(
    f"amp_{k}_typical")) for k in KITS])
def test_swapped_input_sense_is_flagged_and_fails_both_crosschecks(kit_name):
    kit = load_kit(kit_name)
    net = swapped_netlist(kit_name)
    rd = net.parent
    g = amp.run_gain(kit, net, "typical", rd / "gain", ibias_ua=IBIAS_UA, top=TOP)
    a2 = amp.run_loop_a2(kit, net, "typical", rd / "a2", ibias_ua=IBIAS_UA, top=TOP, c_load_ff=C_LOAD_FF)
    st = amp.run_step(kit, net, "typical", rd / "step", ibias_ua=IBIAS_UA, top=TOP, c_load_ff=C_LOAD_FF,
                      **STEP_FAST)
    assert g["positive_feedback"] and a2["positive_feedback"] and st["positive_feedback"]
    assert not st["settled"]
    assert crosscheck_gain(g)
    assert crosscheck_pm(a2, st)
    # the good amplifier's loop with the swapped one's step fails too
    good = standin(kit_name, "typical")
    assert crosscheck_pm(good["a2"], dict(st, netlist=good["a2"]["netlist"]))


@pytest.mark.parametrize("kit_name", [pytest.param(k, marks=pytest.mark.xdist_group(
    f"amp_{k}_typical")) for k in KITS])
def test_no_overshoot_case_with_a_big_load(kit_name):
    """1 pF: AC PM ~88-90 deg, the step has no overshoot; the relation only gives PM >= 76.35
    deg, and the cross-check accepts the AC PM above 66.35 deg."""
    kit = load_kit(kit_name)
    net = CASES / f"cp_amp_{kit_name}.spice"
    rd = RUNS / kit_name / "typical_big_load"
    a2 = amp.run_loop_a2(kit, net, "typical", rd / "a2", ibias_ua=IBIAS_UA, top=TOP,
                         c_load_ff=C_LOAD_BIG_FF)
    st = amp.run_step(kit, net, "typical", rd / "step", ibias_ua=IBIAS_UA, top=TOP,
                      c_load_ff=C_LOAD_BIG_FF, **STEP_SLOW)
    assert st["settled"] and st["overshoot_pct"] < 1e-6    # measured 0 and 5e-9 %
    assert st["pm_from_os_deg"] is None
    assert st["pm_from_os_min_deg"] == pytest.approx(PM_NO_OVERSHOOT, abs=1e-6)
    assert a2["points"]["mid"]["pm_deg"] > PM_NO_OVERSHOOT
    assert crosscheck_pm(a2, st) == []


@pytest.mark.xdist_group("amp_sg13g2_typical")
def test_mc_offset_reproducible_seeded_and_swept():
    kit = load_kit("sg13g2")
    net = CASES / "cp_amp_sg13g2.spice"
    rd = RUNS / "sg13g2" / "mc_seeds"
    a = amp.run_mc_offset(kit, net, "typical", rd / "a", ibias_ua=IBIAS_UA, top=TOP, runs=4, seed=11)
    b = amp.run_mc_offset(kit, net, "typical", rd / "b", ibias_ua=IBIAS_UA, top=TOP, runs=4, seed=11)
    c = amp.run_mc_offset(kit, net, "typical", rd / "c", ibias_ua=IBIAS_UA, top=TOP, runs=4, seed=12,
                          all_points=True)
    assert a["offset_mc_mv"] == b["offset_mc_mv"]
    assert a["offset_mc_mv"] != c["offset_mc_mv"]
    assert len(set(np.round(a["offset_mc_mv"], 9))) == 4
    # the CM sweep keeps each sample's draw: its mid-window point is the op's
    mid = next(p for p in c["points"] if abs(p["vcm_v"] - c["mid_v"]) < 1e-9)
    assert mid["offset_3sigma_mv"] == pytest.approx(c["offset_3sigma_mv"], rel=1e-6)
    assert len(c["points"]) == 7
    with pytest.raises(BenchError):
        amp.run_mc_offset(kit, net, "typical", rd / "d", ibias_ua=IBIAS_UA, top=TOP, runs=1)


# ------------------------------------------------------------------ relations and tolerances

@pytest.mark.parametrize("zeta", [0.2, 0.4, 0.6, 0.8, 0.9])
def test_pm_from_overshoot_is_the_second_order_loop(zeta):
    os_pct = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    pm, bound = amp.pm_from_overshoot(os_pct)
    assert pm == pytest.approx(_pm_second_order_numeric(zeta), abs=1e-6)
    assert bound == pm


def test_no_overshoot_gives_only_a_bound():
    assert amp.pm_from_overshoot(0.0) == (None, pytest.approx(PM_NO_OVERSHOOT, abs=1e-6))


def _gain_point(ac_db: float, dc_db: float, x: str) -> dict:
    base = {"vcm_v": 0.9, "out_v": 0.9, "offset_mv": 0.0, "at_rail": False}
    for y in ("inp", "inn"):
        a, d = (ac_db, dc_db) if y == x else (40.0, 40.0)
        base.update({f"gain_{y}_ac_db": a, f"gain_{y}_dc_db": d, f"gain_{y}_ac_sign": 1,
                     f"gain_{y}_dc_sign": 1, f"gain_{y}_ac_flat_db": 0.0})
    res = {"positive_feedback": False, "points": [base]}
    for name, key in (("gain_db", "gain_inp_ac_db"), ("gain_dc_db", "gain_inp_dc_db"),
                      ("gain_inn_db", "gain_inn_ac_db"), ("gain_inn_dc_db", "gain_inn_dc_db")):
        res[name] = base[key]
    return res


@pytest.mark.parametrize("x", ["inp", "inn"])
@pytest.mark.parametrize("d_db,agree", [(0.99 * GAIN_TOL_DB, True), (1.01 * GAIN_TOL_DB, False),
                                        (-0.99 * GAIN_TOL_DB, True),
                                        (-1.01 * GAIN_TOL_DB, False)])
def test_gain_crosscheck_one_db_each_side(x, d_db, agree):
    assert (crosscheck_gain(_gain_point(40.0 + d_db, 40.0, x)) == []) == agree


@pytest.mark.parametrize("x", ["inp", "inn"])
@pytest.mark.parametrize("frac,agree", [(0.99, True), (1.01, False)])
def test_gain_flatness_each_side(x, frac, agree):
    """The AC gain's change over the flat band: just inside the spec's gain_flat_db agrees, just
    past fails (from either input)."""
    g = _gain_point(40.0, 40.0, x)
    g["points"][0][f"gain_{x}_ac_flat_db"] = frac * FLAT_DB
    assert (crosscheck_gain(g) == []) == agree


RUN = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27.0, "ibias_ua": 10.0,
       "window_v": 0.3, "netlist": "n.spice", "c_load_ff": 20.0}


def _pm_pair(pm_ac: float, pm_os: float | None) -> tuple[dict, dict]:
    loop = dict(RUN, bench="amp_loop_a2", positive_feedback=False,
                points={"mid": {"vcm_v": 0.9, "pm_deg": pm_ac, "positive_feedback": False}})
    step = dict(RUN, bench="amp_step", vcm_v=0.9, positive_feedback=False, settled=True,
                overshoot_pct=1.0 if pm_os is not None else 0.0, pm_from_os_deg=pm_os,
                pm_from_os_min_deg=pm_os if pm_os is not None else PM_NO_OVERSHOOT)
    return loop, step


@pytest.mark.parametrize("d_deg,agree", [(0.99 * PM_TOL_DEG, True), (1.01 * PM_TOL_DEG, False),
                                         (-0.99 * PM_TOL_DEG, True),
                                         (-1.01 * PM_TOL_DEG, False)])
@pytest.mark.parametrize("pm_ac", [45.0, 60.0])
def test_pm_crosscheck_ten_degrees_each_side(pm_ac, d_deg, agree):
    assert (crosscheck_pm(*_pm_pair(pm_ac, pm_ac + d_deg)) == []) == agree


@pytest.mark.parametrize("d_deg,agree", [(0.1, True), (-0.1, False)])
def test_pm_crosscheck_without_overshoot_each_side(d_deg, agree):
    """No overshoot: the AC PM agrees from 76.35 - 10 deg up; any AC PM above that agrees."""
    assert (crosscheck_pm(*_pm_pair(PM_NO_OVERSHOOT - PM_TOL_DEG + d_deg, None)) == []) \
        == agree
    assert crosscheck_pm(*_pm_pair(120.0, None)) == []


@pytest.mark.parametrize("key", ["kit", "corner", "supply_v", "temp_c", "ibias_ua", "window_v",
                                 "netlist", "c_load_ff"])
def test_pm_crosscheck_other_operating_point_disagrees(key):
    loop, step = _pm_pair(60.0, 60.0)
    step[key] = "other" if isinstance(step[key], str) else 2 * step[key]
    assert any(key in m for m in crosscheck_pm(loop, step))
