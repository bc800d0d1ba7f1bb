"""LVS with Magic extraction and netgen (SKY130).

netgen exits 0 whatever happens. The verdict is read from its report: a pass needs the kit's
unique-match line (`signoff: lvs: match:`) and none of the fail markers (`fail_markers:`),
plus zero mismatches counted from the JSON report (bad nets, bad elements, property errors,
pins) and no black box other than a kit device.
"""
from __future__ import annotations

import json
import re
from pathlib import Path
from typing import Any

from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.runner import need, run_tool
from glasp.signoff.extract import magic_extract_lvs, spice_subckt_pins
from glasp.signoff.lvs import kit_models
from glasp.signoff.result import SignoffResult

_BLACKBOX = re.compile(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes")
_NO_PIN = ("no matching pin", "no pin")


def run_lvs_netgen(kit: Kit, gds: Path, top: str, circ: Circuit, run_dir: Path) -> SignoffResult:
    """Magic-extract `top` from `gds`, compare with `circ` in netgen; verdict from out.txt/out.json."""
    cfg = kit.data["signoff"]["lvs"]
    setup = kit.path(cfg["setup"])
    need("netgen")
    lay = magic_extract_lvs(kit, gds, top, run_dir)
    sch = run_dir / f"{top}_sch.spice"
    sch.write_text(subckt(kit, circ, "lvs", name=top))
    out_txt = run_dir / "netgen_lvs.txt"
    out_json = out_txt.with_suffix(".json")
    for stale in (out_txt, out_json):
        stale.unlink(missing_ok=True)
    run_tool(["netgen", "-batch", "lvs", f"{lay.name} {top}", f"{sch.name} {top}", str(setup),
              out_txt.name, "-json"], cwd=run_dir, log=run_dir / "netgen.log")
    text = out_txt.read_text() if out_txt.is_file() else ""
    report = json.loads(out_json.read_text()) if out_json.is_file() else []
    passed, errors, details = parse_netgen(text, report, top, circ.pins, spice_subckt_pins(lay, top),
                                           kit_models(kit), cfg["match"], cfg["fail_markers"])
    details["layout_netlist"] = str(lay)
    details["schematic_netlist"] = str(sch)
    return SignoffResult(step="lvs", tool="netgen", deck=str(setup), passed=passed, errors=errors,
                         report=str(out_txt), details=details)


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


def parse_netgen(text: str, report: list[dict[str, Any]], top: str, sch_pins: tuple[str, ...],
                 lay_pins: list[str], models: set[str], match: str,
                 fail_markers: list[str]) -> tuple[bool, int, dict[str, Any]]:
    """Verdict, mismatch count and details from netgen's text and JSON reports."""
    final = _final_result(text)
    markers = [m for m in fail_markers if m in text]
    entry = _top_entry(report, top)
    devs = entry.get("devices", [[], []])
    counts: dict[str, list[int]] = {}
    for side, items in enumerate(devs):
        for model, n in items:
            if not model.startswith("("):  # "(no matching element)" rows
                counts.setdefault(model, [0, 0])[side] = int(n)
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
    matched = final.startswith(match) and not markers and bool(entry)
    if not matched and errors == 0:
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
    return matched and errors == 0, errors, details
