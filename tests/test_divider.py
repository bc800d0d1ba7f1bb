"""The divider (the UWB synthesizer paper, section 2.4, equation (6), figure 11) over all 128
control words, on both kits at typical and the two extreme corners (their supplies), from the
session's flow run of the block (CI's short form measures the rows at exactly those corners).
The expected ratio is equation (6), written out here; the measured one is the bench's count of
input periods in each output period. Its planted faults (a bit's weight broken, two control pins
exchanged) are in tests/test_divider_faults.py."""
from __future__ import annotations

import pytest

from glasp.benches.words import PERIODS, timed_disagreements

from conftest import flow_run, kit_block_params

CORNERS = ("typical", "slow", "fast")


def equation_6(word: int) -> int:
    """f_out / f_in = 1 / (P0 + 2 P1 + 4 P2 + 8 P3 + 16 P4 + 32 P5 + 64 P6 + 128), P0 the
    word's least significant bit."""
    return sum(((word >> k) & 1) << k for k in range(7)) + 2 ** 7


@pytest.mark.parametrize("kit_block", kit_block_params(("divider",)))
def test_every_word_divides_by_its_ratio(kit_block):
    """Every one of the 128 words, at each corner: each counted output period is its equation (6)
    ratio, the timed ratio agrees within a quarter input period, and the output toggles with a
    duty cycle between 1 % and 99 % (issue 17)."""
    kit, _ = kit_block
    _, _, s = flow_run(kit, "divider")
    ran = s["bench_detail"]["schematic"]["words"]
    assert set(ran) == set(CORNERS)
    for corner in CORNERS:
        words = ran[corner]["words"]
        assert sorted(map(int, words)) == list(range(128)), corner
        for w, f in words.items():
            n = equation_6(int(w))
            assert f["counts"] == [n] * PERIODS, (kit, corner, w, f["counts"], n)
            assert abs(f["ratio"] - n) < 0.25, (kit, corner, w, f["ratio"])
            assert 1.0 <= f["duty_pct"] <= 99.0, (kit, corner, w, f["duty_pct"])
        assert s["figures"]["schematic"][corner]["ratio_errors"] == 0.0
    assert s["crosschecks_agree"] and not s["spec_unmet"], (s["crosscheck_disagreements"],
                                                             s["spec_unmet"])


def test_equation_6_spans_128_to_255():
    assert [equation_6(w) for w in (0, 1, 2, 64, 127)] == [128, 129, 130, 192, 255]


# the cross-check's tolerance (spec/divider.yaml ratio_timed_tol), each side
@pytest.mark.parametrize("off, agree", [(0.249, True), (-0.249, True), (0.251, False),
                                        (-0.251, False)])
def test_timed_reading_against_the_count_each_side(off, agree):
    from glasp.crosscheck import limits

    tol = limits("divider")["ratio_timed_tol"]
    assert tol == 0.25
    per = {"5": {"counts": [133, 133], "ratio": 133 + off, "duty_pct": 48.0},
           "6": {"counts": [134, 134], "ratio": 134.0, "duty_pct": 48.0}}
    bad = timed_disagreements(per, tol)
    assert (bad == []) == agree, bad
    assert all(b.startswith("word 5:") for b in bad)


def test_a_word_without_both_readings_disagrees():
    assert timed_disagreements({"3": {"counts": [], "ratio": None}}, 0.25) == \
        ["word 3: no timed or counted ratio to compare"]
