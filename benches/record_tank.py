"""Small-signal running frequency: the zero of the tank admittance with the loop closed."""

import os

import numpy as np

from benches.macro import check_log, post, run_folder
from weytone.measure import MeasureError, read_wrdata

TUNES = {"0": "0v0", "0.6": "0v6", "1.2": "1v2"}
TARGET_HZ = 122e9


def admittance_zero(frequency, conductance, susceptance, target=TARGET_HZ):
    """Frequency nearest the target where the susceptance crosses zero with negative conductance.

    A sign change of the susceptance through a pole of the admittance (a series resonance
    of the tank) is no zero, and is told apart by its magnitude rising towards the change.
    """
    frequency, conductance, susceptance = (np.asarray(values, dtype=float)
                                           for values in (frequency, conductance, susceptance))
    if frequency.ndim != 1 or not frequency.shape == conductance.shape == susceptance.shape:
        raise MeasureError("frequency, conductance and susceptance differ in shape")
    if frequency.size < 4:
        raise MeasureError(f"{frequency.size} points, at least 4 needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(conductance + susceptance)):
        raise MeasureError("non-finite value in the admittance")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")

    found = []
    magnitude = np.abs(susceptance)
    sign = np.sign(susceptance)
    for k in np.flatnonzero((sign[:-1] * sign[1:] < 0) | (sign[:-1] == 0)):
        outer = magnitude[max(k - 1, 0):k + 3]
        if min(magnitude[k], magnitude[k + 1]) > np.min(outer):
            continue
        share = susceptance[k] / (susceptance[k] - susceptance[k + 1]) if sign[k] else 0.0
        zero = frequency[k] + share * (frequency[k + 1] - frequency[k])
        real = conductance[k] + share * (conductance[k + 1] - conductance[k])
        if real < 0:
            found.append(zero)
    if not found:
        raise MeasureError("no zero of the admittance with negative conductance")
    return min(found, key=lambda zero: abs(zero - target))


def main():
    folder = run_folder()
    check_log(folder)
    frequencies = {}
    for tune, label in TUNES.items():
        record = read_wrdata(os.path.join(folder, f"tank_{tune}"), ["y_re", "y_im"], scale="frequency")
        frequencies[label] = admittance_zero(record["frequency"], record["y_re"], record["y_im"])
    for label, value in frequencies.items():
        print(f"f_{label}_ghz = {value / 1e9:.4f}")


if __name__ == "__main__":
    post("record_tank", main)
