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
  Row height (ring outside): max over the row of (finger width + height[class][kind]) + 2 tap;
  row length: its slots + tap. A class's part is its slots times their row's height.
- channel: the placer's tracks trimmed to their terminals and packed into rows (left-edge
  packing, glasp.devices.channel.pack_rows). Per half (a row's drops go to its half): a net's
  span runs from the first to the last slot it drops from; a pin's (the plan's `pins`) on to
  the row's left end; a net in both halves meets its other half (each span stretched to the
  middle of the gap between them); a MIM's track net (its top net, and its bottom net when no
  ring carries it; in the upper half when no row drops it) on to its stack: at the left of
  its tile over the devices, at the far right beside. Spans that do not overlap (touching is
  apart: slots are a ring's tap apart) share a row. Height rows * track_pitch + gap, as long
  as the longer row: the channel's part.
- cap (a MIM; drawn box: plate + extra_w, plate + extra_l), placed
      over:   side by side along the rows from their right end (a MIM hung from a ring
              within that ring's row), each taking its box width plus tile_extra (its top
              plate's stack left of it and the gap to the next); hung from its ring row's
              far side (H = max(H, l_box + inset)) or, for a bottom net on a track, across
              the rows (H = max(H, l_box))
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
CLASSES = ("single", "array", "channel", "cap", "fill")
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
    (its pins: their tracks reach the left edge)."""

    name: str
    devices: tuple[Device, ...]
    rows: tuple[tuple[str, ...], tuple[str, ...]]
    arrays: tuple[Array, ...] = ()
    blocks: tuple[tuple[str, "Plan"], ...] = ()
    pins: tuple[str, ...] = ()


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
    height_nm: float         # finger width + the class's height extra (inner box)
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
    devices and its tile (box width plus the cap factor tile_extra) fits left of `right_nm`
    (the free length the rows leave it: the tiles already there taken off the right end,
    within its ring's row for a MIM hung from a ring); else beside."""
    if not mim_over_allowed(kit):
        return "beside"
    tile = cap.w_nm + f["cap"]["extra_w_nm"] + f["cap"]["tile_extra_nm"]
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


def _one(kit: Kit, f: dict[str, Any], plan: Plan) -> dict[str, Any]:
    """The model of one block's own devices (no sub-blocks)."""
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
            cursor = right - c.w_nm - cf["extra_w_nm"] - cf["tile_extra_nm"]
            x = cursor + cf["mim_gap_nm"]        # its top stack, at the tile's left
        taps += [(c.nets["p"], x)] + ([(c.nets["n"], x)] if not ring else [])
    tracks = [len({n for s in r for n in s.nets}) for r in rows]
    row_nets = {n for r in rows for s in r for n in s.nets}
    if not any(rows):                            # MIMs alone: no channel, nothing to route
        taps = []
    tracks_cap = len({n for n, _ in taps} - row_nets)
    n_tracks = sum(tracks) + tracks_cap
    n_rows = sum(channel_rows(rows, plan.pins, taps))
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
            l_box = c.l_nm + cf["extra_l_nm"]
            h = max(h, l_box + (cf["inset_nm"] if c.nets["n"] in ring_nets else 0.0))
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
    }


METHOD = ("area model by device class (glasp.sizing.area): single devices in their own rings "
          "and matched arrays with dummies in one ring, in two rows by MOS kind; the routing "
          "channel by its packed track rows; each MIM over the devices or beside them in a "
          "column, by the kit's layers and the room the rows leave; sub-blocks abutted; factors "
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


def _estimate(kit: Kit, plan: Plan, f: dict[str, Any]) -> dict[str, Any]:
    """estimate() without its method and factors (also for each sub-block)."""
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
