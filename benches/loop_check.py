"""Check of the loop bench against noise-started transients, written to doc/loop_check.rst.

    python3 -m benches.loop_check      (make loop-check)

At every corner and at 0, 0.6 and 1.2 V tuning, it runs the loop bench (AC) and a
transient of the macro that starts from its enabled operating point and grows from the
tank's own noise, and compares the frequency at which the transient grows, read over the
cycles where its swing passes 1% of its final value, with the loop bench's zero-phase
frequency and with the pole of its closed-loop response. Two simulations run at a time.
"""

import concurrent.futures
import os
import subprocess
import sys

from benches.loop import pole, read_loop, TARGET_HZ
from benches.record import corner_deck, ngspice
from weytone.measure import MeasureError, growth, read_wrdata, zero_phase_gain

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
TUNES = (0.0, 0.6, 1.2)
AGREEMENT_HZ = 1e9
FOLDER = "build/record/loop_check"
OUTPUT = "doc/loop_check.rst"
COMMAND = "make loop-check"

# The macro enabled from its operating point, started by seeded tank noise.
GROWTH_DECK = """Weytone growth from tank noise at the enabled operating point

.include ../netlist/inductors.spice
.include ../netlist/weytone.spice

.param vdd=3.3 vt=0.6 noise_rms=0

vcc vcc 0 {vdd}
iref 0 iref dc 100u
ciref iref 0 1p
ven en_drive 0 {vdd}
ren en_drive en 1k
vtune tune_drive 0 {vt}
rtune tune_drive vtune 1k
x1 vcc 0 vtune iref en outp outn tankp tankn tankp tankn emitp emitn weytone_open
rloadp outp 0 50
rloadn outn 0 50
* the tank's own noise density less 60 dB, from 0.1 ns on, after the transient's numerical
* start: the growing mode then passes 1% of its final swing 60 dB clear of the noise
inoise tankn tankp dc 0 ac 1 trrandom(2 0.5p 0.1n {noise_rms})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(tankp, tankn) inoise lin 1 122G 122G
setplot noise1
let rms = 1e-3*inoise_spectrum/sqrt(2*0.5p)
alterparam noise_rms=$&rms
reset
save v(outp) v(outn)
tran 0.1p STOP 0 0.1p
wrdata growth.txt v(outp) v(outn)
.endc

.end
"""


def record_length(rate):
    """Seconds for the swing to grow from 60 dB below the tank noise and settle, at a growth rate."""
    if not rate > 0:
        raise MeasureError(f"the loop's pole does not grow ({rate / 1e9:.1f} per ns)")
    return min(max(1e-9 + 40 / rate, 3e-9), 15e-9)


def run_growth(corner, tune, rate):
    folder = os.path.join(FOLDER, corner, f"{tune:.1f}", "growth")
    os.makedirs(folder, exist_ok=True)
    template = os.path.join(folder, "growth.sp")
    with open(template, "w") as handle:
        handle.write(GROWTH_DECK.replace(" vt=0.6 ", f" vt={tune} ")
                     .replace("STOP", f"{record_length(rate) * 1e9:.1f}n"))
    ngspice(corner_deck(template, corner), folder)
    record = read_wrdata(os.path.join(folder, "growth.txt"), ["v(outp)", "v(outn)"], max_step=0.1e-12)
    return growth(record["time"], record["v(outp)"] - record["v(outn)"])


def run_loop(corner, tune):
    folder = os.path.join(FOLDER, corner, f"{tune:.1f}", "loop")
    ngspice(corner_deck("benches/loop.sp", corner, [(" vt=0.6 ", f" vt={tune} ")]), folder)
    frequency, differential, _, response = read_loop(folder)
    gain, at = zero_phase_gain(frequency, differential, TARGET_HZ)
    pole_hz, rate = pole(frequency, response, at)
    return gain, at, pole_hz, rate


def attempt(job, *args):
    try:
        return job(*args)
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"{job.__name__} {args}: {error}", file=sys.stderr)
        return None


def run_point(corner, tune):
    """The loop bench, then a transient long enough for the growth rate of its pole."""
    loop = attempt(run_loop, corner, tune)
    grown = attempt(run_growth, corner, tune, loop[3]) if loop else None
    return loop, grown


def rows():
    points = [(corner, tune) for corner in CORNERS for tune in TUNES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = {point: pool.submit(run_point, *point) for point in points}
        for point in points:
            yield (point, *results[point].result())


def main():
    table, complete, zero_ok, pole_ok = [], True, True, True
    for (corner, tune), loop, grown in rows():
        if loop is None or grown is None:
            complete = False
            table.append([corner, f"{tune:.1f}"] + ["failed"] * 7)
            print(*table[-1], flush=True)
            continue
        gain, at, pole_hz, pole_rate = loop
        f_growth, rate, _ = grown
        zero_off, pole_off = at - f_growth, pole_hz - f_growth
        zero_ok &= abs(zero_off) <= AGREEMENT_HZ
        pole_ok &= abs(pole_off) <= AGREEMENT_HZ
        table.append([corner, f"{tune:.1f}", f"{f_growth / 1e9:.2f}", f"{rate / 1e9:.1f}",
                      f"{at / 1e9:.2f} ({gain:.2f} dB)", f"{zero_off / 1e9:+.2f}",
                      f"{pole_hz / 1e9:.2f}", f"{pole_rate / 1e9:.1f}", f"{pole_off / 1e9:+.2f}"])
        print(*table[-1], flush=True)
    verdict = [
        f"Zero-phase frequency within {AGREEMENT_HZ / 1e9:g} GHz of the growth frequency at every point: "
        f"{'yes' if zero_ok and complete else 'no'}.",
        f"Pole frequency within {AGREEMENT_HZ / 1e9:g} GHz of the growth frequency at every point: "
        f"{'yes' if pole_ok and complete else 'no'}.",
    ]
    write(table, verdict)
    return complete


def write(table, verdict):
    title = "Loop bench against noise-started transients"
    header = ["Corner", "vtune (V)", "Growth (GHz)", "Growth rate (1/ns)", "Zero phase (GHz, gain)",
              "Zero phase - growth (GHz)", "Pole (GHz)", "Pole rate (1/ns)", "Pole - growth (GHz)"]
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (benches/loop_check.py); do not edit by hand. Schematic "
             "netlists. Each row runs the loop bench (``benches/loop.sp``) and a transient of the "
             "macro that starts from its enabled operating point and grows from seeded Gaussian "
             "noise into the tank, from 0.1 ns on, at the tank's own noise density from .noise "
             "less 60 dB. With the circuit's own noise the swing passes 1 % within three cycles "
             "of the start, while the noise still moves its crossings by several GHz; 60 dB "
             "lower, the growing mode passes 1 % some ten cycles later, 60 dB clear of the "
             "noise. Each transient runs 1 ns plus 40 over the pole's growth rate (3 to 15 ns), so "
             "that its swing has grown and settled. The growth frequency and "
             "rate are read over the cycles where the differential output passes from 1/3 % to "
             "3 % of its final swing (``weytone.measure.growth``). The zero phase is that of the "
             "return ratio of T1's transconductance nearest 122 GHz, with its gain; the pole is "
             "the closed-loop pole that the bench fits to the base-emitter response "
             "(``weytone.measure.natural_frequencies``).", "",
             *verdict, "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
