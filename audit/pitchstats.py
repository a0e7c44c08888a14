# ----------------------------------------------------------------------------
# pitchstats.py  contact pitch histograms and the ranking of pitch pairs
# ----------------------------------------------------------------------------
# $PYTHON_EXE audit/pitchstats.py OUT LABEL=PATH [LABEL=PATH ...]
# PATH is a GDS file or a folder of them; every top cell is measured.
# Writes OUT/pitches.csv (histograms, 0.005 um bins), OUT/<label>_<set>_<axis>.png,
# OUT/study.txt (peaks, contacted pitch, ranking) and prints the summary.

import math
import os
import re
import struct
import sys
import zlib

from grid_audit import tech_path, tech_text

BIN = 0.005
LAYERS = {"licon": (66, 44), "mcon": (67, 44)}
POLY = (66, 20)
TOLERANCE = 0.05

# pitch pairs of the architecture's Section 4.1, with the row plans drawn
PAIRS = [
    (0.24, 0.37, "row plan drawn"),
    (0.24, 0.555, "no row plan drawn; only every third met1 track is a grid row"),
]


class StudyError(Exception):
    pass


# ============================================================================
# Measurement
# ============================================================================

def gds_files(path):
    if os.path.isdir(path):
        files = sorted(os.path.join(path, name) for name in os.listdir(path) if name.endswith(".gds"))
        if not files:
            raise StudyError(f"{path} holds no GDS file")
        return files
    if not os.path.isfile(path):
        raise StudyError(f"no file or folder {path}")
    return [path]


def cell_contacts(layout, cell):
    """Contacts of one cell as (set, x1, y1, x2, y2); set is licon_pad,
    licon_diff or mcon. A licon over poly is a gate-pad contact."""
    import klayout.db as db
    result = []
    poly_index = layout.find_layer(*POLY)
    poly = db.Region(cell.begin_shapes_rec(poly_index)) if poly_index is not None else db.Region()
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        pads = region.interacting(poly) if name == "licon" else db.Region()
        for polygon in region.each():
            box = polygon.bbox()
            kind = name
            if name == "licon":
                kind = "licon_pad" if not db.Region(box).interacting(pads).is_empty() else "licon_diff"
            result.append((kind, box.left * layout.dbu, box.bottom * layout.dbu,
                           box.right * layout.dbu, box.top * layout.dbu))
    return result


def pitches(contacts):
    """x and y pitches of every contact to the nearest one of its set to the
    right (y extents overlapping) and above (x extents overlapping)."""
    found = []
    by_set = {}
    for item in contacts:
        by_set.setdefault(item[0], []).append(item[1:])
    for kind, boxes in by_set.items():
        for axis in ("x", "y"):
            for a in boxes:
                best = None
                for b in boxes:
                    if axis == "x":
                        if b[1] < a[3] and a[1] < b[3] and b[0] > a[0] + 1e-9:
                            d = (b[0] + b[2]) / 2 - (a[0] + a[2]) / 2
                        else:
                            continue
                    else:
                        if b[0] < a[2] and a[0] < b[2] and b[1] > a[1] + 1e-9:
                            d = (b[1] + b[3]) / 2 - (a[1] + a[3]) / 2
                        else:
                            continue
                    best = d if best is None else min(best, d)
                if best is not None:
                    found.append((kind, axis, best))
    return found


def measure(label, path):
    """[(label, set, axis, pitch)] over every top cell of every GDS of path."""
    import klayout.db as db
    result = []
    cells = 0
    for gds in gds_files(path):
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as error:
            raise StudyError(f"cannot read {gds}: {error}")
        any_contact = False
        for cell in layout.top_cells():
            contacts = cell_contacts(layout, cell)
            any_contact = any_contact or bool(contacts)
            result.extend((label, kind, axis, value) for kind, axis, value in pitches(contacts))
            cells += 1
        if not any_contact:
            raise StudyError(f"{gds} holds no licon or mcon")
    return result, cells


# ============================================================================
# Histograms and ranking
# ============================================================================

def histogram(values):
    counts = {}
    for value in values:
        key = round(value / BIN) * BIN
        counts[round(key, 3)] = counts.get(round(key, 3), 0) + 1
    return counts


def peaks(counts, number=3):
    """Highest bins, most counts first; equal counts by the smaller pitch."""
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))[:number]


def on_multiple(value, pitch, tolerance=TOLERANCE):
    k = round(value / pitch)
    return k >= 1 and abs(value - k * pitch) <= tolerance * pitch + 1e-9


def ranking(measured, pairs=PAIRS, tolerance=TOLERANCE):
    """Pairs with their counts of x and y pitches on multiples, best first.
    Only pairs whose reason says a row plan is drawn can be chosen."""
    xs = [value for (_, _, axis, value) in measured if axis == "x"]
    ys = [value for (_, _, axis, value) in measured if axis == "y"]
    rows = []
    for px, py, reason in pairs:
        count_x = sum(1 for value in xs if on_multiple(value, px, tolerance))
        count_y = sum(1 for value in ys if on_multiple(value, py, tolerance))
        rows.append((px, py, count_x, count_y, count_x + count_y, reason))
    return sorted(rows, key=lambda row: (-row[4], row[0], row[1]))


def choose(rows):
    drawn = [row for row in rows if row[5] == "row plan drawn"]
    if not drawn:
        raise StudyError("no ranked pair has a row plan drawn")
    return drawn[0]


def nearest_admissible(value, axis):
    candidates = sorted({p[0] if axis == "x" else p[1] for p in PAIRS})
    best = None
    for pitch in candidates:
        k = max(1, round(value / pitch))
        miss = value - k * pitch
        if best is None or abs(miss) < abs(best[2]):
            best = (pitch, k, miss)
    return best


def contacted_pitch(techfile=None):
    """P = 2 S + Lg + Wc from the Magic tech file, outside and inside
    areaid.standardc: {name: (S, Lg, Wc, P)}."""
    if techfile is None:
        techfile = tech_path()
    text = tech_text(techfile, StudyError)

    def rule(pattern, name):
        match = re.search(pattern, text)
        if not match:
            raise StudyError(f"{techfile} has no rule {name}")
        return float(match.group(1)) / 1000.0

    space = rule(r"spacing ndc,pdc nfet,\S* (\d+) touching_illegal\s+\"Diffusion contact to gate", "licon.11")
    space_sc = rule(r"spacing ndc,pdc scnfet,\S* (\d+) touching_illegal\s+\"Diffusion contact to standard cell gate", "licon.11 (standard cell)")
    gate = rule(r"width allpoly,polyfill (\d+) \"poly width", "poly.1a")
    cut = rule(r"width ndc/li (\d+) \"N-diffusion contact width", "licon.1")
    return {
        "outside areaid.standardc": (space, gate, cut, 2 * space + gate + cut),
        "inside areaid.standardc": (space_sc, gate, cut, 2 * space_sc + gate + cut),
    }


# ============================================================================
# Output
# ============================================================================

def png(path, counts, high=1.5, width=600, height=200):
    """Bar chart of a histogram from 0 to high um, with a tick every 0.1 um."""
    if not counts:
        return
    top = max(counts.values())
    pixels = [[255] * width for _ in range(height)]
    for value, count in counts.items():
        if value > high:
            continue
        column = min(width - 1, int(value / high * (width - 1)))
        bar = int(count / top * (height - 12))
        for row in range(height - 1 - bar, height):
            for dx in (0, 1):
                if column + dx < width:
                    pixels[row][column + dx] = 0
    for tick in range(0, int(high * 10) + 1):
        column = min(width - 1, int(tick / 10 / high * (width - 1)))
        for row in range(height - 8, height):
            pixels[row][column] = 128
    raw = b"".join(b"\x00" + bytes(row) for row in pixels)

    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff)

    with open(path, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 0, 0, 0, 0))
                     + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


def run(out, sources):
    os.makedirs(out, exist_ok=True)
    measured = []
    lines = []
    for label, path in sources:
        found, cells = measure(label, path)
        measured.extend(found)
        lines.append(f"source {label}: {cells} cells, {len(found)} pitches, from {path}")
    groups = {}
    for label, kind, axis, value in measured:
        groups.setdefault((label, kind, axis), []).append(value)
    with open(os.path.join(out, "pitches.csv"), "w") as handle:
        handle.write("source,set,axis,pitch_um,count\n")
        for (label, kind, axis), values in sorted(groups.items()):
            counts = histogram(values)
            for value, count in sorted(counts.items()):
                handle.write(f"{label},{kind},{axis},{value:.3f},{count}\n")
            png(os.path.join(out, f"{label}_{kind}_{axis}.png"), counts)
            for value, count in peaks(counts):
                pitch, k, miss = nearest_admissible(value, axis)
                lines.append(f"peak {label} {kind} {axis} {value:.3f} um x{count}: nearest admissible {k} x {pitch} um, miss {miss:+.3f} um")
    for name, (space, gate, cut, total) in contacted_pitch().items():
        lines.append(f"contacted pitch {name}: 2 x {space:.3f} + {gate:.3f} + {cut:.3f} = {total:.3f} um")
    rows = ranking(measured)
    for px, py, count_x, count_y, total, reason in rows:
        lines.append(f"rank ({px}, {py}): {count_x} x pitches and {count_y} y pitches on multiples, {total} in all; {reason}")
    chosen = choose(rows)
    lines.append(f"choice ({chosen[0]}, {chosen[1]})")
    with open(os.path.join(out, "study.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines, chosen


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: pitchstats.py OUT LABEL=PATH [LABEL=PATH ...]", file=sys.stderr)
        sys.exit(2)
    try:
        sources = []
        for argument in sys.argv[2:]:
            if "=" not in argument:
                raise StudyError(f"'{argument}' is not LABEL=PATH")
            sources.append(tuple(argument.split("=", 1)))
        lines, chosen = run(sys.argv[1], sources)
    except StudyError as error:
        print(f"pitchstats: {error}", file=sys.stderr)
        sys.exit(2)
    print("\n".join(lines))
