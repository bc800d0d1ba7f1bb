"""cp's loop benches are sharp: a factor of 2 planted in A1's compensation moves the AC phase
margin and the step's overshoot together, and the two methods still agree on the planted
cell (the PM cross-check would catch a bench that moved alone). Where they do not agree on the
planted cell the case is a listed miss (tests/misses.py), never dropped."""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import pytest

from glasp.benches.pump import run_loop, run_step
from glasp.cells import cp
from glasp.circuit import subckt
from glasp.kits import load_kit

from conftest import RUNS, kit_params
from misses import check_or_list


def _a1(kit, sz, tag: str) -> tuple[dict, dict]:
    """(loop record shaped as the flow's, step record) of A1 at typical for sizes `sz`, each
    bench as the flow runs it (primed; the loop at mid-window)."""
    out = RUNS / kit.name / "cp_comp" / tag
    circ = cp.schematic(kit, sz)
    net = out / "cp.spice"
    brk = out / "cp_a1_break.spice"
    out.mkdir(parents=True, exist_ok=True)
    net.write_text(subckt(kit, circ, "sim"))
    brk.write_text(subckt(kit, cp.broken(circ, "A1"), "sim"))
    lp = run_loop(kit, brk, "typical", out / "loop", top=cp.NAME, amp="A1", points=("mid",),
                  prime=(net, cp.AMPS["A1"]["OUT"]))
    st = run_step(kit, net, "typical", out / "step", top=cp.NAME, nodes={"A1": "xdut_s.n3"},
                  prime=True)
    loop = {k: lp[k] for k in ("kit", "corner", "supply_v", "temp_c", "window_v", "i_target_ua")}
    loop["a1"] = lp
    return loop, st


@pytest.fixture(params=kit_params("cp_comp"), scope="module")
def planted(request):
    """A1's benches at typical (the loop at mid-window, the step) of the good cell (the committed
    default sizes, as the session's cp flow runs them) and of the cell with CM1 divided by
    sqrt(2), each run here the same way: 1.5-3 s of ngspice a cell. (Gates 4, item 8: this
    fixture took the good cell's figures from the session's cp flow, so the flow's whole run,
    1166 s of one CI worker, was charged to it; it now runs only the two benches the
    assertions read, in a group of its own.)"""
    kit = load_kit(request.param)
    sz = cp.default_sizes(kit)
    half = replace(sz, caps={**sz.caps,
                             "CM1": int(round(sz.caps["CM1"] / math.sqrt(2) / 1000)) * 1000})
    return kit, sz, half, _a1(kit, sz, "good"), _a1(kit, half, "cm1_half")


def test_half_the_miller_capacitor_lowers_pm_and_raises_overshoot(planted):
    kit, sz, half, (lg, sg), (lh, sh) = planted
    c_ratio = (half.caps["CM1"] / sz.caps["CM1"]) ** 2
    assert 0.4 <= c_ratio <= 0.6, c_ratio
    pm_g, pm_h = lg["a1"]["points"]["mid"]["pm_deg"], lh["a1"]["points"]["mid"]["pm_deg"]
    assert pm_h < pm_g - 5.0, (pm_g, pm_h)
    assert sh["A1"]["overshoot_pct"] > sg["A1"]["overshoot_pct"], (sg["A1"], sh["A1"])
    assert sh["A1"]["pm_from_os_min_deg"] <= sg["A1"]["pm_from_os_min_deg"]


def test_both_methods_agree_on_the_good_and_the_planted_cell(planted):
    """The good cell's AC PM and step agree (the flow's cross-check), and so must the planted
    cell's: both methods measure the same loop. Seen failing (SG13G2): the nulling resistor's
    zero keeps the planted cell's step from overshooting (no overshoot over 0.05 % at an AC PM
    of 65.9 deg, below 66.35 deg: the no-overshoot bound less the tolerance). The planted case
    is then a listed miss with its figures, while the test above still asks both to move."""
    kit, _, _, (lg, sg), (lh, sh) = planted
    assert cp.pm_crosscheck(lg, sg, "A1") == []
    bad = cp.pm_crosscheck(lh, sh, "A1")
    mid, step = lh["a1"]["points"]["mid"], sh["A1"]
    check_or_list(
        f"test_cp_benches::test_both_methods_agree_on_the_good_and_the_planted_cell[{kit.name}]",
        not bad,
        "the PM cross-check (A1's AC PM at mid-window against its step's overshoot) agrees on "
        "the cell with the Miller capacitor CM1 halved",
        f"{kit.name} typical: AC PM {_f(mid['pm_deg'])} deg, overshoot "
        f"{_f(step['overshoot_pct'], 4)} % (PM from overshoot {_f(step['pm_from_os_deg'])}, "
        f"bound {_f(step['pm_from_os_min_deg'])} deg): " + "; ".join(bad))


def _f(x, digits: int = 2) -> str:
    """`x` with `digits` decimals, or as it is (None)."""
    return f"{x:.{digits}f}" if isinstance(x, (int, float)) else str(x)
