"""Chirp logic benches in Icarus: whole ramps through the VCO's curve, and the reset test.

on_model_curve runs the same ramps bench with a curve table written from a model curve of
the sign-off run, so that the committed table is judged on the curve that the model gives now.
"""

import os
import re
import subprocess

from benches.macro import post
from weytone import chirp_table
from weytone.chirp_table import CurveError
from weytone.measure import MeasureError

DESIGN = ["rtl/chirp.sv"]
INCLUDE = "rtl"
CURVE = "tests/cases/chirp_curve.mem"
CODES = "tests/cases/chirp_codes.mem"

# bench, its top module and the count it prints
BENCHES = [
    ("benches/chirp_tb.sv", "chirp_tb", "failures"),
    ("benches/chirp_reset_tb.sv", "chirp_reset_tb", "unknown_outputs"),
]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "chirp_rtl")
    os.makedirs(folder, exist_ok=True)
    return folder


def read_count(text, name):
    """The count a bench prints once as 'name = N'."""
    found = re.findall(rf"^{name} =(.*)$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"no '{name} =' line")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} '{name} =' lines, one expected")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise MeasureError(f"{name} is not a count: {value!r}")
    return int(value)


def check_log(text):
    """Fail on any error, warning or fatal message of the run (a short curve table, a time-out)."""
    trouble = re.search(r"^(ERROR|WARNING|FATAL|VVP error).*$", text, re.MULTILINE)
    if trouble:
        raise MeasureError(trouble.group(0))


def tool(command, log):
    """Run one tool with its output in log; its exit status and output."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]}: not found") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)
    return result.returncode, result.stdout


def simulate(folder, source, top, curve=CURVE, codes=CODES, include=INCLUDE):
    """Compile and run one bench; its output, after checking that the run ended cleanly.

    include is the folder of chirp_table.svh, and curve and codes are the bench's tables.
    """
    program = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}_compile.log")
    status, text = tool(["iverilog", "-g2012", "-I", include, "-s", top, "-o", program] + DESIGN + [source], log)
    if status != 0:
        first = text.strip().splitlines()[:1] or ["no output"]
        raise MeasureError(f"iverilog exited with {status} on {source}, see {log}: {first[0]}")

    log = os.path.join(folder, f"{top}.log")
    status, text = tool(["vvp", "-n", program, f"+curve={curve}", f"+codes={codes}"], log)
    check_log(text)
    if status != 0:
        raise MeasureError(f"vvp exited with {status} on {top}, see {log}")
    return text


def on_model_curve(folder, curve_csv, codes=CODES, include=INCLUDE):
    """Failures of the ramps bench, and its summary line, on the curve of curve_csv.

    The curve table is written from curve_csv into folder as the generator writes the
    committed one, and the bench runs the committed table (chirp_table.svh in include) and
    its code table, so its 1 MHz and 25% step rules judge the table on that curve.
    """
    try:
        curve = chirp_table.read_grid(curve_csv)
        text = chirp_table.curve_text(curve, chirp_table.source_line(curve_csv, "the curve judged"))
    except CurveError as error:
        raise MeasureError(f"chirp check: {error}") from None
    mem = os.path.join(folder, "chirp_curve.mem")
    chirp_table.write(mem, text)
    output = simulate(folder, "benches/chirp_tb.sv", "chirp_tb", curve=mem, codes=codes, include=include)
    summary = re.findall(r"^largest error .*$", output, re.MULTILINE)
    if len(summary) != 1:
        raise MeasureError(f"{len(summary)} 'largest error' lines from the chirp bench, one expected")
    return read_count(output, "failures"), summary[0]


def main():
    folder = run_folder()
    counts = [(name, read_count(simulate(folder, source, top), name)) for source, top, name in BENCHES]
    for name, count in counts:
        print(f"{name} = {count}")


if __name__ == "__main__":
    post("chirp_rtl", main)
