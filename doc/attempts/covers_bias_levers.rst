Covers row, attempt 2: the bias levers
======================================

The resonator of the first cut stays, and the bias changes (commit 9b25651). vb2 follows
vb1 through a diode and a resistor in the bias block, which holds T1's collector-base
voltage at 0.39 V at typical, 0.47 V at fast_hot, 0.22 V at slow_hot and 0.12 V at
slow_cold. vvar comes from a filtered Vbe multiplier with no rppd term. The varactor
gates are fed through 250 ohm instead of 10 kohm. The buffer is biased from ground, so
its current follows neither vcc nor rppd, and the current this freed went to the core
(tail 13 ohm).

These are the plan's first two levers, which act on the bias rather than the resonator.
The design review's second reading found that the rppd and vcc terms act through T1's
collector-base voltage, whose junction conducted at the swing's peak at 3.13 V (DR18),
and that the devices' own temperature term moves the frequency by -3.5 / +3.1 GHz, which
a falling vvar can offset (DR17). Taking those terms out narrows what the span has to
carry.

Runs: ``signoff sim signoff/weytone.toml tune --corner C`` at each corner on the
schematic; ``.ci/run`` on a clean clone of commit 48bc1bd (1279 s on 8 cores), with the
core and buffer extracted and the bias block from its schematic; and, for the design as
built today, with the buffer's current halved and the prescaler added since, ``.ci/run``
on a clean clone of commit a8e3aa6 (1170 s on 8 cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, vtune 0 / 1.2 V (GHz)
     - Extracted, 48bc1bd, vtune 0 / 0.6 / 1.2 V
     - Extracted, a8e3aa6, vtune 0 / 0.6 / 1.2 V
   * - tt
     - 120.19 / 123.84 (+0.81)
     - 120.64 / 121.53 / 123.62 (+0.36)
     - 120.67 / 121.56 / 123.64 (+0.33)
   * - slow_hot
     - 109.80 / 115.36 (-7.64)
     - 110.26 / 112.74 / 114.57 (-8.43)
     - 110.31 / 112.74 / 114.57 (-8.43)
   * - slow_cold
     - 112.38 / 117.62 (-5.38)
     - 112.78 / 113.93 / 117.12 (-5.88)
     - 112.81 / 114.03 / 117.13 (-5.87)
   * - fast_hot
     - 126.47 / 129.52 (-5.47)
     - 126.87 / 127.79 / 129.31 (-5.87)
     - 127.09 / 128.02 / 129.52 (-6.09)

Cover margins in GHz in brackets; transistors, tune bench. The schematic run's frequency
at 0.6 V is not recorded. The return-ratio loop gain at typical is 7.56 dB in both
extracted runs. In the a8e3aa6 run the model gives -79.3 dBc/Hz at 1 MHz from 122 GHz at
tt (an estimate from .noise) and no phase-noise figure at the other three corners.

**Why it fell short.** Design failures (Tuning range does not cover the corner spread)
gives slow_cold 2.1 GHz higher and fast_hot 1.5 GHz lower than the first cut, and the
spread cut from 21.7 to 19.7 GHz, but the span stayed near 3.5 GHz on the schematic, and
it is near 3 GHz extracted (the datasheet, Tuning curves). The vvar slope is -1.4 mV/K
against the -2.1 to -2.7 mV/K that the plan asks for: a pure multiple of Vbe has a fixed
ratio of voltage to slope, so at 1.1 V no multiplier gives more, and a steeper line
needs a PTAT term, which this attempt did not add. The process terms remain, and no DC
quantity tracks them. The factor table of this design, recorded before the buffer's
current was halved (``make span``, doc/span_spread.rst, schematic, transient), gives
-4.43 / +5.59 GHz for the HBT corner, -2.40 / +2.64 GHz for cap_cmim, and -10.88 /
+6.53 GHz for the slow_hot and fast_hot corners. The crossings (``make crossings``,
doc/crossings.rst, schematic) miss the band at all five, worst at fast_cold_high
(-13.72 GHz). The best figure, -8.43 GHz at slow_hot extracted, stays printed as unmet,
and so does the phase-noise row, which has no figure where 122 GHz lies outside the
tuning range.
