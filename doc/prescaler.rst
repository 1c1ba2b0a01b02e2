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
prescaler alone (weytone_prescaler) at 122 GHz, including the 2 fF plate and wire
estimate, gives 7.7 fF a side enabled and disabled at typical, and 8.9 fF enabled and
8.1 fF disabled at slow_hot (ss, wcs, 125 C, 3.13 V).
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

A second switch on en, at least twice as wide, stands between each tail and its source's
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

Each current below is set by its source's degeneration width against QD's, so it is
the design value at every corner. The whole prescaler's measured current comes from the
tune bench further down.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Current
   * - input followers
     - QFP, QFN, npn13G2 Nx=2, source loads
     - 1.25 mA each
   * - first stage rf pair
     - QRP, QRN, Nx=1, source tail QST (Nx=2)
     - 1.4 mA in all
   * - first stage quad
     - QAP, QAN, QBP, QBN, Nx=1
     - a quarter of the rf tail each
   * - followers to the second stage
     - QFP, QFN (top level), Nx=1, source loads
     - 0.45 mA each
   * - latches (master and slave)
     - clock, track and hold pairs Nx=1, 180 ohm loads, source tail
     - 1.7 mA a latch
   * - output pair
     - QOP, QON, Nx=1, source tail QSTO (Nx=2)
     - 2.9 mA in all
   * - bias
     - RBL, MPD, MPO, QD, MNH, RPD
     - 0.35 mA

A single npn13G2 at 1 V collector-emitter peaks at 346 GHz fT near 3 mA at Nx=1 and
near 5 mA at Nx=2 (tt, AC run of one device), so every device runs at or below its peak
density. The rf pair is Nx=1 at 1.4 mA because the first stage starts from the least
input at slow_hot there. A larger rf pair loads the followers more, and a larger rf
current damps the tank through the diode-connected half of the quad more than it pumps
it (Design failures, Prescaler).

Results
-------

Tune bench, whole macro with the schematic prescaler and the extracted core and buffer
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
     - 4.0
     - -8.89
     - 11.67
     - 1.06 V
     - +1.9 dBm
   * - slow_hot
     - 9.4
     - -13.00
     - 11.29
     - 1.03 V
     - -5.7 dBm
   * - slow_cold
     - 26.2
     - -9.05
     - 11.55
     - 1.17 V
     - +0.7 dBm
   * - fast_hot
     - 5.6
     - -9.40
     - 11.61
     - 1.26 V
     - +2.0 dBm

The largest Vce is QD's at every corner but fast_hot, where it is a latch's tail source.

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
     - 95 to 140
     - 90 to 150
     - -10.0 to -8.6 dBm
   * - slow_hot
     - 106 to 118
     - nowhere
     - 90 to 125
     - -14.0 to -11.1 dBm
   * - slow_cold
     - 109 to 121
     - 95 to 135
     - 90 to 150
     - -10.6 to -8.8 dBm
   * - fast_hot
     - 124 to 134
     - 100 to 140
     - 90 to 150
     - -10.5 to -9.1 dBm

Without input the first stage stays quiet at every corner (3 to 13 mV on halfp - halfn),
but the second stage runs free (200 to 256 mV peak to peak on divp - divn), as a static
divider does under a balanced clock, so during start-up the PLL can see a tone before
the VCO's output reaches the prescaler.

The enable record (``make prescaler-enable``, schematic, the prescaler alone with en
stepping at 0.5 ns through 1 kohm and the input running) is in the run logs. en crosses
half its swing at 0.85 ns, 0.35 ns after its source steps, since the switches put about
280 um of sg13_hv gate on it. With the whole macro on the pin, an AC run gives 0.75 to
0.80 pF with en high and 0.43 to 0.47 pF with en low over the four corners (100 MHz,
schematic, ``make en-input``).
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
     - 0.29 ns, 0.28 ns
     - 3.0 ppm, 2.9 ppm
   * - slow_cold
     - +5.5 dBm
     - 0.27 ns, 0.27 ns
     - 1.7 ppm, 5.0 ppm
   * - slow_hot
     - -8 dBm
     - does not divide
     - -
   * - slow_hot
     - +5.5 dBm
     - 0.80 ns, 0.81 ns
     - 4.9 ppm, 7.3 ppm

What is not met
---------------

At slow_hot the prescaler does not divide from -8 dBm anywhere from 90 to 150 GHz. The
followers pass about 40 mV a side to the rf pair there, and the first stage needs more.
In the macro it divides at every tuning of every corner, since the macro's own output at
slow_hot is -4.6 to -5.7 dBm, and alone it divides from +5.5 dBm over 90 to 125 GHz.
The attempts are in Design failures, Prescaler.

The output at slow_hot is -13.0 dBm in the tune bench against the plan's -10 dBm, and
-14.0 to -11.1 dBm in the sweep. The master swings about three quarters of its typical
swing at slow_hot, and the output pair follows it. The changes that helped (more output
current, larger latch loads, faster clock followers) gave about 1.2 dB together but take
the typical current past the 12 mA budget.

In the sweep the output falls to -10.0 to -10.6 dBm at the edges of the range at tt,
slow_cold and fast_hot. The tune bench's figures at those corners are -8.9 to -9.4 dBm.

Every figure here comes from the schematic with wire estimates. The prescaler has no
layout yet, so the margins of 0.33 mA at typical and 0.34 V of Vce at fast_hot are still
to be checked on an extracted layout.
