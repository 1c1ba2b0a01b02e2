Blocks
======

The macro is three xschem schematics joined by a hand-written top level
(netlist/weytone.spice) that also holds the lumped inductors. Each inductor is the
``ind_q15`` subcircuit: an inductance with the series resistance that gives Q 15 at
122 GHz. The inductors stay outside the layout, which is why their ends are ports of
the blocks.

Core
----

T1 (npn13G2, Nx=10) is a common-collector Colpitts transistor on each side. Its base
reaches vb1 through L3 (32 pH), and the two L3s meet at l3mid, which sits behind a
49 ohm rppd to the decoupled vb1 line. In the differential mode l3mid is a virtual
ground, so the resistor only damps the common mode. At each emitter are a fixed
cap_cmim CE (11 um square), L1 (100 pH) to the shared tail, and L2 (28 pH) to a
cap_cmim DC block and the varactor. The varactor is an sg13_lv_nmos with rfmode=1
(w 2 um, l 0.5 um, ng 2, m 70) whose gate is fed from vvar through 10 kohm and whose
source and drain sit on vtune. With the gate near 1.1 V its C-V step falls inside the
tuning range. T2 (Nx=10) is the common-base cascode on each T1 collector, with its base
on the decoupled vb2 line and a collector load of L4 (5 pH) to the tap and L5 (15 pH)
with a 36 ohm rppd to vcc. The tail is a 16 ohm rppd in series with a 200 um sg13_hv
switch gated by en_core.

At typical the core draws about 28 mA. The DC stack at 3.3 V is 0.70 V on the tail
node, 1.2 V across T1 and 1.35 V across T2.

Buffer
------

The tap drives, through a 55 fF cap_cmim, an emitter follower (Nx=2, about 5 mA) on
each side whose base is biased from vbf through 660 ohm. A 40 ohm rppd with a 0.6 pF
decoupling capacitor sits in each follower collector, which keeps its collector-emitter
voltage below 1.6 V at cold. A 25 ohm damping resistor takes each follower emitter to a
cascode pair (Nx=4 each, 20 mA tail), whose collectors carry L7 (70 pH) to vcc and feed
the 50 ohm loads through a 38 fF series cap_cmim. A 590 ohm rppd on each output adds
loss below the band, which keeps the stability factor above 1. The follower loads and
the pair's tail each have an sg13_hv switch gated by en_buf. The buffer inverts: colp
drives outp and is driven from the p side.

Bias
----

iref flows into a diode-connected sg13_hv nmos. Its copies feed three vcc-referenced
lines (vb2, vbf and vbc), each made by a trim rppd from vcc, a diode-connected sg13_hv
pmos and a pmos source follower, so the line sits a trim drop below vcc and follows the
supply. A pmos mirror feeds the vb1 stack (npn diode, trim rppd, npn diode, and an npn
follower with a collector rppd) and the vvar stack (trim rppd and npn diode). Two
sg13_hv inverter stages make en_core and en_buf from en. The lines stay live whatever en
does, so enabling the macro only closes the switches.

Each line is set by one trim resistor:

=======  ============  ==========================
Line     At typical    Trim resistor (rppd, w 1 um)
=======  ============  ==========================
vb1      1.65 V        RVB1, 32.95 um
vb2      vcc - 0.45 V  RVB2, 16.5 um
vvar     1.10 V        RVV, 11.6 um
vbf      vcc - 0.60 V  RVBF, 22.45 um
vbc      vcc - 0.30 V  RVBC, 10.95 um
=======  ============  ==========================

Schematic conventions
---------------------

Every device carries a short note with the reason for its size. Estimated wire loads
are ideal capacitors marked ``lvs_ignore=open``, which stay in build/netlist (the
netlists that are simulated) and drop out of build/lvs (the netlists a layout will be
compared with). The MOS devices leave as, ad, ps and pd at 0, and IHP's sg13_lv and
sg13_hv subcircuits then compute them from w and ng, as their model files show. The
built netlists were read to confirm that no instance sets them.
