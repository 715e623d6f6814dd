import json
import os
import subprocess
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from hoiru import design  # noqa: E402
BUILD = os.path.join(os.path.dirname(HERE), "build", "layout")
PCELL_DIR = os.path.join(BUILD, "pcells")
GDS = os.path.join(os.path.dirname(HERE), "build", "gds", "ptat_core.gds")

# LAYERS (GDS layer, datatype)
GATPOLY = (5, 0)
METAL1 = (8, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)

TRACK_PITCH = 0.5
SPINE_PITCH = 0.6
WIRE = 0.2

lib = gdstk.Library("ptat_core", unit=1e-6, precision=1e-9)
top = lib.new_cell("ptat_core")
pcells = {}
placed = []                      # (device, drain, gate, source, centre x, centre y)


class PlacementError(Exception):
    pass


# PCELLS
def pcell(pcell_name, **params):
    """One kit PCell, made by KLayout in its own process and read back as a cell."""
    tag = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = f"{pcell_name}_{tag}".replace(".", "p").replace("-", "m")
    if name in pcells:
        return pcells[name]
    path = os.path.join(PCELL_DIR, name + ".gds")
    if not os.path.exists(path):
        os.makedirs(PCELL_DIR, exist_ok=True)
        env = dict(os.environ)
        env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
        subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "pcell.py"),
                        "-rd", f"pcell={pcell_name}", "-rd", f"name={name}",
                        "-rd", f"params={json.dumps(params)}", "-rd", f"out={path}"],
                       check=True, env=env, stdout=subprocess.DEVNULL)
    cell = gdstk.read_gds(path).top_level()[0]
    lib.add(cell)
    pcells[name] = cell
    return cell


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (x, y)))


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(bottom, top_layer, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1), x, y)


def metal4_pad(x, y):
    """Metal4 of a stacked via that no wire joins, grown to the layer's minimum area."""
    rect(METAL4, x - 0.145, y - 0.3, x + 0.145, y + 0.3)


def um(value):
    return f"{value:g}u"


# DEVICES
class Mos:
    """One transistor of the schematic, or a dummy with every terminal on one net."""

    def __init__(self, name, kind, w, l, d, g, s):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.d, self.g, self.s = d, g, s
        self.pmos = kind in ("pmos", "pmosHV")
        self.thick = kind in ("nmosHV", "pmosHV")
        self.active = l + 0.68
        self.gate_x = self.active + 0.5
        self.width = self.gate_x + 0.3

    def draw(self, x, y):
        """Places the device with its active corner at (x, y) and returns its terminal stubs."""
        place(pcell(self.kind, w=um(self.w), l=um(self.l), ng="1"), x, y)
        placed.append((self.name, self.d, self.g, self.s, x + self.active / 2, y + self.w / 2))
        w = self.w
        rect(GATPOLY, x + 0.34, y + w + 0.18, x + self.gate_x + 0.15, y + w + 0.65)
        via("GatPoly", "Metal2", x + self.gate_x, y + w + 0.5)
        rect(METAL1, x + self.gate_x - 0.18, y + w + 0.35, x + self.gate_x + 0.18, y + w + 0.65)
        via("Metal1", "Metal2", x + 0.15, y + w - 0.105)
        via("Metal1", "Metal2", x + self.l + 0.53, y + w - 0.105)
        return [(self.s, x + 0.15, y + w - 0.205),
                (self.d, x + self.l + 0.53, y + w - 0.205),
                (self.g, x + self.gate_x, y + w + 0.4)]


class Tap:
    """A substrate or well tap tied to one net."""

    def __init__(self, net, well):
        self.net, self.well = net, well
        self.w = 1.0
        self.width = 1.0
        self.pmos = well
        self.thick = False

    def draw(self, x, y):
        place(pcell("ntap1" if self.well else "ptap1", w="1u", l="1u"), x, y)
        via("Metal1", "Metal2", x + 0.5, y + 0.5)
        return [(self.net, x + 0.5, y + 0.4)]


# ROWS AND CHANNELS
# Every terminal rises on a Metal2 stub to a Metal3 track of its net in the channel above its row,
# and every track ends on a Metal4 spine of its net at the left edge.
row_bottom = [0.0]
tracks = {}


def row(devices, gap=1.2, x0=0.0, order=(), slots=0, local=()):
    """Draws one row of devices from x0 with its channel of tracks above it.

    order fixes the lowest tracks; a net may appear more than once (a shield) and None leaves a
    track empty. The channel holds at least slots tracks, so that rows of an array keep one
    pitch. A local net gets its track here and no spine. Returns the y of each net's tracks."""
    y = row_bottom[0] + 1.0
    x = x0
    stubs = []
    tallest = 0.0
    for device in devices:
        x += 0.7
        stubs += device.draw(x, y)
        tallest = max(tallest, device.w)
        x += device.width + gap

    if any(device.pmos for device in devices):
        rect(NWELL, x0, y - 0.7, x, y + tallest + 1.0)
    if any(device.thick for device in devices):
        rect(THICKOX, x0, y - 0.7, x, y + tallest + 1.0)

    channel_nets = list(order)
    for net, _, _ in stubs:
        if net not in channel_nets:
            channel_nets.append(net)
    channel = y + tallest + 1.3
    levels = {}
    for index, net in enumerate(channel_nets):
        if net is not None:
            levels.setdefault(net, []).append(channel + index * TRACK_PITCH)

    for net, net_levels in levels.items():
        own = [(stub_x, stub_y) for stub_net, stub_x, stub_y in stubs if stub_net == net]
        if not own:
            raise PlacementError(f"a track for {net}, which has no terminal in the row")
        for stub_x, stub_y in own:
            rect(METAL2, stub_x - WIRE / 2, stub_y, stub_x + WIRE / 2, max(net_levels) + 0.1)
            for track_y in net_levels:
                via("Metal2", "Metal3", stub_x, track_y)
        right = max(stub_x for stub_x, _ in own)
        for track_y in net_levels:
            if net in local:
                left = min(stub_x for stub_x, _ in own)
                rect(METAL3, left - 0.145, track_y - WIRE / 2, right + 0.145, track_y + WIRE / 2)
            else:
                tracks.setdefault(net, []).append((track_y, right))
    row_bottom[0] = channel + max(len(channel_nets), slots) * TRACK_PITCH + 0.6
    return levels


def check_centroid(label, points, centre):
    """Stops the build when a group's centroid is off the array's centre."""
    cx = sum(x for x, _ in points) / len(points)
    cy = sum(y for _, y in points) / len(points)
    if abs(cx - centre[0]) > 1e-6 or abs(cy - centre[1]) > 1e-6:
        raise PlacementError(f"{label}: centroid ({cx:.3f}, {cy:.3f}) is off the array centre "
                             f"({centre[0]:.3f}, {centre[1]:.3f})")


def check_slots(label, table, drawn, nets):
    """Stops the build when the device drawn in a slot is not the one the table promises."""
    if [len(line) for line in drawn] != [len(line) for line in table]:
        raise PlacementError(f"{label}: {sum(map(len, drawn))} devices drawn for "
                             f"{sum(map(len, table))} slots")
    for r, line in enumerate(table):
        for c, name in enumerate(line):
            device = drawn[r][c]
            if device[0] != name or device[1:4] != nets(name):
                raise PlacementError(f"{label}: slot ({r}, {c}) holds {device[0]} "
                                     f"{device[1:4]}, expected {name} {nets(name)}")


def slot_centres(drawn):
    return [(device[4], device[5]) for line in drawn for device in line]


def array_centre(drawn):
    points = slot_centres(drawn)
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


# SUBTHRESHOLD PAIR
# M1 in the middle of the eight M2 units, a ring of dummies around, rows read from the bottom.
PAIR = [["dummy", "dummy", "dummy", "dummy", "dummy"],
        ["dummy", "M2a", "M2b", "M2c", "dummy"],
        ["dummy", "M2d", "M1", "M2e", "dummy"],
        ["dummy", "M2f", "M2g", "M2h", "dummy"],
        ["dummy", "dummy", "dummy", "dummy", "dummy"]]


def pair_nets(name):
    """Drain, gate and source of a pair slot, as in the schematic."""
    if name == "M1":
        return ("d1", "g", "vss")
    if name.startswith("M2"):
        return ("d2", "g", "r")
    return ("vss", "vss", "vss")


def nmos_pair_array():
    drawn = []
    for line in PAIR:
        devices = [Tap("vss", False)]
        for name in line:
            devices.append(Mos(name, "nmos", 8, 10, *pair_nets(name)))
            devices.append(Tap("vss", False))
        start = len(placed)
        row(devices, slots=5)
        drawn.append(placed[start:])

    check_slots("pair", PAIR, drawn, pair_nets)
    centre = array_centre(drawn)
    m1 = [(d[4], d[5]) for line in drawn for d in line if d[0] == "M1"]
    m2 = [(d[4], d[5]) for line in drawn for d in line if d[0].startswith("M2")]
    if len(m1) != 1 or len(m2) != 8:
        raise PlacementError(f"pair: {len(m1)} M1 and {len(m2)} M2 units drawn")
    check_centroid("M1", m1, centre)
    check_centroid("M2", m2, centre)


# PMOS MIRROR
# 33 units of 1u/10u in three rows of eleven, read from the bottom, each branch common-centroid
# about the middle slot. The one-unit start-up copy ps takes the middle itself. A dummy closes
# each end of a row.
MIRROR = [["p2a", "q3a", "q4a", "p1a", "q1a", "p3a", "q2a", "p3a", "q4a", "p2a", "p1a"],
          ["q1a", "q3a", "q1a", "q2a", "p3a", "ps", "p2a", "p1a", "q3a", "q4a", "q1a"],
          ["p1a", "p3a", "q4a", "p2a", "q4a", "p1a", "q2a", "p2a", "p3a", "q1a", "q3a"]]
BRANCH_UNITS = {"p1a": 5, "p2a": 5, "p3a": 5, "q1a": 5, "q2a": 3, "q3a": 4, "q4a": 5, "ps": 1}


def mirror_nets(name):
    return (name, "vpg", "vddc")


def pmos_mirror_array():
    drawn = []
    for line in MIRROR:
        devices = [Tap("vdd", True), Mos("dummy", "pmos", 1, 10, "vdd", "vdd", "vdd")]
        for name in line:
            devices += [Tap("vdd", True), Mos(name, "pmos", 1, 10, *mirror_nets(name))]
        devices += [Tap("vdd", True), Mos("dummy", "pmos", 1, 10, "vdd", "vdd", "vdd"),
                    Tap("vdd", True)]
        start = len(placed)
        row(devices, slots=11)
        drawn.append([d for d in placed[start:] if d[0] != "dummy"])

    check_slots("mirror", MIRROR, drawn, mirror_nets)
    centre = array_centre(drawn)
    for branch, count in BRANCH_UNITS.items():
        units = [(d[4], d[5]) for line in drawn for d in line if d[0] == branch]
        if len(units) != count:
            raise PlacementError(f"mirror: {len(units)} units of {branch}, expected {count}")
        check_centroid(branch, units, centre)


# CS2 AND CS
# cap_cmim units of 7 um. The cs2 top plates are joined plate to plate on TopMetal1 and every bottom
# plate to its neighbours on Metal5, so cs2 has no track under a plate and no spine. A dummy's top
# plate drops to its own bottom plate. Cs, half a unit high, sits in a corner of the dummy ring. The
# grid reads as drawn, top row first.
CS2_GRID = ["xxxxxxx",
            "xccccxx",
            "xcccccx",
            "xcccccx",
            "xcccccx",
            "xxccccx",
            "sxxxxxx"]
CAP_SIZE = 7.0
CS_HEIGHT = 3.6                  # Cs is 7 um by 3.6 um, at the bottom of its slot
CS2_UNITS = design.cs2_units()  # from spice/ptat_core.spice, which LVS compares this layout with
CAP_PITCH_X = CAP_SIZE + 4.5
CAP_PITCH_Y = CAP_SIZE + 2.0
CAP_NETS = {"c": "cs2", "x": "vss", "s": "s"}
RISER_COLUMN = 3                 # cs2 rises between the units of this column and the next


def top_plate_inset(unit):
    """Height of a cap unit's TopMetal1 plate above its origin, which the kit's PCell snaps."""
    return min(polygon.bounding_box()[0][1] for polygon in unit.polygons
               if (polygon.layer, polygon.datatype) == TOPMETAL1)


def riser_x(x0):
    return x0 + RISER_COLUMN * CAP_PITCH_X + CAP_SIZE + 3.0


def cs2_array(x0, y0):
    """Draws the array with its lowest row at y0 and returns its top edge and the y at which the
    cs2 riser lands on a TopMetal1 bridge of the second row."""
    unit = pcell("cmim", w=um(CAP_SIZE), l=um(CAP_SIZE))
    half = pcell("cmim", w=um(CAP_SIZE), l=um(CS_HEIGHT))
    grid = [[CAP_NETS[mark] for mark in line] for line in reversed(CS2_GRID)]
    if sum(line.count("cs2") for line in grid) != CS2_UNITS:
        raise PlacementError(f"Cs2 array does not hold {CS2_UNITS} units")
    plate = 0.35
    middle = CAP_SIZE / 2
    bridge = 0.82
    rows, columns = len(grid), len(grid[0])
    for r in range(rows):
        y = y0 + r * CAP_PITCH_Y
        for c in range(columns):
            x = x0 + c * CAP_PITCH_X
            net = grid[r][c]
            # Cs is shifted so that its plate starts level with the tab, because the kit's PCell
            # sets a short plate further in and the step broke TopMetal1's width rule.
            if net == "s":
                place(half, x, y + plate - top_plate_inset(half))
            else:
                place(unit, x, y)

            # bottom plates, all vss
            if c + 1 < columns:
                rect(METAL5, x + CAP_SIZE + 0.5, y + 5.0, x + CAP_PITCH_X - 0.5, y + 6.0)
            if r + 1 < rows:
                rect(METAL5, x + 0.5, y + CAP_SIZE + 0.5, x + 1.5, y + CAP_PITCH_Y - 0.5)

            # top plates
            if net == "cs2":
                if c + 1 < columns and grid[r][c + 1] == "cs2":
                    rect(TOPMETAL1, x + CAP_SIZE - 1.0, y + middle - bridge,
                         x + CAP_PITCH_X + 1.0, y + middle + bridge)
                if r + 1 < rows and grid[r + 1][c] == "cs2":
                    rect(TOPMETAL1, x + middle - bridge, y + CAP_SIZE - 1.0,
                         x + middle + bridge, y + CAP_PITCH_Y + 1.0)
                continue
            rect(TOPMETAL1, x + CAP_SIZE - 1.0, y + plate, x + CAP_SIZE + 2.52, y + plate + 1.64)
            if net == "vss":
                via("Metal5", "TopMetal1", x + CAP_SIZE + 1.7, y + 1.17)
                rect(METAL5, x + CAP_SIZE + 0.4, y + 0.97, x + CAP_SIZE + 1.7, y + 1.37)
            else:
                via("Metal3", "TopMetal1", x + CAP_SIZE + 1.7, y + 1.17)
                metal4_pad(x + CAP_SIZE + 1.7, y + 1.17)
                tracks.setdefault(net, []).append((y + 1.17, x + CAP_SIZE + 1.7))

        # each row's bottom plates to the vss spines
        via("Metal3", "Metal5", x0 - 0.3, y + middle)
        metal4_pad(x0 - 0.3, y + middle)
        tracks.setdefault("vss", []).append((y + middle, x0 - 0.3))

    if grid[1][RISER_COLUMN] != "cs2" or grid[1][RISER_COLUMN + 1] != "cs2":
        raise PlacementError("the cs2 riser lands on no bridge")
    return y0 + rows * CAP_PITCH_Y, y0 + CAP_PITCH_Y + middle


# CP
def plate_array(size, columns, rows, net, x0, y0):
    """Cp's units at one pitch. Each unit drops its top plate through a tab at its right and its
    bottom plate at its left to the Metal3 tracks that run under its row."""
    unit = pcell("cmim", w=um(size), l=um(size))
    inset = top_plate_inset(unit)
    pitch_x = size + 4.0
    pitch_y = size + 2.0
    for r in range(rows):
        y = y0 + r * pitch_y
        track_y = {"vss": y + 1.7, net: y + 1.7 + TRACK_PITCH}
        right = {}
        for c in range(columns):
            x = x0 + c * pitch_x
            place(unit, x, y)
            # the tab covers the via's pad, which sits above a plate snapped closer to the edge
            rect(TOPMETAL1, x + size - 1.0, y + inset, x + size + 1.7 + 0.82,
                 max(y + inset + 1.64, y + 1.17 + 0.82))
            via("Metal4", "TopMetal1", x + size + 1.7, y + 1.17)
            via("Metal4", "Metal5", x - 0.3, y + 1.17)
            for stub_x, stub_net in ((x + size + 1.7, net), (x - 0.3, "vss")):
                ty = track_y[stub_net]
                rect(METAL4, stub_x - WIRE / 2, y + 1.07, stub_x + WIRE / 2, ty + 0.1)
                via("Metal3", "Metal4", stub_x, ty)
                right[stub_net] = max(right.get(stub_net, x0), stub_x)
        for stub_net, ty in track_y.items():
            tracks.setdefault(stub_net, []).append((ty, right[stub_net]))
    return y0 + rows * pitch_y


# SPINES
def spines(nets, x_right):
    """One Metal4 spine for each entry at the left edge; each track runs left to the leftmost
    spine of its net and lands on every spine of its net. A net may have several spines."""
    top_y = row_bottom[0]
    xs = {}
    for index, net in enumerate(nets):
        xs.setdefault(net, []).append(x_right - (len(nets) - index) * SPINE_PITCH)
    missing = set(tracks) - set(xs)
    if missing:
        raise PlacementError(f"no spine for {sorted(missing)}")
    for net, net_xs in xs.items():
        levels = [y for y, _ in tracks[net]]
        low, high = min(levels), max(levels)
        high = max(high, top_y) if net in PORTS else max(high, low + 1.0)
        for x in net_xs:
            rect(METAL4, x - WIRE / 2, low - 0.1, x + WIRE / 2, high + 0.1)
        for y, right in tracks[net]:
            rect(METAL3, min(net_xs) - 0.145, y - WIRE / 2, right + 0.145, y + WIRE / 2)
            for x in net_xs:
                via("Metal3", "Metal4", x, y)
        if net in PORTS:
            x = net_xs[-1] if net != "vss" else net_xs[0]
            rect(METAL4_PIN, x - WIRE / 2, top_y - 0.5, x + WIRE / 2, top_y)
            top.add(gdstk.Label(net, (x, top_y - 0.25), layer=METAL4_PIN[0],
                                texttype=METAL4_PIN[1]))


PORTS = ["vdd", "vss", "pd", "pdb", "phr1", "phr2", "iptat_int", "iptat_vco", "ibias_int",
         "ibias_vco"]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else GDS

    nmos_pair_array()

    row([Tap("vss", False),
         Mos("M3a", "nmos", 8, 10, "g", "g", "vss"),
         Mos("M3b", "nmos", 8, 10, "g", "g", "vss"),
         Tap("vss", False),
         Mos("MC1", "nmos", 16, 1, "a1", "vbc", "d1"),
         Mos("MC2", "nmos", 16, 1, "x2", "vbc", "d2"),
         Mos("MC2b", "nmos", 16, 1, "vpg", "vbc2", "x2"),
         Mos("MB2", "nmos", 4, 1, "vbc2", "vbc2", "vbc"),
         Tap("vss", False)])
    row([Tap("vss", False),
         Mos("MB", "nmos", 0.5, 40, "vbc", "vbc", "vss"),
         Tap("vss", False)])

    row([Tap("vss", False),
         Mos("MF", "nmosHV", 8, 1, "vddc", "a1", "g"),
         Mos("XMR", "nmosHV", 3, 1, "s", "r", "vss"),
         Tap("vss", False),
         Mos("XKG", "nmosHV", 0.5, 0.45, "g", "pd", "vss"),
         Mos("XKA", "nmosHV", 0.5, 0.45, "a1", "pd", "vss"),
         Mos("XKB", "nmosHV", 0.5, 0.45, "vbc", "pd", "vss"),
         Mos("XKS", "nmosHV", 0.5, 0.45, "s", "pd", "vss"),
         Tap("vss", False)])
    row_bottom[0] += 1.5

    row([Tap("vdd", True),
         Mos("XMH", "pmosHV", 4, 0.45, "vddc", "pd", "vdd"),
         Mos("XMS1", "pmosHV", 1, 2, "a1", "s", "vddc"),
         Mos("XMS2", "pmosHV", 1, 2, "vbc2", "s", "vddc"),
         Tap("vdd", True)])
    row_bottom[0] += 1.0

    pmos_mirror_array()
    row_bottom[0] += 1.0

    row([Tap("vdd", True),
         Mos("XPC1", "pmos", 16, 1, "a1", "vpg", "p1a"),
         Mos("XPC2", "pmos", 16, 1, "vpg", "vpg", "p2a"),
         Mos("XPC3", "pmos", 16, 1, "vbc2", "vpg", "p3a"),
         Mos("XPCS", "pmos", 16, 1, "s", "vpg", "ps"),
         Tap("vdd", True),
         Mos("XQC1", "pmos", 16, 1, "iptat_int", "vpg", "q1a"),
         Mos("XQC2", "pmos", 16, 1, "iptat_vco", "vpg", "q2a"),
         Mos("XQC3", "pmos", 16, 1, "ibias_vco", "vpg", "q3a"),
         Mos("XQC4", "pmos", 16, 1, "ibias_int", "vpg", "q4a"),
         Tap("vdd", True)])
    row_bottom[0] += 1.0

    # The switches sit under Cs2 so that cs2 reaches its plates on one short riser. Each clock
    # track has a vss track on either side, and cs2's track is kept two tracks clear of vss.
    array_x = 2.0
    riser = riser_x(array_x)
    levels = row([Tap("vss", False),
                  Mos("XSR", "nmosHV", 8, 0.45, "cs2", "phr1", "r"),
                  Mos("XSG", "nmosHV", 6, 0.45, "cs2", "phr2", "vss"),
                  Tap("vss", False)],
                 x0=riser - 6.6,
                 order=["cs2", None, "r", "vss", "phr1", "vss", "phr2", "vss"],
                 local=["cs2"])
    array_top, landing_y = cs2_array(array_x, row_bottom[0] + 1.0)
    cs2_y = levels["cs2"][0]
    via("Metal3", "Metal4", riser, cs2_y)
    rect(METAL4, riser - WIRE / 2, cs2_y - 0.1, riser + WIRE / 2, landing_y)
    via("Metal4", "TopMetal1", riser, landing_y)

    y = plate_array(18.1, 3, 2, "r", 2.0, array_top + 2.0)
    row_bottom[0] = y + 1.0

    # The pdb pull-up sits at the pins, because pdb drives its gate alone and a spine down the
    # core broke the kit's antenna ratio.
    row([Tap("vdd", True),
         Mos("XKP", "pmosHV", 0.5, 0.45, "vpg", "pdb", "vdd"),
         Tap("vdd", True)])

    # The clocks lie leftmost, each between vss spines, so that no other track crosses them. r
    # keeps vss and g beside it, away from s.
    order = ["vss", "phr1", "vss", "phr2", "vss", "pd", "pdb", "vdd", "ibias_int", "ibias_vco",
             "iptat_int", "iptat_vco"]
    tail = ["s", "vddc", "a1", "g", "r", "vss"]
    middle = sorted(net for net in tracks if net not in order + tail)
    spines(order + middle + tail, -0.5)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    lib.write_gds(out)
    print(out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlacementError as error:
        sys.exit(f"ptat_core: {error}")
