"""The chirp logic through OpenROAD-flow-scripts, timed at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "chirp"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
RESULTS = Path("results/ihp-sg13g2/chirp/base")
FLOW_FOLDERS = ("results", "logs", "reports", "objects", "timing")

SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
BOX = re.compile(r"^\s*bbox = \(.*\) on Layer \S+\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# Reports

def read_report(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from error


def worst_slack(path):
    """The lowest slack of an OpenSTA report_checks report, in its own unit."""
    slacks = []
    for text in SLACK.findall(read_report(path)):
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack '{text}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: slack {text}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{path}: no timed path")
    return min(slacks)


def route_violations(path):
    """The number of markers in a detailed router's DRC report, where an empty report is clean."""
    text = read_report(path)
    count = len(VIOLATION.findall(text))
    if count != len(BOX.findall(text)) or (text.strip() and not count):
        raise FlowError(f"{path}: unreadable DRC report")
    return count


# Flow

def run(command, log, cwd, environment):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FlowError(f"{command[0]}: {error}") from error
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} failed ({result.returncode}), see {log}\n"
                        + "\n".join(tail))


def flow_settings(make, work, environment, names):
    """Values of the flow's own variables, as its Makefile sets them."""
    try:
        result = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise FlowError(f"make: {error}") from error
    if result.returncode:
        raise FlowError(f"the flow's settings could not be read: {result.stderr.strip()[-500:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def main():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "chirp_flow").resolve()
    cores = os.environ.get("FLOW_CORES", "2")
    started = time.monotonic()

    # A leftover result would let make skip a step, so every run starts from the RTL.
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    timing = work / "timing"
    timing.mkdir()

    # Settings that a calling make passes down would override the flow's own,
    # so they are dropped. yosys-abc hangs where TMPDIR is long.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"NUM_CORES={cores}"]

    for step in STEPS:
        print(f"chirp flow: {step}", file=sys.stderr)
        run(make + [step], work / f"make_{step}.log", work, environment)

    final = work / RESULTS
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (final / name).is_file():
            raise FlowError(f"the flow left no {final / name}")

    # one corner's Liberty in each session
    settings = flow_settings(make, work, environment, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "CLOCK_ARRIVAL_TCL"])
    figures = {}
    for corner in CORNERS:
        print(f"chirp flow: timing at {corner}", file=sys.stderr)
        reports = timing / corner
        reports.mkdir()
        session = dict(environment,
                       CORNER_LIB_FILES=" ".join(settings[f"{corner.upper()}_LIB_FILES"]),
                       CLOCK_ARRIVAL_TCL=settings["CLOCK_ARRIVAL_TCL"][0],
                       CHIRP_SDC=str(FLOW / "constraint.sdc"),
                       FINAL_ODB=str(final / "6_final.odb"),
                       FINAL_SPEF=str(final / "6_final.spef"),
                       REPORT_DIR=str(reports))
        run(["openroad", "-no_init", "-no_splash", "-threads", cores, "-exit", FLOW / "timing.tcl"],
            reports / "timing.log", work, session)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(reports / "setup.rpt")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(reports / "hold.rpt")

    print("chirp flow: DRC of the final layout", file=sys.stderr)
    session = dict(environment, FINAL_ODB=str(final / "6_final.odb"), REPORT_DIR=str(timing))
    run(["openroad", "-no_init", "-no_splash", "-threads", cores, "-exit", FLOW / "drc.tcl"],
        timing / "drc.log", work, session)
    figures["route_violations"] = route_violations(timing / "drc.rpt")

    print(f"chirp flow: {time.monotonic() - started:.0f} s in {work}", file=sys.stderr)
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"chirp flow: {error}", file=sys.stderr)
        sys.exit(1)
