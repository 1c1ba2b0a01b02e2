"""Shared reading of whole-macro bench records: run folder, netlists, records."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

from weytone.measure import MeasureError, read_wrdata
from weytone.stress import flatten, read_subcircuits

# every transient deck runs with this maximum step, so a longer one is a gap
MAX_STEP = 0.1e-12

# deck nets on the ports of weytone_open, and of weytone_div_open, which adds the divider's outputs
TOP_NETS = ["vcc", "vccd", "0", "vtune", "iref", "en", "outp", "outn",
            "tankp", "tankn", "tankp", "tankn", "emitp", "emitn"]
DIVIDER_NETS = TOP_NETS[:8] + ["divp", "divn"] + TOP_NETS[8:]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    return folder


def check_log(folder, name="run.log"):
    """Fail on an operating point that fell back to a transient one, or a failed measure."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no simulator log")
    text = open(path, errors="replace").read()
    if re.search(r"transient op started", text, re.IGNORECASE):
        raise MeasureError("operating point fell back to a transient one")
    failed = re.findall(r"^\s*meas\S*\s.*failed!?$", text, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise MeasureError(f"measure failed: {failed[0].strip()}")
    if re.search(r"simulation\(s\) aborted|timestep too small", text, re.IGNORECASE):
        raise MeasureError("simulation aborted")


def macro_devices(folder, cells=None, top="weytone_open", nets=TOP_NETS):
    """Every kit device of the macro instance x1, from the netlists that were simulated."""
    cells = cells or os.path.join(folder, "cells.spice")
    subcircuits = read_subcircuits(cells, "netlist/weytone.spice")
    return flatten(subcircuits, top, "x1", nets)


# Decks of command benches

def corner_files():
    """The corner's model header and cell netlists that signoff gives a command bench."""
    paths = [os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"{path or 'SIGNOFF_HEADER or SIGNOFF_NETLIST'}: no such file")
    return paths


def run_deck(folder, name):
    """Run benches/NAME.sp in folder on one ngspice thread, after the corner's header and cells.

    The deck's includes of the project's own files are made absolute, and the run fails on
    a non-zero exit, an ngspice error or any sign that check_log knows.
    """
    root = os.getcwd()
    text = open(os.path.join(root, "benches", f"{name}.sp")).read()
    title, rest = text.split("\n", 1)
    rest = re.sub(r"^(\.include\s+)\.\./", rf"\g<1>{root}/", rest, flags=re.MULTILINE)
    header, netlist = corner_files()
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")

    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise MeasureError(f"{spiceinit}: no such file")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    log = f"{name}.log"
    with open(os.path.join(folder, log), "w") as handle:
        returncode = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    output = open(os.path.join(folder, log), errors="replace").read()
    if returncode != 0:
        raise MeasureError(f"ngspice exit {returncode} on {name}.sp, see {log}")
    if re.search(r"^\s*Error\b|error on line|no such vector|simulation interrupted", output,
                 re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice error on {name}.sp, see {log}")
    check_log(folder, log)
    return output


def read_record(path, max_step=None):
    """Every column of a wrdata record, under the names in its header; max_step as read_wrdata."""
    header = open(path).readline().split() if os.path.isfile(path) else []
    return read_wrdata(path, [name for name in header if name != "time"], max_step=max_step)


def window(record, start, stop):
    """The part of a record between two times."""
    keep = (record["time"] >= start) & (record["time"] <= stop)
    return {name: values[keep] for name, values in record.items()}


def mean_current_ma(record, branch):
    """Average current into a supply over a record, in mA, from its ngspice branch current."""
    time = record["time"]
    return float(-np.trapezoid(record[branch], time) / (time[-1] - time[0]) * 1e3)


def post(name, main):
    """Run a post script, and fail the run on a record that can't be measured."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # post script of decks that print their own figures: only the log is judged
    post("log", lambda: check_log(run_folder()))
