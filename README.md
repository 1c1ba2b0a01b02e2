# Weytone

Weytone is a fundamental 122 GHz voltage-controlled oscillator macro in IHP SG13G2, the
local oscillator of a single-chip industrial distance and level radar. It runs from one
3.3 V rail (3.13 to 3.47 V) from -40 to 125 C, tunes from one 0 to 1.2 V control pin,
and drives two 50 ohm loads differentially.

The core is a differential common-collector Colpitts oscillator. Each T1 emitter sees a
large MOS varactor behind a short line, so that branch acts as a tunable inductor, and a
common-base cascode T2 sits on each T1 collector. Emitter followers with damping
resistors drive a cascode output buffer into the loads. A generator of diodes, resistors
and hv MOS makes every bias voltage from the 100 uA reference current, and en only
opens or closes switches in the core tail, the buffer tail and the follower loads.

```
               vtune                  lumped L, Q 15, outside the layout
                 |                    L3  L1  L2  L4/L5            L7
                 v                    |   |   |   |                |
iref --->+--------------+ vb1 vb2   +----------------------+ tap +----------------+
en   --->|     bias     |---------->|         core         |---->|     buffer     |---> outp
         | diodes, rppd |  vvar     | T1 pair, CC Colpitts |     | AC coupling,   |---> outn
         | hv mirrors,  |---------->| T2 cascode, CE,      |     | followers with |  2 x 50 ohm
         | en inverters | en_core   | DC block, varactors, |     | Rdamp, cascode |
         |              |---------->| rppd tail + switch   |     | pair, DC block |
         +--------------+ vbf vbc   +----------------------+     +----------------+
                         en_buf ------------------------------------^
```

## Results

Every figure below comes from the schematic netlists (transistors with estimated wire
loads), in a run of `.ci/run`, whose `make test` runs `signoff run signoff/weytone.toml`. The core and buffer are drawn (doc/layout.rst), but this run still simulates their schematics, so no figure here is extracted. Rows
that are not met, and parts not built yet, are listed in signoff/pending.

| Figure | Limit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| Frequency at vtune 0 / 0.6 / 1.2 V (GHz) | covers 121.0 to 123.0 | 120.05 / 120.77 / 123.55 | 108.72 / 110.51 / 114.61 | 110.28 / 111.48 / 115.96 | 127.55 / 128.22 / 130.41 |
| Cover margin (GHz) | at least 0 | 0.55 | -8.39 | -7.04 | -6.55 |
| Output power, lowest of three (dBm) | at least -8 | 5.18 | -7.26 | 1.55 | 5.16 |
| Supply current (mA) | at most 70 at tt | 66.7 | 51.4 | 56.5 | 76.1 |
| HBT collector-emitter at its operating point (V) | at most 1.6 | 1.354 | 1.416 | 1.471 | 1.567 |
| HBT collector-base at the swing's peak (V) | at most 3.5 | 1.026 | 0.780 | 0.837 | 1.556 |
| Varactor oxide (V) | at most 1.5 | 1.176 | 1.088 | 1.249 | 1.052 |
| Lowest core collector-emitter in the swing (V) | recorded | 0.603 | 0.656 | 0.441 | 0.813 |
| Swing to 90% after enable (ns) | at most 3 | 0.373 | 1.336 | 0.429 | 0.387 |
| Output with en low (dBm) | at most -40 | -154.0 | -143.6 | -151.0 | -157.7 |
| HBT collector-emitter with en low (V) | at most 1.6 | 1.176 | 0.956 | 0.934 | 1.569 |
| HBT collector-base with en low (V) | at most 3.5 | 1.006 | 0.804 | 0.832 | 1.547 |
| Varactor oxide with en low (V) | at most 1.5 | 0.790 | 0.663 | 0.902 | 0.632 |
| Buffer stability factor, 1 to 400 GHz | at least 1 | 1.177 | 1.165 | 1.166 | 1.189 |
| Return-ratio loop gain at zero phase (dB) | at least 6 at tt | 6.89 at 112.8 GHz | | | |
| Output power under mismatch, 10 samples (dBm) | at least -8 at tt | 4.81 to 5.56 | | | |
| Pulling into VSWR 2, stretch (MHz) | at most 150 | 42.3 | 8.0 | 239.1 | 1.0 |

The frequency spread over the corners is far wider than the tuning span, so the covers
row is met only at typical. doc/failures.rst gives the cause and the next attempts, and
doc/span_spread.rst the recorded span and spread. The model rows (KVCO ratio, phase
noise, model agreement) and the chirp logic rows wait for parts not built yet.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vcc | supply | 3.13 to 3.47 V | the only rail |
| gnd | ground | 0 V | substrate tie too |
| vtune | input | 0 to 1.2 V | varactor channels, leakage only |
| iref | input | 100 uA into the pin | flows whether en is high or low |
| en | input | 0 / vcc | high runs the macro |
| outp, outn | output | 50 ohm each to gnd | AC coupled on chip |

## Using it

The project needs these tools on the machine: xschem, ngspice, KLayout, Magic and
Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off command. `signoff run` judges every locked row, and its last line is the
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

The records run on the schematic netlists, where the drawn blocks carry no wire
estimates, so their frequencies sit a few GHz above the extracted figures below. The
loop check runs on the extracted blocks through signoff/weytone.toml.

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | core, buffer and bias schematics |
| netlist/ | hand-written top level and the lumped Q 15 inductor |
| benches/ | ngspice decks and their post scripts |
| layout/ | KLayout scripts that draw the core and buffer |
| weytone/ | measurement code used by the post scripts |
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
1.45 ns time constant has a t90 of 3.34 ns, which a 12 ns record reports as 3.33 ns,
and a 5 ns record fails.
