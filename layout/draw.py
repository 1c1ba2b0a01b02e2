"""Placement and hand-drawn wiring of SG13_dev PCells, mirrored about the differential axis (x = 0)."""

import os

import pya

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}

# npn13G2 strips in the PCell's own frame (um), one emitter every 1.85 um on Metal2 between them
NPN_PITCH = 1.85
NPN_COLLECTOR = (1.02, 1.46)
NPN_BASE = (-1.26, -1.02)

# MOS PCells: one source/drain stripe every l + 0.38 um, 0.16 um wide from x = 0.07
STRIPE = 0.16
STRIPE_SPACE = 0.38


def um(text):
    return float(text.rstrip("u"))


class Block:
    def __init__(self, name):
        if pya.Library.library_by_name("SG13_dev") is None:
            raise SystemExit("the SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", dict(parameters))
            if cell is None:
                raise SystemExit(f"SG13_dev has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, side=1):
        """A cell with its origin at (side * x, y), mirrored on the left side (side -1)."""
        trans = pya.DTrans(pya.DTrans.M90 if side < 0 else pya.DTrans.R0, pya.DVector(side * x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2, side=1):
        box = pya.DBox(side * x1, y1, side * x2, y2)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def via(self, x, y, bottom, top, side=1, columns=2, rows=2):
        """A via stack from one metal to another, centred at (x, y)."""
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows), x, y, side)

    def wire(self, layer, points, width, side=1):
        """A Manhattan wire through the points, with square ends half its width past them."""
        path = pya.DPath([pya.DPoint(side * x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(path.polygon())

    def pin(self, layer, x, y, text, side=1):
        """A net label in the top cell, on the metal's label type (25)."""
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, side * x, y))

    def tap(self, x, y, w, l, side=1):
        """A ptap1 from (x, y), w across and l up."""
        self.place(self.pcell("ptap1", w=f"{w:g}u", l=f"{l:g}u"), x, y, side)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


class Npn:
    """An npn13G2 with Nx emitters, its origin at (x, y) on one side."""

    def __init__(self, block, nx, x, y, side=1):
        block.place(block.pcell("npn13G2", Nx=nx), x, y, side)
        self.block, self.nx, self.x, self.y, self.side = block, nx, x, y, side
        self.left, self.right = x - 0.925, x + NPN_PITCH * nx - 0.925

    def collector(self, reach):
        """Metal1 from the collector strip up to y + reach, over its whole length."""
        self.block.box("Metal1", self.left, self.y + NPN_COLLECTOR[0], self.right, self.y + reach, self.side)
        return self.y + reach

    def base(self, reach):
        """Metal1 from the base strip down to y - reach."""
        self.block.box("Metal1", self.left - 0.05, self.y - reach, self.right + 0.05, self.y + NPN_BASE[1], self.side)
        return self.y - reach


def cascode(block, lower_nx, upper_nx, side, straps):
    """A cascode's lower and upper npn13G2 stacked on one side, with the wiring they share."""
    lower = Npn(block, lower_nx, 4.5, 0.0, side)
    upper = Npn(block, upper_nx, 4.5, 9.5, side)
    lower.collector(4.6)
    lower.base(3.6)
    upper.collector(4.6)
    block.box("Metal1", 0.0, 8.24, upper.left, 8.48, side)
    for x in straps:
        block.via(x, 4.0, "Metal1", "Metal3", side)
        block.via(x, 9.5, "Metal2", "Metal3", side)
        block.wire("Metal3", [(x, 4.0), (x, 9.5)], 0.7, side)
    return lower, upper


class Resistor:
    """An rppd, body upright from (x, y) to (x + w, y + l), with its Metal1 ends pulled out by reach."""

    def __init__(self, block, w, l, x, y, side=1, reach=0.6):
        block.place(block.pcell("rppd", w=w, l=l), x, y, side)
        width, length = um(w), um(l)
        self.centre = x + width / 2
        self.low = y - 0.28 - reach
        self.high = y + length + 0.28 + reach
        block.box("Metal1", x + 0.02, self.low - 0.3, x + width - 0.02, y - 0.13, side)
        block.box("Metal1", x + 0.02, y + length + 0.13, x + width - 0.02, self.high + 0.3, side)


class Capacitor:
    """A cmim from (x, y), with 2 um strips of its TopMetal1 top plate and Metal5 bottom plate out to landings, where given."""

    def __init__(self, block, w, x, y, top=None, bottom=None, side=1):
        block.place(block.pcell("cmim", w=w, l=w), x, y, side)
        size = um(w)
        for layer, landing, inside, pad in (("TopMetal1", top, 2.0, 0.82), ("Metal5", bottom, 0.0, 0.4)):
            if landing is None:
                continue
            lx, ly = landing
            if ly < y:
                block.box(layer, lx - 1.0, ly - pad, lx + 1.0, y + inside, side)
            else:
                block.box(layer, lx - 1.0, y + size - inside, lx + 1.0, ly + pad, side)


class Mos:
    """A MOS PCell with gate straps above its active area, sources and drains pulled out below and above.

    Even stripes reach down to a Metal1 bar at y - 0.6, odd ones up to a Metal1 bar above
    the gate strap; with tied = True every stripe goes down. The poly gate strap ends in
    a contacted Metal1 pad on each side.
    """

    def __init__(self, block, pcell, w, l, ng, x, y, side=1, tied=False, thick=False):
        block.place(block.pcell(pcell, w=w, l=l, ng=ng), x, y, side)
        finger, length = um(w) / ng, um(l)
        pitch = length + STRIPE_SPACE
        stripes = [x + 0.07 + pitch * k for k in range(ng + 1)]
        active = stripes[-1] + STRIPE + 0.07
        self.x, self.y, self.side, self.finger = x, y, side, finger
        self.left, self.right = x, active

        # sources down, drains over the gate strap
        self.low = y - 0.6
        strap = (y + finger + 0.18, y + finger + 0.5)
        self.high = strap[1] + 0.6
        block.box("Metal1", x, self.low - 0.4, active, self.low, side)
        if not tied:
            block.box("Metal1", x, self.high, active, self.high + 0.4, side)
        for k, stripe in enumerate(stripes):
            if tied or k % 2 == 0:
                block.box("Metal1", stripe, self.low - 0.1, stripe + STRIPE, y + 0.1, side)
            else:
                block.box("Metal1", stripe, y + finger - 0.1, stripe + STRIPE, self.high + 0.1, side)

        # gate strap with a contacted pad past each end of the active area
        pad = 0.6
        self.gate_y = sum(strap) / 2
        block.box("GatPoly", x - pad - 0.3, strap[0], active + pad + 0.3, strap[1], side)
        self.pads = []
        for centre in (x - pad, active + pad):
            block.box("GatPoly", centre - 0.19, self.gate_y - 0.19, centre + 0.19, self.gate_y + 0.19, side)
            block.box("Cont", centre - 0.08, self.gate_y - 0.08, centre + 0.08, self.gate_y + 0.08, side)
            block.box("Metal1", centre - 0.15, self.gate_y - 0.16, centre + 0.15, self.gate_y + 0.16, side)
            self.pads.append(centre)
        if thick:
            block.box("ThickGateOx", x - pad - 0.6, y - 1.6, active + pad + 0.6, y + finger + 0.52, side)
