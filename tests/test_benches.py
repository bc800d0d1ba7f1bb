"""ngspice benches on cp_core: the figures the flow's benches gave (tests/conftest.py's session
run) recomputed from their own output files (the same raw data: this catches a wrong reduction,
not a wrong simulation), the cross-check's planted faults,
Monte Carlo seeding, the kit sections against their labels and against the lib files, reruns by
hand and tool versions.
"""
import ast
import copy
import importlib.metadata
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from glasp.benches.charge import check_tstop
from glasp.benches.charge import crosscheck as charge_crosscheck
from glasp.benches.corners import check_sections
from glasp.benches.dc import run_dc
from glasp.benches.mc import run_mc
from glasp.benches.ngspice import BenchError, read_wrdata
from glasp.kits import load_kit
from glasp.runner import tool_versions
from glasp.spec import in_form, load_spec

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RUNS = HERE.parent / "runs" / "test" / "benches"
KITS = ("sky130", "sg13g2")


def _detail(flow, view: str = "schematic") -> dict:
    return flow[2]["bench_detail"][view]


def crosscheck(dc: dict, charge: dict) -> list[str]:
    """The charge cross-check at cp_core's tolerances, read here from spec/cp_core.yaml."""
    from test_crosscheck_limits import CURRENT_REL, MISMATCH_PP

    return charge_crosscheck(dc, charge, current_tol_rel=CURRENT_REL, mismatch_tol_pp=MISMATCH_PP)


def test_dc_figures_are_what_the_sweeps_say(flow):
    """Mismatch and deviation recomputed here from each DC bench's own up.dat / dn.dat."""
    kit, out, s = flow
    i_ua = s["inputs"]["i_ua"]
    for view in ("schematic", "extracted"):
        for corner, rec in _detail(flow, view)["dc"].items():
            d = out / f"sim_{view}" / "dc" / corner
            up, dn = read_wrdata(d / "up.dat"), read_wrdata(d / "dn.dat")
            # the down sweep runs from the high edge down: pair the points by OUT voltage
            k = np.argsort(dn["v-sweep"])
            assert np.allclose(dn["v-sweep"][k], up["v-sweep"]), (view, corner)
            iup, idn = up["i(vout)"] * 1e6, -dn["i(vout)"][k] * 1e6
            assert np.all((iup > 0.8 * i_ua) & (iup < 1.2 * i_ua)), (view, corner)
            assert np.all((idn > 0.8 * i_ua) & (idn < 1.2 * i_ua)), (view, corner)
            mm = np.max(np.abs(iup - idn) / ((iup + idn) / 2)) * 100
            dev = np.max(np.maximum(np.abs(iup - i_ua), np.abs(idn - i_ua))) / i_ua * 100
            assert rec["mismatch_pct"] == pytest.approx(mm, rel=1e-9)
            assert rec["deviation_pct"] == pytest.approx(dev, rel=1e-9)
            assert s["figures"][view][corner]["mismatch_pct"] == rec["mismatch_pct"]
            v = up["v-sweep"]
            assert v[0] == pytest.approx(rec["window_v"]) and \
                v[-1] == pytest.approx(rec["sim_supply_v"] - rec["window_v"])


def test_crosscheck_fails_on_planted_factor_two(flow):
    dc, charge = _detail(flow)["dc"]["typical"], _detail(flow)["charge"]["typical"]
    assert crosscheck(dc, charge) == []
    for key in ("iup_ua", "idn_ua"):
        for factor in (2.0, 0.5):
            bad = copy.deepcopy(charge)
            for p in bad["points"].values():
                p[key] *= factor
                p["mismatch_signed_pct"] = 100 * (p["iup_ua"] - p["idn_ua"]) / ((p["iup_ua"] + p["idn_ua"]) / 2)
            assert crosscheck(dc, bad), (key, factor)


def test_crosscheck_fails_on_swapped_up_down_sense(flow):
    dc, charge = _detail(flow)["dc"]["typical"], _detail(flow)["charge"]["typical"]
    bad = copy.deepcopy(charge)
    for p in bad["points"].values():
        p["iup_ua"], p["idn_ua"] = p["idn_ua"], p["iup_ua"]
        p["mismatch_signed_pct"] = -p["mismatch_signed_pct"]
    assert any("signed mismatch" in m for m in crosscheck(dc, bad))
    neg = copy.deepcopy(charge)
    for p in neg["points"].values():
        p["iup_ua"], p["idn_ua"] = -p["iup_ua"], -p["idn_ua"]
    assert crosscheck(dc, neg)


def test_crosscheck_fails_on_other_corner(flow):
    det = _detail(flow)
    assert any("corner" in m for m in crosscheck(det["dc"]["slow"], det["charge"]["typical"]))


def test_charge_bench_reached_tstop_with_fixed_charge(flow):
    for view in ("schematic", "extracted"):
        for corner, q in _detail(flow, view)["charge"].items():
            assert q["t_end_s"] >= q["tstop_s"], (view, corner)
            assert all(q["points"][p]["q_fixed_up_fc"] != 0.0 for p in ("lo", "mid", "hi"))


def test_cut_short_transient_is_an_error():
    t = np.linspace(0, 500e-9, 1000)
    check_tstop(t, 500e-9)
    with pytest.raises(BenchError):
        check_tstop(t[:600], 500e-9)


def test_extracted_style_netlist_other_pin_order_and_names(flow):
    kit_name, out, s = flow
    kit = load_kit(kit_name)
    text = (out / s["netlists"]["schematic"]).read_text()
    head = re.search(r"^\.subckt cp_core (.*)$", text, re.M)
    pins = head.group(1).split()
    text = text.replace(head.group(0), ".subckt cp_core " + " ".join(reversed(pins)))
    text = re.sub(r"^X(\w+)", lambda m: f"Xext_{m.group(1).lower()}_0", text, flags=re.M)
    ext = RUNS / kit.name / "ext_like.spice"
    ext.parent.mkdir(parents=True, exist_ok=True)
    ext.write_text(text)
    res = run_dc(kit, ext, "typical", RUNS / kit.name / "dc_ext_like", top="cp_core")
    dc = _detail(flow)["dc"]["typical"]
    assert res["mismatch_pct"] == pytest.approx(dc["mismatch_pct"], abs=1e-9)
    assert res["deviation_pct"] == pytest.approx(dc["deviation_pct"], abs=1e-9)


def test_mc_reproducible_and_seeded(flow):
    kit_name, out, s = flow
    kit = load_kit(kit_name)
    net = out / s["netlists"]["schematic"]
    runs = 4
    a = run_mc(kit, net, "typical", RUNS / kit.name / "mc_a", top="cp_core", runs=runs, seed=11)
    b = run_mc(kit, net, "typical", RUNS / kit.name / "mc_b", top="cp_core", runs=runs, seed=11)
    c = run_mc(kit, net, "typical", RUNS / kit.name / "mc_c", top="cp_core", runs=runs, seed=12)
    assert a["mismatch_mid_pct"] == b["mismatch_mid_pct"]
    assert a["mc_3sigma_pct"] == b["mc_3sigma_pct"]
    assert a["mismatch_mid_pct"] != c["mismatch_mid_pct"]
    # Every sample differs from the others (one draw per instance, not one per deck).
    assert len(set(np.round(a["mismatch_mid_pct"], 9))) == runs
    assert a["mos_section"] == kit.corners["typical"].mos_mm_section


def test_flow_mc_scatters_around_the_nominal_mismatch(flow):
    det = _detail(flow)
    mc, dc = det["mc"]["typical"], det["dc"]["typical"]
    # the Monte Carlo row's own 40 samples, in every form (CI's too)
    assert mc["runs"] == 40
    assert mc["seed"] == flow[2]["seeds"]["mc"]["typical"]
    assert mc["mc_mean_pct"] == pytest.approx(dc["points"]["mid"]["mismatch_signed_pct"], abs=0.5)
    assert mc["mc_3sigma_pct"] > 0.2 and mc["mc_worst_3sigma_pct"] > 0


@pytest.mark.parametrize("name", KITS)
def test_kit_sections_do_what_their_labels_say(name):
    kit = load_kit(name)
    changes, wrong = check_sections(kit, RUNS / name / "sections")
    assert not wrong, wrong
    assert set(changes) == set(kit.data["corners"])


# ------------------------------------------------------------ model-section probes
# An independent reader of the kit's lib files: the `.param` lines of one `.lib` section and of
# the files it includes directly, evaluated with + - * / and earlier parameters.

_PARAM_LINE = re.compile(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", re.I)


def _section_lines(lib: Path, section: str) -> list[str]:
    """The lines between `.lib <section>` and its `.endl` in `lib`."""
    out, inside = [], False
    for line in lib.read_text(errors="replace").splitlines():
        tok = line.split()
        if not inside and len(tok) == 2 and tok[0].lower() == ".lib" and tok[1].lower() == section.lower():
            inside = True
        elif inside and tok and tok[0].lower() == ".endl":
            return out
        elif inside:
            out.append(line)
    raise AssertionError(f"no .lib {section} in {lib}")


def lib_section_params(lib: Path, section: str) -> dict[str, str]:
    """{lower-case name: expression text} of every `.param` the section sets itself or in a file
    it includes (later definitions win)."""
    params: dict[str, str] = {}

    def take(lines: list[str]) -> None:
        for line in lines:
            m = _PARAM_LINE.match(line)
            if m:
                params[m.group(1).lower()] = m.group(2)

    for line in _section_lines(lib, section):
        tok = line.split()
        if tok and tok[0].lower() in (".include", ".inc"):
            take((lib.parent / tok[1].strip("'\"")).read_text(errors="replace").splitlines())
        else:
            take([line])
    return params


def param_value(name: str, params: dict[str, str]) -> float:
    """Numeric value of parameter `name` (`{...}` or '...' expressions of numbers and other
    parameters of the same section)."""
    text = params[name.lower()].strip()
    if text.startswith("{"):
        text = text[1:text.index("}")]
    text = text.strip("'\"")

    def ev(node: ast.AST) -> float:
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return param_value(node.id, params)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -ev(node.operand) if isinstance(node.op, ast.USub) else ev(node.operand)
        if isinstance(node, ast.BinOp):
            a, b = ev(node.left), ev(node.right)
            ops = {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b}
            if isinstance(node.op, ast.Div):
                return a / b
            return ops[type(node.op)]
        raise AssertionError(f"cannot evaluate {ast.dump(node)} in {name} = {params[name.lower()]}")

    return ev(ast.parse(text, mode="eval"))


def _kit_sections(kit) -> dict[str, bool]:
    """{section: is a mismatch section} of every model section the kit data lists."""
    out = {}
    for s in kit.data["corners"].values():
        out[s["mos"]] = False
        out[s["mos_mm"]] = True
    return out


def expected_probe(kit, section: str, mismatch: bool) -> dict[str, float]:
    """The probe values read from the kit's lib file for `section` (not from ngspice)."""
    models = kit.data["models"]
    params = lib_section_params(kit.pdk_dir / models["mos_lib"], section)
    names = list(models["probe_params"]) + (list(models["probe_params_mismatch"]) if mismatch else [])
    return {n: param_value(n, params) for n in names}


@pytest.mark.parametrize("name", KITS)
def test_probe_parameters_tell_every_kit_section_apart(name):
    """Read from the lib files alone: every listed section sets every probe parameter, the
    mismatch-only probes exactly in the mismatch sections, and no two sections look alike."""
    kit = load_kit(name)
    models = kit.data["models"]
    assert models["probe_params"], "the kit names no probe parameters"
    lib = kit.pdk_dir / models["mos_lib"]
    prints = {}
    for section, mm in _kit_sections(kit).items():
        params = lib_section_params(lib, section)
        for p in models["probe_params"]:
            assert p.lower() in params, (section, p)
        for p in models["probe_params_mismatch"]:
            assert (p.lower() in params) == mm, (section, p, mm)
        prints[section] = tuple(sorted(expected_probe(kit, section, mm).items()))
    assert len(set(prints.values())) == len(prints), prints


def _assert_probe(kit, res: dict, mismatch: bool) -> None:
    want = expected_probe(kit, res["mos_section"], mismatch)
    got = res["sim_section_probe"]
    assert set(got) == set(want), (res["corner"], got, want)
    for p, v in want.items():
        assert got[p] == pytest.approx(v, rel=1e-9, abs=1e-12), (res["corner"], res["mos_section"], p)


def test_every_bench_reports_its_sections_lib_values(flow):
    """DC and charge (both views) report the corner's section, MC its mismatch section."""
    kit = load_kit(flow[0])
    seen = set()
    for view in ("schematic", "extracted"):
        for bench, by_corner in _detail(flow, view).items():
            for res in by_corner.values():
                _assert_probe(kit, res, mismatch=(bench == "mc"))
                seen.add(res["mos_section"])
    # one section a corner the run measured (its form: CI runs the short one), and a mismatch
    # section a Monte Carlo corner
    spec = in_form(load_spec("cp_core"), flow[2]["inputs"]["form"])
    ran = {c for r in spec["rows"].values() for c in r["corners"]}
    assert len(seen) == len(ran) + len(spec["rows"]["mc_3sigma_pct"]["corners"])


def test_probe_of_another_section_fails_the_check(flow):
    """The check is sharp: the typical section's report does not pass for any other section."""
    kit = load_kit(flow[0])
    res = _detail(flow)["dc"]["typical"]
    for section, mm in _kit_sections(kit).items():
        if section == res["mos_section"]:
            continue
        with pytest.raises(AssertionError):
            _assert_probe(kit, dict(res, mos_section=section), mismatch=mm)


# ------------------------------------------------------------ reruns by hand, tool versions


def test_rerun_script_reproduces_the_bench_output(flow):
    """dc.sh beside the flow's DC deck reruns it in a bare environment (no PDK, PDK_ROOT), from a
    copy at the same depth below a copy of the netlist (the deck includes it by a relative path),
    to the same bytes."""
    kit_name, out, s = flow
    src = out / "sim_schematic" / "dc" / "typical"
    script = src / "dc.sh"
    assert script.is_file() and os.access(script, os.X_OK)
    text = script.read_text()
    assert text.startswith("#!/bin/sh\n")
    assert "exec env TERM=vt100 stdbuf -o0 ngspice -b dc.cir" in text
    # the netlist is included by a relative path; only the kit's own model files are absolute
    pdk = str(load_kit(kit_name).pdk_root.resolve())
    absolute = re.findall(r"^\.include\s+(/\S+)", (src / "dc.cir").read_text(), re.M | re.I)
    assert all(p.startswith(pdk + os.sep) for p in absolute), absolute
    root = RUNS / kit_name / "rerun"
    shutil.rmtree(root, ignore_errors=True)
    copy_dir = root / "sim_schematic" / "dc" / "typical"
    shutil.copytree(src, copy_dir)
    shutil.copy(out / s["netlists"]["schematic"], root / s["netlists"]["schematic"])
    for f in ("up.dat", "dn.dat", "dc.log"):
        (copy_dir / f).unlink()
    env = {"PATH": os.environ["PATH"], "HOME": os.environ.get("HOME", "/tmp")}
    proc = subprocess.run([str(copy_dir / "dc.sh")], cwd="/", env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert proc.returncode == 0, proc.stdout[-2000:]
    for f in ("up.dat", "dn.dat"):
        assert (copy_dir / f).read_bytes() == (src / f).read_bytes(), f


def test_tool_versions_are_real():
    v = tool_versions()
    assert set(v) == {"glasp", "ngspice", "klayout", "magic", "netgen"}
    for tool, s in v.items():
        assert s.strip() and not re.fullmatch(r"[\s*]*", s), (tool, s)
        assert not s.startswith("unavailable"), (tool, s)
    assert v["glasp"] == importlib.metadata.version("glasp")
    assert re.fullmatch(r"ngspice-\d+\S*", v["ngspice"]), v
    assert re.fullmatch(r"KLayout \d+\.\d+\.\d+\S*", v["klayout"]), v
    assert re.fullmatch(r"Magic \d+\.\d+\.\d+", v["magic"]), v
    assert re.fullmatch(r"Netgen \d+\.\d+\.\d+", v["netgen"]), v


def test_ngspice_version_matches_its_own_version_command():
    """Second method: ngspice's `version -s` command in a batch deck names the same version."""
    run_dir = RUNS / "ngspice_version"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "v.cir").write_text("* version\n.control\nversion -s\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", "v.cir"], cwd=run_dir, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT).stdout
    assert re.search(rf"^\*\* {re.escape(tool_versions()['ngspice'])}\s*$", out, re.M), out[-500:]
