"""Every flow input reaches every bench: a flow at 50 uA measures currents near 50 uA."""
from __future__ import annotations

import pytest

from glasp.cli import main

from conftest import RUNS

I_UA = 50.0


@pytest.mark.xdist_group("flow_50ua")
def test_flow_at_50_ua_measures_50_ua(capsys):
    out = RUNS / "sg13g2_50ua" / "cp_core"
    # CI's short form (its corners are where the current is checked below)
    rc = main(["flow", "--kit", "sg13g2", "--block", "cp_core", "--out", str(out), "--i-ua",
               f"{I_UA:g}", "--form", "short"])
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert rc == 0 and "sign-off PASS; cross-checks agree; spec:" in last \
        and "unmet (see glasp check)" in last, last
    import json
    s = json.loads((out / "summary.json").read_text())
    assert s["inputs"]["i_ua"] == I_UA and s["sizes"]["i_ua"] == I_UA
    assert s["inputs"]["form"] == "short" and set(s["bench_detail"]["schematic"]["dc"]) == \
        {"typical", "slow", "fast"}
    for view, benches in s["bench_detail"].items():
        for bench, by_corner in benches.items():
            for corner, rec in by_corner.items():
                assert rec["i_target_ua"] == I_UA, (view, bench, corner)
    for view in ("schematic", "extracted"):
        for corner, rec in s["bench_detail"][view]["dc"].items():
            tol = 0.10 if corner == "typical" else 0.20   # deviation at 100 uA: 7 % / 15 %
            for k in ("iup_min_ua", "iup_max_ua", "idn_min_ua", "idn_max_ua"):
                assert rec[k] == pytest.approx(I_UA, rel=tol), (view, corner, k, rec[k])
