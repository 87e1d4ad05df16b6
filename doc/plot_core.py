"""Draws doc/core_layout.png from the core's GDS files (make layouts), with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota", "cmfb", "cmfb_phase", "holdsw", "holdseq", "rc_pair", "comparator", "bias", "driver"]
GAP_UM = 10.0

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# CORE
# the cells side by side, in the order of the block list, as one top cell for the picture
core = db.Layout()
top = core.create_cell("core")
x = 0.0
area = 0.0
for name in CELLS:
    path = os.path.join(root, "build/layout", name + ".gds")
    if not os.path.exists(path):
        sys.exit(f"plot_core: {path} is missing; run make layouts first")
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    target = core.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    shift = db.DTrans(x - box.left, -box.bottom)
    top.insert(db.DCellInstArray(target.cell_index(), shift))
    x += box.width() + GAP_UM
    area += box.width() * box.height()
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um")

# PICTURE
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
core_path = os.path.join(root, "build/layout/core_view.gds")
core.write(core_path)
view.load_layout(core_path, True)
view.load_layer_props(layer_props)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(root, "doc/core_layout.png"), 1400, 520)
print(f"cells_area_um2 = {area:.0f}")
