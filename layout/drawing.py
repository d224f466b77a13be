#!/usr/bin/env python3
# ============================================================================
# drawing.py   Kit layers and drawing primitives of the layout scripts
# ============================================================================
"""Shapes, cuts, contacts and device rows on the sky130A layers.

Every length is in nanometres on the 5 nm grid.  Each script of a drawn
block imports these and places its own devices and wires by hand.
"""

import gdstk

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "dnwell": (64, 18),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN   = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID    = 5
CUT     = 170       # licon and mcon
SD      = 360       # source or drain between two fingers
HEAD    = 500       # poly beyond the diffusion for a gate contact
END     = 400       # diffusion beyond the gate of a strip, with its contact
WIRE    = 300       # signal wire on met1 and met2
TAP_END = 135       # tap row inside its implant at each end: over 125 (nsd.5a, psd.5a), half of difftap.3 270

# cut layer, size and spacing between met1 and met2, met2 and met3, met3 and met4
CUT_ARRAYS = [("via", 150, 170), ("via2", 200, 200), ("via3", 200, 200)]


class Drawing:
    """Shapes of one GDS cell."""

    def __init__(self, library, name):
        self.cell = library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            assert value % GRID == 0, f"{layer} off grid at {value}"
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000),
                                      layer=number, datatype=kind))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=kind))

    def pin(self, layer, text, x0, y0, x1, y1):
        """Pin shape over drawn metal, with its label at the centre."""
        number, kind = PIN[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
        self.label(layer, text, (x0 + x1) // 2, (y0 + y1) // 2)

    def place(self, drawing, x, y):
        self.cell.add(gdstk.Reference(drawing.cell, (x / 1000, y / 1000)))

    # ------------------------------------------------------------------------
    # Cuts and wires
    # ------------------------------------------------------------------------

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Centred array of square cuts inside a box.  Returns the cut span."""
        pitch = size + space
        nx = max(1, (x1 - x0 - size) // pitch + 1)
        ny = max(1, (y1 - y0 - size) // pitch + 1)
        left = x0 + snap((x1 - x0 - nx * pitch + space) / 2)
        bottom = y0 + snap((y1 - y0 - ny * pitch + space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + nx * pitch - space, bottom + ny * pitch - space

    def mcon(self, x, y):
        """li1 to met1 on li1 drawn elsewhere."""
        self.box("mcon", x - 85, y - 85, x + 85, y + 85)
        self.box("met1", x - 145, y - 145, x + 145, y + 145)

    def via(self, x, y):
        self.box("via", x - 75, y - 75, x + 75, y + 75)
        self.box("met1", x - 160, y - 160, x + 160, y + 160)
        self.box("met2", x - 160, y - 160, x + 160, y + 160)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("met2", x - 185, y - 185, x + 185, y + 185)
        self.box("met3", x - 165, y - 165, x + 165, y + 165)

    def vline(self, x, y0, y1, layer="met1"):
        self.box(layer, x - WIRE // 2, min(y0, y1) - WIRE // 2, x + WIRE // 2, max(y0, y1) + WIRE // 2)

    def hline(self, y, x0, x1, layer="met2"):
        self.box(layer, min(x0, x1) - WIRE // 2, y - WIRE // 2, max(x0, x1) + WIRE // 2, y + WIRE // 2)

    def via3(self, x, y):
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("met3", x - 190, y - 190, x + 190, y + 190)
        self.box("met4", x - 165, y - 165, x + 165, y + 165)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Cut arrays from one metal up to another over a box, with each metal on it."""
        metals = ["met1", "met2", "met3", "met4"]
        low, high = metals.index(bottom), metals.index(top)
        for k in range(low, high + 1):
            self.box(metals[k], x0, y0, x1, y1)
        for k in range(low, high):
            layer, size, space = CUT_ARRAYS[k]
            self.cuts(layer, size, space, x0 + 100, y0 + 100, x1 - 100, y1 - 100)

    def jog(self, y, x0, x1):
        """met2 from one met1 wire to another, with a via at each end."""
        self.hline(y, x0, x1)
        self.via(x0, y)
        self.via(x1, y)

    # ------------------------------------------------------------------------
    # Contacts to diffusion and poly
    # ------------------------------------------------------------------------

    def column(self, x, y0, y1, metal=True):
        """Vertical licon column on diffusion with li1, and met1 over it."""
        left, bottom, right, top = self.cuts("licon", CUT, CUT, x - 85, y0, x + 85, y1)
        self.box("li", x - 85, bottom - 80, x + 85, top + 80)
        if metal:
            left, bottom, right, top = self.cuts("mcon", CUT, 190, x - 85, bottom - 80, x + 85, top + 80)
            self.box("met1", x - 115, bottom - 60, x + 115, top + 60)
        return bottom - 80, top + 80

    def head(self, x0, x1, y):
        """Row of poly contacts centred on y between x0 and x1, with npc and li1."""
        left, bottom, right, top = self.cuts("licon", CUT, CUT, x0 + 80, y - 85, x1 - 80, y + 85)
        self.box("poly", x0, y - 165, x1, y + 165)
        self.box("npc", left - 100, y - 185, right + 100, y + 185)
        self.box("li", left - 80, y - 85, right + 80, y + 85)

    def pad(self, x0, x1, y):
        """Horizontal contact row centred on y across a vertical strip from x0 to x1, up to met1."""
        left, _, right, _ = self.cuts("licon", CUT, CUT, x0 + 60, y - 85, x1 - 60, y + 85)
        self.box("li", left - 80, y - 85, right + 80, y + 85)
        left, _, right, _ = self.cuts("mcon", CUT, 190, left - 80, y - 85, right + 80, y + 85)
        self.box("met1", left - 60, y - 115, right + 60, y + 115)

    def side_head(self, x, y0, y1):
        """Column of poly contacts at x on a horizontal gate from y0 to y1, up to met1."""
        _, bottom, _, top = self.cuts("licon", CUT, CUT, x - 85, y0 + 80, x + 85, y1 - 80)
        self.box("npc", x - 185, bottom - 100, x + 185, top + 100)
        self.box("li", x - 85, bottom - 80, x + 85, top + 80)
        _, bottom, _, top = self.cuts("mcon", CUT, 190, x - 85, bottom - 80, x + 85, top + 80)
        self.box("met1", x - 115, bottom - 60, x + 115, top + 60)

    def tap_row(self, kind, x0, x1, y, rail=False):
        """Substrate (p) or well (n) tap row centred on y, li1 along it.

        The implant, li1 and met1 run from x0 to x1, so that the rows of
        abutted cells join, and the tap stops TAP_END short of each end.
        """
        self.box("tap", x0 + TAP_END, y - 200, x1 - TAP_END, y + 200)
        self.box("psdm" if kind == "p" else "nsdm", x0, y - 330, x1, y + 330)
        self.cuts("licon", CUT, CUT, x0 + TAP_END + 100, y - 85, x1 - TAP_END - 100, y + 85)
        self.box("li", x0, y - 85, x1, y + 85)
        if rail:
            self.cuts("mcon", CUT, 190, x0 + 100, y - 85, x1 - 100, y + 85)
            self.box("met1", x0, y - 300, x1, y + 300)

    def tap_ring(self, kind, x0, y0, x1, y1):
        """Closed tap ring with li1 and met1, each side centred on an edge of the box.

        The cuts of the vertical sides stop short of the corners, so that
        they keep their spacing from those of the horizontal sides.
        """
        implant = "psdm" if kind == "p" else "nsdm"
        for y in (y0, y1):
            self.box("tap", x0 - 200, y - 200, x1 + 200, y + 200)
            self.box(implant, x0 - 330, y - 330, x1 + 330, y + 330)
            self.box("li", x0 - 85, y - 85, x1 + 85, y + 85)
            self.box("met1", x0 - 300, y - 300, x1 + 300, y + 300)
            self.cuts("licon", CUT, CUT, x0 + 400, y - 85, x1 - 400, y + 85)
            self.cuts("mcon", CUT, 190, x0 + 400, y - 85, x1 - 400, y + 85)
        for x in (x0, x1):
            self.box("tap", x - 200, y0, x + 200, y1)
            self.box(implant, x - 330, y0, x + 330, y1)
            self.box("li", x - 85, y0, x + 85, y1)
            self.box("met1", x - 300, y0, x + 300, y1)
            self.cuts("licon", CUT, CUT, x - 85, y0 + 400, x + 85, y1 - 400)
            self.cuts("mcon", CUT, 190, x - 85, y0 + 400, x + 85, y1 - 400)

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def fingers(self, kind, x0, y0, w, l, heads):
        """Row of gates on one diffusion, with a gate contact 'top', 'bottom' or None.

        Returns the x of each source or drain column and of each gate centre.
        """
        count = len(heads)
        x1 = x0 + count * l + (count + 1) * SD
        y1 = y0 + w
        self.box("diff", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 130, y0 - 130, x1 + 130, y1 + 130)
        columns = [x0 + SD // 2 + k * (l + SD) for k in range(count + 1)]
        gates = [x0 + SD + k * (l + SD) + l // 2 for k in range(count)]
        for x in columns:
            self.column(x, y0 + 60, y1 - 60)
        for x, side in zip(gates, heads):
            bottom, top = y0 - 130, y1 + 130
            if side == "top":
                top = y1 + HEAD
                self.head(x - l // 2, x + l // 2, y1 + 335)
            elif side == "bottom":
                bottom = y0 - HEAD
                self.head(x - l // 2, x + l // 2, y0 - 335)
            self.box("poly", x - l // 2, bottom, x + l // 2, top)
        return columns, gates

    def strips(self, kind, x0, y0, widths, pitch, l, head):
        """Strips under one gate of length l, each strip a device of its own.

        Returns the left pads, the right pads and the y of the gate contacts.
        A pad is the x, bottom and top of its li1.
        """
        x1 = x0 + 2 * END + l
        bottoms = [y0 + k * pitch for k in range(len(widths))]
        tops = [b + w for b, w in zip(bottoms, widths)]
        left, right = [], []
        for bottom, top in zip(bottoms, tops):
            self.box("diff", x0, bottom, x1, top)
            for x, pads in ((x0 + 200, left), (x1 - 200, right)):
                low, high = self.column(x, bottom + 60, top - 60, metal=False)
                pads.append((x, low, high))
        self.box("nsdm" if kind == "n" else "psdm", x0 - 130, y0 - 130, x1 + 130, tops[-1] + 130)
        gate_bottom, gate_top = y0 - 130, tops[-1] + 130
        if head == "top":
            gate_top, head_y = tops[-1] + HEAD, tops[-1] + 335
        else:
            gate_bottom, head_y = y0 - HEAD, y0 - 335
        self.box("poly", x0 + END, gate_bottom, x0 + END + l, gate_top)
        self.head(x0 + END, x0 + END + l, head_y)
        return left, right, head_y

    def jumper(self, first, second):
        """li1 between two strip pads on the same side."""
        x = first[0]
        self.box("li", x - 85, min(first[1], second[1]), x + 85, max(first[2], second[2]))


def snap(value):
    return int(round(value / GRID)) * GRID


def middle(pad):
    return (pad[1] + pad[2]) // 2

