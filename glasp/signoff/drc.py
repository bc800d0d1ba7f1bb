"""DRC runners: every deck the kit lists (`signoff.drc`), counts read from the reports.

- KLayout rule deck (.drc): `klayout -b -r DECK -rd input=.. -rd top_cell=.. -rd report=..`
  plus `-rd GROUP=1` for each group the kit names; one `<item>` in the .lyrdb is one error.
- KLayout runner script (run_drc.py): run with $PYTHON_EXE (a Python with the klayout
  module), `--mp=1`, the kit's options; report `<run_dir>/<stem>_<top>_full.lyrdb`.
- Magic: the GDS is read and flattened, `drc style STYLE`, `drc check`, and every box of
  `drc listall why` is one error (written by the script to magic_drc.txt).
A missing tool raises glasp.runner.ToolMissing; a missing report raises RuntimeError.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from glasp.kits import Kit
from glasp.runner import need, python_exe, progress, run_tool
from glasp.signoff.result import SignoffResult


def lyrdb_counts(report: Path) -> Counter:
    """Items per category in a KLayout report database."""
    if not report.is_file():
        raise RuntimeError(f"DRC report missing: {report}")
    root = ET.parse(report).getroot()
    counts: Counter = Counter()
    items = root.find("items")
    if items is None:
        return counts
    for item in items.findall("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        counts[cat] += 1
    return counts


def _result(tool: str, deck: str, counts: Counter, report: Path) -> SignoffResult:
    n = sum(counts.values())
    return SignoffResult(step="drc", tool=tool, deck=deck, passed=(n == 0), errors=n,
                         report=str(report), details={"rules": dict(sorted(counts.items()))})


def _klayout_deck(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    deck = kit.path(entry["deck"])
    report = run_dir / f"{top}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [need("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "thr=1"]
    for grp in entry.get("groups", []):
        cmd += ["-rd", f"{grp}=1"]
    run_tool(cmd, run_dir, run_dir / "klayout_drc.log")
    return _result("klayout", entry["deck"], lyrdb_counts(report), report)


def _klayout_runner(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    out = run_dir / "klayout"
    report = out / f"{gds.stem}_{top}_full.lyrdb"
    report.unlink(missing_ok=True)
    cmd = [python_exe(), str(kit.path(entry["deck"])), f"--path={gds.resolve()}", f"--topcell={top}",
           f"--run_dir={out.resolve()}", "--mp=1", "--density_thr=1"] + list(entry.get("options", []))
    out.mkdir(parents=True, exist_ok=True)
    run_tool(cmd, run_dir, run_dir / "klayout_drc.log")
    return _result("klayout", entry["deck"], lyrdb_counts(report), report)


MAGIC_SCRIPT = """\
gds read {gds}
load {top}
flatten {top}_flat
load {top}_flat
select top cell
drc style {style}
drc check
drc catchup
set n 0
set f [open {report} w]
foreach {{why boxes}} [drc listall why] {{
    puts $f "[llength $boxes]\\t$why"
    incr n [llength $boxes]
}}
puts $f "TOTAL\\t$n"
close $f
quit -noprompt
"""


def magic_counts(report: Path) -> Counter:
    """Errors per rule from the listing written by MAGIC_SCRIPT (needs its TOTAL line)."""
    if not report.is_file():
        raise RuntimeError(f"Magic DRC listing missing: {report}")
    counts: Counter = Counter()
    total = None
    for line in report.read_text().splitlines():
        n, _, why = line.partition("\t")
        if n == "TOTAL":
            total = int(why)
        elif n.strip():
            counts[why.strip()] += int(n)
    if total is None or total != sum(counts.values()):
        raise RuntimeError(f"Magic DRC listing incomplete: {report}")
    return counts


def _magic(kit: Kit, entry: dict, gds: Path, top: str, run_dir: Path) -> SignoffResult:
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "magic_drc.txt"
    report.unlink(missing_ok=True)
    script = run_dir / "magic_drc.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), top=top, style=entry["style"],
                                          report=report.resolve()))
    cmd = [need("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.path(entry["magicrc"])),
           str(script.resolve())]
    run_tool(cmd, run_dir, run_dir / "magic_drc.log", stdin="")
    return _result("magic", entry["style"], magic_counts(report), report)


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
        progress(f"drc {kit.name} {res.tool} {res.deck}: {res.errors} errors")
        out.append(res)
    return out
