"""Tiers stacked vertically and joined by a spine of vertical trunks on the left.

A `Tier` is one two-row block of the placer (glasp.devices.place.build) drawn from a
sub-circuit of the whole (`sub_circuit`): its devices, with as pins every net that leaves
the tier. `build_stack` builds every tier without its pins, then stacks them bottom to top at
the least spacing the layers allow:

- every GDS layer keeps its spacing rule (`<role>_space`, the largest of the roles drawn on
  that layer) between the tiers' shapes, compared by their y extents alone (conservative:
  x is not looked at);
- facing rows of one MOS kind on one bulk net sit at the least spacing of their conductors
  (the taps at tap spacing) and their ring implants and well are bridged across the gap, so
  that they merge instead of leaving a gap below their spacing; one kind on two bulk nets is
  refused;
- a row facing a row of the other kind keeps the well rule (`<well>_enc_<kind in it>` plus
  `<well>_<other kind>_space` between the rings, as the placer's channel does) and the two
  kinds' implants do not overlap.

A row may hold either kind, so that adjacent tiers face each other with rows of one kind
(N-P, P-N, N-P, ...). Then the spine: one trunk on `layout.riser` for each net used in two or
more tiers, or with more than one shape in a tier (a ring and a track), or a top pin; left of
every tier, in columns at the riser pitch (place.drop_pitch, first free column by
place.free_x, so trunks with disjoint spans share a column). Each tier's shape of the net (the
left end of its track on `layout.bus`; for a bulk net the left side of the row's first ring,
on `layout.strap`, at the row's mid-height) is joined to its trunk by a horizontal extension on
the shape's layer and a via stack. The top-level pins sit on the trunks of the top pins, the
outermost columns, one below the other from the top in the circuit's pin order: a pin
rectangle and texts on the kit's `layout.pin` purposes of the riser.

`to_library` writes one top cell: every tier's routing flattened into it, the devices, rings
and MIMs as the shared subcells the placer uses. No tier is a subcell, so LVS sees one flat
netlist of devices (no tier ports to match, no label inside a subcell) exactly as for one
placer block.
All geometry is integer nm; no kit or cell names appear here.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from typing import Sequence

import gdstk

from glasp.circuit import Circuit, Device
from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, snap_down, snap_up
from glasp.devices.place import (PIN_LEN_NM, RING_KIND, Block, Entry, Matched, Placed, build,
                                 drop_pitch, free_x, riser_line, riser_width)
from glasp.kits import Kit

NO_SPACING = ("boundary",)     # roles that take no part in the spacing between tiers


@dataclass(frozen=True)
class Tier:
    """A tier: its name and its two rows, bottom first (device names and `Matched` pairs, as
    place.build takes them; either row may hold either MOS kind), and the MIMs the placer
    draws with it (`caps`, device names: over its devices or beside them, as place.build places them)."""

    name: str
    rows: tuple[tuple[Entry, ...], tuple[Entry, ...]]
    caps: tuple[str, ...] = ()

    def entries(self) -> tuple[Entry, ...]:
        """Row entries (bottom row first), then the MIMs."""
        return tuple(self.rows[0]) + tuple(self.rows[1]) + tuple(self.caps)


@dataclass
class StackedTier:
    """A built tier: its sub-circuit, its block (tier coordinates) and its y offset (nm)."""

    tier: Tier
    circ: Circuit
    block: Block
    dy: int
    flat: Drawing          # everything the tier draws, flattened, in stack coordinates

    @property
    def outline(self) -> Rect:
        """Bounding box of the tier in stack coordinates (nm)."""
        return self.flat.bbox()


@dataclass(frozen=True)
class Tap:
    """Where a tier meets a trunk: net, the tier shape's layer role, the shape and the y of
    the join (stack coordinates, nm)."""

    net: str
    tier: str
    layer: str
    shape: Rect
    y: int


@dataclass
class Stacked:
    """The stack: its top-level drawing (the tiers' routing, the bridges between facing rows,
    the spine, the pins and the boundary), the built tiers bottom up, the trunks by net
    (riser rectangles), the taps, the pin rectangles, the boundary and the spine (nm)."""

    top: Drawing
    tiers: list[StackedTier]
    trunks: dict[str, Rect]
    taps: list[Tap]
    pins: dict[str, Rect]
    boundary: Rect
    spine: Rect          # the trunk columns' x range (pad to pad) by the stack's height

    def tier(self, name: str) -> StackedTier:
        """The built tier called `name`."""
        for t in self.tiers:
            if t.tier.name == name:
                return t
        raise KeyError(name)


# ---------------------------------------------------------------- sub-circuits


def _device(circ: Circuit, name: str) -> Device | None:
    try:
        return circ.device(name)
    except KeyError:
        return None


def tier_devices(circ: Circuit, entries: Sequence[Entry]) -> tuple[Device, ...]:
    """The devices of row entries and MIM names `entries` of `circ`: each name's device, each
    `Matched` pair's two devices and its two dummies (those of `circ` when it holds them, which
    must be the ones the array draws, else made here)."""
    out: list[Device] = []
    for e in entries:
        if not isinstance(e, Matched):
            d = _device(circ, e)
            if d is None:
                raise ValueError(f"no device {e} in {circ.name}")
            out.append(d)
            continue
        a, b = _device(circ, e.a), _device(circ, e.b)
        if a is None or b is None:
            raise ValueError(f"{e.name}: no device {e.a if a is None else e.b} in {circ.name}")
        out += [a, b]
        for dm in e.dummies(a, b):
            have = _device(circ, dm.name)
            if have is not None and have != dm:
                raise ValueError(f"{e.name}: {circ.name} has dummy {have}, the array draws {dm}")
            out.append(dm)
    names = [d.name for d in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"devices named twice: {', '.join(dup)}")
    return tuple(out)


def sub_circuit(circ: Circuit, devices: Sequence[Entry], top_pins: Sequence[str],
                name: str | None = None) -> Circuit:
    """The circuit of a tier: the devices of `devices` (names and `Matched` pairs, with the
    pairs' dummies: tier_devices) and as pins every net of theirs that leaves the tier: a net
    in `top_pins` or a net of a device of `circ` outside the tier (bulk nets included). Pins
    in `top_pins` order, then the others by name."""
    devs = tier_devices(circ, devices)
    own = {d.name for d in devs}
    used = {n for d in devs for n in d.nets.values()}
    outside = {n for d in circ.devices if d.name not in own for n in d.nets.values()}
    leave = used & (set(top_pins) | outside)
    pins = tuple(p for p in top_pins if p in leave)
    pins += tuple(sorted(leave - set(pins)))
    return Circuit(name or circ.name, pins, devs)


# ---------------------------------------------------------------- drawing helpers


def flatten(blk: Block) -> Drawing:
    """Everything `blk` draws (its routing, devices, rings and MIM) in one drawing, in block
    coordinates, without its boundary."""
    d = Drawing()
    for role in sorted(blk.top.rects):
        if role not in NO_SPACING:
            for r in blk.top.rects[role]:
                d.add(role, r)
    d.labels = list(blk.top.labels)
    for row in blk.rows:
        for p in row:
            d.merge(p.mos.drawing, p.dx, p.dy, mirror_y=p.mirror)
    for rg, dx, dy in blk.rings:
        d.merge(rg.drawing, dx, dy)
    for mm, dx, dy in blk.mims:
        d.merge(mm.drawing, dx, dy)
    return d


def _moved(d: Drawing, dy: int) -> Drawing:
    out = Drawing()
    out.merge(d, 0, dy)
    return out


def _extents(kit: Kit, d: Drawing) -> dict[tuple[int, int], tuple[int, int]]:
    """(lowest y0, highest y1) in nm of the shapes on each GDS layer of `d`."""
    out: dict[tuple[int, int], tuple[int, int]] = {}
    for role, rs in d.rects.items():
        if role in NO_SPACING or not rs:
            continue
        key = kit.layer(role)
        lo, hi = min(r.y0 for r in rs), max(r.y1 for r in rs)
        if key in out:
            lo, hi = min(lo, out[key][0]), max(hi, out[key][1])
        out[key] = (lo, hi)
    return out


def layer_space(kit: Kit, key: tuple[int, int]) -> int:
    """Spacing in nm between shapes on GDS layer `key`: the largest `<role>_space` rule of the
    roles drawn on it; ValueError when none of them has one."""
    roles = sorted(r for r, v in kit.layers.items() if v == key)
    rules = [kit.rule(f"{r}_space") for r in roles if f"{r}_space" in kit.rules]
    if not rules:
        raise ValueError(f"kit {kit.name}: no spacing rule for the layer of roles "
                         f"{', '.join(roles)} (add <role>_space to the kit's rules)")
    return max(rules)


def _ring_roles(kit: Kit, kind: str) -> dict[str, int]:
    """Layer roles a tap ring of `kind` draws around its tap, with their enclosure (nm): its
    implants and, for a kind inside the well, the well."""
    lay = kit.data["layout"]
    out = {imp: kit.rule(f"{imp}_enc_{kind}") for imp in lay["implants"][kind]}
    if kind in lay["in_well"]:
        out[lay["well"]] = kit.rule(f"{lay['well']}_enc_{kind}")
    return out


@dataclass(frozen=True)
class _Face:
    """A row as its neighbour tier sees it: tap kind, bulk net, ring outer box (tier
    coordinates, nm)."""

    kind: str
    bulk: str
    outer: Rect


def _face(blk: Block, row: int) -> _Face:
    ps = blk.rows[row]
    outer = ps[0].ring.outer.union(ps[-1].ring.outer)
    return _Face(RING_KIND[ps[0].mos.kind], ps[0].dev.nets["b"], outer)


# ---------------------------------------------------------------- stacking


def _least_dy(kit: Kit, placed: list[StackedTier], blk: Block, flat: Drawing) -> int:
    """The least y offset (nm, on grid) of tier `blk` (whose flattened drawing is `flat`) above
    the tiers `placed`."""
    lay = kit.data["layout"]
    ext = _extents(kit, flat)
    lo_face = _face(placed[-1].block, 1)
    lo_outer = lo_face.outer.move(0, placed[-1].dy)
    up = _face(blk, 0)
    merged: set[tuple[int, int]] = set()
    need: list[int] = []
    if lo_face.kind == up.kind:
        if lo_face.bulk != up.bulk:
            raise ValueError(f"facing rows of one kind on bulk nets {lo_face.bulk} and {up.bulk}: "
                             "their wells and implants would merge")
        merged = {kit.layer(r) for r in _ring_roles(kit, up.kind)}
    else:
        inside = [k for k in (lo_face.kind, up.kind) if k in lay["in_well"]]
        if len(inside) == 1:
            out_k = up.kind if inside[0] == lo_face.kind else lo_face.kind
            well = lay["well"]
            need.append(lo_outer.y1 + kit.rule(f"{well}_enc_{inside[0]}")
                        + kit.rule(f"{well}_{out_k}_space") - up.outer.y0)
        lo_imp = {r: e for r, e in _ring_roles(kit, lo_face.kind).items() if r != lay["well"]}
        up_imp = {r: e for r, e in _ring_roles(kit, up.kind).items() if r != lay["well"]}
        for ra, ea in lo_imp.items():
            for rb, eb in up_imp.items():
                if kit.layer(ra) != kit.layer(rb):       # two implants never overlap
                    need.append(lo_outer.y1 + ea + eb - up.outer.y0)
    for k, st in enumerate(placed):
        below = _extents(kit, st.flat)
        for key, (y0, _) in ext.items():
            if key not in below or (k == len(placed) - 1 and key in merged):
                continue
            need.append(below[key][1] + layer_space(kit, key) - y0)
    return snap_up(max(need), kit.grid_nm)


def _bridges(kit: Kit, lo: StackedTier, hi: StackedTier) -> Drawing:
    """The implant and well bridges between facing rows of one kind (stack coordinates): over
    the x range both rows' ring bands cover, from one band to the other, where they leave a gap."""
    d = Drawing()
    a, b = _face(lo.block, 1), _face(hi.block, 0)
    if a.kind != b.kind:
        return d
    ao, bo = a.outer.move(0, lo.dy), b.outer.move(0, hi.dy)
    for role, e in sorted(_ring_roles(kit, a.kind).items()):
        x0, x1 = max(ao.x0, bo.x0) - e, min(ao.x1, bo.x1) + e
        y0, y1 = ao.y1 + e, bo.y0 - e
        if y1 > y0 and x1 > x0:
            d.add(role, Rect(x0, y0, x1, y1))
    return d


# ---------------------------------------------------------------- spine


def _tier_taps(kit: Kit, st: StackedTier) -> dict[str, list[Tap]]:
    """Each net's shapes in tier `st` the spine may join, in stack coordinates: the left end of
    the channel track of its that reaches furthest left (the placer runs a pin net's track to
    the block's left edge, the lower half's when it has two; a track trimmed to its terminals
    shares its row with other nets, so no extension may start from it) and, for a row's bulk
    net, the left side of the row's first ring at the row's mid-height."""
    lay, g = kit.data["layout"], kit.grid_nm
    blk, dy, name = st.block, st.dy, st.tier.name
    out: dict[str, list[Tap]] = {}
    for net in sorted({n for _, n in blk.tracks}):
        keys = [k for k in ((0, net), (1, net)) if k in blk.tracks]
        tr = min((blk.tracks[k] for k in keys), key=lambda r: r.x0).move(0, dy)
        out.setdefault(net, []).append(Tap(net, name, lay["bus"], tr, tr.cy))
    for i in (0, 1):
        p = blk.rows[i][0]
        side = p.ring.strap[2].move(0, dy)
        y = snap_down(p.ring.outer.cy + dy, g)
        y = min(max(y, side.y0 + side.w), side.y1 - side.w)
        out.setdefault(p.dev.nets["b"], []).append(Tap(p.dev.nets["b"], name, lay["strap"], side, y))
    return out


def _spine_left(kit: Kit, tiers: list[StackedTier]) -> int:
    """x in nm of the trunk column nearest the tiers: the widest spine pad and the largest
    spacing of the spine's metals clear of every tier shape on those metals and cuts."""
    lay = kit.data["layout"]
    pads = via.stack_pads(kit, lay["strap"], lay["riser"])
    ms = via.metals(kit)[via.level(kit, lay["strap"]): via.level(kit, lay["riser"]) + 1]
    roles = set(ms) | {via.cut_below(kit, m) for m in ms[1:]}
    keys = {kit.layer(r) for r in roles}
    x_lim = min(r.x0 for st in tiers for role, rs in st.flat.rects.items()
                if kit.layer(role) in keys for r in rs)
    half = max(max(sz) for sz in pads.values()) // 2
    sp = max(via.space(kit, m) for m in ms)
    return snap_down(x_lim - sp - half, kit.grid_nm)


def _spine(kit: Kit, d: Drawing, circ: Circuit, tiers: list[StackedTier]
           ) -> tuple[dict[str, Rect], list[Tap], dict[str, Rect], Rect]:
    """Trunks, taps and pins into `d`; returns (trunks, taps, pins, spine x range)."""
    lay, g = kit.data["layout"], kit.grid_nm
    riser, pitch, rw = lay["riser"], drop_pitch(kit), riser_width(kit)
    shapes: dict[str, list[Tap]] = {}
    for st in tiers:
        for net, taps in _tier_taps(kit, st).items():
            shapes.setdefault(net, []).extend(taps)
    missing = [p for p in circ.pins if p not in shapes]
    if missing:
        raise ValueError(f"pins {', '.join(missing)} have no shape in any tier")
    nets = sorted(n for n, ts in shapes.items() if n not in circ.pins and len(ts) > 1)
    y_top = max(st.outline.y1 for st in tiers)
    pin_y = {p: y_top - PIN_LEN_NM // 2 - k * PIN_LEN_NM for k, p in enumerate(circ.pins)}

    def span(net: str) -> tuple[int, int]:
        ys = [t.y for t in shapes[net]] + ([pin_y[net] - PIN_LEN_NM // 2, pin_y[net] + PIN_LEN_NM // 2]
                                          if net in pin_y else [])
        return min(ys) - rw, max(ys) + rw

    x_right = _spine_left(kit, tiers)
    busy: list[tuple[int, int, int]] = []
    col: dict[str, int] = {}
    for net in sorted(nets, key=lambda n: (span(n), n)):       # intervals by start: first fit
        y0, y1 = span(net)
        col[net] = free_x(0, y0, y1, busy, pitch, g)
        busy.append((col[net], y0, y1))
    u = max([c + pitch for c in col.values()], default=0)
    for net in circ.pins:                                      # outermost, in pin order
        y0, y1 = span(net)
        col[net] = free_x(u, y0, y1, busy, pitch, g)
        busy.append((col[net], y0, y1))
        u = col[net] + pitch
    trunks: dict[str, Rect] = {}
    taps: list[Tap] = []
    for net in sorted(col, key=lambda n: (col[n], n)):
        x = x_right - col[net]
        y0, y1 = span(net)
        riser_line(kit, d, x, y0 + rw, y1 - rw)
        trunks[net] = Rect(x - rw // 2, y0 + rw - rw // 2, x - rw // 2 + rw, y1 - rw + rw // 2)
        for t in sorted(shapes[net], key=lambda t: (t.y, t.tier, t.layer)):
            via.via_stack(kit, d, t.layer, riser, x, t.y)
            h = t.shape.h if t.layer == lay["bus"] else t.shape.w
            y_lo = t.shape.y0 if t.layer == lay["bus"] else snap_down(t.y - h // 2, g)
            d.add(t.layer, Rect(x, y_lo, t.shape.x0 + min(t.shape.w, h), y_lo + h))
            taps.append(t)
    pins: dict[str, Rect] = {}
    for net in circ.pins:
        x = x_right - col[net]
        rc = Rect(x - rw // 2, pin_y[net] - PIN_LEN_NM // 2, x - rw // 2 + rw,
                  pin_y[net] - PIN_LEN_NM // 2 + PIN_LEN_NM)
        for pr in lay["pin"]["rect"]:
            d.add(f"{riser}_{pr}", rc)
        for pr in lay["pin"]["text"]:
            d.label(f"{riser}_{pr}", net, rc.cx, rc.cy)
        pins[net] = rc
    xs = [x_right - c for c in col.values()] or [x_right]
    spine = Rect(min(xs) - pitch // 2, min(st.outline.y0 for st in tiers),
                 max(xs) + pitch // 2, y_top)
    return trunks, taps, pins, spine


# ---------------------------------------------------------------- the stack


def _check_cover(circ: Circuit, tiers: Sequence[Tier]) -> None:
    """ValueError unless every device of `circ` is in exactly one tier and every tier's
    devices (the pairs' dummies included) are devices of `circ`."""
    names = [d.name for t in tiers for d in tier_devices(circ, t.entries())]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise ValueError(f"devices in more than one tier: {', '.join(dup)}")
    have = {d.name for d in circ.devices}
    extra = sorted(set(names) - have)
    if extra:
        raise ValueError(f"{circ.name} lacks {', '.join(extra)} (add the pairs' dummies: "
                         "place.dummy_devices)")
    left = sorted(have - set(names))
    if left:
        raise ValueError(f"devices in no tier: {', '.join(left)}")
    tnames = [t.name for t in tiers]
    if len(set(tnames)) != len(tnames) or not tnames:
        raise ValueError(f"tier names must be unique and at least one: {tnames}")


def build_stack(kit: Kit, circ: Circuit, tiers: Sequence[Tier]) -> Stacked:
    """Lay out `circ` as `tiers` stacked bottom to top (see the module docstring)."""
    _check_cover(circ, tiers)
    top = Drawing()
    built: list[StackedTier] = []
    for t in tiers:
        sub = sub_circuit(circ, t.entries(), circ.pins, name=f"{circ.name}_{t.name}")
        blk = build(kit, sub, t.rows, pins=False)
        flat = flatten(blk)
        dy = _least_dy(kit, built, blk, flat) if built else 0
        if blk.top.labels:
            raise ValueError(f"tier {t.name}: the placer drew labels")
        st = StackedTier(t, sub, blk, dy, _moved(flat, dy))
        if built:
            top.merge(_bridges(kit, built[-1], st))
        built.append(st)
        for role in sorted(blk.top.rects):
            if role not in NO_SPACING:
                for r in blk.top.rects[role]:
                    top.add(role, r.move(0, dy))
    trunks, taps, pins, spine = _spine(kit, top, circ, built)
    g = kit.grid_nm
    bb = top.bbox()
    for st in built:
        bb = bb.union(st.outline)
    bb = Rect(snap_down(bb.x0, g), snap_down(bb.y0, g), snap_up(bb.x1, g), snap_up(bb.y1, g))
    top.add("boundary", bb)
    top.check_grid(g)
    return Stacked(top, built, trunks, taps, pins, bb, spine)


def to_library(kit: Kit, st: Stacked, name: str) -> gdstk.Library:
    """A gdstk library (um, 1 nm precision) with top cell `name`: the stack's drawing and every
    tier's routing in it, one subcell per device, ring and MIM drawing (shared by name; two
    different drawings under one name raise ValueError)."""
    lib = gdstk.Library("glasp", unit=1e-6, precision=1e-9)
    cells: dict[str, tuple[Drawing, gdstk.Cell]] = {}

    def sub(cname: str, d: Drawing) -> gdstk.Cell:
        if cname in cells:
            if cells[cname][0] != d:
                raise ValueError(f"two drawings named {cname}")
        else:
            cells[cname] = (d, d.to_cell(kit, cname))
        return cells[cname][1]

    topc = st.top.to_cell(kit, name)
    for t in st.tiers:
        blk, dy = t.block, t.dy
        for row in blk.rows:
            for p in row:
                c = sub(p.mos.name, p.mos.drawing)
                topc.add(gdstk.Reference(c, (p.dx / 1000, (p.dy + dy) / 1000), x_reflection=p.mirror))
        for rg, dx, ry in blk.rings:
            c = sub(f"ring_{rg.kind}_{rg.inner.w}x{rg.inner.h}", rg.drawing)
            topc.add(gdstk.Reference(c, (dx / 1000, (ry + dy) / 1000)))
        for mm, dx, my in blk.mims:
            c = sub(mm.name, mm.drawing)
            topc.add(gdstk.Reference(c, (dx / 1000, (my + dy) / 1000)))
    lib.add(topc)
    for cname in sorted(cells):
        lib.add(cells[cname][1])
    return lib


def as_block(st: Stacked) -> Block:
    """The stack as one placer Block in stack coordinates, for what reads a Block (the planted
    layout faults, place.to_library): the stack's drawing as its top; every tier's placed
    devices, rings and MIMs moved by the tier's offset; each tier's tracks keyed (2 x tier +
    half, net), so that a net's tracks of every tier are there (Block.track gives the last);
    the riser columns and drops moved likewise; the drop pitch (the same in every tier)."""
    rows: list[list[Placed]] = []
    rings, mims, busy = [], [], []
    tracks: dict[tuple[int, str], Rect] = {}
    track_rows: dict[tuple[int, str], int] = {}
    drops: dict[tuple[str, str], Drawing] = {}
    for i, t in enumerate(st.tiers):
        blk, dy = t.block, t.dy
        for row in blk.rows:
            rows.append([replace(p, dy=p.dy + dy, inner=p.inner.move(0, dy)) for p in row])
        rings += [(rg, dx, ry + dy) for rg, dx, ry in blk.rings]
        mims += [(mm, dx, my + dy) for mm, dx, my in blk.mims]
        busy += [(x, y0 + dy, y1 + dy) for x, y0, y1 in blk.busy]
        for (half, net), r in blk.tracks.items():
            tracks[(2 * i + half, net)] = r.move(0, dy)
            track_rows[(2 * i + half, net)] = blk.track_rows.get((half, net), 0)
        for key, d in blk.drops.items():
            drops[key] = _moved(d, dy)
    return Block(st.top, rows, rings, mims, st.boundary, tracks, busy, st.tiers[0].block.pitch,
                 drops, track_rows, (0, 0))
