"""cp_core: the charge pump's output stage with its bias (the UWB synthesizer paper, section 2.1,
figure 3, without A1, A2 and the dummies).

IREF (the NMOS diode's drain and gate, VBN) mirrors into sink Mn1 under down switch
Mn2, and into a copy that feeds the PMOS diode VBP; VBP mirrors into source Mp1 over
up switch Mp2 (UPB, active low). A MIM from VBP to VDD decouples the bias.

The block contract is in glasp/cells/__init__.py; the spec is spec/cp_core.yaml.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Any

import gdstk
import numpy as np

from glasp.cells import write_library
from glasp.circuit import Circuit, Device, subckt
from glasp.devices.place import Block, build, to_library
from glasp.kits import Kit
from glasp.sizing import cp_core as sizing
from glasp.sizing.cp_core import CpCoreSizes
from glasp.sizing.types import MosSize

NAME = "cp_core"
PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")


# ---------------------------------------------------------------- sizing


def check_inputs(kit: Kit, inp: Any) -> None:
    """SizingError for a pump current (uA), window (V) or forced mirror L (nm) that cannot be
    sized (glasp.sizing.cp_core.check_inputs)."""
    sizing.check_inputs(kit, inp.i_ua, inp.window_v, inp.l_nm)


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[CpCoreSizes, str]:
    """Sizes at the pump current `inp.i_ua` (uA), window `inp.window_v` (V) and forced mirror
    length `inp.l_nm` (nm or None), and the sizing report (glasp.sizing.cp_core.size)."""
    return sizing.size(kit, inp.i_ua, inp.window_v, inp.l_nm, run_dir=run_dir)


def default_sizes(kit: Kit) -> CpCoreSizes:
    """The block's committed default sizes for `kit` (glasp.sizing.cp_core.default_sizes)."""
    return sizing.default_sizes(kit)


def load_sizes(d: dict[str, Any]) -> CpCoreSizes:
    """Sizes from the dict of a sizing.json (CpCoreSizes.to_json)."""
    return CpCoreSizes.from_json(d)


# ---------------------------------------------------------------- schematic


def _mos(name: str, kind: str, d: str, g: str, s: str, b: str, sz: MosSize) -> Device:
    return Device(name, kind, {"d": d, "g": g, "s": s, "b": b}, sz.w_nm, sz.l_nm, sz.nf, sz.m)


def schematic(kit: Kit, sz: CpCoreSizes) -> Circuit:
    """The cp_core circuit for `kit` at sizes `sz` (the kit only picks device models)."""
    devs = (
        _mos("MNB", "nmos", "IREF", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MN1", "nmos", "NS", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MN2", "nmos", "OUT", "DN", "NS", "VSS", sz.n_switch),
        _mos("MNC", "nmos", "VBP", "IREF", "VSS", "VSS", sz.n_mirror),
        _mos("MPB", "pmos", "VBP", "VBP", "VDD", "VDD", sz.p_mirror),
        _mos("MP1", "pmos", "PS", "VBP", "VDD", "VDD", sz.p_mirror),
        _mos("MP2", "pmos", "OUT", "UPB", "PS", "VDD", sz.p_switch),
        Device("CB", "mim", {"p": "VBP", "n": "VDD"}, sz.mim_w_nm, sz.mim_l_nm),
    )
    return Circuit(NAME, PINS, devs)


# ---------------------------------------------------------------- layout
# Rows: NMOS at the bottom (diode, copy, sink, down switch), PMOS on top (diode, source,
# up switch); the switches sit at the right end, above each other. The MIM goes over the
# PMOS row where the kit's MIM lies above the routing metals, else to the right.
LAYOUT_ROWS = (["MNB", "MNC", "MN1", "MN2"], ["MPB", "MP1", "MP2"])


def block(kit: Kit, circ: Circuit) -> Block:
    """The placed and routed cp_core block of `circ` (cp_core's devices and pins) on `kit`."""
    return build(kit, circ, LAYOUT_ROWS)


def layout(kit: Kit, sz: CpCoreSizes) -> gdstk.Library:
    """cp_core layout for `kit` at sizes `sz`: a gdstk library with top cell `cp_core`."""
    return to_library(kit, block(kit, schematic(kit, sz)), NAME)


def write_gds(kit: Kit, sz: CpCoreSizes, path: Path) -> Path:
    """Write the cp_core layout to `path` (byte-identical for identical inputs)."""
    return write_library(layout(kit, sz), path)


def area_plan(kit: Kit, sz: CpCoreSizes) -> Any:
    """What the area model (glasp.sizing.area) takes of cp_core at sizes `sz`: its devices in
    the rows the layout places (LAYOUT_ROWS: every MOS in its own ring, no matched array)."""
    from glasp.sizing.area import plan_from_rows

    return plan_from_rows(NAME, schematic(kit, sz).devices, LAYOUT_ROWS, pins=PINS)


def area_estimate(kit: Kit, sizes: CpCoreSizes) -> dict[str, Any]:
    """The area model's footprint (um2) of cp_core at `sizes`, with its method, inputs and
    parts per class (glasp.sizing.area.estimate); the flow prints it beside the drawn area."""
    from glasp.sizing.area import estimate

    return estimate(kit, area_plan(kit, sizes))


# ---------------------------------------------------------------- benches
# The pump benches (glasp.benches.dc, mc, charge) on this block, at the run's pump current and
# window.


def _dc(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    """The DC bench (glasp.benches.dc.run_dc, which refuses a point from the transient operating
    point), its sweeps smooth within spec/cp_core.yaml's `crosschecks: dc_kink_rel` (check_smooth),
    else BenchError."""
    from glasp.benches.dc import check_smooth, run_dc
    from glasp.crosscheck import limits

    r = run_dc(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua, window_v=inp.window_v)
    return check_smooth(r, limits(NAME)["dc_kink_rel"])


MC_RUNS = 40            # the Monte Carlo's samples (the row's own count, in every run form)


def _mc(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.mc import run_mc

    return run_mc(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua, window_v=inp.window_v,
                  runs=MC_RUNS)


def _charge(kit: Kit, netlist: Path, corner: str, run_dir: Path, inp: Any) -> dict[str, Any]:
    from glasp.benches.charge import run_charge

    return run_charge(kit, netlist, corner, run_dir, top=NAME, i_ua=inp.i_ua,
                      window_v=inp.window_v)


BENCHES = {"dc": _dc, "mc": _mc, "charge": _charge}
# The charge bench carries no spec row: it runs wherever the DC bench runs, to cross-check it.
CROSSCHECK_BENCHES = {"charge": "dc"}
# The cross-checks crosschecks() returns, each with the bench whose runs it must cover (the
# Monte Carlo one at typical only); glasp.crosscheck.missing lists any without a result.
CROSSCHECKS = {"charge": "charge", "mc_vs_pelgrom": ("mc", ("typical",))}


def mc_vs_prediction(sz: CpCoreSizes, typical: dict[str, float],
                     ratio_max: float | None = None) -> list[str]:
    """Monte Carlo 3-sigma at typical against the sizing's Pelgrom estimate: an independent
    figure within a factor `ratio_max` either way (default: the spec's `mc_prediction_ratio`,
    spec/cp_core.yaml `crosschecks:`; catches a factor of 2)."""
    from glasp.crosscheck import limits, pelgrom_compare

    r_max = limits(NAME)["mc_prediction_ratio"] if ratio_max is None else ratio_max
    return pelgrom_compare("3 sigma", "%", typical.get("mc_3sigma_pct"),
                           sz.predicted_mc_3sigma_pct, r_max)


def crosschecks(kit: Kit, inp: Any, sizes: CpCoreSizes,
                results: dict[tuple[str, str, str], dict[str, Any]]) -> dict[str, Any]:
    """`charge`: {view: {corner: disagreements of the charge bench with the DC bench}} at the
    window's edges and middle; `mc_vs_pelgrom`: the schematic Monte Carlo at typical against
    the sizing's estimate. Tolerances: spec/cp_core.yaml `crosschecks:`."""
    from glasp.benches.charge import crosscheck
    from glasp.crosscheck import limits, mc_ratio

    lim = limits(NAME)
    charge: dict[str, dict[str, list[str]]] = {}
    for (view, bench, corner), r in results.items():
        if bench == "charge":
            charge.setdefault(view, {})[corner] = crosscheck(
                results[(view, "dc", corner)], r, current_tol_rel=lim["charge_current_rel"],
                mismatch_tol_pp=lim["charge_mismatch_pp"])
    typical = results.get(("schematic", "mc", "typical"), {})
    return {"charge": charge,
            "mc_vs_pelgrom": mc_vs_prediction(sizes, typical, mc_ratio(lim, typical, MC_RUNS))}


# ---------------------------------------------------------------- planted faults
# The generic layout faults (glasp.faults) on this block: OUT cut from both switch drains, the
# up switch's gate shorted onto the PMOS bias, the down mirror output's width moved around the
# LVS tolerance, the down switch drawn without its tap ring.
FAULTS = {"open": (("MN2", "d"), ("MP2", "d")), "short": ("UPB", "VBP"), "width": "MN1",
          "no_ring": "MN2"}

# The block's spec fault: mirror outputs scaled so that a current sits just past (or both just
# inside) the deviation limit.
NEAR_FRAC = 0.1    # sizing cases aim at limit * (1 +- NEAR_FRAC) ...
BAND_FRAC = 0.2    # ... and must land within limit * (1 +- BAND_FRAC), on their side of it
# (case, up-current target, down-current target): signed deviation in units of the limit,
# + above the target current, - below. One current past per "past" case, the other inside.
SIZING_CASES = (
    ("inside", 1 - NEAR_FRAC, -(1 - NEAR_FRAC)),
    ("inside", -(1 - NEAR_FRAC), 1 - NEAR_FRAC),
    ("past", 1 + NEAR_FRAC, -(1 - NEAR_FRAC)),
    ("past", 1 - NEAR_FRAC, -(1 + NEAR_FRAC)),
)
MIRROR_OUT = {"up": "MP1", "dn": "MN1"}   # the mirror output device that sets each current
CURRENT = {"up": "up", "dn": "down"}


def deviation_pct(i_ua: np.ndarray, target_ua: float) -> float:
    """max |I - target| / target over a sweep, in %."""
    return float(100.0 * np.max(np.abs(np.asarray(i_ua) - target_ua)) / target_ua)


def _scaled(kit: Kit, circ: Circuit, factors: dict[str, float]) -> tuple[Circuit, dict[str, int]]:
    """`circ` with each current's mirror output (MIRROR_OUT) scaled by its factor; new widths."""
    from glasp.faults import scaled_width, with_device_width

    widths = {}
    for k, name in MIRROR_OUT.items():
        widths[k] = scaled_width(circ.device(name), factors[k], kit.grid_nm)
        circ = with_device_width(circ, name, widths[k])
    return circ, widths


def spec_faults(kit: Kit, sz: CpCoreSizes, run_dir: Path) -> list[dict[str, Any]]:
    """Mirror outputs scaled just past and just inside the deviation limit (typical corner).

    A nominal sweep and one with both mirror outputs scaled by 1 + limit give each current's
    width exponent; each case's widths follow from them, and the case is then simulated."""
    from glasp.benches.dc import run_dc
    from glasp.faults import fault_row, scale_for, width_exponent
    from glasp.runner import progress
    from glasp.spec import gate, load_spec

    row = load_spec(NAME)["rows"]["deviation_pct"]
    limit = float(row["limit"])
    circ = schematic(kit, sz)
    w0 = {k: circ.device(n).w_nm for k, n in MIRROR_OUT.items()}

    def dc(tag: str, c: Circuit) -> dict[str, Any]:
        progress(f"{kit.name}: sizing case {tag}: DC")
        net = run_dir / f"{tag}.spice"
        net.write_text(subckt(kit, c, "sim"))
        res = run_dc(kit, net, "typical", run_dir / tag, top=NAME, i_ua=sz.i_ua)
        return {"dev": res["deviation_pct"], "up": np.array(res["iup_ua"]),
                "dn": np.array(res["idn_ua"]), "dir": str(run_dir / tag)}

    nom = dc("sizing_nominal", circ)
    cal_c, cal_w = _scaled(kit, circ, {k: 1 + limit / 100 for k in MIRROR_OUT})
    cal = dc("sizing_calibration", cal_c)
    beta = {k: width_exponent(nom[k], cal[k], cal_w[k] / w0[k]) for k in MIRROR_OUT}
    nom_dev = {k: deviation_pct(nom[k], sz.i_ua) for k in MIRROR_OUT}
    basis = (f"nominal up {nom_dev['up']:.2f}, down {nom_dev['dn']:.2f} %; "
             f"I~W^b: up b={beta['up']:.3f}, down b={beta['dn']:.3f}")
    rows = []
    for n, (case, up, dn) in enumerate(SIZING_CASES):
        aim = {"up": up * limit, "dn": dn * limit}
        c, w = _scaled(kit, circ, {k: scale_for(nom[k], sz.i_ua, aim[k], beta[k]) for k in MIRROR_OUT})
        res = dc(f"sizing_{case}_{n}", c)
        dev = {k: deviation_pct(res[k], sz.i_ua) for k in MIRROR_OUT}
        v, ok = res["dev"], gate(row, res["dev"])
        # the bench's figure must be the larger of the two currents' own deviations
        consistent = math.isclose(v, max(dev.values()), rel_tol=1e-9, abs_tol=1e-9)
        moved = ", ".join(f"{MIRROR_OUT[k]} {w0[k]}->{w[k]} nm" for k in MIRROR_OUT)
        ev = (f"deviation {v:.2f} % (up {dev['up']:.2f}, down {dev['dn']:.2f}) vs limit {limit:g} %; "
              f"{moved}; {basis}")
        aims = f"up {aim['up']:+.2f} %, down {aim['dn']:+.2f} %"
        data = {"value": v, "limit": limit, "i_ua": sz.i_ua, "run_dir": res["dir"]}
        if case == "inside":
            rows.append(fault_row(f"control: just inside deviation_pct: {aims}",
                                  "spec deviation_pct passes",
                                  ok and consistent and limit * (1 - BAND_FRAC) <= v <= limit, ev, **data))
        else:
            worst = max(aim, key=lambda k: abs(aim[k]))
            caught = (not ok and consistent and limit < v <= limit * (1 + BAND_FRAC)
                      and dev[worst] > limit and min(dev.values()) <= limit)
            rows.append(fault_row(f"sizing: {CURRENT[worst]} current just past: {aims}",
                                  "spec deviation_pct fails", caught, ev, **data))
    return rows
