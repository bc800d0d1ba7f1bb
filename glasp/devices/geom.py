"""Integer-nm geometry shared by the device generators: rectangles, drawings, cut arrays.

Every coordinate is an integer in nm. A `Drawing` is a set of rectangles keyed by layer
role (kit data `layers:`), plus text labels; it turns into a gdstk cell with the kit's
GDS numbers. Nothing here knows a kit by name.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from glasp.kits import Kit

NM_PER_UM = 1000


@dataclass(frozen=True)
class Rect:
    """An axis-aligned rectangle in nm, x0 < x1 and y0 < y1."""

    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        """Width in nm."""
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        """Height in nm."""
        return self.y1 - self.y0

    @property
    def cx(self) -> int:
        """Centre x in nm (floored)."""
        return (self.x0 + self.x1) // 2

    @property
    def cy(self) -> int:
        """Centre y in nm (floored)."""
        return (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> "Rect":
        """This rectangle grown by dx on left/right and dy (default dx) on bottom/top."""
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def move(self, dx: int, dy: int) -> "Rect":
        """This rectangle shifted by (dx, dy)."""
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirror_y(self) -> "Rect":
        """Mirror image about the x axis (y -> -y)."""
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def union(self, other: "Rect") -> "Rect":
        """Bounding box of both."""
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other: "Rect") -> bool:
        """True when the interiors intersect."""
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


def rect_c(cx: int, cy: int, w: int, h: int) -> Rect:
    """Rectangle of size w x h nm centred on (cx, cy); w and h must be even multiples of the grid."""
    return Rect(cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h)


def snap_up(v: int, grid: int) -> int:
    """Smallest multiple of grid >= v."""
    return -((-v) // grid) * grid


def snap_down(v: int, grid: int) -> int:
    """Largest multiple of grid <= v."""
    return (v // grid) * grid


def even_up(v: int, grid: int) -> int:
    """Smallest multiple of 2*grid >= v (so that a centred shape stays on grid)."""
    return snap_up(v, 2 * grid)


def cut_positions(lo: int, hi: int, size: int, space: int, grid: int) -> list[int]:
    """Lower edges of as many cuts of `size` at pitch size+space as fit in [lo, hi], centred on grid."""
    avail = hi - lo
    if avail < size:
        return []
    n = (avail - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + snap_down((avail - used) // 2, grid)
    return [start + i * (size + space) for i in range(n)]


@dataclass
class Label:
    """A text label on a layer role at (x, y) nm."""

    role: str
    text: str
    x: int
    y: int


@dataclass
class Drawing:
    """Rectangles by layer role and labels, in nm."""

    rects: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)

    def add(self, role: str, r: Rect) -> Rect:
        """Add rectangle r on `role` and return it."""
        if r.x0 >= r.x1 or r.y0 >= r.y1:
            raise ValueError(f"empty rectangle on {role}: {r}")
        self.rects.setdefault(role, []).append(r)
        return r

    def label(self, role: str, text: str, x: int, y: int) -> None:
        """Add a text label."""
        self.labels.append(Label(role, text, x, y))

    def merge(self, other: "Drawing", dx: int = 0, dy: int = 0, mirror_y: bool = False) -> None:
        """Copy `other` into this drawing, optionally mirrored about x then shifted by (dx, dy)."""
        for role, rs in other.rects.items():
            for r in rs:
                rr = r.mirror_y() if mirror_y else r
                self.add(role, rr.move(dx, dy))
        for lb in other.labels:
            y = -lb.y if mirror_y else lb.y
            self.labels.append(Label(lb.role, lb.text, lb.x + dx, y + dy))

    def bbox(self, roles: list[str] | None = None) -> Rect | None:
        """Bounding box of the rectangles on `roles` (all roles when None)."""
        out: Rect | None = None
        for role, rs in self.rects.items():
            if roles is not None and role not in roles:
                continue
            for r in rs:
                out = r if out is None else out.union(r)
        return out

    def to_cell(self, kit: Kit, name: str) -> gdstk.Cell:
        """A gdstk cell (units um) with this drawing on the kit's GDS layers."""
        cell = gdstk.Cell(name)
        for role in sorted(self.rects):
            layer, dtype = kit.layer(role)
            for r in self.rects[role]:
                cell.add(gdstk.rectangle((r.x0 / NM_PER_UM, r.y0 / NM_PER_UM),
                                         (r.x1 / NM_PER_UM, r.y1 / NM_PER_UM),
                                         layer=layer, datatype=dtype))
        for lb in self.labels:
            layer, dtype = kit.layer(lb.role)
            cell.add(gdstk.Label(lb.text, (lb.x / NM_PER_UM, lb.y / NM_PER_UM),
                                 layer=layer, texttype=dtype))
        return cell

    def check_grid(self, grid: int) -> None:
        """Raise ValueError if any coordinate is off the manufacturing grid."""
        for role, rs in self.rects.items():
            for r in rs:
                if any(v % grid for v in (r.x0, r.y0, r.x1, r.y1)):
                    raise ValueError(f"off-grid rectangle on {role}: {r}")
