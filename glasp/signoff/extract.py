"""Magic extraction: the device netlist for LVS, and parasitic R and C (PEX) for simulation.

`extract` flattens the cell, extracts area, perimeter and coupling capacitance and the wiring's
resistance with the Magic `extract style` the kit maps the RC name to (`extraction: rc:`; the
style sets both the R and the C values), and rewrites the .subckt header so the netlist drops
in where the schematic was: named `top`, pins in the schematic's order (matched by name, read
from Magic's header). Magic writes the capacitors in another order on some runs; resistors and
capacitors are written sorted (by node pair, then value) and renumbered, so the same GDS gives
the same bytes. The settings Magic reports (style, extractor options, ext2spice options,
technology, how many nets its resistance extraction took) go into <top>_pex.json and must be
the ones asked for.

Resistance (both kits, Magic 8.3.629): one `extract all`, then `extresist all` (every net; the
`extract do resistance` option extracts only the nets whose RC delay passes extresist's
tolerance: on the first pump block, SKY130, 6 of 9, the mirrors' internal drain nets left
lumped, and with `extresist all` as well it runs extresist twice, 3.0 s against 1.3 s), then
ext2spice twice from the same .ext: without the .res.ext (`<top>_pex_raw.spice`, the
capacitance) and with it (`ext2spice extresist on`, `<top>_pex_rc_raw.spice`, the devices on the
resistor networks). The written netlist takes the devices and resistors of the second and the
capacitors of the first: extresist moves every coupling capacitance of a net onto its own ground
capacitance and keeps the coupling lines between nets whose name survives, so its netlist counts
those twice and drops the ground capacitance of the nets it renames (measured on the first pump
block, SKY130: DN's 6.2 fF to ground and 18.0 fF of coupling became 24.2 fF to ground beside its
coupling to the ports; the PMOS mirror gate net a_110_1025# lost its 14.6 fF to ground; magic
issue #550, open). Each net's capacitors sit on one node of its network (`cap_node`): the node
that keeps the net's name (a port), else the subnode Magic gave the most capacitance. Every
other node of the resistor network carries resistors only and is eliminated exactly
(reduce_resistors, up to KEEP_DEGREE neighbours: a node of SKY130's tap rings and contact rows
is a few ohms in a mesh of thousands), and the netlist asks ngspice for its KLU solver and a
solver aid on every node (SOLVER_LINES); <top>_pex_unreduced.spice keeps the network as Magic
wrote it, for the check that the reduction is exact. No IHP antenna diode is drawn in our cells (the device-count check
would refuse one: it is no device of the layout's recipes), so extresist's crash on them does
not arise.
The kit data names the Magic startup file (`extraction: magicrc`) and any extra ext2spice
options (`extraction: ext2spice`). Every Magic script gets a rerun script `<stem>.sh` beside it.

Magic keeps going after a GDS it cannot read whole (a truncated file gives part of the layout
and a netlist of part of the devices) and exits 0: every Magic run here fails with
ExtractionError when its log has a reader error ("Error while reading ...", Magic's own line in
the message) or Magic exited non-zero, and the PEX netlist's devices must be the layout's:
`device_counts` counts each MOS kind's gates (the kit's gate recipes, `layout: ring_check:
<kind>: gate`: one gate region a drawn finger, as Magic extracts them) and the MIM caps (`layout:
mim: cap`) in the GDS with klayout.db, and `check_device_count` compares them, kind by kind,
with the device lines of the written netlist (by model name).

Sidewall capacitance (kit-facts says Magic 8.3.629 counts it twice): measured on two parallel
100 um x 1 um metal2 wires, flattened, with this flow. The coupling C(A,B) equals the tech
file's `defaultsidewall` value L * C_sw / (s + offset) within 0.7 % (SKY130 met2: 3.846 fF at
s = 1 um, ratio 1.000 for s = 0.5-4 um; SG13G2 Metal2: 4.225 fF, ratio 0.994), and a single
wire's area + perimeter cap equals the tech values exactly. No doubling was seen there;
tests/test_extract.py keeps checking it.
"""
from __future__ import annotations

import heapq
import importlib
import json
import os
import re
from pathlib import Path
from typing import Any, Sequence

import klayout.db as kdb

from glasp.benches.ngspice import subckt_pins as spice_subckt_pins  # one implementation
from glasp.kits import Kit
from glasp.runner import exit_text, need, run_tool, tool_env, write_rerun_script

__all__ = ["ExtractionError", "cap_nodes", "check_device_count", "device_counts", "extract",
           "magic_extract_lvs", "magic_read_error", "merge_rc", "net_caps_ff",
           "netlist_device_counts", "pex_settings", "rc_settings", "read_extresist_stats",
           "read_magic_settings", "reduce_resistors", "resistor_nets", "rewrite_header",
           "run_magic", "sort_caps", "sort_elements", "spice_subckt_pins", "spice_value",
           "CSHUNT_F", "KEEP_DEGREE", "SOLVER_LINES", "both_headers", "drawn_nets", "kept_nodes",
           "split_nets"]

_NO_TOP = "GLASP_NO_TOP_CELL"
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)

# ext2spice settings read back from Magic after they are set: always these, plus the kit's.
_E2S_QUERIES = ("format", "cthresh", "rthresh", "merge", "scale", "hierarchy", "extresist",
                "subcircuit top", "subcircuit descend", "global", "renumber", "short", "blackbox")
_E2S_FIXED = ("lvs", "cthresh 0")        # set by extract() before the kit's own options
_STYLE_RE = re.compile(r'^The current style is "([^"]*)"\.\s*$', re.M)
_OPTS_HEAD = "The following are the extractor option settings:"
# the resistance extraction: Magic's command, the log line before it, and the ext2spice setting
# read back before the netlist with resistors is written
_RESIST_CMD = "extresist all"
_RESIST_MARK = "GLASP_EXTRESIST_START"
_RESIST_E2S = "GLASP_EXTRESIST_EXT2SPICE"
_NETS_RE = {k: re.compile(rf"^{label}:\s*(\d+)\b", re.M) for k, label in
            (("total", "Total Nets"), ("extracted", "Nets extracted"), ("output", "Nets output"))}


class ExtractionError(RuntimeError):
    """Magic did not produce the netlist asked for (missing cell, missing pins, empty output,
    other settings than asked for), or the kit has no settings for the RC name."""


def spice_value(tok: str) -> float:
    """A SPICE number with an optional scale suffix (`4.1f`, `2.5u`, `1meg`)."""
    m = _NUM.match(tok.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def _load_lines(gds: Path, top: str, run_dir: Path) -> list[str]:
    """Script lines that read `gds` (written relative to `run_dir`) and load cell `top`."""
    rel = os.path.relpath(gds, run_dir)
    return ["crashbackups stop", f"gds read {{{rel}}}",
            f"if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} "
            f"{{puts \"{_NO_TOP}\"; quit -noprompt}}",
            f"load {{{top}}}", "select top cell"]


_READ_ERROR = re.compile(r"^\s*(Error while reading .+?)\s*$", re.M)   # Magic's GDS reader


def magic_read_error(log_text: str) -> str:
    """The last line of Magic's GDS reader error ("Error while reading cell "x" (byte
    position 9): Unexpected EOF."), "" when none."""
    found = _READ_ERROR.findall(log_text)
    return found[-1] if found else ""


def run_magic(kit: Kit, lines: list[str], run_dir: Path, stem: str) -> str:
    """Run Magic (kit magicrc, no graphics) on script `lines` in `run_dir` through the rerun
    script `stem`.sh written beside `stem`.tcl; return its log text (`stem`.log).

    ExtractionError when Magic exits non-zero (the script ends with `quit -noprompt`, which
    exits 0) or its log has a GDS reader error."""
    need("magic")
    rc = kit.path(kit.data["extraction"]["magicrc"])
    script = run_dir / f"{stem}.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    rerun = write_rerun_script(run_dir / f"{stem}.sh", kit,
                               ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                               stdin_null=True)
    log = run_dir / f"{stem}.log"
    proc = run_tool(["/bin/sh", rerun.name], cwd=run_dir, log=log, env=tool_env(kit), stdin="")
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise ExtractionError(f"magic {exit_text(proc.returncode)} running {script.name} "
                              f"(see {log})")
    bad = magic_read_error(text)
    if bad:
        raise ExtractionError(f"magic could not read the GDS whole: {bad} (see {log})")
    return text


def magic_extract_lvs(kit: Kit, gds: Path, top: str, run_dir: Path) -> Path:
    """Device netlist of `top` for LVS (`ext2spice lvs`, hierarchy kept): run_dir/<top>_lay.spice."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{top}_lay.spice"
    out.unlink(missing_ok=True)
    # LVS compares devices and nets only: no parasitic or coupling capacitance is extracted
    # (the same netlist; measured on the amplifier block, SKY130: 1.5 s against 7.2 s)
    lines = _load_lines(gds, top, run_dir) + [
        "extract no coupling", "extract no capacitance",
        "extract all", "ext2spice lvs", f"ext2spice -o {out.name}"]
    text = run_magic(kit, lines, run_dir, "magic_lvs")
    if _NO_TOP in text:
        raise ExtractionError(f"magic: cell {top} not in {gds}")
    if not out.is_file():
        raise ExtractionError(f"magic wrote no netlist for {top} (see {run_dir / 'magic_lvs.log'})")
    return out


def _pins_of(top: str, pins: Sequence[str] | None) -> list[str]:
    if pins is not None:
        return list(pins)
    try:
        mod = importlib.import_module(f"glasp.cells.{top}")
        return list(mod.PINS)
    except (ImportError, AttributeError) as exc:
        raise ValueError(f"extract: give the pin order of {top!r} (no glasp.cells.{top}.PINS)") from exc


def rewrite_header(raw: str, top: str, pins: Sequence[str]) -> tuple[str, list[str]]:
    """Rename the (single) .subckt to `top` with ports `pins` in that order, by name.

    Returns the new text and Magic's ports that are not in `pins` (left as internal nodes).
    Raises ExtractionError when a pin is not a port of the extracted cell.
    """
    text = re.sub(r"\n\+", " ", raw)
    out, extra, seen = [], [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            if seen:
                raise ExtractionError("extracted netlist has more than one .subckt (not flat)")
            seen = True
            ports = [t for t in tok[2:] if "=" not in t]
            missing = [p for p in pins if p not in ports]
            if missing:
                raise ExtractionError(f"pins {missing} are not ports of the extracted cell {ports}")
            extra = [p for p in ports if p not in pins]
            out.append(f".subckt {top} {' '.join(pins)}")
        elif tok and tok[0].lower() == ".ends":
            out.append(f".ends {top}")
        else:
            out.append(line)
    if not seen:
        raise ExtractionError("extracted netlist has no .subckt")
    return "\n".join(out) + "\n", extra


def sort_elements(text: str, kinds: str = "CR") -> str:
    """`text` with its lines of each element kind in `kinds` (first letter C, R) in a fixed
    order: each line's two nodes sorted, the lines sorted by (node, node, value, rest of the
    line), renamed <kind>0, <kind>1, ... in that order and written where the first line of that
    kind was. Other lines keep their place. Continuation lines must be joined already
    (rewrite_header does)."""
    lines = text.splitlines()
    for kind in kinds:
        found, rest, at = [], [], None
        for line in lines:
            tok = line.split()
            if len(tok) >= 4 and tok[0][0] in (kind, kind.lower()):
                if at is None:
                    at = len(rest)
                a, b = sorted(tok[1:3])
                found.append((a, b, spice_value(tok[3]), " ".join(tok[3:])))
            else:
                rest.append(line)
        if at is None:
            continue
        found.sort()
        body = [f"{kind}{k} {a} {b} {tail}" for k, (a, b, _, tail) in enumerate(found)]
        lines = rest[:at] + body + rest[at:]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def sort_caps(text: str) -> str:
    """sort_elements for the capacitor lines only."""
    return sort_elements(text, "C")


_SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")      # extresist's names: <net>.t<k>, <net>.n<k>


def _element_lines(text: str, kind: str) -> list[list[str]]:
    """The words of each element line of `kind` (C or R; continuation lines joined)."""
    return [ln.split() for ln in re.sub(r"\n\+", " ", text).splitlines()
            if len(ln.split()) >= 4 and ln[:1] in (kind, kind.lower())]


def _nodes_of(text: str) -> set[str]:
    """Every node of the .subckt ports, device (X, M), resistor and capacitor lines of a
    netlist (a net with neither device nor resistor, an undrawn substrate, keeps its name)."""
    nodes: set[str] = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            nodes |= {t for t in tok[2:] if "=" not in t}
        elif tok[0][0] in "RrCcXxMm":
            words = [t for t in tok[1:] if "=" not in t]
            nodes |= set(words[:2] if tok[0][0] in "RrCc" else words[:-1])
    return nodes


def cap_nodes(c_text: str, rc_text: str) -> dict[str, str]:
    """{net of the capacitance netlist `c_text`: the node of the resistance netlist `rc_text`
    its capacitors go on}: the node of the same name where extresist kept it (ports keep
    theirs), else the subnode (`<net>.t<k>`, `<net>.n<k>`, the net's trailing `#` dropped, as
    Magic writes them) with the most capacitance in `rc_text` (ties: the first by name).
    ExtractionError naming each net with no node in `rc_text`."""
    nodes = _nodes_of(rc_text)
    weight: dict[str, float] = {}
    for tok in _element_lines(rc_text, "C"):
        for n in tok[1:3]:
            weight[n] = weight.get(n, 0.0) + spice_value(tok[3])
    subs: dict[str, list[str]] = {}
    for n in nodes:
        m = _SUBNODE.match(n)
        if m:
            subs.setdefault(m.group(1), []).append(n)
    out, lost = {}, []
    for net in sorted({n for tok in _element_lines(c_text, "C") for n in tok[1:3]}):
        if net in nodes:
            out[net] = net
            continue
        cands = subs.get(net.rstrip("#"), [])
        if not cands:
            lost.append(net)
            continue
        out[net] = min(cands, key=lambda n: (-weight.get(n, 0.0), n))
    if lost:
        raise ExtractionError(f"nets {lost} of the capacitance netlist have no node in the "
                              "resistance netlist")
    return out


def both_headers(c_raw: str, rc_raw: str, top: str,
                 pins: Sequence[str]) -> tuple[str, str, list[str]]:
    """rewrite_header of Magic's capacitance netlist and of its netlist with resistors (the
    same extraction); ExtractionError when they do not have the same extra ports. Returns both
    texts and the extra ports."""
    c_body, extra = rewrite_header(c_raw, top, pins)
    rc_body, rc_extra = rewrite_header(rc_raw, top, pins)
    if rc_extra != extra:
        raise ExtractionError(f"the netlist with resistors has extra ports {rc_extra}, the "
                              f"capacitance netlist {extra}")
    return c_body, rc_body, extra


def merge_rc(c_text: str, rc_text: str) -> tuple[str, dict[str, str]]:
    """The PEX netlist: `rc_text` (Magic's netlist with extresist: devices on resistor
    networks) with its capacitors replaced by those of `c_text` (the same extraction without
    extresist), each net's on its cap_nodes() node; and that map. Both with continuation lines
    joined; the capacitors go where `rc_text` had its first one (else before `.ends`)."""
    where = cap_nodes(c_text, rc_text)
    caps = [f"{t[0]} {where[t[1]]} {where[t[2]]} {' '.join(t[3:])}"
            for t in _element_lines(c_text, "C")]
    out, at = [], None
    for line in rc_text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and line[:1] in "Cc":
            at = len(out) if at is None else at
            continue
        out.append(line)
    if at is None:
        at = next((k for k, ln in enumerate(out) if ln.split()[:1] and
                   ln.split()[0].lower() == ".ends"), len(out))
    return "\n".join(out[:at] + caps + out[at:]) + "\n", where


# A node of the resistor network joined to more than this many others is kept: eliminating it
# joins them all pairwise. Measured on the first pump block, SKY130 (nominal, Magic's 13286
# resistors on 8519 nodes): up to 40, 3517 resistors on 255 nodes and the charge bench in 16 s;
# every node eliminated, 5373 on 235 and 29 s; up to 8, 9500 on 1901 and 3.3 times the time of
# 40.
KEEP_DEGREE = 40
# ngspice's KLU solver for the decks that include a PEX netlist: the reduced network is dense
# around the supply and mirror-gate nets, where SPARSE 1.3 spends its time (the same charge
# bench: 16 s against 57 s; the DC bench's currents the same to 2e-9 relative).
# cshunt: ngspice's capacitance from every node to ground, at 1e-18 F (a thousandth of a fF: on
# the regulated pump on SKY130, 1869 nodes, 1.9 fF in all against the extracted nets' tens of fF
# each). Without it a transient on the reduced network took time steps of a few ps (the same
# pump on SG13G2, its filter bench's first 100 ns at typical: 223 s, 116400 iterations; with it
# its first 2 us in 7 s, the schematic in 2.3 s); on SKY130 the same bench's first 2 us moved no
# voltage by more than 13 uV with it (1e-16 F moved a mirror gate by 1.2 mV). Measured
# 2026-12-19 with ngspice 45 on the decks of `glasp flow --form short` at 8fec364.
CSHUNT_F = 1e-18
SOLVER_LINES = ("* glasp: ngspice's KLU solver for this netlist's resistor network, and a "
                "solver aid on every node (glasp.signoff.extract)\n"
                f".options klu cshunt={CSHUNT_F:g}\n")


def reduce_resistors(text: str, keep: set[str],
                     keep_degree: int = KEEP_DEGREE) -> tuple[str, dict[str, int]]:
    """`text` with its resistor network reduced exactly: every node of the resistor lines not
    in `keep` (ports, device terminals, the nodes that carry capacitance) carries only
    resistors, and is eliminated (Kron reduction: a node of conductances g_i to its neighbours
    becomes g_i * g_j / sum(g) between each pair of them; parallel resistors merge), the
    least-connected first (ties by name), until the least-connected left has more than
    `keep_degree` neighbours; so the written network draws the same currents at every node it
    keeps, at every frequency. The resistors go where the first one was, written `R<k> a b ohm`
    with 9 significant digits. Returns the text and the counts ({resistors, nodes} before and
    after). ExtractionError for a resistor that is not a positive number of ohms."""
    g: dict[str, dict[str, float]] = {}
    out, at, before = [], None, 0
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and line[:1] in "Rr":
            at = len(out) if at is None else at
            before += 1
            ohm = spice_value(tok[3])
            if not ohm > 0:
                raise ExtractionError(f"resistor {line.strip()!r}: not a positive resistance")
            a, b = tok[1], tok[2]
            if a != b:
                for x, y in ((a, b), (b, a)):
                    g.setdefault(x, {})[y] = g.setdefault(x, {}).get(y, 0.0) + 1.0 / ohm
            continue
        out.append(line)
    nodes_before = len(g)
    heap = [(len(nb), n) for n, nb in g.items() if n not in keep]
    heapq.heapify(heap)
    while heap:
        deg, v = heapq.heappop(heap)
        if v not in g or len(g[v]) != deg:
            continue                        # a stale entry: v went, or its degree changed
        if deg > keep_degree:
            break
        nb = sorted(g.pop(v).items())
        total = sum(c for _, c in nb)
        for n, _ in nb:
            del g[n][v]
        for i, (a, ga) in enumerate(nb):
            for b, gb in nb[i + 1:]:
                c = ga * gb / total
                g[a][b] = g[a].get(b, 0.0) + c
                g[b][a] = g[b].get(a, 0.0) + c
        for n, _ in nb:
            if n not in keep:
                heapq.heappush(heap, (len(g[n]), n))
    lines = [f"R{k} {a} {b} {1.0 / c:.9g}" for k, (a, b, c) in enumerate(
        sorted((a, b, c) for a, nb in g.items() for b, c in nb.items() if a < b))]
    at = len(out) if at is None else at
    counts = {"resistors_magic": before, "nodes_magic": nodes_before,
              "resistors": len(lines), "nodes": sum(1 for nb in g.values() if nb),
              "inner_nodes": sum(1 for n, nb in g.items() if nb and n not in keep)}
    return "\n".join(out[:at] + lines + out[at:]) + "\n", counts


def kept_nodes(text: str, cap_node: dict[str, str]) -> set[str]:
    """The nodes reduce_resistors keeps in a PEX netlist: the .subckt ports, every device
    terminal (X, M lines) and the nodes the capacitors sit on (`cap_node` values)."""
    keep: set[str] = set(cap_node.values())
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            keep |= {t for t in tok[2:] if "=" not in t}
        elif tok and tok[0][0] in "XxMm":
            keep |= set([t for t in tok[1:] if "=" not in t][:-1])
    return keep


def split_nets(text: str) -> list[str]:
    """Each net of a PEX netlist whose nodes (`<net>`, `<net>.t<k>`, `<net>.n<k>` on any
    device, resistor or capacitor line) the resistor lines do not join into one piece, as
    "net: n pieces" ([] when every net is whole): a device pin cut off its net."""
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for tok in _element_lines(text, "R"):
        parent[find(tok[1])] = find(tok[2])
    by_net: dict[str, set[str]] = {}
    for n in _nodes_of(text):
        m = _SUBNODE.match(n)
        by_net.setdefault(m.group(1) if m else n, set()).add(find(n))
    return [f"{net}: {len(roots)} pieces" for net, roots in sorted(by_net.items())
            if len(roots) > 1]


def resistor_nets(spice: Path) -> dict[str, dict[str, float]]:
    """{net: {"resistors": n, "ohm_total": sum}} of the resistor lines of a PEX netlist, each
    line under the net its nodes belong to (a subnode `<net>.t<k>` / `<net>.n<k>` under <net>)."""
    out: dict[str, dict[str, float]] = {}
    for tok in _element_lines(Path(spice).read_text(), "R"):
        m = _SUBNODE.match(tok[1])
        net = m.group(1) if m else tok[1]
        acc = out.setdefault(net, {"resistors": 0, "ohm_total": 0.0})
        acc["resistors"] += 1
        acc["ohm_total"] = round(acc["ohm_total"] + spice_value(tok[3]), 4)
    return dict(sorted(out.items()))


def net_caps_ff(spice: Path) -> dict[str, float]:
    """Total extracted capacitance on each net in fF (every C line touching the net)."""
    caps: dict[str, float] = {}
    for line in re.sub(r"\n\+", " ", spice.read_text()).splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc" and not tok[0].startswith(("*", ".")):
            val = spice_value(tok[3]) * 1e15
            for net in tok[1:3]:
                caps[net] = caps.get(net, 0.0) + val
    return {k: round(v, 4) for k, v in sorted(caps.items())}


def rc_settings(kit: Kit, rc: str) -> dict[str, Any]:
    """The kit's extraction settings for RC name `rc` (its `extraction: rc:` entry; `style` is
    the Magic extract style). ExtractionError naming the known RC names for an unknown one."""
    table = kit.data["extraction"].get("rc") or {}
    if rc not in table:
        raise ExtractionError(f"kit {kit.name}: unknown extraction RC {rc!r}; known: "
                              f"{', '.join(table) or 'none'}")
    return dict(table[rc])


def _option_pairs(options: Sequence[str]) -> list[tuple[str, str]]:
    """(query, value) of each ext2spice option written `words... value` (one-word macros such
    as `lvs` have no value to read back and are left out)."""
    return [(" ".join(o.split()[:-1]), o.split()[-1]) for o in options if len(o.split()) > 1]


def _same_setting(got: str, want: str) -> bool:
    """Magic's reported ext2spice value equals the requested one (numbers compared as numbers)."""
    try:
        return float(got) == float(want)
    except ValueError:
        return got.strip().lower() == want.strip().lower()


def read_extresist_stats(log_text: str) -> dict[str, Any]:
    """What Magic's resistance extraction reported in a PEX run's log: after the
    GLASP_EXTRESIST_START line, extresist's net counts (`Total Nets: 9`, `Nets extracted: 9
    (1.000000)`, `Nets output: 9 (1.000000)`) and the ext2spice `extresist` setting read back
    before the netlist with resistors was written. {} when the log has no such run; a count
    or the setting it does not report is left out (the settings check then refuses it)."""
    if _RESIST_MARK not in log_text:
        return {}
    tail = log_text[log_text.rindex(_RESIST_MARK):]
    out: dict[str, Any] = {"command": _RESIST_CMD}
    for key, pat in _NETS_RE.items():
        m = pat.search(tail)
        if m:
            out[f"nets_{key}"] = int(m.group(1))
    m = re.search(rf"^{_RESIST_E2S}=(.*)$", tail, re.M)
    if m:
        out["ext2spice_extresist"] = m.group(1).strip()
    return out


def read_magic_settings(log_text: str, ext_file: Path) -> dict[str, Any]:
    """What Magic reported in a PEX run: the extract style (its answer to `extract style` in the
    log, and the `style` line of the .ext file it wrote), the extractor options (`extract do`),
    the ext2spice settings (GLASP_EXT2SPICE lines) and the technology (GLASP_TECH lines)."""
    styles = _STYLE_RE.findall(log_text)
    ext_style = ""
    if ext_file.is_file():
        m = re.search(r"^style\s+(\S+)\s*$", ext_file.read_text(errors="replace"), re.M)
        ext_style = m.group(1) if m else ""
    opts: dict[str, bool] = {}
    if _OPTS_HEAD in log_text:
        for line in log_text[log_text.rindex(_OPTS_HEAD) + len(_OPTS_HEAD):].splitlines()[1:]:
            m = re.match(r"^(do|no) (\S.*?)\s*$", line)
            if not m:
                break
            opts[m.group(2)] = m.group(1) == "do"
    e2s = {m.group(1): m.group(2).strip() for m in
           re.finditer(r"^GLASP_EXT2SPICE (.+?)=(.*)$", log_text, re.M)}
    tech = {m.group(1): m.group(2).strip() for m in
            re.finditer(r"^GLASP_TECH (\w+)=(.*)$", log_text, re.M)}
    resistance = read_extresist_stats(log_text)
    if resistance:
        resistance["nets_drawn"] = drawn_nets(ext_file)
    return {"style": styles[-1] if styles else "", "style_ext": ext_style,
            "extract_options": opts, "ext2spice": e2s, "tech": tech, "resistance": resistance}


def drawn_nets(ext_file: Path) -> int:
    """The nets with geometry in a Magic .ext file, the ones a resistance extraction can take:
    its `node` records and its `substrate` record when that has a layer (`substrate "VSS" ...
    m1 ...`; an undrawn substrate, `substrate "sub!" ... space ...`, has no wire). 0 when the
    file is missing."""
    if not Path(ext_file).is_file():
        return 0
    n = 0
    for line in Path(ext_file).read_text(errors="replace").splitlines():
        tok = line.split()
        if tok[:1] == ["node"] or (tok[:1] == ["substrate"] and len(tok) > 6
                                   and tok[6] != "space"):
            n += 1
    return n


def _settings_errors(got: dict[str, Any], style: str, options: Sequence[str]) -> list[str]:
    """Differences between what Magic reported and what was asked for ([] when none)."""
    out = []
    if got["style"] != style or got["style_ext"] != style:
        out.append(f"extract style: asked {style!r}, Magic reported {got['style']!r} "
                   f"(.ext file: {got['style_ext']!r})")
    for opt in ("capacitance", "coupling"):
        if got["extract_options"].get(opt) is not True:
            out.append(f"extract option {opt}: Magic reported "
                       f"{got['extract_options'].get(opt, 'nothing')}")
    for query, want in _option_pairs(options):
        have = got["ext2spice"].get(query)
        if have is None or not _same_setting(have, want):
            out.append(f"ext2spice {query}: asked {want!r}, Magic reported {have!r}")
    if got["ext2spice"].get("extresist") != "off":
        out.append(f"ext2spice extresist for the capacitance netlist: asked 'off', Magic "
                   f"reported {got['ext2spice'].get('extresist')!r}")
    return out + _resistance_errors(got.get("resistance") or {})


def _resistance_errors(res: dict[str, Any]) -> list[str]:
    """Differences between the resistance extraction Magic reported (read_extresist_stats, with
    `nets_drawn` from the .ext file: drawn_nets) and the one asked for: every drawn net
    extracted and output, ext2spice extresist on ([] when none). Magic's total may count one
    more, an undrawn substrate."""
    if not res:
        return [f"resistance: no `{_RESIST_CMD}` run in the log"]
    out = []
    counts = [res.get(f"nets_{k}") for k in ("drawn", "extracted", "output")]
    if None in counts or not counts[0] or len(set(counts)) != 1 or \
            not isinstance(res.get("nets_total"), int) or res["nets_total"] < counts[0]:
        out.append(f"resistance: {_RESIST_CMD} asked for every drawn net ({counts[0]} in the "
                   f".ext file); Magic reported total {res.get('nets_total')}, extracted "
                   f"{counts[1]}, output {counts[2]}")
    if res.get("ext2spice_extresist") != "on":
        out.append(f"ext2spice extresist: asked 'on', Magic reported "
                   f"{res.get('ext2spice_extresist')!r}")
    return out


def extract(kit: Kit, gds: Path, top: str, run_dir: Path, rc: str = "nominal", *,
            pins: Sequence[str] | None = None) -> Path:
    """Parasitic R and C netlist of `top`: run_dir/<top>_pex.spice, `.subckt top <pins>`.

    `rc` names the extraction RC (the spec corners' `rc:`); the kit maps it to a Magic extract
    style (rc_settings), which sets the resistance and the capacitance values. `pins` defaults
    to glasp.cells.<top>.PINS. One Magic run writes the capacitance netlist
    (<top>_pex_raw.spice) and, after `extresist all`, the netlist with resistors
    (<top>_pex_rc_raw.spice); the written one is merge_rc of the two (the module's docstring
    says why). Writes <top>_pex.json beside it: pins, Magic's extra ports, total C per net (fF,
    from the capacitance netlist), the node each net's capacitors sit on (`cap_node`), the
    resistors per net, the device count, and `settings`: the RC name, what was asked and what
    Magic reported it used (pex_settings). ExtractionError when Magic reports another style or
    setting than asked for, or a resistance extraction that did not take every net.
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    style = str(rc_settings(kit, rc)["style"])
    run_dir.mkdir(parents=True, exist_ok=True)
    order = _pins_of(top, pins)
    raw = run_dir / f"{top}_pex_raw.spice"
    raw_rc = run_dir / f"{top}_pex_rc_raw.spice"
    flat = f"{top}_glasp_flat"
    ext_file = run_dir / f"{flat}.ext"
    for stale in (raw, raw_rc, ext_file, run_dir / f"{flat}.res.ext",
                  run_dir / f"{top}_pex_unreduced.spice"):
        stale.unlink(missing_ok=True)
    options = [*_E2S_FIXED, *kit.data["extraction"].get("ext2spice", [])]
    queries = list(dict.fromkeys([*_E2S_QUERIES, *(q for q, _ in _option_pairs(options))]))
    lines = _load_lines(gds, top, run_dir) + [
        f"flatten {flat}", f"load {flat}", "select top cell",
        f"extract style {{{style}}}", "extract style",
        *(f'puts "GLASP_TECH {k}=[tech {k}]"' for k in ("name", "filename", "version")),
        "extract do local", "extract do capacitance", "extract do coupling", "extract do",
        "extract all", *(f"ext2spice {o}" for o in options),
        *(f'puts "GLASP_EXT2SPICE {q}=[ext2spice {q}]"' for q in queries),
        f"ext2spice -o {raw.name}",
        f'puts "{_RESIST_MARK}"', _RESIST_CMD, "ext2spice extresist on",
        f'puts "{_RESIST_E2S}=[ext2spice extresist]"', f"ext2spice -o {raw_rc.name}"]
    text = run_magic(kit, lines, run_dir, "magic_pex")
    if _NO_TOP in text:
        raise ExtractionError(f"magic: cell {top} not in {gds}")
    for made in (raw, raw_rc):
        if not made.is_file():
            raise ExtractionError(f"magic wrote no PEX netlist {made.name} for {top} "
                                  f"(see {run_dir / 'magic_pex.log'})")
    got = read_magic_settings(text, ext_file)
    bad = _settings_errors(got, style, options)
    if bad:
        raise ExtractionError(f"magic PEX of {top} for RC {rc!r} ran with other settings than "
                              f"asked: {'; '.join(bad)} (see {run_dir / 'magic_pex.log'})")
    c_body, rc_body, extra = both_headers(raw.read_text(), raw_rc.read_text(), top, order)
    full, where = merge_rc(c_body, rc_body)
    (run_dir / f"{top}_pex_unreduced.spice").write_text(sort_elements(full) + SOLVER_LINES)
    body, counts = reduce_resistors(full, kept_nodes(full, where))
    out = run_dir / f"{top}_pex.spice"
    out.write_text(sort_elements(body, "C") + SOLVER_LINES)
    devices = check_device_count(kit, gds, top, out)
    split = split_nets(out.read_text())
    if split:
        raise ExtractionError(f"{out.name}: nets in pieces after {_RESIST_CMD}: "
                              + "; ".join(split))
    resist = resistor_nets(out)
    settings = {"rc": rc, "magicrc": str(kit.path(kit.data["extraction"]["magicrc"])),
                "asked": {"style": style, "ext2spice": options, "resistance": _RESIST_CMD}, **got}
    summary = {"top": top, "pins": order, "extra_ports": extra,
               "devices": sum(devices.values()), "devices_by_kind": devices,
               "cap_ff_by_net": net_caps_ff(raw), "cap_node": where, "reduction": counts,
               "resistors": sum(int(v["resistors"]) for v in resist.values()),
               "resistors_by_net": resist, "magic_log": str(run_dir / "magic_pex.log"),
               "settings": settings}
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1))
    return out


def pex_settings(pex: Path) -> dict[str, Any]:
    """The extraction settings recorded beside the PEX netlist `pex` (<top>_pex.json
    `settings`): rc, magicrc, what was asked (style, ext2spice options, the resistance command)
    and what Magic reported (style from its log and from the .ext file, extract_options,
    ext2spice, tech, resistance: read_extresist_stats)."""
    return json.loads(Path(pex).with_suffix(".json").read_text())["settings"]


# ------------------------------------------------------------------ device count, two ways


def device_counts(kit: Kit, gds: Path, top: str) -> dict[str, int]:
    """Devices drawn in cell `top` of `gds` (hierarchy flattened), read with klayout.db:
    {kind: n} for each MOS kind of the kit's gate recipes (`layout: ring_check: <kind>:
    gate`, {and: [roles], not: [roles]}: one merged gate region a finger) and `mim` (merged
    `layout: mim: cap` shapes). ExtractionError when the GDS or the cell cannot be read."""
    from glasp.signoff.area import GdsError, read_layout

    try:
        ly = read_layout(gds, top)
    except GdsError as exc:
        raise ExtractionError(f"KLayout: {exc}") from exc
    cell = ly.cell(top)

    def region(role: str) -> kdb.Region:
        idx = ly.find_layer(*kit.layer(role))
        return kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))

    out = {}
    for kind, rec in kit.data["layout"]["ring_check"].items():
        gate = region(rec["gate"]["and"][0])
        for role in rec["gate"]["and"][1:]:
            gate &= region(role)
        for role in rec["gate"].get("not", []):
            gate -= region(role)
        out[kind] = gate.merged().count()
    mim = kit.data["layout"].get("mim")
    if mim:
        out["mim"] = region(mim["cap"]).merged().count()
    return out


def netlist_device_counts(kit: Kit, spice: Path) -> dict[str, int]:
    """Device lines of a SPICE netlist by the kit's device kind ({nmos, pmos, mim: n}), told
    by model name (the last word before the parameters of an X or M line), times any `m=`;
    a device line of another model counts under its model's name."""
    kinds = {str(d["model"]).lower(): k for k, d in kit.data["devices"].items()}
    out = {k: 0 for k in kinds.values()}
    for line in re.sub(r"\n\+", " ", Path(spice).read_text()).splitlines():
        tok = line.split()
        if not tok or tok[0][0] not in "XxMm":
            continue
        words = [t for t in tok[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        kind = kinds.get(words[-1].lower(), words[-1]) if words else tok[0]
        mult = int(round(spice_value(params.get("m", params.get("M", "1")))))
        out[kind] = out.get(kind, 0) + mult
    return out


def check_device_count(kit: Kit, gds: Path, top: str, spice: Path) -> dict[str, int]:
    """The netlist `spice` extracted from `top` of `gds` holds the devices the layout draws,
    kind by kind (device_counts against netlist_device_counts); returns the counts, else
    ExtractionError naming each kind that differs."""
    drawn = device_counts(kit, gds, top)
    found = netlist_device_counts(kit, spice)
    kinds = sorted(set(drawn) | set(found))
    bad = [f"{k} {found.get(k, 0)} extracted, {drawn.get(k, 0)} drawn" for k in kinds
           if found.get(k, 0) != drawn.get(k, 0)]
    if bad:
        raise ExtractionError(f"{Path(spice).name}: devices differ from the layout of {top}: "
                              + ", ".join(bad))
    return {k: drawn[k] for k in sorted(drawn)}
