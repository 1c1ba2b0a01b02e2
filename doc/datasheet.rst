Weytone datasheet
=================

Weytone is a fundamental 122 GHz voltage-controlled oscillator macro in IHP SG13G2, the
local oscillator of a single-chip industrial distance and level radar. It runs from one
3.3 V rail, tunes from one 0 to 1.2 V control pin, and drives two 50 ohm loads
differentially. A divide-by-four prescaler on the outputs drives the radar's PLL from a
second pair of pins. An FMCW chirp predistortion block turns a linear ramp of frequency
steps into tuning codes for an outside DAC on vtune.

The core is a differential common-collector Colpitts oscillator (T1, npn13G2 Nx=10) with
an sg13_lv nmos varactor behind a 28 pH line at each emitter, so that branch acts as a
tunable inductor, and a common-base cascode (T2) that forms part of the resonator.
Emitter followers with damping resistors drive a cascode output buffer matched to
50 ohm. A generator of diodes, rppd resistors and hv MOS makes every bias voltage from
the 100 uA reference current. Enable only opens or closes sg13_hv switches in the core
tail, the buffer tail and the follower loads, so every bias line stays live while the
macro is off. The prescaler, on its own supply pin vccd, takes the output through
AC-coupled followers and divides it by four into divp/divn (doc/prescaler.rst).
doc/blocks.rst describes each block, and doc/model.rst the oscillator model.

Every figure below names the run that made it and its source:

- extracted: the transistor benches of ``signoff run signoff/weytone.toml``, with the
  core and buffer simulated from their extracted layouts (wiring capacitance, parallel
  fingers merged) and the bias block from its schematic with estimated wire loads;
- model: the model bench of the same run (doc/model.rst), built from block simulations
  at the same corner; every phase-noise figure is an estimate from .noise;
- routed: the chirp logic after the kit's OpenROAD flow.

The run is the clean-clone run of ``.ci/run`` on commit f7ddc75 (1936 s on 8 cores
with nothing else running). The commits after it change documents only.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Notes
   * - vcc
     - supply
     - 3.13 to 3.47 V
     - oscillator, buffer and bias
   * - vccd
     - supply
     - 3.13 to 3.47 V
     - the prescaler, on the same rail as vcc
   * - gnd
     - ground
     - 0 V
     - substrate tie too
   * - vtune
     - input
     - 0 to 1.2 V
     - varactor channels, leakage only; benches drive it through 1 kohm
   * - iref
     - input
     - 100 uA into the pin
     - flows whether en is high or low
   * - en
     - input
     - 0 / vcc
     - high runs the macro; benches drive it through 1 kohm with 50 ps edges; 0.75 to
       0.80 pF with en high and 0.43 to 0.47 pF with en low (100 MHz, schematic,
       ``make en-input``)
   * - outp, outn
     - output
     - 50 ohm each to gnd
     - AC coupled on chip
   * - divp, divn
     - output
     - 50 ohm each to gnd
     - the output divided by four, AC coupled on chip

The chirp logic's ports are in doc/chirp.rst.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.13 to 3.47 V
   * - Temperature
     - -40 to 125 C
   * - Tuning voltage
     - 0 to 1.2 V
   * - Reference current
     - 100 uA
   * - Load
     - 2 x 50 ohm to ground
   * - Chirp logic clock
     - 100 MHz

The sign-off corners are tt (tt, typical passives and HBT, 3.3 V, 27 C), slow_hot
(ss, wcs, 3.13 V, 125 C), slow_cold (ss, wcs, 3.13 V, -40 C) and fast_hot (ff, bcs,
3.47 V, 125 C). Junctions at slow_hot reach 145 to 160 C with self-heating, beyond the
model card's stated range, so its figures are extrapolated.

Figures
-------

Transistor figures are extracted (core and buffer) and come from the sign-off run above.
Where a row is judged at typical alone, the other corners are left empty.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (limit)
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - Source
   * - Frequency at vtune 0 / 0.6 / 1.2 V (GHz)
     - 120.60 / 122.34 / 123.39
     - 110.39 / 113.33 / 114.13
     - 112.79 / 115.29 / 116.86
     - 126.99 / 128.50 / 129.24
     - extracted, tune
   * - Cover margin of 121 to 123 GHz (at least 0 GHz)
     - +0.39 at the 0.1 ps step; fails at a resolved step
     - -8.87
     - -6.14
     - -5.99
     - extracted, tune
   * - Output power at 0 / 0.6 / 1.2 V (at least -8 dBm)
     - 2.16 / 2.00 / 1.91
     - -4.58 / -5.30 / -5.70
     - 0.88 / 0.78 / 0.69
     - 2.25 / 2.07 / 1.98
     - extracted, tune
   * - Supply current into vcc plus vccd (at most 70 mA at tt)
     - 68.48
     - 55.30
     - 66.40
     - 66.73
     - extracted, tune
   * - Current into vccd, the prescaler (mA)
     - 11.67
     - 11.29
     - 11.55
     - 11.61
     - extracted, tune
   * - Division error, worst of 0 / 0.6 / 1.2 V (at most 250 ppm)
     - 4.6
     - 5.2
     - 13.8
     - 1.5
     - extracted, tune; prescaler schematic
   * - Divided output power into 2 x 50 ohm (dBm)
     - -8.88
     - -12.90
     - -9.04
     - -9.39
     - extracted, tune; prescaler schematic
   * - Swing to 90% after enable, worst of 0 / 0.6 / 1.2 V (at most 3 ns)
     - 0.389
     - 0.798
     - 0.443
     - 0.396
     - extracted, startup
   * - Output with en low (at most -40 dBm)
     - -141.7
     - -135.4
     - -140.3
     - -143.4
     - extracted, off
   * - Return-ratio loop gain at zero phase (at least 6 dB at tt)
     - 7.25
     - -
     - -
     - -
     - extracted, loop
   * - HBT collector-emitter at its operating point (at most 1.6 V)
     - 1.403
     - 1.345
     - 1.356
     - 1.501
     - extracted, tune
   * - HBT collector-base at the swing's peak (at most 3.5 V)
     - 1.217
     - 0.773
     - 0.815
     - 1.356
     - extracted, tune
   * - Varactor oxide (at most 1.5 V)
     - 1.119
     - 0.996
     - 1.225
     - 0.957
     - extracted, tune
   * - HBT collector-emitter / collector-base with en low (at most 1.6 / 3.5 V)
     - 1.291 / 1.241
     - 1.111 / 0.946
     - 1.192 / 0.832
     - 1.511 / 1.381
     - extracted, off
   * - Prescaler HBT collector-emitter with en low (V)
     - 1.036
     - 0.941
     - 1.149
     - 0.867
     - off, prescaler schematic
   * - Current into vccd with en low (mA)
     - 0.356
     - 0.350
     - 0.351
     - 0.359
     - off, prescaler schematic
   * - Varactor oxide with en low (at most 1.5 V)
     - 1.116
     - 0.991
     - 1.236
     - 0.952
     - extracted, off
   * - Buffer stability factor, 1 to 400 GHz (at least 1)
     - 1.130
     - 1.158
     - 1.149
     - 1.118
     - extracted, stability
   * - Output power under mismatch at 0.6 V, 10 samples (at least -8 dBm at tt)
     - 1.46 to 2.02 (10 samples)
     - -
     - -
     - -
     - extracted, pair
   * - Pulling into VSWR 2 of any phase, stretch (at most 150 MHz)
     - 21.0
     - 1.5
     - 21.2
     - 0.7
     - extracted, pull; set by the time step, see below
   * - Largest over smallest KVCO within 121 to 123 GHz (at most 4)
     - 1.39
     - no figure
     - no figure
     - no figure
     - model
   * - Phase noise at 1 MHz from 122 GHz (at most -78 dBc/Hz, stretch -86)
     - -80.2
     - no figure
     - no figure
     - no figure
     - model, estimate from .noise
   * - Model frequency error at 0 / 0.6 / 1.2 V (at most 1 GHz)
     - 0.03
     - 0.16
     - 0.66
     - 0.04
     - model against transistors
   * - Lowest output power over 0 to 1.2 V (dBm)
     - 1.85
     - -5.61
     - 0.67
     - 1.94
     - model

"No figure" marks a corner where 122 GHz lies outside the tuning range, so the KVCO ratio
and the phase noise can't be taken there. The model bench still runs the macro's
transient there and judges its agreement.

The chirp logic, on the table generated from the model's curve at typical of
``signoff sim signoff/weytone.toml model --corner tt`` on the tree of commit 063a5a4
(extracted core and buffer, doc/chirp.rst), the same curve as the run above gives: the
testbenches from the chirp_rtl and model benches, and the layout from the chirp_flow
bench, of the run above.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Value
     - Source
   * - Testbench failures over whole chirps (0)
     - 0
     - RTL in Icarus, on the committed curve table
   * - Testbench failures with the chirp mapped through the model bench's own curve (0)
     - 0
     - RTL in Icarus, on the model's curve at tt
   * - Unknown output bits after reset (0)
     - 0
     - RTL in Icarus
   * - Setup / hold slack at the slow corner, 5% derate (at least 0 ns)
     - 4.77 / 0.26
     - routed
   * - Setup / hold slack at the fast corner, 5% derate (at least 0 ns)
     - 5.97 / 0.11
     - routed
   * - Violations after detailed routing (0)
     - 0
     - routed

Unmet rows
----------

These rows miss, or have no figure at some corner, and stand in signoff/pending with
their best figure. doc/failures.rst gives the attempts and the analysis.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Why
   * - covers
     - 121 to 123 GHz inside the tuning range at every corner
     - -8.87 GHz at slow_hot (extracted), met at tt at 0.1 ps only (+0.39 GHz), failing
       narrowly at a resolved step; -7.64 GHz at slow_hot on the schematic in attempt 2
     - the corners spread the frequency by about 16 GHz against a span near 3 GHz; out of
       reach after three recorded attempts
   * - kvco_ratio
     - at most 4
     - 1.39 at tt (model), no figure elsewhere
     - met at tt with the segmented varactor; no KVCO within the band exists where it lies
       outside the tuning range; out of reach after three recorded attempts, which
       signoff shows as not measured, since it needs a figure at every corner for that
   * - phase_noise
     - at most -78 dBc/Hz
     - -80.2 dBc/Hz at tt (model, estimate from .noise), no figure elsewhere
     - met at tt; no figure where the band lies outside the tuning range; out of reach
       with the covers row's records
   * - phase_noise_stretch
     - at most -86 dBc/Hz
     - -80.2 dBc/Hz at tt (model)
     - 5.8 dB short at tt, mostly from vb2's reference noise
   * - ref1_filter_label fault
     - a planted circuit fault caught on a model row
     - -69.1 against -80.2 dBc/Hz at tt (model), in a patched copy
     - signoff can't count the catch while phase_noise has no figure at three corners
   * - crossings_covers
     - the crossing runs cover 121 to 123 GHz
     - -13.7 GHz at fast_cold_high (schematic, before the segmented varactor)
     - as for covers
   * - prescaler_sensitivity
     - the prescaler alone divides from -8 dBm over each corner's range
     - does not divide from -8 dBm at slow_hot (schematic); divides from +5.5 dBm over
       90 to 125 GHz and from the macro's own output at every tuning
     - the followers pass about 40 mV a side to the first stage there; trials recorded
   * - prescaler_output
     - at least -10 dBm into 2 x 50 ohm at every corner
     - -12.9 dBm at slow_hot, -8.9 to -9.4 dBm elsewhere (tune bench, schematic
       prescaler)
     - the latch swing falls at slow_hot, and more output current passes the 12 mA budget
   * - prescaler_drawn
     - the prescaler drawn, with the locked prescaler_alone row
     - schematic only
     - not drawn yet; the probe lists and slow_hot margin of the drawn block come with it
   * - tune_step_error
     - figures that hold at a finer time step
     - +0.22 GHz at tt at 0.05 ps (before the varactor's outer ties); at 0.025 ps with
       the tolerance applied, the low end on the band's edge and covers_typical failing
       narrowly
     - the fixed 0.1 ps step of the transient benches; the tune and pull decks' option
       line is dropped by ``reset``, so they run at reltol 1e-3, whose Newton error was
       the lower state seen at 0.035 ps and below
   * - pull_bench_step
     - pulling read on free runs
     - set by runs locked to the step
     - the pull bench has no check against a second step

Tuning curves
-------------

.. figure:: tuning.png

   Frequency against tuning voltage at each corner: the model's curve (lines) and the
   transistors at 0, 0.6 and 1.2 V (dots), from the run above.

At the benches' 0.1 ps step the curve at typical covers the band with 0.39 GHz to spare.
At a resolved step its low end lies on the band's edge and covers_typical fails narrowly.
The varactor's three segments step about 0.2 V apart along vtune, so within the band the
model's slope stays between 4.3 and 5.9 GHz/V at typical (ratio 1.39), where a single
varactor climbed from 1.8 to 13.1 GHz/V. The transistors' in-band slope is not measured,
and is lower at the band's low end. The corners spread the centre frequency by about 16 GHz
against a span near 3 GHz, so the band lies outside the tuning range at the other three
corners.

The transient benches hold every step at 0.1 ps, and their figures are not shown
converged. On the layout before the varactor's outer substrate ties, run again at
0.05 ps, the tune bench at typical read 120.82 / 122.56 / 123.61 GHz at vtune 0 / 0.6 /
1.2 V, 0.22 GHz above its figures at 0.1 ps (120.60 / 122.34 / 123.40 GHz then), so the
margin at the low end of the band was 0.18 GHz there (plain ngspice on copies of the run
folder of ``signoff sim signoff/weytone.toml tune --corner tt`` with only the step
changed). The finer steps were not run again on the present layout.
The tune and pull decks set ``option method=gear reltol=1e-4`` inside ``.control``, and
the ``reset`` after each ``alterparam`` drops it, so they ran trap at reltol 1e-3 (the
start-up deck sets it with an ``.options`` card, which the reset keeps). The
state that those runs showed at 0.035 ps and below, lower in frequency and higher in
current (119.60 / 121.79 / 122.56 GHz with 70.35 mA at 0.025 ps), is that tolerance's
Newton error, not a state of the circuit. With the tolerance applied the frequency rises
as the step shrinks, and at 0.025 ps the low end of the typical range lies on the band's
edge, so covers_typical fails narrowly there. A fixed step can also lock a run onto a
frequency at which a whole number of cycles spans a whole number of steps, which sets
the pull bench's figure. Both are in doc/failures.rst and stand in signoff/pending.

Under mismatch (the pair bench's ten samples at typical and 0.6 V, extracted) the
frequency runs from 120.32 to 126.56 GHz against 122.34 GHz without mismatch, a spread
of about 1.8 GHz at one sigma, while the output power stays between 1.46 and 2.02 dBm.
On the design before the segmented varactor the same samples ran from 119.49 to
123.64 GHz (sigma 1.34 GHz), and a rerun of those draws showed where it comes from
(``python3 -m benches.mismatch_split`` on that pair run, extracted):

.. list-table::
   :header-rows: 1

   * - Devices that vary
     - Sigma (GHz)
     - Samples covering 121 to 123 GHz
   * - every device (the kit's draws)
     - 1.34
     - 1 of 10
   * - the HBTs alone
     - 1.37
     - 2 of 10
   * - the core's T1 and T2 alone
     - 1.35
     - 3 of 10
   * - every device but the HBTs
     - 0.14
     - 10 of 10
   * - the HBTs, sigma scaled by 1/sqrt(Nx)
     - 0.44
     - 5 of 10

Almost all of the spread is the kit's HBT card, which draws each npn13G2's area factor
with a sigma of 10% whatever its Nx, and that factor scales every junction capacitance
of T1 and T2. A draw that does not shrink with size is not credible for an Nx=10 device
with ten emitters, since local variation averages over the emitter area and its relative
sigma falls as one over the square root of the area. Taking the card's 10% for Nx=1, an
Nx=10 device would vary by about 3.2%, and the last row above, made with a modified copy
of the kit's models (not the kit), gives 0.44 GHz. With the card as it stands few
samples cover the band at typical (2 of the ten new samples, if mismatch shifts the whole
curve), so the band at typical is covered for the nominal
device and not across mismatch. The figure is kept as the kit gives it.

Band coverage
-------------

The band is covered at typical only. Each factor below moves the centre frequency by
about a span or more on its own, and the sign-off corners stack them. The shifts are one
factor at a time from typical, from ``make span`` (doc/span_spread.rst, schematic
netlists, transient frequency).

.. list-table::
   :header-rows: 1

   * - Factor
     - Centre shift (GHz)
   * - HBT wcs / bcs
     - -4.43 / +5.59
   * - cap_cmim wcs / bcs
     - -2.40 / +2.64
   * - 125 C / -40 C
     - -2.62 / +0.79
   * - rppd wcs / bcs, every block
     - -1.29 / +0.76
   * - vcc 3.13 / 3.47 V
     - -1.08 / +0.63
   * - MOS ss / ff
     - +0.42 / -0.48
   * - slow_hot / fast_hot corner
     - -10.88 / +6.53

Three recorded attempts (doc/failures.rst) and a withdrawn wide-tuning revision (WT1 to
WT5 in doc/design_review.rst) showed that no design inside the specification's
topology, lv MOS varactors, 1.2 V of tuning and 1.5 V of oxide keeps slow_hot
oscillating at a span that covers this spread. The covers row and the phase-noise row,
which can't be judged where 122 GHz lies outside the tuning range, are out of reach and
stay printed as unmet with their best figures (Unmet rows above).

Output power
------------

.. figure:: output_power.png

   Differential output power into 2 x 50 ohm against tuning voltage: the model (lines)
   and the transistors at 0, 0.6 and 1.2 V (dots), from the run above.

Prescaler
---------

The prescaler divides outp/outn by four into divp/divn for the radar's PLL, from its own
supply pin vccd (doc/prescaler.rst). Its first stage is a regenerative divider tuned to
half the input frequency by L8, and its second a static CML flip-flop. Every tail
follows the iref copy, so its current holds within 0.4 mA over the corners. In the
macro it divides at every tuning of every corner (prescaler rows in the figures above).

.. figure:: prescaler_sweep.png

   The prescaler alone, driven from a 50 ohm source at -8 and +5.5 dBm from 90 to
   150 GHz at each corner (``make prescaler-sweep``, schematic): where it divides by
   four, against the range that each corner needs (the macro's range with 4 GHz to
   spare).

Alone it covers the needed range at tt, slow_cold and fast_hot from both levels. At
slow_hot it divides from +5.5 dBm over 90 to 125 GHz but not from -8 dBm, and its output
there is -12.9 dBm in the tune bench against the plan's -10 dBm. Both stand in
signoff/pending (prescaler_sensitivity, prescaler_output). The macro's own output at
slow_hot, -4.6 to -5.7 dBm, is enough for it to divide.

Phase noise
-----------

.. figure:: phase_noise.png

   Phase noise against offset from 122 GHz at typical, with each term (model, an
   estimate from .noise), from the run above.

The tank term follows Leeson's 1/f^2 slope and lies 13 dB below the total at 1 MHz. The
vb1 and vb2 term is the largest, because the running oscillator follows T1's
collector-base voltage (vb1 -18.1 GHz/V, vb2 +8.7 GHz/V at typical), and it rises faster
than 1/f^2 below 1 MHz with the flicker noise of the bias references. Each varactor level
and each segment's gate pair is a term of its own:

.. list-table::
   :header-rows: 1

   * - Term at 1 MHz (model, tt)
     - dBc/Hz
   * - vb1 and vb2
     - -82.2
   * - tail
     - -85.7
   * - tank
     - -93.2
   * - vtune (1 kohm source)
     - -95.4
   * - gate pairs of vvar / vvar_mid / vvar_low
     - -111.6 / -109.5 / -135.5
   * - vvar / vvar_mid / vvar_low
     - -123.3 / -121.5 / -147.5
   * - total
     - -80.2

The gate pairs and levels are small because each segment moves the frequency by only
its share of the tuning slope, and the lowest segment hardly at all at 122 GHz, where it
is already near depletion.

Layout
------

.. figure:: layout_core.png

   The core, 11696 um2, symmetric about the differential axis.

.. figure:: layout_buffer.png

   The buffer, 7626 um2.

.. figure:: chirp_layout.png

   The chirp logic after the kit's OpenROAD flow, 141 um square.

The inductors stay outside the layout, and every inductor end is a labelled pin
(doc/layout.rst).

Chirp predistortion
-------------------

The chirp logic steps through 512 frequency steps of 3.906 MHz from 121.0 to 123.0 GHz
and puts out a 16-bit tuning code for each, interpolated between 65 breakpoints of a
table generated from the model's curve at typical (doc/chirp.rst, run named above). On
that curve every step of a whole chirp lies within 0.120 MHz of the ideal ramp, and each
step is 3.796 to 4.016 MHz (chirp_rtl bench). These are figures of the model's curve,
which is checked against the transistors at 0, 0.6 and 1.2 V only; the chirp that this
table gives on the transistors was not measured. The table is typical only. At the other
corners the model's curve does not reach the band, and the untrimmed table misses by 6.3
to 9.7 GHz (doc/chirp_linearity.rst), so a radar needs a calibrated table per part.

Departures from the published design
------------------------------------

Weytone adapts the VCO of "A Fundamental VCO with Integrated Output Buffer beyond
120 GHz in SiGe Bipolar Technology" (Trotta et al.), Sections II and III: the
common-collector Colpitts core, the varactor behind a short line at the emitters, the
cascode inside the resonator, and the emitter followers with damping resistors ahead of
a cascode output buffer. It departs from that design as follows.

- One 3.3 V rail instead of -6 V, with a stack that keeps each HBT below breakdown. Each
  npn13G2 sits below 1.6 V collector-emitter at its operating point, enabled or not, at
  every corner (worst 1.51 V at fast_hot), because vb2 is built on vb1 and the buffer's
  lines are ground referenced.
- A resistor tail, as in the original, since no headroom remains for a mirror, with an
  sg13_hv switch in series for the enable.
- sg13_lv MOS varactors (nmos, rfmode=1) instead of the original's bipolar-process
  varactor, behind a cap_cmim DC block so that their gates can sit at vvar and put the
  C-V step inside the tuning range.
- Lumped inductors of stated Q 15 at 122 GHz instead of microstrip lines, kept outside
  the layout, because the kit has no inductor model and Magic extracts no inductance.
- cap_cmim capacitors and rppd resistors, the kit's own.
- A fixed cap_cmim at each emitter (C_E, 11 um square), because the emitter load of the
  lumped lines is inductive at 122 GHz and the core would not oscillate without it.
- Enable switches in the tails and follower loads, with every bias line live while the
  macro is off, so that start-up is not slowed by lines charging from ground.
