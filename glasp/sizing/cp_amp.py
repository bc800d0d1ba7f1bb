"""Sizing of cp_amp as code: gm/Id design with curves measured on the kit's own devices.

The amplifier is a rail-to-rail folded cascode (glasp.cells.cp_amp): an NMOS and a PMOS input
pair, each with a tail of 2 Ib, fold into PMOS sources (2 Ib each) and an NMOS cascode mirror;
cascode gates come from stacked replicas (a diode over a triode device) so that the current
sources sit a set drain voltage from their rails. Ib is the IBIAS pin current.

Method (docs/milestone1.md gives the reasons for each target):
1. One DC sweep a MOS type and corner (unit device W_U x L_REF, VDS = supply / 2) gives
   gm/Id = d ln(Id) / d VGS against the current density Id / (W/L) and VGS; the typical
   curves set the gm/Id design, all corners the input pairs' density.
2. Each device group takes a gm/Id target; the curve turns it into a density, and the group's
   current into W/L = I / density.
   - input pairs: the highest density (least area) at which the NMOS pair turns on (VGS_n +
     tail drop) at least OVERLAP_MARGIN_FRAC x window below the PMOS pair's turn-off
     (supply - VGS_p - tail drop), both at the same density, at EVERY corner (curves measured
     at each corner's own supply and temperature);
   - current sources and tails: GMID_SRC_FRAC, cascodes GMID_CASC_FRAC of the type's gm/Id at
     D_WI_A (its weak-inversion plateau), so each saturates within ~4 kT/q..0.15 V and two
     stacked devices fit between a rail and the window's edge.
3. Lengths from the offset budget (Pelgrom): the design target OFFSET_DESIGN_FRAC x the spec
   limit (3 sigma) is split into four equal shares (NMOS pair, PMOS pair, PMOS sources, NMOS
   mirror), each device sigma_d = sigma_t / (2 sqrt 2) referred to the input. A pair device's
   Vth sigma is its share; a load device's is its share x gm_in / gm_load (gm_in of the one pair
   that is on at the window edge). Then W L = (Avt / sigma_Vth)^2 and L = sqrt(W L / (W/L)).
   Cascodes take L_CASC, the bias devices the length of the family they mirror into.
4. The triode devices of the cascode-bias replicas are set by measurement: their VDS is read
   from an operating point of the whole amplifier and W/L scaled by VDS / target until within
   VDS_TOL (square law in triode: VDS ~ 1 / (W/L)).
5. The output compensation MIM from the A2 phase-margin row, by measurement: the A2 loop-gain
   bench (the row's own bench, typical, min over the window's edges and middle) at a trial CC;
   a one-pole-plus-non-dominant-pole loop has tan(90 - PM) = fu / f_nd with fu ~ 1 / C, so each
   pass scales the total C by tan(90 - PM) / tan(90 - PM_design), until the margin lands within
   PM_TOL_DEG above the design value. One follower AC run at a reference load gives the input
   transconductance (|T| = gm / (2 pi f C) above the dominant pole) for the A1 model.
6. The A1 role's pump load (gate capacitance, PMOS transconductance, replica-node resistance and
   capacitance) is measured by AC on the pump's own mirror devices at the pump current, and the
   Miller capacitor the pump needs: a first value from the two-stage model
   PM = 90 - atan(fu / p2) - atan(fu / z), fu = gm_in / (2 pi Cm), p2 = gm_p Cm / (Cg Cn3 +
   Cm (Cg + Cn3)), z = gm_p / Cm (it leaves out the amplifier's own poles, so it promises about
   10 deg too much), then the A1 loop-gain bench, Cm bracketed and bisected to the design margin.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any, Callable

import numpy as np

from glasp.benches.ngspice import BenchError, header, read_wrdata, run_deck
from glasp.circuit import Circuit, Device, device_line, subckt
from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp_core import mos_size
from glasp.sizing.types import MosSize

IBIAS_UA = 5.0              # bias current into IBIAS: ~45 uA an amplifier in all
TAIL_RATIO = 2.0            # each tail carries 2 Ib, each PMOS source 2 Ib
SOURCE_RATIO = 2.0
OVERLAP_MARGIN_FRAC = 1 / 3  # the pairs' common-mode ranges overlap by this x window (typical)
L_MIN_PAIR_NM = 500         # input pairs: no shorter (gain at the folding nodes)
HEADROOM_FRAC = 0.5         # tail drop = this x window in the common-mode overlap
GMID_SRC_FRAC = 0.75        # current sources and tails: this x the type's weak-inversion gm/Id
GMID_CASC_FRAC = 0.8        # cascodes (and their diode replicas): deeper in weak inversion
D_WI_A = 1e-8               # the weak-inversion reference density (A per square, 10 nA)
OFFSET_DESIGN_FRAC = 1.0    # design for this fraction of the spec's offset limit
L_REF_NM = 1000             # length of the unit curve device
W_U_NM = 5000
L_CASC_NM = 1000            # cascodes and cascode-bias replicas: gain at the window edges
L_TRIODE_NM = 2000          # triode replica devices (long: a resistor-like VDS)
L_MIN_BIAS_NM = 1000        # no current-source length below this (output resistance)
VDS_TARGET_FRAC = 0.45      # mirror/source VDS = this x window; the cascode gets the rest
VDS_TOL = 0.05              # replica VDS within 5 % of its target
MAX_PASSES = 6
PM_DESIGN_MARGIN_DEG = 9.0   # A2 phase margin at typical (schematic) this far above its row:
#                             extraction took 4-6 deg and the corners 2-3 deg (measured)
PM_TOL_DEG = 3.0            # ... and at most this much more (CC is area)
PM_A1_TOL_DEG = 8.0         # the A1 margin may land this much above its design value (the
#                             Miller capacitor is the pump's, not this cell's area)
C_REF_FF = 1000.0           # reference load of the compensation AC run
C_N2_FF = 100.0             # A2's own load: the idle node n2 (switch drains and wiring), stated
MIM_GRID_NM = 1000          # MIM sides in whole um
MIM_MIN_NM = 5000

GM_PROBED = ("MN1", "MP1", "MS1", "MM1")   # one device of each pair and folding pair
MATCHED = ("pair_n", "pair_p", "src_p", "mirror_n")   # drawn as interdigitated pairs (even nf)

# device groups: (devices, MOS type, current in units of Ib)
GROUPS = {
    "pair_n": (("MN1", "MN2"), "nmos", 1.0),
    "pair_p": (("MP1", "MP2"), "pmos", 1.0),
    "tail_n": (("MTN",), "nmos", TAIL_RATIO),
    "bias_n": (("MB", "MBP", "MRN"), "nmos", 1.0),
    "src_p": (("MS1", "MS2", "MTP"), "pmos", SOURCE_RATIO),
    "bias_p": (("MPB", "MQP"), "pmos", 1.0),
    "mirror_n": (("MM1", "MM2"), "nmos", SOURCE_RATIO),
    "casc_p": (("MC1", "MC2", "MRP"), "pmos", 1.0),
    "casc_n": (("MK1", "MK2", "MQN"), "nmos", 1.0),
    "triode_n": (("MQT",), "nmos", 1.0),
    "triode_p": (("MRT",), "pmos", 1.0),
}


def spec_limits() -> dict[str, float]:
    """The cp_amp spec limits the sizing designs for: offset 3 sigma (mV), phase margin (deg)."""
    from glasp.spec import load_spec

    rows = load_spec("cp_amp")["rows"]
    return {"offset_3sigma_mv": float(rows["offset_3sigma_mv"]["limit"]),
            "pm_deg": float(rows["pm_a2_deg"]["limit"]),
            "pm_a1_deg": float(rows["pm_a1_deg"]["limit"])}


@dataclass(frozen=True)
class CpAmpSizes:
    """All sizes of cp_amp: bias current (uA), each MOS by schematic name, the output
    compensation MIM plate (nm), the role loads the benches apply (stated, from the pump's
    measured devices: capacitances in fF, transconductance in uS, resistance in kOhm, the
    PMOS gate's DC voltage in V) and the sizing's own Pelgrom offset estimate (mV, 3 sigma)."""

    ibias_ua: float
    devs: dict[str, MosSize]
    cc_w_nm: int
    cc_l_nm: int
    loads: dict[str, float]
    predicted_offset_3sigma_mv: float | None = None

    def to_json(self) -> dict[str, Any]:
        """Plain dict for reports and summary.json."""
        return asdict(self)

    @staticmethod
    def from_json(d: dict[str, Any]) -> "CpAmpSizes":
        """Inverse of to_json."""
        return CpAmpSizes(
            ibias_ua=float(d["ibias_ua"]),
            devs={k: MosSize(**v) for k, v in d["devs"].items()},
            cc_w_nm=int(d["cc_w_nm"]), cc_l_nm=int(d["cc_l_nm"]),
            loads={k: float(v) for k, v in d["loads"].items()},
            predicted_offset_3sigma_mv=d.get("predicted_offset_3sigma_mv"),
        )


# ------------------------------------------------------------------ measured curves


def curve_deck(kit: Kit, corner: str = "typical") -> str:
    """DC sweep of one unit NMOS and one unit PMOS at `corner` (its supply and temperature):
    VGS 0..supply, VDS = supply/2."""
    c = kit.corners[corner]
    s = c.supply_v
    devs = [Device("UN", "nmos", {"d": "dn", "g": "gn", "s": "0", "b": "0"}, W_U_NM, L_REF_NM),
            Device("UP", "pmos", {"d": "dp", "g": "gp", "s": "vdd", "b": "vdd"}, W_U_NM, L_REF_NM)]
    lines = header("cp_amp sizing curves", kit, c, None) + [
        f"VDD vdd 0 {s:g}", f"VDN dn 0 {s / 2:g}", f"VDP dp 0 {s / 2:g}", "VGN gn 0 0",
        "EGP gp 0 vdd gn 1", *(device_line(kit, d, "sim") for d in devs),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"dc VGN 0 {s:g} {s / 600:.9g}", "wrdata curve.dat i(VDN) i(VDP)", ".endc", ".end", ""]
    return "\n".join(lines)


class Curve:
    """gm/Id (1/V) and VGS (V) against the current density Id/(W/L) (A) of one MOS type."""

    def __init__(self, vgs: np.ndarray, id_a: np.ndarray, w_over_l: float):
        keep = id_a > 1e-12
        self.vgs = vgs[keep]
        self.density = id_a[keep] / w_over_l
        self.gmid = np.gradient(np.log(id_a[keep]), vgs[keep])

    @property
    def gmid_max(self) -> float:
        """The weak-inversion maximum of gm/Id (1/V)."""
        return float(np.max(self.gmid))

    def density_at(self, gmid: float) -> float:
        """Density (A per square) where gm/Id falls to `gmid`, on the strong-inversion side of
        the maximum."""
        k0 = int(np.argmax(self.gmid))
        g, d = self.gmid[k0:], self.density[k0:]
        if not g[-1] < gmid <= g[0]:
            raise SizingError(f"gm/Id {gmid:.2f} /V outside the measured {g[-1]:.2f}..{g[0]:.2f}")
        return float(np.interp(-gmid, -g, d))

    def vgs_at(self, density: float) -> float:
        """|VGS| (V) at `density` (A per square)."""
        return float(np.interp(math.log(density), np.log(self.density), self.vgs))


def measure_curves(kit: Kit, run_dir: Path, corner: str = "typical") -> dict[str, Curve]:
    """The unit devices' curves at `corner`: {"nmos": Curve, "pmos": Curve}."""
    run_deck(kit, curve_deck(kit, corner), Path(run_dir), "curve", ["curve.dat"])
    d = read_wrdata(Path(run_dir) / "curve.dat")
    vgs = d["v-sweep"]
    wl = W_U_NM / L_REF_NM
    return {"nmos": Curve(vgs, np.abs(d["i(vdn)"]), wl), "pmos": Curve(vgs, np.abs(d["i(vdp)"]), wl)}


# ------------------------------------------------------------------ equations


def overlap_v(curves: dict[str, Curve], density: float, supply_v: float, window_v: float) -> float:
    """Overlap (V) of the pairs' common-mode ranges at `density` (A per square) with one corner's
    curves and supply: PMOS turn-off minus NMOS turn-on, each tail at HEADROOM_FRAC x window."""
    v_tail = HEADROOM_FRAC * window_v
    return (supply_v - curves["pmos"].vgs_at(density) - v_tail) - \
        (curves["nmos"].vgs_at(density) + v_tail)


def pair_density(by_corner: dict[str, tuple[dict[str, Curve], float]], window_v: float) -> float:
    """The highest density (A per square, of 200 log steps 0.1 nA..10 uA) whose overlap_v
    reaches OVERLAP_MARGIN_FRAC x window at every corner (`by_corner`: corner -> (curves,
    supply V)); SizingError when none does."""
    need = OVERLAP_MARGIN_FRAC * window_v
    ok = [d for d in np.logspace(-10, -5, 200)
          if all(overlap_v(cv, d, sup, window_v) >= need for cv, sup in by_corner.values())]
    if not ok:
        raise SizingError(f"no pair density gives a {need * 1e3:.0f} mV common-mode overlap "
                          "at every corner")
    return float(max(ok))


def cm_ranges(kit: Kit, by_corner: dict[str, tuple[dict[str, Curve], float]], density: float,
              window_v: float) -> dict[str, dict[str, float]]:
    """Per kit corner (its own supply and temperature): the NMOS pair's turn-on common mode
    (VGS_n + tail drop), the PMOS pair's turn-off (supply - VGS_p - tail drop) at the pairs'
    density (A per square), their overlap and the window's edges, in V."""
    v_tail = HEADROOM_FRAC * window_v
    out = {}
    for name, (cv, sup) in by_corner.items():
        n_on = cv["nmos"].vgs_at(density) + v_tail
        p_off = sup - cv["pmos"].vgs_at(density) - v_tail
        out[name] = {"supply_v": sup, "temp_c": kit.corners[name].temp_c, "n_on_v": n_on,
                     "p_off_v": p_off, "overlap_v": p_off - n_on, "window_lo_v": window_v,
                     "window_hi_v": sup - window_v}
    return out


def gmid_at(curve: Curve, density: float) -> float:
    """gm/Id (1/V) of `curve` at `density` (A per square)."""
    return float(np.interp(math.log(density), np.log(curve.density), curve.gmid))


def stacked_gmid(curve: "Curve", frac: float) -> float:
    """gm/Id (1/V) of a stacked current source or cascode: `frac` x the curve's gm/Id at D_WI_A."""
    return frac * gmid_at(curve, D_WI_A)


def offset_shares_mv(limit_mv: float) -> float:
    """Input-referred sigma (mV) of one device: the design 3 sigma in four equal shares, two
    devices a share."""
    sigma_t = OFFSET_DESIGN_FRAC * limit_mv / 3.0
    return sigma_t / (2.0 * math.sqrt(2.0))


def pelgrom_area_um2(avt_mv_um: float, sigma_vth_mv: float) -> float:
    """Gate area W L in um2 for a Vth sigma in mV: (Avt / sigma)^2."""
    return (avt_mv_um / sigma_vth_mv) ** 2


def length_nm(area_um2: float, w_over_l: float, grid_nm: int, lmin_nm: int) -> int:
    """L in nm for gate area `area_um2` at `w_over_l`: sqrt(W L / (W/L)), on the grid."""
    l_nm = math.sqrt(area_um2 / w_over_l) * 1000
    return max(lmin_nm, int(math.ceil(round(l_nm / grid_nm, 6))) * grid_nm)


def even_fingers(kit: Kit, sz: MosSize) -> MosSize:
    """`sz` with one more finger (an even count, for an ABBA array), the same total width
    rounded up to the grid a finger."""
    nf = sz.nf + 1
    g = kit.grid_nm
    wf = int(math.ceil(sz.w_nm / nf / g)) * g
    return MosSize(w_nm=wf * nf, l_nm=sz.l_nm, nf=nf, m=sz.m)


def mim_side_nm(c_ff: float, cap_ff_um2: float) -> int:
    """Side in nm of a square MIM of `c_ff` at `cap_ff_um2`, in whole um, at least MIM_MIN_NM."""
    side = math.sqrt(max(c_ff, 0.0) / cap_ff_um2) * 1000
    return max(MIM_MIN_NM, int(math.ceil(side / MIM_GRID_NM)) * MIM_GRID_NM)


def miller_pm_deg(cm_f: float, gm_in_s: float, gm_p_s: float, cg_f: float, cn3_f: float) -> float:
    """Phase margin (deg) of the A1 loop with Miller capacitor cm_f (F): two-stage model with
    the right-half-plane zero; gm in S, capacitances in F."""
    wu = gm_in_s / cm_f
    p2 = gm_p_s * cm_f / (cg_f * cn3_f + cm_f * (cg_f + cn3_f))
    z = gm_p_s / cm_f
    return 90.0 - math.degrees(math.atan(wu / p2)) - math.degrees(math.atan(wu / z))


def miller_cap_f(pm_deg: float, gm_in_s: float, gm_p_s: float, cg_f: float, cn3_f: float) -> float:
    """Smallest Miller capacitor (F) whose model phase margin reaches `pm_deg` (bisection in
    log C between 10 fF and 100 pF)."""
    lo, hi = 1e-14, 1e-10
    if miller_pm_deg(hi, gm_in_s, gm_p_s, cg_f, cn3_f) < pm_deg:
        raise SizingError(f"no Miller capacitor up to 100 pF reaches {pm_deg:.0f} deg")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if miller_pm_deg(mid, gm_in_s, gm_p_s, cg_f, cn3_f) >= pm_deg:
            hi = mid
        else:
            lo = mid
    return hi


# ------------------------------------------------------------------ first-cut sizes


def first_cut(kit: Kit, by_corner: dict[str, tuple[dict[str, Curve], float]], window_v: float,
              offset_limit_mv: float, ib_a: float) -> tuple[dict[str, MosSize], dict[str, dict[str, float]]]:
    """Sizes of every group from the equations, and the numbers behind them (for the report)."""
    g = kit.grid_nm
    lmin = {k: int(kit.device(k)["lmin_nm"]) for k in ("nmos", "pmos")}
    avt = {k: float(kit.device(k)["avt_mv_um"]) for k in ("nmos", "pmos")}
    sig_d = offset_shares_mv(offset_limit_mv)
    curves = by_corner["typical"][0]
    d_pair = pair_density(by_corner, window_v)
    gm_pair = {k: gmid_at(curves[k], d_pair) for k in ("nmos", "pmos")}
    gm_in_edge = {k: gm_pair[k] * ib_a for k in gm_pair}      # one pair device at the edge
    notes: dict[str, dict[str, float]] = {}
    wl: dict[str, float] = {}
    ln: dict[str, int] = {}
    for grp, (_, kind, ratio) in GROUPS.items():
        if grp.startswith("triode"):
            continue
        frac = GMID_CASC_FRAC if grp.startswith("casc") else GMID_SRC_FRAC
        gmid = gm_pair[kind] if grp.startswith("pair") else stacked_gmid(curves[kind], frac)
        dens = d_pair if grp.startswith("pair") else curves[kind].density_at(gmid)
        wl[grp] = ratio * ib_a / dens
        notes[grp] = {"gmid": gmid, "density_ua": dens * 1e6, "w_over_l": wl[grp],
                      "i_ua": ratio * ib_a * 1e6, "vgs_v": curves[kind].vgs_at(dens)}
    # lengths: pairs and loads from the offset shares, the rest fixed
    for grp, other in (("pair_n", None), ("pair_p", None), ("src_p", "nmos"), ("mirror_n", "pmos")):
        kind = GROUPS[grp][1]
        if other is None:
            s_vth = sig_d
        else:
            gm_load = notes[grp]["gmid"] * notes[grp]["i_ua"] * 1e-6
            s_vth = sig_d * gm_in_edge[other] / gm_load
        area = pelgrom_area_um2(avt[kind], s_vth)
        ln[grp] = max(length_nm(area, wl[grp], g, lmin[kind]),
                      L_MIN_PAIR_NM if grp.startswith("pair") else L_MIN_BIAS_NM)
        notes[grp].update({"sigma_vth_mv": s_vth, "area_um2": area})
    ln["tail_n"] = ln["bias_n"] = L_MIN_BIAS_NM
    ln["bias_p"] = ln["src_p"]                 # the PMOS diode mirrors into the sources and tail
    ln["casc_p"] = ln["casc_n"] = L_CASC_NM
    sizes: dict[str, MosSize] = {}
    for grp, (devs, kind, _) in GROUPS.items():
        if grp.startswith("triode"):
            continue
        sz = mos_size(kit, kind, wl[grp] * ln[grp], ln[grp])
        if grp in MATCHED and sz.nf % 2:
            sz = even_fingers(kit, sz)
        for dv in devs:
            sizes[dv] = sz
        notes[grp]["l_nm"] = ln[grp]
    # triode replicas: a first guess of W/L = 1, refined by measurement
    for grp in ("triode_n", "triode_p"):
        kind = GROUPS[grp][1]
        sizes[GROUPS[grp][0][0]] = mos_size(kit, kind, L_TRIODE_NM, L_TRIODE_NM)
    return sizes, notes


# ------------------------------------------------------------------ measurements on the amplifier


def _amp_lines(kit: Kit, circ: Circuit, cm_v: float, ib_a: float, s: float) -> list[str]:
    return [subckt(kit, circ, "sim"), f"VDD vdd 0 {s:g}", f"IB vdd ib {ib_a:.9g}",
            f"VIN inp 0 {cm_v:.9g}"]


def replica_vds(kit: Kit, circ: Circuit, ib_a: float, window_v: float,
                run_dir: Path) -> dict[str, float]:
    """VDS (V) of the NMOS mirror (fbl) and the PMOS source (VDD - ftl) in the follower at
    mid-window, typical corner, and the transconductance (uS) of one device of each pair and
    folding pair (`gm_us`, read with the kit's device probe)."""
    c = kit.corners["typical"]
    s = c.supply_v
    kinds = {d.name: d.kind for d in circ.devices}
    probes = [kit.device(kinds[dv])["probe"].format(inst=f"a.x{dv.lower()}", param="gm")
              for dv in GM_PROBED]
    lines = header("cp_amp replica op", kit, c, None) + _amp_lines(kit, circ, s / 2, ib_a, s) + [
        f"XA vdd 0 ib inp out out {circ.name}", ".control", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=12", "op", "wrdata op.dat v(xa.fbl) v(xa.ftl) v(out)",
        *(f"let gm{k} = {p}" for k, p in enumerate(probes)),
        "wrdata gm.dat " + " ".join(f"gm{k}" for k in range(len(probes))), ".endc", ".end", ""]
    run_deck(kit, "\n".join(lines), Path(run_dir), "op", ["op.dat", "gm.dat"])
    d = {k: float(v[0]) for k, v in read_wrdata(Path(run_dir) / "op.dat").items()}
    g = {k: float(v[0]) for k, v in read_wrdata(Path(run_dir) / "gm.dat").items()}
    if abs(d["v(out)"] - s / 2) > 0.05:
        raise SizingError(f"follower does not follow at mid-window: out {d['v(out)']:.3f} V")
    return {"nmos": d["v(xa.fbl)"], "pmos": s - d["v(xa.ftl)"],
            "gm_us": {dv: abs(g[f"gm{k}"]) * 1e6 for k, dv in enumerate(GM_PROBED)}}


def follower_ac(kit: Kit, circ: Circuit, ib_a: float, c_load_ff: float,
                run_dir: Path) -> dict[str, float]:
    """Unity-gain follower at mid-window (typical) with `c_load_ff` on OUT, loop broken at INN
    by a series AC source: crossover fu (Hz), phase margin (deg) and the effective gm (S) from
    |T| = gm / (2 pi f C) a decade below fu."""
    c = kit.corners["typical"]
    s = c.supply_v
    lines = header("cp_amp follower AC", kit, c, None) + _amp_lines(kit, circ, s / 2, ib_a, s) + [
        f"XA vdd 0 ib inp inn out {circ.name}", f"CL out 0 {c_load_ff:g}f", "VINJ inn out 0 ac 1",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "ac dec 40 1k 10g", "let t = -v(out)/v(inn)", "wrdata ac.dat mag(t) ph(t)",
        ".endc", ".end", ""]
    run_deck(kit, "\n".join(lines), Path(run_dir), "ac", ["ac.dat"])
    d = read_wrdata(Path(run_dir) / "ac.dat")
    f, mag, ph = d["frequency"], d["mag(t)"], np.unwrap(d["ph(t)"])
    k = int(np.argmax(mag < 1.0))
    if k == 0:
        raise SizingError("follower loop gain never crosses 1 in 1 kHz..10 GHz")
    fu = float(np.exp(np.interp(0.0, -np.log(mag[k - 1:k + 1]), np.log(f[k - 1:k + 1]))))
    pm = 180.0 + math.degrees(float(np.interp(math.log(fu), np.log(f), ph)))
    j = int(np.argmin(np.abs(f - fu / 10)))
    gm = float(mag[j] * 2 * math.pi * f[j] * c_load_ff * 1e-15)
    return {"fu_hz": fu, "pm_deg": pm, "gm_s": gm}


def a2_phase_margin(kit: Kit, circ: Circuit, window_v: float, run_dir: Path) -> float:
    """The A2 role's phase margin (deg; min over the window's edges and middle, typical) with
    n2's stated load, from the loop-gain bench (glasp.benches.amp.run_loop_a2)."""
    from glasp.benches.amp import run_loop_a2

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{circ.name}.spice"
    net.write_text(subckt(kit, circ, "sim"))
    r = run_loop_a2(kit, net, "typical", run_dir / "loop", ibias_ua=IBIAS_UA, c_load_ff=C_N2_FF,
                    window_v=window_v, top=circ.name)
    if r["pm_deg"] is None:
        raise SizingError(f"A2 loop has no phase margin at some window point ({run_dir})")
    return float(r["pm_deg"])


def a1_phase_margin(kit: Kit, circ: Circuit, loads: dict[str, float], window_v: float,
                    run_dir: Path) -> float:
    """The A1 role's phase margin (deg; min over the window's edges and middle, typical) with the
    pump's load `loads`, from the loop-gain bench (glasp.benches.amp.run_loop_a1)."""
    from glasp.benches.amp import run_loop_a1

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{circ.name}.spice"
    net.write_text(subckt(kit, circ, "sim"))
    r = run_loop_a1(kit, net, "typical", run_dir / "loop", ibias_ua=IBIAS_UA,
                    c_gate_ff=loads["c_gate_ff"], gm_us=loads["gm_us"], vg_ref_v=loads["vg_ref_v"],
                    r_n3_kohm=loads["r_n3_kohm"], c_n3_ff=loads["c_n3_ff"], cc_ff=loads["cm_ff"],
                    window_v=window_v, top=circ.name)
    if r["pm_deg"] is None:
        raise SizingError(f"A1 loop has no phase margin at some window point ({run_dir})")
    return float(r["pm_deg"])


def pump_load(kit: Kit, i_ua: float, window_v: float, run_dir: Path) -> dict[str, float]:
    """The A1 role's load, measured by AC (1 MHz) on the pump's own mirror devices (cp_core's
    committed sizes) at `i_ua`, drains at mid-window: the PMOS gate capacitance (fF) of main and
    replica, the PMOS transconductance (uS), the replica node's resistance (kOhm, PMOS and NMOS
    output conductances) and capacitance (fF, both drains), and the PMOS gate voltage (V)."""
    from glasp.sizing.cp_core import default_sizes

    cz = default_sizes(kit)
    c = kit.corners["typical"]
    s = c.supply_v
    vm = s / 2
    i_a = i_ua * 1e-6

    def dev(name: str, kind: str, d: str, g: str, src: str, sz: MosSize) -> str:
        return device_line(kit, Device(name, kind, {"d": d, "g": g, "s": src, "b": src},
                                       sz.w_nm, sz.l_nm, sz.nf, sz.m), "sim")

    p, n = cz.p_mirror, cz.n_mirror
    lines = header("cp_amp pump load", kit, c, None) + [
        f"VDD vdd 0 {s:g}", f"IP gpd 0 {i_a:.9g}", dev("PD", "pmos", "gpd", "gpd", "vdd", p),
        f"IN vdd gnd_ {i_a:.9g}", dev("ND", "nmos", "gnd_", "gnd_", "0", n),
        "VGP gp gpd 0 ac 1", f"VDP dp 0 {vm:g}", dev("PG", "pmos", "dp", "gp", "vdd", p),
        f"VDO do 0 {vm:g} ac 1", dev("PO", "pmos", "do", "gpd", "vdd", p),
        f"VDN dn 0 {vm:g} ac 1", dev("NO", "nmos", "dn", "gnd_", "0", n),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
        "wrdata op.dat v(gpd) i(VDP)", "ac lin 1 1meg 1meg",
        "wrdata ac.dat real(i(VDP)) imag(i(VGP)) real(i(VDO)) imag(i(VDO)) real(i(VDN)) imag(i(VDN))",
        ".endc", ".end", ""]
    run_deck(kit, "\n".join(lines), Path(run_dir), "pump", ["op.dat", "ac.dat"])
    op = {k: float(v[0]) for k, v in read_wrdata(Path(run_dir) / "op.dat").items()}
    a = {k: float(v[0]) for k, v in read_wrdata(Path(run_dir) / "ac.dat").items()}
    w = 2 * math.pi * 1e6
    if abs(abs(op["i(vdp)"]) - i_a) > 0.2 * i_a:
        raise BenchError(f"pump PMOS copy carries {abs(op['i(vdp)']) * 1e6:.1f} uA, not {i_ua} uA")
    gds = abs(a["real(i(vdo))"]) + abs(a["real(i(vdn))"])
    return {"c_gate_ff": 2 * abs(a["imag(i(vgp))"]) / w * 1e15,
            "gm_us": abs(a["real(i(vdp))"]) * 1e6,
            "r_n3_kohm": 1 / gds / 1e3,
            "c_n3_ff": (abs(a["imag(i(vdo))"]) + abs(a["imag(i(vdn))"])) / w * 1e15,
            "vg_ref_v": op["v(gpd)"]}


# ------------------------------------------------------------------ the whole sizing


def predicted_offset_mv(kit: Kit, sizes: dict[str, MosSize], notes: dict[str, dict[str, float]],
                        ib_a: float) -> float:
    """Pelgrom estimate (mV, 3 sigma) of the input offset at the window edge where one pair is
    on (the NMOS pair with the PMOS sources, or the PMOS pair with the NMOS mirror; the larger)."""
    def svth(dv: str, kind: str) -> float:
        sz = sizes[dv]
        return float(kit.device(kind)["avt_mv_um"]) / math.sqrt(sz.w_nm * sz.l_nm * 1e-6)

    out = []
    for pair, load, kind, lkind in (("pair_n", "src_p", "nmos", "pmos"),
                                    ("pair_p", "mirror_n", "pmos", "nmos")):
        gm_in = notes[pair]["gmid"] * ib_a
        gm_l = notes[load]["gmid"] * notes[load]["i_ua"] * 1e-6
        var = 2 * svth(GROUPS[pair][0][0], kind) ** 2 + \
            2 * (svth(GROUPS[load][0][0], lkind) * gm_l / gm_in) ** 2
        out.append(3 * math.sqrt(var))
    return round(max(out), 4)


def size(kit: Kit, i_ua: float, window_v: float, make: Callable[[CpAmpSizes], Circuit],
         run_dir: Path) -> tuple[CpAmpSizes, dict]:
    """Sizes of cp_amp for `kit`, serving a pump of `i_ua` uA over a `window_v` V window, and
    the numbers behind them (for the report). `make` builds the circuit from sizes."""
    run_dir = Path(run_dir)
    lim = spec_limits()
    ib_a = IBIAS_UA * 1e-6
    by_corner = {c: (measure_curves(kit, run_dir / "curves" / c, c), kit.corners[c].supply_v)
                 for c in kit.corners}
    devs, notes = first_cut(kit, by_corner, window_v, lim["offset_3sigma_mv"], ib_a)
    target = VDS_TARGET_FRAC * window_v
    load0 = {"c_n2_ff": C_N2_FF}
    cc = MIM_MIN_NM
    history = []
    for n in range(1, MAX_PASSES + 1):
        sz = CpAmpSizes(IBIAS_UA, dict(devs), cc, cc, load0)
        vds = replica_vds(kit, make(sz), ib_a, window_v, run_dir / f"replica{n}")
        gm_mid = vds.pop("gm_us")
        history.append({k: round(v, 4) for k, v in vds.items()})
        if all(abs(v - target) <= VDS_TOL * target for v in vds.values()):
            break
        for grp in ("triode_n", "triode_p"):
            name, kind = GROUPS[grp][0][0], GROUPS[grp][1]
            old = devs[name]
            wl = old.w_nm / old.l_nm * vds[kind] / target
            devs[name] = mos_size(kit, kind, wl * L_TRIODE_NM, L_TRIODE_NM)
    else:
        raise SizingError(f"cascode replicas did not settle in {MAX_PASSES} passes: {history}")
    fit = follower_ac(kit, make(CpAmpSizes(IBIAS_UA, dict(devs), cc, cc, load0)), ib_a, C_REF_FF,
                      run_dir / "comp")
    cap = float(kit.device("mim")["cap_ff_um2"])
    pm_t = lim["pm_deg"] + PM_DESIGN_MARGIN_DEG
    comp = []
    c_tot_ff = C_REF_FF
    for n in range(1, MAX_PASSES + 1):
        cc = mim_side_nm(c_tot_ff - C_N2_FF, cap)
        c_tot_ff = (cc / 1000) ** 2 * cap + C_N2_FF
        pm = a2_phase_margin(kit, make(CpAmpSizes(IBIAS_UA, dict(devs), cc, cc, load0)), window_v,
                             run_dir / f"comp{n}")
        comp.append({"cc_nm": cc, "c_total_ff": round(c_tot_ff, 1), "pm_deg": round(pm, 2)})
        if pm_t <= pm <= pm_t + PM_TOL_DEG or (pm > pm_t and cc == MIM_MIN_NM):
            break
        scale = math.tan(math.radians(90 - min(pm, 89.0))) / math.tan(math.radians(90 - pm_t))
        c_tot_ff *= min(max(scale, 0.5), 3.0)
    else:
        raise SizingError(f"compensation did not reach {pm_t:g} deg in {MAX_PASSES} passes: {comp}")
    pump = pump_load(kit, i_ua, window_v, run_dir / "pump")
    cg_f = (pump["c_gate_ff"] + (cc / 1000) ** 2 * cap) * 1e-15
    pm1_t = lim["pm_a1_deg"] + PM_DESIGN_MARGIN_DEG
    try:
        cm_model_f = miller_cap_f(pm1_t, fit["gm_s"], pump["gm_us"] * 1e-6, cg_f,
                                  pump["c_n3_ff"] * 1e-15)
    except SizingError:
        cm_model_f = float("nan")
    cm_ff = cm_model_f * 1e15 if math.isfinite(cm_model_f) else pump["c_gate_ff"]
    a1_passes = []
    lo_ff, hi_ff = 0.0, math.inf       # Cm bracket: below lo the margin is short, above hi long
    for n in range(1, MAX_PASSES + 1):
        loads = {"c_n2_ff": C_N2_FF, **{k: round(v, 4) for k, v in pump.items()},
                 "cm_ff": round(cm_ff, 1)}
        pm = a1_phase_margin(kit, make(CpAmpSizes(IBIAS_UA, dict(devs), cc, cc, loads)), loads,
                             window_v, run_dir / f"miller{n}")
        a1_passes.append({"cm_ff": round(cm_ff, 1), "pm_deg": round(pm, 2)})
        if pm1_t <= pm <= pm1_t + PM_A1_TOL_DEG:
            break
        if pm < pm1_t:
            lo_ff = cm_ff
        else:
            hi_ff = cm_ff
        # double (or halve) until the target is bracketed, then bisect in log Cm
        cm_ff = 2 * cm_ff if math.isinf(hi_ff) else (cm_ff / 2 if lo_ff == 0 else
                                                     math.sqrt(lo_ff * hi_ff))
    else:
        raise SizingError(f"the A1 Miller capacitor did not reach {pm1_t:g} deg in {MAX_PASSES} "
                          f"passes: {a1_passes}")
    sizes = CpAmpSizes(IBIAS_UA, dict(sorted(devs.items())), cc, cc, loads,
                       round(predicted_mid_offset_mv(kit, devs, gm_mid), 4))
    ranges = cm_ranges(kit, by_corner, notes["pair_n"]["density_ua"] * 1e-6, window_v)
    info = {"pair_density_ua": notes["pair_n"]["density_ua"], "groups": notes, "cm_ranges": ranges,
            "replica_vds": history, "vds_target_v": target, "comp_fit": fit, "comp_passes": comp,
            "pm_design_deg": pm_t, "c_total_ff": c_tot_ff, "cc_ff": (cc / 1000) ** 2 * cap,
            "cm_model_ff": cm_model_f * 1e15, "a1_passes": a1_passes, "pm1_design_deg": pm1_t,
            "limits": lim, "window_v": window_v, "i_ua": i_ua, "gm_mid_us": gm_mid,
            "offset_edge_3sigma_mv": predicted_offset_mv(kit, devs, notes, ib_a)}
    return sizes, info


def predicted_mid_offset_mv(kit: Kit, sizes: dict[str, MosSize], gm_us: dict[str, float]) -> float:
    """Pelgrom estimate (mV, 3 sigma) of the follower offset at mid-window from the devices'
    transconductances there (`gm_us`, uS, by device): each device's Vth sigma referred to the
    input by its gm over the two pairs' gm (both pairs and all four folding devices)."""
    def svth(dv: str) -> float:
        sz = sizes[dv]
        kind = "nmos" if dv in ("MN1", "MM1") else "pmos"
        return float(kit.device(kind)["avt_mv_um"]) / math.sqrt(sz.w_nm * sz.l_nm * 1e-6)

    gm_in = gm_us["MN1"] + gm_us["MP1"]
    var = sum(2 * (svth(dv) * gm_us[dv] / gm_in) ** 2 for dv in ("MN1", "MP1", "MS1", "MM1"))
    return 3 * math.sqrt(var)


def report(kit: Kit, sz: CpAmpSizes, info: dict) -> str:
    """The Markdown sizing report: targets, measured densities, equations with numbers, sizes."""
    lim = info["limits"]
    out = [f"# cp_amp sizing, kit {kit.name}", "",
           f"Bias Ib = {sz.ibias_ua:g} uA into IBIAS; tails {TAIL_RATIO:g} Ib, PMOS sources "
           f"{SOURCE_RATIO:g} Ib; window {info['window_v']:g} V; pump current {info['i_ua']:g} uA.",
           "", "## Input pairs: common-mode overlap", "",
           f"Density d with (supply - VGS_p(d) - Vt) - (VGS_n(d) + Vt) >= {OVERLAP_MARGIN_FRAC:.3g} x "
           f"window, Vt = {HEADROOM_FRAC:g} x window, at every corner: d = "
           f"{info['pair_density_ua'] * 1e3:.1f} nA per square (curves measured at each corner).", "",
           "Per corner, at that density (measured; V): the NMOS pair conducts above its turn-on,"
           " the PMOS pair below its turn-off; a positive overlap leaves no dead band.", "",
           "| corner | supply | T (C) | NMOS on | PMOS off | overlap | window |",
           "|---|---|---|---|---|---|---|",
           *(f"| {c} | {r['supply_v']:.2f} | {r['temp_c']:g} | {r['n_on_v']:.3f} | "
             f"{r['p_off_v']:.3f} | {r['overlap_v']:+.3f} | {r['window_lo_v']:.2f}-"
             f"{r['window_hi_v']:.2f} |" for c, r in info["cm_ranges"].items()), "",
           "## Groups (gm/Id design, measured at typical)", "",
           "| group | devices | I (uA) | gm/Id (1/V) | density (uA/sq) | VGS (V) | W/L | "
           "sigma_Vth share (mV) | W L (um2) | L (nm) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for grp, n in info["groups"].items():
        devs = ", ".join(GROUPS[grp][0])
        sv = f"{n['sigma_vth_mv']:.3f}" if "sigma_vth_mv" in n else "-"
        ar = f"{n['area_um2']:.1f}" if "area_um2" in n else "-"
        out.append(f"| {grp} | {devs} | {n['i_ua']:.2f} | {n['gmid']:.2f} | {n['density_ua']:.4f} "
                   f"| {n['vgs_v']:.3f} | {n['w_over_l']:.2f} | {sv} | {ar} | {n['l_nm']} |")
    out += ["", f"Offset budget: design 3 sigma = {OFFSET_DESIGN_FRAC:g} x {lim['offset_3sigma_mv']:g} mV,"
            f" four equal shares, one device sigma = {offset_shares_mv(lim['offset_3sigma_mv']):.3f} mV "
            "referred to the input; W L = (Avt / sigma_Vth)^2.",
            f"Pelgrom estimate at the window edge (one pair on): {info['offset_edge_3sigma_mv']:.2f} mV;"
            f" at mid-window (measured gm: " + ", ".join(f"{k} {v:.1f} uS" for k, v in
                                                       info["gm_mid_us"].items()) +
            f"): {sz.predicted_offset_3sigma_mv:.2f} mV (3 sigma).", "",
            "## Cascode-bias replicas", "",
            f"Target VDS of the NMOS mirror and the PMOS sources: {VDS_TARGET_FRAC:g} x window = "
            f"{info['vds_target_v'] * 1e3:.0f} mV; passes (NMOS, PMOS VDS in V): "
            + "; ".join(f"{h['nmos']:.4f}, {h['pmos']:.4f}" for h in info["replica_vds"]), "",
            "## Compensation (A2 phase-margin row)", ""]
    f = info["comp_fit"]
    out += [f"Follower with {C_REF_FF:g} fF (voltage injection): fu = {f['fu_hz'] / 1e6:.2f} MHz, "
            f"gm = 2 pi fu C = {f['gm_s'] * 1e6:.1f} uS (used by the A1 model below).",
            f"CC from the A2 loop-gain bench (Middlebrook, min over the window's edges and middle, "
            f"typical): design PM {lim['pm_deg']:g} + {PM_DESIGN_MARGIN_DEG:g} = "
            f"{info['pm_design_deg']:g} deg (at most {PM_TOL_DEG:g} more); each pass scales the total C by "
            "tan(90 - PM) / tan(90 - PM_design):", "",
            "| pass | CC side (nm) | C total (fF) | PM (deg) |", "|---|---|---|---|",
            *(f"| {k + 1} | {p['cc_nm']} | {p['c_total_ff']:.0f} | {p['pm_deg']:.1f} |"
              for k, p in enumerate(info["comp_passes"])), "",
            f"CC = {sz.cc_w_nm / 1000:g} x {sz.cc_l_nm / 1000:g} um = {info['cc_ff']:.0f} fF.", "",
            "## A1 role: the pump's load (measured) and its Miller capacitor", ""]
    L = sz.loads
    out += [f"Gate C (main + replica) {L['c_gate_ff']:.0f} fF, PMOS gm {L['gm_us']:.0f} uS, "
            f"R(n3) {L['r_n3_kohm']:.0f} kOhm, C(n3) {L['c_n3_ff']:.0f} fF, gate at "
            f"{L['vg_ref_v']:.3f} V (AC at 1 MHz on the pump's mirror devices, typical).",
            f"Two-stage model (Miller Cm from the gate to n3, right-half-plane zero gm_p / Cm) for "
            f"{info['pm1_design_deg']:g} deg: Cm = {info['cm_model_ff']:.0f} fF; then the A1 "
            "loop-gain bench (min over the window's edges and middle, typical): Cm doubled or halved "
            f"until the margin is bracketed, then bisected in log Cm, to land within "
            f"{PM_A1_TOL_DEG:g} deg above the design value:", "",
            "| pass | Cm (fF) | PM (deg) |", "|---|---|---|",
            *(f"| {k + 1} | {p['cm_ff']:.0f} | {p['pm_deg']:.1f} |"
              for k, p in enumerate(info["a1_passes"])), "",
            f"Cm = {L['cm_ff']:.0f} fF (the pump draws it, issue 7).", "", "## Sizes (nm)", "",
            "| device | W | L | nf | m |", "|---|---|---|---|---|"]
    out += [f"| {k} | {v.w_nm} | {v.l_nm} | {v.nf} | {v.m} |" for k, v in sz.devs.items()]
    return "\n".join(out) + "\n"
