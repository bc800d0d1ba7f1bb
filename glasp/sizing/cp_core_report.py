"""The Markdown sizing report of cp_core: measured parameters, equations with numbers, sizes."""
from __future__ import annotations

import math
from dataclasses import dataclass

from glasp.kits import Kit
from glasp.sizing import cp_core as S
from glasp.sizing.measure import Bias, MosParams
from glasp.sizing.types import MosSize


@dataclass(frozen=True)
class Context:
    """Everything the report shows: kit, sizes, measured parameters, bias, inputs, passes."""

    kit: Kit
    sz: S.CpCoreSizes
    p: dict[str, MosParams]
    bias: Bias
    window_v: float
    l_nm: int | None
    passes: int

    def mirror(self, kind: str) -> MosSize:
        """Mirror size of `kind` (nmos, pmos)."""
        return self.sz.n_mirror if kind == "nmos" else self.sz.p_mirror

    def switch(self, kind: str) -> MosSize:
        """Switch size of `kind` (nmos, pmos)."""
        return self.sz.n_switch if kind == "nmos" else self.sz.p_switch

    def avt(self, kind: str) -> float:
        """Avt of `kind` in mV um."""
        return float(self.kit.device(kind)["avt_mv_um"])


def _head(c: Context) -> list[str]:
    b = c.bias
    margin_mv = (c.window_v - b.vov - b.vsw) * 1e3
    return [f"# cp_core sizing, kit {c.kit.name}", "",
            f"Design current I = {b.i_a * 1e6:g} uA, supply {c.kit.supply_v:g} V, window "
            f"{c.window_v:g} V from each rail.",
            f"Headroom split: mirror Vov = {S.VOV_FRAC:.3g} x window = {b.vov * 1e3:.1f} mV, "
            f"switch drop Vsw = {S.VSW_FRAC:.3g} x window = {b.vsw * 1e3:.1f} mV, margin "
            f"{margin_mv:.1f} mV.", ""]


def _measured(c: Context) -> list[str]:
    out = ["## Measured (ngspice op, typical corner, at the last pass's sizes)", "",
           "| type | W/L (nm) | k' = uCox (uA/V2) | Vth (V) | lambda (1/V) | VGS at I (V) | "
           "switch Vth (V) | switch k' triode (uA/V2) | Avt (mV um) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for k, q in c.p.items():
        out.append(f"| {k} | {q.w_nm}/{q.l_nm} | {q.kp * 1e6:.1f} | {q.vth:.3f} | {q.lam:.4f} | "
                   f"{q.vgs:.3f} | {q.sw_vth:.3f} | {q.sw_kp * 1e6:.1f} | {c.avt(k):g} |")
    return out + ["", f"Passes until the sizes stopped changing: {c.passes}.", ""]


def _mismatch(c: Context) -> list[str]:
    i_a = c.bias.i_a
    sig = {k: S.sigma_pair(c.p[k].kp, c.avt(k), i_a, c.mirror(k).l_nm) for k in c.p}
    out = ["## Mirror length from the mismatch target", "",
           "sigma^2(dI/I) = sum over the NMOS pair (MN1, MNC) and the PMOS pair (MPB, MP1) of "
           "2 (gm/I)^2 Avt^2/(W L) = 4 k' Avt^2 / (I L^2)  (gm/I = 2/Vov, W/L = 2I/(k' Vov^2)).",
           f"Spec: 40-run Monte Carlo 3 sigma <= {S.mc_spec_3sigma_pct():g} % at the typical, slow "
           f"and fast corners. Design target at typical: {S.MC_DESIGN_FRACTION:g} x "
           f"{S.mc_spec_3sigma_pct():g} % = {S.mc_target_3sigma_pct():g} %, sigma_t = "
           f"{S.mc_target_3sigma_pct() / 3:.4f} %. The margin covers k' rising at the fast corner "
           "(-40 C; sigma grows with sqrt(k'): the Monte Carlo 3 sigma was about 17 % higher at "
           "fast than at typical on both kits), the square law's slight optimism, and the spread "
           "of a 40-sample sigma estimate (about 11 % one sigma)."]
    if c.l_nm:
        out.append(f"L forced by the caller: {c.l_nm} nm for both types.")
    else:
        out.append("Least gate area (3 NMOS, 2 PMOS devices): L_i = (2/sigma_t) sqrt(S k'_i Avt_i /"
                   " (sqrt(n_i) I)), S = sum_j Avt_j sqrt(n_j).")
    for k in c.p:
        lm = c.mirror(k).l_nm
        out.append(f"- {k}: L = {lm} nm, sigma_pair = sqrt(4 x {c.p[k].kp * 1e6:.1f}e-6 x "
                   f"({c.avt(k):g}e-9)^2 / ({i_a:g} x ({lm}e-9)^2)) = {sig[k] * 100:.3f} %")
    total = 300 * math.sqrt(sum(v ** 2 for v in sig.values()))
    return out + [f"- predicted up/down 3 sigma = 3 x sqrt(sum of squares) = {total:.3f} % "
                  f"(target {S.mc_target_3sigma_pct():g} %)", ""]


def _widths(c: Context) -> list[str]:
    b = c.bias
    out = ["## Mirror width from the overdrive", "",
           "W = 2 I L / (k' Vov^2), rounded up to the grid, fingers <= the kit's finger maximum.",
           ""]
    for k, q in c.p.items():
        m = c.mirror(k)
        w = S.mirror_width_nm(q.kp, b.i_a, b.vov, m.l_nm)
        out.append(f"- {k}: W = 2 x {b.i_a:g} x {m.l_nm} nm / ({q.kp * 1e6:.1f}e-6 x "
                   f"{b.vov:.4f}^2) = {w:.0f} nm -> {m.w_nm} nm in {m.nf} fingers")
    out += ["", "Systematic (lambda) check, not used for sizing: the output device's current moves "
            "by lambda x (VDS - VGS) against its diode across the window.", ""]
    lo, hi = c.window_v - b.vsw, c.kit.supply_v - c.window_v - b.vsw
    for k, q in c.p.items():
        out.append(f"- {k}: lambda = {q.lam:.4f} /V; output VDS {lo:.2f}..{hi:.2f} V vs diode "
                   f"{q.vgs:.3f} V: {q.lam * (lo - q.vgs) * 100:+.2f} % .. "
                   f"{q.lam * (hi - q.vgs) * 100:+.2f} %")
    return out + [""]


def _switches(c: Context) -> list[str]:
    b = c.bias
    out = ["## Switches (minimum L)", "",
           "Triode at the on-bias: W = I L / (k'_tri (VGS - Vth - Vsw/2) Vsw), VGS = supply - Vov.",
           ""]
    for k, q in c.p.items():
        m = c.switch(k)
        w = S.switch_width_nm(q, b.i_a, b, m.l_nm)
        ov = c.kit.supply_v - b.vov - q.sw_vth - b.vsw / 2
        out.append(f"- {k}: W = {b.i_a:g} x {m.l_nm} nm / ({q.sw_kp * 1e6:.1f}e-6 x {ov:.3f} x "
                   f"{b.vsw:.4f}) = {w:.0f} nm -> {m.w_nm} nm, {m.nf} finger(s)")
    return out + [""]


def _mim_and_sizes(c: Context) -> list[str]:
    sz = c.sz
    cap_ff = c.kit.device("mim")["cap_ff_um2"] * sz.mim_w_nm * sz.mim_l_nm * 1e-6
    gate = sum(S.N_DEVICES[k] * c.mirror(k).w_nm * c.mirror(k).l_nm
               + c.switch(k).w_nm * c.switch(k).l_nm for k in c.p) * 1e-6
    out = ["## VBP decoupling MIM", "",
           f"Plate {sz.mim_w_nm / 1000:g} x {sz.mim_l_nm / 1000:g} um = {cap_ff:.0f} fF from VBP "
           "to VDD. VBP is the PMOS mirror's gate: tied to VDD (not VSS) it keeps VSG of MPB/MP1 "
           "constant when VDD moves, and it absorbs the charge the up switch kicks through MP1's "
           "gate-drain overlap when PS swings. The mirror gates add their own capacitance to VDD; "
           "the plate is a floor that does not depend on the mirror size.", "",
           "## Sizes chosen", "", "| device | W (nm) | L (nm) | nf |", "|---|---|---|---|"]
    for name, m in (("NMOS mirror MNB, MN1, MNC", sz.n_mirror),
                    ("PMOS mirror MPB, MP1", sz.p_mirror),
                    ("NMOS switch MN2", sz.n_switch), ("PMOS switch MP2", sz.p_switch)):
        out.append(f"| {name} | {m.w_nm} | {m.l_nm} | {m.nf} |")
    return out + [f"| MIM CB | {sz.mim_w_nm} | {sz.mim_l_nm} | - |", "",
                  f"Gate area of the MOS devices: {gate:.0f} um2; MIM plate "
                  f"{sz.mim_w_nm * sz.mim_l_nm * 1e-6:.0f} um2.", ""]


def render(c: Context) -> str:
    """The whole report as Markdown text."""
    return "\n".join(_head(c) + _measured(c) + _mismatch(c) + _widths(c) + _switches(c)
                     + _mim_and_sizes(c))
