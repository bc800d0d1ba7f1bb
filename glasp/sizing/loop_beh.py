"""The behavioural loop's sizing: the third-order passive loop filter from the classic charge-pump
PLL equations, and the loop's linear model (loop gain, phase margin, step response) that the
loop bench's settling is compared with. Equations only; the numbers are the loop's data
(LoopPlan) and the band table (glasp/cells/xspice/vco_bands.yaml).

Filter (the pump's OUT on node 1, the VCO's VCTRL on node 3): C_SHUNT from node 1 to ground,
R_ZERO in series with C_ZERO from node 1 to ground, R_POLE from node 1 to node 3, C_POLE from node
3 to ground. Sized for a crossover f_c and a phase margin PM at the nominal divide ratio N and
the sizing band's gain K_VCO (Hz/V), pump current I:
    phi2      = PM + atan(1 / POLE_RATIO)           the second-order part's margin (the third
                                                    pole costs about atan(w_c / w_pole))
    sqrt_b    = tan(phi2) + sec(phi2)               b = 1 + C_ZERO / C_SHUNT (zero-pole spread)
    C_tot     = (I / 2 pi) (2 pi K_VCO) sqrt_b / (N w_c^2)    |G(j w_c)| = 1
    C_SHUNT   = C_tot / b,   C_ZERO = C_tot - C_SHUNT,   R_ZERO = sqrt_b / (w_c C_ZERO)
    C_POLE    = C_SHUNT / POLE_CAP_DIV,   R_POLE = 1 / (POLE_RATIO w_c C_POLE)
each rounded to 6 significant digits.
Loop gain (phase domain, rad): G(s) = (I / 2 pi) Z(s) (2 pi K_VCO) / (N s), Z the transimpedance
from the pump's current to VCTRL of the whole network (node 1's admittance with both branches,
then the R_POLE-C_POLE divider). The phase margin is 180 deg + arg G at |G| = 1, found
numerically (the sizing's f_c is approximate once the third pole loads node 1).
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from typing import Any

import numpy as np

from glasp.benches.xspice import bands

POLE_RATIO = 6.0        # w_pole / w_c: the third pole's ripple filter, 6x the crossover
POLE_CAP_DIV = 10.0     # C_POLE = C_SHUNT / 10: the pole's capacitor barely loads node 1


@dataclass(frozen=True)
class LoopPlan:
    """The loop's stated numbers: reference (Hz), crossover as a fraction of it, phase margin
    (deg), the nominal N the filter is sized at, the pump current (uA), the window (V from each
    rail) and the supply (V) whose window spans the VCO's bands."""

    fref_hz: float
    fc_frac: float
    pm_deg: float
    n_nom: int
    i_ua: float
    window_v: float
    supply_v: float

    @property
    def fc_hz(self) -> float:
        return self.fref_hz * self.fc_frac


@dataclass(frozen=True)
class Filter:
    """The loop filter (ohm, F)."""

    c_shunt_f: float
    r_zero_ohm: float
    c_zero_f: float
    r_pole_ohm: float
    c_pole_f: float

    def to_json(self) -> dict[str, float]:
        return {k: float(f"{v:.6g}") for k, v in asdict(self).items()}


def kvco_hz_per_v(word: int, supply_v: float, window_v: float) -> float:
    """Band `word`'s gain (Hz/V): its table range over the VCTRL window."""
    lo, hi = bands()["bands"][word]
    return (hi - lo) * 1e6 / (supply_v - 2 * window_v)


def vctrl_frac(word: int, f_hz: float) -> float:
    """Where `f_hz` sits in band `word`, as a fraction of the VCTRL window (0: low edge)."""
    lo, hi = bands()["bands"][word]
    return (f_hz / 1e6 - lo) / (hi - lo)


def words_for(n: int, fref_hz: float, targets: tuple[float, ...]) -> list[int]:
    """For divide ratio `n`, the band words that put N x fref nearest each fraction of the
    window in `targets` (distinct words, in `targets` order)."""
    out: list[int] = []
    for x in targets:
        order = sorted(range(len(bands()["bands"])),
                       key=lambda w: (abs(vctrl_frac(w, n * fref_hz) - x), w))
        out.append(next(w for w in order if w not in out))
    return out


def spread(pm_deg: float) -> tuple[float, float]:
    """(phi2 in deg, sqrt_b) for a phase margin `pm_deg` (module docstring)."""
    phi2 = math.radians(pm_deg) + math.atan(1.0 / POLE_RATIO)
    return math.degrees(phi2), math.tan(phi2) + 1.0 / math.cos(phi2)


def size_filter(plan: LoopPlan, kv_hz_per_v: float) -> Filter:
    """The filter at `plan` for a VCO gain `kv_hz_per_v` (module docstring)."""
    wc = 2 * math.pi * plan.fc_hz
    _, sqrt_b = spread(plan.pm_deg)
    b = sqrt_b ** 2
    i_a = plan.i_ua * 1e-6
    c_tot = i_a / (2 * math.pi) * (2 * math.pi * kv_hz_per_v) * sqrt_b / (plan.n_nom * wc ** 2)
    c_shunt = c_tot / b
    c_zero = c_tot - c_shunt
    c_pole = c_shunt / POLE_CAP_DIV
    vals = (c_shunt, sqrt_b / (wc * c_zero), c_zero, 1.0 / (POLE_RATIO * wc * c_pole), c_pole)
    return Filter(*(float(f"{v:.6g}") for v in vals))     # to 6 digits, as netlisted


def transimpedance(f: Filter, s: np.ndarray) -> np.ndarray:
    """VCTRL / I_pump (ohm) of the filter at complex frequencies `s` (rad/s)."""
    y1 = s * f.c_shunt_f + s * f.c_zero_f / (1 + s * f.r_zero_ohm * f.c_zero_f) \
        + s * f.c_pole_f / (1 + s * f.r_pole_ohm * f.c_pole_f)
    return 1.0 / y1 / (1 + s * f.r_pole_ohm * f.c_pole_f)


def loop_gain(f: Filter, i_ua: float, kv_hz_per_v: float, n: int, w: np.ndarray) -> np.ndarray:
    """G(j w), w in rad/s (module docstring)."""
    s = 1j * np.asarray(w, float)
    return i_ua * 1e-6 / (2 * math.pi) * transimpedance(f, s) * 2 * math.pi * kv_hz_per_v / (n * s)


def margins(f: Filter, i_ua: float, kv_hz_per_v: float, n: int) -> dict[str, float]:
    """{crossover (Hz), phase margin (deg)} of the loop: |G| = 1 by bisection on log w."""
    lo, hi = 2 * math.pi * 1.0, 2 * math.pi * 1e9
    mag = lambda w: abs(loop_gain(f, i_ua, kv_hz_per_v, n, np.array([w]))[0])  # noqa: E731
    if not mag(lo) > 1 > mag(hi):
        raise ValueError("the loop gain does not cross unity between 1 Hz and 1 GHz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) > 1 else (lo, mid)
    wc = math.sqrt(lo * hi)
    g = loop_gain(f, i_ua, kv_hz_per_v, n, np.array([wc]))[0]
    return {"fc_hz": wc / (2 * math.pi), "pm_deg": 180.0 + math.degrees(np.angle(g))}


def step_response(f: Filter, i_ua: float, kv_hz_per_v: float, n: int, dfref_hz: float,
                  t_s: np.ndarray) -> np.ndarray:
    """VCTRL's change (V) at times `t_s` after a reference frequency step of `dfref_hz` at t = 0
    in lock, from the loop's linear equations (continuous phase domain), integrated with a
    fourth-order Runge-Kutta at a step of a thousandth of the span's last time:
        C_SHUNT v1' = i - (v1 - v2)/R_ZERO - (v1 - v3)/R_POLE,  i = (I / 2 pi) theta_e
        C_ZERO v2' = (v1 - v2)/R_ZERO,    C_POLE v3' = (v1 - v3)/R_POLE
        theta_e' = 2 pi dfref - 2 pi K_VCO v3 / N."""
    i_a = i_ua * 1e-6

    def der(x: np.ndarray) -> np.ndarray:
        v1, v2, v3, th = x
        i = i_a / (2 * math.pi) * th
        return np.array([(i - (v1 - v2) / f.r_zero_ohm - (v1 - v3) / f.r_pole_ohm) / f.c_shunt_f,
                         (v1 - v2) / f.r_zero_ohm / f.c_zero_f,
                         (v1 - v3) / f.r_pole_ohm / f.c_pole_f,
                         2 * math.pi * dfref_hz - 2 * math.pi * kv_hz_per_v * v3 / n])

    t_s = np.asarray(t_s, float)
    h = float(t_s[-1]) / 1000.0
    x = np.zeros(4)
    out, t = [], 0.0
    for target in t_s:
        while t < target - 1e-15:
            dt = min(h, target - t)
            k1 = der(x)
            k2 = der(x + dt / 2 * k1)
            k3 = der(x + dt / 2 * k2)
            k4 = der(x + dt * k3)
            x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += dt
        out.append(x[2])
    return np.array(out)


def step_metrics(t_s: np.ndarray, dv: np.ndarray, final_v: float) -> dict[str, float]:
    """{overshoot (% of the final change), time of the peak (s)} of a step response `dv`."""
    k = int(np.argmax(np.asarray(dv) * np.sign(final_v)))
    return {"overshoot_pct": 100.0 * (float(dv[k]) / final_v - 1.0), "t_peak_s": float(t_s[k])}


def lock_estimate_cycles(f: Filter, plan: LoopPlan, dv_v: float) -> float:
    """A hand estimate of the cold start's lock time, in reference cycles: the slew of the
    filter's total capacitance by `dv_v` at half the pump current (the phase detector's duty
    while it slips cycles) plus ten loop time constants 1 / w_c."""
    c_tot = f.c_shunt_f + f.c_zero_f + f.c_pole_f
    t = c_tot * dv_v / (plan.i_ua * 1e-6 / 2) + 10.0 / (2 * math.pi * plan.fc_hz)
    return t * plan.fref_hz


def report(plan: LoopPlan, word: int, f: Filter, rows: list[dict[str, Any]]) -> str:
    """The sizing report (Markdown): the plan, every equation with its numbers, and the margins
    of each (N, word, PFD) the lock bench runs (`rows`: n, word, pfd, kv_hz_per_v, fc_hz,
    pm_deg)."""
    kv = kvco_hz_per_v(word, plan.supply_v, plan.window_v)
    wc = 2 * math.pi * plan.fc_hz
    phi2, sqrt_b = spread(plan.pm_deg)
    lines = [
        "# Behavioural loop: filter sizing", "",
        "Classic charge-pump PLL equations (glasp.sizing.loop_beh docstring).", "",
        f"- reference {plan.fref_hz / 1e6:g} MHz, crossover f_c = {plan.fc_frac:g} x f_ref = "
        f"{plan.fc_hz / 1e3:g} kHz (w_c = {wc:.4g} rad/s), phase margin {plan.pm_deg:g} deg",
        f"- nominal N = {plan.n_nom}, pump I = {plan.i_ua:g} uA, sizing band word {word}: "
        f"K_VCO = {kv / 1e6:.4g} MHz/V over the window {plan.window_v:g} V from each rail of "
        f"{plan.supply_v:g} V",
        f"- phi2 = {plan.pm_deg:g} + atan(1/{POLE_RATIO:g}) = {phi2:.3f} deg; sqrt_b = "
        f"tan(phi2) + sec(phi2) = {sqrt_b:.4f}; b = {sqrt_b ** 2:.4f}",
        f"- C_SHUNT = {f.c_shunt_f * 1e12:.4g} pF, C_ZERO = {f.c_zero_f * 1e12:.4g} pF, "
        f"R_ZERO = {f.r_zero_ohm / 1e3:.4g} kohm, C_POLE = {f.c_pole_f * 1e12:.4g} pF, "
        f"R_POLE = {f.r_pole_ohm / 1e3:.4g} kohm", "",
        "| N | word | PFD | K_VCO (MHz/V) | f_c (kHz) | PM (deg) |", "|---|---|---|---|---|---|"]
    lines += [f"| {r['n']} | {r['word']} | {r['pfd']} | {r['kv_hz_per_v'] / 1e6:.4g} | "
              f"{r['fc_hz'] / 1e3:.4g} | {r['pm_deg']:.2f} |" for r in rows]
    return "\n".join(lines) + "\n"
