#!/usr/bin/env python3
"""Generates doc/NAME_layout.png, the picture of a drawn block's layout (NAME is the cell's name
without dac8_: array_layout.png for dac8_array); the PNG is made by this script (edit the script,
not the picture). Reads build/gds/CELL.gds (python3 layout/array.py, layout/loads.py) with the
kit's layer colours, and draws it without the implants, the well and met1, whose VDD plates
would hide the array's sources.

Run: $PYTHON_EXE layout/plot.py [CELL]   (default dac8_array; needs KLayout's Python module:
$PYTHON_EXE has it)
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELL = sys.argv[1] if len(sys.argv) > 1 else "dac8_array"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PNG = ROOT / "doc" / f"{CELL.removeprefix('dac8_')}_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (69, 20), (70, 20), (71, 20), (125, 44)}
# diff, tap, poly, li, met2, met3, met4, lvtn

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 720, 1000)
print(f"{PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")
