# ----------------------------------------------------------------------------
# test_area.py  the area report against hand calculations
# ----------------------------------------------------------------------------

import os
import re
import sys

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
sys.path.insert(0, os.path.join(root, "audit"))
import area

cases = os.path.join(root, "tests", "cases", "area")
count = 0


def check(ok, what, detail=""):
    global count
    count += 1
    print(f"{'PASS' if ok else 'FAIL'} area: {what}" + (f" ({detail})" if detail else ""), flush=True)


# 10 sites of 0.48 um by 3.33 um, and 9 sites free
result = area.rows(["case_1"], os.path.join(cases, "gridded"), os.path.join(cases, "free"))
cell, gw, fw, ga, fa, ratio = result[0]
check(abs(ga - 10 * 0.48 * 3.33) < 1e-9, "gridded area is 10 sites of 0.48 um by 3.33 um", f"{ga:.4f} um2")
check(abs(fa - 9 * 0.48 * 3.33) < 1e-9, "free area is 9 sites", f"{fa:.4f} um2")
check(abs(ratio - 10 / 9) < 1e-9, "ratio is gridded over free", f"{ratio:.4f}")

for folder, what in [("garbled", "an unreadable SIZE"), ("absent", "a missing LEF")]:
    try:
        area.rows(["case_1"], os.path.join(cases, folder), os.path.join(cases, "free"))
        check(False, f"{what} refused", "read")
    except area.AreaError as error:
        check(True, f"{what} refused", str(error))

# the library as built, when it is
built = os.environ.get("DCVS_BUILD", os.path.join(root, "build"))
# every cell of the generator's library list
with open(os.path.join(root, "cells", "library.tcl")) as handle:
    cells = re.findall(r"^\s+(dcvs_\w+)\s+\{", handle.read(), re.M)
check(len(cells) > 0, "library list read", f"{len(cells)} cells")
try:
    library = area.rows(cells, os.path.join(built, "lef"), os.path.join(built, "free", "lef"))
    check(all(r[5] >= 1.0 - 1e-9 for r in library), "no free cell is wider than its gridded twin",
          ", ".join(f"{r[0]} {r[5]:.3f}" for r in library))
except area.AreaError as error:
    check(False, "library area read", str(error))

print(f"DONE area {count}", flush=True)
