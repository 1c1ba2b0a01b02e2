Design failures
===============

Each entry gives what failed, why, what was changed, and the run that showed it.
Figures come from the schematic netlists unless the entry names the extracted core and
buffer.

Tuning range does not cover the corner spread (covers row)
----------------------------------------------------------

The covers row asks for 121 to 123 GHz inside the tuning range at every corner. It holds
at typical and misses at the other three corners after three attempts, so it stays in
signoff/pending with its best figure, -7.64 GHz at slow_hot on the schematic (attempt
2), which is -8.43 GHz on the extracted core and buffer.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_hot
     - slow_cold
     - fast_hot
     - Run
   * - 1, first cut
     - 120.05 to 123.55 GHz (+0.55)
     - 108.72 to 114.61 (-8.39)
     - 110.28 to 115.96 (-7.04)
     - 127.55 to 130.41 (-6.55)
     - tune bench in ``signoff run``, schematic
   * - 2, bias levers
     - 120.19 to 123.84 (+0.81)
     - 109.80 to 115.36 (-7.64)
     - 112.38 to 117.62 (-5.38)
     - 126.47 to 129.52 (-5.47)
     - ``signoff sim signoff/weytone.toml tune --corner C``, schematic
   * - 2, extracted (the design as built)
     - 120.64 to 123.62 (+0.36)
     - 110.26 to 114.57 (-8.43)
     - 112.78 to 117.12 (-5.88)
     - 126.87 to 129.31 (-5.87)
     - ``.ci/run`` on a clean clone, core and buffer extracted
   * - 3, wide-span resonator
     - 119.86 to 130.51
     - no steady oscillation
     - 116.66 to 127.53 (+4.13)
     - 122.83 to 133.67 (-1.83)
     - trial netlist, 1.2 ns transients (see below)

Each cell gives the frequency at vtune 0 and 1.2 V and, in brackets, the cover margin.

**Attempt 1.** The first cut's varactor (sg13_lv_nmos, rfmode=1, l 0.5 um, behind L2)
tunes 3.5 GHz, while the corners spread the band over about 22 GHz. Its Q in
inversion is about 1 at 122 GHz (C-V run of the device alone at 122 GHz), so every GHz of
span it buys costs loop gain.

**Attempt 2.** The plan's first two levers, which act on the bias rather than the
resonator. vb2 now follows vb1 through a diode and a resistor, which holds T1's
collector-base voltage between 0.12 and 0.47 V over the corners (it ranged from -0.10 V at slow_cold
to 0.78 V at fast_hot), and vvar comes from a Vbe multiplier with no rppd term. The
buffer bias was taken off vcc and rppd, and the current it freed went to the core.
This moved slow_cold up 2.1 GHz and fast_hot down 1.5 GHz, and cut the spread from
21.7 to 19.7 GHz, but the span stayed near 3.5 GHz. The vvar slope is -1.4 mV/K
against the -2.1 to -2.7 mV/K that the plan asks for. A pure multiple of Vbe has a
fixed ratio of voltage to slope, so at 1.1 V no multiplier gives more, and a steeper
line needs a PTAT term (a delta-Vbe cell), which this attempt did not add.

**Attempt 3.** Lever 3 and a wider span: a second varactor at each emitter (sg13_lv_nmos,
rfmode=1, w 2 um, l 0.13 um, ng 4, m 30, behind a 20 um cap_cmim with its gate on vvar
through 250 ohm), CE cut from 11 to 6 um square and L3 raised to 33 pH to recentre. In
AC runs of the tank admittance the span grew from 3.6 to 11.2 GHz, while the negative
conductance at the bases fell from 5.5 to 2.2 mS. In the transient it tunes 10.6 GHz at
typical and covers 121 to 123 GHz at slow_cold, but slow_hot no longer oscillates
steadily at any tuning voltage, even with the core tail widened to draw 12 mA more. The
short-channel nmos still has a Q of 2 to 4 in inversion. These were runs of a trial
copy of the schematic netlists with the tune bench's sources and loads (1.2 ns
transients, frequency over the last 0.6 ns), made with plain ngspice outside the
project's configuration, and the trial netlist was not kept. A pmos varactor
(l 0.13 um) reaches a Q of 5 to 10 in the same C-V runs, but with its gate on vvar it
tunes the other way, so its temperature compensation needs a vvar that rises with
temperature.

**What limits the row.** With the bias terms removed, the process terms remain: the
HBT corner moves the running frequency by -4.4 / +5.5 GHz and the cap_cmim corner by
-2.4 / +2.6 GHz at vtune 0.6 V (factor table in doc/span_spread.rst). No DC quantity
tracks them, so the span must carry about 15 GHz plus 4 GHz of margin. Within the loop
gain that slow_hot leaves, the varactors that the kit offers here give about a third of
that. The levers left are a PTAT term in vvar (the temperature term), a pmos varactor
at the emitter with a rising vvar, and more core current taken from the buffer once
the phase-noise budget is known.

The record of each attempt, with its design, its run and its figures at each corner, is
in doc/attempts/: covers_first_cut.rst, covers_bias_levers.rst and
covers_emitter_varactor.rst, the last with the wide-tuning readings WT1 to WT5. The
phase_noise row names the same three records.

First loop gain below 6 dB
--------------------------

The first joined macro (L2 20 pH, CE 13 um square, L1 75 pH, 20 ohm tail) oscillated
but its return-ratio loop gain was 4.3 dB at typical. The base resistance of T1 and the
lossy varactor branch at the emitter take most of the negative resistance. Moving L2 to
28 pH takes the varactor branch further from its series resonance, a 100 pH L1 shunts
the emitter less, CE shrank to 11 um square to keep the frequency, and the tail resistor
went to 16 ohm (about 28 mA). The loop gain is now 6.90 dB. Run: ``signoff sim
signoff/weytone.toml loop --corner tt``.

Common-mode oscillation
-----------------------

With L1 at 200 pH (and CE 10.5 um square), the macro at vtune 0 V and typical
oscillated in common mode: both tank nodes swung 1.2 to 2.0 V in phase and the
differential output died, while the differential loop bench still reported 7 dB. The
run was the tune deck with those values, outside the project's configuration. L1 went
back to 100 pH, but the tune bench at slow_cold then showed the same mode at vtune 0 V
(116 GHz, tank common-mode swing 0.70 V peak to peak, differential output 2 mV).

Both L3s met on the decoupled vb1 line and both L1s on the tail, so the common-mode
half circuit was nearly the differential one. The L3 pair now meets at its own node
(l3mid) behind a 49 ohm rppd to vb1, which the differential mode never sees because
l3mid is its virtual ground. The base current drops only a few mV across it. At
slow_cold the tank's common-mode swing is now 6% of its differential swing and the
output power is +1.5 dBm. The tune post script fails on a tank that swings more in
common mode than differentially, and prints the ratio as ``tank_common_ratio_max``.
Runs: ``signoff sim signoff/weytone.toml tune --corner slow_cold``, before and after.

Stress read through the start of the record
-------------------------------------------

In the first tune run the varactor oxide figure read 3.21 V. The deck started from
``.ic`` on the tank, and at the first femtoseconds ngspice put vtune at -2.2 V, which
is no circuit behaviour. The stress figures now come from the steady window (1 to 2 ns),
and the steady benches start from a short differential current kick into the tank, so
their operating point is a plain DC one. The oxide figure at typical is 1.17 V. Run:
``signoff sim signoff/weytone.toml tune --corner tt``.

Enable inverters slower than planned
------------------------------------

The plan gave the switches 0.3 ns to close after the en edge. The hv inverter chain of
the bias generator reaches 90% on en_core 0.27 to 0.45 ns after the 50% point of the en
pin, depending on corner, because an hv stage takes 95 to 190 ps here. The macro still
reaches 90% of its swing 0.45 ns after the en edge at typical, so the 3 ns row holds
there with room. Run: bias block bench (benches/bias_dc.sp) at the four corners, and
``signoff sim signoff/weytone.toml startup --corner tt``.

Pulling figure set by the simulator's time step (stretch row)
-------------------------------------------------------------

At fast_hot the pull bench once read 239 MHz, and 1.2 MHz after the buffer's current was
halved and the prescaler's input stage went onto the outputs, though no change was aimed
at pulling. We ran the bench at fast_hot, extracted core and buffer, on four variants:
(a) the design as it was then, (b) the same with the input stage moved off outp/outn onto
50 ohm of its own, (c) the full-current buffer of the parent of 26570f5 with the input
stage, and (d) that buffer without it. The shift from the matched load at each of the
eight load phases (``python3 -m benches.pull_phases`` on each run folder, MHz):

.. list-table::
   :header-rows: 1

   * - Variant, step
     - 0
     - 45
     - 90
     - 135
     - 180
     - 225
     - 270
     - 315
   * - (a), 0.1 ps
     - -0.04
     - -1.20
     - +0.32
     - +0.23
     - +0.44
     - +1.13
     - +0.48
     - +1.09
   * - (b), 0.1 ps
     - -14.23
     - -3.85
     - -0.41
     - +0.76
     - -0.70
     - -0.24
     - -1.17
     - -1.19
   * - (c), 0.1 ps
     - +22.81
     - -1.04
     - -0.81
     - -243.79
     - -287.32
     - +0.21
     - -0.30
     - +13.10
   * - (d), 0.1 ps
     - -76.48
     - -185.52
     - -228.12
     - -72.60
     - -132.40
     - -64.95
     - +201.09
     - +202.18
   * - (a), 0.05 ps
     - +380.09
     - -41.93
     - -9.74
     - +9.81
     - -41.95
     - -39.15
     - -38.39
     - +427.57

Neither change did it. The large shifts are an old fault of the bench: the deck holds
every step at exactly 0.1 ps, and a run can lock onto a frequency at which a whole number
of cycles spans a whole number of steps, 0.2 to 0.45 GHz below a free run. (d) at
90 degrees reads 127.5512 GHz, where 5 cycles in 392 steps is 127.5510 GHz, and (c) at
135 degrees reads 127.7386 GHz, where 7 cycles in 548 steps is 127.7372 GHz. A locked run
moves by 1 to 10 MHz over its window, a free one rises by about 35 MHz. Which runs lock
depends on the step, the load and the design, and at 0.05 ps the design as it was reads
428 MHz. Free runs show little pulling: at most 1.2 MHz for (a), 14.2 MHz for (b) and
22.8 MHz for (c) at 0.1 ps.

No fix is made yet, and the figure of the pulling_stretch row, which gates nothing, is
not to be trusted. The bench should run each phase at two steps with no low-order ratio
between them (0.1 and 0.07 ps, say) and fail a phase whose readings differ by more than
a few MHz. The same fixed step serves the tune, pair and startup benches, so their
frequencies were checked against a finer step too (Tune bench frequency against its time
step, and signoff/pending). Runs:
``signoff sim signoff/weytone.toml pull --corner fast_hot -j 1`` on each variant's copy of
the tree under build/, and plain ngspice on copies of the run folders with the step at
0.05 ps. The variant trees were not kept.

Tune bench frequency against its time step
------------------------------------------

The transient benches hold every step at 0.1 ps, which the plan took to keep the
integration error below 0.1 GHz. It does not hold. The tune bench's deck at typical,
extracted, run with plain ngspice on copies of the run folder of ``signoff sim
signoff/weytone.toml tune --corner tt`` (commit 16f8dd8) with only the step changed,
gives at vtune 0 (frequency over 1 to 2 ns, and the mean vcc current):

=========  ===============  ============  =====================================
Step (ps)  f at 0 V (GHz)   vcc (mA)      Within the record
=========  ===============  ============  =====================================
0.1        120.60           56.80         steady
0.07       120.74           56.65         steady
0.05       120.82           56.62         steady
0.035      120.24           57.95         119.94 to 120.40 GHz
0.025      119.60           58.67         119.53 to 119.88 GHz
0.02       119.47           58.75         119.42 to 119.68 GHz
=========  ===============  ============  =====================================

From 0.1 to 0.05 ps the runs are steady and rise by about 0.2 GHz as the step halves,
the pattern of a first-order error that would put the converged figure near 121.0 GHz.
At 0.035 ps and below the runs settle into another state, 1.1 to 1.4 GHz lower, with
1.2 to 2 mA more supply current and a frequency that still wanders by up to 0.5 GHz over
the last nanosecond. The spectra of the tank, the emitters, the buffer and the bias
lines at 0.02 ps show no tone above the harmonics (the largest is under 0.3 mV), so no
parasitic oscillation explains it. At 0.025 ps the whole tune bench reads 119.60 /
121.79 / 122.56 GHz at vtune 0 / 0.6 / 1.2 V (cover margin -0.44 GHz, 70.35 mA in all),
and at 0.05 ps 120.82 / 122.56 / 123.61 GHz (0.18 GHz).

The cause is the deck's tolerance. The tune deck sets ``option method=gear reltol=1e-4``
inside ``.control``, and the ``reset`` after each ``alterparam`` drops it, so every run
above was trap at reltol 1e-3; the pull deck does the same. A small RC deck with the
same option, ``alterparam`` and ``reset`` in plain ngspice 45 prints GEAR and 1e-4
before the reset and TRAPEZOIDAL and 0.001 after it, and with the same settings as a
``.options`` card in the netlist it prints GEAR and 1e-4 after the reset too. The lower
state at 0.035 ps and below is that tolerance's Newton error, not a state of the
circuit. With the tolerance applied, the frequency rises as the step shrinks, and at
0.025 ps the low end of the typical range lies on the band's edge, so covers_typical
fails narrowly there. The covers_typical row, met at 0.1 ps, is therefore not shown
converged, and the item stands in signoff/pending as tune_step_error. The decks still
carry the option inside ``.control``, and no ``.options`` card is in them yet.

Loop bench zero phase away from the growth frequency
----------------------------------------------------

The loop bench takes the return ratio of T1's transconductance with the circuit closed.
Its zero-phase frequency sits 1.0 to 8.7 GHz below the frequency at which a
noise-started transient grows, so a rule of 1 GHz on it was met at none of the 12
points on the extracted core and buffer (2 of 12 on the schematic of the previous
design). The cause is the loop itself. It grows fast (up to 81 per ns at fast_hot), and
a return ratio whose magnitude slopes across the band crosses zero phase away from its
pole. A first-order estimate from the slope gives 5.5 GHz at typical and 0.6 V on the
previous design, against the 6.6 GHz measured there, and the gap shrinks with the gain
(1.0 GHz at slow_hot and 1.2 V, 1.6 dB). A return ratio taken inside the transistor
slopes just as steeply. The rule is therefore on the closed-loop pole that the bench
fits (``f_pole_ghz``, ``growth_per_ns``): within 1 GHz of the growth frequency and 10%
of the growth rate at every point.

The first check of the pole rule met it at 10 of 12 points. At vtune 0 V the pole lay
1.67 GHz (typical) and 2.10 GHz (fast_hot) above the growth, and its rate 10% and 13%
above. The pole was not at fault: fits over other bands and orders moved it by at most
0.13 GHz at typical. The growth was. Its window sat at 0.02 to 0.04 ns, before the noise
source starts at 0.1 ns, so the tank had been started by the NQS varactors' numerical
step at the first time step (doc/benches.rst) and grew while vtune and the gates were
still far from their operating point. The growth bench now loads the tank with 20 ohm
until 0.15 ns, released by 0.2 ns, and ``weytone.measure.growth`` fails a window that
begins before 0.2 ns. At typical and 0 V the growth then passes 1% at 0.32 ns, at
122.73 GHz and 77.4 per ns against the pole's 122.78 GHz and 77.5 per ns, and all 12
points hold within 0.06 GHz and 1.0%. Runs: ``signoff sim signoff/weytone.toml growth
--corner tt --at vt=0.0`` and the same at fast_hot, before and after, then ``make
loop-check``.

Frequency still moving at the end of the start-up record
--------------------------------------------------------

The start-up bench counts a final value only when the swing and the frequency have
both stopped moving over the last nanosecond. On the first cut the frequency still fell
by 108 MHz in the last nanosecond of the 8 ns record at typical and 0.6 V, and by 281
MHz at slow_cold and 0 V. Enabling the macro drops the emitters by about 0.5 V, which
pulled the varactor gates from 1.10 to 0.72 V through the DC blocks, and the 10 kohm
gate feeds brought them back over tens of nanoseconds. The feeds are now 250 ohm, and
the gates recover within a nanosecond.

The first run with the new feeds still failed at three corners, by 61 to 95 MHz in the
last nanosecond against limits of 55 to 63 MHz. A 20 ns run at fast_hot and 0 V showed
why: vb1 and vb2 rang by a few millivolts with a period near 3 ns for about 15 ns after
enable, and the frequency followed them by about 0.1 GHz. A 20 pF cap_cmim on each line
ends the ringing (fast_hot then drifts 40 MHz in the last nanosecond). What remains is
the HBTs' self-heating, a smooth tail with a time constant near 5.5 ns, which at
slow_hot still moved the frequency by 74.5 MHz in the last nanosecond of an 8 ns
record. The record is now 12 ns.

At slow_cold and 0 V the frequency then drifted only 12 MHz, but the running mean of
eight cycles moved by 0.054% against the bench's 0.05%. The seeded tank noise runs to
the end of the record, at the circuit's own density, and at that corner it moves each
period by 0.053% rms, so an eight-cycle mean keeps 0.019% rms of it and its largest
excursion over a nanosecond reaches the limit. Three ways of stopping the noise after
start-up (a behavioural source, and a switch on the control of a linear VCCS with two
resistor values) each stalled the time step at the enable edge or at the switch at one
corner or another, in the self-heating node of an HBT that starts from zero current.
The noise was therefore left running, and the running mean now spans sixteen cycles,
which halves the noise's share; the 0.05% limit is unchanged, and a ringing as slow as
the bias lines' 3 ns is still caught. Runs: ``signoff sim
signoff/weytone.toml startup --corner C`` at each corner, copies of the slow_cold deck
cut to 1.5 ns for the stalls, and a 20 ns copy of the fast_hot deck, the copies outside
the project's configuration.

Operating point over temperature
--------------------------------

The first cut's operating point was seen to fail at typical at one temperature between
27 and 125 C, in the bias block's diode stack. ``make op-sweep`` now solves the whole
macro's operating point at the four corners from -40 to 125 C in 5 C steps at vtune 0,
0.6 and 1.2 V, and every one of the 408 points converges on the present design
(doc/op_sweep.rst). The first cut's failure did not come back either, in 1 C steps from
27 to 125 C at typical, in the whole macro or in the bias bench alone. What the runs
show is that direct Newton iteration fails at every point and dynamic gmin stepping
rescues each one. With gmin and source stepping turned off (at 85 C), the fallback
transient operating point stops with a time step too small in QR1, the top diode of the
vb1 stack. A lone diode-connected npn13G2 at Nx=1 and 100 uA already gives a NaN from
the temperature limiting function on its first iteration, which comes from the
self-heating node, and it converges directly with self-heating turned off. Turning
self-heating off in the bias block's diodes (about 75 uW each, under 1 K) is the likely
cure, but it was not tried in the whole macro, so nothing was changed. A point that
falls back to a transient operating point fails the benches, so a return of the fault
cannot pass unseen.

Bias-line noise set the phase noise (phase_noise row)
-----------------------------------------------------

The model's first run at typical estimated -65.3 dBc/Hz at 1 MHz. Two terms were at
fault. The tail term (-65.6 dBc/Hz) counted the whole tail voltage noise, most of which
is vb1's noise carried through T1, and that share was already in the vb1 and vb2 term.
That was an error of the model, and the tail term now counts only the core's own sources
at the tail node (-92.5 dBc/Hz). The vb1 and vb2 term itself was -77.7 dBc/Hz, which was
a fault of the circuit. vb1 carried 47.7 nV/rtHz at 1 MHz, the flicker noise of the
reference mirror (MN0, MN5, MP0 and MP1, 31 to 35 nV/rtHz each) on the 9 kohm of ref1
(RVB1 and two diodes), and vb2 follows vb1, so both lines moved together. The small-signal
zero of the tank moves 1.84 GHz/V with vb1 and 2.08 GHz/V with vb2, in the same
direction. Eight 120 um cap_cmim from ref1 to ground (0.17 nF) put a pole near 100 kHz
on that node, which cut vb1 to 5.1 nV/rtHz and vb2 to 14.1 nV/rtHz at 1 MHz, the term to
-92.1 dBc/Hz and the total to -84.8 dBc/Hz. Runs: ``signoff sim signoff/weytone.toml
model --corner tt`` before and after, and a .noise run of the model's noise deck with
the capacitors added to a copy of the netlist.

Those figures took the bias sensitivities from the small-signal zero of the tank. The
final model takes them from driven runs at the swing, where T1's collector-base voltage
counts (vb1 -20.5 GHz/V, vb2 +8.7 GHz/V, the tail +45.7 GHz/V at typical), and then
gives -81.8 dBc/Hz for the vb1 and vb2 term, -85.4 dBc/Hz for the tail and
-79.3 dBc/Hz in all, 1.3 dB inside the limit. vb2's own noise (14.1 nV/rtHz at 1 MHz,
most of it from its reference and not from vb1) now carries the largest share of that
term, so the vb2 reference is where the next filter belongs. The planted fault tests/faults/ref1_filter_label.patch puts the ref1 capacitors
on vb1 instead.

KVCO ratio at typical (kvco_ratio row)
--------------------------------------

Three attempts are recorded. Attempt 1, the first design, gives a ratio of 7.30 at typical against the
specification's 4 (model, ``signoff sim signoff/weytone.toml model --corner tt``). The
band of 121 to 123 GHz lies between 0.3 and 0.75 V, where the local KVCO climbs from
1.8 GHz/V to 13.1 GHz/V across the inversion step of the nmos varactor. The band takes
two thirds of a 3 GHz span, and its low end lies in the long, flat tail of the step, so
no shift of vvar helps, because a shift moves the whole curve along vtune and keeps the
band on the same part of it. The ratio is also a jumpy figure. The slowest 50 mV step
that reaches into the band sets it, and at typical that step straddles 121 GHz, so a
shift of the curve by a few tens of MHz moves it in or out. With the drives 0.4 ns long
instead of 0.45 ns, which moves the curve by about 0.02 GHz, the ratio reads 5.72. The
plan's lever, varactor segments whose gates sit at
staggered offsets from vvar, needs a DC block and a feed for each segment in the drawn
core and was not tried.

Attempt 2 staggered the steps without new feeds: part of the array as sg13_hv nmos on
the same gate node, whose step lies about 0.3 V higher in gate voltage. A 1 MHz C-V run
of one w 2 um, l 0.5 um, ng 2 device of each kind at typical gives 4.8 to 19.4 fF between
0.2 and 0.45 V for the lv device and 3.3 to 6.2 fF between 0.55 and 0.75 V for the hv
one. In a trial copy of the core schematic each side's 70 lv devices became 40 lv and
150 hv devices. The curve then rose in two steps, as meant, but the hv devices' large
fixed capacitance and small ratio cut the span at typical from 3.53 GHz to 0.85 GHz, far
below the 2 GHz band. Runs: the model bench at tt on the schematic netlists of the design
and of the trial, each through its own configuration outside the project's, with the
bench's whole sequence. The trial was not kept.

Attempt 3 is the design as built: each side's line varactor split 20/20/30 into three
segments behind their own DC blocks, gated from vvar and from two taps of the Vbe
multiplier 0.2 and 0.4 V below it. It gives 1.39 at typical (model, extracted core and
buffer, ``signoff sim signoff/weytone.toml model --corner tt``), with the local KVCO
between 4.27 and 5.94 GHz/V inside the band. The attempt had two failures of its own on
the way. The first centring, L3 at 30.7 pH, left the bottom of the range 0.22 GHz
outside the band against the 0.3 GHz that the plan keeps, because the lower segments
give up part of their capacitance at vtune 0 (ratio 2.10). L3 at 30.85 pH gives 0.40 GHz
at both ends at the benches' 0.1 ps step. On the schematic netlists a trial centring at
L3 35.5 pH put 123 GHz on the flat top above 0.8 V and read 13.96, so the band must stay
below the top segment's step. The loop gain at typical fell from 7.56 to 7.25 dB with
the two extra feeds a side, which needed no 0.5 nH feed inductor.

At the other three corners the row still has no figure, because the band lies outside
the tuning range there (covers row), so it stays printed as unmet in signoff/pending.
The records of the three attempts, with their designs, runs and figures, are
doc/attempts/kvco_first_cut.rst, doc/attempts/kvco_hv_varactors.rst and
doc/attempts/kvco_segmented_varactor.rst.

Tuning slope given from the model alone
---------------------------------------

The README, the block notes and the datasheet gave the in-band slope of 4.3 to
5.9 GHz/V as a property of the circuit. It is the slope of the model's curve, which the
model bench checks against the transistors at 0, 0.6 and 1.2 V only, and no bench of the
project measures the transistors' slope inside the band, which is lower at the band's
low end. A PLL sized on the model's slope would have less loop gain there. The documents
now say "the model's slope" and that the transistors' in-band slope is not measured.
Runs: none; this comes from reading the model bench's agreement check and the tune bench.

Model amplitude balance at slow_hot
-----------------------------------

The model's first cut drove T1 at two swings, 0.65 and 0.5 V a side, at each tuning,
and drew a straight line through them. At slow_hot it found no amplitude balance
between 0.17 and 0.68 V, because the swing there is near 0.3 V a side, below both runs,
and the line did not reach it. The model now drives three swings at 0.6 V (0.7, 0.45 and
0.25 V a side, which span every corner's) and adds one anchor run at each tuning at the
predicted swing and frequency. Its error against the transistors is then 0.05, 0.23,
0.56 and 0.20 GHz at tt, slow_hot, slow_cold and fast_hot (``make model-agreement``,
doc/model_agreement.rst). Runs: ``signoff sim signoff/weytone.toml model --corner C`` at
each corner, then the record.

Model agreement without a figure at three corners
-------------------------------------------------

The model bench stopped before the macro's transient wherever 122 GHz lay outside the
model's curve, so the model_agreement row had no figure at slow_hot, slow_cold and
fast_hot, although the agreement does not depend on 122 GHz. The bench now runs the
macro and prints ``f_error_max_ghz`` at every corner, and leaves only kvco_ratio and the
phase noise without a figure there. Its first run at slow_hot then failed before the
model was solved: since the prescaler's input stage joined the model's fixture, the
operating point of the line and drive decks failed at 0 V and at 13 of the 25 line
tunings (gmin and source stepping both failed, after a NaN in an HBT's temperature
limiting). Looser tolerances, more iterations, a larger gmin, an rshunt and KLU did not
help, and the same deck without the input stage converged. A 1 Gohm resistor across
the line ends in the fixture, which carries no current at the symmetric operating point,
gets every operating point. The bench then gives 0.23 GHz at slow_hot and 0.05 GHz at
tt. Runs: ``signoff sim signoff/weytone.toml model --corner slow_hot -j 1``, before and
after, copies of the slow_hot line deck with one option changed each, and the same at
tt.

Start-up record at 10 ns
------------------------

The start-up record was cut from 12 to 10 ns to save CI time, after full-length runs
showed the same t90 and drifts within the check at slow_hot, slow_cold and fast_hot.
With the buffer's current halved and the prescaler's input stage on the outputs, the
clean-clone run of commit b677f5f then failed the drift check at 0.6 V at slow_hot
(-62.7 MHz over the last nanosecond against 57 MHz) and slow_cold (94.5 MHz), so those
corners had no start-up figure. The record is 12 ns again, where the drifts are at most
43.7 MHz at slow_hot and 54.5 MHz at slow_cold. Runs: ``.ci/run`` on a clean clone, then
``signoff sim signoff/weytone.toml startup --corner C -j 1`` at 12 ns.

Record checks in the post scripts
---------------------------------

The record reader took its numbers with Python's ``float``, which reads digit-group
underscores (``2.0_5e+00`` as 2.05), ``infinity`` and non-ASCII digits, so a garbled
record could still give a figure. Every reader of ngspice records and logs
(``read_wrdata``, the raw-file readers of ``weytone.stress`` and the model bench, and
the printed figures) now matches each number against ngspice's format first and fails
on anything else. The pull bench also read its records without the largest-step check
that the other transient benches apply, so a record with a gap would have been
measured. It now passes the deck's 0.1 ps step to ``read_wrdata``. Run:
``python3 -m pytest tests``.

Chirp table error with 33 breakpoints
-------------------------------------

The chirp table first had 33 breakpoints, one every 16 steps. On the curve of the
model's first cut at typical its largest frequency error was 1.106 MHz, against the
chirp testbench's 1 MHz bound, because the model's KVCO climbs from 1 to 12 GHz/V within
0.4 V and a straight line over 16 steps can't follow it. With 65 breakpoints, one every
8 steps, the error was 0.696 MHz on that curve. On the final model's curve the steps
then lay between 2.935 and 4.721 MHz against a bound of 2.93 to 4.88 MHz, because one
code of the 14-bit DAC word moved the frequency by about 1 MHz at the steepest part. The
code is now 16 bits wide (0.24 MHz a code there), and the final curve leaves 0.273 MHz
of error and steps of 3.661 to 4.210 MHz. Runs: ``make chirp-table CURVE=...`` on each
curve, then the chirp_rtl bench.

Chirp table left on a superseded curve
--------------------------------------

The chirp table and the testbench's curve table were last generated together before the
segmented varactor and the re-centred L3, from the model's curve of the single line
varactor (sha256 a7b3bfd4ded1). The testbench maps the codes through the curve table
that was written with the table, so it kept passing on a curve that the model no longer
gave, and nothing compared the table with the model's curve of the design as built. On
the model's curve at typical the old table's chirp started about 0.5 GHz above
121.0 GHz: 7013 testbench failures, 838.854 MHz of largest error and steps of 1.369 to
9.235 MHz (``signoff sim signoff/weytone.toml model --corner tt`` on dd82a22, extracted
core and buffer). The model bench now runs the chirp testbench on its own curve with the
committed table, and the project row chirp_table_on_model asks for no failure at
typical. The table was regenerated from that run's curve (sha256 e1f6c24b7444) with
``make chirp-table``, and gives no failure, 0.124 MHz and steps of 3.798 to 4.041 MHz
(chirp_rtl bench, and the model bench at tt of ``make chirp-linearity`` on aed9aba). The
chirp on the transistors with the new table was not measured.

Varactor rows out of the substrate ties' reach (LU.b)
-----------------------------------------------------

The core's varactor rows had one substrate tie, the 1.6 um ptap1 strip on the axis,
whose edge at x = 0.8 um left the outer 0.1 um of the three lowest rows on each side
20.05 um from it, against the 20 um of rule LU.b (the rows above are within reach of
the substrate rings of the T1 PCells). signoff's DRC passed, because the kit's deck
judges LU.b per N+Activ shape and each row reaches the grown tie with its inner end;
the rule asks it of every part. A 0.6 um ptap1 now runs beyond the outer gate pads on
each side, with its own Metal2 down to the bottom gnd bus, and no part of the rows is
more than 10.7 um from a tie. It adds 0.1 to 0.3 fF from the gate nets to gnd
(348.2 fF of wiring in all, from 346.3), which moved the model's curve at typical: the
committed chirp table gave 7013 chirp testbench failures and 6.661 MHz of largest error
on it, so the table was regenerated from that curve (sha256 9420c2649961), which gives
no failure, 0.120 MHz and steps of 3.796 to 4.016 MHz. Runs: a KLayout script outside
the project that grows every ptap by 20 um in 0.5 um octagon steps and takes it from the
N+Activ outside NWell (six parts left before, none after, on build/gds/core.gds; none on
the buffer); ``signoff run signoff/core.toml --only drawn``; ``signoff sim
signoff/weytone.toml model --corner tt``, extracted core and buffer; the chirp_rtl bench.

Start-up record locked onto the noise source's breakpoints
----------------------------------------------------------

With the varactor's outer ties, the clean-clone run of ``.ci/run`` on 063a5a4 failed the
start-up bench at slow_cold and 0.6 V: its frequency drifted by -65.9 MHz over the last
nanosecond against the drift check's 58 MHz, so the record had no settled swing. The
frequency held at 115.385 GHz from 6 to 10.5 ns, three cycles in 26 ps of the tank noise
source's 0.5 ps breakpoints, while the 0 and 1.2 V runs fell smoothly with the HBTs'
self-heating, and it fell by about 70 MHz in the 1.5 ns after it left that lock. The
deck ran trap at the default reltol of 1e-3; at reltol 1e-4 no such stretch appears,
with trap or Gear, so the lock is taken to come from that tolerance's Newton error,
which also sets the tune bench's fine-step state. The deck now carries ``.options
method=gear reltol=1e-4``, which the reset before each run keeps. On a copy of that run
folder with the card added the three tunings fall smoothly, with no step-locked stretch,
and drift by -35.2, -25.0 and -19.2 MHz over the last nanosecond (plain ngspice,
extracted core and buffer). With trap at reltol 1e-4 the copy gave -28.1, -29.2 and
-24.3 MHz. Copies at the default tolerance with noise steps of 0.47 and 0.53 ps gave
-15.3 and -7.3 MHz at 0.6 V, the 0.53 ps one with a flat stretch at 115.30 GHz, eleven
cycles in 180 steps.

Buffer current
--------------

The prescaler's current on vccd counts with vcc's in the specification's 70 mA, and the
prescaler is budgeted at 12 mA, so vcc must stay within 58 mA at typical. The macro drew
68.55 mA into vcc at typical (tune bench, extracted core and buffer). Its operating
point gives only 61.0 mA, because the core and the buffer rectify the swing, so the cut
was judged on the transient's average and never on the operating point. The buffer
drew 24.3 mA at its operating point (a 15.8 mA tail and 4.3 mA per follower), and its
output at typical stood about 13 dB above the row.

The buffer now runs at about half that current. The tail resistor went from w 11 um to
4.2 um (8.1 mA), each follower load from l 0.8 um to 2.2 um (2.2 mA) with its collector
resistor doubled to 4.4 um to keep its collector-emitter voltage, and the damping
resistor from w 8 um to 12 um (25 to 17 ohm). Halving that resistor gave back 0.9 dB at
slow_hot in the trial runs below without moving the stability factor, and 17 ohm is what
fits beside the pair in the layout. The vbc pull-up in the bias block went from l 5.5
um to 11 um (0.65 to 0.37 mA). The current into vcc at typical is now 56.90 mA, and the
lowest output at slow_hot fell from -3.22 to -5.55 dBm.

Trial runs on copies of the run's netlists with the buffer's sizes edited (plain
ngspice, 1.5 ns transients at tt and vtune 0.6 V, and at slow_hot and vtune 1.2 V, where
the output is lowest) showed the cost of each cut at slow_hot:

.. list-table::
   :header-rows: 1

   * - Change from the first cut
     - Buffer current at tt
     - Output at slow_hot
   * - none
     - 25.1 mA
     - -3.26 dBm
   * - tail to about 9.5 mA
     - 18.9 mA
     - -4.62 dBm
   * - followers to 2.5 mA
     - 23.2 mA
     - -3.82 dBm
   * - both
     - 16.3 mA
     - -5.01 dBm
   * - both, with Nx=2 in the pair and Nx=1 in the followers
     - 14.4 mA
     - -7.04 dBm
   * - tail 8.1 mA, followers 2.2 mA, 17 ohm damping
     - 13.7 mA
     - -5.49 dBm

The buffer current in the table includes L7 and is the transient's average. Smaller
HBTs lose more than the current they save. The pair is driven through the follower
and the damping resistor, so its base resistance probably matters more at 122 GHz than
its current density. L7
at 50 or 85 pH instead of 70 pH lowered the output at slow_hot by 0.8 and 0.6 dB, so the
match stays. An Nx=3 pair gave about 0.2 dB more at the same current, which was not
worth redrawing the cascode. These trial netlists were not kept. Runs: ``signoff sim
signoff/weytone.toml tune --corner C`` at each corner on a copy of the tune deck with
the prescaler's input stage in place of the whole prescaler (vcc and vccd read apart),
extracted core and buffer.

Prescaler
---------

Each note gives the run that showed it. All come from the schematic. "Plain ngspice
runs" below are transients or operating points of the prescaler alone (its subcircuit
with L8 and L9) at the named corner, driven from 50 ohm a side as in the sweep.

First stage with resistive loads never divides
   The first stage was a Gilbert cell whose quad is driven from its own outputs, with
   150 ohm rppd loads. A start-up kick decayed at every input from 40 to 140 GHz, even
   from 0.27 V a side, and with series peaking of 30 to 250 pH too. With a single pole
   the loop is a first-order system whose sign is swapped by the input, and such a loop
   can't reverse its own output. The loads became L8 (220 pH to vccd) with no resistor,
   and the stage divides. Run: plain ngspice transients of the first stage alone, tt,
   driven by ideal sources.

Tails that follow vccd and the resistor corner
   Every tail and follower load was an rppd from a node one or two Vbe below vccd. At
   3.13 V with wcs resistors the prescaler drew 9.6 mA against 12.0 mA at typical, and
   14.5 mA at fast_hot, so slow_hot lost its second stage and slow_cold its output
   level. Every tail and follower load is now an npn13G2 whose base sits on a bias line
   set by QD, which carries twice the idiv copy through the MPD and MPO mirror. The
   operating points then had every current within 2 % of typical's at slow_cold and
   fast_hot and 1 to 5 % low at slow_hot. Runs: plain ngspice operating points at tt,
   slow_hot, slow_cold and fast_hot, before and after.

Base current of the tails on the reference
   With QD's base and collector tied, the tails' base current came out of QD's 0.3 mA
   and left it 0.26 mA at slow_hot against 0.29 mA at typical, because beta falls with
   the wcs HBTs. MNH, an sg13_hv_nmos follower from QD's collector, now carries the base
   current, and RPD keeps it on with en low. QD then holds 0.20 mA at every corner. Run:
   plain ngspice operating points at each corner.

QD over 1.6 V
   With MNH's gate on QD's collector, QD stood at 1.70 V collector-emitter at typical.
   RQD (3.5 kohm) between MPO's drain and QD's collector takes 0.7 V, and QD sits at
   1.0 V. Run: plain ngspice operating point at tt.

Tails short of their aims
   The first sizes, degeneration in proportion to the aim currents, gave 77 to 80 % of
   most aims, because QD runs at a lower current density than the tails (Nx=1 at 0.2 mA
   against 0.5 to 1.5 mA a unit), so its Vbe is 30 to 50 mV lower. The degeneration
   widths were raised by the measured shortfall. The offset grows with temperature,
   which is why slow_hot stays about 4 % below typical. Run: plain ngspice operating
   points at each corner.

Tail sources over 1.6 V with en low
   With only the emitter switch, a disabled source's emitter rests a little below the
   bias line while its collector rises with its pair's emitters to within a Vbe of
   vccd. The off bench gave 1.64 to 2.10 V collector-emitter on the sources at tt
   (2.10 V on the output tail's). A second sg13_hv_nmos switch on en now stands between
   each tail and its source's collector, so with en low the collector falls to the
   base, and the disabled prescaler's largest Vce is QD's. Run:
   ``signoff sim signoff/weytone.toml off --corner tt -j 1``.

Tail source over 1.6 V at fast_hot
   The first tune run at fast_hot put the rf tail's source QST at 1.56 V and the output
   tail's at 1.54 V collector-emitter, 0.1 V more than the plain operating points had
   shown. Rppd in series with the tails took the excess at first. Once the top switches
   were in, their drop did part of that work, and the series rppd were shortened again
   so that the sources keep about 0.45 V at slow_hot. The largest prescaler Vce at
   fast_hot is now 1.26 V. Runs: ``signoff sim signoff/weytone.toml tune --corner
   fast_hot -j 1``, with the largest prescaler collector-emitter voltage read from the
   bench's operating point, and plain ngspice operating points at slow_hot.

Switch gates slow down en
   With the emitter switches at 20 um a mA and the top switches at twice that, about
   750 um of sg13_hv gate hung on en. In the enable record en, driven through 1 kohm,
   crossed half its swing at 1.27 ns instead of near 0.6 ns and ended the run at
   2.93 V, so the division-error window 3 ns after it held only five divided cycles and
   no point counted as dividing. The emitter switches are now 8 um a mA (MSD scaled
   with them) and the top switches twice that, about 280 um in all, and the enable run
   lasts 5.5 ns. Run: ``make prescaler-enable`` (slow_cold).

Second stage too slow at slow_hot
   With rppd tails, whose latches carried 1.0 mA there, the second stage ran free at 17.6 GHz in
   the tune bench at slow_hot. Typical's currents at slow_hot (1.1 mA latches, 0.27 mA
   clock followers) still did not toggle at 118 GHz from +5.5 dBm, nor did clock
   followers at 0.6 mA alone. Latches at 1.5 mA with 230 ohm loads and clock followers
   at 0.6 mA did. The latches now run at 1.7 mA into 180 ohm and the clock followers at
   0.45 mA, and the second stage toggles at 118 GHz from -3.5 dBm at slow_hot. Runs:
   plain ngspice transients at slow_hot, 106 and 118 GHz, then the tune bench at
   slow_hot.

First stage at slow_hot near the macro's level
   With L8 at 220 pH and 24 fF coupling, the first tune run at slow_hot divided at 0 and
   0.6 V tuning and slipped at 1.2 V (114.6 GHz, where the macro gives -3.5 dBm). The
   first stage needs about 55 mV a side on its rf pair there. Coupling of about 30 fF
   (4.5 um square, 9.0 fF input load at typical and 9.7 fF at wcs) and L8 at 250 pH
   now let it divide at all three tunings. A 6 um square gave 1.2 dB more drive but 10.6 fF
   at wcs. Runs: ``signoff sim signoff/weytone.toml tune --corner slow_hot -j 1``, plain
   ngspice transients at slow_hot, and an AC run of the input at 122 GHz.

First stage at slow_hot from -8 dBm
   At -8 dBm the rf pair gets 36 to 42 mV a side at slow_hot, and the first stage needs
   about 55 mV. None of these made it divide at 112 GHz from -8 dBm: input followers at
   Nx=1 (1.0 and 1.4 mA), rf tail currents from 2.0 to 4.0 mA, an rf pair of Nx=1 or
   Nx=3, L8 from 180 to 350 pH, and 54 fF of coupling. Lower rf tail current helped at
   118 GHz from -5 dBm (2.0 mA divided, 2.7 and 3.4 mA did not), and 2.3 mA was kept.
   Unresolved. Runs: plain ngspice transients at slow_hot, 106 to 118 GHz, -8 to
   -2 dBm.

Output below -10 dBm at slow_hot
   With 250 ohm rppd collector loads the output pair at 2.8 mA gave -12.9 dBm at
   typical, so its loads became L9 (2 nH to vccd). With every current now
   held, the output gives -8.9 dBm at typical but -11.9 dBm at slow_hot, where the
   master swings 0.45 V peak to peak against 0.58 V at typical. Tried at slow_hot,
   114.6 GHz and -3.5 dBm: the output tail from 2.9 to 3.3 mA (+0.7 dB), latch loads of
   220 ohm (+0.35 dB, and 260 ohm stops the second stage), clock followers at 0.7 mA
   (+0.3 dB), an Nx=2 output pair (no change) and 30 or 50 ohm of emitter
   degeneration in the output pair (-2.1 and -3.4 dB). The first three together give
   -11.7 dBm but take the typical current to about 12.0 mA. Unresolved within 12 mA.
   With the buffer's current halved and the first stage changed for slow_hot, the tune
   bench gives -13.0 dBm at slow_hot. Runs: plain ngspice transients at slow_hot and tt,
   and ``signoff sim signoff/weytone.toml tune --corner slow_hot -j 1``.

First stage at slow_hot after the buffer's current cut
   With the buffer at half its current the macro's output at slow_hot fell to -5.8 dBm
   at vtune 1.2 V (114.57 GHz), and there the first stage did not start: the divided
   output was the second stage running free at 22 GHz (2.98e5 ppm), while 0 and 0.6 V
   still divided. The first stage's tank rang down after its kick in every trial at
   that point: L8 at 220 and 200 pH, the buffer's tail 12% higher (RRF 12% longer,
   +0.4 dB of input), the kick moved to 0.4 and 0.6 ns after the oscillator had started,
   followers at Nx=1, and an rf pair at Nx=1 with Nx=1 followers. A lower rf tail
   current decayed more slowly (2.0, 1.7, 1.4 and 1.1 mA, slowest at 1.4 mA), and the
   rf pair at Nx=1 with a 1.4 mA tail came close. Nx=1 at 1.4 mA with the input
   followers raised from 0.85 to 1.25 mA each divides (16 ppm), and the current that the
   rf tail gave up pays for the followers. Runs: plain ngspice on copies of the run
   folder of ``signoff sim signoff/weytone.toml tune --corner slow_hot -j 1``, at 1.2 V
   only, with the netlist edited for each trial.

vccd current over 12 mA at typical
   The first tune run with 1.5 mA input followers gave 12.43 mA into vccd, since the
   macro's +6 dBm output raised the resistor-tailed first stage's current above its
   no-input 11.8 mA. With every tail a current source the input no longer moves it.
   The input followers now run at 0.85 mA, and the figure is 11.81 mA. Runs:
   ``signoff sim signoff/weytone.toml tune --corner tt -j 1``, before and after.
