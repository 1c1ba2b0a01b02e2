Design failures
===============

Each entry gives what failed, why, what was changed, and the run that showed it. All
figures come from the schematic netlists.

Tuning range does not cover the corner spread (covers row, attempt 1)
---------------------------------------------------------------------

The tune bench covers 121 to 123 GHz at typical with 0.55 GHz to spare (120.05 to
123.55 GHz), but the corners move the whole band further than the varactor tunes it.
At slow_hot the macro runs at 108.7 to 114.6 GHz (cover margin -8.39 GHz), at
slow_cold at 110.3 to 116.0 GHz (-7.04 GHz) and at fast_hot at 127.6 to 130.4 GHz
(-6.55 GHz). The spread between those two
corners is about 17 GHz, as the design review estimated, against a span of 3 to 6 GHz.

The cause is the varactor's quality factor. The sg13_lv_nmos varactor with rfmode=1
shows a Q of 2 to 5 at 122 GHz, and every GHz of span that the L2 branch buys loads the
emitter with more loss. A wider span therefore costs loop gain, and the loop gain row
asks for 6 dB at typical. We chose the widest span that keeps 6 dB (L2 28 pH, varactor
length 0.5 um), which gives about 3.5 GHz in the transient and 6 GHz in the AC runs.

Figure of this attempt: -8.39 GHz at slow_hot, from the tune bench in ``signoff run
signoff/weytone.toml``. Recorded span and spread: doc/span_spread.rst (``make span``).
The row stays pending. Levers left for the next attempts: an lv pmos varactor with its
well on vtune (Q 4 to 7.5 in a C-V run at 122 GHz, against 2 to 5 for the nmos), a core
current that follows temperature, and a vvar slope.

First loop gain below 6 dB
--------------------------

The first joined macro (L2 20 pH, CE 13 um square, L1 75 pH, 20 ohm tail) oscillated
but its return-ratio loop gain was 4.3 dB at typical. The base resistance of T1 and the
lossy varactor branch at the emitter take most of the negative resistance. Moving L2 to
28 pH takes the varactor branch further from its series resonance, a 100 pH L1 shunts
the emitter less, CE shrank to 11 um square to keep the frequency, and the tail resistor
went to 16 ohm (about 28 mA). The loop gain is now 6.90 dB. Run: ``signoff sim
signoff/weytone.toml loop --corner tt``.

Common-mode oscillation
-----------------------

With L1 at 200 pH (and CE 10.5 um square), the macro at vtune 0 V and typical
oscillated in common mode: both tank nodes swung 1.2 to 2.0 V in phase and the
differential output died, while the differential loop bench still reported 7 dB. The
run was the tune deck with those values, outside the project's configuration. L1 went
back to 100 pH, but the tune bench at slow_cold then showed the same mode at vtune 0 V
(116 GHz, tank common-mode swing 0.70 V peak to peak, differential output 2 mV).

Both L3s met on the decoupled vb1 line and both L1s on the tail, so the common-mode
half circuit was nearly the differential one. The L3 pair now meets at its own node
(l3mid) behind a 49 ohm rppd to vb1, which the differential mode never sees because
l3mid is its virtual ground. The base current drops only a few mV across it. At
slow_cold the tank's common-mode swing is now 6% of its differential swing and the
output power is +1.5 dBm. The tune post script fails on a tank that swings more in
common mode than differentially, and prints the ratio as ``tank_common_ratio_max``.
Runs: ``signoff sim signoff/weytone.toml tune --corner slow_cold``, before and after.

Stress read through the start of the record
-------------------------------------------

In the first tune run the varactor oxide figure read 3.21 V. The deck started from
``.ic`` on the tank, and at the first femtoseconds ngspice put vtune at -2.2 V, which
is no circuit behaviour. The stress figures now come from the steady window (1 to 2 ns),
and the steady benches start from a short differential current kick into the tank, so
their operating point is a plain DC one. The oxide figure at typical is 1.17 V. Run:
``signoff sim signoff/weytone.toml tune --corner tt``.

Enable inverters slower than planned
------------------------------------

The plan gave the switches 0.3 ns to close after the en edge. The hv inverter chain of
the bias generator reaches 90% on en_core 0.27 to 0.45 ns after the 50% point of the en
pin, depending on corner, because an hv stage takes 95 to 190 ps here. The macro still
reaches 90% of its swing 0.45 ns after the en edge at typical, so the 3 ns row holds
there with room. Run: bias block bench (benches/bias_dc.sp) at the four corners, and
``signoff sim signoff/weytone.toml startup --corner tt``.

Pulling at slow_cold (stretch row)
----------------------------------

Into a VSWR 2 load the frequency moves by at most 42 MHz at typical, 8 MHz at slow_hot
and 1 MHz at fast_hot, but by 239 MHz at slow_cold with the load at 225 degrees,
against the stretch goal of 150 MHz. The cause has not been analysed yet, and nothing
was changed, since the row gates nothing. Run: the pull bench in ``signoff run
signoff/weytone.toml``.
