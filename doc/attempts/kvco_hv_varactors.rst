KVCO ratio, attempt 2: hv varactors beside the lv array
=======================================================

Part of each side's varactor array becomes sg13_hv nmos on the same gate node as the lv
devices: in a trial copy of the core schematic each side's 70 lv devices became 40 lv
and 150 hv devices. The hv device's C-V step lies about 0.3 V higher in gate voltage
than the lv device's, so the two kinds together should rise in two steps staggered along
vtune and spread the local KVCO over more of the band. Unlike the plan's segmented
varactor, whose gates sit at staggered offsets from vvar, this needs no new DC block or
gate feed in the drawn core.

Runs: a 1 MHz C-V run of one w 2 um, l 0.5 um, ng 2 device of each kind at typical; then
the model bench at tt on the schematic netlists of the design and of the trial, each
through a configuration of its own outside the project's, with the bench's whole
sequence (asked for then with WEYTONE_MODEL_WHOLE=1, a setting since removed). The
commands are not recorded beyond this, and the trial was not kept.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Figure
     - Source
   * - C-V, lv device, 0.2 to 0.45 V
     - 4.8 to 19.4 fF
     - the device alone
   * - C-V, hv device, 0.55 to 0.75 V
     - 3.3 to 6.2 fF
     - the device alone
   * - model bench, design as built
     - span 3.53 GHz
     - model, schematic
   * - model bench, trial with 40 lv and 150 hv devices a side
     - span 0.85 GHz
     - model, schematic (trial)

The KVCO ratio and the frequencies at vtune 0 and 1.2 V of either model run are not
recorded. The other three corners were not run; there the row has no figure for the
design as built, because the band lies outside the tuning range (covers row).

**Why it fell short.** The curve rose in two steps, as meant, but the hv devices' large
fixed capacitance and small capacitance ratio cut the span at typical from 3.53 GHz to
0.85 GHz, far below the 2 GHz of the band, so 121 to 123 GHz can't lie within the
trial's tuning range and no ratio within it exists. The plan's lever, segments whose
gates sit at staggered offsets from vvar, each with its own DC block and feed in the
drawn core, is attempt 3, the segmented varactor.
