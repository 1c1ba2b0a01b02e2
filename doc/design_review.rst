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
     - A cap_cmim DC block and a 10 kohm feed from the vvar line (1.1 V) put the
       C-V step inside the tuning range. The varactor runs with rfmode=1.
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
       within 1% of the nanosecond before, and the record runs 8 ns.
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
