"""DC bench: up and down currents of the pump across the output window at one corner.

OUT is held by an ideal source and swept across [window, supply - window] at the corner's own
supply; once with the up path on, once with the down path on (and, when asked, once idle: both
off). The pump's control pins are driven as the block has them (`control_levels`): UP / DN
active high, UPB / DNB active low; a block with all four gets the complementary drive. IREF is
an ideal current source from VDD with one diode of compliance to VDD (a real source cannot lift
IREF above its supply; the diode is reverse biased at every operating point of a pump).

mismatch_pct  = max over the window of |Iup - Idn| / ((Iup + Idn) / 2) * 100
deviation_pct = max over the window and both currents of |I - i_ua| / i_ua * 100
"""
from __future__ import annotations

from pathlib import Path
from typing import Any

import numpy as np

from glasp.benches.ngspice import (BenchError, corner_of, dut_line, header, probe_vectors,
                                   read_probes, read_wrdata, run_deck, subckt_pins,
                                   sweep_methods, unrefined_points, used_record)
from glasp.kits import Kit

N_STEPS = 60          # sweep intervals: edges and middle are sweep points
PUMP_PINS = ("VDD", "VSS", "IREF", "UPB", "DN", "OUT")   # the pins every pump bench drives
SUPPLY_PINS = ("VDD", "VSS", "IREF", "OUT")
# control pin -> (side it switches, active high)
CONTROLS = {"UP": ("up", True), "UPB": ("up", False), "DN": ("dn", True), "DNB": ("dn", False)}
# A regulated pump's first DC point can come back from ngspice's transient operating point not
# fully converged (seen: SKY130 slow, 102.5 uA at the first point against 99.92 uA when the same
# point is reached from a lower one). Such a sweep starts LEAD points early; they are dropped.
DIODE_MODEL = ".model glasp_compliance d(is=1e-15 cjo=0)"


def compliance_line(node: str, vdd: str = "vdd", tag: str = "") -> str:
    """The diode that keeps a bench current source's node at most one diode above VDD."""
    return f"DCOMP{tag} {node} {vdd} glasp_compliance"


def control_pins(pins: list[str] | tuple[str, ...]) -> list[str]:
    """The pump control pins among `pins` (UP, UPB, DN, DNB), in CONTROLS order."""
    upper = {p.upper() for p in pins}
    return [c for c in CONTROLS if c in upper]


def control_levels(pins: list[str] | tuple[str, ...], supply_v: float, up: bool,
                   dn: bool) -> dict[str, float]:
    """{control pin: level in V} with the up side `up` and the down side `dn` on."""
    on = {"up": up, "dn": dn}
    return {c: (supply_v if on[CONTROLS[c][0]] == CONTROLS[c][1] else 0.0)
            for c in control_pins(pins)}


def control_alters(pins: list[str] | tuple[str, ...], supply_v: float, up: bool,
                   dn: bool) -> list[str]:
    """`alter` lines that set the control sources (V<pin>) to the up/down state."""
    return [f"alter V{c} dc={v:g}" for c, v in control_levels(pins, supply_v, up, dn).items()]


def window_points(supply_v: float, window_v: float) -> dict[str, float]:
    """OUT voltages in V of the window's low edge, middle and high edge: `window_v` V from each
    rail of `supply_v` V."""
    lo, hi = window_v, supply_v - window_v
    return {"lo": round(lo, 9), "mid": round((lo + hi) / 2, 9), "hi": round(hi, 9)}


def dc_deck(kit: Kit, netlist: Path, corner: str, i_ua: float, window_v: float, top: str,
            probes: tuple[str, ...] = (), idle: bool = False, lead: int = 0,
            chained: bool = False) -> str:
    """The DC deck text; writes up.dat and dn.dat (and idle.dat when `idle`): OUT V, i(VOUT),
    the `probes` (node names, e.g. `xdut.n2`), v(VDD), temperature. Each sweep starts `lead`
    steps below the window's low edge and steps up; `chained`: the down sweep, between the
    others, starts `lead` steps above the high edge and steps down to where the idle sweep
    starts (read back in rising order by run_dc), so that each sweep starts at the OUT where
    the one before ended. Measured on the regulated pump at SKY130 typical: 17.6 s against
    56 s unchained (each sweep started from nothing, and the rising down sweep's start below
    the window fell back to the transient operating point twice); its figures moved within
    ngspice's tolerance (1e-5 relative)."""
    c = corner_of(kit, corner)
    pts = window_points(c.supply_v, window_v)
    step = (pts["hi"] - pts["lo"]) / N_STEPS
    pins = subckt_pins(netlist, top)
    ctl = control_pins(pins)
    nodes = {p: p.lower() for p in (*SUPPLY_PINS, *ctl)}
    s = c.supply_v
    lo_v, hi_v = pts["lo"] - lead * step, pts["hi"] + lead * step
    # chained, the down sweep runs back from above the window (its `lead` points lie above the
    # high edge and are dropped; then on past the low edge to where the next sweep starts)
    rising = f"dc VOUT {lo_v:.9g} {pts['hi']:.9g} {step:.9g}"
    sweeps = {"up": rising, "idle": rising,
              "dn": f"dc VOUT {hi_v:.9g} {lo_v:.9g} {-step:.9g}" if chained else rising}
    vecs = " ".join(["i(VOUT)", *(f"v({p})" for p in probes), "v(vdd) v(tmeas)",
                     probe_vectors(kit)])
    states = [("up", True, False), ("dn", False, True)] + ([("idle", False, False)] if idle else [])
    lines = header("DC bench", kit, c, netlist, fast_op=True) + [
        f"VDD vdd 0 {s:g}", "VSS vss 0 0", f"IREF vdd iref {i_ua:g}u", DIODE_MODEL,
        compliance_line("iref"),
        *(f"V{p} {p.lower()} 0 {v:g}" for p, v in control_levels(pins, s, False, False).items()),
        f"VOUT out 0 {pts['mid']:g}", dut_line("DUT", netlist, top, nodes),
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "trace v(out)"]
    for tag, up, dn in states:
        lines += [*control_alters(pins, s, up, dn), sweeps[tag], f"wrdata {tag}.dat {vecs}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_figures(v: np.ndarray, iup: np.ndarray, idn: np.ndarray, at_v: float) -> dict[str, float]:
    """Iup, Idn in uA and the signed mismatch (Iup - Idn)/mean in % at OUT = `at_v` V."""
    k = int(np.argmin(np.abs(v - at_v)))
    if abs(v[k] - at_v) > 1e-6:
        raise BenchError(f"sweep has no point at {at_v} V (nearest {v[k]})")
    up, dn = float(iup[k]), float(idn[k])
    return {"out_v": float(v[k]), "iup_ua": up, "idn_ua": dn,
            "mismatch_signed_pct": 100.0 * (up - dn) / ((up + dn) / 2)}


def window_figures(v: np.ndarray, iup: np.ndarray, idn: np.ndarray,
                   i_ua: float) -> dict[str, Any]:
    """The DC rows over a sweep (OUT `v` in V, currents in uA): mismatch_pct the largest
    |Iup - Idn| / mean (%) and its OUT (mismatch_at_v), deviation_pct the largest |I - i_ua| /
    i_ua of either current (%) and its OUT, the least and greatest of each current (uA), and
    the signed mismatch along the sweep (mismatch_signed_pct, %)."""
    v, iup, idn = np.asarray(v), np.asarray(iup), np.asarray(idn)
    mm = 100.0 * (iup - idn) / ((iup + idn) / 2)
    dev = 100.0 * np.maximum(np.abs(iup - i_ua), np.abs(idn - i_ua)) / i_ua
    k_mm, k_dev = int(np.argmax(np.abs(mm))), int(np.argmax(dev))
    return {"mismatch_pct": float(abs(mm[k_mm])), "mismatch_at_v": float(v[k_mm]),
            "deviation_pct": float(dev[k_dev]), "deviation_at_v": float(v[k_dev]),
            "iup_min_ua": float(iup.min()), "iup_max_ua": float(iup.max()),
            "idn_min_ua": float(idn.min()), "idn_max_ua": float(idn.max()),
            "mismatch_signed_pct": mm.tolist()}


def _dropped(d: dict[str, np.ndarray], lead: int) -> dict[str, np.ndarray]:
    """A sweep's columns without its first `lead` points."""
    return {k: col[lead:] for k, col in d.items()}


def _rising(d: dict[str, np.ndarray], lead: int) -> dict[str, np.ndarray]:
    """The down sweep's columns (run from `lead` steps above the window's high edge down to
    `lead` steps below its low edge) without its first `lead` points and its last `lead`
    points, in rising OUT order, as the other sweeps'."""
    return {k: col[lead:len(col) - lead][::-1] for k, col in d.items()}


SWEEPS = ("up", "dn", "idle")      # the DC deck's sweeps, in the deck's order


def kept_fallbacks(log: str, swept: list[np.ndarray], lead: int, chained: bool,
                   where: str) -> dict[str, list[list[Any]]]:
    """{sweep (SWEEPS, in the deck's order): [[OUT, method], ...]} of the points a DC deck's
    reader keeps that ngspice solved with more than Newton, each placed by its trace line in the
    deck's log (`swept`: each sweep's OUT as its data holds them;
    glasp.benches.ngspice.sweep_methods). Kept: all but the `lead` points at a sweep's start
    and, `chained`, the down sweep's last `lead` too (run_dc; the Monte Carlo's up and down
    sweeps alike). BenchError when the log cannot be placed or a kept point came from the
    transient operating point (glasp.benches.ngspice.unrefined_points)."""
    methods = sweep_methods(log, swept)
    if len(swept) > len(SWEEPS):
        raise BenchError(f"{where}: {len(swept)} sweeps, a DC deck has at most {len(SWEEPS)}")
    out = {}
    for k, (name, m, vals) in enumerate(zip(SWEEPS, methods, swept)):
        stop = len(m) - lead if chained and k == 1 else len(m)
        out[name] = unrefined_points(m, vals, slice(lead, stop), f"{where} ({name})")
    return out


def kinks(r: dict[str, Any], rel: float) -> list[str]:
    """Points of a DC result's up and down sweeps (`iup_ua`, `idn_ua` over `out_v`) off the line
    through their neighbours by more than `rel` of the target current (each end point off the
    line through the next two); [] when smooth."""
    i0 = float(r["i_target_ua"])
    out = []
    for key in ("iup_ua", "idn_ua"):
        i = np.asarray(r[key], dtype=float)
        line = np.concatenate([[2 * i[1] - i[2]], (i[:-2] + i[2:]) / 2, [2 * i[-2] - i[-3]]])
        for k in np.nonzero(~(np.abs(i - line) <= rel * i0))[0]:
            out.append(f"{key} at {r['out_v'][k]:.3f} V: {i[k]:.3f} uA against "
                       f"{line[k]:.3f} uA from its neighbours")
    return out


def check_smooth(r: dict[str, Any], rel: float) -> dict[str, Any]:
    """`r` (a DC result) when every point of its up and down sweeps lies within `rel` of the
    target current of the line through its neighbours (kinks), else BenchError: a point that
    stands out is no result (an unrefined operating point, or a jump to another state)."""
    bad = kinks(r, rel)
    if bad:
        raise BenchError("DC sweep not converged: " + "; ".join(bad[:4]))
    return r


def run_dc(kit: Kit, netlist: Path, corner: str, run_dir: Path, *, top: str,
           i_ua: float = 100.0, window_v: float | None = None, probes: tuple[str, ...] = (),
           idle: bool = False, lead: int = 0, chained: bool = False) -> dict[str, Any]:
    """Run the DC bench on `netlist` (.subckt `top`) at `corner`; figures in % and uA.

    IREF is `i_ua` uA; OUT sweeps `window_v` V (default the kit's) from either rail.
    Returns flat records of what was used (kit, corner, sections, supply_v, temp_c, and the
    supply and temperature ngspice reported), mismatch_pct, deviation_pct, the sweep and the
    figures at the window's edges and middle (`points`). With `probes` (node names) the
    voltages of those nodes along each sweep come back under `probe_up`, `probe_dn` (and
    `probe_idle`, with `idle`: a third sweep with both sides off, whose OUT current is
    `iidle_ua`); `lead` extra points below the window start each sweep and are dropped
    (`chained`, dc_deck: the down sweep's above the window, and it runs on `lead` points
    below it, dropped too). Each point is placed in the log by its trace line: a kept point
    that came from ngspice's transient operating point is a BenchError, and the kept points
    that needed gmin or source stepping are listed under `fallbacks` (kept_fallbacks).
    """
    c = corner_of(kit, corner)
    window_v = kit.window_v if window_v is None else float(window_v)
    run_dir = Path(run_dir)
    outs = ["up.dat", "dn.dat"] + (["idle.dat"] if idle else [])
    log = run_deck(kit, dc_deck(kit, netlist, corner, i_ua, window_v, top, probes, idle, lead,
                                chained), run_dir, "dc", outs)
    raw = [read_wrdata(run_dir / f) for f in outs]
    fallbacks = kept_fallbacks(log.read_text(errors="replace"), [d["v-sweep"] for d in raw],
                               lead, chained, str(log))
    up = _dropped(raw[0], lead)
    dn = (_rising if chained else _dropped)(raw[1], lead)
    v = up["v-sweep"]
    if len(v) != N_STEPS + 1 or not np.allclose(v, dn["v-sweep"]):
        raise BenchError(f"DC sweep has {len(v)} points, expected {N_STEPS + 1}")
    iup = up["i(vout)"] * 1e6           # current into the held OUT node: up is positive
    idn = -dn["i(vout)"] * 1e6          # current drawn from OUT: down is positive
    pts = {name: point_figures(v, iup, idn, at) for name, at in
           window_points(c.supply_v, window_v).items()}
    res = used_record(kit, c, netlist)
    res.update({
        "bench": "dc", "i_target_ua": i_ua, "window_v": window_v,
        "sim_supply_v": float(up["v(vdd)"][0]), "sim_temp_c": float(up["v(tmeas)"][0]),
        "sim_section_probe": read_probes(kit, up),
        "window_lo_v": pts["lo"]["out_v"], "window_hi_v": pts["hi"]["out_v"],
        **window_figures(v, iup, idn, i_ua),
        "out_v": v.tolist(), "iup_ua": iup.tolist(), "idn_ua": idn.tolist(), "points": pts,
        "fallbacks": fallbacks,
    })
    if probes or idle:
        sweeps = {"up": up, "dn": dn}
        if idle:
            sweeps["idle"] = _dropped(raw[2], lead)
            if not np.allclose(sweeps["idle"]["v-sweep"], v):
                raise BenchError("DC idle sweep does not match the up sweep")
            res["iidle_ua"] = (sweeps["idle"]["i(vout)"] * 1e6).tolist()
        for tag, d in sweeps.items():
            res[f"probe_{tag}"] = {p: d[f"v({p})".lower()].tolist() for p in probes}
    return res
