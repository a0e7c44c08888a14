# ----------------------------------------------------------------------------
# rows.py  diffusion pieces of each row against the device-graph bound
# ----------------------------------------------------------------------------

import re
import sys
from collections import defaultdict

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


class CdlError(Exception):
    pass


# ============================================================================
# Schematic
# ============================================================================

def read_cdl(path):
    """Devices of the one .SUBCKT in a CDL file: {name: (kind, drain, gate, source)}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    inside = None
    closed = False
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if inside or closed:
                raise CdlError(f"{path}:{number}: a second .SUBCKT")
            if len(words) < 2:
                raise CdlError(f"{path}:{number}: .SUBCKT without a name")
            inside = words[1]
        elif keyword == ".ENDS":
            if not inside:
                raise CdlError(f"{path}:{number}: .ENDS without .SUBCKT")
            inside = None
            closed = True
        elif keyword[0] in "XM":
            if not inside:
                raise CdlError(f"{path}:{number}: device outside a .SUBCKT")
            positional = [word for word in words if "=" not in word]
            if len(positional) != 6:
                raise CdlError(f"{path}:{number}: device line with {len(positional)} fields, 6 expected: {line}")
            name, drain, gate, source, body, model = positional
            if model not in MODELS:
                raise CdlError(f"{path}:{number}: unknown device model {model}")
            if name in devices:
                raise CdlError(f"{path}:{number}: device {name} twice")
            devices[name] = (MODELS[model], drain, gate, source)
        else:
            raise CdlError(f"{path}:{number}: unparsed line: {line}")
    if inside:
        raise CdlError(f"{path}: .SUBCKT {inside} has no .ENDS")
    if not closed:
        raise CdlError(f"{path} holds no .SUBCKT")
    return devices


def bound(devices, kind):
    """Fewest diffusion pieces of one row: max(1, k) for every connected part
    of its device graph, where 2k nets of the part have odd degree."""
    degree = defaultdict(int)
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for row, drain, gate, source in devices.values():
        if row != kind:
            continue
        for net in (drain, source):
            degree[net] += 1
            parent.setdefault(net, net)
        parent[root(drain)] = root(source)
    odd = defaultdict(int)
    for net in degree:
        odd[root(net)] += degree[net] % 2
    return sum(max(1, count // 2) for count in odd.values())


# ============================================================================
# Layout
# ============================================================================

def count_pieces(gds, split_y):
    """Merged diffusion (65/20) pieces below and above split_y in um: {n, p}."""
    import klayout.db as db
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CdlError(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CdlError(f"{gds} has {len(tops)} top cells")
    layer = layout.find_layer(65, 20)
    if layer is None:
        raise CdlError(f"{gds} has no diffusion layer 65/20")
    region = db.Region(tops[0].begin_shapes_rec(layer)).merged()
    pieces = {"n": 0, "p": 0}
    for polygon in region.each():
        box = polygon.bbox()
        middle = (box.bottom + box.top) / 2.0 * layout.dbu
        pieces["n" if middle < split_y else "p"] += 1
    return pieces


# ============================================================================
# Report
# ============================================================================

def report(cdl, gds, split_y):
    """Lines 'ROW cell kind pieces bound' and whether every row meets its bound."""
    devices = read_cdl(cdl)
    if not devices:
        return [], True
    pieces = count_pieces(gds, split_y)
    lines = []
    met = True
    for kind in ("n", "p"):
        if not any(device[0] == kind for device in devices.values()):
            continue
        need = bound(devices, kind)
        lines.append((kind, pieces[kind], need))
        met = met and pieces[kind] <= need
    return lines, met


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rows.py CELL.cdl CELL.gds SPLIT_Y")
    try:
        rows, met = report(sys.argv[1], sys.argv[2], float(sys.argv[3]))
    except (CdlError, ValueError) as error:
        print(f"rows: {error}", file=sys.stderr)
        sys.exit(2)
    for kind, pieces, need in rows:
        print(f"{kind} row: {pieces} pieces, bound {need}")
    sys.exit(0 if met else 1)
