"""The placer's channel: tracks trimmed to their terminals and packed into shared rows
(glasp.devices.channel, glasp.devices.place), on both kits.

Packing (pure, numbers stated here): tracks are metal extents (x0, x1) in nm; two share a row
when the gap between them is at least the spacing; rows fill by the left-edge algorithm (by left
end, each in the lowest row where it fits). Each case is run on unequal inputs in both orders
(which track is left, which name sorts first).

Drawn blocks (cp_core, cp_amp and the matched test block of tests/test_place_matched.py, no
tool runs): expectations from the geometry itself and the kit's bus spacing rule:
- a pin's track starts at the block's left edge (the rows' outer ring edge), its pin there;
  a track of a net that is no pin starts at its leftmost connection (short of the left edge);
- tracks sharing a row of a half keep at least the bus spacing between their metal;
- every via pad a drop lands on the channel overlaps its own net's track and no other track;
- each track reaches from its leftmost to its rightmost drop, no further than half a pad.
"""
from __future__ import annotations

import pytest

from glasp.cells import cp_amp, cp_core
from glasp.devices import via
from glasp.devices.channel import best_column, free_intervals, pack_rows
from glasp.devices.place import build
from glasp.kits import load_kit

from test_place_matched import PINS as MATCHED_PINS, ROWS as MATCHED_ROWS, circuit as matched

KITS = ["sky130", "sg13g2"]
SPACE = 210


def _both_orders(a: tuple[int, int], b: tuple[int, int]) -> list[dict[str, tuple[int, int]]]:
    """The two spans under each name, inserted in each order."""
    return [{"A": a, "B": b}, {"B": b, "A": a}, {"A": b, "B": a}, {"B": a, "A": b}]


def test_disjoint_spans_share_a_row_in_either_order():
    for spans in _both_orders((0, 1000), (5000, 9000)):
        rows = pack_rows(spans, SPACE)
        assert rows == {"A": 0, "B": 0}, spans


def test_overlapping_spans_take_two_rows_in_either_order():
    for spans in _both_orders((0, 5000), (3000, 9000)):
        rows = pack_rows(spans, SPACE)
        assert sorted(rows.values()) == [0, 1], spans
        left = min(spans, key=lambda k: spans[k][0])
        assert rows[left] == 0, spans     # the left end first takes the lowest row


def test_a_gap_of_the_spacing_shares_and_one_less_does_not():
    """Metal 1000 nm long; the next track starts exactly the spacing after (shares) or one nm
    short of it (needs its own row), in either order."""
    for spans in _both_orders((0, 1000), (1000 + SPACE, 2500)):
        assert set(pack_rows(spans, SPACE).values()) == {0}, spans
    for spans in _both_orders((0, 1000), (1000 + SPACE - 1, 2500)):
        assert sorted(pack_rows(spans, SPACE).values()) == [0, 1], spans


def test_left_edge_puts_each_track_in_the_lowest_row_where_it_fits():
    """A (0-1000) and B (500-3000) overlap; C (1500-4000) overlaps B only: C joins A's row 0;
    D (3500-6000) overlaps C only: D joins B's row 1. Any input order."""
    spans = {"A": (0, 1000), "B": (500, 3000), "C": (1500, 4000), "D": (3500, 6000)}
    want = {"A": 0, "B": 1, "C": 0, "D": 1}
    for order in (list(spans), list(reversed(spans)), ["C", "A", "D", "B"]):
        assert pack_rows({k: spans[k] for k in order}, 0) == want, order


def test_packing_refuses_a_reversed_span():
    with pytest.raises(ValueError):
        pack_rows({"A": (10, 0)}, SPACE)


def test_free_columns_keep_the_pitch():
    """Columns at 1000 and 5000 with pitch 1000: free are x <= 0, 2000..4000 and >= 6000."""
    assert free_intervals([5000, 1000], -500, 1000, 5) == [(-500, 0), (2000, 4000), (6000, None)]
    assert free_intervals([1000], 0, 1000, 5, hi=1500) == [(0, 0)]


def test_best_column_adds_the_least_length_to_both_spans():
    """Spans 0-3000 and 2500-9000 meet over 2500-3000: a free column there costs nothing; with
    2500..3000 blocked the nearest free column is taken, on the side that adds least."""
    assert best_column([], 0, [(0, 3000), (2500, 9000)], 1000, 5) == 2750
    x = best_column([2750], 0, [(0, 3000), (2500, 9000)], 1000, 5)
    assert x in (1750, 3750) and abs(x - 2750) == 1000
    assert best_column([2750], 0, [(2500, 9000), (0, 3000)], 1000, 5) == x
    # spans apart (0-1000, 5000-6000): anywhere between costs the gap; the middle wins
    assert best_column([], 0, [(5000, 6000), (0, 1000)], 100, 5) == 3000
    assert best_column([0, 200], 0, [(0, 0)], 500, 5, hi=600) is None


BLOCKS = {"cp_core": (cp_core, cp_core.PINS), "cp_amp": (cp_amp, cp_amp.PINS)}


def _block(kit, name: str):
    if name == "matched":
        return build(kit, matched(), MATCHED_ROWS), MATCHED_PINS
    mod, pins = BLOCKS[name]
    return mod.block(kit, mod.schematic(kit, mod.default_sizes(kit))), pins


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


@pytest.mark.parametrize("name", ["cp_core", "cp_amp", "matched"])
def test_pin_tracks_reach_the_left_edge_and_others_start_at_their_terminals(kit, name):
    blk, pins = _block(kit, name)
    left = min(row[0].ring.outer.x0 for row in blk.rows)
    pin_tracks = [k for k in ((0, n) for n in pins) if k in blk.tracks]
    pin_tracks += [(1, n) for n in pins if (0, n) not in blk.tracks and (1, n) in blk.tracks]
    assert pin_tracks
    for key in pin_tracks:
        assert blk.tracks[key].x0 == left, key
        labels = [lb for lb in blk.top.labels if lb.text == key[1]]
        t = blk.tracks[key]
        assert labels and all(t.x0 <= lb.x <= t.x1 and t.y0 <= lb.y <= t.y1 for lb in labels)
    others = [k for k in blk.tracks if k not in pin_tracks]
    assert others and all(blk.tracks[k].x0 > left for k in others)


@pytest.mark.parametrize("name", ["cp_core", "cp_amp", "matched"])
def test_shared_rows_keep_the_bus_spacing(kit, name):
    blk, _ = _block(kit, name)
    space = via.space(kit, kit.data["layout"]["bus"])
    rows: dict[tuple[int, int], list] = {}
    for key, t in blk.tracks.items():
        rows.setdefault((key[0], blk.track_rows[key]), []).append(t)
    for (half, row), ts in rows.items():
        assert len({t.y0 for t in ts}) == 1, (half, row)
        ts.sort(key=lambda t: t.x0)
        for a, b in zip(ts, ts[1:]):
            assert b.x0 - a.x1 >= space, (half, row, a, b)
    assert sum(blk.channel_rows) == len(rows)
    if name == "cp_amp":                  # many short tracks: packing must share rows
        assert len(rows) < len(blk.tracks)


@pytest.mark.parametrize("name", ["cp_core", "cp_amp", "matched"])
def test_each_drop_lands_on_its_own_track_only(kit, name):
    """The bus pad a drop leaves on the channel overlaps its net's track and no other track;
    the track reaches no further than half a pad past its outermost drops (or its pin, its
    jumper, a MIM stack)."""
    blk, _ = _block(kit, name)
    circ = {"cp_core": lambda: cp_core.schematic(kit, cp_core.default_sizes(kit)),
            "cp_amp": lambda: cp_amp.schematic(kit, cp_amp.default_sizes(kit)),
            "matched": matched}[name]()
    bus = kit.data["layout"]["bus"]
    lo_y = blk.rows[0][0].ring.outer.y1
    hi_y = blk.rows[1][0].ring.outer.y0
    for (dev, term), d in blk.drops.items():
        net = circ.device(dev).nets[term]
        pads = [r for r in d.rects.get(bus, []) if lo_y <= r.cy <= hi_y]
        assert len(pads) == 1, (dev, term, pads)
        hit = [k for k, t in blk.tracks.items() if t.overlaps(pads[0])]
        assert [k[1] for k in hit] == [net], (dev, term, hit)
        t = blk.tracks[hit[0]]
        assert t.x0 <= pads[0].x0 and pads[0].x1 <= t.x1, (dev, term)


@pytest.mark.parametrize("name", ["cp_core", "cp_amp", "matched"])
def test_tracks_are_trimmed_to_their_stacks(kit, name):
    """Each track runs from half a pad (the bus pad that holds both of its cuts, from the kit's
    enclosure rules) before its leftmost stack to half a pad past its rightmost one: the stacks
    are the via pads centred on it (drops, jumpers, MIM stacks); a pin's track starts at the
    left edge instead."""
    blk, pins = _block(kit, name)
    lay = kit.data["layout"]
    bus = lay["bus"]
    half = via.pad_size(kit, bus, [via.cut_below(kit, bus), via.cut_below(kit, lay["riser"])])[1] // 2
    left = min(row[0].ring.outer.x0 for row in blk.rows)
    tracks = set(blk.tracks.values())
    for key, t in blk.tracks.items():
        xs = [r.cx for r in blk.top.rects[bus] if r not in tracks and r.cy == t.cy
              and t.x0 <= r.cx <= t.x1 and r.w < 4 * half]
        assert xs, key
        assert t.x1 == max(xs) + half, key
        assert t.x0 == (left if t.x0 == left and key[1] in pins else min(xs) - half), key
