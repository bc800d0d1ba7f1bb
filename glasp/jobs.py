"""Independent flow steps (a bench at one corner and view, a DRC deck, LVS, an extraction) run in
worker processes, each in its own run folder with one ngspice thread.

Results are keyed, never ordered by completion, so what the flow assembles from them is the same
whatever the number of workers. With one worker the jobs run in this process, in list order.
"""
from __future__ import annotations

import multiprocessing
import os
import resource
import time
from concurrent.futures import FIRST_COMPLETED, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from typing import Any, Callable, Hashable

MAX_JOBS = 8


@dataclass(frozen=True)
class Job:
    """One step: `func(*args)` in a worker; its result is filed under `key`."""

    key: Hashable
    func: Callable[..., Any]
    args: tuple = field(default_factory=tuple)

    def run(self) -> Any:
        """Run the step here."""
        return self.func(*self.args)


Follow = Callable[[Hashable, Any], list[Job]]


@dataclass(frozen=True)
class Chunked:
    """A bench whose work splits into independent parts (e.g. Monte Carlo samples, each with
    its own fixed seed): the flow runs each part as a job of its own, in its own folder, and
    merges the parts' results in part order, so the result is the same for any worker count.

    parts(kit, corner, inp) -> [part]: what each part does (plain, picklable data)
    run_part(kit, netlist, corner, run_dir, inp, part) -> part result
    merge(kit, netlist, corner, run_dir, inp, [part result]) -> the bench's result dict
    Called like a plain bench, it runs every part here, one after the other, in `run_dir`.
    """

    parts: Callable[..., list[Any]]
    run_part: Callable[..., Any]
    merge: Callable[..., dict[str, Any]]

    def part_dir(self, run_dir: Any, k: int) -> Any:
        """The folder of part `k` inside the bench's `run_dir`."""
        return run_dir / f"part{k:02d}"

    def __call__(self, kit: Any, netlist: Any, corner: str, run_dir: Any, inp: Any) -> dict[str, Any]:
        got = [self.run_part(kit, netlist, corner, self.part_dir(run_dir, k), inp, part)
               for k, part in enumerate(self.parts(kit, corner, inp))]
        return self.merge(kit, netlist, corner, run_dir, inp, got)


def timed(func: Callable[..., Any], *args: Any) -> tuple[Any, dict[str, float]]:
    """`func(*args)` and what it took where it ran: {"wall_s", "cpu_s"} (this process's CPU
    time and that of the child processes it waited for, ngspice's)."""
    def cpu() -> float:
        own, kids = resource.getrusage(resource.RUSAGE_SELF), \
            resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime

    t0, c0 = time.monotonic(), cpu()
    out = func(*args)
    return out, {"wall_s": round(time.monotonic() - t0, 2), "cpu_s": round(cpu() - c0, 2)}


def default_jobs() -> int:
    """Worker count: the cores this process may use, capped at MAX_JOBS."""
    return max(1, min(MAX_JOBS, len(os.sched_getaffinity(0))))


def run_jobs(jobs: list[Job], n: int, follow: Follow | None = None,
             times: dict[Hashable, dict[str, float]] | None = None) -> dict[Hashable, Any]:
    """Run `jobs` in `n` workers; `follow(key, result)` may add jobs once a job is done. When
    `times` is given, each job's wall and CPU time (timed) go into it under the job's key.

    The first job that raises stops the run: pending jobs are cancelled and the error is raised.
    """
    results: dict[Hashable, Any] = {}
    took = times if times is not None else {}
    if n <= 1:
        queue = list(jobs)
        while queue:
            job = queue.pop(0)
            results[job.key], took[job.key] = timed(job.func, *job.args)
            queue += follow(job.key, results[job.key]) if follow else []
        return results
    pool = ProcessPoolExecutor(max_workers=n, mp_context=multiprocessing.get_context("fork"))
    try:
        pending: dict[Future, Job] = {pool.submit(timed, j.func, *j.args): j for j in jobs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for fut in sorted(done, key=lambda f: str(pending[f].key)):
                job = pending.pop(fut)
                results[job.key], took[job.key] = fut.result()
                for nxt in follow(job.key, results[job.key]) if follow else []:
                    pending[pool.submit(timed, nxt.func, *nxt.args)] = nxt
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results
