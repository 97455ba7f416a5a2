import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# device table: finger width, length, fingers, copies
# The drawn width (finger width times fingers times copies) must equal the schematic's w times
# mult, so a resize in cells/*.spice is one line here.
SIZES = {
    # cccta bias
    "xmia": (2, 2, 2, 1),
    "xmic": (2, 2, 2, 1),
    "xmicd": (2, 4, 1, 1),
    "xmref": (0.5, 3.7, 1, 1),
    "xmks": (2, 4, 1, 1),
    "xmov": (2, 1, 12, 1),
    "xmjs": (2, 4, 1, 1),
    "xmjo": (2, 1, 16, 1),
    "xmja": (2, 4, 3, 1),
    "xmat": (2, 4, 4, 1),
    "xmac": (2, 4, 3, 1),
    "xmacd": (2, 4, 3, 1),
    "xmab": (2, 4, 4, 1),
    "xmbt": (2, 1, 4, 1),
    "xmbc": (2, 1, 4, 1),
    "xmbcd": (2, 1, 4, 1),
    "xmbb": (2, 1, 4, 1),
    # conveyor
    "xm1a": (1, 3, 1, 1),
    "xm2a": (2, 1, 1, 1),
    "xm3a": (1, 3, 1, 1),
    "xm4a": (2, 1, 1, 1),
    "xm1b": (3, 0.5, 1, 1),
    "xm2b": (6, 0.5, 2, 1),
    "xm3b": (3, 0.5, 1, 1),
    "xm4b": (6, 0.5, 2, 1),
    # z copy
    "xm5": (11, 1, 1, 2),
    "xm6": (11, 1, 1, 2),
    "xm7": (3, 1, 1, 2),
    "xm8": (3, 1, 1, 2),
    # ota, low slice
    "xmt1a": (2, 4, 13, 2),
    "xmt2a": (2, 4, 13, 2),
    "xmo1a": (4, 2, 1, 2),
    "xmo2a": (4, 2, 1, 2),
    "xmk1a": (2, 2, 1, 1),
    "xmk2a": (2, 2, 1, 1),
    # ota, high slice
    "xmt1b": (2, 1, 21, 1),
    "xmt2b": (2, 1, 21, 1),
    "xmo1b": (8, 1, 4, 2),
    "xmo2b": (8, 1, 4, 2),
    "xmk1b": (8, 1, 2, 2),
    "xmk2b": (8, 1, 2, 2),
    # amplitude and loss pairs
    "xmta": (4, 2, 4, 1),
    "xmtd": (4, 2, 4, 1),
    "xma1": (6, 1, 2, 2),
    "xma2": (6, 1, 2, 2),
    "xmtl": (4, 2, 4, 1),
    "xmld": (4, 2, 4, 1),
    "xml1": (6, 1, 2, 2),
    "xml2": (6, 1, 2, 2),
    # output mirrors
    "xmpd": (2, 2, 1, 1),
    "xmnd": (2, 2, 1, 1),
    "xmpc": (2, 2, 1, 1),
    "xmqd": (4, 2, 2, 1),
    "xmqy": (4, 2, 2, 1),
    "xmny": (2, 2, 1, 1),
    "xmop": (2, 2, 1, 1),
    "xmnc": (2, 2, 1, 1),
    "xmrd": (4, 2, 2, 1),
    "xmro": (4, 2, 2, 1),
    # capbank switches and range buffer
    "xswy": (10, 0.15, 1, 4),
    "xswz": (10, 0.15, 1, 4),
    "xsp1": (2, 0.15, 1, 1),
    "xsp2": (2, 0.15, 1, 1),
    "xsn2": (1, 0.15, 1, 1),
    "xsn1": (1, 0.15, 1, 1),
    "xspf": (1, 0.15, 1, 1),
    "xsnf": (0.5, 0.15, 1, 1),
    "xbn1": (1, 0.15, 1, 1),
    "xbp1": (2, 0.15, 1, 1),
    "xbn2": (2, 0.15, 1, 1),
    "xbp2": (4, 0.15, 1, 1),
}

# floorplans, rows from the bottom
# name.k is copy k of a split device, "dummy:name" a copy of name with every terminal on its
# body, and "pocket:a,b" a deep n-well pocket whose p-well is the body net of a and b.
CCCTA_ROWS = [
    ["xmia", "xmic", "xmicd", "xmks", "xmjs", "xmref", "xmov", "xmjo"],
    ["xmja", "xmat", "xmac", "xmacd", "xmab", "xmbt", "xmbc", "xmbcd", "xmbb"],
    ["pocket:xm1a,xm1b", "xm2a", "xm2b", "pocket:xm3a,xm3b", "xm5.1", "xm6.1", "xm6.2", "xm5.2",
     "xm4a", "xm4b", "xm7.1", "xm8.1", "xm8.2", "xm7.2"],
    ["xmt1a.1", "xmt2a.1", "xmk1a", "xmk2a"],
    ["xmt2a.2", "xmt1a.2"],
    ["dummy:xmo1a", "xmo1a.1", "xmo2a.1", "xmo2a.2", "xmo1a.2", "dummy:xmo1a", "xmt1b", "xmt2b"],
    ["dummy:xmo1b", "xmo1b.1", "xmo2b.1", "xmo2b.2", "xmo1b.2", "dummy:xmo1b",
     "xmk1b.1", "xmk2b.1", "xmk2b.2", "xmk1b.2"],
    ["xmta", "xmtd", "dummy:xma1", "xma1.1", "xma2.1", "xma2.2", "xma1.2", "xml1.1", "xml2.1", "xml2.2", "xml1.2",
     "dummy:xma1", "xmtl", "xmld"],
    ["xmpd", "xmnd", "xmpc", "xmny", "xmop", "xmnc", "xmqd", "xmqy", "xmrd", "xmro"],
]

CAPBANK_ROWS = [
    ["xswy.1", "xswy.2", "xswy.3", "xswy.4", "xswz.1", "xswz.2", "xswz.3", "xswz.4", "xbn2", "xbp2"],
    ["xsn1", "xsn2", "xsnf", "xsp1", "xsp2", "xspf", "xbn1", "xbp1"],
]

# one quadrant of the 8 by 8 array, mirrored about both axes
# C1 takes the outer two columns on each side and C2 the middle four, so the two nodes meet
# along two column edges only and every group keeps its centroid at the array centre.
QUADRANT = [
    ["ys", "ys", "zs", "zs"],
    ["yf", "ys", "zf", "zs"],
    ["ys", "ys", "zs", "zs"],
    ["ys", "yf", "zs", "zf"],
]

# layers
NWELL = (64, 20)
DNWELL = (64, 18)
TAP = (65, 44)
NSDM = (93, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
DIFF = (65, 20)
LABEL = {MET3: (70, 5), MET4: (71, 5)}
BOUNDARY = (235, 4)

GRID = 0.005
WIRE = 0.4
PITCH = 0.8
DEVICE_GAP = 1.4
POCKET_MARGIN = 1.7
POCKET_CLEAR = 7.0


def parse_schematic(name):
    """Devices of a cell as {instance: (model, nets, w, l, mult)}, and its ports."""
    text = open(os.path.join(ROOT, "cells", name + ".spice")).read()
    devices = {}
    ports = None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            continue
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        params = dict(f.split("=") for f in fields if "=" in f)
        plain = [f for f in fields if "=" not in f]
        model = plain[-1]
        nets = plain[1:-1]
        devices[plain[0]] = (model, nets, float(params["w"]), float(params["l"]), int(params.get("mult", 1)))
    if ports is None:
        raise ValueError(f"no .subckt line in cells/{name}.spice")
    return devices, ports


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def snap(value):
    return round(value / GRID) * GRID


def box(cell, spec, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    cell.shapes(layer(cell.layout(), spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, spec, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high):
    """Vias from metal low up to metal high at (x, y), 1 is met1."""
    x, y = snap(x), snap(y)
    for level in range(low, high):
        if level == 1:
            box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            square(cell, VIA1, x, y, 0.15)
            box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        elif level == 2:
            box(cell, MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            square(cell, VIA2, x, y, 0.2)
            square(cell, MET3, x, y, WIRE)
        elif level == 3:
            square(cell, MET3, x, y, WIRE)
            square(cell, VIA3, x, y, 0.2)
            square(cell, MET4, x, y, WIRE)


def generate_devices(kinds):
    """Runs Magic's generators once for every kind of device and returns {key: file}."""
    device_dir = os.path.join(OUT, "devices")
    os.makedirs(device_dir, exist_ok=True)
    list_file = os.path.join(device_dir, "list.txt")
    with open(list_file, "w") as handle:
        for key, (model, wf, length, fingers) in sorted(kinds.items()):
            handle.write(f"{key} {model} w {wf} l {length} nf {fingers} m 1 guard 1 topc 0 botc 1 viagt 100\n")
        handle.write("mim_unit sky130_fd_pr__cap_mim_m3_1 w 24 l 24 nx 1 ny 1\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    env = dict(os.environ, DEVICE_LIST=list_file, DEVICE_DIR=device_dir)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(ROOT, "layout", "devices.tcl")],
                         cwd=device_dir, env=env, capture_output=True, text=True)
    if run.returncode != 0 or "gencell failed" in run.stderr:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise RuntimeError("magic device generation failed")
    files = {key: os.path.join(device_dir, key + ".gds") for key in list(kinds) + ["mim_unit"]}
    for key, path in files.items():
        if not os.path.exists(path):
            raise RuntimeError(f"magic wrote no {path}")
    return files


def load_device(layout, key, path):
    """Copies a generated device into layout as one flat cell."""
    source = db.Layout()
    source.read(path)
    top = source.cell(key)
    if top is None:
        raise RuntimeError(f"{path} holds no cell {key}")
    cell = layout.create_cell(key)
    cell.copy_tree(top)
    cell.flatten(-1, True)
    return cell


def shapes_of(cell, spec):
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), spec)))
    region.merge()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


class Device:
    """A placed kit transistor with its gate bar, source and drain straps and ring tap."""

    def __init__(self, cell):
        self.cell = cell
        self.frame = cell.dbbox()
        diff = shapes_of(cell, DIFF)
        if len(diff) != 1:
            raise RuntimeError(f"{cell.name}: expected one diffusion, found {len(diff)}")
        diff = diff[0]
        metal = shapes_of(cell, MET1)
        self.gates = sorted((b for b in metal if b.top < diff.bottom), key=lambda b: b.left)
        self.strips = sorted((b for b in metal if b.bottom >= diff.bottom - 0.01 and b.top <= diff.top + 0.01),
                             key=lambda b: b.left)
        rings = [b for b in metal if b.bottom > diff.top]
        if not self.gates or len(self.strips) < 2 or len(rings) != 1:
            raise RuntimeError(f"{cell.name}: unexpected device metal")
        self.ring = rings[0]


def draw_transistor(top, device, x0, y0, nets, columns):
    """Places device with its frame at (x0, y0) and lifts each terminal to met3 at its column.

    Returns [(net, x, y)] for the feet of the stubs."""
    frame = device.frame
    dx, dy = snap(x0 - frame.left), snap(y0 - frame.bottom)
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, dy)))
    feet = {"a": [], "b": [], "g": [], "body": []}

    # gate bar
    gate_top = device.gates[0].top + dy
    gate_left = device.gates[0].left + dx
    gate_right = device.gates[-1].right + dx
    box(top, MET1, gate_left, gate_top - 0.32, gate_right, gate_top)
    gate_x = min(max(columns["g"], gate_left + 0.2), gate_right - 0.2)
    via_stack(top, gate_x, gate_top - 0.16, 1, 2)
    feet["g"].append((gate_x, gate_top - 0.16))

    # source and drain straps
    strip_bottom = device.strips[0].bottom + dy
    strip_top = device.strips[0].top + dy
    if len(device.strips) == 2:
        heights = {"a": (strip_bottom + strip_top) / 2, "b": (strip_bottom + strip_top) / 2}
    else:
        heights = {"a": strip_top - 0.2, "b": strip_bottom + 0.2}
    for index, strip in enumerate(device.strips):
        terminal = "a" if index % 2 == 0 else "b"
        x = (strip.left + strip.right) / 2 + dx
        via_stack(top, x, heights[terminal], 1, 2)
        feet[terminal].append((x, heights[terminal]))

    # ring tap
    ring_y = (device.ring.bottom + device.ring.top) / 2 + dy
    ring_x = min(device.ring.right + dx - 0.3, columns["body"])
    via_stack(top, ring_x, ring_y, 1, 2)
    feet["body"].append((ring_x, ring_y))

    stubs = []
    for terminal, points in feet.items():
        y = points[0][1]
        column = columns[terminal]
        xs = [x for x, _ in points]
        if len(xs) > 1 or abs(xs[0] - column) > 0.01:
            low = min(xs)
            high = max(xs)
            box(top, MET2, min(low - 0.13, column), y - 0.16, max(high + 0.13, column), y + 0.16)
        via_stack(top, column, y, 2, 3)
        stubs.append((nets[terminal], column, y))
    return stubs


def draw_ntap(top, x, y1, y2):
    """A vertical n tap strip under met1 in a pocket's n-well ring; returns its stub foot."""
    box(top, TAP, x - 0.205, y1, x + 0.205, y2)
    box(top, NSDM, x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    count = int((y2 - y1 - 0.24 - 0.17) / 0.36) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.36 / 2
    end = start + (count - 1) * 0.36
    for index in range(count):
        square(top, LICON, x, start + index * 0.36, 0.17)
        square(top, MCON, x, start + index * 0.36, 0.17)
    box(top, LI, x - 0.085, start - 0.165, x + 0.085, end + 0.165)
    box(top, MET1, x - 0.145, start - 0.145, x + 0.145, end + 0.145)
    foot = end - 0.36
    via_stack(top, x, foot, 1, 3)
    return ("VDD", x, foot)


class Router:
    """Straight wires of one block: met3 stubs up from each row into a met4 channel above it,
    and a met3 trunk on the left for every net that leaves its channel or is a port."""

    def __init__(self, top, left):
        self.top = top
        self.left = left
        self.tracks = {}

    def channel(self, base, stubs, order):
        nets = []
        for net, _, _ in stubs:
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        for index, net in enumerate(nets):
            y = base + 0.4 + index * PITCH
            xs = []
            for stub_net, x, foot in stubs:
                if stub_net != net:
                    continue
                box(self.top, MET3, x - WIRE / 2, foot - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
                via_stack(self.top, x, y, 3, 4)
                xs.append(x)
            self.tracks.setdefault(net, []).append((y, min(xs), max(xs)))
        return base + 0.4 + len(nets) * PITCH

    def trunks(self, nets, joins=None):
        """Draws a met3 trunk for each of nets, in order away from the block, and the tracks.

        joins adds {net: [y]} where a wire drawn elsewhere meets the trunk."""
        joins = joins or {}
        placed = {}
        for net in nets:
            x = self.trunk_x(nets, net)
            ys = [y for y, _, _ in self.tracks.get(net, [])] + joins.get(net, [])
            if not ys:
                raise RuntimeError(f"net {net} reaches no device")
            box(self.top, MET3, x - WIRE / 2, min(min(ys), max(ys) - 1.0) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
            for y, _, _ in self.tracks.get(net, []):
                via_stack(self.top, x, y, 3, 4)
            placed[net] = (x, min(ys), max(ys))
        for net, tracks in self.tracks.items():
            if len(tracks) > 1 and net not in placed:
                raise RuntimeError(f"net {net} spans channels but has no trunk")
            for y, low, high in tracks:
                if net in placed:
                    low = min(low, placed[net][0])
                box(self.top, MET4, low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
        return placed

    def trunk_x(self, nets, net):
        return self.left - 1.0 - nets.index(net) * PITCH


def draw_rows(top, rows, devices, cells, router, order, y_start):
    """Places the rows of transistors and their channels; returns the top of the last channel."""
    layout = top.layout()
    row_y = y_start
    last_device_top = None
    for row in rows:
        has_pocket = any(entry.startswith("pocket:") for entry in row)
        if has_pocket and last_device_top is not None:
            row_y = max(row_y, last_device_top + POCKET_MARGIN + 5.0)
        x = router.left
        stubs = []
        device_top = row_y
        pocket_tops = []
        for entry in row:
            pocket = entry.startswith("pocket:")
            dummy = entry.startswith("dummy:")
            members = entry.split(":")[1].split(",") if pocket or dummy else [entry]
            if pocket:
                x += POCKET_CLEAR
            group = None
            for name in members:
                base = name.split(".")[0]
                _, schematic_nets, *_ = devices[base]
                device = Device(cells[base])
                span = device.frame.width()
                x = snap(x)
                if span > 3.6:
                    columns = {"a": x + 0.4, "g": x + span * 0.35, "b": x + span * 0.65, "body": x + span - 0.4}
                else:
                    columns = {"a": x + 0.4, "g": x + 1.2, "b": x + 2.0, "body": x + 2.8}
                columns = {key: snap(value) for key, value in columns.items()}
                drain, gate, source, body = schematic_nets
                nets = {"a": source, "b": drain, "g": gate, "body": body}
                if dummy:
                    nets = {terminal: body for terminal in nets}
                stubs += draw_transistor(top, device, x, row_y, nets, columns)
                frame = db.DBox(x, row_y, x + span, row_y + device.frame.height())
                group = frame if group is None else group + frame
                device_top = max(device_top, frame.top)
                x += max(span, 3.6) + DEVICE_GAP
            if pocket:
                dnw = group.enlarged(POCKET_MARGIN, POCKET_MARGIN)
                box(top, DNWELL, dnw.left, dnw.bottom, dnw.right, dnw.top)
                outer = dnw.enlarged(0.4, 0.4)
                inner = dnw.enlarged(-1.03, -1.03)
                ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
                top.shapes(layer(layout, NWELL)).insert(ring)
                tap_x = (inner.left + outer.left) / 2
                stubs.append(draw_ntap(top, tap_x, inner.bottom + 0.3, inner.top - 0.3))
                pocket_tops.append(outer.top)
                x += POCKET_CLEAR - DEVICE_GAP
        channel_base = max([device_top] + pocket_tops) + 0.6
        channel_top = router.channel(channel_base, stubs, order)
        row_y = channel_top + 1.0
        if pocket_tops:
            row_y = max(row_y, max(pocket_tops) + 5.0)
        last_device_top = device_top
    return row_y


def label(top, spec, net, x, y):
    layout = top.layout()
    top.shapes(layout.layer(*LABEL[spec])).insert(db.DText(net, db.DTrans(x, y)))


def check_sizes(devices, names):
    for name in names:
        model, nets, w, length, mult = devices[name]
        if name not in SIZES:
            raise RuntimeError(f"{name} has no row in the device table")
        finger, drawn_length, fingers, copies = SIZES[name]
        if abs(finger * fingers * copies - w * mult) > 1e-6 or abs(drawn_length - length) > 1e-6:
            raise RuntimeError(f"{name}: the table draws w {finger}x{fingers}x{copies} l {drawn_length}, "
                               f"the schematic has w {w} mult {mult} l {length}")
        if len(nets) != 4:
            raise RuntimeError(f"{name}: expected four terminals")


def copy_names(name):
    copies = SIZES[name][3]
    return [name] if copies == 1 else [f"{name}.{index + 1}" for index in range(copies)]


def check_floorplan(rows, names):
    placed = []
    for row in rows:
        for entry in row:
            if not entry.startswith("dummy:"):
                placed += entry.split(":")[-1].split(",")
    expected = [item for name in names for item in copy_names(name)]
    if sorted(placed) != sorted(expected):
        missing = sorted(set(expected) - set(placed))
        extra = sorted(item for item in set(placed) if placed.count(item) != expected.count(item))
        raise RuntimeError(f"the floorplan does not place each device once: missing {missing}, wrong {extra}")


def device_kinds(devices, names):
    kinds = {}
    for name in names:
        model = devices[name][0]
        finger, length, fingers, _ = SIZES[name]
        kinds[name] = (model, finger, length, fingers)
    return kinds


def trunk_nets(router, ports, first=()):
    nets = list(first)
    nets += [net for net in ports if net not in nets]
    nets += [net for net, tracks in router.tracks.items() if len(tracks) > 1 and net not in nets]
    return nets


def draw_cccta(layout, cells, devices, ports):
    top = layout.create_cell("cccta")
    router = Router(top, 0.0)
    draw_rows(top, CCCTA_ROWS, devices, cells, router, ["VDD", "VSS"] + ports, 0.0)
    placed = router.trunks(trunk_nets(router, ports))
    return top, placed


def unit_pattern():
    pattern = []
    for row in range(8):
        quad_row = QUADRANT[row if row < 4 else 7 - row]
        pattern.append([quad_row[col if col < 4 else 7 - col] for col in range(8)])
    return pattern


def mim_unit(layout, path):
    """The kit's 24 by 24 um MIM with its side contact strip left off."""
    source = db.Layout()
    source.read(path)
    top = source.cell("mim_unit")
    top.flatten(-1, True)
    capm = shapes_of(top, CAPM)
    if len(capm) != 1:
        raise RuntimeError("mim unit: expected one capm shape")
    capm = capm[0]
    cell = layout.create_cell("mim_unit_24")
    box(cell, CAPM, capm.left, capm.bottom, capm.right, capm.top)
    box(cell, MET3, capm.left - 0.2, capm.bottom - 0.2, capm.right + 0.2, capm.top + 0.2)
    for plate in shapes_of(top, MET4):
        if capm.contains(plate.center()):
            box(cell, MET4, plate.left, plate.bottom, plate.right, plate.top)
            plate_box = plate
    vias = layer(source, VIA3)
    for shape in top.shapes(vias).each():
        via = shape.dbbox()
        if capm.contains(via.center()):
            box(cell, VIA3, via.left, via.bottom, via.right, via.top)
    return cell, capm.enlarged(0.2, 0.2), plate_box


def check_units(devices, pattern, tops, bottoms):
    drawn = {}
    for kind in (kind for row in pattern for kind in row):
        drawn[tops[kind], bottoms[kind]] = drawn.get((tops[kind], bottoms[kind]), 0) + 1
    schematic = {}
    for name, (model, nets, w, length, mult) in devices.items():
        if "cap_mim" in model:
            if (w, length, mult) != (24.0, 24.0, 1):
                raise RuntimeError(f"{name}: the array draws 24 by 24 um units only")
            schematic[tuple(nets)] = schematic.get(tuple(nets), 0) + 1
    if drawn != schematic:
        raise RuntimeError(f"the array draws {drawn} units, the schematic has {schematic}")


def draw_capbank(layout, cells, devices, ports, unit_path):
    top = layout.create_cell("capbank")
    router = Router(top, 0.0)
    rows_top = draw_rows(top, CAPBANK_ROWS, devices, cells, router, ["VDD", "VSS"] + ports, 0.0)
    unit, plate, top_plate = mim_unit(layout, unit_path)
    size = plate.width()
    inset = top_plate.left - plate.left
    nets = trunk_nets(router, ports, ["Y", "Z", "plate_z", "plate_y", "VSS"])
    trunk = {net: router.trunk_x(nets, net) for net in nets}

    # Unrelated met3 must keep 1.34 um from a mim, so every met3 tab reaches only 0.6 um into a
    # 1.8 um gap, and the plate lines run under the tabs on met2.
    gap = 1.8
    pitch = size + gap
    x0 = router.left + 3.0
    y0 = rows_top + 5.7
    pattern = unit_pattern()
    tops = {"ys": "Y", "yf": "Y", "zs": "Z", "zf": "Z", "dummy": "VSS"}
    bottoms = {"ys": "plate_y", "zs": "plate_z", "yf": "VSS", "zf": "VSS", "dummy": "VSS"}
    check_units(devices, pattern, tops, bottoms)
    lines = {}
    for row in range(10):
        for col in range(10):
            inner = 1 <= row <= 8 and 1 <= col <= 8
            kind = pattern[row - 1][col - 1] if inner else "dummy"
            x = x0 + col * pitch
            y = y0 + row * pitch
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x - plate.left, y - plate.bottom)))

            # neighbouring columns share the lines in the gap between them
            left = col % 2 == 0

            # top plate to the met4 line in the gap beside it
            top_net = tops[kind]
            if top_net in ("Y", "Z"):
                if left:
                    box(top, MET4, x - gap / 2 - 0.2, y + 10, x + inset + 1.0, y + 14)
                    lines.setdefault((top_net, snap(x - gap / 2)), []).append(y + 12)
                else:
                    box(top, MET4, x + size - inset - 1.0, y + 10, x + size + gap / 2 + 0.2, y + 14)
                    lines.setdefault((top_net, snap(x + size + gap / 2)), []).append(y + 12)

            # bottom plate, by a tab, to a met2 line or down to the met1 vss line
            bottom_net = bottoms[kind]
            if bottom_net in ("plate_y", "plate_z"):
                if left:
                    box(top, MET3, x - 0.6, y + 4, x + 0.1, y + 8)
                    via_x, line_x = x - 0.4, x - gap / 2
                else:
                    box(top, MET3, x + size - 0.1, y + 4, x + size + 0.6, y + 8)
                    via_x, line_x = x + size + 0.4, x + size + gap / 2
                for via_y in (4.5, 6.0, 7.5):
                    square(top, VIA2, via_x, y + via_y, 0.2)
                lines.setdefault((bottom_net, snap(line_x)), []).append(y + 6)
            else:
                box(top, MET3, x + 10.5, y - 0.5, x + 17.5, y + 0.1)
                for via_x in (11.0, 12.0, 13.0):
                    square(top, VIA2, x + via_x, y - 0.3, 0.2)
                    box(top, MET2, x + via_x - 0.2, y - 0.5, x + via_x + 0.2, y - 0.1)
                    square(top, VIA1, x + via_x, y - 0.3, 0.15)
            if kind == "dummy":
                box(top, MET4, x + 15.5, y - 0.5, x + 16.5, y + inset + 1.0)
                for via_x in (15.7, 16.3):
                    square(top, VIA3, x + via_x, y - 0.3, 0.2)

    # vss lines in the gaps under every row, and their spine
    spine = x0 - 1.0
    for row in range(10):
        y = y0 + row * pitch - 0.3
        box(top, MET1, spine - 0.2, y - 0.2, x0 + 9 * pitch + size, y + 0.2)
    box(top, MET1, spine - 0.2, y0 - 0.5, spine + 0.2, y0 + 9 * pitch - 0.1)
    box(top, MET1, trunk["VSS"] - 0.2, y0 - 0.5, spine + 0.2, y0 - 0.1)
    via_stack(top, trunk["VSS"], y0 - 0.3, 1, 3)

    # lines and collectors on met3, Y above the array and the rest below it
    array_top = y0 + 9 * pitch + size
    heights = {"Y": array_top + 1.6, "Z": y0 - 4.0, "plate_y": y0 - 1.6, "plate_z": y0 - 2.8}
    for (net, x), ys in lines.items():
        end = heights[net]
        if net in ("Y", "Z"):
            box(top, MET4, x - 0.2, min(min(ys) - 2.0, end - 0.3), x + 0.2, max(max(ys) + 2.0, end + 0.3))
            square(top, VIA3, x, end, 0.2)
        else:
            box(top, MET2, x - 0.65, end - 0.3, x + 0.65, max(ys) + 2.0)
            square(top, VIA2, x, end, 0.2)
    joins = {"VSS": [y0 - 0.3]}
    for net, y in heights.items():
        xs = [x for (line_net, x) in lines if line_net == net]
        box(top, MET3, trunk[net] - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        joins.setdefault(net, []).append(y)
    placed = router.trunks(nets, joins)
    return top, placed


def main():
    os.makedirs(OUT, exist_ok=True)
    blocks = {}
    for name in ("cccta", "capbank"):
        devices, ports = parse_schematic(name)
        mos = [n for n, d in devices.items() if "cap_mim" not in d[0]]
        check_sizes(devices, mos)
        check_floorplan(CCCTA_ROWS if name == "cccta" else CAPBANK_ROWS, mos)
        blocks[name] = (devices, ports, mos)
    kinds = {}
    for devices, _, mos in blocks.values():
        kinds.update(device_kinds(devices, mos))
    files = generate_devices(kinds)

    for name, (devices, ports, mos) in blocks.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cells = {device: load_device(layout, device, files[device]) for device in mos}
        if name == "cccta":
            top, placed = draw_cccta(layout, cells, devices, ports)
        else:
            top, placed = draw_capbank(layout, cells, devices, ports, files["mim_unit"])
        for net in ports:
            x, low, high = placed[net]
            label(top, MET3, net, x, high)
        frame = top.dbbox()
        box(top, BOUNDARY, frame.left, frame.bottom, frame.right, frame.top)
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        layout.write(os.path.join(OUT, name + ".gds"), options)
        print(f"{name}: {frame.width():.1f} x {frame.height():.1f} um")


if __name__ == "__main__":
    main()
