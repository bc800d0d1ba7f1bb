"""Parasitic extraction of cp_core with Magic on each kit: pins, units, and an ngspice op that
agrees with the schematic netlist (capacitance does not move DC). Also checks the same-layer
sidewall coupling Magic writes against the tech file's own coefficient.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import gdstk
import pytest

from glasp.cells import cp_core
from glasp.circuit import Device, device_line
from glasp.kits import load_kit
from glasp.runner import ToolMissing
from glasp.signoff.extract import compare_op, extract, spice_subckt_pins, spice_value

from test_lvs import sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "extract"
KITS = ["sky130", "sg13g2"]


@pytest.fixture(scope="module", params=KITS)
def pex(request):
    kit = load_kit(request.param)
    sz = sizes(kit)
    out = RUNS / kit.name
    gds = cp_core.write_gds(kit, sz, out / f"{cp_core.NAME}.gds")
    return kit, sz, extract(kit, gds, cp_core.NAME, out / "pex")


def _w_scale(kit) -> float:
    """What `w=` means in the kit's sim netlists: the value written for a 1 um wide device."""
    line = device_line(kit, Device("M0", "nmos", dict(d="d", g="g", s="s", b="b"), 1000, 1000), "sim")
    return spice_value(re.search(r"\bw=(\S+)", line).group(1))


def test_header_is_top_with_schematic_pin_order(pex):
    kit, _, net = pex
    assert spice_subckt_pins(net, cp_core.NAME) == list(cp_core.PINS)
    assert re.search(rf"^\.ends {cp_core.NAME}$", net.read_text(), re.M)


def test_device_widths_in_sim_units_sum_to_schematic(pex):
    kit, sz, net = pex
    scale = _w_scale(kit)
    want: dict[str, float] = {}
    for d in cp_core.schematic(kit, sz).devices:
        if d.kind in ("nmos", "pmos"):
            model = kit.device(d.kind)["model"]
            want[model] = want.get(model, 0.0) + d.w_nm * d.m / 1000
    got: dict[str, float] = {}
    for line in net.read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[5] in want:
            w = re.search(r"\bw=(\S+)", line).group(1)
            got[tok[5]] = got.get(tok[5], 0.0) + spice_value(w) / scale
    assert got.keys() == want.keys()
    for model, w_um in want.items():
        assert got[model] == pytest.approx(w_um, rel=1e-6), (model, got, want)


def test_capacitance_on_every_pin(pex):
    kit, _, net = pex
    summary = json.loads(net.with_suffix(".json").read_text())
    caps = summary["cap_ff_by_net"]
    for p in cp_core.PINS:
        assert caps.get(p, 0.0) > 0.1, (p, caps)
    assert summary["extra_ports"] == []


def test_extracted_netlist_simulates_like_schematic(pex):
    kit, sz, net = pex
    res = compare_op(kit, cp_core.schematic(kit, sz), net, net.parent / "op", i_ua=sz.i_ua)
    for state, pair in res.items():
        s, e = pair["schematic"], pair["extracted"]
        assert e["v_iref_v"] == pytest.approx(s["v_iref_v"], abs=1e-3), (state, pair)
        assert e["i_out_ua"] == pytest.approx(s["i_out_ua"], rel=5e-3, abs=0.05), (state, pair)
        assert e["i_vdd_ua"] == pytest.approx(s["i_vdd_ua"], rel=5e-3), (state, pair)
    # the three switch states differ, so a swapped pin would show
    assert res["up"]["extracted"]["i_out_ua"] > 10
    assert res["down"]["extracted"]["i_out_ua"] < -10
    assert abs(res["off"]["extracted"]["i_out_ua"]) < 1


def _tech_sidewall(kit, plane: str = "metal2") -> tuple[float, float]:
    """First `defaultsidewall allm2 metal2 C [offset]` in the kit's Magic tech files (aF/um)."""
    pat = re.compile(rf"^\s*defaultsidewall\s+allm2\s+{plane}\s+(\S+)\s*(\S*)", re.M)
    tech_dir = kit.path(kit.data["extraction"]["magicrc"]).parent
    for tech in sorted(tech_dir.glob("*.tech"), key=lambda p: len(p.name)):
        m = pat.search(tech.read_text())
        if m:
            return float(m.group(1)), float(m.group(2) or 0.0)
    raise AssertionError("no metal2 sidewall coefficient in the Magic tech files")


@pytest.mark.parametrize("name", KITS)
def test_sidewall_coupling_matches_tech_file(name):
    """Two 100 um metal2 wires 1 um apart: C = L * C_sw / (s + offset), counted once."""
    kit = load_kit(name)
    cell = gdstk.Cell("sw")
    length_um, width_um, space_um = 100.0, 1.0, 1.0
    text_roles = [r for r in ("met2_pin", "met2_label", "met2_text") if r in kit.layers]
    for net, y in (("A", 0.0), ("B", width_um + space_um)):
        ly, dt = kit.layer("met2")
        cell.add(gdstk.rectangle((0, y), (length_um, y + width_um), layer=ly, datatype=dt))
        ly, dt = kit.layer("met2_pin")
        cell.add(gdstk.rectangle((0, y), (1, y + width_um), layer=ly, datatype=dt))
        for role in text_roles:
            ly, dt = kit.layer(role)
            cell.add(gdstk.Label(net, (0.5, y + width_um / 2), layer=ly, texttype=dt))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = RUNS / "sidewall" / name
    out.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out / "sw.gds"))
    net = extract(kit, out / "sw.gds", "sw", out, pins=("A", "B"))
    coupling = [spice_value(t[3]) for t in (ln.split() for ln in net.read_text().splitlines())
                if t and t[0][0] == "C" and {t[1], t[2]} == {"A", "B"}]
    assert len(coupling) == 1, coupling
    c_sw, off = _tech_sidewall(kit)
    expect_f = length_um * c_sw / (space_um + off) * 1e-18
    assert coupling[0] / expect_f == pytest.approx(1.0, abs=0.02), (coupling, expect_f)


def test_missing_magic_raises(monkeypatch, tmp_path):
    kit = load_kit("sky130")
    gds = cp_core.write_gds(kit, sizes(kit), tmp_path / "cp_core.gds")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolMissing):
        extract(kit, gds, cp_core.NAME, tmp_path / "pex")
