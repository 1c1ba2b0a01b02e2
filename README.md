# Weytone

Weytone is a fundamental 122 GHz voltage-controlled oscillator macro in IHP SG13G2, the
local oscillator of a single-chip industrial distance and level radar. It runs from one
3.3 V rail (3.13 to 3.47 V) from -40 to 125 C, tunes from one 0 to 1.2 V control pin,
drives two 50 ohm loads differentially, and gives the radar's PLL a divide-by-four
output on a second pair of pins.

The core is a differential common-collector Colpitts oscillator. Each T1 emitter sees a
large MOS varactor behind a short line, so that branch acts as a tunable inductor, and a
common-base cascode T2 sits on each T1 collector. The varactor is split into three
segments whose gates sit at vvar and two taps 0.2 and 0.4 V below it, so their C-V steps
are spread along the tuning range and the model's slope stays within 4.3 to 5.9 GHz/V
across the band at typical. The transistors' in-band slope is not measured, and is lower
at the band's low end. Emitter followers with damping
resistors drive a cascode output buffer into the loads. A generator of diodes, resistors
and hv MOS makes every bias voltage from the 100 uA reference current, and en only
opens or closes switches in the core tail, the buffer tail and the follower loads.

The prescaler hangs on outp/outn beside the loads, through AC-coupled input followers,
and divides by four into divp/divn. It has its own supply pin, vccd, on the same rail,
so its switching current stays off the oscillator's supply, and its current counts in
the macro's. Its bias line comes from a copy of iref that stays live with en low, and en
only opens its tail and follower-load switches, as in the core (doc/prescaler.rst).

```
               vtune                  lumped L, Q 15, outside the layout
                 |                    L3  L1  L2  L4/L5            L7
                 v                    |   |   |   |                |
iref --->+--------------+ vb1 vb2   +----------------------+ tap +----------------+
en   --->|     bias     |---------->|         core         |---->|     buffer     |---+--> outp
         | diodes, rppd |  vvar     | T1 pair, CC Colpitts |     | AC coupling,   |---|+-> outn
         | hv mirrors,  |---------->| T2 cascode, CE,      |     | followers with |   ||  2 x 50 ohm
         | en inverters | en_core   | DC block, varactors, |     | Rdamp, cascode |   ||
         |              |---------->| rppd tail + switch   |     | pair, DC block |   ||
         +--------------+ vbf vbc   +----------------------+     +----------------+   ||
           |  |          en_buf ------------------------------------^                 vv
           |  | idiv (iref copy, live)                             +--------------------------+
           |  +--------------------------------------------------->| prescaler (vccd)         |
           |  en                                                   | input followers, /2, /2, |---> divp
           +------------------------------------------------------>| CML output, DC blocks    |---> divn
                                                                   +--------------------------+  2 x 50 ohm
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone (commit f7ddc75,
1936 s on 8 cores with nothing else running), whose `make test` runs `signoff run` on
signoff/core.toml, signoff/buffer.toml and signoff/weytone.toml. The core and buffer are
simulated from their extracted layouts (wiring capacitance, parallel fingers merged),
and the bias block and the prescaler from their schematics with estimated wire loads.
Model figures come from the model bench of the same run (doc/model.rst), and every
phase-noise figure is an estimate from .noise. doc/datasheet.rst gives every figure at
every corner, with plots. Rows that are not met are listed in signoff/pending. The run
is over the project's aim of 30 minutes, with the start-up bench's four corners as the
longest runs.

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Frequency at vtune 0 / 0.6 / 1.2 V (GHz) | covers 121.0 to 123.0 | 120.60 / 122.34 / 123.39 | 110.39 / 113.33 / 114.13 | 112.79 / 115.29 / 116.86 | 126.99 / 128.50 / 129.24 |
| Cover margin (GHz) | at least 0 | 0.39 at the 0.1 ps step; fails at a resolved step | -8.87 | -6.14 | -5.99 |
| Output power, lowest of three (dBm) | at least -8 | 1.91 | -5.70 | 0.69 | 1.98 |
| Supply current, vcc plus vccd (mA) | at most 70 at tt | 68.48 | 55.30 | 66.40 | 66.73 |
| of which vccd, the prescaler (mA) | | 11.67 | 11.29 | 11.55 | 11.61 |
| Division error, worst of three tunings (ppm) | at most 250 | 4.6 | 5.2 | 13.8 | 1.5 |
| Divided output power into 2 x 50 ohm (dBm) | | -8.88 | -12.90 | -9.04 | -9.39 |
| HBT collector-emitter at its operating point (V) | at most 1.6 | 1.403 | 1.345 | 1.356 | 1.501 |
| HBT collector-base at the swing's peak (V) | at most 3.5 | 1.217 | 0.773 | 0.815 | 1.356 |
| Varactor oxide (V) | at most 1.5 | 1.119 | 0.996 | 1.225 | 0.957 |
| Swing to 90% after enable, worst of three tunings (ns) | at most 3 | 0.389 | 0.798 | 0.443 | 0.396 |
| Output with en low (dBm) | at most -40 | -141.7 | -135.4 | -140.3 | -143.4 |
| HBT collector-emitter with en low (V) | at most 1.6 | 1.291 | 1.111 | 1.192 | 1.511 |
| vccd with en low (mA) | | 0.356 | 0.350 | 0.351 | 0.359 |
| Buffer stability factor, 1 to 400 GHz | at least 1 | 1.130 | 1.158 | 1.149 | 1.118 |
| Return-ratio loop gain at zero phase (dB) | at least 6 at tt | 7.25 | | | |
| Output power under mismatch, 10 samples (dBm) | at least -8 at tt | 1.46 to 2.02 | | | |
| KVCO ratio within 121 to 123 GHz (model) | at most 4 | 1.39 | no figure | no figure | no figure |
| Phase noise at 1 MHz from 122 GHz (model, dBc/Hz) | at most -78 | -80.2 | no figure | no figure | no figure |
| Model frequency error (GHz) | at most 1 | 0.03 | 0.16 | 0.66 | 0.04 |
| Pulling into VSWR 2, stretch (MHz) | at most 150 | 21.0 | 1.5 | 21.2 | 0.7 |

Where 122 GHz lies outside the tuning range, the KVCO ratio and phase-noise rows have no
figure. The model bench still runs the macro there and prints its frequency error.

The transient benches step at 0.1 ps, and their figures are not shown converged. On the
layout before the varactor's outer substrate ties, the tune bench read 0.22 GHz higher
at typical at 0.05 ps. The tune and pull decks set `option method=gear reltol=1e-4`
inside `.control`, and the `reset` after each `alterparam` drops it, so they ran trap at
reltol 1e-3; the off and growth decks set no option, and the start-up deck sets it with
an `.options` card, which the reset keeps. The state seen at 0.035 ps and below, lower
in frequency and higher in current, is that tolerance's Newton error. With the tolerance
applied the frequency rises as the step shrinks, and at 0.025 ps the low end of the
typical range lies on the band's edge, so covers_typical fails narrowly there. The pull
bench's figure is set by runs that lock onto the step rather than by the load. Both are
in doc/failures.rst and signoff/pending, and covers_typical holds at the benches' step
only. Under mismatch the frequency at 0.6 V spreads by about 1.8 GHz at one sigma, and
on the design before the segmented varactor almost all of it came from the kit's HBT
area draw (doc/datasheet.rst).

The prescaler's rows are judged on the division error in the tune bench, where the
whole prescaler runs on outp/outn. Alone, from a 50 ohm source, it divides over every
corner's range with 4 GHz to spare from -8 and +5.5 dBm, except at slow_hot from
-8 dBm, and its output at slow_hot is below the plan's -10 dBm (doc/prescaler.rst).
Both stand in signoff/pending.

The chirp logic (rtl/chirp.sv, doc/chirp.rst) passes its Icarus testbench over whole
chirps with no failure and no unknown output after reset, both on the committed curve
table and on the curve that the model bench gives at typical in the same run, which the
project row chirp_table_on_model judges. The table comes from the model's curve at
typical of ``signoff sim signoff/weytone.toml model --corner tt`` on the tree of
063a5a4, the same curve as the run above gives, and leaves 0.120 MHz of error there.
After the kit's OpenROAD flow (the chirp_flow bench of the run above) the logic has
4.77 / 0.26 ns of setup / hold slack at the slow corner and 5.97 / 0.11 ns at the fast
corner with a 5% derate, and no routing violation.

The drawn blocks on their own (signoff/core.toml and signoff/buffer.toml, both SIGNOFF
PASS): zero DRC errors and an LVS match for each, loop gain 7.25 dB at typical on the
extracted core, and a buffer stability factor of at least 1.118 (fast_hot) on the
extracted buffer. The planted faults caught are the missing buffer tail via (LVS), the
mistyped vb1 trim resistor (loop gain), the chirp logic's slope taken from the wrong
breakpoint pair (chirp testbench) and the prescaler's master latch fed from the slave
the wrong way round (division error). The fifth, the ref1 filter capacitors on the
wrong net, moves the phase noise at typical from -80.2 to -69.1 dBc/Hz, but signoff
can't count the catch while the phase-noise row has no figure at three corners, so it
stands in signoff/pending.

### Band coverage

The band is covered at typical only, at the benches' 0.1 ps step. Every process,
temperature and supply factor moves the running frequency by more than the tuning span,
and the sign-off corners stack them, so at slow_hot, slow_cold and fast_hot the 121 to
123 GHz band lies outside the tuning range. The factors below are one at a time from
typical, from `make span`
(doc/span_spread.rst, schematic netlists, transient frequency), against a span of about
3.5 GHz:

| Factor | Centre shift (GHz) |
|---|---|
| HBT wcs / bcs | -4.43 / +5.59 |
| cap_cmim wcs / bcs | -2.40 / +2.64 |
| 125 C / -40 C | -2.62 / +0.79 |
| rppd wcs / bcs, every block | -1.29 / +0.76 |
| vcc 3.13 / 3.47 V | -1.08 / +0.63 |
| MOS ss / ff | +0.42 / -0.48 |
| slow_hot / fast_hot corner | -10.88 / +6.53 |

Three recorded attempts and a withdrawn wide-tuning revision (doc/design_review.rst)
showed that no design inside the specification's topology, lv MOS varactors, 1.2 V of
tuning and 1.5 V of oxide keeps slow_hot oscillating at a span that covers this spread.
The covers row is therefore out of reach and stays printed as unmet, with its best
figure, in signoff/pending. So do the phase-noise and KVCO-ratio rows, which have no
figure where 122 GHz and the band lie outside the tuning range. At typical both are
met, the KVCO ratio since the line varactor was split into three segments gated at
levels 0.2 V apart (the third KVCO attempt). signoff shows the covers row as unmet and
out of reach, but the other two as not measured, because it lets a row stand out of
reach only where every corner printed a figure; signoff/pending says so with a 'tool:'
reason. Each row's records are the files under doc/attempts/ that the locked limits name:

| Row | Records |
|---|---|
| covers, phase_noise | covers_first_cut.rst, covers_bias_levers.rst, covers_emitter_varactor.rst |
| kvco_ratio | kvco_first_cut.rst, kvco_hv_varactors.rst, kvco_segmented_varactor.rst |

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vcc | supply | 3.13 to 3.47 V | oscillator, buffer and bias |
| vccd | supply | 3.13 to 3.47 V | the prescaler, on the same rail as vcc |
| gnd | ground | 0 V | substrate tie too |
| vtune | input | 0 to 1.2 V | varactor channels, leakage only |
| iref | input | 100 uA into the pin | flows whether en is high or low |
| en | input | 0 / vcc | high runs the macro and its prescaler; 0.75 to 0.80 pF with en high, 0.43 to 0.47 pF with en low (100 MHz, schematic, `make en-input`) |
| outp, outn | output | 50 ohm each to gnd | AC coupled on chip |
| divp, divn | output | 50 ohm each to gnd | the output divided by four, AC coupled on chip |

## Using it

The project needs these tools on the machine: xschem, ngspice, KLayout, Magic and
Netgen, Icarus Verilog, OpenROAD with OpenSTA, Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy,
matplotlib and pytest, and `signoff`, the project's sign-off command. `signoff run` judges every locked row, and its last line is the
verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list.

Simulate the macro at typical and print its main figures:

    make typical

Run the tests (measurement code with pytest, then the whole sign-off of
signoff/core.toml, signoff/buffer.toml and signoff/weytone.toml):

    make test

The first two judge the drawn core and buffer alone (DRC, LVS and one row each on the
extracted block). The third judges every locked row on the whole macro, with the core
and buffer simulated from their extracted layouts and the bias block from its
schematic.

Records too long for CI run through their own configuration, benches/record.toml, and
write a table in doc/ that names its command:

| Target | Record |
|---|---|
| `make span` | frequency factors, corners and crossings, transient and small-signal (doc/span_spread.rst) |
| `make op-sweep` | operating point at every corner from -40 to 125 C (doc/op_sweep.rst) |
| `make crossings` | each block's shortest bench at the crossings (doc/crossings.rst) |
| `make buffer-gain` | buffer gain over corners (doc/buffer_gain.rst) |
| `make cold-runs` | start-up, off and tune at slow_cold with their run times (doc/cold_runs.rst) |
| `make loop-check` | the loop bench against noise-started transients at every corner (doc/loop_check.rst) |
| `make prescaler-sweep` | the prescaler alone from a 50 ohm source at -8 and +5.5 dBm, 90 to 150 GHz, at every corner (doc/prescaler_sweep.csv, doc/prescaler.rst) |
| `make prescaler-enable` | the prescaler alone at enable, at slow_cold and slow_hot (doc/prescaler.rst) |
| `make en-input` | the en pin's input capacitance of the whole macro at en high and low, at every corner (printed by the command) |
| `make chirp-linearity` | the committed chirp table over whole chirps on the model's curve at every corner (doc/chirp_linearity.rst) |

The records run on the schematic netlists, where the drawn blocks carry no wire
estimates, so their frequencies sit a few GHz above the extracted figures below. The
loop check runs on the extracted blocks through signoff/weytone.toml.

`make chirp-curve` runs the model at typical and regenerates the chirp table
(rtl/chirp_table.svh) and the testbench's curve table (tests/cases/chirp_curve.mem) from
its curve, and `make datasheet-plots RUN=build/signoff/weytone/spec` redraws the
datasheet's plots from a sign-off run.

The chirp logic is laid out by OpenROAD-flow-scripts and timed at the slow and fast
corners with `make chirp-flow`, which runs the script that signoff/weytone.toml runs as
its chirp_flow bench, and `make chirp-picture` redraws doc/chirp_layout.png
(doc/chirp_flow.rst).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | core, buffer, bias and prescaler schematics |
| netlist/ | hand-written top level and the lumped Q 15 inductor |
| benches/ | ngspice decks and their post scripts |
| layout/ | KLayout scripts that draw the core and buffer |
| flow/chirp/ | OpenROAD flow settings, constraints and timing scripts of the chirp logic |
| weytone/ | measurement code used by the post scripts, the chirp table generator and the datasheet plots |
| model/ | the oscillator model and its bench (doc/model.rst) |
| rtl/ | the chirp predistortion logic and its generated table |
| tests/ | pytest cases and planted faults |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | datasheet notes, design review, failures, recorded runs |

## Measurements

The benches write their records with `wrdata` (`set wr_singlescale` and
`set wr_vecnames`), and their post scripts turn them into `name = number` lines with
`weytone.measure` and `weytone.stress`. Every function raises `MeasureError` when a
record can't be measured, and the post script then exits non-zero, so a missing or
damaged record never gives a figure.

| Function | Returns |
|---|---|
| `read_wrdata(path, names, max_step)` | the scale and the named columns, after checking the header, every row, that the scale increases and that no step exceeds the deck's maximum |
| `tone(t, v, start, stop)` | frequency and peak amplitude of the fundamental over the window (at least 20 cycles) |
| `side_phasors(t, vp, vn)` | fundamental phasors of both sides over the same whole cycles, for the pair's balance |
| `cycles(t, v)` | mid time, frequency and swing of each whole cycle |
| `settled(t, v)` | final swing and frequency, failing while either still moves over the last nanosecond |
| `settle_time(t, v, t_edge)` | time from the enable edge to 90% of the settled swing |
| `one_tone(t, v)` | frequency of the one tone above 100 GHz, judged on the spectrum from 1 GHz up |
| `growth(t, v)` | frequency and growth rate of a noise-started oscillation near 1% of its final swing |
| `differential_power_dbm(t, vp, vn)` | fundamental power of `vp - vn` across 100 ohm |
| `band_power_dbm(t, vp, vn, low, high)` | power of `vp - vn` across 100 ohm within a band, for a disabled output |
| `transconductance_return_ratio(g, h)` | return ratio of T1's transconductance from the closed circuit's response to a test current |
| `zero_phase_crossings(frequency, loop)` | every zero-phase crossing of a loop with its gain |
| `natural_frequencies(frequency, response)` | the closed loop's poles, fitted to a response along the frequency axis |
| `worst(values, kind)` | the lowest or highest of several named figures |
| `weytone.stress` | HBT and varactor terminals of the flattened macro, and the worst Vce, Vcb and oxide voltage |

Frequency comes from interpolated rising crossings with hysteresis, so harmonics and
noise near zero add no crossings. Amplitude is taken from the fundamental over a whole
number of periods, which keeps the DC offset and the harmonics out of it. A record with
a period spread above 5% is rejected as noise rather than measured.

The start-up figure counts a swing as final only when both the swing and the frequency
have stopped moving, judged cycle by cycle over the last nanosecond, because a short
record would otherwise report an early t90. For example, a start-up settling with a
1.45 ns time constant has a t90 of 3.34 ns, which the bench's 12 ns record reports as
3.33 ns, and a 5 ns record fails.
