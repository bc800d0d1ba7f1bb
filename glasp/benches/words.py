"""The word bench of the divide-by-N chain: every control word, a few decks.

The analog-pin chain (the subcircuit `top` of glasp/cells/xspice/control.spice) is instantiated
once a word, the
words in decks of CHUNK (a deck's run time grows faster than its word count: 16 words 2.8 s,
32 words 10.4 s, 128 words 100 s; all 128 in decks of 8: 17.1 s, of 16: 19.0 s; SKY130
typical, measured), each deck's words on one input clock (an ideal PULSE of IN_PERIOD_NS with EDGE_PS edges, levels 0 and the corner's
supply), each with its control pins tied to 0 or the supply. After SETTLE_PERIODS output periods
of the longest word, PERIODS more are measured on every output: the rising edges at half the
supply give each period and each high time.

Figures of a word: `counts` (the input rising edges from one output rising edge to the next,
for each measured period: T_OUT / T_IN counted, so exact), `ratio` (the mean measured output
period over the input period, from the interpolated edge times; the DAC bridges' ramps are not
breakpoints of the solver, so an edge time errs by up to a time step, about 70 ps at this
bench's 1 ns maximum step: a coarse second reading, which the block's cross-check compares
with the count), `duty_pct`. The row figures:
  ratio_errors   the count of words for which any counted period is not the word's equation
                 (6) ratio, or that did not toggle PERIODS + 1 times, or have no finite duty;
  duty_min_pct, duty_max_pct   the least and greatest duty cycle over the words; NaN (a failed
                 row) when a word has no finite duty.
The merge refuses (BenchError) a record that does not hold exactly the words run: all 128 in
the flow, so an empty, short or padded record cannot pass the rows.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.ngspice import BenchError, corner_of, read_wrdata, run_deck
from glasp.benches.xspice import DIVIDER_BITS, N_MIN, rising_edges, falling_edges, word_bits
from glasp.jobs import Chunked
from glasp.kits import Kit

IN_PERIOD_NS = 1.0          # the input clock (a 1 GHz VCO)
EDGE_PS = 1.0
SETTLE_PERIODS = 1          # output periods of the longest word before the measured ones
PERIODS = 2
WORDS = tuple(range(2 ** DIVIDER_BITS))
CHUNK = 8


def ratio_of(word: int) -> int:
    """Equation (6): the division ratio of control word `word` (P0 its least significant bit)."""
    return N_MIN + sum(b << k for k, b in enumerate(word_bits(word, DIVIDER_BITS)))


def words_deck(library: Path, top: str, supply_v: float, words: tuple[int, ...] = WORDS) -> str:
    """The deck: one chain `top` a word in `words` on one clock; writes words.dat (time, the
    clock, every output)."""
    per = IN_PERIOD_NS
    n_max = max(ratio_of(w) for w in words)
    tstop = (SETTLE_PERIODS + PERIODS + 1) * n_max * per + 2 * per
    edge = EDGE_PS * 1e-3
    lines = ["* glasp word bench", f".include {Path(library).resolve()}",
             f"VIN in 0 PULSE(0 {supply_v:g} {per:g}n {edge:g}n {edge:g}n "
             f"{per / 2 - edge:g}n {per:g}n)",
             f"VHI hi 0 {supply_v:g}", "VLO lo 0 0"]
    for w in words:
        bits = " ".join("hi" if b else "lo" for b in word_bits(w, DIVIDER_BITS))
        lines.append(f"XD{w} hi lo in out{w} {bits} {top} vdd={supply_v:g}")
    outs = "v(in) " + " ".join(f"v(out{w})" for w in words)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {edge:g}n {tstop:g}n 0 {per:g}n", f"wrdata words.dat {outs}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def word_figures(t: np.ndarray, v: np.ndarray, clock: np.ndarray, supply_v: float
                 ) -> dict[str, Any]:
    """A word's counted periods, timed ratio and duty (%) from its output wave `v` and the
    input clock's rising edges `clock` (module docstring): the last PERIODS + 1 output edges."""
    up = rising_edges(t, v, supply_v / 2)
    down = falling_edges(t, v, supply_v / 2)
    if len(up) < PERIODS + 1:
        return {"counts": [], "ratio": None, "duty_pct": None, "edges": int(len(up))}
    last = up[-(PERIODS + 1):]
    counts = [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(last, last[1:])]
    highs = [float(down[down > a][0] - a) for a in last[:-1] if np.any(down > a)]
    duty = 100.0 * float(np.mean(highs)) / float(np.mean(np.diff(last))) if highs else None
    return {"counts": counts, "ratio": float(np.mean(np.diff(last))) / (IN_PERIOD_NS * 1e-9),
            "duty_pct": duty, "edges": int(len(up))}


def finite(x: Any) -> bool:
    """True when `x` is a real number (not a bool) and finite."""
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def word_fails(word: int, f: dict[str, Any]) -> bool:
    """True when word `word`'s figures miss equation (6) (module docstring): its counted periods
    are missing, not PERIODS of them, or not all the word's ratio; or its duty is missing or not
    finite (an output that did not toggle PERIODS + 1 times has none)."""
    n = ratio_of(word)
    counts = f.get("counts") or []
    return len(counts) != PERIODS or any(c != n for c in counts) \
        or not finite(f.get("duty_pct"))


def timed_disagreements(per: dict[str, dict[str, Any]], tol: float) -> list[str]:
    """Each word whose timed ratio is more than `tol` input periods from its mean counted one
    (a word without both readings disagrees: it cannot be compared)."""
    out = []
    for w, f in per.items():
        if not f.get("counts") or f.get("ratio") is None:
            out.append(f"word {w}: no timed or counted ratio to compare")
        elif not abs(f["ratio"] - float(np.mean(f["counts"]))) <= tol:
            out.append(f"word {w}: timed ratio {f['ratio']:.4f} vs counted "
                       f"{float(np.mean(f['counts'])):g} (more than {tol:g} apart)")
    return out


def run_chunk(kit: Kit, netlist: Path, corner: str, run_dir: Path, words: tuple[int, ...],
              top: str) -> dict[str, Any]:
    """One deck of `words` at `corner` (its supply) on the chain `top` of the control library
    `netlist`: each word's figures by word."""
    c = corner_of(kit, corner)
    run_deck(kit, words_deck(netlist, top, c.supply_v, words), run_dir, "words", ["words.dat"])
    d = read_wrdata(run_dir / "words.dat")
    t = d["time"]
    clock = rising_edges(t, d["v(in)"], c.supply_v / 2)
    per = {}
    for w in words:
        col = f"v(out{w})"
        if col not in d:
            raise BenchError(f"{run_dir}/words.dat: no column {col}")
        per[str(w)] = word_figures(t, d[col], clock, c.supply_v)
    return per


def spans(words: list[int]) -> str:
    """Sorted words written as runs: [0, 1, 2, 5] -> "0-2, 5"."""
    runs: list[list[int]] = []
    for w in sorted(words):
        if runs and w == runs[-1][1] + 1:
            runs[-1][1] = w
        else:
            runs.append([w, w])
    return ", ".join(str(a) if a == b else f"{a}-{b}" for a, b in runs)


def check_record(per: dict[str, dict[str, Any]], words: tuple[int, ...] = WORDS) -> None:
    """BenchError unless the record `per` holds exactly the words `words` (keyed str(word)),
    and `words` is not empty: a missing word, an extra one or an empty record is refused, by
    count and by name."""
    want = {str(w) for w in words}
    if not want:
        raise BenchError("word record: no words to merge")
    missing = sorted(int(w) for w in want - set(per))
    extra = sorted(str(w) for w in set(per) - want)
    if missing or extra:
        raise BenchError(f"word record of {len(per)} words, not the {len(want)} the bench runs: "
                         f"missing {spans(missing) or 'none'}; extra {', '.join(extra) or 'none'}")


def joined(parts: list[dict[str, dict[str, Any]]]) -> dict[str, dict[str, Any]]:
    """The parts' word records as one; BenchError when a word is in more than one part."""
    out: dict[str, dict[str, Any]] = {}
    for part in parts:
        twice = sorted(set(part) & set(out))
        if twice:
            raise BenchError(f"word record: words {', '.join(twice)} in more than one part")
        out.update(part)
    return out


def merge_words(kit: Kit, corner: str, per: dict[str, dict[str, Any]],
                words: tuple[int, ...] = WORDS) -> dict[str, Any]:
    """The row figures (module docstring) over the record `per` of exactly the words `words`
    (check_record: BenchError otherwise). A word without a finite duty fails (word_fails) and
    makes both duty figures NaN, which no row passes: the least and greatest duty over the
    words are not known."""
    check_record(per, words)
    duties = [f.get("duty_pct") for f in per.values()]
    known = all(finite(d) for d in duties)
    bad = sorted(int(w) for w, f in per.items() if word_fails(int(w), f))
    return {"ratio_errors": float(len(bad)), "failing_words": bad,
            "words_without_duty": sorted(int(w) for w, f in per.items()
                                         if not finite(f.get("duty_pct"))),
            "duty_min_pct": min(duties) if known else math.nan,
            "duty_max_pct": max(duties) if known else math.nan,
            "words": dict(sorted(per.items(), key=lambda kv: int(kv[0]))),
            "supply_v": corner_of(kit, corner).supply_v, "in_period_ns": IN_PERIOD_NS,
            "corner": corner}


def chunks(words: tuple[int, ...] = WORDS) -> list[tuple[int, ...]]:
    """`words` in decks of CHUNK, in order."""
    return [tuple(words[k:k + CHUNK]) for k in range(0, len(words), CHUNK)]


def run_words(kit: Kit, netlist: Path, corner: str, run_dir: Path, top: str,
              words: tuple[int, ...] = WORDS) -> dict[str, Any]:
    """The word bench over `words` in one process (the decks one after the other)."""
    per: dict[str, dict[str, Any]] = {}
    for k, ws in enumerate(chunks(words)):
        per.update(run_chunk(kit, netlist, corner, run_dir / f"part{k:02d}", ws, top))
    return merge_words(kit, corner, per, words)


def words_bench(top: str) -> Chunked:
    """The flow's form of the bench for the chain `top`: one job a deck (glasp.jobs.Chunked),
    merged in deck order."""
    return Chunked(
        parts=lambda kit, corner, inp: chunks(),
        run_part=lambda kit, netlist, corner, run_dir, inp, part: run_chunk(
            kit, netlist, corner, run_dir, tuple(part), top),
        merge=lambda kit, netlist, corner, run_dir, inp, got: merge_words(
            kit, corner, joined(got)))
