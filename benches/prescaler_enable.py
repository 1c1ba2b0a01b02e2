"""How soon the prescaler alone divides after en rises, from benches/prescaler_enable.sp."""

import glob
import os
import re

import numpy as np

from benches.macro import check_log, post, read_record, run_folder
from weytone.measure import MeasureError, divide_error_ppm

MAX_STEP = 0.2e-12
LIMIT_NS = 3.0
LIMIT_PPM = 250.0
LEVELS_DBM = {"0.0889": -8.0, "0.421": 5.5}
RECORDS = 4
# a divided period within 2 % of four input periods counts as divided
PERIOD_TOLERANCE = 0.02


def record_name(path):
    found = re.fullmatch(r"enable_([0-9.]+)_([0-9.]+e[0-9]+)", os.path.basename(path))
    if not found or found.group(1) not in LEVELS_DBM:
        raise MeasureError(f"{path}: not an enable record")
    return LEVELS_DBM[found.group(1)], float(found.group(2))


def rising_crossings(t, v):
    below = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    return t[below] - v[below] * (t[below + 1] - t[below]) / (v[below + 1] - v[below])


def divides_from(t, divided, frequency, start):
    """Time from which every divided period until the end lies within tolerance of 4/f, or None."""
    crossings = rising_crossings(t, divided)
    crossings = crossings[crossings > start]
    if len(crossings) < 3:
        return None
    periods = np.diff(crossings)
    good = np.abs(periods * frequency / 4 - 1) <= PERIOD_TOLERANCE
    if not good[-1]:
        return None
    last_bad = np.flatnonzero(~good)
    return float(crossings[last_bad[-1] + 1] if len(last_bad) else crossings[0])


def measure(path):
    dbm, frequency = record_name(path)
    record = read_record(path, MAX_STEP)
    t = record["time"]
    enable = record["v(en)"]
    rise = float(t[np.argmax(enable >= 0.5 * enable.max())])
    divided = record["v(divp)"] - record["v(divn)"]
    begin = divides_from(t, divided, frequency, rise)
    try:
        error = divide_error_ppm(t, record["v(inp)"] - record["v(inn)"], record["v(divp)"], record["v(divn)"], 4,
                                 rise + LIMIT_NS * 1e-9, t[-1])
    except MeasureError:
        error = None
    return dbm, frequency, rise, begin, error


def main():
    folder = run_folder()
    check_log(folder)
    paths = sorted(glob.glob(os.path.join(folder, "enable_*")))
    if len(paths) != RECORDS:
        raise MeasureError(f"{len(paths)} enable records, {RECORDS} expected")
    for path in paths:
        dbm, frequency, rise, begin, error = measure(path)
        label = f"{'m' if dbm < 0 else 'p'}{abs(dbm):g}_{frequency / 1e9:g}".replace(".", "v")
        divides = error is not None and error <= LIMIT_PPM and begin is not None and begin - rise <= LIMIT_NS * 1e-9
        print(f"divides_{label} = {int(divides)}")
        if begin is not None:
            print(f"enable_{label}_ns = {(begin - rise) * 1e9:.3f}")
        if error is not None:
            print(f"divide_error_{label}_ppm = {error:.1f}")


if __name__ == "__main__":
    post("prescaler_enable", main)
