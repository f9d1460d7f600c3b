import os
import subprocess
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech"
DRAWN = ROOT / "build/layout"
GDS = ROOT / "build/layout-plot"
ROWS = [["pg_pnp_array", "pg_res"], ["pg_ota_pair"]]
CELLS = [cell for row in ROWS for cell in row]

# nwell, diff, tap, poly, li, metal1, metal2
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20)}
NAME_LAYER = (255, 0)
GAP = 12.0
TEXT = 4.0
WIDTH = 1000

# gds from the drawn cells
# stop on a missing .mag, because magic would load it as an empty cell
for cell in CELLS:
    if not (DRAWN / f"{cell}.mag").is_file():
        raise FileNotFoundError(f"{cell}.mag is missing; run 'make layout' first")
GDS.mkdir(parents=True, exist_ok=True)
for cell in CELLS:
    (GDS / f"{cell}.gds").unlink(missing_ok=True)
commands = "".join(f"load {cell}\ngds write {GDS / cell}.gds\n" for cell in CELLS) + "quit -noprompt\n"
subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "magic/sky130A.magicrc")],
               input=commands, text=True, cwd=DRAWN, check=True, stdout=subprocess.DEVNULL)
for cell in CELLS:
    if not (GDS / f"{cell}.gds").is_file():
        raise FileNotFoundError(f"magic wrote no {cell}.gds")

# pnp array and resistors side by side over the pair, name under each cell
layout = pya.Layout()
for cell in CELLS:
    layout.read(str(GDS / f"{cell}.gds"))
top = layout.create_cell("core")
names = layout.layer(*NAME_LAYER)
y = 0.0
for row in reversed(ROWS):
    x = 0.0
    y += TEXT + GAP / 2
    for cell in row:
        box = layout.cell(cell).dbbox()
        offset = pya.DVector(x - box.left, y - box.bottom)
        top.insert(pya.DCellInstArray(layout.cell(cell).cell_index(), pya.DTrans(offset)))
        label = pya.DText(cell, pya.DTrans(pya.DVector(x + box.width() / 2, y - 1)))
        label.size = TEXT
        label.halign = pya.HAlign.HAlignCenter
        label.valign = pya.VAlign.VAlignTop
        top.shapes(names).insert(label)
        x += box.width() + GAP
    y += max(layout.cell(cell).dbbox().height() for cell in row) + GAP / 2

# kit colours, clutter hidden
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "2")
view.set_config("grid-style1", "invisible")
view.set_config("grid-style2", "invisible")
index = view.show_layout(layout, False)
view.select_cell(top.cell_index(), index)
view.load_layer_props(str(PDK / "klayout/tech/sky130A.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
name_props = pya.LayerPropertiesNode()
name_props.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@1"
name_props.frame_color = 0x000000
view.insert_layer(view.end_layers(), name_props)
view.max_hier()

frame = top.dbbox().enlarged(3, 3)
frame.bottom -= TEXT + 4
height = round(WIDTH * frame.height() / frame.width())
view.save_image_with_options(str(ROOT / "doc/core_layout.png"), WIDTH, height, 0, 1, 0, frame, False)
