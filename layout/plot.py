# Generates doc/tia_layout.png from build/gds/tia.gds (make layout-png).
import os

import klayout.lay as lay

GDS = "build/gds/tia.gds"
PICTURE = "doc/tia_layout.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Layers worth seeing at this scale; the rest (implants, blockages, vias) only cloud it.
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image_with_options(PICTURE, 900, 700, 0, 0, 0, view.box(), False)
print(f"wrote {PICTURE}: {os.path.getsize(PICTURE) // 1024} kB")
