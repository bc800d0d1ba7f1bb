"""Independent benches in worker processes: the same results whatever the worker count, and the
first failure stops the run."""
from __future__ import annotations

import json

import pytest

from glasp.cells import cp_core
from glasp.circuit import subckt
from glasp.flow import Inputs, bench_job
from glasp.jobs import Job, default_jobs, run_jobs
from glasp.kits import load_kit

from conftest import RUNS

OUT = RUNS / "jobs"
INP = Inputs("sg13g2", "cp_core", 100.0, 0.3, None)


def _jobs(tag: str) -> list[Job]:
    kit = load_kit("sg13g2")
    net = OUT / tag / "cp_core.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(subckt(kit, cp_core.schematic(kit, cp_core.default_sizes(kit)), "sim"))
    out = []
    for corner in ("typical", "fast"):       # two corners show the order does not matter
        for bench in ("dc", "mc"):
            out.append(Job((bench, corner), bench_job,
                           (kit, "cp_core", bench, net, corner, OUT / tag / bench / corner, INP)))
    return out


def _text(results: dict) -> str:
    """Results as text, with the run folder's own name taken out."""
    return json.dumps({str(k): v for k, v in sorted(results.items())}, sort_keys=True)


def test_results_identical_whatever_the_worker_count():
    one = run_jobs(_jobs("j1"), 1)
    three = run_jobs(_jobs("j3"), 3)
    assert list(one) != [] and set(one) == set(three)
    assert _text(one).replace("/j1/", "/jX/") == _text(three).replace("/j3/", "/jX/")


def _boom(x: int) -> int:
    if x == 3:
        raise ValueError("job 3 failed")
    return x


@pytest.mark.parametrize("n", [1, 2])
def test_first_failure_stops_the_run(n):
    with pytest.raises(ValueError, match="job 3 failed"):
        run_jobs([Job(i, _boom, (i,)) for i in range(6)], n)


def test_follow_up_jobs_and_default_worker_count():
    got = run_jobs([Job(0, _boom, (0,))], 2, follow=lambda k, r: [Job(k + 10, _boom, (r + 1,))]
                   if k == 0 else [])
    assert got == {0: 0, 10: 1}
    assert 1 <= default_jobs() <= 8


def _spin(n: int) -> int:
    """CPU work that grows with n (a sum over n million terms), and a child process's."""
    import subprocess
    import sys

    subprocess.run([sys.executable, "-c", f"sum(range({n} * 10 ** 6))"], check=True)
    return n


@pytest.mark.parametrize("n", [1, 2])
def test_each_job_s_time_is_recorded_where_it_ran(n):
    """run_jobs' `times`: every job's wall and CPU time, the child process's CPU included (a
    job ten times the work of another takes more CPU, in either order of submission)."""
    from glasp.flow import step_times

    for order in ((1, 10), (10, 1)):
        times: dict = {}
        got = run_jobs([Job(("bench", "schematic", "mc", f"c{k}"), _spin, (k,)) for k in order],
                       n, times=times)
        assert set(got) == set(times)
        small, big = (times[("bench", "schematic", "mc", f"c{k}")]["cpu_s"] for k in (1, 10))
        assert big > small > 0 and big > 2 * small, times
        steps = step_times(times)
        assert list(steps) == ["schematic/mc/c10", "schematic/mc/c1"], steps


def test_step_times_add_a_bench_s_parts():
    from glasp.flow import step_times

    times = {("part", "schematic", "mc", "slow", 0): {"wall_s": 1.0, "cpu_s": 2.0},
             ("part", "schematic", "mc", "slow", 1): {"wall_s": 3.0, "cpu_s": 4.0},
             ("bench", "schematic", "dc", "slow"): {"wall_s": 5.0, "cpu_s": 5.5},
             ("drc",): {"wall_s": 0.5, "cpu_s": 0.5}}
    assert step_times(times) == {"schematic/mc/slow": {"wall_s": 4.0, "cpu_s": 6.0},
                                 "schematic/dc/slow": {"wall_s": 5.0, "cpu_s": 5.5},
                                 "drc": {"wall_s": 0.5, "cpu_s": 0.5}}
