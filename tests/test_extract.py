"""Parasitic extraction of cp_core with Magic on each kit: pins, units, byte-identical output,
the RC name -> extract style pairing (read back from Magic), the resistance extraction (every
net, resistors on every mirror finger's source and drain, the capacitors of Magic's capacitance
netlist and no other, the reduced network exact against Magic's), the DC bench on the extracted
netlists against the schematic (capacitance does not move DC; resistance does, by a bounded
amount), rerun scripts, and the same-layer sidewall coupling Magic writes against the tech
file's own coefficient. A truncated GDS and a missing top cell fail extraction; the extracted
devices are the layout's (counted from the GDS, checked against the schematic's fingers), and a
netlist with one NMOS, PMOS or MIM line removed or one added fails.
"""
from __future__ import annotations

import copy
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import numpy as np
import pytest

from glasp.benches.dc import run_dc
from glasp.cells import cp_core
from glasp.circuit import Device, device_line, subckt
from glasp.kits import load_kit
from glasp.runner import ToolMissing, tool_versions
from glasp.signoff.extract import (ExtractionError, extract, pex_settings, rc_settings,
                                   spice_subckt_pins, spice_value)
from glasp.spec import load_corners

from conftest import planted, says_planted
from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "extract"
KITS = ["sky130", "sg13g2"]
# One xdist worker takes this module: its fixture writes one folder a kit.
pytestmark = pytest.mark.xdist_group("extract")


@pytest.fixture(scope="module", params=KITS)
def pex(request):
    kit = load_kit(request.param)
    sz = sizes(kit)
    out = RUNS / kit.name
    gds = cp_core.write_gds(kit, sz, out / f"{cp_core.NAME}.gds")
    return kit, sz, extract(kit, gds, cp_core.NAME, out / "pex")


def _w_scale(kit) -> float:
    """What `w=` means in the kit's sim netlists: the value written for a 1 um wide device."""
    line = device_line(kit, Device("M0", "nmos", dict(d="d", g="g", s="s", b="b"), 1000, 1000), "sim")
    return spice_value(re.search(r"\bw=(\S+)", line).group(1))


def _c_lines(path: Path) -> list[str]:
    return [ln for ln in path.read_text().splitlines() if ln[:1] in ("C", "c")]


def _total_c_f(path: Path) -> float:
    return sum(spice_value(ln.split()[3]) for ln in _c_lines(path))


def test_header_is_top_with_schematic_pin_order(pex):
    kit, _, net = pex
    assert spice_subckt_pins(net, cp_core.NAME) == list(cp_core.PINS)
    assert re.search(rf"^\.ends {cp_core.NAME}$", net.read_text(), re.M)


def test_device_widths_in_sim_units_sum_to_schematic(pex):
    kit, sz, net = pex
    scale = _w_scale(kit)
    want: dict[str, float] = {}
    for d in cp_core.schematic(kit, sz).devices:
        if d.kind in ("nmos", "pmos"):
            model = kit.device(d.kind)["model"]
            want[model] = want.get(model, 0.0) + d.w_nm * d.m / 1000
    got: dict[str, float] = {}
    for line in net.read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[5] in want:
            w = re.search(r"\bw=(\S+)", line).group(1)
            m = re.search(r"\b[mM]=(\S+)", line)       # parallel fingers merged: M=n
            n = spice_value(m.group(1)) if m else 1.0
            got[tok[5]] = got.get(tok[5], 0.0) + n * spice_value(w) / scale
    assert got.keys() == want.keys()
    for model, w_um in want.items():
        assert got[model] == pytest.approx(w_um, rel=1e-6), (model, got, want)


def test_capacitance_on_every_pin(pex):
    kit, _, net = pex
    summary = json.loads(net.with_suffix(".json").read_text())
    caps = summary["cap_ff_by_net"]
    for p in cp_core.PINS:
        assert caps.get(p, 0.0) > 0.1, (p, caps)
    assert summary["extra_ports"] == []


def test_same_gds_extracts_to_the_same_bytes(pex):
    """Two more extractions of the same GDS in other folders: byte-identical netlists (Magic
    itself writes the capacitors in another order each run)."""
    kit, _, net = pex
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    again = [extract(kit, gds, cp_core.NAME, RUNS / kit.name / f"pex_again_{k}") for k in (1, 2)]
    for other in again:
        assert other.read_bytes() == net.read_bytes(), other
    # The capacitors are all there: the same multiset as Magic's own (unsorted) capacitance
    # netlist, each net's on the node the summary names (cap_node)
    raw = net.parent / f"{cp_core.NAME}_pex_raw.spice"
    where = json.loads(net.with_suffix(".json").read_text())["cap_node"]
    key = lambda ln: (tuple(sorted(ln.split()[1:3])), ln.split()[3])  # noqa: E731
    moved = [f"C {where[a]} {where[b]} {v}" for a, b, v in
             (ln.split()[1:4] for ln in _c_lines(raw))]
    assert sorted(map(key, _c_lines(net))) == sorted(map(key, moved))


# ------------------------------------------------------------ RC name -> extract style


def _tech_extract_styles(kit) -> set[str]:
    """Extract styles the kit's Magic tech files define (`style NAME variants (a),(b)` inside an
    `extract` ... `end` block), read from the files, not from Magic or the kit data."""
    styles: set[str] = set()
    tech_dir = kit.path(kit.data["extraction"]["magicrc"]).parent
    for tech in sorted(tech_dir.glob("*.tech")):
        text = tech.read_text(errors="replace")
        for block in re.findall(r"^extract\s*$(.*?)^end\s*$", text, re.M | re.S):
            for name, variants in re.findall(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?", block, re.M):
                vs = re.findall(r"\(([^)]*)\)", variants) if variants else [None]
                styles |= {name if v is None else f"{name}({v})" for v in vs}
    return styles


@pytest.mark.parametrize("name", KITS)
def test_every_spec_corner_rc_maps_to_a_style_of_the_kit(name):
    kit = load_kit(name)
    known = _tech_extract_styles(kit)
    assert "ngspice()" in known, known
    for corner, c in load_corners().items():
        style = rc_settings(kit, c["rc"])["style"]
        assert style in known, (corner, c["rc"], style, known)
    for rc, entry in kit.data["extraction"]["rc"].items():
        assert entry["style"] in known, (rc, entry)


def test_unknown_rc_name_is_an_error_naming_the_known_ones(pex):
    kit, _, net = pex
    with pytest.raises(ExtractionError) as err:
        extract(kit, net.parent.parent / f"{cp_core.NAME}.gds", cp_core.NAME,
                RUNS / kit.name / "pex_unknown_rc", rc="no_such_rc")
    assert all(rc in str(err.value) for rc in kit.data["extraction"]["rc"])


def _assert_recorded(kit, rc: str, pex_net: Path) -> dict:
    """The settings Magic reported for `pex_net` are the kit's for RC name `rc`."""
    got = pex_settings(pex_net)
    want = kit.data["extraction"]["rc"][rc]["style"]
    assert got["rc"] == rc
    assert got["style"] == want and got["style_ext"] == want, got
    assert got["tech"]["name"] == kit.data["pdk"]
    assert got["extract_options"]["capacitance"] and got["extract_options"]["coupling"]
    assert float(got["ext2spice"]["cthresh"]) == 0.0
    # the resistance extraction took every net, and its netlist was written with extresist on
    res = got["resistance"]
    assert res["command"] == "extresist all" and res["ext2spice_extresist"] == "on", res
    assert res["nets_total"] == res["nets_extracted"] == res["nets_output"] > 0, res
    for opt in kit.data["extraction"].get("ext2spice", []):
        *query, value = opt.split()
        assert got["ext2spice"][" ".join(query)] == value, (opt, got["ext2spice"])
    return got


def test_recorded_settings_are_the_kits_for_each_spec_rc(pex):
    """For each RC name the spec pairs with a corner: extract and read back from Magic's log and
    .ext file what it used; it is the style the kit maps the RC name to."""
    kit, _, net = pex
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    for rc in sorted({c["rc"] for c in load_corners().values()}):
        _assert_recorded(kit, rc, extract(kit, gds, cp_core.NAME, RUNS / kit.name / f"pex_spec_{rc}", rc=rc))
    log = (net.parent / "magic_pex.log").read_text()
    assert re.search(r'^The current style is "ngspice\(\)"\.', log, re.M)


def test_other_rc_style_reaches_magic(pex):
    """A non-nominal RC name is extracted with its own style (Magic reports it) and moves the
    capacitance the way the style says (hrhc: more C than nominal, lrlc: less)."""
    kit, _, net = pex
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    totals = {"nominal": _total_c_f(net)}
    for rc in ("high_rc", "low_rc"):
        out = extract(kit, gds, cp_core.NAME, RUNS / kit.name / f"pex_{rc}", rc=rc)
        _assert_recorded(kit, rc, out)
        totals[rc] = _total_c_f(out)
    assert totals["high_rc"] > 1.02 * totals["nominal"] > 1.02 * totals["low_rc"], totals


def test_style_magic_does_not_know_fails_with_what_magic_reported(pex):
    """Magic keeps its current style when asked for one it does not know; extract() must fail,
    quoting the style Magic reported."""
    kit, _, net = pex
    data = copy.deepcopy(kit.data)
    data["extraction"]["rc"]["bogus"] = {"style": "ngspice(nosuch)"}
    bad_kit = dataclasses.replace(kit, data=data)
    with pytest.raises(ExtractionError, match=r"Magic reported 'ngspice\(\)'"):
        extract(bad_kit, net.parent.parent / f"{cp_core.NAME}.gds", cp_core.NAME,
                RUNS / kit.name / "pex_bogus", rc="bogus")


def test_ext2spice_option_magic_refuses_fails_with_what_magic_reported(pex):
    """The same for an ext2spice option: Magic keeps format ngspice when asked for a format it
    does not have; extract() fails quoting Magic's answer."""
    kit, _, net = pex
    data = copy.deepcopy(kit.data)
    data["extraction"]["ext2spice"] = [*data["extraction"].get("ext2spice", []), "format nosuch"]
    with pytest.raises(ExtractionError, match=r"ext2spice format: asked 'nosuch', Magic reported 'ngspice'"):
        extract(dataclasses.replace(kit, data=data), net.parent.parent / f"{cp_core.NAME}.gds",
                cp_core.NAME, RUNS / kit.name / "pex_bogus_format")


# ------------------------------------------------------------ extracted vs schematic DC


@pytest.fixture(scope="module")
def dc_views(pex):
    """The DC bench (glasp.benches.dc.run_dc) at typical on the schematic, on Magic's
    capacitance netlist alone (its header rewritten), on the written PEX netlist and on the
    unreduced one (Magic's resistor network as it wrote it)."""
    from glasp.signoff.extract import rewrite_header, sort_caps

    kit, sz, net = pex
    out = RUNS / kit.name / "dc"
    out.mkdir(parents=True, exist_ok=True)
    sch = out / "cp_core_sch.spice"
    sch.write_text(subckt(kit, cp_core.schematic(kit, sz), "sim"))
    c_only = out / "cp_core_c_only.spice"
    body, _ = rewrite_header((net.parent / f"{cp_core.NAME}_pex_raw.spice").read_text(),
                             cp_core.NAME, cp_core.PINS)
    c_only.write_text(sort_caps(body))
    nets = {"schematic": sch, "c_only": c_only, "rc": net,
            "unreduced": net.parent / f"{cp_core.NAME}_pex_unreduced.spice"}
    return sz, {k: run_dc(kit, f, "typical", out / k, top=cp_core.NAME, i_ua=sz.i_ua)
                for k, f in nets.items()}


def _currents(r: dict) -> np.ndarray:
    return np.array([r["iup_ua"], r["idn_ua"]])


def test_capacitance_alone_does_not_move_dc(dc_views):
    """Magic's capacitance netlist (no resistor) simulates like the schematic at DC."""
    sz, r = dc_views
    s, e = r["schematic"], r["c_only"]
    assert e["out_v"] == s["out_v"]
    for k in ("iup_ua", "idn_ua"):
        se, ee = np.array(s[k]), np.array(e[k])
        # Each path conducts when switched on (a swapped UPB/DN or OUT pin would leave one off).
        assert np.all(ee > 0.5 * sz.i_ua), (k, ee.min(), ee.max())
        # Measured: the two agree within 5e-5 uA (6e-7 relative; junction areas differ a bit).
        assert np.allclose(ee, se, rtol=1e-4, atol=1e-3), (k, np.max(np.abs(ee - se)))
    assert e["mismatch_pct"] == pytest.approx(s["mismatch_pct"], abs=0.01)


# The wiring's resistance moves the pump's DC currents (cp_core, typical, measured at issue 18 on
# this fixture's example sizes: SKY130 by 0.27-4.2 % over the window, SG13G2 by 0.18-1.9 %; on
# the flow's sizes SKY130 by up to 2.7 %): more than 0.05 % somewhere, or the resistors are not
# in the circuit; less than 10 %, or a path is broken (an open finger or a resistor in ohms read
# as kilo-ohms moves a mirror by tens of percent).
R_MOVES_AT_LEAST, R_MOVES_AT_MOST = 5e-4, 0.10


def test_resistance_moves_dc_by_a_bounded_amount(dc_views):
    sz, r = dc_views
    s, e = _currents(r["schematic"]), _currents(r["rc"])
    assert r["rc"]["out_v"] == r["schematic"]["out_v"]
    assert np.all(e > 0.5 * sz.i_ua), (e.min(), e.max())
    moved = np.abs(e / s - 1.0)
    assert R_MOVES_AT_LEAST < moved.max() < R_MOVES_AT_MOST, moved.max()


def test_the_reduced_network_is_exact(dc_views):
    """The written netlist's reduced resistor network against Magic's whole one: the same DC
    currents (measured on SKY130: 1.6e-9 relative, the solver's own)."""
    _, r = dc_views
    full, reduced = _currents(r["unreduced"]), _currents(r["rc"])
    assert np.allclose(reduced, full, rtol=1e-6, atol=0.0), np.max(np.abs(reduced / full - 1))
    assert r["rc"]["mismatch_pct"] == pytest.approx(r["unreduced"]["mismatch_pct"], abs=1e-4)


def _net_resistances(net: Path) -> dict[str, tuple[list[str], np.ndarray]]:
    """{net name: (its nodes, the resistance between each pair, ohm)} from the resistor lines
    of a PEX netlist (a node `<net>.t<k>` / `<net>.n<k>` belongs to <net>); inf between nodes
    no resistor path joins."""
    rs = [(t[1], t[2], spice_value(t[3])) for t in
          (ln.split() for ln in net.read_text().splitlines()) if t and t[0][0] == "R"]
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)  # noqa: E731
    out = {}
    for name in sorted({base(a) for a, _, _ in rs}):
        nodes = sorted({n for a, b, _ in rs for n in (a, b) if base(n) == name})
        idx = {n: i for i, n in enumerate(nodes)}
        g = np.zeros((len(nodes), len(nodes)))
        for a, b, ohm in rs:
            if a in idx and b in idx:
                i, j = idx[a], idx[b]
                g[i, i] += 1 / ohm
                g[j, j] += 1 / ohm
                g[i, j] -= 1 / ohm
                g[j, i] -= 1 / ohm
        pinv = np.linalg.pinv(g)
        d = np.diag(pinv)
        dist = d[:, None] + d[None, :] - 2 * pinv
        # nodes of separate pieces: the pseudo-inverse gives them a finite distance; mark inf
        comp = list(range(len(nodes)))

        def find(x: int) -> int:
            while comp[x] != x:
                x = comp[x]
            return x
        for a, b, _ in rs:
            if a in idx and b in idx:
                comp[find(idx[a])] = find(idx[b])
        roots = np.array([find(i) for i in range(len(nodes))])
        dist[roots[:, None] != roots[None, :]] = np.inf
        out[name] = (nodes, dist)
    return out


def test_every_mirror_finger_has_resistance_on_source_and_drain(pex):
    """Each mirror finger (a MOS line with L over twice the kit's minimum) has its source and
    drain on a node of its net's resistor network, a resistance away from every other pin or
    port of that net, and joined to the net's port or capacitance node. Measured on this
    fixture (example sizes, nominal RC): the nearest 8.4-46 ohm on SKY130, 2.1-81 ohm on
    SG13G2; to the port or capacitance node at most 74 and 81 ohm (the flow's sizes: nearest
    3.4-32 and 2.0-24 ohm, farthest 119 and 95 ohm). The gate: the nearest more than 0.5 ohm
    (a pin on the same node as another has no wiring between them), the farthest less than
    1 kohm (a pin cut off its net has no path)."""
    kit, _, net = pex
    where = {k.rstrip("#"): v for k, v in
             json.loads(net.with_suffix(".json").read_text())["cap_node"].items()}
    nets = _net_resistances(net)
    models = {str(kit.device(k)["model"]): k for k in ("nmos", "pmos")}
    lmin_um = {k: kit.device(k)["lmin_nm"] / 1000 for k in ("nmos", "pmos")}
    lines = [ln.split() for ln in net.read_text().splitlines() if ln[:1] == "X"]
    pins = {w for tok in lines for w in [t for t in tok[1:] if "=" not in t][:-1]}
    fingers, nearest, to_port = 0, [], []
    for tok in lines:
        words = [t for t in tok[1:] if "=" not in t]
        if len(words) != 5 or words[4] not in models:
            continue
        l_um = spice_value(next(t for t in tok if t.startswith("l="))[2:]) / _w_scale(kit)
        if l_um <= 2 * lmin_um[models[words[4]]]:
            continue                                  # a switch, not a mirror finger
        fingers += 1
        for pin in (words[0], words[2]):
            m = re.match(r"^(.*)\.[tn]\d+$", pin)
            assert m and m.group(1) in nets, (tok, pin)   # a node of its net's network
            nodes, dist = nets[m.group(1)]
            i = nodes.index(pin)
            others = [j for j, n in enumerate(nodes) if j != i and (n in pins or n == m.group(1))]
            nearest.append(min(dist[i, j] for j in others))
            to_port.append(dist[i, nodes.index(where[m.group(1)])])
    assert fingers >= 4, fingers
    assert min(nearest) > 0.5, min(nearest)
    assert max(to_port) < 1000.0, max(to_port)


# ------------------------------------------------------------ reruns by hand, Magic version


def test_magic_rerun_script_reproduces_the_extraction(pex):
    """magic_pex.sh beside the script reruns Magic in a bare environment (no PDK, PDK_ROOT) from
    a copy of the folder at the same depth: the same two netlists (element order aside)."""
    kit, _, net = pex
    src = net.parent
    script = src / "magic_pex.sh"
    assert script.is_file() and os.access(script, os.X_OK)
    text = script.read_text()
    assert text.startswith("#!/bin/sh\n") and "exec magic -dnull -noconsole -rcfile" in text
    assert str(kit.pdk_root) + "/" not in text.split("exec", 1)[1]   # through $PDK_ROOT
    copy_dir = src.parent / "pex_rerun"
    shutil.rmtree(copy_dir, ignore_errors=True)
    shutil.copytree(src, copy_dir)
    raw = f"{cp_core.NAME}_pex_raw.spice"
    rc_raw = f"{cp_core.NAME}_pex_rc_raw.spice"     # the netlist with resistors
    for made in (raw, rc_raw):
        (copy_dir / made).unlink()
    env = {"PATH": os.environ["PATH"], "HOME": os.environ.get("HOME", "/tmp")}
    proc = subprocess.run([str(copy_dir / "magic_pex.sh")], cwd="/", env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert proc.returncode == 0, proc.stdout[-2000:]

    def canon(path: Path) -> list[str]:
        return sorted(re.sub(r"^([CR])\d+ (\S+) (\S+)",
                             lambda m: m.group(1) + " " + " ".join(sorted(m.groups()[1:])), ln)
                      for ln in path.read_text().splitlines())

    def same(a: list[str], b: list[str]) -> bool:
        """The same lines; an R or C value may differ in its last printed digit (extresist
        writes some capacitances rounded either way from run to run: 0.55145f against 0.55146f,
        seen on SKY130), never by more than 1e-4 relative."""
        if len(a) != len(b):
            return False
        for x, y in zip(a, b):
            tx, ty = x.split(), y.split()
            if x == y:
                continue
            if not (len(tx) == len(ty) >= 4 and tx[:3] == ty[:3] and tx[0] in "CR" and
                    tx[4:] == ty[4:]):
                return False
            if not math.isclose(spice_value(tx[3]), spice_value(ty[3]), rel_tol=1e-4):
                return False
        return True

    assert canon(copy_dir / raw) == canon(src / raw)
    assert same(canon(copy_dir / rc_raw), canon(src / rc_raw))


def test_magic_version_is_the_one_that_ran(pex):
    """Second method: Magic's log names the same version as tool_versions()."""
    _, _, net = pex
    m = re.search(r"Magic (\d+\.\d+) revision (\d+)", (net.parent / "magic_pex.log").read_text())
    assert m and tool_versions()["magic"] == f"Magic {m.group(1)}.{m.group(2)}"


# ------------------------------------------------------------ sidewall, missing tool


def _tech_sidewall(kit, plane: str = "metal2") -> tuple[float, float]:
    """First `defaultsidewall allm2 metal2 C [offset]` in the kit's Magic tech files (aF/um)."""
    pat = re.compile(rf"^\s*defaultsidewall\s+allm2\s+{plane}\s+(\S+)\s*(\S*)", re.M)
    tech_dir = kit.path(kit.data["extraction"]["magicrc"]).parent
    for tech in sorted(tech_dir.glob("*.tech"), key=lambda p: len(p.name)):
        m = pat.search(tech.read_text())
        if m:
            return float(m.group(1)), float(m.group(2) or 0.0)
    raise AssertionError("no metal2 sidewall coefficient in the Magic tech files")


@pytest.mark.parametrize("name", KITS)
def test_sidewall_coupling_matches_tech_file(name):
    """Two 100 um metal2 wires 1 um apart: C = L * C_sw / (s + offset), counted once."""
    kit = load_kit(name)
    cell = gdstk.Cell("sw")
    length_um, width_um, space_um = 100.0, 1.0, 1.0
    text_roles = [r for r in ("met2_pin", "met2_label", "met2_text") if r in kit.layers]
    for net, y in (("A", 0.0), ("B", width_um + space_um)):
        ly, dt = kit.layer("met2")
        cell.add(gdstk.rectangle((0, y), (length_um, y + width_um), layer=ly, datatype=dt))
        ly, dt = kit.layer("met2_pin")
        cell.add(gdstk.rectangle((0, y), (1, y + width_um), layer=ly, datatype=dt))
        for role in text_roles:
            ly, dt = kit.layer(role)
            cell.add(gdstk.Label(net, (0.5, y + width_um / 2), layer=ly, texttype=dt))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = RUNS / "sidewall" / name
    out.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out / "sw.gds"))
    net = extract(kit, out / "sw.gds", "sw", out, pins=("A", "B"))
    coupling = [spice_value(t[3]) for t in (ln.split() for ln in net.read_text().splitlines())
                if t and t[0][0] == "C" and {t[1], t[2]} == {"A", "B"}]
    assert len(coupling) == 1, coupling
    c_sw, off = _tech_sidewall(kit)
    expect_f = length_um * c_sw / (space_um + off) * 1e-18
    assert coupling[0] / expect_f == pytest.approx(1.0, abs=0.02), (coupling, expect_f)


def test_missing_magic_raises(monkeypatch):
    kit = load_kit("sky130")
    out = RUNS / "missing_magic"
    gds = cp_core.write_gds(kit, sizes(kit), out / "cp_core.gds")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ToolMissing):
        extract(kit, gds, cp_core.NAME, out / "pex")


# ------------------------------------------------------------ bad input, device count


def test_truncated_gds_fails_extraction(pex):
    """The GDS cut in half: Magic reads part of it, reports "Error while reading" and exits 0;
    extract() must raise with Magic's own line (it used to write a netlist of part of the cell)."""
    kit, _, net = pex
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    out = RUNS / kit.name / "pex_truncated"
    out.mkdir(parents=True, exist_ok=True)
    cut = out / f"{cp_core.NAME}.gds"
    cut.write_bytes(gds.read_bytes()[:gds.stat().st_size // 2])
    with pytest.raises(ExtractionError, match=r"Error while reading"):
        extract(kit, cut, cp_core.NAME, out / "pex")


def test_missing_top_cell_fails_extraction(pex):
    kit, _, net = pex
    with pytest.raises(ExtractionError, match=r"cp_cor\b"):
        extract(kit, net.parent.parent / f"{cp_core.NAME}.gds", "cp_cor",
                RUNS / kit.name / "pex_no_top", pins=cp_core.PINS)


def _schematic_fingers(kit, sz) -> dict[str, int]:
    """Devices the layout must hold, from the schematic: nf * m gates a MOS, m a MIM."""
    out: dict[str, int] = {}
    for d in cp_core.schematic(kit, sz).devices:
        out[d.kind] = out.get(d.kind, 0) + (d.nf * d.m if d.kind != "mim" else d.m)
    return out


def test_extracted_devices_are_the_layouts(pex):
    """Second method for the layout count (the kit's gate and MIM recipes on the GDS): the
    schematic's fingers; the written netlist and its summary hold the same."""
    from glasp.signoff.extract import device_counts, netlist_device_counts

    kit, sz, net = pex
    want = _schematic_fingers(kit, sz)
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    assert device_counts(kit, gds, cp_core.NAME) == want
    assert netlist_device_counts(kit, net) == want
    summary = json.loads(net.with_suffix(".json").read_text())
    assert summary["devices_by_kind"] == want and summary["devices"] == sum(want.values())


def _device_line(kit, net: Path, kind: str) -> tuple[list[str], int, int]:
    """The written netlist's lines, the index of its first device line of `kind` (told by the
    kit's model name) and how many devices that line holds (its `m=`, else 1)."""
    model = str(kit.device(kind)["model"])
    lines = net.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln[:1] in "Xx" and model in ln.split())
    m = re.search(r"\b[mM]=(\S+)", lines[k])      # a line of merged fingers holds M of them
    return lines, k, int(round(spice_value(m.group(1)))) if m else 1


def _changed(lines: list[str], k: int, change: str, kind: str) -> str:
    """The netlist `lines` with line `k` removed, or copied once more under a new instance name
    (`change`), behind a first line that says it is a deliberate test bug."""
    if change == "removed":
        lines = lines[:k] + lines[k + 1:]
    else:
        name, rest = lines[k].split(None, 1)
        lines = lines[:k + 1] + [f"{name}extra {rest}"] + lines[k + 1:]
    return planted("tests/test_extract.py", f"one {kind} device line {change}",
                   "\n".join(lines) + "\n", "*")


@pytest.mark.parametrize("change", ["removed", "added"])
def test_the_changed_netlist_says_so_on_its_first_line(change):
    text = _changed(["* extracted", "X1 d g s b nfet w=1"], 1, change, "nmos")
    assert says_planted(text, "*")
    assert text.count("X1") == (0 if change == "removed" else 2)


@pytest.mark.parametrize("change", ["removed", "added"])
@pytest.mark.parametrize("kind", ["nmos", "pmos", "mim"])
def test_device_line_removed_or_added_fails_the_count(pex, kind, change):
    """One device line of `kind` deleted from a copy of the written netlist, or copied once
    more under a new instance name: the count check fails naming the kind with the count below
    or above the drawn one; the untouched copy passes."""
    from glasp.signoff.extract import check_device_count

    kit, sz, net = pex
    gds = net.parent.parent / f"{cp_core.NAME}.gds"
    out = RUNS / kit.name / f"pex_{change}_{kind}"
    out.mkdir(parents=True, exist_ok=True)
    same = out / "same.spice"
    same.write_text(net.read_text())
    assert check_device_count(kit, gds, cp_core.NAME, same) == _schematic_fingers(kit, sz)
    lines, k, held = _device_line(kit, net, kind)
    bad = out / f"{change}.spice"
    bad.write_text(_changed(lines, k, change, kind))
    want = -held if change == "removed" else held
    n = _schematic_fingers(kit, sz)[kind]
    with pytest.raises(ExtractionError, match=rf"{kind} {n + want} extracted, {n} drawn"):
        check_device_count(kit, gds, cp_core.NAME, bad)
