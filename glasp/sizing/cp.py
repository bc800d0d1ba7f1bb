"""Sizing of cp, the regulated charge pump, as code: measured curves, Pelgrom, the loop benches.

Three loops hold every current to IREF whatever OUT is (docs/milestone1.md, section 7):
- A3 holds the reference's drain (the IREF pin, over its dummy switch MNRS) at OUT, so the
  reference MNR carries IREF at the sink's own VDS and the sink copies it exactly;
- A1 holds the replica node n3 at OUT, so the PMOS replica's current equals the NMOS replica's,
  and the main PMOS source (same gate, same VDS) delivers the same current;
- A2 holds the idle node n2 at OUT and carries the steered current (class AB).

Mirrors. They need no output resistance and no saturation margin of their own: their overdrive
(2 / (gm/Id)) is VOV_FRAC x the window for both types, and the gate area follows from the Monte
Carlo target alone. The up/down mismatch has four random contributors, main and replica of each
type (the reference is common to both currents):
  sigma^2 = sum_i c_i^2 / A_i,   c_i = (gm/Id)_i Avt_i   (Avt: the kit's, per device)
  least total area at sigma_t:   A_i = c_i (sum_j c_j) / sigma_t^2,  total (sum c)^2 / sigma_t^2
with W/L from the measured current density at that gm/Id and L = sqrt(A / (W/L)).
The switches (minimum L) drop VSW_FRAC x the window at the pump current: at the window's edges a
mirror sits VSW_FRAC x window closer to triode, where an amplifier's offset moves its current
most (measured: 0.07 %/mV at typical, 0.15 %/mV at slow, both kits); the dummies Mn3/Mp3 and
the reference's switch MNRS equal the main switches.

Amplifiers, one cell per role (glasp.cells.cp.cell: amp_nets): a rail-to-rail folded cascode
(both input pairs fold into PMOS sources and an NMOS cascode mirror) with the bias shared by all
three; A1 and A3 add the low-side input clamp, A2 a class-AB output. Every device from a gm/Id
target on the typical curves (glasp.sizing.cp_amp.Curve) at its own current:
  W/L = I / density(gm/Id),  L by group (AMP_L_NM), the input pairs' L of A1 from its offset
  budget (Pelgrom), A3's PMOS pair at A1's length and density (the clamps' levels match).
Two bias voltages by equation: VBNB puts the folding nodes a PMOS source's saturation drop
below the supply (VBNB = VDD - (2/(gm/Id)_src + FOLD_MARGIN_V) - |VGS(MC)|, not below the unit
NMOS's own VGS), VBNC the NMOS mirror's drains its saturation drop above ground.
The bias unit current I_B comes from a weak always-on PMOS (gate at VSS) into an NMOS diode:
outside every regulation loop, so a designer's plain operating point finds it; its length is
solved by one measurement. VL (the NMOS cascode bias's triode drop, also the clamp's level) is
set by one measurement of the triode device.
Compensation: each loop's Miller capacitor (A1: VBP to n3, A3: VBN to IREF; A2: its output
stage's gates to n2) bracketed with the loop-gain bench itself at PM_CORNER.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Callable

import numpy as np

from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp_amp import (D_WI_A, Curve, even_fingers, gmid_at, measure_curves,
                                 mim_side_nm)
from glasp.sizing.cp_core import mos_size
from glasp.sizing.measure import Bias, measure
from glasp.sizing.types import MosSize

VOV_FRAC = 0.9              # mirror overdrive 2/(gm/Id) = this x window (both types regulated)
VSW_FRAC = 1.0 / 24.0       # switch drop at the pump current = this x window
MC_DESIGN_FRACTION = 0.75   # design for this fraction of the spec's Monte Carlo limit ...
MC_CORNERS = ("typical", "slow", "fast")   # ... at the worst of the row's corners
L_MIN_MIRROR_NM = 500       # no mirror shorter than this
MAX_PASSES = 8
AMPS = ("A1", "A2", "A3")
MATCHED = ("MN1", "MN1R", "MNR", "MP1", "MP1R")   # even finger counts (interdigitated later)

# ---- amplifiers
IB_UA = 0.5                 # the bias unit current at typical (uA)
# Each role's tail current in bias units and its PMOS sources at least at the tail (a folded
# cascode whose source carries less than the tail latches with one input far out of range).
# A1 and A3 regulate gates of 2-5 pF (the mirrors'), which their sources' current slews at
# start-up (at 1 uA into 5 pF, VBN took 4 us to leave the rail after the supply ramp on SKY130,
# measured); the tail sets gm, and with it the Miller capacitor (the loop's unity-gain
# frequency is gm / Cm). A3 (its offset moves only the deviation, a nominal row): a small tail
# and sources at six times it. A1 (its offset moves the mismatch at the window's edges, the
# Monte Carlo row): a larger tail and sources at 1.5 times it, so that the sources' and the
# mirror's share of the offset (gm_load / gm_pair = 2 (I_src / I_tail) (gm/Id)_load /
# (gm/Id)_pair) stays near one, the mirror in strong inversion. A2 drives the idle node: a
# small tail keeps its Miller zero (gm_out / Cc) far above its unity-gain frequency.
TAIL_UNITS = {"A1": 2.0, "A2": 2.0, "A3": 1.0}
SOURCE_OVER_TAIL = {"A1": 1.5, "A2": 2.0, "A3": 6.0}
# gm/Id targets as fractions of the type's gm/Id at the weak-inversion reference density
# D_WI_A (10 nA a square; glasp.sizing.cp_amp): the pairs and the cascodes deep in weak
# inversion (gm for the least current, VGS low: the common-mode range, and the folding nodes'
# headroom with SKY130's PMOS threshold near 1 V), the PMOS sources in moderate inversion (their
# drop must fit under the folding node), the NMOS mirror nearer strong inversion (its share of
# the offset is gm_load / gm_pair); A2's output devices and its battery MBT in weak
# inversion: wide output devices with a small drop between their gates carry a quiescent
# current whose gm puts the idle node's pole and the Miller zero well above A2's unity-gain
# frequency (SKY130 fast, A2 at 0.8 pF: 48 deg with out 0.7 and battery 0.75 at a 4-unit
# tail, 80 deg with 0.8 and 0.9 at a 2-unit tail, measured).
FOLD_MARGIN_V = 0.1         # the PMOS sources' VSD above their 2 / (gm/Id)
GMID_FRAC = {"unit_n": 0.75, "unit_p": 0.45, "pair": 0.92, "mirror": 0.35, "casc": 0.9,
             "battery": 0.9, "out": 0.8}
AMP_L_NM = {"unit": 2000, "load": 4000, "mirror": 6000, "casc": 1000, "pair": 1000}
W_WEAK_NM = 420             # the weak bias PMOS: minimum width, its length solved (up to the
#                             kit's `lmax_min_w_nm` where it has one) for I_B within IB_TOL
IB_TOL = 0.25               # (I_B spreads 3x over the corners; the compensation is sized on it)
VL_TARGET_V = 0.12          # the NMOS cascode bias's triode drop (and the clamp's level)
OFFSET_A1_MV = 4.0          # A1's input pairs: half of this offset (3 sigma) for each device
A2_PEAK = 1.5               # A2's output devices carry this x I at GMID_FRAC["out"] (minimum L)
VTOL = 0.05                 # a solved bias (current, VL) within 5 % of its target
STARTUP_L_NM = 1000         # the start-up diode stacks: minimum width at this length (they
#                             carry microamperes at start-up and leak picoamperes in operation)

# ---- compensation
PM_LIMIT_KEY = "pm_a1_deg"
PM_CORNER = "fast"          # each loop's compensation bracketed at this corner (the bias unit
#                             current is highest there: 1.7 x typical, and every loop's phase
#                             margin lowest, measured on both kits), ...
PM_DESIGN_MARGIN_DEG = 5.0  # ... its phase margin this far above its row ...
PM_TOL_DEG = 5.0            # ... and at most this much more (the capacitor is area)
CM_START_FF = {"A1": 1000.0, "A2": 300.0, "A3": 800.0}   # first guesses (fF), near where the
#                             bracket has landed on both kits (fewer loop runs a sizing)
CAPS = {"A1": ("CM1",), "A3": ("CM3",), "A2": ("A2_CCP", "A2_CCN")}


@dataclass(frozen=True)
class CpSizes:
    """All sizes of cp: the pump current (uA), every MOS by schematic name (the amplifiers'
    devices prefixed by their role, A1_, A2_, A3_), each MIM's side (nm, square plates), the
    amplifiers' bias unit current (uA, typical), the sizing's Pelgrom estimate of the Monte
    Carlo 3-sigma (%) and the numbers behind it."""

    i_ua: float
    devs: dict[str, MosSize]
    caps: dict[str, int]
    ib_ua: float = IB_UA
    predicted_mc_3sigma_pct: float | None = None
    pelgrom: dict[str, float] = field(default_factory=dict)

    def to_json(self) -> dict[str, Any]:
        """Plain dict for reports and summary.json."""
        return asdict(self)

    @staticmethod
    def from_json(d: dict[str, Any]) -> "CpSizes":
        """Inverse of to_json."""
        return CpSizes(
            i_ua=float(d["i_ua"]), devs={k: MosSize(**v) for k, v in d["devs"].items()},
            caps={k: int(v) for k, v in d["caps"].items()}, ib_ua=float(d["ib_ua"]),
            predicted_mc_3sigma_pct=d.get("predicted_mc_3sigma_pct"),
            pelgrom={k: float(v) for k, v in (d.get("pelgrom") or {}).items()})


def spec_limits() -> dict[str, float]:
    """The cp spec limits the sizing designs for: Monte Carlo 3 sigma (%), loop PM (deg)."""
    from glasp.spec import load_spec

    rows = load_spec("cp")["rows"]
    return {"mc_3sigma_pct": float(rows["mc_3sigma_pct"]["limit"]),
            "pm_deg": float(rows[PM_LIMIT_KEY]["limit"])}


def pelgrom_areas_um2(c_um: dict[str, float], n_dev: dict[str, int],
                      sigma: float) -> dict[str, float]:
    """Gate area (um2) of one device of each type for the least total area at relative sigma
    `sigma` (fraction): A_i = c_i sum_j(n_j c_j) / sigma^2, c_i = (gm/Id)_i Avt_i in V um."""
    total = sum(n_dev[k] * c_um[k] for k in c_um)
    return {k: c_um[k] * total / sigma ** 2 for k in c_um}


def pelgrom_sigma(c_um: dict[str, float], n_dev: dict[str, int],
                  area_um2: dict[str, float]) -> float:
    """Relative sigma (fraction) of Iup - Idn from `n_dev` devices of each type of `area_um2`."""
    return math.sqrt(sum(n_dev[k] * c_um[k] ** 2 / area_um2[k] for k in c_um))


def pelgrom_min_area_um2(c_um: dict[str, float], n_dev: dict[str, int], sigma: float) -> float:
    """Least total gate area (um2) of the matched devices for relative sigma `sigma`."""
    return sum(n_dev[k] * c_um[k] for k in c_um) ** 2 / sigma ** 2


def _grid_up(x: float, g: int) -> int:
    return int(math.ceil(round(x / g, 6))) * g


def pump_cut(kit: Kit, i_ua: float, window_v: float, run_dir: Path,
             mc_limit_pct: float) -> tuple[dict[str, MosSize], dict[str, Any]]:
    """The mirrors, the reference and the switches from the equations and the measured curves
    (typical corner), and the numbers behind them."""
    g = kit.grid_nm
    i_a = i_ua * 1e-6
    curves = measure_curves(kit, run_dir / "curves", "typical")
    gmid_t = 2.0 / (VOV_FRAC * window_v)
    n_dev = {"nmos": 2, "pmos": 2}
    avt = {k: float(kit.device(k)["avt_mv_um"]) * 1e-3 for k in n_dev}
    dens = {k: curves[k].density_at(gmid_t) for k in n_dev}
    # the Monte Carlo row holds at typical, slow and fast: at the chosen densities gm/Id (and
    # with it sigma) is largest at one of them (the cold fast corner); design for that one
    spread = {}
    for corner in MC_CORNERS:
        cv = curves if corner == "typical" else measure_curves(kit, run_dir / f"curves_{corner}", corner)
        spread[corner] = max(gmid_at(cv[k], dens[k]) / gmid_t for k in n_dev)
    worst = max(spread, key=spread.get)
    sigma_t = MC_DESIGN_FRACTION * mc_limit_pct / 300.0 / spread[worst]
    c_um = {k: gmid_t * avt[k] for k in n_dev}
    area = pelgrom_areas_um2(c_um, n_dev, sigma_t)
    mirrors = {}
    notes: dict[str, Any] = {"gmid": gmid_t, "sigma_design_pct": 100 * sigma_t,
                             "n_dev": n_dev, "c_um": c_um, "area_um2": area,
                             "gmid_spread": spread, "worst_corner": worst, "curves": curves}
    for k in n_dev:
        wl = i_a / dens[k]
        l_nm = max(L_MIN_MIRROR_NM, _grid_up(math.sqrt(area[k] / wl) * 1000, g))
        sz = mos_size(kit, k, wl * l_nm, l_nm)
        mirrors[k] = even_fingers(kit, sz) if sz.nf % 2 else sz
        notes[k] = {"density_ua": dens[k] * 1e6, "w_over_l": wl, "vgs_v": curves[k].vgs_at(dens[k]),
                    "l_nm": l_nm, "w_nm": mirrors[k].w_nm}
    # switches: minimum L, the drop VSW_FRAC x window at I, from the measured triode k'
    lmin = {k: int(kit.device(k)["lmin_nm"]) for k in n_dev}
    bias = Bias(i_a=i_a, supply_v=kit.supply_v, vov=VOV_FRAC * window_v,
                vsw=VSW_FRAC * window_v, window_v=window_v)
    sw_test = {k: mos_size(kit, k, 2000, lmin[k]) for k in n_dev}
    p = measure(kit, mirrors, sw_test, bias, run_dir / "switch")
    sw = {}
    for k in n_dev:
        ov = bias.supply_v - bias.vov - p[k].sw_vth - bias.vsw / 2
        if ov <= 0:
            raise SizingError(f"{k} switch has no gate drive ({ov:.3f} V) at {bias.vov:.3f} V")
        w = i_a * lmin[k] / (p[k].sw_kp * ov * bias.vsw)
        sw[k] = mos_size(kit, k, w, lmin[k])
        notes[f"switch_{k}"] = {"kp_tri": p[k].sw_kp, "vth": p[k].sw_vth, "overdrive_v": ov,
                                "w_nm": sw[k].w_nm, "l_nm": lmin[k]}
    n, pm = mirrors["nmos"], mirrors["pmos"]
    devs = {"MN1": n, "MN1R": n, "MNR": n, "MP1": pm, "MP1R": pm,
            "MN2": sw["nmos"], "MN2B": sw["nmos"], "MN3": sw["nmos"], "MNRS": sw["nmos"],
            "MP2": sw["pmos"], "MP2B": sw["pmos"], "MP3": sw["pmos"]}
    notes["area_devices_um2"] = {k: v.w_nm * v.l_nm * 1e-6 for k, v in mirrors.items()}
    notes["sigma_drawn_pct"] = 100 * pelgrom_sigma(c_um, n_dev, notes["area_devices_um2"])
    return devs, notes


# ---------------------------------------------------------------- amplifiers


def gmid_target(curve: Curve, group: str) -> float:
    """The gm/Id target (1/V) of a device group: GMID_FRAC[group] x the curve's gm/Id at D_WI_A."""
    return GMID_FRAC[group] * gmid_at(curve, D_WI_A)


def _by_gmid(kit: Kit, curve: Curve, kind: str, i_a: float, group: str, l_nm: int) -> MosSize:
    """A device of `kind` carrying `i_a` at its group's gm/Id target with length `l_nm`:
    W/L = I / density."""
    return mos_size(kit, kind, i_a / curve.density_at(gmid_target(curve, group)) * l_nm, l_nm)


def _ratio(kit: Kit, kind: str, unit: MosSize, k: float) -> MosSize:
    """`unit` with its width scaled by `k` (same L): k times its current at the same gate."""
    return mos_size(kit, kind, unit.w_nm * k, unit.l_nm)


def offset_length_nm(kit: Kit, kind: str, w_over_l: float, sigma_mv: float,
                     l_min_nm: int) -> int:
    """The length (nm) of a device of `kind` at `w_over_l` whose Vth sigma is `sigma_mv`
    (Pelgrom: W L = (Avt / sigma)^2), at least `l_min_nm`."""
    avt = float(kit.device(kind)["avt_mv_um"])
    area = (avt / sigma_mv) ** 2
    return max(l_min_nm, _grid_up(math.sqrt(area / w_over_l) * 1000, kit.grid_nm))


def a1_pair_sigma_mv() -> float:
    """A1's input device's Vth sigma (mV): half of OFFSET_A1_MV (3 sigma) a device."""
    return OFFSET_A1_MV / 3.0 / 2.0


def amp_cut(kit: Kit, curves: dict[str, Curve], i_ua: float, ib_ua: float,
            notes: dict[str, Any]) -> dict[str, MosSize]:
    """Every amplifier device and the shared bias (names as glasp.cells.cp gives them), by
    gm/Id at its own current; the weak PMOS and the triode device get first guesses that
    solve_bias then measures."""
    ib = ib_ua * 1e-6
    cn, cp = curves["nmos"], curves["pmos"]
    lu = AMP_L_NM["unit"]
    up = _by_gmid(kit, cp, "pmos", ib, "unit_p", AMP_L_NM["load"])
    # VBNB (the NMOS diode MBN: the tails and the PMOS cascodes' gates) puts the folding nodes
    # FT = VBNB + |VGS(MC)| a PMOS source's saturation drop (2 / (gm/Id) + FOLD_MARGIN_V)
    # below the supply: as high as the sources allow, for the NMOS pair's common mode up to it
    vsd_src = 2.0 / gmid_target(cp, "unit_p") + FOLD_MARGIN_V
    vgs_mc = cp.vgs_at(cp.density_at(gmid_target(cp, "casc")))
    vbnb_fold = kit.supply_v - vsd_src - vgs_mc
    vbnb_unit = cn.vgs_at(cn.density_at(gmid_target(cn, "unit_n")))
    vbnb = max(vbnb_fold, vbnb_unit)     # not below the unit NMOS's own (SKY130: PMOS VGS ~1 V)
    dens_bn = float(np.interp(vbnb, cn.vgs, cn.density))
    if not dens_bn >= D_WI_A:
        raise SizingError(f"VBNB {vbnb:.3f} V: the NMOS diode would sit below {D_WI_A:g} A a "
                          f"square ({dens_bn:.3g}); the PMOS cascodes' VGS ({vgs_mc:.3f} V) "
                          f"and the sources' drop ({vsd_src:.3f} V) leave it no room")
    un = mos_size(kit, "nmos", ib / dens_bn * lu, lu)
    notes["vbnb"] = {"vsd_src_v": vsd_src, "vgs_mc_v": vgs_mc, "vbnb_v": vbnb,
                     "vbnb_fold_v": vbnb_fold, "vbnb_unit_v": vbnb_unit,
                     "density_ua": dens_bn * 1e6}
    # VBNC (the NMOS cascodes' gates) puts the mirror's drains FB = VBNC - VGS(MK) its
    # saturation drop above ground: VBNC = VL + VGS(MBC1), so MBC1's VGS = FB + VGS(MK) - VL
    fb = 2.0 / gmid_target(cn, "mirror") + FOLD_MARGIN_V
    vgs_mk = cn.vgs_at(cn.density_at(gmid_target(cn, "casc")))
    vgs_c1 = fb + vgs_mk - VL_TARGET_V
    dens_c1 = float(np.interp(vgs_c1, cn.vgs, cn.density))
    notes["vbnc"] = {"fb_v": fb, "vgs_mk_v": vgs_mk, "vgs_mbc1_v": vgs_c1,
                     "density_ua": dens_c1 * 1e6}
    devs = {"MBN": un, "MBN2": un, "MBP": up, "MBC": up,
            "MBC1": mos_size(kit, "nmos", ib / dens_c1 * AMP_L_NM["casc"], AMP_L_NM["casc"]),
            "MBC2": mos_size(kit, "nmos", 1000, 2000),
            **{n: mos_size(kit, "nmos", 0, STARTUP_L_NM) for n in ("MSU1", "MSU2", "MSV1", "MSV2")},
            "MPW": mos_size(kit, "pmos", W_WEAK_NM, 10000)}
    amp_notes = {}
    lp_a1 = None
    for a in AMPS:                      # A1 first: A3's PMOS pair takes its length
        t = TAIL_UNITS[a]
        it = t * ib
        k_src = SOURCE_OVER_TAIL[a]
        i_src = k_src * it
        wl_pn = it / 2 / cn.density_at(gmid_target(cn, "pair"))
        wl_pp = it / 2 / cp.density_at(gmid_target(cp, "pair"))
        if a == "A1":
            sig = a1_pair_sigma_mv()
            ln = offset_length_nm(kit, "nmos", wl_pn, sig, AMP_L_NM["pair"])
            lp = offset_length_nm(kit, "pmos", wl_pp, sig, AMP_L_NM["pair"])
            lp_a1 = lp
        elif a == "A3":
            # the same PMOS pair density and length as A1's: the same VSG, so that the clamps
            # (below) hold n3 and the IREF pin at the same level below the window
            ln, lp = AMP_L_NM["pair"], lp_a1
        else:
            ln = lp = AMP_L_NM["pair"]
        pn = mos_size(kit, "nmos", wl_pn * ln, ln)
        pp = mos_size(kit, "pmos", wl_pp * lp, lp)
        casc = i_src - it / 2
        i_mm = i_src + it / 2            # the NMOS mirror with the PMOS pair alone on
        ms = _ratio(kit, "pmos", up, k_src * t)
        mm = _by_gmid(kit, cn, "nmos", i_mm, "mirror", AMP_L_NM["mirror"])
        d = {"MN1": pn, "MN2": pn, "MP1": pp, "MP2": pp,
             "MTN": _ratio(kit, "nmos", un, t), "MTP": _ratio(kit, "pmos", up, t),
             "MS1": ms, "MS2": ms,
             "MC1": _by_gmid(kit, cp, "pmos", casc, "casc", AMP_L_NM["casc"]),
             "MK1": _by_gmid(kit, cn, "nmos", casc, "casc", AMP_L_NM["casc"]),
             "MM1": mm}
        d["MC2"], d["MK2"], d["MM2"] = d["MC1"], d["MK1"], d["MM1"]
        if a in ("A1", "A3"):
            # the clamp's cascodes: the PMOS pair's density and length in both roles, so that
            # each has its input device's VSG: the INN side starves when OUT falls to VL, and
            # A1 and A3 hold n3 and the IREF pin at VL alike (below the window the replica and
            # the reference then sit at one drain voltage: the up current equals IREF there).
            # At a shorter length (lower |Vth|) the clamp acted only near 0.05 V (SKY130 slow,
            # measured), where the up current fell to 48 %.
            d["MLP"] = d["MLN"] = pp
        if a == "A2":
            i_pk = A2_PEAK * i_ua * 1e-6
            lo = {k: int(kit.device(k)["lmin_nm"]) for k in ("nmos", "pmos")}
            d["MON"] = _by_gmid(kit, cn, "nmos", i_pk, "out", lo["nmos"])
            d["MOP"] = _by_gmid(kit, cp, "pmos", i_pk, "out", lo["pmos"])
            d["MBT"] = _by_gmid(kit, cn, "nmos", casc, "battery", AMP_L_NM["casc"])
        for k, v in d.items():
            devs[f"{a}_{k}"] = v
        amp_notes[a] = {"tail_ua": it * 1e6, "source_ua": i_src * 1e6, "cascode_ua": casc * 1e6,
                        "pair_w_over_l": {"nmos": wl_pn, "pmos": wl_pp},
                        "pair_l_nm": {"nmos": ln, "pmos": lp}}
    notes["amps"] = amp_notes
    notes["units"] = {"nmos": asdict(un), "pmos": asdict(up)}
    return devs


def _solve(name: str, measure_fn: Callable[[MosSize], float], start: MosSize, target: float,
           rescale: Callable[[MosSize, float], MosSize],
           tol: float = VTOL) -> tuple[MosSize, list[dict[str, float]]]:
    """Measure `start`, rescale it by target / measured (rescale(size, ratio)) until within
    `tol` of `target`; SizingError after MAX_PASSES or when a rescale no longer moves it."""
    sz, passes = start, []
    for _ in range(MAX_PASSES):
        got = measure_fn(sz)
        passes.append({"w_nm": sz.w_nm, "l_nm": sz.l_nm, "value": round(got, 6)})
        if abs(got / target - 1) <= tol:
            return sz, passes
        new = rescale(sz, target / got)
        if new == sz:
            break
        sz = new
    raise SizingError(f"{name}: no size within {tol:.0%} of {target:g} in {len(passes)} "
                      f"passes: {passes}")


def solve_bias(kit: Kit, devs: dict[str, MosSize], ib_ua: float, bias_op: Callable[[dict[str, MosSize]], dict[str, float]],
               notes: dict[str, Any]) -> dict[str, MosSize]:
    """The weak PMOS's length for I_B = `ib_ua` at typical within IB_TOL (its current ~ 1 / L,
    at most the kit's `lmax_min_w_nm`) and the triode
    device's width for VL = VL_TARGET_V (triode: VDS ~ 1 / (W/L)), each measured on the bias
    branch alone (`bias_op(devs)` -> {"ib_ua", "vl_v"})."""
    g = kit.grid_nm

    lmax = int(kit.device("pmos").get("lmax_min_w_nm") or 10 ** 9)

    def lw(sz: MosSize, r: float) -> MosSize:
        return MosSize(w_nm=sz.w_nm, l_nm=min(lmax, _grid_up(sz.l_nm / r, g)), nf=1)

    wmin = int(kit.device("nmos")["wmin_nm"])

    def ww(sz: MosSize, r: float) -> MosSize:
        wl = sz.w_nm / sz.l_nm / r           # triode: VDS ~ 1 / (W/L)
        if wl * sz.l_nm >= wmin:
            return mos_size(kit, "nmos", wl * sz.l_nm, sz.l_nm)
        return MosSize(w_nm=wmin, l_nm=_grid_up(wmin / wl, g), nf=1)

    out = dict(devs)

    def ib_of(sz: MosSize) -> float:
        out["MPW"] = sz
        return bias_op(out)["ib_ua"]

    out["MPW"], p_w = _solve("MPW", ib_of, devs["MPW"], ib_ua, lw, IB_TOL)

    def vl_of(sz: MosSize) -> float:
        out["MBC2"] = sz
        return bias_op(out)["vl_v"]

    out["MBC2"], p_t = _solve("MBC2", vl_of, devs["MBC2"], VL_TARGET_V, ww)
    notes["bias_solve"] = {"MPW": p_w, "MBC2": p_t}
    return out


# ---------------------------------------------------------------- compensation


def _bracket(name: str, pm_of: Callable[[float], float], target: float, cap_ff_um2: float,
             start_ff: float) -> tuple[int, list[dict[str, float]]]:
    """MIM side (nm) whose loop PM (pm_of(side_nm), deg) lies in [target, target + PM_TOL_DEG]:
    double or halve the capacitance until the target is bracketed, then bisect in log C."""
    c_ff = start_ff
    lo, hi = 0.0, math.inf
    passes = []
    for _ in range(MAX_PASSES):
        side = mim_side_nm(c_ff, cap_ff_um2)
        pm = pm_of(side)
        passes.append({"side_nm": side, "c_ff": round((side / 1000) ** 2 * cap_ff_um2, 1),
                       "pm_deg": round(pm, 2)})
        if target <= pm <= target + PM_TOL_DEG or (pm > target and side == mim_side_nm(0, 1)):
            return side, passes
        if pm < target:
            lo = c_ff
        else:
            hi = c_ff
        c_ff = 2 * c_ff if math.isinf(hi) else (c_ff / 2 if lo == 0 else math.sqrt(lo * hi))
    raise SizingError(f"{name} compensation did not reach {target:g} deg in {MAX_PASSES} "
                      f"passes: {passes}")


def size(kit: Kit, i_ua: float, window_v: float, make: Callable[[CpSizes], Any],
         loop_pm: Callable[[Any, str, Path], float],
         bias_op: Callable[[dict[str, MosSize]], dict[str, float]],
         run_dir: Path) -> tuple[CpSizes, dict[str, Any]]:
    """Sizes of cp for `kit` at `i_ua` uA over a `window_v` V window, and the numbers behind
    them. `make(sizes)` builds the circuit; `loop_pm(circuit, amp, folder)` gives the loop's
    worst phase margin (deg) over the window at typical for amplifier `amp`; `bias_op(devs)`
    measures the bias branch ({"ib_ua", "vl_v"})."""
    run_dir = Path(run_dir)
    lim = spec_limits()
    devs, notes = pump_cut(kit, i_ua, window_v, run_dir, lim["mc_3sigma_pct"])
    curves = notes.pop("curves")
    devs.update(amp_cut(kit, curves, i_ua, IB_UA, notes))
    devs = solve_bias(kit, devs, IB_UA, bias_op, notes)
    cap = float(kit.device("mim")["cap_ff_um2"])
    target = lim["pm_deg"] + PM_DESIGN_MARGIN_DEG
    caps = {c: mim_side_nm(CM_START_FF[a], cap) for a, names in CAPS.items() for c in names}

    def sized() -> CpSizes:
        return CpSizes(float(i_ua), dict(sorted(devs.items())), dict(sorted(caps.items())), IB_UA)

    comp = {}
    for a in ("A2", "A3", "A1"):
        def pm_of(side: int, a: str = a) -> float:
            for c in CAPS[a]:
                caps[c] = side
            return loop_pm(make(sized()), a, run_dir / f"loop_{a.lower()}_{side}")
        side, comp[a] = _bracket(a, pm_of, target, cap, CM_START_FF[a])
        for c in CAPS[a]:
            caps[c] = side
    sigma_pred = notes["sigma_drawn_pct"] / 100
    pel = {"c_n_um": notes["c_um"]["nmos"], "c_p_um": notes["c_um"]["pmos"],
           "n_n": 2.0, "n_p": 2.0, "sigma_design_pct": notes["sigma_design_pct"],
           "gmid": notes["gmid"]}
    sz = CpSizes(float(i_ua), dict(sorted(devs.items())), dict(sorted(caps.items())), IB_UA,
                 round(300 * sigma_pred, 4), pel)
    info = {**notes, "comp": comp, "pm_design_deg": target, "limits": lim,
            "window_v": window_v, "i_ua": i_ua}
    return sz, info


def gate_area_um2(sz: CpSizes) -> float:
    """Gate area (um2) of every MOS of `sz`, the amplifiers' included."""
    return sum(d.w_nm * d.l_nm * d.m for d in sz.devs.values()) * 1e-6


def _fmt(s: MosSize) -> str:
    return f"{s.w_nm / 1000:g}/{s.l_nm / 1000:g} um" + (f" ({s.nf} fingers)" if s.nf > 1 else "")


def report(kit: Kit, sz: CpSizes, info: dict[str, Any]) -> str:
    """The sizing report (Markdown): every equation with its numbers."""
    n, p = sz.devs["MN1"], sz.devs["MP1"]
    c = info["c_um"]
    a = info["area_um2"]
    sw = {k: info[f"switch_{k}"] for k in ("nmos", "pmos")}
    lines = [
        f"# cp sizing ({kit.name})", "",
        f"Pump current I = {info['i_ua']:g} uA, window {info['window_v']:g} V from each rail, "
        f"supply {kit.supply_v:g} V.", "",
        "## Mirrors: gm/Id and gate area (Pelgrom, least total area)", "",
        f"- Overdrive 2/(gm/Id) = VOV_FRAC x window = {VOV_FRAC:g} x {info['window_v']:g} V: "
        f"gm/Id = {info['gmid']:.3f} /V for both types (the loops hold their VDS, so no "
        "saturation margin of their own).",
        f"- Monte Carlo design: {MC_DESIGN_FRACTION:g} x the {info['limits']['mc_3sigma_pct']:g} % "
        f"limit (3 sigma) at the worst of {', '.join(MC_CORNERS)} by gm/Id spread "
        f"({info['worst_corner']}, x{info['gmid_spread'][info['worst_corner']]:.3f}): "
        f"sigma_t = {info['sigma_design_pct']:.4f} %.",
        f"- c_i = (gm/Id) Avt: NMOS {c['nmos']:.5f} V um, PMOS {c['pmos']:.5f} V um; "
        f"A_i = c_i (sum_j n_j c_j) / sigma_t^2: NMOS {a['nmos']:.1f} um2, PMOS {a['pmos']:.1f} um2.",
        f"- Drawn: MN1 = MN1R = MNR {_fmt(n)}, MP1 = MP1R {_fmt(p)}; Pelgrom sigma "
        f"{info['sigma_drawn_pct']:.4f} % (3 sigma {sz.predicted_mc_3sigma_pct:.3f} %).", "",
        "## Switches", "",
        f"- Drop VSW_FRAC x window = {VSW_FRAC:.4g} x {info['window_v']:g} V at I, minimum L, "
        "W = I L / (k'_triode (VDD - Vov - Vth - Vsw/2) Vsw): "
        f"NMOS {_fmt(sz.devs['MN2'])} (k' {sw['nmos']['kp_tri'] * 1e6:.1f} uA/V2), "
        f"PMOS {_fmt(sz.devs['MP2'])} (k' {sw['pmos']['kp_tri'] * 1e6:.1f} uA/V2); "
        "MN2B, MN3, MNRS and MP2B, MP3 the same.", "",
        "## Amplifiers (one cell per role, shared bias)", "",
        f"- Bias unit I_B = {sz.ib_ua:g} uA from the weak PMOS MPW (gate at VSS) into the NMOS "
        f"diode MBN, sized for VBNB = max(VDD - (2 / (gm/Id)_src + {FOLD_MARGIN_V:g} V) - "
        f"|VGS(MC)|, the unit NMOS's VGS) = max({kit.supply_v:g} - {info['vbnb']['vsd_src_v']:.3f} - "
        f"{info['vbnb']['vgs_mc_v']:.3f}, {info['vbnb']['vbnb_unit_v']:.3f}) = "
        f"{info['vbnb']['vbnb_v']:.3f} V (the folding nodes a source's saturation drop below the "
        "supply where the PMOS cascode's VGS leaves room); VBNC (the NMOS cascodes' gates) for the mirror's drains at FB = 2 / (gm/Id)_mirror "
        f"+ {FOLD_MARGIN_V:g} V = {info['vbnc']['fb_v']:.3f} V: MBC1 at VGS = FB + VGS(MK) - VL = "
        f"{info['vbnc']['vgs_mbc1_v']:.3f} V; MBN2 feeds the PMOS diode MBP; MBC feeds the NMOS cascode bias MBC1 over "
        f"the triode device MBC2 (VL = {VL_TARGET_V:g} V: the NMOS cascodes' drop and the "
        "clamp's level). Solved by measurement on the bias branch:",
    ]
    for k, passes in info["bias_solve"].items():
        lines.append(f"  - {k}: " + "; ".join(f"{q['w_nm'] / 1000:g}/{q['l_nm'] / 1000:g} um -> "
                                               f"{q['value']:.4g}" for q in passes))
    lines += [
        f"- gm/Id targets (fractions of the type's gm/Id at {D_WI_A * 1e9:g} nA a square, typical "
        f"curves; W/L = I / density): {GMID_FRAC}; lengths (nm): "
        f"{ {k: v for k, v in AMP_L_NM.items() if v} }.",
        f"- Tails (x I_B): {TAIL_UNITS}; PMOS sources (x tail) {SOURCE_OVER_TAIL}, the cascode "
        "mirror at the sources' current.",
        f"- A1's pairs: L from its offset budget {OFFSET_A1_MV:g} mV (3 sigma), half to each "
        f"device: W L = (Avt / sigma)^2, sigma {a1_pair_sigma_mv():.3f} mV. A3's PMOS pair: A1's "
        "length "
        "and density (W scaled by the tails), so that both clamps hold their node at the same "
        "level; the clamps' cascodes MLP, MLN the PMOS pair's own size (its VSG).",
        f"- A2's output: MON, MOP carry {A2_PEAK:g} x I at their gm/Id target (minimum L); the "
        "NMOS diode MBT between their gates sets the quiescent current.",
        f"- Start-up diode stacks MSU1/MSU2 (IREF pin to VBN), MSV1/MSV2 (VBP to n3): minimum "
        f"width, {STARTUP_L_NM} nm long.", "",
        "| device | W/L (um) |", "|---|---|",
    ]
    for name in sorted(sz.devs):
        if name.startswith(("A1_", "A2_", "A3_", "MB", "MPW", "MS")):
            lines.append(f"| {name} | {_fmt(sz.devs[name])} |")
    lines += ["", f"## Compensation (loop-gain bench, {PM_CORNER}, worst of the window's points)", "",
              f"- Target phase margin {info['pm_design_deg']:g} deg (row {info['limits']['pm_deg']:g} "
              f"+ {PM_DESIGN_MARGIN_DEG:g}), within +{PM_TOL_DEG:g}."]
    for amp, passes in info["comp"].items():
        lines.append(f"- {amp} ({', '.join(CAPS[amp])}): " + "; ".join(
            f"{q['c_ff']:g} fF -> {q['pm_deg']:g} deg" for q in passes))
    lines += ["", f"Gate area, every MOS: {gate_area_um2(sz):.1f} um2.", ""]
    return "\n".join(lines)
