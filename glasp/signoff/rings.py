"""Our own guard-ring check: every MOS sits inside a closed tap ring of the right type.

Read from the GDS (gdstk, flattened). Recipes come from the kit data `layout.ring_check`:
for each MOS type (`nmos`, `pmos`) a `gate` recipe (poly over diffusion of that type) and a
`ring` recipe (p+ tap outside the well for NMOS, n+ tap inside the well for PMOS), each
{and: [roles], not: [roles]}. A MOS is a diffusion polygon (`layout.diff`) carrying gates;
its type is the one whose gate recipe its gates meet (a MOS meeting neither or both counts
as unringed). "Enclosed by a closed ring" means: the MOS lies in a region of (outline minus
ring) that does not reach the outline's border, i.e. in a hole of the ring.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from glasp.kits import Kit
from glasp.signoff.result import SignoffResult


def _flat(gds: Path, top: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise RuntimeError(f"{gds}: no cell {top}")
    return cells[top].copy(f"{top}_flat_rings").flatten()


def _layer(cell: gdstk.Cell, kit: Kit, role: str) -> list[gdstk.Polygon]:
    layer, dtype = kit.layer(role)
    return [p for p in cell.polygons if p.layer == layer and p.datatype == dtype]


def _recipe(cell: gdstk.Cell, kit: Kit, rec: dict) -> list[gdstk.Polygon]:
    """Polygons of the AND of rec['and'] roles minus the OR of rec['not'] roles."""
    out = gdstk.boolean(_layer(cell, kit, rec["and"][0]), [], "or")
    for role in rec["and"][1:]:
        out = gdstk.boolean(out, _layer(cell, kit, role), "and")
    for role in rec.get("not", []):
        out = gdstk.boolean(out, _layer(cell, kit, role), "not")
    return out


def _touches(a: list[gdstk.Polygon], b: list[gdstk.Polygon]) -> bool:
    return bool(a and b and gdstk.boolean(a, b, "and"))


def _in_hole(dev: gdstk.Polygon, ring: list[gdstk.Polygon]) -> bool:
    """True when `dev` lies in a bounded hole of the `ring` region."""
    if not ring or _touches([dev], ring):
        return False
    boxes = [p.bounding_box() for p in ring] + [dev.bounding_box()]
    x0 = min(b[0][0] for b in boxes) - 1
    y0 = min(b[0][1] for b in boxes) - 1
    x1 = max(b[1][0] for b in boxes) + 1
    y1 = max(b[1][1] for b in boxes) + 1
    free = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not")
    for comp in free:
        if gdstk.all_inside(dev.points, comp):
            (cx0, cy0), (cx1, cy1) = comp.bounding_box()
            return cx0 > x0 and cy0 > y0 and cx1 < x1 and cy1 < y1
    return False


def check_rings(kit: Kit, gds: Path, top: str) -> SignoffResult:
    """Count the MOS in cell `top` of `gds` that lack a closed ring of the right type."""
    lay = kit.data["layout"]
    rc = lay["ring_check"]
    cell = _flat(Path(gds), top)
    gates = {t: _recipe(cell, kit, rc[t]["gate"]) for t in sorted(rc)}
    rings = {t: _recipe(cell, kit, rc[t]["ring"]) for t in sorted(rc)}
    all_gates = gdstk.boolean(_layer(cell, kit, lay["diff"]), _layer(cell, kit, lay["poly"]), "and")
    diffs = gdstk.boolean(_layer(cell, kit, lay["diff"]), [], "or")
    n_mos, bad = 0, []
    for dpoly in diffs:
        if not _touches([dpoly], all_gates):
            continue
        n_mos += 1
        types = [t for t in sorted(rc) if _touches([dpoly], gates[t])]
        ok = len(types) == 1 and _in_hole(dpoly, rings[types[0]])
        if not ok:
            (bx0, by0), _ = dpoly.bounding_box()
            bad.append({"type": "/".join(types) or "untyped", "at_um": [round(bx0, 3), round(by0, 3)]})
    if n_mos == 0:
        raise RuntimeError(f"{gds}: no MOS gate found in {top}")
    return SignoffResult(step="rings", tool="glasp", deck="layout.ring_check", passed=not bad,
                         errors=len(bad), report=str(gds),
                         details={"mos": n_mos, "unringed": bad})
