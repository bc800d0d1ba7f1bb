"""cp's benches and cross-checks: the pump benches (glasp.benches.dc, mc, charge, pump, filter,
plain) at the run's pump current and window, with the complementary drive, each figure's second
method, and what the flow and the fault campaign read (BENCHES, CROSSCHECKS, crosschecks)."""
from __future__ import annotations

import functools
import json
from dataclasses import replace
from pathlib import Path
from typing import Any

import numpy as np

from glasp.circuit import Circuit, Device, subckt
from glasp.jobs import Chunked
from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp import CpSizes
from glasp.cells.cp.cell import (AMPS, BREAK_PINS, IDLE_NODE, NAME, PINS, REGULATED, broken,
                                      load_sizes, schematic)

# ---------------------------------------------------------------- benches
# The pump benches (glasp.benches.dc, mc, charge, pump) at the run's pump current and window,
# with the complementary drive. Internal nodes are read by name on the DUT instance (XDUT).
LEAD = 5                       # DC sweeps start this many steps early (glasp.benches.dc)
# A DC point that came back from ngspice's transient operating point unrefined stands out from
# its neighbours: every in-window point must lie on the line through its neighbours within
# spec/cp.yaml's `crosschecks: dc_kink_rel` (its value and reason there).
PROBES = ("xdut.n2", "xdut.n3", "xdut.vbp", "xdut.vbn", "iref")
# Charge bench: a single-sided pulse empties or fills the idle node (A2 cannot carry the full
# pump current), and the up current then settles with A1's loop: with 60/120 ns pulses the
# charge estimate of Iup sat 0.3-0.6 % high on SG13G2; with 200/400 ns pulses in 1000 ns slots
# it agrees with DC within 0.025 percentage point at mid-window (measured, typical). At the
# window's edges it does not settle within the pulse: the idle node's collapse drags the sink's
# bias (SKY130 slow, low edge: the up current 0.2 % low over a whole 800 ns pulse, -300 fC of
# fixed charge). The cross-check gates every point it measures (the window's edges and
# middle): the edges' disagreement is a real finding (A2 cannot carry the pump current) and
# goes to the unmet list; `charge_diff_pp` prints each point's difference beside it.
# Largest time step: 2 ns gives the same currents to 0.0004 uA, signed mismatch to 0.0002
# percentage point and fixed charges to 0.3 fC as 1 ns, in 0.4 of the time on SG13G2 (73 s
# against 180 s) and the same time on SKY130 (measured, typical; 1 ns had matched 0.2 ns to
# 0.001 uA on SKY130); 4 ns is no faster. The PWL corners keep every edge.
CHARGE_TMAX_NS = 2.0
CHARGE_SLOT_NS = 1000.0
CHARGE_WIDTHS_NS = (200.0, 400.0)
# The cross-checks' tolerances (switch sense, DC kinks, charge against DC, PM two ways, Monte
# Carlo against Pelgrom) are spec/cp.yaml's `crosschecks:` section, each with its reason.


def xc_limits() -> dict[str, float]:
    """{name: value} of spec/cp.yaml's `crosschecks:` section (glasp.crosscheck.limits)."""
    from glasp.crosscheck import limits

    return limits(NAME)


def _sizes_for(netlist: Path) -> CpSizes:
    """The run's sizes: the sizing.json in the nearest folder above the netlist."""
    for d in (Path(netlist).parent, *Path(netlist).parents):
        f = d / "sizing.json"
        if f.is_file():
            return load_sizes(json.loads(f.read_text()))
    raise SizingError(f"no sizing.json above {netlist}")


def switch_sense(r: dict[str, Any], lim: dict[str, float] | None = None) -> list[str]:
    """The DC bench's switch-sense check ([] when right): with the up side on, current flows into
    OUT (at least `switch_sense_min_frac` x I at mid-window); with the down side on, out of it;
    with both off, OUT takes at most `switch_sense_idle_frac` x I (`lim`: xc_limits())."""
    lim = lim or xc_limits()
    min_frac, idle_frac = lim["switch_sense_min_frac"], lim["switch_sense_idle_frac"]
    i = float(r["i_target_ua"])
    out = []
    mid = r["points"]["mid"]
    if not mid["iup_ua"] >= min_frac * i:
        out.append(f"up side on: {mid['iup_ua']:.2f} uA into OUT at mid-window "
                   f"(>= {min_frac * i:g} uA expected)")
    if not mid["idn_ua"] >= min_frac * i:
        out.append(f"down side on: {mid['idn_ua']:.2f} uA out of OUT at mid-window "
                   f"(>= {min_frac * i:g} uA expected)")
    idle = max(abs(x) for x in r["iidle_ua"])
    if not idle <= idle_frac * i:
        out.append(f"both sides off: {idle:.2f} uA at OUT (<= {idle_frac * i:g} uA expected)")
    return out


def kinks(r: dict[str, Any], lim: dict[str, float] | None = None) -> list[str]:
    """Points of the up and down sweeps off the line through their neighbours by more than
    `dc_kink_rel` of the target current (`lim`: xc_limits(); glasp.benches.dc.kinks; [] when
    smooth)."""
    from glasp.benches.dc import kinks as dc_kinks

    return dc_kinks(r, (lim or xc_limits())["dc_kink_rel"])


def dc_figures(r: dict[str, Any], strict: bool = True) -> dict[str, Any]:
    """The cp rows of a DC bench result run with PROBES and the idle sweep (mV, V); with
    `strict`, a kinked sweep (kinks) is a BenchError, never a figure (a planted fault's sweep
    may kink for real: an amplifier at its rail)."""
    from glasp.benches.ngspice import BenchError

    lim = xc_limits()
    bad = kinks(r, lim) if strict else []
    if bad:
        raise BenchError("DC sweep not converged: " + "; ".join(bad[:4]))
    v = np.asarray(r["out_v"])
    sweeps = [r["probe_up"], r["probe_dn"], r["probe_idle"]]

    def worst(node: str, among: list[dict[str, list[float]]]) -> float:
        return float(1e3 * max(np.max(np.abs(np.asarray(s[node]) - v)) for s in among))

    return {"idle_err_mv": worst("xdut.n2", [r["probe_idle"]]),
            "a1_track_mv": worst("xdut.n3", sweeps), "a3_track_mv": worst("iref", sweeps),
            "vbp_min_v": float(min(min(s["xdut.vbp"]) for s in sweeps)),
            "vbp_max_v": float(max(max(s["xdut.vbp"]) for s in sweeps)),
            "vbn_min_v": float(min(min(s["xdut.vbn"]) for s in sweeps)),
            "vbn_max_v": float(max(max(s["xdut.vbn"]) for s in sweeps)),
            "switch_sense": switch_sense(r, lim)}


def _dc(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.dc import run_dc

    r = run_dc(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua, window_v=inp.window_v,
               probes=PROBES, idle=True, lead=LEAD, chained=True)
    r.update(dc_figures(r))
    return r


def area_over_pelgrom(sz: CpSizes, mc_3sigma_pct: float) -> float:
    """The matched mirrors' drawn gate area over the least area Pelgrom gives for the Monte
    Carlo 3 sigma `mc_3sigma_pct` (%), at the sizing's gm/Id and the kit's Avt."""
    from glasp.sizing.cp import pelgrom_min_area_um2

    p = sz.pelgrom
    c = {"nmos": p["c_n_um"], "pmos": p["c_p_um"]}
    n = {"nmos": int(p["n_n"]), "pmos": int(p["n_p"])}
    drawn = sum(sz.devs[d].w_nm * sz.devs[d].l_nm for d in ("MN1", "MN1R", "MP1", "MP1R")) * 1e-6
    return drawn / pelgrom_min_area_um2(c, n, mc_3sigma_pct / 300.0)


MC_RUNS = 40                   # the Monte Carlo row's samples (the requirement's 40-run row)
# Samples a flow job: the flow spreads a Monte Carlo's parts over its workers (glasp.jobs.Chunked);
# sample g runs at the bench's seed + g whatever the split, so the figures do not depend on it.
MC_PART = 10


def _mc_seed(corner: str, long: bool) -> int:
    """The fixed seed of the Monte Carlo at `corner`: the long one draws at the seed of
    `<corner>_long` (glasp.benches.mc.corner_seed), so its samples are not the 40's."""
    from glasp.benches.mc import corner_seed

    return corner_seed(f"{corner}_long" if long else corner)


def _mc_split(kit: Kit, corner: str, inp: Any, long: bool = False) -> list[tuple[int, int, int]]:
    """The parts (seed, first sample, end) of the Monte Carlo at `corner` (MC_RUNS samples; the
    long one the run's `mc_runs`)."""
    from glasp.benches.mc import sample_parts

    seed = _mc_seed(corner, long)
    return [(seed, a, b) for a, b in sample_parts(_mc_runs(inp, long), MC_PART)]


def _mc_runs(inp: Any, long: bool) -> int:
    """Samples of the Monte Carlo: the long one the run's `mc_runs`, the other MC_RUNS (the
    row's own count, in every run form)."""
    return int(inp.mc_runs) if long else MC_RUNS


def _mc_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
             part: tuple[int, int, int]) -> dict[str, Any]:
    """Samples part[1]..part[2]-1 of a Monte Carlo at seed part[0] (glasp.benches.mc.primed_part)."""
    from glasp.benches.mc import primed_part

    seed, a, b = part
    return primed_part(kit, netlist, corner, run_dir, top=NAME, samples=(a, b), seed=seed,
                       i_ua=inp.i_ua, window_v=inp.window_v)


def _mc_merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
              parts: list[dict[str, Any]], long: bool = False) -> dict[str, Any]:
    """The Monte Carlo's figures from its parts (at the window's edges and middle); the 40-run
    one adds area_over_pelgrom, the long one mc_long_3sigma_pct; both carry the recomputation
    from the samples' raw files (mc_window_from_raw: `mc_raw_figures`,
    `mismatch_window_raw_pct`), which the cross-check mc_window_raw compares."""
    from glasp.benches.dc import window_points
    from glasp.benches.mc import primed_merge

    runs = _mc_runs(inp, long)
    r = primed_merge(kit, netlist, corner, parts, runs=runs, seed=_mc_seed(corner, long),
                     i_ua=inp.i_ua, window_v=inp.window_v)
    raw = mc_window_from_raw(parts, runs, window_points(kit.corners[corner].supply_v,
                                                        inp.window_v))
    r["mc_raw_figures"] = raw["figures"]
    r["mismatch_window_raw_pct"] = raw["mismatch_pct"]
    if long:
        r["mc_long_3sigma_pct"] = r["mc_3sigma_pct"]
    else:
        r["area_over_pelgrom"] = area_over_pelgrom(_sizes_for(netlist), r["mc_3sigma_pct"])
    return r


def _mc_long_split(kit: Kit, corner: str, inp: Any) -> list[tuple[int, int, int]]:
    return _mc_split(kit, corner, inp, long=True)


def _mc_long_merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                   parts: list[dict[str, Any]]) -> dict[str, Any]:
    return _mc_merge(kit, netlist, corner, run_dir, inp, parts, long=True)


# The charge and start-up benches run one deck a point of the window (the low edge, middle and
# high edge, a copy of the pump each), as parts (glasp.jobs.Chunked) merged into one result:
# apart, each copy takes only the time steps its own transient needs, and a third of the
# matrix solves a step (measured, the start-up bench at typical: SG13G2 60 s for the three
# apart against 76 s in one deck, SKY130 29 against 38 s).
def _points(kit: Kit, corner: str, inp: Any) -> list[str]:
    """The parts of a bench run one deck a point: the window's points."""
    from glasp.benches.charge import POINTS

    return list(POINTS)


def _charge_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                 point: str) -> dict[str, Any]:
    """The charge bench (glasp.benches.charge) at one point of the window, its copy primed."""
    from glasp.benches.charge import run_charge
    from glasp.benches.dc import window_points
    from glasp.benches.pump import nodesets

    at = window_points(kit.corners[corner].supply_v, inp.window_v)[point]
    sets = nodesets(kit, netlist, corner, inp.i_ua, NAME, {point: at}, "idle", Path(run_dir))
    return run_charge(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                      window_v=inp.window_v, slot_ns=CHARGE_SLOT_NS, extra=sets,
                      widths_ns=CHARGE_WIDTHS_NS, tmax_ns=CHARGE_TMAX_NS, points=(point,),
                      probes=(IDLE_NODE,))


def _charge_merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                  parts: list[dict[str, Any]]) -> dict[str, Any]:
    """The charge bench's result from its points (glasp.benches.charge.merge_charge)."""
    from glasp.benches.charge import merge_charge

    return merge_charge(parts)


_charge = Chunked(_points, _charge_part, _charge_merge)


def _loop(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """A1's, A2's and A3's loops, each broken at its amplifier's output (schematic at the run's
    sizes) at the window's low edge, middle and high edge; A3's twice (LOOP_RUNS): without and
    with spec/cp.yaml's `conditions: iref_cap_pf` on IREF. pm_a1_deg, pm_a2_deg, pm_a3_deg (the
    worse of pm_a3_nocap_deg and pm_a3_cap_deg: worse_pm), ugf_<key>_mhz, pm_over_180 (any run),
    no_crossing ({key: the points with |T| < 1 throughout, whose PM is None}), iref_cap_pf,
    and each run's record under its key (a1, a2, a3, a3_cap)."""
    from glasp.benches.pump import run_loop
    from glasp.crosscheck import conditions

    cap_pf = conditions(NAME)["iref_cap_pf"]
    out: dict[str, Any] = {"bench": "loop", "kit": kit.name, "corner": corner,
                           "iref_cap_pf": cap_pf}
    for amp, key, with_cap in LOOP_RUNS:
        where = Path(run_dir) / key
        net = local_copy(variant_netlist(netlist, f"{amp.lower()}_break"), where)
        closed = closed_netlist(net, NAME, where)
        r = run_loop(kit, net, corner, where, top=NAME, amp=amp, i_ua=inp.i_ua,
                     window_v=inp.window_v, prime=(closed, BREAK_PINS[0]),
                     iref_cap_pf=cap_pf if with_cap else None)
        out[key] = r
        out[f"pm_{key}_deg"] = r["pm_deg"]
        out[f"ugf_{key}_mhz"] = r["ugf_mhz"]
    out["pm_a3_nocap_deg"] = out["pm_a3_deg"]
    out["pm_a3_deg"] = worse_pm(out["pm_a3_nocap_deg"], out["pm_a3_cap_deg"])
    out["pm_over_180"] = any(out[key]["pm_over_180"] for _, key, _ in LOOP_RUNS)
    # where a run has no PM because |T| < 1 at every frequency (no loop gain to cross unity)
    out["no_crossing"] = {key: [p for p, q in out[key]["points"].items() if q["ugf_mhz"] == 0.0]
                          for _, key, _ in LOOP_RUNS}
    for k in ("supply_v", "temp_c", "window_v", "i_target_ua"):
        out[k] = out["a1"][k]
    return out


# A2's held step settles within about 200 ns (its loop crosses at 2-23 MHz): 1000 ns leaves its
# tail flat for the settling test in half the pump's run length.
HELD_STEP_NS = 1000.0


def _step(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """OUT steps at mid-window (glasp.benches.pump.run_step), three runs:
    - the pump: n3 follows through A1 (figures under A1), IREF through A3 (A3), and n2 as the
      pump has it (A2_pump, information: A1's and A3's answers to the step move VBP and VBN,
      and the currents' difference swings n2 too);
    - A2 alone (held_bias_netlist, the reason at HELD_TOP): VBP and VBN held at the point's
      own operating values, so that n2 follows OUT through A2's loop only (figures under A2,
      its record under a2_run; the cell is the schematic at the run's sizes, as the loop
      bench's breaks);
    - with spec/cp.yaml's `conditions: iref_cap_pf` on IREF (iref_cap_netlist): A3's
      figures under A3_cap, its record under cap_run."""
    from glasp.benches.mc import primed_nodes
    from glasp.benches.pump import run_step
    from glasp.crosscheck import conditions

    run_dir = Path(run_dir)
    nodes = {"A1": "xdut_s.n3", "A2_pump": "xdut_s.n2", "A3": "iref_s"}
    r = run_step(kit, netlist, corner, run_dir, top=NAME, nodes=nodes, i_ua=inp.i_ua,
                 window_v=inp.window_v, prime=True)
    op = primed_nodes(kit, netlist, corner, inp.i_ua, r["vcm_v"], NAME, run_dir / "prime_held",
                      side="idle")
    held_dir = run_dir / "a2_held"
    wrap = held_bias_netlist(variant_netlist(netlist, "held"), op, held_dir)
    rh = run_step(kit, wrap, corner, held_dir, top=HELD_TOP, nodes={"A2": HELD_N2},
                  i_ua=inp.i_ua, window_v=inp.window_v, prime=True, stop_ns=HELD_STEP_NS)
    r["A2"] = rh.pop("A2")
    r["a2_run"] = rh
    cap_pf = conditions(NAME)["iref_cap_pf"]
    cap_dir = run_dir / "iref_cap"
    wrap = iref_cap_netlist(Path(netlist), cap_pf, cap_dir)
    rc = run_step(kit, wrap, corner, cap_dir, top=IREF_CAP_TOP, nodes={"A3": "iref_s"},
                  i_ua=inp.i_ua, window_v=inp.window_v, prime=True)
    r["A3_cap"] = rc.pop("A3")
    r["cap_run"] = rc
    r["iref_cap_pf"] = cap_pf
    return r


def _floor(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.pump import run_floor

    return run_floor(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                     window_v=inp.window_v, prime=True, kink_rel=xc_limits()["dc_kink_rel"])


def _startup_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                  point: str) -> dict[str, Any]:
    """The start-up bench (glasp.benches.pump.run_startup) at one point of the window."""
    from glasp.benches.pump import run_startup

    return run_startup(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                       window_v=inp.window_v, points=(point,))


def _startup_merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                   parts: list[dict[str, Any]]) -> dict[str, Any]:
    """The start-up bench's result from its points (glasp.benches.pump.merge_startup)."""
    from glasp.benches.pump import merge_startup

    return merge_startup(parts)


_startup = Chunked(_points, _startup_part, _startup_merge)


def _pulse(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.pump import run_pulse

    return run_pulse(kit, netlist, corner, run_dir, top=NAME, idle_node=IDLE_NODE,
                     i_ua=inp.i_ua, window_v=inp.window_v, prime=True)


_mc = Chunked(_mc_split, _mc_part, _mc_merge)
_mc_long = Chunked(_mc_long_split, _mc_part, _mc_long_merge)
BENCHES = {"dc": _dc, "mc": _mc, "mc_long": _mc_long, "charge": _charge, "loop": _loop,
           "floor": _floor, "startup": _startup, "pulse": _pulse, "step": _step}
# The charge bench cross-checks the DC bench; the step cross-checks the loops' phase margins.
CROSSCHECK_BENCHES = {"charge": "dc", "step": "loop"}
# The cross-checks crosschecks() returns, each with the bench whose runs it must cover (the
# Monte Carlo one at every corner it ran); glasp.crosscheck.missing lists any without a result.
CROSSCHECKS = {"charge": "charge", "pm": "step", "switch_sense": "dc",
               "mc_vs_pelgrom": "mc"}


def pm_crosscheck(loop: dict[str, Any], step: dict[str, Any], amp: str,
                  tol_deg: float | None = None) -> list[str]:
    """`amp`'s loop PM at mid-window (loop[amp.lower()]) against the PM its step overshoot
    gives (step[amp]; A1, A2 or A3) ([] = agree): within `tol_deg` (default spec/cp.yaml's
    `crosschecks: pm_tol_deg`), or with no overshoot the AC PM at least the no-overshoot bound
    less `tol_deg`. A loop point with no PM (a broken loop: positive feedback, a PM over 180
    deg) disagrees."""
    from glasp.benches.amp import pm_agree

    tol = xc_limits()["pm_tol_deg"] if tol_deg is None else tol_deg
    out = []
    for k in ("kit", "corner", "supply_v", "temp_c", "window_v", "i_target_ua"):
        if loop.get(k) != step.get(k):
            out.append(f"{k}: loop ran {loop.get(k)!r}, step ran {step.get(k)!r}")
    if amp.lower() not in loop or amp not in step:
        return out + [f"{amp}: no loop ({amp.lower() in loop}) or no step ({amp in step}) "
                      "figures"]
    mid = loop[amp.lower()]["points"]["mid"]
    s = step[amp]
    if abs(mid["vcm_v"] - step["vcm_v"]) > 1e-6:
        out.append(f"step at {step['vcm_v']} V, loop point mid at {mid['vcm_v']} V")
    if mid.get("positive_feedback") or mid.get("pm_deg") is None:
        out.append(f"{amp}: no AC phase margin at mid-window")
    if not s["settled"]:
        out.append(f"{amp}: the step did not settle (gain {s['step_gain']:.3f})")
    if out:
        return out
    return [f"{amp}: {m}" for m in pm_agree(mid["pm_deg"], s["pm_from_os_deg"],
                                             s.get("overshoot_pct"), tol)]


def mc_vs_prediction(sz: CpSizes, typical: dict[str, Any],
                     ratio_max: float | None = None) -> list[str]:
    """The schematic Monte Carlo 3 sigma at mid-window (`mc_3sigma_pct` of the record
    `typical`) against the sizing's Pelgrom estimate, within a factor `ratio_max` either way
    (default spec/cp.yaml's `crosschecks: mc_prediction_ratio`). mc_window_vs_prediction
    applies it at each window point."""
    from glasp.crosscheck import pelgrom_compare

    r_max = xc_limits()["mc_prediction_ratio"] if ratio_max is None else ratio_max
    return pelgrom_compare("3 sigma", "%", typical.get("mc_3sigma_pct"),
                           sz.predicted_mc_3sigma_pct, r_max)


def crosschecks(kit: Kit, inp: Any, sizes: CpSizes,
                results: dict[tuple[str, str, str], dict[str, Any]]) -> dict[str, Any]:
    """`charge`: the charge bench against DC at every held point (the window's edges and middle;
    `charge_diff_pp`: each point's signed-mismatch difference, charge minus DC, information);
    `pm`: each loop's AC PM against its step's; `switch_sense`: the DC bench's sense check;
    `mc_vs_pelgrom`: the Monte Carlo 3 sigma at each window point against the sizing's
    estimate (mc_window_vs_prediction), at every corner it ran; each {view: {corner:
    disagreements}}; then each of XC_MORE. Tolerances: spec/cp.yaml `crosschecks:`."""
    from glasp.benches.charge import crosscheck

    lim = xc_limits()
    xc: dict[str, Any] = {"charge": {}, "pm": {}, "switch_sense": {}, "charge_diff_pp": {}}
    for (view, bench, corner), r in results.items():
        if bench == "charge":
            dc = results[(view, "dc", corner)]
            xc["charge"].setdefault(view, {})[corner] = crosscheck(
                dc, r, current_tol_rel=lim["charge_current_rel"],
                mismatch_tol_pp=lim["charge_mismatch_pp"])
            xc["charge_diff_pp"].setdefault(view, {})[corner] = {
                p: round(q["mismatch_signed_pct"] - dc["points"][p]["mismatch_signed_pct"], 4)
                for p, q in r["points"].items() if p in dc["points"]}
        if bench == "step":
            loop = results[(view, "loop", corner)]
            xc["pm"].setdefault(view, {})[corner] = pm_crosschecks(loop, r, lim["pm_tol_deg"])
        if bench == "dc":
            xc["switch_sense"].setdefault(view, {})[corner] = list(r["switch_sense"])
    from glasp.crosscheck import mc_ratio

    xc["mc_vs_pelgrom"] = {}
    for (view, bench, corner), r in results.items():
        if bench == "mc":
            xc["mc_vs_pelgrom"].setdefault(view, {})[corner] = mc_window_vs_prediction(
                sizes, r, mc_ratio(lim, r, MC_RUNS))
    for name, fn in XC_MORE.items():
        xc[name] = fn(kit, inp, sizes, results, lim)
    return xc


# The cross-checks each section below adds: name -> fn(kit, inp, sizes, results, lim) returning
# {view: {corner: [disagreement]}} (or a list); each also named in CROSSCHECKS with its bench.
XC_MORE: dict[str, Any] = {}


# ---------------------------------------------------------------- issue 15: Monte Carlo across the window (H1)
# The Monte Carlo row over the window (mc_window_3sigma_pct): each sample measured at the
# window's low edge, middle and high edge (glasp.benches.mc.primed_part), the row the largest
# point's 3 sigma. Two second methods, each at every corner the Monte Carlo ran:
# - mc_vs_pelgrom (crosschecks above): the 3 sigma at each point against the sizing's Pelgrom
#   prediction (glasp.sizing.cp: the kit's Avt, the drawn areas, no simulation), the
#   independent one;
# - mc_window_raw: the figures recomputed from the samples' raw .dat files read back with numpy
#   (mc_window_from_raw); the same raw data, so a consistency check of the merge's bookkeeping
#   and reduction, not an independent measurement.
MC_SIGNS = {"up": -1.0, "dn": 1.0}    # i(VM) of a side to its own current: up flows into OUT


def mc_window_vs_prediction(sz: CpSizes, rec: dict[str, Any],
                            ratio_max: float | None = None) -> list[str]:
    """The Monte Carlo 3 sigma at each window point (lo, hi: `mc_<point>_3sigma_pct`; mid: the
    row's `mc_3sigma_pct`) of the record `rec` against the sizing's Pelgrom estimate
    (mc_vs_prediction), within a factor `ratio_max` either way (default spec/cp.yaml's
    `crosschecks: mc_prediction_ratio`); each disagreement names its point."""
    from glasp.benches.mc import WINDOW_POINTS

    out = []
    for p in WINDOW_POINTS:
        key = "mc_3sigma_pct" if p == "mid" else f"mc_{p}_3sigma_pct"
        out += [f"{p}: {m}" for m in mc_vs_prediction(sz, {"mc_3sigma_pct": rec.get(key)},
                                                     ratio_max)]
    return out


def mc_window_from_raw(parts: list[dict[str, Any]], runs: int,
                       points: dict[str, float]) -> dict[str, Any]:
    """The window figures recomputed from the samples' raw .dat files (each part's `raw`:
    {side: {file, rows: {point: row}}} a sample), read back with numpy, independently of
    primed_merge's arrays: {"figures": {mc_<point>_3sigma_pct, mc_window_3sigma_pct,
    mc_window_worst_point}, "mismatch_pct": [[lo, mid, hi] a sample]} (%, 3 x sample sigma with
    n - 1, the signed (Iup - Idn)/mean). It reads the same raw data the bench's figures come
    from: a consistency check (a sample, side or point mixed up, a sign flipped, a figure taken
    at the wrong point), not an independent measurement; the Pelgrom compare
    (mc_window_vs_prediction) is the independent one. BenchError for samples not exactly
    0..runs-1, a missing or garbled file, a row off its window point (`points`, V), or a side
    whose current does not flow its own way."""
    from glasp.benches.mc import WINDOW_POINTS
    from glasp.benches.ngspice import BenchError, read_wrdata

    raw: dict[int, dict[str, Any]] = {}
    for part in parts:
        for g, r in zip(part["samples"], part.get("raw") or []):
            if g in raw:
                raise BenchError(f"Monte Carlo raw files: sample {g} twice")
            raw[g] = r
    if sorted(raw) != list(range(runs)):
        raise BenchError(f"Monte Carlo raw files for samples {sorted(raw)}, expected "
                         f"0..{runs - 1}")
    mm = np.zeros((runs, len(WINDOW_POINTS)))
    for g in range(runs):
        cur = {}
        for side, sign in MC_SIGNS.items():
            if side not in raw[g]:
                raise BenchError(f"Monte Carlo sample {g}: no raw file of the {side} side")
            cols = read_wrdata(Path(raw[g][side]["file"]))
            if "v(vo)" not in cols or "i(vm0)" not in cols:
                raise BenchError(f"{raw[g][side]['file']}: no v(vo) or i(vm0) column")
            vo, im = cols["v(vo)"], cols["i(vm0)"]
            for p in WINDOW_POINTS:
                k = int(raw[g][side]["rows"][p])
                if not 0 <= k < len(vo) or abs(vo[k] - points[p]) > 1e-6:
                    raise BenchError(f"{raw[g][side]['file']}: row {k} is not at the window's "
                                     f"{p} ({points[p]} V)")
                cur[side, p] = sign * im[k] * 1e6
                if not cur[side, p] > 0:
                    raise BenchError(f"{raw[g][side]['file']}: the {side} current at {p} flows "
                                     f"the wrong way ({cur[side, p]:.3f} uA)")
        mm[g] = [100.0 * (cur["up", p] - cur["dn", p]) / ((cur["up", p] + cur["dn", p]) / 2)
                 for p in WINDOW_POINTS]
    dev = mm - mm.sum(axis=0) / runs
    s3 = 3.0 * np.sqrt((dev ** 2).sum(axis=0) / (runs - 1))
    worst = int(np.argmax(s3))
    figs = {f"mc_{p}_3sigma_pct": float(s3[j]) for j, p in enumerate(WINDOW_POINTS)}
    figs.update({"mc_window_3sigma_pct": float(s3[worst]),
                 "mc_window_worst_point": WINDOW_POINTS[worst]})
    return {"figures": figs, "mismatch_pct": mm.tolist()}


def mc_raw_crosscheck(rec: dict[str, Any], rel: float | None = None) -> list[str]:
    """The Monte Carlo record's window figures against their recomputation from the raw files
    (`mc_raw_figures`, `mismatch_window_raw_pct`: _mc_merge) ([] = agree): each point's 3 sigma
    and mc_window_3sigma_pct within `rel` of the raw figure (default spec/cp.yaml's
    `crosschecks: mc_raw_rel`), the same worst point, and every sample's mismatch at every
    point within `rel` x the raw window 3 sigma."""
    from glasp.benches.mc import WINDOW_POINTS

    rel = xc_limits()["mc_raw_rel"] if rel is None else rel
    raw, mm = rec.get("mc_raw_figures"), rec.get("mismatch_window_raw_pct")
    if not isinstance(raw, dict) or mm is None:
        return ["no recomputation from the raw files to compare"]
    out = []
    for key in [f"mc_{p}_3sigma_pct" for p in WINDOW_POINTS] + ["mc_window_3sigma_pct"]:
        a, b = rec.get(key), raw.get(key)
        if a is None or b is None or not abs(a - b) <= rel * abs(b):
            out.append(f"{key}: {a} from the bench, {b} from the raw files (tolerance {rel:g} "
                       "relative)")
    if rec.get("mc_window_worst_point") != raw.get("mc_window_worst_point"):
        out.append(f"worst point {rec.get('mc_window_worst_point')} from the bench, "
                   f"{raw.get('mc_window_worst_point')} from the raw files")
    got = np.array([rec.get(f"mismatch_{p}_pct") or [] for p in WINDOW_POINTS], dtype=float).T
    mm = np.asarray(mm, dtype=float)
    scale = rel * float(raw.get("mc_window_3sigma_pct") or 0.0)
    if got.shape != mm.shape:
        out.append(f"the bench's samples {got.shape}, the raw files' {mm.shape}")
    elif not np.all(np.abs(got - mm) <= scale):
        g, j = np.unravel_index(int(np.argmax(np.abs(got - mm))), mm.shape)
        out.append(f"sample {g} at {WINDOW_POINTS[j]}: {got[g, j]:.6f} % from the bench, "
                   f"{mm[g, j]:.6f} % from the raw files")
    return out


def _at_each_run(results: dict[tuple[str, str, str], dict[str, Any]], bench: str,
                 fn: Any) -> dict[str, dict[str, list[str]]]:
    """{view: {corner: fn(view, corner, record)}} over every run of `bench` in `results`."""
    out: dict[str, dict[str, list[str]]] = {}
    for (view, b, corner), r in results.items():
        if b == bench:
            out.setdefault(view, {})[corner] = fn(view, corner, r)
    return out


def _xc_mc_window_raw(kit: Kit, inp: Any, sizes: CpSizes,
                      results: dict[tuple[str, str, str], dict[str, Any]],
                      lim: dict[str, float]) -> dict[str, dict[str, list[str]]]:
    """mc_raw_crosscheck at every (view, corner) the Monte Carlo ran."""
    return _at_each_run(results, "mc", lambda v, c, r: mc_raw_crosscheck(r, lim["mc_raw_rel"]))


XC_MORE["mc_window_raw"] = _xc_mc_window_raw
CROSSCHECKS["mc_window_raw"] = "mc"


# The Monte Carlo's mean and its long run, each against a figure from another analysis:
# - mc_mean_vs_dc (mc_long_mean_vs_dc for the long run): at each window point the samples'
#   mean signed mismatch against the DC bench's nominal one at the same corner and point (the
#   mismatch draws have zero mean, so the two differ by the mean's sampling error); with the
#   3 sigma's Pelgrom check it covers the |mean| + 3 sigma figures. The tolerance is that
#   sampling error (mc_mean_std_errors x sigma / sqrt(runs)): a mean taken at another point,
#   with another sign or scale, is caught only where it moves by more than that.
# - mc_long_vs_pelgrom: the long run's 3 sigma at each point against the sizing's Pelgrom
#   estimate, as mc_vs_pelgrom does for the 40 samples.
def mc_mean_vs_dc(rec: dict[str, Any], dc: dict[str, Any], n_err: float) -> list[str]:
    """The Monte Carlo record `rec`'s mean signed mismatch at each window point
    (`mc_<point>_mean_pct`) against the DC bench's nominal one (`dc['points'][point]`), within
    `n_err` standard errors of the mean (sigma = the point's 3 sigma / 3, over sqrt(runs))
    ([] = agree); a point missing from either side disagrees."""
    from glasp.benches.mc import WINDOW_POINTS

    runs = rec.get("runs")
    if not isinstance(runs, int) or runs < 2:
        return [f"Monte Carlo record without its sample count ({runs!r})"]
    out = []
    for p in WINDOW_POINTS:
        mean, s3 = rec.get(f"mc_{p}_mean_pct"), rec.get(f"mc_{p}_3sigma_pct")
        ref = ((dc.get("points") or {}).get(p) or {}).get("mismatch_signed_pct")
        if mean is None or s3 is None or ref is None:
            out.append(f"{p}: no Monte Carlo mean ({mean}) or 3 sigma ({s3}), or no DC "
                       f"mismatch ({ref})")
            continue
        tol = n_err * (s3 / 3.0) / float(np.sqrt(runs))
        if not abs(mean - ref) <= tol:
            out.append(f"{p}: Monte Carlo mean {mean:.4f} % against the DC bench's {ref:.4f} % "
                       f"(tolerance {tol:.4f} pp: {n_err:g} standard errors of {runs} samples)")
    return out


def _xc_mc_mean(kit: Kit, inp: Any, sizes: CpSizes,
                results: dict[tuple[str, str, str], dict[str, Any]], lim: dict[str, float],
                bench: str = "mc") -> dict[str, dict[str, list[str]]]:
    """mc_mean_vs_dc at every (view, corner) where `bench` (mc or mc_long) ran, against the DC
    bench of the same view and corner (none there: a disagreement)."""
    n_err = lim["mc_mean_std_errors"]
    return _at_each_run(results, bench, lambda v, c, r: (
        mc_mean_vs_dc(r, results[(v, "dc", c)], n_err) if (v, "dc", c) in results
        else [f"no DC bench at {v}/{c} to compare the mean with"]))


def _xc_mc_long_pelgrom(kit: Kit, inp: Any, sizes: CpSizes,
                        results: dict[tuple[str, str, str], dict[str, Any]],
                        lim: dict[str, float]) -> dict[str, dict[str, list[str]]]:
    """mc_window_vs_prediction of the long Monte Carlo wherever it ran."""
    from glasp.crosscheck import mc_ratio

    return _at_each_run(results, "mc_long", lambda v, c, r: mc_window_vs_prediction(
        sizes, r, mc_ratio(lim, r, MC_RUNS)))


XC_MORE["mc_mean_vs_dc"] = _xc_mc_mean
CROSSCHECKS["mc_mean_vs_dc"] = "mc"
XC_MORE["mc_long_mean_vs_dc"] = functools.partial(_xc_mc_mean, bench="mc_long")
CROSSCHECKS["mc_long_mean_vs_dc"] = "mc_long"
XC_MORE["mc_long_vs_pelgrom"] = _xc_mc_long_pelgrom
CROSSCHECKS["mc_long_vs_pelgrom"] = "mc_long"



# ---------------------------------------------------------------- issue 15: loops, A2's loop, the reference's capacitance (H2)
# The loop bench's runs: (amplifier, key, with the reference's capacitance on IREF). A3's loop
# runs through the IREF pin: a real reference (a bias block's mirror output and its wire) adds
# capacitance there, which every other bench leaves out (an ideal source); spec/cp.yaml's
# `conditions: iref_cap_pf` states it with its reason. pm_a3_deg is the worse of the two runs.
LOOP_RUNS = (("A1", "a1", False), ("A2", "a2", False), ("A3", "a3", False),
             ("A3", "a3_cap", True))
IREF_CAP_TOP = f"{NAME}_iref_cap"     # the step's wrapper: cp with the capacitor on IREF


def worse_pm(a_deg: float | None, b_deg: float | None) -> float | None:
    """The worse (lower) of two phase margins in degrees; None when either is None (a run
    without a PM: its loop is broken)."""
    if a_deg is None or b_deg is None:
        return None
    return min(a_deg, b_deg)


def iref_cap_netlist(netlist: Path, cap_pf: float, run_dir: Path) -> Path:
    """A bench netlist (in `run_dir`): .subckt IREF_CAP_TOP, `netlist`'s cp with an ideal
    capacitor of `cap_pf` pF from IREF to ground, pins as cp's (the reference's capacitance
    for a bench that takes a netlist only, e.g. the step)."""
    from glasp.benches.ngspice import subckt_pins

    pins = subckt_pins(netlist, NAME)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{IREF_CAP_TOP}.spice"
    out.write_text("\n".join([
        f"* {NAME} with {cap_pf:g} pF from IREF to ground (bench only: the reference's C)",
        f".include {Path(netlist).resolve()}", f".subckt {IREF_CAP_TOP} {' '.join(pins)}",
        f"XCORE {' '.join(pins)} {NAME}", f"CIREF IREF 0 {cap_pf:g}p", ".ends", ""]))
    return out


# A2's step (its PM's second method) holds VBP and VBN at the point's operating values: in the
# whole pump a step of OUT also moves A1's and A3's outputs, and the up and down currents'
# difference, through A2's closed-loop output impedance, swings n2 by more than A2's own
# response (measured, SKY130 typical: n2 overshoots by 44 % in the pump, by 0.4 % with VBP and
# VBN held, the AC PM 69.7 deg). Ideal sources in a bench netlist; the block is unchanged.
HELD_TOP = f"{NAME}_held_bias"
HELD_N2 = "xdut_s.xh.n2"          # n2 inside the held wrapper's cell, in the step's deck
HELD_NETS = {"VBP": ("A1", "VBPX"), "VBN": ("A3", "VBNX")}


HELD_CELL = f"{NAME}_held"       # the held variant's .subckt (held_bias)


def held_bias(circ: Circuit) -> Circuit:
    """`circ` with every terminal on VBP and VBN moved to the extra pins VBPX and VBNX, except
    those of the amplifier that drives each (A1: VBP, A3: VBN), whose outputs then drive
    their own devices only."""
    def move(d: Device) -> Device:
        return replace(d, nets={k: HELD_NETS[v][1] if v in HELD_NETS and
                                not d.name.startswith(f"{HELD_NETS[v][0]}_") else v
                                for k, v in d.nets.items()})

    return replace(circ, name=HELD_CELL, pins=circ.pins + ("VBPX", "VBNX"),
                   devices=tuple(move(d) for d in circ.devices))


def held_bias_netlist(held: Path, op: dict[str, float], run_dir: Path) -> Path:
    """A bench netlist (in `run_dir`): .subckt HELD_TOP with cp's pins, the held variant `held`
    (.subckt HELD_CELL: held_bias of the schematic, or its layout's extraction; VARIANTS) inside
    (instance XH, copied into `run_dir`) with VBPX and VBNX held by ideal sources at `op`'s vbp
    and vbn (V from VSS; a copy's operating point, glasp.benches.mc.primed_nodes)."""
    from glasp.benches.ngspice import BenchError, subckt_pins

    run_dir = Path(run_dir)
    inner = local_copy(held, run_dir)
    have = [q.upper() for q in subckt_pins(inner, HELD_CELL)]
    if sorted(have) != sorted(PINS + ("VBPX", "VBNX")):
        raise BenchError(f"{inner}: .subckt {HELD_CELL} has pins {have}, not cp's with VBPX VBNX")
    pins = " ".join(PINS)
    out = run_dir / f"{HELD_TOP}.spice"
    out.write_text("\n".join([
        f"* {NAME} with VBP and VBN held at {op['vbp']:.6g} V and {op['vbn']:.6g} V (bench only)",
        f".include {inner.resolve()}", f".subckt {HELD_TOP} {pins}",
        f"XH {pins} vbpx vbnx {HELD_CELL}", f"VBPX vbpx VSS {op['vbp']:.9g}",
        f"VBNX vbnx VSS {op['vbn']:.9g}", ".ends", ""]))
    return out


def pm_crosschecks(loop: dict[str, Any], step: dict[str, Any],
                   tol_deg: float | None = None) -> list[str]:
    """Every loop's mid-window PM against its step's (pm_crosscheck for each REGULATED
    amplifier; A2's step the held run, _step), and A3's with the reference's capacitance (loop
    a3_cap against step A3_cap, both at the same capacitance); [] = all agree. A run missing
    on either side, or a step run at another point, disagrees."""
    out = [m for a in REGULATED for m in pm_crosscheck(loop, step, a, tol_deg)]
    for run in ("a2_run", "cap_run"):
        sub = step.get(run)
        if not isinstance(sub, dict):
            out.append(f"step: no {run}")
            continue
        out += [f"step {run}: {k} {sub.get(k)!r}, the loop ran {loop.get(k)!r}"
                for k in ("kit", "corner", "supply_v", "temp_c", "window_v", "i_target_ua",
                          "vcm_v") if k in loop and sub.get(k) != loop.get(k)]
        if sub.get("vcm_v") != step.get("vcm_v"):
            out.append(f"step {run} at {sub.get('vcm_v')} V, the pump's at {step.get('vcm_v')} V")
    if "a3_cap" not in loop or "A3_cap" not in step:
        return out + ["A3 with the reference's capacitance: the loop or the step did not run it"]
    cap = (loop["a3_cap"].get("iref_cap_pf"), step.get("iref_cap_pf"))
    if cap[0] != cap[1]:
        return out + [f"A3: the loop ran {cap[0]} pF on IREF, the step {cap[1]} pF"]
    with_cap = pm_crosscheck({**loop, "a3": loop["a3_cap"]}, {**step, "A3": step["A3_cap"]},
                             "A3", tol_deg)
    return out + [f"with {cap[0]:g} pF on IREF: {m}" for m in with_cap]



# ---------------------------------------------------------------- issue 15: floor bounds, start-up from a discharged filter (H3)
# The floor bench (_floor, glasp.benches.pump.run_floor) gives the floor's upper bound and the
# sweep back into the window; the filter bench starts the pump on the loop filter's capacitor
# (spec/cp.yaml `conditions: filter_cap_pf`) from 0 V and from the supply, and its capacitor
# current outside the window is the floor's second method (floor_vs_filter).


def _filter_split(kit: Kit, corner: str, inp: Any) -> list[str]:
    """The filter bench's parts: its copies (glasp.benches.filter.COPIES), a deck each."""
    from glasp.benches.filter import COPIES

    return list(COPIES)


def _filter_part(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                 tag: str) -> dict[str, Any]:
    """Copy `tag` of the start-up from a discharged filter (glasp.benches.filter.
    run_filter_copy) on spec/cp.yaml's `conditions: filter_cap_pf`."""
    from glasp.benches.filter import run_filter_copy
    from glasp.crosscheck import conditions

    return run_filter_copy(kit, netlist, corner, run_dir, top=NAME,
                           cap_pf=conditions(NAME)["filter_cap_pf"], tag=tag, i_ua=inp.i_ua,
                           window_v=inp.window_v)


def _filter_merge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any,
                  parts: list[dict[str, Any]]) -> dict[str, Any]:
    """The filter bench's result from its copies (glasp.benches.filter.merge_filter)."""
    from glasp.benches.filter import merge_filter

    return merge_filter(parts)


_filter = Chunked(_filter_split, _filter_part, _filter_merge)


def floor_filter_xc(kit: Kit, inp: Any, sizes: CpSizes,
                    results: dict[tuple[str, str, str], dict[str, Any]],
                    lim: dict[str, float]) -> dict[str, dict[str, list[str]]]:
    """`floor_vs_filter` at every (view, corner) the filter bench ran: its capacitor current
    outside the window against the floor bench's DC sweep there (glasp.benches.filter.
    floor_vs_filter, tolerance spec/cp.yaml `crosschecks: floor_filter_rel`); no floor result
    at that corner is a disagreement."""
    from glasp.benches.filter import floor_vs_filter

    out: dict[str, dict[str, list[str]]] = {}
    for (view, bench, corner), r in results.items():
        if bench != "filter":
            continue
        floor = results.get((view, "floor", corner))
        out.setdefault(view, {})[corner] = (
            floor_vs_filter(r, floor, lim["floor_filter_rel"]) if floor is not None
            else [f"no floor bench result at {corner} ({view}) to compare with"])
    return out


def floor_filter_info(kit: Kit, inp: Any, sizes: CpSizes,
                      results: dict[tuple[str, str, str], dict[str, Any]],
                      lim: dict[str, float]) -> dict[str, dict[str, Any]]:
    """Information beside floor_vs_filter: the figures it compared (glasp.benches.filter.
    floor_filter_table), {view: {corner: {side: {...}}}}; numbers only, never a disagreement."""
    from glasp.benches.filter import floor_filter_table

    out: dict[str, dict[str, Any]] = {}
    for (view, bench, corner), r in results.items():
        if bench == "filter" and (view, "floor", corner) in results:
            out.setdefault(view, {})[corner] = floor_filter_table(
                r, results[(view, "floor", corner)])
    return out


BENCHES["filter"] = _filter
XC_MORE["floor_vs_filter"] = floor_filter_xc
XC_MORE["floor_vs_filter_ua"] = floor_filter_info
CROSSCHECKS["floor_vs_filter"] = "filter"


# ---------------------------------------------------------------- issue 15: the plain testbench (H4)
# The pump in a designer's top-level bench (glasp.benches.plain): ideal supplies, the ideal
# reference with its compliance diode, no nodesets or priming, ngspice's default tolerances; an
# op and a sweep of OUT at each control state. Rows plain_op_fallbacks and plain_kink_pct
# (spec/cp.yaml, with their reasons); the op's method and time per state under `states`.


def _plain(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """The plain testbench at the run's pump current and window (glasp.benches.plain.run_plain),
    the bias nodes (PROBES) recorded at each op."""
    from glasp.benches.plain import run_plain

    return run_plain(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                     window_v=inp.window_v, probes=PROBES)


# The plain bench's currents against the DC bench's (spec/cp.yaml `crosschecks: plain_dc_frac`,
# with its reason): the same quantity two ways, a fresh operating point and sweep with ngspice's
# defaults against the project's continued sweeps. A plain operating point that converges into
# another state (a dead pump: 0 uA up and down) passes the plain rows (it converged, and smoothly)
# and fails here.
PLAIN_STATES = {"up": "iup_ua", "dn": "idn_ua", "idle": "iidle_ua"}   # plain state -> DC column


def plain_dc_tol_pct(lim: dict[str, float]) -> float:
    """The plain-against-DC tolerance in % of the pump current: `plain_dc_frac` (`lim`:
    xc_limits()) of the mismatch row's limit (spec/cp.yaml `rows: mismatch_pct`)."""
    from glasp.spec import load_spec

    return lim["plain_dc_frac"] * float(load_spec(NAME)["rows"]["mismatch_pct"]["limit"])


def plain_dc_check(plain: dict[str, Any], dc: dict[str, Any], tol_pct: float) -> list[str]:
    """The plain bench's currents against the DC bench's at one corner ([] = agree): in each
    state (up on, down on, both off) the plain sweep's current at every in-window point and the
    plain op's at mid-window each within `tol_pct` % of the pump current of the DC bench's at
    the same OUT (its up, down and idle sweeps). A state, a current or an OUT point one bench
    lacks, or a plain op that failed, disagrees."""
    tol = tol_pct / 100 * float(dc["i_target_ua"])
    v_dc = np.asarray(dc["out_v"], dtype=float)
    v = np.asarray(plain["out_v"], dtype=float)
    lo, hi = float(plain["window_lo_v"]), float(plain["window_hi_v"])
    inside = np.nonzero((v >= lo - 1e-9) & (v <= hi + 1e-9))[0]
    twin = [int(np.argmin(np.abs(v_dc - v[k]))) for k in inside]
    if len(inside) != len(v_dc) or any(abs(v_dc[j] - v[k]) > 1e-6 for j, k in zip(twin, inside)):
        return [f"the plain sweep's {len(inside)} in-window points are not the DC bench's "
                f"{len(v_dc)}"]
    mid = int(np.argmin(np.abs(v_dc - (lo + hi) / 2)))
    out = []
    for state, col in PLAIN_STATES.items():
        if col not in dc or f"i_{state}_ua" not in plain or state not in plain.get("states", {}):
            out.append(f"{state}: no current in the plain or the DC bench's result")
            continue
        i_dc = np.asarray(dc[col], dtype=float)
        i_pl = np.asarray(plain[f"i_{state}_ua"], dtype=float)[inside]
        far = np.nonzero(~(np.abs(i_pl - i_dc[twin]) <= tol))[0]
        if len(far):
            k = int(far[np.argmax(np.abs(i_pl[far] - i_dc[twin][far]))])
            out.append(f"{state}: the plain sweep at {len(far)} point(s), worst {v[inside][k]:.3f} "
                       f"V: {i_pl[k]:.4f} uA against the DC bench's {i_dc[twin][k]:.4f} uA "
                       f"(tolerance {tol:.4g} uA)")
        op = plain["states"][state].get("op_out_ua")
        if op is None:
            out.append(f"{state}: the plain op failed: no current to compare")
        elif not abs(op - i_dc[mid]) <= tol:
            out.append(f"{state}: the plain op at mid-window {op:.4f} uA against the DC bench's "
                       f"{i_dc[mid]:.4f} uA at {v_dc[mid]:.3f} V (tolerance {tol:.4g} uA)")
    return out


def plain_vs_dc(kit: Kit, inp: Any, sizes: CpSizes, results: dict[tuple[str, str, str], Any],
                lim: dict[str, float]) -> dict[str, Any]:
    """{view: {corner: disagreements}} of plain_dc_check wherever the plain bench ran (no DC
    bench result at its corner disagrees), at plain_dc_tol_pct."""
    tol = plain_dc_tol_pct(lim)
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        if bench == "plain":
            dc = results.get((view, "dc", corner))
            out.setdefault(view, {})[corner] = (
                plain_dc_check(r, dc, tol) if dc is not None
                else [f"no DC bench result at {corner} ({view}) to compare with"])
    return out


def plain_vs_dc_pp(kit: Kit, inp: Any, sizes: CpSizes, results: dict[tuple[str, str, str], Any],
                   lim: dict[str, float]) -> dict[str, Any]:
    """Information beside plain_vs_dc (never a disagreement): at each view and corner where
    both ran, the plain bench's window mismatch and deviation less the DC bench's, in
    percentage points ({view: {corner: {"mismatch_pp": .., "deviation_pp": ..}}})."""
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        dc = results.get((view, "dc", corner)) if bench == "plain" else None
        if dc is not None:
            out.setdefault(view, {})[corner] = {
                "mismatch_pp": round(r["plain_mismatch_pct"] - dc["mismatch_pct"], 5),
                "deviation_pp": round(r["plain_deviation_pct"] - dc["deviation_pct"], 5)}
    return out


BENCHES["plain"] = _plain
XC_MORE["plain_vs_dc"] = plain_vs_dc
CROSSCHECKS["plain_vs_dc"] = "plain"
XC_MORE["plain_vs_dc_pp"] = plain_vs_dc_pp      # numbers only: information


# ---------------------------------------------------------------- issue 15: second methods (lead)
# Second methods of figures that had none: the idle and tracking errors from the start-up
# transient's settled idle state (another analysis: the supply ramped from 0) against the DC
# bench's idle sweep at the same points; the start-up error recomputed against the DC bench's
# up current instead of the fresh operating point. (Issue 15 also checked the idle step against
# I x T / C with the idle node's small-signal capacitance; with A2's class-AB output stage,
# whose Miller capacitors turn its output devices within the pulse, the step is a fifth of
# that and the model no longer describes it: the charge bench's first 2 ns check it instead,
# below.) Tolerances: spec/cp.yaml `crosschecks:` (idle_tran_rel, idle_tran_abs_mv,
# startup_dc_pp), each with its reason.
SETTLED_PROBES = {"n2": "xdut.n2", "n3": "xdut.n3", "iref": "iref"}   # settled node -> DC probe


def idle_tran_check(dc: dict[str, Any], startup: dict[str, Any], rel: float,
                    abs_mv: float) -> list[str]:
    """The start-up transient's settled idle state against the DC bench's idle sweep at each of
    its points ([] = agree): each node's signed distance from OUT (n2: the idle error, n3: A1's
    tracking, the IREF pin: A3's) within max(`rel` x |DC|, `abs_mv`) mV."""
    v = np.asarray(dc["out_v"])
    out = []
    for k, q in startup["points"].items():
        for node, probe in SETTLED_PROBES.items():
            ref = float(1e3 * (np.interp(q["out_v"], v, dc["probe_idle"][probe]) - q["out_v"]))
            got = q["settled_mv"][node]
            if not abs(got - ref) <= max(rel * abs(ref), abs_mv):
                out.append(f"{k} ({q['out_v']:g} V): {node} - OUT {got:.4f} mV after the ramp, "
                           f"{ref:.4f} mV in the DC idle sweep (tolerance max({rel:g} x DC, "
                           f"{abs_mv:g} mV))")
    return out


def startup_dc_check(dc: dict[str, Any], startup: dict[str, Any], tol_pp: float) -> list[str]:
    """startup_err_pct recomputed with the DC bench's up current at each copy's point in place
    of the fresh operating point: the two within `tol_pp` percentage point ([] = agree)."""
    v = np.asarray(dc["out_v"])
    errs = []
    for q in startup["points"].values():
        i_dc = float(np.interp(q["out_v"], v, dc["iup_ua"]))
        errs.append(100 * abs(q["i_tran_ua"] - i_dc) / abs(i_dc))
    again = max(errs)
    if not abs(again - startup["startup_err_pct"]) <= tol_pp:
        return [f"start-up error {startup['startup_err_pct']:.4f} % against the fresh operating "
                f"point, {again:.4f} % against the DC bench's up current (tolerance {tol_pp:g} pp)"]
    return []


def _xc_second(kit: Kit, inp: Any, sizes: CpSizes,
               results: dict[tuple[str, str, str], dict[str, Any]], lim: dict[str, float],
               which: str) -> dict[str, Any]:
    """{view: {corner: disagreements}} of one of the checks above, wherever its benches ran."""
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        if which == "idle_tran" and bench == "startup" and (view, "dc", corner) in results:
            msg = idle_tran_check(results[(view, "dc", corner)], r, lim["idle_tran_rel"],
                                  lim["idle_tran_abs_mv"])
        elif which == "startup_dc" and bench == "startup" and (view, "dc", corner) in results:
            msg = startup_dc_check(results[(view, "dc", corner)], r, lim["startup_dc_pp"])
        else:
            continue
        out.setdefault(view, {})[corner] = msg
    return out


for _which, _bench in (("idle_tran", "startup"), ("startup_dc", "startup")):
    CROSSCHECKS[_which] = _bench
    XC_MORE[_which] = (lambda kit, inp, sizes, results, lim, _w=_which:
                       _xc_second(kit, inp, sizes, results, lim, _w))


# ---------------------------------------------------------------- issue 16: the idle step, second method
# The pulse bench's idle step within its pulses (glasp.benches.pump.run_pulse: one 2 ns pulse
# each way at mid-window, idle_step_in_pulse_mv) against the idle node's largest distance from
# OUT in the first 2 ns of the charge bench's long up and down pulses at mid-window
# (glasp.benches.charge: probe_steps_mv), a run of its own with other pulses, edges and time
# steps. Both see the steered current on the idle node while A2's output stage turns. The
# row's figure (idle_step_mv) is the largest distance from the first pulse on; where it comes
# after a pulse (the switches turning back), this check does not reach it (the datasheet says
# where it does). Tolerance: spec/cp.yaml `crosschecks: idle_step_charge_rel`, with its reason.


def idle_step_charge_check(pulse: dict[str, Any], charge: dict[str, Any],
                           rel: float) -> list[str]:
    """The pulse bench's idle step within its pulses against the charge bench's at mid-window
    (the larger of its up and down pulses' first 2 ns), within `rel` of the latter ([] =
    agree)."""
    steps = ((charge.get("points") or {}).get("mid") or {}).get("probe_steps_mv", {}).get(
        IDLE_NODE)
    if not steps:
        return ["the charge bench at mid-window recorded no idle-node step"]
    c, p = max(steps.values()), float(pulse["idle_step_in_pulse_mv"])
    if not abs(p - c) <= rel * c:
        return [f"idle step {p:.2f} mV in the pulse bench's pulses against {c:.2f} mV in the "
                f"charge bench's first 2 ns (up {steps['up1']:.2f}, down {steps['dn1']:.2f} mV): "
                "differ "
                f"{p - c:+.2f} mV (tolerance {rel:g} x the charge bench's)"]
    return []


def _xc_idle_step_charge(kit: Kit, inp: Any, sizes: CpSizes,
                         results: dict[tuple[str, str, str], dict[str, Any]],
                         lim: dict[str, float]) -> dict[str, Any]:
    """{view: {corner: disagreements}} of idle_step_charge_check wherever both benches ran."""
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        if bench == "charge" and (view, "pulse", corner) in results:
            out.setdefault(view, {})[corner] = idle_step_charge_check(
                results[(view, "pulse", corner)], r, lim["idle_step_charge_rel"])
    return out


XC_MORE["idle_step_vs_charge"] = _xc_idle_step_charge
CROSSCHECKS["idle_step_vs_charge"] = "pulse"     # the charge bench runs wherever DC does


# ---------------------------------------------------------------- bench variants
# Circuits a bench needs beside the block's own, in each view (glasp.flow writes the schematic
# ones; for the extracted view it lays each out with the block's placer, checks it by LVS and
# extracts it with the corner's RC): each amplifier's loop broken at its output (the loop
# bench), and the cell with VBP and VBN on pins of their own (A2's held step). A bench on the
# extracted view so measures the drawn loop, its parasitics included.
VARIANTS = {"a1_break": functools.partial(broken, amp="A1"),
            "a2_break": functools.partial(broken, amp="A2"),
            "a3_break": functools.partial(broken, amp="A3"),
            "held": held_bias}


def variant_netlist(netlist: Path, name: str) -> Path:
    """The netlist of variant `name` that goes with `netlist` (the flow writes it in the
    folder `variants` beside it); BenchError when it is missing: a bench never falls back to
    another view's variant."""
    from glasp.benches.ngspice import BenchError

    path = Path(netlist).parent / "variants" / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"variant {name} of {netlist} is missing ({path})")
    return path


def local_copy(netlist: Path, run_dir: Path) -> Path:
    """`netlist` copied into `run_dir` (a bench's decks then read files of their own folder)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / Path(netlist).name
    out.write_text(Path(netlist).read_text())
    return out


def closed_netlist(broken_net: Path, top: str, run_dir: Path) -> Path:
    """The loop of a broken variant closed again, for priming its operating point: the
    `.subckt top` of `broken_net` without the break pins, its LG net joined to LA (a text copy
    in `run_dir`); the joined net is LA, an internal node. BenchError unless the header lists
    both break pins."""
    from glasp.benches.ngspice import BenchError

    la, lg = BREAK_PINS
    out, seen, inside = [], False, False
    for ln in Path(broken_net).read_text().splitlines():
        tok = ln.split()
        if tok[:2] and tok[0].lower() == ".subckt" and tok[1].lower() == top.lower():
            pins = [t for t in tok[2:] if t.upper() not in (la, lg)]
            if len(pins) != len(tok) - 4:
                raise BenchError(f"{broken_net}: .subckt {top} lacks the break pins {la} {lg}")
            seen = inside = True
            ln = " ".join(tok[:2] + pins)
        elif inside and tok[:1] and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok:
            ln = " ".join(la if t.upper() == lg else t for t in tok)
        out.append(ln)
    if not seen:
        raise BenchError(f"{broken_net}: no .subckt {top}")
    path = Path(run_dir) / f"{Path(broken_net).stem}_closed.spice"
    path.write_text("\n".join(out) + "\n")
    return path
