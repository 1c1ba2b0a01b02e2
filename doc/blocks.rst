Blocks
======

The oscillator is three xschem schematics, core, buffer and bias, joined by a
hand-written top level (netlist/weytone.spice) that also holds the lumped inductors.
The prescaler on outp/outn is a fourth (xschem/prescaler.sch with its input stage,
regenerative first stage and latch), described in doc/prescaler.rst, and its L8 and L9
sit in the same top level. Each inductor is the
``ind_q15`` subcircuit: an inductance with the series resistance that gives Q 15 at
122 GHz. The inductors stay outside the layout, which is why their ends are ports of
the blocks.

Core
----

T1 (npn13G2, Nx=10) is a common-collector Colpitts transistor on each side. Its base
reaches vb1 through L3 (30.85 pH), and the two L3s meet at l3mid, which sits behind a
49 ohm rppd to the decoupled vb1 line. In the differential mode l3mid is a virtual
ground, so the resistor only damps the common mode. At each emitter are a fixed
cap_cmim CE (11 um square), L1 (100 pH) to the shared tail, and L2 (28 pH) to the
varactor. The varactor is 70 sg13_lv_nmos devices with rfmode=1 (w 2 um, l 0.5 um, ng 2)
in three segments of 20, 20 and 30, each behind its own cap_cmim DC block (16, 16 and
19.6 um square, the same area per device) and with its own gate fed through 250 ohm.
Source and drain sit on vtune. The gates sit at three levels, vvar (1.08 V at typical),
vvar_mid and vvar_low, about 0.2 and 0.4 V below it, so the three C-V steps fall about
0.2 V apart along vtune and the curve rises over about 0.6 V rather than 0.4 V. The
segment on the lowest level steps first, near vtune 0, where every other segment is
still in inversion and a femtofarad moves the frequency least, so it is the largest.
With L3 at 30.85 pH the range at typical lies 0.4 GHz outside the band at each end at
the benches' 0.1 ps step (at a resolved step its low end lies on the band's edge), and
the model's slope within the band stays between 4.3 and 5.9 GHz/V. The transistors'
in-band slope is not measured, and is lower at the band's low end. T2 (Nx=10) is the
common-base cascode on each T1 collector, with its base
on the decoupled vb2 line and a collector load of L4 (5 pH) to the tap and L5 (15 pH)
with a 36 ohm rppd to vcc. The tail is a 13 ohm rppd in series with a 200 um sg13_hv
switch gated by en_core.

At typical the core draws about 31 mA. The DC stack at 3.3 V is 0.70 V on the tail
node, 1.2 V across T1 and 1.35 V across T2.

Buffer
------

The tap drives, through a 55 fF cap_cmim, an emitter follower on each side whose base
is biased from vbf through 660 ohm. A 243 ohm rppd with a 0.6 pF decoupling capacitor
sits in each follower collector. Since vbf does not follow vcc, that resistor takes up
most of the supply's rise and keeps the follower below 1.6 V collector-emitter at
fast_hot. A 17 ohm damping resistor takes each follower emitter to a cascode pair,
whose collectors carry L7 (70 pH) to vcc and feed the 50 ohm loads through a 38 fF
series cap_cmim. A 590 ohm rppd on each output adds loss below the band, which keeps
the stability factor above 1. The follower loads and the pair's tail each have an
sg13_hv switch gated by en_buf. The buffer inverts: colp drives outp and is driven from
the p side.

The prescaler's current on vccd counts with vcc's in the specification's 70 mA, so the
buffer runs at about half its first current. At typical the pair's tail carries 8.1 mA
and each follower 2.2 mA, 12.5 mA in all at the operating point against 24.3 mA
before. The output at typical sits about 10 dB above the -8 dBm row, and slow_hot, where
the HBTs are slowest, keeps 2.4 dB. The pair keeps its Nx=4 at 4 mA a side, because
its base resistance matters more than its current density here: Nx=2 gave 0.4 dB less
at slow_hot in trial runs. The follower keeps Nx=2 for the same reason (Nx=1 gave 2 dB
less).

=====  ================================  =========  ============================
Name   Device                            Value      At tt
=====  ================================  =========  ============================
CIN    cap_cmim, 6 um square             55 fF      AC coupling from the tap
RBF    rppd, w 0.5 um, l 1 um            660 ohm    follower base bias from vbf
QF     npn13G2, Nx=2                                2.2 mA, 1.18 V
RCF    rppd, w 5 um, l 4.4 um            243 ohm    0.54 V drop
CB     cap_cmim, 20 um square            0.6 pF     follower collector decoupling
RD     rppd, w 12 um, l 0.5 um           17 ohm     damping into the pair's base
REF    rppd, w 1 um, l 2.2 um            640 ohm    follower load, 2.2 mA
MSF    sg13_hv_nmos, 20/0.45 um, ng 4               follower load switch
Q1     npn13G2, Nx=4                                4.05 mA, 1.17 V
Q2     npn13G2, Nx=4                                cascode, 1.40 V
CS     cap_cmim, 5 um square             38 fF      DC block and match with L7
RSH    rppd, w 1 um, l 2 um              590 ohm    output loss below the band
RT     rppd, w 4.2 um, l 1 um            79 ohm     tail, 8.1 mA
MST    sg13_hv_nmos, 160/0.45 um, ng 16             tail switch, 72 mV
CVBC   cap_cmim, 25 um square                       vbc decoupling
CVBF   cap_cmim, 25 um square                       vbf decoupling
=====  ================================  =========  ============================

The currents and voltages in the last column come from an operating point of the whole
macro at tt with vtune 0.6 V (extracted core and buffer, schematic bias), run in plain
ngspice on the netlists of the tune run below. The rppd values are the kit's nominal
sheet and contact resistance.

The macro's own figures come from the tune bench's deck run with the prescaler's input
stage on outp/outn in place of the whole prescaler, so that vcc and vccd can be read
apart (``signoff sim signoff/weytone.toml tune --corner C`` on that copy, extracted core
and buffer). vccd then carries only the input stage.

=======================================  ======  ========  =========  ========
Figure                                   tt      slow_hot  slow_cold  fast_hot
=======================================  ======  ========  =========  ========
Current into vcc, highest tuning (mA)    56.90   44.32     55.04      55.15
Current into vccd, input stage (mA)      3.04    2.49      2.57       3.55
Output power, lowest tuning (dBm)        1.94    -5.55     0.68       2.05
=======================================  ======  ========  =========  ========

Before this change the same runs gave 68.55 mA into vcc at tt and -3.22 dBm at
slow_hot.

Bias
----

iref flows into a diode-connected sg13_hv nmos, whose copies and a pmos mirror feed every
line. The lines stay live whatever en does, so enabling the macro only closes the
switches. Two sg13_hv inverter stages make en_core and en_buf from en.

vb1 is the old stack: an npn diode, a trim rppd and a second diode, buffered by an npn
follower with a collector rppd. It puts 100 uA times an rppd on the core's tail node, so
the tail current is a ratio of two rppd and does not follow the resistor corner. Eight
120 um cap_cmim (0.17 nF) from the top of the stack (ref1) to ground put a pole near
100 kHz on its 9 kohm, because the reference mirror's flicker noise on that node gave vb1
47.7 nV/rtHz at 1 MHz, and vb1 and vb2 together then set the phase noise.

vb2 is built on top of vb1. A 200 uA copy runs into a diode (QR3) and a resistor (RX2)
that end on the vb1 line, and half of it is taken through a diode-connected pmos (MR2)
by an nmos copy. A pmos follower four times MR2's size, with a 400 uA pull-up, repeats
the top of that stack on vb2. QR3's Vbe stands in for T2's, so T1's collector sits
0.39 V above its base at typical and 0.47 V at fast_hot instead of following vcc. At
3.13 V the 200 uA copy runs short of headroom and the gap falls to 0.22 V at slow_hot
and 0.12 V at slow_cold. Five
0.1 nF cap_cmim from the follower's gate to vb1 keep the noise of vb2 against vb1 at
12 nV/rtHz at 1 MHz at typical (20 nV/rtHz at slow_hot).

Two 20 pF cap_cmim hold vb1 and vb2 against the base current step at enable, which
otherwise rings for some 15 ns with a period near 3 ns.

vvar is a Vbe multiplier (QV with RVT over RVB, about 1.4 Vbe) fed with 100 uA, so it has
no rppd term and falls about 1.4 mV/K. A 100 kohm rppd and eight 21 pF cap_cmim filter
it to 0.39 nV/rtHz at 1 MHz at typical (0.52 at worst). The two lower levels are taps on
the multiplier's own string, RVT split at 0.82 of vmul and RVB at 0.64 of it, each with
its own 100 kohm and eight 21 pF filter. Nothing may draw current from a filtered line,
since 10 uA through 100 kohm would move it by 1 V, and the gates draw none. The taps
scale with vmul, so the step between levels shrinks as temperature rises:

=======  ========  ==========  ==========
Temp     vvar      vvar_mid    vvar_low
=======  ========  ==========  ==========
-40 C    1.176 V   0.962 V     0.742 V
27 C     1.082 V   0.885 V     0.683 V
125 C    0.938 V   0.767 V     0.593 V
=======  ========  ==========  ==========

These come from ``signoff sim benches/record.toml bias_dc --corner tt --at temp=T``
(schematic, typical process, 3.3 V).

vbf is ground referenced: two npn diodes and a replica rppd (RRF), repeated by a pmos
follower. The buffer's tail node then sits at 100 uA times RRF, so the pair's current
is a ratio of rppd and follows neither vcc nor the resistor corner. vbc sits halfway
between vcc and vbf (RDC1 and RDC2 through the old pmos follower), which splits the
rest of the supply between the pair and its cascode. The cascode's base current and the
pmos follower's drop keep it about 0.1 V below the midpoint. Its pull-up RUC (w 2 um, l 11 um)
carries 0.37 mA at typical, which still covers the cascode's base current at every
corner. It carried 0.65 mA before the buffer's current was cut, and the change moved vbc
from 2.81 to 2.75 V at typical.

=======  ================  ==========================================
Line     At typical        Set by
=======  ================  ==========================================
vb1      1.65 V            RVB1 (w 1 um, l 32.95 um)
vb2      vb1 + 1.25 V      RX2 (w 1 um, l 26 um)
vvar     1.08 V            RVT over RVB (17 and 40 um in all)
vbf      2.6 V             RRF (w 1 um, l 29 um)
vbc      2.75 V            RDC1 and RDC2 (8 um each), RUC
=======  ================  ==========================================

The noise figures come from the bias_noise bench: .noise of the whole enabled macro
at 1 MHz, read at vvar, at a varactor gate, at vb2 against vb1, at vb1 and at the
on-chip vtune node, in ``signoff sim signoff/weytone.toml bias_noise`` at each corner.

=====================  ======  ========  =========  ========
Node (nV/rtHz)         tt      slow_hot  slow_cold  fast_hot
=====================  ======  ========  =========  ========
vvar                   0.39    0.39      0.30       0.52
varactor gate          2.11    2.54      1.93       2.35
vb2 against vb1        12.4    19.5      8.4        17.7
vb1                    5.1     5.1       4.3        6.2
vtune (1 kohm source)  4.07    4.69      3.59       4.69
=====================  ======  ========  =========  ========

Schematic conventions
---------------------

Every device carries a short note with the reason for its size. The core and the
buffer are drawn (doc/layout.rst), and the macro's benches simulate their extracted
netlists, so their schematics carry no wire estimates. The bias block stays schematic,
and its estimated wire loads are ideal capacitors marked ``lvs_ignore=open``, which
stay in build/netlist (the netlists that are simulated) and drop out of build/lvs. The MOS devices leave as, ad, ps and pd at 0, and IHP's sg13_lv and
sg13_hv subcircuits then compute them from w and ng, as their model files show. The
built netlists were read to confirm that no instance sets them.
