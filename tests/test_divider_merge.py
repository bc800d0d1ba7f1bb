"""The divider's word merge (glasp.benches.words.merge_words) on hand-made word records, no
simulation: the rows of spec/divider.yaml (ratio_errors, duty_min_pct, duty_max_pct) judged by
glasp.spec.gate. A record that is not exactly the 128 words the bench runs is refused
(BenchError); a word without a finite duty fails, and so do both duty rows (issue 29: an empty
or one-word record read ratio_errors 0 and duty 40 %, and all three rows passed).
"""
from __future__ import annotations

import math

import pytest

import glasp.benches.words as words
from glasp.benches.ngspice import BenchError
from glasp.kits import load_kit
from glasp.spec import gate, load_spec

CORNER = "typical"
ALL_WORDS = tuple(range(128))       # the divider's 7-bit control words, stated here
ROWS = ("ratio_errors", "duty_min_pct", "duty_max_pct")


def good(word: int) -> dict:
    """Figures of `word` that meet equation (6), 128 + word, exactly, with a 40 % duty (the
    shape run_chunk gives a word)."""
    n = 128 + word
    return {"counts": [n] * words.PERIODS, "ratio": float(n), "duty_pct": 40.0,
            "edges": words.PERIODS + 3}


def record(ws: tuple[int, ...] = ALL_WORDS) -> dict[str, dict]:
    """A record of good figures for the words `ws`, keyed as the bench keys them (str)."""
    return {str(w): good(w) for w in ws}


def rows_pass(res: dict) -> dict[str, bool]:
    """Each of ROWS judged against spec/divider.yaml."""
    rows = load_spec("divider")["rows"]
    return {k: gate(rows[k], res[k]) for k in ROWS}


def merged(per: dict[str, dict]) -> dict:
    return words.merge_words(load_kit("sky130"), CORNER, per)


def test_the_rows_limits_are_the_specs():
    rows = load_spec("divider")["rows"]
    assert (rows["ratio_errors"]["limit"], rows["duty_min_pct"]["limit"],
            rows["duty_max_pct"]["limit"]) == (0, 1.0, 99.0)


def test_the_bench_runs_the_128_words():
    assert words.WORDS == ALL_WORDS
    assert [g for c in words.chunks() for g in c] == list(ALL_WORDS)


def test_the_full_record_passes():
    res = merged(record())
    assert res["ratio_errors"] == 0.0 and res["failing_words"] == []
    assert res["duty_min_pct"] == res["duty_max_pct"] == 40.0
    assert rows_pass(res) == dict.fromkeys(ROWS, True)


def without(w: int) -> dict[str, dict]:
    per = record()
    del per[str(w)]
    return per


def with_extra(key: str) -> dict[str, dict]:
    per = record()
    per[key] = good(5)
    return per


@pytest.mark.parametrize("per, message", [
    ({}, r"0 words, not the 128 .*missing 0-127"),
    (record((3,)), r"1 words, not the 128 .*missing 0-2, 4-127"),
    (without(77), r"127 words, not the 128 .*missing 77;"),
    (without(0), r"127 words, not the 128 .*missing 0;"),
    (with_extra("128"), r"129 words, not the 128 .*missing none; extra 128"),
    (with_extra("05"), r"129 words, not the 128 .*extra 05"),
], ids=["empty", "one_word", "127_words_77_missing", "127_words_0_missing",
        "129_words_128_extra", "129_words_5_twice"])
def test_a_record_not_of_the_128_words_is_refused(per, message):
    """An empty record, one word, 127 words or 129 (a word past 127, or word 5 again under
    another key) raises BenchError naming the count and the missing or extra words."""
    with pytest.raises(BenchError, match=message):
        merged(per)


def test_a_word_in_two_parts_is_refused():
    """The flow's merge (one part a deck): word 5 in two parts, 129 words in all, is refused,
    not taken once."""
    parts = [record(c) for c in words.chunks()]
    parts[-1]["5"] = good(5)
    bench = words.words_bench("divider")
    with pytest.raises(BenchError, match=r"words 5 in more than one part"):
        bench.merge(load_kit("sky130"), None, CORNER, None, None, parts)
    parts[-1].pop("5")
    assert bench.merge(load_kit("sky130"), None, CORNER, None, None, parts)["ratio_errors"] \
        == 0.0


@pytest.mark.parametrize("duty", [None, math.nan, math.inf, "missing"])
@pytest.mark.parametrize("word", [0, 64, 127], ids=["first", "middle", "last"])
def test_a_word_without_a_finite_duty_fails_every_row(word, duty):
    """One word with no duty, a NaN or an infinite one (or no duty entry at all), first, in the
    middle or last of the record: that word fails, ratio_errors counts it, and both duty rows
    fail (NaN): the least and greatest duty over the words are not known."""
    per = record()
    if duty == "missing":
        del per[str(word)]["duty_pct"]
    else:
        per[str(word)]["duty_pct"] = duty
    res = merged(per)
    assert rows_pass(res) == dict.fromkeys(ROWS, False)
    assert math.isnan(res["duty_min_pct"]) and math.isnan(res["duty_max_pct"])
    assert res["failing_words"] == [word] and res["ratio_errors"] == 1.0
    assert res["words_without_duty"] == [word]


@pytest.mark.parametrize("word", [0, 127])
def test_a_word_without_counts_fails(word):
    """A word whose counts entry is missing fails ratio_errors (not a KeyError)."""
    per = record()
    del per[str(word)]["counts"]
    res = merged(per)
    assert res["failing_words"] == [word] and not rows_pass(res)["ratio_errors"]


def test_duty_rows_take_the_extremes_in_either_place():
    """0.5 % and 99.5 % duties, first and last or last and first: both duty rows fail."""
    for lo_w, hi_w in ((0, 127), (127, 0)):
        per = record()
        per[str(lo_w)]["duty_pct"], per[str(hi_w)]["duty_pct"] = 0.5, 99.5
        res = merged(per)
        assert (res["duty_min_pct"], res["duty_max_pct"]) == (0.5, 99.5)
        assert rows_pass(res) == {"ratio_errors": True, "duty_min_pct": False,
                                  "duty_max_pct": False}
