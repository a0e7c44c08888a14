# ----------------------------------------------------------------------------
# move_contact.py  deliberate test bug: moves one contact of a built GDS
# ----------------------------------------------------------------------------
# Deliberate test bug for sign-off's faults check, which runs it on a copy
# of the project and its build. It moves the licon or mcon whose centre is
# nearest to (X, Y) by (DX, DY) um in the built GDS, so that the grid audit
# must report it.
#
# $PYTHON_EXE tests/faults/move_contact.py GDS licon|mcon X Y DX DY

import sys
import klayout.db as db

gds, layer_name, x, y, dx, dy = sys.argv[1], sys.argv[2], *map(float, sys.argv[3:7])
layer_of = {"licon": (66, 44), "mcon": (67, 44)}
layout = db.Layout()
layout.read(gds)
top = layout.top_cells()[0]
index = layout.find_layer(*layer_of[layer_name])
nearest = None
for shape in top.shapes(index).each():
    box = shape.bbox()
    cx = (box.left + box.right) / 2 * layout.dbu
    cy = (box.bottom + box.top) / 2 * layout.dbu
    distance = (cx - x) ** 2 + (cy - y) ** 2
    if nearest is None or distance < nearest[0]:
        nearest = (distance, shape)
if nearest is None:
    sys.exit(f"move_contact: no {layer_name} in {gds}")
nearest[1].transform(db.DTrans(dx, dy))
layout.write(gds)
print(f"move_contact: moved the {layer_name} nearest ({x}, {y}) by ({dx}, {dy}) um in {gds}")
