"""Two-row analog block: placement, guard rings, channel routing, MIMs, pins.

The bottom row holds one kind of MOS (gate bars up), the top row the other (mirrored,
gate bars down); every device sits in its own closed tap ring, and neighbouring rings
share their common side. Between the rows runs a channel of horizontal tracks on
`layout.bus`; each device terminal drops to its net's track on `layout.riser`. Nets with
terminals in both rows get a track in each half of the channel, joined by a riser (a jumper)
standing within both tracks. Sources on the ring's net are tied to the ring by their strips.

Tracks are trimmed to their terminals: a net's track in a half runs from its leftmost to its
rightmost connection there (drops, its jumper, MIM stacks) plus half a via pad, and a pin's
track reaches on to the block's left edge, where the pin sits. Tracks share rows: in each half
the rows are packed by the left-edge algorithm (glasp.devices.channel.pack_rows), two tracks
in one row at least the bus spacing apart. Every riser of the channel (drop, jumper, stack)
has a column of its own, a drop pitch from every other (jumper and stack columns are chosen
clear of every drop column of both rows), so a via lands only on its own net's track.

MIMs (any number): where the kit's MIM bottom plate lies above the risers, each sits over the
devices, side by side along the rows (right first, the kit's MIM spacing apart, each with the
top plate's stack at its left); else (or when one no longer fits) beside the block, stacked in
a column right of the channel's end, each plate reached by a lane left of the column. The top
plate joins its net's track through a stack. The bottom plate joins the ring of its net, where
a row's ring carries it (over the devices: its pad on that row's far ring side, the MIM hung
from it over the rows), else its net's track through a stack (under the plate over the
devices; a lane beside).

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
from glasp.devices.channel import best_column, extension, pack_rows
from glasp.devices.geom import Drawing, Rect, even_up, snap_down, snap_up
from glasp.devices.mim import Mim, flipped, mim, top_tap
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
    """Everything drawn: top-level shapes, placed devices, rings and MIMs, plus the routing
    they share (nm): each net's channel track by (half, net) with half 0 the lower and 1 the
    upper, trimmed to its connections; the packed row of each track (row 0 of the lower half
    nearest the bottom devices, of the upper half nearest the top devices) and the rows each
    half holds; the riser columns (x, y0, y1), the drop pitch, and the top-level shapes of each
    terminal's drop by (device, terminal)."""

    top: Drawing
    rows: list[list[Placed]]
    rings: list[tuple[Ring, int, int]]   # ring drawn at origin, placed at (dx, dy)
    mims: list[tuple[Mim, int, int]]     # MIM drawn with its cap's lower left at the origin
    boundary: Rect
    tracks: dict[tuple[int, str], Rect] = field(default_factory=dict)
    busy: list[tuple[int, int, int]] = field(default_factory=list)
    pitch: int = 0
    drops: dict[tuple[str, str], Drawing] = field(default_factory=dict)
    track_rows: dict[tuple[int, str], int] = field(default_factory=dict)
    channel_rows: tuple[int, int] = (0, 0)

    def track(self, net: str) -> Rect:
        """The channel track of `net` (nm): of its tracks, the one with the highest key (in a
        two-row block the upper half's when it has one, else the lower's)."""
        keys = sorted(k for k in self.tracks if k[1] == net)
        if not keys:
            raise KeyError(net)
        return self.tracks[keys[-1]]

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
             mims: list[tuple[Mim, int, int]]) -> Rect:
    """Bounding box in nm of everything drawn so far."""
    bb = top.bbox()
    for row in placed:
        for p in row:
            b = p.t(p.mos.drawing.bbox())
            bb = b if bb is None else bb.union(b)
    for rg, dx, dy in rings:
        bb = bb.union(rg.drawing.bbox().move(dx, dy))
    for mm, dx, dy in mims:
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


@dataclass(frozen=True)
class _Drop:
    """A device terminal's drop to its net's track: its row, device and terminal, net, column
    x (nm), the local shape it starts from and whether that is a gate bar (a stack from the
    strap conductor) or a bus."""

    row: int
    p: Placed
    name: str
    term: str
    net: str
    x: int
    src: Rect
    gate: bool


@dataclass
class _Cap:
    """A MIM of the circuit and where the placer puts it: `ring_row` is the row whose ring
    carries its bottom net (None: the bottom plate goes to its net's track); `mode` "over" or
    "beside"; its drawing and offset; the top plate's stack column (over) and track, the bottom
    plate's stack column (over) and track (nm). Beside, the lanes take their columns once the
    rows are known (`_beside`)."""

    dev: Device
    ring_row: int | None
    mm: Mim | None = None
    mode: str = ""
    dx: int = 0
    dy: int = 0
    x_top: int = 0
    x_bot: int = 0
    key_p: tuple[int, str] = (1, "")
    key_n: tuple[int, str] | None = None

    def track_nets(self) -> list[str]:
        """The nets this MIM reaches on channel tracks."""
        return [self.dev.nets["p"]] + ([self.dev.nets["n"]] if self.ring_row is None else [])


@dataclass
class _Ctx:
    """What the build steps share: kit data, the top drawing, rows and channel geometry (nm):
    each track's connection columns `pts` by (half, net), the columns risers stand in
    (`blocked`), the x a track reaches for packing only (`reach`: a lane beside, placed once
    the rows are known), the MIMs' footprints over the devices (`tiles`)."""

    kit: Kit
    top: Drawing
    placed: list[list[Placed]]
    bulks: list[str]
    pitch: int
    tw: int
    t_h: int = 0
    t_end: int = 0
    track_y: dict[tuple[int, str], int] = field(default_factory=dict)
    track_rows: dict[tuple[int, str], int] = field(default_factory=dict)
    channel_rows: tuple[int, int] = (0, 0)
    tracks: dict[tuple[int, str], Rect] = field(default_factory=dict)
    busy: list[tuple[int, int, int]] = field(default_factory=list)
    rings: list[tuple[Ring, int, int]] = field(default_factory=list)
    both: list[str] = field(default_factory=list)
    jumpers: dict[str, int] = field(default_factory=dict)
    drops: dict[tuple[str, str], Drawing] = field(default_factory=dict)
    pts: dict[tuple[int, str], list[int]] = field(default_factory=dict)
    blocked: list[int] = field(default_factory=list)
    reach: dict[tuple[int, str], int] = field(default_factory=dict)
    tiles: list[tuple[int, int]] = field(default_factory=list)
    lane_x0: int = 0

    @property
    def lay(self) -> dict:
        """Kit layout data."""
        return self.kit.data["layout"]

    @property
    def g(self) -> int:
        """Grid in nm."""
        return self.kit.grid_nm

    @property
    def x0_ch(self) -> int:
        """The channel's (and the pins') left edge in nm: the rows' outer ring edge."""
        return min(row[0].inner.x0 for row in self.placed) - self.tw

    @property
    def x1_rows(self) -> int:
        """The rows' outer right edge in nm."""
        return max(row[-1].inner.x1 for row in self.placed) + self.tw

    def riser_w(self) -> int:
        """Width in nm of a riser line (short side of its via pad)."""
        return riser_width(self.kit)

    def span(self, key: tuple[int, str]) -> tuple[int, int] | None:
        """(first, last) connection column of a track in nm, None before it has one."""
        xs = self.pts.get(key, [])
        return (min(xs), max(xs)) if xs else None

    def block(self, x: int) -> None:
        """Take column x for a riser."""
        self.blocked.append(x)


def _drop_plan(c: _Ctx) -> list[_Drop]:
    """Every terminal's drop column (x only: the top row moves once the channel is known), in
    drawing order: rows bottom first, devices left to right, terminals as `_terms` and
    `_group_terms` list them."""
    out: list[_Drop] = []
    for row_i, row in enumerate(c.placed):
        for p in row:
            if p.group is not None:
                out += _group_plan(c, row_i, p)
                continue
            bar = p.t(p.mos.gate_bar)
            cols = [p.inner.x0 + c.pitch // 2 + k * c.pitch for k in range(p.inner.w // c.pitch)]
            cols = [snap_down(x, c.g) for x in cols if abs(x - bar.cx) >= c.pitch]
            for t, n in _terms(p):
                if t == "g":
                    out.append(_Drop(row_i, p, p.dev.name, t, n, snap_down(bar.cx, c.g),
                                     p.mos.gate_bar, True))
                else:
                    src = p.mos.d_bus if t == "d" else p.mos.s_bus
                    out.append(_Drop(row_i, p, p.dev.name, t, n, cols.pop(0), src, False))
    return out


def _group_plan(c: _Ctx, row_i: int, p: Placed) -> list[_Drop]:
    """A matched array's drops: each gate from its bar, each drain and the common source
    (unless on the ring) from its bus, at free drop columns."""
    arr, gr, g = p.mos, p.group, c.g
    gcol = _gate_columns(c, p)
    cols = [snap_down(p.inner.x0 + c.pitch // 2 + k * c.pitch, g) for k in range(p.inner.w // c.pitch)]
    cols = [x for x in cols if all(abs(x - y) >= c.pitch for y in gcol.values())]
    lab = {gr.a.name: "A", gr.b.name: "B"}
    out = []
    for name, t, n in _group_terms(p):
        if t == "g":
            out.append(_Drop(row_i, p, name, t, n, gcol[lab[name]], arr.bars[lab[name]], True))
            continue
        if not cols:
            raise ValueError(f"{gr.match.name}: no free drop column for {name}.{t}")
        src = arr.buses[lab[name] if t == "d" else "S"]
        out.append(_Drop(row_i, p, name, t, n, cols.pop(0), src, False))
    return out


def _column(c: _Ctx, spans: list[tuple[int, int] | None], lo: int | None = None,
            hi: int | None = None) -> int | None:
    """A free riser column (glasp.devices.channel.best_column) a drop pitch clear of every
    column taken, within [lo, hi] (default: from a drop pitch inside the channel's left edge)."""
    lo = c.x0_ch + c.pitch if lo is None else lo
    return best_column(c.blocked, lo, spans, c.pitch, c.g, hi)


def _tap_key(c: _Ctx, net: str, x: int) -> tuple[int, str]:
    """The track of `net` a stack at column x joins: of its halves, the one whose span x
    extends least (the upper on a tie)."""
    keys = [k for k in ((1, net), (0, net)) if k in c.pts]
    return min(keys, key=lambda k: extension(x, c.span(k)))


def _channel(c: _Ctx, circ: Circuit, drops: list[_Drop], caps: list[_Cap]) -> None:
    """Plan the channel: each track's connection columns (drops, the pin's left edge, its
    jumper, MIM stacks), rows by left-edge packing in each half, their y (nm); then move the
    top row above the channel."""
    kit, lay, g = c.kit, c.lay, c.g
    bus, riser = lay["bus"], lay["riser"]
    c.t_h, t_long = via.pad_size(kit, bus, [via.cut_below(kit, bus), via.cut_below(kit, riser)])
    c.t_end = t_long // 2
    for d in drops:
        c.pts.setdefault((d.row, d.net), []).append(d.x)
    for cap in caps:
        for net in cap.track_nets():
            if (0, net) not in c.pts and (1, net) not in c.pts:
                c.pts[(1, net)] = []
    c.both = sorted(n for h, n in c.pts if h == 0 and (1, n) in c.pts)
    for net in circ.pins:
        key = next((k for k in ((0, net), (1, net)) if k in c.pts), None)
        if key is not None:
            c.pts[key].append(c.x0_ch + c.t_end)          # the track reaches the left edge
    c.blocked = sorted({d.x for d in drops})
    for n in c.both:
        x = _column(c, [c.span((0, n)), c.span((1, n))])
        c.jumpers[n] = x
        c.block(x)
        c.pts[(0, n)].append(x)
        c.pts[(1, n)].append(x)
    _plan_mims(c, caps)
    _rows(c)


def _extent(c: _Ctx, key: tuple[int, str], packing: bool = False) -> tuple[int, int]:
    """Metal x range in nm of a track: its connection columns grown by half a via pad (for
    packing, on to the lane it reaches beside)."""
    span = c.span(key)
    if span is None and packing and key in c.reach:
        span = (c.reach[key], c.reach[key])
    if span is None:
        raise ValueError(f"track {key[1]} in channel half {key[0]} has no connection")
    x1 = max(span[1], c.reach.get(key, span[1])) if packing else span[1]
    return span[0] - c.t_end, x1 + c.t_end


def _rows(c: _Ctx) -> None:
    """Pack each half's tracks into rows and give each row its y (nm); move the top row."""
    kit, lay, g = c.kit, c.lay, c.g
    bus, riser = lay["bus"], lay["riser"]
    space = via.space(kit, bus)
    n_rows = []
    for h in (0, 1):
        spans = {k: _extent(c, k, packing=True) for k in c.pts if k[0] == h}
        rows = pack_rows(spans, space)
        c.track_rows.update(rows)
        n_rows.append(max(rows.values(), default=-1) + 1)
    c.channel_rows = (n_rows[0], n_rows[1])
    t_pitch = even_up(c.t_h + via.space(kit, bus), g)
    gap = even_up(via.space(kit, riser) + c.t_h, g)
    y_n = c.placed[0][0].inner.y1 + c.tw            # bottom row ring, outer top
    y_u0 = y_n + n_rows[0] * t_pitch + gap
    for (h, n), k in c.track_rows.items():
        row = k if h == 0 else n_rows[1] - 1 - k    # upper half: row 0 nearest the top row
        c.track_y[(h, n)] = (y_n if h == 0 else y_u0) + row * t_pitch + c.t_h // 2
    y_p = y_u0 + n_rows[1] * t_pitch                # top row ring, outer bottom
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




# ---------------------------------------------------------------- MIMs


def mim_over_devices(kit: Kit) -> bool:
    """True where the kit's MIM bottom plate lies above the riser conductor (kit data
    layout.mim.bottom, layout.riser), so that a MIM may sit over the routed devices."""
    lay = kit.data["layout"]
    return via.level(kit, lay["mim"]["bottom"]) > via.level(kit, lay["riser"])


def mim_gap(kit: Kit) -> int:
    """Least gap in nm between two MIMs' drawn boxes (their top-plate stacks included): the
    kit's cap-to-cap spacing less both bottom-plate enclosures, the cap to other bottom-plate
    conductor spacing, and the top and bottom conductors' spacing."""
    m = kit.data["layout"]["mim"]
    return max(kit.rule("mim_space") - 2 * kit.rule("mim_bottom_enc"), kit.rule("mim_other_space"),
               via.space(kit, m["top"]), via.space(kit, m["bottom"]))


def _top_half(kit: Kit) -> int:
    """Half the widest pad in nm of a stack from the bus up to the MIM's top conductor."""
    lay = kit.data["layout"]
    return max(max(sz) for sz in via.stack_pads(kit, lay["bus"], lay["mim"]["top"]).values()) // 2


def lane_pitch(kit: Kit) -> int:
    """Pitch in nm of the lanes beside the block (widest stack pad from the strap conductor up
    to the MIM's top conductor, plus its spacing)."""
    lay = kit.data["layout"]
    pads = via.stack_pads(kit, lay["strap"], lay["mim"]["top"])
    return even_up(max(max(sz) + via.space(kit, m) for m, sz in pads.items()), kit.grid_nm)


def _far_x(c: _Ctx, row: int) -> tuple[int, int, int]:
    """x range and width in nm of a row's far ring side on the strap conductor (all its
    rings), before the rings are drawn."""
    k = 0 if row == 0 else 1
    ps = c.placed[row]
    kind = RING_KIND[ps[0].mos.kind]
    first = ring(c.kit, kind, Rect(0, 0, ps[0].inner.w, ps[0].inner.h)).strap[k]
    last = ring(c.kit, kind, Rect(0, 0, ps[-1].inner.w, ps[-1].inner.h)).strap[k]
    return first.x0 + ps[0].inner.x0, last.x1 + ps[-1].inner.x0, first.h


def _far_side(c: _Ctx, row: int) -> Rect:
    """A row's far ring side on the strap conductor, all its rings (nm, once drawn)."""
    k = 0 if row == 0 else 1
    out = c.placed[row][0].ring.strap[k]
    for p in c.placed[row][1:]:
        out = out.union(p.ring.strap[k])
    return out


def _caps(c: _Ctx, circ: Circuit) -> list[_Cap]:
    """The circuit's MIMs, each with the row whose ring carries its bottom net (if any)."""
    out = []
    for d in circ.devices:
        if d.kind == "mim":
            rows = [i for i in (0, 1) if c.bulks[i] == d.nets["n"]]
            out.append(_Cap(d, rows[0] if rows else None))
    return out


def _plan_mims(c: _Ctx, caps: list[_Cap]) -> None:
    """Columns of every MIM's stacks (x only): over the devices where the kit allows it and
    the MIM fits, else beside."""
    rest = caps
    if mim_over_devices(c.kit):
        rest = [cap for cap in caps if not _plan_over(c, cap)]
    _plan_beside(c, rest)


def _plan_over(c: _Ctx, cap: _Cap) -> bool:
    """Put MIM `cap` over the devices, as far right as it fits: clear of the MIMs already there
    (`mim_gap`), its box within the rows (within its ring row for a MIM hung from a ring), its
    top stack at a free column left of the cap, its bottom pad on the far ring side of its ring
    row (the MIM flipped for the bottom row) or its bottom stack at a free column under the
    cap. False when it does not fit."""
    kit, lay, g = c.kit, c.lay, c.g
    mm = mim(kit, cap.dev.w_nm, cap.dev.l_nm, pad=cap.ring_row is not None)
    mm = flipped(mm) if cap.ring_row == 0 else mm
    bb, gap, half = mm.drawing.bbox(), mim_gap(kit), _top_half(kit)
    x0, x1 = c.x0_ch, c.x1_rows
    hi, lo_pad = x1 - bb.x1, None
    if cap.ring_row is not None:                 # over its ring's row, its pad on the far side
        s0, s1, sh = _far_x(c, cap.ring_row)
        hi = min(hi, c.placed[cap.ring_row][-1].inner.x1 + c.tw - bb.x1, s1 - sh - mm.bottom_pad.x1)
        lo_pad = s0 + sh - mm.bottom_pad.x0
    bot = via.stack_pads(kit, lay["bus"], lay["mim"]["bottom"])
    mx = max(max(sz) for sz in bot.values()) // 2
    dx = snap_down(hi, g)
    while lo_pad is None or dx >= lo_pad:
        lim = snap_down(dx + mm.cap.x0 - mm.stack_clear_nm, g)
        x_s = _column(c, [(lim, lim)], hi=lim)
        if x_s is None or x_s - half < x0:
            return False
        clash = [t for t in c.tiles if t[0] < dx + bb.x1 + gap and x_s - half - gap < t[1]]
        if clash:
            dx = snap_down(min(t[0] for t in clash) - gap - bb.x1, g)
            continue
        x_b = None
        if cap.ring_row is None:
            c.blocked.append(x_s)
            x_b = _nearest_column(c, cap.dev.nets["n"], dx + mm.cap.x0 + mx, dx + mm.cap.x1 - mx)
            c.blocked.pop()
            if x_b is None:
                dx = snap_down(dx - c.pitch, g)
                continue
        cap.mm, cap.mode, cap.dx, cap.x_top = mm, "over", dx, x_s
        c.tiles.append((x_s - half, dx + bb.x1))
        c.block(x_s)
        cap.key_p = _tap_key(c, cap.dev.nets["p"], x_s)
        c.pts[cap.key_p].append(x_s)
        if x_b is not None:
            cap.x_bot = x_b
            c.block(x_b)
            cap.key_n = _tap_key(c, cap.dev.nets["n"], x_b)
            c.pts[cap.key_n].append(x_b)
        return True
    return False


def _nearest_column(c: _Ctx, net: str, lo: int, hi: int) -> int | None:
    """A free column in [lo, hi] (nm) adding the least length to one of `net`'s tracks (the
    upper on a tie); None when none is free."""
    best: tuple[tuple[int, int], int] | None = None
    for k in ((1, net), (0, net)):
        if k in c.pts:
            x = _column(c, [c.span(k)], lo, hi)
            if x is not None and (best is None or (extension(x, c.span(k)), 1 - k[0]) < best[0]):
                best = ((extension(x, c.span(k)), 1 - k[0]), x)
    return None if best is None else best[1]


def _plan_beside(c: _Ctx, caps: list[_Cap]) -> None:
    """MIMs beside the block: two lanes each right of the channel's end (the top plate's and
    the bottom plate's), in an order set once the rows are known (`_beside`). Until then each
    track a lane joins reaches the last lane for packing (`reach`)."""
    if not caps:
        return
    lp = lane_pitch(c.kit)
    c.lane_x0 = snap_up(max(c.x1_rows + lp, max(c.blocked, default=c.x0_ch) + max(c.pitch, lp)), c.g)
    x_far = c.lane_x0 + (2 * len(caps) - 1) * lp
    for cap in caps:
        cap.mode = "beside"
        cap.key_p = _tap_key(c, cap.dev.nets["p"], x_far)
        c.reach[cap.key_p] = x_far
        if cap.ring_row is None:
            cap.key_n = _tap_key(c, cap.dev.nets["n"], x_far)
            c.reach[cap.key_n] = x_far


def _over_dy(c: _Ctx, cap: _Cap) -> int:
    """y offset in nm of a MIM over the devices: its bottom pad on its ring row's far side;
    or, for a bottom plate on a track, centred on the rows where that keeps the track's stack
    under the cap (else as near as it does)."""
    mm, g = cap.mm, c.g
    if cap.ring_row is not None:
        return _far_side(c, cap.ring_row).cy - mm.bottom_pad.cy
    bb = mm.drawing.bbox()
    bot = via.stack_pads(c.kit, c.lay["bus"], c.lay["mim"]["bottom"])
    m = max(min(sz) for sz in bot.values()) // 2
    yn = c.track_y[cap.key_n]
    lo, hi = yn + m - mm.cap.y1, yn - m - mm.cap.y0
    y0, y1 = c.placed[0][0].ring.outer.y0, c.placed[1][0].ring.outer.y1
    want = snap_down((y0 + y1) // 2 - (bb.y0 + bb.y1) // 2, g)
    a, b = max(lo, y0 - bb.y0), min(hi, y1 - bb.y1)
    if a <= b:
        lo, hi = a, b
    return min(max(want, snap_up(lo, g)), snap_down(hi, g))


def _draw_over(c: _Ctx, cap: _Cap) -> None:
    """A MIM over the devices: placed, its top plate's stack and strap, its bottom plate's
    stack on its track (its ring pad is part of its drawing)."""
    kit, rw = c.kit, c.riser_w()
    cap.dy = _over_dy(c, cap)
    yp = c.track_y[cap.key_p]
    top_tap(kit, c.top, cap.mm.plate.move(cap.dx, cap.dy), cap.x_top, yp)
    c.busy.append((cap.x_top, yp - rw, yp + rw))
    if cap.key_n is not None:
        yn = c.track_y[cap.key_n]
        via.via_stack(kit, c.top, c.lay["bus"], c.lay["mim"]["bottom"], cap.x_bot, yn)
        c.busy.append((cap.x_bot, yn - rw, yn + rw))


@dataclass
class _Lane:
    """A vertical line left of the MIM column from `anchor` (a track's y, or a ring side's)
    to `target` (where it turns right into the MIM), on `layer`, `w` wide (nm)."""

    cap: _Cap
    layer: str
    anchor: int
    target: int
    w: int
    ring: Rect | None = None
    x: int = 0
    net: str = ""           # the net the lane carries (lanes of one net may cross)

    def ys(self) -> tuple[int, int]:
        """y range in nm of the vertical line."""
        return min(self.anchor, self.target) - self.w // 2, max(self.anchor, self.target) + self.w // 2


def _crosses(a: _Lane, y: int, b: _Lane, space: int) -> bool:
    """True when a horizontal of lane `a` at y would come within `space` of lane b's line."""
    y0, y1 = b.ys()
    return a is not b and a.layer == b.layer and not (a.net and a.net == b.net) \
        and y0 - space - a.w // 2 < y < y1 + space + a.w // 2


def _lane_order(c: _Ctx, lanes: list[_Lane], y_mid: int) -> list[_Lane]:
    """Lanes left to right such that no lane's turn into its MIM (rightward, at its target)
    crosses a lane right of it, and no ring lane's run from its ring (leftward, at its anchor)
    crosses a lane left of it; the lanes of MIMs farther from the channel's middle first.
    ValueError when no order does."""
    after: dict[int, set[int]] = {i: set() for i in range(len(lanes))}   # i left of each j
    for i, a in enumerate(lanes):
        sp = via.space(c.kit, a.layer)
        for j, b in enumerate(lanes):
            if _crosses(a, a.target, b, sp):
                after[j].add(i)
            if a.ring is not None and _crosses(a, a.anchor, b, sp):
                after[i].add(j)
    need = {i: sum(i in s for s in after.values()) for i in after}
    out: list[_Lane] = []
    while need:
        ready = [i for i, n in need.items() if n == 0]
        if not ready:
            raise ValueError("MIMs beside the block: their lanes cannot be ordered without a crossing")
        i = min(ready, key=lambda k: (-abs(lanes[k].target - y_mid), k))
        out.append(lanes[i])
        del need[i]
        for j in after[i]:
            if j in need:
                need[j] -= 1
    return out


def _beside(c: _Ctx, caps: list[_Cap]) -> None:
    """The MIMs beside the block, stacked in a column centred on the channel (those on the
    bottom row's ring lowest, on the top row's highest, each pad towards what it joins), and
    their lanes: ordered (`_lane_order`), each joined to its track (or ring side)."""
    if not caps:
        return
    kit, lay, g = c.kit, c.lay, c.g
    strap, top = lay["strap"], lay["mim"]["top"]
    y_mid = (c.placed[0][0].ring.outer.y1 + c.placed[1][0].ring.outer.y0) // 2
    # those on no ring in their top plates' track order (bottom up), so that the top plates'
    # lanes (one layer) need not cross
    free = sorted((cap for cap in caps if cap.ring_row is None), key=lambda cap: c.track_y[cap.key_p])
    order = ([cap for cap in caps if cap.ring_row == 0] + free
             + [cap for cap in caps if cap.ring_row == 1])
    gap = mim_gap(kit)
    base = [mim(kit, cap.dev.w_nm, cap.dev.l_nm) for cap in order]
    y = snap_down(y_mid - (sum(m.drawing.bbox().h for m in base) + gap * (len(base) - 1)) // 2, g)
    lp = lane_pitch(kit)
    x_last = c.lane_x0 + (2 * len(caps) - 1) * lp
    rows_x1 = _outline(c.top, c.placed, c.rings, []).x1
    sp = max(via.space(kit, m) for m in via.metals(kit)[: via.level(kit, lay["riser"]) + 1])
    lanes: list[_Lane] = []
    w_top = max(via.stack_pads(kit, lay["bus"], top)[top])
    for cap, mm in zip(order, base):
        h = mm.drawing.bbox().h
        flip = cap.ring_row == 0 or (cap.ring_row is None and y + h // 2 > y_mid)
        cap.mm = flipped(mm) if flip else mm
        bb = cap.mm.drawing.bbox()
        cap.dy = y - bb.y0
        y += h + gap
        cap.dx = snap_up(max(x_last + cap.mm.stack_clear_nm - cap.mm.cap.x0, rows_x1 + sp - bb.x0), g)
    dx = max(cap.dx for cap in order)
    for cap in order:
        cap.dx = dx
        plate = cap.mm.plate.move(cap.dx, cap.dy)
        yp = c.track_y[cap.key_p]
        yc = min(max(yp, plate.y0 + w_top // 2), plate.y1 - w_top // 2)
        lanes.append(_Lane(cap, top, yp, yc, w_top, net=cap.dev.nets["p"]))
        pad = cap.mm.bottom_pad.move(cap.dx, cap.dy)
        if cap.ring_row is None:
            lanes.append(_Lane(cap, strap, c.track_y[cap.key_n], pad.cy, pad.h, net=cap.dev.nets["n"]))
        else:
            side = _far_side(c, cap.ring_row)
            lanes.append(_Lane(cap, strap, side.cy, pad.cy, pad.h, side, net=cap.dev.nets["n"]))
    for k, ln in enumerate(_lane_order(c, lanes, y_mid)):
        ln.x = c.lane_x0 + k * lp
        _draw_lane(c, ln)


def _draw_lane(c: _Ctx, ln: _Lane) -> None:
    """One lane: the top plate's stack on its track, the top-conductor strap to the plate
    (`top_tap`); or the bottom plate's line on the strap conductor from its track's stack (or
    its ring side) to the MIM's pad."""
    kit, lay, cap, rw = c.kit, c.lay, ln.cap, c.riser_w()
    if ln.layer == lay["mim"]["top"]:
        top_tap(kit, c.top, cap.mm.plate.move(cap.dx, cap.dy), ln.x, ln.anchor)
        c.busy.append((ln.x, ln.anchor - rw, ln.anchor + rw))
        c.pts[cap.key_p].append(ln.x)
        return
    strap, w, x = lay["strap"], ln.w, ln.x
    if ln.ring is None:
        via.via_stack(kit, c.top, strap, lay["bus"], x, ln.anchor)
        c.pts[cap.key_n].append(x)
    else:
        s = ln.ring
        c.top.add(strap, Rect(s.x1 - s.h, s.y0, x - w // 2 + w, s.y1))
    y0, y1 = ln.ys()
    c.top.add(strap, Rect(x - w // 2, y0, x - w // 2 + w, y1))
    pad = cap.mm.bottom_pad.move(cap.dx, cap.dy)
    c.top.add(strap, Rect(x - w // 2, pad.y0, pad.x1, pad.y1))


def _draw_drops(c: _Ctx, drops: list[_Drop]) -> None:
    """Every device terminal down (or up) to its net's track: a stack at its start (from the
    strap conductor at a gate bar, from the bus at a bus), a riser, a stack on the track."""
    kit, strap, bus, riser, g = c.kit, c.lay["strap"], c.lay["bus"], c.lay["riser"], c.g
    for d in drops:
        mark = _mark(c.top)
        y = d.p.t(d.src).cy
        if d.gate:
            y = snap_down(y, g)
            via.via_stack(kit, c.top, strap, riser, d.x, y)
        else:
            via.via_stack(kit, c.top, bus, riser, d.x, y)
        yt = c.track_y[(d.row, d.net)]
        via.via_stack(kit, c.top, bus, riser, d.x, yt)
        _riser(c, d.x, y, yt)
        c.drops[(d.name, d.term)] = _since(c.top, mark)
        if d.p.group is not None and d.term == "s":
            c.drops[(d.p.group.b.name, "s")] = c.drops[(d.name, "s")]


def _draw_jumpers(c: _Ctx) -> None:
    """The riser joining each net's two tracks."""
    for n in c.both:
        ya, yb = sorted((c.track_y[(0, n)], c.track_y[(1, n)]))
        c.busy.append(jumper(c.kit, c.top, c.jumpers[n], ya, yb))


def _draw_tracks(c: _Ctx) -> None:
    """Each track, from its first to its last connection plus half a via pad."""
    bus = c.lay["bus"]
    for key, y in sorted(c.track_y.items()):
        x0, x1 = _extent(c, key)
        c.tracks[key] = c.top.add(bus, Rect(x0, y - c.t_h // 2, x1, y - c.t_h // 2 + c.t_h))


def _pins(c: _Ctx, circ: Circuit) -> None:
    """A pin rectangle and texts (kit `layout.pin` purposes) for every pin of `circ`: at the
    left end of its track (the lower half's when it has one), else on its ring's far side."""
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


def label_nets(kit: Kit, blk: Block, nets: Sequence[str]) -> None:
    """A plain name (no pin, no port: the kit's `layout.pin.net` purposes) on each of `nets` at
    the middle of its track, so that an extracted netlist keeps the net's name (for a bench that
    probes a node inside the block); ValueError for a net without a track."""
    bus = kit.data["layout"]["bus"]
    for net in nets:
        try:
            tr = blk.track(net)
        except KeyError:
            raise ValueError(f"net {net} has no track to name") from None
        for pr in kit.data["layout"]["pin"]["net"]:
            blk.top.label(f"{bus}_{pr}", net, tr.cx, tr.cy)


def build(kit: Kit, circ: Circuit, rows: tuple[Sequence[Entry], Sequence[Entry]], *,
          pins: bool = True) -> Block:
    """Lay out `circ`: rows[0] (bottom, one MOS kind) and rows[1] (top, the other kind), each
    a list of device names and `Matched` pairs, the circuit's MIMs over the devices or beside
    them, pins on the circuit's pins (none when `pins` is False: an assembler that draws its
    own)."""
    pitch = drop_pitch(kit)
    devs = [[_entry(circ, e) for e in r] for r in rows]
    bulks = [(d[0].a if isinstance(d[0], _Group) else d[0]).nets["b"] for d in devs]
    placed = [_place_row(kit, devs[0], bulks[0], False, pitch),
              _place_row(kit, devs[1], bulks[1], True, pitch)]
    c = _Ctx(kit, Drawing(), placed, bulks, pitch, tap_width(kit))
    caps = _caps(c, circ)
    drops = _drop_plan(c)
    _channel(c, circ, drops, caps)
    _rings(c)
    _draw_drops(c, drops)
    _draw_jumpers(c)
    for cap in caps:
        if cap.mode == "over":
            _draw_over(c, cap)
    _beside(c, [cap for cap in caps if cap.mode == "beside"])
    _draw_tracks(c)
    if pins:
        _pins(c, circ)
    mims = [(cap.mm, cap.dx, cap.dy) for cap in caps]
    g = kit.grid_nm
    bb = _outline(c.top, placed, c.rings, mims)
    bb = Rect(snap_down(bb.x0, g), snap_down(bb.y0, g), snap_up(bb.x1, g), snap_up(bb.y1, g))
    c.top.add("boundary", bb)
    c.top.check_grid(g)
    return Block(c.top, placed, c.rings, mims, bb, dict(c.tracks), list(c.busy), pitch,
                 dict(c.drops), dict(c.track_rows), c.channel_rows)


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
    for mm, dx, dy in blk.mims:
        c = sub(mm.name, mm.drawing)
        topc.add(gdstk.Reference(c, (dx / 1000, dy / 1000)))
    lib.add(topc)
    for cname in sorted(cells):
        lib.add(cells[cname])
    return lib
