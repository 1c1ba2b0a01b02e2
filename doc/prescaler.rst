Prescaler
=========

The prescaler divides the macro's output by four for the radar's PLL. It hangs on
outp/outn beside the two 50 ohm loads, runs from its own pin vccd, and drives divp/divn
into 2 x 50 ohm through DC blocks. Its schematic is xschem/prescaler.sch, which holds the
input stage (xschem/prescaler_input.sch), the first stage (xschem/prescaler_miller.sch),
two latches (xschem/prescaler_latch.sch), the followers between the stages and the output
pair. Its four inductors live in netlist/weytone.spice, in the subcircuit
weytone_prescaler, beside the resonator's and outside the layout (L8 and L9 below).

How it works
------------

The input followers take outp/outn through about 24 fF of cap_cmim each, so the
prescaler puts at most 10 fF a side on the output (8.7 fF enabled and 7.7 fF disabled at
122 GHz, tt, including the 2 fF plate and wire estimate). Their bases sit on the idiv
line, 0.157 V below vccd, where the bias generator's 100 uA copy of iref drops across RBL.

The first stage is a regenerative (Miller) divider. It is a double-balanced mixer: the
input followers drive its rf pair, and its own outputs halfp/halfn drive the quad. One
half of the quad is cross-coupled and latches, the other half is diode-connected and
damps, so the rf current swaps a negative conductance for a positive one at the input
frequency. L8 (220 pH, Q 15 at 122 GHz) tunes halfp/halfn to about f/2, and a tank whose
conductance is pumped at twice its own frequency grows at half the pump frequency. With
no input both halves carry the same current, their conductances cancel and the stage is
quiet (1.2 to 5.2 mV on halfp - halfn without input in the sweep).

Followers at 0.28 mA shift halfp/halfn down by one Vbe for the clock pairs of the second
stage, a static master-slave CML flip-flop in toggle. Each latch is driven straight from
the other latch's collectors, so no pair carries two Vbe across it. The slave's
outputs drive the output pair directly. The output pair's collectors are fed by L9
(2 nH) from vccd, so the 50 ohm loads take its whole current, and reach divp/divn through
0.5 pF DC blocks.

Every tail and follower load is an rppd from a node one or two Vbe below the line, with
an sg13_hv switch on en to ground. en opens only these switches. The line stays live with
en low, and the prescaler then draws the line's 0.10 mA from vccd (off bench).

Why regenerative
----------------

A static first stage without followers between the latches was tried before at 17.0 mA
and reached only 111 GHz at typical from -8 dBm. A regenerative stage with resistive
loads was tried first here and never divided: with a single-pole load the loop is a
first-order system whose gain is swapped in sign by the input, and such a loop cannot
change the sign of its own output, so a start-up kick decays at every frequency. A tuned
load makes the loop second order and the stage divides (Design failures, Prescaler).
It has a lower limit and no self-oscillation, and at typical it divides from 90 to 145
GHz at -8 dBm.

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
     - the line, sunk by the bias generator's 100 uA iref copy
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

Collector currents at the operating point, tt, 3.3 V, 27 C, no input (plain ngspice
operating point of build/netlist/prescaler.spice). The total is 11.34 mA with the line.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Current
   * - input followers
     - QFP, QFN, npn13G2 Nx=2, 1.7 kohm loads
     - 1.22 mA each
   * - first stage rf pair
     - QRP, QRN, Nx=2, 400 ohm tail
     - 1.49 mA each
   * - first stage quad
     - QAP, QAN, QBP, QBN, Nx=1
     - 0.74 mA each
   * - followers to the second stage
     - QFP, QFN (top level), Nx=1, 8.2 kohm loads
     - 0.28 mA each
   * - latches (master and slave)
     - clock pair Nx=1, track and hold pairs Nx=1, 280 ohm loads, 1.15 kohm tail
     - 1.24 mA a latch
   * - output pair
     - QOP, QON, Nx=1, 720 ohm tail
     - 1.39 mA each
   * - line
     - RBL
     - 0.10 mA

A single npn13G2 at 1 V collector-emitter peaks at 346 GHz fT near 3 mA at Nx=1 and
near 5 mA at Nx=2 (tt, AC run of one device), so every device runs at or below its peak
density. The rf pair is Nx=2 because at Nx=1 the first stage did not divide at
slow_hot even from 58 mV a side.

Results
-------

Tune bench, whole macro with the schematic prescaler
(``signoff sim signoff/weytone.toml tune --corner C -j 1``). The stress figure is the
largest operating-point collector-emitter voltage of any prescaler HBT, read from the
bench's operating points. The macro's own output is about +4 to +6 dBm in these runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - divide_error_ppm
     - div_pout_min_dbm
     - idd_div_ma
     - Prescaler Vce
   * - tt
     - 2.3
     - -9.82
     - 11.96
     - 1.02 V
   * - slow_hot
     - no value: the first stage divides, the second runs free at 17.6 GHz
     -
     -
     -
   * - slow_cold
     - 5.5
     - -12.13
     - 9.61
     - 1.09 V
   * - fast_hot
     - 4.2
     - -8.27
     - 14.47
     - 0.92 V

Off bench (``signoff sim signoff/weytone.toml off --corner C -j 1``): the disabled
prescaler's largest Vce is 0.42 V at tt and 0.46 V at slow_cold, and it draws 0.103 mA
from vccd at both.

The sweep of the prescaler alone (``make prescaler-sweep``, schematic, driven from a
50 ohm source with 50 ohm to ground a side) is recorded in doc/prescaler_sweep.csv and
plotted in doc/prescaler_sweep.png. It runs from 90 to 150 GHz in 5 GHz steps, and once without input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed
     - Divides at -8 dBm
     - Divides at +5.5 dBm
   * - tt
     - 116 to 128 GHz
     - 90 to 145
     - 90 to 150
   * - slow_hot
     - 106 to 118
     - nowhere
     - 95 only
   * - slow_cold
     - 109 to 121
     - 100 to 130
     - 90 to 135
   * - fast_hot
     - 124 to 134
     - 95 to 145
     - 90 to 150

Without input the first stage stays quiet at every corner, but the second stage runs
free (181 to 305 mV peak to peak on divp - divn in the sweep's run without input), as a
static divider does under a balanced clock, so during start-up the PLL can see a tone
before the VCO's output reaches the prescaler.

The enable record (``make prescaler-enable``, schematic, the prescaler alone with en
rising at 0.5 ns through 1 kohm and the input running) divides at slow_cold 0.06 to
0.18 ns after en crosses half its swing, at 112 and 115 GHz, from -8 and +5.5 dBm, and
its division error from 3 ns after en is 0.7 to 3.1 ppm. Two kicks of 20 uA for 4 ps
after en rises stand in for noise. At slow_hot it does not divide.

What is not met
---------------

At slow_hot the prescaler does not divide. At the macro's output level the first stage
divides and the second stage can't toggle at 55 GHz. At -8 dBm the first stage does
not divide either, because the input followers pass only 35 to 40 mV a side to the rf
pair and the stage needs about 58 mV there. The output at slow_cold is -12.1 dBm
against -10. The three have one cause in common: every tail is an rppd from a node
referenced to vccd through one or two Vbe, so at 3.13 V with wcs resistors the currents
fall by about a fifth from typical (9.6 mA at slow_cold against 12.0 mA at typical),
while fast_hot takes 14.5 mA. A bias whose tail currents follow the iref copy rather
than vccd would give the slow corners typical's currents within the same 12 mA.
