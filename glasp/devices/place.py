"""Two-row analog block: placement, guard rings, channel routing, MIM, pins.

The bottom row holds one kind of MOS (gate bars up), the top row the other (mirrored,
gate bars down); every device sits in its own closed tap ring, and neighbouring rings
share their common side. Between the rows runs a channel of horizontal tracks on
`layout.bus`; each device terminal drops to its net's track on `layout.riser`. Nets with
terminals in both rows get a track in each half of the channel, joined by a riser.
Sources on the ring's net are tied to the ring by their strips. The MIM sits over the row
whose ring carries its bottom net when all its conductors lie above the risers (else to the
right of everything); its top plate joins its net's track, its bottom plate that ring.

A row entry is a device name, or a `Matched` pair: two equal devices drawn as one finger
array (glasp.devices.array) in one ring, a dummy finger at each end. The dummies are real
devices of the circuit: the cell module adds them to its schematic with `dummy_devices`
(names `<A>_<B>_DUM0` left, `_DUM1` right; gate, source and bulk on the ring net, drain on
the array's end region), and `build` refuses a circuit that lacks them. A device with
multiplier m is drawn as one MOS of nf*m fingers (m copies of its finger set, side by side).
All geometry is integer nm; no kit names appear here.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Sequence, Union

import gdstk

from glasp.circuit import Circuit, Device
from glasp.devices import via
from glasp.devices.array import FingerArray, finger_array, finger_plan
from glasp.devices.geom import Drawing, Rect, even_up, snap_down, snap_up
from glasp.devices.mim import Mim, mim, top_tap
from glasp.devices.mos import Mos, mos
from glasp.devices.tap import Ring, implant_enc, ring, tap_width
from glasp.kits import Kit

RING_KIND = {"nmos": "ptap", "pmos": "ntap"}
PIN_LEN_NM = 1000


@dataclass(frozen=True)
class Matched:
    """A row entry: devices `a` and `b` (same kind, size, source and bulk nets) drawn as one
    finger array in one tap ring, with a dummy finger at each end.

    `pattern` is the finger order left to right in A/B letters, repeated to nf*m fingers of
    each (glasp.devices.array.finger_plan): "ABBA" interleaves single fingers (common centroid
    for an even finger count; the array ends are A's drain), "AABBBBAA" two-finger units
    (common centroid for a multiple of 4; the ends are the source), "AABB" two-finger units
    side by side. A's gates are routed from a bar on the channel side, B's from one on the far
    side; drains and the common source each get their own bus.
    """

    a: str
    b: str
    pattern: str = "ABBA"

    @property
    def name(self) -> str:
        """The group's name, `<A>_<B>`."""
        return f"{self.a}_{self.b}"

    def dummy_names(self) -> tuple[str, str]:
        """Names of the left and right dummy devices."""
        return (f"{self.name}_DUM0", f"{self.name}_DUM1")

    def plan(self, a: Device) -> tuple[str, tuple[str, ...]]:
        """(finger labels, region keys) of the array for device `a`'s nf*m fingers."""
        return finger_plan(self.pattern, a.nf * a.m)

    def check(self, a: Device, b: Device) -> None:
        """ValueError unless `a` and `b` can be drawn as this pair."""
        if (a.name, b.name) != (self.a, self.b):
            raise ValueError(f"{self.name}: devices {a.name}, {b.name} given")
        if a.kind not in RING_KIND or a.kind != b.kind:
            raise ValueError(f"{self.name}: a matched pair is two MOS of one kind")
        if (a.w_nm, a.l_nm, a.nf, a.m) != (b.w_nm, b.l_nm, b.nf, b.m) or a.w_nm % a.nf:
            raise ValueError(f"{self.name}: a matched pair needs two equal sizes on whole fingers")
        if a.nets["s"] != b.nets["s"] or a.nets["b"] != b.nets["b"]:
            raise ValueError(f"{self.name}: a matched pair shares its source and bulk nets")

    def dummies(self, a: Device, b: Device) -> tuple[Device, Device]:
        """The two dummy devices (left, right) the array adds: one finger of the pair's finger
        width and length; gate, source and bulk on the bulk net, drain on the end region's net."""
        self.check(a, b)
        _, regions = self.plan(a)
        nets = {"S": a.nets["s"], "A": a.nets["d"], "B": b.nets["d"]}
        bulk = a.nets["b"]
        return tuple(Device(n, a.kind, {"d": nets[k], "g": bulk, "s": bulk, "b": bulk},
                            a.w_nm // a.nf, a.l_nm)
                     for n, k in zip(self.dummy_names(), (regions[0], regions[-1])))


Entry = Union[str, Matched]


def dummy_devices(devices: Sequence[Device],
                  rows: tuple[Sequence[Entry], Sequence[Entry]]) -> tuple[Device, ...]:
    """The dummy devices of every Matched entry of `rows`, for the cell's schematic (`devices`
    holds the pairs' devices)."""
    by = {d.name: d for d in devices}
    return tuple(dm for row in rows for e in row if isinstance(e, Matched)
                 for dm in e.dummies(by[e.a], by[e.b]))


@dataclass(frozen=True)
class _Group:
    """A Matched entry with its two devices."""

    match: Matched
    a: Device
    b: Device


@dataclass
class Placed:
    """A MOS placed in the block: local drawing, transform and ring (nm)."""

    dev: Device
    mos: Mos | FingerArray
    dx: int
    dy: int
    mirror: bool
    inner: Rect
    ring: Ring | None = None
    group: _Group | None = None      # a Matched pair: `dev` is its A device, `mos` its array

    def t(self, r: Rect) -> Rect:
        """Local rectangle to block coordinates."""
        rr = r.mirror_y() if self.mirror else r
        return rr.move(self.dx, self.dy)


@dataclass
class Block:
    """Everything drawn: top-level shapes, placed devices, rings and the MIM, plus the routing
    they share (nm): each net's channel track by (half, net) with half 0 the lower and 1 the
    upper, the riser columns (x, y0, y1), the drop pitch, and the top-level shapes of each
    terminal's drop by (device, terminal)."""

    top: Drawing
    rows: list[list[Placed]]
    rings: list[tuple[Ring, int, int]]   # ring drawn at origin, placed at (dx, dy)
    mim: tuple[Mim, int, int] | None
    boundary: Rect
    tracks: dict[tuple[int, str], Rect] = field(default_factory=dict)
    busy: list[tuple[int, int, int]] = field(default_factory=list)
    pitch: int = 0
    drops: dict[tuple[str, str], Drawing] = field(default_factory=dict)

    def track(self, net: str) -> Rect:
        """The channel track of `net` (nm): the upper half's when it has one, else the lower's."""
        return self.tracks.get((1, net)) or self.tracks[(0, net)]

    def placed(self, name: str) -> Placed:
        """The placed device called `name` (a Matched pair by either device or its name)."""
        for row in self.rows:
            for p in row:
                names = {p.dev.name}
                if p.group is not None:
                    names |= {p.group.b.name, p.group.match.name}
                if name in names:
                    return p
        raise KeyError(name)


def _transform(mirror: bool, dx: int, dy: int, r: Rect) -> Rect:
    rr = r.mirror_y() if mirror else r
    return rr.move(dx, dy)


def _ring_overhang(kit: Kit, kind: str) -> dict[str, int]:
    """How far each ring conductor reaches inside the tap's inner edge (nm, >= 0)."""
    inner = Rect(0, 0, 40000, 40000)
    rg = ring(kit, kind, inner)
    out = {}
    strap = kit.data["layout"]["strap"]
    for m in via.metals(kit)[: via.level(kit, strap) + 1]:
        bottom = min(rg.drawing.rects[m], key=lambda r: (r.y0, -r.w))
        out[m] = max(0, bottom.y1 - inner.y0)
    return out


def _inner_req(kit: Kit, m: Mos | FingerArray, mirror: bool) -> Rect:
    """Least tap inner box (nm, device frame after mirroring) around device `m`."""
    lay = kit.data["layout"]
    kind = RING_KIND[m.kind]
    box: Rect | None = None
    for ring_l, dev_l, rule in lay["ring_keepout"][m.kind]:
        if dev_l not in m.keep or (ring_l == "implant" and not lay["implants"][kind]):
            continue
        off = kit.rule(rule) + (implant_enc(kit, kind) if ring_l == "implant" else 0)
        b = _transform(mirror, 0, 0, m.keep[dev_l]).grow(off)
        box = b if box is None else box.union(b)
    over = _ring_overhang(kit, kind)
    for layer, o in over.items():
        b = _transform(mirror, 0, 0, m.keep[layer]).grow(via.space(kit, layer) + o)
        box = box.union(b)
    g = kit.grid_nm
    return Rect(snap_down(box.x0, g), snap_down(box.y0, g), snap_up(box.x1, g), snap_up(box.y1, g))


def drop_pitch(kit: Kit) -> int:
    """Pitch in nm of the drop columns (widest stack pad plus spacing, over strap..riser)."""
    lay = kit.data["layout"]
    pads = via.stack_pads(kit, lay["strap"], lay["riser"])
    return even_up(max(max(sz) + via.space(kit, m) for m, sz in pads.items()), kit.grid_nm)


def _terms(p: Placed) -> list[tuple[str, str]]:
    """(terminal, net) pairs of a placed device that drop to the channel."""
    out = [("d", p.dev.nets["d"]), ("g", p.dev.nets["g"])]
    if p.mos.s_bus is not None:
        out.append(("s", p.dev.nets["s"]))
    return out


def _group_terms(p: Placed) -> list[tuple[str, str, str]]:
    """(device, terminal, net) of a matched pair's drops: A's drain and gate, B's drain and
    gate, the common source unless it is the ring net."""
    gr = p.group
    out = [(gr.a.name, "d", gr.a.nets["d"]), (gr.a.name, "g", gr.a.nets["g"]),
           (gr.b.name, "d", gr.b.nets["d"]), (gr.b.name, "g", gr.b.nets["g"])]
    if not p.mos.s_tied:
        out.append((gr.a.name, "s", gr.a.nets["s"]))
    return out


def _nets(p: Placed) -> list[str]:
    """Nets of a placed device or pair that drop to the channel."""
    if p.group is not None:
        return [n for _, _, n in _group_terms(p)]
    return [n for _, n in _terms(p)]


def _n_drops(m: Mos | FingerArray) -> int:
    """Drop columns the inner box must hold: a pair's 4-5 drops plus one, as its gate stacks
    may sit off the drop grid (each then blocks two columns)."""
    if isinstance(m, FingerArray):
        return 5 if m.s_tied else 6
    return 3 if m.s_bus is not None else 2


def _entry(circ: Circuit, e: Entry) -> Device | _Group:
    """A row entry of `circ`: a device, or a matched pair (checked, with its dummies in `circ`)."""
    if not isinstance(e, Matched):
        return circ.device(e)
    a, b = circ.device(e.a), circ.device(e.b)
    for dm in e.dummies(a, b):
        try:
            have = circ.device(dm.name)
        except KeyError:
            raise ValueError(f"{e.name}: the circuit lacks dummy {dm.name} "
                             "(add dummy_devices(devices, rows) to the schematic)") from None
        if have != dm:
            raise ValueError(f"{e.name}: dummy {dm.name} is {have}, the array draws {dm}")
    return _Group(e, a, b)


def _place_row(kit: Kit, devs: list[Device | _Group], bulk: str, mirror: bool,
               pitch: int) -> list[Placed]:
    """Place a row left to right; inner boxes share ring sides; y aligned on the channel side."""
    g = kit.grid_nm
    tw = tap_width(kit)
    cache: dict[tuple, Mos | FingerArray] = {}
    out: list[Placed] = []
    reqs = []
    for dv in devs:
        if isinstance(dv, _Group):
            a = dv.a
            if a.nets["b"] != bulk:
                raise ValueError(f"{dv.match.name}: bulk {a.nets['b']} differs from the row's "
                                 f"ring net {bulk}")
            labels, regions = dv.match.plan(a)
            key = ("array", a.kind, a.w_nm // a.nf, a.l_nm, labels, regions, a.nets["s"] == bulk)
            if key not in cache:
                cache[key] = finger_array(kit, *key[1:])
            m = cache[key]
            reqs.append((dv, m, _inner_req(kit, m, mirror)))
            continue
        if dv.nets["b"] != bulk:
            raise ValueError(f"{dv.name}: bulk {dv.nets['b']} differs from the row's ring net {bulk}")
        if dv.m < 1:
            raise ValueError(f"{dv.name}: multiplier m={dv.m}")
        # m copies of the finger set: one MOS of nf*m fingers, m times the width
        key = (dv.kind, dv.w_nm * dv.m, dv.l_nm, dv.nf * dv.m, dv.nets["s"] != bulk)
        if key not in cache:
            cache[key] = mos(kit, dv.kind, dv.w_nm * dv.m, dv.l_nm, dv.nf * dv.m, source_bus=key[4])
        m = cache[key]
        reqs.append((dv, m, _inner_req(kit, m, mirror)))
    # channel side: top of the row when not mirrored, bottom when mirrored
    cursor = 0
    y_lo = min(r.y0 - (r.y0 if mirror else r.y1) for _, _, r in reqs)
    y_hi = max(r.y1 - (r.y0 if mirror else r.y1) for _, _, r in reqs)
    for dv, m, req in reqs:
        wi = max(req.w, even_up((_n_drops(m) + 1) * pitch, g))
        dy = -(req.y0 if mirror else req.y1)
        dx = cursor + snap_down((wi - req.w) // 2, g) - req.x0
        inner = Rect(cursor, y_lo, cursor + wi, y_hi)
        if isinstance(dv, _Group):
            out.append(Placed(dv.a, m, dx, dy, mirror, inner, group=dv))
        else:
            out.append(Placed(dv, m, dx, dy, mirror, inner))
        cursor += wi + tw
    return out


def _shift(row: list[Placed], dy: int) -> None:
    for p in row:
        p.dy += dy
        p.inner = p.inner.move(0, dy)


def _outline(top: Drawing, placed: list[list[Placed]], rings: list[tuple[Ring, int, int]],
             mim_place: tuple[Mim, int, int] | None) -> Rect:
    """Bounding box in nm of everything drawn so far."""
    bb = top.bbox()
    for row in placed:
        for p in row:
            b = p.t(p.mos.drawing.bbox())
            bb = b if bb is None else bb.union(b)
    for rg, dx, dy in rings:
        bb = bb.union(rg.drawing.bbox().move(dx, dy))
    if mim_place:
        mm, dx, dy = mim_place
        bb = bb.union(mm.drawing.bbox().move(dx, dy))
    return bb


def free_x(x_start: int, y0: int, y1: int, busy: list[tuple[int, int, int]], pitch: int, g: int) -> int:
    """Smallest x >= x_start (on grid) at least `pitch` from every busy column that overlaps
    [y0, y1] or ends less than `pitch` from it: two risers never share a column end to end,
    where their end vias would sit at the cut spacing (Magic's extraction on one kit merges two
    such cuts into one contact, shorting the two nets, where KLayout keeps them apart)."""
    x = snap_up(x_start, g)
    while True:
        clash = [bx for bx, by0, by1 in busy
                 if by0 < y1 + pitch and y0 - pitch < by1 and abs(bx - x) < pitch]
        if not clash:
            return x
        x = snap_up(max(clash) + pitch, g)


@dataclass
class _Ctx:
    """What the build steps share: kit data, the top drawing, rows and channel geometry (nm)."""

    kit: Kit
    top: Drawing
    placed: list[list[Placed]]
    bulks: list[str]
    pitch: int
    tw: int
    t_h: int = 0
    track_y: dict[tuple[int, str], int] = field(default_factory=dict)
    tracks: dict[tuple[int, str], Rect] = field(default_factory=dict)
    busy: list[tuple[int, int, int]] = field(default_factory=list)
    rings: list[tuple[Ring, int, int]] = field(default_factory=list)
    both: list[str] = field(default_factory=list)
    drops: dict[tuple[str, str], Drawing] = field(default_factory=dict)

    @property
    def lay(self) -> dict:
        """Kit layout data."""
        return self.kit.data["layout"]

    @property
    def g(self) -> int:
        """Grid in nm."""
        return self.kit.grid_nm

    def riser_w(self) -> int:
        """Width in nm of a riser line (short side of its via pad)."""
        return riser_width(self.kit)

    def track_key(self, net: str) -> tuple[int, str]:
        """The track of `net`: the upper half's when it has one, else the lower half's."""
        return (1, net) if (1, net) in self.track_y else (0, net)


def _channel(c: _Ctx, circ: Circuit) -> None:
    """Assign channel tracks (y in nm) and move the top row above the channel."""
    kit, lay, g = c.kit, c.lay, c.g
    bus, riser = lay["bus"], lay["riser"]
    nets = [sorted({n for p in row for n in _nets(p)}) for row in c.placed]
    for cap in (d for d in circ.devices if d.kind == "mim"):
        if cap.nets["p"] not in nets[0] + nets[1]:
            nets[1].append(cap.nets["p"])
    c.both = sorted(set(nets[0]) & set(nets[1]))
    lower = [n for n in nets[0] if n not in c.both] + c.both
    upper = list(reversed(c.both)) + [n for n in nets[1] if n not in c.both]
    c.t_h = via.pad_size(kit, bus, [via.cut_below(kit, bus), via.cut_below(kit, riser)])[0]
    t_pitch = even_up(c.t_h + via.space(kit, bus), g)
    gap = even_up(via.space(kit, riser) + c.t_h, g)
    y_n = c.placed[0][0].inner.y1 + c.tw            # bottom row ring, outer top
    for k, n in enumerate(lower):
        c.track_y[(0, n)] = y_n + k * t_pitch + c.t_h // 2
    y_u0 = y_n + len(lower) * t_pitch + gap
    for k, n in enumerate(upper):
        c.track_y[(1, n)] = y_u0 + k * t_pitch + c.t_h // 2
    y_p = y_u0 + len(upper) * t_pitch               # top row ring, outer bottom
    kinds = [RING_KIND[row[0].mos.kind] for row in c.placed]
    well = lay["well"]
    if kinds[1] in lay["in_well"]:
        y_p = max(y_p, y_n + kit.rule(f"{well}_enc_{kinds[1]}") + kit.rule(f"{well}_{kinds[0]}_space"))
    _shift(c.placed[1], y_p + c.tw - c.placed[1][0].inner.y0)


def _rings(c: _Ctx) -> None:
    """Rings around every device, sources tied to their ring, buses over the inner width."""
    strap, bus, g = c.lay["strap"], c.lay["bus"], c.g
    for row_i, row in enumerate(c.placed):
        for p in row:
            rg = ring(c.kit, RING_KIND[p.mos.kind], Rect(0, 0, p.inner.w, p.inner.h))
            p.ring = Ring(rg.kind, rg.drawing, p.inner, p.inner.grow(c.tw),
                          [s.move(p.inner.x0, p.inner.y0) for s in rg.strap])
            c.rings.append((rg, p.inner.x0, p.inner.y0))
            if p.group is not None:
                _group_ties(c, p)
                continue
            far = p.ring.strap[0] if row_i == 0 else p.ring.strap[1]
            if p.mos.s_bus is None:
                for s in p.mos.s_strips:
                    ts = p.t(s)
                    if row_i == 0:
                        c.top.add(strap, Rect(ts.x0, far.cy, ts.x1, ts.y0 + g))
                    else:
                        c.top.add(strap, Rect(ts.x0, ts.y1 - g, ts.x1, far.cy))
            for b in (p.mos.d_bus, p.mos.s_bus):
                if b is not None:
                    tb = p.t(b)
                    c.top.add(bus, Rect(p.inner.x0, tb.y0, p.inner.x1, tb.y1))


def _bar_span(c: _Ctx, p: Placed, lab: str) -> tuple[int, int]:
    """x range in nm of the strap that carries gate bar `lab` of a matched array: the bar,
    drawn on to the ring (less its clearance) over an array end whose last finger is `lab`
    (that end's dummy bar lies on the other side)."""
    arr, strap = p.mos, c.lay["strap"]
    tb = p.t(arr.bars[lab])
    clr = _ring_overhang(c.kit, RING_KIND[arr.kind])[strap] + via.space(c.kit, strap)
    lo = p.inner.x0 + clr if arr.labels[0] == lab else tb.x0
    hi = p.inner.x1 - clr if arr.labels[-1] == lab else tb.x1
    return snap_up(lo, c.g), snap_down(hi, c.g)


def _group_ties(c: _Ctx, p: Placed) -> None:
    """A matched array's ties and strap extensions: each dummy's outer strip and gate bar
    bridged to the ring's side on the strap conductor, the buses over the inner width, the
    gate bars drawn on over the array ends (`_bar_span`)."""
    arr, strap, bus = p.mos, c.lay["strap"], c.lay["bus"]
    sides = (p.ring.strap[2], p.ring.strap[3])          # left, right ring sides (strap layer)
    for r, side in zip(arr.tie_strips, sides):
        # a line as wide as the strip, at its middle: no wide metal beside the gate straps
        tr = p.t(r)
        y0 = snap_down(tr.cy - tr.w // 2, c.g)
        c.top.add(strap, Rect(min(side.x0, tr.x0), y0, max(side.x1, tr.x1), y0 + tr.w))
    for r, side in zip(arr.dummy_bars, sides):
        tr = p.t(r)
        c.top.add(strap, Rect(min(side.x0, tr.x0), tr.y0, max(side.x1, tr.x1), tr.y1))
    for key in sorted(arr.buses):
        tb = p.t(arr.buses[key])
        c.top.add(bus, Rect(p.inner.x0, tb.y0, p.inner.x1, tb.y1))
    for lab in ("A", "B"):
        tb = p.t(arr.bars[lab])
        lo, hi = _bar_span(c, p, lab)
        if (lo, hi) != (tb.x0, tb.x1):
            c.top.add(strap, Rect(min(lo, tb.x0), tb.y0, max(hi, tb.x1), tb.y1))


def riser_width(kit: Kit) -> int:
    """Width in nm of a riser line (short side of its via pad)."""
    riser = kit.data["layout"]["riser"]
    return via.pad_size(kit, riser, [via.cut_below(kit, riser)])[0]


def riser_line(kit: Kit, d: Drawing, x: int, y_a: int, y_b: int) -> tuple[int, int, int]:
    """Draw a riser line at x from y_a to y_b (nm; the caller draws the end stacks) into `d`;
    returns its busy column (x, y0, y1)."""
    rw = riser_width(kit)
    y0, y1 = min(y_a, y_b) - rw // 2, max(y_a, y_b) + rw // 2
    d.add(kit.data["layout"]["riser"], Rect(x - rw // 2, y0, x - rw // 2 + rw, y1))
    return x, y0, y1


def jumper(kit: Kit, d: Drawing, x: int, y_a: int, y_b: int) -> tuple[int, int, int]:
    """Join two channel tracks at y_a and y_b (nm) by a riser at x with a bus-to-riser stack on
    each; returns the riser's busy column (x, y0, y1)."""
    bus, rsr = kit.data["layout"]["bus"], kit.data["layout"]["riser"]
    for yy in (y_a, y_b):
        via.via_stack(kit, d, bus, rsr, x, yy)
    return riser_line(kit, d, x, y_a, y_b)


def _riser(c: _Ctx, x: int, y_a: int, y_b: int) -> None:
    """A riser line at x from y_a to y_b with its pads (the caller draws the end stacks)."""
    c.busy.append(riser_line(c.kit, c.top, x, y_a, y_b))


def _mark(d: Drawing) -> dict[str, int]:
    """How many rectangles each role of `d` holds now."""
    return {role: len(rs) for role, rs in d.rects.items()}


def _since(d: Drawing, mark: dict[str, int]) -> Drawing:
    """The rectangles added to `d` after `mark`, as a drawing of their own."""
    out = Drawing()
    for role, rs in d.rects.items():
        for r in rs[mark.get(role, 0):]:
            out.add(role, r)
    return out


def _drops(c: _Ctx) -> None:
    """Every device terminal down (or up) to its net's track."""
    kit, strap, bus, riser, g = c.kit, c.lay["strap"], c.lay["bus"], c.lay["riser"], c.g
    for row_i, row in enumerate(c.placed):
        for p in row:
            if p.group is not None:
                _group_drops(c, row_i, p)
                continue
            bar = p.t(p.mos.gate_bar)
            cols = [p.inner.x0 + c.pitch // 2 + k * c.pitch for k in range(p.inner.w // c.pitch)]
            cols = [snap_down(x, g) for x in cols if abs(x - bar.cx) >= c.pitch]
            for t, n in _terms(p):
                mark = _mark(c.top)
                if t == "g":
                    x, y = snap_down(bar.cx, g), snap_down(bar.cy, g)
                    via.via_stack(kit, c.top, strap, riser, x, y)
                else:
                    x = cols.pop(0)
                    y = p.t(p.mos.d_bus if t == "d" else p.mos.s_bus).cy
                    via.via_stack(kit, c.top, bus, riser, x, y)
                yt = c.track_y[(row_i, n)]
                via.via_stack(kit, c.top, bus, riser, x, yt)
                _riser(c, x, y, yt)
                c.drops[(p.dev.name, t)] = _since(c.top, mark)


def _gate_columns(c: _Ctx, p: Placed) -> dict[str, int]:
    """x in nm of the gate stacks of a matched array's bars "A" and "B": on its strap span
    (the stack's strap pad within it), at least a drop pitch apart, on a drop column where one
    fits (else the nearest grid point), the tighter span first, each nearest its bar's centre."""
    g = c.g
    half = via.stack_pads(c.kit, c.lay["strap"], c.lay["riser"])[c.lay["strap"]][1] // 2
    grid = [snap_down(p.inner.x0 + c.pitch // 2 + k * c.pitch, g) for k in range(p.inner.w // c.pitch)]
    spans = {lab: _bar_span(c, p, lab) for lab in ("A", "B")}
    out: dict[str, int] = {}
    for lab in sorted(spans, key=lambda k: (spans[k][1] - spans[k][0], k)):
        lo, hi = snap_up(spans[lab][0] + half, g), snap_down(spans[lab][1] - half, g)
        mid = p.t(p.mos.bars[lab]).cx
        free = [x for x in grid if lo <= x <= hi and all(abs(x - y) >= c.pitch for y in out.values())]
        if not free:
            free = [x for x in range(lo, hi + 1, g) if all(abs(x - y) >= c.pitch for y in out.values())]
        if not free:
            raise ValueError(f"{p.group.match.name}: no room for the gate stack of {lab} "
                             f"({lo}..{hi} nm, drop pitch {c.pitch} nm)")
        out[lab] = min(free, key=lambda x: (abs(x - mid), x))
    return out


def _group_drops(c: _Ctx, row_i: int, p: Placed) -> None:
    """A matched array's terminals to their tracks: each gate from its bar, each drain and
    the common source (unless on the ring) from its bus, at free drop columns."""
    kit, strap, bus, riser, g = c.kit, c.lay["strap"], c.lay["bus"], c.lay["riser"], c.g
    arr, gr = p.mos, p.group
    gcol = _gate_columns(c, p)
    cols = [snap_down(p.inner.x0 + c.pitch // 2 + k * c.pitch, g) for k in range(p.inner.w // c.pitch)]
    cols = [x for x in cols if all(abs(x - y) >= c.pitch for y in gcol.values())]
    lab = {gr.a.name: "A", gr.b.name: "B"}
    for name, t, n in _group_terms(p):
        mark = _mark(c.top)
        if t == "g":
            x, y = gcol[lab[name]], snap_down(p.t(arr.bars[lab[name]]).cy, g)
            via.via_stack(kit, c.top, strap, riser, x, y)
        else:
            if not cols:
                raise ValueError(f"{gr.match.name}: no free drop column for {name}.{t}")
            x = cols.pop(0)
            y = p.t(arr.buses[lab[name] if t == "d" else "S"]).cy
            via.via_stack(kit, c.top, bus, riser, x, y)
        yt = c.track_y[(row_i, n)]
        via.via_stack(kit, c.top, bus, riser, x, yt)
        _riser(c, x, y, yt)
        c.drops[(name, t)] = _since(c.top, mark)
        if t == "s":
            c.drops[(gr.b.name, t)] = c.drops[(name, t)]


def _jumpers(c: _Ctx) -> int:
    """Risers joining a net's two tracks; then draw the tracks.
    Returns the channel's right end x in nm."""
    bus, g = c.lay["bus"], c.g
    x0_ch = min(row[0].inner.x0 for row in c.placed) - c.tw
    for n in c.both:
        ya, yb = sorted((c.track_y[(0, n)], c.track_y[(1, n)]))
        rw = c.riser_w()
        x = free_x(x0_ch + PIN_LEN_NM + c.pitch, ya - rw // 2, yb + rw // 2, c.busy, c.pitch, g)
        c.busy.append(jumper(c.kit, c.top, x, ya, yb))
    x_hi = max(row[-1].inner.x1 for row in c.placed)
    x_ch1 = max([x_hi + c.tw] + [bx + c.pitch for bx, _, _ in c.busy])
    for key, y in sorted(c.track_y.items()):
        c.tracks[key] = c.top.add(bus, Rect(x0_ch, y - c.t_h // 2, x_ch1, y - c.t_h // 2 + c.t_h))
    return x_ch1


def _mim_over(c: _Ctx, cap: Device) -> tuple[Mim, int, int] | None:
    """The MIM over the row whose ring carries its bottom net, when all its conductors lie above
    the risers: bottom plate tapped on that ring's far side, top plate through a stack at a free
    column of its net's track, left of the MIM. None when it does not fit (caller puts it aside)."""
    kit, lay, g = c.kit, c.lay, c.g
    if via.level(kit, lay["mim"]["bottom"]) <= via.level(kit, lay["riser"]):
        return None
    rows = [i for i in (0, 1) if c.bulks[i] == cap.nets["n"]]
    if not rows:
        return None
    mm = mim(kit, cap.w_nm, cap.l_nm)
    k = 1 if rows[0] == 1 else 0
    rr = c.placed[rows[0]][-1].ring
    side = c.placed[rows[0]][0].ring.strap[k].union(rr.strap[k])   # the row's far side, all rings
    bb, bp = mm.drawing.bbox(), mm.bottom_pad
    dx = snap_down(rr.outer.x1 - bb.x1, g)
    dy = side.cy - bp.cy
    row_x0 = c.placed[rows[0]][0].ring.outer.x0
    if bb.x0 + dx < row_x0 or not side.x0 + side.h <= bp.cx + dx <= side.x1 - side.h:
        return None
    tr = c.tracks[c.track_key(cap.nets["p"])]
    rw = c.riser_w()
    x_s = free_x(tr.x0 + PIN_LEN_NM + c.pitch, tr.cy - rw, tr.cy + rw, c.busy, c.pitch, g)
    if x_s > dx + mm.cap.x0 - mm.stack_clear_nm:
        return None
    top_tap(kit, c.top, mm.plate.move(dx, dy), x_s, tr.cy)
    c.busy.append((x_s, tr.cy - rw, tr.cy + rw))
    return mm, dx, dy


def _mim(c: _Ctx, cap: Device, x_ch1: int) -> tuple[Mim, int, int]:
    """The MIM right of everything, centred on the rows; top plate to its net's track through a
    stack between the channel and the MIM, bottom plate to the ring of its net."""
    kit, strap, bus, riser, g = c.kit, c.lay["strap"], c.lay["bus"], c.lay["riser"], c.g
    mm = mim(kit, cap.w_nm, cap.l_nm)
    tr = c.tracks[c.track_key(cap.nets["p"])]
    sp = max(via.space(kit, m) for m in via.metals(kit)[: via.level(kit, riser) + 1])
    half = max(max(sz) for sz in via.stack_pads(kit, bus, c.lay["mim"]["top"]).values()) // 2
    x_s = snap_up(x_ch1 + half + sp, g)
    rows_bb = _outline(c.top, c.placed, c.rings, None)
    bb = mm.drawing.bbox()
    dx = snap_up(max(rows_bb.x1 + sp, x_s + mm.stack_clear_nm + bb.x0 - mm.cap.x0) - bb.x0, g)
    dy = snap_down((rows_bb.y0 + rows_bb.y1) // 2 - (bb.y0 + bb.y1) // 2, g)
    tpad = top_tap(kit, c.top, mm.plate.move(dx, dy), x_s, tr.cy)
    c.top.add(bus, Rect(tr.x1 - c.t_h, tr.y0, tpad.x1, tr.y1))
    rows = [i for i in (0, 1) if c.bulks[i] == cap.nets["n"]]
    if not rows:
        raise ValueError(f"MIM bottom net {cap.nets['n']} is no ring net")
    rr = c.placed[rows[0]][-1].ring
    side = rr.strap[1] if rows[0] == 1 else rr.strap[0]
    bp = mm.bottom_pad.move(dx, dy)
    sw = side.h
    c.top.add(strap, Rect(side.x0, side.y0, bp.cx - sw // 2 + sw, side.y1))
    c.top.add(strap, Rect(bp.cx - sw // 2, min(side.y0, bp.y0), bp.cx - sw // 2 + sw, max(side.y1, bp.y1)))
    return mm, dx, dy


def _pins(c: _Ctx, circ: Circuit) -> None:
    """A pin rectangle and texts (kit `layout.pin` purposes) for every pin of `circ`."""
    strap, bus = c.lay["strap"], c.lay["bus"]
    for net in circ.pins:
        rc, metal = None, bus
        for key in ((0, net), (1, net)):
            if key in c.tracks and rc is None:
                t = c.tracks[key]
                rc = Rect(t.x0, t.y0, t.x0 + PIN_LEN_NM, t.y1)
        for i in (0, 1):
            if rc is None and c.bulks[i] == net:
                s = c.placed[i][0].ring.strap[0 if i == 0 else 1]
                rc, metal = Rect(s.x0, s.y0, s.x0 + PIN_LEN_NM, s.y1), strap
        if rc is None:
            raise ValueError(f"pin {net} has no shape to sit on")
        for pr in c.lay["pin"]["rect"]:
            c.top.add(f"{metal}_{pr}", rc)
        for pr in c.lay["pin"]["text"]:
            c.top.label(f"{metal}_{pr}", net, rc.cx, rc.cy)


def build(kit: Kit, circ: Circuit, rows: tuple[Sequence[Entry], Sequence[Entry]], *,
          pins: bool = True) -> Block:
    """Lay out `circ`: rows[0] (bottom, one MOS kind) and rows[1] (top, the other kind), each
    a list of device names and `Matched` pairs, the circuit's MIM (if any) to the right, pins
    on the circuit's pins (none when `pins` is False: an assembler that draws its own)."""
    pitch = drop_pitch(kit)
    devs = [[_entry(circ, e) for e in r] for r in rows]
    bulks = [(d[0].a if isinstance(d[0], _Group) else d[0]).nets["b"] for d in devs]
    placed = [_place_row(kit, devs[0], bulks[0], False, pitch),
              _place_row(kit, devs[1], bulks[1], True, pitch)]
    c = _Ctx(kit, Drawing(), placed, bulks, pitch, tap_width(kit))
    _channel(c, circ)
    _rings(c)
    _drops(c)
    x_ch1 = _jumpers(c)
    mims = [d for d in circ.devices if d.kind == "mim"]
    if len(mims) > 1:
        raise ValueError("at most one MIM per block")
    mim_place = (_mim_over(c, mims[0]) or _mim(c, mims[0], x_ch1)) if mims else None
    if pins:
        _pins(c, circ)
    g = kit.grid_nm
    bb = _outline(c.top, placed, c.rings, mim_place)
    bb = Rect(snap_down(bb.x0, g), snap_down(bb.y0, g), snap_up(bb.x1, g), snap_up(bb.y1, g))
    c.top.add("boundary", bb)
    c.top.check_grid(g)
    return Block(c.top, placed, c.rings, mim_place, bb, dict(c.tracks), list(c.busy), pitch,
                 dict(c.drops))


def to_library(kit: Kit, blk: Block, name: str) -> gdstk.Library:
    """A gdstk library (um, 1 nm precision) with top cell `name` and one subcell per drawing."""
    lib = gdstk.Library("glasp", unit=1e-6, precision=1e-9)
    cells: dict[str, gdstk.Cell] = {}

    def sub(cname: str, d: Drawing) -> gdstk.Cell:
        if cname not in cells:
            cells[cname] = d.to_cell(kit, cname)
        return cells[cname]

    topc = blk.top.to_cell(kit, name)
    for row in blk.rows:
        for p in row:
            c = sub(p.mos.name, p.mos.drawing)
            topc.add(gdstk.Reference(c, (p.dx / 1000, p.dy / 1000), x_reflection=p.mirror))
    for rg, dx, dy in blk.rings:
        c = sub(f"ring_{rg.kind}_{rg.inner.w}x{rg.inner.h}", rg.drawing)
        topc.add(gdstk.Reference(c, (dx / 1000, dy / 1000)))
    if blk.mim:
        mm, dx, dy = blk.mim
        c = sub(mm.name, mm.drawing)
        topc.add(gdstk.Reference(c, (dx / 1000, dy / 1000)))
    lib.add(topc)
    for cname in sorted(cells):
        lib.add(cells[cname])
    return lib
