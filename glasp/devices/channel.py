"""Channel routing helpers of the two-row placer (glasp.devices.place): left-edge track packing
and free riser columns. Pure integer-nm functions; no kit, no drawing.

A track is the metal of one net in one half of the channel: from its leftmost to its
rightmost connection (drops, jumper risers, MIM stacks), each end grown by half a via pad.
Tracks whose metal keeps the bus spacing share a row (`pack_rows`). Risers of the channel
(drops, jumpers, stacks) stand in columns at least a drop pitch apart (`best_column`).
"""
from __future__ import annotations

from typing import Hashable, Mapping, Sequence, TypeVar

K = TypeVar("K", bound=Hashable)


def pack_rows(spans: Mapping[K, tuple[int, int]], space: int) -> dict[K, int]:
    """Row of each track (0 first) by the left-edge algorithm: tracks sorted by left end (then
    right end, then key), each put in the lowest row whose last track ends at least `space`
    before its left end. `spans` are the tracks' metal extents (x0, x1) in nm. Deterministic:
    the result does not depend on the mapping's order."""
    ends: list[int] = []
    out: dict[K, int] = {}
    for key in sorted(spans, key=lambda k: (spans[k][0], spans[k][1], repr(k))):
        x0, x1 = spans[key]
        if x1 < x0:
            raise ValueError(f"track {key!r}: x1 {x1} < x0 {x0}")
        row = next((i for i, e in enumerate(ends) if e + space <= x0), len(ends))
        if row == len(ends):
            ends.append(x1)
        else:
            ends[row] = x1
        out[key] = row
    return out


def _snap_up(v: int, g: int) -> int:
    return -((-v) // g) * g


def _snap_down(v: int, g: int) -> int:
    return (v // g) * g


def free_intervals(blocked: Sequence[int], lo: int, pitch: int, g: int,
                   hi: int | None = None) -> list[tuple[int, int | None]]:
    """Grid intervals [u, v] of x in [lo, hi] at least `pitch` from every x of `blocked`
    (v None: no upper end)."""
    out: list[tuple[int, int | None]] = []
    u = _snap_up(lo, g)
    for b in sorted(set(blocked)):
        v = _snap_down(b - pitch, g)
        if hi is not None:
            v = min(v, _snap_down(hi, g))
        if v >= u:
            out.append((u, v))
        u = max(u, _snap_up(b + pitch, g))
    end = None if hi is None else _snap_down(hi, g)
    if end is None or end >= u:
        out.append((u, end))
    return out


def extension(x: int, span: tuple[int, int] | None) -> int:
    """Length in nm that reaching x adds to `span` (x0, x1); 0 for no span."""
    if span is None:
        return 0
    return max(0, span[0] - x, x - span[1])


def best_column(blocked: Sequence[int], lo: int, spans: Sequence[tuple[int, int] | None],
                pitch: int, g: int, hi: int | None = None) -> int | None:
    """A riser column x (nm, on the grid, within [lo, hi]) at least `pitch` from every x of
    `blocked` that adds the least total length to `spans` (each (x0, x1) or None), then lies
    nearest the middle of their common part (of the gap between them when they do not meet),
    then leftmost. None when no column is free."""
    real = [s for s in spans if s is not None]
    if real:
        a, b = max(s[0] for s in real), min(s[1] for s in real)
        mid = _snap_down((a + b) // 2, g)
    else:
        mid = _snap_down(lo, g)
    best: tuple[int, int, int] | None = None
    for u, v in free_intervals(blocked, lo, pitch, g, hi):
        x = max(u, mid) if v is None else min(max(u, mid), v)
        key = (sum(extension(x, s) for s in real), abs(x - mid), x)
        if best is None or key < best:
            best = key
    return None if best is None else best[2]
