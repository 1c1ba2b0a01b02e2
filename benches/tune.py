"""Figures of the tune bench: frequency, power, supply current and device stress."""

import os
import sys

import numpy as np

from benches.macro import (DIVIDER_NETS, MAX_STEP, check_log, macro_devices, mean_current_ma, post, read_record,
                           run_folder, window)
from weytone.measure import MeasureError, differential_power_dbm, divide_error_ppm, tone, worst
from weytone.stress import hbts, read_ascii_raw, voltage, worst_oxide, worst_vcb, worst_vce

TUNES = {"0": "0v0", "0.6": "0v6", "1.2": "1v2"}
BAND_GHZ = (121.0, 123.0)
WINDOW = (1e-9, 2e-9)


def divided_figures(t, clock, divp, divn):
    """Division error and output power of the prescaler, or None where it does not divide.

    A divider that slips or runs free leaves its rows without a value, while the
    oscillator's own figures are still printed.
    """
    try:
        return (divide_error_ppm(t, clock, divp, divn, 4, *WINDOW),
                differential_power_dbm(t, divp, divn, *WINDOW))
    except MeasureError as error:
        print(f"tune: {error}", file=sys.stderr)
        return None


def main():
    folder = run_folder()
    check_log(folder)
    devices = macro_devices(folder, top="weytone_div_open", nets=DIVIDER_NETS)
    core = [device for device in hbts(devices) if ".xcore." in device[0]]
    frequency, power, current, vce, vcb, oxide, trough, common = {}, {}, {}, {}, {}, {}, {}, {}
    divide, divided_power, divider_current = {}, {}, {}
    for tune, label in TUNES.items():
        point = read_ascii_raw(os.path.join(folder, f"op_{tune}"))
        record = read_record(os.path.join(folder, f"tran_{tune}"), MAX_STEP)
        steady = window(record, *WINDOW)
        t = record["time"]
        outp, outn = voltage(record, "outp"), voltage(record, "outn")
        tankp, tankn = voltage(steady, "tankp"), voltage(steady, "tankn")
        common[label] = np.ptp(tankp + tankn) / 2 / np.ptp(tankp - tankn)
        if common[label] > 1:
            raise MeasureError(f"tank swings more in common mode than differentially at vtune {tune} V")
        frequency[label] = tone(t, outp - outn, *WINDOW)[0] / 1e9
        power[label] = differential_power_dbm(t, outp, outn, *WINDOW)
        divided = divided_figures(t, outp - outn, voltage(record, "divp"), voltage(record, "divn"))
        if divided is None:
            print(f"tune: no division at vtune {tune} V", file=sys.stderr)
        else:
            divide[label], divided_power[label] = divided

        # both pins of the rail count in the supply row
        supply = {pin: mean_current_ma(steady, f"{pin}#branch") for pin in ("vcc", "vccd")}
        current[label] = supply["vcc"] + supply["vccd"]
        divider_current[label] = supply["vccd"]
        vce[label] = worst_vce(devices, point)[0]
        vcb[label] = worst_vcb(devices, steady)[0]
        oxide[label] = worst_oxide(devices, steady)[0]
        trough[label] = min(float(np.min(voltage(steady, c) - voltage(steady, e))) for _, c, b, e in core)

    for label, value in frequency.items():
        print(f"f_{label}_ghz = {value:.4f}")
    for label, value in power.items():
        print(f"pout_{label}_dbm = {value:.3f}")
    low, high = min(frequency.values()), max(frequency.values())
    print(f"cover_margin_ghz = {min(BAND_GHZ[0] - low, high - BAND_GHZ[1]):.4f}")
    print(f"pout_min_dbm = {worst(power, 'min')[1]:.3f}")
    print(f"idd_max_ma = {worst(current, 'max')[1]:.3f}")
    print(f"idd_div_ma = {worst(divider_current, 'max')[1]:.3f}")
    for label, value in divide.items():
        print(f"divide_error_{label}_ppm = {value:.1f}")
    if len(divide) == len(TUNES):
        print(f"divide_error_ppm = {worst(divide, 'max')[1]:.1f}")
        print(f"div_pout_min_dbm = {worst(divided_power, 'min')[1]:.3f}")
    print(f"vce_op_max_v = {worst(vce, 'max')[1]:.4f}")
    print(f"vcb_peak_max_v = {worst(vcb, 'max')[1]:.4f}")
    print(f"vox_max_v = {worst(oxide, 'max')[1]:.4f}")
    print(f"vce_trough_min_v = {worst(trough, 'min')[1]:.4f}")
    print(f"tank_common_ratio_max = {worst(common, 'max')[1]:.4f}")


if __name__ == "__main__":
    post("tune", main)
