# ============================================================================
# pin_drawing.py   top-level pins copied onto their drawing layers
# ============================================================================
# The flow writes the top cell's pins on datatype 16 alone, which the kit's
# KLayout deck does not read as metal. Run by klayout -b with -rd source=GDS
# and -rd target=GDS.
import pya

PIN_DATATYPE     = 16
DRAWING_DATATYPE = 20
ROUTING_LAYERS   = range(67, 73)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype == PIN_DATATYPE and info.layer in ROUTING_LAYERS:
        shapes = top.shapes(index)
        copied += shapes.size()
        top.shapes(layout.layer(info.layer, DRAWING_DATATYPE)).insert(shapes)

if copied == 0:
    raise RuntimeError(f"no pin shapes on datatype {PIN_DATATYPE} in {source}")

layout.write(target)
print(f"pin_drawing: {copied} pin shapes copied in {top.name}")
