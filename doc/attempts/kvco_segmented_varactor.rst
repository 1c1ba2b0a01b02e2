KVCO ratio, attempt 3: the segmented line varactor
==================================================

Each side's line varactor is split into three segments, each behind its own cap_cmim DC
block from the L2 node and fed through its own 250 ohm rppd from a level of its own:

=========  ===============  ===========  ====================================
Segment    Varactor         DC block     Gate level at 27 C
=========  ===============  ===========  ====================================
1          MV1, m 20        16 um        vvar, 1.082 V
2          MV2, m 20        16 um        vvar_mid, 0.885 V
3          MV3, m 30        19.6 um      vvar_low, 0.683 V
=========  ===============  ===========  ====================================

Every varactor is the landed sg13_lv_nmos (w 2 um, l 0.5 um, ng 2, rfmode=1), 70 a side
as before, and each DC block keeps the landed block's area per device, so each gate
sees the same share of the L2 swing and the top gate the same oxide voltage. The lower
levels are taps on the Vbe multiplier's own string (RVT and RVB split at 0.82 and 0.64 of
vmul), each filtered by 100 kohm and eight 120 um cap_cmim as vvar is, so nothing draws
from the filtered vvar. The steps of the three segments then sit about 0.2 V apart on
vtune and the curve rises over about 0.6 V instead of 0.4 V.

The split is not in thirds. In the model curve of attempt 1 a femtofarad of branch
capacitance moves the frequency about eight times less near vtune 0, where the branch
holds 530 to 600 fF, than near 0.8 V, where it holds about 220 fF. So the segment that
steps first, near vtune 0, needs the most devices. A numpy estimate from three shifted
copies of that branch curve, weighted by segment (not kept), gave an in-band ratio of
2.3 for 20/20/30 against 2.8 for equal thirds with the band at the centre of the range,
and less change as the band moves along it. The finger rows of the drawing fill exactly at
20/20/30.

Runs
----

Every command ran from the project's root on the sources of commit 16f8dd8 unless the
row says otherwise.

.. list-table::
   :header-rows: 1

   * - Run
     - Source
     - Figures at tt
   * - ``signoff sim signoff/weytone.toml model --corner tt``
     - model, extracted core and buffer
     - KVCO ratio 1.39 (4.27 to 5.94 GHz/V), curve 120.55 to 123.42 GHz,
       phase noise -80.17 dBc/Hz, model error 0.03 GHz
   * - ``signoff sim signoff/weytone.toml tune --corner tt``
     - transistors, extracted
     - 120.60 / 122.34 / 123.40 GHz at vtune 0 / 0.6 / 1.2 V, cover margin 0.40 GHz,
       1.91 dBm, 68.48 mA
   * - ``signoff sim signoff/weytone.toml loop --corner tt``
     - transistors, extracted
     - loop gain 7.25 dB (7.56 dB before)
   * - the same model bench with L3 at 30.7 pH (commit caf6ea6)
     - model, extracted
     - KVCO ratio 2.10, curve 120.78 to 123.62 GHz, low end 0.22 GHz outside the band
   * - the model bench on the schematic netlists with L3 at 35.5 pH, a private
       configuration without the layout keys
     - model, schematic
     - KVCO ratio 13.96, curve 118.64 to 123.10 GHz

The curve at typical (model, extracted, every 0.1 V of its 50 mV points):

======  =========
vtune   f (GHz)
======  =========
0.0     120.567
0.1     120.557
0.2     120.633
0.3     120.863
0.4     121.289
0.5     121.767
0.6     122.320
0.7     122.877
0.8     123.282
0.9     123.357
1.0     123.369
1.1     123.390
1.2     123.422
======  =========

On the 5 mV curve the band runs from 0.33 V (4.27 GHz/V at 121 GHz) to 0.72 V
(5.37 GHz/V at 123 GHz), with 5.94 GHz/V at most between them. Read on the 50 mV steps,
as before this attempt, the same curve gives 1.43.

Every transistor figure here is at the benches' 0.1 ps step. The tune bench at 0.05 ps
reads 0.22 GHz higher. Its runs at 0.025 ps read about 1 GHz lower with more current,
because the deck's ``option`` line inside ``.control`` is dropped by ``reset`` and the
runs were trap at reltol 1e-3, whose Newton error that state is. With the tolerance
applied, the low end of the range lies on the band's edge at 0.025 ps and covers_typical
fails narrowly (Tune bench frequency against its time step, in the failures notes), so
the centring holds at the benches' step only.

Re-centring took L3 from 30.7 to 30.85 pH, since the lower segments give up part of
their capacitance at vtune 0 and raised the bottom of the range. The schematic trial at
35.5 pH shows why the centring matters: its range put 123 GHz on the flat top above
0.8 V, where the local KVCO is below 1 GHz/V.

The phase-noise terms of the new levels at 1 MHz (model, extracted, tt), each its
density from .noise times its own sensitivity from a 10 mV step of that level in the
driven line runs:

==================  ===================  ==============
Term                Sensitivity (GHz/V)  dBc/Hz
==================  ===================  ==============
vvar                -2.51                -123.3
vvar_mid            -3.18                -121.5
vvar_low            -0.16                -147.5
gates of vvar       -1.25 a side         -111.6
gates of vvar_mid   -1.59 a side         -109.5
gates of vvar_low   -0.08 a side         -135.4
==================  ===================  ==============

The three levels together move the frequency by -5.85 GHz/V against the curve's
5.66 GHz/V at 122 GHz. Every level carries about 0.38 nV/rtHz at 1 MHz and every gate
2.1 nV/rtHz (bias noise bench at tt on the schematic netlists), so the largest terms stay vb1/vb2 (-82.1) and the
tail (-85.7).

At the other corners
--------------------

``signoff sim signoff/weytone.toml tune --corner C`` on commit 16f8dd8 (transistors,
extracted) gives 110.39 / 113.34 / 114.14 GHz at slow_hot (-5.71 dBm) and 112.79 /
115.28 / 116.88 GHz at slow_cold (largest oxide voltage 1.225 V), so the band lies
outside the tuning range there as before and the model bench prints no ratio.

Why it fell short
-----------------

At typical it did not: the ratio is 1.39 against the specification's 4. The row still
has no figure at slow_hot, slow_cold and fast_hot, where no KVCO within 121 to 123 GHz
exists because the band lies outside the tuning range (the covers row and its three
records). So the row stays printed as unmet there, with this attempt's 1.39 at typical
as its best figure.
