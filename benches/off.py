"""Figures of the off bench: output power and device stress with enable low."""

import os

from benches.macro import check_log, macro_devices, post, read_record, run_folder, window
from weytone.measure import band_power_dbm
from weytone.stress import read_ascii_raw, voltage, worst_oxide, worst_vcb, worst_vce

BAND_HZ = (90e9, 160e9)
# en low from power-up, and after the running macro is disabled at 5 ns
QUIET_WINDOWS = ((0.5e-9, 1.5e-9), (6.0e-9, 7.5e-9))
LOW_WINDOWS = ((0.0, 1.5e-9), (5.0e-9, 7.5e-9))


def main():
    folder = run_folder()
    check_log(folder)
    devices = macro_devices(folder)
    record = read_record(os.path.join(folder, "off.txt"))

    power = max(band_power_dbm(record["time"], voltage(record, "outp"), voltage(record, "outn"),
                               *BAND_HZ, start, stop) for start, stop in QUIET_WINDOWS)
    point = read_ascii_raw(os.path.join(folder, "op_off"))
    low = [window(record, start, stop) for start, stop in LOW_WINDOWS]
    print(f"pout_dbm = {power:.2f}")
    print(f"vce_op_max_v = {worst_vce(devices, point)[0]:.4f}")
    print(f"vcb_max_v = {max(worst_vcb(devices, part)[0] for part in low):.4f}")
    print(f"vox_max_v = {max(worst_oxide(devices, part)[0] for part in low):.4f}")


if __name__ == "__main__":
    post("off", main)
