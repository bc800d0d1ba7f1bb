"""cp's circuit: the pump, its replica and reference, the shared bias and one amplifier a role.

Main branch: PMOS source MP1 (gate VBP) feeds PS; MP2 (gate UPB) steers it into OUT, MP2B (gate
UP) into the idle node n2. NMOS sink MN1 (gate VBN) draws NS; MN2 (gate DN) from OUT, MN2B (gate
DNB) from n2. Neither source ever switches off.
Replica: MP1R (gate VBP) - Mp3 (MP3, gate VSS, always on) - n3 - Mn3 (MN3, gate VDD, always on)
- MN1R (gate VBN). A1 (INP n3, INN OUT) drives VBP, so that n3 = OUT: the replica PMOS then
carries the replica NMOS's current at the main devices' own VDS, and Iup = Idn whatever OUT is.
Reference: IREF enters the pin over MNRS (gate VDD, the sink switch's twin) into MNR (gate VBN).
A3 (INP IREF, INN OUT) drives VBN so that the pin sits at OUT: MNR carries IREF at the sink's
own VDS, so Idn = IREF across the window.
A2 (INP n2, INN OUT; its output stage inverts) holds the idle node at OUT and carries the
steered current: with one side on, the other side's current goes through n2.

Amplifiers (amp_devices): a rail-to-rail folded cascode each, devices prefixed by the role
(A1_, A2_, A3_). The NMOS pair MN1/MN2 (tail MTN) folds into the PMOS sources MS1/MS2, the PMOS
pair MP1/MP2 (tail MTP) into the NMOS cascode mirror MK1/MK2 over MM1/MM2 (gates on XL); the
PMOS cascodes MC1/MC2 join the two. The output rises with INP.
- A1 and A3: the PMOS pair's drains reach the mirror through the clamp's cascodes MLP (gate
  VSS, always on) and MLN (gate VL): when OUT falls below VL, MLN starves the INN side, so the
  loop holds n3 (A1) and the IREF pin (A3) at about VL instead of following OUT to the rail
  (below the window the replica and the reference then sit at the same drain voltage, and
  neither loop drives its gate to a rail: the floor rows).
- A2: the output branch is split by the NMOS diode MBT (its gate-source drop between GP and
  GN) into the gates of the output devices MOP (PMOS, from VDD) and MON (NMOS, to VSS): class
  AB, a small quiescent current through both and either one carrying the steered current;
  Miller capacitors A2_CCP (GP to n2) and A2_CCN (GN to n2).
Shared bias (BIAS): the weak PMOS MPW (gate VSS, always on) into the NMOS diode MBN (VBNB: the
tails MTN and the PMOS cascodes' gates); MBN2 into the PMOS diode MBP (VBPB: the PMOS sources
and tails); MBC into the diode MBC1 over the triode device MBC2 (VBNC: the NMOS cascodes'
gates; VL, MBC2's drop, the clamp's gate). Outside every regulation loop. Start-up assist
(STARTUP): diode stacks from the IREF pin to VBN and from VBP to n3, off in operation.
Compensation: CM1 from VBP to n3 (A1), CM3 from VBN to the IREF pin (A3); A2's own pair.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path
from typing import Any

from glasp.circuit import Circuit, Device, subckt
from glasp.devices.place import Matched, dummy_devices
from glasp.devices.stack import Tier
from glasp.kits import Kit
from glasp.sizing import SizingError
from glasp.sizing.cp import CpSizes

NAME = "cp"
PINS = ("VDD", "VSS", "IREF", "UP", "UPB", "DN", "DNB", "OUT")
LAYOUT = True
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
)
BIAS = (
    ("MPW", "pmos", "VBNB", "VSS", "VDD"), ("MBN", "nmos", "VBNB", "VBNB", "VSS"),
    ("MBN2", "nmos", "VBPB", "VBNB", "VSS"), ("MBP", "pmos", "VBPB", "VBPB", "VDD"),
    ("MBC", "pmos", "VBNC", "VBPB", "VDD"), ("MBC1", "nmos", "VBNC", "VBNC", "VL"),
    ("MBC2", "nmos", "VL", "VBNC", "VSS"),
)
# Start-up assist: two diode-connected NMOS in series from the IREF pin to VBN, and from VBP to
# n3. Each stack conducts only across about two thresholds (with body effect): after the supply
# ramp, while VBN is still low and the IREF pin sits at its source's compliance, the first
# carries the reference current straight into VBN's gates; while VBP is still high and n3 low,
# the second pulls VBP down. In the window (and outside it, where the clamps hold n3 and the
# pin) neither stack sees more than about half that voltage: off.
STARTUP = (
    ("MSU1", "nmos", "IREF", "IREF", "SU"), ("MSU2", "nmos", "SU", "SU", "VBN"),
    ("MSV1", "nmos", "VBP", "VBP", "SV"), ("MSV2", "nmos", "SV", "SV", "N3"),
)
# amplifier -> its pins' nets
AMPS = {
    "A1": {"INP": "N3", "INN": "OUT", "OUT": "VBP"},
    "A2": {"INP": "N2", "INN": "OUT", "OUT": "N2"},
    "A3": {"INP": "IREF", "INN": "OUT", "OUT": "VBN"},
}
CLAMPED = ("A1", "A3")       # the roles with the low-side input clamp
# the folded cascode of every role: name, type, d, g, s; "@" is the role's prefix, INP, INN,
# OUT the role's nets (AMPS); GP/GN: where the output branch meets the output (one net, OUT,
# except in A2)
FOLDED = (
    ("MN1", "nmos", "@FTL", "INP", "@TN"), ("MN2", "nmos", "@FTR", "INN", "@TN"),
    ("MTN", "nmos", "@TN", "VBNB", "VSS"),
    ("MP1", "pmos", "@PL", "INP", "@TP"), ("MP2", "pmos", "@PR", "INN", "@TP"),
    ("MTP", "pmos", "@TP", "VBPB", "VDD"),
    ("MS1", "pmos", "@FTL", "VBPB", "VDD"), ("MS2", "pmos", "@FTR", "VBPB", "VDD"),
    ("MC1", "pmos", "@XL", "VBNB", "@FTL"), ("MC2", "pmos", "GP", "VBNB", "@FTR"),
    ("MK1", "nmos", "@XL", "VBNC", "@FBL"), ("MK2", "nmos", "GN", "VBNC", "@FBR"),
    ("MM1", "nmos", "@FBL", "@XL", "VSS"), ("MM2", "nmos", "@FBR", "@XL", "VSS"),
)
CLAMP = (("MLP", "pmos", "@FBL", "VSS", "@PL"), ("MLN", "pmos", "@FBR", "VL", "@PR"))
A2_OUT = (("MBT", "nmos", "@GP", "@GP", "@GN"), ("MOP", "pmos", "N2", "@GP", "VDD"),
          ("MON", "nmos", "N2", "@GN", "VSS"))
MIMS = (("CM1", "VBP", "N3"), ("CM3", "VBN", "IREF"), ("A2_CCP", "A2_GP", "N2"),
        ("A2_CCN", "A2_GN", "N2"))
# the regulated node of each loop amplifier (step bench: it follows a step of OUT through that
# amplifier's loop; A2's is the idle node, a unity-gain follower's output)
REGULATED = {"A1": "N3", "A2": "N2", "A3": "IREF"}
BREAK_PINS = ("LA", "LG")


def amp_nets(role: str) -> tuple[tuple[str, str, str, str, str], ...]:
    """(name, type, d, g, s) of every device of amplifier `role`, names and internal nets
    prefixed by the role."""
    pins = AMPS[role]
    pre = f"{role}_"
    out = pins["OUT"]
    join = {"GP": f"{pre}GP", "GN": f"{pre}GN"} if role == "A2" else {"GP": out, "GN": out}
    rows = list(FOLDED)
    if role in CLAMPED:
        rows += CLAMP
    else:                                    # the PMOS pair's drains straight on the mirror
        rows = [(n, t, {"@PL": "@FBL", "@PR": "@FBR"}.get(d, d), g, s) for n, t, d, g, s in rows]
    if role == "A2":
        rows += A2_OUT

    def net(x: str) -> str:
        if x.startswith("@"):
            return pre + x[1:]
        return pins.get(x, join.get(x, x))

    return tuple((pre + n, t, net(d), net(g), net(s)) for n, t, d, g, s in rows)


def device_nets() -> tuple[tuple[str, str, str, str, str], ...]:
    """(name, type, d, g, s) of every MOS of cp: the pump, the bias, the three amplifiers."""
    return NETS + BIAS + STARTUP + tuple(r for a in AMPS for r in amp_nets(a))


# ---------------------------------------------------------------- sizing


def check_inputs(kit: Kit, inp: Any) -> None:
    """SizingError for a pump current (uA) or window (V) that cannot be sized; cp takes no
    forced length."""
    from glasp.sizing.cp_core import check_inputs as pump_inputs

    if inp.l_nm is not None:
        raise SizingError("cp takes no forced length (its lengths follow from the Monte Carlo "
                          "target)")
    pump_inputs(kit, inp.i_ua, inp.window_v, None)


# The sizing brackets each compensation capacitor at glasp.sizing.cp.PM_CORNER over the
# window's three points (the loop bench's own), the worst of them (mid-window for A1 and A3,
# where both pairs conduct and their Gm is highest). The flow's loop bench then checks all
# three at every corner.
SIZING_POINTS = ("lo", "mid", "hi")


def loop_pm(kit: Kit, circ: Circuit, amp: str, run_dir: Path, window_v: float,
            i_ua: float, corner: str = "typical") -> float:
    """The worst phase margin (deg) over SIZING_POINTS of `amp`'s loop in `circ` (schematic);
    A3's with the reference's capacitance on IREF (spec/cp.yaml `conditions: iref_cap_pf`),
    the worse of the two the loop bench runs (measured: 15-20 deg less than without)."""
    from glasp.benches.pump import run_loop
    from glasp.crosscheck import conditions

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    net = run_dir / f"{NAME}_{amp.lower()}_break.spice"
    net.write_text(subckt(kit, broken(circ, amp), "sim"))
    whole = run_dir / f"{NAME}.spice"
    whole.write_text(subckt(kit, circ, "sim"))
    cap = conditions(NAME)["iref_cap_pf"] if amp == "A3" else None
    r = run_loop(kit, net, corner, run_dir, top=NAME, amp=amp, i_ua=i_ua, window_v=window_v,
                 points=SIZING_POINTS, prime=(whole, AMPS[amp]["OUT"]), iref_cap_pf=cap)
    if r["pm_deg"] is None:
        return -180.0
    return float(r["pm_deg"])


BIAS_TOP = f"{NAME}_bias"


def bias_op(kit: Kit, devs: dict[str, Any], run_dir: Path) -> dict[str, float]:
    """The bias branch alone (BIAS at `devs`) at typical: the unit current I_B (uA, MPW's) and
    VL (V), from one operating point."""
    from glasp.benches.ngspice import corner_of, header, read_wrdata, run_deck

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ds = tuple(Device(n, t, {"d": d, "g": g, "s": s, "b": "VSS" if t == "nmos" else "VDD"},
                      devs[n].w_nm, devs[n].l_nm, devs[n].nf, devs[n].m)
               for n, t, d, g, s in BIAS)
    # MPW's drain reaches VBNB over the ammeter VM (pin WX): its current is I_B
    ds = tuple(replace(d, nets={**d.nets, "d": "WX"}) if d.name == "MPW" else d for d in ds)
    net = run_dir / f"{BIAS_TOP}.spice"
    net.write_text(subckt(kit, Circuit(BIAS_TOP, ("VDD", "VSS", "WX", "VBNB", "VL"), ds), "sim"))
    c = corner_of(kit, "typical")
    lines = header("bias branch", kit, c, net) + [
        f"VDD vdd 0 {c.supply_v:g}", "VSS vss 0 0", "VM wx vbnb 0",
        f"XB vdd vss wx vbnb vl {BIAS_TOP}", ".control", "set wr_singlescale",
        "set wr_vecnames", "op",
        "wrdata bias.dat i(VM) v(vl)", ".endc", ".end"]
    run_deck(kit, "\n".join(lines), run_dir, "bias", ["bias.dat"])
    d = read_wrdata(run_dir / "bias.dat")
    return {"ib_ua": float(d["i(vm)"][0]) * 1e6, "vl_v": float(d["v(vl)"][0])}


def size(kit: Kit, inp: Any, run_dir: Path) -> tuple[CpSizes, str]:
    """Sizes at the run's pump current and window, and the sizing report (glasp.sizing.cp)."""
    from glasp.sizing import cp as sizing

    run_dir = Path(run_dir)
    count = iter(range(10 ** 6))
    sz, info = sizing.size(
        kit, inp.i_ua, inp.window_v, lambda s: schematic(kit, s),
        lambda c, a, d: loop_pm(kit, c, a, d, inp.window_v, inp.i_ua, sizing.PM_CORNER),
        lambda devs: bias_op(kit, devs, run_dir / f"bias_{next(count):02d}"), run_dir)
    return sz, sizing.report(kit, sz, info)


def default_sizes(kit: Kit) -> CpSizes:
    """The sizes size() gave at the default inputs, as committed (defaults/cp_<kit>.json)."""
    from glasp.sizing.files import read_defaults

    return load_sizes(read_defaults(NAME, kit.name))


def load_sizes(d: dict[str, Any]) -> CpSizes:
    """Sizes from the dict of a sizing.json (CpSizes.to_json)."""
    return CpSizes.from_json(d)


# ---------------------------------------------------------------- schematic


# ---------------------------------------------------------------- tiers (the layout's rows)
# Five tiers stacked bottom up (glasp.devices.stack; glasp.cells.cp.layout draws them), each a
# two-row block, facing rows of one kind: the pump's own devices (the mirrors as matched arrays,
# main beside replica, with the switches and the dummies Mn3/Mp3 beside them so that the
# switched nodes stay short; NMOS below, PMOS above), then A1 (PMOS below), A2 (NMOS below),
# A3 (PMOS below) each with its matched pairs (both input pairs, the NMOS mirror, the PMOS
# sources) and its Miller capacitors, and the bias with the start-up assist on top. The matched
# arrays' end dummies are devices of the circuit (`schematic` adds them).
AMP_CAPS = {"A1": ("CM1",), "A2": ("A2_CCP", "A2_CCN"), "A3": ("CM3",)}
CORE_PATTERN = "AABBBBAA"


def amp_rows(role: str) -> tuple[tuple[Any, ...], tuple[Any, ...]]:
    """(NMOS row, PMOS row) of amplifier `role`: its matched pairs as arrays."""
    p = f"{role}_"
    n = [Matched(p + "MN1", p + "MN2"), p + "MTN", Matched(p + "MM1", p + "MM2"), p + "MK1",
         p + "MK2"]
    pp = [Matched(p + "MP1", p + "MP2"), p + "MTP", Matched(p + "MS1", p + "MS2"), p + "MC1",
          p + "MC2"]
    if role in CLAMPED:
        pp += [p + "MLP", p + "MLN"]
    if role == "A2":
        n += [p + "MBT", p + "MON"]
        pp += [p + "MOP"]
    return tuple(n), tuple(pp)


def tiers() -> tuple[Tier, ...]:
    """The layout's tiers, bottom up (see above)."""
    # the mirrors in two-finger units, sources at the array's ends: the end dummies sit wholly
    # on the rail (an end on a drain would hang a dummy's junction on the switched node)
    core = (Tier("core", ((Matched("MN1", "MN1R", CORE_PATTERN), "MNR", "MN2", "MN2B", "MN3",
                           "MNRS"),
                          (Matched("MP1", "MP1R", CORE_PATTERN), "MP2", "MP2B", "MP3"))),)
    amps = []
    for k, role in enumerate(AMPS):
        n, p = amp_rows(role)
        amps.append(Tier(role, (p, n) if k % 2 == 0 else (n, p), AMP_CAPS[role]))
    bias = Tier("bias", (tuple(n for n, t, *_ in BIAS + STARTUP if t == "nmos"),
                         tuple(n for n, t, *_ in BIAS + STARTUP if t == "pmos")))
    return core + tuple(amps) + (bias,)


def matched_rows() -> tuple[tuple[Any, ...], tuple[Any, ...]]:
    """Every tier's row entries in one row (for dummy_devices)."""
    return tuple(e for t in tiers() for r in t.rows for e in r), ()


def schematic(kit: Kit, sz: CpSizes) -> Circuit:
    """The cp circuit at sizes `sz` (the kit only picks device models), with the end dummies of
    the layout's matched arrays (each a device: gate, source and bulk on its rail, drain on the
    array's end region)."""
    devs = []
    for n, t, d, g, s in device_nets():
        if n not in sz.devs:
            raise SizingError(f"no size for {n}")
        m = sz.devs[n]
        b = "VSS" if t == "nmos" else "VDD"
        devs.append(Device(n, t, {"d": d, "g": g, "s": s, "b": b}, m.w_nm, m.l_nm, m.nf, m.m))
    mos = tuple(devs)
    for n, p, q in MIMS:
        side = sz.caps[n]
        devs.append(Device(n, "mim", {"p": p, "n": q}, side, side))
    return Circuit(NAME, PINS, tuple(devs) + dummy_devices(mos, matched_rows()))


def broken(circ: Circuit, amp: str) -> Circuit:
    """`circ` with `amp`'s output net cut: the amplifier's own devices keep it as pin LA (its
    output stage and output capacitor), except their gate terminals on it, which go to pin LG
    (the driven side) with every other device (the gates it drives, its Miller capacitor, the
    loads). A1 and A3 have no gate of their own on their output; A2, a unity-gain follower,
    has its INP pair's gates there: on LA they would keep its loop closed."""
    net = AMPS[amp]["OUT"]
    pre = f"{amp}_"

    def cut(d: Device) -> Device:
        own = d.name.startswith(pre)
        return replace(d, nets={k: ("LA" if own and k != "g" else "LG") if v == net else v
                                for k, v in d.nets.items()})

    return replace(circ, pins=circ.pins + BREAK_PINS, devices=tuple(cut(d) for d in circ.devices))


# ---------------------------------------------------------------- area
# The area model's plan (glasp.sizing.area) is what is drawn: the tiers of `tiers()` stacked
# bottom up with the spine on the left (glasp.devices.stack; glasp.cells.cp.layout). Each tier
# is a two-row block of its own: its rows (its matched pairs as arrays, with their end
# dummies), its MIMs (over its devices or beside them, as the placer puts them) and as pins the
# nets that leave it (glasp.devices.stack.sub_circuit).


def area_plan(kit: Kit, sizes: CpSizes) -> Any:
    """The Plan (glasp.sizing.area) of cp at `sizes`: its tiers, stacked."""
    from glasp.devices.stack import sub_circuit, tier_devices
    from glasp.sizing.area import Plan, plan_from_rows

    circ = schematic(kit, sizes)
    plans = []
    for t in tiers():
        sub = sub_circuit(circ, t.entries(), circ.pins, name=t.name)
        plans.append((t.name, plan_from_rows(t.name, tier_devices(circ, t.entries()), t.rows,
                                             pins=sub.pins)))
    return Plan(NAME, (), ((), ()), blocks=tuple(plans), pins=circ.pins, stack=True)


def area_estimate(kit: Kit, sizes: CpSizes) -> dict[str, Any]:
    """Area (um2) of cp at `sizes`: the area model's footprint (glasp.sizing.area, factors
    measured on the drawn blocks, cp among them) of area_plan, each tier's estimate under
    `blocks`; `by_part_um2` each tier's box, the spine and the fill the stack adds (the tiers
    narrower than the widest, the gaps between their boxes): they add up to the area."""
    from glasp.sizing.area import estimate

    est = estimate(kit, area_plan(kit, sizes))
    st = est["inputs"]["stack"]
    spine = st["spine_w_um"] * st["box_um"][1]
    by = {k: est["blocks"][k]["area_um2"] for k in est["tiers"]}
    by["spine"] = round(spine, 1)
    by["stack_fill"] = round(est["area_um2"] - sum(by.values()), 1)
    est["by_part_um2"] = by
    return est
