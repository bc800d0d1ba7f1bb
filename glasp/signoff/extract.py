"""Magic extraction: the device netlist for LVS, and parasitic capacitance (PEX) for simulation.

`extract` flattens the cell, extracts area, perimeter and coupling capacitance (no R) with the
Magic `extract style` the kit maps the RC name to (`extraction: rc:`), and rewrites the .subckt
header so the netlist drops in where the schematic was: named `top`, pins in the schematic's
order (matched by name, read from Magic's header). Magic writes the capacitors in another order
on every run; they are written sorted (by node pair, then value) and renumbered, so the same
GDS gives the same bytes. The settings Magic reports (style, extractor options, ext2spice
options, technology) go into <top>_pex.json and must be the ones asked for.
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

__all__ = ["ExtractionError", "check_device_count", "device_counts", "extract",
           "magic_extract_lvs", "magic_read_error", "net_caps_ff", "netlist_device_counts",
           "pex_settings", "rc_settings", "read_magic_settings", "rewrite_header", "run_magic",
           "sort_caps", "spice_subckt_pins", "spice_value"]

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


def sort_caps(text: str) -> str:
    """`text` with its capacitor lines in a fixed order: each line's two nodes sorted, the lines
    sorted by (node, node, value in F, rest of the line), renamed C0, C1, ... in that order and
    written where the first capacitor line was. Other lines keep their place. Continuation
    lines must be joined already (rewrite_header does)."""
    caps, rest, at = [], [], None
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "Cc":
            if at is None:
                at = len(rest)
            a, b = sorted(tok[1:3])
            caps.append((a, b, spice_value(tok[3]), " ".join(tok[3:])))
        else:
            rest.append(line)
    if at is None:
        return text
    caps.sort()
    body = [f"C{k} {a} {b} {tail}" for k, (a, b, _, tail) in enumerate(caps)]
    return "\n".join(rest[:at] + body + rest[at:]) + ("\n" if text.endswith("\n") else "")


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
    return {"style": styles[-1] if styles else "", "style_ext": ext_style,
            "extract_options": opts, "ext2spice": e2s, "tech": tech}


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
    return out


def extract(kit: Kit, gds: Path, top: str, run_dir: Path, rc: str = "nominal", *,
            pins: Sequence[str] | None = None) -> Path:
    """Parasitic-capacitance netlist of `top`: run_dir/<top>_pex.spice, `.subckt top <pins>`.

    `rc` names the extraction RC (the spec corners' `rc:`); the kit maps it to a Magic extract
    style (rc_settings). `pins` defaults to glasp.cells.<top>.PINS. Writes <top>_pex.json beside
    it: pins, Magic's extra ports, total C per net (fF), the device count, and `settings`: the
    RC name, what was asked and what Magic reported it used (pex_settings). ExtractionError
    when Magic reports another style or setting than asked for.
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    style = str(rc_settings(kit, rc)["style"])
    run_dir.mkdir(parents=True, exist_ok=True)
    order = _pins_of(top, pins)
    raw = run_dir / f"{top}_pex_raw.spice"
    flat = f"{top}_glasp_flat"
    ext_file = run_dir / f"{flat}.ext"
    for stale in (raw, ext_file):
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
        f"ext2spice -o {raw.name}"]
    text = run_magic(kit, lines, run_dir, "magic_pex")
    if _NO_TOP in text:
        raise ExtractionError(f"magic: cell {top} not in {gds}")
    if not raw.is_file():
        raise ExtractionError(f"magic wrote no PEX netlist for {top} (see {run_dir / 'magic_pex.log'})")
    got = read_magic_settings(text, ext_file)
    bad = _settings_errors(got, style, options)
    if bad:
        raise ExtractionError(f"magic PEX of {top} for RC {rc!r} ran with other settings than "
                              f"asked: {'; '.join(bad)} (see {run_dir / 'magic_pex.log'})")
    body, extra = rewrite_header(raw.read_text(), top, order)
    out = run_dir / f"{top}_pex.spice"
    out.write_text(sort_caps(body))
    devices = check_device_count(kit, gds, top, out)
    settings = {"rc": rc, "magicrc": str(kit.path(kit.data["extraction"]["magicrc"])),
                "asked": {"style": style, "ext2spice": options}, **got}
    summary = {"top": top, "pins": order, "extra_ports": extra,
               "devices": sum(devices.values()), "devices_by_kind": devices,
               "cap_ff_by_net": net_caps_ff(out), "magic_log": str(run_dir / "magic_pex.log"),
               "settings": settings}
    out.with_suffix(".json").write_text(json.dumps(summary, indent=1))
    return out


def pex_settings(pex: Path) -> dict[str, Any]:
    """The extraction settings recorded beside the PEX netlist `pex` (<top>_pex.json
    `settings`): rc, magicrc, what was asked (style, ext2spice options) and what Magic reported
    (style from its log and from the .ext file, extract_options, ext2spice, tech)."""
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
