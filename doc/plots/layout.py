#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/gm_core.gds"
output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/layout.png"

# LAYERS SHOWN, bottom up, with the kit's colours: diffusion, poly, well, the metals and the MIM
SHOWN = [(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)]
WIDTH = 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), True)
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
for node in view.each_layer():
    shown = (node.source_layer, node.source_datatype) in SHOWN
    node.visible = shown
    if shown:
        node.dither_pattern = 1 if node.source_layer == 36 else 0  # MIM hollow, others solid (small file)
        node.transparent = True
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2, 2))
height = int(WIDTH * (box.height() + 4) / (box.width() + 4))
view.save_image(str(output), WIDTH, height)
print(f"wrote {output} ({output.stat().st_size // 1024} kB, {box.width():.0f} x {box.height():.0f} um)")
