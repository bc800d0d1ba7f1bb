"""Command line: glasp flow | signoff | check | faults.

Exit codes: 0 pass, 1 a gate failed (sign-off, a planted fault missed), 2 bad input or a run that
could not finish (one line on stderr, `glasp: ...`).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path
from types import ModuleType

from glasp.benches.ngspice import BenchError
from glasp.cells import BLOCKS, LAYOUT_PENDING, NoBlockError
from glasp.flow import FlowError
from glasp.kits import Kit, NoKitError, load_kit
from glasp.runner import ToolMissing
from glasp.signoff.area import GdsError
from glasp.signoff.lvs import Reference
from glasp.sizing import SizingError
from glasp.spec import RunsError, SpecError

# Errors that are the user's input or a run that could not finish: one line, exit 2 (SpecError:
# a garbled spec file, e.g. a corner paired with an RC name no kit maps).
USER_ERRORS = (NoKitError, NoBlockError, SizingError, BenchError, GdsError, RunsError, FlowError,
               SpecError, ToolMissing, OSError)


class UsageError(ValueError):
    """A command-line value that cannot be used."""


def _out_dir(path: str | None, default: Path) -> Path:
    """The run folder to write into; UsageError when it is an existing regular file."""
    out = Path(path) if path else default
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out {out} is an existing file, not a folder")
    return out


def _cmd_flow(args: argparse.Namespace) -> int:
    from glasp.flow import run_flow

    summary = run_flow(args.kit, args.block, Path(args.out) if args.out else None, i_ua=args.i_ua,
                       window_v=args.window_v, l_nm=args.l_nm, jobs=args.jobs,
                       mc_runs=args.mc_runs, form=args.form)
    # 0: the run completed, its layout sign-off did not fail (passed, or not run for a block
    # without a layout: the printed line says which) and its cross-checks agree
    from glasp.flow import FAILED

    return 0 if summary["signoff_state"] != FAILED and summary["crosschecks_agree"] else 1


def _reference(args: argparse.Namespace, kit: Kit, mod: ModuleType, top: str) -> Reference:
    """The LVS reference: --netlist (with `.subckt top`), else --sizing, else the block's
    default sizes."""
    from glasp.signoff.lvs import reference_netlist

    if args.netlist:
        path = Path(args.netlist)
        if not path.is_file() or path.stat().st_size == 0:
            raise UsageError(f"--netlist {path}: no such file, or empty")
        try:
            reference_netlist(kit, path, top)
        except ValueError as exc:
            raise UsageError(f"--netlist {exc}") from exc
        return path.resolve()
    if args.sizing:
        path = Path(args.sizing)
        if not path.is_file():
            raise UsageError(f"--sizing {path}: no such file")
        return mod.schematic(kit, mod.load_sizes(json.loads(path.read_text())))
    return mod.schematic(kit, mod.default_sizes(kit))


def _cmd_signoff(args: argparse.Namespace) -> int:
    from glasp.cells import block_module, has_layout
    from glasp.flow import area_crosscheck
    from glasp.signoff.area import area_um2, check_gds
    from glasp.signoff.drc import run_drc
    from glasp.signoff.lvs import run_lvs
    from glasp.signoff.rings import check_rings

    kit = load_kit(args.kit)
    mod = block_module(args.block)
    if not has_layout(mod):
        raise UsageError(f"block {args.block} has no sign-off: {LAYOUT_PENDING}")
    top = args.top or mod.NAME
    gds = Path(args.gds).resolve()
    check_gds(gds, top)
    ref = _reference(args, kit, mod, top)
    run_dir = _out_dir(args.out, Path("runs") / kit.name / args.block / "signoff").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    results = run_drc(kit, gds, top, run_dir / "drc")
    results.append(run_lvs(kit, gds, top, ref, run_dir / "lvs", pins=mod.PINS))   # interface order
    results.append(check_rings(kit, gds, top))
    for r in results:
        why = f"  cause: {r.cause}" if r.cause else ""
        print(f"{r.step:6s} {r.tool:8s} {Path(r.deck).name:28s} errors={r.errors:<5d} "
              f"{'PASS' if r.passed else 'FAIL'}  ({r.report}){why}")
    area, area_kl = area_um2(kit, gds, top)
    bad_area = area_crosscheck(area, area_kl)
    print(f"area   {area:.1f} um2 (KLayout bounding box {area_kl:.1f} um2)"
          f"{'  FAIL: ' + bad_area[0] if bad_area else ''}")
    return 0 if all(r.passed for r in results) and not bad_area else 1


def _cmd_check(args: argparse.Namespace) -> int:
    from glasp.requirements import evaluate, load_requirements
    from glasp.spec import SpecError, load_runs, print_report

    # the requirement first: a missing or garbled spec/requirements.yaml (or block spec) stops
    # here, before any list is printed (an empty list must mean every entry is satisfied)
    try:
        reqs = load_requirements()
        summaries, not_run = load_runs(Path(args.runs))
        decided = evaluate(reqs, Path(args.runs), summaries)
        print_report(summaries, not_run, requirements=decided)   # prints once all is loaded
    except SpecError as exc:
        raise UsageError(str(exc)) from exc
    return 0


def _cmd_faults(args: argparse.Namespace) -> int:
    from glasp.cells import block_module, has_layout
    from glasp.faults import layout_note, print_campaign, run_campaign

    rows = run_campaign(args.kit, args.block,
                        _out_dir(args.out, Path("runs") / args.kit / "faults" / args.block))
    print_campaign(rows)
    if not has_layout(block_module(args.block)):
        print(layout_note(load_kit(args.kit).name, args.block))
    return 0 if all(r["caught"] for r in rows) else 1


def _jobs(text: str) -> int:
    n = int(text)
    if n < 1:
        raise argparse.ArgumentTypeError(f"-j takes a positive number of workers, got {n}")
    return n


def parser() -> argparse.ArgumentParser:
    """The argument parser."""
    p = argparse.ArgumentParser(prog="glasp", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("flow", help="size, netlist, simulate, lay out, sign off, extract")
    f.add_argument("--kit", required=True)
    f.add_argument("--block", default=BLOCKS[0], help=f"one of {', '.join(BLOCKS)} "
                   f"(default {BLOCKS[0]})")
    f.add_argument("--out", help="run folder (default runs/KIT/BLOCK)")
    f.add_argument("--i-ua", type=float, default=100.0, help="pump current in uA (default 100)")
    f.add_argument("--window-v", type=float, help="output window in V from either rail "
                   "(default the kit's, 0.3)")
    f.add_argument("--l-nm", type=int, help="force one mirror length in nm (default: from the "
                   "mismatch target)")
    f.add_argument("--mc-runs", type=int, help="samples of the long Monte Carlo bench "
                   "(default 200; blocks without one ignore it)")
    f.add_argument("--form", default="full", help="the corners and rows to run: full (every "
                   "corner and row, default) or short (CI's: typical, slow and fast, no long Monte "
                   "Carlo; spec/corners.yaml `forms`)")
    f.add_argument("-j", "--jobs", type=_jobs, help="worker processes for the independent "
                   "benches and sign-off steps (default: the cores this process may use, at most 8)")
    f.set_defaults(func=_cmd_flow)
    s = sub.add_parser("signoff", help="DRC, LVS and own checks on a given GDS")
    s.add_argument("--kit", required=True)
    s.add_argument("--block", default=BLOCKS[0], help=f"one of {', '.join(BLOCKS)} "
                   f"(default {BLOCKS[0]}): its default sizes and name")
    s.add_argument("--gds", required=True)
    s.add_argument("--top", help="top cell name in the GDS (default: the block's name)")
    s.add_argument("--netlist", help="LVS reference netlist (.subckt named like the top cell)")
    s.add_argument("--sizing", help="sizing.json the LVS reference is built from "
                   "(default: the block's default sizes)")
    s.add_argument("--out", help="folder for the reports (default runs/KIT/BLOCK/signoff)")
    s.set_defaults(func=_cmd_signoff)
    c = sub.add_parser("check", help="print the spec table and the unmet list")
    c.add_argument("--runs", default="runs", help="folder holding KIT/BLOCK/summary.json")
    c.set_defaults(func=_cmd_check)
    q = sub.add_parser("faults", help="planted-fault campaign: every fault must fail its gate")
    q.add_argument("--kit", required=True)
    q.add_argument("--block", default=BLOCKS[0], help=f"one of {', '.join(BLOCKS)} "
                   f"(default {BLOCKS[0]})")
    q.add_argument("--out", help="run folder (default runs/KIT/faults/BLOCK)")
    q.set_defaults(func=_cmd_faults)
    return p


def main(argv: list[str] | None = None) -> int:
    """Entry point; returns the exit code."""
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except (UsageError, *USER_ERRORS) as exc:
        print(f"glasp: {str(exc).splitlines()[0] if str(exc) else type(exc).__name__}",
              file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
