"""Figure of the pull bench: largest frequency shift into a VSWR 2 load of any phase."""

import os

from benches.macro import MAX_STEP, check_log, post, run_folder
from weytone.measure import read_wrdata, tone, worst

WINDOW = (0.7e-9, 1.3e-9)
PHASES = (0, 45, 90, 135, 180, 225, 270, 315)


def frequency(folder, name):
    record = read_wrdata(os.path.join(folder, name), ["v(outp)", "v(outn)"], max_step=MAX_STEP)
    return tone(record["time"], record["v(outp)"] - record["v(outn)"], *WINDOW)[0]


def main():
    folder = run_folder()
    check_log(folder)
    matched = frequency(folder, "pull_matched.txt")
    shifts = {angle: abs(frequency(folder, f"pull_{angle}") - matched) / 1e6 for angle in PHASES}
    angle, shift = worst(shifts, "max")
    print(f"shift_max_mhz = {shift:.2f}")
    print(f"shift_phase_deg = {angle}")


if __name__ == "__main__":
    post("pull", main)
