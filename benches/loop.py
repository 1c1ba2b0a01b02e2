"""Figures of the loop bench: gain and frequency of the zero-phase crossing nearest 122 GHz."""

import os

from benches.macro import check_log, post, run_folder
from weytone.measure import read_wrdata, return_ratio, zero_phase_gain

PARAMETERS = ("z11", "z21", "z12", "z22", "zres")


def loop_gain(folder):
    """Gain in dB and frequency of the return ratio's zero phase nearest 122 GHz."""
    record = read_wrdata(os.path.join(folder, "loop.txt"), [f"{name}_{part}" for name in PARAMETERS
                                                          for part in ("re", "im")], scale="frequency")
    z = {name: record[f"{name}_re"] + 1j * record[f"{name}_im"] for name in PARAMETERS}
    loop = return_ratio(z["z11"], z["z21"], z["z12"], z["z22"], z["zres"])
    return zero_phase_gain(record["frequency"], loop, 122e9)


def main():
    folder = run_folder()
    check_log(folder)
    gain, frequency = loop_gain(folder)
    print(f"gain_db = {gain:.3f}")
    print(f"f_zero_phase_ghz = {frequency / 1e9:.3f}")


if __name__ == "__main__":
    post("loop", main)
