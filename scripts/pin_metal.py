import sys

import klayout.db as db

# li1 to met5, with their drawing, pin and label datatypes
metals = range(67, 73)
drawing, pin, label = 20, 16, 5

source, target, *ports = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()

# The stock flow writes each pin's metal on the pin purpose only, so the stub
# from the die edge to the routed wire is not drawn and the port label on it
# touches no metal. Each top-level pin shape is drawn on its metal as well.
copied = 0
for metal in metals:
    pins = top.shapes(layout.layer(metal, pin))
    top.shapes(layout.layer(metal, drawing)).insert(pins)
    copied += pins.size()
if copied == 0:
    sys.exit(f"{source}: no pin shapes in {top.name}")

# every port labelled once, on drawn metal of its own layer
labelled = {}
for metal in metals:
    metal_region = db.Region(top.shapes(layout.layer(metal, drawing)))
    for shape in top.shapes(layout.layer(metal, label)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not (metal_region & spot).is_empty():
            labelled[shape.text.string] = labelled.get(shape.text.string, 0) + 1
missing = [port for port in ports if labelled.get(port, 0) != 1]
if missing:
    sys.exit(f"{source}: ports not labelled once on drawn metal: {' '.join(missing)}")

layout.write(target)
