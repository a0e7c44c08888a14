# ----------------------------------------------------------------------------
# write_cases.py  contact layouts with known grid audit results
# ----------------------------------------------------------------------------
# $PYTHON_EXE write_cases.py FOLDER writes one GDS per case. On the default
# grid (Px = 0.24 um, Py = 0.37 um, t = 0.05) the tolerance is 0.012 um in x
# and 0.0185 um in y.

import os
import sys
import klayout.db as db

CUT = 0.17


def write(folder, name, licons=(), mcons=(), size=CUT, reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, points in ((layout.layer(66, 44), licons), (layout.layer(67, 44), mcons)):
        ordered = list(points)[::-1] if reverse else list(points)
        for x, y in ordered:
            top.shapes(layer).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    layout.write(os.path.join(folder, name + ".gds"))


folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
base = [(0.48, 0.74), (0.96, 0.74), (0.72, 1.48)]
write(folder, "clean", licons=base, mcons=[(0.24, 0.0), (0.72, 0.0)])
write(folder, "inside_x", licons=[(0.49, 0.74)] + base[1:])
write(folder, "past_x", licons=[(0.495, 0.74)] + base[1:])
write(folder, "inside_y", licons=[(0.48, 0.755)] + base[1:])
write(folder, "past_y", licons=[(0.48, 0.76)] + base[1:])
write(folder, "neighbours_x", licons=[(0.48, 0.74), (0.72, 0.74)])
write(folder, "neighbours_y", mcons=[(0.48, 0.74), (0.48, 1.11)])
# contacts 0.30 um wide on diagonal points of one sub-lattice come 0.15 um
# close, under the 0.17 um licon spacing
write(folder, "sublattice", licons=[(0.48, 0.74), (0.72, 1.11)], size=0.30)
write(folder, "sublattice_reversed", licons=[(0.48, 0.74), (0.72, 1.11)], size=0.30, reverse=True)
write(folder, "past_x_reversed", licons=[(0.495, 0.74)] + base[1:], reverse=True)
write(folder, "empty")
