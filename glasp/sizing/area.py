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
- channel: one track per net a row drops to it (per row: drains, gates, sources not on the
  ring net; a MIM's net that no row drops and no ring carries gets a track), height
  tracks * track_pitch + gap, as long as the longer row: the channel's part.
- cap (a MIM; drawn box: plate + extra_w, plate + extra_l), placed
      over:   hung from the top row's far side over the devices:  H1 = max(H, l_box - overlap)
      below:  hung from the bottom row's far side, outside it:    H2 = H1 + max(l_box - overlap)
      beside: right of the rows:  W = W + sum(gap + w_box),  H = max(H2, l_box)
  (several MIMs over, below or beside a row sit side by side). Over or below only where the
  kit's MIM bottom conductor lies above the riser conductor (kit data: layout.mim.bottom above
  layout.riser in layout.stack; where the bottom plate is the riser conductor itself, a MIM
  over the devices would short their risers), the MIM's bottom net is that row's ring net and
  it fits in the length of the row the MIMs already there leave (the placer's rule, which
  draws one MIM a block); else beside. The cap's part is what it adds to the box.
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
from glasp.kits import Kit

FACTORS_FILE = Path(__file__).resolve().parent / "area_factors.yaml"
CLASSES = ("single", "array", "channel", "cap", "fill")
PLACEMENTS = ("over", "below", "beside")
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
    drawn as arrays), `blocks` (name -> Plan of a block drawn as a cell of its own)."""

    name: str
    devices: tuple[Device, ...]
    rows: tuple[tuple[str, ...], tuple[str, ...]]
    arrays: tuple[Array, ...] = ()
    blocks: tuple[tuple[str, "Plan"], ...] = ()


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
                   prefix: str = "", blocks: tuple[tuple[str, Plan], ...] = ()) -> Plan:
    """A Plan from a layout's row entries (glasp.devices.place: a device name, or a matched
    pair with `.a`, `.b` and `dummy_names()`): the pairs are the arrays, with their dummies.
    `prefix` is put before every name of the rows (a block placed flat inside another, its
    devices renamed `<prefix><name>`)."""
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
    return Plan(name, tuple(devices), (out_rows[0], out_rows[1]), tuple(arrays), blocks)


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


def placement(kit: Kit, f: dict[str, Any], cap: Device, ring_nets: tuple[str | None, str | None],
              free_nm: tuple[float, float]) -> str:
    """Where the MIM `cap` goes: over (the top row's ring net is its bottom net), below (the
    bottom row's), only where the kit allows a MIM over routed devices and the MIM fits in the
    length of that row the MIMs already there leave free (`free_nm`, bottom and top row);
    else beside."""
    if not mim_over_allowed(kit):
        return "beside"
    w_box = cap.w_nm + f["cap"]["extra_w_nm"]
    for i, where in ((1, "over"), (0, "below")):
        if cap.nets["n"] == ring_nets[i] and w_box <= free_nm[i]:
            return where
    return "beside"


def _one(kit: Kit, f: dict[str, Any], plan: Plan) -> dict[str, Any]:
    """The model of one block's own devices (no sub-blocks)."""
    by = _check(plan)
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
    tap = f["tap_nm"]
    row_h = [max((s.height_nm for s in r), default=0.0) + 2 * tap if r else 0.0 for r in rows]
    row_len = [sum(s.width_nm for s in r) + tap if r else 0.0 for r in rows]
    caps = [d for d in plan.devices if d.kind not in MOS]
    tracks = [len({n for s in r for n in s.nets}) for r in rows]
    row_nets = {n for r in rows for s in r for n in s.nets}
    cap_nets = {c.nets["p"] for c in caps} | {c.nets["n"] for c in caps
                                               if c.nets["n"] not in ring_nets}
    tracks_cap = len(cap_nets - row_nets)
    n_tracks = sum(tracks) + tracks_cap
    ch = f["channel"]
    channel_h = n_tracks * ch["track_pitch_nm"] + ch["gap_nm"] if n_tracks else 0.0
    w_rows = max(row_len)
    h_rows = row_h[0] + channel_h + row_h[1]
    parts = {c: 0.0 for c in CLASSES}
    for r, h in zip(rows, row_h):
        for s in r:
            parts[s.cls] += s.width_nm * h
    parts["channel"] = w_rows * channel_h
    cf = f["cap"]
    placed: dict[str, str] = {}
    free = [row_len[0], row_len[1]]              # row length left for MIMs over / below it
    over_h = below_h = beside_w = beside_h = 0.0
    for c in caps:                               # in the plan's order; side by side
        where = placement(kit, f, c, (ring_nets[0], ring_nets[1]), (free[0], free[1]))
        placed[c.name] = where
        l_box = c.l_nm + cf["extra_l_nm"]
        w_box = c.w_nm + cf["extra_w_nm"]
        if where != "beside" and cf["overlap_nm"] is None:
            raise AreaModelError(f"{plan.name}: {c.name} {where} the devices, but no MIM was "
                                 f"measured {where} them on {kit.name} (cap.overlap_nm)")
        if where == "over":
            free[1] -= w_box
            over_h = max(over_h, l_box - cf["overlap_nm"])
        elif where == "below":
            free[0] -= w_box
            below_h = max(below_h, l_box - cf["overlap_nm"])
        else:
            beside_w += cf["gap_nm"] + w_box
            beside_h = max(beside_h, l_box)
    w = w_rows + beside_w
    h = max(max(h_rows, over_h) + below_h, beside_h)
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
        "channel": {"tracks": n_tracks, "height_um": round(channel_h / 1e3, 3)},
        "box_um": [round((w + box["edge_w_nm"]) / 1e3, 3), round((h + box["edge_h_nm"]) / 1e3, 3)],
    }


METHOD = ("area model by device class (glasp.sizing.area): single devices in their own rings "
          "and matched arrays with dummies in one ring, in two rows by MOS kind; the routing "
          "channel by its tracks; each MIM over the devices, below the bottom row or beside, by "
          "the kit's layers and its bottom net; sub-blocks abutted; factors measured on the "
          "drawn blocks' layouts (glasp/sizing/area_factors.yaml)")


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
