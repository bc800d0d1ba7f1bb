"""loop_beh: the behavioural closed loop of issue 17 (the UWB synthesizer paper, section 2,
figure 1): REF, the behavioural PFD with the reset delay on Up's reset path (section 2.2,
equations (4)-(5)), the regulated pump `cp` at transistor level (schematic, its committed
default sizes), a third-order passive loop filter, the behavioural VCO with its 5-bit band word
(section 2.3) and the divider (section 2.4) back to FB. A behavioural block (BEHAVIOURAL): it is
a bench circuit, never drawn; its rows are the loop's lock and static offset (spec/loop_beh.yaml).

Its "sizes" are the loop's: the plan (LOOP: reference, crossover, phase margin, nominal N), the
filter sized from them (glasp.sizing.loop_beh), the PFD's Up-only delay, and the parts the lock
bench runs at every corner: N = 128, 200 and 255, each at two band words (the target N x f_ref at
about 35 % and 65 % of the VCTRL window, glasp.sizing.loop_beh.words_for) at typical, one of
the two at slow and fast (the 35 % word for N = 128 and 200, the 65 % word for 255: every N at
every corner, both words where the process is typical; the CI time budget, 40 minutes on two
cores, does not hold all six at every corner: a part costs 20-45 s of CPU), all with the
Up-delay PFD; the N = 200 part at its first word also takes the settling step. The traditional
PFD (figure 5(a)) runs in the tests, with a planted mismatch (tests/test_loop_beh.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.loop import STEP_FRAC, greatest, run_part
from glasp.benches.ngspice import corner_of
from glasp.benches.xspice import library_text
from glasp.circuit import subckt
from glasp.crosscheck import limits
from glasp.jobs import Chunked
from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.loop_beh import (Filter, LoopPlan, kvco_hz_per_v, lock_estimate_cycles,
                                   margins, report, size_filter, step_metrics, step_response,
                                   words_for)

NAME = "loop_beh"
PINS = ("VDD", "VSS")
LAYOUT = False
BEHAVIOURAL = True
PUMP = "cp"                  # the transistor-level pump in the loop
FREF_HZ = 5e6                # N = 128..255 puts the VCO at 640-1275 MHz (vco_bands.yaml)
FC_FRAC = 0.1                # crossover a tenth of the reference: the usual bound of a CP-PLL
PM_DEG = 45.0                # the usual margin of a CP-PLL: at 55 deg the loop settled its
                             # offset only after 90 cycles, at 45 by 55 (measured, both kits)
N_NOM = 200
N_LIST = (128, 200, 255)
WORD_AT = (0.35, 0.65)       # where in the VCTRL window each N's two band words put the target
DELTA_S = 250e-12            # the Up-only delay: inside the 200-460 ps a two-inverter reset
                             # chain gave on these kits (kit facts); the transistor PFD's sizing
                             # (issue 19) replaces it


@dataclass(frozen=True)
class LoopSizes:
    """The loop: its plan, the sizing band word, the filter, delta (s) and the parts."""

    plan: LoopPlan
    word: int
    filter: Filter
    delta_s: float
    parts: tuple[dict[str, Any], ...] = field(default_factory=tuple)

    def to_json(self) -> dict[str, Any]:
        return {"plan": dict(self.plan.__dict__), "word": self.word,
                "filter": self.filter.to_json(), "delta_s": self.delta_s,
                "parts": [dict(p) for p in self.parts]}


ALL_WORDS_AT = ("typical",)  # where every N runs at both band words; elsewhere one word an N
ONE_WORD = {128: 0, 200: 0, 255: 1}   # which of the two (WORD_AT's order) at the other corners


def _parts(corner: str = "typical") -> tuple[dict[str, Any], ...]:
    """The lock bench's parts at `corner` (module docstring)."""
    out = []
    for n in N_LIST:
        for k, w in enumerate(words_for(n, FREF_HZ, WORD_AT)):
            if corner in ALL_WORDS_AT or ONE_WORD[n] == k:
                out.append({"n": n, "word": w, "pfd": "beh", "step": n == N_NOM and k == 0})
    return tuple(out)


def _sizes(kit: Kit, i_ua: float, window_v: float) -> LoopSizes:
    supply = corner_of(kit, "typical").supply_v
    plan = LoopPlan(FREF_HZ, FC_FRAC, PM_DEG, N_NOM, float(i_ua), float(window_v), supply)
    word = words_for(N_NOM, FREF_HZ, (0.5,))[0]
    filt = size_filter(plan, kvco_hz_per_v(word, supply, window_v))
    return LoopSizes(plan, word, filt, DELTA_S, _parts())


def check_inputs(kit: Kit, inp: Any) -> None:
    """The pump's current and window are the loop's; the window must leave VCTRL room."""
    if not 0 < inp.window_v < corner_of(kit, "typical").supply_v / 2:
        raise SizingError(f"window {inp.window_v} V leaves no VCTRL range")
    if not inp.i_ua > 0:
        raise SizingError(f"pump current {inp.i_ua} uA must be positive")


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[LoopSizes, str]:
    """The loop at the run's pump current and window, with the sizing report."""
    sz = _sizes(kit, inp.i_ua, inp.window_v)
    rows = []
    for p in sz.parts:
        kv = kvco_hz_per_v(p["word"], sz.plan.supply_v, sz.plan.window_v)
        rows.append({"n": p["n"], "word": p["word"], "pfd": p["pfd"], "kv_hz_per_v": kv,
                     **margins(sz.filter, sz.plan.i_ua, kv, p["n"])})
    est = lock_estimate_cycles(sz.filter, sz.plan, sz.plan.supply_v - 2 * sz.plan.window_v)
    return sz, report(sz.plan, sz.word, sz.filter, rows) + (
        f"\nHand estimate of the cold start's lock (glasp.sizing.loop_beh.lock_estimate_cycles,"
        f" VCTRL across the window): {est:.1f} reference cycles.\n")


def default_sizes(kit: Kit) -> LoopSizes:
    return _sizes(kit, 100.0, kit.window_v)


def load_sizes(d: dict[str, Any]) -> LoopSizes:
    return LoopSizes(LoopPlan(**d["plan"]), int(d["word"]), Filter(**d["filter"]),
                     float(d["delta_s"]), tuple(dict(p) for p in d["parts"]))


def netlist(kit: Kit, sz: LoopSizes) -> str:
    """The SPICE the lock bench includes: the control library and the pump at its committed
    default sizes."""
    from glasp.cells import block_module

    pump = block_module(PUMP)
    return library_text() + "\n" + subckt(kit, pump.schematic(kit, pump.default_sizes(kit)),
                                          "sim")


def _loop(kit: Kit, inp: Any) -> dict[str, Any]:
    sz = _sizes(kit, inp.i_ua, inp.window_v)
    return {"fref_hz": sz.plan.fref_hz, "delta_s": sz.delta_s, "i_ua": sz.plan.i_ua,
            "window_v": sz.plan.window_v, "filter": sz.filter.to_json()}


def _run(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
         part: dict[str, Any]) -> dict[str, Any]:
    return run_part(kit, netlist, corner, run_dir, part, _loop(kit, inp), PUMP)


def spur_dbc(delta_s: float, di_a: float, i_a: float, kv_hz_per_v: float, c_f: float) -> float:
    """Equation (1) of the UWB synthesizer paper: 20 log10[delta^2 dI K_VCO / (4 pi C) (1 + dI/I)],
    K_VCO in Hz/V (as the paper quotes it), C the filter's shunt capacitor (the one the pulse
    charge lands on); -inf for dI = 0."""
    x = delta_s ** 2 * abs(di_a) * kv_hz_per_v / (4 * math.pi * c_f) * (1 + abs(di_a) / i_a)
    return 20 * math.log10(x) if x > 0 else -math.inf


def merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
          got: list[dict[str, Any]]) -> dict[str, Any]:
    """The rows at one corner from its parts (spec/loop_beh.yaml)."""
    sz = _sizes(kit, inp.i_ua, inp.window_v)
    if [(g["n"], g["word"], g["pfd"]) for g in got] != \
            [(p["n"], p["word"], p["pfd"]) for p in _parts(corner)]:
        raise ValueError(f"lock bench at {corner}: the parts back are not the parts sent")
    beh = [g for g in got if g["pfd"] == "beh"]
    nom = next(g for g in beh if g["step"])
    kv = kvco_hz_per_v(nom["word"], corner_of(kit, corner).supply_v, sz.plan.window_v)
    return {
        "lock_cycles": greatest([g["lock_cycles"] for g in beh]),
        "static_offset_ps": greatest([g["offset_err_ps"] for g in beh]),
        "spur_dbc": spur_dbc(nom["w_up_ps"] * 1e-12, (nom["iup_ua"] - nom["idn_ua"]) * 1e-6,
                             nom["idn_ua"] * 1e-6, kv, sz.filter.c_shunt_f),
        "parts": {f"{g['pfd']}_n{g['n']}_w{g['word']}": g for g in got},
        "corner": corner}


LOCK_BENCH = Chunked(parts=lambda kit, corner, inp: list(_parts(corner)),
                     run_part=_run, merge=merge)
BENCHES = {"lock": LOCK_BENCH}
CROSSCHECK_BENCHES: dict[str, str] = {}
CROSSCHECKS = {"settling_vs_model": "lock", "pump_current": "lock"}


def settling_disagreements(t_s: np.ndarray, dv_v: np.ndarray, model_v: np.ndarray,
                           final_v: float, lim: dict[str, float]) -> list[str]:
    """The measured VCTRL step `dv_v` against the model's `model_v` (same times): the RMS of
    their difference over the final change within `settle_rms`, and the overshoots within
    `settle_overshoot_pp` ([] when both agree)."""
    out = []
    rms = float(np.sqrt(np.mean((np.asarray(dv_v) - np.asarray(model_v)) ** 2))) / abs(final_v)
    if not rms <= lim["settle_rms"]:
        out.append(f"settling: RMS difference {rms:.4f} of the step > {lim['settle_rms']:g}")
    m, p = step_metrics(t_s, dv_v, final_v), step_metrics(t_s, model_v, final_v)
    d = abs(m["overshoot_pct"] - p["overshoot_pct"])
    if not d <= lim["settle_overshoot_pp"]:
        out.append(f"settling: overshoot {m['overshoot_pct']:.2f} % vs the model's "
                   f"{p['overshoot_pct']:.2f} % (off by {d:.2f} pp > "
                   f"{lim['settle_overshoot_pp']:g})")
    return out


def settling_check(kit: Kit, inp: Any, corner: str, r: dict[str, Any], lim: dict[str, float]
                   ) -> list[str]:
    """One corner's settling part against the linear model at the pump's measured current
    (the mean of Up's and Dn's at the locked OUT) and the band's gain."""
    sz = _sizes(kit, inp.i_ua, inp.window_v)
    steps = [g for g in r["parts"].values() if g.get("step")]
    if len(steps) != 1 or "step" not in steps[0]:
        return ["settling: no settling part in the run"]
    g = steps[0]
    # the VCO's bands span the corner's own window (vco_beh's vlo, vhi at the corner's supply)
    kv = kvco_hz_per_v(g["word"], corner_of(kit, corner).supply_v, sz.plan.window_v)
    t = np.array(g["step"]["t_s"])
    i_ua = (g["iup_ua"] + g["idn_ua"]) / 2
    df = sz.plan.fref_hz * STEP_FRAC
    model = step_response(sz.filter, i_ua, kv, g["n"], df, t)
    return settling_disagreements(t, np.array(g["step"]["dv_v"]), model,
                                  g["n"] * df / kv, lim)


def deviation_limit_pct() -> float:
    """The pump's deviation row (spec/cp.yaml deviation_pct): how far I_up and I_dn may sit from
    the design current."""
    from glasp.spec import load_spec

    return float(load_spec(PUMP)["rows"]["deviation_pct"]["limit"])


def pump_current_check(parts: dict[str, dict[str, Any]], i_ua: float, limit_pct: float
                       ) -> list[str]:
    """Each part's I_up and I_dn at its locked OUT against the design current `i_ua`: within
    `limit_pct` % (the pump's deviation row), else a disagreement; the settling check models the
    loop at the pump's measured current, so a pump at twice its current would agree with its own
    model and only this catches it. A current that is missing or not finite disagrees."""
    out = []
    for name, g in parts.items():
        for key in ("iup_ua", "idn_ua"):
            v = g.get(key)
            dev = abs(float(v) / i_ua - 1) * 100 if isinstance(v, (int, float)) else math.nan
            if not dev <= limit_pct:
                out.append(f"pump current: {name} {key} {v} uA is {dev:.3f} % from the design "
                           f"{i_ua:g} uA (> {limit_pct:g} %, the pump's deviation row)")
    return out


def crosschecks(kit: Kit, inp: Any, sizes: Any, results: dict) -> dict[str, Any]:
    """settling_vs_model and pump_current at every (view, corner) the lock bench ran."""
    lim = limits(NAME)
    dev = deviation_limit_pct()
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        if bench == "lock":
            out.setdefault("settling_vs_model", {}).setdefault(view, {})[corner] = \
                settling_check(kit, inp, corner, r, lim)
            out.setdefault("pump_current", {}).setdefault(view, {})[corner] = \
                pump_current_check(r["parts"], float(inp.i_ua), dev)
    return out


def spec_faults(kit: Kit, sz: Any, run_dir: Path) -> list[dict[str, Any]]:
    """None here: the planted pump mismatch is a copy the tests make (tests/test_loop_beh.py)."""
    return []
