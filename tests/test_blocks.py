"""Blocks as data: every block module meets the contract of glasp/cells/__init__.py, has its spec
file, and nothing outside a block's own files names a block or its devices."""
from __future__ import annotations

import inspect
import re

import pytest

from glasp.cells import BLOCKS, NoBlockError, block_module, has_layout, is_behavioural
from glasp.kits import load_kit
from glasp.spec import load_spec

from conftest import CIRCUIT, DRAWN, KITS, ROOT

# name: parameter names (None: a value, not a function)
CONTRACT = {
    "NAME": None, "PINS": None, "BENCHES": None, "CROSSCHECK_BENCHES": None,
    "CROSSCHECKS": None,
    "check_inputs": ["kit", "inp"], "size": ["kit", "inp", "run_dir"],
    "default_sizes": ["kit"], "load_sizes": ["d"], "schematic": ["kit", "sz"],
    "crosschecks": ["kit", "inp", "sizes", "results"], "spec_faults": ["kit", "sz", "run_dir"],
    "area_estimate": ["kit", "sizes"],
}
# a block with a drawn layout, and a block at schematic level only (LAYOUT = False)
LAYOUT_CONTRACT = {"FAULTS": None, "block": ["kit", "circ"], "write_gds": ["kit", "sz", "path"]}
NO_LAYOUT_CONTRACT: dict[str, list[str]] = {}
# a behavioural block (XSPICE, never drawn): its netlist instead of a schematic, no area
BEHAVIOURAL_CONTRACT = {"netlist": ["kit", "sz"]}
NOT_BEHAVIOURAL = ("schematic", "area_estimate")
BENCH_PARAMS = ["kit", "netlist", "corner", "run_dir", "inp"]


@pytest.mark.parametrize("block", BLOCKS)
def test_block_module_meets_the_contract(block):
    mod = block_module(block)
    drawn = has_layout(mod)
    beh = is_behavioural(mod)
    need = {k: v for k, v in CONTRACT.items() if not (beh and k in NOT_BEHAVIOURAL)}
    need.update(BEHAVIOURAL_CONTRACT if beh else {})
    assert not beh or not [n for n in NOT_BEHAVIOURAL if hasattr(mod, n)], block
    for name, params in {**need, **(LAYOUT_CONTRACT if drawn else NO_LAYOUT_CONTRACT)}.items():
        assert hasattr(mod, name), f"{block}: no {name}"
        if name == "write_gds" and getattr(mod, "PROBE_NETS", ()):
            params = [*params, "probes"]    # the copy the extraction reads names PROBE_NETS
        if params is not None:
            assert list(inspect.signature(getattr(mod, name)).parameters) == params, (block, name)
    # a block without a layout has nothing a layout step could call by mistake
    assert drawn or not [n for n in LAYOUT_CONTRACT if hasattr(mod, n)], block
    assert mod.NAME == block and len(set(mod.PINS)) == len(mod.PINS) > 0
    for name, run in mod.BENCHES.items():
        assert list(inspect.signature(run).parameters) == BENCH_PARAMS, (block, name)
    assert set(mod.CROSSCHECK_BENCHES) | set(mod.CROSSCHECK_BENCHES.values()) <= set(mod.BENCHES)
    for kit in map(load_kit, KITS):   # every block's own estimate, in the contract's shape
        if beh:
            assert ".subckt" in mod.netlist(kit, mod.default_sizes(kit)).lower(), block
            continue
        est = mod.area_estimate(kit, mod.default_sizes(kit))
        assert isinstance(est["area_um2"], float) and est["area_um2"] > 0, est
        assert isinstance(est["method"], str) and est["method"].strip(), est


@pytest.mark.parametrize("block", BLOCKS)
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_block_data_names_its_own_devices_nets_and_benches(block, kit_name):
    """The spec rows' benches exist in the block; its default sizes round-trip."""
    mod = block_module(block)
    kit = load_kit(kit_name)
    sz = mod.default_sizes(kit)
    assert mod.load_sizes(sz.to_json()) == sz
    if is_behavioural(mod):
        assert mod.netlist(kit, sz).strip()
    else:
        circ = mod.schematic(kit, sz)
        assert circ.name == mod.NAME and tuple(circ.pins) == tuple(mod.PINS)
    for key, row in load_spec(block)["rows"].items():
        if row.get("bench") and not row.get("pending"):
            assert row["bench"] in mod.BENCHES, (block, key, row["bench"])


@pytest.mark.parametrize("block", DRAWN)
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_fault_data_names_the_blocks_own_devices_and_nets(block, kit_name):
    """The layout fault data's devices and nets all exist in the block."""
    mod = block_module(block)
    kit = load_kit(kit_name)
    circ = mod.schematic(kit, mod.default_sizes(kit))
    names = {d.name for d in circ.devices}
    nets = {n for d in circ.devices for n in d.nets.values()}
    assert set(mod.FAULTS) == {"open", "short", "width", "no_ring"}
    for dev, term in mod.FAULTS["open"]:
        assert dev in names and term in ("d", "g", "s"), (dev, term)
    assert set(mod.FAULTS["short"]) <= nets and len(set(mod.FAULTS["short"])) == 2
    assert {mod.FAULTS["width"], mod.FAULTS["no_ring"]} <= names


def test_unknown_block_names_the_known_ones():
    with pytest.raises(NoBlockError, match="nosuchblock"):
        block_module("nosuchblock")


def test_no_code_outside_a_block_names_the_block_or_its_devices():
    """glasp/ (but the block's own files: glasp/cells/<block>.py or the package
    glasp/cells/<block>/, glasp/sizing/<block>*.py and its defaults), the Makefile (but its BLOCKS list) and the other spec files (but a run form's
    `extracted` list of blocks in spec/corners.yaml) name no block
    and no device of one (but spec/requirements.yaml, which names the block that carries each
    requirement)."""
    words = set(BLOCKS)
    for block in CIRCUIT:
        mod = block_module(block)
        circ = mod.schematic(load_kit("sky130"), mod.default_sizes(load_kit("sky130")))
        words |= {d.name for d in circ.devices}
    pattern = re.compile(r"\b(" + "|".join(sorted(map(re.escape, words))) + r")\b")
    files = [p for p in (ROOT / "glasp").rglob("*") if p.is_file() and p.suffix in (".py", ".yaml")
             and "__pycache__" not in p.parts]
    files += [ROOT / "Makefile", *(ROOT / "spec").glob("*.yaml")]
    hits = []
    for path in files:
        rel = path.relative_to(ROOT).as_posix()
        if any(rel == f"glasp/cells/{b}.py" or rel.startswith(f"glasp/cells/{b}/")
               or rel.startswith(f"glasp/sizing/{b}")
               or rel == f"spec/{b}.yaml" for b in BLOCKS) or rel == "spec/requirements.yaml":
            continue
        for n, line in enumerate(path.read_text().splitlines(), 1):
            if rel == "glasp/cells/__init__.py" and line.startswith("BLOCKS = "):
                continue
            if rel == "Makefile" and line.startswith(("BLOCKS := ", "BEHAVIOURAL := ")):
                continue
            if rel == "spec/corners.yaml" and line.strip().startswith("extracted: ["):
                continue
            if pattern.search(line):
                hits.append(f"{rel}:{n}: {line.strip()}")
    assert not hits, "\n".join(hits)


def test_bench_plan_follows_the_spec_rows_and_the_crosscheck_benches():
    """cp_core: DC at every corner on both views, MC on the schematic at its rows' corners, and
    the charge bench wherever DC runs (its fixed-charge row names the same corners); cp_amp:
    the step (no row of its own) runs only as the loop bench's companion."""
    from glasp.flow import bench_plan

    spec = load_spec("cp_core")
    mod = block_module("cp_core")
    plan = bench_plan(spec, mod.CROSSCHECK_BENCHES)
    rows = spec["rows"]
    for view in ("schematic", "extracted"):
        assert plan[(view, "dc")] == rows["mismatch_pct"]["corners"]
        assert plan[(view, "charge")] == plan[(view, "dc")]
    assert plan[("schematic", "mc")] == rows["mc_3sigma_pct"]["corners"]
    assert set(plan) == {("schematic", "dc"), ("extracted", "dc"), ("schematic", "charge"),
                         ("extracted", "charge"), ("schematic", "mc")}
    amp = load_spec("cp_amp")
    companions = block_module("cp_amp").CROSSCHECK_BENCHES
    assert ("schematic", "amp_step") not in bench_plan(amp)
    for view in ("schematic", "extracted"):
        assert bench_plan(amp, companions)[(view, "amp_step")] == \
            bench_plan(amp)[(view, "amp_loop")] == amp["rows"]["pm_a2_deg"]["corners"]


def test_any_disagreement_anywhere_in_the_crosschecks_counts():
    from glasp.flow import disagreements, located

    agree = {"charge": {"schematic": {"typical": []}, "extracted": {}}, "mc_vs_pelgrom": [],
             "area": []}
    assert disagreements(agree) == []
    deep = {"charge": {"schematic": {"typical": [], "slow": ["lo: iup_ua off"]}},
            "mc_vs_pelgrom": [], "area": []}
    assert disagreements(deep) == ["lo: iup_ua off"]
    assert disagreements(dict(agree, area=["boundary vs KLayout"])) == ["boundary vs KLayout"]
    # the summary's flat list (located) keeps the check, view and corner of each one
    assert located(agree) == []
    assert located(deep) == ["charge/schematic/slow: lo: iup_ua off"]
    assert located({"area": ["boundary vs KLayout"]}) == ["area: boundary vs KLayout"]
