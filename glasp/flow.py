"""The flow for one kit and block: size, netlist, simulate, lay out, sign off, extract, re-simulate.

The block is its module in glasp/cells (the contract in glasp/cells/__init__.py) and its spec
(spec/<block>.yaml with the shared spec/corners.yaml); nothing here knows a block otherwise.

The run is built in a fresh folder beside its target (`<target>.new`) and moved into place only
when it is complete and its sign-off passed; the last good run is never touched before that. A
run that fails stays in `<target>.failed`, which the error message names.

Benches (corner x bench x view), the DRC decks, LVS, the ring check and the extraction are
independent jobs (glasp.jobs) in `jobs` worker processes; summary.json is the same whatever
`jobs` is (wall time, worker count and each step's wall and CPU time go to timing.json).

A block without a layout (glasp.cells.has_layout False) runs its schematic-view benches only:
no GDS, DRC, LVS, ring check, extraction or extracted view. Its summary says so (`layout`:
drawn false with LAYOUT_PENDING, `signoff` empty, drc {}, lvs and rings null, signoff_state
NOT_SIGNED and signoff_passed false: nothing was signed off), and its area is the block's
`area_estimate` (`area_klayout_um2` null, no area cross-check: there is no box to compare).
Every block's summary carries its `area_estimate` (the area model, glasp.sizing.area: method,
inputs, parts per class); a drawn block's adds `vs_drawn`, the drawn area and the error, and
whether that is a fit (the factors were fitted on this layout) or a prediction.
"""
from __future__ import annotations

import json
import os
import shutil
import time
from dataclasses import dataclass, replace
from pathlib import Path
from types import ModuleType
from typing import Any, Callable, Hashable

from glasp.cells import BEHAVIOURAL_NOTE, LAYOUT_PENDING, block_module, has_layout, is_behavioural
from glasp.circuit import Circuit, subckt
from glasp.crosscheck import flow_limits
from glasp.jobs import Chunked, Job, default_jobs, run_jobs
from glasp.kits import Kit, load_kit
from glasp.runner import progress
from glasp.signoff.result import SignoffResult
from glasp.spec import fingerprints

# The boundary layer is drawn as the bounding box of everything: KLayout's own box of the cell
# must give the same area, within spec/flow.yaml's `crosschecks: area_rel` (value and reason).
AREA_CROSSCHECK_REL = flow_limits()["area_rel"]
VIEWS = ("schematic", "extracted")
MC_LONG_RUNS = 200      # samples of a block's long Monte Carlo bench (the 200-run row)


# summary["signoff_state"]: the layout's sign-off passed, failed, or was not run (no layout)
PASSED, FAILED = "passed", "failed"
NOT_SIGNED = f"not run: {LAYOUT_PENDING}"
NOT_APPLICABLE = f"not applicable: {BEHAVIOURAL_NOTE}"


class FlowError(RuntimeError):
    """The flow could not finish; the message names the folder the failed run left."""


@dataclass(frozen=True)
class Inputs:
    """What a run was asked for: kit, block, current (uA), window from each rail (V), forced
    length (nm, None: the block's own choice), the sample count of a block's long Monte Carlo
    bench (MC_LONG_RUNS in make flow), and the run's form (spec/corners.yaml `forms`: `full`
    runs every corner and row; CI's `short` runs the corners and rows its form names). The
    block's check_inputs, size and benches read them."""

    kit: str
    block: str
    i_ua: float
    window_v: float
    l_nm: int | None
    mc_runs: int = 200
    form: str = "full"

    def to_json(self) -> dict[str, Any]:
        """Plain dict for summary.json."""
        return {"kit": self.kit, "block": self.block, "i_ua": self.i_ua,
                "window_v": self.window_v, "l_nm": self.l_nm, "mc_runs": self.mc_runs,
                "form": self.form}


# ------------------------------------------------------------------ what the spec asks for


def block_views(mod: ModuleType) -> tuple[str, ...]:
    """The views the flow can simulate for the block: the extracted one only from a layout."""
    return VIEWS if has_layout(mod) else ("schematic",)


def bench_plan(spec: dict[str, Any], companions: dict[str, str] | None = None,
               views: tuple[str, ...] = VIEWS) -> dict[tuple[str, str], list[str]]:
    """{(view, bench): corners} the spec's rows need (row `bench`, `views`, `corners`) in
    `views` (block_views: no extracted view without a layout), in the spec's corner order; each
    bench of `companions` (the block's CROSSCHECK_BENCHES) also runs wherever the bench it
    names runs."""
    plan: dict[tuple[str, str], set[str]] = {}
    for row in spec["rows"].values():
        if row.get("pending") or not row.get("bench"):
            continue
        for view in row.get("views", VIEWS):
            if view not in views:
                continue
            plan.setdefault((view, row["bench"]), set()).update(row["corners"])
    for extra, base in (companions or {}).items():
        for (view, bench), corners in list(plan.items()):
            if bench == base:
                plan.setdefault((view, extra), set()).update(corners)
    order = list(spec["corners"])
    return {k: sorted(v, key=order.index) for k, v in sorted(plan.items())}


# ------------------------------------------------------------------ jobs (run in workers)


def bench_job(kit: Kit, block: str, bench: str, netlist: Path, corner: str, run_dir: Path,
              inp: Inputs) -> dict[str, Any]:
    """Bench `bench` of the block's BENCHES on `netlist` at `corner`, at the run's inputs."""
    run = block_module(block).BENCHES[bench]
    progress(f"{kit.name}: {bench} bench at {corner} on {netlist.name}")
    return run(kit, netlist, corner, run_dir, inp)


def part_job(kit: Kit, block: str, bench: str, netlist: Path, corner: str, run_dir: Path,
             inp: Inputs, part: Any) -> Any:
    """One part of a Chunked bench of the block's BENCHES (glasp.jobs.Chunked), in `run_dir`."""
    progress(f"{kit.name}: {bench} bench at {corner} on {netlist.name}, part {part}")
    return block_module(block).BENCHES[bench].run_part(kit, netlist, corner, run_dir, inp, part)


def drc_job(kit: Kit, gds: Path, top: str, run_dir: Path) -> list[SignoffResult]:
    """Every DRC deck of the kit on `top`."""
    from glasp.signoff.drc import run_drc

    progress(f"{kit.name}: DRC ({len(kit.data['signoff']['drc'])} decks)")
    return run_drc(kit, gds, top, run_dir)


def lvs_job(kit: Kit, gds: Path, top: str, circ: Circuit, run_dir: Path,
            pins: tuple[str, ...]) -> SignoffResult:
    """LVS of `top` against `circ`, whose .subckt pins must be in the order `pins` (the block's
    interface, PINS)."""
    from glasp.signoff.lvs import run_lvs

    progress(f"{kit.name}: LVS ({kit.data['signoff']['lvs']['tool']})")
    return run_lvs(kit, gds, top, circ, run_dir, pins=pins)


def rings_job(kit: Kit, gds: Path, top: str) -> SignoffResult:
    """The own guard-ring check."""
    from glasp.signoff.rings import check_rings

    return check_rings(kit, gds, top)


def extract_job(kit: Kit, gds: Path, top: str, run_dir: Path, rc: str,
                variants: tuple[tuple[str, Path, str, tuple[str, ...]], ...] = ()) -> Path:
    """Parasitic extraction of `top` with the kit's settings for RC corner `rc`; then each
    variant (name, its layout, its top cell, its pins: variant_layouts) the same way, its netlist
    copied to run_dir/variants/<name>.spice, where the block's benches look for it beside the
    netlist this returns."""
    from glasp.signoff.extract import extract

    progress(f"{kit.name}: extraction ({rc} RC)")
    net = extract(kit, gds, top, run_dir, rc=rc)
    for name, vgds, vtop, vpins in variants:
        vnet = extract(kit, vgds, vtop, run_dir / "variants" / name, rc=rc, pins=vpins)
        (run_dir / "variants" / f"{name}.spice").write_text(vnet.read_text())
    return net


def variant_circuits(mod: ModuleType, circ: Circuit) -> dict[str, Circuit]:
    """The block's bench variants of `circ` (its VARIANTS: circuits a bench needs beside the
    block's own, e.g. a loop broken at an amplifier's output), by name; {} when it has none."""
    return {name: fn(circ) for name, fn in sorted(getattr(mod, "VARIANTS", {}).items())}


def write_variant_netlists(kit: Kit, variants: dict[str, Circuit], folder: Path) -> dict[str, Path]:
    """Each variant's schematic netlist in folder/variants/<name>.spice (the schematic view's
    benches find them beside the block's netlist in `folder`)."""
    out = {}
    for name, vc in variants.items():
        out[name] = Path(folder) / "variants" / f"{name}.spice"
        out[name].parent.mkdir(parents=True, exist_ok=True)
        out[name].write_text(subckt(kit, vc, "sim"))
    return out


def variant_layouts(kit: Kit, mod: ModuleType, variants: dict[str, Circuit], folder: Path
                    ) -> dict[str, tuple[Path, Path]]:
    """Each variant laid out by the block's own placer (its write_circuit_gds): {name: (the GDS
    LVS checks, the copy with the probed nets named that the extraction reads)}."""
    out = {}
    for name, vc in variants.items():
        d = Path(folder) / "variants" / name
        out[name] = (mod.write_circuit_gds(kit, vc, d / f"{vc.name}.gds"),
                     mod.write_circuit_gds(kit, vc, d / f"{vc.name}_pex.gds", probes=True))
    return out


def variants_lvs_job(kit: Kit, items: tuple[tuple[str, Path, Circuit], ...], run_dir: Path
                     ) -> dict[str, SignoffResult]:
    """LVS of each variant's layout against its circuit (a variant the extracted benches
    measure must be what it claims to be)."""
    from glasp.signoff.lvs import run_lvs

    progress(f"{kit.name}: LVS of {len(items)} bench variants")
    return {name: run_lvs(kit, gds, vc.name, vc, run_dir / name, pins=vc.pins)
            for name, gds, vc in items}


def variants_disagreements(res: dict[str, SignoffResult]) -> list[str]:
    """One string for each variant whose LVS did not pass ([] when all match)."""
    return [f"{name}: LVS {r.cause or 'failed'} (errors {r.errors})"
            for name, r in sorted(res.items()) if not r.passed]


# ------------------------------------------------------------------ cross-checks


def area_vs_drawn(block: str, estimate_um2: float, drawn_um2: float) -> dict[str, Any]:
    """The area model's estimate (um2) of `block` beside its drawn area (um2) and its error
    (%, signed: estimate over drawn less 1). `fit` is true when the model's factors were fitted
    on this block's layout (glasp.sizing.area_measure.fitted_blocks): the error then shows how
    well the fit reproduces its own data, not how well the model predicts a layout; `basis`
    says which in a sentence."""
    from glasp.sizing.area_measure import fitted_blocks

    fitted = block in fitted_blocks()
    basis = (f"a fit, not a prediction: the model's factors were fitted on {block}'s layout "
             "(glasp.sizing.area_measure), and no layout they were not fitted on has checked "
             "them yet" if fitted else
             f"a prediction: the model's factors were not fitted on {block}'s layout")
    return {"drawn_um2": round(drawn_um2, 1),
            "error_pct": round(100.0 * (estimate_um2 / drawn_um2 - 1.0), 2),
            "fit": fitted, "basis": basis}


def area_crosscheck(boundary_um2: float, klayout_um2: float) -> list[str]:
    """The boundary-layer area against KLayout's bounding box of the cell, within
    AREA_CROSSCHECK_REL of KLayout's figure ([] when they agree)."""
    if not klayout_um2 > 0 or abs(boundary_um2 - klayout_um2) > AREA_CROSSCHECK_REL * klayout_um2:
        return [f"boundary area {boundary_um2:.3f} um2 vs KLayout bounding box {klayout_um2:.3f} um2"]
    return []


# ------------------------------------------------------------------ the run


def resolve_inputs(kit: Kit, block: str, i_ua: float, window_v: float | None,
                   l_nm: int | None, mc_runs: int = MC_LONG_RUNS, form: str = "full") -> Inputs:
    """Inputs checked by the block (the kit's window when none is given); SizingError or
    NoBlockError on bad ones (an unknown form among them)."""
    from glasp.sizing import SizingError
    from glasp.spec import SpecError, load_form

    mod = block_module(block)
    window_v = kit.window_v if window_v is None else float(window_v)
    if not (isinstance(mc_runs, int) and mc_runs >= 2):
        raise SizingError(f"the long Monte Carlo needs at least 2 runs, got {mc_runs!r}")
    try:
        load_form(form)
    except SpecError as exc:
        raise SizingError(str(exc)) from exc
    inp = Inputs(kit.name, block, i_ua, window_v, l_nm, mc_runs, form)
    mod.check_inputs(kit, inp)
    return replace(inp, i_ua=float(i_ua))


def run_folders(target: Path) -> tuple[Path, Path]:
    """(fresh folder the run is built in, folder a failed run is left in), beside `target`."""
    return target.with_name(target.name + ".new"), target.with_name(target.name + ".failed")


def _scalars(d: dict[str, Any]) -> dict[str, Any]:
    """A bench result without its sweeps (lists): scalars and small records (the figures at the
    window points, the section probe) stay."""
    return {k: v for k, v in d.items() if not isinstance(v, (list, tuple))}


def relative(obj: Any, root: Path) -> Any:
    """`obj` with every string that is a path under `root` made relative to it."""
    prefix = str(root) + os.sep
    if isinstance(obj, str):
        return obj[len(prefix):] if obj.startswith(prefix) else ("." if obj == str(root) else obj)
    if isinstance(obj, dict):
        return {k: relative(v, root) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [relative(v, root) for v in obj]
    return obj


def _plan_jobs(kit: Kit, inp: Inputs, spec: dict[str, Any], mod: ModuleType, run_dir: Path,
               gds: Path | None, circ: Circuit, sim_net: Path,
               pex_gds: Path | None = None,
               sent: dict[tuple[str, str, str], Path] | None = None,
               variants: dict[str, tuple[Path, Path, Circuit]] | None = None
               ) -> tuple[list[Job], Any]:
    """The first jobs of a run, and the follow-up rule that adds the extracted benches (each
    corner's on the extraction of the RC spec/corners.yaml pairs it with). A block without a
    layout (`gds` None) gets its schematic-view benches only; the extraction reads `pex_gds`
    (default `gds`: the signed-off layout, or its copy with probed nets named). `sent`, when
    given, receives the netlist each bench job (or part) was sent with, under (view, bench,
    corner)."""
    pex_gds = pex_gds or gds
    variants = variants or {}
    ext_variants = tuple((n, pex, vc.name, tuple(vc.pins)) for n, (_, pex, vc) in sorted(variants.items()))
    top = mod.NAME
    plan = bench_plan(spec, mod.CROSSCHECK_BENCHES, block_views(mod))
    corner_rc = {c: str(v["rc"]) for c, v in spec["corners"].items()}
    sent = {} if sent is None else sent

    def benches(view: str, netlist: Path, corners: set[str] | None = None) -> list[Job]:
        out = []
        for (v, bench), cs in plan.items():
            for corner in cs:
                if v != view or (corners is not None and corner not in corners):
                    continue
                sent[(view, bench, corner)] = netlist
                where = run_dir / f"sim_{view}" / bench / corner
                fn = mod.BENCHES[bench]
                if isinstance(fn, Chunked):     # one job a part, merged by merge_parts
                    out += [Job(("part", view, bench, corner, k), part_job,
                                (kit, inp.block, bench, netlist, corner, fn.part_dir(where, k),
                                 inp, part)) for k, part in enumerate(fn.parts(kit, corner, inp))]
                else:
                    out.append(Job(("bench", view, bench, corner), bench_job,
                                   (kit, inp.block, bench, netlist, corner, where, inp)))
        return out

    # a drawn block is extracted at the RC of every corner its benches run at, whether or not
    # its form measures any row on the extracted view (the extraction is sign-off: its settings,
    # device count and whole nets are checked); its extracted benches follow their RC's
    rcs = sorted({corner_rc[c] for (v, _), cs in plan.items() for c in cs}) \
        if has_layout(mod) else []
    # longest first: the extractions (their benches follow), then sign-off, then the benches
    jobs = [Job(("extract", rc), extract_job, (kit, pex_gds, top, run_dir / "extract" / rc, rc,
                                                ext_variants))
            for rc in rcs]
    if has_layout(mod):
        jobs += [Job(("drc",), drc_job, (kit, gds, top, run_dir / "drc")),
                 Job(("lvs",), lvs_job, (kit, gds, top, circ, run_dir / "lvs", tuple(mod.PINS))),
                 Job(("rings",), rings_job, (kit, gds, top))]
        if variants:
            jobs.append(Job(("variants_lvs",), variants_lvs_job,
                            (kit, tuple((n, g, vc) for n, (g, _, vc) in sorted(variants.items())),
                             run_dir / "variants_lvs")))
    jobs += benches("schematic", sim_net)

    def follow(key: Hashable, result: Any) -> list[Job]:
        if isinstance(key, tuple) and key[0] == "extract":
            return benches("extracted", result, {c for c, r in corner_rc.items() if r == key[1]})
        return []

    return jobs, follow


def merge_parts(kit: Kit, inp: Inputs, mod: ModuleType, run_dir: Path,
                res: dict[Hashable, Any], netlist_of: Callable[[str, str], Path]
                ) -> dict[Hashable, Any]:
    """`res` with the parts of each Chunked bench (keys ("part", view, bench, corner, k))
    replaced by the bench's merged result under ("bench", view, bench, corner), parts in order;
    `netlist_of(view, corner)` is the netlist the bench ran there. Every part that was sent (the
    bench's parts(kit, corner, inp), as _plan_jobs sent them) must be back, and no other: a lost
    part, the last one too, fails the run."""
    parts: dict[tuple, dict[int, Any]] = {}
    out = {}
    for key, val in res.items():
        if isinstance(key, tuple) and key[0] == "part":
            parts.setdefault(key[1:4], {})[key[4]] = val
        else:
            out[key] = val
    for (view, bench, corner), got in sorted(parts.items()):
        fn = mod.BENCHES[bench]
        sent = len(fn.parts(kit, corner, inp))
        if sorted(got) != list(range(sent)):
            raise FlowError(f"{bench} at {corner} ({view}): parts {sorted(got)} came back, "
                            f"parts 0..{sent - 1} were sent")
        out[("bench", view, bench, corner)] = fn.merge(
            kit, netlist_of(view, corner), corner, run_dir / f"sim_{view}" / bench / corner, inp,
            [got[k] for k in range(sent)])
    return out


def disagreements(xc: Any) -> list[str]:
    """Every disagreement string in a cross-check result (named lists, nested dicts of them; a
    number beside them is information, never a disagreement)."""
    if isinstance(xc, str):
        return [xc]
    if xc is None or isinstance(xc, (int, float)):
        return []
    if isinstance(xc, dict):
        return [m for v in xc.values() for m in disagreements(v)]
    return [m for v in xc for m in disagreements(v)]


def located(xc: Any, path: tuple[str, ...] = ()) -> list[str]:
    """disagreements(xc), each prefixed with the keys that lead to it ("charge/schematic/slow:
    lo (0.3 V): ..."), so a flat list still says which check, view and corner disagrees."""
    if isinstance(xc, str):
        return [f"{'/'.join(path)}: {xc}" if path else xc]
    if xc is None or isinstance(xc, (int, float)):
        return []
    if isinstance(xc, dict):
        return [m for k, v in xc.items() for m in located(v, path + (str(k),))]
    return [m for v in xc for m in located(v, path)]


def _assemble(kit: Kit, inp: Inputs, spec: dict[str, Any], mod: ModuleType,
              res: dict[Hashable, Any], sz: Any) -> dict[str, Any]:
    """Figures, bench detail, fixed seeds and the block's cross-checks from the job results, in
    spec order."""
    plan = bench_plan(spec, mod.CROSSCHECK_BENCHES, block_views(mod))
    figures: dict[str, dict[str, dict[str, float]]] = {v: {} for v in VIEWS}
    detail: dict[str, dict[str, dict[str, Any]]] = {v: {} for v in VIEWS}
    results: dict[tuple[str, str, str], dict[str, Any]] = {}
    for (view, bench), corners in plan.items():
        for corner in corners:
            r = results[(view, bench, corner)] = res[("bench", view, bench, corner)]
            detail[view].setdefault(bench, {})[corner] = _scalars(r)
            for key, row in spec["rows"].items():
                if row.get("bench") == bench and corner in row["corners"] and \
                        view in row.get("views", VIEWS) and not row.get("pending"):
                    figures[view].setdefault(corner, {})[key] = r[key]
    order = list(spec["corners"])
    figures = {v: dict(sorted(f.items(), key=lambda kv: order.index(kv[0])))
               for v, f in figures.items()}
    # a bench with a fixed seed records it; each corner must have its own
    seeds = {bench: {c: d["seed"] for c, d in by_corner.items() if "seed" in d}
             for bench, by_corner in detail["schematic"].items()}
    seeds = {b: s for b, s in seeds.items() if s}
    for bench, s in seeds.items():
        if len(set(s.values())) != len(s):
            raise FlowError(f"{bench} seeds are not distinct between corners: {s}")
    # each cross-check the block declares must have a result wherever its bench ran; one whose
    # bench the run's form leaves out (its rows `forms: [full]`) is listed apart, never a pass
    from glasp.crosscheck import left_out, missing
    from glasp.spec import load_spec

    full_plan = bench_plan(load_spec(inp.block), mod.CROSSCHECK_BENCHES, block_views(mod))
    apart = left_out(mod.CROSSCHECKS, full_plan, plan)
    xc = mod.crosschecks(kit, inp, sz, results)
    xc["missing"] = missing({k: v for k, v in mod.CROSSCHECKS.items() if k not in apart},
                            plan, xc)
    return {"figures": figures, "bench_detail": detail, "crosscheck": xc, "seeds": seeds,
            "crosschecks_out_of_form": {k: f"its bench {b} is not run in the {inp.form} form; "
                                           "make flow runs it" for k, b in apart.items()}}


def bench_netlists(sent: dict[tuple[str, str, str], Path]) -> dict[str, dict[str, dict[str, str]]]:
    """{view: {bench: {corner: netlist}}} of the netlists the run's bench jobs were sent with
    (_plan_jobs' `sent`), sorted: the summary's `bench_netlists`."""
    out: dict[str, dict[str, dict[str, str]]] = {}
    for (view, bench, corner), net in sorted(sent.items()):
        out.setdefault(view, {}).setdefault(bench, {})[corner] = str(net)
    return out


def unmet_keys(rows: list[dict[str, Any]], spec: dict[str, Any]) -> list[str]:
    """The binding rows of `spec` with an entry in `rows` (glasp.spec.check) that does not pass
    or is only an estimate, in spec order: the summary's spec_unmet."""
    return sorted({r["key"] for r in rows if r["binding"] and
                   (r["status"] != "pass" or r.get("estimate"))}, key=list(spec["rows"]).index)


def step_times(times: dict[Any, dict[str, float]]) -> dict[str, dict[str, float]]:
    """Each step's wall and CPU time (s) from run_jobs' `times`, a bench's parts added up under
    "view/bench/corner", every other step under its key's words ("drc", "extract/nominal"),
    the largest CPU time first."""
    out: dict[str, dict[str, float]] = {}
    for key, t in times.items():
        name = "/".join(str(k) for k in (key[1:4] if key[0] in ("bench", "part") else key))
        acc = out.setdefault(name, {"wall_s": 0.0, "cpu_s": 0.0})
        for k in acc:
            acc[k] = round(acc[k] + float(t[k]), 2)
    return dict(sorted(out.items(), key=lambda kv: (-kv[1]["cpu_s"], kv[0])))


def _build(kit: Kit, inp: Inputs, run_dir: Path, jobs: int,
           prints: dict[str, str], times: dict[Any, dict[str, float]] | None = None
           ) -> dict[str, Any]:
    """Every step of the run inside `run_dir`; returns the summary (paths relative to run_dir).
    `prints` are the spec and code fingerprints taken when the run started; each step's time
    goes into `times` (run_jobs)."""
    from glasp.runner import tool_versions
    from glasp.signoff.area import area_um2
    from glasp.signoff.extract import pex_settings
    from glasp.signoff.render import render_png
    from glasp.sizing.files import write_sizing
    from glasp.spec import check, in_form, load_spec

    spec = in_form(load_spec(inp.block), inp.form)
    mod = block_module(inp.block)
    progress(f"{kit.name}/{inp.block}: sizing at {inp.i_ua:g} uA, window {inp.window_v:g} V")
    sz, report = mod.size(kit, inp, run_dir / "sizing")
    write_sizing(run_dir, sz, report)
    if is_behavioural(mod):
        return _build_behavioural(kit, inp, run_dir, jobs, prints, times, spec, mod, sz)
    circ = mod.schematic(kit, sz)
    sim_net = run_dir / f"{circ.name}.spice"
    sim_net.write_text(subckt(kit, circ, "sim"))
    lvs_net = run_dir / f"{circ.name}_lvs.{kit.data['signoff']['lvs'].get('netlist_ext', 'spice')}"
    lvs_net.write_text(subckt(kit, circ, "lvs"))
    drawn = has_layout(mod)
    if not drawn:
        progress(f"{kit.name}/{inp.block}: schematic view only ({LAYOUT_PENDING})")
    gds = mod.write_gds(kit, sz, run_dir / f"{mod.NAME}.gds") if drawn else None
    png = render_png(kit, gds, mod.NAME, run_dir / f"{mod.NAME}.png") if drawn else None
    # the copy the extraction reads: the same layout with the nets its benches probe inside the
    # block named (PROBE_NETS, plain net names: no pin, so the sign-off GDS stays without them)
    pex_gds = (mod.write_gds(kit, sz, run_dir / f"{mod.NAME}_pex.gds", probes=True)
               if drawn and getattr(mod, "PROBE_NETS", ()) else gds)
    variants = variant_circuits(mod, circ)
    write_variant_netlists(kit, variants, run_dir)
    vlay = variant_layouts(kit, mod, variants, run_dir) if drawn else {}
    sent: dict[tuple[str, str, str], Path] = {}
    todo, follow = _plan_jobs(kit, inp, spec, mod, run_dir, gds, circ, sim_net, pex_gds,
                              sent, {n: (*vlay[n], variants[n]) for n in vlay})
    res = run_jobs(todo, jobs, follow, times)
    rc_of = {c: str(v["rc"]) for c, v in spec["corners"].items()}
    res = merge_parts(kit, inp, mod, run_dir, res, lambda view, corner: sim_net
                      if view == "schematic" else res[("extract", rc_of[corner])])
    results: list[SignoffResult] = [*res[("drc",)], res[("lvs",)], res[("rings",)]] if drawn else []
    out = _assemble(kit, inp, spec, mod, res, sz)
    # every block carries the area model's estimate; a drawn block's beside its drawn area
    estimate = mod.area_estimate(kit, sz)
    if drawn:
        area, area_kl = area_um2(kit, gds, mod.NAME)
        out["crosscheck"]["area"] = area_crosscheck(area, area_kl)
        if vlay:
            out["crosscheck"]["variants_lvs"] = variants_disagreements(res[("variants_lvs",)])
        vs = area_vs_drawn(inp.block, float(estimate["area_um2"]), area)
        estimate = {**estimate, "vs_drawn": vs}
    else:
        area, area_kl = float(estimate["area_um2"]), None
    # every row of the block's spec, those the run's form left out as not measured (OUT_OF_FORM)
    whole = load_spec(inp.block)
    rows = check(out["figures"], kit, whole, area_um2=area, layout_drawn=drawn, form=inp.form)
    unmet = unmet_keys(rows, whole)
    xc_bad = located(out["crosscheck"])
    signed = all(r.passed for r in results) and not out["crosscheck"].get("area")
    extracted = {k[1]: p for k, p in res.items() if k[0] == "extract"}
    summary = {
        "kit": kit.name, "block": inp.block, "inputs": inp.to_json(),
        "fingerprints": prints,
        "drc": {f"{r.tool}:{Path(r.deck).name}": r.errors for r in results if r.step == "drc"},
        "lvs": next(({"tool": r.tool, "verdict": "match" if r.passed else "mismatch",
                      "errors": r.errors} for r in results if r.step == "lvs"), None),
        "rings": next((r.errors for r in results if r.step == "rings"), None),
        "area_um2": area, "area_klayout_um2": area_kl,
        "netlists": {"schematic": str(sim_net), "lvs": str(lvs_net),
                     "extracted": {rc: str(p) for rc, p in extracted.items()}},
        "extraction": {"corner_rc": {c: str(v["rc"]) for c, v in spec["corners"].items()},
                       "settings": {rc: pex_settings(p) for rc, p in extracted.items()}},
        "bench_netlists": bench_netlists(sent),
        "variants": {n: {"netlist": str(run_dir / "variants" / f"{n}.spice"),
                         **({"gds": str(vlay[n][0]),
                             "lvs": "match" if res[("variants_lvs",)][n].passed else "mismatch",
                             "lvs_errors": res[("variants_lvs",)][n].errors} if n in vlay else {})}
                     for n in variants},
        "gds": str(gds) if drawn else None, "png": str(png) if drawn else None,
        "sizes": sz.to_json(), **out,
        "layout": {"drawn": True} if drawn else {"drawn": False, "reason": LAYOUT_PENDING},
        "signoff": [r.to_json() for r in results],
        "spec": rows, "spec_unmet": unmet,
        # sign-off is DRC, LVS, the ring check and the area cross-check of a drawn layout; a
        # block without one has nothing signed off (state NOT_SIGNED, passed False)
        "signoff_state": (PASSED if signed else FAILED) if drawn else NOT_SIGNED,
        "signoff_passed": bool(drawn and signed),
        "crosschecks_agree": not xc_bad, "crosscheck_disagreements": xc_bad,
        "tool_versions": tool_versions(),
    }
    summary["area_estimate"] = estimate
    return relative(summary, run_dir)


def _build_behavioural(kit: Kit, inp: Inputs, run_dir: Path, jobs: int, prints: dict[str, str],
                       times: dict[Any, dict[str, float]] | None, spec: dict[str, Any],
                       mod: ModuleType, sz: Any) -> dict[str, Any]:
    """_build for a behavioural block (glasp.cells.is_behavioural): its netlist, its schematic
    benches, its rows and cross-checks; no layout, sign-off or area."""
    from glasp.runner import tool_versions
    from glasp.spec import check, load_spec

    net = run_dir / f"{mod.NAME}.spice"
    net.write_text(mod.netlist(kit, sz))
    progress(f"{kit.name}/{inp.block}: behavioural block, schematic view only")
    sent: dict[tuple[str, str, str], Path] = {}
    todo, follow = _plan_jobs(kit, inp, spec, mod, run_dir, None,  # type: ignore[arg-type]
                              None, net, sent)
    res = run_jobs(todo, jobs, follow, times)
    res = merge_parts(kit, inp, mod, run_dir, res, lambda view, corner: net)
    out = _assemble(kit, inp, spec, mod, res, sz)
    whole = load_spec(inp.block)
    rows = check(out["figures"], kit, whole, area_um2=None, layout_drawn=False, form=inp.form)
    unmet = unmet_keys(rows, whole)
    xc_bad = located(out["crosscheck"])
    summary = {
        "kit": kit.name, "block": inp.block, "inputs": inp.to_json(), "fingerprints": prints,
        "drc": {}, "lvs": None, "rings": None, "area_um2": None, "area_klayout_um2": None,
        "netlists": {"schematic": str(net), "lvs": None, "extracted": {}},
        "extraction": {}, "bench_netlists": bench_netlists(sent), "gds": None, "png": None,
        "sizes": sz.to_json(), **out,
        "layout": {"drawn": False, "behavioural": True, "reason": BEHAVIOURAL_NOTE},
        "signoff": [], "spec": rows, "spec_unmet": unmet,
        "signoff_state": NOT_APPLICABLE, "signoff_passed": False,
        "crosschecks_agree": not xc_bad, "crosscheck_disagreements": xc_bad,
        "tool_versions": tool_versions(), "area_estimate": None,
    }
    return relative(summary, run_dir)


def run_flow(kit_name: str, block: str, out: Path | None = None, i_ua: float = 100.0,
             window_v: float | None = None, l_nm: int | None = None,
             jobs: int | None = None, mc_runs: int | None = None,
             form: str = "full") -> dict[str, Any]:
    """Run the whole flow for one kit and block; return the summary (also in summary.json).

    `i_ua` (uA) and `window_v` (V from each rail; default the kit's) reach the sizing and every
    bench; `l_nm` forces a length (nm) as the block reads it; `form` names the corners and rows
    the run measures (spec/corners.yaml `forms`: `full`, or CI's `short`). Bad inputs raise
    before anything
    is written. The run is built beside the target and moved into place when it is complete and
    its layout sign-off did not fail (passed, or not run for a block without a layout); a run
    whose sign-off failed stays in `<target>.failed` and returns its summary with signoff_state
    FAILED; an error raises FlowError. Cross-checks that disagree do not hold a run back: the
    summary lists them (`crosscheck_disagreements`) and `glasp check` puts them in the unmet list.
    """
    t0 = time.monotonic()
    kit = load_kit(kit_name)
    target = (out or Path("runs") / kit.name / block).resolve()
    if target.exists() and not target.is_dir():
        raise FlowError(f"--out {target} is an existing file, not a run folder")
    inp = resolve_inputs(kit, block, i_ua, window_v, l_nm,
                         MC_LONG_RUNS if mc_runs is None else mc_runs, form)
    jobs = jobs or default_jobs()
    fresh, failed = run_folders(target)
    for stale in (fresh, failed):
        if stale.exists():
            shutil.rmtree(stale)
    fresh.mkdir(parents=True)
    times: dict[Any, dict[str, float]] = {}
    try:
        summary = _build(kit, inp, fresh, jobs, fingerprints(block), times)
    except Exception as exc:
        fresh.rename(failed)
        raise FlowError(f"{kit.name}/{block} failed: {exc}".splitlines()[0] +
                        f"; this run is in {failed}; the last good run in {target} is untouched") from exc
    (fresh / "summary.json").write_text(json.dumps(summary, indent=2, sort_keys=True) + "\n")
    wall = round(time.monotonic() - t0, 1)
    (fresh / "timing.json").write_text(json.dumps(
        {"wall_s": wall, "jobs": jobs, "steps": step_times(times)}, indent=1) + "\n")
    # a complete run replaces the last one unless its layout sign-off failed; cross-checks that
    # disagree are in its summary and in `glasp check`'s unmet list, and the exit status is 1
    if summary["signoff_state"] != FAILED:
        old = target.with_name(target.name + ".old")
        if target.exists():
            target.rename(old)
        fresh.rename(target)
        shutil.rmtree(old, ignore_errors=True)
        where = target
    else:
        fresh.rename(failed)
        where = failed
    n = len(summary["spec_unmet"])
    progress(f"{kit.name}/{block}: done in {wall} s with {jobs} workers, in {where}")
    verdict = {PASSED: "PASS", FAILED: "FAIL", NOT_APPLICABLE: "not applicable (behavioural)"
               }.get(summary["signoff_state"], f"not run ({LAYOUT_PENDING})")
    nx = len(summary["crosscheck_disagreements"])
    xc = "agree" if not nx else f"DISAGREE ({nx})"
    print(f"{kit.name}/{block}: sign-off {verdict}; cross-checks {xc}; "
          f"spec: {n} binding row{'s' if n != 1 else ''} unmet (see glasp check)", flush=True)
    return summary
