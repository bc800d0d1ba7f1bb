"""Cell area, and the check that a GDS holds the cell to sign off.

Two independent readers: the boundary rectangle (kit layer role `boundary`) read with gdstk,
and KLayout's own bounding box of the top cell (klayout.db) as the cross-check.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb

from glasp.kits import Kit


class GdsError(ValueError):
    """A GDS that cannot be read, or that lacks the named top cell."""


def read_layout(gds: Path, top: str) -> kdb.Layout:
    """The layout in `gds` with cell `top` checked present; GdsError with the cause otherwise."""
    gds = Path(gds)
    if not gds.is_file():
        raise GdsError(f"{gds}: no such file")
    if gds.stat().st_size == 0:
        raise GdsError(f"{gds}: empty file")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise GdsError(f"{gds}: not a readable layout ({str(exc).splitlines()[0]})") from exc
    if not ly.has_cell(top):
        names = sorted(c.name for c in ly.each_cell())
        raise GdsError(f"{gds}: no cell {top!r} (cells: {', '.join(names[:8]) or 'none'}"
                       f"{', ...' if len(names) > 8 else ''}); give --top NAME")
    return ly


def check_gds(gds: Path, top: str) -> None:
    """GdsError unless `gds` is a readable layout holding cell `top`."""
    read_layout(gds, top)


def boundary_um(kit: Kit, gds: Path, top: str) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) in um of the boundary layer's extent in cell `top` (flattened)."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise GdsError(f"{gds}: no cell {top}")
    layer, dtype = kit.layer("boundary")
    polys = cells[top].get_polygons(layer=layer, datatype=dtype)
    if not polys:
        raise GdsError(f"{gds}: no boundary shape on {layer}/{dtype} in {top}")
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def klayout_bbox_um(gds: Path, top: str) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) in um of cell `top` as KLayout computes it."""
    ly = read_layout(gds, top)        # keep the layout alive while its cell is read
    b = ly.cell(top).dbbox()
    return b.left, b.bottom, b.right, b.top


def area_um2(kit: Kit, gds: Path, top: str) -> tuple[float, float]:
    """(boundary area, KLayout bounding-box area) of cell `top`, both in um^2."""
    bx0, by0, bx1, by1 = boundary_um(kit, Path(gds), top)
    kx0, ky0, kx1, ky1 = klayout_bbox_um(Path(gds), top)
    return round(float((bx1 - bx0) * (by1 - by0)), 6), round(float((kx1 - kx0) * (ky1 - ky0)), 6)
