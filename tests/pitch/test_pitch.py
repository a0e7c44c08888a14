# ----------------------------------------------------------------------------
# test_pitch.py  pitch study on a layout with known pitches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
sys.path.insert(0, os.path.join(root, "audit"))
import pitchstats

count = 0


def check(ok, what, detail=""):
    global count
    count += 1
    print(f"{'PASS' if ok else 'FAIL'} pitch: {what}" + (f" ({detail})" if detail else ""), flush=True)


with tempfile.TemporaryDirectory() as scratch:
    gds = os.path.join(scratch, "pitches.gds")
    subprocess.run([sys.executable, os.path.join(root, "tests", "cases", "pitch", "write_layout.py"), gds], check=True)
    measured, cells = pitchstats.measure("case", gds)
    by = {}
    for label, kind, axis, value in measured:
        by.setdefault((kind, axis), []).append(round(value, 3))

    # the row gives three x pitches of 0.43, the stack two y pitches of 0.34
    check(sorted(by.get(("licon_diff", "x"), [])) == [0.43, 0.43, 0.43], "diffusion licons: three x pitches of 0.43 um",
          by.get(("licon_diff", "x")))
    check(sorted(by.get(("licon_diff", "y"), [])) == [0.34, 0.34], "diffusion licons: two y pitches of 0.34 um",
          by.get(("licon_diff", "y")))
    check(by.get(("licon_pad", "x")) == [0.48], "gate-pad licons counted apart: one x pitch of 0.48 um",
          by.get(("licon_pad", "x")))
    check(by.get(("mcon", "x")) == [0.46], "mcons: one x pitch of 0.46 um", by.get(("mcon", "x")))
    counts = pitchstats.histogram(by[("licon_diff", "x")] + by[("licon_diff", "y")])
    check(counts == {0.43: 3, 0.34: 2}, "histogram in 0.005 um bins", counts)
    check(pitchstats.peaks(counts, 1) == [(0.43, 3)], "peak is 0.43 um with three", pitchstats.peaks(counts, 1))

    empty = os.path.join(scratch, "empty.gds")
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(empty)
    for what, path, pattern in [("a GDS without contacts", empty, "holds no licon or mcon"),
                                ("a missing file", os.path.join(scratch, "absent.gds"), "no file or folder")]:
        try:
            pitchstats.measure("case", path)
            check(False, f"{what} refused", "measured")
        except pitchstats.StudyError as error:
            check(pattern in str(error), f"{what} refused", str(error))

# peaks with unequal counts, in both orders
check(pitchstats.peaks({0.37: 5, 0.34: 7}, 1) == [(0.34, 7)], "peak of 7 over 5, first order")
check(pitchstats.peaks({0.34: 7, 0.37: 5}, 1) == [(0.34, 7)], "peak of 7 over 5, second order")

# ranking: five y pitches on multiples of 0.37 against three of 0.555
pitches = [("s", "licon", "y", v) for v in (0.37, 0.74, 1.11, 0.37, 0.74, 0.555, 1.665, 1.11)]
first = pitchstats.ranking(pitches)
second = pitchstats.ranking(list(reversed(pitches)))
check(first[0][:2] == (0.24, 0.37) and first == second, "0.37 um with more counts ranks first, in both orders",
      [(row[0], row[1], row[4]) for row in first])
more = [("s", "licon", "y", v) for v in (0.555, 1.11, 1.665, 0.555, 0.37)]
rows = pitchstats.ranking(more)
check(rows[0][:2] == (0.24, 0.555) and pitchstats.choose(rows)[:2] == (0.24, 0.37),
      "0.555 um ranks first on its counts, but the choice keeps the pair with a row plan",
      [(row[0], row[1], row[4]) for row in rows])

# contacted pitch: 2 x 0.055 + 0.15 + 0.17 = 0.43 um, and 0.42 um with the
# 0.05 um of licon.11 inside areaid.standardc
sums = pitchstats.contacted_pitch()
check(abs(sums["outside areaid.standardc"][3] - (2 * 0.055 + 0.15 + 0.17)) < 1e-9, "contacted pitch 0.43 um from the tech file",
      sums["outside areaid.standardc"])
check(abs(sums["inside areaid.standardc"][3] - (2 * 0.05 + 0.15 + 0.17)) < 1e-9, "contacted pitch 0.42 um inside areaid.standardc",
      sums["inside areaid.standardc"])

# a missing tech file stops the study
try:
    pitchstats.contacted_pitch(os.path.join(root, "tests", "cases", "pitch", "absent.tech"))
    check(False, "contacted pitch refuses a missing tech file", "it returned")
except pitchstats.StudyError as error:
    check("cannot read the tech file" in str(error), "contacted pitch refuses a missing tech file", str(error))

# the committed choice is the one the study makes on this build
built = os.environ.get("DCVS_BUILD", os.path.join(root, "build"))
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds")
try:
    measured = pitchstats.measure("free", os.path.join(built, "free", "gds"))[0] + pitchstats.measure("kit", kit)[0]
    chosen = pitchstats.choose(pitchstats.ranking(measured))
    with open(os.path.join(root, "tcl", "dcvs", "grid_auto.tcl")) as handle:
        committed = handle.read()
    check(f"variable grid_auto {{{chosen[0]} {chosen[1]}}}" in committed, "tcl/dcvs/grid_auto.tcl holds the study's choice",
          f"({chosen[0]}, {chosen[1]})")
except pitchstats.StudyError as error:
    check(False, "study of the build and the kit", str(error))

print(f"DONE pitch {count}", flush=True)
