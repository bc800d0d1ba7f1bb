"""The regulated pump's primed Monte Carlo split over worker processes (ngspice, SG13G2, a few
samples): each sample runs at its own fixed seed, so the figures are the same to the last digit
whatever the split and the worker count; and two seeds give two draws (the seed reaches the
simulator)."""
from __future__ import annotations

import json

import pytest

from glasp.benches.mc import primed_merge, primed_part, sample_parts
from glasp.cells import cp
from glasp.circuit import subckt
from glasp.jobs import Job, run_jobs
from glasp.kits import load_kit

from conftest import RUNS

OUT = RUNS / "mc_split"
KIT = "sg13g2"
RUNS_N = 2
SEED = 4242
pytestmark = pytest.mark.xdist_group("mc_split")


def _netlist():
    kit = load_kit(KIT)
    net = OUT / "cp.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(subckt(kit, cp.schematic(kit, cp.default_sizes(kit)), "sim"))
    return kit, net


def _figures(tag: str, size: int, workers: int, seed: int = SEED) -> dict:
    """The Monte Carlo's record (without its part count and netlist path) from RUNS_N samples in
    parts of `size`, run in `workers` processes."""
    kit, net = _netlist()
    jobs = [Job(k, _part, (kit, net, OUT / tag / f"part{k}", ab, seed))
            for k, ab in enumerate(sample_parts(RUNS_N, size))]
    got = run_jobs(jobs, workers)
    r = primed_merge(kit, net, "typical", [got[k] for k in sorted(got)], runs=RUNS_N, seed=seed,
                     window_v=kit.window_v)
    return {k: v for k, v in r.items() if k not in ("parts", "netlist")}


def _part(kit, net, run_dir, samples, seed):
    """One part in a worker (primed_part takes its samples and seed as keywords)."""
    return primed_part(kit, net, "typical", run_dir, top=cp.NAME, samples=samples, seed=seed,
                       window_v=kit.window_v)


def test_the_same_figures_whatever_the_split_and_the_workers():
    one = _figures("whole", RUNS_N, 1)
    split = _figures("split", 1, 2)
    assert json.dumps(one, sort_keys=True) == json.dumps(split, sort_keys=True)
    assert len(one["mismatch_mid_pct"]) == RUNS_N and one["mc_3sigma_pct"] > 0
    # two samples at two seeds: two different draws
    assert one["mismatch_mid_pct"][0] != one["mismatch_mid_pct"][1]
