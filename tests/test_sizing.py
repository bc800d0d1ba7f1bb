"""Sizing as code: measured square-law parameters, sizes on the kit grid, bad input stops cleanly."""
import math
from pathlib import Path

import pytest

from glasp.kits import load_kit
from glasp.spec import load_spec
from glasp.sizing.cp_core import (MC_DESIGN_FRACTION, SizingError, default_sizes, load_sizing,
                                  sigma_pair, size, size_and_write)

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "sizing"
# The design target, from the spec's Monte Carlo limit (spec/cp_core.yaml, not the sizing's copy).
TARGET = load_spec("cp_core")["rows"]["mc_3sigma_pct"]["limit"] * MC_DESIGN_FRACTION


@pytest.fixture(scope="session")
def sized(flow):
    """The sizing of the session's flow run (tests/conftest.py): kit, run folder, sizes, report."""
    kit_name, out, summary = flow
    kit = load_kit(kit_name)
    return kit, out, load_sizing(out / "sizing.json"), (out / "sizing.md").read_text()


def test_writes_sizing_json_and_md(sized, flow):
    kit, out, sz, report = sized
    assert sz.to_json() == flow[2]["sizes"]
    assert report.startswith(f"# cp_core sizing, kit {kit.name}")


def test_default_sizes_are_what_the_sizing_gives(sized):
    """The committed sizes sign-off falls back on are the sizing's own result at the defaults."""
    kit, _, sz, _ = sized
    assert default_sizes(kit) == sz


def _bad_inputs(kit):
    lmin = max(int(kit.device(k)["lmin_nm"]) for k in ("nmos", "pmos"))
    return [
        {"i_ua": 0.0}, {"i_ua": -100.0}, {"i_ua": float("nan")},
        {"l_nm": lmin - kit.grid_nm}, {"l_nm": lmin + 1},
        {"window_v": kit.supply_v / 2}, {"window_v": kit.supply_v}, {"window_v": 0.0},
    ]


def test_bad_input_raises_and_keeps_last_good(sized):
    kit, out, _, _ = sized
    before = {n: (out / n).read_bytes() for n in ("sizing.json", "sizing.md")}
    mtimes = {n: (out / n).stat().st_mtime_ns for n in before}
    for bad in _bad_inputs(kit):
        with pytest.raises(SizingError):
            size_and_write(kit, out, **bad)
    for n, data in before.items():
        assert (out / n).read_bytes() == data, n
        assert (out / n).stat().st_mtime_ns == mtimes[n], n


def test_error_messages_name_the_problem():
    kit = load_kit("sg13g2")
    with pytest.raises(SizingError, match="positive"):
        size(kit, 0.0, run_dir=RUNS / "err")
    with pytest.raises(SizingError, match="below the kit minimum"):
        size(kit, l_nm=100, run_dir=RUNS / "err")
    with pytest.raises(SizingError, match="wider than the supply"):
        size(kit, window_v=0.6, run_dir=RUNS / "err")


def test_sizes_respect_kit_minimums_grid_and_fingers(sized):
    kit, _, sz, _ = sized
    grid = kit.grid_nm
    for kind, m in (("nmos", sz.n_mirror), ("pmos", sz.p_mirror), ("nmos", sz.n_switch),
                    ("pmos", sz.p_switch)):
        dev = kit.device(kind)
        assert m.l_nm >= dev["lmin_nm"] and m.l_nm % grid == 0
        assert m.w_nm % m.nf == 0 and (m.w_nm // m.nf) % grid == 0
        assert m.w_nm // m.nf >= dev["wmin_nm"]
        assert m.w_nm // m.nf <= dev["wfinger_max_nm"]
    assert sz.n_switch.l_nm == kit.device("nmos")["lmin_nm"]
    assert sz.p_switch.l_nm == kit.device("pmos")["lmin_nm"]
    assert sz.mim_w_nm == sz.mim_l_nm == 10000


def test_mirror_lengths_hold_the_mismatch_target_and_no_more(sized):
    kit, _, sz, report = sized
    assert "uA/V2" in report and "sigma_pair" in report and "W = 2 I L / (k' Vov^2)" in report
    # The report's k' values, put back into the equation, meet the target; four grid steps
    # (20 nm) shorter on both would miss it (smallest devices that hold).
    kp = {}
    for line in report.splitlines():
        for k in ("nmos", "pmos"):
            if line.startswith(f"| {k} |"):
                kp[k] = float(line.split("|")[3]) * 1e-6
    i_a = sz.i_ua * 1e-6
    mir = {"nmos": sz.n_mirror, "pmos": sz.p_mirror}

    def three_sigma(dl: int) -> float:
        return 300 * math.sqrt(sum(sigma_pair(kp[k], kit.device(k)["avt_mv_um"], i_a,
                                              mir[k].l_nm + dl) ** 2 for k in kp))

    assert three_sigma(0) <= TARGET * 1.01
    assert three_sigma(-kit.grid_nm * 4) > TARGET


def test_forced_length_and_determinism():
    kit = load_kit("sg13g2")
    a, _ = size(kit, l_nm=1000, run_dir=RUNS / "forced_a")
    b, _ = size(kit, l_nm=1000, run_dir=RUNS / "forced_b")
    assert a == b
    assert a.n_mirror.l_nm == a.p_mirror.l_nm == 1000
