"""Tap guard ring: a closed ring of tap with contacts up to the strap conductor.

`ptap` (p+ tap, for NMOS, tied to VSS) or `ntap` (n+ tap inside the well, for PMOS, tied
to VDD). Kit data: `layout.tap` (tap layer role), `layout.strap`, `layout.implants.<kind>`
(implant roles, each with rule `<implant>_enc_<kind>`), `layout.well` and `layout.in_well`
(kinds drawn inside the well, with rule `<well>_enc_<kind>`).
"""
from __future__ import annotations

from dataclasses import dataclass

from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, even_up
from glasp.devices.strip import contact_strip
from glasp.kits import Kit


@dataclass
class Ring:
    """A tap ring drawing; `inner`/`outer` are the tap edges, `strap` the strap-layer ring sides."""

    kind: str
    drawing: Drawing
    inner: Rect
    outer: Rect
    strap: list[Rect]


def tap_width(kit: Kit) -> int:
    """Width of the ring's tap in nm: one first cut with the tap enclosure on both sides."""
    cut = via.stack(kit)[0]["cut"]
    tap = kit.data["layout"]["tap"]
    w = kit.rule(f"{cut}_size") + 2 * via.enc(kit, cut, tap)[0]
    return even_up(max(w, kit.rule("diff_width")), kit.grid_nm)


def implant_enc(kit: Kit, kind: str) -> int:
    """Largest enclosure in nm of a `kind` shape by its implants (0 when it has none)."""
    return max([kit.rule(f"{imp}_enc_{kind}") for imp in kit.data["layout"]["implants"][kind]],
               default=0)


def ring(kit: Kit, kind: str, inner: Rect) -> Ring:
    """A closed tap ring of `kind` whose tap inner edge is `inner` (nm)."""
    lay = kit.data["layout"]
    tap, strap = lay["tap"], lay["strap"]
    cut = via.stack(kit)[0]["cut"]
    tw = tap_width(kit)
    outer = inner.grow(tw)
    d = Drawing()
    sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]
    for s in sides:
        d.add(tap, s)
    side_e, end_e = via.enc(kit, cut, tap)
    csp = kit.rule(f"{cut}_space")
    strips: list[dict[str, Rect]] = []
    for s in sides[:2]:
        region = Rect(inner.x0, s.y0 + side_e, inner.x1, s.y1 - side_e)
        strips.append(contact_strip(kit, d, tap, region, strap, vertical=False))
    for s in sides[2:]:
        region = Rect(s.x0 + side_e, inner.y0 + csp, s.x1 - side_e, inner.y1 - csp)
        strips.append(contact_strip(kit, d, tap, region, strap, vertical=True))
    # close every conductor into a full ring centred on the tap
    straps: list[Rect] = []
    for m in via.metals(kit)[: via.level(kit, strap) + 1]:
        w = max(st[m].h for st in strips[:2])
        half = w // 2
        cx0, cx1 = (outer.x0 + inner.x0) // 2, (inner.x1 + outer.x1) // 2
        cy0, cy1 = (outer.y0 + inner.y0) // 2, (inner.y1 + outer.y1) // 2
        rs = [Rect(cx0 - half, cy0 - half, cx1 + half, cy0 - half + w),
              Rect(cx0 - half, cy1 - half, cx1 + half, cy1 - half + w),
              Rect(cx0 - half, cy0 - half, cx0 - half + w, cy1 + half),
              Rect(cx1 - half, cy0 - half, cx1 - half + w, cy1 + half)]
        for r in rs:
            d.add(m, r)
        if m == strap:
            straps = rs
    for imp in lay["implants"][kind]:
        e = kit.rule(f"{imp}_enc_{kind}")
        o, i = outer.grow(e), inner.grow(-e)
        for r in (Rect(o.x0, o.y0, o.x1, i.y0), Rect(o.x0, i.y1, o.x1, o.y1),
                  Rect(o.x0, i.y0, i.x0, i.y1), Rect(i.x1, i.y0, o.x1, i.y1)):
            d.add(imp, r)
    if kind in lay["in_well"]:
        d.add(lay["well"], outer.grow(kit.rule(f"{lay['well']}_enc_{kind}")))
    return Ring(kind, d, inner, outer, straps)
