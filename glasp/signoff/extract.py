"""Magic extraction: the device netlist for LVS, and parasitic capacitance (PEX) for simulation.

`extract` flattens the cell, extracts area, perimeter and coupling capacitance (no R), and
rewrites the .subckt header so the netlist drops in where the schematic was: named `top`,
pins in the schematic's order (matched by name, read from Magic's header).
The kit data names the Magic startup file (`extraction: magicrc`) and any extra ext2spice
options (`extraction: ext2spice`).

Sidewall capacitance (kit-facts says Magic 8.3.629 counts it twice): measured on two parallel
100 um x 1 um metal2 wires, flattened, with this flow. The coupling C(A,B) equals the tech
file's `defaultsidewall` value L * C_sw / (s + offset) within 0.7 % (SKY130 met2: 3.846 fF at
s = 1 um, ratio 1.000 for s = 0.5-4 um; SG13G2 Metal2: 4.225 fF, ratio 0.994), and a single
wire's area + perimeter cap equals the tech values exactly. No doubling was seen there;
tests/test_extract.py keeps checking it.
"""
from __future__ import annotations

import importlib
import json
import os
import re
from pathlib import Path
from typing import Any, Sequence

from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.benches.ngspice import model_lines, spiceinit_text
from glasp.runner import need, run_tool

_NO_TOP = "GLASP_NO_TOP_CELL"
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class ExtractionError(RuntimeError):
    """Magic did not produce the netlist asked for (missing cell, missing pins, empty output)."""


def spice_value(tok: str) -> float:
    """A SPICE number with an optional scale suffix (`4.1f`, `2.5u`, `1meg`)."""
    m = _NUM.match(tok.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


def _magic_env(kit: Kit) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root)
    env["PDK"] = str(kit.data["pdk"])
    return env


def _load_lines(gds: Path, top: str) -> list[str]:
    return ["crashbackups stop", f"gds read {{{gds}}}",
            f"if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} "
            f"{{puts \"{_NO_TOP}\"; quit -noprompt}}",
            f"load {{{top}}}", "select top cell"]


def run_magic(kit: Kit, lines: list[str], run_dir: Path, stem: str) -> str:
    """Run Magic (kit magicrc, no graphics) on script `lines` in `run_dir`; return its log text."""
    need("magic")
    rc = kit.path(kit.data["extraction"]["magicrc"])
    script = run_dir / f"{stem}.tcl"
    script.write_text("\n".join(lines + ["quit -noprompt", ""]))
    log = run_dir / f"{stem}.log"
    run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
             cwd=run_dir, log=log, env=_magic_env(kit), stdin="")
    return log.read_text()


def spice_subckt_pins(path: Path, name: str | None = None) -> list[str]:
    """Pins of the first .subckt (or the one called `name`) in a SPICE file, '+' lines joined."""
    if not path.is_file():
        return []
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and (name is None or tok[1] == name):
            return [t for t in tok[2:] if "=" not in t]
    return []


def magic_extract_lvs(kit: Kit, gds: Path, top: str, run_dir: Path) -> Path:
    """Device netlist of `top` for LVS (`ext2spice lvs`, hierarchy kept): run_dir/<top>_lay.spice."""
    out = run_dir / f"{top}_lay.spice"
    out.unlink(missing_ok=True)
    lines = _load_lines(gds, top) + ["extract all", "ext2spice lvs", f"ext2spice -o {out.name}"]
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


def extract(kit: Kit, gds: Path, top: str, run_dir: Path,
            pins: Sequence[str] | None = None) -> Path:
    """Parasitic-capacitance netlist of `top`: run_dir/<top>_pex.spice, `.subckt top <pins>`.

    `pins` defaults to glasp.cells.<top>.PINS. Writes <top>_pex.json beside it: pins,
    Magic's extra ports, total C per net (fF) and the device count.
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    order = _pins_of(top, pins)
    raw = run_dir / f"{top}_pex_raw.spice"
    raw.unlink(missing_ok=True)
    flat = f"{top}_glasp_flat"
    opts = [f"ext2spice {o}" for o in kit.data["extraction"].get("ext2spice", [])]
    lines = _load_lines(gds, top) + [
        f"flatten {flat}", f"load {flat}", "select top cell",
        "extract do local", "extract do capacitance", "extract do coupling",
        "extract all", "ext2spice lvs", "ext2spice cthresh 0", *opts, f"ext2spice -o {raw.name}"]
    text = run_magic(kit, lines, run_dir, "magic_pex")
    if _NO_TOP in text:
        raise ExtractionError(f"magic: cell {top} not in {gds}")
    if not raw.is_file():
        raise ExtractionError(f"magic wrote no PEX netlist for {top} (see {run_dir / 'magic_pex.log'})")
    body, extra = rewrite_header(raw.read_text(), top, order)
    out = run_dir / f"{top}_pex.spice"
    out.write_text(body)
    ndev = sum(1 for ln in body.splitlines() if ln[:1] and ln[0] in "XxMm")
    summary = {"top": top, "pins": order, "extra_ports": extra, "devices": ndev,
               "cap_ff_by_net": net_caps_ff(out), "magic_log": str(run_dir / "magic_pex.log")}
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1))
    return out


# ---------------------------------------------------------------- ngspice cross-check


def compare_op(kit: Kit, circ: Circuit, pex: Path, run_dir: Path, i_ua: float = 100.0,
               corner: str = "typical") -> dict[str, Any]:
    """ngspice op of the schematic and the extracted netlist side by side, in one deck.

    Each copy gets its own supply, `i_ua` into IREF from VDD and OUT held at mid-supply, in
    three switch states: up (UPB low, DN low), down (UPB high, DN high), off (UPB high, DN low).
    Returns {state: {"schematic"|"extracted": {"v_iref_v", "i_out_ua", "i_vdd_ua"}}}.
    """
    need("ngspice")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = kit.corners[corner].supply_v
    states = {"up": (0.0, 0.0), "down": (vdd, vdd), "off": (vdd, 0.0)}
    sch_name = f"{circ.name}_sch"
    deck = [f"* glasp: schematic vs extracted op of {circ.name}", *model_lines(kit, kit.corners[corner]),
            subckt(kit, circ, "sim", name=sch_name), Path(pex).read_text()]
    probes = []
    for state, (upb, dn) in states.items():
        for side, name in (("schematic", sch_name), ("extracted", circ.name)):
            tag = f"{state}_{side[:3]}"
            nodes = {"VSS": "0", "VDD": f"vdd_{tag}", "IREF": f"iref_{tag}", "UPB": f"upb_{tag}",
                     "DN": f"dn_{tag}", "OUT": f"out_{tag}"}
            deck += [f"X{tag} {' '.join(nodes[p] for p in circ.pins)} {name}",
                     f"VDD_{tag} vdd_{tag} 0 {vdd}", f"I_{tag} vdd_{tag} iref_{tag} {i_ua}u",
                     f"VUPB_{tag} upb_{tag} 0 {upb}", f"VDN_{tag} dn_{tag} 0 {dn}",
                     f"VOUT_{tag} out_{tag} 0 {vdd / 2}"]
            probes.append((state, side, tag))
    prints = [f"print v(iref_{t}) i(vout_{t}) i(vdd_{t})" for _, _, t in probes]
    deck += [".control", "op", *prints, ".endc", ".end", ""]
    (run_dir / ".spiceinit").write_text(spiceinit_text(kit))
    (run_dir / "op.cir").write_text("\n".join(deck))
    log = run_dir / "op.log"
    run_tool(["ngspice", "-b", "op.cir"], cwd=run_dir, log=log, env=_magic_env(kit))
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*([vi]\([\w.]+\))\s*=\s*(\S+)", log.read_text(), re.M)}
    out: dict[str, Any] = {}
    for state, side, t in probes:
        try:
            out.setdefault(state, {})[side] = {
                "v_iref_v": vals[f"v(iref_{t})"], "i_out_ua": vals[f"i(vout_{t})"] * 1e6,
                "i_vdd_ua": vals[f"i(vdd_{t})"] * 1e6}
        except KeyError as exc:
            raise RuntimeError(f"ngspice op gave no {exc} (see {log})") from exc
    return out
