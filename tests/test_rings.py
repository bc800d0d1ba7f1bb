"""Our guard-ring check: every MOS must sit in a closed tap ring of the right type.

Checked on the real cp_core layouts of both kits (good passes, `no_ring` fails) and on
small cases drawn here: an open ring, a ring of the wrong type, a well device in a p+ ring.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from glasp.cells import cp_core
from glasp.devices.geom import Drawing, Rect
from glasp.devices.mos import mos
from glasp.devices.tap import ring
from glasp.faults import fault_gds
from glasp.kits import load_kit
from glasp.signoff.rings import check_rings

from examples import example_sizes as sizes

RUNS = Path(__file__).resolve().parent.parent / "runs" / "test" / "rings"
KITS = ["sky130", "sg13g2"]






@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load_kit(request.param)


def test_good_layout_passes(kit):
    gds = cp_core.write_gds(kit, sizes(kit), RUNS / kit.name / "good" / "cp_core.gds")
    res = check_rings(kit, gds, cp_core.NAME)
    assert res.passed and res.errors == 0
    assert res.details["mos"] == len([d for d in cp_core.schematic(kit, sizes(kit)).devices if d.kind != "mim"])


def test_no_ring_fault_fails(kit):
    gds = fault_gds(kit, "cp_core", sizes(kit), RUNS / kit.name / "no_ring" / "cp_core.gds", fault="no_ring")
    res = check_rings(kit, gds, cp_core.NAME)
    assert not res.passed and res.errors == 1
    assert res.details["unringed"][0]["type"] == "nmos"


def _single(kit, tmp_path: Path, kind: str, ring_kind: str, gap: bool = False) -> Path:
    """One MOS of `kind` inside a ring of `ring_kind`, optionally with a gap in its tap."""
    m = mos(kit, kind, 2000, 500, 2)
    d = Drawing()
    d.merge(m.drawing)
    rg = ring(kit, ring_kind, m.drawing.bbox().grow(2000))
    tap = kit.data["layout"]["tap"]
    if gap:
        top = rg.drawing.rects[tap][1]
        rg.drawing.rects[tap][1] = Rect(top.x0, top.y0, top.cx - 500, top.y1)
        rg.drawing.rects[tap].append(Rect(top.cx + 500, top.y0, top.x1, top.y1))
    d.merge(rg.drawing)
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(d.to_cell(kit, "T"))
    path = tmp_path / f"{kind}_{ring_kind}_{gap}.gds"
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("kind,ring_kind,gap,ok", [
    ("nmos", "ptap", False, True),
    ("pmos", "ntap", False, True),
    ("nmos", "ptap", True, False),
    ("pmos", "ntap", True, False),
    ("nmos", "ntap", False, False),
    ("pmos", "ptap", False, False),
])
def test_small_cases(kit, tmp_path, kind, ring_kind, gap, ok):
    res = check_rings(kit, _single(kit, tmp_path, kind, ring_kind, gap), "T")
    assert res.details["mos"] == 1
    assert res.passed is ok and res.errors == (0 if ok else 1)


def test_no_mos_is_an_error(kit, tmp_path):
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(gdstk.Cell("T"))
    lib.write_gds(str(tmp_path / "e.gds"))
    with pytest.raises(RuntimeError):
        check_rings(kit, tmp_path / "e.gds", "T")
