"""Command line: glasp flow | signoff | check | faults."""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from glasp.kits import NoKitError, load_kit
from glasp.sizing.cp_core import SizingError


def _cmd_flow(args: argparse.Namespace) -> int:
    from glasp.flow import run_flow

    summary = run_flow(args.kit, args.block, Path(args.out) if args.out else None,
                       i_ua=args.i_ua, window_v=args.window_v, l_nm=args.l_nm)
    return 0 if summary["passed"] else 1


def _cmd_signoff(args: argparse.Namespace) -> int:
    from glasp.flow import block_module, signoff
    from glasp.signoff.area import area_um2
    from glasp.sizing.cp_core import load_sizing

    kit = load_kit(args.kit)
    mod = block_module(args.block)
    run_dir = Path(args.out or Path("runs") / kit.name / args.block / "signoff").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    sizing = Path(args.sizing) if args.sizing else Path("runs") / kit.name / args.block / "sizing.json"
    sz = load_sizing(sizing)
    circ = mod.schematic(kit, sz)
    results = signoff(kit, Path(args.gds).resolve(), args.block, circ, run_dir)
    for r in results:
        print(f"{r.step:6s} {r.tool:8s} {Path(r.deck).name:28s} errors={r.errors:<5d} "
              f"{'PASS' if r.passed else 'FAIL'}  ({r.report})")
    area, area_kl = area_um2(kit, Path(args.gds), args.block)
    print(f"area   {area:.1f} um2 (KLayout bounding box {area_kl:.1f} um2)")
    return 0 if all(r.passed for r in results) else 1


def _cmd_check(args: argparse.Namespace) -> int:
    from glasp.spec import load_spec, print_report

    summaries = []
    for path in sorted(Path(args.runs).glob("*/*/summary.json")):
        summaries.append(json.loads(path.read_text()))
    print_report(load_spec(), summaries)
    return 0


def _cmd_faults(args: argparse.Namespace) -> int:
    from glasp.faults import print_campaign, run_campaign

    rows = run_campaign(args.kit, Path(args.out) if args.out else None)
    print_campaign(rows)
    return 0 if all(r["caught"] for r in rows) else 1


def parser() -> argparse.ArgumentParser:
    """The argument parser."""
    p = argparse.ArgumentParser(prog="glasp", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("flow", help="size, netlist, simulate, lay out, sign off, extract")
    f.add_argument("--kit", required=True)
    f.add_argument("--block", default="cp_core")
    f.add_argument("--out", help="run folder (default runs/KIT/BLOCK)")
    f.add_argument("--i-ua", type=float, default=100.0, help="pump current in uA (default 100)")
    f.add_argument("--window-v", type=float, help="output window in V from either rail "
                   "(default the kit's, 0.3)")
    f.add_argument("--l-nm", type=int, help="force one mirror length in nm (default: from the "
                   "mismatch target)")
    f.set_defaults(func=_cmd_flow)
    s = sub.add_parser("signoff", help="DRC, LVS and own checks on a given GDS")
    s.add_argument("--kit", required=True)
    s.add_argument("--block", default="cp_core")
    s.add_argument("--gds", required=True)
    s.add_argument("--sizing", help="sizing.json the schematic is built from "
                   "(default runs/KIT/BLOCK/sizing.json)")
    s.add_argument("--out", help="run folder for the reports")
    s.set_defaults(func=_cmd_signoff)
    c = sub.add_parser("check", help="print the spec table and the unmet list")
    c.add_argument("--runs", default="runs", help="folder holding KIT/BLOCK/summary.json")
    c.set_defaults(func=_cmd_check)
    q = sub.add_parser("faults", help="planted-fault campaign: every fault must fail its gate")
    q.add_argument("--kit", required=True)
    q.add_argument("--out", help="run folder (default runs/KIT/faults)")
    q.set_defaults(func=_cmd_faults)
    return p


def main(argv: list[str] | None = None) -> int:
    """Entry point; returns the exit code."""
    args = parser().parse_args(argv)
    try:
        return args.func(args)
    except (NoKitError, SizingError) as exc:
        print(f"glasp: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
