"""Corner and extraction RC paired as a designer pairs them (issue 18, Extraction), without a
flow run: spec/corners.yaml states the pairs (slow with the kit's high-RC extraction, fast with
the low-RC one, typical and the cross corners with nominal); each kit builds its corners with
them and maps each RC name to an extract style its Magic tech files define, high_rc to the
high-R high-C variant and low_rc to the low-R low-C one; the flow sends each corner's extracted
benches the netlist of its RC. A corners.yaml naming an RC no kit maps (or none at all) is
refused. The run-reading check (which extracted netlist each bench simulated) is in
tests/test_flow.py.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest
import yaml

import glasp.spec as spec_mod
from glasp.cells import block_module
from glasp.flow import Inputs, _plan_jobs, bench_plan, block_views
from glasp.kits import load_kit
from glasp.spec import SpecError, load_spec

from conftest import ROOT, RUNS, planted, says_planted

KITS = ("sky130", "sg13g2")
# The pairs the issue asks for, stated here (the test's own expectation, not read from glasp).
DESIGNER_PAIRS = {"typical": "nominal", "slow": "high_rc", "fast": "low_rc",
                  "slow_n_fast_p": "nominal", "fast_n_slow_p": "nominal"}
# Which Magic variant each RC name must be: R and C both high, both low, or the default.
VARIANT = {"nominal": "", "high_rc": "hrhc", "low_rc": "lrlc"}
CORNERS_YAML = ROOT / "spec" / "corners.yaml"


def _spec_pairs() -> dict[str, str]:
    """{corner: rc} as spec/corners.yaml states them, read with plain YAML."""
    return {c: v["rc"] for c, v in yaml.safe_load(CORNERS_YAML.read_text())["corners"].items()}


def test_spec_states_the_designers_pairs():
    assert _spec_pairs() == DESIGNER_PAIRS


def test_spec_header_gives_the_reason_for_the_pairs():
    head = CORNERS_YAML.read_text().split("\ncorners:", 1)[0]
    for word in ("high-RC", "low-RC", "nominal", "slow", "fast", "cross corners"):
        assert word in head, word


@pytest.mark.parametrize("name", KITS)
def test_each_kit_builds_its_corners_with_the_spec_pairs(name):
    kit = load_kit(name)
    assert {c: k.rc for c, k in kit.corners.items()} == _spec_pairs()
    assert {c: k.rc for c, k in kit.corners.items()} == {
        c: v["rc"] for c, v in load_spec("cp_core")["corners"].items()}


def _tech_extract_variants(kit) -> dict[str, set[str]]:
    """{style: variants} of the `extract` sections of the kit's Magic tech files, read from
    the files."""
    out: dict[str, set[str]] = {}
    tech_dir = kit.path(kit.data["extraction"]["magicrc"]).parent
    for tech in sorted(tech_dir.glob("*.tech")):
        for block in re.findall(r"^extract\s*$(.*?)^end\s*$", tech.read_text(errors="replace"),
                                re.M | re.S):
            for name, variants in re.findall(r"^\s*style\s+(\S+)(?:\s+variants\s+(\S+))?",
                                             block, re.M):
                out.setdefault(name, set()).update(re.findall(r"\(([^)]*)\)", variants or "()"))
    return out


@pytest.mark.parametrize("name", KITS)
def test_each_rc_name_is_the_tech_files_variant_of_its_kind(name):
    """Every RC name the spec uses maps, in the kit data, to the ngspice style's variant of its
    kind (high_rc: hrhc, low_rc: lrlc, nominal: the default ()), and the tech files define it."""
    kit = load_kit(name)
    styles = _tech_extract_variants(kit)
    table = kit.data["extraction"]["rc"]
    for rc in sorted(set(_spec_pairs().values())):
        style = table[rc]["style"]
        assert style == f"ngspice({VARIANT[rc]})", (rc, style)
        assert VARIANT[rc] in styles["ngspice"], (rc, styles)


def _plan(name: str, block: str):
    kit = load_kit(name)
    mod = block_module(block)
    spec = load_spec(block)
    circ = mod.schematic(kit, mod.default_sizes(kit))
    inp = Inputs(name, block, 100.0, kit.window_v, None)
    out = RUNS / "corner_rc" / name / block
    sent: dict = {}
    jobs, follow = _plan_jobs(kit, inp, spec, mod, out, out / f"{block}.gds", circ,
                              out / f"{block}.spice", sent)
    return spec, mod, jobs, follow, sent


@pytest.mark.parametrize("block", ["cp_core", "cp_amp"])
def test_the_flow_sends_each_corners_extracted_benches_its_rcs_netlist(block):
    """The flow's plan (no tool runs): one extraction a RC name of the corners its benches run
    at (in make flow's form the extracted benches run at every one of them), and after each, the extracted benches of exactly the corners the spec pairs with that RC, sent
    that extraction's netlist (recorded in `sent`, the summary's bench_netlists)."""
    spec, mod, jobs, follow, sent = _plan("sky130", block)
    plan = bench_plan(spec, mod.CROSSCHECK_BENCHES, block_views(mod))
    want = {(b, c) for (v, b), cs in plan.items() if v == "extracted" for c in cs}
    assert want
    extracts = sorted(j.key[1] for j in jobs if j.key[0] == "extract")
    assert extracts == sorted({DESIGNER_PAIRS[c] for _, c in want})
    got = set()
    for rc in extracts:
        netlist = Path(f"/x/extract/{rc}/{block}_pex.spice")
        for job in follow(("extract", rc), netlist):
            corner = job.key[3]
            assert DESIGNER_PAIRS[corner] == rc, (job.key, rc)
            got.add((job.key[2], corner))
    assert got == want
    for (view, bench, corner), net in sent.items():
        if view == "extracted":
            assert net == Path(f"/x/extract/{DESIGNER_PAIRS[corner]}/{block}_pex.spice")


def _garbled(tmp_path: Path, monkeypatch, corner: str, rc, what: str) -> Path:
    """spec/corners.yaml with `corner`'s rc set to `rc`, under tmp_path, behind a first line
    saying it is a deliberate test bug; CORNERS_PATH pointed at it."""
    data = yaml.safe_load(CORNERS_YAML.read_text())
    data = copy.deepcopy(data)
    if rc is None:
        del data["corners"][corner]["rc"]
    else:
        data["corners"][corner]["rc"] = rc
    path = tmp_path / "corners.yaml"
    path.write_text(planted("tests/test_corner_rc.py", what, yaml.safe_dump(data), "#"))
    monkeypatch.setattr(spec_mod, "CORNERS_PATH", path)
    return path


def test_the_garbled_corners_file_says_so_on_its_first_line(tmp_path, monkeypatch):
    path = _garbled(tmp_path, monkeypatch, "slow", "no_such_rc", "slow paired with no_such_rc")
    assert says_planted(path.read_text(), "#")


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("rc", ["no_such_rc", "HIGH_RC", "high_rc ", 3, ["high_rc"]])
def test_a_corner_with_an_rc_no_kit_maps_is_refused(tmp_path, monkeypatch, name, rc):
    """An RC name the kit does not map (a typo, another case, a trailing space, a number, a
    list) stops load_kit, naming the corner, the RC and the kit's RC names."""
    _garbled(tmp_path, monkeypatch, "slow", rc, f"slow paired with {rc!r}")
    with pytest.raises(SpecError) as err:
        load_kit(name)
    msg = str(err.value)
    assert "slow" in msg and repr(rc) in msg
    assert all(k in msg for k in ("nominal", "high_rc", "low_rc")), msg


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("rc", ["nominal", "high_rc", "low_rc"])
def test_a_corner_with_an_rc_the_kit_maps_is_taken(tmp_path, monkeypatch, name, rc):
    """The other side of the gate: any RC name the kit maps is accepted at any corner."""
    _garbled(tmp_path, monkeypatch, "slow", rc, f"slow paired with {rc} (a control)")
    assert load_kit(name).corners["slow"].rc == rc


def test_a_corner_without_rc_is_refused(tmp_path, monkeypatch):
    _garbled(tmp_path, monkeypatch, "fast", None, "fast without rc")
    with pytest.raises(SpecError, match=r"corner fast: missing rc"):
        load_kit("sky130")


def test_glasp_flow_refuses_the_garbled_corners_file_in_one_line(tmp_path, monkeypatch, capsys):
    """The command line: one line `glasp: ...` naming the RC, exit 2, nothing run."""
    from glasp.cli import main

    _garbled(tmp_path, monkeypatch, "slow", "no_such_rc", "slow paired with no_such_rc")
    out = tmp_path / "run"
    assert main(["flow", "--kit", "sky130", "--block", "cp_core", "--form", "short",
                 "--out", str(out)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("glasp: ") and "'no_such_rc'" in err[0], err
    assert not out.exists()
