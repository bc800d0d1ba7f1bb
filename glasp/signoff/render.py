"""A picture of a layout: KLayout's own renderer (klayout.lay.LayoutView) with the kit's layer
properties (the .lyp the kit data names), every level of hierarchy shown, zoomed to the top
cell. For the reader of a run folder, not a gate: nothing is decided from the picture; a render
that cannot run raises."""
from __future__ import annotations

from pathlib import Path

from glasp.kits import Kit

WIDTH_PX = 1600
HEIGHT_PX = 1000


class RenderError(RuntimeError):
    """The layout could not be rendered."""


def render_png(kit: Kit, gds: Path, top: str, png: Path, width_px: int = WIDTH_PX,
               height_px: int = HEIGHT_PX) -> Path:
    """Render cell `top` of `gds` to `png` (width_px x height_px); RenderError when the file,
    the cell or the picture is missing."""
    import klayout.db as kdb
    import klayout.lay as klay

    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise RenderError(f"{gds}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise RenderError(f"{gds}: {exc}") from exc
    if not layout.has_cell(top):
        raise RenderError(f"{gds}: no cell {top!r}")
    view = klay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(kit.path(kit.data["layer_file"])))
    view.select_cell(layout.cell(top).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width_px, height_px)
    if not png.is_file() or png.stat().st_size == 0:
        raise RenderError(f"{png}: KLayout wrote no picture")
    return png
