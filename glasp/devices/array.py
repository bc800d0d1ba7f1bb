"""Matched finger array: two equal MOS, A and B, interleaved on one diffusion with a dummy
finger at each end (no ring: the row builder adds it).

Local frame as in mos.py: diffusion from (0, 0) to (length, w_finger), gates along y, the
channel side up. From the left: the dummy's outer region T, the dummy gate, regions r0..rN
with the real gates g0..g(N-1) between them, the other dummy gate, T. Each region r is the
common source S or the drain of A or of B (`finger_plan`); T is tied to the ring by the
caller (strip and dummy gate bar bridged to the ring's sides).

A's gates join a poly bar above the diffusion (channel side), B's a bar below it, so the two
gates are routed apart; each bar sits at least an end cap plus the poly spacing from the
diffusion, clear of the other device's finger ends. Each dummy gate has a bar of its own on
the side away from its neighbour finger's bar. Buses on `layout.bus` run near the strips'
top, from the top: A's drain, B's drain, S (which also takes the T strips when S is the
ring net); strips grow down where a bus needs them. Integer nm; no kit names.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, even_up, rect_c, snap_up
from glasp.devices.mos import _gate_bar, check_size, diffusion, finish, sd_pad_nm
from glasp.kits import Kit

BUS_ORDER = ("A", "B", "S")   # bus keys from the channel side down


def finger_plan(pattern: str, n: int) -> tuple[str, tuple[str, ...]]:
    """Finger order and regions of two devices of `n` fingers each drawn as `pattern` (A/B
    letters, repeated and cut to 2n letters). Returns (labels, regions): 2n letters left to
    right, and 2n + 1 region keys, each "S" (the common source) or "A"/"B" (that device's
    drain). Sources come first at the left end when the order allows it. ValueError when the
    order does not give n fingers each, or cannot be drawn on one diffusion (a drain region
    between fingers of A and B)."""
    if n < 1:
        raise ValueError(f"matched devices need at least one finger each, not {n}")
    if not pattern or set(pattern) - {"A", "B"}:
        raise ValueError(f"pattern {pattern!r}: use the letters A and B only")
    labels = (pattern * -(-2 * n // len(pattern)))[: 2 * n]
    if labels.count("A") != n:
        raise ValueError(f"pattern {pattern!r} gives {labels} for {n} fingers each: not {n} of each")
    for s_first in (True, False):
        regions: list[str] = []
        for i in range(2 * n + 1):
            if (i % 2 == 0) == s_first:
                regions.append("S")
                continue
            near = {labels[j] for j in (i - 1, i) if 0 <= j < 2 * n}
            if len(near) != 1:
                break
            regions.append(near.pop())
        else:
            return labels, tuple(regions)
    raise ValueError(f"pattern {pattern!r} ({labels}) puts a drain between fingers of A and B: "
                     "on one diffusion a drain region has fingers of one device on both sides")


@dataclass
class FingerArray:
    """A drawn matched array and the shapes the caller routes to (nm, local frame)."""

    kind: str
    wf_nm: int
    l_nm: int
    labels: str                      # real fingers, left to right
    regions: tuple[str, ...]         # "S" / "A" / "B" between and beside them
    s_tied: bool                     # S is the ring net (T strips on the S bus)
    drawing: Drawing
    buses: dict[str, Rect]           # "A", "B" (drains), "S"
    bars: dict[str, Rect]            # "A" (channel side), "B" (far side): strap-layer gate bars
    dummy_bars: tuple[Rect, Rect]    # left, right dummy gate bars (strap layer)
    tie_strips: tuple[Rect, Rect]    # left, right outer (T) strips (strap layer)
    keep: dict[str, Rect] = field(default_factory=dict)

    @property
    def name(self) -> str:
        """Deterministic cell name from the parameters."""
        tail = "_sr" if self.s_tied else ""
        return f"{self.kind}_mx_w{self.wf_nm}_l{self.l_nm}_{self.labels}{tail}"


def _flip(r: Rect, wf: int) -> Rect:
    """r mirrored about the diffusion's mid line (y -> wf - y)."""
    return Rect(r.x0, wf - r.y1, r.x1, wf - r.y0)


def finger_array(kit: Kit, kind: str, wf_nm: int, l_nm: int, labels: str,
                 regions: tuple[str, ...], s_tied: bool) -> FingerArray:
    """Draw the array of fingers `labels` and `regions` (from finger_plan) with finger width
    wf_nm and length l_nm (nm), a dummy finger at each end."""
    lay = kit.data["layout"]
    g = kit.grid_nm
    check_size(kit, kind, wf_nm, l_nm, 1)
    if len(regions) != len(labels) + 1:
        raise ValueError("regions must number one more than the fingers")
    cut = via.stack(kit)[0]["cut"]
    poly, strap, bus = lay["poly"], lay["strap"], lay["bus"]
    bus_cut = via.cut_below(kit, bus)
    keys = ("T",) + tuple(regions) + ("T",)
    gates = "X" + labels + "X"        # X: dummy
    ng = len(gates)
    wf = wf_nm
    d = Drawing()
    sd, length, sd_strips = diffusion(kit, d, ng, l_nm, wf)
    sd_pad = sd_pad_nm(kit, wf)        # a narrow finger's widened contacts (the same both sides)
    cuts = d.bbox([cut])
    gx = [sd + i * (sd + l_nm) for i in range(ng)]

    # buses, from the channel side down; strips grow down to their bus
    vsize = kit.rule(f"{bus_cut}_size")
    _, vend = via.enc(kit, bus_cut, strap)
    bus_h = via.pad_size(kit, bus, [bus_cut, via.stack(kit)[via.level(kit, bus) + 1]["cut"]])[0]
    b_pitch = even_up(bus_h + via.space(kit, bus), g)
    y_top = min(s[strap].y1 for s in sd_strips) - vend - vsize // 2
    buses: dict[str, Rect] = {}
    for k, key in enumerate(BUS_ORDER):
        y = y_top - k * b_pitch
        members = [i for i, r in enumerate(keys) if r == key or (key == "S" and s_tied and r == "T")]
        for i in members:
            s = sd_strips[i][strap]
            if s.y0 > y - vsize // 2 - vend:
                s = d.add(strap, Rect(s.x0, y - vsize // 2 - vend, s.x1, s.y1))
                sd_strips[i] = {**sd_strips[i], strap: s}
            d.add(bus_cut, rect_c(s.cx, y, vsize, vsize))
        xs = [sd_strips[i][strap] for i in members]
        buses[key] = d.add(bus, Rect(min(s.x0 for s in xs), y - bus_h // 2,
                                     max(s.x1 for s in xs), y - bus_h // 2 + bus_h))

    # gate bars: clear of the other fingers' end caps, and the gate stack's bus pad clear of
    # the nearest bus (the stack sits on the bar's centre line)
    side, _ = via.enc(kit, cut, poly)
    bar_h = even_up(kit.rule(f"{cut}_size") + 2 * side, g)
    endcap = kit.rule("poly_endcap")
    pad = via.stack_pads(kit, strap, lay["riser"])[bus][0]
    clear = via.space(kit, bus) + pad // 2 - bar_h // 2 + g
    gap_top = snap_up(max(endcap + kit.rule("poly_space"), buses["A"].y1 + clear - wf), g)
    gap_bot = snap_up(max(endcap + kit.rule("poly_space"), clear - buses["S"].y0), g)
    flipped = [{m: _flip(r, wf) for m, r in s.items()} for s in sd_strips]
    # each side: (label, x0, x1) of the bars drawn there
    sides: dict[int, list[tuple[str, int, int]]] = {1: [], -1: []}
    for lab, sgn in (("A", 1), ("B", -1)):
        xs = [gx[i] for i, c in enumerate(gates) if c == lab]
        sides[sgn].append((lab, xs[0], xs[-1] + l_nm))
    for pos, nb in ((0, 1), (ng - 1, ng - 2)):
        sgn = -1 if gates[nb] == "A" else 1          # away from the neighbour's bar
        sides[sgn].append((f"X{pos}", gx[pos], gx[pos] + l_nm))
    bars: dict[str, Rect] = {}
    edge: dict[int, int] = {}                        # poly bar outer edge y per side
    polycuts: list[Rect] = []
    for sgn, items in sides.items():
        gap = gap_top if sgn == 1 else gap_bot
        for lab, x0, x1 in items:
            if sgn == 1:
                bar, top, pc = _gate_bar(kit, d, kind, x0, x1, wf, sd_strips, cuts.y1, gap, sd_pad)
            else:
                trial = Drawing()
                bar, top, pc = _gate_bar(kit, trial, kind, x0, x1, wf, flipped, wf - cuts.y0, gap, sd_pad)
                d.merge(trial, 0, wf, mirror_y=True)
                bar, pc, top = _flip(bar, wf), _flip(pc, wf), wf - top
            gap = (top - wf if sgn == 1 else -top) - bar_h   # the same height for the side's others
            edge[sgn] = top
            bars[lab] = bar
            polycuts.append(pc)
    for i, c in enumerate(gates):
        sgn = 1 if c == "A" else -1 if c == "B" else (-1 if gates[1 if i == 0 else ng - 2] == "A" else 1)
        y0 = edge[-1] if sgn == -1 else -endcap
        y1 = edge[1] if sgn == 1 else wf + endcap
        d.add(poly, Rect(gx[i], y0, gx[i] + l_nm, y1))
    pc_box = polycuts[0]
    for r in polycuts[1:]:
        pc_box = pc_box.union(r)
    keep = finish(kit, d, kind, length, wf, Rect(gx[0], 0, gx[-1] + l_nm, wf), pc_box)
    return FingerArray(kind, wf_nm, l_nm, labels, tuple(regions), s_tied, d, buses,
                       {"A": bars["A"], "B": bars["B"]}, (bars["X0"], bars[f"X{ng - 1}"]),
                       (sd_strips[0][strap], sd_strips[-1][strap]), keep)
