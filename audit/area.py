# ----------------------------------------------------------------------------
# area.py  gridded and free area of every cell from the two builds
# ----------------------------------------------------------------------------

import os
import re
import sys

ROW_HEIGHT = 3.33


class AreaError(Exception):
    pass


def lef_size(path, cell):
    """(width, height) in um of MACRO cell in a LEF file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"MACRO\s+" + re.escape(cell) + r"\b(.*?)\bEND\s+" + re.escape(cell), text, re.S)
    if not match:
        raise AreaError(f"{path} has no MACRO {cell}")
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
    if not size:
        raise AreaError(f"MACRO {cell} of {path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise AreaError(f"MACRO {cell} of {path} has an unreadable SIZE: {size.group(0)}")
    if width <= 0 or abs(height - ROW_HEIGHT) > 1e-6:
        raise AreaError(f"MACRO {cell} of {path} is {width} by {height} um, not a {ROW_HEIGHT} um row cell")
    return width, height


def rows(cells, gridded, free):
    """(cell, gridded width, free width, gridded area, free area, ratio)."""
    result = []
    for cell in cells:
        gw, gh = lef_size(os.path.join(gridded, cell + ".lef"), cell)
        fw, fh = lef_size(os.path.join(free, cell + ".lef"), cell)
        result.append((cell, gw, fw, gw * gh, fw * fh, gw / fw))
    return result


def table(result):
    lines = [f"{'Cell':<14}{'Gridded (um)':>14}{'Free (um)':>12}{'Gridded (um2)':>16}{'Free (um2)':>13}{'Ratio':>8}"]
    for cell, gw, fw, ga, fa, ratio in result:
        lines.append(f"{cell:<14}{gw:>14.2f}{fw:>12.2f}{ga:>16.2f}{fa:>13.2f}{ratio:>8.3f}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: area.py GRIDDED_LEF_FOLDER FREE_LEF_FOLDER CELL...")
    try:
        print(table(rows(sys.argv[3:], sys.argv[1], sys.argv[2])))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(2)
