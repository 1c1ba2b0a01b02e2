"""Chirp predistortion table and the bench's curve table, from a frequency curve."""

import argparse
import hashlib
import os
import sys

import numpy as np

HEADER = "vtune_v,f_ghz"
VTUNE_STEP = 0.005
VTUNE_MAX = 1.2
CODES = 65536

F_START_GHZ = 121.0
F_STOP_GHZ = 123.0
STEPS = 512
SEGMENT_STEPS = 8
BREAKPOINTS = STEPS // SEGMENT_STEPS + 1

# bench table: every 15th code, so that the last entry falls on code 65535 exactly,
# as a signed 24-bit offset in kHz from the centre of the chirp
CURVE_EVERY = 15
CURVE_CENTRE_GHZ = 122.0
CURVE_BITS = 24

TABLE = "rtl/chirp_table.svh"
CURVE_MEM = "tests/cases/chirp_curve.mem"
CODES_MEM = "tests/cases/chirp_codes.mem"


class CurveError(Exception):
    pass


# Curve

def parse_curve(path):
    """vtune and frequency of a curve file, every row two finite numbers."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].strip().replace(" ", "") != HEADER:
        raise CurveError(f"{path}: first line is not {HEADER!r}")

    rows = [line for line in lines[1:] if line.strip()]
    values = np.empty((len(rows), 2))
    for number, row in enumerate(rows, start=2):
        fields = row.split(",")
        if len(fields) != 2:
            raise CurveError(f"{path}: line {number} has {len(fields)} fields, 2 expected")
        try:
            values[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric: {row.strip()!r}") from None
    if not np.all(np.isfinite(values)):
        raise CurveError(f"{path}: non-finite value")
    return values.T


def read_grid(path):
    """vtune and frequency of a curve on the 5 mV grid from 0 to 1.2 V, of any shape."""
    vtune, frequency = parse_curve(path)
    expected = round(VTUNE_MAX / VTUNE_STEP) + 1
    if len(vtune) != expected:
        raise CurveError(f"{path}: {len(vtune)} rows, {expected} expected (0 to {VTUNE_MAX} V)")
    if np.max(np.abs(vtune - np.arange(expected) * VTUNE_STEP)) > 1e-6:
        raise CurveError(f"{path}: vtune is not 0 to {VTUNE_MAX} V in {VTUNE_STEP} V steps")
    return vtune, frequency


def read_curve(path):
    """vtune and frequency of a curve for the table, after checking it whole."""
    vtune, frequency = read_grid(path)
    span = chirp_span(frequency)
    if span is None:
        raise CurveError(
            f"{path}: {frequency.min():.3f} to {frequency.max():.3f} GHz does not cover "
            f"{F_START_GHZ} to {F_STOP_GHZ} GHz on one rising stretch")
    first, last = span
    falling = np.flatnonzero(np.diff(frequency[first:last + 1]) <= 0)
    if falling.size:
        raise CurveError(f"{path}: frequency does not rise at line {first + int(falling[0]) + 3}")
    return vtune, frequency


def chirp_span(frequency):
    """First and last rows of the stretch from 121 to 123 GHz, or None.

    Only this stretch must rise, since the chirp never leaves it; the curve may
    flatten or fall beyond it (the varactor is fully depleted there).
    """
    above = np.flatnonzero(frequency >= F_STOP_GHZ)
    if above.size == 0:
        return None
    last = int(above[0])
    below = np.flatnonzero(frequency[:last + 1] <= F_START_GHZ)
    if below.size == 0:
        return None
    return int(below[-1]), last


def frequency_at(curve, code):
    """Frequency in GHz at DAC codes, straight between the curve's rows."""
    vtune, frequency = curve
    return np.interp(np.asarray(code, float) * VTUNE_MAX / (CODES - 1), vtune, frequency)


def code_at(curve, frequency_ghz):
    """DAC codes, not rounded, that give these frequencies."""
    vtune, frequency = curve
    first, last = chirp_span(frequency)
    stretch = slice(first, last + 1)
    return np.interp(frequency_ghz, frequency[stretch], vtune[stretch]) * (CODES - 1) / VTUNE_MAX


# Table

def chirp_codes(breakpoints):
    """Code at every step, exactly as rtl/chirp.sv interpolates."""
    breakpoints = np.asarray(breakpoints, dtype=np.int64)
    step = np.arange(STEPS + 1)
    segment = np.minimum(step // SEGMENT_STEPS, BREAKPOINTS - 2)
    offset = step - segment * SEGMENT_STEPS
    rise = breakpoints[segment + 1] - breakpoints[segment]
    return (SEGMENT_STEPS * breakpoints[segment] + SEGMENT_STEPS // 2 + rise * offset) // SEGMENT_STEPS


def ideal_ghz():
    return F_START_GHZ + np.arange(STEPS + 1) * (F_STOP_GHZ - F_START_GHZ) / STEPS


def errors_ghz(curve, breakpoints):
    return frequency_at(curve, chirp_codes(breakpoints)) - ideal_ghz()


def fit(curve):
    """Breakpoint codes whose interpolated chirp has the smallest largest frequency error.

    A least-squares fit in frequency, weighted by the curve's slope, gives the start;
    moving one breakpoint at a time by a few codes then lowers the largest error.
    """
    target = code_at(curve, ideal_ghz())
    step = np.arange(STEPS + 1)
    hat = np.maximum(0.0, 1.0 - np.abs(step[:, None] / SEGMENT_STEPS - np.arange(BREAKPOINTS)))
    slope = np.gradient(frequency_at(curve, target), target)
    weighted, _, _, _ = np.linalg.lstsq(hat * slope[:, None], target * slope, rcond=None)
    breakpoints = np.clip(np.round(weighted), 0, CODES - 1).astype(np.int64)

    def worst(points, index):
        low = max(index - 1, 0) * SEGMENT_STEPS
        high = min(index + 1, BREAKPOINTS - 1) * SEGMENT_STEPS
        return np.max(np.abs(errors_ghz(curve, points)[low:high + 1]))

    for _ in range(20):
        moved = False
        for index in range(BREAKPOINTS):
            best = worst(breakpoints, index)
            for shift in (-3, -2, -1, 1, 2, 3):
                trial = breakpoints.copy()
                trial[index] = np.clip(trial[index] + shift, 0, CODES - 1)
                error = worst(trial, index)
                if error < best - 1e-12:
                    best, breakpoints, moved = error, trial, True
        if not moved:
            break

    if np.any(np.diff(breakpoints) <= 0):
        raise CurveError("breakpoint codes do not rise")
    return breakpoints


# Files

def source_line(path, what):
    name = os.path.relpath(path)
    if name.startswith(".."):
        name = os.path.basename(path)
    with open(path, "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()[:12]
    return f"Generated by weytone/chirp_table.py from {name} (sha256 {digest}): {what}"


def table_text(breakpoints, source):
    lines = [f"// {source}", "", "function automatic logic [15:0] breakpoint(input int index);",
             "  case (index)"]
    for index, value in enumerate(breakpoints):
        lines.append(f"    {index}: breakpoint = 16'd{value};")
    lines += ["    default: breakpoint = 16'd0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def curve_text(curve, source):
    codes = np.arange(0, CODES, CURVE_EVERY)
    offset = np.round((frequency_at(curve, codes) - CURVE_CENTRE_GHZ) * 1e6).astype(np.int64)
    limit = 2 ** (CURVE_BITS - 1)
    if np.any(np.abs(offset) >= limit):
        raise CurveError(f"curve leaves {CURVE_CENTRE_GHZ} GHz +- {limit / 1e6:.3f} GHz")
    words = offset % (2 ** CURVE_BITS)
    return "\n".join([f"// {source}"] + [f"{word:06x}" for word in words]) + "\n"


def codes_text(breakpoints, source):
    """The code at every step, as rtl/chirp.sv must give it, for the testbench."""
    return "\n".join([f"// {source}"] + [f"{code:04x}" for code in chirp_codes(breakpoints)]) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(path + ".tmp", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", help="CSV with header vtune_v,f_ghz")
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--curve-mem", default=CURVE_MEM)
    parser.add_argument("--codes-mem", default=CODES_MEM)
    args = parser.parse_args(argv)

    try:
        curve = read_curve(args.curve)
        breakpoints = fit(curve)
        table = table_text(breakpoints, source_line(
            args.curve, f"{BREAKPOINTS} breakpoint codes, one every {SEGMENT_STEPS} steps"))
        mem = curve_text(curve, source_line(
            args.curve, f"kHz above {CURVE_CENTRE_GHZ} GHz at codes 0, {CURVE_EVERY}, {2 * CURVE_EVERY} ... {CODES - 1}"))
        codes = codes_text(breakpoints, source_line(args.curve, f"the code at each of steps 0 to {STEPS}"))
    except CurveError as error:
        print(f"chirp_table: {error}", file=sys.stderr)
        return 1
    write(args.table, table)
    write(args.curve_mem, mem)
    write(args.codes_mem, codes)

    errors = errors_ghz(curve, breakpoints) * 1e3
    steps = np.diff(frequency_at(curve, chirp_codes(breakpoints))) * 1e3
    print(f"largest error {np.max(np.abs(errors)):.3f} MHz, "
          f"steps {np.min(steps):.3f} to {np.max(steps):.3f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
