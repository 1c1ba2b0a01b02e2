# Weytone output buffer, drawn from SG13_dev PCells (klayout -zz -r layout/buffer.py -rd out=FILE)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Capacitor, Mos, Npn, Resistor, cascode, um  # noqa: E402

# device sizes, as in xschem/buffer.sch
SIZES = {
    "CIN": {"w": "6u"},
    "RBF": {"w": "0.5u", "l": "1u"},
    "QF": {"Nx": 2},
    "RCF": {"w": "5u", "l": "4.4u"},
    "CB": {"w": "20u"},
    "RD": {"w": "12u", "l": "0.5u"},
    "REF": {"w": "1u", "l": "2.2u"},
    "MSF": {"w": "20u", "l": "0.45u", "ng": 4},
    "Q1": {"Nx": 4},
    "Q2": {"Nx": 4},
    "CS": {"w": "5u"},
    "RSH": {"w": "1u", "l": "2u"},
    "RT": {"w": "4.2u", "l": "1u"},
    "MST": {"w": "160u", "l": "0.45u", "ng": 16},
    "CVBC": {"w": "25u"},
    "CVBF": {"w": "25u"},
}

block = Block("buffer")
via = block.via
wire = block.wire


def half(side, s):
    # cascode pair: Q1 emitters on the tail bar, Q2 bases joined across the axis
    cascode(block, SIZES["Q1"]["Nx"], SIZES["Q2"]["Nx"], side, (6.0, 9.5))
    for x in (4.5, 7.5, 10.5):
        via(x, 0.0, "Metal2", "Metal3", side)

    # collector, series cap and output shunt
    for x in (6.0, 9.5):
        via(x, 13.7, "Metal1", "Metal4", side)
    wire("Metal3", [(6.0, 13.7), (9.5, 13.7)], 0.61, side)
    wire("Metal4", [(9.5, 13.7), (9.5, 15.4)], 0.7, side)
    via(9.5, 15.4, "Metal4", "TopMetal1", side)
    block.pin("Metal3", 7.75, 13.7, "col" + s, side)
    Capacitor(block, SIZES["CS"]["w"], 6.0, 19.0, top=(9.5, 15.4), bottom=(8.5, 26.1), side=side)
    shunt = Resistor(block, SIZES["RSH"]["w"], SIZES["RSH"]["l"], 8.0, 26.98, side)
    via(8.5, 26.1, "Metal1", "Metal5", side)
    block.pin("Metal4", 8.5, 26.1, "out" + s, side)
    via(8.5, shunt.high, "Metal1", "Metal4", side)
    wire("Metal4", [(8.5, shunt.high), (8.5, 34.0)], 0.7, side)
    via(8.5, 34.0, "Metal3", "Metal4", side)

    # damping resistor from the follower emitter to the Q1 base
    damping = Resistor(block, SIZES["RD"]["w"], SIZES["RD"]["l"], 3.0, -5.0, side)
    via(7.0, damping.low, "Metal1", "Metal4", side)

    # emitter follower with its switched load
    follower = Npn(block, SIZES["QF"]["Nx"], 18.5, 0.0, side)
    follower.collector(4.6)
    follower.base(3.6)
    via(18.5, 0.0, "Metal2", "Metal4", side)
    Resistor(block, SIZES["REF"]["w"], SIZES["REF"]["l"], 18.0, -9.0, side)

    # the load's top end reaches the damping line, so one via stack serves both
    via(18.5, damping.low, "Metal1", "Metal4", side)
    wire("Metal4", [(18.5, damping.low), (18.5, 0.0)], 0.7, side)
    wire("Metal3", [(7.0, damping.low), (18.5, damping.low)], 0.7, side)
    switch = Mos(block, "nmosHV", SIZES["MSF"]["w"], SIZES["MSF"]["l"], SIZES["MSF"]["ng"], 16.69, -16.5, side, thick=True)
    block.tap(switch.left, switch.low - 0.65, switch.right - switch.left, 0.6, side)
    block.box("Metal1", switch.left, -24.3, switch.right, switch.low, side)
    via(18.5, -24.0, "Metal1", "Metal3", side)
    for pad in switch.pads:
        via(pad, switch.gate_y, "Metal1", "Metal3", side)

    # follower base: input cap from the tap, bias resistor from vbf
    via(20.8, -3.3, "Metal1", "Metal4", side)
    bias = Resistor(block, SIZES["RBF"]["w"], SIZES["RBF"]["l"], 26.0, -2.42, side)
    via(26.25, bias.low, "Metal1", "Metal4", side)
    via(26.25, bias.high, "Metal1", "Metal4", side)
    via(30.0, -3.3, "Metal3", "Metal5", side)
    wire("Metal3", [(20.8, -3.3), (30.0, -3.3)], 0.7, side)
    Capacitor(block, SIZES["CIN"]["w"], 27.0, -14.0, top=(30.0, -18.5), bottom=(30.0, -3.3), side=side)
    block.pin("TopMetal1", 30.0, -18.5, "in" + s, side)
    wire("Metal4", [(26.25, bias.high), (26.25, 38.0)], 0.7, side)
    via(26.25, 38.0, "Metal3", "Metal4", side)

    # follower collector: decoupling cap and resistor to vcc
    via(19.5, 4.2, "Metal1", "TopMetal1", side)
    load = Resistor(block, SIZES["RCF"]["w"], SIZES["RCF"]["l"], 22.0, 5.08, side)
    via(24.5, load.low, "Metal1", "Metal4", side)
    via(24.5, load.high, "Metal1", "Metal4", side)
    wire("Metal3", [(19.5, 4.2), (24.5, 4.2)], 0.61, side)
    wire("Metal4", [(24.5, load.high), (24.5, 31.0)], 0.7, side)
    via(24.5, 31.0, "Metal3", "Metal4", side)
    Capacitor(block, SIZES["CB"]["w"], 16.0, 8.0, top=(19.5, 4.2), bottom=(32.0, 34.0), side=side)
    via(32.0, 34.0, "Metal3", "Metal5", side)

    # gnd rails at the sides
    wire("Metal4", [(40.0, -24.0), (40.0, 67.0)], 2.0, side)
    for y in (-24.0, 34.0, 67.0):
        via(40.0, y, "Metal3", "Metal4", side)


for side, s in ((-1, "p"), (1, "n")):
    half(side, s)

# tail: resistor and switch on the axis
via(0.0, 0.0, "Metal3", "Metal4")
wire("Metal3", [(-10.5, 0.0), (10.5, 0.0)], 0.8)
tail = Resistor(block, SIZES["RT"]["w"], SIZES["RT"]["l"], -um(SIZES["RT"]["w"]) / 2, -8.95)
via(0.0, tail.high, "Metal1", "Metal4")
wire("Metal4", [(0.0, tail.high), (0.0, 0.0)], 1.0)
switch = Mos(block, "nmosHV", SIZES["MST"]["w"], SIZES["MST"]["l"], SIZES["MST"]["ng"], -6.79, -21.5, thick=True)
block.tap(switch.left, switch.low - 0.65, switch.right - switch.left, 0.6)
block.box("Metal1", switch.left, -24.3, switch.right, switch.low)
for x in (-4.0, 0.0, 4.0):
    via(x, -24.0, "Metal1", "Metal3")
for pad in switch.pads:
    via(pad, switch.gate_y, "Metal1", "Metal3")
wire("Metal3", [(-20.91, switch.gate_y), (20.91, switch.gate_y)], 0.7)
block.pin("Metal3", 0.0, switch.gate_y, "en_buf")

# cascode base line, up the axis to its cap
via(0.0, 8.36, "Metal1", "Metal4")
wire("Metal4", [(0.0, 8.36), (0.0, 36.5)], 0.7)
via(0.0, 36.5, "Metal3", "Metal4")
wire("Metal3", [(0.0, 36.5), (-3.0, 36.5)], 0.7)
via(-3.0, 36.5, "Metal3", "TopMetal1")
block.pin("Metal4", 0.0, 20.0, "vbc")
Capacitor(block, SIZES["CVBC"]["w"], 1.0, 40.0, top=(3.0, 36.5), bottom=(13.5, 67.0), side=-1)

# follower bias line and its cap
wire("Metal3", [(-26.25, 38.0), (26.25, 38.0)], 0.7)
via(3.0, 36.5, "Metal3", "TopMetal1")
wire("Metal4", [(3.0, 36.5), (3.0, 38.0)], 0.7)
via(3.0, 38.0, "Metal3", "Metal4")
block.pin("Metal3", 0.0, 38.0, "vbf")
Capacitor(block, SIZES["CVBF"]["w"], 1.0, 40.0, top=(3.0, 36.5), bottom=(13.5, 67.0))
for side in (-1, 1):
    via(13.5, 67.0, "Metal3", "Metal5", side)

# supply and ground buses
wire("Metal3", [(-24.5, 31.0), (24.5, 31.0)], 1.0)
block.pin("Metal3", 0.0, 31.0, "vcc")
for y in (-24.0, 34.0, 67.0):
    wire("Metal3", [(-40.0, y), (40.0, y)], 2.0)
block.pin("Metal3", 0.0, -24.0, "gnd")

block.write(globals().get("out", "build/gds/buffer.gds"))
