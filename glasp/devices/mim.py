"""MIM capacitor: bottom plate, capacitor layer, cut array and top plate, with both
terminals brought down the stack to pads the router can reach.

Kit data `layout.mim`: {bottom, cap, cut, top} layer roles. Rules (nm): `mim_bottom_enc`
(bottom plate around the cap), `<cut>_enc_<cap>` (cap around a cut), `<cut>_size`,
`<cut>_space`, `<cut>_enc_<top>`, `mim_other_space` (cap and bottom plate to any other
shape on the bottom-plate conductor).
Terminals: the bottom plate (n) comes down to a pad on `layout.strap` above the cap (below it
in the `flipped` copy, mirrored about the x axis; none when drawn without, for a caller that
reaches the bottom plate from below); the top plate (p) is left to the caller
(`top_tap`): a strap on the top conductor to a stack down to `layout.bus`, at least
`stack_clear_nm` left of the cap.
"""
from __future__ import annotations

from dataclasses import dataclass

from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, cut_positions, even_up
from glasp.kits import Kit


@dataclass
class Mim:
    """A drawn MIM (nm, cap lower-left at the origin) and its terminal pads."""

    w_nm: int
    l_nm: int
    drawing: Drawing
    cap: Rect
    plate: Rect          # top plate on the top conductor
    bottom_pad: Rect | None  # on layout.strap, tied to the bottom plate (None: drawn without)
    stack_clear_nm: int  # a top-terminal stack centre stays this far left of cap.x0
    is_flipped: bool = False  # mirrored about the x axis: the bottom pad below the cap

    @property
    def name(self) -> str:
        """Deterministic cell name."""
        return (f"mim_w{self.w_nm}_l{self.l_nm}" + ("" if self.bottom_pad else "_nopad")
                + ("_flip" if self.is_flipped else ""))


def flipped(m: Mim) -> Mim:
    """`m` mirrored about the x axis (y -> -y): the bottom plate's pad lies below the cap."""
    d = Drawing()
    d.merge(m.drawing, mirror_y=True)
    pad = m.bottom_pad.mirror_y() if m.bottom_pad else None
    return Mim(m.w_nm, m.l_nm, d, m.cap.mirror_y(), m.plate.mirror_y(), pad, m.stack_clear_nm,
               not m.is_flipped)


def mim(kit: Kit, w_nm: int, l_nm: int, pad: bool = True) -> Mim:
    """Draw a MIM with a w_nm x l_nm capacitor plate; with `pad` False its bottom plate is the
    cap's enclosure alone (the caller reaches it from below), with no pad."""
    lay = kit.data["layout"]
    m = lay["mim"]
    g = kit.grid_nm
    bot, cap, cut, top = m["bottom"], m["cap"], m["cut"], m["top"]
    if w_nm % g or l_nm % g or min(w_nm, l_nm) < kit.rule(f"{cap}_width"):
        raise ValueError(f"MIM {w_nm}x{l_nm} nm off grid or below the minimum width")
    d = Drawing()
    c = d.add(cap, Rect(0, 0, w_nm, l_nm))
    be = kit.rule("mim_bottom_enc")
    strap = lay["strap"]
    # bottom plate, extended upward to carry the stack down to the strap conductor
    bottom_pad = None
    if pad:
        below_cut = via.cut_below(kit, bot)
        pw, ph = via.pad_size(kit, bot, [below_cut])
        bx = -be + pw // 2
        by = l_nm + be + ph // 2
        bottom_pad = via.via_stack(kit, d, strap, bot, bx, by, horizontal=True)[strap]
        d.add(bot, Rect(-be, -be, w_nm + be, by + ph // 2))
    else:
        d.add(bot, Rect(-be, -be, w_nm + be, l_nm + be))
    # cut array on the cap and the top plate over it
    ce = kit.rule(f"{cut}_enc_{cap}")
    size, sp = kit.rule(f"{cut}_size"), kit.rule(f"{cut}_space")
    xs = cut_positions(ce, w_nm - ce, size, sp, g)
    ys = cut_positions(ce, l_nm - ce, size, sp, g)
    if not xs or not ys:
        raise ValueError(f"MIM {w_nm}x{l_nm} nm too small for a {cut}")
    for y in ys:
        for x in xs:
            d.add(cut, Rect(x, y, x + size, y + size))
    te = via.enc(kit, cut, top)[0]
    plate = Rect(xs[0] - te, ys[0] - te, xs[-1] + size + te, ys[-1] + size + te)
    d.add(top, plate)
    d.check_grid(g)
    return Mim(w_nm, l_nm, d, c, plate, bottom_pad, _stack_clear(kit))


def _stack_clear(kit: Kit) -> int:
    """Least distance in nm from the cap's left edge to the centre of a bus-to-top stack."""
    lay = kit.data["layout"]
    bus, top = lay["bus"], lay["mim"]["top"]
    half = max(max(sz) for sz in via.stack_pads(kit, bus, top).values()) // 2
    return even_up(kit.rule("mim_bottom_enc") + kit.rule("mim_other_space") + half, kit.grid_nm)


def top_tap(kit: Kit, d: Drawing, plate: Rect, x: int, y: int) -> Rect:
    """Stack from `layout.bus` up to the MIM top conductor at (x, y) nm, left of the MIM, and
    a strap on the top conductor from it into `plate` (block coordinates). Returns the bus pad."""
    lay = kit.data["layout"]
    top, bus = lay["mim"]["top"], lay["bus"]
    pads = via.via_stack(kit, d, bus, top, x, y, horizontal=True)
    w = pads[top].h
    yc = min(max(y, plate.y0 + w // 2), plate.y1 - w // 2)
    d.add(top, Rect(pads[top].x0, yc - w // 2, plate.x0 + w, yc - w // 2 + w))
    if yc != y:
        d.add(top, Rect(pads[top].x0, min(y, yc) - w // 2, pads[top].x0 + pads[top].w,
                        max(y, yc) - w // 2 + w))
    return pads[bus]
