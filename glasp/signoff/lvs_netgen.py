"""LVS with Magic extraction and netgen (SKY130).

netgen exits 0 whatever the compare finds, so any other exit fails the result (with the exit in
its cause). The verdict is read from its report: a pass needs the kit's
unique-match line (`signoff: lvs: match:`) and none of the fail markers (`fail_markers:`),
plus zero mismatches counted from the JSON report (bad nets, bad elements, property errors,
pins) and no black box other than a kit device, and the proof that netgen compared cell `top`
(glasp.signoff.lvs.lvs_proof): netgen read `top` from both netlists, both hold devices, the
same count per class, and the layout's pins (Magic's .subckt) carry the schematic's names.

Device counts come from the JSON report (after netgen's parallel/series merging); when netgen
did not compare (a side without devices gives "Not checked." and no JSON entry for the cell),
from the "Contents of circuit N" summaries netgen prints. Magic failing to read the cell (a
missing top cell, a truncated GDS) is a failed result whose cause is Magic's own error line.
"""
from __future__ import annotations

import json
import re
from pathlib import Path
from typing import Any

from glasp.kits import Kit
from glasp.runner import exit_text, need, run_tool
from glasp.signoff.extract import ExtractionError, magic_extract_lvs, spice_subckt_pins
from glasp.signoff.lvs import Reference, kit_models, lvs_proof, reference_netlist
from glasp.signoff.result import SignoffResult

_BLACKBOX = re.compile(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes")
_NO_PIN = ("no matching pin", "no pin")
_CONTENTS = re.compile(r"Contents of circuit ([12]):\s+Circuit: '([^']*)'\s*\n"
                       r"Circuit \S+ contains (\d+) device instances\.\s*\n((?:\s+Class: .*\n)*)")
_CLASS = re.compile(r"Class: (\S+)\s+instances:\s+(\d+)")
_MAGIC_LOG = "magic_lvs.log"   # written by glasp.signoff.extract.magic_extract_lvs in run_dir


def run_lvs_netgen(kit: Kit, gds: Path, top: str, circ: Reference, run_dir: Path) -> SignoffResult:
    """Magic-extract `top` from `gds`, compare with `circ` in netgen; verdict from out.txt/out.json."""
    cfg = kit.data["signoff"]["lvs"]
    setup = kit.path(cfg["setup"])
    need("netgen")
    out_txt = run_dir / "netgen_lvs.txt"
    out_json = out_txt.with_suffix(".json")
    netgen_log = run_dir / "netgen.log"
    for stale in (out_txt, out_json, netgen_log):
        stale.unlink(missing_ok=True)
    try:
        lay = magic_extract_lvs(kit, gds, top, run_dir)
    except ExtractionError as exc:
        return _magic_failed(gds, top, run_dir, str(setup), exc)
    sch = run_dir / f"{top}_sch.spice"
    sch_text, sch_pins = reference_netlist(kit, circ, top)
    sch.write_text(sch_text)
    proc = run_tool(["netgen", "-batch", "lvs", f"{lay.name} {top}", f"{sch.name} {top}",
                     str(setup), out_txt.name, "-json"], cwd=run_dir, log=netgen_log)
    text = out_txt.read_text(errors="replace") if out_txt.is_file() else ""
    log = netgen_log.read_text(errors="replace") if netgen_log.is_file() else ""
    try:
        report = json.loads(out_json.read_text()) if out_json.is_file() else []
    except json.JSONDecodeError:
        report = []
    passed, errors, details, proof, cause = parse_netgen(
        text, report, top, sch_pins, spice_subckt_pins(lay, top), kit_models(kit), cfg["match"],
        cfg["fail_markers"], log)
    details["layout_netlist"] = str(lay)
    details["schematic_netlist"] = str(sch)
    details["netgen_log"] = str(netgen_log)
    details["netgen_exit"] = proc.returncode
    if proc.returncode != 0:     # netgen exits 0 whatever the compare found: unexplained
        passed, errors = False, max(1, errors)
        cause = (f"netgen {exit_text(proc.returncode)}, which its report does not explain"
                 + (f"; {cause}" if cause else f" ({_netgen_line(text, log, top, _final_result(text))})"))
    return SignoffResult(step="lvs", tool="netgen", deck=str(setup), passed=passed, errors=errors,
                         report=str(out_txt), details=details, cause=cause, proof=proof)


def magic_error(log: str) -> str:
    """Magic's last error line ("Error while reading cell ...: Unexpected EOF."), else its
    "nothing here to extract" warning, else ""."""
    lines = [ln.strip() for ln in log.splitlines()]
    errs = [ln for ln in lines if ln.lower().startswith("error")]
    if errs:
        return errs[-1]
    return next((ln for ln in lines if "nothing here to extract" in ln.lower()), "")


def _short(names: list[str], n: int = 6) -> str:
    """The first `n` names, comma-separated, with how many more."""
    more = f" and {len(names) - n} more" if len(names) > n else ""
    return (", ".join(names[:n]) or "none") + more


def _magic_failed(gds: Path, top: str, run_dir: Path, deck: str,
                  exc: ExtractionError) -> SignoffResult:
    """The failed result when Magic gave no netlist: the cause is Magic's own words."""
    log_path = run_dir / _MAGIC_LOG
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    cells = re.findall(r'^Reading "([^"]+)"\.', log, re.M)
    line = magic_error(log)
    if top not in cells:
        cause = (f"Magic: cell {top} not found in {gds.name} (cells read: {_short(cells)}"
                 + (f"; {line}" if line else "") + ")")
    else:
        cause = f"Magic extracted no netlist for cell {top}: {line or exc}"
    proof = {"top": top, "cell_found": {"layout": top in cells and not line, "schematic": None},
             "gds": str(gds), "cells_read_by_magic": cells,
             "devices": {"layout": 0, "schematic": None}, "pins": {"layout": [], "schematic": None},
             "proven": False, "extraction_error": str(exc)}
    details = {"problem": cause, "magic_log": str(log_path), "final_result": "", "fail_markers": [],
               "devices": {}, "nets": [], "property_errors": 0, "property_mismatches": [],
               "bad_nets": [], "bad_elements": [],
               "pins": {"layout_netlist": [], "schematic": [], "unmatched": [], "set_difference": []},
               "black_boxes": [], "foreign_black_boxes": []}
    return SignoffResult(step="lvs", tool="netgen", deck=deck, passed=False, errors=1,
                         report=str(log_path), details=details, cause=cause, proof=proof)


def _final_result(text: str) -> str:
    """The text after the last `Final result:` (may run onto the next line)."""
    idx = text.rfind("Final result:")
    if idx < 0:
        return ""
    tail = text[idx + len("Final result:"):].strip().splitlines()
    return " ".join(t.strip() for t in tail[:2] if t.strip().strip("."))


def _top_entry(report: list[dict[str, Any]], top: str) -> dict[str, Any]:
    for entry in reversed(report):
        if entry.get("name") and entry["name"][0] == top:
            return entry
    return {}


def _fragments(groups: list) -> list[dict[str, list[str]]]:
    """netgen's bad-net / bad-element groups as {layout: [...], schematic: [...]} name lists."""
    out = []
    for group in groups:  # group = [layout side, schematic side]; side = [[name, fanout], ...]
        sides = [[item[0] for item in side if item and item[0] and not item[0].startswith("(no")]
                 for side in group]
        sides += [[]] * (2 - len(sides))
        out.append({"layout": sides[0], "schematic": sides[1]})
    return out


def netgen_contents(log: str, top: str) -> dict[int, dict[str, int]]:
    """{1: {class: n}, 2: {...}}: netgen's last "Contents of circuit N" summary of cell `top`."""
    out: dict[int, dict[str, int]] = {}
    for m in _CONTENTS.finditer(log):
        if m.group(2) == top:
            out[int(m.group(1))] = {c: int(n) for c, n in _CLASS.findall(m.group(4))}
    return out


def _netgen_line(text: str, log: str, top: str, final: str) -> str:
    """netgen's own words for the cause: its no-devices note and its final result."""
    parts = [f"Circuit {top} contains no devices."] if f"Circuit {top} contains no devices." in log else []
    parts += [f"Final result: {final}"] if final else []
    if not parts:
        parts = [text.strip().splitlines()[-1] if text.strip() else "wrote no report"]
    return "netgen: " + " ".join(parts)


def parse_netgen(text: str, report: list[dict[str, Any]], top: str, sch_pins: tuple[str, ...],
                 lay_pins: list[str], models: set[str], match: str, fail_markers: list[str],
                 log: str = "") -> tuple[bool, int, dict[str, Any], dict[str, Any], str]:
    """Verdict, mismatch count, details, proof and cause from netgen's reports and its log."""
    final = _final_result(text)
    markers = [m for m in fail_markers if m in text]
    entry = _top_entry(report, top)
    contents = netgen_contents(log, top)
    counts: dict[str, list[int]] = {}
    if entry.get("devices"):
        for side, items in enumerate(entry["devices"]):
            for model, n in items:
                if not model.startswith("("):  # "(no matching element)" rows
                    counts.setdefault(model, [0, 0])[side] = int(n)
    else:
        for side in (1, 2):
            for model, n in contents.get(side, {}).items():
                counts.setdefault(model, [0, 0])[side - 1] = n
    props = [{"layout": p[0][0], "schematic": p[1][0],
              "values": {"layout": dict(map(tuple, p[0][1])), "schematic": dict(map(tuple, p[1][1]))}}
             for e in report if e.get("name") for p in e.get("properties", [])]
    badnets = _fragments(entry.get("badnets", []))
    badelems = _fragments(entry.get("badelements", []))
    pin_lists = entry.get("pins", [[], []])
    pin_bad = [p for side in pin_lists for p in side if any(k in p for k in _NO_PIN)]
    pin_set_bad = sorted(set(sch_pins) ^ set(lay_pins))
    blackboxes = sorted({m.group(1) for m in _BLACKBOX.finditer(text)} |
                        {m.group(2) for m in _BLACKBOX.finditer(text)})
    foreign = [b for b in blackboxes if b not in models]
    count_bad = sum(1 for a, b in counts.values() if a != b)
    errors = (len(props) + sum(max(len(f["layout"]), len(f["schematic"]), 1) for f in badnets + badelems)
              + max(len(pin_bad), len(pin_set_bad)) + len(foreign) + count_bad)
    found = {"layout": bool(entry) or 1 in contents, "schematic": bool(entry) or 2 in contents}
    proof, reason = lvs_proof(top, found, counts, {"layout": list(lay_pins), "schematic": list(sch_pins)})
    proof["netgen_compared"] = bool(entry)
    proof["final_result"] = final
    matched = final.startswith(match) and not markers and bool(entry)
    passed = matched and errors == 0 and not reason
    if not passed and errors == 0:
        errors = 1
    details = {
        "final_result": final, "fail_markers": markers, "devices": counts,
        "nets": entry.get("nets", []), "property_errors": len(props), "property_mismatches": props,
        "bad_nets": badnets,
        "bad_elements": badelems,
        "pins": {"layout_netlist": lay_pins, "schematic": list(sch_pins),
                 "netgen_layout": pin_lists[0] if pin_lists else [],
                 "netgen_schematic": pin_lists[1] if len(pin_lists) > 1 else [],
                 "unmatched": pin_bad, "set_difference": pin_set_bad},
        "black_boxes": blackboxes, "foreign_black_boxes": foreign,
    }
    tool_line = _netgen_line(text, log, top, final)
    cause = ""
    if reason:
        cause = f"{reason} ({tool_line})"
    elif not passed:
        what = [f"{len(props)} device(s) with other properties "
                + ", ".join(f"{p['schematic']} {p['values']}" for p in props)] if props else []
        what += [f"{len(badnets)} net group(s) unmatched: "
                 + ", ".join(f"{f['layout']}/{f['schematic']}" for f in badnets)] if badnets else []
        what += [f"{len(badelems)} device group(s) unmatched"] if badelems else []
        what += [f"pins unmatched: {pin_bad}"] if pin_bad else []
        what += [f"black boxes outside the kit: {foreign}"] if foreign else []
        cause = "netgen LVS: " + "; ".join(what or [tool_line]) + (f" ({tool_line})" if what else "")
    return passed, errors, details, proof, cause
