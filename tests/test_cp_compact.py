"""cp drawn compact (issue 16), without a flow run: the idle step's second method (the charge
bench's first 2 ns against the pulse bench) each side of its tolerance, the charge bench's
pulse-step reader on unequal pulses, the sizing's measured solves, and the amplifier cells'
structure per role."""
from __future__ import annotations

import numpy as np
import pytest
import yaml

from glasp.benches.charge import PULSE_AT_NS, SLOTS, pulse_steps_mv
from glasp.cells import cp
from glasp.kits import load_kit
from glasp.sizing import SizingError
from glasp.sizing import cp as sizing
from glasp.sizing.types import MosSize

from conftest import ROOT

# the tolerance, read here from spec/cp.yaml with plain YAML (not from the code under test)
REL = float(yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())["crosschecks"][
    "idle_step_charge_rel"]["value"])


def _charge(up: float, dn: float) -> dict:
    return {"points": {"mid": {"probe_steps_mv": {"n2": {"up1": up, "dn1": dn}}}}}


@pytest.mark.parametrize("up, dn", [(100.0, 80.0), (80.0, 100.0)])
@pytest.mark.parametrize("k, ok", [(1 + 0.99 * REL, True), (1 + 1.01 * REL, False),
                                   (1 - 0.99 * REL, True), (1 - 1.01 * REL, False),
                                   (2.0, False), (0.5, False)])
def test_idle_step_against_the_charge_bench_each_side(up, dn, k, ok):
    """The larger of the charge bench's up and down steps (either order) is the reference:
    just inside its tolerance each side agrees, just past (and a factor of 2) disagrees."""
    assert (cp.idle_step_charge_check({"idle_step_in_pulse_mv": 100.0 * k}, _charge(up, dn), REL)
            == []) == ok


def test_idle_step_check_refuses_a_charge_run_without_the_probe():
    assert cp.idle_step_charge_check({"idle_step_in_pulse_mv": 1.0}, {"points": {"mid": {}}}, REL)
    assert cp.idle_step_charge_check({"idle_step_in_pulse_mv": 1.0}, {"points": {}}, REL)


def test_idle_step_check_through_crosschecks_one_corner_past():
    """Through the block's cross-check: one corner just past while another agrees, and a
    corner without its pulse run is not judged by it."""
    res = {("schematic", "charge", "typical"): _charge(50.0, 40.0),
           ("schematic", "pulse", "typical"): {"idle_step_in_pulse_mv": 50.0},
           ("schematic", "charge", "slow"): _charge(50.0, 40.0),
           ("schematic", "pulse", "slow"): {"idle_step_in_pulse_mv": 50.0 * (1 + 1.01 * REL)},
           ("schematic", "charge", "fast"): _charge(50.0, 40.0)}
    out = cp.XC_MORE["idle_step_vs_charge"](None, None, None, res,
                                            {"idle_step_charge_rel": REL})
    assert out["schematic"]["typical"] == [] and out["schematic"]["slow"]
    assert "fast" not in out["schematic"]


def test_pulse_steps_take_each_pulse_first_window_only():
    """Up and down pulses with unequal steps (both orders): each slot's figure is the largest
    distance inside its own first 2 ns; a larger excursion later in the pulse is not counted."""
    slot = 1000.0
    for a, b in ((30.0, 70.0), (70.0, 30.0)):
        t = np.arange(0, 5 * slot, 0.05) * 1e-9
        v = np.full_like(t, 0.6)
        for name, mv in (("up1", a), ("dn1", b)):
            t_on = (SLOTS.index(name) * slot + PULSE_AT_NS) * 1e-9
            ramp = (t >= t_on) & (t <= t_on + 2e-9)
            v[ramp] = 0.6 - mv * 1e-3 * (t[ramp] - t_on) / 2e-9
            later = (t > t_on + 10e-9) & (t < t_on + 20e-9)
            v[later] = 0.6 - 0.5                      # 500 mV, outside the 2 ns window
        s = pulse_steps_mv(t, v, 0.6, slot)
        assert s["up1"] == pytest.approx(a, rel=1e-6) and s["dn1"] == pytest.approx(b, rel=1e-6)


def test_solve_converges_and_refuses_a_stuck_size():
    """The measured solve: a measure ~ 1 / L meets its target within the tolerance; a rescale
    that no longer moves the size (clamped) is a SizingError, never a result."""
    start = MosSize(w_nm=420, l_nm=10000)
    sz, passes = sizing._solve("x", lambda s: 10000.0 / s.l_nm, start, 0.5,
                               lambda s, r: MosSize(w_nm=s.w_nm, l_nm=int(s.l_nm / r)))
    assert sz.l_nm == 20000 and len(passes) == 2
    with pytest.raises(SizingError):
        sizing._solve("x", lambda s: 10000.0 / s.l_nm, start, 0.5,
                      lambda s, r: MosSize(w_nm=s.w_nm, l_nm=min(15000, int(s.l_nm / r))))


def test_each_role_has_its_own_cell():
    """A1 and A3 carry the low-side clamp and no output stage; A2 carries the class-AB output
    stage and no clamp; every amplifier device is prefixed by its role; the bias is shared."""
    names = {r: {n for n, *_ in cp.amp_nets(r)} for r in cp.AMPS}
    for r in ("A1", "A3"):
        assert {f"{r}_MLP", f"{r}_MLN"} <= names[r]
        assert not {f"{r}_MOP", f"{r}_MON", f"{r}_MBT"} & names[r]
    assert {"A2_MOP", "A2_MON", "A2_MBT"} <= names["A2"]
    assert not {"A2_MLP", "A2_MLN"} & names["A2"]
    assert all(n.startswith(f"{r}_") for r, ns in names.items() for n in ns)
    gates = {g for *_, g, _ in cp.device_nets()}
    assert {"VBNB", "VBPB", "VBNC", "VL"} <= gates


def test_startup_stacks_are_two_diodes_between_their_nodes():
    """The start-up assist: from the IREF pin down to VBN and from VBP down to n3, each two
    diode-connected NMOS in series (drain on gate), so that it conducts only across about two
    thresholds."""
    c = cp.schematic(load_kit("sky130"), cp.default_sizes(load_kit("sky130")))
    for top, mid, bot, (a, b) in (("IREF", "SU", "VBN", ("MSU1", "MSU2")),
                                  ("VBP", "SV", "N3", ("MSV1", "MSV2"))):
        d1, d2 = c.device(a), c.device(b)
        assert d1.kind == d2.kind == "nmos"
        assert (d1.nets["d"], d1.nets["g"], d1.nets["s"]) == (top, top, mid)
        assert (d2.nets["d"], d2.nets["g"], d2.nets["s"]) == (mid, mid, bot)
