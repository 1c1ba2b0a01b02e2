Design review
=============

The plan was read by reviewers who had no part in it and had only the requirements
and the plan. Each finding below comes with the case that failed in their hand
analysis, the fix that went into the design, and the bench or recorded run that now
covers it. Findings are numbered as in the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - L1 (75 pH) parallel to L2 (30 pH) and a 338 fF varactor is inductive at
       122 GHz. An inductive emitter load adds resistance at the base, so the core
       has no negative resistance and never oscillates.
     - high
     - A fixed cap_cmim (CE, 11 um square) at each T1 emitter keeps the emitter
       load capacitive. The loop bench reports the zero-phase frequency nearest
       122 GHz, so a parasitic crossing is not taken for the main one.
     - loop bench (``loop_gain``, ``f_zero_phase_ghz``), tune bench at typical
   * - DR2
     - The varactor behind L2 tunes only a few GHz while the corners move the centre
       by several GHz in each direction.
     - high
     - Varactor length and the L2 line were chosen for span at the loop gain that
       the specification asks for, and the span and spread are recorded at every
       corner and crossing. The recorded runs show that the span does not yet cover
       the spread (see Failures), so the corner row stays pending.
     - ``make span`` (doc/span_spread.rst), ``covers`` row at every corner
   * - DR3
     - With L4 plus L5 at 40 to 80 pH the cascode collector resonates near the
       oscillation frequency, swings several volts and saturates T2.
     - medium
     - L4 plus L5 is 20 pH, with a 36 ohm rppd from the tap to vcc that damps it.
     - tune bench figure ``vce_trough_min_v``
   * - DR4
     - With the varactor gate at the emitter's DC level the channel is gone by
       0.25 to 0.55 V of vtune, so most of the range gives no tuning.
     - medium
     - A cap_cmim DC block and a gate feed from the vvar line (1.1 V), 10 kohm in
       the first cut and 250 ohm now, put the C-V step inside the tuning range. The varactor runs with rfmode=1.
     - tune bench (frequency at 0, 0.6 and 1.2 V, ``vox_max_v``)
   * - DR5
     - With en low and every bias line at gnd, the upper HBTs carry the whole
       supply, beyond 1.6 V collector-emitter.
     - high
     - The bias generator and its lines stay live. En only opens sg13_hv switches
       in series with the core tail, the buffer tail and the follower loads.
     - off bench, rows ``hbt_vce_disabled``, ``hbt_vcb_disabled``,
       ``varactor_oxide_disabled``
   * - DR6
     - A follower biased from a diode stack reaches 1.74 V collector-emitter at
       3.47 V and 125 C with bcs resistors.
     - high
     - fast_hot is a sign-off corner. vb2, vbf and vbc are referenced to vcc through
       an iref copy in rppd, and the vb1 follower has a collector rppd.
     - ``hbt_vce`` row at fast_hot
   * - DR7
     - A start-up record cut at 5 ns reports 2.93 ns for a start-up whose true t90
       is 3.34 ns.
     - high
     - The start-up measurement fails unless the swing over the last nanosecond is
       within 1% of the nanosecond before, the swing and frequency stop moving cycle by
       cycle, and the record runs 10 ns.
     - startup bench; pytest case with a 1.45 ns settling time constant
   * - DR8
     - The off and start-up benches hold HBTs at zero current, where npn13G2
       self-heating can stall, and two corners are cold.
     - high
     - Both benches run at slow_cold, and a deck fails when its operating point
       falls back to a transient one.
     - recorded start-up and off runs at slow_cold
   * - DR9
     - Bias lines charged from gnd after enable take several nanoseconds to settle.
     - medium
     - The bias lines and iref stay live while disabled, so only the switches move
       at enable. The bench's iref source has 1 pF of its own.
     - ``startup`` row at every corner
   * - DR10
     - The buffer loses about 5 dB more at slow_hot than at typical, so a -4 dBm
       typical output falls below -8 dBm there.
     - high
     - The buffer is sized for more than -2 dBm at typical (+2.6 dBm alone).
     - ``output_power`` row at slow_hot; recorded buffer gain at every corner
   * - DR11
     - About 105 whole-macro transients of 5 ns would use most of CI's CPU time.
     - medium
     - Steady benches start from a differential kick into the tank and run 2 ns or
       less. Only the start-up and off benches start from noise.
     - recorded run times; CI prints its total time

Second reading, frequency plan revision 2
-----------------------------------------

After the first cut was measured, the frequency and noise plan was revised and read again
by reviewers with no part in it. Their findings and what now covers each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - The loop bench's zero-phase frequency lies 3.5 to 19 GHz below the frequency at
       which the noise-started macro grows, so its gain and the AC span are not the
       circuit's.
     - high
     - The loop bench is rebuilt with the circuit closed and checked against
       noise-started growth at every corner and tuning voltage. In revision 3 the rule
       is on its closed-loop pole (within 1 GHz and 10% of the growth rate), since a
       fast-growing loop crosses zero phase below its pole.
     - ``make loop-check`` (doc/loop_check.rst); ``make span`` factor table
   * - DR13
     - slow_hot and fast_hot differ by 5.7 dB of loop gain with core currents within
       0.8 dB, so no loop-gain window can be met by current.
     - high
     - The window is dropped. The budget is the margin at each end of the band.
     - ``covers`` row at every corner
   * - DR14
     - A core current share rising with temperature widens the spread and forward-biases
       T1's collector junction at slow_hot.
     - high
     - Not adopted. vb2 now follows vb1 through a diode and a resistor in the bias
       block, so T1's collector-base voltage no longer depends on vcc.
     - ``hbt_vce`` row at fast_hot; T1 collector-base in doc/op_sweep.rst
   * - DR15
     - A KVCO window of 4 to 30 GHz/V allows a ratio of 7.5 against 4.
     - high
     - The ratio is judged by the model row. Segmented varactors are not built yet.
     - model ``kvco_ratio`` (not built yet, listed in signoff/pending)
   * - DR16
     - 10 kohm gate feeds and a 3.3 kohm vvar source add about -77 dBc/Hz at 1 MHz.
     - high
     - Gate feeds are 250 ohm rppd. vvar comes from a Vbe multiplier behind a 100 kohm,
       0.17 nF filter, 0.74 nV/rtHz at 1 MHz at typical and 0.82 at worst (19.2
       before).
     - bias_noise bench at every corner; model ``phase_noise`` (not built yet)
   * - DR17
     - The devices' own temperature term moves the frequency by -3.5 / +3.1 GHz.
     - high
     - vvar is now a Vbe multiplier with no rppd term, falling about 1.4 mV/K. That is
       half the slope the plan asks for, because a pure multiple of Vbe cannot give more
       slope at 1.1 V (see Failures).
     - ``make span`` factor table; ``varactor_oxide`` rows at slow_cold
   * - DR18
     - The rppd and vcc terms act through T1's collector-base voltage, whose junction
       conducts at the swing's peak at 3.13 V.
     - high
     - vb2 follows vb1, so T1's collector-base voltage no longer follows vcc: 0.39 V
       at typical, 0.47 V at fast_hot, 0.22 V at slow_hot and 0.12 V at slow_cold,
       where the first cut had -0.10 V (slow_cold) to 0.78 V (fast_hot).
     - ``make span``; ``vce_trough_min_v`` in the tune bench
   * - DR19
     - T1's base moves 0.30 V between fast_hot and slow_cold, so a fixed collector-base
       voltage leaves T2 no window.
     - high
     - The collector-base voltage was set so that T2 stays below 1.6 V at fast_hot. At
       slow_cold and slow_hot the vb2 mirror runs short of headroom at 3.13 V and T1's
       collector-base voltage falls to 0.12 and 0.22 V.
     - ``hbt_vce`` row at fast_hot; ``make crossings`` (fast and hot at 3.13 V)
   * - DR20
     - slow_hot swings 6.6 dB below typical and vb1's 8.6 kohm source alone costs up to
       -76 dBc/Hz.
     - high
     - vb2 is filtered against vb1 (0.5 nF from the vb2 follower's gate to vb1). The
       difference of vb2 and vb1 is 10 nV/rtHz at 1 MHz at typical and 18 at
       slow_hot (57.5 before), still above the plan's few nV/rtHz. The slow_hot
       swing is now 9.1 dB below typical in the output power (tune bench), so the
       phase-noise term there is open until the model is built.
     - bias_noise bench; model ``phase_noise`` (not built yet)
   * - DR21
     - A 19 to 25 GHz span costs 1.2 to 3.3 dB of loop gain and more core current.
     - high
     - The buffer bias no longer follows vcc or rppd, which freed current for the core
       (tail 13 ohm). The wide-span resonator was tried and stopped oscillating at
       slow_hot (see Failures).
     - ``loop_gain`` and ``supply_current`` rows at typical

Second review of the plan
-------------------------

A separate reading of the plan and the specification, with no simulation, found four cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Below the series resonance of L2 and the varactor the emitter branch is capacitive
       again, so T1 may have a second mode near 50 GHz that every bench misses.
     - high
     - The start-up bench takes the settled frequency at each tuning voltage and fails
       unless the output is one tone above 100 GHz on the spectrum from 1 GHz up. The
       loop bench reports the highest gain at any other zero-phase crossing.
     - startup bench; loop bench ``other_gain_max_db``
   * - SR2
     - Noise on vvar is common to both sides, so a differential .noise run misses it,
       and it alone can break -78 dBc/Hz.
     - high
     - vvar is filtered to 0.82 nV/rtHz or less at 1 MHz. The model adds each bias
       line's term to the Leeson result.
     - bias_noise bench; model ``phase_noise``
   * - SR3
     - Breaking the loop at T1's base reads a ratio of two impedances, not a return ratio.
     - high
     - The loop bench now takes the return ratio of T1's transconductance with the
       circuit closed.
     - loop bench; ``make loop-check``
   * - SR4
     - Start-up and off had no stated tuning voltage. A weak end of the tuning range can
       start late, and the oxide is most stressed at vtune 0 V.
     - medium
     - Start-up runs at 0, 0.6 and 1.2 V and reports the worst. Off runs at 0 V.
     - startup and off benches

Review of the model and the chirp logic
---------------------------------------

The model and the chirp logic, as first built, were read by a reviewer with no part in
them, who had the requirements, the plan, the sources and the model's last run at
typical. The reviewer replayed the model bench's arithmetic on that run's records, ran
single-change copies of the logic in Icarus, and ran no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - MR1
     - The vb1, vb2 and tail terms took their sensitivities from the small-signal zero of
       the tank (1.84, 2.08 and -20.1 GHz/V), while the factor table shows the running
       frequency following bias changes that the small-signal zero hardly sees. Sensitivities
       4.6 times larger would put the total at -78.0 dBc/Hz.
     - high
     - Each sensitivity now comes from a driven run of the blocks at the 122 GHz swing with
       vb1 or vb2 moved 10 mV, or 0.5 mA more into the tail, solved by the model. At
       typical they are -20.5, +8.7 and +45.7 GHz/V, and the total moved from -84.9 to
       -79.3 dBc/Hz, still inside the limit. The small-signal figures are printed beside
       them.
     - model bench, ``pn_vb1_vb2_dbc`` and ``pn_tail_dbc``
   * - MR2
     - The tank's Q did not come from AC runs, as the specification asks, but from the
       model's own admittance.
     - medium
     - The susceptance slope in the Leeson term now comes from the AC run of the tank at the
       122 GHz tuning (98.7 fS s against the model's 100.6 fS s at typical). The loss still
       comes from the driven runs, because an AC run of the running circuit can't part loss
       from gain and the disabled circuit is another tank. doc/model.rst says so.
     - model bench, ``tank_q``
   * - MR3
     - The varactor branch at the 122 GHz tuning was the mean of its two neighbours on the
       50 mV grid, whatever the tuning's place between them, so the phase noise was solved
       at 122.10 GHz.
     - low
     - The branch is now interpolated by the tuning's share of the step.
     - model bench, ``f_model_122_ghz``
   * - MR4
     - The vtune, vvar and gate terms used the largest KVCO of the 50 mV steps (13.1 GHz/V)
       while the 5 mV curve reaches 14.2 GHz/V in the band, so they read 0.7 dB low.
     - low
     - Those terms now use the largest KVCO inside the band on the 5 mV curve. The ratio row
       stays on 50 mV steps, as the specification defines it.
     - model bench, ``kvco_noise_ghz_per_v``
   * - MR5
     - A value that ngspice printed as nan made a sensitivity nan, and its term dropped out
       of the total as minus infinity.
     - low
     - Echoed values must be finite, and a term with a sensitivity that is not finite fails.
     - pytest cases
   * - MR6
     - The tuning for a frequency beyond the curve ran past its end (2.5 V for 130 GHz on a
       straight line to 124.8 GHz).
     - low
     - It now fails.
     - pytest case
   * - CR1
     - The testbench read divide on every clock, while the logic reads it where a step
       begins, and no case changed divide inside a step. A copy of the logic that reads it
       on every clock passed.
     - medium
     - The testbench holds divide from the start of each step, and a sequence changes it
       inside steps, up and down, to and from 0 and 255. That copy now gives 914 failures.
     - chirp_rtl bench
   * - CR2
     - No case started a ramp on the clock that ends one. A copy that pulses done whatever
       start does passed.
     - low
     - Two cases do so, with divide 2 and 0. That copy now gives 2 failures.
     - chirp_rtl bench
   * - CR3
     - The frequency bound could not see a rounding slip: without the half-code offset the
       worst error is 0.418 MHz.
     - low
     - The generator also writes the code at every step (tests/cases/chirp_codes.mem), and
       the testbench compares each step's code with it. That slip now gives 2991 failures.
     - chirp_rtl bench
   * - CR4
     - The logic accepts a table that falls, and then wraps through full scale.
     - low
     - None in the logic. The table is only ever generated, and the generator refuses a
       curve that does not rise over the band.
     - generator pytest cases
   * - CR5
     - The inputs' minimum delay was 0.5 ns, looser than the 0.1 ns that the sign-off's
       port rule takes, and the input hold paths were not shown.
     - low
     - The minimum input delay is now 0.1 ns.
     - chirp_flow bench
   * - CR6
     - After revision 4 the table and its curve table stayed on the old varactor's
       curve, which alone the testbench checked.
     - high
     - The model bench runs the testbench on its own curve; the table was regenerated.
     - ``chirp_table_on_model`` row

Wide-tuning revision, withdrawn
-------------------------------

A revision of the plan proposed to widen the tuning until the band is covered at every
corner: the fixed emitter capacitance made a varactor bank on vtune, a larger T1 and
staggered varactor gates. A reviewer with no part in it built a small-signal half circuit
of T1 with its emitter network and the line branch (no wiring, T2 or buffer), checked it
against the landed design first (-11.2 mS a side at typical and -3.2 to -5.4 mS at
slow_hot, and an HBT term of -5.6 / +7.1 GHz against the factor table's -6.0 / +7.6), and
then ran each proposal on it. The revision was withdrawn on these readings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WT1
     - An nmos bank (l 0.13 um, four staggered segments, five-times DC blocks, 250 ohm
       feeds) that tunes 11 to 18 GHz at typical leaves slow_hot with a positive
       conductance of +1.5 to +14 mS at every tuning, with one to three Nx=10 devices and
       15.5 to 31 mA a side. The emitter loss takes (f/fT)/Q_E of the negative resistance
       whatever the emitter capacitance is. A pmos bank (l 0.13 um, 100 to 150 um, gates
       at 0 to 0.6 V) tunes 9 GHz at typical and still turns positive at slow_hot over the
       upper half of vtune, even with two Nx=10 devices at 20 mA a side and no feeds.
     - high
     - Withdrawn. No emitter bank keeps slow_hot's negative conductance at a span that
       covers the spread.
     - ``covers`` row, printed as unmet with its best figure
   * - WT2
     - A larger T1 makes the HBT term larger (-3.9 / +5.3 GHz with one Nx=10 device,
       -5.8 / +7.0 GHz with three at 31 mA a side), because the wcs card slows the
       transconductance itself (tf +11%, re +27%) and that phase reaches the base through
       the emitter network, while T1's base-collector capacitance loads the base.
     - high
     - Withdrawn. The HBT term of about -4.4 / +5.6 GHz is carried by the span, as the
       factor table gives it.
     - ``make span`` factor table (doc/span_spread.rst)
   * - WT3
     - The oxide limit, the gates' swing (0.26 V peak) and vvar's own travel put the top
       step's end at 0.66 to 0.70 V of vtune at 27 C and 0.40 to 0.49 V at 125 C. A shift
       along vtune can't move a flat end of the curve, and the covers row is decided at
       those ends. The span needed is about 17 to 19 GHz inside at most 0.7 V, a mean of
       24 to 27 GHz/V.
     - high
     - Withdrawn.
     - ``covers`` row, printed as unmet with its best figure
   * - WT4
     - At 22 GHz/V the vtune pin's 1 kohm alone gives -84.0 dBc/Hz at 27 C and -82.7 at
       125 C, and with the landed model's other terms the sum is -77.5 to -77.6 dBc/Hz at
       125 C against the specification's -78.
     - high
     - The in-band KVCO ceiling is set from the phase-noise sum at 125 C (about
       18.6 GHz/V), and vb2's reference, the largest term, is to be filtered.
     - ``phase_noise`` row and the ``phase_noise_stretch`` row
   * - WT5
     - Four 250 ohm gate feeds put about 11 mS on each emitter, about the landed design's
       whole conductance margin at slow_hot.
     - medium
     - Any segmented varactor's feeds are isolated at 122 GHz by an ind_q15 of about
       0.5 nH in series, and counted in the loop gain.
     - ``loop_gain`` row

With these readings and the three recorded attempts in doc/failures.rst, the covers row is
out of reach within the specification's topology, lv MOS varactors, 1.2 V of tuning and
1.5 V of oxide. The span that slow_hot can afford in negative conductance is about a third
of the 16 to 20 GHz that the process spread needs. The row is still run at every corner
and stays printed as unmet with its best figure in signoff/pending, and so does the
phase-noise row, which can't be judged where 122 GHz lies outside the tuning range.

Review of the prescaler plan
----------------------------

The prescaler's plan was read by a reviewer with no part in it, with the requirements,
the plan and the measured figures of the landed macro, and no simulation. Each finding
below is numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR1
     - outp and outn sit at 0 V DC behind the buffer's DC block, so input followers with
       their bases on them carry no current at any corner, and even fast_hot's 0.42 V
       peak a side never reaches one Vbe.
     - medium
     - Each follower base is fed through a cap_cmim (about 30 fF) from its output and
       biased through 3 kohm of rppd from the prescaler's own line, 0.16 V below vccd.
       The load is 7.7 fF a side at typical and 8.9 fF at slow_hot, including a 2 fF
       plate and wire estimate (AC run of the prescaler alone, doc/prescaler.rst).
     - ``prescaler`` rows at every corner, ``output_power`` row with the prescaler's
       input stage on the outputs in every macro bench
   * - PR2
     - The specification's supply row is the macro's current and vccd is a second pin
       of the same rail, so a 30 mA prescaler beside the landed 68.5 mA gives 98.5 mA
       against 70 mA.
     - high
     - The tune bench's idd_max_ma sums vcc and vccd, and it prints vccd alone as
       idd_div_ma. The prescaler runs at 11.7 mA at typical, and the buffer's current
       was halved (8.1 mA tail, 2.2 mA followers), which keeps slow_hot's output above
       -8 dBm.
     - ``supply_current`` row at typical, ``output_power`` row at slow_hot
   * - PR3
     - With followers between the latches, a latch pair's Vce is Vbe(follower) plus
       Vbe(pair): 1.74 V at tt and 1.87 V at slow_cold at the balanced point, above
       1.6 V.
     - high
     - Each latch of the static stage is driven straight from the other latch's
       collectors, and followers stand only before the clock pairs. The prescaler's
       largest operating-point Vce is 1.26 V (fast_hot).
     - ``hbt_vce`` row (the tune bench's stress figures include every prescaler HBT),
       ``hbt_vce_disabled`` row
   * - PR4
     - If en stops the iref copy, the bias lines fall to 0 V and the followers and
       output pair stand the whole supply, and they charge at enable for longer than
       3 ns. A symmetric divider under a differential clock also has an exact solution
       with every differential at zero, so in a noiseless transient only roundoff
       starts it.
     - high
     - The iref copy and both bias lines stay live with en low, and en only opens the
       switches below each current source and between each tail and its source. The
       prescaler draws 0.35 mA from vccd with en low. The tune deck kicks the first
       stage's tank and the second stage's master latch.
     - off bench (operating point of the whole macro with en low, ``hbt_vce_disabled``,
       ``hbt_vcb_disabled``), ``make prescaler-enable`` at slow_cold and slow_hot
   * - PR5
     - The clean-clone CI run measured 1850 s at this review, over the 30 minutes
       already, and the prescaler roughly doubles the device count of each macro run
       that carries it.
     - high
     - Only the tune bench runs the whole prescaler. Every other macro bench carries
       its input stage, the output's next stage. The pull record went from 1.5 to
       1.3 ns, shown to give the same figure within its resolution. A 10 ns start-up
       record failed its drift check with the final design, so it stays 12 ns
       (doc/benches.rst).
     - CI time printed by ``.ci/run``

Review of revision 4: the segmented varactor and the drawn prescaler
--------------------------------------------------------------------

Revision 4 of the plan was read by a reviewer with no part in it, with the requirements,
the whole plan, the locked limits and the landed design with its measured figures. The
reading covered the netlists, the model bench and signoff's extraction, with one numpy
estimate on the model's typical curve and no circuit simulation. RV1 and RV2 concern the
prescaler's drawing, which is not made yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The tune bench's stress probes and kicks name prescaler nets by hierarchical
       paths (x1.xpre.xpre.xmaster.ct). A drawn prescaler's extraction names them with
       every dot made an underscore, so the stress reader finds no such net and the tune
       post fails at every corner, taking eight met rows with it.
     - high
     - Not made yet, since the prescaler is still simulated from its schematic, where
       the paths hold. It comes with the drawn prescaler: the probe and device lists
       written from the netlist that the bench runs, and a build that fails on a missing
       net. Listed in signoff/pending as prescaler_drawn.
     - tune bench on the extracted prescaler, once drawn
   * - RV2
     - At slow_hot and vtune 1.2 V (114.6 GHz, -5.67 dBm) the first stage gets 47 to
       55 mV a side against the 55 mV it needs, so it divides at threshold, and drawing
       adds wiring on halfp and halfn that detunes its tank by 5 to 8%.
     - high
     - Not made yet. The least dividing input at slow_hot, the 2 dB to recover and the
       capacitance budget come with the drawn prescaler. With the segmented varactor
       the macro still gives -5.71 dBm at slow_hot and the prescaler divides there
       (6 ppm).
     - ``prescaler`` row at slow_hot; prescaler_sensitivity in signoff/pending
   * - RV3
     - vvar is the far end of a 104 kohm rppd into about 173 pF, so a divider hung on it
       for the lower gate levels draws through 104 kohm (10 uA moves vvar by 1 V), and no
       diode offset gives 0.2 V.
     - high
     - The lower levels are taps on the Vbe multiplier's string (RVT and RVB split), each
       with its own 100 kohm and 173 pF filter. Levels 1.176 / 0.962 / 0.742 V at -40 C,
       1.082 / 0.885 / 0.683 V at 27 C and 0.938 / 0.767 / 0.593 V at 125 C, with no
       droop under the feeds' load (bias bench, ``signoff sim benches/record.toml
       bias_dc --corner tt --at temp=T``).
     - bias bench; ``covers_typical`` row
   * - RV4
     - The model's phase-noise sum took v(vvar) at the whole KVCO and the gate pair
       vgp/vgn at half of it. A renamed gate takes the row's only figure away, and a kept
       name reads one third of the feeds at the whole KVCO.
     - high
     - The model finds every level (a core port named vvar*) and its gate pair from the
       simulated netlist and fails when a level lacks a gate on either side. Each level
       and each gate pair has its own .noise density, each level its own sensitivity
       from a 10 mV step in the driven line runs, and every term is printed.
     - ``phase_noise`` row at typical; the model's tests of the gate search
   * - RV5
     - The plan asked for a span of 3 GHz or more "as today", but today's span is
       2.97 GHz, and the lower segments lose inversion capacitance at vtune 0.
     - medium
     - Both ends of the range at typical at least 0.3 GHz outside the band. L3 went from
       30.7 to 30.85 pH, which gives 120.60 / 123.40 GHz at vtune 0 / 1.2 V, 0.40 GHz at
       each end (tune bench, extracted, 0.1 ps step). At 0.05 ps the low end is 0.18 GHz
       outside the band and at 0.025 ps the band is missed, which stands in
       signoff/pending (tune_step_error).
     - ``covers_typical`` row
   * - RV6
     - The ratio was read on the 0.05 V grid of the line runs, so a 50 MHz shift of the
       curve moved it by 17% in the estimate, and the landed design read 7.30 or 5.72
       with 0.45 or 0.4 ns drives.
     - medium
     - The ratio is read on the 5 mV monotone cubic through the curve, as the chirp table
       and the noise sum use it.
     - ``kvco_ratio`` row; the model's test of a smooth curve shifted by 50 MHz
   * - RV7
     - "A few hundred ohm" of gate feed contradicts DR16's ceiling of 250 ohm, and three
       300 ohm feeds add about 0.4 ohm to a branch of 1.05 to 1.45 ohm.
     - low
     - Every feed is the landed 250 ohm rppd. The loop gain at typical fell from 7.56 to
       7.25 dB on the extracted macro, inside the 6 dB row, so no 0.5 nH feed inductor
       was added.
     - ``loop_gain`` row on the drawn core
   * - RV8
     - A full 30 um DC block on each third puts 0.87 of the L2 swing on its gate instead
       of 0.69, raising the oxide figure.
     - low
     - Each block's area follows its segment (16, 16 and 19.6 um). The largest oxide
       voltage is 1.119 V at tt and 1.225 V at slow_cold, as before.
     - ``varactor_oxide`` row
   * - RV9
     - After revision 4: the tune and pull decks' option line inside .control is dropped
       by reset, so they ran trap at reltol 1e-3.
     - high
     - Documents give the cause; the decks are not changed yet.
     - tune_step_error in signoff/pending
