"""The behavioural loop bench: REF, the behavioural PFD, the transistor-level pump, the third-order
loop filter, the behavioural VCO and the divide-by-N chain back to FB (issue 17; the UWB synthesizer paper,
section 2, figure 1).

One transient a part (a part: divide ratio N, band word, PFD kind, with or without the settling
step), from a cold start: VCTRL and the filter at 0 V (`.ic`, so the operating point holds them
there and the pump starts from its DC state below the window), REF and the VCO from phase 0.
The control side runs digital from REF to the pump's controls and from the VCO to FB
(glasp/cells/xspice/control.spice says why); the only analog nets are the pump's, the filter's
and VCTRL. Ideal elements of the bench: the supply, IREF (with its compliance diode), the band
and REF sources, the filter's R and C (off chip in the paper).

Read from ngspice's own event record (`eprint`, 0.01 ps resolution at 10 us) of REF, FB, Up and
Dn, and the analog VCTRL and OUT:
- phase error e_k = t(FB) - t(REF) for each REF rising edge k, the edges paired one to one (the
  one FB edge within half a period of REF edge k; none or two give inf); the record must hold
  every REF edge the part runs;
- lock: the first cycle k (1 = the first REF edge) from which |e| <= LOCK_PS to the run's end
  (the settling part: to its step), at least LOCK_HOLD cycles; `lock_cycles` = k, inf when the
  run never locks or loses lock;
- the static offset: the mean of e over the last OFFSET_CYCLES cycles; it must be settled
  (|mean of their first half - mean of their second half| <= SETTLED_PS) and the run locked
  before them, else the figure is undecided (inf, with the reason);
- w_up, w_dn: the mean Up and Dn pulse widths over the same cycles (the reset delay delta plus
  the AND and reset delays, measured);
- the offset row's figure of a part (offset_figure_ps): |measured - predicted| within
  max(10 % |predicted|, 2 ps), the sign the prediction's where |predicted| > 2 ps;
- the pump's DC currents at the locked OUT (a second deck: two copies of the pump with OUT
  held at the mean OUT of those cycles, one with Up on, one with Dn on), and the prediction
      Up-delay PFD (equations (4)-(5)):  e = -(I_up - I_dn) w_up / I_dn
      traditional PFD (equation (2)):      e = -(I_up - I_dn) w_dn / I_up   (REF leading)
                                                or -(I_up - I_dn) w_up / I_dn (FB leading);
- with the settling step (one part a corner): at STEP_CYCLE reference periods REF's frequency
  steps up by STEP_FRAC; VCTRL's change from its mean over the five cycles before, over the next
  STEP_SPAN cycles (its mean over each reference cycle, so the pump's ripple cancels, at the
  cycle's middle), against the loop sizing's linear model (glasp/sizing).
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.charge import integral
from glasp.benches.dc import DIODE_MODEL, compliance_line
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, read_wrdata,
                                   run_deck, subckt_pins)
from glasp.benches.xspice import DIVIDER_BITS, HZ_PER_V, N_MIN, WORD_BITS, word_bits
from glasp.kits import Kit

LOCK_PS = 100.0        # lock: |phase error| within 100 ps (0.05 % of a 200 ns reference period)
LOCK_HOLD = 10         # ... for 10 reference cycles in a row
# Reference cycles a lock part runs: lock by cycle 24-30, the offset settled by cycle 55 (SKY130
# typical N 255 word 4, SG13G2 slow N 128 word 31, the loop at 45 deg: measured), then the last
# 10 are averaged. (At 55 deg the same parts locked at cycles 39-44 and needed 90.)
CYCLES = 70
OFFSET_CYCLES = 10     # the last cycles the offset is the mean of
SETTLED_PS = 0.5       # the offset's two halves within 0.5 ps: settled
STEP_CYCLE = 70        # the settling part: REF steps after this many cycles
STEP_FRAC = 0.005      # by 0.5 % (linear: VCTRL moves by about 20 mV)
STEP_SPAN = 30         # cycles after the step (its peak comes at about 5, the ringing is gone by 20)
# The offset row (issue 17): the locked offset within 10 % of -dI delta / I or 2 ps, whichever is
# larger, with the prediction's sign where it is above 2 ps. The floor is the loop's spec row's
# limit (static_offset_ps; its tests compare the two).
OFFSET_FLOOR_PS = 2.0
OFFSET_REL = 0.10
EDGE_S = 20e-12
TMAX_NS = 2.0
PFDS = {"beh": "pfd_beh_d", "trad": "pfd_trad_beh_d"}
# The transient's reltol (the DC decks keep the header's 1e-5): SKY130 typical, N 200, word 9,
# measured: offset -0.378 ps at 1e-4 in 21 s against -0.259 ps at 1e-5 in 31 s; 0.12 ps is far
# inside the 2 ps the offset row allows.
RELTOL_TRAN = 1e-4
# ngspice cuts trtol to 1 when XSPICE devices are present; that stays: with xtrtol=7 the part
# ran in 15.6 s against 21.2 s and moved the offset by 0.05 ps on SKY130 typical, but on SG13G2
# slow it moved it by 0.68 ps (-3.23 against -3.91 ps) and left it unsettled (N 200, word 9).


def part_cycles(part: dict[str, Any]) -> int:
    """The reference cycles a part simulates."""
    return STEP_CYCLE + STEP_SPAN if part["step"] else CYCLES


def loop_deck(kit: Kit, netlist: Path, corner: str, part: dict[str, Any],
              loop: dict[str, Any], top: str) -> str:
    """The transient deck of one part. `loop`: fref_hz, delta_s, i_ua, window_v, the filter
    (the loop sizing's Filter.to_json); `top` the pump's subckt in `netlist`."""
    c = corner_of(kit, corner)
    s = c.supply_v
    f = loop["filter"]
    fref_mhz = loop["fref_hz"] / HZ_PER_V
    tstop = part_cycles(part) / loop["fref_hz"]
    if part["step"]:
        t0 = STEP_CYCLE / loop["fref_hz"]
        ref = f"PWL(0 {fref_mhz:.9g} {t0:.9g} {fref_mhz:.9g} {t0 + 1e-12:.9g} " \
              f"{fref_mhz * (1 + STEP_FRAC):.9g})"
    else:
        ref = f"{fref_mhz:.9g}"
    pbits = " ".join("n_hi" if b else "n_lo" for b in word_bits(part["n"] - N_MIN, DIVIDER_BITS))
    bbits = word_bits(part["word"], WORD_BITS)
    pins = {"VDD": "vdd", "VSS": "vss", "IREF": "iref", "UP": "up", "UPB": "upb", "DN": "dn",
            "DNB": "dnb", "OUT": "out"}
    w = loop["window_v"]
    lines = header("loop bench", kit, c, None) + [
        f".include {Path(netlist).resolve()}", f".options method=gear reltol={RELTOL_TRAN:g}",
        DIODE_MODEL,
        f"VDD vdd 0 {s:g}", "VSS vss 0 0",
        f"IREF vdd iref {loop['i_ua']:g}u", compliance_line("iref"),
        f"VRC n_refc 0 {ref}", "aref n_refc n_ref loop_ref",
        f".model loop_ref d_osc(cntl_array=[1 10000] freq_array=[{HZ_PER_V:g} "
        f"{HZ_PER_V * 1e4:g}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "ahi n_hi loop_one", "alo n_lo loop_zero", ".model loop_one d_pullup",
        ".model loop_zero d_pulldown",
        f"xpfd n_ref n_fb n_u n_ub n_d n_db {PFDS[part['pfd']]} delta={loop['delta_s']:g}",
        f"xdac n_u n_ub n_d n_db up upb dn dnb pfd_dac_d vdd={s:g}",
        dut_line("PUMP", Path(netlist), top, pins),
        f"CSH out 0 {f['c_shunt_f']:g}", f"RZ out nz {f['r_zero_ohm']:g}",
        f"CZ nz 0 {f['c_zero_f']:g}", f"RP out vctrl {f['r_pole_ohm']:g}",
        f"CP vctrl 0 {f['c_pole_f']:g}",
        *(f"VB{k} b{k} 0 {s * b:g}" for k, b in enumerate(bbits)),
        f"xvco vdd vss vctrl {' '.join(f'b{k}' for k in range(WORD_BITS))} n_vco vco_beh_d "
        f"vdd={s:g} vlo={w:g} vhi={s - w:g}",
        f"xdiv n_vco n_fb {pbits} divider_d",
        ".ic v(out)=0 v(nz)=0 v(vctrl)=0",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"tran {EDGE_S / 2:g} {tstop:.9g} 0 {TMAX_NS:g}n",
        "wrdata loop.dat v(vctrl) v(out)",
        "eprint n_ref n_fb n_u n_d > events.txt", ".endc", ".end", ""]
    return "\n".join(lines)


def read_events(path: Path, names: tuple[str, ...]) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """{node: (rising edge times, falling edge times)} from an `eprint` file of the nodes
    `names` in that order: after "Time or Step" the node names, then one row a time with one value
    a node (0s, 1s, Us...), up to "**** Messages ****". BenchError for a missing file, other node
    names, a row of another length or that does not parse, no data, or a node that never rises."""
    if not Path(path).is_file():
        raise BenchError(f"event record {path} is missing")
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        k0 = next(k for k, ln in enumerate(lines) if ln.strip() == "Time or Step")
    except StopIteration:
        raise BenchError(f"{path}: no 'Time or Step' header") from None
    got = [ln.strip() for ln in lines[k0 + 1:k0 + 1 + len(names)]]
    if got != list(names):
        raise BenchError(f"{path}: nodes {got}, expected {list(names)}")
    rows = []
    for ln in lines[k0 + 1 + len(names):]:
        if ln.startswith("****"):
            break
        tok = ln.split()
        if not tok:
            continue
        try:
            t = float(tok[0])
        except ValueError:
            raise BenchError(f"{path}: an event row does not parse: {ln!r}") from None
        if len(tok) != len(names) + 1 or not math.isfinite(t) \
                or any(v[:1] not in "01U" for v in tok[1:]):
            raise BenchError(f"{path}: an event row does not parse: {ln!r}")
        rows.append((t, [v[0] for v in tok[1:]]))
    if len(rows) < 3:
        raise BenchError(f"{path}: no event rows for {names}")
    out = {}
    for k, name in enumerate(names):
        rise, fall, last = [], [], rows[0][1][k]
        for t, vals in rows[1:]:
            v = vals[k]
            if v != last:
                (rise if (last, v) == ("0", "1") else fall if (last, v) == ("1", "0") else [])\
                    .append(t)
            last = v
        if not rise:
            raise BenchError(f"{path}: node {name} never rises")
        out[name] = (np.array(rise), np.array(fall))
    return out


def require_ref_edges(ref: np.ndarray, part: dict[str, Any], where: Path) -> None:
    """BenchError unless the event record holds a REF rising edge for every cycle the part runs
    (a record cut short would shift the offset's last cycles onto earlier ones)."""
    if len(ref) < part_cycles(part):
        raise BenchError(f"{where}: the event record holds {len(ref)} REF edges, the part runs "
                         f"{part_cycles(part)} cycles")


def phase_errors(ref: np.ndarray, fb: np.ndarray) -> np.ndarray:
    """t(FB) - t(REF) (s) for each REF rising edge, paired one to one: REF edge k owns the FB
    edges from half-way to REF edge k-1 up to (not including) half-way to REF edge k+1 (the first
    and last edge a half period outside, from the neighbouring period); exactly one FB edge
    there gives its error, none or more than one gives inf (FB at another frequency is never
    in lock)."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if len(ref) < 2:
        return np.full(len(ref), math.inf)
    mid = (ref[1:] + ref[:-1]) / 2
    lo = np.concatenate(([ref[0] - (ref[1] - ref[0]) / 2], mid))
    hi = np.concatenate((mid, [ref[-1] + (ref[-1] - ref[-2]) / 2]))
    a, b = np.searchsorted(fb, lo, "left"), np.searchsorted(fb, hi, "left")
    out = np.full(len(ref), math.inf)
    one = (b - a) == 1
    out[one] = fb[a[one]] - ref[one]
    return out


def lock_cycle(err_ps: np.ndarray, bound_ps: float = LOCK_PS, hold: int = LOCK_HOLD) -> float:
    """The first cycle (1-based) from which |err| <= bound to the last cycle, at least `hold`
    cycles of them; inf when there is none (lock lost after it was reached is no lock)."""
    ok = np.abs(np.asarray(err_ps, float)) <= bound_ps
    bad = np.flatnonzero(~ok)
    k = int(bad[-1]) + 1 if len(bad) else 0
    return float(k + 1) if len(ok) - k >= hold else math.inf


def widths(rise: np.ndarray, fall: np.ndarray, after: float) -> np.ndarray:
    """The widths (s) of the pulses that rise at or after `after`."""
    out = []
    for t in rise[rise >= after]:
        f = fall[fall > t]
        if len(f):
            out.append(f[0] - t)
    return np.array(out)


def predicted_offset_s(pfd: str, iup_ua: float, idn_ua: float, w_up_s: float,
                       w_dn_s: float) -> float:
    """The static offset t(FB) - t(REF) the PFD's equations give (module docstring)."""
    di = iup_ua - idn_ua
    if pfd == "beh":
        return -di * w_up_s / idn_ua
    e = -di * w_up_s / idn_ua
    return e if e <= 0 else -di * w_dn_s / iup_ua


def dc_deck(kit: Kit, netlist: Path, corner: str, out_v: float, i_ua: float, top: str) -> str:
    """Two copies of the pump with OUT held at `out_v`: `u` with Up on, `d` with Dn on; writes
    i.dat (the current each drives into OUT, A)."""
    c = corner_of(kit, corner)
    s = c.supply_v
    lines = header("loop bench, pump at the locked OUT", kit, c, None) + [
        f".include {Path(netlist).resolve()}", DIODE_MODEL, f"VDD vdd 0 {s:g}", "VSS vss 0 0",
        "VHI hi 0 " + f"{s:g}", "VLO lo 0 0"]
    for tag, up in (("u", True), ("d", False)):
        ctl = {"UP": "hi" if up else "lo", "UPB": "lo" if up else "hi",
               "DN": "lo" if up else "hi", "DNB": "hi" if up else "lo"}
        lines += [f"IREF_{tag} vdd iref_{tag} {i_ua:g}u", compliance_line(f"iref_{tag}", tag=f"_{tag}"),
                  f"VH_{tag} out_{tag} 0 {out_v:.9g}",
                  dut_line(f"P_{tag}", Path(netlist), top, {"VDD": "vdd", "VSS": "vss",
                           "IREF": f"iref_{tag}", "OUT": f"out_{tag}", **ctl})]
    lines += [".control", "op", "let iu = i(VH_u)", "let idn = -i(VH_d)", "option numdgt=12",
              "print iu idn > i.dat", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_currents(kit: Kit, netlist: Path, corner: str, run_dir: Path, out_v: float,
                  i_ua: float, top: str) -> dict[str, float]:
    """{iup_ua, idn_ua} of the pump at OUT = `out_v` (dc_deck): Up's current into OUT, Dn's out
    of it; BenchError unless both are positive."""
    run_deck(kit, dc_deck(kit, netlist, corner, out_v, i_ua, top), run_dir, "pump_dc", ["i.dat"])
    return read_currents(run_dir / "i.dat", out_v)


def read_currents(path: Path, out_v: float) -> dict[str, float]:
    """{iup_ua, idn_ua} from dc_deck's i.dat (ngspice `print` lines `iu = ...`, `idn = ...`, A);
    BenchError for a line that does not parse, another set of names, or a current that is not
    finite or not positive."""
    got = {}
    for ln in Path(path).read_text().splitlines():
        name, _, val = ln.partition("=")
        try:
            got[name.strip()] = float(val) * 1e6
        except ValueError as exc:
            raise BenchError(f"{path}: a line does not parse: {ln!r}") from exc
    if sorted(got) != ["idn", "iu"]:
        raise BenchError(f"{path}: expected iu and idn, got {sorted(got)}")
    iup, idn = got["iu"], got["idn"]
    if not (math.isfinite(iup) and math.isfinite(idn)):
        raise BenchError(f"{path}: pump currents at {out_v:.4f} V not finite: "
                         f"up {iup:.4g} uA, down {idn:.4g} uA")
    if not (iup > 0 and idn > 0):
        raise BenchError(f"{path}: pump currents at {out_v:.4f} V not positive: "
                         f"up {iup:.4g} uA, down {idn:.4g} uA")
    return {"iup_ua": iup, "idn_ua": idn}


def offset_allowance_ps(predicted_ps: float) -> float:
    """How far the measured offset may sit from the prediction (issue 17): 10 % of |prediction|
    or the 2 ps floor, whichever is larger; nan for a prediction that is not finite."""
    if not math.isfinite(predicted_ps):
        return math.nan
    return max(OFFSET_REL * abs(predicted_ps), OFFSET_FLOOR_PS)


def offset_sign_ok(measured_ps: float, predicted_ps: float) -> bool:
    """The measured offset has the predicted sign wherever |prediction| is above the 2 ps floor
    (below it the sign is not asked: the pump's own charge may set it)."""
    if abs(predicted_ps) <= OFFSET_FLOOR_PS:
        return True
    return math.copysign(1.0, measured_ps) == math.copysign(1.0, predicted_ps) and measured_ps != 0


def offset_figure_ps(measured_ps: float, predicted_ps: float) -> float:
    """The offset row's figure of one part, held against the row's 2 ps: |measured - predicted|
    less what the 10 % branch allows above the floor (max(0, 10 % |predicted| - 2 ps)), so the
    figure is within 2 ps exactly when |measured - predicted| <= max(10 % |predicted|, 2 ps);
    inf when the sign is wrong where |predicted| > 2 ps (the magnitude test already fails there:
    |measured - predicted| >= |predicted| > the allowance; checked on its own all the same);
    nan when either figure is not finite."""
    if not (math.isfinite(measured_ps) and math.isfinite(predicted_ps)):
        return math.nan
    if not offset_sign_ok(measured_ps, predicted_ps):
        return math.inf
    extra = offset_allowance_ps(predicted_ps) - OFFSET_FLOOR_PS
    return abs(measured_ps - predicted_ps) - extra


def greatest(values: list[float]) -> float:
    """The greatest of `values`; nan when any is nan, whatever its position (Python's max drops
    a nan that is not first); ValueError when there are none."""
    v = [float(x) for x in values]
    if not v:
        raise ValueError("greatest of no values")
    return math.nan if any(math.isnan(x) for x in v) else max(v)


def offset_reasons(lock: float, n_cycles: int, drift_ps: float) -> list[str]:
    """Why a part's offset is undecided: the loop locked too late for its last OFFSET_CYCLES
    (lock held LOCK_HOLD cycles before them), or the two halves of those cycles differ by more
    than SETTLED_PS ([] when it is decided)."""
    out = []
    if not lock <= n_cycles - OFFSET_CYCLES - LOCK_HOLD + 1:
        out.append(f"not locked before the offset's last {OFFSET_CYCLES} cycles "
                   f"(lock at cycle {lock})")
    if not abs(drift_ps) <= SETTLED_PS:
        out.append(f"offset not settled: its halves differ by {drift_ps:.3f} ps > "
                   f"{SETTLED_PS} ps")
    return out


def cycle_means(t: np.ndarray, v: np.ndarray, edges: np.ndarray) -> np.ndarray:
    """The mean of `v` over each interval between consecutive `edges` (glasp.benches.charge's
    trapezoidal integral)."""
    return np.array([integral(t, v, a, b) / (b - a) for a, b in zip(edges, edges[1:])])


def run_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, part: dict[str, Any],
             loop: dict[str, Any], top: str) -> dict[str, Any]:
    """One part (module docstring): the transient, its readings, and the pump's DC currents at
    the locked OUT with the offset's prediction."""
    deck = loop_deck(kit, netlist, corner, part, loop, top)
    run_deck(kit, deck, run_dir, "loop", ["loop.dat", "events.txt"])
    ev = read_events(run_dir / "events.txt", ("n_ref", "n_fb", "n_u", "n_d"))
    ref, fb = ev["n_ref"][0], ev["n_fb"][0]
    require_ref_edges(ref, part, run_dir)
    err_ps = phase_errors(ref, fb) * 1e12
    n_lock = CYCLES if not part["step"] else STEP_CYCLE
    err_lock = err_ps[:n_lock]
    out: dict[str, Any] = {**part, "phase_err_ps": [round(float(x), 3) for x in err_ps],
                           "lock_cycles": lock_cycle(err_lock)}
    tail = err_lock[-OFFSET_CYCLES:]
    first, second = tail[:OFFSET_CYCLES // 2].mean(), tail[OFFSET_CYCLES // 2:].mean()
    out["offset_ps"] = float(tail.mean())
    out["offset_drift_ps"] = float(second - first)
    out["reasons"] = offset_reasons(out["lock_cycles"], n_lock, out["offset_drift_ps"])
    t_from = ref[n_lock - OFFSET_CYCLES] - 0.5 / loop["fref_hz"]
    t_to = ref[n_lock - 1] + 0.5 / loop["fref_hz"] if n_lock < len(ref) else math.inf
    w_up = widths(*ev["n_u"], t_from)
    w_dn = widths(*ev["n_d"], t_from)
    w_up, w_dn = w_up[: OFFSET_CYCLES], w_dn[: OFFSET_CYCLES]
    if len(w_up) < OFFSET_CYCLES or len(w_dn) < OFFSET_CYCLES:
        raise BenchError(f"{run_dir}: fewer than {OFFSET_CYCLES} Up/Dn pulses in the last cycles")
    out["w_up_ps"], out["w_dn_ps"] = float(w_up.mean() * 1e12), float(w_dn.mean() * 1e12)
    d = read_wrdata(run_dir / "loop.dat")
    t = d["time"]
    if t[-1] < part_cycles(part) / loop["fref_hz"] * (1 - 1e-9):
        raise BenchError(f"{run_dir}: the transient stopped at {t[-1]:.4g} s")
    k = (t >= t_from) & (t <= min(t_to, t[-1]))
    out["out_lock_v"] = float(np.mean(d["v(out)"][k]))
    out["vctrl_lock_v"] = float(np.mean(d["v(vctrl)"][k]))
    cur = pump_currents(kit, netlist, corner, run_dir / "dc", out["out_lock_v"], loop["i_ua"], top)
    out.update(cur)
    out["predicted_ps"] = predicted_offset_s(part["pfd"], cur["iup_ua"], cur["idn_ua"],
                                             out["w_up_ps"] * 1e-12, out["w_dn_ps"] * 1e-12) * 1e12
    out["offset_allow_ps"] = offset_allowance_ps(out["predicted_ps"])
    out["offset_sign_ok"] = offset_sign_ok(out["offset_ps"], out["predicted_ps"])
    out["offset_err_ps"] = offset_figure_ps(out["offset_ps"], out["predicted_ps"]) \
        if not out["reasons"] else math.inf
    if part["step"]:
        t_step = STEP_CYCLE / loop["fref_hz"]
        edges = ref[(ref > t_step - 5.5 / loop["fref_hz"])][: STEP_SPAN + 6]
        means = cycle_means(t, d["v(vctrl)"], edges)
        mid = (edges[:-1] + edges[1:]) / 2
        before = mid < t_step
        base = float(np.mean(means[before]))
        out["step"] = {"t_s": [float(x - t_step) for x in mid[~before]],
                       "dv_v": [float(x - base) for x in means[~before]], "base_v": base}
    return out
