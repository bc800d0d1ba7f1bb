"""cp_core's snapshots (tests/cases/cp_core_snapshot_<kit>.json, compared with the flow by
tests/test_flow.py) hold the project's own flow output, re-taken from that output each time a
stated change moved a figure. Each file must say so: a regression snapshot, not an independent
figure. No flow or simulator runs here."""
from __future__ import annotations

import json

import pytest

from conftest import CASES, KITS


@pytest.mark.parametrize("kit", KITS)
def test_cp_core_snapshot_says_it_is_a_regression_snapshot(kit):
    snap = json.loads((CASES / f"cp_core_snapshot_{kit}.json").read_text())
    assert snap.get("kind") == "regression snapshot", sorted(snap)
    text = snap.get("what_it_is", "")
    assert "project's own flow output" in text and "not an independent figure" in text, text
