"""Layout pictures of the hlib cells, drawn by KLayout in the kit's layer colours."""

import os
from pathlib import Path

import klayout.lay as lay

WIDTH = 600                     # px
TALLEST = 1200                  # px, a narrow cell keeps its aspect and gets narrower instead
MARGIN = 0.03                   # of the longer side, around the cell's extent
KIT_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

VIEW_CONFIG = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "grid-show-ruler": "false",
    "text-visible": "true",
}


class RenderError(ValueError):
    pass


def kit_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RenderError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / KIT_PROPERTIES
    if not path.is_file():
        raise RenderError(f"{path}: no such layer properties file")
    return path


def image_size(box):
    width = WIDTH
    height = round(width * box.height() / box.width())
    if height > TALLEST:
        width, height = round(TALLEST * box.width() / box.height()), TALLEST
    return max(width, 1), max(height, 1)


def render(gds, cell, out, properties=None):
    """PNG of one cell of a GDS file, fitted to the cell's extent."""
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise RenderError(f"{gds}: no such layout")
    properties = Path(properties) if properties else kit_properties()
    if not properties.is_file():
        raise RenderError(f"{properties}: no such layer properties file")

    view = lay.LayoutView()
    for key, value in VIEW_CONFIG.items():
        view.set_config(key, value)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise RenderError(f"{gds}: cannot be read: {error}") from None
    layout = view.cellview(index).layout()
    target = layout.cell(cell)
    if target is None:
        raise RenderError(f"{gds}: no cell {cell}")
    box = target.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"{gds}: {cell} holds no shapes")
    view.select_cell(target.cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Settings reach the view through its event queue, which only the timer runs outside the GUI.
    view.timer()

    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    width, height = image_size(frame)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, frame, False)
    if not out.is_file() or out.stat().st_size == 0:
        raise RenderError(f"{out}: KLayout wrote no picture of {cell}")
    return out
