"""Planted faults in the programmable divider (the UWB synthesizer paper, section 2.4, equation
(6)) that the divider's word bench (glasp.benches.words) must find, and its per-word verdict and
reader as pure functions.

Each fault is a patched COPY of the control library made here (never a switch in glasp/), its
first lines a comment that says it is a deliberate test bug, run with run_words on the decks of
WORDS (16 words: every bit set and clear, both states of the broken bit or pin pair, and words
up to 127). Which words must fail is worked out here from the words' bits, not taken from the
bench. The garbled words.dat files of the reader's tests also begin with a comment line that
says so; the reader skips it and refuses the file for the planted reason.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

import glasp.benches.words as words
from glasp.benches.ngspice import BenchError
from glasp.benches.xspice import library_text
from glasp.crosscheck import limits
from glasp.kits import load_kit

from conftest import planted, says_planted

CORNER = "typical"
WORDS = (0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 13, 14, 22, 100, 127)
BANNER = ("* DELIBERATE TEST BUG (tests/test_divider_faults.py): {what}.\n"
          "* A planted fault in a copy of the control library, not a library.\n")


def bit(word: int, k: int) -> int:
    """Bit k of `word` (P0 is bit 0), computed here."""
    return (word >> k) & 1


def patched(old: str, new: str, what: str) -> str:
    """The control library text with `old` (which must occur once) replaced by `new`, behind the
    deliberate-test-bug banner."""
    text = library_text()
    assert text.count(old) == 1, f"{old!r} is not in the library exactly once"
    return BANNER.format(what=what) + text.replace(old, new)


def run_patched(kit_name: str, text: str, tmp_path: Path) -> dict:
    """run_words over WORDS (in the bench's decks) on the library text `text`, written to
    tmp_path."""
    lib = tmp_path / "control_lib_fault.spice"
    lib.write_text(text)
    return words.run_words(load_kit(kit_name), lib, CORNER, tmp_path / "run", "divider",
                           WORDS)


def p3_tied_low() -> str:
    """The library with divider_d's cell 3 on a tied-low control instead of P3."""
    return patched("xc3 n_o2 n_m4 P3 n_o3 n_m3 div23_d",
                   "an_lo_bug n_lo_bug gx_zero\nxc3 n_o2 n_m4 n_lo_bug n_o3 n_m3 div23_d",
                   "divider_d's cell 3 takes a tied-low control instead of P3")


def p1_p2_exchanged() -> str:
    """The library with P1 and P2 exchanged in the `.subckt divider` line."""
    return patched(".subckt divider VDD VSS IN OUT P0 P1 P2 P3 P4 P5 P6 vdd=1.8",
                   ".subckt divider VDD VSS IN OUT P0 P2 P1 P3 P4 P5 P6 vdd=1.8",
                   "pins P1 and P2 exchanged in the .subckt divider line")


# ------------------------------------------------------------------ (a) one bit's weight broken
def test_p3_tied_low_fails_the_words_with_p3(tmp_path):
    """divider_d's cell 3 gets a tied-low control instead of P3: the words with P3 set divide by
    8 less and fail; every other word still divides by equation (6)."""
    res = run_patched("sky130", p3_tied_low(), tmp_path)
    want = sorted(w for w in WORDS if bit(w, 3))
    assert want and len(want) < len(WORDS)
    assert res["failing_words"] == want
    for w in want:      # the fault's own size: 8 input periods short a count
        assert set(res["words"][str(w)]["counts"]) == {128 + w - 8}, w


# ------------------------------------------------------------------ (b) two pins exchanged
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_p1_p2_exchanged_fails_where_they_differ(kit_name, tmp_path):
    """P1 and P2 exchanged in the `.subckt divider` line: exactly the words with P1 != P2 fail
    (each off by 2 input periods: P1 weighs 2 and P2 weighs 4)."""
    res = run_patched(kit_name, p1_p2_exchanged(), tmp_path)
    want = sorted(w for w in WORDS if bit(w, 1) != bit(w, 2))
    assert want and len(want) < len(WORDS)
    assert res["failing_words"] == want
    for w in want:
        shift = 2 if bit(w, 1) else -2      # P1's bit now weighs 4, P2's weighs 2
        assert set(res["words"][str(w)]["counts"]) == {128 + w + shift}, w


# ------------------------------------------------------------------ word_fails at its limits
def good(n: int) -> dict:
    """A word's figures that meet ratio n exactly."""
    return {"counts": [n] * words.PERIODS, "ratio": float(n), "duty_pct": 40.0,
            "edges": words.PERIODS + 3}


@pytest.mark.parametrize("word", [0, 37, 127])
def test_word_fails_counts(word):
    """A counted period one above or one below equation (6)'s ratio fails; exact passes."""
    n = 128 + word
    assert not words.word_fails(word, good(n))
    for k in range(words.PERIODS):
        for d in (+1, -1):
            f = good(n)
            f["counts"][k] = n + d
            assert words.word_fails(word, f), (k, d)


def test_word_fails_reads_the_count_not_the_timed_ratio():
    """The verdict is the count's (spec/divider.yaml ratio_errors): a timed ratio a whole input
    period off with exact counts passes word_fails; the timed reading is the cross-check's."""
    f = good(130)
    f["ratio"] = 131.0
    assert not words.word_fails(2, f)


@pytest.mark.parametrize("word", [0, 127])
def test_timed_ratio_at_the_crosscheck_tolerance(word):
    """The timed ratio just past spec/divider.yaml's ratio_timed_tol either side of the count
    disagrees; just inside agrees (timed_disagreements)."""
    n, tol, eps = 128 + word, limits("divider")["ratio_timed_tol"], 1e-6
    assert tol == 0.25      # the spec's value, stated here
    for sign in (+1, -1):
        f = good(n)
        f["ratio"] = n + sign * (tol + eps)
        assert words.timed_disagreements({str(word): f}, tol) != [], sign
        f["ratio"] = n + sign * (tol - eps)
        assert words.timed_disagreements({str(word): f}, tol) == [], sign


def test_word_fails_short_or_no_duty():
    """Too few edges (no counts, no ratio), one count short, or no duty: fails."""
    n = 128
    assert words.word_fails(0, {"counts": [], "ratio": None, "duty_pct": None, "edges": 2})
    f = good(n)
    f["counts"] = f["counts"][:-1]
    assert words.word_fails(0, f)
    f = good(n)
    f["duty_pct"] = None
    assert words.word_fails(0, f)


# ------------------------------------------------------------------ word_figures, synthetic
def synthetic(n: int, high: int, periods_out: int, step_s: float = 10e-12
              ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(t, out, clock edges): an input clock of IN_PERIOD_NS and an output of period n input
    periods, high for `high` of them, rising 0.3 input periods after a clock edge, with 20 ps
    linear ramps, 1.8 V; `periods_out` output rising edges."""
    per = words.IN_PERIOD_NS * 1e-9
    clock = np.arange(0, (periods_out * n + 2) * per, per)
    t = np.arange(0, periods_out * n * per, step_s)
    ph = ((t - 0.3 * per) % (n * per)) / per                      # input periods into a cycle
    ramp = 20e-12 / per
    v = np.clip(ph / ramp, 0, 1) - np.clip((ph - high) / ramp, 0, 1)
    v[t < 0.3 * per] = 0.0
    return t, 1.8 * v, clock


def test_word_figures_on_a_synthetic_wave():
    """Counts, timed ratio and duty of a known wave; the last PERIODS + 1 edges."""
    n, high = 131, 44
    t, v, clock = synthetic(n, high, words.PERIODS + 2)
    f = words.word_figures(t, v, clock, 1.8)
    assert f["counts"] == [n] * words.PERIODS
    assert f["ratio"] == pytest.approx(n, abs=1e-6)
    assert f["duty_pct"] == pytest.approx(100.0 * high / n, abs=1e-4)
    assert f["edges"] == words.PERIODS + 2
    assert not words.word_fails(n - 128, f)
    assert words.word_fails(n - 127, f)         # the neighbour word's ratio


def test_word_figures_too_few_edges():
    """PERIODS output edges (one short): no counts, no ratio; the word fails."""
    t, v, clock = synthetic(130, 44, words.PERIODS)
    f = words.word_figures(t, v, clock, 1.8)
    assert f["counts"] == [] and f["ratio"] is None and f["edges"] == words.PERIODS
    assert words.word_fails(2, f)


# ------------------------------------------------------------------ garbled words.dat
def fake_run_deck(body: str):
    """A run_deck stand-in that writes `body` as words.dat instead of running ngspice."""
    def run(kit, deck, run_dir, stem, outputs):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "words.dat").write_text(body)
        return run_dir / f"{stem}.log"
    return run


def garbled(what: str, body: str) -> str:
    """A words.dat `body` behind a first line, a comment read_wrdata skips, that says it is a
    deliberate test bug and what was planted."""
    return planted("tests/test_divider_faults.py", f"garbled words.dat, {what}", body, "*")


# (id, the file, the reader's refusal: what must be named)
GARBLED = {
    "missing_column": (garbled("the column of word 1's output missing",
                               " time v(in) v(out0)\n 0 0 0\n 1e-9 1.8 0\n"),
                       r"no column v\(out1\)"),
    "short_row": (garbled("a row one value short",
                          " time v(in) v(out0) v(out1)\n 0 0 0 0\n 1e-9 1.8 0\n"),
                  r"column count differs from the 4 names"),
}
# the same header on a whole file: what the garbled ones are read against
WHOLE = garbled("none, the control", " time v(in) v(out0) v(out1)\n 0 0 0 0\n 1e-9 1.8 0 0\n")


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_words_dat_raises(kind, tmp_path, monkeypatch):
    """run_chunk's reader refuses a words.dat that lacks a word's column or a value, for that
    reason (past the header line, which it skips)."""
    body, reason = GARBLED[kind]
    monkeypatch.setattr(words, "run_deck", fake_run_deck(body))
    with pytest.raises(BenchError, match=reason):
        words.run_chunk(load_kit("sky130"), tmp_path / "lib.spice", CORNER, tmp_path / "run",
                        (0, 1), "divider")


def test_the_header_alone_is_read_past(tmp_path, monkeypatch):
    """The control: the same header on a whole words.dat reads without a refusal."""
    monkeypatch.setattr(words, "run_deck", fake_run_deck(WHOLE))
    per = words.run_chunk(load_kit("sky130"), tmp_path / "lib.spice", CORNER,
                          tmp_path / "run", (0, 1), "divider")
    assert sorted(per) == ["0", "1"]


def test_each_planted_file_says_so_on_its_first_line():
    """Every file this module writes as a deliberate fault (the two library copies, the garbled
    words.dat) begins with a comment line saying it is a deliberate test bug."""
    texts = [p3_tied_low(), p1_p2_exchanged()] + [body for body, _ in GARBLED.values()]
    for text in texts:
        assert says_planted(text, "*"), text.splitlines()[0]
