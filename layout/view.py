#!/usr/bin/env python3
# ============================================================================
# view.py  int1_core layout picture for the documents
# ============================================================================

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build/gds/int1_core.gds"
PICTURE = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc/int1_core_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

PICTURE.parent.mkdir(parents=True, exist_ok=True)
if not SOURCE.is_file():
    sys.exit(f"error: {SOURCE} is missing, run make gds first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(SOURCE), True)
view.load_layer_props(str(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()

# Only the layers that show the floorplan, so the picture stays small
SHOWN = {(1, 0), (5, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN

# longer side 1280 pixels, the other by the cell's aspect
extent = view.cellview(0).cell.dbbox()
scale = 1280 / max(extent.width(), extent.height())
view.save_image(str(PICTURE), round(extent.width() * scale) + 10, round(extent.height() * scale) + 10)
print(f"{PICTURE}: {PICTURE.stat().st_size // 1024} kB")
