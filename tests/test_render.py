"""The layout picture (glasp.signoff.render): KLayout renders a drawn block to a PNG; a missing
file, a missing cell or a garbled GDS raises (a picture that cannot be made is never a silent
blank)."""
from __future__ import annotations

from pathlib import Path

import pytest

from glasp.cells import cp_core
from glasp.kits import load_kit
from glasp.signoff.render import RenderError, render_png

from conftest import KITS

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("kit_name", KITS)
def test_a_drawn_block_renders(kit_name, tmp_path):
    kit = load_kit(kit_name)
    gds = cp_core.write_gds(kit, cp_core.default_sizes(kit), tmp_path / "cp_core.gds")
    png = render_png(kit, gds, cp_core.NAME, tmp_path / "cp_core.png", 400, 250)
    data = png.read_bytes()
    assert data[:8] == PNG_MAGIC
    # width and height from the IHDR chunk (bytes 16-24, big-endian)
    assert int.from_bytes(data[16:20], "big") == 400 and int.from_bytes(data[20:24], "big") == 250


def test_what_cannot_be_rendered_raises(tmp_path):
    kit = load_kit("sky130")
    with pytest.raises(RenderError, match="no such layout"):
        render_png(kit, tmp_path / "none.gds", "x", tmp_path / "x.png")
    gds = cp_core.write_gds(kit, cp_core.default_sizes(kit), tmp_path / "cp_core.gds")
    with pytest.raises(RenderError, match="no cell"):
        render_png(kit, gds, "not_there", tmp_path / "x.png")
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(gds.read_bytes()[: len(gds.read_bytes()) // 3])
    with pytest.raises(RenderError):
        render_png(kit, bad, cp_core.NAME, tmp_path / "x.png")
    assert not (tmp_path / "x.png").exists()
