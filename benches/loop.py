"""Figures of the loop bench: gain and frequency of the zero-phase crossing nearest 122 GHz."""

import os
import sys

from benches.macro import check_log, run_folder
from weytone.measure import MeasureError, read_wrdata, zero_phase_gain


def main():
    folder = run_folder()
    check_log(folder)
    record = read_wrdata(os.path.join(folder, "loop.txt"), ["loop_re", "loop_im"], scale="frequency")
    loop = record["loop_re"] + 1j * record["loop_im"]
    gain, frequency = zero_phase_gain(record["frequency"], loop, 122e9)
    print(f"gain_db = {gain:.3f}")
    print(f"f_zero_phase_ghz = {frequency / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
