# ============================================================================
# plot.py   draws doc/dac_array.png from the array's GDS
# ============================================================================
# Run from the project root after make layout:
#   $PYTHON_EXE layout/plot.py
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/dac_array.gds"
PNG = "doc/dac_array.png"
WIDTH = 900
HEIGHT = 1300

# Implants, wells and cut layers drown the picture at this scale.
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44),
          (68, 44), (69, 44), (81, 4), (235, 4), (236, 0)}

# Port labels in black, in the larger bitmap font
TEXT_COLOR = "#000000"
FONT_SIZE = 3


def label_ports(layout, top):
    """Keep the top cell's port labels only, centred over the pins on the
    upper edge and under those on the lower edge, so that they stand in the
    margin clear of the wiring."""
    middle = top.bbox().center().y
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if cell.cell_index() != top.cell_index():
                    shapes.erase(shape)
                    continue
                text = shape.text
                text.halign = db.Text.HAlignCenter
                text.valign = db.Text.VAlignBottom if text.y > middle else db.Text.VAlignTop
                shape.text = text


def main():
    if not os.path.exists(GDS):
        sys.exit(f"plot.py: {GDS} is missing; run make layout first")

    # editable, so that the kit cells' own pin labels can be taken out
    view = lay.LayoutView(True)
    view.load_layout(GDS, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()

    for layer in view.each_layer():
        key = (layer.source_layer, layer.source_datatype)
        if key in HIDDEN:
            layer.visible = False

    cellview = view.cellview(0)
    label_ports(cellview.layout(), cellview.cell)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", TEXT_COLOR)
    view.set_config("default-font-size", str(FONT_SIZE))
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"plot.py: wrote {PNG}")


if __name__ == "__main__":
    main()
