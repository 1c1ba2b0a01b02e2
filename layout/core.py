# Weytone oscillator core, drawn from SG13_dev PCells (klayout -zz -r layout/core.py -rd out=FILE)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Capacitor, Mos, Resistor, cascode, um  # noqa: E402

# device sizes, as in xschem/core.sch
SIZES = {
    "Q1": {"Nx": 10},
    "Q2": {"Nx": 10},
    "CE": {"w": "11u"},
    "CD1": {"w": "16u"},
    "CD2": {"w": "16u"},
    "CD3": {"w": "19.6u"},
    "RV1": {"w": "2u", "l": "1.8u"},
    "RV2": {"w": "2u", "l": "1.8u"},
    "RV3": {"w": "2u", "l": "1.8u"},
    "MV1": {"w": "2u", "l": "0.5u", "ng": 2, "m": 20},
    "MV2": {"w": "2u", "l": "0.5u", "ng": 2, "m": 20},
    "MV3": {"w": "2u", "l": "0.5u", "ng": 2, "m": 30},
    "RS": {"w": "10u", "l": "1.1u"},
    "RT": {"w": "17u", "l": "0.5u"},
    "MSW": {"w": "200u", "l": "0.45u", "ng": 20},
    "CB1": {"w": "25u"},
    "RCM": {"w": "10u", "l": "1.6u"},
    "CB2": {"w": "25u"},
    "CVT": {"w": "25u"},
}

# the varactor is drawn as rows of 1 um fingers, 20 to a row
VARACTOR_ROW = 20
VARACTOR_PITCH = 3.5

# varactor segments from the top row down: number, level line (name, y), DC block corner,
# gate pad under the block (0 left, 1 right) and the Metal4 lane down to the level line.
# Segment 3's 19.6 um block stands beside the two 16 um ones, so it takes the middle
# three rows, whose right ends lie under it.
SEGMENTS = (
    ("1", "vvar", -46.0, (1.5, -22.0), 0, 30.0),
    ("3", "vvar_low", -47.2, (20.5, -25.6), 1, 28.0),
    ("2", "vvar_mid", -42.0, (1.5, -41.0), 0, 26.0),
)

block = Block("core")
via = block.via
wire = block.wire


def varactor(side, s):
    rows = []
    for number, level, line, corner, end, lane in SEGMENTS:
        size = SIZES["MV" + number]
        finger = um(size["w"]) / size["ng"]
        fingers = size["ng"] * size["m"]
        if fingers % VARACTOR_ROW:
            raise SystemExit(f"MV{number}'s {fingers} fingers do not fill rows of {VARACTOR_ROW}")
        segment = []
        for k in range(fingers // VARACTOR_ROW):
            y = -9.5 - VARACTOR_PITCH * (len(rows) + k)
            segment.append(Mos(block, "nmos", f"{finger * VARACTOR_ROW:g}u", size["l"], VARACTOR_ROW, 3.0, y, side, tied=True))
        rows += segment

        # gates joined within the segment, to its DC block and feed
        for pad in segment[0].pads:
            for row in segment:
                via(pad, row.gate_y, "Metal1", "Metal3", side)
            wire("Metal3", [(pad, segment[-1].gate_y), (pad, segment[0].gate_y)], 0.7, side)
        middle = (segment[0].gate_y + segment[-1].gate_y) / 2
        via(segment[0].pads[end], middle, "Metal3", "Metal5", side)
        Capacitor(block, SIZES["CD" + number]["w"], *corner, side=side)

        # feed beside the right pads, its high end level with the middle gate
        feed_size = SIZES["RV" + number]
        feed = Resistor(block, feed_size["w"], feed_size["l"], 23.5, middle - um(feed_size["l"]) - 0.88, side)
        via(23.75, feed.high, "Metal1", "Metal3", side)
        wire("Metal3", [(segment[0].pads[1], middle), (23.75, middle)], 0.7, side)
        via(23.75, feed.low, "Metal1", "Metal4", side)
        wire("Metal4", [(23.75, feed.low), (lane, feed.low), (lane, line)], 0.7, side)
        via(lane, line, "Metal3", "Metal4", side)

    # substrate tie along the rows' outer ends, its Metal2 down to the gnd rail; with the
    # axis tie, no part of the rows is over 10.7 um from a tie (LU.b: 20 um)
    tie_x, tie_y, tie_w = 22.2, rows[-1].y - 0.5, 0.6
    block.tap(tie_x, tie_y, tie_w, rows[0].y + rows[0].finger - tie_y, side)
    middle_x, foot_y = tie_x + tie_w / 2, tie_y + tie_w / 2
    via(middle_x, foot_y, "Metal1", "Metal2", side)
    wire("Metal2", [(middle_x, foot_y), (middle_x, -76.0)], tie_w, side)
    via(middle_x, -76.0, "Metal2", "Metal3", side)

    # vtune from every row
    for row in rows:
        for x in (6.0, 12.0, 18.0):
            via(x, row.low - 0.2, "Metal1", "Metal2", side)
    for x in (6.0, 12.0, 18.0):
        wire("Metal2", [(x, rows[0].low - 0.2), (x, -44.0)], 0.6, side)
        via(x, -44.0, "Metal2", "Metal3", side)

    # DC block top plates joined on TopMetal1
    block.box("TopMetal1", 15.0, -26.0, 17.0, -21.0, side)
    block.box("TopMetal1", 16.5, -15.0, 21.5, -13.0, side)
    block.pin("TopMetal1", 19.0, -14.0, "l2" + s, side)


def half(side, s):
    # T1 and its cascode T2, T2 bases joined across the axis
    cascode(block, SIZES["Q1"]["Nx"], SIZES["Q2"]["Nx"], side, (6.0, 10.0, 14.0, 18.0, 21.5))
    for x in (6.0, 10.0, 14.0, 18.0, 21.5):
        via(x, 0.0, "Metal2", "Metal3", side)
        via(x, 13.7, "Metal1", "Metal4", side)
    wire("Metal3", [(6.0, 13.7), (21.5, 13.7)], 0.61, side)
    block.pin("Metal3", 12.0, 13.7, "c2" + s, side)
    via(12.0, -3.3, "Metal1", "Metal3", side)
    block.pin("Metal3", 12.0, -3.3, "b1" + s, side)

    # emitter line and its fixed cap
    wire("Metal3", [(6.0, 0.0), (30.0, 0.0)], 0.7, side)
    block.pin("Metal3", 12.0, 0.0, "e1" + s, side)
    via(30.0, 0.0, "Metal3", "TopMetal1", side)
    Capacitor(block, SIZES["CE"]["w"], 27.0, 3.0, top=(30.0, 0.0), bottom=(32.5, 23.5), side=side)
    via(32.5, 23.5, "Metal3", "Metal5", side)

    # collector supply resistor, from the tap
    supply = Resistor(block, SIZES["RS"]["w"], SIZES["RS"]["l"], 8.0, 16.5, side)
    via(13.0, supply.low, "Metal1", "Metal3", side)
    block.pin("Metal3", 13.0, supply.low, "tap" + s, side)
    via(13.0, supply.high, "Metal1", "Metal4", side)
    wire("Metal4", [(13.0, supply.high), (13.0, 21.0)], 0.7, side)
    via(13.0, 21.0, "Metal3", "Metal4", side)

    # varactor rows under their DC blocks
    varactor(side, s)

    # gnd rails at the sides
    wire("Metal4", [(42.0, -76.0), (42.0, 58.0)], 2.0, side)
    for y in (-76.0, 23.5, 58.0):
        via(42.0, y, "Metal3", "Metal4", side)


for side, s in ((-1, "p"), (1, "n")):
    half(side, s)

# varactor substrate tie on the axis
block.tap(-0.8, -31.5, 1.6, 22.0)
for y in (-30.0, -20.0, -11.0):
    via(0.0, y, "Metal1", "Metal4")
wire("Metal4", [(0.0, -11.0), (0.0, -76.0)], 1.0)
via(0.0, -76.0, "Metal3", "Metal4")

# cascode base line and its cap, left of the axis
via(0.0, 8.36, "Metal1", "Metal4")
wire("Metal4", [(0.0, 8.36), (0.0, 26.5)], 0.7)
via(0.0, 26.5, "Metal3", "Metal4")
wire("Metal3", [(0.0, 26.5), (-3.0, 26.5)], 0.7)
via(-3.0, 26.5, "Metal3", "TopMetal1")
block.pin("Metal4", 0.0, 18.0, "vb2")
Capacitor(block, SIZES["CB2"]["w"], 1.0, 30.0, top=(3.0, 26.5), bottom=(13.5, 58.0), side=-1)

# base line: common-mode resistor from l3mid and its cap, right of the axis
common = Resistor(block, SIZES["RCM"]["w"], SIZES["RCM"]["l"], 20.0, 16.5)
via(25.0, common.low, "Metal1", "Metal3")
block.pin("Metal3", 25.0, common.low, "l3mid")
via(25.0, common.high, "Metal1", "Metal4")
wire("Metal4", [(25.0, common.high), (25.0, 26.5)], 0.7)
via(25.0, 26.5, "Metal3", "Metal4")
wire("Metal3", [(3.0, 26.5), (25.0, 26.5)], 0.7)
via(3.0, 26.5, "Metal3", "TopMetal1")
block.pin("Metal3", 14.0, 26.5, "vb1")
Capacitor(block, SIZES["CB1"]["w"], 1.0, 30.0, top=(3.0, 26.5), bottom=(13.5, 58.0))
for side in (-1, 1):
    via(13.5, 58.0, "Metal3", "Metal5", side)

# varactor lines across the axis
wire("Metal3", [(-18.0, -44.0), (18.0, -44.0)], 0.7)
block.pin("Metal3", 0.0, -44.0, "vtune")
for number, level, line, corner, end, lane in SEGMENTS:
    wire("Metal3", [(-lane, line), (lane, line)], 0.7)
    block.pin("Metal3", 0.0, line, level)

# tail resistor and switch
tail = Resistor(block, SIZES["RT"]["w"], SIZES["RT"]["l"], -5.0, -50.0)
via(0.0, tail.high, "Metal1", "Metal3")
block.pin("Metal3", 0.0, tail.high, "tail")
switch = Mos(block, "nmosHV", SIZES["MSW"]["w"], SIZES["MSW"]["l"], SIZES["MSW"]["ng"], -8.45, -62.4, thick=True)
block.tap(switch.left, switch.low - 0.65, switch.right - switch.left, 0.6)
block.box("Metal1", switch.left, -76.3, switch.right, switch.low)
for x in (-5.0, 5.0):
    via(x, -76.0, "Metal1", "Metal3")
for pad in switch.pads:
    via(pad, switch.gate_y, "Metal1", "Metal3")
wire("Metal3", [(switch.pads[0], switch.gate_y), (switch.pads[1], switch.gate_y)], 0.7)
block.pin("Metal3", 0.0, switch.gate_y, "en_core")

# tuning line cap
via(14.0, -44.0, "Metal3", "TopMetal1")
Capacitor(block, SIZES["CVT"]["w"], 12.0, -72.0, top=(14.0, -44.0), bottom=(30.0, -76.0))
via(30.0, -76.0, "Metal3", "Metal5")

# supply and ground buses
wire("Metal3", [(-13.0, 21.0), (13.0, 21.0)], 1.0)
block.pin("Metal3", 0.0, 21.0, "vcc")
for y in (-76.0, 23.5, 58.0):
    wire("Metal3", [(-42.0, y), (42.0, y)], 2.0)
block.pin("Metal3", 0.0, -76.0, "gnd")

block.write(globals().get("out", "build/gds/core.gds"))
