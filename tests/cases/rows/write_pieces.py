# ----------------------------------------------------------------------------
# write_pieces.py  diffusion test layout with known pieces
# ----------------------------------------------------------------------------
# Below y = 1.66 um: two touching rectangles and one apart (two pieces).
# Above: one rectangle (one piece). Written to the path given.

import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pieces")
diff = layout.layer(65, 20)
for box in [(0.0, 0.5, 1.0, 1.0), (1.0, 0.6, 1.5, 0.9), (2.5, 0.5, 3.0, 1.0), (0.0, 2.2, 1.0, 2.8)]:
    top.shapes(diff).insert(db.DBox(*box))
layout.write(sys.argv[1])
