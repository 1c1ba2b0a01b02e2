"""The datasheet's plots, drawn from the model and tune benches of one sign-off run."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from weytone.measure import MeasureError, dbm, printed_figures  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
TUNES = {"0v0": 0.0, "0v6": 0.6, "1v2": 1.2}
CURVE = re.compile(r"^# curve ([\d.]+) V: ([\d.]+) GHz, vbe [\d.]+ V, base [\d.]+ V, output ([\d.]+) V,")


class PlotError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a bench's log."""
    try:
        return printed_figures(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None


def model_curve(path):
    """vtune, frequency (GHz) and output power (dBm) of the model's curve lines."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    rows = [CURVE.match(line) for line in open(path)]
    rows = [[float(value) for value in row.groups()] for row in rows if row]
    if len(rows) < 2:
        raise PlotError(f"{path}: no curve")
    tune, frequency, output = np.array(rows).T
    try:
        power = np.array([dbm(amplitude, 100.0) for amplitude in output])
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None
    return tune, frequency, power


def read_phase_noise(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    lines = open(path).read().splitlines()
    names = lines[0].split(",")
    values = np.array([[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != len(names):
        raise PlotError(f"{path}: garbled")
    return {name: values[:, k] for k, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a run (build/signoff/weytone/spec)")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    colours = dict(zip(CORNERS, ("black", "tab:red", "tab:blue", "tab:orange")))

    # tuning curves
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.axhspan(121, 123, color="0.9", label="121 to 123 GHz")
    for corner in CORNERS:
        tune, frequency, _ = model_curve(os.path.join(args.spec, "model", corner, "command.log"))
        measured = figures(os.path.join(args.spec, "tune", corner, "post.log"))
        axes.plot(tune, frequency, color=colours[corner], label=f"{corner}, model")
        axes.plot(list(TUNES.values()), [measured[f"f_{label}_ghz"] for label in TUNES], "o",
                  color=colours[corner], label=f"{corner}, transistors")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "tuning.png"), dpi=100)

    # output power
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        tune, _, power = model_curve(os.path.join(args.spec, "model", corner, "command.log"))
        measured = figures(os.path.join(args.spec, "tune", corner, "post.log"))
        axes.plot(tune, power, color=colours[corner], label=f"{corner}, model")
        axes.plot(list(TUNES.values()), [measured[f"pout_{label}_dbm"] for label in TUNES], "o",
                  color=colours[corner], label=f"{corner}, transistors")
    axes.axhline(-8, color="0.5", linestyle="--", label="limit, -8 dBm")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("differential output power (dBm)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "output_power.png"), dpi=100)

    # phase noise at typical
    table = read_phase_noise(os.path.join(args.spec, "model", "tt", "phase_noise.csv"))
    figure, axes = plt.subplots(figsize=(6, 4))
    offset = table["offset_hz"]
    axes.semilogx(offset, table["total_dbc"], color="black", linewidth=2, label="total")
    for name in table:
        if name.endswith("_dbc") and name != "total_dbc":
            axes.semilogx(offset, table[name], linewidth=1, label=name[:-4])
    axes.axhline(-78, color="0.5", linestyle="--", label="limit at 1 MHz")
    axes.set_xlabel("offset from 122 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz), estimate from .noise")
    axes.set_ylim(-130, -50)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "phase_noise.png"), dpi=100)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
