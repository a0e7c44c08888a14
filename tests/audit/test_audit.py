# ----------------------------------------------------------------------------
# test_audit.py  grid audit on layouts with known results
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(os.path.dirname(here))
audit = os.path.join(root, "audit", "grid_audit.py")
count = 0


def check(ok, what, detail=""):
    global count
    count += 1
    print(f"{'PASS' if ok else 'FAIL'} audit: {what}" + (f" ({detail})" if detail else ""), flush=True)


def run(gds, *grid):
    args = list(grid) or ["0.24", "0.37", "0", "0", "0.05"]
    result = subprocess.run([sys.executable, audit, gds] + args, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


with tempfile.TemporaryDirectory() as scratch:
    subprocess.run([sys.executable, os.path.join(root, "tests", "cases", "audit", "write_cases.py"), scratch], check=True)
    case = lambda name: os.path.join(scratch, name + ".gds")

    for name, want, pattern in [
        ("clean", 0, "0 findings"),
        ("inside_x", 0, "0 findings"),
        ("past_x", 1, "past the tolerance"),
        ("past_x_reversed", 1, "past the tolerance"),
        ("inside_y", 0, "0 findings"),
        ("past_y", 1, "past the tolerance"),
        ("neighbours_x", 1, "neighbouring grid points"),
        ("neighbours_y", 1, "neighbouring grid points"),
        ("sublattice", 1, "sub-lattice"),
        ("sublattice_reversed", 1, "sub-lattice"),
    ]:
        code, text = run(case(name))
        check(code == want and pattern in text, f"{name} exits {want}", text.strip().split("\n")[-1][:120])

    # the tolerance bound on the default grid is (1 - 0.36 / 0.441) / 2 = 0.0919
    code, text = run(case("clean"), "0.24", "0.37", "0", "0", "0.09")
    check(code == 0, "tolerance 0.09, just inside its bound, runs", text.strip()[-80:])
    code, text = run(case("clean"), "0.24", "0.37", "0", "0", "0.093")
    check(code == 2 and "outside" in text, "tolerance 0.093, just past its bound, is refused", text.strip()[-80:])

    for what, args, pattern in [
        ("a missing GDS", [os.path.join(scratch, "absent.gds"), "0.24", "0.37", "0", "0", "0.05"], "no GDS file"),
        ("a GDS with no contact", [case("empty"), "0.24", "0.37", "0", "0", "0.05"], "holds no licon or mcon"),
        ("a garbled Px", [case("clean"), "0.2x4", "0.37", "0", "0", "0.05"], "not a number"),
        ("too few arguments", [case("clean"), "0.24"], "usage"),
    ]:
        result = subprocess.run([sys.executable, audit] + args, capture_output=True, text=True)
        check(result.returncode == 2 and pattern in result.stderr, f"{what} exits 2", result.stderr.strip()[:100])

# every gridded cell of the build
built = os.environ.get("DCVS_BUILD", os.path.join(root, "build"))
cells = ["dcvs_and2_1", "dcvs_xor2_1", "dcvs_ao21_1", "dcvs_s2d_1", "dcvs_conb_1", "dcvs_tap_1"]
for cell in cells:
    code, text = run(os.path.join(built, "gds", cell + ".gds"))
    check(code == 0, f"{cell} on the default grid", text.strip().split("\n")[-1][:120])

print(f"DONE audit {count}", flush=True)
