import json
import os
import subprocess
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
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
TOPMETAL1 = (126, 0)

TRACK_PITCH = 0.5
SPINE_PITCH = 0.6
WIRE = 0.2

lib = gdstk.Library("ptat_core", unit=1e-6, precision=1e-9)
top = lib.new_cell("ptat_core")
pcells = {}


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
# and every track ends on a Metal4 spine of its net at the left edge. The capacitor units drop
# their plates on Metal4 to Metal3 tracks that run under them.
row_bottom = [0.0]
tracks = {}


def row(devices, gap=1.2, x0=0.0, first=()):
    """Draws one row of devices from x0 with its channel of tracks above it, the nets in first
    on the lowest tracks."""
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

    nets = list(first)
    for net, _, _ in stubs:
        if net not in nets:
            nets.append(net)
    channel = y + tallest + 1.3
    for index, net in enumerate(nets):
        track_y = channel + index * TRACK_PITCH
        for stub_net, stub_x, stub_y in stubs:
            if stub_net == net:
                rect(METAL2, stub_x - WIRE / 2, stub_y, stub_x + WIRE / 2, track_y + 0.1)
                via("Metal2", "Metal3", stub_x, track_y)
        right = max(stub_x for stub_net, stub_x, _ in stubs if stub_net == net)
        tracks.setdefault(net, []).append((track_y, right))
    row_bottom[0] = channel + len(nets) * TRACK_PITCH + 0.6


def nmos_pair_array():
    """M1 in the middle of the eight M2 units, in a 3 x 3 common centroid with dummies around."""
    def unit(name, d, s):
        return Mos(name, "nmos", 8, 10, d, "g", s)

    def dummy():
        return Mos("dummy", "nmos", 8, 10, "vss", "vss", "vss")

    m2 = iter("abcdefgh")
    for r in range(5):
        devices = [Tap("vss", False)]
        for c in range(5):
            if r in (0, 4) or c in (0, 4):
                devices.append(dummy())
            elif (r, c) == (2, 2):
                devices.append(unit("M1", "d1", "vss"))
            else:
                devices.append(unit("M2" + next(m2), "d2", "r"))
            devices.append(Tap("vss", False))
        row(devices)


def spread(groups, slots):
    """Orders unit names so that each group's units are spread evenly over the slots."""
    wanted = []
    for name, count in groups:
        for k in range(count):
            wanted.append(((k + 0.5) * slots / count, name))
    wanted.sort()
    return [name for _, name in wanted]


def pmos_mirror_array():
    """Every 1u/10u mirror unit in one array, each branch spread across it, dummies at the ends."""
    branches = [("p1a", 5), ("p2a", 5), ("p3a", 5), ("q1a", 5), ("q4a", 5), ("q3a", 4),
                ("q2a", 3), ("ps", 1)]
    order = spread(branches, 36)
    order += ["vdd"] * (36 - len(order))
    order = order[:18] + order[33:] + order[18:33]
    for r in range(4):
        units = order[r * 9:(r + 1) * 9]
        devices = [Tap("vdd", True), Mos("dummy", "pmos", 1, 10, "vdd", "vdd", "vdd")]
        for index, net in enumerate(units):
            if index % 2 == 0:
                devices.append(Tap("vdd", True))
            if net == "vdd":
                devices.append(Mos("dummy", "pmos", 1, 10, "vdd", "vdd", "vdd"))
            else:
                devices.append(Mos("unit", "pmos", 1, 10, net, "vpg", "vddc"))
        devices += [Tap("vdd", True), Mos("dummy", "pmos", 1, 10, "vdd", "vdd", "vdd"),
                    Tap("vdd", True)]
        row(devices)


# CAPACITOR ARRAYS
def cap_array(size, columns, rows, nets, x0, y0, track_nets):
    """cap_cmim units at one pitch. Each unit drops its top plate through a tab at its right
    and its bottom plate at its left to the Metal3 tracks that run under its row."""
    unit = pcell("cmim", w=um(size), l=um(size))
    inset = min(polygon.bounding_box()[0][1] for polygon in unit.polygons
                if (polygon.layer, polygon.datatype) == TOPMETAL1)
    pitch_x = size + 4.0
    pitch_y = size + 2.0
    for r in range(rows):
        y = y0 + r * pitch_y
        track_y = {net: y + 1.7 + k * TRACK_PITCH for k, net in enumerate(track_nets)}
        right = {}
        for c in range(columns):
            x = x0 + c * pitch_x
            net = nets[r][c]
            place(unit, x, y)
            rect(TOPMETAL1, x + size - 1.0, y + inset, x + size + 1.7 + 0.82, y + inset + 1.64)
            via("Metal4", "TopMetal1", x + size + 1.7, y + 1.17)
            via("Metal4", "Metal5", x - 0.3, y + 1.17)
            for stub_x, stub_net in ((x + size + 1.7, net), (x - 0.3, "vss")):
                ty = track_y[stub_net]
                rect(METAL4, stub_x - WIRE / 2, y + 1.07, stub_x + WIRE / 2, ty + 0.1)
                via("Metal3", "Metal4", stub_x, ty)
                right[stub_net] = max(right.get(stub_net, x0), stub_x)
        for net, ty in track_y.items():
            if net in right:
                tracks.setdefault(net, []).append((ty, right[net]))
    return y0 + rows * pitch_y


# SPINES
def spines(nets, x_right):
    """One Metal4 spine for each net at the left edge; each track runs left to its spine."""
    top_y = row_bottom[0]
    for index, net in enumerate(nets):
        x = x_right - (len(nets) - index) * SPINE_PITCH
        levels = [y for y, _ in tracks[net]]
        low, high = min(levels), max(levels)
        high = max(high, top_y) if net in PORTS else max(high, low + 1.0)
        rect(METAL4, x - WIRE / 2, low - 0.1, x + WIRE / 2, high + 0.1)
        for y, right in tracks[net]:
            rect(METAL3, x - 0.145, y - WIRE / 2, right + 0.145, y + WIRE / 2)
            via("Metal3", "Metal4", x, y)
        if net in PORTS:
            rect(METAL4_PIN, x - WIRE / 2, top_y - 0.5, x + WIRE / 2, top_y)
            top.add(gdstk.Label(net, (x, top_y - 0.25), layer=METAL4_PIN[0],
                                texttype=METAL4_PIN[1]))


PORTS = ["vdd", "vss", "pd", "pdb", "phr1", "phr2", "iptat_int", "iptat_vco", "ibias_int",
         "ibias_vco"]


def main():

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
         Mos("XSR", "nmosHV", 8, 0.45, "cs2", "phr1", "r"),
         Mos("XSG", "nmosHV", 8, 0.45, "cs2", "phr2", "vss"),
         Mos("XMR", "nmosHV", 3, 1, "s", "r", "vss"),
         Tap("vss", False),
         Mos("XKG", "nmosHV", 0.5, 0.45, "g", "pd", "vss"),
         Mos("XKA", "nmosHV", 0.5, 0.45, "a1", "pd", "vss"),
         Mos("XKB", "nmosHV", 0.5, 0.45, "vbc", "pd", "vss"),
         Mos("XKS", "nmosHV", 0.5, 0.45, "s", "pd", "vss"),
         Tap("vss", False)],
        first=["cs2", "vss"])
    row_bottom[0] += 1.5

    row([Tap("vdd", True),
         Mos("XMH", "pmosHV", 4, 0.45, "vddc", "pd", "vdd"),
         Mos("XMS1", "pmosHV", 0.5, 2, "a1", "s", "vddc"),
         Mos("XMS2", "pmosHV", 0.5, 2, "vbc2", "s", "vddc"),
         Mos("XKP", "pmosHV", 0.5, 0.45, "vpg", "pdb", "vdd"),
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

    # Cs2 and Cs in one 5 x 5 array of 7u units, Cs in the middle, dummies in the two corner units
    # left over and a ring of dummies around
    grid = []
    for r in range(7):
        line = []
        for c in range(7):
            if r in (0, 6) or c in (0, 6) or (r, c) in ((1, 1), (5, 5)):
                line.append("vss")
            elif (r, c) == (3, 3):
                line.append("s")
            else:
                line.append("cs2")
        grid.append(line)
    y = cap_array(7, 7, 7, grid, 2.0, row_bottom[0] + 3.0, ["cs2", "vss", "s"])
    y = cap_array(22.14, 3, 2, [["r"] * 3] * 2, 2.0, y + 2.0, ["vss", "r"])
    row_bottom[0] = y + 1.0

    # The two clocks side by side and far from cs2, so that each couples to it alike; cs2 between
    # the vdd and vss spines and under its own tracks next to vss only. A few fF from cs2 to phr1
    # or a1 take a fixed charge each cycle, which steepened the code against temperature, and
    # unequal coupling to phr1 and phr2 made that charge follow the supply.
    order = ["phr1", "phr2", "pd", "pdb", "ibias_int", "ibias_vco", "iptat_int", "iptat_vco",
             "vdd", "cs2", "vss", "vddc"]
    spines(order + sorted(net for net in tracks if net not in order), -0.5)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    lib.write_gds(GDS)
    print(GDS)


if __name__ == "__main__":
    sys.exit(main())
