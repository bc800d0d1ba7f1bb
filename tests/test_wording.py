"""Words in the tests: each test file says what computes its expectations (the program, the
formula, the values stated), read here as text; no tool runs here."""
from __future__ import annotations

from pathlib import Path

TESTS = Path(__file__).resolve().parent


def test_no_test_says_a_case_was_worked_by_hand():
    hits = [f"{p.name}:{n}" for p in sorted(TESTS.glob("*.py")) if p.name != Path(__file__).name
            for n, line in enumerate(p.read_text().splitlines(), 1)
            if "worked by hand" in line.lower()]
    assert not hits, hits
