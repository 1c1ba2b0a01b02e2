Benches
=======

Every bench is a plain ngspice deck in benches/, run by ``signoff`` at each corner of
signoff/weytone.toml with the kit's model libraries, which signoff supplies: no deck
carries model lines of its own. The decks instantiate the macro with its base loop
brought out (``weytone_open``), and close the loop at the deck's own tank nets, so that
the same netlist serves the loop, start-up and off benches. The macro is fed through
real source impedances: vtune and en through 1 kohm, iref from a 100 uA source with
1 pF, and each output into 50 ohm. A post script in Python reads what the deck wrote
and prints the figures, and it fails on a missing record, a failed measure, an aborted
simulation or an operating point that fell back to a transient one.

A deck names no device and no net of the macro but the ports of ``weytone_open`` and
the nets that ``python3 -m weytone.stress`` finds in the block netlists at build time
(build/probes.inc for the stress figures, build/loop.inc for the loop bench), so a
redesign of the blocks needs no edit of the benches.

Records
-------

The transient decks step at most 0.1 ps, and their post scripts pass that step to
``read_wrdata``, which rejects a record with a longer step between two rows: a gap is
damage to the record, never a measurement. It also rejects a cut last row, a row of
the wrong width, a non-finite value, a time that does not increase, and any field
outside ngspice's number format, such as ``2.0_5e+00``, which Python's ``float`` would
read as 2.05. The readers of raw files and printed figures check numbers the same way.

Steady running
--------------

The tune, pair and pull benches start from a short differential current kick into the
tank (10 mA for about 4 ps), from a plain DC operating point, and run 2 ns (pull
1.3 ns). Frequency, power and the steady stress figures are taken over the last
nanosecond (pull 0.7 to 1.3 ns).

=========  ==================================================================
Bench      What it prints
=========  ==================================================================
tune       frequency at vtune 0, 0.6 and 1.2 V, the cover margin of 121 to
           123 GHz, the lowest output power, the supply current, the largest
           HBT collector-emitter voltage at the operating point, the largest
           collector-base and varactor oxide voltages in the swing, the lowest
           core collector-emitter voltage in the swing, and the ratio of the
           tank's common-mode swing to its differential swing
pair       output power, frequency, and the balance of outp against outn at
           vtune 0.6 V for one mismatch sample (the row asks for ten): the
           amplitude imbalance in dB (``imbalance_db``) and the phase
           imbalance in degrees from 180 (``phase_imbalance_deg``), both from
           the fundamental phasors of the two sides over the same whole cycles
           of their difference
pull       the largest frequency shift into a VSWR 2 load at eight phases,
           each side loaded by R in series with L or C at 122 GHz
=========  ==================================================================

The stress figures cover every npn13G2 and every varactor of the macro.
``python3 -m weytone.stress`` flattens the block netlists, and the build writes the
nets they need into build/probes.inc, which the decks include. The post script reads
the same netlist that was simulated, so a device that the probes miss fails the run.

Loop gain
---------

The loop bench leaves the circuit closed and takes the return ratio of T1's
transconductance. A break at T1's base can't give it: the base meets only L3, and the
feedback runs inside T1 through its base-emitter capacitance, so any break there reads
a ratio of two impedances (for 5+j70 ohm of L3 against -20-j70 ohm at the base, 0.3 dB
at a zero phase away from the oscillation). Inside T1 nothing can be reached either:
the npn13G2 is a VBIC subcircuit whose internal nodes no source can be tied to.

So the bench works at T1's terminals. The build finds T1 of each side in the block
netlists as the npn13G2 whose base and emitter are the base and emitter ports
(``python3 -m weytone.stress --loop``), and writes build/loop.inc with

* a test current from each T1 collector to its emitter, in parallel with the
  transistor's own collector current: 0.5 A a side, opposite on the two sides for the
  differential mode and alike for the common mode;
* two copies of T1, same model and parameters, whose every terminal follows T1's own
  through a unity VCVS, so they sit at T1's operating point at every corner; one has a
  1 V AC source on its base, the other on its collector.

Three AC runs from 1 to 300 GHz (0.1 GHz steps) follow. The first drives only the
copies and gives T1's transadmittance g = y21 - y12, its collector current from its
base-emitter voltage less the reverse part. The others drive only the test currents
and give the base-emitter response H of each mode. The test current and the controlled
current g vbe add at the collector, so H = H0/(1 - g H0), where H0 is the response with
the transconductance set to zero, and the return ratio of the transconductance is
L = g H0 = g H/(1 + g H) (``transconductance_return_ratio``). 1 - L is Blackman's
return difference, the circuit's determinant over the one without g, and L = 1 at a
pole on the frequency axis; tests/test_measure.py checks both on a hybrid-pi Colpitts.

The bench prints

* ``gain_db`` and ``f_zero_phase_ghz``: the differential return ratio at its
  zero-phase crossing nearest 122 GHz (the ``loop_gain`` row);
* ``f_pole_ghz`` and ``growth_per_ns``: the closed circuit's pole, from a rational fit
  of the differential response H over 0.7 to 1.4 times the crossing frequency
  (``natural_frequencies``; the pole with the highest peak on the frequency axis);
* ``other_gain_max_db``: the highest gain at any zero-phase crossing other than the
  main one, differential or common mode, from 1 to 300 GHz, and ``other_crossings``,
  their count; each is listed in the log. The project row ``loop_other_modes`` holds
  it below 0 dB. With no other crossing it reads -99.

The pole, not the zero-phase crossing, is where the start-up grows. ``make loop-check``
(doc/loop_check.rst) holds the pole to noise-started transients at every corner and
tuning, within 1 GHz in frequency and 10% in growth rate. On the extracted core and
buffer it lies 0.04 to 0.06 GHz above the growth frequency at all twelve points, with
its rate 0.2 to 1.0% above the growth rate. The zero-phase crossing lies 1.0 to 8.7 GHz
below the growth and carries no rule. That is no fault of the measure: this loop grows
fast (64 to 81 per ns at typical and fast_hot, a negative damping of about 0.1), and a
return ratio whose magnitude slopes crosses zero phase away from its pole. The gap
follows the growth rate: 1.0 GHz at slow_hot and 1.2 V (14 per ns, 1.6 dB), 8.7 GHz at
fast_hot and 0 V (81 per ns, 8.3 dB). To first order the pole sits
sigma (d ln\|L\|/d omega)/(d phase/d omega) above the crossing: at typical and 0.6 V
on an earlier design, sigma was 62.5 per ns and \|L\| fell from 2.8 at 100 GHz to 1.1 at
130 GHz, which put the pole 5.5 GHz above the crossing at 114.7 GHz (fitted: 121.3 GHz).
A return ratio taken at the intrinsic transistor slopes as steeply, so no choice of the
controlled source moves the crossing onto the pole; the two meet only as the gain falls
to 0 dB (with the planted tail fault, 1.1 dB, they lay 0.7 GHz apart).

The growth transients (benches/growth.sp) load the tank with 20 ohm until 0.15 ns,
released by 0.2 ns, and the growth window must begin after 0.2 ns. The numerical step
of the NQS varactors at the first time step (below) rings the tank, and without the
load that ring grows to full swing within 0.1 ns at vtune 0 V, before the noise source
starts and while vtune and the gates are still away from their operating point.

Two planted changes check the bench. On the previous design a core tail resistor ten
times too long took the gain at typical to 1.1 dB, below the 6 dB row; the fault now
planted in CI (tests/faults/vb1_trim.patch, the vb1 trim resistor at 12.95 um for
32.95 um) takes it to 4.4 dB. Shorting the 49 ohm rppd that damps the common mode at the L3 midpoint
(l3mid straight to vb1, as in the first cut) shows a common-mode crossing above 0 dB at
every tuning: 5.0, 4.5 and 3.4 dB at typical (120.0, 121.3 and 125.2 GHz) and 3.8, 3.3
and 2.0 dB at slow_cold (116.1 GHz at 0 V, the mode that the first cut showed there).
With the resistor in place the loop check's runs show no zero-phase crossing but the
main one, differential or common mode, at any corner or tuning.

No circuit change tried here made a second differential mode near 50 GHz (a smaller
varactor, a longer L2, L1 or L3): the crossings stay single. The search that would catch
one is the same as for the common mode, and tests/test_measure.py checks it on a loop
with crossings at 50 and 122 GHz.

The copies follow the schematic netlists that the build reads; an extracted netlist
that renames or splits T1 needs build/loop.inc written from it.

Start-up
--------

The start-up bench runs at vtune 0, 0.6 and 1.2 V. Each run starts from the disabled
operating point with seeded Gaussian current noise (``trrandom``, 0.5 ps steps) between
the tank nets, whose density is the tank's input noise density from a .noise run of the
enabled macro at 122 GHz at that tuning (written to the log), so the oscillation grows
from the circuit's own noise and from nothing larger. The noise runs to the end of the
record, since every way of stopping it stalled the time step (doc/failures.rst). en
rises at 0.5 ns with a 50 ps edge, after the transient's numerical start (below) is
over, and each run lasts 12 ns, long enough for the HBTs' self-heating, whose time
constant is near 5.5 ns (Record lengths, below).

The deck integrates with Gear at reltol 1e-4, set by an ``.options`` card, which the
reset before each run keeps. At the default trap and reltol 1e-3 the oscillator locks
onto the noise source's 0.5 ps breakpoints wherever whole cycles span whole breakpoint
steps, holds there against the self-heating tail and then jumps as it leaves, which
failed the drift check at slow_cold and 0.6 V (failures notes).

For each tuning the post script prints the settled frequency (``f_settled_0v0_ghz``
and so on), the frequency drift over the last nanosecond (``f_drift_0v0_mhz``, from a
line fitted to the frequency of each cycle) and the drift of the on-chip vtune node
over the same nanosecond (``vtune_drift_0v0_mv``), then the time from the 50% point of
en at the pin to 90% of the settled differential swing (``t90_0v0_ns``), and the worst
of the three as ``t90_ns``. The drift lines come first and always, so that a drift
shows even when the run fails.

A final value counts only when both the swing and the frequency have stopped moving
(``weytone.measure.settled``), judged on each cycle between two rising crossings of the
output:

* the mean swing over the last nanosecond is within 1% of the nanosecond before;
* every cycle of the last nanosecond is within 1% of that swing, so an envelope that
  rings or steps late fails even when the two means agree;
* the frequency, fitted to a line over the cycles of the last nanosecond, moves by
  less than 0.05% (about 60 MHz) over it, so a frequency that still drifts fails;
* a running mean of sixteen cycles stays within 0.05% of the mean frequency, so a
  frequency that rings fails. A single period carries the jitter of the injected tank
  noise, up to 0.053% (60 MHz) rms at slow_cold and 0 V, which the running mean
  averages out. A ringing slower than sixteen cycles (about 0.13 ns) still shows.

The settled output must then be one tone above 100 GHz (``one_tone``): on the
Hann-windowed spectrum of the last nanosecond from 1 GHz up, the strongest line lies
above 100 GHz, and every line that is not one of its harmonics stays 20 dB below it.
A low mode whose harmonic dominates the output therefore fails, though its crossings
may read a frequency above 100 GHz. The spectrum's peak must also agree with the
crossings' frequency.

After enable the emitter falls by about 0.5 V (it floats near 1.4 V while disabled),
and that step reaches the varactor gates through the DC blocks and the on-chip vtune
node through the varactor channels. With the 250 ohm gate feeds the gates recover
within a nanosecond, and vtune within a few. doc/failures.rst records how the first
cut's 10 kohm feeds, and then a ringing of vb1 and vb2, kept the frequency moving at
the end of the record.

Off
---

The off bench runs at vtune 0 V, where the varactor oxide sees its largest voltage. It
holds en low until 1.5 ns, runs the macro until 5 ns and disables it again, with the
start-up bench's seeded tank noise. Its output figure is the larger of the output
powers within 90 to 160 GHz over 0.5 to 1.5 ns and 6.0 to 7.5 ns, from a Hann-windowed
spectrum against the bench's own noise floor.

The disabled state from power-up is static: nothing moves but noise. Its stress
figures are those of the disabled operating point, and the post script checks that
every HBT and varactor net stays within 10 mV of that point from 0.5 to 1.5 ns. The
window after the running macro is disabled, 5.0 to 7.5 ns, is read whole. The printed
``vox_max_v`` is the largest of the two; ``vox_op_v`` and ``vox_after_disable_max_v``
give each.

Record lengths
--------------

CI's time goes mostly to the start-up, pull and off benches, so we keep their records
as short as their measurements allow. Each length was checked on a full-length run at
tt and at the bench's worst corner, with the core and buffer extracted. The figures at
the shorter length come from the same record cut at that time, which is what a shorter
run gives, since a transient depends only on its past. The shorter decks were then run
at those corners, and they print the same figures. The start-up record was cut to 10 ns
this way and then went back to 12 ns (below). Run times are those of ``signoff sim
signoff/weytone.toml BENCH --corner C -j 1`` on one ngspice thread, on a machine that
other runs shared at the time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Old length
     - New length
     - Seconds per corner at tt, old / new
     - Figure at tt, old / new
     - Figure at the worst corner, old / new
   * - startup
     - 12 ns, three runs
     - 12 ns, unchanged (10 ns was tried)
     - 526 / 416 at 10 ns
     - ``t90_ns`` 0.3828 / 0.3838 at 10 ns
     - slow_hot, ``t90_ns`` 0.7725 / 0.7736 at 10 ns
   * - pull
     - 1.5 ns, nine runs, read over 0.7 to 1.5 ns
     - 1.3 ns, read over 0.7 to 1.3 ns
     - 147 / 121
     - ``shift_max_mhz`` 52.05 / 51.86
     - fast_hot, ``shift_max_mhz`` 430.32 / 429.82
   * - off
     - 7.5 ns
     - 7.5 ns, unchanged
     - 103 (the transient deck alone)
     - unchanged
     - unchanged

The start-up record is bounded by its frequency drift check (at most 0.05% over the
last nanosecond), which the HBTs' self-heating and the tank noise set. Before the
buffer's current was halved, a 9 ns record failed it at slow_hot and 0.6 V (70.6 MHz
against 57 MHz), and a 10 ns record passed at every tuning with fitted drifts of 42.4,
42.9 and 20.2 MHz (38.6, 43.7 and 24.3 MHz at 12 ns), with t90 moving by about 1 ps.
With the buffer at half its current and the prescaler's input stage on the outputs, the
clean-clone run of commit b677f5f failed the 10 ns record at 0.6 V at slow_hot
(-62.7 MHz) and slow_cold (94.5 MHz), so the record is 12 ns again. Those runs were at
the default tolerance. With Gear at reltol 1e-4 the drifts at 12 ns are -37.0, -27.8
and -28.6 MHz at slow_hot and -35.2, -24.9 and -19.2 MHz at slow_cold, against limits
of 55 to 59 MHz, and t90 is 0.389, 0.798, 0.443 and 0.396 ns at tt, slow_hot, slow_cold
and fast_hot (the clean-clone run of ``.ci/run`` on f7ddc75, extracted core and buffer).
The card made fast_hot's deck slower, 1500 s there against 985 s at the default
tolerance in the clean-clone run of 063a5a4; the other corners took 880 to 1020 s in
both runs.

The pull figure is a difference of two frequencies over the same window. At the phases
where the load barely pulls, it reads 0.1 to 1.8 MHz depending on the window, which puts
the figure's resolution near 2 MHz. The 1.3 ns record moves it by 0.19 MHz at tt and
0.50 MHz at fast_hot, while a 1.2 ns record would move fast_hot's by 5.1 MHz.

The off bench was not shortened. Its late power window must begin about 1 ns after the
disable edge, since the decaying tone still gives -115 dBm over 5.5 to 6.5 ns against
-145 dBm over 6.0 to 7.5 ns at tt. Disabling at 3.5 ns instead of 5 ns would save 23 s
a corner, but the macro is still settling then, and the oxide figure after disable falls
from 1.0991 to 1.0924 V at tt. Ending at 7 ns leaves the printed figures at tt, but
moves the late window's own power by 1.7 dB for about 7% of the run time. These off
figures come from its transient deck alone, run through a configuration outside the
project's, since the bench's operating point of the whole macro needs the prescaler's
netlist.

The numerical step at the start of a transient
----------------------------------------------

In the first cut the off bench's oxide maximum came from the first femtoseconds of the
transient, where vtune jumped in one step while no source moved (3.21 V across the
oxide at 0 V and typical, against 1.10 V at the operating point). The cause is none of
the deck's sequence (``op``, ``alterparam``, ``reset``), the trrandom source, the kick
or an .ic. It is the varactors' model: with ``rfmode=1`` the kit's sg13_lv_nmos uses
the NQS PSP model (``pspnqs103va``, ``swnqs = 5``), and at the first time step of every
transient ngspice starts that model's NQS charge states away from the operating point,
so a charge lands on vtune and on the gates in one step. The evidence:

* a deck of one varactor (sg13_lv_nmos w=2u l=0.5u ng=2 m=70 rfmode=1, channel at 0.6 V
  through 1 kohm, gate at 1.3 V through 10 kohm), two DC sources and a bare ``tran``,
  with no op, reset, noise source or .ic, steps its channel node from 0.600 to 0.432 V
  and its gate from 1.30 to 1.89 V in the first time step;
* the step has the same size with a 0.1 fs or a 1 fs first step and with gear
  integration, so it is a charge, not a slope;
* it vanishes with the channel at the gate's voltage or above it (no inversion charge,
  so no NQS charge), and with ``rfmode=0`` (the quasi-static model): the macro's
  disabled transient then moves vtune by 4e-12 V over 3 ns, with the same operating
  point;
* in the macro at 0 V and typical, vtune reads -2.17 V after 1 fs, -0.13 V at 1 ps,
  within 0.5 mV of its operating point by 0.1 ns, and stays there (0.24 to 0.49 mV from
  0.1 to 1.5 ns, against 0.05 mV at the operating point); the tank rings with it for
  about 30 ps.

The cause is in the simulator's start of the NQS model, and the varactor's instance
(xschem/core.sch) is outside the benches; ``rfmode=0`` would remove the step but changes
the varactor's model. The benches therefore read no figure from the first 0.5 ns of a
transient: the off bench takes the disabled state from its operating point and checks
the record against it from 0.5 ns on, and the start-up bench raises en at 0.5 ns. The
steady benches (tune, pair, pull) read only their last nanosecond.

Buffer stability
----------------

The stability bench drives the buffer alone as a differential two-port, with a 30 ohm
tap source and the 2 x 50 ohm load, and prints the smallest Edwards-Sinsky factor from
1 to 400 GHz. Each of its two copies (forward and reverse) takes its bias lines from its
own bias block, fed as in the macro benches (100 uA into iref with 1 pF, en through
1 kohm); the buffer's en_buf is the bias block's. The deck checks the buffer's operating
point (tail 0.3 to 1.6 V, follower collector-emitter 0.5 to 2.0 V) before the AC run.

Model and chirp logic
---------------------

The model bench is a command, ``python3 -m model.bench``, which signoff runs once at
each corner with the corner's header and the simulated netlist of the three blocks. Its
decks (benches/model_*.sp) wire the blocks themselves through benches/model_fixture.inc,
as ``weytone_open`` does, with a probe in each resonator inductor, and they name a few
things inside the core: T1 of the p side (xcore.xq1p), the varactor gates (xcore.vgp and
xcore.vgn) and the emitter capacitor, which the bench finds in the simulated netlist as
the cap_cmim from e1p to ground. A redesign that renames these needs an edit of the
model bench, and the bench fails until it gets one. doc/model.rst describes the model.
Where its curve holds the band, the model bench also runs the chirp testbench on that
curve with the committed table and prints chirp_failures (doc/chirp.rst).

The chirp_rtl and chirp_flow benches are commands too, with no corners. chirp_rtl runs
the chirp logic's Icarus testbenches (doc/chirp.rst), and chirp_flow takes the logic
through the kit's OpenROAD flow and times it at the slow and fast corners
(doc/chirp_flow.rst).
