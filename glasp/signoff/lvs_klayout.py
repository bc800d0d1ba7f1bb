"""LVS with the kit's KLayout deck (SG13G2 run_lvs.py).

The deck exits 0 even when the netlists differ. The verdict is read from its log (the kit's
match line, `signoff: lvs: match:`) and from the cross-reference in the .lvsdb it writes:
every net, pin and device pair must have status `1` (match). Device pairs with status `W`
(match with warning) are parameter (size) mismatches. A pin present on one side only can
still carry status `1` in the cross-reference, so pins are also compared by name.
"""
from __future__ import annotations

import re
from pathlib import Path
from typing import Any, Union

from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.runner import need, python_exe, run_tool
from glasp.signoff.lvs import kit_models
from glasp.signoff.result import SignoffResult

Node = tuple[str, list[Union["Node", str, None]]]
_TOKEN = re.compile(r"'(?:[^'\\]|\\.)*'|[^\s()']+\(|[()]|[^\s()']+")


def run_lvs_klayout(kit: Kit, gds: Path, top: str, circ: Circuit, run_dir: Path) -> SignoffResult:
    """Run the kit's KLayout LVS deck on `top`; verdict from its log and .lvsdb cross-reference."""
    cfg = kit.data["signoff"]["lvs"]
    deck = kit.path(cfg["deck"])
    py = python_exe()
    need("klayout")  # the deck's driver calls `klayout -b` from PATH
    cdl = run_dir / f"{top}.cdl"
    cdl.write_text(subckt(kit, circ, "lvs", name=top))
    out_dir = run_dir / "klayout_lvs"
    lvsdb = out_dir / f"{top}.lvsdb"
    deck_log = out_dir / f"{top}.log"
    for stale in (lvsdb, deck_log):
        stale.unlink(missing_ok=True)
    cmd = [py, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={out_dir}", *cfg.get("options", [])]
    run_tool(cmd, cwd=run_dir, log=run_dir / "klayout_lvs.log")
    log_text = deck_log.read_text() if deck_log.is_file() else ""
    db = parse_lvsdb(lvsdb.read_text()) if lvsdb.is_file() else None
    passed, errors, details = judge_klayout(log_text, db, top, circ.pins, kit_models(kit), cfg["match"])
    details["deck_log"] = str(deck_log)
    details["schematic_netlist"] = str(cdl)
    return SignoffResult(step="lvs", tool="klayout", deck=str(deck), passed=passed, errors=errors,
                         report=str(lvsdb), details=details)


# ------------------------------------------------------------------ .lvsdb reader


def parse_lvsdb(text: str) -> list:
    """The .lvsdb text as nested (head, children) tuples; `()` becomes None."""
    body = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    toks = _TOKEN.findall(body)
    root: list = []
    stack = [root]
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "(":
            node: Node = ("", [])
            stack[-1].append(node)
            stack.append(node[1])
        elif t == ")":
            done = stack.pop()
            parent = stack[-1]
            if parent and isinstance(parent[-1], tuple) and parent[-1][0] == "" and not done:
                parent[-1] = None
        elif t.endswith("("):
            node = (t[:-1], [])
            stack[-1].append(node)
            stack.append(node[1])
        else:
            stack[-1].append(t[1:-1].replace("\\'", "'") if t.startswith("'") else t)
        i += 1
    return root


def _kids(node: Node | None, head: str) -> list[Node]:
    return [c for c in (node[1] if node else []) if isinstance(c, tuple) and c[0] == head]


def _kid(node: Node | None, head: str) -> Node | None:
    found = _kids(node, head)
    return found[0] if found else None


def _name(node: Node | None) -> str | None:
    i = _kid(node, "I")
    return str(i[1][0]) if i and i[1] else None


def _circuit(section: Node | None, name: str) -> Node | None:
    for x in _kids(section, "X"):
        if x[1] and str(x[1][0]).lower() == name.lower():
            return x
    return None


def _devices(section: Node | None, circ: Node | None) -> dict[str, dict[str, Any]]:
    """Devices of a circuit: id -> {class, name, params}; abstracts resolved to classes."""
    abstracts = {str(d[1][0]): str(d[1][1]) for d in _kids(section, "D") if len(d[1]) > 1}
    out = {}
    for d in _kids(circ, "D"):
        cls = str(d[1][1])
        params = {str(e[1][0]): float(e[1][1]) for e in _kids(d, "E")}
        out[str(d[1][0])] = {"class": abstracts.get(cls, cls).lower(), "name": _name(d) or str(d[1][0]),
                             "params": params}
    return out


def _pins(circ: Node | None) -> list[str]:
    return [_name(p) or "?" for p in _kids(circ, "P")]


def _nets(circ: Node | None) -> dict[str, str]:
    return {str(n[1][0]): _name(n) or f"${n[1][0]}" for n in _kids(circ, "N")}


def _ref(tok: Any) -> str | None:
    return None if tok is None else str(tok)


def judge_klayout(log_text: str, db: list | None, top: str, sch_pins: tuple[str, ...],
                  models: set[str], match: str) -> tuple[bool, int, dict[str, Any]]:
    """Verdict, mismatch count and details from the deck log and the parsed .lvsdb."""
    matched = match in log_text
    details: dict[str, Any] = {"match_line_found": matched}
    if db is None:
        details["problem"] = "no .lvsdb written"
        return False, 1, details
    lay_sec = next((n for n in db if isinstance(n, tuple) and n[0] == "J"), None)
    ref_sec = next((n for n in db if isinstance(n, tuple) and n[0] == "H"), None)
    xref = next((n for n in db if isinstance(n, tuple) and n[0] == "Z"), None)
    lay, ref = _circuit(lay_sec, top), _circuit(ref_sec, top)
    ldev, rdev = _devices(lay_sec, lay), _devices(ref_sec, ref)
    lnet, rnet = _nets(lay), _nets(ref)
    lpin, rpin = _pins(lay), _pins(ref)
    counts: dict[str, list[int]] = {}
    for side, devs in enumerate((ldev, rdev)):
        for d in devs.values():
            counts.setdefault(d["class"], [0, 0])[side] += 1
    pair = next((x for x in _kids(xref, "X") if x[1] and str(x[1][0]) == top), None)
    props, nets_bad, devs_bad, pins_bad, ambiguous = [], [], [], [], []
    body = _kid(pair, "Z")
    for n in _kids(body, "N"):
        a, b, st = _ref(n[1][0]), _ref(n[1][1]), str(n[1][2])
        entry = {"layout": lnet.get(a) if a else None, "schematic": rnet.get(b) if b else None,
                 "status": st}
        if st == "W":
            ambiguous.append(entry)
        elif st != "1" or a is None or b is None:
            nets_bad.append(entry)
    for p in _kids(body, "P"):
        a, b, st = _ref(p[1][0]), _ref(p[1][1]), str(p[1][2])
        la = lpin[int(a)] if a is not None and int(a) < len(lpin) else None
        rb = rpin[int(b)] if b is not None and int(b) < len(rpin) else None
        if st != "1" or la is None or rb is None or la.upper() != rb.upper():
            pins_bad.append({"layout": la, "schematic": rb, "status": st})
    for d in _kids(body, "D"):
        a, b, st = _ref(d[1][0]), _ref(d[1][1]), str(d[1][2])
        la, rb = ldev.get(a or ""), rdev.get(b or "")
        if st == "W" and la and rb:
            diff = {k: [la["params"][k], v] for k, v in rb["params"].items()
                    if la["params"].get(k, 0.0) not in (0.0, v) and v != 0.0}
            props.append({"layout": la["name"], "schematic": rb["name"], "class": rb["class"],
                          "values": diff})
        elif st != "1" or la is None or rb is None:
            devs_bad.append({"layout": la and la["name"], "schematic": rb and rb["name"], "status": st})
    pin_set_bad = sorted({p.upper() for p in sch_pins} ^ {p.upper() for p in lpin})
    foreign = sorted(c for c in counts if c not in {m.lower() for m in models})
    count_bad = sum(1 for a, b in counts.values() if a != b)
    errors = (len(props) + len(nets_bad) + len(devs_bad) + max(len(pins_bad), len(pin_set_bad))
              + len(foreign) + count_bad)
    circuit_ok = pair is not None and str(pair[1][2]) == "1"
    if (not matched or not circuit_ok) and errors == 0:
        errors = 1
    msgs = [str(b[1][0]) for m in _kids(_kid(pair, "L"), "M") for b in _kids(m, "B") if b[1]]
    details.update({
        "circuit_status": str(pair[1][2]) if pair else None, "devices": counts,
        "nets": [len(lnet), len(rnet)], "property_errors": len(props), "property_mismatches": props,
        "bad_nets": nets_bad,
        "bad_devices": devs_bad, "ambiguous_nets": ambiguous,
        "pins": {"layout": lpin, "schematic": list(sch_pins), "unmatched": pins_bad,
                 "set_difference": pin_set_bad},
        "foreign_device_classes": foreign, "messages": msgs,
    })
    return matched and circuit_ok and errors == 0, errors, details
