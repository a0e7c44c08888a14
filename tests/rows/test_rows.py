# ----------------------------------------------------------------------------
# test_rows.py  device-graph bound, piece count and the library's rows
# ----------------------------------------------------------------------------

import glob
import os
import subprocess
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
sys.path.insert(0, here)
import rows

cases = os.path.join(root, "tests", "cases", "rows")
count = 0


def line(kind, what, detail=""):
    global count
    count += 1
    print(f"{kind} rows: {what}" + (f" ({detail})" if detail else ""), flush=True)


def check(ok, what, detail=""):
    line("PASS" if ok else "FAIL", what, detail)


# ============================================================================
# Bound on known cases
# ============================================================================

for name, kind, expected in [
    ("two_parallel", "n", 1),
    ("inverter_pair", "n", 1),
    ("inverter_pair", "p", 1),
    ("three_on_one_net", "n", 2),
    ("two_parts", "n", 2),
]:
    got = rows.bound(rows.read_cdl(os.path.join(cases, name + ".cdl")), kind)
    check(got == expected, f"{name} {kind} row bound is {expected}", f"got {got}")

for name in ["short_device", "no_ends", "absent"]:
    try:
        rows.read_cdl(os.path.join(cases, name + ".cdl"))
        check(False, f"{name}.cdl refused", "read without error")
    except rows.CdlError as error:
        check(True, f"{name}.cdl refused", str(error))

# ============================================================================
# Piece count on a written layout
# ============================================================================

with tempfile.TemporaryDirectory() as scratch:
    gds = os.path.join(scratch, "pieces.gds")
    subprocess.run([sys.executable, os.path.join(cases, "write_pieces.py"), gds], check=True)
    got = rows.count_pieces(gds, 1.66)
    check(got == {"n": 2, "p": 1}, "written layout has 2 n and 1 p pieces", f"got {got}")
    empty = os.path.join(scratch, "empty.gds")
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(empty)
    try:
        rows.count_pieces(empty, 1.66)
        check(False, "layout without diffusion refused", "counted")
    except rows.CdlError as error:
        check(True, "layout without diffusion refused", str(error))

# ============================================================================
# Library
# ============================================================================

built = os.environ.get("DCVS_BUILD", os.path.join(root, "build"))
cells = sorted(glob.glob(os.path.join(root, "cells", "*.cdl")))
check(len(cells) > 0, "library CDL found", f"{len(cells)} cells")
for cdl in cells:
    cell = os.path.basename(cdl)[:-4]
    gds = os.path.join(built, "gds", cell + ".gds")
    if not os.path.exists(gds):
        check(False, f"{cell} counted", f"no {gds}; build the library first")
        continue
    report, met = rows.report(cdl, gds, 1.66)
    text = "; ".join(f"{kind} row {pieces} pieces, bound {need}" for kind, pieces, need in report)
    if not report:
        check(True, f"{cell} has no devices")
        continue
    for kind, pieces, need in report:
        if pieces > need:
            line("MISS", f"{cell} {kind} row has {pieces} diffusion pieces, over its bound of {need}")
    check(True, f"{cell} counted", text)

print(f"DONE rows {count}", flush=True)
