#!/usr/bin/env python3
# ============================================================================
# bias_tree.py   Drawn current tree with its common-centroid unit array
# ============================================================================
"""Draw the cell bias_tree in gdstk and write it as GDS.

Every length is in nanometres on the 5 nm grid.
"""

import argparse
from collections import defaultdict
from pathlib import Path

import gdstk

from drawing import CUT, END, SD, Drawing

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

UNIT_W    = 2000
UNIT_L    = 20000
CASCODE_W = 10000       # xcr is four such strips
CASCODE_L = 2000
SWITCH_W  = 1000        # bandwidth switches and pass gate
SWITCH_L  = 1000
OFF_W     = 420         # power-down devices and inverter
OFF_L     = 8000
INV_L     = 1000
DIODE_W   = 1000        # xpc
DIODE_L   = 20000
GEN_W     = 4000        # PCAS generator
GEN_L     = 8000

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# Four columns of horizontal strips, the top row first.  R and H are the
# units of xmr and xmrh, Q and X those of xmrq and xmrb, 1 to 4 the feeds,
# B the buffer feed and F the cascode-bias feed.  Every unit's source is on
# the left and its drain on the right.  The pattern is symmetric about the
# array's centre: the unit in column c and row r has the same leg as the one
# in column 3 - c and row 18 - r, so every leg shares one centroid.  The
# feeds, the buffer feed and the BW = 10 reference (R and H) also keep two
# units in each column, mirrored about the middle row, and the four feeds'
# rows lie equally far from it on average.

PATTERN = [
    "QQXX",
    "2112",
    "4334",
    "BHRB",
    "HBBR",
    "3443",
    "XQQX",
    "QXXQ",
    "1221",
    "FFFF",
    "1221",
    "QXXQ",
    "XQQX",
    "3443",
    "RBBH",
    "BRHB",
    "4334",
    "2112",
    "XXQQ",
]
NETS = {"R": "AR", "H": "RH", "Q": "RQ", "X": "RB", "1": "A1", "2": "A2", "3": "A3", "4": "A4",
        "B": "AB", "F": "NF"}

STRIP         = 2 * END + UNIT_L
STRIP_PITCH   = 2900    # leaves room for a gate contact beside each dummy
COLUMN_PITCH  = 26400
ARRAY_X       = 3000
ARRAY_Y       = 32500   # bottom dummy
CHANNEL       = 21200   # first drain line, from a column's left edge
LINE_PITCH    = 500

# drain lines in each column's channel, and buses below the array from the
# bottom up
LINES = ["AR", "RH", "RQ", "RB", "A1", "A2", "A3", "A4", "AB", "NF"]
BUSES = ["NF", "AB", "A4", "A3", "A2", "A1", "RB", "RQ", "RH", "AR", "G"]
BUS_Y         = 26400
BUS_PITCH     = 500

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Bottom to top: the VSS rail, the n row (power-down pull-downs, PCAS
# generator, pass and inverter nfets), thirteen met2 tracks, the n-well with
# the small pfets and a VDD tap rail under the reference cascodes, the
# cascode row with the BW switches at its left end, the drain buses, the
# unit array and the VDD rail.

CELL_W        = 112000
VSS_Y         = 400
N_ROW_Y       = 1000
TRACK_Y       = 11000
TRACK_PITCH   = 600
JOG_Y         = 19000   # met2 drops from the buses turn to met1 here
NWELL_Y       = 19200
P_ROW_Y       = 20200
RAIL_Y        = 22000   # VDD tap rail under the cascodes
RAIL_X        = 64500   # start of its met1
CASCODE_X     = 12000
CASCODE_Y     = 22800
CASCODE_PITCH = 10600
SWITCH_Y      = 23700
VDD_Y         = ARRAY_Y + 21 * STRIP_PITCH + 1000
CELL_H        = VDD_Y + 500
BUS_X         = (1300, 110200)
NF_DROP       = 1500
G_DROP        = 110000
VDD_DROP      = 111000

TRACKS = ["IREF", "IB1", "IB2", "IB3", "IB4", "IBUF", "NF", "PCAS", "PD", "PDB", "G", "BW0", "BW1"]

#            source  drain
CASCODES = [("A1",   "IB1"),
            ("A2",   "IB2"),
            ("A3",   "IB3"),
            ("A4",   "IB4"),
            ("AB",   "IBUF"),
            ("AR",   "G"),
            ("AR",   "G"),
            ("AR",   "G"),
            ("AR",   "G")]

PORTS = ["IREF", "IB1", "IB2", "IB3", "IB4", "IBUF", "PCAS", "PD", "BW0", "BW1"]


def column_x(c):
    return ARRAY_X + c * COLUMN_PITCH


def strip_y(s):
    return ARRAY_Y + s * STRIP_PITCH


def line_x(c, net):
    return column_x(c) + CHANNEL + LINE_PITCH * LINES.index(net)


def bus_y(net):
    return BUS_Y + BUS_PITCH * BUSES.index(net)


def track_y(net):
    return TRACK_Y + TRACK_PITCH * TRACKS.index(net)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

class Tracks:
    """met1 drops onto the met2 tracks, which are drawn last across their drops."""

    def __init__(self, d):
        self.d = d
        self.reach = defaultdict(list)

    def drop(self, x, y, net):
        self.d.vline(x, y, track_y(net))
        self.d.via(x, track_y(net))
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            self.d.hline(track_y(net), min(xs), max(xs))
            if net in PORTS:
                self.d.label("met2", net, (min(xs) + max(xs)) // 2, track_y(net))


def riser(d, x, y, net):
    """met2 from a met1 contact at y up to the drain bus of net."""
    d.via(x, y)
    d.vline(x, y, bus_y(net), "met2")
    d.via(x, bus_y(net))


def free_x(x0, x1, taken):
    """First x in a strip for a riser, clear of every channel's drain lines."""
    bands = [(line_x(c, LINES[0]) - 450, line_x(c, LINES[-1]) + 450) for c in range(4)]
    for x in range(x0 + 500, x1 - 300, 100):
        if all(not low - 150 < x < high + 150 for low, high in bands) and all(abs(x - t) >= 700 for t in taken):
            return x
    raise ValueError(f"no free riser between {x0} and {x1}")


# ----------------------------------------------------------------------------
# Unit columns
# ----------------------------------------------------------------------------
# Each column is 19 units under one G gate, with a dummy strip at each end
# on a gate of its own.  A dummy's gate, source and drain are joined on li1
# and tied to the VDD line, so LVS drops it.  The G gate is contacted in the
# gap beside each dummy and reaches the G bus through a met1 spine down the
# middle of the column.  Drains run on met1 to the column's drain lines on
# met2, which end on the buses.

def tap_strip(d, x):
    """Vertical n-tap left of a column, up into the VDD rail's taps.

    Magic's latch-up rule wants an n-tap within 15 um of all p diffusion, and
    a unit strip is 20.8 um long, so one such strip stands in the gap left
    of every column and one beyond the last channel.
    """
    d.box("tap", x - 200, strip_y(0) - 500, x + 200, VDD_Y)
    d.box("nsdm", x - 330, strip_y(0) - 630, x + 370, VDD_Y)
    d.column(x, strip_y(0) - 400, VDD_Y - 400, metal=False)


def unit_column(d, c):
    x0, rows = column_x(c), len(PATTERN)
    x1 = x0 + STRIP
    gate0, gate1 = x0 + END, x0 + END + UNIT_L
    for s in range(rows + 2):
        y = strip_y(s)
        d.box("diff", x0, y, x1, y + UNIT_W)
        d.column(x0 + 200, y + 60, y + UNIT_W - 60)
        d.column(x1 - 200, y + 60, y + UNIT_W - 60)
        d.box("li", x0 - 500, y + 60, x0 + 200, y + UNIT_W - 60)      # source to the n-tap strip
    d.box("psdm", x0 - 130, strip_y(0) - 130, x1 + 130, strip_y(rows + 1) + UNIT_W + 130)

    # G gate with its two heads and spine
    low_head, high_head = strip_y(1) - 330, strip_y(rows) + UNIT_W + 330
    d.box("poly", gate0, low_head - 165, gate1, high_head + 165)
    spine = x0 + STRIP // 2
    for y in (low_head, high_head):
        d.head(gate0, gate1, y)
        d.mcon(spine, y)
    d.vline(spine, bus_y("G"), high_head)

    # dummies on VDD
    for s, outward in ((0, -1), (rows + 1, 1)):
        y = strip_y(s)
        head_y = y - 335 if outward < 0 else y + UNIT_W + 335
        d.box("poly", gate0, min(y - 130, head_y - 165), gate1, max(y + UNIT_W + 130, head_y + 165))
        d.head(gate0, gate1, head_y)
        d.box("li", x0 + 115, head_y - 85, x1 - 115, head_y + 85)
        inner = y + 100 if outward < 0 else y + UNIT_W - 100
        for x in (x0 + 200, x1 - 200):
            d.box("li", x - 85, min(inner, head_y - 85), x + 85, max(inner, head_y + 85))
    d.vline(x0 + 200, strip_y(0) + UNIT_W // 2, VDD_Y)

    # drains to the channel
    tops = {}
    for r, row in enumerate(reversed(PATTERN)):
        net = NETS[row[c]]
        y = strip_y(r + 1) + UNIT_W // 2
        d.hline(y, x1 - 200, line_x(c, net), "met1")
        d.via(line_x(c, net), y)
        tops[net] = max(tops.get(net, y), y)
    for net, top in tops.items():
        d.vline(line_x(c, net), bus_y(net), top, "met2")
        d.via(line_x(c, net), bus_y(net))


# ----------------------------------------------------------------------------
# Cascodes and bandwidth switches
# ----------------------------------------------------------------------------
# The cascodes are vertical strips under one horizontal PCAS gate, every
# source at the top.  Sources rise on met2 to their drain buses, and so do
# the reference cascode's drains to the G bus.  The output drains drop on
# met1 to their tracks.  The switches stand at the row's left end under the
# reference buses: RH | BW0 | AR | BW1 | RQ and RB | BW1 | RB2 | BW0 | AR.

SWITCHES = [(3300, ["RH", "AR", "RQ"], ["BW0", "BW1"]),
            (7000, ["RB", "RB2", "AR"], ["BW1", "BW0"])]


def cascode_row(d, tracks):
    y0, y1 = CASCODE_Y, CASCODE_Y + 2 * END + CASCODE_L
    for k, (source, drain) in enumerate(CASCODES):
        x0 = CASCODE_X + k * CASCODE_PITCH
        x1 = x0 + CASCODE_W
        d.box("diff", x0, y0, x1, y1)
        d.pad(x0, x1, y0 + 200)
        d.pad(x0, x1, y1 - 200)
        up = free_x(x0, x1, [])
        riser(d, up, y1 - 200, source)
        if drain == "G":
            riser(d, free_x(x0, x1, [up]), y0 + 200, drain)
        else:
            tracks.drop((x0 + x1) // 2, y0 + 200, drain)
    last = CASCODE_X + (len(CASCODES) - 1) * CASCODE_PITCH + CASCODE_W
    d.box("psdm", CASCODE_X - 130, y0 - 130, last + 130, y1 + 130)
    d.box("poly", CASCODE_X - 500, y0 + END, last + 130, y1 - END)
    head = CASCODE_X - 335
    d.side_head(head, y0 + END, y1 - END)
    tracks.drop(head, y0 + END + 100, "PCAS")


def switches(d, tracks):
    right = SWITCHES[-1][0] + 2 * SWITCH_L + 3 * SD
    d.box("psdm", SWITCHES[0][0] - 130, SWITCH_Y - 130, right + 130, SWITCH_Y + SWITCH_W + 130)
    for x0, nets, gates in SWITCHES:
        columns, centres = d.fingers("p", x0, SWITCH_Y, SWITCH_W, SWITCH_L, ["bottom", "bottom"])
        for x, net in zip(columns, nets):
            if net in BUSES:
                riser(d, x, SWITCH_Y + SWITCH_W // 2, net)
        for x, net in zip(centres, gates):
            d.mcon(x, SWITCH_Y - 335)
            tracks.drop(x, SWITCH_Y - 335, net)


# ----------------------------------------------------------------------------
# Small pfets
# ----------------------------------------------------------------------------
# Under the reference cascodes, below their VDD tap rail, with every gate
# contacted at the bottom: xpc (VDD | PCAS), xoff_g and xoff_pcas
# (G | PDB | VDD | PDB | PCAS), xpass_p (IREF | PD | G) and xinv_p
# (VDD | PD | PDB).

#         x       w         l         columns               gates
P_ROW = [(65500,  DIODE_W,  DIODE_L,  ["VDD", "PCAS"],      ["PCAS"]),
         (87500,  OFF_W,    OFF_L,    ["G", "VDD", "PCAS"], ["PDB", "PDB"]),
         (105000, SWITCH_W, SWITCH_L, ["IREF", "G"],        ["PD"]),
         (107300, OFF_W,    INV_L,    ["VDD", "PDB"],       ["PD"])]


def p_row(d, tracks):
    x0, w, l, nets, _ = P_ROW[-1]
    right = x0 + (len(nets) - 1) * l + len(nets) * SD
    d.box("psdm", P_ROW[0][0] - 130, P_ROW_Y - 130, right + 130, P_ROW_Y + DIODE_W + 130)
    for x0, w, l, nets, gates in P_ROW:
        columns, centres = d.fingers("p", x0, P_ROW_Y, w, l, ["bottom"] * len(gates))
        for x, net in zip(columns, nets):
            if net == "VDD":
                d.vline(x, P_ROW_Y + w // 2, RAIL_Y)
            else:
                tracks.drop(x, P_ROW_Y + w // 2, net)
        for x, net in zip(centres, gates):
            d.mcon(x, P_ROW_Y - 335)
            tracks.drop(x, P_ROW_Y - 335, net)

    # VDD tap rail under the cascodes, fed from the right edge.  Left of the
    # reference cascodes it is li1 only, so the output drops cross it on met1.
    d.tap_row("n", 180, CELL_W - 180, RAIL_Y)
    d.box("nsdm", 0, RAIL_Y - 330, CELL_W, RAIL_Y + 330)
    d.box("met1", RAIL_X, RAIL_Y - 300, CELL_W, RAIL_Y + 300)
    d.cuts("mcon", CUT, 190, RAIL_X + 280, RAIL_Y - 85, CELL_W - 280, RAIL_Y + 85)


# ----------------------------------------------------------------------------
# n row
# ----------------------------------------------------------------------------
# Vertical strips under horizontal gates, sources on the VSS rail and drains
# up to their tracks: the power-down pull-downs under one PD gate, and the
# PCAS generator (xns_0, xnd, xns_1) under one NF gate.  The pass nfet
# (IREF | PDB | G) and the inverter's nfet (PDB | PD | VSS) are single
# fingers.

#         gate  x      width  pitch  drains
STRIPS = [("PD", 19000, OFF_W, 1000,  ["IREF", "IB1", "IB2", "IB3", "IB4", "IBUF", "NF"]),
          ("NF", 29500, GEN_W, 4500,  ["PCAS", "NF", "PCAS"])]

#             x      w         columns          gate
N_FINGERS = [(44000, SWITCH_W, ["IREF", "G"],   "PDB"),
             (50000, OFF_W,    ["PDB", "VSS"],  "PD")]


def n_row(d, tracks):
    y0, y1 = N_ROW_Y, N_ROW_Y + 2 * END + OFF_L
    for gate, x, width, pitch, drains in STRIPS:
        edges = [x + k * pitch for k in range(len(drains))]
        for left, drain in zip(edges, drains):
            d.box("diff", left, y0, left + width, y1)
            d.pad(left, left + width, y0 + 200)
            d.pad(left, left + width, y1 - 200)
            d.box("met1", left + 60, VSS_Y, left + width - 60, y0 + 200)
            tracks.drop(left + width // 2, y1 - 200, drain)
        d.box("nsdm", x - 130, y0 - 130, edges[-1] + width + 130, y1 + 130)
        d.box("poly", x - 500, y0 + END, edges[-1] + width + 130, y1 - END)
        d.side_head(x - 335, y0 + END, y1 - END)
        tracks.drop(x - 335, y1 - END - 100, gate)

    for x0, w, nets, gate in N_FINGERS:
        y = (y0 + y1) // 2
        columns, (centre,) = d.fingers("n", x0, y, w, SWITCH_L, ["top"])
        for x, net in zip(columns, nets):
            if net == "VSS":
                d.vline(x, y + w // 2, VSS_Y)
            else:
                tracks.drop(x, y + w // 2, net)
        d.mcon(centre, y + w + 335)
        tracks.drop(centre, y + w + 335, gate)

    d.tap_row("p", 0, CELL_W, VSS_Y, rail=True)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def bias_tree(library):
    d = Drawing(library, "bias_tree")
    tracks = Tracks(d)
    d.box("nwell", 0, NWELL_Y, CELL_W, CELL_H)

    for c in range(4):
        unit_column(d, c)
    for c in range(5):
        tap_strip(d, column_x(c) - 500)
    for net in BUSES:
        d.hline(bus_y(net), *BUS_X, "met1")
    cascode_row(d, tracks)
    switches(d, tracks)
    p_row(d, tracks)
    n_row(d, tracks)

    # NF and G from their buses down to the tracks
    for x, net in ((NF_DROP, "NF"), (G_DROP, "G")):
        d.via(x, bus_y(net))
        d.vline(x, bus_y(net), JOG_Y, "met2")
        d.via(x, JOG_Y)
        tracks.drop(x, JOG_Y, net)
    tracks.draw()

    # VDD rail over the top taps, and down the right edge to the lower rail
    d.tap_row("n", 180, CELL_W - 180, VDD_Y)
    d.box("nsdm", 0, VDD_Y - 330, CELL_W, VDD_Y + 330)
    d.box("met1", 0, VDD_Y - 300, CELL_W, VDD_Y + 300)
    d.cuts("mcon", CUT, 190, 280, VDD_Y - 85, CELL_W - 280, VDD_Y + 85)
    d.vline(VDD_DROP, RAIL_Y, VDD_Y)

    d.label("met1", "VDD", CELL_W // 2, VDD_Y)
    d.label("met1", "VSS", CELL_W // 2, VSS_Y)
    return d


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/gds/bias_tree.gds"))
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = bias_tree(library)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
