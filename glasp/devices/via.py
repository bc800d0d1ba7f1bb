"""Via stacks and cut arrays from the kit's conductor stack (kit data `layout.stack`).

`layout.stack` lists conductors bottom up, each with the cut that lands on the one below
(the first cut lands on diff, tap or poly). Rule keys read here, all in nm:
`<metal>_width`, `<metal>_space`, `<metal>_area` (nm^2), `<cut>_size`, `<cut>_space`,
`<cut>_enc_<layer>` (all sides) and `<cut>_enc_<layer>_end` (the two ends along a strip).
"""
from __future__ import annotations

from glasp.devices.geom import Drawing, Rect, cut_positions, even_up, rect_c
from glasp.kits import Kit


def stack(kit: Kit) -> list[dict[str, str]]:
    """The conductor stack, bottom up: [{metal, cut}, ...]."""
    return list(kit.data["layout"]["stack"])


def metals(kit: Kit) -> list[str]:
    """Conductor roles bottom up."""
    return [s["metal"] for s in stack(kit)]


def level(kit: Kit, metal: str) -> int:
    """Index of `metal` in the stack."""
    return metals(kit).index(metal)


def cut_below(kit: Kit, metal: str) -> str:
    """The cut that lands on the conductor below `metal` (or on diff/poly for the first)."""
    return stack(kit)[level(kit, metal)]["cut"]


def enc(kit: Kit, cut: str, layer: str) -> tuple[int, int]:
    """(side, end) enclosure in nm of `cut` by `layer`; end defaults to side."""
    side = kit.rule(f"{cut}_enc_{layer}")
    key = f"{cut}_enc_{layer}_end"
    return side, (kit.rule(key) if key in kit.rules else side)


def width(kit: Kit, layer: str) -> int:
    """Minimum width of `layer` in nm."""
    return kit.rule(f"{layer}_width")


def space(kit: Kit, layer: str) -> int:
    """Minimum spacing of `layer` in nm."""
    return kit.rule(f"{layer}_space")


def min_area(kit: Kit, layer: str) -> int:
    """Minimum area of `layer` in nm^2 (0 when the kit has no such rule)."""
    key = f"{layer}_area"
    return kit.rule(key) if key in kit.rules else 0


def pad_size(kit: Kit, metal: str, cuts: list[str]) -> tuple[int, int]:
    """(short, long) side in nm of a pad on `metal` enclosing one of each of `cuts`."""
    g = kit.grid_nm
    short = width(kit, metal)
    long_ = short
    for c in cuts:
        side, end = enc(kit, c, metal)
        size = kit.rule(f"{c}_size")
        short = max(short, size + 2 * side)
        long_ = max(long_, size + 2 * end)
    short, long_ = even_up(short, g), even_up(long_, g)
    area = min_area(kit, metal)
    if short * long_ < area:
        long_ = even_up(-(-area // short), g)
    return short, long_


def stack_pads(kit: Kit, lo: str, hi: str) -> dict[str, tuple[int, int]]:
    """(short, long) pad size in nm on each conductor of a one-cut stack from `lo` up to `hi`."""
    ms = metals(kit)
    i0, i1 = ms.index(lo), ms.index(hi)
    if i1 <= i0:
        raise ValueError(f"via stack needs lo below hi: {lo} -> {hi}")
    out = {}
    for i in range(i0, i1 + 1):
        cuts = ([stack(kit)[i]["cut"]] if i > i0 else []) + ([stack(kit)[i + 1]["cut"]] if i < i1 else [])
        out[ms[i]] = pad_size(kit, ms[i], cuts)
    return out


def via_stack(kit: Kit, d: Drawing, lo: str, hi: str, cx: int, cy: int,
              horizontal: bool = True) -> dict[str, Rect]:
    """One cut a level from conductor `lo` up to `hi` centred on (cx, cy); pads on every
    conductor from lo to hi, long side along x when `horizontal`. Returns pad by conductor."""
    ms = metals(kit)
    i0, i1 = ms.index(lo), ms.index(hi)
    pads: dict[str, Rect] = {}
    for m, (short, long_) in stack_pads(kit, lo, hi).items():
        w, h = (long_, short) if horizontal else (short, long_)
        pads[m] = d.add(m, rect_c(cx, cy, w, h))
    for i in range(i0 + 1, i1 + 1):
        c = stack(kit)[i]["cut"]
        s = kit.rule(f"{c}_size")
        d.add(c, rect_c(cx, cy, s, s))
    return pads


def cut_array(kit: Kit, d: Drawing, cut: str, region: Rect) -> list[Rect]:
    """Fill `region` (already shrunk by the enclosures) with cuts at minimum pitch."""
    size, sp, g = kit.rule(f"{cut}_size"), kit.rule(f"{cut}_space"), kit.grid_nm
    out = []
    for y in cut_positions(region.y0, region.y1, size, sp, g):
        for x in cut_positions(region.x0, region.x1, size, sp, g):
            out.append(d.add(cut, Rect(x, y, x + size, y + size)))
    return out
