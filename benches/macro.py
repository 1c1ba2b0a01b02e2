"""Shared reading of whole-macro bench records: run folder, netlists, records."""

import os
import re
import sys

from weytone.measure import MeasureError, read_wrdata
from weytone.stress import flatten, read_subcircuits

# every transient deck runs with this maximum step, so a longer one is a gap
MAX_STEP = 0.1e-12

TOP_NETS = ["vcc", "0", "vtune", "iref", "en", "outp", "outn", "tankp", "tankn", "tankp", "tankn", "emitp", "emitn"]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    return folder


def check_log(folder):
    """Fail on an operating point that fell back to a transient one, or a failed measure."""
    path = os.path.join(folder, "run.log")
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


def macro_devices(folder):
    """Every kit device of the macro instance x1, from the netlists that were simulated."""
    cells = os.path.join(folder, "cells.spice")
    subcircuits = read_subcircuits(cells, "netlist/weytone.spice")
    return flatten(subcircuits, "weytone_open", "x1", TOP_NETS)


def read_record(path, max_step=None):
    """Every column of a wrdata record, under the names in its header; max_step as read_wrdata."""
    header = open(path).readline().split() if os.path.isfile(path) else []
    return read_wrdata(path, [name for name in header if name != "time"], max_step=max_step)


def window(record, start, stop):
    """The part of a record between two times."""
    keep = (record["time"] >= start) & (record["time"] <= stop)
    return {name: values[keep] for name, values in record.items()}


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
