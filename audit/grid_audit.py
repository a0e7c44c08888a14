# ----------------------------------------------------------------------------
# grid_audit.py  licon and mcon of a GDS against the virtual contact grid
# ----------------------------------------------------------------------------
# $PYTHON_EXE audit/grid_audit.py GDS PX PY X0 Y0 T [--cell NAME] [--split]
# --split audits a routed block's cells and its router's contacts apart.
# Exit 0 when every contact holds, 1 on any finding, 2 when the audit
# cannot run (missing or unreadable file, no contact, bad argument, or a
# tolerance outside the bound of the sub-lattice condition).

import math
import os
import re
import sys

LAYERS = {"licon": (66, 44), "mcon": (67, 44)}
RULES = {"licon": ("licon.1", "licon.2"), "mcon": ("mcon.1", "mcon.2")}


class AuditError(Exception):
    pass


# ============================================================================
# Rules
# ============================================================================

def tech_path():
    """The kit's Magic tech file under PDK_ROOT."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.tech")


def tech_text(path, error=AuditError):
    """The Magic tech file's text with its continued lines joined; raises
    error when the file cannot be read."""
    try:
        with open(path) as handle:
            return handle.read().replace("\\\n", " ")
    except OSError as problem:
        raise error(f"cannot read the tech file {path}: {problem.strerror}")


def tech_rules(path=None):
    """Width and spacing of each contact layer in um from the Magic tech file."""
    if path is None:
        path = tech_path()
    text = tech_text(path)
    found = {}
    for line in text.split("\n"):
        for layer, (width_rule, space_rule) in RULES.items():
            for rule, kind, position in ((width_rule, "width", 2), (space_rule, "spacing", 3)):
                if f"({rule})" not in line:
                    continue
                words = line.split()
                if not words or words[0] != kind:
                    continue
                try:
                    value = float(words[position]) / 1000.0
                except (IndexError, ValueError):
                    raise AuditError(f"unparsed rule line in {path}: {line.strip()}")
                key = (layer, kind)
                found[key] = max(found.get(key, 0.0), value)
    rules = {}
    for layer in LAYERS:
        if (layer, "width") not in found or (layer, "spacing") not in found:
            raise AuditError(f"{path} has no width or spacing rule for {layer}")
        rules[layer] = (found[(layer, "width")], found[(layer, "spacing")])
    return rules


def tolerance_bound(px, py, rules):
    """Largest tolerance (exclusive) for which both sub-lattices stay printable."""
    spread = min(math.hypot(px, py), 2 * px, 2 * py)
    limit = max(width + space for width, space in rules.values())
    return (1.0 - limit / spread) / 2.0


# ============================================================================
# Layout
# ============================================================================

def read_contacts(gds, cell=None, depth=None):
    """{layer: [(x1, y1, x2, y2), ...]} in um of the top cell, flattened.
    depth "cells" keeps the shapes of the placed cells alone, "top" the
    router's: the top cell's own shapes and its via cells."""
    import klayout.db as db
    if not os.path.isfile(gds):
        raise AuditError(f"no GDS file {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise AuditError(f"cannot read {gds}: {error}")
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise AuditError(f"{gds} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise AuditError(f"{gds} has no cell {cell}")
    contacts = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        boxes = []
        if index is not None:
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                # the first cell below the top decides who drew the shape;
                # the router's vias are cells named VIA...
                path = iterator.path()
                owner = "top" if not path else layout.cell(path[0].cell_inst().cell_index).name
                routed = owner == "top" or owner.startswith("VIA")
                if depth is None or (depth == "top") == routed:
                    box = iterator.shape().bbox().transformed(iterator.trans())
                    boxes.append((box.left * layout.dbu, box.bottom * layout.dbu,
                                  box.right * layout.dbu, box.top * layout.dbu))
                iterator.next()
        # abutted cells and flipped rows stack identical cuts on their rails
        contacts[name] = sorted(set(boxes))
    if not any(contacts.values()) and depth != "top":
        raise AuditError(f"{gds} holds no licon or mcon")
    return contacts


# ============================================================================
# Checks
# ============================================================================

def audit(contacts, px, py, x0, y0, tol, rules):
    """Findings as text lines, and a summary line."""
    findings = []
    counts = []
    for layer in LAYERS:
        boxes = contacts.get(layer, [])
        width, space = rules[layer]
        points = {}
        for box in boxes:
            x = (box[0] + box[2]) / 2.0
            y = (box[1] + box[3]) / 2.0
            i = round((x - x0) / px)
            j = round((y - y0) / py)
            dx = (x - x0 - i * px) / px
            dy = (y - y0 - j * py) / py
            if abs(dx) > tol + 1e-9 or abs(dy) > tol + 1e-9:
                findings.append(f"{layer} at ({x:.3f}, {y:.3f}) is {dx:+.3f} Px, {dy:+.3f} Py from grid point ({i}, {j}), past the tolerance {tol}")
            points.setdefault((i, j), []).append((x, y, box))

        # nearest-neighbour points, each pair once
        for (i, j), here in sorted(points.items()):
            for di, dj in ((1, 0), (0, 1)):
                there = points.get((i + di, j + dj))
                if there:
                    a, b = here[0], there[0]
                    findings.append(f"{layer} at ({a[0]:.3f}, {a[1]:.3f}) and ({b[0]:.3f}, {b[1]:.3f}) sit on neighbouring grid points ({i}, {j}) and ({i + di}, {j + dj})")
            if len(here) > 1:
                findings.append(f"{layer}: {len(here)} contacts share grid point ({i}, {j})")

        # each sub-lattice against the layer's spacing
        for parity in (0, 1):
            members = sorted((item for (i, j), items in points.items() if (i + j) % 2 == parity for item in items),
                             key=lambda item: (item[0], item[1]))
            least = None
            for n, (xa, ya, a) in enumerate(members):
                for xb, yb, b in members[n + 1:]:
                    if xb - xa > 2 * max(px, py) + width:
                        break
                    gap_x = max(0.0, max(a[0], b[0]) - min(a[2], b[2]))
                    gap_y = max(0.0, max(a[1], b[1]) - min(a[3], b[3]))
                    gap = math.hypot(gap_x, gap_y)
                    pitch = math.hypot(xb - xa, yb - ya)
                    least = pitch if least is None else min(least, pitch)
                    if gap < space - 1e-9:
                        findings.append(f"{layer} sub-lattice {'even' if parity == 0 else 'odd'}: ({xa:.3f}, {ya:.3f}) and ({xb:.3f}, {yb:.3f}) are {gap:.3f} um apart, under {space} um")
            counts.append(f"{layer} {'even' if parity == 0 else 'odd'} {len(members)} (least pitch {'none' if least is None else f'{least:.3f} um'})")
    summary = f"grid audit: {sum(len(v) for v in contacts.values())} contacts, {len(findings)} findings; " + ", ".join(counts)
    return findings, summary


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise AuditError(f"{name} '{text}' is not a number")
    if not math.isfinite(value):
        raise AuditError(f"{name} '{text}' is not a number")
    return value


def main(argv):
    args = list(argv)
    cell = None
    split = "--split" in args
    if split:
        args.remove("--split")
    if "--cell" in args:
        at = args.index("--cell")
        if at + 1 >= len(args):
            raise AuditError("--cell needs a name")
        cell = args[at + 1]
        del args[at:at + 2]
    if len(args) != 6:
        raise AuditError("usage: grid_audit.py GDS PX PY X0 Y0 T [--cell NAME] [--split]")
    gds = args[0]
    px, py, x0, y0, tol = (number(value, name) for value, name in zip(args[1:], ("Px", "Py", "x0", "y0", "tolerance")))
    if px <= 0 or py <= 0:
        raise AuditError(f"pitch pair ({px}, {py}) must be positive")
    rules = tech_rules()
    bound = tolerance_bound(px, py, rules)
    if tol < 0 or tol >= bound:
        raise AuditError(f"tolerance {tol} is outside [0, {bound:.4f}) for the pitch pair ({px}, {py})")
    if not split:
        findings, summary = audit(read_contacts(gds, cell), px, py, x0, y0, tol, rules)
        for line in findings:
            print(line)
        print(summary)
        return 1 if findings else 0

    # a routed block: the cells' contacts must all hold; the router's are
    # counted apart, and only reported
    findings, summary = audit(read_contacts(gds, cell, "cells"), px, py, x0, y0, tol, rules)
    for line in findings:
        print(f"cells: {line}")
    print(f"cells: {summary}")
    router, router_summary = audit(read_contacts(gds, cell, "top"), px, py, x0, y0, tol, rules)
    off = sum(1 for line in router if "past the tolerance" in line)
    for line in router:
        print(f"router: {line}")
    print(f"router: {router_summary}")
    print(f"router: {off} mcons off the grid")
    return 1 if findings else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except AuditError as error:
        print(f"grid audit: {error}", file=sys.stderr)
        sys.exit(2)
