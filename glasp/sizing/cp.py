"""Sizing of cp, the regulated charge pump, as code: measured curves, Pelgrom, the loop benches.

Three loops hold every current to IREF whatever OUT is (docs/milestone1.md, section 7):
- A3 holds the reference's drain (the IREF pin, over its dummy switch MNRS) at OUT, so the
  reference MNR carries IREF at the sink's own VDS and the sink copies it exactly;
- A1 holds the replica node n3 at OUT, so the PMOS replica's current equals the NMOS replica's,
  and the main PMOS source (same gate, same VDS) delivers the same current;
- A2 holds the idle node n2 at OUT.
The mirrors therefore need no output resistance and no saturation margin of their own: their
overdrive (2 / (gm/Id)) is VOV_FRAC x the window for both types, and the gate area follows from
the Monte Carlo target alone. The up/down mismatch has four random contributors, main and
replica of each type (the reference is common to both currents):
  sigma^2 = sum_i c_i^2 / A_i,   c_i = (gm/Id)_i Avt_i   (Avt: the kit's, per device)
  least total area at sigma_t:   A_i = c_i (sum_j c_j) / sigma_t^2,  total (sum c)^2 / sigma_t^2
with W/L from the measured current density at that gm/Id and L = sqrt(A / (W/L)).
The switches (minimum L) drop VSW_FRAC x the window at the pump current; the dummies Mn3/Mp3
and the reference's switch MNRS equal the main switches. The two Miller capacitors (A1: VBP to
n3, A3: VBN to IREF) are bracketed with the loop-gain bench itself at the typical corner.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any, Callable

from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp_amp import (CpAmpSizes, even_fingers, gmid_at, measure_curves,
                                 mim_side_nm)
from glasp.sizing.cp_core import mos_size
from glasp.sizing.measure import Bias, measure
from glasp.sizing.types import MosSize

VOV_FRAC = 1.0              # mirror overdrive 2/(gm/Id) = this x window (both types regulated)
VSW_FRAC = 1.0 / 6.0        # switch drop at the pump current = this x window
MC_DESIGN_FRACTION = 0.75   # design for this fraction of the spec's Monte Carlo limit ...
MC_CORNERS = ("typical", "slow", "fast")   # ... at the worst of the row's corners
L_MIN_MIRROR_NM = 500       # no mirror shorter than this
CLAMP_SENSE = 1 / 4         # MPK = this x the PMOS source: senses Iup / 4 ...
CLAMP_REF = 1 / 6           # ... against MNK = this x the sink: the clamp acts below Iup = 2/3 I
# Each amplifier's IBIAS as a fraction of I: A2 drives the idle node (cp_amp's own 5 uA); A1 and
# A3 regulate gates behind Miller capacitors, whose size scales with the amplifier's Gm: at a
# fifth of the bias the loops reach the same phase margin with about half the capacitor
# (measured on SG13G2 at 2 pF: A1 49 -> 67 deg, A3 41 -> 62 deg from 5 to 1 uA).
AMP_IBIAS_FRAC = {"A1": 0.01, "A2": 0.05, "A3": 0.01}
IBIAS_TOTAL_FRAC = sum(AMP_IBIAS_FRAC.values())   # the chain MNBI -> MPBD carries their sum
GMID_BIAS = 10.0            # PMOS bias mirror gm/Id (1/V)
L_BIAS_NM = 1000
SMALL = (1000, 500)         # (W, L) nm of the clamp's inverter and switch devices
WEAK = (420, 8000)          # (W, L) nm of the always-on weak pull devices
RZ_GM_FACTOR = 2.0          # nulling resistor R_z = this / gm of the mirror the loop drives
L_RZ_NM = 500
PM_DESIGN_MARGIN_DEG = 9.0  # each loop's phase margin at typical this far above its row ...
PM_TOL_DEG = 8.0            # ... and at most this much more (the capacitor is area)
CM_START_FF = 2000.0         # first guess of each Miller capacitor (both kits land at 2-4 pF)
MAX_PASSES = 8
AMPS = ("A1", "A2", "A3")
MATCHED = ("MN1", "MN1R", "MNR", "MP1", "MP1R")   # even finger counts (interdigitated later)


@dataclass(frozen=True)
class CpSizes:
    """All sizes of cp: the pump current (uA), each own MOS by schematic name, the Miller MIM
    sides (nm, square plates) of A1 and A3, the amplifiers' sizes (one cp_amp for A1, A2, A3),
    the sizing's Pelgrom estimate of the Monte Carlo 3-sigma (%) and the numbers behind it."""

    i_ua: float
    devs: dict[str, MosSize]
    cm1_nm: int
    cm3_nm: int
    amp: CpAmpSizes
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
            cm1_nm=int(d["cm1_nm"]), cm3_nm=int(d["cm3_nm"]),
            amp=CpAmpSizes.from_json(d["amp"]),
            predicted_mc_3sigma_pct=d.get("predicted_mc_3sigma_pct"),
            pelgrom={k: float(v) for k, v in (d.get("pelgrom") or {}).items()})


def spec_limits() -> dict[str, float]:
    """The cp spec limits the sizing designs for: Monte Carlo 3 sigma (%), loop PM (deg)."""
    from glasp.spec import load_spec

    rows = load_spec("cp")["rows"]
    return {"mc_3sigma_pct": float(rows["mc_3sigma_pct"]["limit"]),
            "pm_deg": float(rows["pm_a1_deg"]["limit"])}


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


def _scaled(kit: Kit, kind: str, sz: MosSize, frac: float) -> MosSize:
    """`sz` with its width scaled by `frac` (same L), on the grid."""
    return mos_size(kit, kind, sz.w_nm * frac, sz.l_nm)


def _grid_up(x: float, g: int) -> int:
    return int(math.ceil(round(x / g, 6))) * g


def first_cut(kit: Kit, i_ua: float, window_v: float, run_dir: Path,
              mc_limit_pct: float) -> tuple[dict[str, MosSize], dict[str, Any]]:
    """Every own device from the equations and the measured curves (typical corner), and the
    numbers behind them."""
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
                             "gmid_spread": spread, "worst_corner": worst}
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
    # the bias chain's PMOS diode and its three copies
    wl_b = IBIAS_TOTAL_FRAC * i_a / curves["pmos"].density_at(GMID_BIAS)
    pb = mos_size(kit, "pmos", wl_b * L_BIAS_NM, L_BIAS_NM)
    n, pm = mirrors["nmos"], mirrors["pmos"]
    small = {k: mos_size(kit, k, *SMALL) for k in n_dev}
    weak = {k: mos_size(kit, k, *WEAK) for k in n_dev}
    devs = {
        "MN1": n, "MN1R": n, "MNR": n, "MP1": pm, "MP1R": pm,
        "MN2": sw["nmos"], "MN2B": sw["nmos"], "MN3": sw["nmos"], "MNRS": sw["nmos"],
        "MP2": sw["pmos"], "MP2B": sw["pmos"], "MP3": sw["pmos"],
        "MPK": _scaled(kit, "pmos", pm, CLAMP_SENSE), "MNK": _scaled(kit, "nmos", n, CLAMP_REF),
        "MPI": small["pmos"], "MNI": weak["nmos"], "MCL": small["nmos"],
        "MNBI": _scaled(kit, "nmos", n, IBIAS_TOTAL_FRAC), "MPBD": pb,
        **{f"MPB{a[1]}": _scaled(kit, "pmos", pb, f / IBIAS_TOTAL_FRAC)
           for a, f in AMP_IBIAS_FRAC.items()},
        "MSP": weak["pmos"], "MSN": mos_size(kit, "nmos", 2 * SMALL[0], SMALL[1]),
        "MST": small["nmos"],
    }
    # nulling resistors: NMOS in triode (gate at VDD) in series with each Miller capacitor; both
    # ends sit at the driven gate's DC voltage (VDD - |VGS_p| for A1, VGS_n for A3)
    gm_s = notes["gmid"] * i_a
    r_z = RZ_GM_FACTOR / gm_s
    for name, v_node in (("RZ1", kit.supply_v - notes["pmos"]["vgs_v"]),
                         ("RZ3", notes["nmos"]["vgs_v"])):
        ov = kit.supply_v - v_node - p["nmos"].sw_vth
        if ov <= 0.05:
            raise SizingError(f"{name}: no gate drive for the nulling resistor ({ov:.3f} V)")
        devs[name] = mos_size(kit, "nmos", L_RZ_NM / (p["nmos"].sw_kp * ov * r_z), L_RZ_NM)
        notes[name] = {"r_ohm": r_z, "v_node_v": v_node, "overdrive_v": ov,
                       "w_nm": devs[name].w_nm, "l_nm": L_RZ_NM}
    notes["bias_p"] = {"w_over_l": wl_b, "w_nm": pb.w_nm}
    notes["area_devices_um2"] = {k: v.w_nm * v.l_nm * 1e-6 for k, v in mirrors.items()}
    achieved = {k: notes["area_devices_um2"][k] for k in n_dev}
    notes["sigma_drawn_pct"] = 100 * pelgrom_sigma(c_um, n_dev, achieved)
    return devs, notes


def _bracket(kit: Kit, name: str, pm_of: Callable[[float], float], target: float,
             cap_ff_um2: float) -> tuple[int, list[dict[str, float]]]:
    """MIM side (nm) whose loop PM (pm_of(side_nm), deg) lies in [target, target + PM_TOL_DEG]:
    double or halve the capacitance until the target is bracketed, then bisect in log C."""
    c_ff = CM_START_FF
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
    raise SizingError(f"{name} Miller capacitor did not reach {target:g} deg in {MAX_PASSES} "
                      f"passes: {passes}")


def size(kit: Kit, i_ua: float, window_v: float, amp: CpAmpSizes,
         make: Callable[[CpSizes], Any], loop_pm: Callable[[Any, str, Path], float],
         run_dir: Path) -> tuple[CpSizes, dict[str, Any]]:
    """Sizes of cp for `kit` at `i_ua` uA over a `window_v` V window with the amplifiers `amp`,
    and the numbers behind them. `make(sizes)` builds the circuit; `loop_pm(circuit, amp,
    folder)` gives the loop's worst phase margin (deg) over the window at typical for amplifier
    `amp` (A1 or A3)."""
    run_dir = Path(run_dir)
    lim = spec_limits()
    devs, notes = first_cut(kit, i_ua, window_v, run_dir, lim["mc_3sigma_pct"])
    cap = float(kit.device("mim")["cap_ff_um2"])
    target = lim["pm_deg"] + PM_DESIGN_MARGIN_DEG
    start = mim_side_nm(CM_START_FF, cap)
    sides = {"A1": start, "A3": start}

    def sized() -> CpSizes:
        return CpSizes(float(i_ua), dict(sorted(devs.items())), sides["A1"], sides["A3"], amp)

    comp = {}
    for a in ("A3", "A1"):
        def pm_of(side: int, a: str = a) -> float:
            sides[a] = side
            return loop_pm(make(sized()), a, run_dir / f"loop_{a.lower()}_{side}")
        sides[a], comp[a] = _bracket(kit, a, pm_of, target, cap)
    sigma_pred = notes["sigma_drawn_pct"] / 100
    pel = {"c_n_um": notes["c_um"]["nmos"], "c_p_um": notes["c_um"]["pmos"],
           "n_n": 2.0, "n_p": 2.0, "sigma_design_pct": notes["sigma_design_pct"],
           "gmid": notes["gmid"]}
    sz = CpSizes(float(i_ua), dict(sorted(devs.items())), sides["A1"], sides["A3"], amp,
                 round(300 * sigma_pred, 4), pel)
    info = {**notes, "comp": comp, "pm_design_deg": target, "limits": lim,
            "window_v": window_v, "i_ua": i_ua}
    return sz, info


def gate_area_um2(sz: CpSizes) -> float:
    """Gate area (um2) of every own MOS of `sz` (the amplifiers not included)."""
    return sum(d.w_nm * d.l_nm * d.m for d in sz.devs.values()) * 1e-6


def report(kit: Kit, sz: CpSizes, info: dict[str, Any]) -> str:
    """The sizing report (Markdown): every equation with its numbers."""
    n, p = sz.devs["MN1"], sz.devs["MP1"]
    c = info["c_um"]
    a = info["area_um2"]
    lines = [
        f"# cp sizing ({kit.name})", "",
        f"Pump current I = {info['i_ua']:g} uA, window {info['window_v']:g} V from each rail, "
        f"supply {kit.supply_v:g} V.", "",
        "## Mirrors: gm/Id and gate area (Pelgrom, least total area)", "",
        f"- Overdrive 2/(gm/Id) = VOV_FRAC x window = {VOV_FRAC:g} x {info['window_v']:g} V: "
        f"gm/Id = {info['gmid']:.3f} /V for both types (A1 and A3 regulate both; no saturation "
        "margin is needed).",
        f"- gm/Id at these densities against typical, per Monte Carlo corner (the larger of the "
        "two types): " + ", ".join(f"{c} {r:.3f}" for c, r in info["gmid_spread"].items())
        + f"; the worst is {info['worst_corner']}.",
        f"- Design sigma_t = {MC_DESIGN_FRACTION:g} x {info['limits']['mc_3sigma_pct']:g} % / 3 / "
        f"{info['gmid_spread'][info['worst_corner']]:.3f} = {info['sigma_design_pct']:.4f} % at "
        "typical (Iup - Idn over I, 1 sigma), so that the worst corner lands at the design "
        "fraction.",
        f"- c = (gm/Id) Avt: NMOS {info['gmid']:.3f} x {kit.device('nmos')['avt_mv_um']} mV um = "
        f"{c['nmos'] * 1e3:.2f} mV um; PMOS {info['gmid']:.3f} x {kit.device('pmos')['avt_mv_um']}"
        f" mV um = {c['pmos'] * 1e3:.2f} mV um.",
        f"- A_i = c_i (2 c_n + 2 c_p) / sigma_t^2: NMOS {a['nmos']:.1f} um2, PMOS {a['pmos']:.1f} "
        f"um2 (each of main and replica); least total {2 * a['nmos'] + 2 * a['pmos']:.1f} um2.",
    ]
    for k, dv in (("nmos", n), ("pmos", p)):
        q = info[k]
        lines.append(f"- {k.upper()}: density {q['density_ua']:.4g} uA/sq at gm/Id "
                     f"{info['gmid']:.3f} (|VGS| {q['vgs_v']:.3f} V), W/L = I / density = "
                     f"{q['w_over_l']:.2f}; L = sqrt(A / (W/L)) = {q['l_nm']} nm, W = "
                     f"{dv.w_nm} nm in {dv.nf} fingers (drawn {dv.w_nm * dv.l_nm * 1e-6:.1f} um2).")
    lines += [
        f"- Drawn sizes give sigma = {info['sigma_drawn_pct']:.4f} %: predicted Monte Carlo "
        f"3 sigma {sz.predicted_mc_3sigma_pct:.3f} % (mid-window; A1's offset times the "
        "mid-window slope is left out: under 0.05 % by the DC bench's slopes).", "",
        "## Switches (minimum L, current steering; dummies Mn3/Mp3 and MNRS equal them)", ""]
    for k in ("nmos", "pmos"):
        q = info[f"switch_{k}"]
        lines.append(f"- {k.upper()}: W = I L / (k'_tri (VGS - Vth - Vsw/2) Vsw) = "
                     f"{info['i_ua']:g}u x {q['l_nm']}n / ({q['kp_tri'] * 1e6:.1f}u x "
                     f"{q['overdrive_v']:.3f} x {VSW_FRAC * info['window_v']:.3f}) -> {q['w_nm']} nm.")
    for rz in ("RZ1", "RZ3"):
        q = info[rz]
        lines.append(f"- {rz} (nulling resistor, NMOS, gate at VDD): R_z = {RZ_GM_FACTOR:g} / gm = "
                     f"{q['r_ohm']:.0f} ohm at the node's {q['v_node_v']:.3f} V (overdrive "
                     f"{q['overdrive_v']:.3f} V): W = L / (k'_tri ov R_z) = {q['w_nm']} nm, L "
                     f"{q['l_nm']} nm.")
    lines += ["", "## Clamp, bias, start-up", "",
              f"- Clamp: MPK = {CLAMP_SENSE:g} x MP1 against MNK = {CLAMP_REF:.4g} x MN1: below "
              f"Iup = {CLAMP_REF / CLAMP_SENSE:.3g} I the inverter MPI/MNI turns MCL on and pulls "
              "VBP down (the floor below the window; off inside it).",
              f"- Bias: MNBI = {IBIAS_TOTAL_FRAC:g} x MN1 feeds the PMOS diode MPBD (gm/Id "
              f"{GMID_BIAS:g}, W/L {info['bias_p']['w_over_l']:.2f}); MPB1..3 give the amplifiers "
              + ", ".join(f"{a} {f * info['i_ua']:g} uA" for a, f in AMP_IBIAS_FRAC.items())
              + " (A1 and A3 at a fifth of cp_amp's own bias: half the Miller capacitor).",
              "- Start-up: MSP (weak, always on) against MSN (gate VBN) drives MST, which draws "
              "bias from MPBD only while VBN is low.", "",
              "## Compensation (loop-gain bench, typical, worst of the window's edges and middle)",
              "", f"Target PM {info['pm_design_deg']:g} deg (row {info['limits']['pm_deg']:g} + "
              f"{PM_DESIGN_MARGIN_DEG:g}), at most {PM_TOL_DEG:g} more.", ""]
    for a_name, passes in info["comp"].items():
        lines.append(f"- {a_name}: " + "; ".join(
            f"{q['side_nm'] / 1000:g} um ({q['c_ff']:g} fF): {q['pm_deg']:.1f} deg" for q in passes))
    lines += ["", f"Own gate area {gate_area_um2(sz):.1f} um2 (amplifiers not included).", ""]
    return "\n".join(lines)
