"""Planted faults of every block on each kit: each is a copy of the good design with one fault;
its gate must catch it, and every gate passes its controls (the good design, cases just inside a
limit) in the same run.

Besides the campaign's own verdicts, each block's spec-fault rows are recomputed here
(SPEC_FAULT_CHECKS: cp_core's from the bench's raw sweeps and its spec file: the same raw data,
so this catches a wrong reduction or gate, not a wrong simulation), the DRC
count-of-one from the KLayout report, the LVS length rows (each side, just inside and just past,
once each) against the kit's length tolerance, and the reference-port rows (in order, two
swapped) against the block's PINS. The layout rows are checked on the blocks with a drawn
layout (DRAWN); a block at schematic level only has none, and its campaign says why."""
from __future__ import annotations

import functools
from pathlib import Path

import klayout.rdb as rdb
import numpy as np
import pytest
import yaml

from glasp.cells import block_module, has_layout
from glasp.faults import layout_note, print_campaign, run_campaign
from glasp.kits import load_kit

from conftest import CIRCUIT, DRAWN, ROOT, RUNS, kit_block_params

LAYOUT_GATES = ("LVS", "DRC", "ring check")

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


@functools.lru_cache(maxsize=None)
def campaign(kit: str, block: str) -> tuple[list[dict], list[str]]:
    """(rows, lines of campaign.txt) of the one campaign of `block` on `kit` in this worker (the
    costly part; its tests share the xdist group faults_<kit>_<block>)."""
    out = RUNS / "faults" / kit / block
    rows = run_campaign(kit, block, out, sizes=block_module(block).default_sizes(load_kit(kit)))
    return rows, (out / "campaign.txt").read_text().splitlines()


def _kinds(rows: list[dict], kinds: tuple[str, ...]) -> None:
    """Every gate kind of `kinds` is exercised: a control that passes, a fault that fails."""
    gates = [r["gate"] for r in rows]
    for kind in kinds:
        assert any(g.startswith(kind) and "pass" in g for g in gates), kind
        assert any(g.startswith(kind) and "pass" not in g for g in gates), kind


@pytest.mark.parametrize("kit_block", kit_block_params(CIRCUIT, prefix="faults"))
def test_every_planted_fault_is_caught(kit_block, capsys):
    """Every block's campaign: all rows caught and printed, its spec faults re-read by a second
    method; layout rows exactly when the block has a layout, else campaign.txt ends with the
    note that they wait for it (no row)."""
    kit, block = kit_block
    rows, printed = campaign(kit, block)
    notes = [] if has_layout(block_module(block)) else [layout_note(kit, block)]
    assert printed[len(rows):] == notes and len(printed) == len(rows) + len(notes)
    assert all(ln.split()[:2] == [kit, block] for ln in printed)
    with capsys.disabled():
        print()
        print_campaign(rows)
    _kinds(rows, ("spec ",))
    assert any(r["gate"].startswith(LAYOUT_GATES) for r in rows) == (not notes)
    missed = [r for r in rows if not r["caught"]]
    assert not missed, missed
    SPEC_FAULT_CHECKS[block](rows)


@pytest.mark.parametrize("kit_block", kit_block_params(DRAWN, prefix="faults"))
def test_every_layout_fault_is_caught_with_its_controls(kit_block):
    """The layout rows of each drawn block's campaign (the same run as above)."""
    rows, _ = campaign(*kit_block)
    _kinds(rows, LAYOUT_GATES)
    # each side of the LVS width tolerance, just inside and just past
    for side in ("wider", "narrower"):
        for case in ("inside", "past"):
            assert any(f"just {case} LVS width" in r["fault"] and f"layout {side}" in r["fault"]
                       for r in rows), (side, case)
    # each side of the LVS length tolerance, just inside and just past, once each
    for side in ("longer", "shorter"):
        for case in ("inside", "past"):
            assert sum(f"just {case} LVS length" in r["fault"] and f"layout {side}" in r["fault"]
                       for r in rows) == 1, (side, case)
    assert sum("LVS length tol" in r["fault"] for r in rows) == 4
    # the reference's ports: in the interface order (control) and two swapped, once each
    assert sum(r["gate"] == "LVS fails (pin order)" for r in rows) == 1
    assert sum(r["fault"].startswith("control: reference .subckt") for r in rows) == 1
    # nine generic controls (LVS good, the two just-inside widths and lengths, the reference in
    # order, DRC good and its just-inside gap, the ring check's good layout) and at least one of
    # the block's own spec faults
    assert sum(r["fault"].startswith("control") for r in rows) >= 10
    missed = [r for r in rows if not r["caught"]]
    assert not missed, missed
    _check_drc_count(rows)
    _check_length_rows(*kit_block, rows)
    _check_port_rows(kit_block[1], rows)


def _check_length_rows(kit: str, block: str, rows: list[dict]) -> None:
    """The length rows against the kit's LVS length tolerance (kit data, measured): inside
    cases at most the tolerance, past cases above it; a past case's property errors are all on
    the block's length device (FAULTS "length", else "width"), on L."""
    tol = float(load_kit(kit).data["signoff"]["lvs"]["length_tol"])
    faults = block_module(block).FAULTS
    device = faults.get("length") or faults["width"]
    for r in rows:
        if "LVS length tol" not in r["fault"]:
            continue
        ll, ls = r["data"]["layout_l_nm"], r["data"]["schematic_l_nm"]
        rel = abs(ll - ls) / ((ll + ls) / 2)
        if r["fault"].startswith("control"):
            assert rel <= tol and not r["data"]["property_mismatches"], r
        else:
            mism = r["data"]["property_mismatches"]
            assert rel > tol and mism, r
            assert {str(m["schematic"]).split(":")[-1] for m in mism} == {device}, r
            assert all("l" in _param_names(m["values"]) for m in mism), mism


def _param_names(values: dict) -> set[str]:
    """Names of the differing parameters of one property mismatch, lower-case: KLayout gives
    {param: [layout, schematic]}, netgen {layout: {param: v}, schematic: {param: v}}."""
    if set(values) <= {"layout", "schematic"}:
        return {k.lower() for side in values.values() for k in side}
    return {k.lower() for k in values}


def _check_port_rows(block: str, rows: list[dict]) -> None:
    """The port rows against the block's interface (its PINS): the control's reference lists
    them in order, the fault's differs from it in exactly two positions, the ones the cause
    names."""
    pins = list(block_module(block).PINS)
    (good,) = [r for r in rows if r["fault"].startswith("control: reference .subckt")]
    (bad,) = [r for r in rows if r["gate"] == "LVS fails (pin order)"]
    assert good["data"]["pin_order"]["reference"] == pins == good["data"]["pin_order"]["interface"]
    ref = bad["data"]["pin_order"]["reference"]
    moved = [k for k in range(len(pins)) if ref[k] != pins[k]]
    assert sorted(ref) == sorted(pins) and len(moved) == 2, ref
    assert all(f"position {k + 1} is {ref[k]}" in bad["evidence"] for k in moved), bad


def _check_sizing_rows(rows: list[dict]) -> None:
    """cp_core, from the raw sweeps and spec/cp_core.yaml: past cases a little over the limit,
    controls a little under it, each matching the bench's own figure."""
    spec = yaml.safe_load((ROOT / "spec" / "cp_core.yaml").read_text())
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


def _check_amp_rows(rows: list[dict]) -> None:
    """cp_amp, from the gain bench's raw follower operating points (gain_op_<k>.dat): the good
    schematic follows every common-mode point within 50 mV; with INP and INN swapped the output
    leaves the input by more than a tenth of the supply somewhere (it runs to a rail). The tail
    doubled in the layout is a property error of that device alone."""
    def worst_follow_v(run_dir: str) -> float:
        gaps = []
        for f in sorted(Path(run_dir).glob("gain_op_*.dat")):
            names = f.read_text().splitlines()[0].split()
            vals = np.loadtxt(f, skiprows=1, ndmin=2)[0]
            v = dict(zip(names, vals))
            gaps.append(abs(v["v(out_a0)"] - v["v(cm0)"]))
        assert len(gaps) >= 7, run_dir
        return max(gaps)

    (good,) = [r for r in rows if r["fault"] == "control: good schematic"]
    (swap,) = [r for r in rows if r["fault"] == "schematic: INP and INN swapped"]
    assert worst_follow_v(good["data"]["run_dir"]) < 0.05, good
    assert worst_follow_v(swap["data"]["run_dir"]) > 0.1 * swap["data"]["supply_v"], swap
    (tail,) = [r for r in rows if r["fault"].startswith("layout: tail")]
    assert tail["data"]["layout_w_nm"] == 2 * tail["data"]["schematic_w_nm"]
    assert tail["data"]["property_errors"] > 0, tail


def _raw(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file by name, read with numpy."""
    names = path.read_text().splitlines()[0].lower().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, k] for k, n in enumerate(names)}


def _check_cp_rows(rows: list[dict]) -> None:
    """cp, from the DC bench's raw sweeps (window points only: the sweeps start outside the
    window) and spec/cp.yaml: the good cell inside mismatch, deviation and idle limits; A1 tied
    past mismatch; the doubled sink past deviation; A2 tied past the idle limit; the swapped
    controls drive current into OUT with both sides off."""
    spec = yaml.safe_load((ROOT / "spec" / "cp.yaml").read_text())["rows"]
    by = {r["fault"]: r for r in rows}
    dirs = {r["data"]["run_dir"].rsplit("/", 1)[-1]: Path(r["data"]["run_dir"]) / "dc"
            for r in rows if "run_dir" in r["data"]}

    def window(d: dict, hi: float) -> dict:
        """A raw sweep's points inside the window, in rising OUT order (the down sweep runs
        back from above the window)."""
        k = np.argsort(d["v-sweep"])
        v = d["v-sweep"][k]
        w = (v >= 0.3 - 1e-6) & (v <= hi + 1e-6)
        return {c: col[k][w] for c, col in d.items()}

    def figures(tag: str) -> dict[str, float]:
        up, dn, idle = (_raw(dirs[tag] / f) for f in ("up.dat", "dn.dat", "idle.dat"))
        hi = float(np.max(up["v-sweep"]))          # the up sweep ends at the high edge
        up, dn, idle = window(up, hi), window(dn, hi), window(idle, hi)
        assert np.allclose(up["v-sweep"], dn["v-sweep"])
        assert np.allclose(up["v-sweep"], idle["v-sweep"])
        iup, idn = up["i(vout)"] * 1e6, -dn["i(vout)"] * 1e6
        return {"mismatch_pct": float(np.max(np.abs(iup - idn) / ((iup + idn) / 2)) * 100),
                "deviation_pct": float(max(np.max(np.abs(iup - 100)), np.max(np.abs(idn - 100)))),
                "idle_err_mv": float(np.max(np.abs(idle["v(xdut.n2)"] - idle["v-sweep"])) * 1e3),
                "idle_ua": float(np.max(np.abs(idle["i(vout)"])) * 1e6)}

    good = figures("good")
    for key in ("mismatch_pct", "deviation_pct", "idle_err_mv"):
        assert good[key] <= float(spec[key]["limit"]), (key, good)
    assert figures("a1_open")["mismatch_pct"] > float(spec["mismatch_pct"]["limit"])
    assert figures("sink_x2")["deviation_pct"] > float(spec["deviation_pct"]["limit"])
    assert figures("a2_open")["idle_err_mv"] > float(spec["idle_err_mv"]["limit"])
    assert figures("up_swapped")["idle_ua"] > 50 > good["idle_ua"]
    assert by["schematic: UP and UPB exchanged"]["caught"]
    _check_cp_output_stage(spec, dirs)


# The charge bench's deck layout (glasp.benches.charge: its slots in order, the run's pulse
# widths in cp's charge bench) and the pulse bench's (glasp.benches.pump.run_pulse: its first
# pulse 200 ns in), stated: each figure is re-derived from its run's raw file, the fixed charge
# against the good cell's DC up current at the same point (not from the bench's two widths).
CHARGE_SLOTS = ("idle", "up1", "up2", "dn1", "dn2")
CHARGE_SLOT_NS, CHARGE_T1_NS = 1000.0, 200.0
PULSE_FIRST_NS = 200.0


def _check_cp_output_stage(spec: dict, dirs: dict[str, Path]) -> None:
    """cp's A2 output-stage faults, a second method: the up and down pulses' charge (raw q.dat
    of the charge run at mid-window, less the idle slot's) against the good cell's DC currents
    at mid-window times the pulse width, and the idle node's largest distance from OUT after
    the first pulse (raw pulse.dat); the good cell within q_fixed_max_fc's and idle_step_mv's
    limits, each fault (the push device MOP removed, the pull device MON removed) past one."""
    q_lim = float(spec["q_fixed_max_fc"]["limit"])
    s_lim = float(spec["idle_step_mv"]["limit"])
    up = _raw(dirs["good"] / "up.dat")
    mid = (0.3 + float(np.max(up["v-sweep"]))) / 2     # the up sweep ends at the high edge
    iup = float(np.interp(mid, up["v-sweep"], up["i(vout)"]))
    dn = _raw(dirs["good"] / "dn.dat")
    k = np.argsort(dn["v-sweep"])
    idn = -float(np.interp(mid, dn["v-sweep"][k], dn["i(vout)"][k]))

    def fixed_fc(tag: str) -> float:
        q = _raw(dirs[tag].parent / "charge" / "q.dat")
        t, i = q["time"], q["i(vh_mid)"]
        cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])

        def slot(name: str) -> float:
            n = CHARGE_SLOTS.index(name)
            a, b = n * CHARGE_SLOT_NS * 1e-9, (n + 1) * CHARGE_SLOT_NS * 1e-9
            return float(np.interp(b, t, cum) - np.interp(a, t, cum))

        q_up = slot("up1") - slot("idle") - iup * CHARGE_T1_NS * 1e-9
        q_dn = -(slot("dn1") - slot("idle")) - idn * CHARGE_T1_NS * 1e-9
        return max(abs(q_up), abs(q_dn)) * 1e15

    def step_mv(tag: str) -> float:
        p = _raw(dirs[tag].parent / "pulse" / "pulse.dat")
        after = p["time"] >= PULSE_FIRST_NS * 1e-9
        return float(np.max(np.abs(p["v(xdut_p.n2)"][after] - mid)) * 1e3)

    assert fixed_fc("good_q") <= q_lim and step_mv("good_q") <= s_lim
    for tag in ("a2_no_push", "a2_no_pull"):
        assert fixed_fc(tag) > q_lim or step_mv(tag) > s_lim, tag


# The second-method check of each block's spec faults: a new block adds its own here.
SPEC_FAULT_CHECKS = {"cp_core": _check_sizing_rows, "cp_amp": _check_amp_rows,
                     "cp": _check_cp_rows}


def _check_drc_count(rows: list[dict]) -> None:
    """The KLayout reports, read here: the good layout has no item, the spacing fault one."""
    (row,) = [r for r in rows if r["gate"] == "DRC count == 1"]
    assert row["data"]["reports"]
    assert [_items(p) for p in row["data"]["reports"]] == [1] * len(row["data"]["reports"])
    lyrdb = [p for p in row["data"]["good_reports"] if p.endswith(".lyrdb")]
    assert lyrdb and [_items(p) for p in lyrdb] == [0] * len(lyrdb)
