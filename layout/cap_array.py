#!/usr/bin/env python3
# ============================================================================
# cap_array.py   Drawn common-centroid MIM array of C1 and C2
# ============================================================================
"""Draw the cell cap_array in gdstk and write it as GDS.

Every length is in nanometres on the 5 nm grid.
"""

import argparse
from pathlib import Path

import gdstk

from drawing import Drawing

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

UNIT    = 47280     # capm side of one cap_mim_m3_1 unit, W = L of the schematic
GAP     = 2000      # capm to capm, between units and to the ring
STRIP   = 4000      # dummy ring strip
MARGIN  = 1200      # met3 beyond the ring's capm
BUS     = 800       # met4 bus in a gap
TRUNK   = 800       # met4 trunk outside the met3
OUTSIDE = 500       # met3 edge to trunk

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Columns 0 to 5, rows 0 to 3 from the bottom left.  Every row is symmetric
# and the rows are equal, so C1 and C2 share one centroid.

PATTERN = [
    "ABAABA",
    "ABAABA",
    "ABAABA",
    "ABAABA",
]
NETS = {"A": "C1", "B": "C2"}

# Gap k lies left of column k.  A unit is joined to the bus of its own net in
# one of the two gaps beside it, so every unit carries the same met4 tab.
# Every bus runs the same length over the met3, so four C1 buses and two C2
# buses keep that capacitance at 2:1.  The trunks lie off the met3, where
# met4 sees only the substrate.

BUSES = {0: "C1", 1: "C2", 2: "C1", 4: "C1", 5: "C2", 6: "C1"}


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------
# A contact is two by two via3 under a met4 pad, 0.3 um to 0.9 um from the
# capm edge that it sits at.  Only the pad of a top-plate tab lies over the
# unit, because Magic extracts met4 over a capm as capacitance to the met3
# bottom plate.

def via3_block(d, x, y):
    for dx in (-300, 100):
        for dy in (-300, 100):
            d.box("via3", x + dx, y + dy, x + dx + 200, y + dy + 200)


def across(d, edge, side, along, vertical, inner, outer):
    """met4 pad across a capm edge, from inner inside to outer outside.

    side is -1 or +1, pointing out of the capm.  A vertical edge runs in y
    and along is the pad's centre on it.
    """
    low, high = sorted((edge - side * inner, edge + side * outer))
    if vertical:
        d.box("met4", low, along - 400, high, along + 400)
    else:
        d.box("met4", along - 400, low, along + 400, high)


def tab(d, edge, side, y):
    """Top plate of a unit out to the bus in the gap beside it."""
    via3_block(d, edge - side * 600, y)
    across(d, edge, side, y, True, 1000, (GAP - BUS) // 2)


def tie(d, edge, side, along, vertical):
    """Dummy top plate to the met3 sheet beyond the strip's outer edge."""
    for offset in (-600, 600):
        if vertical:
            via3_block(d, edge + side * offset, along)
        else:
            via3_block(d, along, edge + side * offset)
    across(d, edge, side, along, vertical, 1000, 1000)


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
# One met3 sheet on VSS holds every bottom plate, so no capm sees unrelated
# met3.  The ring strips sit one gap from the outer units.  C1 buses leave
# over the top strip to the C1 trunk and C2 buses over the bottom strip to
# the C2 trunk, both trunks outside the sheet.

PITCH = UNIT + GAP


def cap_array(library):
    d = Drawing(library, "cap_array")
    columns, rows = len(PATTERN[0]), len(PATTERN)
    inner = MARGIN + STRIP + GAP
    width = 2 * inner + columns * PITCH - GAP
    height = 2 * inner + rows * PITCH - GAP
    left = [inner + k * PITCH for k in range(columns)]
    bottom = [inner + k * PITCH for k in range(rows)]
    array_top = bottom[-1] + UNIT

    d.box("met3", 0, 0, width, height)

    # units
    units = {"C1": 0, "C2": 0}
    for row, line in enumerate(PATTERN):
        for column, letter in enumerate(line):
            net = NETS[letter]
            x0, y0 = left[column], bottom[row]
            d.box("capm", x0, y0, x0 + UNIT, y0 + UNIT)
            sides = [side for gap, side in ((column, -1), (column + 1, 1)) if BUSES.get(gap) == net]
            assert len(sides) == 1, f"unit at column {column}, row {row} has no single {net} bus beside it"
            edge = x0 if sides[0] < 0 else x0 + UNIT
            tab(d, edge, sides[0], y0 + UNIT // 2)
            units[net] += 1

    # dummy ring
    ring_left, ring_right = MARGIN, width - MARGIN
    ring_bottom, ring_top = MARGIN, height - MARGIN
    d.box("capm", ring_left, ring_bottom, ring_right, ring_bottom + STRIP)
    d.box("capm", ring_left, ring_top - STRIP, ring_right, ring_top)
    d.box("capm", ring_left, bottom[0], ring_left + STRIP, array_top)
    d.box("capm", ring_right - STRIP, bottom[0], ring_right, array_top)
    for x in (ring_left + STRIP // 2, ring_right - STRIP // 2):
        tie(d, ring_bottom, -1, x, False)
        tie(d, ring_top, 1, x, False)
    for y in (bottom[0] + 2000, array_top - 2000):
        tie(d, ring_left, -1, y, True)
        tie(d, ring_right, 1, y, True)

    # buses and trunks
    centres = {gap: inner - GAP // 2 + gap * PITCH for gap in BUSES}
    trunks = {"C1": height + OUTSIDE, "C2": -OUTSIDE - TRUNK}
    for gap, net in BUSES.items():
        x = centres[gap]
        if net == "C1":
            d.box("met4", x - BUS // 2, bottom[0], x + BUS // 2, trunks[net] + TRUNK)
        else:
            d.box("met4", x - BUS // 2, trunks[net], x + BUS // 2, array_top)
    for net, y in trunks.items():
        xs = [centres[gap] for gap, name in BUSES.items() if name == net]
        d.box("met4", min(xs) - BUS // 2, y, max(xs) + BUS // 2, y + TRUNK)
        d.label("met4", net, (min(xs) + max(xs)) // 2, y + TRUNK // 2)
    d.label("met3", "VSS", MARGIN // 2, height // 2)

    assert units == {"C1": 16, "C2": 8}, units
    return 0, trunks["C2"], width, trunks["C1"] + TRUNK


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path("build/gds/cap_array.gds"))
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    x0, y0, x1, y1 = cap_array(library)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"{args.out}: {(x1 - x0) / 1000:.2f} um x {(y1 - y0) / 1000:.2f} um")


if __name__ == "__main__":
    main()
