"""cp's planted faults (the fixed list, every run; each a copy of the good schematic made here,
never a switch in the product): the layout faults wait for the layout (glasp.faults).

- A1's n3 input tied to VBN (feedback opened): the mismatch row fails (DC bench);
- the sink MN1 doubled in width: the deviation row fails (DC bench);
- UP and UPB exchanged: the DC bench's switch-sense check fails;
- A2's input tied to VBN: the idle-node row fails (DC bench);
- A2's output stage limited to its quiescent current, its push device (MOP) or its pull device
  (MON) removed: the fixed charge per pulse (charge bench, mid-window) or the idle step (pulse
  bench) moves past its row (without the push device the long up pulse drains the idle node
  and the charge moves; without the pull device the down pulse lifts it and A2 cannot pull it
  back, which the idle step sees while the charge at OUT barely moves: 1-5 fC, measured).
Each runs at typical beside the good cell, and the named gate must fail on it alone while the
good cell passes it in the same run.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path
from typing import Any

from glasp.cells.cp.benches import (CHARGE_SLOT_NS, CHARGE_TMAX_NS, CHARGE_WIDTHS_NS, LEAD,
                                    PROBES, dc_figures)
from glasp.cells.cp.cell import AMPS, NAME, schematic
from glasp.circuit import Circuit, subckt
from glasp.kits import Kit
from glasp.sizing.cp import CpSizes

TIE_NET = "VBN"      # a fixed voltage inside the window's common-mode range (the sink bias)
# A1's n3 input goes to VSS instead: tied to VBN, A1's output flips from rail to rail as OUT
# crosses VBN mid-window, where the faulty cell's DC operating point fell back to ngspice's
# transient operating point at 0.76 V on SKY130 typical once the arrays' end dummies were in
# the circuit (an undecided bench, never a caught fault); at VSS it holds VBP at a rail over
# the whole window, every point from Newton, on both kits (mismatch 155 % SKY130, 154 % SG13G2)
A1_TIE_NET = "VSS"
Q_POINT = "mid"      # where the charge bench measures the output-stage faults


def tied_input(circ: Circuit, amp: str, pin: str = "INP", tie: str = TIE_NET) -> Circuit:
    """`circ` with amplifier `amp`'s input `pin` (its net on both input pairs' gates) tied to
    net `tie`: the amplifier no longer sees that node."""
    net = AMPS[amp][pin]
    pairs = {f"{amp}_MN1", f"{amp}_MP1"} if pin == "INP" else {f"{amp}_MN2", f"{amp}_MP2"}
    return replace(circ, devices=tuple(
        replace(d, nets={**d.nets, "g": tie}) if d.name in pairs and d.nets["g"] == net
        else d for d in circ.devices))


def widened(circ: Circuit, name: str, factor: float) -> Circuit:
    """`circ` with device `name` `factor` x as wide (same fingers scaled)."""
    return replace(circ, devices=tuple(
        replace(d, w_nm=int(round(d.w_nm * factor))) if d.name == name else d
        for d in circ.devices))


def swapped_controls(circ: Circuit, a: str = "UP", b: str = "UPB") -> Circuit:
    """`circ` with control nets `a` and `b` exchanged on every gate."""
    swap = {a: b, b: a}
    return replace(circ, devices=tuple(
        replace(d, nets={**d.nets, "g": swap.get(d.nets["g"], d.nets["g"])})
        if d.kind != "mim" else d for d in circ.devices))


def without(circ: Circuit, name: str) -> Circuit:
    """`circ` without device `name` (KeyError if it has none)."""
    circ.device(name)
    return replace(circ, devices=tuple(d for d in circ.devices if d.name != name))


def _net(run_dir: Path, kit: Kit, tag: str, circ: Circuit) -> Path:
    net = run_dir / tag / f"{NAME}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(subckt(kit, circ, "sim"))
    return net


def _charge_at_mid(kit: Kit, net: Path, run_dir: Path, i_ua: float) -> dict[str, Any]:
    """The charge bench at Q_POINT, typical (as the flow runs it: its copy primed)."""
    from glasp.benches.charge import run_charge
    from glasp.benches.dc import window_points
    from glasp.benches.pump import nodesets

    at = window_points(kit.corners["typical"].supply_v, kit.window_v)[Q_POINT]
    sets = nodesets(kit, net, "typical", i_ua, NAME, {Q_POINT: at}, "idle", run_dir)
    return run_charge(kit, net, "typical", run_dir, top=NAME, i_ua=i_ua, slot_ns=CHARGE_SLOT_NS,
                      extra=sets, widths_ns=CHARGE_WIDTHS_NS, tmax_ns=CHARGE_TMAX_NS,
                      points=(Q_POINT,))


def spec_faults(kit: Kit, sz: CpSizes, run_dir: Path) -> list[dict[str, Any]]:
    """The fixed list (module docstring) and the good cell's control for each gate."""
    from glasp.benches.dc import run_dc
    from glasp.faults import fault_row
    from glasp.runner import progress
    from glasp.spec import gate, load_spec

    rows_spec = load_spec(NAME)["rows"]
    run_dir = Path(run_dir)
    good = schematic(kit, sz)
    cases = {"good": good, "a1_open": tied_input(good, "A1", tie=A1_TIE_NET), "sink_x2": widened(good, "MN1", 2.0),
             "up_swapped": swapped_controls(good), "a2_open": tied_input(good, "A2")}
    res = {}
    for tag, circ in cases.items():
        progress(f"{kit.name}: cp fault {tag}: DC")
        net = _net(run_dir, kit, tag, circ)
        r = run_dc(kit, net, "typical", run_dir / tag / "dc", top=NAME, i_ua=sz.i_ua,
                   probes=PROBES, idle=True, lead=LEAD, chained=True)
        r.update(dc_figures(r, strict=tag == "good"))
        res[tag] = r

    def ev(r: dict[str, Any]) -> str:
        return (f"mismatch {r['mismatch_pct']:.3f} %, deviation {r['deviation_pct']:.2f} %, "
                f"idle {r['idle_err_mv']:.1f} mV, sense {'ok' if not r['switch_sense'] else 'wrong'}")

    gates = {"mismatch_pct": "a1_open", "deviation_pct": "sink_x2", "idle_err_mv": "a2_open"}
    labels = {"a1_open": f"A1's n3 input tied to {A1_TIE_NET} (feedback opened)",
              "sink_x2": "the sink MN1 doubled in width",
              "a2_open": "A2's input tied to VBN", "up_swapped": "UP and UPB exchanged"}
    rows = []
    for key, tag in gates.items():
        g = res["good"]
        rows.append(fault_row(f"control: good cell, {key}", f"spec {key} passes",
                              gate(rows_spec[key], g[key]), ev(g), run_dir=str(run_dir / "good")))
        f = res[tag]
        rows.append(fault_row(f"schematic: {labels[tag]}", f"spec {key} fails",
                              not gate(rows_spec[key], f[key]), ev(f), run_dir=str(run_dir / tag)))
    rows.append(fault_row("control: good cell, switch sense", "DC switch-sense check passes",
                          not res["good"]["switch_sense"], ev(res["good"]),
                          run_dir=str(run_dir / "good")))
    rows.append(fault_row(f"schematic: {labels['up_swapped']}", "DC switch-sense check fails",
                          bool(res["up_swapped"]["switch_sense"]),
                          "; ".join(res["up_swapped"]["switch_sense"]) or ev(res["up_swapped"]),
                          run_dir=str(run_dir / "up_swapped")))
    rows += output_stage_rows(kit, sz, run_dir, good, rows_spec)
    return rows


OUTPUT_STAGE_ROWS = ("q_fixed_max_fc", "idle_step_mv")


def output_stage_rows(kit: Kit, sz: CpSizes, run_dir: Path, good: Circuit,
                      rows_spec: dict[str, Any]) -> list[dict[str, Any]]:
    """A2's push (MOP) or pull (MON) device removed: q_fixed_max_fc (charge bench at Q_POINT)
    or idle_step_mv (pulse bench) fails, typical; the good cell passes both in the same run. A
    bench that cannot finish is a figure of None: never a pass of the good cell, never a catch."""
    from glasp.benches.ngspice import BenchError
    from glasp.benches.pump import run_pulse
    from glasp.cells.cp.cell import IDLE_NODE
    from glasp.faults import fault_row
    from glasp.runner import progress
    from glasp.spec import gate

    cases = {"good_q": good, "a2_no_push": without(good, "A2_MOP"),
             "a2_no_pull": without(good, "A2_MON")}
    labels = {"a2_no_push": "A2's push device MOP removed (its output sinks only)",
              "a2_no_pull": "A2's pull device MON removed (its output sources only)"}
    out = []
    for tag, circ in cases.items():
        progress(f"{kit.name}: cp fault {tag}: charge at {Q_POINT}, pulse")
        net = _net(run_dir, kit, tag, circ)
        fig: dict[str, float | None] = {}
        why = []
        for key, run in (("q_fixed_max_fc", lambda: _charge_at_mid(
                kit, net, run_dir / tag / "charge", sz.i_ua)),
                         ("idle_step_mv", lambda: run_pulse(
                             kit, net, "typical", run_dir / tag / "pulse", top=NAME,
                             idle_node=IDLE_NODE, i_ua=sz.i_ua, prime=True))):
            try:
                fig[key] = float(run()[key])
                why.append(f"{key} {fig[key]:.1f}")
            except BenchError as e:
                fig[key] = None
                why.append(f"{key}: bench failed: {str(e).splitlines()[0]}")
        ok = {k: v is not None and gate(rows_spec[k], v) for k, v in fig.items()}
        past = {k: v is not None and not gate(rows_spec[k], v) for k, v in fig.items()}
        names = " and ".join(OUTPUT_STAGE_ROWS)
        if tag == "good_q":
            out.append(fault_row(f"control: good cell, {names}", f"spec {names} pass",
                                 all(ok.values()), "; ".join(why), run_dir=str(run_dir / tag)))
        else:
            out.append(fault_row(f"schematic: {labels[tag]}",
                                 f"spec {' or '.join(OUTPUT_STAGE_ROWS)} fails",
                                 any(past.values()), "; ".join(why),
                                 run_dir=str(run_dir / tag)))
    return out
