"""Figures of the tune bench: frequency, power, supply current and device stress."""

import os

import numpy as np

from benches.macro import check_log, macro_devices, post, read_record, run_folder
from weytone.measure import MeasureError, differential_power_dbm, tone, worst
from weytone.stress import hbts, read_ascii_raw, voltage, worst_oxide, worst_vcb, worst_vce

TUNES = {"0": "0v0", "0.6": "0v6", "1.2": "1v2"}
BAND_GHZ = (121.0, 123.0)
WINDOW = (1e-9, 2e-9)


def read_transient(path, devices):
    record = read_record(path)
    for _, *nets in hbts(devices):
        for net in nets:
            voltage(record, net)
    return record


def main():
    folder = run_folder()
    check_log(folder)
    devices = macro_devices(folder)
    frequency, power, current, vce, vcb, oxide, trough, common = {}, {}, {}, {}, {}, {}, {}, {}
    for tune, label in TUNES.items():
        point = read_ascii_raw(os.path.join(folder, f"op_{tune}"))
        record = read_transient(os.path.join(folder, f"tran_{tune}"), devices)
        t = record["time"]
        outp, outn = voltage(record, "outp"), voltage(record, "outn")
        window = (t >= WINDOW[0]) & (t <= WINDOW[1])
        tankp, tankn = voltage(record, "tankp")[window], voltage(record, "tankn")[window]
        common[label] = np.ptp(tankp + tankn) / 2 / np.ptp(tankp - tankn)
        if common[label] > 1:
            raise MeasureError(f"tank swings more in common mode than differentially at vtune {tune} V")
        frequency[label] = tone(t, outp - outn, *WINDOW)[0] / 1e9
        power[label] = differential_power_dbm(t, outp, outn, *WINDOW)
        supply = -record["vcc#branch"]
        current[label] = np.trapezoid(supply[window], t[window]) / (t[window][-1] - t[window][0]) * 1e3
        vce[label] = worst_vce(devices, point)[0]
        steady = {name: values[window] for name, values in record.items()}
        vcb[label] = worst_vcb(devices, steady)[0]
        oxide[label] = worst_oxide(devices, steady)[0]
        core = [d for d in hbts(devices) if ".xcore." in d[0]]
        trough[label] = min(float(np.min(voltage(steady, c) - voltage(steady, e))) for _, c, b, e in core)

    for label, value in frequency.items():
        print(f"f_{label}_ghz = {value:.4f}")
    low, high = min(frequency.values()), max(frequency.values())
    print(f"cover_margin_ghz = {min(BAND_GHZ[0] - low, high - BAND_GHZ[1]):.4f}")
    print(f"pout_min_dbm = {worst(power, 'min')[1]:.3f}")
    print(f"idd_max_ma = {worst(current, 'max')[1]:.3f}")
    print(f"vce_op_max_v = {worst(vce, 'max')[1]:.4f}")
    print(f"vcb_peak_max_v = {worst(vcb, 'max')[1]:.4f}")
    print(f"vox_max_v = {worst(oxide, 'max')[1]:.4f}")
    print(f"vce_trough_min_v = {worst(trough, 'min')[1]:.4f}")
    print(f"tank_common_ratio_max = {worst(common, 'max')[1]:.4f}")


if __name__ == "__main__":
    post("tune", main)
