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

Every figure below comes from the schematic netlists (transistors, estimated wire loads),
in runs of `signoff sim signoff/weytone.toml BENCH --corner tt` at 3.3 V and 27 C. The
whole table at every corner, and what is still open, is printed by `signoff run` (see
signoff/pending). Nothing is drawn or extracted yet.

| Figure | Limit | Typical | Run |
|---|---|---|---|
| Frequency at vtune 0 / 0.6 / 1.2 V | covers 121.0 to 123.0 GHz | 120.20 / 120.87 / 123.68 GHz | tune, schematic |
| Cover margin | at least 0 GHz | 0.68 GHz | tune, schematic |
| Differential output power, lowest of three | at least -8 dBm | +5.0 dBm | tune, schematic |
| Supply current | at most 70 mA | 66.7 mA | tune, schematic |
| Largest HBT collector-emitter at its operating point | at most 1.6 V | 1.354 V | tune, schematic |
| Largest HBT collector-base at the swing's peak | at most 3.5 V | 1.007 V | tune, schematic |
| Largest varactor oxide voltage | at most 1.5 V | 1.173 V | tune, schematic |
| Lowest cascode collector-emitter in the swing | recorded | 0.633 V | tune, schematic |
| Return-ratio loop gain at zero phase | at least 6 dB | 6.90 dB at 112.8 GHz | loop, schematic |
| Swing to 90% after enable | at most 3 ns | 0.45 ns | startup, schematic |
| Buffer stability factor, 1 to 400 GHz | at least 1 | 1.177 | stability, schematic |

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

The project needs these tools on the machine: xschem, ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's
sign-off command. `signoff run` judges every locked row, and its last line is the
verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list.

Simulate the macro at typical and print its main figures:

    make typical

Run the tests (measurement code with pytest, then the whole sign-off):

    make test

`make span` records the tuning span and corner spread outside CI (doc/span_spread.rst).

## Layout of the tree

| Path | Contents |
|---|---|
| xschem/ | core, buffer and bias schematics |
| netlist/ | hand-written top level and the lumped Q 15 inductor |
| benches/ | ngspice decks and their post scripts |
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
| `read_wrdata(path, names)` | the scale and the named columns, after checking the header, every row and that the scale increases |
| `tone(t, v, start, stop)` | frequency and peak amplitude of the fundamental over the window (at least 20 cycles) |
| `envelope(t, v, frequency_hz)` | fundamental amplitude of each cycle |
| `settle_time(t, v, t_edge)` | time from the enable edge to 90% of the final swing |
| `differential_power_dbm(t, vp, vn)` | fundamental power of `vp - vn` across 100 ohm |
| `band_power_dbm(t, vp, vn, low, high)` | power of `vp - vn` across 100 ohm within a band, for a disabled output |
| `return_ratio(z11, z21, z12, z22, z_resonator)` | return ratio of T1's transadmittance with the resonator on its base |
| `zero_phase_gain(frequency, loop, target)` | loop gain at the zero-phase crossing nearest the target |
| `worst(values, kind)` | the lowest or highest of several named figures |
| `weytone.stress` | HBT and varactor terminals of the flattened macro, and the worst Vce, Vcb and oxide voltage |

Frequency comes from interpolated rising crossings with hysteresis, so harmonics and
noise near zero add no crossings. Amplitude is taken from the fundamental over a whole
number of periods, which keeps the DC offset and the harmonics out of it. A record with
a period spread above 5% is rejected as noise rather than measured.

The start-up figure takes the mean swing over the last nanosecond as its final value,
and fails when that differs from the nanosecond before by 1% or more, because a short
record would otherwise report an early t90. For example, a start-up settling with a
1.45 ns time constant has a t90 of 3.34 ns, which a 12 ns record reports as 3.33 ns,
and a 5 ns record fails.
