#!/usr/bin/env python3
# ============================================================================
# ring_core.py                Ring core with bands, drawn with klayout.db
# ============================================================================
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers and rules (nm)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "urpm": (79, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
LABEL_PURPOSE = 5

SD      = 290     # source or drain with one contact column
CUT     = 170     # licon and mcon
LICON_P = 340
MCON_P  = 360
ENDCAP  = 130
IMPLANT = 125
WELL    = 180
PAD_X   = 270     # poly around a gate contact
PAD_Y   = 330
STRAP   = 260     # met1 over a contact column, wide enough for a via1
TRACK   = 260     # met2 under a via1

# Implants and wells are merged at the end, with gaps below their spacing closed.
CLOSED = {"nsdm": 380, "psdm": 380, "nwell": 1270, "lvtn": 380, "urpm": 840}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.regions = {key: db.Region() for key in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, x, y))

    def finish(self):
        # Growing and shrinking joins no diagonal neighbours, so npc is boxed by groups.
        self.regions["npc"] = grouped(self.regions["npc"], 280)
        for layer, region in self.regions.items():
            region = region.merged()
            if layer in CLOSED:
                gap = CLOSED[layer] // 2 + 5
                region = region.sized(gap, gap, 5).sized(-gap, -gap, 5)
            self.cell.shapes(self.index[layer]).insert(region)
        self.cell.shapes(self.index["boundary"]).insert(self.cell.bbox())


def grouped(region, space):
    """Boxes closer than space to one another replaced by the box around them."""
    boxes = [polygon.bbox() for polygon in region.merged().each()]
    joined = True
    while joined:
        joined = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                if boxes[i].enlarged(space, space).overlaps(boxes[j]):
                    boxes[i] = boxes[i] + boxes[j]
                    del boxes[j]
                    joined = True
                    break
            if joined:
                break
    return db.Region(boxes)


def cuts(low, high, size, pitch, margin):
    """Centres of as many cuts of a size and pitch as fit between low and high with a margin."""
    count = max(1, (high - low - 2 * margin - size) // pitch + 1)
    start = (low + high) // 2 - (count - 1) * pitch // 2
    start -= start % 5
    return [start + n * pitch for n in range(count)]


# ----------------------------------------------------------------------------
# Contacts and vias
# ----------------------------------------------------------------------------
def column(d, x, y1, y2, met1=True):
    """Contact column over diffusion or tap between y1 and y2. Returns the met1's ends, or the li's."""
    ys = cuts(min(y1, y2), max(y1, y2), CUT, LICON_P, 60)
    for y in ys:
        d.centred("licon", x, y, CUT, CUT)
    low, high = ys[0] - CUT // 2 - 80, ys[-1] + CUT // 2 + 80
    d.box("li", x - CUT // 2, low, x + CUT // 2, high)
    if not met1:
        return low, high
    ms = cuts(low, high, CUT, MCON_P, 0)
    for y in ms:
        d.centred("mcon", x, y, CUT, CUT)
    bottom, top = ms[0] - CUT // 2 - 60, ms[-1] + CUT // 2 + 60
    if top - bottom < 370:
        middle = (top + bottom) // 2
        bottom, top = middle - 185, middle + 185
    d.box("met1", x - STRAP // 2, bottom, x + STRAP // 2, top)
    return bottom, top


def gate_contact(d, x, y, met1=False):
    """Poly pad with licon and li; with met1, an mcon and a met1 pad as well."""
    d.centred("poly", x, y, PAD_X, PAD_Y)
    d.centred("licon", x, y, CUT, CUT)
    d.centred("npc", x, y, CUT + 200, CUT + 200)
    d.centred("li", x, y, CUT, PAD_Y + 20)
    if met1:
        mcon(d, x, y)


def mcon(d, x, y, pad=290):
    d.centred("mcon", x, y, CUT, CUT)
    if pad:
        d.centred("met1", x, y, pad, pad)


def via1(d, x, y, across=260, along=320):
    """Via1 with pads on both metals, 0.085 um enclosure along y and 0.055 across."""
    d.centred("via1", x, y, 150, 150)
    d.centred("met1", x, y, across, along)
    d.centred("met2", x, y, across, along)


def via2(d, x, y, across=280, along=370):
    d.centred("via2", x, y, 200, 200)
    d.centred("met2", x, y, across, along)
    d.centred("met3", x, y, 500, 500)


def via3(d, x, y):
    d.centred("via3", x, y, 200, 200)
    d.centred("met3", x, y, 500, 500)
    d.centred("met4", x, y, 500, 500)


def via2_field(d, x1, x2, y1, y2):
    for x in cuts(min(x1, x2), max(x1, x2), 200, 400, 100):
        for y in cuts(min(y1, y2), max(y1, y2), 200, 400, 100):
            d.centred("via2", x, y, 200, 200)


def strap(d, x, y1, y2):
    d.box("met1", x - STRAP // 2, min(y1, y2), x + STRAP // 2, max(y1, y2))


def tap_strip(d, x1, x2, y1, y2, kind):
    """Substrate (p) or well (n) tap with a row of licons and an li strip."""
    y1, y2 = min(y1, y2), max(y1, y2)
    d.box("tap", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    y = (y1 + y2) // 2
    for x in cuts(x1, x2, CUT, LICON_P, 120):
        d.centred("licon", x, y, CUT, CUT)
    d.box("li", x1, y - CUT // 2, x2, y + CUT // 2)
    return y


# ----------------------------------------------------------------------------
# Transistor chain
# ----------------------------------------------------------------------------
class Chain:
    """Transistors in one strip of diffusion, gates vertical, neighbours sharing a source or drain.

    The strip is aligned on its edge at y = edge and grows by side (+1 up, -1 down). Each gate's
    poly ends ENDCAP beyond its far edge and `near` beyond the aligned edge."""

    def __init__(self, d, x, edge, side, kind, gates, lvt=False, near=ENDCAP, regions=None):
        self.d, self.edge, self.side = d, edge, side
        self.widths = [w for w, _ in gates]
        self.lengths = [l for _, l in gates]
        count = len(gates)
        sizes = regions or Chain.sizes(gates)
        self.regions, self.gates, self.heights = [], [], []
        position = x
        for n in range(count + 1):
            left = self.widths[n - 1] if n > 0 else self.widths[0]
            right = self.widths[n] if n < count else self.widths[-1]
            # A region between gates of unequal width steps 0.08 um from the narrower gate, so
            # the wider gate keeps 0.26 um of diffusion beyond it and the narrower gate's endcap
            # stays clear of the wider diffusion.
            split = sizes[n] // 2 if left == right else (sizes[n] - 80 if left > right else 80)
            d.box("diff", position, edge, position + split, edge + side * left)
            d.box("diff", position + split, edge, position + sizes[n], edge + side * right)
            self.regions.append(position + sizes[n] // 2 - (sizes[n] // 2) % 5)
            self.heights.append(min(left, right))
            position += sizes[n]
            if n < count:
                width, length = gates[n]
                d.box("diff", position, edge, position + length, edge + side * width)
                d.box("poly", position, edge - side * near, position + length, edge + side * (width + ENDCAP))
                self.gates.append(position + length // 2)
                position += length
        depth = max(self.widths)
        implant = "nsdm" if kind == "n" else "psdm"
        d.box(implant, x - IMPLANT, edge - side * IMPLANT, position + IMPLANT, edge + side * (depth + IMPLANT))
        if kind == "p":
            d.box("nwell", x - WELL, edge - side * WELL, position + WELL, edge + side * (depth + WELL))
        if lvt:
            d.box("lvtn", x + sizes[0] - 180, edge - side * 180, position - sizes[-1] + 180,
                  edge + side * (depth + 180))

    @staticmethod
    def sizes(gates):
        widths = [w for w, _ in gates]
        inner = [SD if a == b else SD + 50 for a, b in zip(widths, widths[1:])]
        return [SD] + inner + [SD]

    @staticmethod
    def centres(x, gates, regions=None):
        """Region centres of a chain at x, without drawing it."""
        sizes, centres = regions or Chain.sizes(gates), []
        for n, size in enumerate(sizes):
            centres.append(x + size // 2 - (size // 2) % 5)
            x += size + (gates[n][1] if n < len(gates) else 0)
        return centres

    def y(self, depth):
        return self.edge + self.side * depth

    def contact(self, n, met1=True):
        """Contact column over region n, inside its narrower half. Returns the met1 ends."""
        return column(self.d, self.regions[n], self.y(60), self.y(self.heights[n] - 60), met1)

    def extend(self, n, y):
        """Gate n's poly continued from the aligned edge to y."""
        half = self.lengths[n] // 2
        self.d.box("poly", self.gates[n] - half, self.edge, self.gates[n] + self.lengths[n] - half, y)


# ----------------------------------------------------------------------------
# Floorplan (nm)
# ----------------------------------------------------------------------------
# Every node track is two column pitches long, which reaches from the node's drain column to the
# column of the stage that it drives, the wrap from stage 3 to stage 0 included. A quiet vss track
# lies between every two node tracks and beyond the outer ones, so that every node track has the
# same two neighbours. The capacitors of p<s> stand above its column and those of p<s+4> below.
PITCH    = 10400
LATCH_Y  = (400, 960)
TRACK_Y  = 1560
TRACK_P  = 1000
SHIELD   = 140
PMOS_Y   = 9500
NTAP     = (21100, 21440)
VDD_RAIL = (20900, 22000)
PTAP     = (-6340, -6000)
VSN_RAIL = (-7500, -6000)
TOP      = 22000          # tile base above the vdd rail
BOTTOM   = -7500          # tile base below the vsn rail

# The outer columns hold stages 0 and 2. Each quarter period then spans one outer and one inner
# stage, so a load that the outer columns carry moves no output phase, and no stage drives a
# stage more than two columns away.
COLUMNS     = {0: 0, 1: 1, 3: 2, 2: 3}
STRAP_MATCH = 4000        # strap of p<s+4> beyond its pmos contact

NMOS = [(5600, 150), (4500, 150), (4500, 150), (5600, 150)]
PMOS = [(11200, 150), (5600, 150), (5600, 150), (11200, 150)]

# Switch chain of one node: vss sw0 pk sw1 vss sw2 pk sw3 vss, the ties in pairs on pk.
SWITCHES = [(1260, 150), (840, 150), (840, 150), (2100, 150), (2520, 150), (840, 150), (840, 150), (3360, 150)]
SWITCH_GATES = ["bandb0", "band0", "band1", "bandb1", "bandb2", "band2", "band3", "bandb3"]
BAND_LINES = ["band0", "band1", "band2", "band3", "bandb0", "bandb1", "bandb2", "bandb3"]

# Band capacitors, w along x and l along y as in the schematic.
CAPS    = [(2100, 4350), (4350, 4350), (4350, 8850), (8850, 8850)]
CAP_GAP = 1850            # a plate's tab keeps its met3 1.34 um from the next capm
TAB     = 500

# offsets from a tile's chain edge toward its capacitors
CHAIN_EDGE = 4860
RISER_VIA  = 250
LINE_0     = 900
LINE_P     = 500
STACK      = 5080
CAP_0      = 6730

NODE_X   = Chain.centres(0, NMOS)[1]          # drain of p<s> in its column
SWITCH_X = Chain.centres(0, SWITCHES)          # regions of a switch chain
TOP_X    = NODE_X - SWITCH_X[2]                # top tile's chain, its first pk on p<s>
BOTTOM_X = Chain.centres(0, NMOS)[3] - SWITCH_X[2]
WEST     = 0                                   # left edge of the first column
EAST     = 3 * PITCH                           # left edge of the last column


def column_x(stage):
    return COLUMNS[stage % 4] * PITCH


def track_y(node):
    return TRACK_Y + TRACK_P * (node % 8)


def track_x(node):
    """Ends of a node's track, from the first of the three columns that it spans."""
    first = min(COLUMNS[node % 4], COLUMNS[(node + 1) % 4], 1)
    return first * PITCH - 460, (first + 2) * PITCH + 2610


def band_y(side, line):
    base = TOP if side > 0 else BOTTOM
    return base + side * (CHAIN_EDGE + LINE_0 + LINE_P * line)


TRACK_L  = WEST - 460
TRACK_R  = EAST + 2610

# edge blocks
VSS_WEST      = (-14400, -13600)   # vss spine, met3
RESISTOR_W    = 2000
VT_FINGER     = (4500, 350)        # xsvt finger, w and l
VT_RESISTOR_X = -9000              # degeneration strip of xsvt
VT_RESISTOR_W = 8000
VT_RESISTOR_L = 600
VT_RESISTORS  = 5
VSN_SPINE     = (-3000, -2200)     # vsn spine, met3
VSS_EAST      = (34300, 34900)     # vss spine of the band inverters and vss tracks, met2
VDD_EAST      = (35200, 35800)     # vdd spine of the band inverters, met2
INVERTER      = 36500
INVERTER_Y    = -3000
INVERTER_P    = 5000
BUS           = 38100
BUS_P         = 620


def bus_x(line):
    return BUS + BUS_P * line


# ----------------------------------------------------------------------------
# Ring stages
# ----------------------------------------------------------------------------
def stage(d, s):
    """Inverters and latches of p<s> and p<s+4>."""
    x = column_x(s)
    nmos = Chain(d, x, 0, -1, "n", NMOS, near=0)
    pmos = Chain(d, x, PMOS_Y, 1, "p", PMOS, near=0)
    for n in range(4):
        nmos.extend(n, PMOS_Y)
    lower = [nmos.contact(n) for n in range(5)]
    upper = [pmos.contact(n) for n in range(5)]
    a, b = nmos.regions[1], nmos.regions[3]

    # sources to the rails
    for n in (0, 2, 4):
        r = nmos.regions[n]
        d.box("met1", r - STRAP // 2, VSN_RAIL[0] + 100, r + STRAP // 2, lower[n][1])
        via1(d, r, VSN_RAIL[0] + 400)
        via1(d, r, VSN_RAIL[1] - 400)
        r = pmos.regions[n]
        d.box("met1", r - STRAP // 2, upper[n][0], r + STRAP // 2, VDD_RAIL[1] - 100)
        mcon(d, r, (NTAP[0] + NTAP[1]) // 2, pad=0)
        via1(d, r, sum(VDD_RAIL) // 2)

    # drain straps, each on to its own node's switch chain
    # The strap of p<s+4> runs on beyond its pmos contact, because the strap of p<s> passes the pmos
    # source straps there on its way up and the two nodes would otherwise differ by about 0.8 fF.
    d.box("met1", a - STRAP // 2, lower[1][0], a + STRAP // 2, TOP + CHAIN_EDGE - 210)
    d.box("met1", b - STRAP // 2, BOTTOM - CHAIN_EDGE + 210, b + STRAP // 2, upper[3][1] + STRAP_MATCH)
    via1(d, a, track_y(s))
    via1(d, b, track_y(s + 4))

    # latch gates
    g = nmos.gates
    gate_contact(d, g[1], LATCH_Y[0])
    d.box("li", g[1] - 165, LATCH_Y[0] - 165, b + 85, LATCH_Y[0] + 165)
    mcon(d, b, LATCH_Y[0], pad=0)
    gate_contact(d, g[2], LATCH_Y[1])
    d.box("li", a - 85, LATCH_Y[1] - 165, g[2] + 165, LATCH_Y[1] + 165)
    mcon(d, a, LATCH_Y[1], pad=0)

    # inverter inputs from the tracks
    for gate, node, land in ((g[0], s + 3, g[0] - 565), (g[3], s + 7, g[3] + 565)):
        y = track_y(node)
        gate_contact(d, gate, y)
        d.box("li", min(land - 85, gate - 165), y - 165, max(land + 85, gate + 165), y + 165)
        mcon(d, land, y, pad=0)
        via1(d, land, y, across=320, along=320)


# ----------------------------------------------------------------------------
# Band switches and capacitors
# ----------------------------------------------------------------------------
def tile(d, x, side):
    """Switches, ties and band capacitors of one node; x is the switch chain's left end."""
    base = TOP if side > 0 else BOTTOM
    edge = base + side * CHAIN_EDGE
    chain = Chain(d, x, edge, -side, "n", SWITCHES)
    r = chain.regions

    def up(offset):
        return edge + side * offset

    # gates to their band lines
    for n, net in enumerate(SWITCH_GATES):
        y = up(LINE_0 + LINE_P * BAND_LINES.index(net))
        chain.extend(n, y)
        gate_contact(d, chain.gates[n], y)
        mcon(d, chain.gates[n], y, pad=0)

    # vss to the tap and the vss line; the ties' ring node contacts joined in li
    vss_y = base + side * 500
    for n in (0, 4, 8):
        chain.contact(n)
        d.box("met1", r[n] - STRAP // 2, vss_y, r[n] + STRAP // 2, chain.y(chain.heights[n] // 2))
        mcon(d, r[n], vss_y, pad=0)
        via1(d, r[n], vss_y)
    bar = base + side * 1085
    for n in (2, 6):
        chain.contact(n, met1=(n == 2))
        d.box("li", r[n] - 85, bar, r[n] + 85, chain.y(chain.heights[n] // 2))
    d.box("li", r[2] - 85, bar - 85, r[6] + 85, bar + 85)

    # risers: switch drains to their plates, the ring node to its stack
    for n in (1, 2, 3, 5, 7):
        if n != 2:
            chain.contact(n)
        d.box("met1", r[n] - STRAP // 2, chain.y(chain.heights[n] // 2), r[n] + STRAP // 2, up(RISER_VIA))
        via1(d, r[n], up(RISER_VIA))
    stack = up(STACK)
    d.box("met2", r[2] - 130, up(RISER_VIA), r[2] + 130, stack)
    via2(d, r[2], stack)
    via3(d, r[2], stack)

    # capacitors: met3 plate with a tab toward the chain, met4 top plate over a via3 array
    near = CAP_0
    for bit, (width, height) in enumerate(CAPS):
        far = near + height
        d.box("capm", x, up(near), x + width, up(far))
        d.box("met3", x - 140, up(near - TAB), x + width + 140, up(far + 140))
        d.box("met4", x, up(near), x + width, up(far))
        for vx in cuts(x, x + width, 200, 400, 140):
            for vy in cuts(min(up(near), up(far)), max(up(near), up(far)), 200, 400, 140):
                d.centred("via3", vx, vy, 200, 200)
        riser = r[(1, 3, 5, 7)[bit]]
        tab = up(near - 250)
        d.box("met2", riser - 130, up(RISER_VIA), riser + 130, tab)
        via2(d, riser, tab)
        near = far + CAP_GAP
    d.box("met4", r[2] - 250, stack, r[2] + 250, up(near - CAP_GAP - CAPS[-1][1]))


def core(d):
    for s in range(4):
        stage(d, s)
        tile(d, column_x(s) + TOP_X, 1)
        tile(d, column_x(s) + BOTTOM_X, -1)

    # node tracks and the vss tracks between them, joined to the east vss spine
    for k in range(8):
        y = track_y(k)
        left, right = track_x(k)
        d.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)
        d.label("met2", f"p{k}", right - 200, y)
    for k in range(9):
        y = track_y(0) + TRACK_P * k - TRACK_P // 2
        d.box("met2", TRACK_L - 300, y - SHIELD // 2, VSS_EAST[1], y + SHIELD // 2)

    # well, taps and rails
    d.box("nwell", TRACK_L, PMOS_Y - WELL, TRACK_R, NTAP[1] + WELL)
    tap_strip(d, TRACK_L + 200, TRACK_R - 200, *NTAP, "n")
    tap_strip(d, TRACK_L, TRACK_R + 2000, *PTAP, "p")
    d.box("met2", -13000, VDD_RAIL[0], VDD_EAST[1], VDD_RAIL[1])
    d.box("met2", -11600, VSN_RAIL[0], TRACK_R, VSN_RAIL[1])
    d.label("met2", "vdd", TRACK_R, (VDD_RAIL[0] + VDD_RAIL[1]) // 2)

    # the core's substrate tap joins the bottom tiles' vss straps
    for s in range(4):
        for n in (0, 4, 8):
            x = column_x(s) + BOTTOM_X + SWITCH_X[n]
            d.box("met1", x - STRAP // 2, BOTTOM - 500, x + STRAP // 2, sum(PTAP) // 2 + 145)
            mcon(d, x, sum(PTAP) // 2, pad=0)

    # tile taps and vss lines
    for side, offset in ((1, TOP_X), (-1, BOTTOM_X)):
        base = TOP if side > 0 else BOTTOM
        left, right = WEST + offset - 300, EAST + offset + SWITCH_X[-1] + 445
        tap_strip(d, left, right, base + side * 330, base + side * 670, "p")
        d.box("met2", VSS_WEST[0], base + side * 150, VSS_EAST[1], base + side * 850)
        d.box("met3", VSS_WEST[0], base + side * 150, VSS_WEST[1], base + side * 850)
        via2_field(d, VSS_WEST[0], VSS_WEST[1], base + side * 150, base + side * 850)
    d.label("met2", "vss", VSS_EAST[0], TOP + 500)


def band_lines(d):
    """Band lines of both tile rows, on to the bus; band1 to band3 reach the vi switch too."""
    for side in (1, -1):
        for line, net in enumerate(BAND_LINES):
            y = band_y(side, line)
            left = -5100 if side > 0 and net in ("band1", "band2", "band3") else WEST + TOP_X - 200
            d.box("met1", left, y - 130, bus_x(line) + 160, y + 130)
            d.centred("via1", bus_x(line), y, 150, 150)
    for line, net in enumerate(BAND_LINES):
        x = bus_x(line)
        d.box("met2", x - 160, band_y(-1, line) - 200, x + 160, band_y(1, line) + 200)
        if net.startswith("band") and not net.startswith("bandb"):
            d.label("met2", net, x, (band_y(-1, line) + band_y(1, line)) // 2)


# ----------------------------------------------------------------------------
# Starving devices, west of the core
# ----------------------------------------------------------------------------
def resistor(d, cx, cy):
    """res_xhigh_po, RESISTOR_W wide, body 6.15 um long, ends at cy - 4.125 um and cy + 4.125 um."""
    half = RESISTOR_W // 2
    d.box("poly", cx - half, cy - 5155, cx + half, cy + 5155)
    d.box("polyres", cx - half, cy - 3075, cx + half, cy + 3075)
    d.box("urpm", cx - half - 200, cy - 5355, cx + half + 200, cy + 5355)
    d.box("psdm", cx - half - 200, cy - 5355, cx + half + 200, cy + 5355)
    d.box("npc", cx - half - 95, cy - 5250, cx + half + 95, cy + 5250)
    for side in (1, -1):
        for x in range(355, half - 300, 710):
            for sign in (1, -1):
                d.box("licon", cx + sign * x - 95, cy + side * 3075, cx + sign * x + 95, cy + side * 5075)
        d.box("li", cx - half, cy + side * 2995, cx + half, cy + side * 5155)
        for x in cuts(cx - half, cx + half, CUT, MCON_P, 150):
            for y in cuts(min(cy + side * 3075, cy + side * 5075), max(cy + side * 3075, cy + side * 5075), CUT, MCON_P, 0):
                d.centred("mcon", x, y, CUT, CUT)
        d.box("met1", cx - half + 20, cy + side * 3050, cx + half - 20, cy + side * 5095)


def resistor_strip(d, cx, y0, width, body, count):
    """count res_xhigh_po bodies in one poly strip from y0 up, width wide and body long, with
    heads of 2.08 um at the ends and 4.4 um between bodies. Returns the y of each head's met1,
    from the bottom; the heads alternate between the two ends of the resistors."""
    half, head, inner = width // 2, 2080, 4400
    top = y0 + count * body + 2 * head + (count - 1) * inner
    d.box("poly", cx - half, y0, cx + half, top)
    d.box("urpm", cx - half - 200, y0 - 200, cx + half + 200, top + 200)
    d.box("psdm", cx - half - 200, y0 - 200, cx + half + 200, top + 200)
    d.box("npc", cx - half - 95, y0 - 95, cx + half + 95, top + 95)
    edges = []
    y = y0 + head
    for n in range(count):
        d.box("polyres", cx - half, y, cx + half, y + body)
        edges.append((y, y + body))
        y += body + inner
    spans = [(y0, edges[0][0])] + [(a[1], b[0]) for a, b in zip(edges, edges[1:])] + [(edges[-1][1], top)]
    centres = []
    for low, high in spans:
        for x in range(355, half - 300, 710):
            for sign in (1, -1):
                if high - low >= inner:
                    d.box("licon", cx + sign * x - 95, low, cx + sign * x + 95, low + 2000)
                    d.box("licon", cx + sign * x - 95, high - 2000, cx + sign * x + 95, high)
                else:
                    d.box("licon", cx + sign * x - 95, low + (high - low - 2000) // 2,
                          cx + sign * x + 95, low + (high - low + 2000) // 2)
        d.box("li", cx - half, low - (80 if low > y0 else 0), cx + half, high + (80 if high < top else 0))
        for x in cuts(cx - half, cx + half, CUT, MCON_P, 150):
            for yy in cuts(low + 80, high - 80, CUT, MCON_P, 0):
                d.centred("mcon", x, yy, CUT, CUT)
        d.box("met1", cx - half + 20, low + 25, cx + half - 20, high - 25)
        centres.append((low + high) // 2)
    return centres


def starving(d):
    # xsvi, three fingers above the vsn rail
    base = VSN_RAIL[1] + 400
    xsvi = Chain(d, -11400, base, 1, "n", [(12000, 2000)] * 3, lvt=True, regions=[500] * 4)
    top = base + 12000
    for n in (1, 3):
        low, high = xsvi.contact(n)
        strap(d, xsvi.regions[n], VSN_RAIL[0] + 100, high)
        via1(d, xsvi.regions[n], VSN_RAIL[0] + 400)
        via1(d, xsvi.regions[n], VSN_RAIL[1] - 400)
    vss_y = top + 1000
    for n in (0, 2):
        low, high = xsvi.contact(n)
        strap(d, xsvi.regions[n], low, vss_y)
        via1(d, xsvi.regions[n], vss_y)
    d.box("met2", VSS_WEST[0], vss_y - 300, -3400, vss_y + 300)
    d.box("met3", VSS_WEST[0], vss_y - 300, VSS_WEST[1], vss_y + 300)
    via2_field(d, VSS_WEST[0], VSS_WEST[1], vss_y - 300, vss_y + 300)
    d.box("poly", xsvi.gates[0] - 1000, top + 130, xsvi.gates[2] + 1000, top + 430)
    vi = xsvi.gates[0]
    vi_y = top + 330
    gate_contact(d, vi, vi_y, met1=True)
    d.label("met1", "vi", vi, vi_y)

    # xsvb and the band switches in its source, above
    base = vss_y + 600
    xsvb = Chain(d, -11400, base, 1, "n", [(8000, 2000)] * 2, lvt=True, regions=[500] * 3)
    xsb = Chain(d, -5100, base, 1, "n", [(6000, 150)] * 3)
    top = base + 8000
    bar = base - 300
    for chain, n in ((xsvb, 0), (xsvb, 2), (xsb, 0)):
        low, high = chain.contact(n, met1=False)
        d.box("li", chain.regions[n] - 85, bar, chain.regions[n] + 85, low + 10)
    d.box("li", xsvb.regions[0] - 85, bar - 85, xsb.regions[0] + 85, bar + 85)
    low, high = xsvb.contact(1)
    strap(d, xsvb.regions[1], low, top + 700)
    via1(d, xsvb.regions[1], top + 700)
    d.box("met2", xsvb.regions[1] - 200, top + 400, VSN_SPINE[1], top + 1000)
    via2_field(d, VSN_SPINE[0], VSN_SPINE[1], top + 400, top + 1000)
    low, high = xsb.contact(3)
    strap(d, xsb.regions[3], vss_y, high)
    via1(d, xsb.regions[3], vss_y)
    for n, gate in enumerate(xsvb.gates):
        xsvb.extend(n, top + 300)
        gate_contact(d, gate, top + 300)
    d.box("li", xsvb.gates[0] - 85, top + 200, xsvb.gates[1] + 85, top + 400)
    mcon(d, vi, top + 300, pad=0)
    strap(d, vi, vi_y, top + 445)

    # band bits 3, 2 and 1 from the band lines above
    xsb_top = base + 6000
    riser = band_y(1, 0) - 760
    for n, net in enumerate(("band3", "band2", "band1")):
        y = xsb_top + (400 if n != 1 else 900)
        xsb.extend(n, y)
        gate_contact(d, xsb.gates[n], y)
        mcon(d, xsb.gates[n], y, pad=0)
        strap(d, xsb.gates[n], y - 145, riser)
        via1(d, xsb.gates[n], riser)
        line = band_y(1, BAND_LINES.index(net))
        d.box("met2", xsb.gates[n] - 130, riser, xsb.gates[n] + 130, line)
        d.centred("via1", xsb.gates[n], line, 150, 150)
        d.centred("met2", xsb.gates[n], line, 260, 320)

    # vp device and decoupling above the top vss line
    base = TOP + 1300
    xsvp = Chain(d, -13300, base, 1, "n", [(8800, 500)], regions=[500] * 2)
    decap = Chain(d, -10200, base, 1, "n", [(8000, 4000)], regions=[500] * 2)
    top = base + 8800
    low, high = xsvp.contact(0)
    strap(d, xsvp.regions[0], TOP + 500, high)
    via1(d, xsvp.regions[0], TOP + 500)
    for chain, n in ((xsvp, 1), (decap, 0), (decap, 1)):
        low, high = chain.contact(n)
        strap(d, chain.regions[n], low, top + 700)
        via1(d, chain.regions[n], top + 700)
    d.box("met2", xsvp.regions[1] - 200, top + 400, VSN_SPINE[1], top + 1000)
    via2_field(d, VSN_SPINE[0], VSN_SPINE[1], top + 400, top + 1000)
    for chain, net in ((xsvp, "vp"), (decap, "vdd")):
        x = chain.gates[0]
        chain.extend(0, top + 300)
        gate_contact(d, x, top + 300, met1=True)
        if net == "vdd":
            strap(d, x, sum(VDD_RAIL) // 2, top + 300)
            via1(d, x, sum(VDD_RAIL) // 2)
        else:
            d.label("met1", "vp", x, top + 300)

    # xsvt, eight low-threshold fingers above, drains down to a vsn bar and sources up to a vts bar
    base = top + 2600
    xsvt = Chain(d, -13300, base, 1, "n", [VT_FINGER] * 8, lvt=True, regions=[500] * 9)
    top = base + VT_FINGER[0]
    vsn_y, tap_y, vts_y = base - 700, top + 900, top + 1500
    for n in range(9):
        low, high = xsvt.contact(n)
        if n % 2:
            strap(d, xsvt.regions[n], vsn_y, high)
            via1(d, xsvt.regions[n], vsn_y)
        else:
            strap(d, xsvt.regions[n], low, vts_y)
            via1(d, xsvt.regions[n], vts_y)
    d.box("met2", xsvt.regions[1] - 200, vsn_y - 300, VSN_SPINE[1], vsn_y + 300)
    via2_field(d, VSN_SPINE[0], VSN_SPINE[1], vsn_y - 300, vsn_y + 300)
    d.box("met2", xsvt.regions[0] - 200, vts_y - 300, xsvt.regions[8] + 200, vts_y + 300)
    d.box("poly", xsvt.gates[0] - 250, top + 130, xsvt.gates[7] + 250, top + 430)
    gate_contact(d, xsvt.gates[0], top + 330, met1=True)
    d.label("met1", "vt", xsvt.gates[0], top + 330)

    # The substrate tap between the gate bar and the vts bar keeps the chain within 15 um of a
    # tap (LU.2); its li runs west to the vss spine.
    tap_strip(d, xsvt.regions[0] - 200, xsvt.regions[8] + 200, tap_y - 170, tap_y + 170, "p")
    tap_x = (VSS_WEST[0] + VSS_WEST[1]) // 2
    d.box("li", tap_x - 85, tap_y - 85, xsvt.regions[0], tap_y + 85)
    mcon(d, tap_x, tap_y)
    via1(d, tap_x, tap_y)
    via2(d, tap_x, tap_y)

    # degeneration resistors from vts to vss, one poly strip above
    heads = resistor_strip(d, VT_RESISTOR_X, vts_y + 1100, VT_RESISTOR_W, VT_RESISTOR_L, VT_RESISTORS)
    west, east = VT_RESISTOR_X - VT_RESISTOR_W // 2 + 600, VT_RESISTOR_X + VT_RESISTOR_W // 2 - 600
    for n, y in enumerate(heads):
        via1(d, west if n % 2 == 0 else east, y)
    d.box("met2", west - 300, vts_y, west + 300, heads[-2])
    vss_y = heads[-1] + 2500
    d.box("met2", east - 300, heads[1], east + 300, vss_y)
    d.box("met2", VSS_WEST[0], vss_y - 300, east + 300, vss_y + 300)
    via2_field(d, VSS_WEST[0], VSS_WEST[1], vss_y - 300, vss_y + 300)
    spine_top = vsn_y + 300
    vss_top = vss_y + 300

    # resistor from vsn to vss, below the bottom vss line
    cx, cy = -7000, BOTTOM - 850 - 1150 - 5355
    resistor(d, cx, cy)
    d.box("met1", cx - 600, cy + 4000, cx + 600, BOTTOM - 350)
    for x in (cx - 330, cx, cx + 330):
        d.centred("via1", x, BOTTOM - 500, 150, 150)
    d.box("met2", cx - 600, BOTTOM - 700, cx + 600, BOTTOM - 300)
    for x in (cx - 330, cx, cx + 330):
        for y in (cy - 4400, cy - 4000):
            d.centred("via1", x, y, 150, 150)
    d.box("met2", cx - 600, cy - 4600, VSN_SPINE[1], cy - 3800)
    via2_field(d, VSN_SPINE[0], VSN_SPINE[1], cy - 4600, cy - 3800)

    # spines
    d.box("met3", VSN_SPINE[0], cy - 4600, VSN_SPINE[1], spine_top)
    via2_field(d, VSN_SPINE[0], VSN_SPINE[1], VSN_RAIL[0], VSN_RAIL[1])
    d.label("met3", "vsn", (VSN_SPINE[0] + VSN_SPINE[1]) // 2, 0)
    d.box("met3", VSS_WEST[0], BOTTOM - 850, VSS_WEST[1], vss_top)


# ----------------------------------------------------------------------------
# Band bit inverters, east of the core
# ----------------------------------------------------------------------------
def inverters(d):
    for bit in range(4):
        y = INVERTER_Y + INVERTER_P * bit
        nmos = Chain(d, INVERTER, y, 1, "n", [(840, 150)])
        pmos = Chain(d, INVERTER, y + 1840, 1, "p", [(1680, 150)])
        nmos.extend(0, y + 1840)
        nmos.extend(0, y - 400)
        gate = nmos.gates[0]
        source, drain = nmos.regions

        # input below the nmos, output across the gap
        gate_contact(d, gate, y - 400, met1=True)
        d.box("met1", gate - 145, y - 545, bus_x(bit) + 160, y - 255)
        via1(d, bus_x(bit), y - 400, across=320, along=290)
        low = nmos.contact(1)[0]
        high = pmos.contact(1)[1]
        strap(d, drain, low, high)
        d.box("met1", drain, y + 1210, bus_x(bit + 4) + 160, y + 1470)
        via1(d, bus_x(bit + 4), y + 1340, across=320, along=260)

        # supplies from the spines, well tap above
        nmos.contact(0)
        d.box("met1", VSS_EAST[0], y + 80, source + 130, y + 340)
        via1(d, (VSS_EAST[0] + VSS_EAST[1]) // 2, y + 210, across=320, along=260)
        pmos.contact(0)
        d.box("met1", VDD_EAST[0], y + 2500, source + 130, y + 2760)
        via1(d, (VDD_EAST[0] + VDD_EAST[1]) // 2, y + 2630, across=320, along=260)
        tap_strip(d, INVERTER - 100, INVERTER + 730, y + 3820, y + 4160, "n")
        d.box("nwell", INVERTER - 300, y + 1660, INVERTER + 930, y + 4340)
        d.box("li", source - 85, y + 3200, source + 85, y + 3990)
    last = INVERTER_Y + INVERTER_P * 3
    d.box("met2", VSS_EAST[0], BOTTOM - 850, VSS_EAST[1], last + 500)
    d.box("met2", VDD_EAST[0], INVERTER_Y + 2000, VDD_EAST[1], VDD_RAIL[1])


def draw():
    d = Drawing("ring_core")
    core(d)
    band_lines(d)
    starving(d)
    inverters(d)
    d.finish()
    return d


def plot(gds, png):
    """The drawn cell in the kit's layer colours, small enough to keep in doc/."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 500, 800)


def main():
    parser = argparse.ArgumentParser(description="Draw the ring core.")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--plot", type=Path)
    options = parser.parse_args()
    d = draw()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(options.out))
    if options.plot:
        plot(options.out, options.plot)


if __name__ == "__main__":
    main()
