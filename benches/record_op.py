"""Operating point of the macro at each tuning voltage, and how ngspice reached it."""

import os
import re
import sys

from benches.macro import run_folder
from weytone.measure import MeasureError
from weytone.stress import read_raw_point

TUNES = {"0": "0v0", "0.6": "0v6", "1.2": "1v2"}
LINES = ("vb1", "vb2", "vvar", "vbf", "vbc", "tail")

# supply into vcc, and each block's current out of its own ground
CURRENTS = {"idd_ma": ("i(vcc)", -1e3), "core_ma": ("i(vgnd_core)", 1e3),
            "buffer_ma": ("i(vgnd_buffer)", 1e3), "bias_ma": ("i(vgnd_bias)", 1e3)}

# ngspice's last resort is a transient operating point, which it takes without an error
METHODS = ("direct", "gmin", "source", "transient", "aborted")


def convergence(log, tune):
    """How the operating point at one tuning voltage was reached, from the deck's markers."""
    found = re.search(rf"^op_point {re.escape(tune)}\s*$(.*?)^op_done {re.escape(tune)}\s*$", log,
                      re.MULTILINE | re.DOTALL)
    if not found:
        return "aborted"
    text = found.group(1).lower()
    if "transient op" in text or "iteration limit" in text or "simulation(s) aborted" in text:
        return "transient"
    if "source stepping completed" in text:
        return "source"
    if "gmin stepping completed" in text:
        return "gmin"
    if "stepping failed" in text or "error" in text:
        return "aborted"
    return "direct"


def read_point(path):
    """Bias lines in volts and currents in mA of one operating point raw file."""
    values = read_raw_point(path)
    point = {}
    for line in LINES:
        name = f"v({line})" if f"v({line})" in values else line
        if name not in values:
            raise MeasureError(f"{path}: no {line}")
        point[line] = values[name]
    for figure, (name, scale) in CURRENTS.items():
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        point[figure] = values[name] * scale
    return point


def main():
    folder = run_folder()
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        print(f"record_op: {path}: no simulator log", file=sys.stderr)
        sys.exit(1)
    log = open(path, errors="replace").read()
    failed = 0
    for tune, label in TUNES.items():
        method = convergence(log, tune)
        print(f"method_{label} = {METHODS.index(method)}")
        if method in ("transient", "aborted"):
            failed += 1
            continue
        try:
            point = read_point(os.path.join(folder, f"op_{tune}"))
        except MeasureError as error:
            print(f"record_op: {error}", file=sys.stderr)
            failed += 1
            continue
        for name, value in point.items():
            print(f"{name}_{label} = {value:.5g}")
    if failed:
        print(f"record_op: {failed} operating points did not converge", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
