"""cp's loop bench (issue 15): a phase margin over 180 deg is a broken loop, never a figure; the
sweep starts at 1 Hz or lower; A2's loop is really cut (its INN gates on the driven side); A3's
row is the worse of its runs without and with the reference's capacitance on IREF; A2's phase
margin has its second method (the step of OUT through A2).

Synthetic loop gains and records (no simulation; the bench's wiring with its runs replaced by
records), and one real simulation a kit: A2's loop at typical, mid-window (measured: 16 s on
SKY130, 8 s on SG13G2, one ngspice thread, its priming included, on a machine with 6 of 8
cores busy). The limits, tolerances and the IREF capacitance are read here from spec/cp.yaml
with plain YAML, not from the code under test."""
from __future__ import annotations

import json
import re
from dataclasses import replace

import numpy as np
import pytest
import yaml

from glasp.benches import amp, pump
from glasp.cells import cp
from glasp.circuit import subckt
from glasp.flow import variant_circuits, write_variant_netlists
from glasp.kits import load_kit

from conftest import KITS, ROOT, flow_run, kit_block_params

SPEC = yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())
PM_TOL_DEG = float(SPEC["crosschecks"]["pm_tol_deg"]["value"])
IREF_CAP_PF = float(SPEC["conditions"]["iref_cap_pf"]["value"])
PM_A2_ROW = SPEC["rows"]["pm_a2_deg"]
RECORD = {"kit": "sky130", "corner": "typical", "supply_v": 1.8, "temp_c": 27.0,
          "window_v": 0.3, "i_target_ua": 100.0}


# ------------------------------------------------------------------ PM over 180 deg


def _one_crossing(ph_dc: float, ph_cross: float) -> tuple[np.ndarray, np.ndarray]:
    """A loop gain from 1 Hz with |T| 1e4 at DC crossing unity once (at 1 MHz), its phase
    `ph_dc` deg at the lowest frequency and `ph_cross` deg at the crossing (linear between)."""
    f = np.array([1.0, 1e3, 1e5, 1e6, 1e7, 1e8])
    mag = np.array([1e4, 1e4, 10.0, 1.0, 0.1, 0.01])
    ph = np.array([ph_dc, ph_dc, (ph_dc + ph_cross) / 2, ph_cross, ph_cross, ph_cross])
    return f, mag * np.exp(1j * np.radians(ph))


@pytest.mark.parametrize("pm, ok", [(179.5, True), (179.99, True), (180.01, False),
                                    (181.0, False), (251.0, False)])
def test_pm_over_180_is_a_broken_loop(pm, ok):
    """A crossing whose PM is just past 180 deg gives no figure and the flag, with the sign at
    DC still positive (the rule catches it on its own); just inside it is the figure."""
    out = amp.loop_figures(*_one_crossing(0.0, pm - 180.0))
    assert out["positive_feedback"] is False
    assert out["pm_over_180"] is (not ok)
    if ok:
        assert out["pm_deg"] == pytest.approx(pm, abs=1e-9)
    else:
        assert out["pm_deg"] is None


def test_a_swapped_loop_fails_on_the_pm_rule_alone():
    """A loop that leads from a positive real part at DC (phase +60 deg there, +71 at the
    crossing: PM 251 deg, as a swapped A1 computed) is rejected though its DC sign is right;
    the same loop's negative (T = -T0 of a good loop) is rejected by both rules."""
    out = amp.loop_figures(*_one_crossing(60.0, 71.0))
    assert out["dc_loop_sign"] == 1 and not out["positive_feedback"]
    assert out["crossing_pm_deg"] == [pytest.approx(251.0)]
    assert out["pm_over_180"] and out["pm_deg"] is None
    f, t = _one_crossing(0.16, -109.0)                 # a good loop, PM 71
    assert amp.loop_figures(f, t)["pm_deg"] == pytest.approx(71.0)
    bad = amp.loop_figures(f, -t)
    assert bad["pm_deg"] is None and bad["positive_feedback"]


def test_one_crossing_over_180_rejects_the_point():
    """Two crossings: one at PM 50 deg, one past 180: the point has no PM (not the 50)."""
    f = np.array([1.0, 1e5, 1e6, 1e7, 1e7 * 1.0001, 1e8, 1e9])
    mag = np.array([1e4, 10.0, 1.0, 0.5, 2.0, 1.0, 0.1])
    ph = np.array([0.0, -90.0, -130.0, -130.0, 1.0, 1.0, 1.0])
    out = amp.loop_figures(f, mag * np.exp(1j * np.radians(ph)))
    assert len(out["crossings_mhz"]) == 2 and min(out["crossing_pm_deg"]) == pytest.approx(50.0)
    assert out["pm_over_180"] and out["pm_deg"] is None


def _pt(pm, over=False):
    return {"pm_deg": None if over else pm, "ugf_mhz": 5.0, "dc_loop_gain_db": 90.0,
            "positive_feedback": False, "pm_over_180": over}


@pytest.mark.parametrize("bad_at", ["lo", "mid", "hi"])
def test_one_broken_point_fails_the_window(bad_at):
    """One point of three past 180 deg: the bench's pm_deg is None and flagged, wherever the
    point sits; with none, the lowest of the three."""
    pts = {p: _pt(70.0 + k) for k, p in enumerate(("lo", "mid", "hi"))}
    s = amp.loop_summary(pts)
    assert s["pm_deg"] == 70.0 and not s["pm_over_180"]
    pts[bad_at] = _pt(None, over=True)
    s = amp.loop_summary(pts)
    assert s["pm_deg"] is None and s["pm_over_180"]


# ------------------------------------------------------------------ the sweep


def test_the_loop_sweep_starts_at_1_hz_or_lower():
    """The pump's loop sweep and the deck's AC lines start at or below 1 Hz, at no fewer
    points a decade than resolve the crossings (20), and the DC figures are read there."""
    assert pump.LOOP_F_HZ[0] <= 1.0 and pump.LOOP_PTS_DEC >= 20
    ctl = amp._loop_control(["mid"], "la", "lg", load_kit("sky130"), "loop_x", pump.LOOP_F_HZ,
                            pump.LOOP_PTS_DEC)
    acs = [ln.split() for ln in ctl if ln.startswith("ac ")]
    assert len(acs) == 2 and all(float(a[3]) <= 1.0 and int(a[2]) >= 20 for a in acs)
    f, t = _one_crossing(0.0, -110.0)
    assert amp.loop_figures(f, t)["dc_loop_f_hz"] == f[0]


# ------------------------------------------------------------------ the break


@pytest.fixture(params=KITS)
def circ(request):
    kit = load_kit(request.param)
    return cp.schematic(kit, cp.default_sizes(kit))


def _old_break(c, amp_name: str, net: str):
    """The break before issue 15 (a second method for A1 and A3): the amplifier's devices keep
    the net as LA, every other device takes it as LG."""
    pre = f"{amp_name}_"
    return tuple(replace(d, nets={k: ("LA" if d.name.startswith(pre) else "LG") if v == net
                                  else v for k, v in d.nets.items()}) for d in c.devices)


@pytest.mark.parametrize("amp_name, net", [("A1", "VBP"), ("A3", "VBN")])
def test_a1_and_a3_breaks_are_unchanged(circ, amp_name, net):
    assert cp.broken(circ, amp_name).devices == _old_break(circ, amp_name, net)


def test_a2_break_puts_its_input_gates_and_the_loads_on_the_driven_side(circ):
    """A2 is a follower through an inverting output stage (INP on its own output n2, INN on
    OUT): its INP pair's gates (MN1, MP1) and the idle branch's switches (MP2B, MN2B, drains on
    n2) take LG; its output stage (MOP, MON drains) and its Miller capacitors' n2 plates take
    LA; nothing else changes, and no A2 gate is left on LA (its loop would stay closed)."""
    b = cp.broken(circ, "A2")
    assert "N2" not in b.nets()
    by = {d.name: d for d in b.devices}
    lg = {(d.name, k) for d in b.devices for k, v in d.nets.items() if v == "LG"}
    la = {(d.name, k) for d in b.devices for k, v in d.nets.items() if v == "LA"}
    assert lg == {("A2_MN1", "g"), ("A2_MP1", "g"), ("MP2B", "d"), ("MN2B", "d")}
    assert la == {("A2_MOP", "d"), ("A2_MON", "d"), ("A2_CCP", "n"), ("A2_CCN", "n")}
    assert not any(d.nets.get("g") == "LA" for d in b.devices)
    for d in circ.devices:
        new = by[d.name]
        assert {k: v for k, v in new.nets.items() if v not in ("LA", "LG")} == \
            {k: v for k, v in d.nets.items() if v != "N2"}, d.name
        assert {k for k, v in d.nets.items() if v == "N2"} == \
            {k for k, v in new.nets.items() if v in ("LA", "LG")}, d.name


# ------------------------------------------------------------------ A3 with the reference's C


@pytest.mark.parametrize("a, b", [(74.0, 62.0), (62.0, 74.0), (61.0, 61.0)])
def test_worse_pm_is_the_lower_either_order(a, b):
    assert cp.worse_pm(a, b) == min(a, b)
    assert cp.worse_pm(b, a) == min(a, b)
    assert cp.worse_pm(a, None) is None and cp.worse_pm(None, b) is None


def _cell(tmp_path) -> tuple:
    """(SKY130 kit, cp's schematic netlist at the default sizes in `tmp_path`, with the
    sizing.json the benches read beside it)."""
    kit = load_kit("sky130")
    sz = cp.default_sizes(kit)
    (tmp_path / "sizing.json").write_text(json.dumps(sz.to_json()))
    net = tmp_path / "cp.spice"
    circ = cp.schematic(kit, sz)
    net.write_text(subckt(kit, circ, "sim"))
    # the bench variants beside it, as the flow writes them (glasp.flow.write_variant_netlists)
    write_variant_netlists(kit, variant_circuits(cp, circ), tmp_path)
    return kit, net


@pytest.mark.parametrize("nocap, cap", [(74.0, 62.0), (62.0, 74.0)])
def test_loop_bench_takes_the_worse_a3_run(tmp_path, monkeypatch, nocap, cap):
    """The loop bench (its runs replaced by records) runs A1, A2, A3 and A3 with the spec's
    IREF capacitance, each on its own break, and its pm_a3_deg is the worse A3 run either
    way round; pm_a2_deg is A2's run."""
    kit, net = _cell(tmp_path)
    calls = []

    def fake(kit_, netlist, corner, run_dir, *, top, amp, iref_cap_pf=None, **kw):
        calls.append((amp, iref_cap_pf, netlist.read_text()))
        pm = {"A1": 71.0, "A2": 68.0, "A3": cap if iref_cap_pf else nocap}[amp]
        lo = {"ugf_mhz": 0.0 if amp == "A2" else 1.0}           # A2: no crossing at lo
        return {**RECORD, "pm_deg": pm, "ugf_mhz": 5.0, "pm_over_180": False,
                "iref_cap_pf": float(iref_cap_pf or 0.0),
                "points": {"lo": lo, "mid": {"ugf_mhz": 5.0}}}

    monkeypatch.setattr(pump, "run_loop", fake)
    import types
    r = cp.BENCHES["loop"](kit, net, "typical", tmp_path / "loop",
                           types.SimpleNamespace(i_ua=100.0, window_v=kit.window_v))
    assert [(a, c) for a, c, _ in calls] == [("A1", None), ("A2", None), ("A3", None),
                                             ("A3", IREF_CAP_PF)]
    assert calls[2][2] == calls[3][2]                     # the same A3 break
    assert "LA" in calls[1][2] and calls[1][2] != calls[0][2]
    assert (r["pm_a3_nocap_deg"], r["pm_a3_cap_deg"]) == (nocap, cap)
    assert r["pm_a3_deg"] == min(nocap, cap)
    assert (r["pm_a1_deg"], r["pm_a2_deg"]) == (71.0, 68.0)
    assert r["iref_cap_pf"] == IREF_CAP_PF and not r["pm_over_180"]
    assert r["no_crossing"] == {"a1": [], "a2": ["lo"], "a3": [], "a3_cap": []}


def test_iref_cap_netlist_wraps_the_cell_with_the_spec_capacitance(tmp_path):
    kit = load_kit("sky130")
    net = tmp_path / "cp.spice"
    net.write_text(subckt(kit, cp.schematic(kit, cp.default_sizes(kit)), "sim"))
    w = cp.iref_cap_netlist(net, IREF_CAP_PF, tmp_path / "w").read_text()
    pins = re.search(r"^\.subckt\s+cp\s+(.*)$", net.read_text(), re.M | re.I).group(1).split()
    assert f".subckt {cp.IREF_CAP_TOP} {' '.join(pins)}" in w
    assert f"XCORE {' '.join(pins)} cp" in w
    (cap,) = [ln for ln in w.splitlines() if ln.upper().startswith("C")]
    assert cap.split()[1:3] == ["IREF", "0"] and cap.split()[3] == f"{IREF_CAP_PF:g}p"


# ------------------------------------------------------------------ A2's PM two ways


def _loop_step(pm_ac: dict, pm_os: dict, cap_pf: float = IREF_CAP_PF):
    """Loop and step records of A1, A2, A3 and A3 with the capacitance (keys as the flow's)."""
    loop = {**RECORD}
    step = {**RECORD, "vcm_v": 0.9, "iref_cap_pf": cap_pf,
            "a2_run": {**RECORD, "vcm_v": 0.9}, "cap_run": {**RECORD, "vcm_v": 0.9}}
    for a in ("A1", "A2", "A3", "A3_cap"):
        mid = {"vcm_v": 0.9, "pm_deg": pm_ac.get(a, 70.0), "positive_feedback": False}
        loop[a.lower()] = {"points": {"mid": mid}, "iref_cap_pf": IREF_CAP_PF if "cap" in a
                           else 0.0}
        os = pm_os.get(a, 70.0)
        step[a] = {"settled": True, "step_gain": 1.0, "pm_from_os_deg": os,
                   "overshoot_pct": 5.0}
    return loop, step


@pytest.mark.parametrize("pm_os, ok", [
    (65.0 + 0.99 * PM_TOL_DEG, True), (65.0 + 1.01 * PM_TOL_DEG, False),
    (65.0 - 0.99 * PM_TOL_DEG, True), (65.0 - 1.01 * PM_TOL_DEG, False)])
def test_a2_pm_crosscheck_each_side(pm_os, ok):
    loop, step = _loop_step({"A2": 65.0}, {"A2": pm_os})
    assert (cp.pm_crosscheck(loop, step, "A2") == []) == ok
    msgs = cp.pm_crosschecks(loop, step, PM_TOL_DEG)
    assert (msgs == []) == ok
    assert all(m.startswith("A2:") for m in msgs)       # A1, A3, A3 with C still agree


@pytest.mark.parametrize("amp_name", ["A1", "A2", "A3", "A3_cap"])
def test_one_planted_disagreement_fails_alone(amp_name):
    loop, step = _loop_step({amp_name: 65.0}, {amp_name: 65.0 + 1.01 * PM_TOL_DEG})
    msgs = cp.pm_crosschecks(loop, step, PM_TOL_DEG)
    assert len(msgs) == 1
    assert ("pF on IREF" in msgs[0]) == (amp_name == "A3_cap")


def test_a2_without_a_step_or_a_loop_pm_disagrees():
    loop, step = _loop_step({}, {})
    del step["A2"]
    assert cp.pm_crosscheck(loop, step, "A2")
    loop, step = _loop_step({}, {})
    del loop["a2"]
    assert cp.pm_crosscheck(loop, step, "A2")
    loop, step = _loop_step({"A2": None}, {})
    assert cp.pm_crosscheck(loop, step, "A2")
    loop, step = _loop_step({}, {})
    del step["A3_cap"]
    assert cp.pm_crosschecks(loop, step, PM_TOL_DEG)
    loop, step = _loop_step({}, {}, cap_pf=2 * IREF_CAP_PF)
    assert cp.pm_crosschecks(loop, step, PM_TOL_DEG)


@pytest.mark.parametrize("run, key, value", [("a2_run", "corner", "slow"),
                                             ("cap_run", "temp_c", 85.0),
                                             ("a2_run", "vcm_v", 0.8), ("cap_run", None, None)])
def test_a_step_run_elsewhere_disagrees(run, key, value):
    """The held A2 run and the with-capacitance A3 run must have run where the loop and the
    pump's step did (same corner, temperature, point); a missing run disagrees."""
    loop, step = _loop_step({}, {})
    assert cp.pm_crosschecks(loop, step, PM_TOL_DEG) == []
    if key is None:
        del step[run]
    else:
        step[run][key] = value
    msgs = cp.pm_crosschecks(loop, step, PM_TOL_DEG)
    assert msgs and all(run in m for m in msgs)


# ------------------------------------------------------------------ A2's step, A1 and A3 held


def test_held_bias_moves_every_vbp_vbn_terminal_but_the_drivers(circ):
    """The held cell: every terminal on VBP and VBN moves to VBPX and VBNX except A1's on VBP
    and A3's on VBN (their output stages), so that no gate of the pump follows A1 or A3."""
    h = cp.held_bias(circ)
    assert h.pins == circ.pins + ("VBPX", "VBNX")
    for d, e in zip(circ.devices, h.devices):
        for k, v in d.nets.items():
            if v == "VBP":
                assert e.nets[k] == ("VBP" if d.name.startswith("A1_") else "VBPX"), d.name
            elif v == "VBN":
                assert e.nets[k] == ("VBN" if d.name.startswith("A3_") else "VBNX"), d.name
            else:
                assert e.nets[k] == v, d.name
    assert not any(d.nets.get("g") in ("VBP", "VBN") for d in h.devices)
    assert {d.name for d in h.devices if "VBP" in d.nets.values()} == \
        {d.name for d in circ.devices if d.name.startswith("A1_") and "VBP" in d.nets.values()}


def test_step_bench_takes_a2_from_the_held_run(tmp_path, monkeypatch):
    """The step bench (its runs replaced by records) runs the pump, then the held cell with
    VBP and VBN at the operating point's values (A2's figures), then the cell with the spec's
    IREF capacitance (A3_cap)."""
    import types
    from glasp.benches import mc

    kit, net = _cell(tmp_path)
    calls = []

    def fake_step(kit_, netlist, corner, run_dir, *, top, nodes, **kw):
        calls.append((top, dict(nodes), netlist.read_text()))
        return {**RECORD, "vcm_v": 0.9, **{a: {"tag": top, "node": n} for a, n in nodes.items()}}

    monkeypatch.setattr(pump, "run_step", fake_step)
    monkeypatch.setattr(mc, "primed_nodes", lambda *a, **k: {"vbp": 0.777, "vbn": 0.555})
    r = cp.BENCHES["step"](kit, net, "typical", tmp_path / "step",
                           types.SimpleNamespace(i_ua=100.0, window_v=kit.window_v))
    assert [c[0] for c in calls] == [cp.NAME, cp.HELD_TOP, cp.IREF_CAP_TOP]
    assert r["A2"]["tag"] == cp.HELD_TOP and r["A2"]["node"].endswith(".n2")
    assert r["A2_pump"]["tag"] == cp.NAME and r["A1"]["tag"] == r["A3"]["tag"] == cp.NAME
    assert r["A3_cap"]["tag"] == cp.IREF_CAP_TOP and r["iref_cap_pf"] == IREF_CAP_PF
    held = calls[1][2]
    assert "vbpx VSS 0.777" in held and "vbnx VSS 0.555" in held


# ------------------------------------------------------------------ one real A2 loop a kit


@pytest.mark.parametrize("kit_block", kit_block_params((cp.NAME,)))
def test_a2_loop_is_cut_and_measured(kit_block):
    """A2's loop at typical, mid-window, as the session's cp flow measured it from the cell's
    own break: a loop gain from 1 Hz with DC gain, one defined PM between 0 and 180 deg,
    negative feedback at DC (a break that left A2's INN gates on its own side would measure no
    loop gain). The PM against the row's limit is the flow's (the spec table)."""
    kit_name, _ = kit_block
    _, _, s = flow_run(kit_name, cp.NAME)
    mid = s["bench_detail"]["schematic"]["loop"]["typical"]["a2"]["points"]["mid"]
    print(f"{kit_name}: A2 PM {mid['pm_deg']:.2f} deg at {mid['ugf_mhz']:.2f} MHz, DC "
          f"{mid['dc_loop_gain_db']:.1f} dB (row: {PM_A2_ROW['side']} {PM_A2_ROW['limit']})")
    assert mid["dc_loop_f_hz"] <= 1.0
    assert mid["dc_loop_gain_db"] > 20.0 and mid["dc_loop_sign"] == 1
    assert not mid["positive_feedback"] and not mid["pm_over_180"]
    assert len(mid["crossings_mhz"]) >= 1 and 0.0 < mid["pm_deg"] < 180.0


def test_a_bench_never_falls_back_when_its_variant_is_missing(tmp_path):
    """The loop bench finds each amplifier's broken loop beside the netlist it is sent (the
    flow writes the schematic's, and the extracted view's from the variants' layouts); without
    it the bench fails rather than take another view's."""
    from glasp.benches.ngspice import BenchError

    kit = load_kit("sky130")
    net = tmp_path / "cp.spice"
    net.write_text(subckt(kit, cp.schematic(kit, cp.default_sizes(kit)), "sim"))
    with pytest.raises(BenchError, match="variant a1_break"):
        cp.variant_netlist(net, "a1_break")


def test_the_closed_copy_joins_the_break_and_drops_its_pins(tmp_path):
    """closed_netlist: the broken variant's LG net becomes LA inside the cell, the header loses
    both break pins; a netlist without them is refused."""
    from glasp.benches.ngspice import BenchError

    kit = load_kit("sky130")
    circ = cp.schematic(kit, cp.default_sizes(kit))
    br = tmp_path / "b.spice"
    br.write_text(subckt(kit, cp.broken(circ, "A1"), "sim"))
    closed = cp.closed_netlist(br, cp.NAME, tmp_path).read_text()
    head = next(ln for ln in closed.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[2:] == list(cp.PINS)
    body = [ln.split() for ln in closed.splitlines() if ln.startswith("X")]
    assert not any("LG" in t for t in body) and sum("LA" in t for t in body) >= 2
    # the same devices as the unbroken circuit with VBP renamed LA
    want = [" ".join("LA" if t == "VBP" else t for t in ln.split())
            for ln in subckt(kit, circ, "sim").splitlines() if ln.startswith("X")]
    assert sorted(ln for ln in closed.splitlines() if ln.startswith("X")) == sorted(want)
    with pytest.raises(BenchError, match="lacks the break pins"):
        cp.closed_netlist(_plain(tmp_path, kit, circ), cp.NAME, tmp_path)


def _plain(tmp_path, kit, circ):
    p = tmp_path / "plain.spice"
    p.write_text(subckt(kit, circ, "sim"))
    return p
