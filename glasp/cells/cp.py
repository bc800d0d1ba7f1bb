"""cp: the regulated charge pump of the UWB synthesizer paper (section 2.1, figure 3), with
current steering, the dummies Mn3/Mp3 and three cp_amp amplifiers.

Main branch: PMOS source MP1 (gate VBP) feeds PS; MP2 (gate UPB) steers it into OUT, MP2B (gate
UP) into the idle node n2. NMOS sink MN1 (gate VBN) draws NS; MN2 (gate DN) from OUT, MN2B (gate
DNB) from n2. Neither source ever switches off.
Replica: MP1R (gate VBP) - Mp3 (MP3, gate VSS, always on) - n3 - Mn3 (MN3, gate VDD, always on)
- MN1R (gate VBN). A1 (INP n3, INN OUT) drives VBP, so that n3 = OUT: the replica PMOS then
carries the replica NMOS's current at the main devices' own VDS, and Iup = Idn whatever OUT is.
Reference: IREF enters the pin over MNRS (gate VDD, the sink switch's twin) into MNR (gate VBN).
A3 (INP IREF, INN OUT) drives VBN so that the pin sits at OUT: MNR carries IREF at the sink's
own VDS, so Idn = IREF across the window (docs/milestone1.md, section 7: a fixed-VDS reference
cannot hold the deviation row on SG13G2).
A2 (INP OUT, INN = output = n2) holds the idle node at OUT.
Miller capacitors, each behind a nulling resistor (an NMOS in triode, gate at VDD): RZ1 + CM1
from VBP to n3 (A1), RZ3 + CM3 from VBN to IREF (A3); A2 has its own output MIM.
Below the window the regulation asks for a current the replica cannot carry: a clamp (MPK =
Iup/4 against MNK = I/6, inverter MPI/MNI, MCL) pulls VBP down when Iup falls below 2/3 I.
Bias: MNBI (gate VBN) feeds the PMOS diode MPBD; MPB1..3 give each amplifier its IBIAS.
Start-up: while VBN is low, MSP (weak) lifts SU and MST draws bias from MPBD.

The amplifiers are placed flat (devices `A1_*`, `A2_*`, `A3_*`; internal nets prefixed the
same way). The block has no layout yet (`LAYOUT = False`; issue 9 draws it).
"""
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

NAME = "cp"
PINS = ("VDD", "VSS", "IREF", "UP", "UPB", "DN", "DNB", "OUT")
LAYOUT = False
IDLE_NODE = "n2"

# name, type, d, g, s (bulk: the type's rail)
NETS = (
    ("MP1", "pmos", "PS", "VBP", "VDD"), ("MP2", "pmos", "OUT", "UPB", "PS"),
    ("MP2B", "pmos", "N2", "UP", "PS"),
    ("MN1", "nmos", "NS", "VBN", "VSS"), ("MN2", "nmos", "OUT", "DN", "NS"),
    ("MN2B", "nmos", "N2", "DNB", "NS"),
    ("MP1R", "pmos", "PR", "VBP", "VDD"), ("MP3", "pmos", "N3", "VSS", "PR"),
    ("MN3", "nmos", "N3", "VDD", "NR"), ("MN1R", "nmos", "NR", "VBN", "VSS"),
    ("MNRS", "nmos", "IREF", "VDD", "XR"), ("MNR", "nmos", "XR", "VBN", "VSS"),
    ("MPK", "pmos", "K", "VBP", "VDD"), ("MNK", "nmos", "K", "VBN", "VSS"),
    ("MPI", "pmos", "KB", "K", "VDD"), ("MNI", "nmos", "KB", "VBN", "VSS"),
    ("MCL", "nmos", "VBP", "KB", "VSS"),
    ("MNBI", "nmos", "VBB", "VBN", "VSS"), ("MPBD", "pmos", "VBB", "VBB", "VDD"),
    ("MPB1", "pmos", "IB1", "VBB", "VDD"), ("MPB2", "pmos", "IB2", "VBB", "VDD"),
    ("MPB3", "pmos", "IB3", "VBB", "VDD"),
    ("MSP", "pmos", "SU", "VSS", "VDD"), ("MSN", "nmos", "SU", "VBN", "VSS"),
    ("MST", "nmos", "VBB", "SU", "VSS"),
    ("RZ1", "nmos", "VBP", "VDD", "ZM1"), ("RZ3", "nmos", "VBN", "VDD", "ZM3"),
)
# amplifier -> its pins' nets (VDD, VSS shared)
AMPS = {
    "A1": {"INP": "N3", "INN": "OUT", "OUT": "VBP", "IBIAS": "IB1"},
    "A2": {"INP": "OUT", "INN": "N2", "OUT": "N2", "IBIAS": "IB2"},
    "A3": {"INP": "IREF", "INN": "OUT", "OUT": "VBN", "IBIAS": "IB3"},
}
# the regulated node of each loop amplifier (step bench: it follows a step of OUT through that
# amplifier's loop; A2's is the idle node, a unity-gain follower's output)
REGULATED = {"A1": "N3", "A2": "N2", "A3": "IREF"}
BREAK_PINS = ("LA", "LG")
DEFAULTS_DIR = Path(__file__).resolve().parent.parent / "sizing" / "defaults"


# ---------------------------------------------------------------- sizing


def check_inputs(kit: Kit, inp: Any) -> None:
    """SizingError for a pump current (uA) or window (V) that cannot be sized; cp takes no
    forced length."""
    from glasp.sizing.cp_core import check_inputs as pump_inputs

    if inp.l_nm is not None:
        raise SizingError("cp takes no forced length (its lengths follow from the Monte Carlo "
                          "target)")
    pump_inputs(kit, inp.i_ua, inp.window_v, None)


# The sizing brackets each Miller capacitor at mid-window alone: both pairs of the amplifier
# conduct there, so its Gm and the loop's unity-gain frequency are highest and its PM lowest
# (measured, SKY130 typical: A1 69.8 deg mid against 74.9 high and 80.7 low). The flow's loop
# bench then checks all three points at every corner.
SIZING_POINTS = ("mid",)


def loop_pm(kit: Kit, circ: Circuit, amp: str, run_dir: Path, window_v: float,
            i_ua: float, corner: str = "typical") -> float:
    """The worst phase margin (deg) over SIZING_POINTS of `amp`'s loop in `circ` (schematic)."""
    from glasp.benches.pump import run_loop

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{NAME}_{amp.lower()}_break.spice"
    net.write_text(subckt(kit, broken(circ, amp), "sim"))
    whole = run_dir / f"{NAME}.spice"
    whole.write_text(subckt(kit, circ, "sim"))
    r = run_loop(kit, net, corner, run_dir, top=NAME, amp=amp, i_ua=i_ua, window_v=window_v,
                 points=SIZING_POINTS, prime=(whole, AMPS[amp]["OUT"]))
    if r["pm_deg"] is None:
        return -180.0
    return float(r["pm_deg"])


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[CpSizes, str]:
    """Sizes at the run's pump current and window, and the sizing report (glasp.sizing.cp).
    The amplifiers are cp_amp's committed default sizes (signed off in their own flow)."""
    from glasp.cells import cp_amp
    from glasp.sizing import cp as sizing

    amp = cp_amp.default_sizes(kit)
    sz, info = sizing.size(
        kit, inp.i_ua, inp.window_v, amp, lambda s: schematic(kit, s),
        lambda c, a, d: loop_pm(kit, c, a, d, inp.window_v, inp.i_ua), run_dir)
    return sz, sizing.report(kit, sz, info)


def default_sizes(kit: Kit) -> CpSizes:
    """The sizes size() gave at the default inputs, as committed (defaults/cp_<kit>.json)."""
    path = DEFAULTS_DIR / f"{NAME}_{kit.name}.json"
    if not path.is_file():
        raise SizingError(f"no default sizes of {NAME} for kit {kit.name} ({path})")
    return load_sizes(json.loads(path.read_text()))


def load_sizes(d: dict[str, Any]) -> CpSizes:
    """Sizes from the dict of a sizing.json (CpSizes.to_json)."""
    return CpSizes.from_json(d)


# ---------------------------------------------------------------- schematic


def _amp_devices(kit: Kit, sz: CpSizes) -> tuple[Device, ...]:
    """The three amplifiers' devices, flat: names and internal nets prefixed by the amplifier."""
    from glasp.cells import cp_amp

    inner = cp_amp.schematic(kit, sz.amp)
    out = []
    for a, pins in AMPS.items():
        nets = {"VDD": "VDD", "VSS": "VSS", **pins}
        for d in inner.devices:
            out.append(replace(d, name=f"{a}_{d.name}",
                               nets={k: nets.get(v, f"{a}_{v}") for k, v in d.nets.items()}))
    return tuple(out)


def schematic(kit: Kit, sz: CpSizes) -> Circuit:
    """The cp circuit at sizes `sz` (the kit only picks device models)."""
    devs = []
    for n, t, d, g, s in NETS:
        m = sz.devs[n]
        b = "VSS" if t == "nmos" else "VDD"
        devs.append(Device(n, t, {"d": d, "g": g, "s": s, "b": b}, m.w_nm, m.l_nm, m.nf, m.m))
    devs += [Device("CM1", "mim", {"p": "ZM1", "n": "N3"}, sz.cm1_nm, sz.cm1_nm),
             Device("CM3", "mim", {"p": "ZM3", "n": "IREF"}, sz.cm3_nm, sz.cm3_nm)]
    return Circuit(NAME, PINS, tuple(devs) + _amp_devices(kit, sz))


def broken(circ: Circuit, amp: str) -> Circuit:
    """`circ` with `amp`'s output net cut: the amplifier's own devices keep it as pin LA (its
    output stage and output capacitor), except their gate terminals on it, which go to pin LG
    (the driven side) with every other device (the gates it drives, its Miller capacitor, the
    loads). A1 and A3 have no gate of their own on their output; A2, a unity-gain follower,
    has its INN pair's gates there: on LA they would keep its loop closed."""
    net = AMPS[amp]["OUT"]
    pre = f"{amp}_"

    def cut(d: Device) -> Device:
        own = d.name.startswith(pre)
        return replace(d, nets={k: ("LA" if own and k != "g" else "LG") if v == net else v
                                for k, v in d.nets.items()})

    return replace(circ, pins=circ.pins + BREAK_PINS, devices=tuple(cut(d) for d in circ.devices))


def area_estimate(kit: Kit, sizes: CpSizes) -> dict[str, Any]:
    """Area (um2) of cp at `sizes` until the layout exists: the area model's footprint
    (glasp.sizing.area, factors measured on the drawn cp_core and cp_amp). The classes come
    from the block: its own MOS in two rows by kind (NMOS at the bottom, as cp_core and cp_amp
    draw them), the sizing's matched mirrors (glasp.sizing.cp.MATCHED, grouped by kind, gate
    net and size) as arrays with dummies, the Miller MIMs placed by the kit's layers and their
    bottom nets (signal nets: beside the rows), and each amplifier as a cp_amp cell of its own
    (cp_amp.ROWS: its rows and matched pairs), the cells abutted. `previous` is the estimate
    this replaced (every gate area times cp_core's drawn area over its gate area, or the MIM
    plates where larger), kept beside it for comparison."""
    from glasp.cells import cp_amp, cp_core
    from glasp.sizing.area import Array, Plan, estimate, plan_from_rows
    from glasp.sizing.cp import MATCHED, gate_area_um2

    circ = schematic(kit, sizes)
    amp_devs = {a: tuple(d for d in circ.devices if d.name.startswith(f"{a}_")) for a in AMPS}
    inside = {d.name for ds in amp_devs.values() for d in ds}
    own = tuple(d for d in circ.devices if d.name not in inside)
    groups: dict[tuple[Any, ...], list[str]] = {}
    for d in (d for d in own if d.name in MATCHED):
        groups.setdefault((d.kind, d.nets["g"], d.w_nm, d.l_nm, d.nf, d.m), []).append(d.name)
    arrays = tuple(Array(tuple(v)) for _, v in sorted(groups.items()) if len(v) > 1)
    rows = tuple(tuple(d.name for d in own if d.kind == k) for k in ("nmos", "pmos"))
    blocks = tuple((a, plan_from_rows(f"{cp_amp.NAME} {a}", amp_devs[a], cp_amp.ROWS,
                                      prefix=f"{a}_")) for a in AMPS)
    est = estimate(kit, Plan(NAME, own, (rows[0], rows[1]), arrays, blocks))

    core = cp_core.default_sizes(kit)
    core_circ = cp_core.schematic(kit, core)
    core_gate = sum(d.w_nm * d.l_nm * d.m for d in core_circ.devices if d.kind != "mim") * 1e-6
    top = next(c for c in cp_core.layout(kit, core).cells if c.name == cp_core.NAME)
    (x0, y0), (x1, y1) = top.bounding_box()
    core_area = round((x1 - x0) * (y1 - y0), 1)     # gdstk units: um
    factor = core_area / core_gate
    amp_gate = 3 * sum(s.w_nm * s.l_nm * s.m for s in sizes.amp.devs.values()) * 1e-6
    gate = gate_area_um2(sizes) + amp_gate
    mim = (sizes.cm1_nm ** 2 + sizes.cm3_nm ** 2 + 3 * sizes.amp.cc_w_nm * sizes.amp.cc_l_nm) * 1e-6
    est["previous"] = {
        "area_um2": round(max(gate * factor, mim), 1), "gate_area_um2": round(gate, 1),
        "own_gate_area_um2": round(gate_area_um2(sizes), 1), "mim_area_um2": round(mim, 1),
        "layout_factor": round(factor, 3), "cp_core_area_um2": core_area,
        "cp_core_gate_area_um2": round(core_gate, 1),
        "method": f"max(gate area x cp_core's layout factor {factor:.2f}, MIM plates)"}
    return est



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
    `dc_kink_rel` of the target current (`lim`: xc_limits(); an unconverged point; [] when
    smooth)."""
    rel = (lim or xc_limits())["dc_kink_rel"]
    i0 = float(r["i_target_ua"])
    out = []
    for key in ("iup_ua", "idn_ua"):
        i = np.asarray(r[key])
        line = np.concatenate([[2 * i[1] - i[2]], (i[:-2] + i[2:]) / 2, [2 * i[-2] - i[-3]]])
        for k in np.nonzero(np.abs(i - line) > rel * i0)[0]:
            out.append(f"{key} at {r['out_v'][k]:.3f} V: {i[k]:.3f} uA against "
                       f"{line[k]:.3f} uA from its neighbours")
    return out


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
    """Samples of the Monte Carlo: the long one the run's `mc_runs`, the other MC_RUNS, or the
    run form's short count (glasp.spec.form_samples)."""
    from glasp.spec import form_samples

    return int(inp.mc_runs) if long else form_samples(inp, "mc", MC_RUNS)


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
                      widths_ns=CHARGE_WIDTHS_NS, tmax_ns=CHARGE_TMAX_NS, points=(point,))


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
    circ = schematic(kit, _sizes_for(netlist))
    out: dict[str, Any] = {"bench": "loop", "kit": kit.name, "corner": corner,
                           "iref_cap_pf": cap_pf}
    for amp, key, with_cap in LOOP_RUNS:
        net = Path(run_dir) / key / f"{NAME}_{amp.lower()}_break.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(subckt(kit, broken(circ, amp), "sim"))
        r = run_loop(kit, net, corner, net.parent, top=NAME, amp=amp, i_ua=inp.i_ua,
                     window_v=inp.window_v, prime=(Path(netlist), AMPS[amp]["OUT"]),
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
    wrap = held_bias_netlist(kit, schematic(kit, _sizes_for(netlist)), op, held_dir)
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
    from glasp.benches.amp import PM_NO_OVERSHOOT_DEG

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
    pm_ac, pm_os = mid["pm_deg"], s["pm_from_os_deg"]
    if pm_os is None:
        if not pm_ac >= PM_NO_OVERSHOOT_DEG - tol:
            out.append(f"{amp}: no overshoot (PM >= {PM_NO_OVERSHOOT_DEG:.2f}) but AC PM "
                       f"{pm_ac:.2f} deg (tolerance {tol:g})")
    elif not abs(pm_os - pm_ac) <= tol:
        out.append(f"{amp}: PM from overshoot {s['overshoot_pct']:.3f} %: {pm_os:.2f} deg vs AC "
                   f"{pm_ac:.2f} deg (tolerance {tol:g})")
    return out


def mc_vs_prediction(sz: CpSizes, typical: dict[str, Any],
                     ratio_max: float | None = None) -> list[str]:
    """The schematic Monte Carlo 3 sigma at mid-window (`mc_3sigma_pct` of the record
    `typical`) against the sizing's Pelgrom estimate, within a factor `ratio_max` either way
    (default spec/cp.yaml's `crosschecks: mc_prediction_ratio`). mc_window_vs_prediction
    applies it at each window point."""
    r_max = xc_limits()["mc_prediction_ratio"] if ratio_max is None else ratio_max
    pred, mc = sz.predicted_mc_3sigma_pct, typical.get("mc_3sigma_pct")
    if not pred or mc is None:
        return [f"no Monte Carlo figure ({mc}) or no prediction ({pred}) to compare"]
    if not 1 / r_max <= mc / pred <= r_max:
        return [f"Monte Carlo 3 sigma {mc:.3f} % vs Pelgrom estimate {pred:.3f} %: ratio "
                f"{mc / pred:.2f} (tolerance a factor {r_max:g} either way)"]
    return []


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


def held_bias(circ: Circuit) -> Circuit:
    """`circ` with every terminal on VBP and VBN moved to the extra pins VBPX and VBNX, except
    those of the amplifier that drives each (A1: VBP, A3: VBN), whose outputs then drive
    their own devices only."""
    def move(d: Device) -> Device:
        return replace(d, nets={k: HELD_NETS[v][1] if v in HELD_NETS and
                                not d.name.startswith(f"{HELD_NETS[v][0]}_") else v
                                for k, v in d.nets.items()})

    return replace(circ, name=f"{NAME}_held", pins=circ.pins + ("VBPX", "VBNX"),
                   devices=tuple(move(d) for d in circ.devices))


def held_bias_netlist(kit: Kit, circ: Circuit, op: dict[str, float], run_dir: Path) -> Path:
    """A bench netlist (in `run_dir`): .subckt HELD_TOP with cp's pins, held_bias(`circ`) inside
    (instance XH) with VBPX and VBNX held by ideal sources at `op`'s vbp and vbn (V from VSS;
    a copy's operating point, glasp.benches.mc.primed_nodes)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    held = held_bias(circ)
    inner = run_dir / f"{held.name}.spice"
    inner.write_text(subckt(kit, held, "sim"))
    pins = " ".join(circ.pins)
    out = run_dir / f"{HELD_TOP}.spice"
    out.write_text("\n".join([
        f"* {NAME} with VBP and VBN held at {op['vbp']:.6g} V and {op['vbn']:.6g} V (bench only)",
        f".include {inner.resolve()}", f".subckt {HELD_TOP} {pins}",
        f"XH {pins} vbpx vbnx {held.name}", f"VBPX vbpx VSS {op['vbp']:.9g}",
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


def plain_vs_dc(kit: Kit, inp: Any, sizes: CpSizes, results: dict[tuple[str, str, str], Any],
                lim: dict[str, float]) -> dict[str, Any]:
    """Information beside the plain bench (never a disagreement): at each view and corner where
    both ran, its window mismatch and deviation less the DC bench's, in percentage points
    ({view: {corner: {"mismatch_pp": .., "deviation_pp": ..}}})."""
    out: dict[str, Any] = {}
    for (view, bench, corner), r in results.items():
        dc = results.get((view, "dc", corner)) if bench == "plain" else None
        if dc is not None:
            out.setdefault(view, {})[corner] = {
                "mismatch_pp": round(r["plain_mismatch_pct"] - dc["mismatch_pct"], 5),
                "deviation_pp": round(r["plain_deviation_pct"] - dc["deviation_pct"], 5)}
    return out


BENCHES["plain"] = _plain
XC_MORE["plain_vs_dc_pp"] = plain_vs_dc     # numbers only: information, so no CROSSCHECKS entry


# ---------------------------------------------------------------- issue 15: second methods (lead)
# Second methods of figures that had none: the idle and tracking errors from the start-up
# transient's settled idle state (another analysis: the supply ramped from 0) against the DC
# bench's idle sweep at the same points; the start-up error recomputed against the DC bench's
# up current instead of the fresh operating point; the idle step against the charge a 2 ns
# pulse takes from the idle node's small-signal capacitance (its own AC bench, node_cap).
# Tolerances: spec/cp.yaml `crosschecks:` (idle_tran_rel, idle_tran_abs_mv, startup_dc_pp,
# idle_step_cap_ratio), each with its reason.
SETTLED_PROBES = {"n2": "xdut.n2", "n3": "xdut.n3", "iref": "iref"}   # settled node -> DC probe


def _node_cap(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """The idle node's capacitance at mid-window, both sides off (glasp.benches.pump.run_node_cap)."""
    from glasp.benches.pump import run_node_cap

    return run_node_cap(kit, netlist, corner, run_dir, top=NAME, node=IDLE_NODE.lower(),
                        i_ua=inp.i_ua, window_v=inp.window_v, prime=True)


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


def idle_step_cap_check(pulse: dict[str, Any], cap: dict[str, Any], i_ua: float,
                        ratio_max: float) -> list[str]:
    """The pulse bench's idle step against I x T / C: the pump current `i_ua` (uA) for the
    pulse's width from the idle node's capacitance at mid-window (node_cap), within a factor
    `ratio_max` either way ([] = agree)."""
    pred = i_ua * 1e-6 * pulse["pulse_ns"] * 1e-9 / (cap["node_cap_pf"] * 1e-12) * 1e3
    ratio = pulse["idle_step_mv"] / pred if pred > 0 else float("inf")
    if not 1 / ratio_max <= ratio <= ratio_max:
        return [f"idle step {pulse['idle_step_mv']:.2f} mV against I T / C = {pred:.2f} mV "
                f"(C {cap['node_cap_pf']:.4f} pF): ratio {ratio:.3f} (tolerance a factor "
                f"{ratio_max:g} either way)"]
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
        elif which == "idle_step_cap" and bench == "node_cap":
            pulse = results[(view, "pulse", corner)]
            msg = idle_step_cap_check(pulse, r, float(pulse["i_target_ua"]),
                                      lim["idle_step_cap_ratio"])
        else:
            continue
        out.setdefault(view, {})[corner] = msg
    return out


BENCHES["node_cap"] = _node_cap
CROSSCHECK_BENCHES["node_cap"] = "pulse"
for _which, _bench in (("idle_tran", "startup"), ("startup_dc", "startup"),
                       ("idle_step_cap", "node_cap")):
    CROSSCHECKS[_which] = _bench
    XC_MORE[_which] = (lambda kit, inp, sizes, results, lim, _w=_which:
                       _xc_second(kit, inp, sizes, results, lim, _w))




# ---------------------------------------------------------------- planted faults
# Schematic faults (the layout faults wait for the layout, glasp.faults): each variant runs the
# DC bench at typical beside the good cell, and the named gate must fail on it alone.
TIE_NET = "VBN"      # a fixed voltage inside the window's common-mode range (the sink bias)


def tied_input(circ: Circuit, amp: str, pin: str = "INP") -> Circuit:
    """`circ` with amplifier `amp`'s input `pin` (its net on both input pairs' gates) tied to
    TIE_NET: the amplifier no longer sees that node."""
    net = AMPS[amp][pin]
    pairs = {f"{amp}_MN1", f"{amp}_MP1"} if pin == "INP" else {f"{amp}_MN2", f"{amp}_MP2"}
    return replace(circ, devices=tuple(
        replace(d, nets={**d.nets, "g": TIE_NET}) if d.name in pairs and d.nets["g"] == net
        else d for d in circ.devices))


def widened(circ: Circuit, name: str, factor: float) -> Circuit:
    """`circ` with device `name` `factor` x as wide (same fingers scaled)."""
    return replace(circ, devices=tuple(
        replace(d, w_nm=int(round(d.w_nm * factor))) if d.name == name else d
        for d in circ.devices))


def swapped_controls(circ: Circuit, a: str = "UP", b: str = "UPB") -> Circuit:
    """`circ` with control nets `a` and `b` exchanged on every gate."""
    swap = {a: b, b: a}
    return replace(circ, devices=tuple(
        replace(d, nets={**d.nets, "g": swap.get(d.nets["g"], d.nets["g"])})
        if d.kind != "mim" else d for d in circ.devices))


def spec_faults(kit: Kit, sz: CpSizes, run_dir: Path) -> list[dict[str, Any]]:
    """A1's n3 input tied (mismatch_pct fails), the sink MN1 doubled (deviation_pct fails), UP
    and UPB exchanged (the DC bench's switch-sense check fails), A2's input tied (idle_err_mv
    fails); the good cell passes all four gates in the same run (typical corner)."""
    from glasp.benches.dc import run_dc
    from glasp.faults import fault_row
    from glasp.runner import progress
    from glasp.spec import gate, load_spec

    rows_spec = load_spec(NAME)["rows"]
    run_dir = Path(run_dir)
    good = schematic(kit, sz)
    cases = {"good": good, "a1_open": tied_input(good, "A1"), "sink_x2": widened(good, "MN1", 2.0),
             "up_swapped": swapped_controls(good), "a2_open": tied_input(good, "A2")}
    res = {}
    for tag, circ in cases.items():
        progress(f"{kit.name}: cp fault {tag}: DC")
        net = run_dir / tag / f"{NAME}.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(subckt(kit, circ, "sim"))
        r = run_dc(kit, net, "typical", run_dir / tag / "dc", top=NAME, i_ua=sz.i_ua,
                   probes=PROBES, idle=True, lead=LEAD, chained=True)
        r.update(dc_figures(r, strict=tag == "good"))
        res[tag] = r

    def ev(r: dict[str, Any]) -> str:
        return (f"mismatch {r['mismatch_pct']:.3f} %, deviation {r['deviation_pct']:.2f} %, "
                f"idle {r['idle_err_mv']:.1f} mV, sense {'ok' if not r['switch_sense'] else 'wrong'}")

    gates = {"mismatch_pct": "a1_open", "deviation_pct": "sink_x2", "idle_err_mv": "a2_open"}
    labels = {"a1_open": "A1's n3 input tied to VBN (feedback opened)",
              "sink_x2": "the sink MN1 doubled in width",
              "a2_open": "A2's input tied to VBN", "up_swapped": "UP and UPB exchanged"}
    rows = []
    for key, tag in gates.items():
        g = res["good"]
        rows.append(fault_row(f"control: good cell, {key}", f"spec {key} passes",
                              gate(rows_spec[key], g[key]), ev(g), run_dir=str(run_dir / "good")))
        f = res[tag]
        rows.append(fault_row(f"schematic: {labels[tag]}", f"spec {key} fails",
                              not gate(rows_spec[key], f[key]), ev(f), run_dir=str(run_dir / tag)))
    rows.append(fault_row("control: good cell, switch sense", "DC switch-sense check passes",
                          not res["good"]["switch_sense"], ev(res["good"]),
                          run_dir=str(run_dir / "good")))
    rows.append(fault_row(f"schematic: {labels['up_swapped']}", "DC switch-sense check fails",
                          bool(res["up_swapped"]["switch_sense"]),
                          "; ".join(res["up_swapped"]["switch_sense"]) or ev(res["up_swapped"]),
                          run_dir=str(run_dir / "up_swapped")))
    return rows
