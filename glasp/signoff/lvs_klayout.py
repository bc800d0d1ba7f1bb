"""LVS with the kit's KLayout deck (SG13G2 run_lvs.py), judged from its .lvsdb via klayout.db.

The deck exits 0 even when the netlists differ, and its driver prints "Status PASS" when the
deck itself failed (a missing top cell). The verdict is read from the deck's log (the kit's
match line, `signoff: lvs: match:`) and from the .lvsdb it writes, read with KLayout's own
`klayout.db.LayoutVsSchematic` (the venv's 0.30.12 reads the files the kit's 0.30.8 writes):
the layout netlist, the reference (schematic) netlist and their cross-reference. Every net,
pin and device pair of the top circuit must be `Match`; a device pair `MatchWithWarning` is a
parameter (size) mismatch, a net pair `MatchWithWarning` an ambiguous match (the compare had
to guess which of two or more equivalent nets pairs with which): each is one error, listed in
`ambiguous_nets` and in `messages`, since a guessed pairing proves nothing. A pin present on
one side only can still be `Match` in the cross-reference, and a renamed pin label pairs with
the schematic pin as `Match`, so pins are also compared by name (case-insensitive: the deck
upper-cases the CDL).

The deck names its .lvsdb and log after the layout file (text before the first dot), not
after the top cell. The compare messages stored in the .lvsdb are not exposed by the Python
API; `messages` lists the extraction log entries and one line per pair that did not match.
"""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path
from typing import Any

import klayout.db as kdb

from glasp.kits import Kit
from glasp.runner import exit_text, need, python_exe, run_tool
from glasp.signoff.lvs import Reference, kit_models, lvs_proof, reference_netlist
from glasp.signoff.result import SignoffResult

_X = kdb.NetlistCrossReference
_ERROR = re.compile(r"ERROR\s*:\s*(.+)")   # "ERROR: ..." (klayout) and "ERROR : ..." (deck log)


def run_lvs_klayout(kit: Kit, gds: Path, top: str, circ: Reference, run_dir: Path) -> SignoffResult:
    """Run the kit's KLayout LVS deck on `top`; verdict from its log and .lvsdb cross-reference."""
    cfg = kit.data["signoff"]["lvs"]
    deck = kit.path(cfg["deck"])
    py = python_exe()
    need("klayout")  # the deck's driver calls `klayout -b` from PATH
    cdl = run_dir / f"{top}.cdl"
    cdl_text, _ = reference_netlist(kit, circ, top)
    cdl.write_text(cdl_text)
    out_dir = run_dir / "klayout_lvs"
    shutil.rmtree(out_dir, ignore_errors=True)   # never judge a stale .lvsdb
    stem = gds.name.split(".")[0]
    lvsdb, deck_log = out_dir / f"{stem}.lvsdb", out_dir / f"{stem}.log"
    driver_log = run_dir / "klayout_lvs.log"
    cmd = [py, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={out_dir}", *cfg.get("options", [])]
    proc = run_tool(cmd, cwd=run_dir, log=driver_log)
    log_text = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    tool_line = deck_error(driver_log.read_text(errors="replace") + "\n" + log_text)
    lvs = None
    if lvsdb.is_file():
        lvs = kdb.LayoutVsSchematic()
        try:
            lvs.read(str(lvsdb))
        except RuntimeError as exc:
            lvs, tool_line = None, f"KLayout could not read {lvsdb.name}: {exc}"
    if lvs is None:
        cause = tool_line or f"the KLayout deck wrote no {lvsdb.name} (see {driver_log})"
        cells = gds_cells(gds)
        proof = {"top": top, "lvsdb": None, "cells_in_gds": cells, "proven": False,
                 "cell_found": {"layout": isinstance(cells, list) and top in cells, "schematic": None},
                 "devices": {"layout": 0, "schematic": None}, "pins": {"layout": [], "schematic": None}}
        passed, errors = False, 1
        details = {"problem": cause, "match_line_found": False, "circuit_status": None, "devices": {},
                   "nets": [0, 0], "property_errors": 0, "property_mismatches": [], "bad_nets": [],
                   "bad_devices": [], "ambiguous_nets": [], "foreign_device_classes": [],
                   "pins": {"layout": [], "schematic": [], "unmatched": [], "set_difference": []},
                   "messages": [cause]}
    else:
        passed, errors, details, proof, cause = judge_klayout(
            lvs, log_text, top, kit_models(kit), cfg["match"], tool_line)
    details.update({"deck_log": str(deck_log), "driver_log": str(driver_log),
                    "schematic_netlist": str(cdl), "driver_exit": proc.returncode})
    if proc.returncode != 0:     # the deck exits 0 whatever the compare found: unexplained
        passed, errors = False, max(1, errors)
        cause = (f"the KLayout LVS deck {exit_text(proc.returncode)}, which its report does not "
                 f"explain" + (f"; {cause}" if cause else f" ({tool_line or 'no error line'})"))
    return SignoffResult(step="lvs", tool="klayout", deck=str(deck), passed=passed, errors=errors,
                         report=str(lvsdb), details=details, cause=cause, proof=proof)


def gds_cells(gds: Path) -> list[str] | str:
    """Cell names in `gds` read with klayout.db, or KLayout's read error as text."""
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        return f"unreadable: {exc}"
    return sorted(c.name for c in ly.each_cell())


def deck_error(text: str) -> str:
    """The first error line the deck or its driver printed ("" when none), without prefixes."""
    for m in _ERROR.finditer(text):
        msg = m.group(1).strip()
        if msg.startswith("In ") and ": " in msg:   # "In /path/deck.lvs: 'source': ..."
            msg = msg.split(": ", 1)[1]
        if msg and not msg.startswith("RuntimeError"):
            return f"KLayout deck: {msg}"
    return ""


# ------------------------------------------------------------------ .lvsdb judge


def _find(netlist: kdb.Netlist | None, name: str) -> kdb.Circuit | None:
    """Circuit `name` (case-insensitive: the deck upper-cases the CDL)."""
    if netlist is None:
        return None
    return next((c for c in netlist.each_circuit() if c.name.lower() == name.lower()), None)


def _count_devices(circ: kdb.Circuit | None, side: int, counts: dict[str, list[int]]) -> None:
    """Add the devices of `circ` and of its subcircuits to counts[class][side]."""
    if circ is None:
        return
    for d in circ.each_device():
        counts.setdefault(d.device_class().name.lower(), [0, 0])[side] += 1
    for sc in circ.each_subcircuit():
        _count_devices(sc.circuit_ref(), side, counts)


def _params(dev: kdb.Device) -> dict[str, float]:
    return {p.name: dev.parameter(p.id()) for p in dev.device_class().parameter_definitions()}


def _param_diff(lay: kdb.Device, sch: kdb.Device) -> dict[str, list[float]]:
    """{parameter: [layout, schematic]} for parameters both sides give (non-zero) that differ."""
    a, b = _params(lay), _params(sch)
    return {k: [a[k], v] for k, v in b.items()
            if v != 0.0 and a.get(k, 0.0) != 0.0 and not math.isclose(a[k], v, rel_tol=1e-12)}


def _name(obj: Any) -> str | None:
    if obj is None:
        return None
    return obj.name() if isinstance(obj, kdb.Pin) else obj.expanded_name()


def judge_klayout(lvs: kdb.LayoutVsSchematic, log_text: str, top: str, models: set[str],
                  match: str, tool_line: str = "") -> tuple[bool, int, dict[str, Any], dict[str, Any], str]:
    """Verdict, mismatch count, details, proof and cause from a read .lvsdb and the deck log."""
    matched = match in log_text
    xref = lvs.xref()
    layout_netlist = lvs.netlist()
    lay = layout_netlist.circuit_by_name(top) if layout_netlist is not None else None   # GDS names: exact
    ref = _find(lvs.reference, top)
    pair = next((p for p in xref.each_circuit_pair()
                 if p.first() is not None and p.first().name == top), None)
    if pair is not None and pair.second() is not None:
        ref = pair.second()
    counts: dict[str, list[int]] = {}
    _count_devices(lay, 0, counts)
    _count_devices(ref, 1, counts)
    lpin = [p.name() for p in lay.each_pin()] if lay else []
    rpin = [p.name() for p in ref.each_pin()] if ref else []
    cell = lvs.internal_top_cell()   # the layout cell the deck extracted (drops an empty circuit)
    lay_found = lay is not None or (cell is not None and cell.name == top)
    proof, reason = lvs_proof(top, {"layout": lay_found, "schematic": ref is not None},
                              counts, {"layout": lpin, "schematic": rpin}, fold_case=True)
    proof["layout_top_cell"] = cell.name if cell is not None else None
    proof["match_line_found"] = matched

    props, nets_bad, devs_bad, pins_bad, ambiguous, msgs = [], [], [], [], [], []
    msgs += [f"{e.severity}: {e.message}" for e in lvs.each_log_entry()]
    if pair is not None:
        for n in xref.each_net_pair(pair):
            st, a, b = n.status(), _name(n.first()), _name(n.second())
            entry = {"layout": a, "schematic": b, "status": st.to_s()}
            if st == _X.MatchWithWarning and a and b:
                ambiguous.append(entry)
                msgs.append(f"net {a} (layout) / {b} (schematic): ambiguous match")
            elif st != _X.Match or a is None or b is None:
                nets_bad.append(entry)
                msgs.append(f"net {a} (layout) / {b} (schematic): {st.to_s()}")
        for p in xref.each_pin_pair(pair):
            st, a, b = p.status(), _name(p.first()), _name(p.second())
            if st != _X.Match or a is None or b is None or a.upper() != b.upper():
                pins_bad.append({"layout": a, "schematic": b, "status": st.to_s()})
                msgs.append(f"pin {a} (layout) paired with {b} (schematic): {st.to_s()}")
        for d in xref.each_device_pair(pair):
            st, la, rb = d.status(), d.first(), d.second()
            if st == _X.MatchWithWarning and la is not None and rb is not None:
                props.append({"layout": _name(la), "schematic": _name(rb),
                              "class": rb.device_class().name.lower(), "values": _param_diff(la, rb)})
                msgs.append(f"device {_name(la)} / {_name(rb)}: parameters differ {props[-1]['values']}")
            elif st != _X.Match or la is None or rb is None:
                devs_bad.append({"layout": _name(la), "schematic": _name(rb), "status": st.to_s()})
                msgs.append(f"device {_name(la)} (layout) / {_name(rb)} (schematic): {st.to_s()}")
    pin_set_bad = sorted({p.upper() for p in rpin} ^ {p.upper() for p in lpin})
    foreign = sorted(c for c in counts if c not in {m.lower() for m in models})
    count_bad = sum(1 for a, b in counts.values() if a != b)
    errors = (len(props) + len(nets_bad) + len(ambiguous) + len(devs_bad)
              + max(len(pins_bad), len(pin_set_bad)) + len(foreign) + count_bad)
    circuit_ok = pair is not None and pair.status() == _X.Match
    passed = matched and circuit_ok and errors == 0 and not reason
    if not passed and errors == 0:
        errors = 1
    details: dict[str, Any] = {
        "match_line_found": matched, "circuit_status": pair.status().to_s() if pair else None,
        "devices": counts, "nets": [len(list(lay.each_net())) if lay else 0,
                                    len(list(ref.each_net())) if ref else 0],
        "property_errors": len(props), "property_mismatches": props, "bad_nets": nets_bad,
        "bad_devices": devs_bad, "ambiguous_nets": ambiguous,
        "pins": {"layout": lpin, "schematic": rpin, "unmatched": pins_bad, "set_difference": pin_set_bad},
        "foreign_device_classes": foreign, "messages": msgs,
    }
    cause = ""
    if reason:
        cause = f"{reason} ({tool_line})" if tool_line else reason
    elif not passed:
        what = [f"{len(props)} device(s) with other parameters "
                + ", ".join(f"{m['schematic']} {m['values']}" for m in props)] if props else []
        what += [f"{len(devs_bad)} device(s) unmatched"] if devs_bad else []
        what += [f"{len(nets_bad)} net(s) unmatched: "
                 + ", ".join(f"{e['layout']}/{e['schematic']}" for e in nets_bad)] if nets_bad else []
        what += [f"{len(ambiguous)} net(s) matched ambiguously: "
                 + ", ".join(f"{e['layout']}/{e['schematic']}" for e in ambiguous)] if ambiguous else []
        what += [f"pins unmatched: {pins_bad}"] if pins_bad else []
        what += [f"device classes outside the kit: {foreign}"] if foreign else []
        what += [f"circuit {top}: {details['circuit_status']}"] if not what and not circuit_ok else []
        what += [f"no '{match}' in the deck log"] if not what and not matched else []
        cause = "KLayout LVS: " + "; ".join(what)
        if tool_line:
            cause += f" ({tool_line})"
    return passed, errors, details, proof, cause
