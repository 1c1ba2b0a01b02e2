Covers row, attempt 3: the emitter varactor
===========================================

A second varactor sits at each T1 emitter: an sg13_lv_nmos with rfmode=1 (w 2 um, l
0.13 um, ng 4, m 30) behind a 20 um cap_cmim, its gate on vvar through 250 ohm. CE is
cut from 11 to 6 um square and L3 raised to 33 pH to recentre the band. This is the
plan's lever 3 and a wider span. With the bias terms of attempt 2 in place, the process
terms remain (the HBT corner -4.4 / +5.5 GHz, cap_cmim -2.4 / +2.6 GHz at 0.6 V), so the
span must carry about 15 GHz plus 4 GHz of margin. A varactor in place of part of the
fixed emitter capacitance adds tuning that the L2 branch can't give without more loss,
and the short channel was meant to raise the varactor's Q.

Runs: AC runs of the tank admittance, C-V runs of the varactors, and 1.2 ns transients
with the frequency over the last 0.6 ns, all on a trial copy of the schematic netlists
with the tune bench's sources and loads, with plain ngspice outside the project's
configuration. The trial netlist was not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune 0 / 1.2 V (GHz)
     - Cover margin (GHz)
   * - tt
     - 119.86 / 130.51
     - not recorded
   * - slow_hot
     - no steady oscillation at any tuning voltage
     - none
   * - slow_cold
     - 116.66 / 127.53
     - +4.13
   * - fast_hot
     - 122.83 / 133.67
     - -1.83

Every figure is from the trial schematic (transistors, transient). The frequencies at
0.6 V are not recorded. By the tune bench's rule, the smaller of 121 GHz less the lowest
frequency and the highest less 123 GHz, the recorded ends at slow_cold give a larger
margin than the +4.13 GHz recorded, and the notes do not say which figure is in error.
In the AC runs the span grew from 3.6 to 11.2 GHz, while the negative conductance at the
bases fell from 5.5 to 2.2 mS. In the transient the trial tunes 10.6 GHz at typical.

**Why it fell short.** slow_hot no longer oscillates steadily at any tuning voltage,
even with the core tail widened to draw 12 mA more. The short-channel nmos still has a Q
of 2 to 4 in inversion. A pmos varactor (l 0.13 um) reaches a Q of 5 to 10 in the same
C-V runs, but with its gate on vvar it tunes the other way, so its temperature
compensation needs a vvar that rises with temperature.

**Why the row is out of reach.** A later revision of the plan proposed the same road
further: the emitter capacitance made a varactor bank on vtune, a larger T1 and
staggered gates. The design review (Wide-tuning revision, withdrawn) ran each proposal
on a small-signal half circuit of T1 with its emitter network and the line branch,
checked first against the landed design (-11.2 mS a side at typical, -3.2 to -5.4 mS at
slow_hot, and an HBT term of -5.6 / +7.1 GHz against the factor table's -6.0 / +7.6
small-signal shift), and withdrew the revision on these readings:

- WT1: an nmos bank (l 0.13 um, four staggered segments, 250 ohm feeds) tuning 11 to
  18 GHz at typical leaves slow_hot with a positive conductance of +1.5 to +14 mS at
  every tuning, with one to three Nx=10 devices and 15.5 to 31 mA a side, since the
  emitter loss takes (f/fT)/Q_E of the negative resistance whatever the emitter
  capacitance. A pmos bank tunes 9 GHz at typical and still turns positive at slow_hot
  over the upper half of vtune, even with two Nx=10 devices at 20 mA a side.
- WT2: a larger T1 makes the HBT term larger (-3.9 / +5.3 GHz with one Nx=10 device,
  -5.8 / +7.0 GHz with three at 31 mA a side), because the wcs card slows the
  transconductance itself (tf +11%, re +27%).
- WT3: the oxide limit, the gates' swing and vvar's travel put the top step's end at
  0.66 to 0.70 V of vtune at 27 C and 0.40 to 0.49 V at 125 C, so the 17 to 19 GHz needed
  must fit in at most 0.7 V, a mean of 24 to 27 GHz/V.
- WT4: at 22 GHz/V the phase-noise sum reaches -77.5 to -77.6 dBc/Hz at 125 C against
  -78, which caps the in-band KVCO near 18.6 GHz/V.
- WT5: four 250 ohm gate feeds put about 11 mS on each emitter, about the landed
  design's whole conductance margin at slow_hot.

The span that slow_hot can afford in negative conductance is about a third of the 16 to
20 GHz that the process spread needs, so within the specification's topology, lv MOS
varactors, 1.2 V of tuning and 1.5 V of oxide the covers row is out of reach. It is
still run at every corner and stays printed as unmet with its best figure, -8.43 GHz at
slow_hot (attempt 2, extracted), and so does the phase-noise row, which has no figure
where 122 GHz lies outside the tuning range.
