"""Figures of the pair bench: output power, side imbalance and frequency of one mismatch sample."""

import math
import os

from benches.macro import check_log, post, run_folder
from weytone.measure import differential_power_dbm, read_wrdata, tone

WINDOW = (1e-9, 2e-9)


def main():
    folder = run_folder()
    check_log(folder)
    record = read_wrdata(os.path.join(folder, "pair.txt"), ["v(outp)", "v(outn)"])
    t, outp, outn = record["time"], record["v(outp)"], record["v(outn)"]
    frequency = tone(t, outp - outn, *WINDOW)[0]
    side_p = tone(t, outp, *WINDOW)[1]
    side_n = tone(t, outn, *WINDOW)[1]
    print(f"pout_dbm = {differential_power_dbm(t, outp, outn, *WINDOW):.3f}")
    print(f"imbalance_db = {abs(20 * math.log10(side_p / side_n)):.4f}")
    print(f"f_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    post("pair", main)
