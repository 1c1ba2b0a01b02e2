"""Figure of the start-up bench: time from the enable edge to 90% of the settled swing."""

import os

import numpy as np

from benches.macro import check_log, post, run_folder
from weytone.measure import MeasureError, read_wrdata, settle_time


def rising_edge(t, v, level):
    above = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if above.size != 1:
        raise MeasureError(f"enable crosses {level:.2f} V rising {above.size} times, once expected")
    k = above[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def main():
    folder = run_folder()
    check_log(folder)
    record = read_wrdata(os.path.join(folder, "startup.txt"), ["v(outp)", "v(outn)", "v(en)"])
    t, enable = record["time"], record["v(en)"]
    edge = rising_edge(t, enable, np.max(enable) / 2)
    t90 = settle_time(t, record["v(outp)"] - record["v(outn)"], edge)
    print(f"t90_ns = {t90 * 1e9:.4f}")


if __name__ == "__main__":
    post("startup", main)
