Covers row, attempt 1: the first cut
====================================

The first cut tunes with one varactor a side: an sg13_lv_nmos with rfmode=1 (w 2 um, l
0.5 um, ng 2, m 70) behind L2 (28 pH) and a cap_cmim DC block at each T1 emitter, its
gate fed from the vvar line through 10 kohm, beside a fixed CE of 11 um square, L1 of
100 pH and a 16 ohm tail (about 28 mA). vb2 did not follow vb1, so T1's collector-base
voltage ranged from -0.10 V at slow_cold to 0.78 V at fast_hot, and the buffer's bias
followed vcc and rppd.

The varactor's Q at 122 GHz is low (2 to 5 as Design failures first gave it, about 1 in
inversion in a later C-V run of the device alone at 122 GHz), so every GHz of span that
the L2 branch buys loads the emitter with loss and costs loop gain, and the loop gain
row asks for 6 dB at typical. The first cut took the widest span that kept 6 dB, L2 at
28 pH and a varactor length of 0.5 um, about 3.5 GHz in the transient. The loop bench of
the time gave 6.90 dB at typical (``signoff sim signoff/weytone.toml loop --corner
tt``); that bench was later rebuilt (the design review, DR12).

Run: the tune bench in ``signoff run signoff/weytone.toml``, as ``.ci/run`` runs it
through ``make test``, on the schematic netlists with estimated wire loads, since
nothing was drawn yet. The history does not name the commit of that run; its figures
entered the Results table of the README with commit c7a7f7e. The first ``make span``
record on the same design (Frequency factors, corners and crossings as committed in
76bb4f6, one ``signoff sim signoff/record.toml tune record_tank --corner NAME`` run a
row) gives the same frequencies at the four corners, and the spans below.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune 0 / 0.6 / 1.2 V (GHz)
     - Cover margin (GHz)
     - Span (GHz)
   * - tt
     - 120.05 / 120.77 / 123.55
     - +0.55
     - 3.50
   * - slow_hot
     - 108.72 / 110.51 / 114.61
     - -8.39
     - 5.89
   * - slow_cold
     - 110.28 / 111.48 / 115.96
     - -7.04
     - 5.68
   * - fast_hot
     - 127.55 / 128.22 / 130.41
     - -6.55
     - 2.86

Every figure is from the schematic (transistors, transient frequency). The frequencies
and margins are the tune bench's in ``signoff run``, and the spans are ``make span``'s.

**Why it fell short.** The band is covered at typical only. The corners spread the
running frequency from 108.72 GHz (slow_hot, vtune 0) to 130.41 GHz (fast_hot, vtune
1.2 V), 21.7 GHz, against a span of 3.5 GHz at typical, so 121 to 123 GHz lies below the
range at fast_hot and above it at slow_hot and slow_cold. A wider span from this
varactor would cost loop gain that the row at typical does not leave. The bias terms of
the spread (T1's collector-base voltage, the vvar slope, the buffer's current) were the
next levers (attempt 2). The model did not exist yet, so no KVCO or phase-noise figure
was taken. Where 122 GHz lies outside the tuning range no phase noise at 122 GHz exists,
so this record stands for the phase_noise row as well.
