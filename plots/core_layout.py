# Core layout picture

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from picture import colours, layout_view

if len(sys.argv) != 5:
    sys.exit("usage: core_layout.py OPAMP.gds FILTER_NETWORK.gds OUTPUT.png OUTLINES.txt")
opamp_gds, network_gds, png, outlines = sys.argv[1:]
for path in (opamp_gds, network_gds, colours):
    if not os.path.exists(path):
        sys.exit(f"core_layout: {path} is missing")

# Place both cells side by side, bottoms aligned, under one top cell
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
lines = []
x = 0.0
gap = 40.0
for path in (network_gds, opamp_gds):
    print(f"core_layout: reading {path}")
    source = db.Layout()
    source.read(path)
    tops = source.top_cells()
    if len(tops) != 1:
        sys.exit(f"core_layout: {path} has {len(tops)} top cells, expected one")
    cell = layout.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    bounds = cell.dbbox()
    print(f"core_layout: {cell.name} {bounds.width():.1f} x {bounds.height():.1f} um")
    shift = db.DCplxTrans(1.0, 0, False, x - bounds.left, -bounds.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), shift))
    lines.append(f"cell {cell.name} {x:.2f} 0 {x + bounds.width():.2f} {bounds.height():.2f}")
    x += bounds.width() + gap

merged = os.path.splitext(png)[0] + ".gds"
layout.write(merged)

# Draw with the kit's layer colours, without labels
view = layout_view(merged, False)
bounds = view.active_cellview().cell.dbbox()
box = db.DBox(bounds.left - 5, bounds.bottom - 5, bounds.right + 5, bounds.top + 5)
view.zoom_box(box)
height = 360
width = round(box.width() / box.height() * height)
view.save_image(png, width, height)
lines.append(f"view {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f} {width} {height}")

# Write the outlines for the frame
with open(outlines, "w") as file:
    file.write("\n".join(lines) + "\n")
print(f"core_layout: wrote {png}, {width} x {height} px, {box.width():.0f} x {box.height():.0f} um")
