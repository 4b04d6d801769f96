# Huacol layout plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

# Place both cells side by side in one view
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("huacol_core")
x = 0
for name in ("comparator", "trim"):
    path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    if not os.path.exists(path):
        sys.exit(f"plot: {path} is missing, run make layout first")
    source = db.Layout()
    source.read(path)
    cell = combined.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 10000
    print(f"plot: placed {name}, {box.width() / 1000:.1f} um by {box.height() / 1000:.1f} um")

# Write the pair, then draw its device and routing layers
view = lay.LayoutView()
path = os.path.join(ROOT, "build", "layout", "huacol_core.gds")
combined.write(path)
view.load_layout(path, True)
view.load_layer_props(LYP)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
target = os.path.join(ROOT, "doc", "layout.png")
view.save_image(target, 1000, 560)
print(f"plot: wrote doc/layout.png, {os.path.getsize(target) // 1024} kB")
