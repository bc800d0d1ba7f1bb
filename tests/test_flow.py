"""The whole flow of every block on each kit (one session run a kit and block,
tests/conftest.py): every sign-off gate clean and proven, figures at every corner the block's
spec names, cross-checked; what the benches ran with is read back from the simulator, not from
the flow's own inputs. Tests on `block_flow` hold for every block, those on `drawn_flow` for
every block with a drawn layout (its sign-off, extraction and extracted view), those on `flow`
are about cp_core (its pump benches, and its figures against the snapshot taken before the
blocks became data)."""
from __future__ import annotations

import copy
import json
import math
import os
from pathlib import Path

import pytest
import yaml

from glasp.cells import BEHAVIOURAL_NOTE, LAYOUT_PENDING, block_module, has_layout, is_behavioural
from glasp.flow import NOT_APPLICABLE, NOT_SIGNED
from glasp.kits import load_kit
from glasp.spec import in_form, load_spec

from conftest import (BUG_MARK, CASES, DRAWN, ROOT, TEST_FORM, flow_run, kit_block_params,
                      planted, says_planted)
from misses import listed_miss

SPEC = load_spec("cp_core")


# The drawn blocks whose rows CI's form measures on the extracted view (the blocks its
# `extracted` list names: spec/corners.yaml), for the tests that need an extracted bench; none
# would leave those tests without a run, so the module refuses to load then.
EXTRACTED_IN_FORM = tuple(b for b in DRAWN if any(
    "extracted" in r.get("views", ["schematic", "extracted"]) and r.get("bench")
    for r in in_form(load_spec(b), TEST_FORM)["rows"].values()))
if not EXTRACTED_IN_FORM:
    raise RuntimeError(f"no drawn block measures its extracted view in the {TEST_FORM} form")


@pytest.fixture(scope="session", params=kit_block_params(EXTRACTED_IN_FORM))
def extracted_flow(request):
    """The session's flow run of each block of EXTRACTED_IN_FORM on each kit (flow_run)."""
    return flow_run(*request.param)


def _spec(s: dict) -> dict:
    """The block's spec as the run's form measures it (spec/corners.yaml `forms`: CI runs the
    short form; what it leaves out is tested in tests/test_forms.py)."""
    return in_form(load_spec(s["block"]), s["inputs"]["form"])


def test_drc_zero_on_every_deck_and_proven(drawn_flow):
    kit, _, s = drawn_flow
    decks = load_kit(kit).data["signoff"]["drc"]
    drc = [r for r in s["signoff"] if r["step"] == "drc"]
    assert len(drc) == len(decks) > 0
    for r in drc:
        assert r["passed"] and r["errors"] == 0 and not r["cause"], r
        assert r["proof"]["top_cell"] == block_module(s["block"]).NAME and r["proof"]["rules_run"] > 0, r["proof"]
        if r["tool"] == "magic":
            assert r["proof"]["boxes"] > 0 and r["proof"]["read_errors"] == 0, r["proof"]
            assert r["proof"]["style"] == r["deck"] and r["proof"]["total"] == 0, r["proof"]
    assert all(v == 0 for v in s["drc"].values()), s["drc"]


def test_lvs_clean_and_rings(drawn_flow):
    _, _, s = drawn_flow
    assert s["lvs"]["verdict"] == "match", s["lvs"]
    lvs = next(r for r in s["signoff"] if r["step"] == "lvs")
    assert lvs["proof"]["proven"] and lvs["proof"]["devices"]["layout"] > 0, lvs["proof"]
    assert lvs["proof"]["devices"]["layout"] == lvs["proof"]["devices"]["schematic"]
    assert s["rings"] == 0


def test_area_gated_against_its_spec_row_and_matches_klayout(drawn_flow):
    """The area is KLayout's box of the cell; its spec row passes exactly when it is within the
    row's limit, and a failing area row is in the block's unmet list (not a sign-off fault)."""
    _, _, s = drawn_flow
    limit = _spec(s)["rows"]["area_um2"]["limit"]
    (entry,) = [r for r in s["spec"] if r["key"] == "area_um2"]
    within = 0 < s["area_um2"] <= limit
    assert entry["value"] == s["area_um2"] and entry["status"] == ("pass" if within else "fail")
    assert ("area_um2" in s["spec_unmet"]) == (not within)
    assert s["area_klayout_um2"] == pytest.approx(s["area_um2"], rel=1e-3)
    assert s["crosscheck"]["area"] == []


def _assert_figures(s: dict, view: str) -> None:
    """A float figure at every corner of every measured row that names `view`."""
    for key, row in _spec(s)["rows"].items():
        if row.get("pending") or not row["corners"] or view not in row.get("views", [view]):
            continue
        for corner in row["corners"]:
            assert isinstance(s["figures"][view][corner][key], float), (view, corner, key)


def test_schematic_figures_at_every_spec_corner(block_flow):
    _assert_figures(block_flow[2], "schematic")


def test_extracted_figures_at_every_spec_corner(drawn_flow):
    _assert_figures(drawn_flow[2], "extracted")


def test_layout_record_says_what_was_drawn_and_signed_off(block_flow):
    """A drawn block has its GDS and every sign-off step; a block at schematic level only says
    LAYOUT_PENDING and carries no sign-off figure, no extracted view and an estimated area."""
    _, out, s = block_flow
    if is_behavioural(block_module(s["block"])):
        # a behavioural block is never drawn: no layout, sign-off, extraction or area
        assert s["layout"] == {"drawn": False, "behavioural": True, "reason": BEHAVIOURAL_NOTE}
        assert (s["gds"], s["png"], s["lvs"], s["rings"], s["area_um2"],
                s["area_estimate"]) == (None,) * 6
        assert (s["drc"], s["signoff"], s["figures"]["extracted"]) == ({}, [], {})
        assert not list(out.rglob("*.gds"))
    elif has_layout(block_module(s["block"])):
        assert s["layout"] == {"drawn": True} and (out / s["gds"]).is_file()
        # the picture issue 18 asks for beside the GDS (glasp.signoff.render)
        assert (out / s["png"]).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert {r["step"] for r in s["signoff"]} == {"drc", "lvs", "rings"}
        assert s["crosscheck"]["area"] == []
        # the area model's estimate beside the drawn area (tests/test_area_model.py checks it)
        est = s["area_estimate"]
        assert est["vs_drawn"]["drawn_um2"] == pytest.approx(s["area_um2"], abs=0.05)
        assert est["area_um2"] > 0 and est["method"] and set(est["parts_um2"])
    else:
        assert s["layout"] == {"drawn": False, "reason": LAYOUT_PENDING}
        assert (s["gds"], s["png"], s["lvs"], s["rings"], s["area_klayout_um2"]) == (None,) * 5
        assert (s["drc"], s["signoff"], s["figures"]["extracted"]) == ({}, [], {})
        assert s["netlists"]["extracted"] == {} and s["extraction"]["settings"] == {}
        assert s["area_um2"] == s["area_estimate"]["area_um2"] > 0 and s["area_estimate"]["method"]
        assert "area" not in s["crosscheck"] and not list(out.rglob("*.gds"))


# The extracted view's DC figures against the schematic's (cp_core, percentage points): the
# wiring's resistance moves the mirrors' currents (measured at issue 18, f5baccc: the mismatch by
# 0.86 pp on SG13G2 and 1.28 pp on SKY130 at typical), but a broken path (an open finger, a
# resistor in ohms read as kilo-ohms) moves a mirror by tens of percent; tests/test_extract.py
# holds the currents themselves within 0.05-10 %.
DC_MOVES_AT_MOST_PP = 5.0


def test_extracted_dc_figures_stay_near_schematic(flow):
    _, _, s = flow
    assert s["figures"]["extracted"], "no extracted figure"
    for corner, e in s["figures"]["extracted"].items():
        sch = s["figures"]["schematic"][corner]
        for row in ("mismatch_pct", "deviation_pct"):
            assert abs(sch[row] - e[row]) < DC_MOVES_AT_MOST_PP, (corner, row, sch[row], e[row])


def test_charge_crosscheck_agrees(flow):
    _, _, s = flow
    for view in ("schematic", "extracted"):
        got = s["crosscheck"]["charge"][view]
        ran = set(s["bench_detail"][view]["charge"])   # wherever the charge bench ran
        assert ran and ran <= set(s["bench_detail"][view]["dc"]), ran   # beside the DC bench
        assert ran <= set(_spec(s)["rows"]["mismatch_pct"]["corners"]), ran
        assert set(got) == ran, "a cross-check did not run"
        assert all(not v for v in got.values()), got
    assert s["crosscheck"]["mc_vs_pelgrom"] == []
    assert s["crosscheck"]["missing"] == []


def _messages(xc, path: tuple = ()):
    """(path of keys, disagreement) for every string in a cross-check result (numbers beside
    them are information)."""
    if isinstance(xc, str):
        yield path, xc
    elif isinstance(xc, dict):
        for k, v in xc.items():
            yield from _messages(v, path + (k,))
    elif isinstance(xc, (list, tuple)):
        for v in xc:
            yield from _messages(v, path)


def known_today(block: str, path: tuple, msg: str) -> bool:
    """A disagreement known today (docs/cp.md lists each with its figures): cp's charge
    cross-check at the window's edges (SKY130's low edge: the idle node's drop during a long up
    pulse kicks VBN through the sink, which is in triode there); cp's floor against the filter
    bench below the window, its least or greatest up current (a discharged filter sees the
    pump's current while its loops still settle after the supply ramp, not the DC floor);
    cp's settled idle state after the start-up ramp against the DC idle sweep (the compact
    pump's amplifiers, at tails of 0.5-1 uA, settle to a few tens of microvolts more slowly
    than the start-up bench waits); at the fast corner (in CI's form since issue 24), A2's
    phase margin from its step's overshoot against AC, and the Monte Carlo against Pelgrom
    (SG13G2: 50 against 65 deg, ratio 1.40-1.41 against 1.4). Anything else is not known and
    fails."""
    return block == "cp" and (
        path[:1] == ("charge",) and msg.startswith(("lo (", "hi ("))
        or path[:1] == ("floor_vs_filter",) and msg.startswith("up current below the window")
        and (": least " in msg or ": greatest " in msg)
        or path[:1] == ("idle_tran",)
        or path[:1] == ("pm",) and path[2:3] == ("fast",) and msg.startswith("A2: PM from overshoot")
        or path[:1] == ("mc_vs_pelgrom",) and path[2:3] == ("fast",))


def test_every_declared_crosscheck_ran_and_agrees(block_flow):
    """Each cross-check the block declares (CROSSCHECKS) has a result wherever its bench ran
    (`missing` empty) and agrees; every disagreement is in the summary's
    crosscheck_disagreements (the unmet list of `glasp check`). A disagreement known today
    (known_today) is recorded as a listed miss with its figures; any other fails the test."""
    kit, _, s = block_flow
    xc = s["crosscheck"]
    assert xc["missing"] == [], xc["missing"]
    assert set(block_module(s["block"]).CROSSCHECKS) <= set(xc), sorted(xc)
    found = list(_messages(xc))
    assert sorted(f"{'/'.join(p)}: {m}" for p, m in found) == sorted(s["crosscheck_disagreements"])
    assert s["crosschecks_agree"] == (not found)
    other = [(p, m) for p, m in found if not known_today(s["block"], p, m)]
    assert not other, other
    for k, (path, msg) in enumerate(found):
        diff = xc.get("charge_diff_pp", {}).get(path[1], {}).get(path[2]) if len(path) > 2 \
            else None
        listed_miss(f"test_flow::test_every_declared_crosscheck_ran_and_agrees[{kit}-"
                    f"{s['block']}]::{'/'.join(map(str, path))}::{k}",
                    f"{s['block']}'s {path[0]} cross-check agrees at {'/'.join(path[1:])}",
                    f"{kit}: {msg} (charge minus DC, pp by point: {diff})")


def test_signoff_passed_and_unmet_rows_recomputed(block_flow):
    """spec_unmet against the spec's limits applied here to the summary's figures."""
    _, _, s = block_flow
    drawn = has_layout(block_module(s["block"]))
    # a drawn block's layout sign-off passed; a block without one has nothing signed off
    want = ("passed", True) if drawn else (NOT_SIGNED, False)
    if is_behavioural(block_module(s["block"])):
        want = (NOT_APPLICABLE, False)
    assert (s["signoff_state"], s["signoff_passed"]) == want
    unmet = set()
    inside = _spec(s)["rows"]
    for key, row in load_spec(s["block"])["rows"].items():
        if not row["binding"]:
            continue
        # a row the run's form left out at some corner is not measured there: unmet (issue 24)
        if row["corners"] and (key not in inside or inside[key]["corners"] != row["corners"]
                               or inside[key].get("views") != row.get("views")):
            unmet.add(key)   # or a view: CI's form leaves most blocks' extracted view out
            continue
        row = inside[key]
        views = row.get("views", ["schematic", "extracted"])
        # without a layout: nothing extracted, and the area is an estimate
        if row.get("pending") or not drawn and (not row["corners"] or "extracted" in views):
            unmet.add(key)
            continue
        if not row["corners"]:
            vals = [s[key]]
        else:
            vals = [s["figures"][v][c][key] for v in views for c in row["corners"]]
        ok = [v <= row["limit"] if row["side"] == "max" else v >= row["limit"] for v in vals]
        if not all(ok):
            unmet.add(key)
    assert set(s["spec_unmet"]) == unmet


def test_checked_rows_carry_the_spec_limits(block_flow):
    """The rows the flow checked carry the spec file's limit and side, for every row and corner;
    these analog blocks have no SDC and no derates: the spec says so by having neither, and
    adding one must extend this test."""
    kit, _, s = block_flow
    spec = load_spec(s["block"])    # every row and corner: those out of the run's form too
    assert "sdc" not in spec and "derates" not in spec, "SDC/derates appeared: compare them here"
    want = {(k, v, c) for k, row in spec["rows"].items()
            for v, cs in ((v, row["corners"]) for v in row.get("views", ["schematic", "extracted"]))
            for c in cs} | {(k, "layout", "-") for k, row in spec["rows"].items() if not row["corners"]}
    got = {(r["key"], r["view"], r["corner"]) for r in s["spec"]}
    assert got == want
    for r in s["spec"]:
        assert r["kit"] == kit and r["block"] == s["block"]
        assert (r["limit"], r["side"]) == (spec["rows"][r["key"]]["limit"], spec["rows"][r["key"]]["side"])


def test_paths_relative_and_present(block_flow):
    _, out, s = block_flow
    gds = [s["gds"]] if s["layout"]["drawn"] else []     # the layout record: test above
    paths = [*gds, s["netlists"]["schematic"], *([s["netlists"]["lvs"]] if s["netlists"]["lvs"] else []),
             *s["netlists"]["extracted"].values(), *(r["report"] for r in s["signoff"])]
    for p in paths:
        assert not Path(p).is_absolute(), p
        assert (out / p).is_file(), p
    assert str(out) not in json.dumps(s), "an absolute run-folder path is in summary.json"
    assert ".new" not in json.dumps(s)


def test_tool_versions_are_real(block_flow):
    _, _, s = block_flow
    for tool, v in s["tool_versions"].items():
        assert v and set(v) - set("* ") and not v.startswith("unavailable"), (tool, v)
    assert "45" in s["tool_versions"]["ngspice"]


def test_fingerprints_are_this_spec_and_code(block_flow):
    from glasp.spec import fingerprints

    _, _, s = block_flow
    assert s["fingerprints"] == fingerprints(s["block"])


def test_benches_ran_at_the_spec_corner_as_the_simulator_reports(flow):
    """Supply and temperature read back from ngspice's own output, for the DC, MC and charge
    benches alike, against the spec's corner (kit nominal supply x supply scale)."""
    kit_name, _, s = flow
    kit = load_kit(kit_name)
    seen = 0
    for view, benches in s["bench_detail"].items():
        for bench, by_corner in benches.items():
            for corner, rec in by_corner.items():
                sc = SPEC["corners"][corner]
                assert rec["corner"] == corner and rec["kit"] == kit_name
                assert rec["sim_supply_v"] == pytest.approx(kit.supply_v * sc["supply_scale"],
                                                            abs=1e-9), (view, bench, corner)
                assert rec["sim_temp_c"] == pytest.approx(sc["temp_c"], abs=1e-6)
                assert (rec["nmos_process"], rec["pmos_process"]) == (sc["nmos"], sc["pmos"])
                seen += 1
    assert {b for v in s["bench_detail"].values() for b in v} == {"dc", "mc", "charge"}
    assert seen >= 3 * len(_spec(s)["rows"]["mismatch_pct"]["corners"])


def test_benches_ran_at_the_runs_operating_point(flow):
    _, _, s = flow
    inp = s["inputs"]
    assert inp["i_ua"] == 100.0
    for benches in s["bench_detail"].values():
        for by_corner in benches.values():
            for rec in by_corner.values():
                assert rec["i_target_ua"] == inp["i_ua"]
                assert rec["window_v"] == inp["window_v"]


def test_mc_seeds_fixed_distinct_and_recorded(flow):
    from glasp.benches.mc import corner_seed

    _, _, s = flow
    mc = s["bench_detail"]["schematic"]["mc"]
    assert set(mc) == set(_spec(s)["rows"]["mc_3sigma_pct"]["corners"])
    seeds = {c: r["seed"] for c, r in mc.items()}
    assert len(set(seeds.values())) == len(seeds), seeds
    assert s["seeds"] == {"mc": seeds} and seeds == {c: corner_seed(c) for c in mc}


def spec_corner_rc() -> dict[str, str]:
    """{corner: RC} as spec/corners.yaml pairs them (read here with plain YAML)."""
    corners = yaml.safe_load((ROOT / "spec" / "corners.yaml").read_text())["corners"]
    return {c: str(v["rc"]) for c, v in corners.items()}


def deck_netlists(run: Path, view: str = "extracted") -> dict[tuple[str, str], set[str]]:
    """{(bench, corner): every netlist of the run folder the bench's ngspice decks include}
    read from the decks themselves (each `.cir` under sim_<view>/<bench>/<corner>/, a Monte
    Carlo's parts too; `.include` paths resolved from the deck's folder without following
    links, written relative to `run`; the kit's own files left out)."""
    out: dict[tuple[str, str], set[str]] = {}
    root = run / f"sim_{view}"
    for deck in sorted(root.glob("*/*/**/*.cir")):
        bench, corner = deck.relative_to(root).parts[:2]
        got = out.setdefault((bench, corner), set())
        for line in deck.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".include":
                path = Path(os.path.normpath(deck.parent / words[1]))
                if path.is_relative_to(run):
                    got.add(str(path.relative_to(run)))
    return out


def rc_mismatches(run: Path, s: dict, pairing: dict[str, str], styles: dict[str, str]) -> list[str]:
    """Each extracted-view bench of run `run` (summary `s`) that did not simulate the extraction
    `pairing` gives its corner, one line each ([] when every one did). Three records of what a
    bench simulated must agree: the flow's (`bench_netlists`), the bench's own (`bench_detail`
    `netlist`) and its decks' `.include` (deck_netlists); and that netlist's extraction record
    (<stem>.json beside it) must say the paired RC and the style Magic reported using for it
    (`styles`: the kit's style of each RC)."""
    sent = s.get("bench_netlists", {}).get("extracted", {})
    own = s.get("bench_detail", {}).get("extracted", {})
    decks = deck_netlists(run)
    keys = sorted({(b, c) for b, cs in sent.items() for c in cs} |
                  {(b, c) for b, cs in own.items() for c in cs} | set(decks))
    bad = []
    for bench, corner in keys:
        seen = {("summary", sent.get(bench, {}).get(corner)),
                ("record", own.get(bench, {}).get(corner, {}).get("netlist")),
                *(("deck", d) for d in decks.get((bench, corner), set()) or {None})}
        paths = {p for _, p in seen}
        where = f"{bench} at {corner}"
        if len(paths) != 1 or None in paths:
            bad.append(f"{where}: the records disagree: {sorted(seen, key=str)}")
            continue
        rec = run / paths.pop()
        want = pairing.get(corner)
        try:
            got = json.loads(rec.with_suffix(".json").read_text())["settings"]
        except (OSError, KeyError, ValueError) as exc:
            bad.append(f"{where}: {rec.name} has no extraction record ({exc})")
            continue
        magic = (got.get("style"), got.get("style_ext"))
        if got.get("rc") != want or magic != (styles.get(want),) * 2:
            bad.append(f"{where}: simulated RC {got.get('rc')!r} (Magic's style "
                       f"{got.get('style')!r}), the spec pairs {want!r}")
    return bad


def _kit_styles(kit: str) -> dict[str, str]:
    return {rc: str(v["style"]) for rc, v in load_kit(kit).data["extraction"]["rc"].items()}


def test_each_extracted_bench_simulated_its_corners_rc(drawn_flow):
    """Which extracted netlist each bench simulated at each corner, read from the run (the
    summary's bench_netlists, the bench's own record, its decks' includes, the extraction's
    record of what Magic used), is the one spec/corners.yaml pairs with that corner; the block
    is extracted at the RC of every corner its benches ran at, and its extracted benches ran
    wherever the run's form measures a row on the extracted view (CI's form: the blocks its
    `extracted` list names only; elsewhere no extracted bench runs)."""
    kit, out, s = drawn_flow
    pairing = spec_corner_rc()
    assert s["extraction"]["corner_rc"] == pairing
    assert rc_mismatches(out, s, pairing, _kit_styles(kit)) == []
    corners = {c for cs in s["bench_netlists"]["schematic"].values() for c in cs}
    assert corners and set(s["netlists"]["extracted"]) == {pairing[c] for c in corners}
    ran = {c for cs in s["bench_netlists"].get("extracted", {}).values() for c in cs}
    want = {c for r in _spec(s)["rows"].values() if r.get("bench") and
            "extracted" in r.get("views", ["schematic", "extracted"]) for c in r["corners"]}
    assert ran == want, (ran, want)
    used = {p for cs in s["bench_netlists"].get("extracted", {}).values() for p in cs.values()}
    assert used == {s["netlists"]["extracted"][pairing[c]] for c in ran}
    assert all((out / p).is_file() for p in used | set(s["netlists"]["extracted"].values()))


def _planted_summary(s: dict, what: str) -> dict:
    """A copy of summary `s` whose first field says it is a deliberate test bug."""
    return {"planted": f"{BUG_MARK} (tests/test_flow.py): {what}", **copy.deepcopy(s)}


def test_a_bench_on_the_wrong_extraction_fails_the_rc_check(extracted_flow, tmp_path):
    """The check is sharp on a real run: a summary copy (written by the test, its first field
    says so) whose slow corner's extracted netlist is swapped for the nominal one fails at that
    bench and corner only; so does a copy of the run's decks with one slow deck including the
    nominal netlist; a pairing that swaps slow and fast fails every bench at those corners."""
    kit, out, s = extracted_flow
    pairing, styles = spec_corner_rc(), _kit_styles(kit)
    nominal = s["netlists"]["extracted"]["nominal"]
    bench = sorted(s["bench_netlists"]["extracted"])[0]
    assert "slow" in s["bench_netlists"]["extracted"][bench]
    bad = _planted_summary(s, f"{bench} at slow given the nominal extraction")
    bad["bench_netlists"]["extracted"][bench]["slow"] = nominal
    bad["bench_detail"]["extracted"][bench]["slow"]["netlist"] = nominal
    copy_file = tmp_path / "summary.json"
    copy_file.write_text(json.dumps(bad, indent=1))
    assert next(iter(json.loads(copy_file.read_text()))) == "planted"
    got = rc_mismatches(out, json.loads(copy_file.read_text()), pairing, styles)
    assert [m.split(":")[0] for m in got] == [f"{bench} at slow"], got
    # the decks: a copy of the run's extracted decks (the rest linked), one slow deck planted
    run = tmp_path / "run"
    run.mkdir()
    for item in out.iterdir():
        if item.name != "sim_extracted":
            (run / item.name).symlink_to(item)
    for deck in (out / "sim_extracted").glob("*/*/**/*.cir"):
        dst = run / deck.relative_to(out)
        dst.parent.mkdir(parents=True, exist_ok=True)
        dst.write_text(deck.read_text())
    assert rc_mismatches(run, s, pairing, styles) == []          # the copy itself is clean
    deck = sorted((run / "sim_extracted" / bench / "slow").glob("**/*.cir"))[0]
    slow_net = s["bench_netlists"]["extracted"][bench]["slow"]
    text = deck.read_text().replace(slow_net, nominal)
    assert text != deck.read_text()
    deck.write_text(planted("tests/test_flow.py", f"{bench} slow deck includes {nominal}",
                            text, "*"))
    assert says_planted(deck.read_text(), "*")
    got = rc_mismatches(run, s, pairing, styles)
    assert [m.split(":")[0] for m in got] == [f"{bench} at slow"], got
    swapped = dict(pairing, slow=pairing["fast"], fast=pairing["slow"])
    got = rc_mismatches(out, s, swapped, styles)
    want = {f"{b} at {c}" for b, cs in s["bench_netlists"]["extracted"].items() for c in cs
            if c in ("slow", "fast")}
    assert {m.split(":")[0] for m in got} == want and len(got) == len(want)


def test_a_garbled_summary_fails_the_rc_check(extracted_flow):
    """A summary copy with no bench_netlists, or a bench record without its netlist, fails."""
    kit, out, s = extracted_flow
    pairing, styles = spec_corner_rc(), _kit_styles(kit)
    bad = _planted_summary(s, "bench_netlists removed")
    del bad["bench_netlists"]
    assert rc_mismatches(out, bad, pairing, styles)
    bad = _planted_summary(s, "one bench record without its netlist")
    bench = sorted(bad["bench_detail"]["extracted"])[0]
    del bad["bench_detail"]["extracted"][bench]["typical"]["netlist"]
    got = rc_mismatches(out, bad, pairing, styles)
    assert [m.split(":")[0] for m in got] == [f"{bench} at typical"], got


def test_extraction_settings_pair_with_the_spec_corners(drawn_flow):
    kit_name, _, s = drawn_flow
    kit = load_kit(kit_name)
    for rc, rec in s["extraction"]["settings"].items():
        assert rc in set(s["extraction"]["corner_rc"].values())
        assert rec["rc"] == rc
        want = kit.data["extraction"]["rc"][rc]["style"]
        assert rec["style"] == rec["style_ext"] == want, rec   # as Magic reported it


def test_mc_against_pelgrom_estimate_catches_factor_two():
    from glasp.cells.cp_core import mc_vs_prediction
    from glasp.sizing.cp_core import CpCoreSizes
    from glasp.sizing.types import MosSize

    m = MosSize(1000, 1000)
    sz = CpCoreSizes(100.0, m, m, m, m, 1000, 1000, predicted_mc_3sigma_pct=1.5)
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 1.6}) == []
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 3.0}), "a factor of 2 high must fail"
    assert mc_vs_prediction(sz, {"mc_3sigma_pct": 0.75}), "a factor of 2 low must fail"
    assert mc_vs_prediction(sz, {}), "a missing figure must fail"


# ------------------------------------------------------------------ cp_core against its snapshot
# tests/cases/cp_core_snapshot_<kit>.json: the figures, sizes, area and verdicts of the flow as
# it ran before the blocks became data (commit named in the file's note). ngspice is
# deterministic: moving cp_core into the block contract must leave every figure where it was.
REL, ABS = 1e-6, 1e-9


def _close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL, abs_tol=ABS)


def _flat(d: dict, prefix: str = "") -> dict[str, object]:
    """Nested dict as {"a/b/c": leaf}."""
    out: dict[str, object] = {}
    for k, v in d.items():
        if isinstance(v, dict):
            out.update(_flat(v, f"{prefix}{k}/"))
        else:
            out[f"{prefix}{k}"] = v
    return out


def test_cp_core_figures_unchanged_from_the_snapshot(flow):
    kit, _, s = flow
    snap = json.loads((CASES / f"cp_core_snapshot_{kit}.json").read_text())
    # the inputs the snapshot knew (mc_runs came later, for blocks with a long Monte Carlo)
    assert (snap["kit"], snap["block"], snap["inputs"]) == \
        (kit, "cp_core", {k: s["inputs"][k] for k in snap["inputs"]})
    # the snapshot holds every corner; a run of a shorter form (CI's) is compared at the
    # corners its form gives each row, and must have measured every one of them
    rows = _spec(s)["rows"]

    def measured(key: str) -> bool:
        view, corner, row = key.split("/")
        return row in rows and corner in rows[row]["corners"] and \
            view in rows[row].get("views", ["schematic", "extracted"])

    want = {k: v for k, v in _flat(snap["figures"]).items() if measured(k)}
    got = _flat(s["figures"])
    assert all(measured(k) for k in got), sorted(k for k in got if not measured(k))
    assert want and set(got) == set(want), sorted(set(got) ^ set(want))
    moved = {k: (want[k], got[k]) for k in want if not _close(got[k], want[k])}
    assert not moved, moved
    assert s["sizes"] == snap["sizes"]
    assert _close(s["area_um2"], snap["area_um2"]) and _close(s["area_klayout_um2"], snap["area_klayout_um2"])
    assert (s["drc"], s["lvs"], s["rings"], s["signoff_passed"]) == \
        (snap["drc"], snap["lvs"], snap["rings"], snap["signoff_passed"])
    assert s["signoff_state"] == "passed"


def test_snapshot_compare_fails_on_a_figure_moved_just_past_its_tolerance():
    """The compare is as tight as it says: a figure moved by 2e-6 relative (and 1e-9 absolute)
    fails, one moved by 0.5e-6 passes."""
    snap = json.loads((CASES / "cp_core_snapshot_sky130.json").read_text())
    v = snap["figures"]["schematic"]["typical"]["mismatch_pct"]
    assert _close(v * (1 + 0.5 * REL), v)
    assert not _close(v * (1 + 2 * REL) + ABS, v)
    assert not _close(v * (1 - 2 * REL) - ABS, v)


def test_committed_default_sizes_are_what_the_flow_sized(block_flow):
    """Every block's committed default sizes (what `glasp signoff` and the fault campaign use
    when no sizing.json is at hand) equal what the flow's sizing gives at the default inputs."""
    kit, _, s = block_flow
    assert s["inputs"]["i_ua"] == 100.0 and s["inputs"]["l_nm"] is None
    assert s["sizes"] == block_module(s["block"]).default_sizes(load_kit(kit)).to_json()
