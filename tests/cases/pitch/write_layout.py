# ----------------------------------------------------------------------------
# write_layout.py  contacts at known pitches for the pitch study test
# ----------------------------------------------------------------------------
# A row of four diffusion licons 0.43 um apart, a stack of three 0.34 um
# apart, two gate-pad licons on poly 0.48 um apart and two mcons 0.46 um
# apart. Written to the path given.

import sys
import klayout.db as db

CUT = 0.17
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pitches")
licon = layout.layer(66, 44)
mcon = layout.layer(67, 44)
poly = layout.layer(66, 20)


def cut(layer, x, y):
    top.shapes(layer).insert(db.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))


for x in (0.0, 0.43, 0.86, 1.29):
    cut(licon, x, 0.0)
for y in (2.0, 2.34, 2.68):
    cut(licon, 5.0, y)
for x in (0.0, 0.48):
    top.shapes(poly).insert(db.DBox(x - 0.135, 4.835, x + 0.135, 5.165))
    cut(licon, x, 5.0)
for x in (0.0, 0.46):
    cut(mcon, x, 8.0)
layout.write(sys.argv[1])
