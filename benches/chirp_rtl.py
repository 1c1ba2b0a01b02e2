"""Chirp logic benches in Icarus: whole ramps through the VCO's curve, and the reset test."""

import os
import re
import subprocess

from benches.macro import post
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


def simulate(folder, source, top):
    """Compile and run one bench; its output, after checking that the run ended cleanly."""
    program = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}_compile.log")
    status, text = tool(["iverilog", "-g2012", "-I", INCLUDE, "-s", top, "-o", program] + DESIGN + [source], log)
    if status != 0:
        first = text.strip().splitlines()[:1] or ["no output"]
        raise MeasureError(f"iverilog exited with {status} on {source}, see {log}: {first[0]}")

    log = os.path.join(folder, f"{top}.log")
    status, text = tool(["vvp", "-n", program, f"+curve={CURVE}", f"+codes={CODES}"], log)
    check_log(text)
    if status != 0:
        raise MeasureError(f"vvp exited with {status} on {top}, see {log}")
    return text


def main():
    folder = run_folder()
    counts = [(name, read_count(simulate(folder, source, top), name)) for source, top, name in BENCHES]
    for name, count in counts:
        print(f"{name} = {count}")


if __name__ == "__main__":
    post("chirp_rtl", main)
