"""Check of the loop bench against noise-started transients, written to doc/loop_check.rst.

    python3 -m benches.loop_check      (make loop-check)

At every corner and at 0, 0.6 and 1.2 V tuning, it runs the loop bench (AC) and a
transient of the macro that starts from its enabled operating point and grows from the
tank's own noise, and holds the pole of the loop bench's closed-loop response to the
growth, read over the cycles where the swing passes 1% of its final value: within 1 GHz
in frequency and 10% in rate at every point. Two simulations run at a time.
"""

import concurrent.futures
import os
import re
import sys

from benches.macro import MAX_STEP
from benches.loop import pole, read_loop, TARGET_HZ
from benches.record import RunFailed, simulate
from weytone.measure import MeasureError, growth, read_wrdata, zero_phase_gain

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
TUNES = (0.0, 0.6, 1.2)
AGREEMENT_HZ = 1e9
RATE_SHARE = 0.10
# benches/growth.sp holds the tank until then, past the transient's numerical start
RELEASE = 0.2e-9
FOLDER = "build/record/loop_check"
OUTPUT = "doc/loop_check.rst"
COMMAND = "make loop-check"
CONFIG = "signoff/weytone.toml"


def run_folder(result, out, bench, corner, tune):
    """The run folder of one signoff sim call, or RunFailed with what it printed."""
    head = f"{bench} {corner} vt={tune:.1f}:"
    line = next((line for line in result.stdout.splitlines() if line.startswith(head)), None)
    if line is None or not re.match(r"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$", line[len(head):].strip()):
        raise RunFailed(f"{head} {line or 'no result'} {result.stderr.strip()[-300:]}")
    return os.path.join(out, "spec", bench, f"{corner}_vt_{tune:.1f}")


def run_growth(corner, tune):
    out = os.path.join(FOLDER, corner, f"{tune:.1f}", "growth")
    result, _ = simulate(["growth"], corner, out, at=f"vt={tune:.1f}", config=CONFIG)
    folder = run_folder(result, out, "growth", corner, tune)
    record = read_wrdata(os.path.join(folder, "growth.txt"), ["v(outp)", "v(outn)"], max_step=MAX_STEP)
    return growth(record["time"], record["v(outp)"] - record["v(outn)"], after=RELEASE)


def run_loop(corner, tune):
    out = os.path.join(FOLDER, corner, f"{tune:.1f}", "loop")
    result, _ = simulate(["loop"], corner, out, at=f"vt={tune:.1f}", config=CONFIG)
    folder = run_folder(result, out, "loop", corner, tune)
    frequency, differential, _, response = read_loop(folder)
    gain, at = zero_phase_gain(frequency, differential, TARGET_HZ)
    pole_hz, rate = pole(frequency, response, at)
    return gain, at, pole_hz, rate


def attempt(job, *args):
    try:
        return job(*args)
    except (MeasureError, RunFailed, OSError) as error:
        print(f"{job.__name__} {args}: {error}", file=sys.stderr)
        return None


def run_point(corner, tune):
    """The loop bench, then a transient long enough for the growth rate of its pole."""
    loop = attempt(run_loop, corner, tune)
    grown = attempt(run_growth, corner, tune) if loop else None
    return loop, grown


def rows():
    points = [(corner, tune) for corner in CORNERS for tune in TUNES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = {point: pool.submit(run_point, *point) for point in points}
        for point in points:
            yield (point, *results[point].result())


def agrees(pole_hz, pole_rate, f_growth, rate):
    """The rule: the pole within AGREEMENT_HZ and its rate within RATE_SHARE of the growth."""
    return abs(pole_hz - f_growth) <= AGREEMENT_HZ and abs(pole_rate - rate) <= RATE_SHARE * abs(rate)


def main():
    table, complete, held = [], True, 0
    for (corner, tune), loop, grown in rows():
        if loop is None or grown is None:
            complete = False
            table.append([corner, f"{tune:.1f}"] + ["failed"] * 8)
            print(*table[-1], flush=True)
            continue
        gain, at, pole_hz, pole_rate = loop
        f_growth, rate, _ = grown
        held += agrees(pole_hz, pole_rate, f_growth, rate)
        table.append([corner, f"{tune:.1f}", f"{f_growth / 1e9:.2f}", f"{rate / 1e9:.1f}",
                      f"{pole_hz / 1e9:.2f}", f"{pole_rate / 1e9:.1f}", f"{(pole_hz - f_growth) / 1e9:+.2f}",
                      f"{(pole_rate / rate - 1) * 100:+.1f}", f"{at / 1e9:.2f} ({gain:.2f} dB)",
                      f"{(at - f_growth) / 1e9:+.2f}"])
        print(*table[-1], flush=True)
    points = len(CORNERS) * len(TUNES)
    met = complete and held == points
    verdict = (f"Pole within {AGREEMENT_HZ / 1e9:g} GHz and its rate within {RATE_SHARE:.0%} of the growth "
               f"at every point: {'yes' if met else 'no'}, {held} of {points} points.")
    write(table, verdict)
    print(verdict)
    return met


def write(table, verdict):
    title = "Loop bench against noise-started transients"
    header = ["Corner", "vtune (V)", "Growth (GHz)", "Growth rate (1/ns)", "Pole (GHz)", "Pole rate (1/ns)",
              "Pole - growth (GHz)", "Pole rate - growth rate (%)", "Zero phase (GHz, gain)",
              "Zero phase - growth (GHz)"]
    lines = [title, "=" * len(title), "",
             f"Generated by ``{COMMAND}`` (benches/loop_check.py); do not edit by hand. The core and "
             "buffer are their extracted layouts and the bias block its schematic, as in CI, "
             "through ``signoff sim signoff/weytone.toml``. Each row runs the loop bench "
             "(``benches/loop.sp``) and a transient of the macro (``benches/growth.sp``) that starts "
             "from its enabled operating point and grows from seeded Gaussian noise into the tank, "
             "from 0.1 ns on, at the tank's own noise density from .noise less 60 dB. With the "
             "circuit's own noise the swing passes 1 % within three cycles of the start, while the "
             "noise still moves its crossings by several GHz; 60 dB lower, the growing mode passes "
             "1 % some ten cycles later, 60 dB clear of the noise. A 20 ohm load holds the tank "
             "until 0.15 ns and is gone by 0.2 ns. Without it the tank rings from the numerical "
             "step of the NQS varactors at the first time step (doc/benches.rst), and at vtune 0 V "
             "that ring reaches full swing within 0.1 ns, while vtune and the gates are still away "
             "from their operating point. Each transient runs 10 ns, so that its swing has grown "
             "and settled. The growth frequency and rate are read over the cycles where the "
             "differential output passes from 1/3 % to 3 % of its final swing "
             "(``weytone.measure.growth``), and a window that begins before 0.2 ns fails. The pole "
             "is the closed-loop pole that the bench fits to the base-emitter response "
             "(``weytone.measure.natural_frequencies``). It must lie within 1 GHz of the growth "
             "frequency, with its rate within 10 % of the growth rate, at every point. The zero "
             "phase of the return ratio of T1's transconductance nearest 122 GHz, with its gain, "
             "is listed beside it. A loop that grows this fast crosses zero phase below its pole "
             "(doc/benches.rst), so no rule is set on it.", "",
             verdict, "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(0 if main() else 1)
