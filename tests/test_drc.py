"""DRC of cp_core with the real tools on every deck of each kit.

A verdict is a pass only when the report proves the tool ran on the named top cell: the good
layout is clean with that proof, the planted metal-spacing fault is caught, and a misspelled
top cell, a broken GDS (cut, empty, text), a misspelled deck group or table, or a Magic style
that does not exist each FAIL with a cause (never 0 errors). A missing tool raises.

Every group (table) the kit data names must be proven to have run, with the rule-category
count the kit data records: one group misspelled at a time fails while the kit's own spelling
passes, and the kit's group patterns are checked against the deck's own sections. An exit code
the report does not explain fails.
"""
from __future__ import annotations

import copy
import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from glasp.cells import cp_core
from glasp.faults import fault_gds
from glasp.kits import Kit, load_kit
from glasp.runner import ToolMissing
from glasp.signoff.drc import run_drc

from conftest import atomic, kit_params
from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "drc"
KITS = ["sky130", "sg13g2"]
MAGIC_KITS = ["sky130"]          # kits whose signoff.drc lists a Magic deck (asserted below)
TOP = cp_core.NAME
BAD_TOP = TOP[:-2] + TOP[-1] + TOP[-2]   # the top cell name misspelled (last letters swapped)
BROKEN = ["cut200", "empty", "text"]


def _atomic_write(path: Path, data: bytes) -> Path:
    return atomic(path, lambda p: p.write_bytes(data))


def write_layouts(kit: Kit) -> dict[str, Path]:
    """The good and metal-spacing layouts, and broken copies of the good one, each as
    `<tag>/cp_core.gds`: `cut200` (first 200 bytes), `cut_quarter` (first quarter: Magic
    reads part of the paint from it), `empty` (0 bytes), `text` (plain text)."""
    base = RUNS / kit.name / "layouts"
    out = {}
    for tag, fault in (("good", None), ("metal_spacing", "metal_spacing")):
        out[tag] = fault_gds(kit, TOP, sizes(kit), base / tag / f"{TOP}.gds", fault=fault)
    good = out["good"].read_bytes()
    assert len(good) > 200
    out["cut200"] = _atomic_write(base / "cut200" / f"{TOP}.gds", good[:200])
    out["cut_quarter"] = _atomic_write(base / "cut_quarter" / f"{TOP}.gds", good[:len(good) // 4])
    out["empty"] = _atomic_write(base / "empty" / f"{TOP}.gds", b"")
    out["text"] = _atomic_write(base / "text" / f"{TOP}.gds", b"this is a text file, not GDSII\n")
    return out


def kit_with_drc(kit: Kit, entries: list[dict]) -> Kit:
    """A copy of `kit` whose signoff.drc lists `entries` (the rest of the data deep-copied)."""
    data = copy.deepcopy(kit.data)
    data["signoff"]["drc"] = copy.deepcopy(entries)
    return replace(kit, data=data)


def magic_only(kit: Kit) -> Kit:
    """A copy of `kit` with the Magic DRC deck alone."""
    entries = [e for e in kit.data["signoff"]["drc"] if e["tool"] == "magic"]
    assert len(entries) == 1, f"{kit.name} lists no Magic DRC deck"
    return kit_with_drc(kit, entries)


def misspelled_selection(kit: Kit) -> Kit:
    """A copy of `kit` with its KLayout decks only, each told to run a rule set that does not
    exist: every group renamed `<group>_typo`, or for a runner script `--table=main_typo`."""
    entries = []
    for e in kit.data["signoff"]["drc"]:
        if e["tool"] != "klayout":
            continue
        e = copy.deepcopy(e)
        if e.get("groups"):
            e["groups"] = {f"{g}_typo": v for g, v in e["groups"].items()}
        else:
            assert str(e["deck"]).endswith(".py"), e
            e["options"] = list(e.get("options", [])) + ["--table=main_typo"]
        entries.append(e)
    assert entries
    return kit_with_drc(kit, entries)


# One xdist group a kit, so that the module's layouts and its good KLayout run (good_klayout,
# 7-25 s) are made once a kit, not once in each worker that draws one of its tests.
@pytest.fixture(scope="module", params=kit_params("drc"))
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def gds(kit):
    return write_layouts(kit)


def check_failed(res, what: str, needle: str = "") -> None:
    """Every result failed with errors >= 1 and a cause (containing `needle`)."""
    assert res, what
    for r in res:
        assert not r.passed and r.errors >= 1, (what, r.tool, r.deck, r.errors, r.cause)
        assert r.cause.strip(), (what, r.tool, r.deck)
        assert needle in r.cause, (what, r.tool, r.deck, r.cause)


def test_misspelled_top_cell_fails_on_every_deck(kit, gds):
    res = run_drc(kit, gds["good"], BAD_TOP, RUNS / kit.name / "bad_top")
    assert len(res) == len(kit.data["signoff"]["drc"])
    check_failed(res, "misspelled top", needle=BAD_TOP)


@pytest.mark.parametrize("broken", BROKEN)
def test_broken_gds_fails_on_every_deck(kit, gds, broken):
    res = run_drc(kit, gds[broken], TOP, RUNS / kit.name / broken)
    assert len(res) == len(kit.data["signoff"]["drc"])
    check_failed(res, broken)


def test_misspelled_rule_selection_runs_no_rule(kit, gds):
    """A deck group (or runner table) misspelled in the kit data: no rule runs, so the
    metal-spacing fault must not come out as 0 errors."""
    typo = misspelled_selection(kit)
    res = run_drc(typo, gds["metal_spacing"], TOP, RUNS / kit.name / "selection_typo")
    assert len(res) == len(typo.data["signoff"]["drc"])
    check_failed(res, "misspelled selection", needle="0 rule categories")
    for r in res:
        assert r.proof["rules_run"] == 0 and r.proof["top_cell"] == TOP, r.proof


# ------------------------------------------------------------------ every group the kit names ran


def klayout_entry(kit: Kit) -> dict:
    """The kit's one KLayout DRC entry."""
    (entry,) = [e for e in kit.data["signoff"]["drc"] if e["tool"] == "klayout"]
    return entry


def recorded_rules(entry: dict) -> dict[str, int]:
    """{group or table: rule categories the kit data records}."""
    if "groups" in entry:
        return {g: int(v["rules"]) for g, v in entry["groups"].items()}
    return {t: int(n) for t, n in entry["tables"].items()}


def renamed(entry: dict, key: str, name: str) -> dict:
    """A copy of `entry` with group (or table) `name` spelled `name`_typo, its record kept."""
    e = copy.deepcopy(entry)
    e[key] = {(f"{g}_typo" if g == name else g): v for g, v in e[key].items()}
    return e


@pytest.fixture(scope="module")
def good_klayout(kit, gds):
    """The kit's KLayout deck alone on the good layout, one run a kit: (run folder, result)."""
    out = RUNS / kit.name / "klayout_good"
    (res,) = run_drc(kit_with_drc(kit, [klayout_entry(kit)]), gds["good"], TOP, out)
    return out, res


def test_good_layout_proves_every_group_ran(kit, good_klayout):
    """The control: the kit's own spelling passes, with every group's (table's) recorded count."""
    _, r = good_klayout
    entry = klayout_entry(kit)
    want = recorded_rules(entry)
    assert r.passed and r.errors == 0 and r.cause == "", r.cause
    assert r.proof["rules_run"] == r.proof["rules_expected"] == sum(want.values()), r.proof
    if "groups" in entry:
        assert r.proof["groups"] == {g: [n, n] for g, n in want.items()}, r.proof
        assert r.proof["unassigned"] == [], r.proof
    else:
        assert r.proof["tables"] == {t: {"rules": n, "log": True} for t, n in want.items()}


def test_each_misspelled_group_fails(kit, gds, good_klayout):
    """One group (table) misspelled at a time, the others right: the run must fail naming it.

    A deck group misspelled runs the deck without it (measured: beol alone misspelled leaves
    158 of 241 categories, which the old `rules run > 0` proof let pass). The runner's tables
    are not switches: a table the kit data names that left no log fails (re-judged on the good
    run's folder), and the extra rules switched off (`--disable_extra_rules`) fail on the count;
    that run's report lists the main table's recorded count, measuring it a second time."""
    entry = klayout_entry(kit)
    want = recorded_rules(entry)
    assert len(want) >= 2, want
    if "groups" in entry:
        for g in want:
            typo = kit_with_drc(kit, [renamed(entry, "groups", g)])
            (r,) = run_drc(typo, gds["good"], TOP, RUNS / kit.name / f"group_typo_{g}")
            assert not r.passed and r.errors >= 1, (g, r.cause)
            assert f"{g}_typo 0 of {want[g]}" in r.cause, (g, r.cause)
            assert 0 < r.proof["rules_run"] <= sum(want.values()) - want[g], (g, r.proof)
        return
    from glasp.signoff.drc import runner_verdict

    out, good = good_klayout
    stem = Path(gds["good"]).name.split(".")[0]
    for t in want:
        r = runner_verdict(renamed(entry, "tables", t), gds["good"], TOP, out / "klayout",
                           out / "klayout_drc.log", good.proof["exit"])
        assert not r.passed and f"{t}_typo did not run" in r.cause, (t, r.cause)
        assert (out / "klayout" / f"{stem}_{TOP}_{t}.log").is_file(), t
    no_extra = dict(entry, options=[*entry.get("options", []), "--disable_extra_rules"])
    (r,) = run_drc(kit_with_drc(kit, [no_extra]), gds["good"], TOP, RUNS / kit.name / "no_extra")
    assert not r.passed and r.errors >= 1, r.cause
    extra = [t for t in want if t != "main"]
    assert extra and all(f"{t}" in r.cause for t in extra), r.cause
    assert r.proof["rules_run"] == want["main"], r.proof


def _deck_sections(deck: Path) -> dict[str, str]:
    """{output name: group} read from the deck source: the `if FEOL` / `if BEOL` / `if OFFGRID`
    section an `.output("name", ...)` sits in (each closed by `end #FEOL` etc.), or
    `floating_met` inside an `if FLOATING_MET` block (closed by the next bare `end`)."""
    out: dict[str, str] = {}
    section, floating = None, False
    for line in deck.read_text().splitlines():
        text = line.strip()
        head = re.match(r"^if\s+(FEOL|BEOL|OFFGRID|FLOATING_MET)\s*$", text)
        if head:
            if head.group(1) == "FLOATING_MET":
                floating = True
            else:
                section = head.group(1).lower()
            continue
        if floating and text == "end":
            floating = False
        elif re.match(r"^end\s*#\s*(FEOL|BEOL|OFFGRID)\b", text):
            section = None
        for name in re.findall(r"\.output\(\s*[\"']([^\"']+)[\"']", text):
            out[name] = "floating_met" if floating else section
    return out


def test_group_patterns_are_the_decks_sections(kit, good_klayout):
    """Second method for the kit's group data: every category of the good run belongs to the
    group whose deck section outputs it, and each group's count there is the recorded one."""
    from glasp.signoff.drc import lyrdb_categories

    entry = klayout_entry(kit)
    if "groups" not in entry:
        assert "tables" in entry, entry       # the runner's tables: the test above
        return
    _, r = good_klayout
    sections = _deck_sections(kit.path(entry["deck"]))
    names = lyrdb_categories(Path(r.report))
    by_deck = Counter(sections.get(n) for n in names)
    assert by_deck == Counter(recorded_rules(entry)), by_deck
    for n in names:
        hits = [g for g, v in entry["groups"].items() if re.search(v["names"], n)]
        assert hits == [sections[n]], (n, hits, sections.get(n))


@pytest.fixture(scope="module", params=[p for p in kit_params("drc") if p.values[0] in MAGIC_KITS])
def magic_kit(request):
    kit = load_kit(request.param)
    return kit, magic_only(kit), write_layouts(kit)


@pytest.mark.parametrize("case", ["bad_top", "cut_quarter"] + BROKEN)
def test_magic_alone_fails_on_bad_input(magic_kit, case):
    kit, mkit, gds = magic_kit
    top = BAD_TOP if case == "bad_top" else TOP
    res = run_drc(mkit, gds["good" if case == "bad_top" else case], top,
                  RUNS / kit.name / f"magic_{case}")
    assert [r.tool for r in res] == ["magic"]
    check_failed(res, f"magic {case}", needle=BAD_TOP if case == "bad_top" else "")


def test_magic_unknown_style_fails(magic_kit):
    kit, mkit, gds = magic_kit
    entry = dict(mkit.data["signoff"]["drc"][0], style="drc(nosuchstyle)")
    res = run_drc(kit_with_drc(kit, [entry]), gds["good"], TOP, RUNS / kit.name / "magic_style")
    check_failed(res, "magic style", needle="drc(nosuchstyle)")


def test_missing_tool_is_an_error(kit, gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "empty" / "python3"))
    with pytest.raises(ToolMissing):
        run_drc(kit, gds["good"], TOP, tmp_path / "drc")


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <categories>{cats}</categories>
 <cells><cell><name>{top}</name></cell></cells>
 <items>{items}</items>
</report-database>
"""


def lyrdb(path: Path, cats: list[str], items: list[str], top: str = TOP) -> Path:
    """A small hand-written KLayout report: `cats` categories, one item per entry of `items`."""
    path.write_text(LYRDB.format(
        top=top, cats="".join(f"<category><name>{c}</name></category>" for c in cats),
        items="".join(f"<item><category>'{c}'</category><cell>{top}</cell></item>" for c in items)))
    return path


def test_lyrdb_reader_and_verdict(tmp_path):
    """Counts and proof come from klayout.rdb; each gate fails just past its limit."""
    from glasp.signoff.drc import klayout_verdict, read_lyrdb

    log = tmp_path / "klayout.log"
    log.write_text("DRC section\n"
                   "ERROR: In /x/deck.drc: 'source': Cell name foo not found in input layout\n")
    three = lyrdb(tmp_path / "three.lyrdb", ["m2.2", "via.2", "m1.1"], ["m2.2", "m2.2", "via.2"])
    counts, proof = read_lyrdb(three)
    assert counts == {"m2.2": 2, "via.2": 1}
    assert proof == {"top_cell": TOP, "rules_run": 3, "items": 3}
    r = klayout_verdict("d.drc", three, log, 0, TOP)
    assert not r.passed and r.errors == 3 and "m2.2" in r.cause
    # items: 0 passes, 1 fails
    one_rule = lyrdb(tmp_path / "one_rule.lyrdb", ["m1.1"], [])
    r = klayout_verdict("d.drc", one_rule, log, 0, TOP)
    assert r.passed and r.errors == 0 and r.proof["rules_run"] == 1 and r.cause == ""
    r = klayout_verdict("d.drc", lyrdb(tmp_path / "one.lyrdb", ["m1.1"], ["m1.1"]), log, 0, TOP)
    assert not r.passed and r.errors == 1
    # rules run: 1 passes (above), 0 fails
    r = klayout_verdict("d.drc", lyrdb(tmp_path / "none.lyrdb", [], []), log, 0, TOP)
    assert not r.passed and r.errors >= 1 and "0 rule categories" in r.cause
    # top cell: the named one passes (above), another fails
    other = lyrdb(tmp_path / "other.lyrdb", ["m1.1"], [], top=TOP + "_x")
    r = klayout_verdict("d.drc", other, log, 0, TOP)
    assert not r.passed and r.errors >= 1 and TOP + "_x" in r.cause
    # a clean report from a run that exited non-zero is not a pass
    r = klayout_verdict("d.drc", one_rule, log, 1, TOP)
    assert not r.passed and "Cell name foo not found" in r.cause
    # a missing or unreadable report fails (never raises), with the log's error line
    r = klayout_verdict("d.drc", tmp_path / "missing.lyrdb", log, 1, TOP)
    assert not r.passed and r.errors >= 1 and "Cell name foo not found" in r.cause
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><categories>")
    r = klayout_verdict("d.drc", bad, log, 0, TOP)
    assert not r.passed and r.errors >= 1 and "unreadable" in r.cause


def test_group_and_table_proofs(tmp_path):
    """Each group must show its recorded count; a short group, a surplus, a category in no
    group, a table without its log or a total off by one fails (just past each side)."""
    from glasp.signoff.drc import group_proof, klayout_verdict, table_proof

    groups = {"a": {"rules": 2, "names": r"^a\."}, "b": {"rules": 1, "names": r"^b\."}}
    proof, why = group_proof(["a.1", "a.2", "b.1"], groups)
    assert why == "" and proof["groups"] == {"a": [2, 2], "b": [1, 1]}
    assert "b 0 of 1" in group_proof(["a.1", "a.2"], groups)[1]
    assert "a 1 of 2" in group_proof(["a.1", "b.1"], groups)[1]
    assert "a 3 of 2" in group_proof(["a.1", "a.2", "a.3", "b.1"], groups)[1]
    assert "1 in no group: c.1" in group_proof(["a.1", "a.2", "b.1", "c.1"], groups)[1]
    assert group_proof(["a.1"], {})[1]                  # nothing recorded: never a pass
    tables = {"main": 2, "extra": 1}
    both = {"main": True, "extra": True}
    assert table_proof(["x", "y", "z"], tables, both)[1] == ""
    assert "extra did not run" in table_proof(["x", "y", "z"], tables, {"main": True})[1]
    assert "2 rule categories" in table_proof(["x", "y"], tables, both)[1]
    assert "4 rule categories" in table_proof(["w", "x", "y", "z"], tables, both)[1]
    # through the verdict: a clean report with a group short fails naming it
    log = tmp_path / "k.log"
    log.write_text("")
    clean = lyrdb(tmp_path / "clean.lyrdb", ["a.1", "a.2"], [])
    r = klayout_verdict("d.drc", clean, log, 0, TOP, "", lambda n: group_proof(n, groups))
    assert not r.passed and "b 0 of 1" in r.cause and r.proof["groups"]["b"] == [0, 1]
    full = lyrdb(tmp_path / "full.lyrdb", ["a.1", "a.2", "b.1"], [])
    r = klayout_verdict("d.drc", full, log, 0, TOP, "", lambda n: group_proof(n, groups))
    assert r.passed and r.errors == 0, r.cause


def test_exit_codes_the_report_does_not_explain_fail(tmp_path):
    """run_drc.py exits `violation_exit` (1) with violations: explained. The same exit with a
    clean report, or another exit with violations, is not: each fails with the exit."""
    from glasp.signoff.drc import klayout_verdict

    log = tmp_path / "k.log"
    log.write_text("")
    one = lyrdb(tmp_path / "one.lyrdb", ["m1.1"], ["m1.1"])
    clean = lyrdb(tmp_path / "clean.lyrdb", ["m1.1"], [])
    r = klayout_verdict("run_drc.py", one, log, 1, TOP, violation_exit=1)
    assert not r.passed and r.errors == 1 and r.cause.startswith("1 DRC violation"), r.cause
    r = klayout_verdict("run_drc.py", clean, log, 1, TOP, violation_exit=1)
    assert not r.passed and "exit 1" in r.cause, r.cause
    r = klayout_verdict("run_drc.py", one, log, 2, TOP, violation_exit=1)
    assert not r.passed and "exit 2" in r.cause, r.cause
    r = klayout_verdict("d.drc", one, log, 1, TOP)          # a .drc deck exits 0 with violations
    assert not r.passed and "exit 1" in r.cause, r.cause
    r = klayout_verdict("run_drc.py", clean, log, 0, TOP, violation_exit=1)
    assert r.passed, r.cause


def test_magic_listing_and_verdict(tmp_path):
    """The Magic listing gates: cell found, style, rules > 0, boxes > 0, complete TOTAL."""
    from glasp.signoff.drc import magic_listing, magic_verdict

    gds = tmp_path / "c.gds"
    lst = tmp_path / "magic_drc.txt"
    log = tmp_path / "magic.log"

    def verdict(listing: str, rules: int | None = 1):
        lst.write_text(listing)
        log.write_text("Reading \"cp_core\".\n" + ("" if rules is None else
                       f"Total number of rules specifed in tech file: {rules}\n"))
        return magic_verdict("drc(full)", lst, log, TOP, gds)

    ok = f"CELL\t{TOP}\tfound\nTILES\t1\nSTYLE\tdrc(full)\nTOTAL\t0\n"
    r = verdict(ok)
    assert r.passed and r.errors == 0 and r.proof["boxes"] == 1 and r.proof["rules_run"] == 1
    counts, proof = magic_listing(lst, log)
    assert not counts and proof["top_cell"] == TOP and proof["total"] == 0
    lst.write_text(ok)
    log.write_text('Error while reading cell "cp_core" (byte position 9): Unexpected EOF.\n'
                   "Total number of rules specifed in tech file: 1\n")
    r = magic_verdict("drc(full)", lst, log, TOP, gds)
    assert not r.passed and r.proof["read_errors"] == 1 and "Unexpected EOF" in r.cause
    r = verdict(ok.replace("TILES\t1", "TILES\t0"))
    assert not r.passed and r.errors >= 1 and "no paint" in r.cause
    r = verdict(ok, rules=0)
    assert not r.passed and r.errors >= 1 and "no rules" in r.cause
    r = verdict(ok, rules=None)
    assert not r.passed and r.errors >= 1
    r = verdict(ok.replace("drc(full)", "drc(fast)"))
    assert not r.passed and "drc(fast)" in r.cause
    r = verdict(f"CELL\t{TOP}\tmissing\t(UNNAMED) other\n")
    assert not r.passed and r.errors >= 1 and TOP in r.cause and "other" in r.cause
    r = verdict(ok.replace("TOTAL\t0\n", ""))
    assert not r.passed and r.errors >= 1 and "incomplete" in r.cause
    r = verdict(ok.replace("TOTAL\t0", "3\tMetal2 spacing < 0.14um (met2.2)\nTOTAL\t3"))
    assert not r.passed and r.errors == 3 and "met2.2" in r.cause
    assert r.details["rules"] == {"Metal2 spacing < 0.14um (met2.2)": 3}
    r = verdict(ok.replace("TOTAL\t0", "3\tMetal2 spacing < 0.14um (met2.2)\nTOTAL\t2"))
    assert not r.passed and "incomplete" in r.cause
    verdict(ok)                                                   # writes listing and log
    r = magic_verdict("drc(full)", lst, log, TOP, gds, rc=1)      # a complete, clean listing
    assert not r.passed and r.errors >= 1 and "exit 1" in r.cause, r.cause
    lst.unlink()
    r = magic_verdict("drc(full)", lst, log, TOP, gds)
    assert not r.passed and r.errors >= 1 and r.cause
