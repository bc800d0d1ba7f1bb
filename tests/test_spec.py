"""The spec tables: the requirement's binding rows unchanged and frozen (docs/milestone1.md), limits
near their required figure, gates on both sides (a min row too), one unmet list over every block."""
import re
import shutil
from pathlib import Path

import pytest
import yaml

import glasp.spec as spec_mod
from glasp.cells import BLOCKS
from glasp.kits import load_kit
from glasp.spec import (SpecError, check, fingerprints, format_table, format_unmet, gate,
                        load_spec, print_report, unmet)

from conftest import CASES, ROOT, planted, says_planted

REQUIRED = {  # key: (limit, side, unit) as the requirement states them
    "mismatch_pct": (1.0, "max", "%"),
    "deviation_pct": (5.0, "max", "%"),
    "inl_ps": (50.0, "max", "ps"),
    "monotonic_skew_ps": (10.0, "max", "ps"),
    "mc_3sigma_pct": (2.0, "max", "%"),
    "area_um2": (5000.0, "max", "um2"),
}
EXTREMES = {"slow", "fast", "slow_n_fast_p", "fast_n_slow_p"}


# Where each of the requirement's rows is binding: the pump's own rows belong to the regulated pump
# cp (issue 7); the PFD rows wait on cp_core until the PFD exists; the area binds both.
REQUIRED_HOME = {"mismatch_pct": ("cp",), "deviation_pct": ("cp",), "mc_3sigma_pct": ("cp",),
              "inl_ps": ("cp_core",), "monotonic_skew_ps": ("cp_core",),
              "area_um2": ("cp_core", "cp")}


def test_every_binding_row_of_the_requirement_unchanged():
    """Each required row is binding where REQUIRED_HOME puts it, at the requirement's limit (or, for cp's
    area, within the spec's factor 2 of it with the required figure printed beside it)."""
    assert set(REQUIRED_HOME) == set(REQUIRED)
    for key, (limit, side, unit) in REQUIRED.items():
        for block in REQUIRED_HOME[key]:
            row = load_spec(block)["rows"][key]
            assert row["binding"], (block, key)
            assert (row["side"], row["unit"], row["required"]) == (side, unit, limit), (block, key)
            assert row["measured"].strip(), key
            if (block, key) == ("cp", "area_um2"):
                assert limit / 2 <= row["limit"] < limit
            else:
                assert row["limit"] == limit, (block, key)
            if key != "area_um2":
                assert "typical" in row["corners"], key
                assert len(EXTREMES & set(row["corners"])) >= 2, key
    core = load_spec("cp_core")["rows"]
    assert core["inl_ps"]["pending"] == "not measured yet: needs the PFD"
    assert core["monotonic_skew_ps"]["pending"] == "not measured yet: needs the PFD"
    # cp_core keeps its pump rows as information, with the reason beside them
    for key in ("mismatch_pct", "deviation_pct", "mc_3sigma_pct"):
        assert not core[key]["binding"] and "cp" in core[key]["reason"], key


def test_spec_corners_carry_process_supply_temperature_and_rc():
    """Every corner names its extraction RC; the pairs themselves are tests/test_corner_rc.py's."""
    spec = load_spec("cp_core")
    assert set(spec["corners"]) == {"typical", "slow", "fast", "slow_n_fast_p", "fast_n_slow_p"}
    for name, c in spec["corners"].items():
        assert {"nmos", "pmos", "supply_scale", "temp_c", "rc"} <= set(c), name
        assert c["rc"] in ("nominal", "high_rc", "low_rc"), (name, c["rc"])
    assert (spec["corners"]["slow_n_fast_p"]["nmos"], spec["corners"]["slow_n_fast_p"]["pmos"]) \
        == ("slow", "fast")


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_kit_corners_come_from_the_spec(name):
    kit, spec = load_kit(name), load_spec("cp_core")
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
    spec = load_spec("cp_core")
    row = spec["rows"]["mismatch_pct"]
    assert gate(row, 0.999) and not gate(row, 1.001)
    low = dict(row, side="min")
    assert gate(low, 1.001) and not gate(low, 0.999)


def _figures(value: float) -> dict:
    spec = load_spec("cp_core")
    fig = {c: {"mismatch_pct": value, "deviation_pct": 1.0, "mc_3sigma_pct": 1.0}
           for c in spec["corners"]}
    return {"schematic": fig, "extracted": fig, "area_um2": 4000.0}


def test_check_rows_per_view_corner_with_margin():
    rows = check(_figures(0.5), load_kit("sg13g2"), load_spec("cp_core"))
    mm = [r for r in rows if r["key"] == "mismatch_pct"]
    assert {(r["view"], r["corner"]) for r in mm} == {
        (v, c) for v in ("schematic", "extracted") for c in load_spec("cp_core")["rows"]["mismatch_pct"]["corners"]}
    assert all(r["block"] == "cp_core" for r in rows)
    assert all(r["status"] == "pass" and r["margin"] == pytest.approx(0.5) for r in mm)
    area = [r for r in rows if r["key"] == "area_um2"]
    assert len(area) == 1 and area[0]["status"] == "pass" and area[0]["margin"] == 1000.0
    pend = [r for r in rows if r["key"] == "inl_ps"]
    assert pend and all(r["status"] == "not measured" for r in pend)
    assert "mismatch_pct" in format_table(rows)


def _cp_figures(mismatch: float) -> dict:
    """Figures of every cp row that a bench measures: passing values (half way inside each
    limit), the mismatch at `mismatch`."""
    spec = load_spec("cp")
    fig = {}
    for key, row in spec["rows"].items():
        if not row["corners"]:
            continue
        lim = float(row["limit"])
        val = lim / 2 if row["side"] == "max" else lim * 1.5
        for c in row["corners"]:
            fig.setdefault(c, {})[key] = mismatch if key == "mismatch_pct" else val
    return {"schematic": fig, "extracted": fig, "area_um2": 3000.0}


def test_unmet_is_one_list_with_reasons():
    core, cp = load_spec("cp_core"), load_spec("cp")
    rows = check(_cp_figures(0.5), "sky130", cp) + check(_cp_figures(1.5), "sg13g2", cp)
    items = unmet(rows, cp)
    keys = [u["key"] for u in items]
    assert keys.count("mismatch_pct") == 1 and "sg13g2" in dict((u["key"], u["reason"]) for u in items)["mismatch_pct"]
    reasons = {u["key"]: u["reason"] for u in items}
    assert "deviation_pct" not in reasons and "area_um2" not in reasons
    assert "q_fixed_max_fc" not in reasons   # information row, not binding
    core_items = {u["key"]: u["reason"] for u in unmet(check(_figures(5.0), "sky130", core), core)}
    assert core_items["inl_ps"] == "not measured yet: needs the PFD"
    assert core_items["monotonic_skew_ps"] == "not measured yet: needs the PFD"
    assert "mismatch_pct" not in core_items     # information in cp_core since issue 7
    missing = unmet(check({"schematic": {}}, "sky130", core), core)
    assert {u["key"] for u in missing} == {k for k, h in REQUIRED_HOME.items() if "cp_core" in h}
    assert "not measured" in format_unmet(missing)


def test_flow_call_form_and_report(capsys):
    spec = load_spec("cp_core")
    a = check(spec, "sky130", _figures(0.5), 4000.0)
    b = check(_figures(0.5), "sky130", spec, 4000.0)
    assert a == b
    print_report([{"block": "cp_core", "kit": "sky130", "figures": _figures(0.5), "area_um2": 6000.0}])
    out = capsys.readouterr().out
    assert "unmet binding rows" in out and "cp_core/area_um2" in out


def test_report_prints_every_block_on_every_kit(capsys):
    """A block and kit without a summary is one `not run` line of the table; the required figure stands
    beside every limit."""
    rows = print_report([{"block": "cp_core", "kit": "sky130", "figures": _figures(0.5),
                          "area_um2": 4000.0}])
    table = capsys.readouterr().out.split("unmet binding rows")[0]
    for block in BLOCKS:
        for kit in ("sky130", "sg13g2"):
            assert re.search(rf"^{block}\s+{kit}\s", table, re.M), (block, kit)
    assert re.search(r"^cp_core\s+sg13g2\s.*not run$", table, re.M)
    spec = load_spec("cp_core")
    for r in rows:
        if r["status"] != "not run":
            assert r["required"] == spec["rows"][r["key"]]["required"]
    line = next(ln for ln in table.splitlines() if "sky130" in ln and " mismatch_pct " in ln)
    assert "<=1 %" in line and re.search(r"<=1 %\s+1\s", line), line


# ------------------------------------------------------------------ frozen limits
# docs/milestone1.md holds the frozen limits as a table; the spec files must say
# the same, row for row.
FROZEN_COLUMNS = ["block", "row", "limit", "unit", "side", "required", "frozen", "reason"]


# Where each frozen table lies: the milestone's, and the rows added after it (each frozen when
# it was added), in the block's datasheet.
FROZEN_TABLES = (("milestone1.md", "## Frozen limits\n"),
                 ("cp.md", "## Frozen limits added after milestone 1\n"),
                 ("loop.md", "## Frozen limits added after milestone 1\n"))


def frozen_table() -> dict[tuple[str, str], dict[str, str]]:
    """{(block, row): {column: text}} from the frozen tables (FROZEN_TABLES): the "## Frozen
    limits" table of docs/milestone1.md and the rows added after it (docs/cp.md, docs/loop.md)."""
    out = {}
    for doc, heading in FROZEN_TABLES:
        text = (ROOT / "docs" / doc).read_text()
        assert heading in text, (doc, heading)
        section = text.split(heading, 1)[1].split("\n## ", 1)[0]
        lines = [ln.strip() for ln in section.splitlines() if ln.strip().startswith("|")]
        head = [c.strip() for c in lines[0].strip("|").split("|")]
        assert head == FROZEN_COLUMNS, head
        assert set(lines[1].replace("|", "").strip()) <= set("-: ")
        for ln in lines[2:]:
            cells = dict(zip(head, (c.strip() for c in ln.strip("|").split("|"))))
            assert (cells["block"], cells["row"]) not in out, ln
            out[(cells["block"], cells["row"])] = cells
    return out


def test_frozen_limits_are_the_ones_in_milestone1():
    table = frozen_table()
    seen = set()
    for block in BLOCKS:
        for key, row in load_spec(block)["rows"].items():
            if not row["binding"]:
                continue
            frozen = table.get((block, key))
            assert frozen, f"{block}/{key} is binding but not in docs/milestone1.md"
            assert float(frozen["limit"]) == row["limit"], (block, key)
            assert (frozen["unit"], frozen["side"]) == (row["unit"], row["side"]), (block, key)
            assert (None if frozen["required"] in ("", "-", "null") else float(frozen["required"])) \
                == row["required"], (block, key)
            assert (frozen["frozen"], frozen["reason"]) == (row["frozen"], row["reason"]), (block, key)
            seen.add((block, key))
    assert set(table) == seen, f"frozen rows missing from the specs: {set(table) - seen}"


def nudged_cp_spec() -> str:
    """spec/cp.yaml with its first `limit: 1.0` (the mismatch row's) made 1.05, behind a first
    line that says it is a deliberate test bug."""
    text = (ROOT / "spec" / "cp.yaml").read_text()
    assert "    limit: 1.0\n" in text
    return planted("tests/test_spec.py", "the mismatch row's limit nudged from 1.0 to 1.05",
                   text.replace("    limit: 1.0\n", "    limit: 1.05\n", 1), "#")


def test_the_nudged_spec_says_so_on_its_first_line():
    assert says_planted(nudged_cp_spec(), "#")


def test_a_silently_changed_limit_fails_the_frozen_compare(tmp_path, monkeypatch):
    """The compare above is sharp: the cp spec with its mismatch limit nudged no longer matches."""
    for f in (ROOT / "spec").glob("*.yaml"):
        shutil.copy(f, tmp_path / f.name)
    (tmp_path / "cp.yaml").write_text(nudged_cp_spec())
    monkeypatch.setattr(spec_mod, "SPEC_DIR", tmp_path)
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", tmp_path / "corners.yaml")
    with pytest.raises(AssertionError):
        test_frozen_limits_are_the_ones_in_milestone1()


def test_binding_rows_carry_required_frozen_and_reason():
    for block in BLOCKS:
        for key, row in load_spec(block)["rows"].items():
            if row["binding"]:
                # milestone 1 and the rows issue 15 added (2026-12-17); the control side's,
                # added by issue 17 (2026-12-18)
                assert "required" in row and row["frozen"] in ("2026-12-17", "2026-12-18"), \
                    (block, key)
                assert row["reason"].strip(), (block, key)
                # the reason names the document whose frozen table holds the row
                assert any(f"docs/{doc}" in row["reason"] for doc, _ in FROZEN_TABLES), (block, key)


def _case(tmp_path, edit) -> object:
    """tests/cases/min_side.yaml with `edit(data)` applied, written to tmp_path."""
    data = yaml.safe_load((CASES / "min_side.yaml").read_text())
    edit(data)
    path = tmp_path / "case.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("field", ["frozen", "reason", "required"])
def test_binding_row_without_frozen_reason_or_required_is_refused(tmp_path, field):
    path = _case(tmp_path, lambda d: d["rows"]["gain_db"].pop(field))
    with pytest.raises(SpecError, match=field):
        load_spec("min_case", path)


@pytest.mark.parametrize("edit", [
    lambda d: d["rows"]["gain_db"].update(frozen="17.12.2026"),
    lambda d: d["rows"]["gain_db"].update(reason="  "),
    lambda d: d["rows"]["gain_db"].update(side="above"),
    lambda d: d["rows"]["gain_db"].update(corners=["typical", "nocorner"]),
    lambda d: d.update(block="other"),
    lambda d: d.update(corners={"typical": {}}),
])
def test_malformed_rows_are_refused(tmp_path, edit):
    with pytest.raises(SpecError):
        load_spec("min_case", _case(tmp_path, edit))


def test_information_rows_need_no_frozen_date(tmp_path):
    spec = load_spec("min_case", CASES / "min_side.yaml")
    assert "frozen" not in spec["rows"]["noise_uv"] and not spec["rows"]["noise_uv"]["binding"]
    assert spec["corners"] == load_spec("cp_core")["corners"]      # the shared corners merged


@pytest.mark.parametrize("factor,ok", [(1.99, True), (2.0, True), (2.01, False),
                                       (1 / 1.99, True), (0.5, True), (1 / 2.01, False)])
def test_limit_more_than_a_factor_two_from_its_required_is_refused(tmp_path, factor, ok):
    path = _case(tmp_path, lambda d: d["rows"]["gain_db"].update(limit=40.0 * factor))
    if ok:
        assert load_spec("min_case", path)["rows"]["gain_db"]["limit"] == pytest.approx(40.0 * factor)
    else:
        with pytest.raises(SpecError, match="factor 2"):
            load_spec("min_case", path)


def test_real_limits_within_a_factor_two_of_their_required():
    for block in BLOCKS:
        for key, row in load_spec(block)["rows"].items():
            if row["required"] is not None:
                assert 0.5 <= row["limit"] / row["required"] <= 2.0, (block, key)


# ------------------------------------------------------------------ a min-side row everywhere
EPS = 1e-6


def _min_figures(value: float) -> dict:
    return {"schematic": {c: {"gain_db": value, "noise_uv": 1.0} for c in ("typical", "slow")}}


def test_min_row_check_unmet_and_table_each_side():
    spec = load_spec("min_case", CASES / "min_side.yaml")
    limit = spec["rows"]["gain_db"]["limit"]
    inside = check(_min_figures(limit + EPS), "sky130", spec)
    at = check(_min_figures(limit), "sky130", spec)
    past = check(_min_figures(limit - EPS), "sky130", spec)
    for rows, status in ((inside, "pass"), (at, "pass"), (past, "fail")):
        gain = [r for r in rows if r["key"] == "gain_db"]
        assert len(gain) == 2 and all(r["status"] == status for r in gain), gain
    assert all(r["margin"] == pytest.approx(EPS) for r in inside if r["key"] == "gain_db")
    assert unmet(inside, spec) == []
    (item,) = unmet(past, spec)
    assert item["key"] == "gain_db" and "fails at 2 of 2" in item["reason"] and "vs min 40" in item["reason"]
    line = next(ln for ln in format_table(inside).splitlines() if "gain_db" in ln)
    assert ">=40 dB" in line and "pass" in line
    assert "min_case/gain_db" in format_unmet(unmet(past, spec))


def test_min_row_read_as_max_fails_a_just_inside_value():
    """Flipping the side is caught: the value just inside the min limit fails as a max row."""
    spec = load_spec("min_case", CASES / "min_side.yaml")
    limit = spec["rows"]["gain_db"]["limit"]
    flipped = dict(spec, rows=dict(spec["rows"], gain_db=dict(spec["rows"]["gain_db"], side="max")))
    rows = check(_min_figures(limit + EPS), "sky130", flipped)
    assert all(r["status"] == "fail" for r in rows if r["key"] == "gain_db")
    assert [u["key"] for u in unmet(rows, flipped)] == ["gain_db"]


def test_min_row_through_the_report(capsys):
    spec = load_spec("min_case", CASES / "min_side.yaml")
    print_report([{"block": "min_case", "kit": "sky130", "figures": _min_figures(39.0)}],
                 specs={"min_case": spec})
    out = capsys.readouterr().out
    assert re.search(r"^min_case\s+sky130\s.*gain_db\s.*>=40 dB.*fail$", out, re.M), out
    assert "min_case/gain_db: fails at 2 of 2" in out


# ------------------------------------------------------------------ fingerprints


def test_fingerprints_cover_the_block_spec_the_corners_and_the_flow(tmp_path, monkeypatch):
    for name in ("cp_core.yaml", "corners.yaml", "flow.yaml"):
        shutil.copy(ROOT / "spec" / name, tmp_path / name)
    monkeypatch.setattr(spec_mod, "SPEC_DIR", tmp_path)
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", tmp_path / "corners.yaml")
    monkeypatch.setattr(spec_mod, "FLOW_SPEC_PATH", tmp_path / "flow.yaml")
    base = fingerprints("cp_core")["spec"]
    for name in ("cp_core.yaml", "corners.yaml", "flow.yaml"):
        f = tmp_path / name
        keep = f.read_text()
        f.write_text(keep + "\n# touched\n")
        assert fingerprints("cp_core")["spec"] != base, name
        f.write_text(keep)
    assert fingerprints("cp_core")["spec"] == base


def _every_binding_row():
    """(block, key) of every binding, measured (not pending) row of every block's spec."""
    return [(b, k) for b in BLOCKS for k, r in load_spec(b)["rows"].items()
            if r["binding"] and not r.get("pending")]


@pytest.mark.parametrize("block,key", _every_binding_row())
def test_every_real_row_just_inside_passes_just_past_fails_and_a_flipped_side_fails(block, key):
    """Each binding row of each block, through check() at every view and corner it names (the
    area row as the layout figure): a value a hair inside its limit on the row's own side
    passes, a hair past fails, and the same just-inside value fails once the side is flipped
    (a min row read as max, or a max row read as min)."""
    spec = load_spec(block)
    row = spec["rows"][key]
    lim = float(row["limit"])
    eps = 1e-6 * max(1.0, abs(lim))
    sign = -1 if row["side"] == "max" else 1
    inside, past = lim + sign * eps, lim - sign * eps

    def figures(v: float) -> dict:
        fig = {c: {key: v} for c in spec["corners"]}
        return {"schematic": fig, "extracted": fig, "area_um2": v}

    def statuses(s: dict, v: float) -> set[str]:
        return {r["status"] for r in check(figures(v), "sky130", s) if r["key"] == key}

    assert statuses(spec, inside) == {"pass"}
    assert statuses(spec, past) == {"fail"}
    other = {"max": "min", "min": "max"}[row["side"]]
    flipped = dict(spec, rows=dict(spec["rows"], **{key: dict(row, side=other)}))
    assert statuses(flipped, inside) == {"fail"}


# ------------------------------------------------------------------ one item past, the rest inside
# Every binding row of every block (and the min-side test spec): the spec files read as YAML here,
# a second method beside glasp.spec.load_spec; the limit is never typed in. Just past is the
# limit moved outward by NEAR of itself, just inside inward; "far" is ten times further past.
NEAR = 1e-4


def _raw_specs() -> list[tuple[str, Path, dict]]:
    """(block, spec file, the file read as YAML) of every block and the min-side test spec."""
    out = [(b, ROOT / "spec" / f"{b}.yaml") for b in BLOCKS] + [("min_case", CASES / "min_side.yaml")]
    return [(b, p, yaml.safe_load(p.read_text())) for b, p in out]


def _binding_rows() -> list:
    """pytest params (block, spec file, row key) of every binding row a bench measures."""
    return [pytest.param(b, p, k, id=f"{b}-{k}") for b, p, raw in _raw_specs()
            for k, r in raw["rows"].items() if r["binding"] and not r.get("pending")]


def _near(row: dict, where: str) -> float:
    """The row's limit moved `where`: inside, past (NEAR outward) or far (10 NEAR outward), by
    that fraction of the limit, or by that much where the limit is 0 (a count: max 0)."""
    lim, outward = float(row["limit"]), 1.0 if row["side"] == "max" else -1.0
    step = outward * {"inside": -NEAR, "past": NEAR, "far": 10 * NEAR}[where]
    return lim * (1 + step) if lim else step


def _items(raw: dict, key: str) -> list[tuple[str, str]]:
    """(view, corner) of every entry of row `key`; the area row is one layout item."""
    row = raw["rows"][key]
    if not row["corners"]:
        return [("layout", "-")]
    return [(v, c) for v in row.get("views", raw["views"]) for c in row["corners"]]


def _placed(key: str, values: dict[tuple[str, str], float]) -> dict:
    """Figures holding `values` {(view, corner): value} of row `key` (the layout item: area)."""
    fig: dict = {}
    for (view, corner), v in values.items():
        if view == "layout":
            fig["area_um2"] = v
        else:
            fig.setdefault(view, {}).setdefault(corner, {})[key] = v
    return fig


@pytest.mark.parametrize("block,path,key", _binding_rows())
def test_one_item_just_past_while_the_rest_are_just_inside_fails(block, path, key):
    """For each item (view and corner) of the row in turn: that one just past the limit, every
    other just inside. check() fails exactly that item, unmet() lists the row once as failing
    at 1 of N and names it; with every item just inside the row is met."""
    raw = yaml.safe_load(path.read_text())
    row, spec = raw["rows"][key], load_spec(block, path)
    items = _items(raw, key)
    inside = {it: _near(row, "inside") for it in items}
    rows = check(_placed(key, inside), "sky130", spec)
    assert {r["status"] for r in rows if r["key"] == key} == {"pass"}
    assert key not in [u["key"] for u in unmet(rows, spec)]
    for bad in items:
        rows = check(_placed(key, {**inside, bad: _near(row, "past")}), "sky130", spec)
        mine = [r for r in rows if r["key"] == key]
        assert len(mine) == len(items)
        assert [(r["view"], r["corner"]) for r in mine if r["status"] == "fail"] == [bad]
        assert all(r["status"] == "pass" for r in mine if (r["view"], r["corner"]) != bad)
        (item,) = [u for u in unmet(rows, spec) if u["key"] == key]
        assert f"fails at 1 of {len(items)} (worst sky130/{bad[0]}/{bad[1]}: " in item["reason"]
        assert f"vs {row['side']} {float(row['limit']):g})" in item["reason"]


@pytest.mark.parametrize("block,path,key", _binding_rows())
def test_one_kit_just_past_while_the_other_is_just_inside_fails(block, path, key):
    """Two kits, every item of one just inside, one item of the other just past (each kit the
    failing one in turn): the row is unmet and names the failing kit only."""
    raw = yaml.safe_load(path.read_text())
    row, spec = raw["rows"][key], load_spec(block, path)
    items = _items(raw, key)
    inside = {it: _near(row, "inside") for it in items}
    kits = ("sky130", "sg13g2")
    for bad_kit in kits:
        rows = []
        for kit in kits:
            vals = {**inside, items[-1]: _near(row, "past")} if kit == bad_kit else inside
            rows += check(_placed(key, vals), kit, spec)
        (item,) = [u for u in unmet(rows, spec) if u["key"] == key]
        assert f"fails at 1 of {2 * len(items)} (worst {bad_kit}/" in item["reason"], item
    rows = [r for kit in kits for r in check(_placed(key, inside), kit, spec)]
    assert key not in [u["key"] for u in unmet(rows, spec)]


@pytest.mark.parametrize("block,path,key", _binding_rows())
def test_unmet_names_the_worst_of_two_failing_entries_in_either_order(block, path, key):
    """Two entries past the limit by unequal steps (two corners where the row has them, else
    the two kits), each way round and with the rows in either order: the worst named is the one
    further past; it would be the nearer one if min and max changed places."""
    raw = yaml.safe_load(path.read_text())
    row, spec = raw["rows"][key], load_spec(block, path)
    items = _items(raw, key)
    inside = {it: _near(row, "inside") for it in items}
    if len(items) >= 2:
        a, b = items[0], items[-1]
        for near, far in ((a, b), (b, a)):
            vals = {**inside, near: _near(row, "past"), far: _near(row, "far")}
            rows = check(_placed(key, vals), "sky130", spec)
            for order in (rows, rows[::-1]):
                (item,) = [u for u in unmet(order, spec) if u["key"] == key]
                assert f"fails at 2 of {len(items)} (worst sky130/{far[0]}/{far[1]}: " \
                    in item["reason"], (near, far, item)
    for near_kit, far_kit in (("sky130", "sg13g2"), ("sg13g2", "sky130")):
        rows = (check(_placed(key, {**inside, items[0]: _near(row, "past")}), near_kit, spec)
                + check(_placed(key, {**inside, items[0]: _near(row, "far")}), far_kit, spec))
        for order in (rows, rows[::-1]):
            (item,) = [u for u in unmet(order, spec) if u["key"] == key]
            assert f"(worst {far_kit}/{items[0][0]}/{items[0][1]}: " in item["reason"], item
