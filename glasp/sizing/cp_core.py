"""Sizing of cp_core as code: square-law equations with parameters measured on the kit's devices.

Headroom: the window leaves `window_v` between OUT and each rail for the mirror's saturation
voltage and the switch's drop. Split: mirror overdrive VOV_FRAC of the window, switch drop
VSW_FRAC, and the rest as margin (the real saturation voltage exceeds Vov in moderate inversion
and the output resistance collapses at the edge of saturation).

Mismatch: the up current is IREF mirrored NMOS diode -> copy MNC -> PMOS diode MPB -> MP1, the
down current NMOS diode -> MN1. The shared diode cancels in Iup - Idn, so the random up/down
mismatch has four contributors (MN1, MNC, MPB, MP1):
  sigma^2(dI/I) = 2 (gm/I)_n^2 Avt_n^2 / (W_n L_n) + 2 (gm/I)_p^2 Avt_p^2 / (W_p L_p)
With gm/I = 2/Vov and W/L = 2 I / (k' Vov^2) each pair term is 4 k' Avt^2 / (I L^2): the mismatch
sets L alone; W follows from the overdrive. The lengths are split between NMOS and PMOS to
reach the target (mc_target_3sigma_pct(), with margin below the spec) with the least gate area
(3 NMOS, 2 PMOS mirror devices):
  L_i = (2 / sigma_t) * sqrt( S * k'_i Avt_i / (sqrt(n_i) I) ),  S = sum_j Avt_j sqrt(n_j)
Lengths are rounded up and widths rounded up to the kit grid, then the parameters are measured
again at the chosen sizes until the sizes no longer change.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any

from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.files import write_sizing
from glasp.sizing.measure import Bias, MosParams, measure
from glasp.sizing.types import MosSize

VOV_FRAC = 2.0 / 3.0          # mirror overdrive as a fraction of the window
VSW_FRAC = 1.0 / 6.0          # switch drop as a fraction of the window
MC_DESIGN_FRACTION = 0.75     # design for this fraction of the spec's MC limit at typical (report)
N_DEVICES = {"nmos": 3, "pmos": 2}   # mirror devices of each type (equal size)
MIM_SIDE_NM = 10_000          # VBP decoupling plate, 10 x 10 um
START_W_OVER_L = {"nmos": 20, "pmos": 60}   # first pass only; later passes use the sizes found
START_L_NM = 2000
SW_TEST_W_NM = 2000
MAX_PASSES = 8
SETTLE_REL = 0.01             # settled: W and L within 1 % (or one grid step) of the last pass


@dataclass(frozen=True)
class CpCoreSizes:
    """All sizes of cp_core: mirror and switch devices, the bias MIM plate in nm, current in uA."""

    i_ua: float
    n_mirror: MosSize   # NMOS diode, sink Mn1 and the NMOS copy (1:1:1)
    p_mirror: MosSize   # PMOS diode and source Mp1 (1:1)
    n_switch: MosSize   # Mn2 (DN)
    p_switch: MosSize   # Mp2 (UPB)
    mim_w_nm: int
    mim_l_nm: int
    predicted_mc_3sigma_pct: float | None = None   # Pelgrom estimate at typical, for cross-check

    def to_json(self) -> dict[str, Any]:
        """Plain dict for reports and summary.json."""
        return asdict(self)

    @staticmethod
    def from_json(d: dict[str, Any]) -> "CpCoreSizes":
        """Inverse of to_json."""
        return CpCoreSizes(
            i_ua=float(d["i_ua"]),
            n_mirror=MosSize(**d["n_mirror"]), p_mirror=MosSize(**d["p_mirror"]),
            n_switch=MosSize(**d["n_switch"]), p_switch=MosSize(**d["p_switch"]),
            mim_w_nm=int(d["mim_w_nm"]), mim_l_nm=int(d["mim_l_nm"]),
            predicted_mc_3sigma_pct=d.get("predicted_mc_3sigma_pct"),
        )


def mc_spec_3sigma_pct() -> float:
    """The spec's 40-run Monte Carlo 3-sigma limit on the up/down mismatch in % (spec/cp_core.yaml)."""
    from glasp.spec import load_spec

    return float(load_spec("cp_core")["rows"]["mc_3sigma_pct"]["limit"])


def mc_target_3sigma_pct() -> float:
    """The sizing's design target in %: MC_DESIGN_FRACTION of the spec limit."""
    return mc_spec_3sigma_pct() * MC_DESIGN_FRACTION


def _grid_up(x_nm: float, grid_nm: int) -> int:
    """x rounded up to the grid, in integer nm."""
    return int(math.ceil(round(x_nm / grid_nm, 6))) * grid_nm


def mos_size(kit: Kit, kind: str, w_nm: float, l_nm: int) -> MosSize:
    """A MosSize on the grid: W rounded up so each finger is on grid, fingers <= the kit maximum."""
    dev, grid = kit.device(kind), kit.grid_nm
    w_nm = max(w_nm, float(dev["wmin_nm"]))
    nf = max(1, math.ceil(round(w_nm / int(dev.get("wfinger_max_nm", 10**9)), 6)))
    wf = max(_grid_up(w_nm / nf, grid), int(dev["wmin_nm"]))
    return MosSize(w_nm=wf * nf, l_nm=l_nm, nf=nf)


def _settled(kit: Kit, old: MosSize, new: MosSize) -> bool:
    """True when W and L moved by at most SETTLE_REL (or one grid step) since the last pass."""
    return all(abs(a - b) <= max(SETTLE_REL * b, kit.grid_nm)
               for a, b in ((old.w_nm, new.w_nm), (old.l_nm, new.l_nm)))


def check_inputs(kit: Kit, i_ua: float, window_v: float, l_nm: int | None) -> None:
    """SizingError for a non-positive current, a window too wide or too narrow, L off limits."""
    if not (isinstance(i_ua, (int, float)) and math.isfinite(i_ua) and i_ua > 0):
        raise SizingError(f"current must be a positive number of uA, got {i_ua!r}")
    if not (math.isfinite(window_v) and window_v > 0):
        raise SizingError(f"window must be a positive voltage, got {window_v!r} V")
    if 2 * window_v >= kit.supply_v:
        raise SizingError(f"window {window_v} V from each rail is wider than the supply: "
                          f"2 x {window_v} V >= {kit.supply_v} V")
    if l_nm is not None:
        lmin = max(int(kit.device(k)["lmin_nm"]) for k in ("nmos", "pmos"))
        if int(l_nm) != l_nm or l_nm < lmin:
            raise SizingError(f"L {l_nm} nm is below the kit minimum {lmin} nm (or not an integer)")
        if l_nm % kit.grid_nm:
            raise SizingError(f"L {l_nm} nm is off the {kit.grid_nm} nm grid")


def sigma_pair(kp: float, avt_mv_um: float, i_a: float, l_nm: int) -> float:
    """Relative sigma (fraction) of one mirror pair from Vth mismatch: sqrt(4 k' Avt^2/(I L^2))."""
    avt = avt_mv_um * 1e-9
    return math.sqrt(4 * kp * avt ** 2 / (i_a * (l_nm * 1e-9) ** 2))


def mismatch_lengths(kit: Kit, p: dict[str, MosParams], i_a: float) -> dict[str, int]:
    """Mirror L in nm per type: least gate area with 3-sigma up/down mismatch at the target."""
    sig_t = mc_target_3sigma_pct() / 300.0
    avt = {k: kit.device(k)["avt_mv_um"] * 1e-9 for k in p}
    s = sum(avt[k] * math.sqrt(N_DEVICES[k]) for k in p)
    out = {}
    for k in p:
        l_m = 2 / sig_t * math.sqrt(s * p[k].kp * avt[k] / (math.sqrt(N_DEVICES[k]) * i_a))
        out[k] = max(_grid_up(l_m * 1e9, kit.grid_nm), int(kit.device(k)["lmin_nm"]))
    return out


def predicted_3sigma_pct(kit: Kit, p: dict[str, MosParams], mirrors: dict[str, MosSize],
                         i_a: float) -> float:
    """Pelgrom estimate in % of the up/down 3-sigma mismatch at the chosen mirror lengths."""
    var = sum(sigma_pair(p[k].kp, kit.device(k)["avt_mv_um"], i_a, mirrors[k].l_nm) ** 2 for k in p)
    return round(300.0 * math.sqrt(var), 4)


def mirror_width_nm(kp: float, i_a: float, vov: float, l_nm: int) -> float:
    """W in nm for current i_a at overdrive vov: W = 2 I L / (k' Vov^2)."""
    return 2 * i_a * l_nm / (kp * vov ** 2)


def switch_width_nm(p: MosParams, i_a: float, bias: Bias, lmin_nm: int) -> float:
    """Switch W in nm for drop vsw at i_a in triode: W = I L / (k'_tri (VGS - Vth - Vsw/2) Vsw)."""
    ov = bias.supply_v - bias.vov - p.sw_vth - bias.vsw / 2
    return i_a * lmin_nm / (p.sw_kp * ov * bias.vsw)


def _iterate(kit: Kit, bias: Bias, l_nm: int | None,
             run_dir: Path) -> tuple[dict[str, MosSize], dict[str, MosParams], int]:
    """Measure, size the mirrors, measure again at those sizes until they settle.

    Returns the mirror sizes, the last measured parameters and the number of passes.
    """
    lmin = {k: int(kit.device(k)["lmin_nm"]) for k in ("nmos", "pmos")}
    l0 = l_nm or _grid_up(max(START_L_NM, *lmin.values()), kit.grid_nm)
    geo = {k: mos_size(kit, k, START_W_OVER_L[k] * l0, l0) for k in lmin}
    sw_test = {k: mos_size(kit, k, SW_TEST_W_NM, lmin[k]) for k in lmin}
    for n in range(1, MAX_PASSES + 1):
        p = measure(kit, geo, sw_test, bias, Path(run_dir) / f"pass{n}")
        lens = {k: l_nm for k in p} if l_nm else mismatch_lengths(kit, p, bias.i_a)
        mirrors = {k: mos_size(kit, k, mirror_width_nm(p[k].kp, bias.i_a, bias.vov, lens[k]),
                               lens[k]) for k in p}
        if all(_settled(kit, geo[k], mirrors[k]) for k in p):
            return mirrors, p, n
        geo = mirrors
    raise SizingError(f"sizing did not settle in {MAX_PASSES} passes: last {geo}")


def size(kit: Kit, i_ua: float = 100.0, window_v: float | None = None, l_nm: int | None = None,
         *, run_dir: Path) -> tuple[CpCoreSizes, str]:
    """Sizes of cp_core for `kit` at current `i_ua` (uA) and output window `window_v` (V from each
    rail; default the kit's), and a Markdown report of the equations and numbers.

    `l_nm` forces one mirror length for both types (nm); by default it follows from the mismatch
    target. Measurement decks go into `run_dir`. Bad input raises SizingError before any run.
    """
    from glasp.sizing.cp_core_report import Context, render

    window_v = kit.window_v if window_v is None else float(window_v)
    check_inputs(kit, i_ua, window_v, l_nm)
    bias = Bias(i_a=i_ua * 1e-6, supply_v=kit.supply_v, vov=VOV_FRAC * window_v,
                vsw=VSW_FRAC * window_v, window_v=window_v)
    mirrors, p, passes = _iterate(kit, bias, l_nm, run_dir)
    lmin = {k: int(kit.device(k)["lmin_nm"]) for k in p}
    switches = {k: mos_size(kit, k, switch_width_nm(p[k], bias.i_a, bias, lmin[k]), lmin[k])
                for k in p}
    sizes = CpCoreSizes(i_ua=float(i_ua), n_mirror=mirrors["nmos"], p_mirror=mirrors["pmos"],
                        n_switch=switches["nmos"], p_switch=switches["pmos"],
                        mim_w_nm=MIM_SIDE_NM, mim_l_nm=MIM_SIDE_NM,
                        predicted_mc_3sigma_pct=predicted_3sigma_pct(kit, p, mirrors, bias.i_a))
    return sizes, render(Context(kit, sizes, p, bias, window_v, l_nm, passes))


def size_and_write(kit: Kit, out_dir: Path, i_ua: float = 100.0, window_v: float | None = None,
                   l_nm: int | None = None) -> tuple[CpCoreSizes, str]:
    """size() with its decks in `out_dir`/sizing, then write_sizing(`out_dir`) only on success."""
    sizes, rep = size(kit, i_ua, window_v, l_nm, run_dir=Path(out_dir) / "sizing")
    write_sizing(out_dir, sizes, rep)
    return sizes, rep


def load_sizing(path: Path) -> CpCoreSizes:
    """Sizes from a sizing.json written by write_sizing."""
    return CpCoreSizes.from_json(json.loads(Path(path).read_text()))


def default_sizes(kit: Kit) -> CpCoreSizes:
    """The sizes `size(kit)` gave at the default inputs, as committed (defaults/cp_core_<kit>.json):
    what sign-off compares a GDS with when no sizing.json is at hand."""
    from glasp.sizing.files import read_defaults

    return CpCoreSizes.from_json(read_defaults("cp_core", kit.name))
