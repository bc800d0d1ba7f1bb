"""The behavioural VCO's band words (the UWB synthesizer paper, section 2.3) against its band
table, glasp/cells/xspice/vco_bands.yaml, through the band bench (glasp.benches.bands).

The expectations come from the table file, read here, and from the kit's supply and window:
each word's frequency is linear in VCTRL through [f_low, f_high] at the window's edges
(vco_bands.yaml's header), rises with VCTRL, lies below the previous word's at mid-window,
and adjacent words overlap by at least the file's min_overlap (the range both bands cover over
the narrower band's range). A planted fault (two words' band rows exchanged in a copy of the
library) must fail the order or overlap check, and a garbled table must be refused; each file
planted so begins with a line saying it is a deliberate test bug. The bench's worst/least
figures are checked as pure functions on unequal inputs, in both orders, and the overlap just
past the table's minimum on each side.
"""
from __future__ import annotations

import functools
import math
import re
from pathlib import Path

import pytest
import yaml

import glasp.benches.xspice as xspice
from glasp.benches import bands as bench
from glasp.benches.ngspice import corner_of
from glasp.kits import load_kit

from conftest import planted, says_planted

ROOT = Path(__file__).resolve().parent.parent
TABLE_FILE = ROOT / "glasp" / "cells" / "xspice" / "vco_bands.yaml"
KITS = ("sky130", "sg13g2")
CORNER = "typical"
# Measured against the table: 0.001 %. The bench bounds its own error far lower (its module
# docstring: the half-supply crossing is interpolated between two points on the DAC's linear
# ramp, leaving the data's rounding, ~3e-9 %); 0.001 % keeps room for that and still lies far
# below what the other checks resolve: the least overlap (words 0 and 1, 0.888 as the table
# stands) is 0.038 above min_overlap (0.85) and moves by ~13x a relative frequency error
# (1.3e-4 at this tolerance), and one word's row in another's place is 1.7 % off or more.
FREQ_TOL_PCT = 1e-3
BEYOND_V = 0.1          # the brief's points beyond each window edge
MIN_INNER_POINTS = 5    # points from the window's low edge to its high edge, both included


@functools.lru_cache(maxsize=None)
def table() -> dict:
    """The band table as the file holds it (read once)."""
    return yaml.safe_load(TABLE_FILE.read_text())


def expected_mhz(word: int, vctrl_v: float, lo_v: float, hi_v: float) -> float:
    """The table's frequency, read from the file here: linear through the band's row at the
    window's edges, floored at 1 MHz (vco_bands.yaml's header)."""
    f_low, f_high = table()["bands"][word]
    return max(1.0, f_low + (f_high - f_low) * (vctrl_v - lo_v) / (hi_v - lo_v))


def measured(res: dict, word: int) -> list[float]:
    """Word `word`'s measured MHz by rising VCTRL (a missing one fails here)."""
    got = [p["measured_mhz"] for p in res["words"][str(word)]]
    assert all(f is not None for f in got), f"word {word}: an instance made too few edges {got}"
    return got


def points_v(res: dict) -> list[float]:
    """The VCTRL points the bench ran, from its first word."""
    return [p["vctrl_v"] for p in next(iter(res["words"].values()))]


def edge_index(res: dict, v: float) -> int:
    """The index of the point at `v` (V) in points_v (1 uV)."""
    pts = points_v(res)
    k = [i for i, p in enumerate(pts) if abs(p - v) < 1e-6]
    assert len(k) == 1, f"no single VCTRL point at {v} V in {pts}"
    return k[0]


def shared_over_narrower(a: tuple[float, float], b: tuple[float, float]) -> float:
    """Two bands' overlap, computed here: the range both cover, min(f_high) - max(f_low), over
    the narrower band's f_high - f_low (negative for a gap)."""
    return (min(a[1], b[1]) - max(a[0], b[0])) / min(a[1] - a[0], b[1] - b[0])


def overlaps(res: dict, lo_v: float, hi_v: float) -> list[tuple[int, float]]:
    """(w, overlap of words w and w+1) from the measured frequencies at the window's edges
    (shared_over_narrower)."""
    i_lo, i_hi = edge_index(res, lo_v), edge_index(res, hi_v)
    words = sorted(int(w) for w in res["words"])
    out = []
    for w in words:
        if w + 1 in words:
            f, g = measured(res, w), measured(res, w + 1)
            out.append((w, shared_over_narrower((f[i_lo], f[i_hi]), (g[i_lo], g[i_hi]))))
    return out


def out_of_order(res: dict, mid_v: float) -> list[int]:
    """The words whose frequency at mid-window is not below the previous word's."""
    k = edge_index(res, mid_v)
    words = sorted(int(w) for w in res["words"])
    return [w for w in words if w - 1 in words
            and not measured(res, w)[k] < measured(res, w - 1)[k]]


# ------------------------------------------------------------------ the bench on both kits
@pytest.fixture(scope="module", params=[
    pytest.param(k, marks=pytest.mark.xdist_group(f"bands_{k}")) for k in KITS])
def band_run(request, tmp_path_factory):
    """(kit, window low edge V, high edge V, the bench's result) at typical, all 32 words."""
    kit = load_kit(request.param)
    run_dir = tmp_path_factory.mktemp(f"bands_{request.param}")
    lib = xspice.write_library(run_dir)
    supply_v = corner_of(kit, CORNER).supply_v
    lo_v, hi_v = kit.window_v, supply_v - kit.window_v
    return kit, lo_v, hi_v, bench.run_bands(kit, lib, CORNER, run_dir)


def test_bands_points_span_the_window(band_run):
    """All 32 words, each at >= 5 points from the window's low edge to its high edge (both
    included) plus one 0.1 V beyond each edge."""
    kit, lo_v, hi_v, res = band_run
    assert sorted(int(w) for w in res["words"]) == list(range(32))
    pts = points_v(res)
    assert pts == sorted(pts)
    assert abs(pts[0] - (lo_v - BEYOND_V)) < 1e-9 and abs(pts[-1] - (hi_v + BEYOND_V)) < 1e-9
    inner = [p for p in pts if lo_v - 1e-9 <= p <= hi_v + 1e-9]
    assert len(inner) >= MIN_INNER_POINTS
    for v in (lo_v, hi_v, (lo_v + hi_v) / 2):     # the edges and mid-window are points
        edge_index(res, v)
    assert all(len(p) == len(pts) for p in res["words"].values())


def test_bands_monotonic(band_run):
    """Every word's frequency rises strictly with VCTRL."""
    _, _, _, res = band_run
    bad = [w for w in range(32)
           if not all(b > a for a, b in zip(measured(res, w), measured(res, w)[1:]))]
    assert bad == [], f"words not rising with VCTRL: {bad}"
    assert res["non_monotonic_words"] == []


def test_bands_match_table(band_run):
    """Every (word, point) within FREQ_TOL_PCT of the table file's line, beyond the edges too."""
    _, lo_v, hi_v, res = band_run
    worst = 0.0
    for w in range(32):
        for p, f in zip(points_v(res), measured(res, w)):
            err = abs(f / expected_mhz(w, p, lo_v, hi_v) - 1) * 100
            worst = max(worst, err)
            assert err <= FREQ_TOL_PCT, f"word {w} at {p:.3f} V: {f:.4f} MHz, {err:.2e} % off"
    assert res["freq_err_max_pct"] <= FREQ_TOL_PCT
    # the bench's own figure is the worst of the errors found here, within rounding
    assert math.isclose(res["freq_err_max_pct"], worst, rel_tol=1e-6, abs_tol=1e-9)


def test_bands_overlap_and_order(band_run):
    """Adjacent words overlap by >= the file's min_overlap (measured at the window's edges), and
    each word's frequency at mid-window lies below the previous word's."""
    _, lo_v, hi_v, res = band_run
    need = float(table()["min_overlap"])
    low = [(w, o) for w, o in overlaps(res, lo_v, hi_v) if not o >= need]
    assert low == [], f"pairs overlapping less than {need}: {low}"
    assert out_of_order(res, (lo_v + hi_v) / 2) == []
    assert res["min_overlap"] == need
    assert res["overlap_min"] >= need
    assert math.isclose(res["overlap_min"], min(o for _, o in overlaps(res, lo_v, hi_v)),
                        rel_tol=1e-9)


# ------------------------------------------------------------------ a planted fault
SWAP = (10, 11)


def swapped_library(text: str, a: int, b: int) -> str:
    """The library text with words `a` and `b`'s band rows exchanged in vco_beh_d's lookup
    (the Bl and Bh sources), behind a comment that says it is a deliberate test bug."""
    def swap(m: re.Match) -> str:
        line = m.group(0)
        terms = dict(re.findall(r"\(abs\(v\(n_w\)-(\d+)\) < 0\.5 \? ([^ ]+) : 0\)", line))
        assert str(a) in terms and str(b) in terms, line
        va, vb = terms[str(a)], terms[str(b)]
        line = line.replace(f"-{a}) < 0.5 ? {va} :", "-@A@) < 0.5 ? @VB@ :")
        line = line.replace(f"-{b}) < 0.5 ? {vb} :", f"-{b}) < 0.5 ? {va} :")
        return line.replace("-@A@) < 0.5 ? @VB@ :", f"-{a}) < 0.5 ? {vb} :")

    out, n = re.subn(r"^B[lh] n_f[lh] VSS V=.*$", swap, text, flags=re.M)
    assert n == 2, "the library's band lookup (Bl, Bh) was not found"
    return ("* DELIBERATE TEST BUG (tests/test_vco_bands.py): band rows of words "
            f"{a} and {b} exchanged in vco_beh_d.\n* Not a library: a planted fault.\n" + out)


@pytest.mark.xdist_group("bands_sky130")
def test_planted_band_swap_fails(tmp_path):
    """Words 10 and 11's rows exchanged (a copy of the library, written to tmp_path): the run of
    words 9-12 must fail the order or the overlap check."""
    kit = load_kit("sky130")
    text = swapped_library(xspice.library_text(), *SWAP)
    assert text != xspice.library_text()
    lib = tmp_path / "swapped_lib.spice"
    lib.write_text(text)
    supply_v = corner_of(kit, CORNER).supply_v
    lo_v, hi_v = kit.window_v, supply_v - kit.window_v
    res = bench.run_bands(kit, lib, CORNER, tmp_path / "run", words=(9, 10, 11, 12))
    need = float(table()["min_overlap"])
    low = [w for w, o in overlaps(res, lo_v, hi_v) if not o >= need]
    wrong = out_of_order(res, (lo_v + hi_v) / 2)
    assert low or wrong, "the exchanged band rows went unnoticed"
    assert wrong == [11]        # word 11 now runs above word 10 at mid-window
    assert res["overlap_min"] < need
    assert res["freq_err_max_pct"] > 1.0


# ------------------------------------------------------------------ a garbled table
def garbled_rows(kind: str) -> list[list[float]]:
    """The table's rows made wrong: one row short, or word 5 with f_low >= f_high."""
    rows = [list(r) for r in table()["bands"]]
    if kind == "short":
        return rows[:-1]
    rows[5] = [rows[5][1], rows[5][1]]
    return rows


def garbled_table(kind: str) -> str:
    """The band table file with garbled_rows(kind), behind a first line that says it is a
    deliberate test bug."""
    bad = dict(table(), bands=garbled_rows(kind))    # a new dict: table()'s stays as read
    return planted("tests/test_vco_bands.py", f"a garbled band table ({kind})",
                   yaml.safe_dump(bad), "#")


@pytest.mark.parametrize("kind", ["short", "flat_row"])
def test_garbled_table_refused(kind, tmp_path, monkeypatch):
    """A band table with 31 rows, or a row with f_low >= f_high, raises XspiceError from the
    bench before it runs anything."""
    kit = load_kit("sky130")
    lib = xspice.write_library(tmp_path)            # from the good table
    path = tmp_path / "vco_bands.yaml"
    path.write_text(garbled_table(kind))
    monkeypatch.setattr(xspice, "BANDS_FILE", path)
    xspice.bands.cache_clear()
    try:
        with pytest.raises(xspice.XspiceError, match="32 rows"):
            bench.run_bands(kit, lib, CORNER, tmp_path / "run")
        with pytest.raises(xspice.XspiceError, match="32 rows"):
            xspice.vco_subckt()
    finally:
        xspice.bands.cache_clear()
    assert not (tmp_path / "run").exists()


def test_each_planted_file_says_so_on_its_first_line():
    """The files this module writes as deliberate faults (the library with two band rows
    exchanged, the garbled band tables) each begin with a comment line saying so."""
    texts = [(swapped_library(xspice.library_text(), *SWAP), "*")] + \
        [(garbled_table(k), "#") for k in ("short", "flat_row")]
    for text, comment in texts:
        assert says_planted(text, comment), text.splitlines()[0]


# ------------------------------------------------------------------ the figures as functions
def test_freq_err_max_both_orders():
    """The largest |error| wins whichever comes first, a negative error included."""
    a, b = (102.0, 100.0), (95.0, 100.0)        # +2 %, -5 %
    assert bench.freq_err_max_pct([a, b]) == pytest.approx(5.0)
    assert bench.freq_err_max_pct([b, a]) == pytest.approx(5.0)
    c = (103.0, 100.0)                          # +3 % against -1 %
    d = (99.0, 100.0)
    assert bench.freq_err_max_pct([c, d]) == pytest.approx(3.0)
    assert bench.freq_err_max_pct([d, c]) == pytest.approx(3.0)
    assert bench.freq_err_max_pct([a, (None, 100.0)]) == math.inf
    assert math.isnan(bench.freq_err_max_pct([]))


def test_overlap_min_both_orders():
    """The least pair overlap wins whichever pair it is; an inverted band counts as none."""
    # words 0-1 overlap 0.95, 1-2 overlap 0.55 (computed by hand below; every band 100 MHz wide)
    e = {0: (100.0, 200.0), 1: (95.0, 195.0), 2: (50.0, 150.0)}
    # 0-1: (195 - 100) / 100 = 0.95; 1-2: (150 - 95) / 100 = 0.55
    assert bench.overlap_min(e) == pytest.approx(0.55)
    f = {0: (100.0, 200.0), 1: (55.0, 155.0), 2: (50.0, 150.0)}
    # 0-1: (155 - 100) / 100 = 0.55; 1-2: (150 - 55) / 100 = 0.95
    assert bench.overlap_min(f) == pytest.approx(0.55)
    assert bench.overlap_min(dict(reversed(list(f.items())))) == pytest.approx(0.55)
    assert bench.pair_overlap((100.0, 200.0), (160.0, 150.0)) == -math.inf
    assert bench.overlap_min({0: (100.0, 200.0), 1: (None, 150.0)}) == -math.inf
    assert math.isnan(bench.overlap_min({3: (100.0, 200.0)}))
    # words that are not adjacent make no pair
    assert bench.overlap_min({0: (100.0, 200.0), 1: (95.0, 195.0), 3: (10.0, 20.0)}) \
        == pytest.approx(0.95)


# the band table's min_overlap (glasp/cells/xspice/vco_bands.yaml), stated here and read there
MIN_OVERLAP = 0.85


def test_min_overlap_is_the_tables():
    assert float(table()["min_overlap"]) == MIN_OVERLAP


@pytest.mark.parametrize("first, second", [((100.0, 200.0), (300.0, 400.0)),
                                           ((300.0, 400.0), (100.0, 200.0))],
                         ids=["lower_first", "higher_first"])
def test_disjoint_bands_fail_in_either_order(first, second):
    """Two bands 100 MHz apart share nothing: -1.0 (the 100 MHz gap over the 100 MHz bands), in
    either order, below the table's minimum (issue 29: (100, 200) then (300, 400) read 3.0)."""
    assert bench.pair_overlap(first, second) == pytest.approx(-1.0)
    assert bench.overlap_min({0: first, 1: second}) < MIN_OVERLAP


def test_bands_that_touch_share_nothing():
    assert bench.pair_overlap((100.0, 200.0), (200.0, 300.0)) == 0.0


def narrow_upper(shared: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """(upper band, lower band) in MHz sharing `shared` MHz (< 100): the upper 100 MHz wide,
    the lower 200."""
    return (150.0, 250.0), (150.0 + shared - 200.0, 150.0 + shared)


def narrow_lower(shared: float) -> tuple[tuple[float, float], tuple[float, float]]:
    """(upper band, lower band) in MHz sharing `shared` MHz (< 100): the upper 200 MHz wide,
    the lower 100."""
    return (200.0 - shared, 400.0 - shared), (100.0, 200.0)


@pytest.mark.parametrize("pair", [narrow_upper, narrow_lower])
@pytest.mark.parametrize("swap", [False, True], ids=["upper_first", "lower_first"])
def test_overlap_just_past_the_minimum_each_side(pair, swap):
    """A shared range of 85.01 MHz over the narrower band's 100 MHz (0.8501) meets the table's
    minimum, 84.99 MHz (0.8499) does not, whichever band is the narrower and whichever comes
    first: the narrower band's range is the denominator."""
    for shared, meets in ((100.0 * (MIN_OVERLAP + 1e-4), True),
                          (100.0 * (MIN_OVERLAP - 1e-4), False)):
        a, b = pair(shared)
        if swap:
            a, b = b, a
        assert bench.pair_overlap(a, b) == pytest.approx(shared / 100.0, rel=1e-12)
        assert (bench.overlap_min({0: a, 1: b}) >= MIN_OVERLAP) == meets, (a, b)


def test_identical_or_nested_bands_overlap_fully():
    """A band against itself, or inside a wider one (either order): 1.0."""
    assert bench.pair_overlap((100.0, 200.0), (100.0, 200.0)) == 1.0
    assert bench.pair_overlap((100.0, 400.0), (200.0, 300.0)) == 1.0
    assert bench.pair_overlap((200.0, 300.0), (100.0, 400.0)) == 1.0


def test_non_finite_band_counts_as_none():
    assert bench.pair_overlap((100.0, math.inf), (100.0, 200.0)) == -math.inf
    assert bench.pair_overlap((100.0, 200.0), (math.nan, 200.0)) == -math.inf


def test_non_monotonic_words():
    """A flat step, a fall or a missing point marks the word; a strict rise does not."""
    got = bench.non_monotonic_words({0: [1.0, 2.0, 3.0], 1: [1.0, 2.0, 2.0],
                                     2: [3.0, 2.0, 4.0], 3: [1.0, None, 3.0]})
    assert got == [1, 2, 3]


def test_freq_mhz_on_a_synthetic_wave():
    """A 1 GHz square wave with 20 ps linear ramps sampled every 5 ps: 1000 MHz; one edge short
    of SETTLE_PERIODS + PERIODS + 1 gives None."""
    import numpy as np

    n = bench.SETTLE_PERIODS + bench.PERIODS + 1
    t = np.arange(0, n * 1e-9, 5e-12)                           # n rising edges
    ph = (t % 1e-9) / 1e-12                                      # ps into each period
    v = np.clip((ph - 100) / 20, 0, 1) - np.clip((ph - 600) / 20, 0, 1)
    assert bench.freq_mhz(t, 1.8 * v, 1.8) == pytest.approx(1000.0, rel=1e-9)
    cut = t < (n - 1) * 1e-9
    assert bench.freq_mhz(t[cut], 1.8 * v[cut], 1.8) is None


def test_vctrl_points():
    """The points: 0.1 V beyond each edge, INNER_POINTS evenly over the window."""
    pts = bench.vctrl_points_v(1.8, 0.3)
    assert pts == pytest.approx([0.2, 0.3, 0.6, 0.9, 1.2, 1.5, 1.6])
