# ============================================================================
# plot.py   draws doc/dac_array.png from the array's GDS
# ============================================================================
# Run from the project root after make layout:
#   $PYTHON_EXE layout/plot.py
import os
import sys

import klayout.lay as lay

GDS = "build/layout/dac_array.gds"
PNG = "doc/dac_array.png"
WIDTH = 900
HEIGHT = 1300

# Implants, wells and cut layers drown the picture at this scale.
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44),
          (68, 44), (69, 44), (81, 4), (235, 4), (236, 0)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot.py: {GDS} is missing; run make layout first")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()

    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        if key in HIDDEN:
            layer.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"plot.py: wrote {PNG}")


if __name__ == "__main__":
    main()
