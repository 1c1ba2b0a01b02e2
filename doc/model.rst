Oscillator model
================

The model (model/tank.py) describes one side of the differential core as a half circuit
at the fundamental. T1's base sees L3 to the virtual ground at l3mid and T1's
base-collector capacitance to the cascode's low-impedance emitter. T1's emitter sees C_E,
L1 to the virtual ground at the tail, and L2 in series with the varactor branch (the DC
block, the varactor and its gate feed). The circuit oscillates where the admittance at
the base vanishes:

.. math::

   Y(\omega) = Y_B + \frac{Y_\pi Y_E}{Y_\pi + G_m + Y_E} = 0

with

.. math::

   Y_B = \frac{1}{Z_{L3}} + j\omega C_\mu, \qquad
   Y_E = j\omega C_E + \frac{1}{Z_{L1}} + \frac{1}{Z_{L2} + R_v + 1/(j\omega C_v)}, \qquad
   Y_\pi = g_\pi + j\omega C_\pi, \qquad G_m = g_m e^{-j\omega\tau}

Each inductor is Z_L = jwL + 2 pi (122 GHz) L / 15, as in netlist/inductors.spice. The
imaginary part of Y gives the frequency, taken where the susceptance rises through zero
nearest the expected one, and the real part gives the amplitude, since g_m falls as T1
compresses.

Where each element comes from
-----------------------------

Every element is taken at the corner being judged, from the blocks as CI simulates them
(the core and buffer extracted, the bias block from its schematic), through the corner's
header and netlist. Nothing is fitted to the oscillator's own transient.

.. list-table::
   :header-rows: 1

   * - Element
     - Source
   * - L1, L2, L3
     - the .param values of netlist/weytone.spice, with the stated Q 15 at 122 GHz
   * - C_E
     - the cap_cmim from e1p to ground in the core, read at the operating point
   * - C_mu
     - T1's cbc and cbcx at the operating point (a few fF)
   * - g_pi, C_pi, g_m, tau
     - describing-function averages from driven transients of the blocks
   * - R_v, C_v
     - describing-function averages of the varactor branch, from driven transients
   * - tank noise
     - .noise of the macro at 122 GHz, input-referred to a differential current at the bases
   * - bias-line noise
     - .noise of each varactor level, each segment's gate pair, vb1, vb2, vb2 - vb1, vtune and
       the tail, 100 kHz to 10 MHz
   * - bias sensitivities
     - driven runs at the 122 GHz swing with vb1 or vb2 moved 10 mV, or 0.5 mA more into the
       tail, and driven line runs with one varactor level moved 10 mV, each solved by the
       model
   * - tank susceptance slope
     - the AC run of the tank admittance at the 122 GHz tuning

The driven transients (benches/model_drive.sp) hold the macro's blocks and inductors as in
weytone_open, with a zero-volt probe in each resonator inductor, and force the base
difference with a floating sine source, so the bases' common mode stays free. The
fixture adds 1 Gohm across the line ends, without which the operating point fails at
slow_hot at some tunings (doc/failures.rst); it adds 1 nS to a tank of a few mS. Each runs
0.45 ns, and the fundamentals are taken over the last 0.25 ns at the drive frequency. The
varactor gate's DC settles through its feed with a time constant near 0.5 ns, but runs of
0.4 to 0.6 ns move the model's frequency by less than 0.05 GHz at every corner. From
the base and emitter port currents, with C_mu and C_E taken out, we get Y_pi and G_m; from
the voltage and current at the varactor end of L2 we get R_v and C_v. The runs are:

1. Three swings at 0.6 V (0.7, 0.45 and 0.25 V a side, which span the corners' swings)
   at the small-signal zero of the tank admittance. They give T1's averages as a function
   of its base-emitter amplitude, straight between the runs.
2. The varactor branches alone, driven through their lines with the bases held together
   (benches/model_line.sp), at every 50 mV of vtune, 4 cycles after 2.
3. One anchor run at each of 0, 0.6 and 1.2 V, at the swing and frequency that steps 1
   and 2 predict. Each anchor shifts T1's averages and corrects the varactor branch at
   its tuning, and between the tunings the shift is a parabola and the correction a
   straight line.

We take the varactor from transients, not from an AC run, because the kit's RF varactor
card gives different answers in the two. At 0.6 V and typical the branch is 288.6 fF and
1.63 ohm in AC, and 346 fF and 1.47 ohm in a transient with a 20 mV drive. The transistors'
frequency follows the transient.

The tank's Q that the model prints is w0 B' / 2G. B' is the susceptance slope of the
tank at the 122 GHz tuning from an AC run of the blocks (98.7 fS s at typical against the
model's own 100.6 fS s). G, the resonator's loss, is the real part of the model's
admittance without G_m, so it comes from the inductors' stated Q and the driven runs'
R_v and g_pi and not from an AC run. An AC run of the running circuit can't part its loss
from its gain, and with the core disabled the tank is another one. G does not enter the
phase noise, as the next section shows.

Phase noise
-----------

The phase noise is an estimate from .noise, since ngspice has no periodic noise analysis.
The tank term is

.. math::

   \mathcal{L}(\Delta f) = \frac{S_i}{V_0^2 B'^2 (2\pi\Delta f)^2}

on the differential tank, with S_i the tank's noise current density from .noise, V_0 the
model's differential swing and B' the susceptance slope from the AC run. With Q = w0 B' / 2G,
P_s = V_0^2 G / 2 and F = S_i / 4kTG, this is Leeson's (2FkT/P_s)(f0/2Q df)^2, so the
loss G drops out. Each low-frequency source adds its own term, (K v)^2 / 2 df^2, its
density v times its sensitivity K:

- vtune at the largest local KVCO inside the band, on the 5 mV curve;
- each varactor level (vvar, vvar_mid, vvar_low) at its own sensitivity;
- each segment's gate pair at half its level's sensitivity, the two gates being
  independent (the noise of their difference is used, so the level's share is not
  counted twice);
- vb1 and vb2 together, since vb2 follows vb1 and their noise is correlated; the cross
  density comes from the noise of their difference;
- the tail, from the core's own noise sources at the tail node, since the share that the
  bias lines bring there is already in the vb1 and vb2 term.

The sensitivities to vb1, vb2 and the tail come from four more driven runs at the
122 GHz tuning, swing and frequency: one as it is, and one each with vb1 or vb2 moved
10 mV, or 0.5 mA more into the tail. Each run shifts T1's averages and the varactor
branch as an anchor does, and the model is solved again. At typical this gives
-18.1 GHz/V for vb1, +8.7 GHz/V for vb2 and +44.3 GHz/V for the tail voltage
(``signoff sim signoff/weytone.toml model --corner tt``, commit 16f8dd8), where the
small-signal zero of the tank moves only 1.8, 2.1 and -19.8 GHz/V, so the running
oscillator's own response is the one that counts. The bench prints both.

The levels and their gates are found in the simulated netlist: a level is a core port
named vvar*, its gates are the far ends of the rppd feeds from it, and each gate's side
is the L2 node that its DC block meets. The bench fails when a level has no gate on
either side, so a renamed net can't drop a term. Each level's sensitivity comes from
line runs at the 122 GHz tuning, swing and frequency, one as it is and one with each
level moved 10 mV, each branch solved by the model as the curve's are. At typical the
three give -2.51, -3.18 and -0.16 GHz/V, -5.85 GHz/V together against the curve's
5.66 GHz/V at 122 GHz, which the bench prints as a check.

The bench writes every term against offset to phase_noise.csv and prints them at 1 MHz.

The bench
---------

``python3 -m model.bench`` is the model bench of signoff/weytone.toml. At each corner it
runs the blocks as above, solves the model every 50 mV from 0 to 1.2 V and writes
curve.csv, the curve at 5 mV steps through the 50 mV points by a monotone cubic, from
which ``make chirp-curve`` makes the chirp table. It then runs the macro's own transient
at 0, 0.6 and 1.2 V in a folder of its own (benches/model_macro.sp, started from a kick,
1.5 ns, with the running frequency taken over 0.75 to 1.5 ns, which gives the tune
bench's 1 to 2 ns figure within 13 MHz) and prints f_error_max_ghz at every corner, since
the agreement does not depend on where 122 GHz lies.

Where the curve spans 121 to 123 GHz, the macro's run goes on one more ngspice thread
beside the bias and noise runs, and the bench also prints kvco_ratio (over the 5 mV
steps of the monotone cubic that reach into 121 to 123 GHz, so that no single 50 mV step
across a band edge sets it), the tuning for 122 GHz, the phase-noise terms and
pn_1mhz_dbc. Last, it writes a curve table from curve.csv, runs the chirp testbench on
it with the committed chirp table, and prints the count as chirp_failures, which the
project row chirp_table_on_model judges at typical (doc/chirp.rst). Where the curve does
not span the band, the bench leaves out the noise runs and the chirp testbench, prints a
comment line that says so, and gives kvco_ratio and pn_1mhz_dbc no figure, so those two
rows fail at that corner. The bench exits non-zero only when a simulation or a
measurement fails.
One corner takes about 3 minutes. ``make model-agreement`` runs the bench at every
corner and records the agreement in doc/model_agreement.rst.
