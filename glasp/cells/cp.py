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
# the regulated node of each loop amplifier (step bench) and its Miller capacitor
REGULATED = {"A1": "N3", "A3": "IREF"}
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
    """`circ` with `amp`'s output net cut: the amplifier's own devices keep it as pin LA, every
    other device (the gates it drives, its Miller capacitor) as pin LG."""
    net = AMPS[amp]["OUT"]
    pre = f"{amp}_"

    def cut(d: Device) -> Device:
        side = "LA" if d.name.startswith(pre) else "LG"
        return replace(d, nets={k: side if v == net else v for k, v in d.nets.items()})

    return replace(circ, pins=circ.pins + BREAK_PINS, devices=tuple(cut(d) for d in circ.devices))


def area_estimate(kit: Kit, sizes: CpSizes) -> dict[str, Any]:
    """Area (um2) of cp at `sizes` until the layout exists: the gate area of every MOS (own and the three
    amplifiers') times cp_core's measured layout factor (its drawn area over its gate area), or
    the MIMs' plates times the same factor where they are larger (the MIM may sit over the
    devices only where the kit's MIM lies above the routing metals)."""
    from glasp.cells import cp_core
    from glasp.sizing.cp import gate_area_um2

    core = cp_core.default_sizes(kit)
    circ = cp_core.schematic(kit, core)
    core_gate = sum(d.w_nm * d.l_nm * d.m for d in circ.devices if d.kind != "mim") * 1e-6
    top = next(c for c in cp_core.layout(kit, core).cells if c.name == cp_core.NAME)
    (x0, y0), (x1, y1) = top.bounding_box()
    core_area = round((x1 - x0) * (y1 - y0), 1)     # gdstk units: um
    factor = core_area / core_gate
    amp_gate = 3 * sum(s.w_nm * s.l_nm * s.m for s in sizes.amp.devs.values()) * 1e-6
    gate = gate_area_um2(sizes) + amp_gate
    mim = (sizes.cm1_nm ** 2 + sizes.cm3_nm ** 2 + 3 * sizes.amp.cc_w_nm * sizes.amp.cc_l_nm) * 1e-6
    area = max(gate * factor, mim)
    return {"area_um2": round(area, 1), "gate_area_um2": round(gate, 1),
            "own_gate_area_um2": round(gate_area_um2(sizes), 1), "mim_area_um2": round(mim, 1),
            "layout_factor": round(factor, 3), "cp_core_area_um2": core_area,
            "cp_core_gate_area_um2": round(core_gate, 1),
            "method": f"max(gate area x cp_core's layout factor {factor:.2f}, MIM plates)"}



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
    """The Monte Carlo's figures from its parts; the 40-run one adds area_over_pelgrom, the long
    one mc_long_3sigma_pct."""
    from glasp.benches.mc import primed_merge

    runs = _mc_runs(inp, long)
    r = primed_merge(kit, netlist, corner, parts, runs=runs, seed=_mc_seed(corner, long),
                     i_ua=inp.i_ua, window_v=inp.window_v)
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


def _charge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.charge import POINTS, run_charge
    from glasp.benches.dc import window_points
    from glasp.benches.pump import nodesets

    pts = window_points(kit.corners[corner].supply_v, inp.window_v)
    sets = nodesets(kit, netlist, corner, inp.i_ua, NAME, {p: pts[p] for p in POINTS}, "idle",
                    Path(run_dir))
    return run_charge(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                      window_v=inp.window_v, slot_ns=CHARGE_SLOT_NS, extra=sets,
                      widths_ns=CHARGE_WIDTHS_NS, tmax_ns=CHARGE_TMAX_NS)


def _loop(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """A1's and A3's loops, each broken at its amplifier's output (schematic at the run's
    sizes): pm_a1_deg, pm_a3_deg, ugf_a1_mhz, ugf_a3_mhz and each record under a1, a3."""
    from glasp.benches.pump import run_loop

    circ = schematic(kit, _sizes_for(netlist))
    out: dict[str, Any] = {"bench": "loop", "kit": kit.name, "corner": corner}
    for amp in REGULATED:
        net = Path(run_dir) / amp.lower() / f"{NAME}_{amp.lower()}_break.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(subckt(kit, broken(circ, amp), "sim"))
        r = run_loop(kit, net, corner, net.parent, top=NAME, amp=amp, i_ua=inp.i_ua,
                     window_v=inp.window_v, prime=(Path(netlist), AMPS[amp]["OUT"]))
        out[amp.lower()] = r
        out[f"pm_{amp.lower()}_deg"] = r["pm_deg"]
        out[f"ugf_{amp.lower()}_mhz"] = r["ugf_mhz"]
    for k in ("supply_v", "temp_c", "window_v", "i_target_ua"):
        out[k] = out["a1"][k]
    return out


def _step(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.pump import run_step

    nodes = {"A1": "xdut_s.n3", "A3": "iref_s"}
    return run_step(kit, netlist, corner, run_dir, top=NAME, nodes=nodes, i_ua=inp.i_ua,
                    window_v=inp.window_v, prime=True)


def _floor(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.pump import run_floor

    return run_floor(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                     window_v=inp.window_v, prime=True)


def _startup(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.pump import run_startup

    return run_startup(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                       window_v=inp.window_v)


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
# Monte Carlo one at typical only); glasp.crosscheck.missing lists any without a result.
CROSSCHECKS = {"charge": "charge", "pm": "step", "switch_sense": "dc",
               "mc_vs_pelgrom": ("mc", ("typical",))}


def pm_crosscheck(loop: dict[str, Any], step: dict[str, Any], amp: str,
                  tol_deg: float | None = None) -> list[str]:
    """`amp`'s loop PM at mid-window against the PM its step overshoot gives ([] = agree):
    within `tol_deg` (default spec/cp.yaml's `crosschecks: pm_tol_deg`), or with no overshoot
    the AC PM at least the no-overshoot bound less `tol_deg`."""
    from glasp.benches.amp import PM_NO_OVERSHOOT_DEG

    tol = xc_limits()["pm_tol_deg"] if tol_deg is None else tol_deg
    out = []
    for k in ("kit", "corner", "supply_v", "temp_c", "window_v", "i_target_ua"):
        if loop.get(k) != step.get(k):
            out.append(f"{k}: loop ran {loop.get(k)!r}, step ran {step.get(k)!r}")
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
    """The schematic Monte Carlo 3 sigma at typical against the sizing's Pelgrom estimate,
    within a factor `ratio_max` either way (default spec/cp.yaml's `crosschecks:
    mc_prediction_ratio`)."""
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
    `mc_vs_pelgrom`: Monte Carlo against the sizing's estimate; each {view: {corner:
    disagreements}} (mc_vs_pelgrom a list). Tolerances: spec/cp.yaml `crosschecks:`."""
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
            xc["pm"].setdefault(view, {})[corner] = [
                m for a in REGULATED for m in pm_crosscheck(loop, r, a, lim["pm_tol_deg"])]
        if bench == "dc":
            xc["switch_sense"].setdefault(view, {})[corner] = list(r["switch_sense"])
    from glasp.crosscheck import mc_ratio

    typical = results.get(("schematic", "mc", "typical"), {})
    xc["mc_vs_pelgrom"] = mc_vs_prediction(sizes, typical, mc_ratio(lim, typical, MC_RUNS))
    return xc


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
