"""Figures of the off bench: output power and device stress with enable low, at 0 V tuning.

The transient starts from the disabled operating point, and its first femtoseconds hold
a numerical step: the NQS charge states of the rfmode=1 varactors start inconsistent
with that point, so vtune and the varactor gates jump although no source moves
(doc/benches.rst shows it, and that it is over within 0.1 ns). No figure reads it. The
disabled state before the enable is static, so its stress is the operating point's,
and the record from 0.5 ns on must agree with it; the window after the running macro
is disabled is read whole.
"""

import os

from benches.macro import MAX_STEP, check_log, macro_devices, post, read_record, run_folder, window
from weytone.measure import MeasureError, band_power_dbm
from weytone.stress import (
    hbts, read_ascii_raw, varactors, voltage, worst_oxide, worst_vcb, worst_vce)

BAND_HZ = (90e9, 160e9)
# en low from power-up (after the numerical start), and after the running macro is disabled
QUIET_WINDOWS = ((0.5e-9, 1.5e-9), (6.0e-9, 7.5e-9))
STATIC_WINDOW = (0.5e-9, 1.5e-9)
DISABLED_WINDOW = (5.0e-9, 7.5e-9)
# the static window may move by noise and leakage only
STATIC_TOLERANCE_V = 0.01


def static_check(devices, point, record):
    """Fail unless every HBT and varactor net stays at its operating point over the static window."""
    nets = {net for _, *terminals in hbts(devices) for net in terminals}
    nets |= {net for _, gate, channel in varactors(devices) for net in (gate, channel)}
    for net in sorted(nets - {"0", "gnd"}):
        moved = float(abs(voltage(record, net) - voltage(point, net)).max())
        if moved > STATIC_TOLERANCE_V:
            raise MeasureError(f"{net} moves {moved * 1e3:.1f} mV from its disabled operating point "
                               f"between {STATIC_WINDOW[0] * 1e9:g} and {STATIC_WINDOW[1] * 1e9:g} ns")


def main():
    folder = run_folder()
    check_log(folder)
    devices = macro_devices(folder)
    record = read_record(os.path.join(folder, "off.txt"), MAX_STEP)

    power = max(band_power_dbm(record["time"], voltage(record, "outp"), voltage(record, "outn"),
                               *BAND_HZ, start, stop) for start, stop in QUIET_WINDOWS)
    point = read_ascii_raw(os.path.join(folder, "op_off"))
    static = window(record, *STATIC_WINDOW)
    static_check(devices, point, static)
    disabled = window(record, *DISABLED_WINDOW)
    # the disabled state from power-up is the operating point; the later one is read whole
    vcb = max(worst_vcb(devices, point)[0], worst_vcb(devices, static)[0], worst_vcb(devices, disabled)[0])
    oxide = max(worst_oxide(devices, point)[0], worst_oxide(devices, static)[0],
                worst_oxide(devices, disabled)[0])
    print(f"pout_dbm = {power:.2f}")
    print(f"vce_op_max_v = {worst_vce(devices, point)[0]:.4f}")
    print(f"vcb_max_v = {vcb:.4f}")
    print(f"vox_max_v = {oxide:.4f}")
    print(f"vox_op_v = {worst_oxide(devices, point)[0]:.4f}")
    print(f"vox_after_disable_max_v = {worst_oxide(devices, disabled)[0]:.4f}")


if __name__ == "__main__":
    post("off", main)
