"""Where the prescaler alone divides by four, from the records of benches/prescaler_sweep.sp."""

import csv
import glob
import os
import re

import numpy as np

from benches.macro import check_log, mean_current_ma, post, read_record, run_folder, window
from weytone.measure import MeasureError, differential_power_dbm, divide_error_ppm

WINDOW = (0.9e-9, 2.0e-9)
MAX_STEP = 0.2e-12
LIMIT_PPM = 250.0
# peak a side across the loads, and its differential power
LEVELS_DBM = {"0.0889": -8.0, "0.421": 5.5}
FREQUENCIES = 13
COLUMNS = ["dbm", "f_ghz", "divides", "error_ppm", "pout_dbm", "idd_ma", "note"]


def point_name(path):
    """(level, frequency in Hz) from a record name such as point_0.0889_90e9."""
    found = re.fullmatch(r"point_([0-9.]+)_([0-9.]+e[0-9]+)", os.path.basename(path))
    if not found or found.group(1) not in LEVELS_DBM:
        raise MeasureError(f"{path}: not a sweep record")
    return found.group(1), float(found.group(2))


def measure_point(path):
    """One row: whether the point divides, its error, output power and vccd current."""
    level, frequency = point_name(path)
    record = read_record(path, MAX_STEP)
    steady = window(record, *WINDOW)
    t = record["time"]
    row = {"dbm": LEVELS_DBM[level], "f_ghz": frequency / 1e9, "idd_ma": round(mean_current_ma(steady, "i(vccd)"), 3),
           "error_ppm": "", "pout_dbm": "", "note": ""}
    try:
        error = divide_error_ppm(t, record["v(inp)"] - record["v(inn)"], record["v(divp)"], record["v(divn)"], 4,
                                 *WINDOW)
    except MeasureError as failure:
        row.update(divides="no", note=str(failure))
        return row
    row["error_ppm"] = round(error, 1)
    row["divides"] = "yes" if error <= LIMIT_PPM else "no"
    try:
        row["pout_dbm"] = round(differential_power_dbm(t, record["v(divp)"], record["v(divn)"], *WINDOW), 2)
    except MeasureError as failure:
        row["note"] = str(failure)
    return row


def divided_span(rows, dbm):
    """Lowest and highest frequency that divides at one level, or None."""
    found = [row["f_ghz"] for row in rows if row["dbm"] == dbm and row["divides"] == "yes"]
    return (min(found), max(found)) if found else None


def main():
    folder = run_folder()
    check_log(folder)
    paths = sorted(glob.glob(os.path.join(folder, "point_*")))
    if len(paths) != len(LEVELS_DBM) * FREQUENCIES:
        raise MeasureError(f"{len(paths)} sweep records, {len(LEVELS_DBM) * FREQUENCIES} expected")
    rows = sorted((measure_point(path) for path in paths), key=lambda row: (row["dbm"], row["f_ghz"]))
    with open(os.path.join(folder, "sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)

    # without input the first stage must not run on its own
    quiet = window(read_record(os.path.join(folder, "quiet"), MAX_STEP), *WINDOW)
    print(f"quiet_half_mv = {np.ptp(quiet['v(x1.halfp)'] - quiet['v(x1.halfn)']) * 1e3:.3f}")
    print(f"quiet_div_mv = {np.ptp(quiet['v(divp)'] - quiet['v(divn)']) * 1e3:.3f}")
    for dbm in LEVELS_DBM.values():
        label = f"{'m' if dbm < 0 else 'p'}{abs(dbm):g}".replace(".", "v")
        divided = sum(row["divides"] == "yes" for row in rows if row["dbm"] == dbm)
        print(f"points_divided_{label} = {divided}")
        span = divided_span(rows, dbm)
        if span:
            print(f"low_{label}_ghz = {span[0]:g}")
            print(f"high_{label}_ghz = {span[1]:g}")


if __name__ == "__main__":
    post("prescaler_sweep", main)
