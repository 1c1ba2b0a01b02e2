"""Figures of the start-up bench: time from enable to 90% of the settled swing, and the settled tone.

Each tuning (0, 0.6, 1.2 V) gives its own record. Its final swing and frequency count
only when both have stopped moving cycle by cycle over the last nanosecond, and its
output must be one tone above 100 GHz from 1 GHz up (weytone.measure.settled, one_tone).
The post script prints every tuning's settled frequency and drift before it fails on one
that has not settled, so that a drift shows either way.
"""

import os

import numpy as np

from benches.macro import MAX_STEP, check_log, post, run_folder
from weytone.measure import MeasureError, cycles, one_tone, read_wrdata, settle_time, settled, worst

TUNES = {"0": "0v0", "0.6": "0v6", "1.2": "1v2"}
WINDOW = 1e-9


def rising_edge(t, v, level):
    above = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if above.size != 1:
        raise MeasureError(f"enable crosses {level:.2f} V rising {above.size} times, once expected")
    k = above[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def startup_figures(path):
    """t90, settled frequency, its drift and the vtune drift over the last ns, of one record."""
    return figures_of(read_wrdata(path, ["v(outp)", "v(outn)", "v(en)", "v(vtune)"], max_step=MAX_STEP))


def figures_of(record):
    t, enable, vtune = record["time"], record["v(en)"], record["v(vtune)"]
    output = record["v(outp)"] - record["v(outn)"]
    edge = rising_edge(t, enable, np.max(enable) / 2)
    end = t[-1]
    # the drift is printed whether or not the record has settled
    times, frequency, _ = cycles(t, output, end - WINDOW, end)
    figures = {"last": float(np.mean(frequency)),
               "drift": float(np.polyfit(times - end, frequency, 1)[0] * WINDOW)}
    try:
        _, figures["frequency"], _ = settled(t, output, WINDOW)
    except MeasureError as error:
        figures["error"] = str(error)
    last = t >= end - WINDOW
    figures["vtune_drift"] = float(np.polyfit(t[last] - end, vtune[last], 1)[0] * WINDOW)
    if "error" not in figures:
        tone = one_tone(t, output, end - WINDOW, end)
        if abs(tone - figures["frequency"]) > 2 / WINDOW:
            raise MeasureError(f"spectrum peaks at {tone / 1e9:.2f} GHz, the crossings give "
                               f"{figures['frequency'] / 1e9:.2f} GHz")
        figures["t90"] = settle_time(t, output, edge, WINDOW)
    return figures


def main():
    folder = run_folder()
    check_log(folder)
    found = {label: startup_figures(os.path.join(folder, f"startup_{tune}")) for tune, label in TUNES.items()}
    for label, figures in found.items():
        print(f"vtune_drift_{label}_mv = {figures['vtune_drift'] * 1e3:.3f}")
        print(f"f_drift_{label}_mhz = {figures['drift'] / 1e6:.2f}")
        if "frequency" in figures:
            print(f"f_settled_{label}_ghz = {figures['frequency'] / 1e9:.4f}")
        else:
            print(f"# vtune {label}: last ns at {figures['last'] / 1e9:.4f} GHz, not settled")
    for label, figures in found.items():
        if "error" in figures:
            raise MeasureError(f"vtune {label}: {figures['error']}")
    for label, figures in found.items():
        print(f"t90_{label}_ns = {figures['t90'] * 1e9:.4f}")
    print(f"t90_ns = {worst({label: f['t90'] for label, f in found.items()}, 'max')[1] * 1e9:.4f}")


if __name__ == "__main__":
    post("startup", main)
