"""DRC runners: every deck the kit lists (`signoff.drc`), verdicts read from the tools' reports.

A deck passes only when its report proves that the tool ran on the named top cell and found
nothing: the cell was found, at least one rule ran (and, for Magic, the flattened cell holds
paint), and zero violations are listed. Anything else is a failed SignoffResult (errors >= 1)
whose `cause` is read from the report or the tool's log; only a missing tool raises
(glasp.runner.ToolMissing).

- KLayout rule deck (.drc): `klayout -b -r DECK -rd input=.. -rd top_cell=.. -rd report=..`
  plus `-rd GROUP=1` for each group the kit names (`groups:`). The .lyrdb is read with
  `klayout.rdb`: its top cell must be `top`, it must list at least one rule category (a deck
  creates one category per rule it executes; a misspelled group runs none) and each item is
  one error. Every group must be proven to have run: the kit data records, per group, the
  rule categories it adds (`rules`) and a pattern that picks exactly its category names
  (`names`); the report must hold that many of each group's names, and no category that is
  in no group (so a misspelled group among good ones is caught, not only all of them).
  The deck exits 0 with violations: any other exit fails.
- KLayout runner script (run_drc.py): run with $PYTHON_EXE (a Python with the klayout
  module), `--mp=1`, the kit's options; it merges its tables into
  `<run_dir>/klayout/<stem>_<top>_full.lyrdb`, read as above. The kit data records the rule
  categories of each table the runner runs (`tables:`); each table must have left its log
  `<stem>_<top>_<table>.log`, and the merged report must list their sum. The runner exits
  `violation_exit` (1) when it found violations; another non-zero exit fails.
- Magic: MAGIC_SCRIPT reads the GDS (any "Error while reading" in the log fails the deck),
  checks that `top` is among the cells read, flattens it,
  counts its paint tiles (`*tilestats`), sets the style, prints the style's rule count
  (`drc rulestats`, read from the log), runs `drc check` and lists every box of
  `drc listall why` as one error in magic_drc.txt. Magic exits 0 when the script ran to its
  end: any other exit fails.
"""
from __future__ import annotations

import re
from collections import Counter
from pathlib import Path
from typing import Any, Callable

import klayout.rdb as rdb

from glasp.kits import Kit
from glasp.runner import exit_text, need, progress, python_exe, run_tool
from glasp.signoff.result import SignoffResult

STEP = "drc"


def _fail(tool: str, deck: str, report: Path, cause: str, proof: dict[str, Any],
          counts: Counter | None = None) -> SignoffResult:
    """A failed verdict: at least one error, the cause and whatever proof was read."""
    counts = counts or Counter()
    return SignoffResult(step=STEP, tool=tool, deck=deck, passed=False,
                         errors=max(1, sum(counts.values())), report=str(report),
                         details={"rules": dict(sorted(counts.items()))}, cause=cause, proof=proof)


def _verdict(tool: str, deck: str, report: Path, counts: Counter,
             proof: dict[str, Any]) -> SignoffResult:
    """Pass on zero violations, else fail naming the violated rules (the run is proven)."""
    n = sum(counts.values())
    cause = ""
    if n:
        rules = ", ".join(f"{rule} ({k})" for rule, k in sorted(counts.items()))
        cause = f"{n} DRC violation{'s' if n > 1 else ''}: {rules}"
    return SignoffResult(step=STEP, tool=tool, deck=deck, passed=(n == 0), errors=n,
                         report=str(report), details={"rules": dict(sorted(counts.items()))},
                         cause=cause, proof=proof)


_LOG_ERROR = (re.compile(r"^ERROR: (?:In (?P<src>\S+): )?(?P<msg>.+)$"),   # KLayout
              re.compile(r"^.*\|\s*ERROR\s*\|\s*(?P<msg>.+)$"),            # run_drc.py logging
              re.compile(r"^(?P<msg>\S+: error: .+)$"))                    # argparse
_MAGIC_READ_ERROR = (re.compile(r"^(?P<msg>Error while reading .+)$"),)     # Magic's GDS reader
_MAGIC_STYLE_ERROR = (re.compile(r"^(?P<msg>.+ is not one of the DRC styles Magic knows\.)$"),)


def log_error(log: Path, patterns: tuple[re.Pattern, ...] = _LOG_ERROR,
              fallback: bool = True, last: bool = False) -> str:
    """The first (with `last`: the last) line of `log` that matches one of `patterns` (default:
    KLayout `ERROR:`, run_drc.py's logger, argparse), else (with `fallback`) its last non-empty
    line, else ""."""
    if not log.is_file():
        return ""
    lines = [ln.strip() for ln in log.read_text(errors="replace").splitlines() if ln.strip()]
    for line in (reversed(lines) if last else lines):
        for pat in patterns:
            m = pat.match(line)
            if m:
                src = m.groupdict().get("src")
                return f"{Path(src).name}: {m['msg']}" if src else m["msg"]
    return lines[-1] if lines and fallback else ""


def read_lyrdb(report: Path) -> tuple[Counter, dict[str, Any]]:
    """Items per rule category of a KLayout report database (read with klayout.rdb) and what
    it proves: `top_cell` (the report's top cell), `rules_run` (categories, one per rule the
    deck executed, sub-categories included), `items`. Raises RuntimeError if unreadable."""
    db = rdb.ReportDatabase("drc")
    db.load(str(report))
    counts: Counter = Counter()
    for item in db.each_item():
        counts[_category_name(db.category_by_id(item.category_id()))] += 1
    proof = {"top_cell": db.top_cell_name, "rules_run": len(_categories(db)),
             "items": sum(counts.values())}
    return counts, proof


def _category_name(cat: Any) -> str:
    """A category's name, prefixed by its parents' ("parent.child")."""
    name = cat.name()
    while cat.parent() is not None:
        cat = cat.parent()
        name = f"{cat.name()}.{name}"
    return name


def _categories(db: rdb.ReportDatabase) -> list[str]:
    """Every category of `db`, sub-categories included, by _category_name."""
    out: list[str] = []

    def walk(cats: Any) -> None:
        for c in cats:
            out.append(_category_name(c))
            walk(c.each_sub_category())

    walk(db.each_category())
    return out


def lyrdb_categories(report: Path) -> list[str]:
    """The rule category names of a KLayout report database (klayout.rdb), in its order.
    Raises RuntimeError if unreadable."""
    db = rdb.ReportDatabase("drc")
    db.load(str(report))
    return _categories(db)


def group_proof(categories: list[str], groups: dict[str, dict]) -> tuple[dict[str, Any], str]:
    """Which of the kit's deck groups ran, from the report's category names.

    `groups`: {group: {"rules": categories it adds, "names": regular expression matching
    exactly its category names}} (kit data). Returns the proof ({group: [found, recorded]},
    `unassigned`: categories in no group) and the first reason the run does not prove every
    group ran ("" when it does)."""
    pats = {g: re.compile(str(v["names"])) for g, v in groups.items()}
    found = {g: sum(1 for c in categories if pat.search(c)) for g, pat in pats.items()}
    unassigned = [c for c in categories if not any(p.search(c) for p in pats.values())]
    proof = {"groups": {g: [found[g], int(v["rules"])] for g, v in groups.items()},
             "unassigned": unassigned[:10], "rules_expected": sum(int(v["rules"]) for v in groups.values())}
    short = [f"{g} {found[g]} of {int(v['rules'])}" for g, v in groups.items()
             if found[g] != int(v["rules"])]
    reason = ""
    if short:
        reason = "rule categories per group (found of recorded): " + ", ".join(short)
    elif unassigned or len(categories) != proof["rules_expected"]:
        reason = (f"{len(categories)} rule categories, the kit data records "
                  f"{proof['rules_expected']} ({len(unassigned)} in no group: "
                  f"{', '.join(unassigned[:5])})")
    return proof, reason


def table_proof(categories: list[str], tables: dict[str, int],
                logs: dict[str, bool]) -> tuple[dict[str, Any], str]:
    """Which of the runner's tables ran: `tables` {table: rule categories it adds} (kit data),
    `logs` {table: the runner left its per-table log}. Every table must have its log and the
    merged report must list the sum of their categories. Returns the proof and the first reason
    it fails ("" when it holds)."""
    want = sum(int(n) for n in tables.values())
    proof = {"tables": {t: {"rules": int(n), "log": bool(logs.get(t))} for t, n in tables.items()},
             "rules_expected": want}
    missing = [t for t in tables if not logs.get(t)]
    if missing:
        return proof, f"table(s) {', '.join(missing)} did not run (no per-table log)"
    if len(categories) != want:
        return proof, (f"{len(categories)} rule categories, the kit data records {want} ("
                       + ", ".join(f"{t} {n}" for t, n in tables.items()) + ")")
    return proof, ""


Proof = Callable[[list[str]], tuple[dict[str, Any], str]]


def klayout_verdict(deck: str, report: Path, log: Path, rc: int, top: str,
                    no_rules_hint: str = "", rules_proof: Proof | None = None,
                    violation_exit: int | None = None) -> SignoffResult:
    """Verdict of one KLayout run on `top` from its report `report` (klayout.rdb); the log and
    the exit code `rc` give the cause when the report is missing or cannot be trusted, and
    `no_rules_hint` (e.g. the groups switched on) ends the cause when no rule ran.

    `rules_proof` (group_proof or table_proof bound to the kit data) judges the report's
    category names: the run fails unless every group the kit names ran, with the recorded
    number of rule categories. `rc` must be 0, or `violation_exit` with violations listed.
    """
    tool = "klayout"
    if not report.is_file():
        why = log_error(log) or "no output"
        return _fail(tool, deck, report, f"KLayout wrote no report {report.name} "
                     f"({exit_text(rc)}): {why}", {"top_cell": None, "rules_run": 0})
    try:
        counts, proof = read_lyrdb(report)
        names = lyrdb_categories(report)
    except RuntimeError as exc:
        return _fail(tool, deck, report, f"KLayout report {report.name} unreadable: {exc}",
                     {"top_cell": None, "rules_run": 0})
    proof["exit"] = rc
    if proof["top_cell"] != top:
        return _fail(tool, deck, report, f"KLayout report {report.name} is for top cell "
                     f"{proof['top_cell']!r}, not {top!r}", proof, counts)
    if proof["rules_run"] == 0:
        return _fail(tool, deck, report, f"KLayout ran no rule on {top}: report {report.name} "
                     f"lists 0 rule categories{no_rules_hint}", proof, counts)
    if rules_proof is not None:
        extra, reason = rules_proof(names)
        proof.update(extra)
        if reason:
            return _fail(tool, deck, report, f"KLayout did not run every rule the kit names on "
                         f"{top}: {reason}{no_rules_hint}", proof, counts)
    if rc != 0 and not (counts and rc == violation_exit):
        said = "no violation in its report" if not counts else f"{sum(counts.values())} violations"
        return _fail(tool, deck, report, f"KLayout {exit_text(rc)} with {said}, which does not "
                     f"explain it: {log_error(log) or 'no output'}", proof, counts)
    return _verdict(tool, deck, report, counts, proof)


def _klayout_deck(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    """A KLayout .drc deck run directly, with the kit's groups switched on."""
    deck = kit.path(entry["deck"])
    report = run_dir / f"{top}_klayout.lyrdb"
    log = run_dir / "klayout_drc.log"
    report.unlink(missing_ok=True)
    groups = dict(entry.get("groups") or {})
    cmd = [need("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "thr=1"]
    for grp in groups:
        cmd += ["-rd", f"{grp}=1"]
    proc = run_tool(cmd, run_dir, log)
    hint = f" (groups switched on: {', '.join(groups) or 'none'})"
    return klayout_verdict(entry["deck"], report, log, proc.returncode, top, hint,
                           lambda names: group_proof(names, groups),
                           entry.get("violation_exit"))


def runner_logs(out: Path, gds: Path, top: str, tables: dict[str, int]) -> dict[str, bool]:
    """{table: run_drc.py left `<stem>_<top>_<table>.log` in `out`}."""
    return {t: (out / f"{gds.stem}_{top}_{t}.log").is_file() for t in tables}


def _klayout_runner(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    """run_drc.py writes `<stem>_<top>_<table>.lyrdb` and a log per table run and merges them
    into `<stem>_<top>_full.lyrdb` when there are several: the merged one, else the only one."""
    out = run_dir / "klayout"
    log = run_dir / "klayout_drc.log"
    out.mkdir(parents=True, exist_ok=True)
    for old in [*out.glob("*.lyrdb"), *out.glob("*.log")]:   # no stale report or table log
        old.unlink()
    need("klayout")                          # the runner calls it through a shell
    options = list(entry.get("options", []))
    cmd = [python_exe(), str(kit.path(entry["deck"])), f"--path={gds.resolve()}",
           f"--topcell={top}", f"--run_dir={out.resolve()}", "--mp=1", "--density_thr=1"] + options
    proc = run_tool(cmd, run_dir, log)
    return runner_verdict(entry, gds, top, out, log, proc.returncode)


def runner_verdict(entry: dict, gds: Path, top: str, out: Path, log: Path, rc: int) -> SignoffResult:
    """Verdict of a finished run_drc.py run on `top` of `gds` (its folder `out`, its log `log`,
    its exit code `rc`) against the kit data `entry` (`tables`, `violation_exit`)."""
    report = out / f"{gds.stem}_{top}_full.lyrdb"
    written = sorted(out.glob(f"{gds.stem}_{top}_*.lyrdb"))
    if not report.is_file() and len(written) == 1:
        report = written[0]
    tables = dict(entry.get("tables") or {})
    logs = runner_logs(out, gds, top, tables)
    hint = f" (options: {' '.join(entry.get('options', [])) or 'none'})"
    return klayout_verdict(entry["deck"], report, log, rc, top, hint,
                           lambda names: table_proof(names, tables, logs),
                           entry.get("violation_exit"))


MAGIC_SCRIPT = """\
set top {{{top}}}
set f [open {{{report}}} w]
gds read {{{gds}}}
set cells [cellname list allcells]
if {{[lsearch -exact $cells $top] < 0}} {{
    puts $f "CELL\\t$top\\tmissing\\t$cells"
    close $f
    quit -noprompt
}}
puts $f "CELL\\t$top\\tfound"
load $top
flatten ${{top}}_flat
load ${{top}}_flat
select top cell
*tilestats {{{tiles}}}
set t [open {{{tiles}}}]
set paint 0
foreach line [split [read $t] "\\n"] {{
    lassign [split $line "\\t"] cell what type n
    if {{$what eq "TOTAL" && $type ne "ALL" && $type ne "space"}} {{ incr paint $n }}
}}
close $t
puts $f "TILES\\t$paint"
drc style {{{style}}}
puts $f "STYLE\\t[drc list style]"
drc rulestats
drc check
drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{
    puts $f "[llength $boxes]\\t$why"
    incr n [llength $boxes]
}}
puts $f "TOTAL\\t$n"
close $f
quit -noprompt
"""

_MAGIC_RULES = re.compile(r"Total number of rules specifed in tech file:\s*(\d+)")   # sic


def magic_listing(report: Path, log: Path) -> tuple[Counter, dict[str, Any]]:
    """Errors per rule from the listing MAGIC_SCRIPT writes, and what it proves: `top_cell`
    (None when missing, then `cells_read` lists the cells Magic read), `style`, `boxes`
    (paint tiles of the flattened cell), `rules_run` (the style's rule count from
    `drc rulestats` in the log, None if not printed), `read_errors` (lines of Magic's GDS
    reader starting "Error while reading" in the log) and `total` (the listing's TOTAL
    line, None if the script stopped early)."""
    counts: Counter = Counter()
    proof: dict[str, Any] = {"top_cell": None, "style": None, "boxes": 0, "rules_run": None,
                             "read_errors": 0, "total": None}
    text = report.read_text(errors="replace") if report.is_file() else ""
    for line in text.splitlines():
        key, _, rest = line.partition("\t")
        if key == "CELL":
            name, _, state = rest.partition("\t")
            state, _, cells = state.partition("\t")
            proof["top_cell"] = name if state == "found" else None
            if state != "found":
                proof["cells_read"] = cells.split()
        elif key == "TILES" and rest.strip().isdigit():
            proof["boxes"] = int(rest)
        elif key == "STYLE":
            proof["style"] = rest.strip()
        elif key == "TOTAL" and rest.strip().isdigit():
            proof["total"] = int(rest)
        elif key.strip().isdigit():
            counts[rest.strip()] += int(key)
    logged = log.read_text(errors="replace") if log.is_file() else ""
    found = _MAGIC_RULES.findall(logged)
    proof["rules_run"] = int(found[-1]) if found else None
    proof["read_errors"] = sum(1 for ln in logged.splitlines()
                               if any(p.match(ln.strip()) for p in _MAGIC_READ_ERROR))
    return counts, proof


def magic_verdict(style: str, report: Path, log: Path, top: str, gds: Path,
                  rc: int = 0) -> SignoffResult:
    """Verdict of one Magic run on `top` of `gds` from its listing `report` and its `log`: the
    cell was found, the GDS read without error (Magic keeps going after a truncated file, with
    part of the layout), the cell holds paint, the `style` is the one asked for and has rules,
    the listing is complete and Magic exited 0 (`rc`: nothing in the listing explains another
    exit); else the failure names what is missing (with Magic's line)."""
    counts, proof = magic_listing(report, log)
    proof["exit"] = rc
    read_err = log_error(log, _MAGIC_READ_ERROR, fallback=False, last=True)
    why = f" ({read_err})" if read_err else ""
    if not report.is_file():
        return _fail("magic", style, report,
                     f"Magic wrote no listing: {log_error(log) or 'no output'}", proof)
    if proof["top_cell"] is None:
        cells = [c for c in proof.get("cells_read", []) if c != "(UNNAMED)"]
        return _fail("magic", style, report, f"Magic found no cell {top!r} in {gds.name} "
                     f"(cells read: {', '.join(cells) or 'none'}){why}", proof)
    if proof["read_errors"]:
        return _fail("magic", style, report, f"Magic could not read {gds.name} whole: "
                     f"{read_err}", proof, counts)
    if proof["boxes"] == 0:
        return _fail("magic", style, report, f"Magic read cell {top!r} with no paint "
                     f"(0 tiles after flattening){why}", proof, counts)
    if proof["style"] != style:
        said = log_error(log, _MAGIC_STYLE_ERROR, fallback=False)
        return _fail("magic", style, report, f"Magic DRC style is {proof['style']!r}, not "
                     f"{style!r}" + (f" ({said})" if said else ""), proof, counts)
    if not proof["rules_run"]:
        return _fail("magic", style, report, f"Magic style {style!r} has no rules "
                     f"(rulestats: {proof['rules_run']})", proof, counts)
    if proof["total"] is None or proof["total"] != sum(counts.values()):
        return _fail("magic", style, report, f"Magic DRC listing incomplete: "
                     f"{log_error(log) or 'no TOTAL line'}", proof, counts)
    if rc != 0:
        return _fail("magic", style, report, f"Magic {exit_text(rc)} after a complete listing "
                     f"({sum(counts.values())} errors), which does not explain it: "
                     f"{log_error(log) or 'no output'}", proof, counts)
    return _verdict("magic", style, report, counts, proof)


def _magic(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    """Magic DRC (MAGIC_SCRIPT) with the kit's magicrc and style."""
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "magic_drc.txt"
    tiles = run_dir / "magic_tiles.txt"
    log = run_dir / "magic_drc.log"
    for old in (report, tiles):
        old.unlink(missing_ok=True)
    script = run_dir / "magic_drc.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), top=top, style=entry["style"],
                                          report=report.resolve(), tiles=tiles.resolve()))
    cmd = [need("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.path(entry["magicrc"])),
           str(script.resolve())]
    proc = run_tool(cmd, run_dir, log, stdin="")
    return magic_verdict(entry["style"], report, log, top, gds, proc.returncode)


def run_drc(kit: Kit, gds: Path, top: str, run_dir: Path) -> list[SignoffResult]:
    """Run every DRC deck of the kit on cell `top` of `gds`; one result per deck."""
    gds = Path(gds)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = []
    for entry in kit.data["signoff"]["drc"]:
        if entry["tool"] == "magic":
            res = _magic(kit, entry, gds, top, run_dir / "magic")
        elif str(entry["deck"]).endswith(".py"):
            res = _klayout_runner(kit, entry, gds, top, run_dir)
        else:
            res = _klayout_deck(kit, entry, gds, top, run_dir)
        note = f"{res.errors} errors" + ("" if res.passed else f", FAIL: {res.cause}")
        progress(f"drc {kit.name} {res.tool} {res.deck}: {note}")
        out.append(res)
    return out
