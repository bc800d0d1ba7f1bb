"""A block's footprint from its device list, by device class: equations only, the factors are
data (glasp/sizing/area_factors.yaml, measured on the drawn blocks' layouts by
glasp.sizing.area_measure, with the method and inputs recorded there).

The block says which device is in which class (`Plan`, built by each cell module's
area_estimate from what its layout places: the rows, the matched groups drawn as arrays, the
blocks drawn as cells of their own); nothing here knows a device by its name or a kit by its.

Classes and equations (lengths in nm; the floorplan is the placer's, glasp.devices.place: one
MOS kind in the bottom row, the other in the top row, each device in a tap ring whose sides
its neighbours share, a routing channel between the rows):
- single: a MOS in its own ring. Fingers n = nf * m; slot width
      w = max((drops + 1) * drop_pitch, n * (L + finger_sd) + end[kind]) + tap
  drops: drain and gate, and the source when it is not the ring net.
- array: matched devices drawn as one finger array with `dummy_fingers` dummies and one ring:
  n = the members' fingers + dummy_fingers, the same slot equation with its own end[kind];
  drops: drain and gate of each member, the common source when not the ring net, and one
  more (the gate stacks may sit off the drop grid).
  Row height (ring outside): max over the row of its slots' inner heights + 2 tap, a slot's
  inner height max(finger width + height[class][kind], min_inner[class][kind]) (the floor a
  narrow device's contacts and buses set, when one was measured); row length: its slots + tap.
  A class's part is its slots times their row's height.
- channel: the placer's tracks trimmed to their terminals and packed into rows (left-edge
  packing, glasp.devices.channel.pack_rows). Per half (a row's drops go to its half): a net's
  span runs from the first to the last slot it drops from; a pin's (the plan's `pins`) on to
  the row's left end; a net in both halves meets its other half (each span stretched to the
  middle of the gap between them); a MIM's track net (its top net, and its bottom net when no
  ring carries it; in the upper half when no row drops it) on to its stack: at the left of
  its tile over the devices, at the far right beside. Spans that do not overlap (touching is
  apart: slots are a ring's tap apart) share a row. Height rows * track_pitch + gap, as long
  as the longer row: the channel's part.
- cap (a MIM; drawn box: plate + extra_w, plate + extra_l; a MIM over the devices with its
  bottom net on a track has no bottom pad: plate + nopad_extra_l long), placed
      over:   side by side along the rows from their right end (a MIM hung from a ring
              within that ring's row), each taking its plate width plus tile_extra (its box,
              its top plate's stack left of it and the gap to the next); hung from its ring
              row's far side (H = max(H, l_box + inset)) or, for a bottom net on a track,
              across the rows (H = max(H, l_box))
      beside: stacked in a column right of the rows, centred on the channel:
              W = W + beside_gap + (2 n - 1) lane_pitch + max(w_box), the column
              sum(l_box) + (n - 1) mim_gap high; a block of MIMs alone (no rows: a cell
              of its own, no channel) has them side by side, mim_gap apart
  Over only where the kit's MIM bottom conductor lies above the riser conductor (kit data:
  layout.mim.bottom above layout.riser in layout.stack; where the bottom plate is the riser
  conductor itself, a MIM over the devices would short their risers) and the MIM's tile fits
  in the length the MIMs already there leave (the placer's rule); else beside. The cap's part
  is what it adds to the box.
- block: the rows box W x H plus the edges (implant and well beyond the outer rings):
  (W + edge_w) * (H + edge_h). fill is the rest of the box: rows of unequal length, the rows'
  end taps, the edges.
- sub-blocks (drawn as cells of their own, e.g. a pump's amplifiers): each modelled from its own
  devices by the same equations; their boxes add, abutted (no assembly overhead: none has been
  drawn and measured yet). Their parts add into the block's.
- stack (a Plan with `stack` set, glasp.devices.stack's floorplan): its `blocks` are tiers,
  bottom up, each a two-row block modelled by the equations above (its box W_i x H_i, edges
  included, and its rows band b_i: the bottom row, the channel and the top row); the plan has
  no devices or rows of its own, and its `pins` are the stack's pins.
  Tiers: the rows bands stack at the face gap g (factor stack.face_gap_nm, measured between
  the facing rows' rings: `same` when the two facing rows hold one MOS kind, `other` when
  two). A tier's box reaches o_i = (H_i - b_i) / 2 past its rows on each side (its edges, a MIM
  across its rows; taken as even on both sides: a MIM hung from one ring row reaches past one
  side only), into its neighbour's box (the stack spaces each layer's shapes, and a MIM or an
  implant past the rows meets none of the neighbour's on its layers, as drawn), so the gap
  between the boxes of tiers j and j + 1 is
      gap_j = g - o_j - o_(j+1)
      H = sum_i H_i + sum_j gap_j + edge_h   (= o_first + sum_i b_i + sum_j g + o_last + edge_h)
  with edge_h (stack.spine_edge_h_nm) how far the spine's top pin reaches past the top tier.
  Spine: one trunk for each net that is a pin of the stack or has two or more shapes in the
  tiers, where a net's shapes in a tier are its track (the net is a drop of a slot there, or a
  MIM's track net: the channel's) and each row whose ring net it is: a net used in two or more
  tiers, or in one tier with a ring and a track, gets one; a net in one tier only, on a track or
  a ring, gets none. Columns: the trunks other than the pins packed by left edge over their
  tier spans (lowest to highest tier holding a shape of theirs; two share a column when no tier
  holds both). The stack packs them by their joins' y (a trunk ends at its last join, and two
  trunks whose spans meet in one tier may share a column there), so this count bounds the
  drawn one from above. Then each pin a column of its own, outermost: the pins sit one below
  the other at the top of the spine, so every pin's trunk reaches the top and overlaps every
  other pin's (exact while each pin has a join below the last pin). Width
      S = columns x trunk_pitch + edge_w   (stack.trunk_pitch_nm: the riser pitch;
                                             stack.spine_edge_w_nm: measured)
      W = max_i W_i + S,   area = W x H.
  Parts: the tiers' parts add; spine (a class of its own) = S x H; fill takes, besides the
  tiers' own fill, max_i W_i x H - sum_i W_i x H_i: the tiers narrower than the widest, the gaps
  between the boxes (less where the boxes overlap) and the spine's edge_h strip.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Any, Iterable, Mapping, Sequence

import yaml

from glasp.circuit import Device
from glasp.devices.channel import pack_rows
from glasp.kits import Kit

FACTORS_FILE = Path(__file__).resolve().parent / "area_factors.yaml"
CLASSES = ("single", "array", "channel", "cap", "spine", "fill")
PLACEMENTS = ("over", "beside")
MOS = ("nmos", "pmos")


class AreaModelError(ValueError):
    """A plan the model cannot take (a device in no class or two, a row of mixed kinds), or no
    factors for the kit."""


@dataclass(frozen=True)
class Array:
    """Matched devices drawn as one finger array in one ring: `members` (same kind, finger width
    and length), and the dummy devices the schematic carries for it (`dummies`: counted by the
    array's dummy_fingers, not as devices of their own)."""

    members: tuple[str, ...]
    dummies: tuple[str, ...] = ()


@dataclass(frozen=True)
class Plan:
    """What a block says about its devices: `devices` (its own MOS and MIMs), `rows` (the MOS
    names of the bottom and the top row; each row holds one kind), `arrays` (the matched groups
    drawn as arrays), `blocks` (name -> Plan of a block drawn as a cell of its own), `pins`
    (its pins: their tracks reach the left edge). With `stack`, the blocks are tiers stacked
    bottom up in their order and joined by a spine (the module docstring's stack): no devices
    or rows of its own; each tier's pins are the nets that leave it."""

    name: str
    devices: tuple[Device, ...]
    rows: tuple[tuple[str, ...], tuple[str, ...]]
    arrays: tuple[Array, ...] = ()
    blocks: tuple[tuple[str, "Plan"], ...] = ()
    pins: tuple[str, ...] = ()
    stack: bool = False


@lru_cache(maxsize=None)
def _factors_file() -> dict[str, Any]:
    return yaml.safe_load(FACTORS_FILE.read_text())


def factors(kit: Kit) -> dict[str, Any]:
    """The kit's measured factors (nm), from area_factors.yaml."""
    data = _factors_file()["kits"]
    if kit.name not in data:
        raise AreaModelError(f"no area factors for kit {kit.name} in {FACTORS_FILE.name}; "
                             "measure them with glasp.sizing.area_measure")
    return data[kit.name]["factors"]


def mim_over_allowed(kit: Kit) -> bool:
    """True where the kit's MIM bottom conductor lies above the riser conductor (kit data
    layout.mim.bottom, layout.riser, layout.stack), so that a MIM may sit over routed devices."""
    lay = kit.data["layout"]
    metals = [s["metal"] for s in lay["stack"]]
    return metals.index(lay["mim"]["bottom"]) > metals.index(lay["riser"])


def plan_from_rows(name: str, devices: Iterable[Device], rows: Sequence[Sequence[Any]],
                   prefix: str = "", blocks: tuple[tuple[str, Plan], ...] = (),
                   pins: Sequence[str] = ()) -> Plan:
    """A Plan from a layout's row entries (glasp.devices.place: a device name, or a matched
    pair with `.a`, `.b` and `dummy_names()`): the pairs are the arrays, with their dummies.
    `prefix` is put before every name of the rows (a block placed flat inside another, its
    devices renamed `<prefix><name>`); `pins` are the block's pins."""
    arrays, out_rows = [], []
    for row in rows:
        names = []
        for e in row:
            if isinstance(e, str):
                names.append(prefix + e)
            else:
                arrays.append(Array((prefix + e.a, prefix + e.b),
                                    tuple(prefix + x for x in e.dummy_names())))
                names += [prefix + e.a, prefix + e.b]
        out_rows.append(tuple(names))
    return Plan(name, tuple(devices), (out_rows[0], out_rows[1]), tuple(arrays), blocks,
                tuple(pins))


def _fingers(d: Device) -> int:
    return int(d.nf * d.m)


def _w_finger_nm(d: Device) -> float:
    return float(d.w_nm) / d.nf


def _round_up(x: float, g: float) -> float:
    return math.ceil(x / g - 1e-9) * g


@dataclass
class _Slot:
    cls: str                 # single | array
    names: tuple[str, ...]
    kind: str
    width_nm: float          # slot width (inner + one shared tap side)
    height_nm: float         # the inner box's height (finger width + extra, or the floor)
    nets: tuple[str, ...]    # nets dropped to the channel


def _slot(f: dict[str, Any], grid_nm: int, cls: str, devs: Sequence[Device],
          ring_net: str) -> _Slot:
    """The slot of one single device or one array (`devs`: its members); the least width is a
    whole number of twice the kit's grid (`grid_nm`), as drawn."""
    a = devs[0]
    c = f[cls]
    if cls == "single":
        n = _fingers(a)
        drops = 2 + (a.nets["s"] != ring_net)
        nets = (a.nets["d"], a.nets["g"]) + ((a.nets["s"],) if a.nets["s"] != ring_net else ())
    else:
        n = sum(_fingers(d) for d in devs) + int(c["dummy_fingers"])
        tied = a.nets["s"] == ring_net
        drops = 2 * len(devs) + (0 if tied else 1) + 1
        nets = tuple(x for d in devs for x in (d.nets["d"], d.nets["g"]))
        nets += () if tied else (a.nets["s"],)
    body = n * (a.l_nm + c["finger_sd_nm"]) + c["end_nm"][a.kind]
    w_min = _round_up((drops + 1) * f["drop_pitch_nm"], 2 * grid_nm)
    width = max(w_min, body) + f["tap_nm"]
    height = max(_w_finger_nm(d) for d in devs) + c["height_nm"][a.kind]
    floor = (c.get("min_inner_nm") or {}).get(a.kind)
    height = height if floor is None else max(height, floor)
    return _Slot(cls, tuple(d.name for d in devs), a.kind, width, height, nets)


def _check(plan: Plan) -> dict[str, Device]:
    """Devices by name; AreaModelError unless every MOS is in exactly one row, every array's
    members in one row, every dummy a device of the plan."""
    by = {d.name: d for d in plan.devices}
    placed = [n for row in plan.rows for n in row]
    mos = sorted(n for n, d in by.items() if d.kind in MOS)
    dummies = sorted(x for a in plan.arrays for x in a.dummies)
    if sorted(placed + dummies) != mos:
        missing = sorted(set(mos) - set(placed) - set(dummies))
        extra = sorted(set(placed + dummies) - set(mos))
        twice = sorted({n for n in placed + dummies if (placed + dummies).count(n) > 1})
        raise AreaModelError(f"{plan.name}: MOS not in exactly one row or array: missing "
                             f"{missing}, unknown {extra}, twice {twice}")
    for i, row in enumerate(plan.rows):
        kinds = {by[n].kind for n in row}
        if len(kinds) > 1:
            raise AreaModelError(f"{plan.name}: row {i} mixes {sorted(kinds)}")
    for a in plan.arrays:
        ds = [by[n] for n in a.members]
        if len({(d.kind, _w_finger_nm(d), d.l_nm, d.nets['s'], d.nets['b']) for d in ds}) != 1:
            raise AreaModelError(f"{plan.name}: array {a.members} is not of one kind, finger "
                                 "width, length, source and bulk")
        if len({i for i, row in enumerate(plan.rows) for n in a.members if n in row}) != 1:
            raise AreaModelError(f"{plan.name}: array {a.members} spans both rows")
    return by


def placement(kit: Kit, f: dict[str, Any], cap: Device, right_nm: float) -> str:
    """Where the MIM `cap` goes: over the devices where the kit allows a MIM over routed
    devices and its tile (plate width plus the cap factor tile_extra) fits left of `right_nm`
    (the free length the rows leave it: the tiles already there taken off the right end,
    within its ring's row for a MIM hung from a ring); else beside."""
    if not mim_over_allowed(kit):
        return "beside"
    tile = cap.w_nm + f["cap"]["tile_extra_nm"]
    return "over" if tile <= right_nm else "beside"


def _row_slots(kit: Kit, f: dict[str, Any], plan: Plan, by: dict[str, Device]
               ) -> tuple[list[list[_Slot]], list[str | None]]:
    """Each row's slots left to right, and each row's ring net."""
    in_array = {n: a for a in plan.arrays for n in a.members}
    rows: list[list[_Slot]] = []
    ring_nets: list[str | None] = []
    for row in plan.rows:
        devs = [by[n] for n in row]
        ring = devs[0].nets["b"] if devs else None
        slots, seen = [], set()
        for d in devs:
            if d.name in seen:
                continue
            if d.name in in_array:
                a = in_array[d.name]
                slots.append(_slot(f, kit.grid_nm, "array", [by[n] for n in a.members], ring))
                seen |= set(a.members)
            else:
                slots.append(_slot(f, kit.grid_nm, "single", [d], ring))
                seen.add(d.name)
        rows.append(slots)
        ring_nets.append(ring)
    return rows, ring_nets


def _spans(rows: list[list[_Slot]]) -> list[dict[str, tuple[float, float]]]:
    """Per half, each net's span (nm along the row) from the first to the last slot it drops
    from."""
    out = []
    for r in rows:
        spans: dict[str, tuple[float, float]] = {}
        x = 0.0
        for s in r:
            for n in s.nets:
                spans[n] = (spans.get(n, (x, x))[0], x + s.width_nm)
            x += s.width_nm
        out.append(spans)
    return out


def channel_rows(rows: list[list[_Slot]], pins: Sequence[str],
                 taps: Sequence[tuple[str, float]]) -> tuple[int, int]:
    """Packed track rows of each half (the module docstring's channel): `taps` are the MIM
    stacks (net, x in nm; math.inf beside) the tracks reach."""
    halves = _spans(rows)
    for net in pins:
        for h in halves:
            if net in h:
                h[net] = (0.0, h[net][1])
                break
    for net in sorted(set(halves[0]) & set(halves[1])):
        a, b = halves[0][net], halves[1][net]
        lo, hi = max(a[0], b[0]), min(a[1], b[1])
        if lo > hi:
            m = (lo + hi) / 2
            halves[0][net] = (min(a[0], m), max(a[1], m))
            halves[1][net] = (min(b[0], m), max(b[1], m))
    far = 1e15                                   # beside: past every slot, one apart
    for net, x in taps:                          # the half it extends least, the upper on a tie
        x0, x1 = (far, far + 1) if math.isinf(x) else (x, x)
        h = min((h for h in (halves[1], halves[0]) if net in h), default=halves[1],
                key=lambda h: max(0.0, h[net][0] - x0, x1 - h[net][1]))
        lo, hi = h.get(net, (x0, x1))
        h[net] = (min(lo, x0), max(hi, x1))
    packed = [pack_rows(h, 0) for h in halves]
    return tuple(max(p.values(), default=-1) + 1 for p in packed)  # type: ignore[return-value]


def _one(kit: Kit, f: dict[str, Any], plan: Plan, n_rows: int | None = None) -> dict[str, Any]:
    """The model of one block's own devices (no sub-blocks); `n_rows` replaces the channel's
    packed rows (glasp.sizing.area_measure: the drawn ones, so that the edges it measures hold
    no packing error)."""
    by = _check(plan)
    rows, ring_nets = _row_slots(kit, f, plan, by)
    tap = f["tap_nm"]
    row_h = [max((s.height_nm for s in r), default=0.0) + 2 * tap if r else 0.0 for r in rows]
    row_len = [sum(s.width_nm for s in r) + tap if r else 0.0 for r in rows]
    w_rows = max(row_len)
    caps = [d for d in plan.devices if d.kind not in MOS]
    cf = f["cap"]
    placed: dict[str, str] = {}
    taps: list[tuple[str, float]] = []
    cursor = w_rows                              # the tiles over the devices start here
    for c in caps:                               # in the plan's order
        ring = [row_len[i] for i in (0, 1) if ring_nets[i] == c.nets["n"]]
        right = min([cursor] + ring)
        where = placement(kit, f, c, right)
        placed[c.name] = where
        x = math.inf                             # beside: its stack past every slot
        if where == "over":
            cursor = right - c.w_nm - cf["tile_extra_nm"]
            x = cursor + cf["mim_gap_nm"]        # its top stack, at the tile's left
        taps += [(c.nets["p"], x)] + ([(c.nets["n"], x)] if not ring else [])
    tracks = [len({n for s in r for n in s.nets}) for r in rows]
    row_nets = {n for r in rows for s in r for n in s.nets}
    if not any(rows):                            # MIMs alone: no channel, nothing to route
        taps = []
    track_nets = row_nets | {n for n, _ in taps}
    tracks_cap = len({n for n, _ in taps} - row_nets)
    n_tracks = sum(tracks) + tracks_cap
    n_rows = sum(channel_rows(rows, plan.pins, taps)) if n_rows is None else n_rows
    ch = f["channel"]
    channel_h = n_rows * ch["track_pitch_nm"] + ch["gap_nm"] if n_rows else 0.0
    h_rows = row_h[0] + channel_h + row_h[1]
    parts = {c: 0.0 for c in CLASSES}
    for r, h in zip(rows, row_h):
        for s in r:
            parts[s.cls] += s.width_nm * h
    parts["channel"] = w_rows * channel_h
    h = h_rows
    beside = [c for c in caps if placed[c.name] == "beside"]
    for c in caps:
        if placed[c.name] == "over":
            hung = c.nets["n"] in ring_nets
            l_box = c.l_nm + cf["extra_l_nm" if hung else "nopad_extra_l_nm"]
            h = max(h, l_box + (cf["inset_nm"] if hung else 0.0))
    w, y_lo, y_hi = w_rows, 0.0, h
    if beside and not any(rows):                 # MIMs alone: side by side, a MIM gap apart
        w = (sum(c.w_nm + cf["extra_w_nm"] for c in beside)
             + (len(beside) - 1) * cf["mim_gap_nm"])
        y_hi = max(c.l_nm + cf["extra_l_nm"] for c in beside)
    elif beside:
        w += (cf["beside_gap_nm"] + (2 * len(beside) - 1) * cf["lane_pitch_nm"]
              + max(c.w_nm + cf["extra_w_nm"] for c in beside))
        col = sum(c.l_nm + cf["extra_l_nm"] for c in beside) + (len(beside) - 1) * cf["mim_gap_nm"]
        mid = row_h[0] + channel_h / 2
        y_lo, y_hi = min(0.0, mid - col / 2), max(h, mid + col / 2)
    h = y_hi - y_lo
    box = f["block"]
    area = (w + box["edge_w_nm"]) * (h + box["edge_h_nm"])
    parts["cap"] = w * h - w_rows * h_rows
    parts["fill"] = area - sum(parts[k] for k in ("single", "array", "channel", "cap"))
    return {
        "area_nm2": area, "parts_nm2": parts,
        "classes": {
            "single": sorted(s.names[0] for r in rows for s in r if s.cls == "single"),
            "array": sorted("+".join(s.names) for r in rows for s in r if s.cls == "array"),
            "cap": {k: placed[k] for k in sorted(placed)},
        },
        "rows": [{"kind": r[0].kind if r else None, "ring_net": ring_nets[i],
                  "length_um": round(row_len[i] / 1e3, 3), "height_um": round(row_h[i] / 1e3, 3),
                  "tracks": tracks[i]} for i, r in enumerate(rows)],
        "channel": {"tracks": n_tracks, "rows": n_rows, "height_um": round(channel_h / 1e3, 3)},
        "box_um": [round((w + box["edge_w_nm"]) / 1e3, 3), round((h + box["edge_h_nm"]) / 1e3, 3)],
        # for a stack of such blocks (nm; not rounded): the box, the rows band, the nets with
        # a track and each row's ring net and kind
        "box_nm": (w + box["edge_w_nm"], h + box["edge_h_nm"]), "rows_h_nm": h_rows,
        "track_nets": frozenset(track_nets), "ring_nets": tuple(ring_nets),
        "kinds": tuple(r[0].kind if r else None for r in rows),
    }


METHOD = ("area model by device class (glasp.sizing.area): single devices in their own rings "
          "and matched arrays with dummies in one ring, in two rows by MOS kind; the routing "
          "channel by its packed track rows; each MIM over the devices or beside them in a "
          "column, by the kit's layers and the room the rows leave; sub-blocks abutted, or "
          "tiers stacked at the facing rows' gap with a spine of trunks on the left; factors "
          "measured on the drawn blocks' layouts (glasp/sizing/area_factors.yaml)")


def estimate(kit: Kit, plan: Plan, f: Mapping[str, Any] | None = None) -> dict[str, Any]:
    """The model's footprint of `plan` on `kit` (um2), with its method, inputs and parts per
    class (um2; they add up to the area); `f` overrides the kit's factors (area_factors.yaml).
    Deterministic: rounded, keys sorted."""
    measured = f is None
    f = dict(factors(kit) if f is None else f)
    out = _estimate(kit, plan, f)
    out["method"] = METHOD
    out["inputs"]["factors"] = {
        "source": (f"glasp/sizing/{FACTORS_FILE.name}, measured by glasp.sizing.area_measure "
                   f"on {_factors_file()['measured_on']}")
        if measured else "given (not the measured file)", **_rounded(f)}
    return out


def _trunks(plan: Plan, tiers: Sequence[dict[str, Any]]) -> dict[str, Any]:
    """The spine of stack `plan` whose tiers' models (_one) are `tiers`, bottom up: the trunk
    nets, the shared columns of the trunks other than the pins, the columns (the module
    docstring's spine)."""
    shapes: dict[str, list[int]] = {}            # net -> the tier of each of its shapes
    for i, t in enumerate(tiers):
        for net in sorted(t["track_nets"]):
            shapes.setdefault(net, []).append(i)
        for net in t["ring_nets"]:
            shapes.setdefault(net, []).append(i)
    missing = [p for p in plan.pins if p not in shapes]
    if missing:
        raise AreaModelError(f"{plan.name}: pins {missing} have no shape in any tier")
    inner = {n: (min(ts), max(ts)) for n, ts in shapes.items()
             if n not in plan.pins and len(ts) > 1}
    shared = max(pack_rows(inner, 1).values(), default=-1) + 1
    return {"nets": sorted(inner) + list(plan.pins), "shared_columns": shared,
            "columns": shared + len(plan.pins),
            "spans": {n: list(inner[n]) for n in sorted(inner)}}


@dataclass(frozen=True)
class TierBox:
    """A tier as the stack sees it (nm): its box (edges included), its rows band (bottom row,
    channel, top row) and the MOS kind of its bottom and its top row."""

    name: str
    w_nm: float
    h_nm: float
    band_nm: float
    kinds: tuple[str, str]


def _stack_box(sf: Mapping[str, Any], tiers: Sequence[TierBox], columns: int
               ) -> dict[str, Any]:
    """The stack's box (nm) from its tiers bottom up and its trunk columns, by the stack
    factors `sf` (the module docstring's stack): width, height, the spine's width, the gaps
    between the tier boxes and the facing kinds (same, other) of each pair."""
    over = [(t.h_nm - t.band_nm) / 2 for t in tiers]
    facing, gaps = [], []
    for j, (lo, up) in enumerate(zip(tiers, tiers[1:])):
        key = "same" if lo.kinds[1] == up.kinds[0] else "other"
        g = sf["face_gap_nm"].get(key)
        if g is None:
            raise AreaModelError(f"tiers {lo.name} and {up.name} face with rows of {key} kind: "
                                 "no face gap measured for that (no drawn stack has them)")
        facing.append(key)
        gaps.append(g - over[j] - over[j + 1])
    spine_w = columns * sf["trunk_pitch_nm"] + sf["spine_edge_w_nm"]
    w_max = max(t.w_nm for t in tiers)
    h = sum(t.h_nm for t in tiers) + sum(gaps) + sf["spine_edge_h_nm"]
    return {"w_nm": w_max + spine_w, "h_nm": h, "spine_w_nm": spine_w, "tiers_w_nm": w_max,
            "gaps_nm": gaps, "facing": facing}


def _stack(kit: Kit, f: dict[str, Any], plan: Plan) -> dict[str, Any]:
    """The model of a stack of tiers (the module docstring's stack): area and parts (nm2),
    each tier's _one, and the stack's inputs."""
    if plan.devices or any(plan.rows) or plan.arrays:
        raise AreaModelError(f"{plan.name}: a stack has no devices of its own (its tiers do)")
    if not plan.blocks:
        raise AreaModelError(f"{plan.name}: a stack of no tiers")
    sf = f.get("stack")
    if not sf:
        raise AreaModelError(f"no stack factors for kit {kit.name}; measure them with "
                             "glasp.sizing.area_measure on a drawn stack")
    tiers = []
    for name, t in plan.blocks:
        if t.blocks or t.stack or not all(t.rows):
            raise AreaModelError(f"{plan.name}: tier {name} is not a two-row block of devices")
        tiers.append(_one(kit, f, t))
    boxes = [TierBox(name, t["box_nm"][0], t["box_nm"][1], t["rows_h_nm"], t["kinds"])
             for (name, _), t in zip(plan.blocks, tiers)]
    spine = _trunks(plan, tiers)
    sb = _stack_box(sf, boxes, spine["columns"])
    w, h, w_max = sb["w_nm"], sb["h_nm"], sb["tiers_w_nm"]
    parts = {c: 0.0 for c in CLASSES}
    for t in tiers:
        for k, v in t["parts_nm2"].items():
            parts[k] += v
    own_sum = sum(b.w_nm * b.h_nm for b in boxes)
    parts["spine"] = sb["spine_w_nm"] * h
    fill_widths = sum((w_max - b.w_nm) * b.h_nm for b in boxes)
    parts["fill"] += w_max * h - own_sum
    inputs = {
        "tiers": [{"name": b.name, "box_um": t["box_um"], "rows_band_um": round(b.band_nm / 1e3, 3),
                   "row_kinds": list(b.kinds)} for b, t in zip(boxes, tiers)],
        "facing": sb["facing"], "box_gaps_um": [round(g / 1e3, 3) for g in sb["gaps_nm"]],
        "trunks": spine["nets"], "trunk_spans": spine["spans"],
        "columns": spine["columns"], "shared_columns": spine["shared_columns"],
        "spine_w_um": round(sb["spine_w_nm"] / 1e3, 3),
        "fill_widths_um2": round(fill_widths / 1e6, 1),
        "fill_gaps_um2": round((w_max * h - own_sum - fill_widths) / 1e6, 1),
        "box_um": [round(w / 1e3, 3), round(h / 1e3, 3)],
    }
    return {"area_nm2": w * h, "parts_nm2": parts, "tiers": tiers, "inputs": inputs}


def _estimate(kit: Kit, plan: Plan, f: dict[str, Any]) -> dict[str, Any]:
    """estimate() without its method and factors (also for each sub-block and tier)."""
    if plan.stack:
        st = _stack(kit, f, plan)
        subs = {name: _estimate(kit, sub, f) for name, sub in plan.blocks}
        return {
            "area_um2": round(st["area_nm2"] / 1e6, 1),
            "parts_um2": {k: round(st["parts_nm2"][k] / 1e6, 1) for k in CLASSES},
            "inputs": {"block": plan.name, "stack": st["inputs"],
                       "box_um": st["inputs"]["box_um"],
                       "mim_over_devices_allowed": mim_over_allowed(kit)},
            "blocks": {k: subs[k] for k in sorted(subs)},
            "tiers": [name for name, _ in plan.blocks],
        }
    own = _one(kit, f, plan)
    parts = dict(own["parts_nm2"])
    total = own["area_nm2"]
    subs = {}
    for name, sub in plan.blocks:
        s = _estimate(kit, sub, f)
        subs[name] = s
        total += s["area_um2"] * 1e6
        for k, v in s["parts_um2"].items():
            parts[k] += v * 1e6
    out = {
        "area_um2": round(total / 1e6, 1),
        "parts_um2": {k: round(parts[k] / 1e6, 1) for k in CLASSES},
        "inputs": {
            "block": plan.name,
            "classes": own["classes"],
            "rows": own["rows"],
            "channel": own["channel"],
            "box_um": own["box_um"],
            "mim_over_devices_allowed": mim_over_allowed(kit),
        },
    }
    if subs:
        out["blocks"] = {k: subs[k] for k in sorted(subs)}
        out["own_area_um2"] = round(own["area_nm2"] / 1e6, 1)
    return out


def _rounded(x: Any) -> Any:
    """`x` with every float rounded to 3 decimals (nm factors), dict keys sorted."""
    if isinstance(x, Mapping):
        return {k: _rounded(x[k]) for k in sorted(x)}
    if isinstance(x, float):
        return round(x, 3)
    return x
