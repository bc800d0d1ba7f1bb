"""Contact strips: a row or column of first cuts on diff, tap or poly, stacked up to a conductor.

Used for MOS source/drain columns, the gate bar and the tap-ring sides. The first cut is
`layout.stack[0].cut`; every conductor from `layout.stack[0].metal` up to `top` gets a
strip that encloses the cuts below and above it.
"""
from __future__ import annotations

from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, even_up
from glasp.kits import Kit


def _grow_along(r: Rect, side: int, end: int, vertical: bool) -> Rect:
    return r.grow(side, end) if vertical else r.grow(end, side)


def _fit_width(r: Rect, w_min: int, vertical: bool, grid: int) -> Rect:
    """Widen r across the strip to at least w_min, centred (on grid)."""
    cur = r.w if vertical else r.h
    if cur >= w_min:
        return r
    extra = even_up(w_min - cur, grid) // 2
    return r.grow(extra, 0) if vertical else r.grow(0, extra)


def contact_strip(kit: Kit, d: Drawing, base: str, cut_region: Rect, top: str,
                  vertical: bool, top_w: int = 0) -> dict[str, Rect]:
    """Cuts in `cut_region` (on `base`) and strips up to conductor `top`.

    `vertical` strips run along y. `top_w` is the least width of the top strip in nm.
    Returns the strip of each conductor. Raises ValueError when no cut fits.
    """
    g = kit.grid_nm
    st = via.stack(kit)
    out: dict[str, Rect] = {}
    region = cut_region
    top_i = via.level(kit, top)
    for i in range(top_i + 1):
        cut, metal = st[i]["cut"], st[i]["metal"]
        if i > 0:
            side, end = via.enc(kit, cut, st[i - 1]["metal"])
            region = _grow_along(out[st[i - 1]["metal"]], -side, -end, vertical)
            # keep upper cuts within the first cuts' span along the strip
            if vertical:
                region = Rect(region.x0, max(region.y0, cut_region.y0), region.x1, min(region.y1, cut_region.y1))
            else:
                region = Rect(max(region.x0, cut_region.x0), region.y0, min(region.x1, cut_region.x1), region.y1)
        cuts = via.cut_array(kit, d, cut, region)
        if not cuts:
            raise ValueError(f"no {cut} fits in {region} ({base} strip)")
        box = cuts[0]
        for c in cuts[1:]:
            box = box.union(c)
        side, end = via.enc(kit, cut, metal)
        strip = _grow_along(box, side, end, vertical)
        w_min = via.width(kit, metal)
        if i == top_i:
            w_min = max(w_min, top_w)
        if i < top_i:
            nxt = st[i + 1]["cut"]
            w_min = max(w_min, kit.rule(f"{nxt}_size") + 2 * via.enc(kit, nxt, metal)[0])
        strip = _fit_width(strip, w_min, vertical, g)
        area = via.min_area(kit, metal)
        if strip.w * strip.h < area:
            across = strip.w if vertical else strip.h
            need = even_up(-(-area // across), g) - (strip.h if vertical else strip.w)
            strip = _grow_along(strip, 0, even_up(need, g) // 2, vertical)
        out[metal] = d.add(metal, strip)
    return out
