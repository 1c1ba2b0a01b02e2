KVCO ratio, attempt 1: the design as built
==========================================

Each side of the core tunes with one sg13_lv_nmos varactor array with rfmode=1 (w 2 um,
l 0.5 um, ng 2, m 70) behind L2 and a cap_cmim DC block, its gate fed from vvar (about
1.1 V) through 250 ohm and its source and drain on vtune, so that its C-V step falls
inside the 0 to 1.2 V tuning range. The array and L2 were sized for span at the loop
gain that the specification asks for (covers row, attempt 1), and vvar's level and slope
were set for the covers row (attempt 2). The KVCO ratio was left to the model row (the
design review, DR15), and this attempt is the design as built, judged by the model
bench.

Runs: ``signoff sim signoff/weytone.toml model --corner tt``, the model bench on the
blocks as CI simulates them (core and buffer extracted, bias block from its schematic),
and the same bench in ``.ci/run`` on a clean clone. The ratio is the largest over the
smallest KVCO of the 50 mV steps that reach into 121 to 123 GHz.

.. list-table::
   :header-rows: 1

   * - Run
     - KVCO ratio at tt
     - Local KVCO in the band (GHz/V)
   * - ``signoff sim ... model --corner tt``, model of commit ee9236f
     - 7.29
     - 1.8 to 13.4
   * - the same, as recorded with commit 89d1ecb
     - 7.30
     - 1.8 to 13.1
   * - the same bench with drives of 0.4 ns instead of 0.45 ns
     - 5.72
     - not recorded
   * - ``.ci/run`` on a clean clone of 0919acb (1765 s on 8 cores)
     - 7.30
     - 1.8 to 13.1
   * - ``.ci/run`` on a clean clone of a8e3aa6 (1170 s on 8 cores)
     - 7.26
     - 1.8 to 13.1

Every figure is from the model. At slow_hot, slow_cold and fast_hot the row has no
figure in any of these runs, because 121 to 123 GHz lies outside the tuning range there
(covers row) and the bench prints no ratio. The run with 0.4 ns drives is recorded only
by its figure and its shift of the curve, and its command is not recorded. In the
a8e3aa6 run the transistors (extracted, tune bench) run at 120.67 / 121.56 / 123.64 GHz
at vtune 0 / 0.6 / 1.2 V at tt.

**Why it fell short.** The band lies between 0.3 and 0.75 V of vtune, where the local
KVCO climbs from 1.8 to 13.1 GHz/V across the inversion step of the nmos varactor. The
band takes two thirds of a span of about 3 GHz, and its low end lies in the long, flat
tail of the step. No shift of vvar helps, because a shift moves the whole curve along
vtune and keeps the band on the same part of it. The ratio is also a jumpy figure: the
slowest 50 mV step that reaches into the band sets it, and at typical that step
straddles 121 GHz, so a shift of the curve by a few tens of MHz moves it in or out. The
0.4 ns drives move the curve by about 0.02 GHz and give 5.72, still above the
specification's 4. Staggering the step needs more than one varactor step on vtune
(attempts 2 and 3).
