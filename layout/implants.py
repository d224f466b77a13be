#!/usr/bin/env python3
# ============================================================================
# implants.py   Kit rules nsd.5a and psd.5a on a drawn cell, by KLayout
# ============================================================================
"""Checks that each implant encloses its diffusion and tap by 125 nm.

The kit's rules nsd.5a and psd.5a ask that nsdm and psdm enclose the
diffusion and tap under them by 0.125 um.  The KLayout deck that the
sign-off runs has no such rule, so this is the project's own check.

Diffusion and tap are merged first.  Under each implant, every edge of that
merged shape must lie 125 nm or more inside the implant, measured square to
the edge.  An edge on the implant's own boundary, where the diffusion stops
there or runs on out of it, encloses by 0.  The one edge left out is a
butted junction, where the diffusion or tap runs on under the other implant.

It exits 1 on any violation, and also when the GDS can't be read, holds no
such cell, or the cell has no diffusion or tap.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from drawing import LAYER

ENCLOSURE_NM = 125
LAYERS = {name: LAYER[name] for name in ("diff", "tap", "nsdm", "psdm")}
RULES  = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))


class ImplantError(Exception):
    pass


def read_cell(gds, cell):
    """The layout and the named cell of a GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise ImplantError(f"{gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ImplantError(f"{gds} is not a readable GDS: {error}") from error
    top = layout.cell(cell)
    if top is None:
        raise ImplantError(f"the GDS holds no cell {cell}")
    return layout, top


def regions(layout, top):
    """Merged shapes of the cell and all below it, by layer name, and the
    count of drawn diffusion and tap shapes."""
    found, count = {}, 0
    for name, (number, kind) in LAYERS.items():
        index = layout.find_layer(number, kind)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if name in ("diff", "tap"):
            count += region.count()
        found[name] = region.merged()
    return found, count


def violations(layout, top):
    """[(rule, x_um, y_um, enclosure_um)] of every edge that encloses too
    little, in the cell's own um, sorted, and the count of diffusion and
    tap shapes."""
    shapes, count = regions(layout, top)
    active = (shapes["diff"] + shapes["tap"]).merged()
    if active.is_empty():
        raise ImplantError(f"{top.name} holds no diffusion or tap")
    dbu = layout.dbu
    found = []
    for rule, own, other in RULES:
        inside = active & shapes[own]
        butted = (active & shapes[other]).edges()
        edges = inside.edges() - butted
        flush = edges & shapes[own].edges()
        pairs = shapes[own].enclosing_check(inside, ENCLOSURE_NM, False, db.Metrics.Projection)
        # each short inner edge with its enclosure, 0 on the implant's boundary
        gaps = [(edge, 0) for edge in flush.each()] + [(pair.second, pair.distance()) for pair in pairs.each()]
        short = (flush + (pairs.second_edges() - butted)).merged()
        for edge in short.each():
            alone = db.Edges([edge])
            gap = min(distance for inner, distance in gaps if not (alone & db.Edges([inner])).is_empty())
            centre = edge.bbox().center()
            found.append((rule, round(centre.x * dbu, 3), round(centre.y * dbu, 3), round(gap * dbu, 3)))
    return sorted(found), count


def check(gds, cell):
    layout, top = read_cell(gds, cell)
    return violations(layout, top)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the kit's rules nsd.5a and psd.5a on one cell of a GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(arguments)
    try:
        found, shapes = check(args.gds, args.cell)
    except (ImplantError, OSError) as error:
        print(f"Error: implants: {error}", file=sys.stderr)
        return 1
    for rule, x, y, gap in found:
        print(f"{args.cell}: {rule}: enclosure {gap:g} um of {ENCLOSURE_NM / 1000:g} um at ({x:g}, {y:g})")
    worst = f"; the least enclosure is {min(gap for *_, gap in found):g} um" if found else ""
    print(f"{args.cell}: {len(found)} implant enclosure violations (nsd.5a, psd.5a) "
          f"over {shapes} diffusion and tap shapes{worst}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
