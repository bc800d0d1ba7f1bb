"""cp_amp: the pump's amplifier, one cell for A1 and A2 (the UWB
synthesizer paper, section 2.1, figure 3): a rail-to-rail folded cascode.

Both input pairs see the window's common mode (0.3 V from either rail): the NMOS pair MN1/MN2
(tail MTN) works from about 0.6 V up, the PMOS pair MP1/MP2 (tail MTP) from about 0.75 V down
on SKY130 (docs/milestone1.md measures it per corner), and both fold into one output branch:
PMOS sources MS1/MS2, PMOS cascodes MC1/MC2, NMOS cascodes MK1/MK2, NMOS mirror MM1/MM2 (gates
on the left branch XL). OUT rises with INP through both pairs. Bias from IBIAS (a current into
the pin): NMOS diode MB; MBP feeds the PMOS diode MPB (VBP). Cascode gates from stacked
replicas: VBNC = diode MQN over triode MQT (fed by MQP), VBPC = diode MRP over triode MRT (fed
by MRN), so the mirror and the sources sit a set VDS from their rails. CC, a MIM from OUT to
VSS, is the compensation the A2 phase-margin row sizes.
"""
from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path
from typing import Any

import gdstk

from glasp.circuit import Circuit, Device, subckt
from glasp.devices.place import Block, Matched, build, dummy_devices, to_library
from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp_amp import CpAmpSizes

NAME = "cp_amp"
PINS = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUT")

# name, type, d, g, s, b
NETS = (
    ("MB", "nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("MTN", "nmos", "TN", "IBIAS", "VSS", "VSS"),
    ("MN1", "nmos", "FTL", "INP", "TN", "VSS"),
    ("MN2", "nmos", "FTR", "INN", "TN", "VSS"),
    ("MBP", "nmos", "VBP", "IBIAS", "VSS", "VSS"),
    ("MPB", "pmos", "VBP", "VBP", "VDD", "VDD"),
    ("MTP", "pmos", "TP", "VBP", "VDD", "VDD"),
    ("MP1", "pmos", "FBL", "INP", "TP", "VDD"),
    ("MP2", "pmos", "FBR", "INN", "TP", "VDD"),
    ("MS1", "pmos", "FTL", "VBP", "VDD", "VDD"),
    ("MS2", "pmos", "FTR", "VBP", "VDD", "VDD"),
    ("MC1", "pmos", "XL", "VBPC", "FTL", "VDD"),
    ("MC2", "pmos", "OUT", "VBPC", "FTR", "VDD"),
    ("MK1", "nmos", "XL", "VBNC", "FBL", "VSS"),
    ("MK2", "nmos", "OUT", "VBNC", "FBR", "VSS"),
    ("MM1", "nmos", "FBL", "XL", "VSS", "VSS"),
    ("MM2", "nmos", "FBR", "XL", "VSS", "VSS"),
    ("MQP", "pmos", "VBNC", "VBP", "VDD", "VDD"),
    ("MQN", "nmos", "VBNC", "VBNC", "YN", "VSS"),
    ("MQT", "nmos", "YN", "VBNC", "VSS", "VSS"),
    ("MRN", "nmos", "VBPC", "IBIAS", "VSS", "VSS"),
    ("MRP", "pmos", "VBPC", "VBPC", "YP", "VDD"),
    ("MRT", "pmos", "YP", "VBPC", "VDD", "VDD"),
)

# Rows: NMOS at the bottom, PMOS on top; matched pairs interdigitated with end dummies.
ROWS = (
    [Matched("MN1", "MN2"), "MTN", "MB", "MBP", "MRN", Matched("MM1", "MM2"), "MK1", "MK2",
     "MQN", "MQT"],
    [Matched("MP1", "MP2"), "MTP", "MPB", "MQP", Matched("MS1", "MS2"), "MC1", "MC2", "MRP",
     "MRT"],
)


# ---------------------------------------------------------------- sizing


def check_inputs(kit: Kit, inp: Any) -> None:
    """SizingError for a pump current (uA) or window (V) that cannot be sized; the amplifier
    has no forced length (`inp.l_nm` must be None)."""
    from glasp.sizing.cp_core import check_inputs as pump_inputs

    if inp.l_nm is not None:
        raise SizingError("cp_amp takes no forced length (--l-nm is the pump mirrors')")
    pump_inputs(kit, inp.i_ua, inp.window_v, None)


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[CpAmpSizes, str]:
    """Sizes for a pump of `inp.i_ua` uA over the window `inp.window_v` V, and the sizing report
    (glasp.sizing.cp_amp)."""
    from glasp.sizing import cp_amp as sizing

    sz, info = sizing.size(kit, inp.i_ua, inp.window_v, lambda s: schematic(kit, s), run_dir)
    return sz, sizing.report(kit, sz, info)


def default_sizes(kit: Kit) -> CpAmpSizes:
    """The sizes size() gave at the default inputs, as committed (defaults/cp_amp_<kit>.json)."""
    from glasp.sizing.files import read_defaults

    return load_sizes(read_defaults(NAME, kit.name))


def load_sizes(d: dict[str, Any]) -> CpAmpSizes:
    """Sizes from the dict of a sizing.json (CpAmpSizes.to_json)."""
    return CpAmpSizes.from_json(d)


# ---------------------------------------------------------------- schematic


def schematic(kit: Kit, sz: CpAmpSizes) -> Circuit:
    """The cp_amp circuit at sizes `sz` (the kit only picks device models), with the dummy
    fingers of its matched pairs."""
    devs = tuple(Device(n, t, {"d": d, "g": g, "s": s, "b": b}, sz.devs[n].w_nm, sz.devs[n].l_nm,
                        sz.devs[n].nf, sz.devs[n].m) for n, t, d, g, s, b in NETS)
    devs += dummy_devices(devs, ROWS)
    devs += (Device("CC", "mim", {"p": "OUT", "n": "VSS"}, sz.cc_w_nm, sz.cc_l_nm),)
    return Circuit(NAME, PINS, devs)


def block(kit: Kit, circ: Circuit) -> Block:
    """The placed and routed cp_amp block of `circ`."""
    return build(kit, circ, ROWS)


def layout(kit: Kit, sz: CpAmpSizes) -> gdstk.Library:
    """cp_amp layout for `kit` at sizes `sz`: a gdstk library with top cell `cp_amp`."""
    return to_library(kit, block(kit, schematic(kit, sz)), NAME)


def write_gds(kit: Kit, sz: CpAmpSizes, path: Path) -> Path:
    """Write the cp_amp layout to `path` (byte-identical for identical inputs)."""
    from glasp.cells import write_library

    return write_library(layout(kit, sz), path)


def area_plan(kit: Kit, sz: CpAmpSizes) -> Any:
    """What the area model (glasp.sizing.area) takes of cp_amp at sizes `sz`: its devices in
    the rows the layout places (ROWS), the matched pairs as arrays with their dummies."""
    from glasp.sizing.area import plan_from_rows

    return plan_from_rows(NAME, schematic(kit, sz).devices, ROWS, pins=PINS)


def area_estimate(kit: Kit, sizes: CpAmpSizes) -> dict[str, Any]:
    """The area model's footprint (um2) of cp_amp at `sizes`, with its method, inputs and
    parts per class (glasp.sizing.area.estimate); the flow prints it beside the drawn area."""
    from glasp.sizing.area import estimate

    return estimate(kit, area_plan(kit, sizes))


# ---------------------------------------------------------------- benches
# glasp.benches.amp at the sized bias current, over the run's window; the role loads are the
# sizing's (sizes.loads: n2's capacitance for A2; the pump's measured gate capacitance,
# transconductance, replica node and the Miller capacitor for A1).


def _sizes_for(netlist: Path) -> CpAmpSizes:
    """The run's sizes (bias current, role loads): the sizing.json the flow writes into the run
    folder before any bench, found in the nearest folder above the netlist (the schematic and
    the extracted netlists both live below it)."""
    for d in (netlist.parent, *netlist.parents):
        f = d / "sizing.json"
        if f.is_file():
            return load_sizes(json.loads(f.read_text()))
    raise SizingError(f"no sizing.json above {netlist}")


def _gain(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.amp import run_gain

    sz = _sizes_for(netlist)
    return run_gain(kit, netlist, corner, run_dir, ibias_ua=sz.ibias_ua, window_v=inp.window_v,
                    top=NAME)


MC_RUNS = 40            # the Monte Carlo's samples (the row's own count, in every run form)


def _mc(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.amp import run_mc_offset

    sz = _sizes_for(netlist)
    return run_mc_offset(kit, netlist, corner, run_dir, ibias_ua=sz.ibias_ua,
                         window_v=inp.window_v, top=NAME,
                         runs=MC_RUNS)


def _loop(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """Both roles' loop gains: pm_a1_deg, pm_a2_deg (min over the window points) and each
    role's full record under `a1`, `a2`."""
    from glasp.benches.amp import run_loop_a1, run_loop_a2

    sz = _sizes_for(netlist)
    ld = sz.loads
    a2 = run_loop_a2(kit, netlist, corner, run_dir / "a2", ibias_ua=sz.ibias_ua,
                     c_load_ff=ld["c_n2_ff"], window_v=inp.window_v, top=NAME)
    a1 = run_loop_a1(kit, netlist, corner, run_dir / "a1", ibias_ua=sz.ibias_ua,
                     c_gate_ff=ld["c_gate_ff"], gm_us=ld["gm_us"], vg_ref_v=ld["vg_ref_v"],
                     r_n3_kohm=ld["r_n3_kohm"], c_n3_ff=ld["c_n3_ff"], cc_ff=ld["cm_ff"],
                     window_v=inp.window_v, top=NAME)
    return {"bench": "amp_loop", "kit": kit.name, "corner": corner, "netlist": str(netlist),
            "pm_a1_deg": a1["pm_deg"], "pm_a2_deg": a2["pm_deg"],
            "ugf_a1_mhz": a1["ugf_mhz"], "ugf_a2_mhz": a2["ugf_mhz"], "a1": a1, "a2": a2}


def _step(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.amp import run_step

    sz = _sizes_for(netlist)
    return run_step(kit, netlist, corner, run_dir, ibias_ua=sz.ibias_ua,
                    c_load_ff=sz.loads["c_n2_ff"], window_v=inp.window_v, top=NAME)


BENCHES = {"amp_dc": _gain, "amp_mc": _mc, "amp_loop": _loop, "amp_step": _step}
# The step carries no spec row: it runs wherever the loop bench runs, to cross-check its PM.
CROSSCHECK_BENCHES = {"amp_step": "amp_loop"}
# The cross-checks crosschecks() returns, each with the bench whose runs it must cover (the
# Monte Carlo one at typical only); glasp.crosscheck.missing lists any without a result.
CROSSCHECKS = {"gain": "amp_dc", "pm": "amp_step", "mc_vs_pelgrom": ("amp_mc", ("typical",))}


def mc_vs_prediction(sizes: CpAmpSizes, typical: dict[str, Any],
                     ratio_max: float | None = None) -> list[str]:
    """The typical Monte Carlo offset 3 sigma against the sizing's mid-window estimate, within
    a factor `ratio_max` either way (default: the spec's `mc_prediction_ratio`, spec/cp_amp.yaml
    `crosschecks:`)."""
    from glasp.crosscheck import limits, pelgrom_compare

    r_max = limits(NAME)["mc_prediction_ratio"] if ratio_max is None else ratio_max
    return pelgrom_compare("offset 3 sigma", "mV", typical.get("offset_3sigma_mv"),
                           sizes.predicted_offset_3sigma_mv, r_max)


def crosschecks(kit: Kit, inp: Any, sizes: CpAmpSizes,
                results: dict[tuple[str, str, str], dict[str, Any]]) -> dict[str, Any]:
    """`gain`: {view: {corner: AC against DC-slope gain}}; `pm`: {view: {corner: the step's
    overshoot PM against the A2 loop's}}; `mc_vs_pelgrom`: the typical Monte Carlo 3 sigma
    against the sizing's mid-window estimate. Tolerances: spec/cp_amp.yaml `crosschecks:`."""
    from glasp.benches.amp import crosscheck_gain, crosscheck_pm
    from glasp.crosscheck import limits, mc_ratio

    lim = limits(NAME)
    gain: dict[str, dict[str, list[str]]] = {}
    pm: dict[str, dict[str, list[str]]] = {}
    for (view, bench, corner), r in results.items():
        if bench == "amp_dc":
            gain.setdefault(view, {})[corner] = crosscheck_gain(
                r, tol_db=lim["gain_tol_db"], flat_db=lim["gain_flat_db"])
        if bench == "amp_step":
            pm.setdefault(view, {})[corner] = crosscheck_pm(
                results[(view, "amp_loop", corner)]["a2"], r, tol_deg=lim["pm_tol_deg"])
    typical = results.get(("schematic", "amp_mc", "typical"), {})
    return {"gain": gain, "pm": pm,
            "mc_vs_pelgrom": mc_vs_prediction(sizes, typical, mc_ratio(lim, typical, MC_RUNS))}


# ---------------------------------------------------------------- planted faults
# Generic layout faults (glasp.faults): the NMOS input pair's INP-side drain left unrouted, the
# two cascode-bias nets joined, the NMOS tail's width around the LVS tolerance, the NMOS tail
# drawn without its ring.
FAULTS = {"open": (("MN1", "d"),), "short": ("VBNC", "VBPC"), "width": "MTN", "no_ring": "MTN"}
TAIL = "MTN"


def swapped_inputs(circ: Circuit) -> Circuit:
    """`circ` with INP and INN exchanged on both input pairs' gates (the schematic fault)."""
    swap = {"INP": "INN", "INN": "INP"}
    devs = tuple(replace(d, nets={**d.nets, "g": swap.get(d.nets["g"], d.nets["g"])})
                 if d.kind != "mim" else d for d in circ.devices)
    return replace(circ, devices=devs)


def spec_faults(kit: Kit, sz: CpAmpSizes, run_dir: Path) -> list[dict[str, Any]]:
    """The schematic with its inputs swapped must make the follower bench flag positive
    feedback (the good schematic is the control, typical corner); the tail drawn at twice its
    width in the layout only must fail LVS with a property error on the tail."""
    from glasp.benches.amp import run_gain
    from glasp.faults import fault_gds, fault_row
    from glasp.signoff.lvs import run_lvs

    rows = []
    run_dir = Path(run_dir)
    good = schematic(kit, sz)
    for tag, circ in (("good", good), ("swapped", swapped_inputs(good))):
        net = run_dir / f"inputs_{tag}" / f"{NAME}.spice"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(subckt(kit, circ, "sim"))
        gain_dir = run_dir / f"inputs_{tag}" / "gain"
        r = run_gain(kit, net, "typical", gain_dir, ibias_ua=sz.ibias_ua, top=NAME)
        ev = (f"positive_feedback={r['positive_feedback']} gain {r['gain_db']:.1f} dB "
              f"offset_sys {r['offset_sys_mv']:.1f} mV")
        data = {"run_dir": str(gain_dir), "supply_v": r["supply_v"]}
        if tag == "good":
            rows.append(fault_row("control: good schematic",
                                  "spec follower passes (no positive feedback)",
                                  not r["positive_feedback"], ev, **data))
        else:
            rows.append(fault_row("schematic: INP and INN swapped",
                                  "spec follower fails (positive feedback)",
                                  bool(r["positive_feedback"]), ev, **data))
    tail = good.device(TAIL)
    gds = fault_gds(kit, NAME, sz, run_dir / "tail_doubled" / f"{NAME}.gds", width_nm=2 * tail.w_nm)
    lv = run_lvs(kit, gds, NAME, good, run_dir / "tail_doubled" / "lvs")
    props = lv.details.get("property_mismatches") or []
    caught = (not lv.passed and int(lv.details.get("property_errors", 0)) > 0
              and all(str(m.get("schematic", "")).endswith(TAIL) for m in props))
    rows.append(fault_row(f"layout: tail {TAIL} doubled ({tail.w_nm} -> {2 * tail.w_nm} nm)",
                          "LVS property error", caught,
                          f"passed={lv.passed} errors={lv.errors} "
                          f"property_errors={lv.details.get('property_errors', 0)}",
                          property_errors=int(lv.details.get("property_errors", 0)),
                          schematic_w_nm=tail.w_nm, layout_w_nm=2 * tail.w_nm))
    return rows
