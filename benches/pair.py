"""Figures of the pair bench: output power, side balance and frequency of one mismatch sample."""

import math
import os

import numpy as np

from benches.macro import MAX_STEP, check_log, post, run_folder
from weytone.measure import differential_power_dbm, read_wrdata, side_phasors, tone

WINDOW = (1e-9, 2e-9)


def balance(t, outp, outn, start, stop):
    """Amplitude imbalance in dB and phase imbalance in degrees from 180 of the two outputs."""
    p, n = side_phasors(t, outp, outn, start, stop)
    amplitude = abs(20 * math.log10(abs(p) / abs(n)))
    phase = 180 - abs(math.degrees(np.angle(p / n)))
    return amplitude, phase


def main():
    folder = run_folder()
    check_log(folder)
    record = read_wrdata(os.path.join(folder, "pair.txt"), ["v(outp)", "v(outn)"], max_step=MAX_STEP)
    t, outp, outn = record["time"], record["v(outp)"], record["v(outn)"]
    frequency = tone(t, outp - outn, *WINDOW)[0]
    amplitude, phase = balance(t, outp, outn, *WINDOW)
    print(f"pout_dbm = {differential_power_dbm(t, outp, outn, *WINDOW):.3f}")
    print(f"imbalance_db = {amplitude:.4f}")
    print(f"phase_imbalance_deg = {phase:.3f}")
    print(f"f_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    post("pair", main)
