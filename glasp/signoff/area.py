"""Cell area: the boundary rectangle (kit layer role `boundary`) read with gdstk, and
KLayout's own bounding box of the top cell (run in a subprocess with $PYTHON_EXE, the
Python that has the klayout module) as a cross-check.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import gdstk

from glasp.kits import Kit
from glasp.runner import python_exe

KLAYOUT_BBOX = """\
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
b = ly.cell(sys.argv[2]).dbbox()
print("BBOX_UM", b.left, b.bottom, b.right, b.top)
"""


def boundary_um(kit: Kit, gds: Path, top: str) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) in um of the boundary layer's extent in cell `top` (flattened)."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise RuntimeError(f"{gds}: no cell {top}")
    layer, dtype = kit.layer("boundary")
    polys = cells[top].get_polygons(layer=layer, datatype=dtype)
    if not polys:
        raise RuntimeError(f"{gds}: no boundary shape on {layer}/{dtype} in {top}")
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def klayout_bbox_um(gds: Path, top: str) -> tuple[float, float, float, float]:
    """(x0, y0, x1, y1) in um of cell `top` as KLayout computes it."""
    proc = subprocess.run([python_exe(), "-c", KLAYOUT_BBOX, str(gds), top], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    for line in proc.stdout.splitlines():
        if line.startswith("BBOX_UM "):
            v = [float(t) for t in line.split()[1:]]
            return v[0], v[1], v[2], v[3]
    raise RuntimeError(f"KLayout gave no bounding box for {top} in {gds}:\n{proc.stdout[-2000:]}")


def area_um2(kit: Kit, gds: Path, top: str) -> tuple[float, float]:
    """(boundary area, KLayout bounding-box area) of cell `top`, both in um^2."""
    bx0, by0, bx1, by1 = boundary_um(kit, Path(gds), top)
    kx0, ky0, kx1, ky1 = klayout_bbox_um(Path(gds), top)
    return round(float((bx1 - bx0) * (by1 - by0)), 6), round(float((kx1 - kx0) * (ky1 - ky0)), 6)
