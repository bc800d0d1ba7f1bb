"""Amplifier benches for the charge pump's operational transconductance amplifier (pins VDD VSS
IBIAS INP INN OUT; the caller names the .subckt, `top`).

IBIAS takes `ibias_ua` uA into the pin from VDD (ideal current source, one per copy). The input
common mode spans the window [window_v, supply - window_v] at the corner's own supply. Ideal
elements (huge L and C, controlled sources, AC injection sources) live in these decks only.

run_gain      open-loop DC gain two ways and the follower offset at N_CM common-mode points (one
              deck): (a) AC, follower loop closed for DC only through L_HUGE_H (OUT -> INN), INN
              AC-grounded through C_HUGE_F, AC source on INP (then on INN, through the huge C),
              gain = v(out)/(v(inp) - v(inn)) at GAIN_F_HZ; (b) DC slope of an open-loop copy
              whose INN is held (ideal VCVS) at the follower's INN = OUT and whose INP (then INN)
              sweeps +- DC_SWEEP_MV: both copies see the same pin voltages at zero sweep, so the
              slope is taken at the follower's own operating point. Offset = V(OUT) - V(INP) of
              the follower.
run_mc_offset 40 fixed-seed mismatch samples of the follower offset (kit mismatch sections; the
              seeding of glasp.benches.mc: `.options seed=N`), one ensemble deck.
run_loop_a2   loop gain of the A2 role: unity-gain follower loaded by `c_load_ff` to ground.
run_loop_a1   loop gain of the A1 role: OUT drives a PMOS-mirror gate (`c_gate_ff` to VDD); the
              mirror and replica are a VCCS into node n3 that feeds INP (n3 loaded by
              `r_n3_kohm` to VCM and `c_n3_ff` to ground, `cc_ff` from OUT to n3), VCM on INN.
run_step      small step at INP of the A2-role follower at mid-window: overshoot, 10-90 % rise
              time and the phase margin the second-order relation gives for that overshoot.

crosscheck_gain and crosscheck_pm compare the independent figures ([] = agree).
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.charge import check_tstop
from glasp.benches.dc import window_points
from glasp.benches.mc import corner_seed
from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, used_record)
from glasp.kits import Kit

AMP_PINS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")
N_CM = 7                  # common-mode points across the window (edges included)
# (a) AC gain: the DC feedback path. At 1 Hz the L/C network feeds back 1/(w^2 L C) = 2.5e-14
# and the L loads OUT with 6.3e12 ohm; the gain is also taken against v(inp) - v(inn).
L_HUGE_H = 1e12
C_HUGE_F = 1.0
GAIN_F_HZ = 1.0
FLAT_F_HZ = (0.1, 10.0)   # the AC gain must be flat over this band (crosscheck_gain's flat_db)
# (b) DC slope: INP sweeps +-DC_SWEEP_MV in DC_STEP_UV steps around the follower's point; the
# slope is the derivative at zero of a quadratic fitted to the points whose output lies within
# DC_FIT_OUT_MV of the follower's output (at least 3 points up to ~74 dB; two steps up to ~94 dB).
DC_SWEEP_MV = 1.0
DC_STEP_UV = 10.0
DC_FIT_OUT_MV = 50.0
RAIL_FRAC = 0.05          # a follower output within 5 % of the supply from a rail is "at a rail"
# Loop-gain AC sweep.
LOOP_F_HZ = (1.0, 1e11)
LOOP_PTS_DEC = 40
# A phase margin over this at any unity crossing is a broken loop, never a figure (loop_figures).
PM_MAX_DEG = 180.0
# Step bench.
EDGE_NS = 0.1
SETTLE_FRAC = 0.02        # last 10 % of the run must stay within 2 % of the step
# The cross-checks' tolerances (gain two ways, flatness, PM two ways) are the block's: the
# `crosschecks:` section of its spec, with their reasons (glasp.crosscheck.limits); the caller
# passes them to crosscheck_gain and crosscheck_pm.
# An overshoot at or below this counts as none (0.05 % would mean PM 75.0 deg). Measured: the
# stand-in OTAs with 1 pF (AC PM 88-91 deg) overshoot by 0 (SKY130) and 5e-9 % (SG13G2).
OS_FLOOR_PCT = 0.05
RECORD_KEYS = ("kit", "corner", "supply_v", "temp_c", "ibias_ua", "window_v", "netlist")


# ------------------------------------------------------------------ helpers

def cm_points(supply_v: float, window_v: float, n: int = N_CM) -> list[float]:
    """`n` common-mode voltages in V, evenly spaced over [window_v, supply_v - window_v]."""
    lo, hi = window_v, supply_v - window_v
    return [round(lo + k * (hi - lo) / (n - 1), 9) for k in range(n)]


def _amp(inst: str, netlist: Path, top: str, vdd: str, ib: str, inp: str, inn: str,
         out: str) -> str:
    """Instance line of the amplifier, pins by name (VSS on node vss)."""
    return dut_line(inst, netlist, top, dict(zip(AMP_PINS, (vdd, "vss", ib, inp, inn, out))))


def _biased(tag: str, netlist: Path, top: str, ibias_ua: float, inp: str, inn: str,
            out: str) -> list[str]:
    """One amplifier copy `tag` with its own IBIAS source from VDD."""
    return [f"IB_{tag} vdd ib_{tag} {ibias_ua:g}u",
            _amp(f"A_{tag}", netlist, top, "vdd", f"ib_{tag}", inp, inn, out)]


def _supplies(supply_v: float) -> list[str]:
    """VDD at `supply_v` V and VSS at 0 V."""
    return [f"VDD vdd 0 {supply_v:g}", "VSS vss 0 0"]


def _control(*body: str) -> list[str]:
    """The .control block around `body` (wrdata with one scale column and vector names)."""
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *body,
            ".endc", ".end", ""]


def _sim(kit: Kit, d: dict[str, np.ndarray], mismatch: bool = False) -> dict[str, Any]:
    """What the simulator reported: supply, temperature, section probes."""
    return {"sim_supply_v": float(d["v(vdd)"][0]), "sim_temp_c": float(d["v(tmeas)"][0]),
            "sim_section_probe": read_probes(kit, d, mismatch)}


def _db(x: float) -> float:
    """20 log10 |x| (floored at -600 dB for x = 0)."""
    return 20.0 * math.log10(max(abs(x), 1e-30))


def _at_rail(v: float, supply_v: float) -> bool:
    """True when `v` V lies within RAIL_FRAC of the supply from either rail."""
    return v < RAIL_FRAC * supply_v or v > (1 - RAIL_FRAC) * supply_v


def _base(kit: Kit, corner: str, netlist: Path, ibias_ua: float, window_v: float | None,
          bench: str, mismatch: bool = False) -> tuple[Any, float, dict[str, Any]]:
    """(corner, window in V, the record every bench starts from: used_record, bench, ibias_ua,
    window_v)."""
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    res = used_record(kit, c, Path(netlist), mismatch)
    res.update({"bench": bench, "ibias_ua": float(ibias_ua), "window_v": window_v})
    return c, window_v, res


# ------------------------------------------------------------------ 1, 2: gain and offset

def gain_deck(kit: Kit, netlist: Path, corner: str, ibias_ua: float, vcms: list[float],
              top: str) -> str:
    """The gain/offset deck; for each common-mode point k (one after the other, the VCM source
    altered) writes gain_op_<k>.dat, gain_ac_p_<k>.dat, gain_ac_n_<k>.dat, gain_dc_p_<k>.dat,
    gain_dc_n_<k>.dat (the AC and DC gains driven from INP and from INN).

    Copy `a0`: follower through L_HUGE_H; INN to an AC source through C_HUGE_F; INP on VCM.
    AC run p: AC 1 on VCM (INP); run n: AC 1 at INN (through the huge C); the gain is
    v(out)/(v(inp) - v(inn)) in both (positive for the right input sense).
    Copy `b0`: INN held by VCVS at v(inn_a0) - VDN (v(inn_a0) = OUT at DC), INP at VCM + VDP.
    DC run p sweeps VDP, run n sweeps VDN: dVout/dVDP and dVout/dVDN are the gains from INP
    and from INN (both positive for the right sense). Two copies in the deck and the points in
    sequence: an extracted netlist expands and solves once a copy, not once a point.
    """
    c = corner_of(kit, corner)
    lines = header("amplifier gain bench", kit, c, netlist) + _supplies(c.supply_v)
    lines += ["VDP vdp 0 0", "VDN vdn 0 0", f"VCM0 cm0 0 {vcms[0]:.9g} AC 1", "VAN0 acn0 0 0 AC 0",
              *_biased("a0", netlist, top, ibias_ua, "cm0", "inn_a0", "out_a0"),
              f"LA0 out_a0 inn_a0 {L_HUGE_H:g}", f"CA0 inn_a0 acn0 {C_HUGE_F:g}",
              "EX0 nx0 0 vdn 0 -1", "EN0 inn_b0 nx0 inn_a0 0 1", "EP0 inp_b0 cm0 vdp 0 1",
              *_biased("b0", netlist, top, ibias_ua, "inp_b0", "inn_b0", "out_b0")]

    def lets(side: str) -> list[str]:
        g = "(v(out_a0)/(v(cm0)-v(inn_a0)))"
        return [f"let g{side}r0 = real{g}", f"let g{side}i0 = imag{g}"]

    f0, f1 = FLAT_F_HZ
    ac = f"ac dec 10 {f0:g} {f1:g}"
    sweep = f"{-DC_SWEEP_MV * 1e-3:.9g} {DC_SWEEP_MV * 1e-3:.9g} {DC_STEP_UV * 1e-6:.9g}"
    body = []
    for k, v in enumerate(vcms):
        body += [f"alter VCM0 dc={v:.9g}", "alter @VCM0[acmag] = 1", "alter @VAN0[acmag] = 0",
                 "op", f"wrdata gain_op_{k}.dat v(out_a0) v(inn_a0) v(cm0) v(vdd) v(tmeas) "
                 f"{probe_vectors(kit)}",
                 ac, *lets("p"), f"wrdata gain_ac_p_{k}.dat gpr0 gpi0",
                 "alter @VCM0[acmag] = 0", "alter @VAN0[acmag] = 1",
                 ac, *lets("n"), f"wrdata gain_ac_n_{k}.dat gnr0 gni0",
                 f"dc VDP {sweep}", f"wrdata gain_dc_p_{k}.dat v(out_b0) v(out_a0)",
                 f"dc VDN {sweep}", f"wrdata gain_dc_n_{k}.dat v(out_b0) v(out_a0)"]
    lines += _control(*body)
    return "\n".join(lines)


def dc_slope(vd: np.ndarray, out: np.ndarray, out_ref: float) -> tuple[float, int, float]:
    """(dVout/dVin at vd = 0, points used, vd in V where out crosses out_ref) from a DC sweep.

    Fits a quadratic to the contiguous points around vd = 0 whose output lies within
    DC_FIT_OUT_MV of `out_ref` and returns its derivative at 0.
    """
    k0 = int(np.argmin(np.abs(vd)))
    near = np.abs(out - out_ref) <= DC_FIT_OUT_MV * 1e-3
    lo = hi = k0
    while lo > 0 and near[lo - 1]:
        lo -= 1
    while hi < len(vd) - 1 and near[hi + 1]:
        hi += 1
    if hi - lo + 1 < 3:
        lo, hi = max(k0 - 1, 0), min(k0 + 1, len(vd) - 1)
        if hi - lo + 1 < 3:
            raise BenchError("DC sweep too short for a slope")
        if np.max(np.abs(out[lo:hi + 1] - out_ref)) > 10 * DC_FIT_OUT_MV * 1e-3:
            raise BenchError(f"DC gain too high for a {DC_STEP_UV:g} uV sweep step: output "
                             f"moves {np.ptp(out[lo:hi + 1]):.3g} V in two steps")
    x, y = vd[lo:hi + 1], out[lo:hi + 1]
    p = np.polyfit(x, y - out_ref, 2)
    slope = float(p[1])
    # crossing of out_ref: root of the fit nearest 0
    roots = [r.real for r in np.roots(p) if abs(r.imag) < 1e-12] if p[0] != 0 else []
    cross = min(roots, key=abs) if roots else float("nan")
    return slope, hi - lo + 1, float(cross)


def _ac_gain(f: np.ndarray, g: np.ndarray) -> dict[str, Any]:
    """|g| in dB at GAIN_F_HZ, the sign of Re g there, and the largest change over the sweep."""
    kf = int(np.argmin(np.abs(np.log(f / GAIN_F_HZ))))
    if abs(f[kf] / GAIN_F_HZ - 1) > 1e-6:
        raise BenchError(f"AC sweep has no point at {GAIN_F_HZ} Hz")
    g_db = 20 * np.log10(np.maximum(np.abs(g), 1e-30))
    return {"db": float(g_db[kf]), "sign": int(np.sign(g[kf].real)), "complex": complex(g[kf]),
            "flat_db": float(np.max(np.abs(g_db - g_db[kf])))}


def run_gain(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, ibias_ua: float,
             window_v: float | None = None, n_cm: int = N_CM,
             top: str) -> dict[str, Any]:
    """Open-loop DC gain two ways and the follower offset at `n_cm` (>= 7) common-mode points.

    The gain is measured from INP (INN held: the issue's definition, and the A1 role's path)
    and from INN (INP held: the A2 follower's loop path); with a finite CMRR the two differ.
    Gains in dB, voltages in V, offsets in mV. Per point (`points`): vcm_v, out_v (follower
    output), offset_mv = V(OUT) - V(INP), at_rail; for each input x in (inp, inn):
    gain_<x>_ac_db (|v(out)/(v(inp)-v(inn))| at GAIN_F_HZ), gain_<x>_ac_sign (sign of its real
    part: -1 is an inverted sense), gain_<x>_ac_flat_db (largest change over FLAT_F_HZ),
    gain_<x>_dc_db and gain_<x>_dc_sign (DC slope), gain_<x>_dc_fit_points,
    gain_<x>_dc_cross_uv (sweep offset where the open-loop copy's OUT meets the follower's,
    ~0); gain_diff_ac_db (|g_inp + g_inn| / 2, the differential gain). Aliases of the INP
    figures: gain_ac_db, gain_dc_db. Figures: gain_db (min over the window of the INP AC gain:
    the spec row, side min), gain_dc_db (min of the INP DC-slope gain), gain_inn_db,
    gain_inn_dc_db, gain_diff_db (mins), the CM of each minimum (`_at_v`), gain_ac_flat_db
    (max), offset_sys_mv (max |offset|) and offset_sys_at_v, positive_feedback (a negative gain
    sign from either input either way, or a follower output at a rail).
    """
    if n_cm < 7:
        raise BenchError(f"the gain bench needs at least 7 common-mode points, got {n_cm}")
    c, window_v, res = _base(kit, corner, netlist, ibias_ua, window_v, "amp_gain")
    run_dir = Path(run_dir)
    vcms = cm_points(c.supply_v, window_v, n_cm)
    outs = [f"gain_{x}_{k}.dat" for k in range(len(vcms))
            for x in ("op", "ac_p", "ac_n", "dc_p", "dc_n")]
    run_deck(kit, gain_deck(kit, Path(netlist), corner, ibias_ua, vcms, top), run_dir, "gain",
             outs)
    n_dc = int(round(2 * DC_SWEEP_MV * 1e3 / DC_STEP_UV)) + 1
    pts = []
    for k, vcm in enumerate(vcms):
        op = read_wrdata(run_dir / f"gain_op_{k}.dat")
        ac = {x: read_wrdata(run_dir / f"gain_ac_{x[2]}_{k}.dat") for x in ("inp", "inn")}
        dc = {x: read_wrdata(run_dir / f"gain_dc_{x[2]}_{k}.dat") for x in ("inp", "inn")}
        for x in dc:
            if len(dc[x]["v-sweep"]) != n_dc:
                raise BenchError(f"DC sweep ({x}, point {k}) has {len(dc[x]['v-sweep'])} points, "
                                 f"expected {n_dc}")
        out_v = float(op["v(out_a0)"][0])
        pt: dict[str, Any] = {"vcm_v": vcm, "out_v": out_v,
                              "offset_mv": 1e3 * (out_v - float(op["v(cm0)"][0])),
                              "at_rail": _at_rail(out_v, c.supply_v)}
        g = {}
        for x in ("inp", "inn"):
            a = _ac_gain(ac[x]["frequency"], ac[x][f"g{x[2]}r0"] + 1j * ac[x][f"g{x[2]}i0"])
            g[x] = a.pop("complex")
            slope, n_fit, cross = dc_slope(dc[x]["v-sweep"], dc[x]["v(out_b0)"],
                                           float(dc[x]["v(out_a0)"][0]))
            pt.update({f"gain_{x}_ac_db": a["db"], f"gain_{x}_ac_sign": a["sign"],
                       f"gain_{x}_ac_flat_db": a["flat_db"], f"gain_{x}_dc_db": _db(slope),
                       f"gain_{x}_dc_sign": int(np.sign(slope)),
                       f"gain_{x}_dc_fit_points": n_fit, f"gain_{x}_dc_cross_uv": 1e6 * cross})
        pt["gain_diff_ac_db"] = _db(abs(g["inp"] + g["inn"]) / 2)
        pt["gain_ac_db"], pt["gain_dc_db"] = pt["gain_inp_ac_db"], pt["gain_inp_dc_db"]
        pts.append(pt)

    res.update(_sim(kit, op))
    res.update({"n_cm": n_cm, "gain_f_hz": GAIN_F_HZ})
    res.update(gain_summary(pts))
    res["points"] = pts
    return res


# the gain figures (lowest over the CM points) and the per-point key each is the minimum of
GAIN_MINIMA = (("gain_db", "gain_inp_ac_db"), ("gain_dc_db", "gain_inp_dc_db"),
               ("gain_inn_db", "gain_inn_ac_db"), ("gain_inn_dc_db", "gain_inn_dc_db"),
               ("gain_diff_db", "gain_diff_ac_db"))


def gain_summary(pts: list[dict[str, Any]]) -> dict[str, Any]:
    """The gain bench's figures over its CM points `pts` (run_gain's per-point records): each
    gain of GAIN_MINIMA the lowest over the points (dB) with its CM (`<name>_at_v`, V);
    gain_ac_flat_db the largest flatness error of either input (dB); offset_sys_mv the largest
    |offset| (mV) and its CM; positive_feedback when any point sits at a rail or shows a
    negative gain sign."""
    out: dict[str, Any] = {}
    for name, key in GAIN_MINIMA:
        p = min(pts, key=lambda q: q[key])
        out[name], out[f"{name}_at_v"] = p[key], p["vcm_v"]
    k_os = max(range(len(pts)), key=lambda i: abs(pts[i]["offset_mv"]))
    out.update({
        "gain_ac_flat_db": max(max(p["gain_inp_ac_flat_db"], p["gain_inn_ac_flat_db"])
                               for p in pts),
        "offset_sys_mv": abs(pts[k_os]["offset_mv"]), "offset_sys_at_v": pts[k_os]["vcm_v"],
        "positive_feedback": any(p["at_rail"] or min(p[f"gain_{x}_{m}_sign"] for x in
                                                     ("inp", "inn") for m in ("ac", "dc")) < 0
                                 for p in pts)})
    return out


# ------------------------------------------------------------------ 3: Monte Carlo offset

def mc_offset_deck(kit: Kit, netlist: Path, corner: str, ibias_ua: float, vcm: float,
                   sweep: list[float] | None, runs: int, seed: int, top: str) -> str:
    """Ensemble deck: `runs` followers on one VCM source at `vcm`; writes mc_offset.dat (op);
    with `sweep` (CM points, evenly spaced) also mc_offset_cm.dat (DC sweep of VCM: the same
    samples, each instance keeps its draw, at every point)."""
    c = corner_of(kit, corner)
    lines = header("amplifier Monte Carlo offset bench", kit, c, netlist, mismatch=True)
    lines += _supplies(c.supply_v) + [f"VCM cm 0 {vcm:.9g}"]
    for k in range(runs):
        lines += _biased(f"m{k}", netlist, top, ibias_ua, "cm", f"out{k}", f"out{k}")
    outs = " ".join(f"v(out{k})" for k in range(runs))
    sim = f"v(cm) v(vdd) v(tmeas) {probe_vectors(kit, mismatch=True)}"
    # `.options seed` draws at parse time: the deck is parsed once (`setseed` then `reset` parsed
    # it twice, and the expansion of 40 mismatched followers is most of the deck's time: 28-47 s
    # a parse on SKY130, measured at typical)
    lines.append(f".options seed={seed}")
    body = ["op", f"wrdata mc_offset.dat {outs} {sim}"]
    if sweep:
        step = (sweep[-1] - sweep[0]) / (len(sweep) - 1)
        body += [f"dc VCM {sweep[0]:.9g} {sweep[-1]:.9g} {step:.9g}",
                 f"wrdata mc_offset_cm.dat {outs}"]
    lines += _control(*body)
    return "\n".join(lines)


def run_mc_offset(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, ibias_ua: float,
                  window_v: float | None = None, runs: int = 40, seed: int | None = None,
                  all_points: bool = False, n_cm: int = N_CM,
                  top: str) -> dict[str, Any]:
    """`runs` fixed-seed mismatch samples of the follower offset V(OUT) - V(INP) in mV.

    One ensemble deck: `runs` followers (each its own IBIAS source) on one VCM source at
    mid-window, kit mismatch section, `.options seed` (drawn at parse). `seed` defaults to
    the corner's fixed seed (glasp.benches.mc.corner_seed). Figures at mid-window:
    offset_3sigma_mv (3 x sample sigma, ddof 1), offset_mc_sigma_mv, offset_mc_mean_mv,
    offset_mc_abs_mean_plus_3sigma_mv (|mean| + 3 sigma), offset_mc_mv (the samples). With
    `all_points`, a DC sweep of VCM over the `n_cm` CM points follows (the same samples):
    `points` (vcm_v, offset_mc_mean_mv, offset_3sigma_mv) and offset_3sigma_max_mv.
    BenchError when sigma is 0 (a kit tree with mismatch off).
    """
    if runs < 2:
        raise BenchError(f"Monte Carlo needs at least 2 runs, got {runs}")
    c, window_v, res = _base(kit, corner, netlist, ibias_ua, window_v, "amp_mc_offset",
                             mismatch=True)
    seed = corner_seed(corner) if seed is None else int(seed)
    mid = window_points(c.supply_v, window_v)["mid"]
    sweep = cm_points(c.supply_v, window_v, n_cm) if all_points else None
    run_dir = Path(run_dir)
    outs = ["mc_offset.dat"] + (["mc_offset_cm.dat"] if sweep else [])
    run_deck(kit, mc_offset_deck(kit, Path(netlist), corner, ibias_ua, mid, sweep, runs, seed,
                                 top), run_dir, "mc_offset", outs)
    d = read_wrdata(run_dir / "mc_offset.dat")
    s_mid = np.array([1e3 * (d[f"v(out{k})"][0] - d["v(cm)"][0]) for k in range(runs)])
    sigma = float(np.std(s_mid, ddof=1))
    if not sigma > 0:
        raise BenchError(f"Monte Carlo offset sigma is {sigma}: mismatch is off in "
                         f"{res['mos_section']}?")
    mean = float(np.mean(s_mid))
    res.update(_sim(kit, d, mismatch=True))
    res.update({"runs": runs, "seed": seed, "mid_v": float(d["v(cm)"][0]),
                "offset_3sigma_mv": 3 * sigma, "offset_mc_sigma_mv": sigma,
                "offset_mc_mean_mv": mean,
                "offset_mc_abs_mean_plus_3sigma_mv": abs(mean) + 3 * sigma,
                "offset_mc_mv": s_mid.tolist()})
    if sweep:
        dc = read_wrdata(run_dir / "mc_offset_cm.dat")
        v = dc["v-sweep"]
        if len(v) != len(sweep) or not np.allclose(v, sweep, atol=1e-9):
            raise BenchError(f"Monte Carlo CM sweep points {v.tolist()}, expected {sweep}")
        off = np.array([1e3 * (dc[f"v(out{k})"] - v) for k in range(runs)])   # [run, point]
        pts = [{"vcm_v": sweep[j], "offset_mc_mean_mv": float(np.mean(off[:, j])),
                "offset_3sigma_mv": float(3 * np.std(off[:, j], ddof=1))}
               for j in range(len(sweep))]
        res.update({"points": pts,
                    "offset_3sigma_max_mv": max(p["offset_3sigma_mv"] for p in pts)})
    return res


# ------------------------------------------------------------------ 4: loop gain

def loop_figures(f_hz: np.ndarray, t: np.ndarray) -> dict[str, Any]:
    """UGF in MHz and phase margin in degrees of the loop gain `t` (complex, T = -return/inject,
    positive real at DC for negative feedback) over the ascending frequencies `f_hz`.

    dc_loop_gain_db and dc_loop_sign (of Re T) at the lowest frequency. Every downward crossing
    of |T| = 1 (log-interpolated) gives a UGF and PM = 180 + phase there (phase unwrapped from
    the lowest frequency, where a negative-feedback loop sits at 0); ugf_mhz is the highest
    crossing, pm_deg the lowest PM over the crossings. No crossing: ugf_mhz 0 and pm_deg None
    when |T| < 1 throughout (no loop gain), None and None when |T| stays above 1 to the
    sweep's end. positive_feedback when Re T < 0 at the lowest frequency (pm_deg then None).
    A PM over PM_MAX_DEG (180) at any crossing is a broken loop (pm_over_180; pm_deg then None):
    a negative-feedback loop's phase at a crossing lies below its phase at DC, and a loop whose
    sense is inverted there reads 180 deg more (seen: a swapped A1, 251 deg). dc_loop_f_hz is
    the lowest frequency.
    """
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - 360.0 * np.round(ph[0] / 360.0)
    out: dict[str, Any] = {"dc_loop_gain_db": _db(float(mag[0])), "dc_loop_f_hz": float(f_hz[0]),
                           "dc_loop_sign": int(np.sign(t[0].real)),
                           "positive_feedback": bool(t[0].real < 0)}
    ugfs, pms = [], []
    for i in range(len(f_hz) - 1):
        if mag[i] >= 1.0 > mag[i + 1]:
            a, b = math.log(mag[i]), math.log(mag[i + 1])
            w = a / (a - b)
            lf = math.log(f_hz[i]) + w * (math.log(f_hz[i + 1]) - math.log(f_hz[i]))
            ugfs.append(math.exp(lf) / 1e6)
            pms.append(180.0 + float(ph[i] + w * (ph[i + 1] - ph[i])))
    out["crossings_mhz"] = ugfs
    out["crossing_pm_deg"] = pms
    out["pm_over_180"] = any(pm > PM_MAX_DEG for pm in pms)
    if ugfs:
        out["ugf_mhz"] = max(ugfs)
        out["pm_deg"] = None if out["positive_feedback"] or out["pm_over_180"] else min(pms)
    else:
        out["ugf_mhz"] = 0.0 if mag[0] < 1.0 else None
        out["pm_deg"] = None
    return out


def _loop_common(kit: Kit, run_dir: Path, stem: str, deck: str, names: list[str],
                 vcms: dict[str, float], ret: str, inj: str, c: Any,
                 res: dict[str, Any]) -> dict[str, Any]:
    """Run a loop deck, compute the per-point figures and the summary into `res`."""
    run_deck(kit, deck, run_dir, stem, [f"{stem}_op.dat", f"{stem}_v.dat", f"{stem}_i.dat"])
    op = read_wrdata(run_dir / f"{stem}_op.dat")
    dv = read_wrdata(run_dir / f"{stem}_v.dat")
    di = read_wrdata(run_dir / f"{stem}_i.dat")
    f = dv["frequency"]
    if not np.array_equal(f, di["frequency"]):
        raise BenchError(f"{stem}: the two injection runs have different frequencies")
    pts = {}
    for p in names:
        tv = dv[f"tvr_{p}"] + 1j * dv[f"tvi_{p}"]
        fig = loop_figures(f, double_injection(tv, di[f"ifr_{p}"] + 1j * di[f"ifi_{p}"]))
        vonly = loop_figures(f, tv)
        fig.update({"vcm_v": vcms[p], "out_v": float(op[f"v(out_{p})"][0]),
                    "at_rail": _at_rail(float(op[f"v(out_{p})"][0]), c.supply_v),
                    "ugf_vinj_mhz": vonly["ugf_mhz"], "pm_vinj_deg": vonly["pm_deg"]})
        pts[p] = fig
    res.update(_sim(kit, op))
    res.update({"loop_f_hz": list(LOOP_F_HZ), "return_node": ret, "inject_node": inj})
    res.update(loop_summary(pts))
    res["points"] = pts
    for p, q in pts.items():
        res.update({f"{k}_{p}": q[k] for k in ("ugf_mhz", "pm_deg", "dc_loop_gain_db", "out_v")})
    return res


def loop_summary(pts: dict[str, dict[str, Any]]) -> dict[str, Any]:
    """A loop bench's figures over its window points `pts` (loop_figures records by point):
    pm_deg the lowest PM (deg; None when any point has none), ugf_mhz the lowest UGF (MHz) of
    the points that have one, dc_loop_gain_db the lowest (dB), positive_feedback and
    pm_over_180 (a broken loop: its pm_deg is None) at any point."""
    pms = [q["pm_deg"] for q in pts.values()]
    return {"pm_deg": None if any(x is None for x in pms) else min(pms),
            "ugf_mhz": min((q["ugf_mhz"] for q in pts.values() if q["ugf_mhz"] is not None),
                           default=None),
            "dc_loop_gain_db": min(q["dc_loop_gain_db"] for q in pts.values()),
            "positive_feedback": any(q["positive_feedback"] for q in pts.values()),
            "pm_over_180": any(q.get("pm_over_180", False) for q in pts.values())}


def _loop_control(names: list[str], ret: str, inj: str, kit: Kit, stem: str,
                  f_hz: tuple[float, float] = LOOP_F_HZ, pts_dec: int = LOOP_PTS_DEC) -> list[str]:
    """Control block of a loop deck: op, the voltage-injection run (Tv = -v(ret)/v(inj)) and
    the current-injection run (i_f = current through VINJ into the forward side), each an AC
    sweep over `f_hz` (Hz) at `pts_dec` points a decade."""
    lets_v, lets_i = [], []
    for p in names:
        tv = f"(-v({ret}_{p})/v({inj}_{p}))"
        lets_v += [f"let tvr_{p} = real{tv}", f"let tvi_{p} = imag{tv}"]
        lets_i += [f"let ifr_{p} = real(-i(VINJ_{p}))", f"let ifi_{p} = imag(-i(VINJ_{p}))"]
    ac = f"ac dec {pts_dec} {f_hz[0]:g} {f_hz[1]:g}"
    return _control(
        "op", f"wrdata {stem}_op.dat {' '.join(f'v(out_{p})' for p in names)} v(vdd) v(tmeas) "
              f"{probe_vectors(kit)}",
        ac, *lets_v, f"wrdata {stem}_v.dat {' '.join(f'tvr_{p} tvi_{p}' for p in names)}",
        *(f"alter @VINJ_{p}[acmag] = 0" for p in names),
        *(f"alter @IINJ_{p}[acmag] = 1" for p in names),
        ac, *lets_i, f"wrdata {stem}_i.dat {' '.join(f'ifr_{p} ifi_{p}' for p in names)}")


def double_injection(tv: np.ndarray, i_f: np.ndarray) -> np.ndarray:
    """Loop gain from Middlebrook's double injection at one break point.

    `tv` = -v(return)/v(forward) with the series voltage source driven; `i_f` = the part of a
    unit current injected at the return side that flows through the (0 V) series source into
    the forward side. With Ti = (1 - i_f)/i_f, T = (Tv Ti - 1)/(Tv + Ti + 2), written without
    the division by i_f (a gate at DC takes i_f = 0, where T = Tv).
    """
    return (tv * (1 - i_f) - i_f) / (1 + i_f * (tv + 1))


def loop_a2_deck(kit: Kit, netlist: Path, corner: str, ibias_ua: float, vcms: dict[str, float],
                 c_load_ff: float, top: str) -> str:
    """A2 role: follower OUT -> VINJ -> INN, `c_load_ff` fF on OUT, at each VCM of `vcms`."""
    c = corner_of(kit, corner)
    lines = header("amplifier loop gain, A2 role", kit, c, netlist) + _supplies(c.supply_v)
    for p, v in vcms.items():
        lines += [f"VCM_{p} cm_{p} 0 {v:.9g}",
                  *_biased(p, netlist, top, ibias_ua, f"cm_{p}", f"inn_{p}", f"out_{p}"),
                  f"VINJ_{p} inn_{p} out_{p} DC 0 AC 1", f"IINJ_{p} 0 out_{p} DC 0 AC 0",
                  f"CL_{p} out_{p} 0 {c_load_ff:g}f"]
    lines += _loop_control(list(vcms), "out", "inn", kit, "loop_a2")
    return "\n".join(lines)


def run_loop_a2(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, ibias_ua: float,
                c_load_ff: float, window_v: float | None = None,
                top: str) -> dict[str, Any]:
    """Loop gain of the A2 role (unity-gain buffer driving `c_load_ff` fF to ground) at the
    window's low edge, middle and high edge (`points` lo/mid/hi).

    The loop is broken at INN: a series AC voltage source VINJ between OUT and INN and a shunt
    AC current source into OUT, driven one after the other (two AC runs), combined by
    Middlebrook's double injection (double_injection): exact for any impedances at the break.
    Voltage injection alone (T = -v(out)/v(inn)) is exact only when INN's impedance is much
    larger than OUT's; INN is a gate, but its gate capacitance is not negligible against a
    small load: T then has a floor of about C_gate/C_load at high frequency (measured -40 dB
    with 1 pF on the stand-in OTA), and its PM is reported beside as pm_vinj_deg. Per point:
    ugf_mhz, pm_deg, dc_loop_gain_db, dc_loop_sign, crossings, out_v, pm_vinj_deg; summary
    pm_deg (min over the points; None if any point has no defined PM), ugf_mhz (min),
    dc_loop_gain_db (min), positive_feedback; the same per point flat as `<figure>_<point>`.
    """
    c, window_v, res = _base(kit, corner, netlist, ibias_ua, window_v, "amp_loop_a2")
    res.update({"role": "A2", "c_load_ff": float(c_load_ff), "method": "double injection at INN"})
    vcms = window_points(c.supply_v, window_v)
    deck = loop_a2_deck(kit, Path(netlist), corner, ibias_ua, vcms, c_load_ff, top)
    return _loop_common(kit, Path(run_dir), "loop_a2", deck, list(vcms), vcms, "out", "inn",
                        c, res)


def loop_a1_deck(kit: Kit, netlist: Path, corner: str, ibias_ua: float, vcms: dict[str, float],
                 c_gate_ff: float, gm_us: float, vg_ref_v: float, r_n3_kohm: float,
                 c_n3_ff: float, cc_ff: float, top: str) -> str:
    """A1 role at each VCM of `vcms`: INN on VCM, n3 -> VINJ -> INP; the PMOS mirror is
    G (gm_us from V(OUT) - vg_ref out of n3: a higher gate lowers the current into n3).

    The ideal transconductor has no rail: an operating point with OUT low and n3 tens of volts
    high also solves the deck (seen: n3 at 40 V, the input pair's models far outside their
    range). Two ideal diodes (DCLAMP) hold n3 between the rails, as the pump's devices would;
    at the intended point (n3 at VCM inside the window, OUT at vg_ref) both are reverse biased
    and carry no capacitance (CJO = 0), so the loop gain is unchanged."""
    c = corner_of(kit, corner)
    lines = header("amplifier loop gain, A1 role", kit, c, netlist) + _supplies(c.supply_v)
    lines += [f"VGREF vgref 0 {vg_ref_v:.9g}", ".model dclamp d(is=1e-15 cjo=0)"]
    for p, v in vcms.items():
        lines += [f"VCM_{p} cm_{p} 0 {v:.9g}",
                  *_biased(p, netlist, top, ibias_ua, f"inp_{p}", f"cm_{p}", f"out_{p}"),
                  f"VINJ_{p} inp_{p} n3_{p} DC 0 AC 1", f"IINJ_{p} 0 n3_{p} DC 0 AC 0",
                  f"GM_{p} n3_{p} 0 out_{p} vgref {gm_us * 1e-6:.9g}",
                  f"RN3_{p} n3_{p} cm_{p} {r_n3_kohm:g}k", f"CN3_{p} n3_{p} 0 {c_n3_ff:g}f",
                  f"CC_{p} out_{p} n3_{p} {cc_ff:g}f", f"CG_{p} out_{p} vdd {c_gate_ff:g}f",
                  f"DHI_{p} n3_{p} vdd dclamp", f"DLO_{p} 0 n3_{p} dclamp"]
    lines += _loop_control(list(vcms), "n3", "inp", kit, "loop_a1")
    return "\n".join(lines)


def run_loop_a1(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, ibias_ua: float,
                c_gate_ff: float, gm_us: float, vg_ref_v: float, r_n3_kohm: float,
                c_n3_ff: float, cc_ff: float, window_v: float | None = None,
                top: str) -> dict[str, Any]:
    """Loop gain of the A1 role (error amplifier on a PMOS-mirror gate) at the window's low
    edge, middle and high edge (`points` lo/mid/hi).

    OUT carries `c_gate_ff` fF to VDD; the mirror + replica is a VCCS of `gm_us` uS that draws
    gm (V(OUT) - vg_ref_v) out of node n3 (a higher gate lowers the PMOS current, lowering n3);
    n3 has `r_n3_kohm` kohm to VCM, `c_n3_ff` fF to ground, `cc_ff` fF from OUT; n3 feeds INP,
    VCM (the held pump output) feeds INN: negative feedback. In the DC op OUT sits at vg_ref_v
    (within the input offset / (gm r_n3)). The loop is broken at INP: series AC voltage source
    from n3 to INP and shunt AC current into n3, combined by double injection (see
    run_loop_a2). Figures as run_loop_a2; per point also out_minus_vg_ref_mv (the DC op should
    hold OUT at vg_ref_v: a large value means the amplifier cannot reach it at that CM and the
    loop does not regulate), and its max |.| out_vg_ref_max_mv.
    """
    c, window_v, res = _base(kit, corner, netlist, ibias_ua, window_v, "amp_loop_a1")
    res.update({"role": "A1", "c_gate_ff": float(c_gate_ff), "gm_us": float(gm_us),
                "vg_ref_v": float(vg_ref_v), "r_n3_kohm": float(r_n3_kohm),
                "c_n3_ff": float(c_n3_ff), "cc_ff": float(cc_ff),
                "method": "double injection at INP"})
    vcms = window_points(c.supply_v, window_v)
    deck = loop_a1_deck(kit, Path(netlist), corner, ibias_ua, vcms, c_gate_ff, gm_us, vg_ref_v,
                        r_n3_kohm, c_n3_ff, cc_ff, top)
    res = _loop_common(kit, Path(run_dir), "loop_a1", deck, list(vcms), vcms, "n3", "inp", c,
                       res)
    for q in res["points"].values():
        q["out_minus_vg_ref_mv"] = 1e3 * (q["out_v"] - vg_ref_v)
    res["out_vg_ref_max_mv"] = max(abs(q["out_minus_vg_ref_mv"]) for q in res["points"].values())
    return res


# ------------------------------------------------------------------ 5: small step

def zeta_from_overshoot(os_frac: float) -> float:
    """Damping ratio of a second-order system with fractional overshoot 0 < os_frac < 1."""
    ln = math.log(os_frac)
    return -ln / math.sqrt(math.pi ** 2 + ln ** 2)


def pm_from_zeta(zeta: float) -> float:
    """Phase margin in degrees of the unity-feedback two-pole loop with closed-loop damping
    `zeta`: atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))."""
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4)
                                                       - 2 * zeta ** 2)))


PM_NO_OVERSHOOT_DEG = pm_from_zeta(1.0)     # 76.35 deg: critical damping, no overshoot


def pm_from_overshoot(os_pct: float) -> tuple[float | None, float]:
    """(PM in degrees, lower bound in degrees) from a step's overshoot in %.

    Above OS_FLOOR_PCT the second-order relation gives the PM (and the bound is that PM). At or
    below it the relation only says zeta >= 1: PM None, bound PM_NO_OVERSHOOT_DEG (76.35).
    """
    if os_pct <= OS_FLOOR_PCT:
        return None, PM_NO_OVERSHOOT_DEG
    if os_pct >= 100.0:
        return 0.0, 0.0
    pm = pm_from_zeta(zeta_from_overshoot(os_pct / 100.0))
    return pm, pm


def step_deck(kit: Kit, netlist: Path, corner: str, ibias_ua: float, vcm: float, step_mv: float,
              c_load_ff: float, t_step_ns: float, tstop_ns: float, tmax_ns: float,
              top: str) -> str:
    """Follower with `c_load_ff` fF on OUT; INP steps from vcm by `step_mv` at `t_step_ns`."""
    c = corner_of(kit, corner)
    v1 = vcm + step_mv * 1e-3
    pwl = (f"PWL(0 {vcm:.9g} {t_step_ns:g}n {vcm:.9g} {t_step_ns + EDGE_NS:g}n {v1:.9g})")
    lines = header("amplifier small-step bench", kit, c, netlist) + _supplies(c.supply_v)
    lines += [".options method=gear", f"VIN inp 0 {pwl}",
              *_biased("s", netlist, top, ibias_ua, "inp", "out", "out"),
              f"CL out 0 {c_load_ff:g}f"]
    lines += _control(f"tran {EDGE_NS / 10:g}n {tstop_ns:g}n 0 {tmax_ns:g}n",
                      f"wrdata step.dat v(out) v(inp) v(vdd) v(tmeas) {probe_vectors(kit)}")
    return "\n".join(lines)


def step_figures(t: np.ndarray, vout: np.ndarray, t_step_s: float) -> dict[str, Any]:
    """Overshoot in %, 10-90 % rise time in ns, final and initial OUT in V, settled flag, of a
    step response starting at `t_step_s` (final = mean of the last 10 % of the run)."""
    before = t < t_step_s
    v0 = float(vout[before][-1])
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    v1 = float(np.mean(vout[tail]))
    dv = v1 - v0
    after = t >= t_step_s
    ta, va = t[after], vout[after]
    out: dict[str, Any] = {"out_initial_v": v0, "out_final_v": v1,
                           "tail_ptp_mv": 1e3 * float(np.ptp(vout[tail]))}
    if dv == 0:
        out.update({"overshoot_pct": None, "undershoot_pct": None, "rise_ns": None})
        return out
    y = (va - v0) / dv
    out["overshoot_pct"] = max(0.0, 100.0 * (float(np.max(y)) - 1.0))
    out["undershoot_pct"] = max(0.0, -100.0 * float(np.min(y)))

    def first(level: float) -> float | None:
        k = np.nonzero(y >= level)[0]
        if len(k) == 0 or k[0] == 0:
            return None
        i = k[0]
        return float(ta[i - 1] + (level - y[i - 1]) * (ta[i] - ta[i - 1]) / (y[i] - y[i - 1]))

    t10, t90 = first(0.1), first(0.9)
    out["rise_ns"] = None if t10 is None or t90 is None else 1e9 * (t90 - t10)
    return out


def run_step(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, ibias_ua: float,
             c_load_ff: float, step_mv: float = 5.0, tstop_ns: float = 1000.0,
             tmax_ns: float = 0.5, t_step_ns: float | None = None,
             window_v: float | None = None, top: str) -> dict[str, Any]:
    """Small step of `step_mv` mV at INP of the A2-role follower (`c_load_ff` fF) at mid-window.

    Transient to `tstop_ns` with largest step `tmax_ns` (gear integration), the step at
    `t_step_ns` (default 5 % of tstop) with a EDGE_NS edge. Figures: overshoot_pct (over the
    final value, the mean of the last 10 % of the run), rise_ns (10-90 %), step_gain
    (final - initial over the step: ~ T0/(1+T0)), settled (the last 10 % stays within
    SETTLE_FRAC of the step and the step gain lies in (0.5, 1.5)), pm_from_os_deg (second-order
    relation; None with no overshoot) and pm_from_os_min_deg (its lower bound: 76.35 deg with no
    overshoot), positive_feedback (the output ran off: step gain outside (0.5, 1.5) or at a
    rail). A run that stopped before tstop is a BenchError.
    """
    c, window_v, res = _base(kit, corner, netlist, ibias_ua, window_v, "amp_step")
    t_step_ns = 0.05 * tstop_ns if t_step_ns is None else float(t_step_ns)
    vcm = window_points(c.supply_v, window_v)["mid"]
    run_dir = Path(run_dir)
    deck = step_deck(kit, Path(netlist), corner, ibias_ua, vcm, step_mv, c_load_ff, t_step_ns,
                     tstop_ns, tmax_ns, top)
    run_deck(kit, deck, run_dir, "step", ["step.dat"])
    d = read_wrdata(run_dir / "step.dat")
    t = d["time"]
    check_tstop(t, tstop_ns * 1e-9)
    fig = step_figures(t, d["v(out)"], t_step_ns * 1e-9)
    gain = (fig["out_final_v"] - fig["out_initial_v"]) / (step_mv * 1e-3)
    follows = 0.5 < gain < 1.5
    settled = follows and fig["tail_ptp_mv"] <= SETTLE_FRAC * step_mv
    rail = _at_rail(float(d["v(out)"][-1]), c.supply_v)
    os_pct = fig["overshoot_pct"] if fig["overshoot_pct"] is not None else float("nan")
    pm, bound = pm_from_overshoot(os_pct) if settled else (None, 0.0)
    res.update(_sim(kit, d))
    res.update(fig)
    res.update({"role": "A2", "c_load_ff": float(c_load_ff), "vcm_v": vcm, "step_mv": step_mv,
                "tstop_ns": tstop_ns, "tmax_ns": tmax_ns, "t_step_ns": t_step_ns,
                "t_end_s": float(t[-1]), "timepoints": int(len(t)), "step_gain": gain,
                "settled": bool(settled), "positive_feedback": bool(not follows or rail),
                "pm_from_os_deg": pm, "pm_from_os_min_deg": bound})
    return res


# ------------------------------------------------------------------ 6: cross-checks

def _same_run(a: dict[str, Any], b: dict[str, Any], keys: tuple[str, ...]) -> list[str]:
    """One message for each of `keys` on which results `a` and `b` ran differently."""
    return [f"{k}: {a.get('bench')} ran {a.get(k)!r}, {b.get('bench')} ran {b.get(k)!r}"
            for k in keys if a.get(k) != b.get(k)]


def crosscheck_gain(gain: dict[str, Any], *, tol_db: float, flat_db: float) -> list[str]:
    """Disagreements between the AC gain and the DC-slope gain of one run_gain result ([] when
    they agree): at every CM point and from each input, both gains positive (negative-feedback
    sense) and within `tol_db` dB of each other, the AC gain flat within `flat_db` dB over
    FLAT_F_HZ; no positive feedback flagged; the minimum figures consistent with the points.
    The tolerances are the block's (its spec's `crosschecks:`)."""
    out = []
    if gain.get("positive_feedback"):
        out.append("positive feedback: the follower has an inverted gain sign or sits at a rail")
    for p in gain["points"]:
        at = f"VCM {p['vcm_v']:g} V"
        for x in ("inp", "inn"):
            sa, sd = p[f"gain_{x}_ac_sign"], p[f"gain_{x}_dc_sign"]
            if sa <= 0 or sd <= 0:
                out.append(f"{at}: {x.upper()} gain sign AC {sa:+d}, DC {sd:+d} (both must be +1)")
            ga, gd = p[f"gain_{x}_ac_db"], p[f"gain_{x}_dc_db"]
            if not abs(ga - gd) <= tol_db:
                out.append(f"{at}: {x.upper()} gain AC {ga:.3f} dB vs DC slope {gd:.3f} dB "
                           f"(differ {ga - gd:+.3f} dB, tolerance {tol_db:g} dB)")
            if not p[f"gain_{x}_ac_flat_db"] <= flat_db:
                out.append(f"{at}: {x.upper()} AC gain not flat over {FLAT_F_HZ} Hz "
                           f"({p[f'gain_{x}_ac_flat_db']:.3f} dB > {flat_db:g})")
    for name, key in GAIN_MINIMA[:4]:
        if gain["points"] and gain.get(name) != min(p[key] for p in gain["points"]):
            out.append(f"{name} is not the minimum of {key} over the points")
    return out


def crosscheck_pm(loop_a2: dict[str, Any], step: dict[str, Any], *,
                  tol_deg: float) -> list[str]:
    """Disagreements between the A2 loop's AC phase margin at mid-window and the PM the step's
    overshoot gives ([] when they agree).

    Same kit, corner, supply, temperature, bias, window, netlist and load; neither flags
    positive feedback; the step settled. With an overshoot the two PMs agree within `tol_deg`
    (the block's spec, `crosschecks:`). With no overshoot the relation only bounds PM >= 76.35
    deg, so the AC PM must be at least that bound less `tol_deg`.
    """
    out = _same_run(loop_a2, step, RECORD_KEYS + ("c_load_ff",))
    mid = loop_a2["points"].get("mid", {})
    v_loop, v_step = mid.get("vcm_v"), step.get("vcm_v")
    if v_loop is None or v_step is None or not abs(v_loop - v_step) <= 1e-6:
        out.append(f"step at VCM {v_step} V, loop point mid at {v_loop} V")
    if loop_a2.get("positive_feedback") or mid.get("positive_feedback"):
        out.append("positive feedback in the A2 loop (Re T < 0 at DC)")
    if step.get("positive_feedback"):
        out.append("positive feedback in the step: the follower's output ran off")
    if not step.get("settled"):
        out.append("the step did not settle: no overshoot figure")
    pm_ac = mid.get("pm_deg")
    if pm_ac is None:
        out.append("no AC phase margin at mid-window")
    if out:
        return out
    return pm_agree(pm_ac, step["pm_from_os_deg"], step.get("overshoot_pct"), tol_deg)


def pm_agree(pm_ac: float, pm_os: float | None, overshoot_pct: float | None,
             tol_deg: float) -> list[str]:
    """An AC phase margin (deg) against the one a step's overshoot gives (`pm_os`, None: no
    overshoot) ([] when they agree): within `tol_deg`; with no overshoot the relation only bounds
    PM >= PM_NO_OVERSHOOT_DEG, so the AC PM must be at least that bound less `tol_deg`."""
    if pm_os is None:
        if not pm_ac >= PM_NO_OVERSHOOT_DEG - tol_deg:
            return [f"no overshoot (PM >= {PM_NO_OVERSHOOT_DEG:.2f} deg) but AC PM "
                    f"{pm_ac:.2f} deg (tolerance {tol_deg:g} deg)"]
    elif not abs(pm_os - pm_ac) <= tol_deg:
        return [f"PM from overshoot {overshoot_pct:.3f} %: {pm_os:.2f} deg vs AC {pm_ac:.2f} deg "
                f"(differ {pm_os - pm_ac:+.2f}, tolerance {tol_deg:g} deg)"]
    return []
