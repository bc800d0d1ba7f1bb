"""The control side's XSPICE library for a bench: glasp/cells/xspice/control.spice (the divide-by-N
chain, the PFDs and the DAC stage) and the behavioural VCO, whose subcircuit is written here from the
one band table, glasp/cells/xspice/vco_bands.yaml. Also the readers every control bench shares:
rising-edge times of a sampled logic waveform, and the band table itself.

The VCO (`vco_beh_d`: analog VCTRL and band pins, digital OUT; `vco_beh`: OUT through a DAC
bridge): B sources decode the band word (threshold half the supply) and look up the band's two
frequencies (32 ternary terms each: most of a band-bench deck's load time, measured; an E
source TABLE instead put the frequencies 0.09 % off the table, measured), a third interpolates linearly in VCTRL between the window's edges (`vlo`, `vhi`;
floored at 1 MHz), and a d_osc turns that voltage into a phase-continuous square wave at 1 MHz a
volt (cntl_array 1..10000 V against freq_array 1e6..1e10 Hz). The B sources are ideal elements:
the VCO is a bench model, never a signed-off block.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path
from typing import Any

import numpy as np
import yaml

XSPICE_DIR = Path(__file__).resolve().parent.parent / "cells" / "xspice"
LIBRARY = XSPICE_DIR / "control.spice"
BANDS_FILE = XSPICE_DIR / "vco_bands.yaml"
WORD_BITS = 5
DIVIDER_BITS = 7
N_MIN = 2 ** DIVIDER_BITS          # equation (6): 128 + the word
HZ_PER_V = 1e6                     # the d_osc's control scale: 1 MHz a volt
VCO_EDGE_S = 20e-12                # vco_beh's DAC ramps


class XspiceError(ValueError):
    """A band table or an edge record the control benches cannot use."""


@lru_cache(maxsize=None)
def bands() -> dict[str, Any]:
    """The band table: {"units", "min_overlap", "bands": [[f_low, f_high] MHz] by word}, checked
    (XspiceError): 2**WORD_BITS rows, each 0 < f_low < f_high, in MHz."""
    d = yaml.safe_load(BANDS_FILE.read_text())
    if not isinstance(d, dict):
        raise XspiceError(f"{BANDS_FILE}: not a mapping of units, min_overlap and bands")
    rows = d.get("bands")
    if d.get("units") != "MHz" or not isinstance(rows, list) or len(rows) != 2 ** WORD_BITS \
            or any(not (isinstance(r, list) and len(r) == 2 and all(isinstance(x, (int, float))
                                                                   for x in r) and 0 < r[0] < r[1])
                   for r in rows):
        raise XspiceError(f"{BANDS_FILE}: needs units MHz and {2 ** WORD_BITS} rows "
                          "[f_low, f_high] with 0 < f_low < f_high")
    mo = d.get("min_overlap")
    if not isinstance(mo, (int, float)) or not 0 < mo < 1:
        raise XspiceError(f"{BANDS_FILE}: min_overlap must be a number between 0 and 1")
    return d


def band_mhz(word: int, vctrl_v: float, vlo_v: float, vhi_v: float) -> float:
    """The table's frequency (MHz) of band `word` at `vctrl_v`, the window from `vlo_v` to
    `vhi_v` (what vco_beh computes; the band test measures it against this)."""
    lo, hi = bands()["bands"][word]
    return max(1.0, lo + (hi - lo) * (vctrl_v - vlo_v) / (vhi_v - vlo_v))


def word_bits(word: int, n: int) -> list[int]:
    """The `n` bits of `word`, least significant first."""
    if not 0 <= word < 2 ** n:
        raise XspiceError(f"word {word} does not fit {n} bits")
    return [(word >> k) & 1 for k in range(n)]


def vco_subckt() -> str:
    """The vco_beh_d and vco_beh subcircuits from the band table (module docstring)."""
    rows = bands()["bands"]
    word = " + ".join(f"{2 ** k}*(v(B{k},VSS) > {{vdd/2}} ? 1 : 0)" for k in range(WORD_BITS))

    def pick(col: int) -> str:     # the word's row (the table's own digits)
        return " + ".join(f"(abs(v(n_w)-{w}) < 0.5 ? {r[col]!r} : 0)" for w, r in enumerate(rows))

    pins = " ".join(f"B{k}" for k in range(WORD_BITS))
    return "\n".join([
        "* the behavioural VCO, written by glasp.benches.xspice from vco_bands.yaml (MHz)",
        f".subckt vco_beh_d VDD VSS VCTRL {pins} OUT vdd=1.8 vlo=0.3 vhi=1.5",
        f"Bw n_w VSS V={word}",
        f"Bl n_fl VSS V={pick(0)}",
        f"Bh n_fh VSS V={pick(1)}",
        "Bf n_f VSS V=max(1, v(n_fl) + (v(n_fh)-v(n_fl))*(v(VCTRL,VSS)-{vlo})/({vhi}-{vlo}))",
        "an_osc n_f OUT vx_osc",
        f".model vx_osc d_osc(cntl_array=[1 10000] freq_array=[{HZ_PER_V:g} {HZ_PER_V * 1e4:g}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        ".ends vco_beh_d",
        f".subckt vco_beh VDD VSS VCTRL {pins} OUT vdd=1.8 vlo=0.3 vhi=1.5",
        f"xcore VDD VSS VCTRL {pins} n_o vco_beh_d vdd={{vdd}} vlo={{vlo}} vhi={{vhi}}",
        "an_o [n_o] [OUT] vx_dac",
        f".model vx_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={VCO_EDGE_S:g} t_fall={VCO_EDGE_S:g})",
        ".ends vco_beh", ""])


def library_text() -> str:
    """The whole control library a bench includes: control.spice and the VCO."""
    return LIBRARY.read_text() + "\n" + vco_subckt()


def write_library(run_dir: Path) -> Path:
    """control_lib.spice in `run_dir` (library_text), for a deck's .include."""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "control_lib.spice"
    path.write_text(library_text())
    return path


def rising_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where `v` crosses `level` upwards, linearly interpolated between time points. The
    DAC bridges' ramps are linear but not solver breakpoints: an edge is exact only where both
    neighbouring time points lie on the ramp (a maximum step below half the ramp), else it errs
    by up to a time step."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def falling_edges(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where `v` crosses `level` downwards (rising_edges of the negated wave)."""
    return rising_edges(t, -np.asarray(v, float), -level)
