Prescaler
=========

The prescaler divides the macro's output by four for the radar's PLL. It hangs on
outp/outn beside the two 50 ohm loads, runs from its own pin vccd, and drives divp/divn
into 2 x 50 ohm through DC blocks. Its schematic is xschem/prescaler.sch, which holds the
input stage and bias (xschem/prescaler_input.sch), the first stage
(xschem/prescaler_miller.sch), two latches (xschem/prescaler_latch.sch), the followers
between the stages and the output pair. Its four inductors live in netlist/weytone.spice,
in the subcircuit weytone_prescaler, beside the resonator's and outside the layout (L8
and L9 below).

How it works
------------

The input followers take outp/outn through about 30 fF of cap_cmim each, so the
prescaler puts at most 10 fF a side on the output. A plain ngspice AC run of the
prescaler alone at 122 GHz, including the 2 fF plate and wire estimate, gives 9.0 fF
enabled and 7.8 fF disabled at typical, and 9.7 and 8.3 fF with the ss and wcs models.
The followers' bases sit on the line, 0.16 V below vccd.

The first stage is a regenerative (Miller) divider. It is a double-balanced mixer: the
input followers drive its rf pair, and its own outputs halfp/halfn drive the quad. One
half of the quad is cross-coupled and latches, the other half is diode-connected and
damps, so the rf current swaps a negative conductance for a positive one at the input
frequency. L8 (250 pH, Q 15 at 122 GHz) tunes halfp/halfn to about f/2, and a tank whose
conductance is pumped at twice its own frequency grows at half the pump frequency. With
no input both halves carry the same current, their conductances cancel and the stage is
quiet.

Followers at 0.45 mA shift halfp/halfn down by one Vbe for the clock pairs of the second
stage, a static master-slave CML flip-flop in toggle. Each latch is driven straight from
the other latch's collectors, so no pair carries two Vbe across it. The slave's
outputs drive the output pair directly. The output pair's collectors are fed by L9
(2 nH) from vccd, so the 50 ohm loads take its whole current, and reach divp/divn through
0.5 pF DC blocks.

Bias
----

Every tail and follower load is an npn13G2 current source, so the currents follow the
bias generator's 100 uA iref copy rather than vccd, Vbe or the resistor corner. The copy
sinks from idiv through MPD, an sg13_hv_pmos diode whose source is the line. MPO, twice
MPD's width, sends 0.2 mA from the line into QD (Nx=1 with rppd degeneration), and MNH, an
sg13_hv_nmos follower from QD's collector, holds QD's base level on the bias line and
carries the sources' base currents. RBL (about 430 ohm) feeds the line from vccd with the
0.3 mA of both PMOS, so the line keeps its level.

Each source is an npn13G2 whose base is on the bias line, with its own rppd degeneration
and an sg13_hv_nmos switch on en below it. The degeneration is 1.8 um long and 2 um wide
per mA (about 0.27 V), and each switch is 8 um wide per mA, so every source copies QD in
the ratio of the widths. QD runs at a lower current density than the sources, which
makes their Vbe 30 to 50 mV larger, and the widths carry the measured correction. That
offset grows with temperature, so slow_hot runs about 4 % below typical.

A second switch on en, twice as wide, stands between each tail and its source's
collector. With en low both switches are open, the source's collector falls to its base
and every source stays far below 1.6 V. Where a tail sits high (the output pair and the
followers' loads) an rppd in series with that switch takes the excess, so that no source
exceeds 1.6 V at fast_hot and none falls below 0.55 V at slow_hot or slow_cold.

en opens only these switches. The line and the bias line stay live with en low, and the
prescaler then draws 0.35 mA from vccd (off bench).

Why regenerative
----------------

A static first stage without followers between the latches was tried before at 17.0 mA
and reached only 111 GHz at typical from -8 dBm. A regenerative stage with resistive
loads was tried first here and never divided: with a single-pole load the loop is a
first-order system whose gain is swapped in sign by the input, and such a loop cannot
change the sign of its own output, so a start-up kick decays at every frequency. A tuned
load makes the loop second order and the stage divides (Design failures, Prescaler).
It has a lower limit and no self-oscillation.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vccd, gnd
     - supply
     - 3.13 to 3.47 V
   * - inp, inn
     - input
     - from outp/outn
   * - idiv
     - bias
     - MPD's drain, sunk by the bias generator's 100 uA iref copy
   * - en
     - input
     - opens the tail and follower-load switches
   * - divp, divn
     - output
     - f/4 into 2 x 50 ohm, through the DC blocks
   * - halfp, halfn
     - inductor
     - L8 to vccd, the first stage's tank
   * - colp, coln
     - inductor
     - L9 to vccd, the output pair's feed

Devices
-------

Collector currents at the operating point without input (plain ngspice operating point
of build/netlist/prescaler.spice with L8 and L9, schematic). The slow_hot column shows
the bias holding the currents at the corner where rppd tails lost a fifth (Design
failures, Prescaler).

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - tt
     - slow_hot
   * - input followers
     - QFP, QFN, npn13G2 Nx=2, source loads
     - 0.88 mA each
     - 0.85
   * - first stage rf pair
     - QRP, QRN, Nx=2, source tail QST (Nx=2)
     - 2.32 mA in all
     - 2.23
   * - first stage quad
     - QAP, QAN, QBP, QBN, Nx=1
     - a quarter of the rf tail each
     -
   * - followers to the second stage
     - QFP, QFN (top level), Nx=1, source loads
     - 0.46 mA each
     - 0.46
   * - latches (master and slave)
     - clock, track and hold pairs Nx=1, 180 ohm loads, source tail
     - 1.67 mA a latch
     - 1.62
   * - output pair
     - QOP, QON, Nx=1, source tail QSTO (Nx=2)
     - 2.94 mA in all
     - 2.84
   * - bias
     - RBL, MPD, MPO, QD, MNH, RPD
     - 0.35 mA
     - 0.35 mA
   * - whole prescaler
     -
     - 11.63 mA
     - 11.32 mA

A single npn13G2 at 1 V collector-emitter peaks at 346 GHz fT near 3 mA at Nx=1 and
near 5 mA at Nx=2 (tt, AC run of one device), so every device runs at or below its peak
density. The rf pair is Nx=2 because at Nx=1 the first stage needs more input at
slow_hot.

Results
-------

Tune bench, whole macro with the schematic prescaler
(``signoff sim signoff/weytone.toml tune --corner C -j 1``). The stress column is the
largest operating-point collector-emitter voltage of any prescaler HBT, read from the
bench's operating points, and the macro's own output (pout_min_dbm) is the prescaler's
input.

.. list-table::
   :header-rows: 1

   * - Corner
     - divide_error_ppm
     - div_pout_min_dbm
     - idd_div_ma
     - Prescaler Vce
     - Macro output
   * - tt
     - 2.1
     - -8.86
     - 11.81
     - 1.06 V
     - +5.6 dBm
   * - slow_hot
     - 2.0
     - -11.95
     - 11.42
     - 1.03 V
     - -3.5 dBm
   * - slow_cold
     - 29.3
     - -9.02
     - 11.69
     - 1.17 V
     - +3.8 dBm
   * - fast_hot
     - 4.7
     - -9.37
     - 11.74
     - 1.26 V
     - +5.6 dBm

The largest Vce is QD's at every corner but fast_hot, where it is a latch's tail source.
The smallest, a source's, is 0.56 V at slow_hot and 0.63 V at slow_cold.

Off bench (``signoff sim signoff/weytone.toml off --corner C -j 1``): the disabled
prescaler's largest Vce is QD's, 1.04 V at tt and 1.15 V at slow_cold, and it draws
0.356 mA from vccd at tt and 0.351 mA at slow_cold.

The sweep of the prescaler alone (``make prescaler-sweep``, schematic, driven from a
50 ohm source with 50 ohm to ground a side) is recorded in doc/prescaler_sweep.csv and
plotted in doc/prescaler_sweep.png. It runs from 90 to 150 GHz in 5 GHz steps, and once
without input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed
     - Divides at -8 dBm
     - Divides at +5.5 dBm
     - Output where it divides
   * - tt
     - 116 to 128 GHz
     - 90 to 140
     - 90 to 150
     - -9.9 to -8.5 dBm
   * - slow_hot
     - 106 to 118
     - nowhere
     - 90 to 125
     - -13.3 to -10.6 dBm
   * - slow_cold
     - 109 to 121
     - 90 to 135
     - 90 to 150
     - -10.4 to -8.6 dBm
   * - fast_hot
     - 124 to 134
     - 95 to 140
     - 90 to 150
     - -10.4 to -8.9 dBm

Without input the first stage stays quiet at every corner (3 to 12 mV on halfp - halfn),
but the second stage runs free (200 to 256 mV peak to peak on divp - divn), as a static
divider does under a balanced clock, so during start-up the PLL can see a tone before
the VCO's output reaches the prescaler.

The enable record (``make prescaler-enable``, schematic, the prescaler alone with en
stepping at 0.5 ns through 1 kohm and the input running) is in the run logs. en crosses
half its swing at 0.85 ns, since the switches put about 280 um of sg13_hv gate on it.
Two kicks of 20 uA for 4 ps after en rises stand in for noise. A point divides when every
divided period from some time on lies within tolerance and the division error from 3 ns
after en is at most 250 ppm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Divides after en (112 GHz, 115 GHz)
     - Error from 3 ns
   * - slow_cold
     - -8 dBm
     - 0.31 ns, 0.35 ns
     - 2.8 ppm, 2.8 ppm
   * - slow_cold
     - +5.5 dBm
     - 0.26 ns, 0.24 ns
     - 4.0 ppm, 3.6 ppm
   * - slow_hot
     - -8 dBm
     - does not divide
     - -
   * - slow_hot
     - +5.5 dBm
     - 0.70 ns, 0.71 ns
     - 1.4 ppm, 1.0 ppm

What is not met
---------------

At slow_hot the prescaler does not divide from -8 dBm anywhere from 90 to 150 GHz. The
input followers pass 36 to 42 mV a side to the rf pair there, and the first stage needs
about 55 mV. It divides at slow_hot from the macro's own level in the tune bench (-2.2
to -3.5 dBm) and from +5.5 dBm over 90 to 125 GHz. The attempts are in Design
failures, Prescaler.

The output at slow_hot is -11.9 dBm in the tune bench against -10, and -13.3 to -10.6
dBm in the sweep. The master swings 0.45 V peak to peak at slow_hot against 0.58 V at
typical, and the output pair follows it. The changes that helped (more output current,
larger latch loads, faster clock followers) together reach -11.7 dBm but take the
typical current to about 12.0 mA.

In the sweep the output falls to -10.4 dBm at the top of the band at slow_cold and
fast_hot from +5.5 dBm, and to -10.1 dBm at fast_hot from -8 dBm. The tune bench's
figures at those corners are -9.0 and -9.4 dBm.

Every figure here comes from the schematic with wire estimates. The prescaler has no
layout yet, so the margins of 0.19 mA at typical and 0.34 V of Vce at fast_hot are still
to be checked on an extracted layout.
