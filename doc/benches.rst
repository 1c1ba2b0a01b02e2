Benches
=======

Every bench is a plain ngspice deck in benches/, run by ``signoff`` at each corner of
signoff/weytone.toml with the kit's model libraries. The decks instantiate the macro
with its base loop brought out (``weytone_open``), and close the loop at the deck's
own tank nets, so that the same netlist serves the loop, start-up and off benches. The
macro is fed through real source impedances: vtune and en through 1 kohm, iref from a
100 uA source with 1 pF, and each output into 50 ohm. A post script in Python reads
what the deck wrote and prints the figures, and it fails on a missing record, a failed
measure, an aborted simulation or an operating point that fell back to a transient one.

Steady running
--------------

The tune, pair and pull benches start from a short differential current kick into the
tank (10 mA for about 4 ps), from a plain DC operating point, and run 2 ns (pull
1.5 ns). Frequency, power and the steady stress figures are taken over the last
nanosecond.

=========  ==================================================================
Bench      What it prints
=========  ==================================================================
tune       frequency at vtune 0, 0.6 and 1.2 V, the cover margin of 121 to
           123 GHz, the lowest output power, the supply current, the largest
           HBT collector-emitter voltage at the operating point, the largest
           collector-base and varactor oxide voltages in the swing, the lowest
           core collector-emitter voltage in the swing, and the ratio of the
           tank's common-mode swing to its differential swing
pair       output power, side imbalance and frequency at vtune 0.6 V for one
           mismatch sample (the row asks for ten)
pull       the largest frequency shift into a VSWR 2 load at eight phases,
           each side loaded by R in series with L or C at 122 GHz
=========  ==================================================================

The stress figures cover every npn13G2 and every varactor of the macro.
``python3 -m weytone.stress`` flattens the block netlists, and the build writes the
nets they need into build/probes.inc, which the decks include. The post script reads
the same netlist that was simulated, so a device that the probes miss fails the run.

Loop gain
---------

The loop bench breaks the differential loop between L3 and the T1 bases. Two AC runs
give the z-parameters of T1 with its emitter network, seen as a two-port between base
and emitter: the first drives the bases through the break (and gives the resonator's
impedance as well), the second drives the emitters with the bases open for AC. From
their y-parameters the post script separates the base-emitter branch, the base branch
to ground (mostly the collector-base capacitance), the emitter network and the
transadmittance, and computes the return ratio of that transadmittance with the
resonator on the base. It is 1 at oscillation, and its zero phase falls at the series
resonance of the loop. The figure is its gain at the zero-phase crossing nearest
122 GHz.

Base and emitter resistances count as loss in this loop, because the transadmittance
is referred to the terminals, so the figure is lower than a return ratio taken at the
intrinsic transistor. The loop sees only the differential mode; the tune bench guards
the common mode.

Start-up and off
----------------

Both benches start from a disabled operating point with seeded Gaussian current noise
(``trrandom``, 0.5 ps steps) between the tank nets. Its density is the tank's input
noise density from a .noise run of the enabled macro at 122 GHz, printed as
``tank_noise_pa_rthz``, so the oscillation grows from the circuit's own noise and from
nothing larger. The start-up bench raises en at 0.2 ns with 50 ps edges and runs 8 ns.
Its figure is the time from the 50% point of en at the pin to 90% of the settled
differential swing, and it fails unless the swing over the last nanosecond is within
1% of the nanosecond before.

The off bench holds en low until 1.5 ns, runs the macro until 5 ns and disables it
again. Its output figure is the larger of the output powers within 90 to 160 GHz over
0.5 to 1.5 ns and 6.0 to 7.5 ns, from a Hann-windowed spectrum against the bench's own
noise floor. The stress figures cover both disabled windows.

Buffer stability
----------------

The stability bench drives the buffer alone as a differential two-port, with a 30 ohm
tap source and the 2 x 50 ohm load, and prints the smallest Edwards-Sinsky factor from
1 to 400 GHz. Its bias lines come from sources that follow vcc through 1 kohm.
