"""Listed misses: a test case that fails today stays in the suite as a listed miss.

`listed_miss` records the case (what it asks, the evidence it got) as one JSON file under
RUNS/misses/; the test itself then passes, so CI does not fail on it, and `glasp check --runs
runs/test` (run by `make test`) puts every recorded miss into the ONE unmet list
(glasp.spec.load_misses). conftest.py empties the folder when a test session starts, so a miss
that is fixed drops out of the list. A miss never replaces the assertion: the test keeps the
check and records it only when it fails.
"""
from __future__ import annotations

import json
import re

from conftest import RUNS

MISSES = RUNS / "misses"


def listed_miss(test: str, what: str, evidence: str) -> None:
    """Record that test case `test` does not hold today: `what` it asks, `evidence` it got."""
    MISSES.mkdir(parents=True, exist_ok=True)
    name = re.sub(r"[^A-Za-z0-9_.-]+", "_", test).strip("_") or "miss"
    tmp = MISSES / f".{name}.json.tmp"
    tmp.write_text(json.dumps({"test": test, "what": what, "evidence": evidence}, indent=1) + "\n")
    tmp.replace(MISSES / f"{name}.json")


def check_or_list(test: str, ok: bool, what: str, evidence: str) -> bool:
    """`ok`, and when it is False the case is recorded as a listed miss (the test goes on)."""
    if not ok:
        listed_miss(test, what, evidence)
    return ok
