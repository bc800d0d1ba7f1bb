"""Listed misses: a test case that fails today stays in the suite as a listed miss.

`listed_miss` records the case (what it asks, the evidence it got) as one JSON file under
RUNS/misses/; the test itself then passes, so CI does not fail on it, and `glasp check --runs
runs/test` (run by `make test`) puts every recorded miss into the ONE unmet list
(glasp.spec.load_misses, which refuses a file that is not a miss). conftest.py empties the
folder when a test session starts, so a miss that is fixed drops out of the list. A miss never
replaces the assertion: the test keeps the check and records it only when it fails.
"""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from conftest import RUNS

MISSES = RUNS / "misses"


def miss_path(test: str, folder: Path = MISSES) -> Path:
    """The file of test case `test`'s miss: its name made file-safe plus the first 12 hex digits
    of the SHA-256 of `test`, so two cases whose names read alike once made file-safe
    (`a/b`, `a_b`) keep a file each."""
    name = re.sub(r"[^A-Za-z0-9_.-]+", "_", test).strip("_.") or "miss"
    return folder / f"{name}.{hashlib.sha256(test.encode()).hexdigest()[:12]}.json"


def listed_miss(test: str, what: str, evidence: str, folder: Path = MISSES) -> Path:
    """Record that test case `test` does not hold today: `what` it asks, `evidence` it got (one
    file under `folder`, written whole: a temporary file renamed)."""
    if not all(isinstance(x, str) and x.strip() for x in (test, what, evidence)):
        raise ValueError(f"a listed miss needs a test, what it asks and evidence: {test!r}, "
                         f"{what!r}, {evidence!r}")
    path = miss_path(test, folder)
    folder.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps({"test": test, "what": what, "evidence": evidence}, indent=1) + "\n")
    tmp.replace(path)
    return path


def check_or_list(test: str, ok: bool, what: str, evidence: str) -> bool:
    """`ok`, and when it is False the case is recorded as a listed miss (the test goes on)."""
    if not ok:
        listed_miss(test, what, evidence)
    return ok
