#!/usr/bin/env python3
"""Draws a small PNG of the column's GDS (doc/column_layout.png) with KLayout's layout view.

    $PYTHON_EXE layout/plot.py build/layout/column.gds doc/column_layout.png

The kit's layer colours (sg13g2.lyp under $PDK_ROOT) when they are there; KLayout's own otherwise.
Only the drawn layers up to Metal3 are shown; implants and text are left out to keep the file small.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0)}


def main(gds, png, width=300):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if lyp.exists():
        view.load_layer_props(str(lyp))
    view.add_missing_layers()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({Path(png).stat().st_size} bytes, {width} x {height})")


if __name__ == "__main__":
    main(*sys.argv[1:3])
