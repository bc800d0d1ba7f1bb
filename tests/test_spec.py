"""The spec table: the brief's binding rows unchanged, gates on both sides, one unmet list."""
import pytest

from glasp.kits import load_kit
from glasp.spec import (check, format_table, format_unmet, gate, load_spec, print_report, unmet)

BRIEF = {  # key: (limit, side, unit) as the brief states them
    "mismatch_pct": (1.0, "max", "%"),
    "deviation_pct": (5.0, "max", "%"),
    "inl_ps": (50.0, "max", "ps"),
    "monotonic_skew_ps": (10.0, "max", "ps"),
    "mc_3sigma_pct": (2.0, "max", "%"),
    "area_um2": (5000.0, "max", "um2"),
}
EXTREMES = {"slow", "fast", "slow_n_fast_p", "fast_n_slow_p"}


def test_every_binding_row_of_the_brief_unchanged():
    spec = load_spec()
    binding = {k for k, r in spec["rows"].items() if r["binding"]}
    assert binding == set(BRIEF)
    for key, (limit, side, unit) in BRIEF.items():
        row = spec["rows"][key]
        assert (row["limit"], row["side"], row["unit"]) == (limit, side, unit), key
        assert row["brief"] == row["limit"], key
        assert row["measured"].strip(), key
        if key != "area_um2":
            assert "typical" in row["corners"], key
            assert len(EXTREMES & set(row["corners"])) >= 2, key
    assert spec["rows"]["inl_ps"]["pending"] == "not measured yet: needs the PFD"
    assert spec["rows"]["monotonic_skew_ps"]["pending"] == "not measured yet: needs the PFD"


def test_spec_corners_carry_process_supply_temperature_and_rc():
    spec = load_spec()
    assert set(spec["corners"]) == {"typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p"}
    for name, c in spec["corners"].items():
        assert {"nmos", "pmos", "supply_scale", "temp_c", "rc"} <= set(c), name
        assert c["rc"] == "nominal"
    assert (spec["corners"]["slow_n_fast_p"]["nmos"], spec["corners"]["slow_n_fast_p"]["pmos"]) \
        == ("slow", "fast")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_kit_corners_come_from_the_spec(name):
    kit, spec = load_kit(name), load_spec()
    for cname, sc in spec["corners"].items():
        c = kit.corners[cname]
        assert c.supply_v == pytest.approx(kit.supply_v * sc["supply_scale"])
        assert c.temp_c == sc["temp_c"] and c.rc == sc["rc"]
        assert (c.nmos_process, c.pmos_process) == (sc["nmos"], sc["pmos"])


@pytest.mark.parametrize("side", ["max", "min"])
def test_gate_just_past_fails_just_inside_passes(side):
    row = {"key": "x", "limit": 2.0, "side": side, "unit": "%"}
    eps = 1e-6
    inside, past = (2.0 - eps, 2.0 + eps) if side == "max" else (2.0 + eps, 2.0 - eps)
    assert gate(row, inside)
    assert gate(row, 2.0)
    assert not gate(row, past)
    assert not gate(row, None)
    assert not gate(row, float("nan"))


def test_gate_real_rows_each_side():
    spec = load_spec()
    row = spec["rows"]["mismatch_pct"]
    assert gate(row, 0.999) and not gate(row, 1.001)
    low = dict(row, side="min")
    assert gate(low, 1.001) and not gate(low, 0.999)


def _figures(value: float) -> dict:
    spec = load_spec()
    fig = {c: {"mismatch_pct": value, "deviation_pct": 1.0, "mc_3sigma_pct": 1.0}
           for c in spec["corners"]}
    return {"schematic": fig, "extracted": fig, "area_um2": 4000.0}


def test_check_rows_per_view_corner_with_margin():
    rows = check(_figures(0.5), load_kit("sg13g2"))
    mm = [r for r in rows if r["key"] == "mismatch_pct"]
    assert {(r["view"], r["corner"]) for r in mm} == {
        (v, c) for v in ("schematic", "extracted") for c in load_spec()["rows"]["mismatch_pct"]["corners"]}
    assert all(r["status"] == "pass" and r["margin"] == pytest.approx(0.5) for r in mm)
    area = [r for r in rows if r["key"] == "area_um2"]
    assert len(area) == 1 and area[0]["status"] == "pass" and area[0]["margin"] == 1000.0
    pend = [r for r in rows if r["key"] == "inl_ps"]
    assert pend and all(r["status"] == "not measured" for r in pend)
    assert "mismatch_pct" in format_table(rows)


def test_unmet_is_one_list_with_reasons():
    spec = load_spec()
    rows = check(_figures(0.5), "sky130") + check(_figures(1.5), "sg13g2")
    items = unmet(rows, spec)
    keys = [u["key"] for u in items]
    assert keys.count("mismatch_pct") == 1 and "sg13g2" in dict((u["key"], u["reason"]) for u in items)["mismatch_pct"]
    reasons = {u["key"]: u["reason"] for u in items}
    assert reasons["inl_ps"] == "not measured yet: needs the PFD"
    assert reasons["monotonic_skew_ps"] == "not measured yet: needs the PFD"
    assert "deviation_pct" not in reasons and "area_um2" not in reasons
    assert "mc_worst_3sigma_pct" not in reasons   # information row, not binding
    missing = unmet(check({"schematic": {}}, "sky130"), spec)
    assert {u["key"] for u in missing} == set(BRIEF)
    assert "not measured" in format_unmet(missing)


def test_flow_call_form_and_report(capsys):
    spec = load_spec()
    a = check(spec, "sky130", _figures(0.5), 4000.0)
    b = check(_figures(0.5), "sky130", spec, 4000.0)
    assert a == b
    print_report(spec, [{"kit": "sky130", "figures": _figures(0.5), "area_um2": 6000.0}])
    out = capsys.readouterr().out
    assert "unmet binding rows" in out and "area_um2" in out
