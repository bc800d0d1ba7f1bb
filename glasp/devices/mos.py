"""MOS transistor with fingers (no ring: the row builder adds the tap ring).

Local frame: diffusion from (0, 0) to (length, w_finger); gates run along y; the poly
gate bar with its contacts sits above the diffusion. Source/drain regions alternate
S D S ... from the left. Each region carries a contact strip up to the strap conductor;
drain strips are tied by a bus on `layout.bus` near the top, source strips by a second
bus lower down (or, when the sources go to the ring, by the caller).

A finger narrower than a first cut with its diffusion enclosure is drawn as a kit's own MOS
cell draws it: the diffusion keeps the finger width under the gates and widens, the same
amount above and below, around each source/drain contact (`sd_pad_nm`); the widened part
keeps `poly_diff_space` from the gate poly and `diff_space` across a gate, and the contact
its enclosure inside it (`gate_cut_nm`). The gate itself stays a finger-wide rectangle.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from glasp.devices import via
from glasp.devices.geom import Drawing, Rect, even_up, rect_c, snap_up
from glasp.devices.strip import contact_strip
from glasp.kits import Kit

DIFF_KIND = {"nmos": "ndiff", "pmos": "pdiff"}


@dataclass
class Mos:
    """A drawn MOS and the terminal shapes the caller routes to (nm, local frame)."""

    kind: str
    w_nm: int
    l_nm: int
    nf: int
    drawing: Drawing
    s_strips: list[Rect]
    d_strips: list[Rect]
    d_bus: Rect
    s_bus: Rect | None
    gate_bar: Rect
    keep: dict[str, Rect] = field(default_factory=dict)

    @property
    def name(self) -> str:
        """Deterministic cell name from the parameters."""
        tail = "" if self.s_bus is not None else "_sr"
        return f"{self.kind}_w{self.w_nm}_l{self.l_nm}_nf{self.nf}{tail}"


def check_size(kit: Kit, kind: str, w_nm: int, l_nm: int, nf: int) -> int:
    """Validate a size against the kit; return the finger width in nm."""
    dev = kit.device(kind)
    g = kit.grid_nm
    if nf < 1 or w_nm % nf:
        raise ValueError(f"{kind}: w_nm={w_nm} not divisible into nf={nf} fingers")
    wf = w_nm // nf
    if wf % g or l_nm % g:
        raise ValueError(f"{kind}: finger width {wf} nm or length {l_nm} nm off the {g} nm grid")
    if l_nm < dev["lmin_nm"] or wf < dev["wmin_nm"]:
        raise ValueError(f"{kind}: finger {wf}x{l_nm} nm below the kit minimum")
    if "wfinger_max_nm" in dev and wf > dev["wfinger_max_nm"]:
        raise ValueError(f"{kind}: finger width {wf} nm above {dev['wfinger_max_nm']} nm (use more fingers)")
    return wf


def sd_pad_nm(kit: Kit, wf_nm: int) -> int:
    """Diffusion (nm) added above and below a finger of width wf_nm at each source/drain
    contact: half of what a first cut and its two end enclosures need beyond wf_nm (on an even
    grid, so both sides get the same), 0 when the cut fits in the finger."""
    cut = via.stack(kit)[0]["cut"]
    _, dend = via.enc(kit, cut, kit.data["layout"]["diff"])
    need = kit.rule(f"{cut}_size") + 2 * dend - wf_nm
    return even_up(need, kit.grid_nm) // 2 if need > 0 else 0


def gate_cut_nm(kit: Kit, l_nm: int, wf_nm: int) -> int:
    """Least space in nm from a gate of length l_nm to a source/drain cut: `gate_cut_space`;
    for a finger with widened contacts (sd_pad_nm > 0) also the cut's diffusion enclosure
    plus `poly_diff_space` (the widened diffusion beside the gate poly) and plus half of
    `diff_space` less l_nm (the widened parts on either side of a gate)."""
    gsp = kit.rule("gate_cut_space")
    if not sd_pad_nm(kit, wf_nm):
        return gsp
    cut = via.stack(kit)[0]["cut"]
    dside, _ = via.enc(kit, cut, kit.data["layout"]["diff"])
    across = -(-(kit.rule("diff_space") - l_nm) // 2)
    return snap_up(max(gsp, dside + kit.rule("poly_diff_space"), dside + across), kit.grid_nm)


def _sd_width(kit: Kit, l_nm: int, strap_w: int, wf_nm: int) -> int:
    """Width in nm of a source/drain region between gates."""
    cut = via.stack(kit)[0]["cut"]
    w = max(kit.rule(f"{cut}_size") + 2 * gate_cut_nm(kit, l_nm, wf_nm), kit.rule("diff_sd_ext"))
    strap = kit.data["layout"]["strap"]
    for m in via.metals(kit)[: via.level(kit, strap) + 1]:
        w = max(w, (strap_w if m == strap else via.width(kit, m)) + via.space(kit, m) - l_nm)
    return even_up(w, kit.grid_nm)


def _gate_bar(kit: Kit, d: Drawing, kind: str, x0: int, x1: int, y_diff_top: int,
              sd_strips: list[dict[str, Rect]], sd_cuts_top: int,
              min_gap: int = 0, pad: int = 0) -> tuple[Rect, int, Rect]:
    """Poly bar over the gates with its contact strip, at least `min_gap` nm above the
    finger's top `y_diff_top` and its rule spaces above the widened contacts' diffusion (`pad`
    nm higher); returns (strap-layer bar, bar top y, bounding box of the poly contacts)."""
    lay = kit.data["layout"]
    g = kit.grid_nm
    cut = via.stack(kit)[0]["cut"]
    poly, strap = lay["poly"], lay["strap"]
    side, end = via.enc(kit, cut, poly)
    csize = kit.rule(f"{cut}_size")
    bar_h = even_up(csize + 2 * side, g)
    bar_w = max(x1 - x0, csize + 2 * end)
    cx = (x0 + x1) // 2
    bx0 = cx - even_up(bar_w, g) // 2 if bar_w > x1 - x0 else x0
    bx1 = bx0 + (even_up(bar_w, g) if bar_w > x1 - x0 else x1 - x0)
    gap = max(pad + kit.rule("poly_diff_space"),
              pad + kit.rule(f"polycut_{DIFF_KIND[kind]}_space") - side, min_gap)
    marks = lay.get("poly_cut_marks", [])
    metals = via.metals(kit)[: via.level(kit, strap) + 1]
    while True:
        trial = Drawing()
        bar = Rect(bx0, y_diff_top + gap, bx1, y_diff_top + gap + bar_h)
        region = Rect(bar.x0 + end, bar.y0 + side, bar.x1 - end, bar.y1 - side)
        strips = contact_strip(kit, trial, poly, region, strap, vertical=False,
                               top_w=via.pad_size(kit, strap, [via.stack(kit)[via.level(kit, strap) + 1]["cut"]])[0])
        ok = all(strips[m].y0 - max(s[m].y1 for s in sd_strips) >= via.space(kit, m) for m in metals)
        cuts = trial.bbox([cut])
        for mk in marks:
            mark = cuts.grow(kit.rule(mk["enc"]))
            ok = ok and mark.y0 - sd_cuts_top >= kit.rule(mk["diffcut_space"])
        if ok:
            break
        gap += g
    d.merge(trial)
    for mk in marks:
        d.add(mk["layer"], cuts.grow(kit.rule(mk["enc"])))
    d.add(poly, bar)
    return strips[strap], bar.y1, cuts


def _buses(kit: Kit, d: Drawing, s_strips: list[Rect], d_strips: list[Rect],
           source_bus: bool) -> tuple[list[Rect], Rect, Rect | None]:
    """Drain bus near the strips' top and (if `source_bus`) source bus below it, on the bus
    layer with one cut a strip; source strips grow down when the two buses need room.
    Returns (source strips, drain bus, source bus or None)."""
    lay = kit.data["layout"]
    strap, bus = lay["strap"], lay["bus"]
    bus_cut = via.cut_below(kit, bus)
    vsize = kit.rule(f"{bus_cut}_size")
    _, vend = via.enc(kit, bus_cut, strap)
    bus_h = via.pad_size(kit, bus, [bus_cut, via.stack(kit)[via.level(kit, bus) + 1]["cut"]])[0]
    yd = min(s.y1 for s in d_strips) - vend - vsize // 2
    d_bus = d.add(bus, Rect(d_strips[0].x0, yd - bus_h // 2, d_strips[-1].x1, yd - bus_h // 2 + bus_h))
    for s in d_strips:
        d.add(bus_cut, rect_c(s.cx, yd, vsize, vsize))
    if not source_bus:
        return s_strips, d_bus, None
    ys = min(d_bus.y0 - via.space(kit, bus) - bus_h // 2, max(s.y0 for s in s_strips) + vend + vsize // 2)
    new = []
    for s in s_strips:
        ns = Rect(s.x0, min(s.y0, ys - vsize // 2 - vend), s.x1, s.y1)
        if ns != s:
            d.add(strap, ns)
        new.append(ns)
        d.add(bus_cut, rect_c(s.cx, ys, vsize, vsize))
    s_bus = d.add(bus, Rect(new[0].x0, ys - bus_h // 2, new[-1].x1, ys - bus_h // 2 + bus_h))
    return new, d_bus, s_bus


def diffusion(kit: Kit, d: Drawing, n_gates: int, l_nm: int, wf_nm: int
              ) -> tuple[int, int, list[dict[str, Rect]]]:
    """Draw into `d` the diffusion of `n_gates` gates of length l_nm and width wf_nm (nm), from
    (0, 0), with a contact strip up to the strap in each of its n_gates + 1 source/drain
    regions; returns (source/drain region width, diffusion length, the strips by layer) in nm.
    A narrow finger's diffusion widens by sd_pad_nm above and below around each region's
    cuts (to the diffusion's ends in the end regions)."""
    lay = kit.data["layout"]
    cut = via.stack(kit)[0]["cut"]
    diff, strap = lay["diff"], lay["strap"]
    strap_w = via.pad_size(kit, strap, [via.cut_below(kit, lay["bus"])])[0]
    sd = _sd_width(kit, l_nm, strap_w, wf_nm)
    length = (n_gates + 1) * sd + n_gates * l_nm
    d.add(diff, Rect(0, 0, length, wf_nm))
    dside, dend = via.enc(kit, cut, diff)
    gsp = gate_cut_nm(kit, l_nm, wf_nm)
    pad = sd_pad_nm(kit, wf_nm)
    strips: list[dict[str, Rect]] = []
    for i in range(n_gates + 1):
        x0 = i * (sd + l_nm)
        region = Rect(x0 + (max(dside, gsp) if i == 0 else gsp), dend - pad,
                      x0 + sd - (max(dside, gsp) if i == n_gates else gsp), wf_nm + pad - dend)
        if pad:
            widened = region.grow(dside, dend)
            d.add(diff, Rect(0 if i == 0 else widened.x0, widened.y0,
                             length if i == n_gates else widened.x1, widened.y1))
        strips.append(contact_strip(kit, d, diff, region, strap, vertical=True, top_w=strap_w))
    return sd, length, strips


def finish(kit: Kit, d: Drawing, kind: str, length: int, wf_nm: int, gate: Rect,
           polycut: Rect) -> dict[str, Rect]:
    """Close a drawn MOS (or finger array) `d`: the implants and the well of its diffusion
    (length x wf_nm from the origin, with a narrow finger's widened contacts; nm; the cell
    carries its own well, as tools that read cell by cell need); returns the keep-out boxes
    the ring is placed around (nm)."""
    lay = kit.data["layout"]
    dk = DIFF_KIND[kind]
    pad = sd_pad_nm(kit, wf_nm)
    box = Rect(0, -pad, length, wf_nm + pad)
    for imp in lay["implants"][dk]:
        d.add(imp, box.grow(kit.rule(f"{imp}_enc_{dk}")))
    keep = {"diff": box, "poly": d.bbox([lay["poly"]]), "gate": gate, "polycut": polycut}
    if dk in lay["in_well"]:
        d.add(lay["well"], box.grow(kit.rule(f"{lay['well']}_enc_{dk}")))
    imps = d.bbox(lay["implants"][dk])
    if imps is not None:
        keep["implant"] = imps
    for m in via.metals(kit)[: via.level(kit, lay["strap"]) + 1]:
        keep[m] = d.bbox([m])
    d.check_grid(kit.grid_nm)
    return keep


def mos(kit: Kit, kind: str, w_nm: int, l_nm: int, nf: int, source_bus: bool = True) -> Mos:
    """Draw a MOS of total width w_nm, length l_nm (nm) and nf fingers.

    `source_bus` False leaves the source strips unbussed (the caller ties them to the ring).
    """
    lay = kit.data["layout"]
    wf = check_size(kit, kind, w_nm, l_nm, nf)
    cut = via.stack(kit)[0]["cut"]
    poly, strap = lay["poly"], lay["strap"]
    d = Drawing()
    sd, length, sd_strips = diffusion(kit, d, nf, l_nm, wf)
    cuts_top = d.bbox([cut]).y1
    gx = [sd + i * (sd + l_nm) for i in range(nf)]
    bar, bar_top, polycut = _gate_bar(kit, d, kind, gx[0], gx[-1] + l_nm, wf, sd_strips, cuts_top,
                                      pad=sd_pad_nm(kit, wf))
    endcap = kit.rule("poly_endcap")
    for x in gx:
        d.add(poly, Rect(x, -endcap, x + l_nm, bar_top))
    s_strips = [s[strap] for s in sd_strips[0::2]]
    d_strips = [s[strap] for s in sd_strips[1::2]]
    s_strips, d_bus, s_bus = _buses(kit, d, s_strips, d_strips, source_bus)
    keep = finish(kit, d, kind, length, wf, Rect(gx[0], 0, gx[-1] + l_nm, wf), polycut)
    return Mos(kind, w_nm, l_nm, nf, d, s_strips, d_strips, d_bus, s_bus, bar, keep)
