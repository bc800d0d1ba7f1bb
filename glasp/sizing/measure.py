"""Square-law device parameters measured from an ngspice operating point of the kit's own devices.

One deck a call, typical corner. Per MOS type it holds:
- two diode-connected mirror devices (W, L) at I and I/2: the square-law fit through both gives
  Vth and uCox (k' = uCox in A/V^2);
- two copies of the mirror device at the diode's gate voltage, drain at two voltages: lambda;
- two minimum-L switch diodes (I, I/2) for the switch Vth, and one minimum-L switch biased on as
  in the pump (gate at the rail, source at the mirror's overdrive from its rail, drain a switch
  drop further) for the triode uCox at that bias (body effect included).
Currents are read from the sources; no device-internal names are used.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from glasp.benches.ngspice import BenchError, header, read_wrdata, run_deck
from glasp.circuit import Device, device_line
from glasp.kits import Kit
from glasp.sizing.types import MosSize


@dataclass(frozen=True)
class MosParams:
    """Measured square-law parameters of one MOS type; SI units (A/V^2, V, 1/V)."""

    kind: str
    w_nm: int
    l_nm: int
    kp: float           # uCox of the mirror device (saturation fit)
    vth: float          # |Vth| of the mirror device
    lam: float          # channel-length modulation of the mirror device
    vgs: float          # |VGS| of the mirror diode at the design current
    sw_vth: float       # |Vth| of the minimum-L switch (diode fit)
    sw_kp: float        # triode uCox of the minimum-L switch at its on-bias
    sw_w_nm: int        # width of the switch test device


@dataclass(frozen=True)
class Bias:
    """What the measurement deck biases: current (A), supply (V), overdrive and switch drop (V),
    and the output window from either rail (V; lambda is measured at its high edge)."""

    i_a: float
    supply_v: float
    vov: float
    vsw: float
    window_v: float


def _mos(kit: Kit, name: str, kind: str, d: str, g: str, s: str, b: str, sz: MosSize) -> str:
    nets = {"d": d, "g": g, "s": s, "b": b}
    return device_line(kit, Device(name, kind, nets, sz.w_nm, sz.l_nm, sz.nf, sz.m), "sim")


def _type_lines(kit: Kit, kind: str, mirror: MosSize, sw: MosSize, bias: Bias) -> list[str]:
    """Test devices of one MOS type; node names carry the type letter t (n or p)."""
    t = kind[0]
    s = bias.supply_v
    rail, body = ("0", "0") if t == "n" else ("vdd", "vdd")

    def src(name: str, node: str, i_a: float) -> str:
        # NMOS diodes are fed from ground into the drain; PMOS diodes drained to ground.
        return f"I{name} 0 {node} {i_a:.9g}" if t == "n" else f"I{name} {node} 0 {i_a:.9g}"

    def at(v_from_rail: float) -> float:
        return v_from_rail if t == "n" else s - v_from_rail

    lines = []
    for tag, i_a, sz in (("a", bias.i_a, mirror), ("b", bias.i_a / 2, mirror),
                         ("sa", bias.i_a, sw), ("sb", bias.i_a / 2, sw)):
        node = f"g{t}{tag}"
        lines += [src(f"{t}{tag}", node, i_a),
                  _mos(kit, f"{t}{tag}", kind, node, node, rail, body, sz)]
    for tag, vds in (("l1", s / 2), ("l2", s - bias.window_v)):
        lines += [f"V{t}{tag} d{t}{tag} 0 {at(vds):.9g}",
                  _mos(kit, f"{t}{tag}", kind, f"d{t}{tag}", f"g{t}a", rail, body, mirror)]
    on_gate = s if t == "n" else 0.0
    lines += [f"V{t}swg g{t}sw 0 {on_gate:.9g}", f"V{t}sws s{t}sw 0 {at(bias.vov):.9g}",
              f"V{t}swd d{t}sw 0 {at(bias.vov + bias.vsw):.9g}",
              _mos(kit, f"{t}sw", kind, f"d{t}sw", f"g{t}sw", f"s{t}sw", body, sw)]
    return lines


def measure_deck(kit: Kit, mirrors: dict[str, MosSize], switches: dict[str, MosSize],
                 bias: Bias) -> str:
    """Deck text; mirror and minimum-L switch test sizes per type (nmos, pmos); writes op.dat."""
    c = kit.corners["typical"]
    lines = header("sizing op", kit, c, None)
    lines += [f"VDD vdd 0 {bias.supply_v:g}"]
    vecs = ["v(tmeas)"]
    for kind in ("nmos", "pmos"):
        t = kind[0]
        lines += _type_lines(kit, kind, mirrors[kind], switches[kind], bias)
        vecs += [f"v(g{t}a)", f"v(g{t}b)", f"v(g{t}sa)", f"v(g{t}sb)", f"i(V{t}l1)", f"i(V{t}l2)",
                 f"i(V{t}swd)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
              f"wrdata op.dat {' '.join(vecs)}", ".endc", ".end", ""]
    return "\n".join(lines)


def _fit(i_a: float, vgs_a: float, i_b: float, vgs_b: float,
         w_over_l: float) -> tuple[float, float]:
    """Square-law fit through two saturated diode points: (uCox A/V^2, Vth V)."""
    ra, rb = math.sqrt(i_a), math.sqrt(i_b)
    vth = (vgs_b * ra - vgs_a * rb) / (ra - rb)
    kp = 2 * i_a / (w_over_l * (vgs_a - vth) ** 2)
    return kp, vth


def measure(kit: Kit, mirrors: dict[str, MosSize], switches: dict[str, MosSize], bias: Bias,
            run_dir: Path) -> dict[str, MosParams]:
    """Run the deck in `run_dir` and fit; returns MosParams for `nmos` and `pmos`."""
    run_deck(kit, measure_deck(kit, mirrors, switches, bias), run_dir, "op", ["op.dat"])
    d = {k: float(v[0]) for k, v in read_wrdata(run_dir / "op.dat").items()}
    s = bias.supply_v
    out = {}
    for kind in ("nmos", "pmos"):
        t = kind[0]
        w_nm, l_nm = mirrors[kind].w_nm, mirrors[kind].l_nm
        sw_w_nm, lmin = switches[kind].w_nm, switches[kind].l_nm
        mag = (lambda v: v) if t == "n" else (lambda v: s - v)
        vgs = {tag: mag(d[f"v(g{t}{tag})"]) for tag in ("a", "b", "sa", "sb")}
        kp, vth = _fit(bias.i_a, vgs["a"], bias.i_a / 2, vgs["b"], w_nm / l_nm)
        _, sw_vth = _fit(bias.i_a, vgs["sa"], bias.i_a / 2, vgs["sb"], sw_w_nm / lmin)
        i1, i2 = abs(d[f"i(v{t}l1)"]), abs(d[f"i(v{t}l2)"])
        v1, v2 = s / 2, s - bias.window_v
        r = i2 / i1
        lam = (r - 1) / (v2 - r * v1)
        i_sw = abs(d[f"i(v{t}swd)"])
        vgs_on = s - bias.vov
        ov = vgs_on - sw_vth - bias.vsw / 2
        if ov <= 0 or vgs["a"] <= vth:
            raise BenchError(f"{kind}: switch or mirror not on (switch Vgs-Vth {ov:.3f} V, "
                             f"mirror {vgs['a'] - vth:.3f} V)")
        sw_kp = i_sw / ((sw_w_nm / lmin) * ov * bias.vsw)
        out[kind] = MosParams(kind, w_nm, l_nm, kp, vth, lam, vgs["a"], sw_vth, sw_kp, sw_w_nm)
    return out
