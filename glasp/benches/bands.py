"""The band-word bench of the behavioural VCO (`vco_beh`, the analog-pin form in the control
library that glasp.benches.xspice.write_library writes): the 5-bit band word of the UWB
synthesizer paper, section 2.3, against its band table (glasp/cells/xspice/vco_bands.yaml).

Method. The bench takes the library file as its netlist (write_library's, or any copy of it).
Every word in WORDS is run at the VCTRL points of vctrl_points_v: INNER_POINTS points evenly from
the output window's low edge (kit.window_v above VSS) to its high edge (window_v below the
corner's supply), plus one point BEYOND_V outside each edge. Each (word, point) is one vco_beh
instance, its band pins tied to 0 or the supply, its VCTRL driven by an ideal DC source (one
source a point), its `vdd`, `vlo`, `vhi` the corner's supply and the window's edges.

One deck a word (7 instances), run one after the other. Fewer, larger decks cost more: a deck's
run time is about its instance count times its time points (the B sources' loading is most of
it), and every instance's edges add time points for all the others. Measured on SKY130 typical
(10 periods after 2, on a loaded 8-core machine), all decks 26 ns long: one deck a word 0.8-1.0 s
each, 27 s for all 32; one deck a VCTRL point (32 instances) 9.4 s each, 66-93 s for all 7;
one deck of all 224 instances had not finished after 15 minutes (stopped). With each word's
deck sized to its own slowest instance (below): 0.4-0.9 s a deck, 19-22 s for all 32 words, on
either kit.

Frequency. An instance's frequency (MHz) is PERIODS over the time from its rising edge number
SETTLE_PERIODS (counted from 0) to the one PERIODS later, the edges taken where its output
crosses half the supply upwards, linearly interpolated between time points
(glasp.benches.xspice.rising_edges). A word's deck runs LENGTH_MARGIN times the
SETTLE_PERIODS + PERIODS + 1 periods of the slowest frequency the table gives that word at the
deck's points; an instance with fewer edges (a library slower than its table) has no frequency
(None), which every figure counts as a failure.

Error bound. The DAC bridge's ramps (VCO_EDGE_S, 20 ps, linear) are not solver breakpoints,
so an edge interpolated between time points that straddle a ramp's corner errs by up to a
time step: at one step of 10 ps an edge and 10 periods of 600 ps (the fastest instance, about
1670 MHz) that would be 2 x 10 ps / 6 ns = 0.33 %. The bench bounds the maximum step at half the
ramp (TMAX_S = VCO_EDGE_S / 2), so the two time points around the half-supply crossing, which
lies mid-ramp, are both on the ramp's straight part and the interpolation is exact: what is left
is the data's 12-digit rounding, about 1e-19 s an edge, 3e-9 % of a frequency. Measured: at most
6e-11 % off the table over all 224 instances on either kit; the same bench at twice the step
(20 ps) was 1.2e-4 % off, at 100 ps 1.8e-3 %. That is far below the figures checked: the least
overlap (words 0 and 1) moves by about 13 times a relative frequency error, against its margin
over min_overlap (0.888 against 0.85 in the table as it stands), and adjacent bands lie 1.7 %
apart or more.

Figures:
  words               per word (str), per point: vctrl_v, measured_mhz, table_mhz (band_mhz)
  freq_err_max_pct    the largest |measured / table - 1| x 100 over every instance
  non_monotonic_words the words whose frequency does not rise strictly with VCTRL
  overlap_min         the least overlap over the adjacent word pairs run (pair_overlap): the
                      frequency range both bands of words w and w+1 cover, min(f_high) -
                      max(f_low), over the narrower band's f_high - f_low; f_low and f_high the
                      MEASURED frequencies at the window's low and high edge. Disjoint bands
                      give 0 or less, whichever way round they lie.
  min_overlap         the band table's own min_overlap, the limit overlap_min is held to
"""
from __future__ import annotations

import math
from collections.abc import Iterable
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.ngspice import BenchError, corner_of, read_wrdata, run_deck
from glasp.benches.xspice import (VCO_EDGE_S, WORD_BITS, band_mhz, bands, rising_edges,
                                  word_bits)
from glasp.kits import Kit

WORDS = tuple(range(2 ** WORD_BITS))
INNER_POINTS = 5            # VCTRL points from the window's low edge to its high edge
BEYOND_V = 0.1              # one more point this far outside each edge
SETTLE_PERIODS = 2
PERIODS = 10
TMAX_S = VCO_EDGE_S / 2     # every crossing between two points on a DAC ramp (module docstring)
LENGTH_MARGIN = 1.2         # a deck runs this many times its slowest instance's edges


def vctrl_points_v(supply_v: float, window_v: float) -> list[float]:
    """The VCTRL points (V), rising: BEYOND_V below the window's low edge, INNER_POINTS from the
    low edge (window_v) to the high edge (supply_v - window_v), BEYOND_V above the high edge."""
    lo_v, hi_v = window_v, supply_v - window_v
    inner = [lo_v + (hi_v - lo_v) * k / (INNER_POINTS - 1) for k in range(INNER_POINTS)]
    return [lo_v - BEYOND_V, *inner, hi_v + BEYOND_V]


def tstop_s(slowest_mhz: float) -> float:
    """A deck's length (s): LENGTH_MARGIN times SETTLE_PERIODS + PERIODS + 1 periods at
    `slowest_mhz`."""
    return LENGTH_MARGIN * (SETTLE_PERIODS + PERIODS + 1) / (slowest_mhz * 1e6)


def word_deck(library: Path, supply_v: float, window_v: float, word: int) -> str:
    """The deck of band word `word`: one vco_beh a VCTRL point (vctrl_points_v), each on its own
    ideal VCTRL source, run for tstop_s of the table's slowest frequency among them (band_mhz);
    writes bands.dat (time, every output)."""
    points = vctrl_points_v(supply_v, window_v)
    lo_v, hi_v = window_v, supply_v - window_v
    slowest_mhz = min(band_mhz(word, v, lo_v, hi_v) for v in points)
    bits = " ".join("hi" if b else "lo" for b in word_bits(word, WORD_BITS))
    lines = [f"* glasp VCO band bench: word {word}", f".include {Path(library).resolve()}",
             f"VHI hi 0 {supply_v:.12g}", "VLO lo 0 0"]
    for k, v in enumerate(points):
        lines += [f"VC{k} vc{k} 0 {v:.12g}",
                  f"XV{k} hi lo vc{k} {bits} out{k} vco_beh vdd={supply_v:.12g} "
                  f"vlo={lo_v:.12g} vhi={hi_v:.12g}"]
    outs = " ".join(f"v(out{k})" for k in range(len(points)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 1p {tstop_s(slowest_mhz) * 1e12:.12g}p 0 {TMAX_S * 1e12:.12g}p",
              f"wrdata bands.dat {outs}", ".endc", ".end", ""]
    return "\n".join(lines)


def freq_mhz(t_s: np.ndarray, v_v: np.ndarray, supply_v: float) -> float | None:
    """An output's frequency (MHz): PERIODS over the time from rising edge SETTLE_PERIODS to the
    one PERIODS later (crossings of half the supply); None with fewer edges."""
    up = rising_edges(t_s, v_v, supply_v / 2)
    if len(up) < SETTLE_PERIODS + PERIODS + 1:
        return None
    span_s = float(up[SETTLE_PERIODS + PERIODS] - up[SETTLE_PERIODS])
    return PERIODS / span_s / 1e6


def freq_err_max_pct(pairs_mhz: Iterable[tuple[float | None, float]]) -> float:
    """The largest |measured / table - 1| x 100 over (measured MHz, table MHz) pairs; inf when
    a measurement is missing, nan when there are none."""
    errs = [math.inf if m is None else abs(m / t - 1.0) * 100.0 for m, t in pairs_mhz]
    return max(errs) if errs else math.nan


def non_monotonic_words(measured_mhz: dict[int, list[float | None]]) -> list[int]:
    """The words (sorted) whose frequencies, listed by rising VCTRL, do not rise strictly
    (a missing one counts as not rising)."""
    bad = []
    for w, f in measured_mhz.items():
        if any(x is None for x in f) or any(b <= a for a, b in zip(f, f[1:])):
            bad.append(w)
    return sorted(bad)


Band = tuple[float | None, float | None]     # (f at the window's low edge, f at its high edge) MHz


def pair_overlap(band_mhz: Band, other_mhz: Band) -> float:
    """The overlap of two bands, each (f_low, f_high) in MHz: the frequency range both cover,
    min(f_high) - max(f_low), over the narrower band's range f_high - f_low. 1.0 when the
    narrower band lies wholly inside the other; <= 0 when they share nothing (negative: the gap
    between them over the narrower range); -inf when a frequency is missing or not finite, or
    either band's range is not positive. The same whichever band comes first."""
    (lo_a, hi_a), (lo_b, hi_b) = band_mhz, other_mhz
    edges = (lo_a, hi_a, lo_b, hi_b)
    if any(f is None or not math.isfinite(f) for f in edges) or not hi_a > lo_a \
            or not hi_b > lo_b:
        return -math.inf
    shared_mhz = min(hi_a, hi_b) - max(lo_a, lo_b)
    return shared_mhz / min(hi_a - lo_a, hi_b - lo_b)


def overlap_min(edges_mhz: dict[int, Band]) -> float:
    """The least pair_overlap of words w and w+1 over the adjacent words (both present) of
    `edges_mhz` (word -> (f at the window's low edge, f at its high edge) in MHz); nan with no
    pair."""
    got = [pair_overlap(edges_mhz[w], edges_mhz[w + 1])
           for w in sorted(edges_mhz) if w + 1 in edges_mhz]
    return min(got) if got else math.nan


def run_word(kit: Kit, netlist: Path, corner: str, run_dir: Path, word: int
             ) -> list[dict[str, Any]]:
    """One word's deck at `corner` on the control library `netlist`: per VCTRL point, vctrl_v,
    measured_mhz (freq_mhz) and table_mhz (band_mhz)."""
    supply_v, window_v = corner_of(kit, corner).supply_v, kit.window_v
    points = vctrl_points_v(supply_v, window_v)
    run_deck(kit, word_deck(netlist, supply_v, window_v, word), run_dir, "bands",
             ["bands.dat"])
    d = read_wrdata(run_dir / "bands.dat")
    out = []
    for k, v in enumerate(points):
        col = f"v(out{k})"
        if col not in d:
            raise BenchError(f"{run_dir}/bands.dat: no column {col}")
        out.append({"vctrl_v": v, "measured_mhz": freq_mhz(d["time"], d[col], supply_v),
                    "table_mhz": band_mhz(word, v, window_v, supply_v - window_v)})
    return out


def run_bands(kit: Kit, netlist: Path, corner: str, run_dir: Path,
              words: tuple[int, ...] = WORDS) -> dict[str, Any]:
    """The band bench (module docstring) over `words`, one deck a word in run_dir/wNN, on the
    control library file `netlist`. The band table is read (and checked: XspiceError) first."""
    table = bands()
    per = {w: run_word(kit, netlist, corner, Path(run_dir) / f"w{w:02d}", w) for w in words}
    measured = {w: [p["measured_mhz"] for p in pts] for w, pts in per.items()}
    # the window's edges are the second point and the second last (vctrl_points_v)
    edges = {w: (f[1], f[-2]) for w, f in measured.items()}
    supply_v = corner_of(kit, corner).supply_v
    return {"words": {str(w): pts for w, pts in per.items()},
            "freq_err_max_pct": freq_err_max_pct(
                (p["measured_mhz"], p["table_mhz"]) for pts in per.values() for p in pts),
            "non_monotonic_words": non_monotonic_words(measured),
            "overlap_min": overlap_min(edges),
            "min_overlap": float(table["min_overlap"]),
            "supply_v": supply_v, "vlo_v": kit.window_v, "vhi_v": supply_v - kit.window_v,
            "periods": PERIODS, "settle_periods": SETTLE_PERIODS, "tmax_ps": TMAX_S * 1e12,
            "corner": corner}
