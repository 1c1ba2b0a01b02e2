"""Figures of the off bench: output power and device stress with enable low, at 0 V tuning.

The transient starts from the disabled operating point, and its first femtoseconds hold
a numerical step: the NQS charge states of the rfmode=1 varactors start inconsistent
with that point, so vtune and the varactor gates jump although no source moves
(doc/benches.rst shows it, and that it is over within 0.1 ns). No figure reads it. The
disabled state before the enable is static, so its stress is the operating point's,
and the record from 0.5 ns on must agree with it; the window after the running macro
is disabled is read whole. The macro's transient carries only the prescaler's input
followers, so an operating point of the whole macro with its prescaler, disabled, adds the
prescaler's HBTs to the stress figures.
"""

import os

from benches.macro import (DIVIDER_NETS, MAX_STEP, corner_files, macro_devices, post, read_record, run_deck,
                           run_folder, window)
from weytone.measure import MeasureError, band_power_dbm
from weytone.stress import (
    hbts, read_ascii_raw, read_raw_point, varactors, voltage, worst_oxide, worst_vcb, worst_vce)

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


def supply_ma(point, pin):
    for name in (f"i({pin})", f"{pin}#branch"):
        if name in point:
            return -point[name] * 1e3
    raise MeasureError(f"no current of {pin} in the operating point")


def main():
    folder = run_folder()
    run_deck(folder, "off")
    run_deck(folder, "off_full")
    cells = corner_files()[1]
    devices = macro_devices(folder, cells)
    record = read_record(os.path.join(folder, "off.txt"), MAX_STEP)

    power = max(band_power_dbm(record["time"], voltage(record, "outp"), voltage(record, "outn"),
                               *BAND_HZ, start, stop) for start, stop in QUIET_WINDOWS)
    point = read_ascii_raw(os.path.join(folder, "op_off"))
    static = window(record, *STATIC_WINDOW)
    static_check(devices, point, static)
    disabled = window(record, *DISABLED_WINDOW)
    # the disabled state from power-up is the operating point; the later one is read whole

    # the whole prescaler, disabled, from its own operating point
    full = macro_devices(folder, cells, top="weytone_div_open", nets=DIVIDER_NETS)
    full_point = read_raw_point(os.path.join(folder, "op_full"))
    full_voltages = read_ascii_raw(os.path.join(folder, "op_full"))

    vce = max(worst_vce(devices, point)[0], worst_vce(full, full_voltages)[0])
    vcb = max(worst_vcb(devices, point)[0], worst_vcb(devices, static)[0], worst_vcb(devices, disabled)[0],
              worst_vcb(full, full_voltages)[0])
    oxide = max(worst_oxide(devices, point)[0], worst_oxide(devices, static)[0],
                worst_oxide(devices, disabled)[0], worst_oxide(full, full_voltages)[0])
    print(f"pout_dbm = {power:.2f}")
    print(f"vce_op_max_v = {vce:.4f}")
    prescaler = [device for device in full if ".xpre." in device[0]]
    print(f"vce_op_prescaler_v = {worst_vce(prescaler, full_voltages)[0]:.4f}")
    print(f"vcb_max_v = {vcb:.4f}")
    print(f"vox_max_v = {oxide:.4f}")
    print(f"vox_op_v = {worst_oxide(devices, point)[0]:.4f}")
    print(f"vox_after_disable_max_v = {worst_oxide(devices, disabled)[0]:.4f}")
    print(f"idd_off_ma = {supply_ma(full_point, 'vcc'):.3f}")
    print(f"idd_div_off_ma = {supply_ma(full_point, 'vccd'):.3f}")


if __name__ == "__main__":
    post("off", main)
