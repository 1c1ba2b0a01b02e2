"""Frequency, amplitude and start-up figures from ngspice wrdata records."""

import argparse
import math
import os
import sys

import numpy as np

MIN_CYCLES = 20
POINTS_PER_CYCLE = 64
MAX_PERIOD_SPREAD = 0.05


class MeasureError(Exception):
    pass


# Records

def read_wrdata(path, names, min_rows=100, scale="time"):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    if isinstance(names, str):
        names = [names]
    with open(path) as handle:
        text = handle.read()

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty record")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is {header[0]!r}, not {scale}")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(header)})")
        columns[name] = header.index(name.lower())

    # ngspice ends every row with a newline, so a missing one marks a cut file
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, last row has no line end")
    rows = lines[1:]
    while rows and not rows[-1].strip():
        rows.pop()
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    values = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, {len(header)} expected")
        try:
            values[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {row.strip()!r}") from None
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0][0] + 2} holds a non-finite value")

    time = values[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        number = int(np.argmax(step <= 0)) + 3
        raise MeasureError(f"{path}: {scale} does not increase at line {number}")

    record = {scale: time}
    record.update({name: values[:, index] for name, index in columns.items()})
    return record


def _signal(t, v, start=None, stop=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape}, {v.shape})")
    keep = np.ones(t.shape, dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"window {start} to {stop} s holds no samples")
    return t[keep], v[keep]


# Tone

def _rising_crossings(t, v):
    dc = np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (t[-1] - t[0])
    x = v - dc
    hysteresis = 0.5 * np.sqrt(np.mean(x ** 2))

    # Count a rising zero crossing only after the signal has gone below the
    # hysteresis band, so that harmonics or noise near zero add no crossings.
    index = np.arange(len(x))
    last_low = np.maximum.accumulate(np.where(x < -hysteresis, index, -1))
    candidates = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    armed = last_low[candidates]
    first = np.concatenate(([True], armed[1:] != armed[:-1]))
    i = candidates[first & (armed >= 0)]
    return t[i] + (t[i + 1] - t[i]) * (-x[i]) / (x[i + 1] - x[i])


def _phasors(t, v, begin, cycles, period):
    phase = np.arange(cycles * POINTS_PER_CYCLE) / POINTS_PER_CYCLE
    samples = np.interp(begin + phase * period, t, v).reshape(cycles, POINTS_PER_CYCLE)
    kernel = np.exp(-2j * np.pi * np.arange(POINTS_PER_CYCLE) / POINTS_PER_CYCLE)
    return 2 * (samples @ kernel) / POINTS_PER_CYCLE


def tone(t, v, start=None, stop=None, min_cycles=MIN_CYCLES):
    t, v = _signal(t, v, start, stop)
    crossings = _rising_crossings(t, v)
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} cycles in the window, at least {min_cycles} needed")

    periods = np.diff(crossings)
    spread = np.std(periods) / np.mean(periods)
    if spread > MAX_PERIOD_SPREAD:
        raise MeasureError(f"no steady tone, period spread {spread:.1%}")
    if np.max(np.diff(t)) > np.mean(periods) / 10:
        raise MeasureError("fewer than 10 samples per cycle")

    slope = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]

    # The crossings span a whole number of periods, so the mean phasor over
    # them rejects the offset and every harmonic.
    period = (crossings[-1] - crossings[0]) / cycles
    amplitude = np.abs(np.mean(_phasors(t, v, crossings[0], cycles, period)))
    return float(1 / slope), float(amplitude)


def envelope(t, v, frequency_hz):
    t, v = _signal(t, v)
    if not frequency_hz > 0:
        raise MeasureError(f"frequency {frequency_hz} Hz is not positive")
    period = 1 / frequency_hz
    cycles = int((t[-1] - t[0]) / period)
    if cycles < 1:
        raise MeasureError("record is shorter than one cycle")
    times = t[0] + (np.arange(cycles) + 0.5) * period
    return times, np.abs(_phasors(t, v, t[0], cycles, period))


# Start-up

def settle_time(t, v, t_edge, window=1e-9, tolerance=0.01, level=0.9):
    t, v = _signal(t, v)
    end = t[-1]
    if end - 2 * window < t_edge:
        raise MeasureError(
            f"record ends {(end - t_edge) * 1e9:.2f} ns after the edge, "
            f"{2 * window * 1e9:.2f} ns needed")

    frequency, _ = tone(t, v, start=end - window)
    times, swing = envelope(t, v, frequency)
    final = np.mean(swing[times >= end - window])
    before = np.mean(swing[(times >= end - 2 * window) & (times < end - window)])
    change = abs(final - before) / final
    if not change < tolerance:
        raise MeasureError(
            f"swing has not settled, last {window * 1e9:g} ns differs from the "
            f"one before by {change:.1%} (limit {tolerance:.1%})")

    times, swing = times[times >= t_edge], swing[times >= t_edge]
    target = level * final
    below = np.flatnonzero(swing < target)
    if below.size == 0:
        return float(times[0] - t_edge)
    k = below[-1]
    if k == len(swing) - 1:
        raise MeasureError(f"swing ends below {level:.0%} of its final value")
    fraction = (target - swing[k]) / (swing[k + 1] - swing[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t_edge)


# Power

def dbm(amplitude_v, load_ohm):
    if not (math.isfinite(amplitude_v) and amplitude_v > 0):
        raise MeasureError(f"amplitude {amplitude_v} V has no power in dBm")
    if not load_ohm > 0:
        raise MeasureError(f"load {load_ohm} ohm is not positive")
    return 10 * math.log10(amplitude_v ** 2 / (2 * load_ohm) / 1e-3)


def differential_power_dbm(t, vp, vn, start=None, stop=None):
    _, amplitude = tone(t, np.asarray(vp) - np.asarray(vn), start, stop)
    return dbm(amplitude, 100.0)


def band_power_dbm(t, vp, vn, low_hz, high_hz, start=None, stop=None):
    """Power of vp - vn across 100 ohm within a band, from a Hann-windowed spectrum.

    A disabled output holds only noise and leakage, so its figure is this band
    power against the bench's own noise floor, never a tone.
    """
    t, v = _signal(t, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float), start, stop)
    step = np.min(np.diff(t))
    if not high_hz > low_hz > 0:
        raise MeasureError(f"band {low_hz} to {high_hz} Hz is empty")
    if high_hz > 0.25 / step:
        raise MeasureError(f"band reaches {high_hz / 1e9:g} GHz, samples allow {0.25 / step / 1e9:g}")
    count = int(np.ceil((t[-1] - t[0]) / step)) + 1
    grid = np.linspace(t[0], t[-1], count)
    if (t[-1] - t[0]) * low_hz < 20:
        raise MeasureError("window holds fewer than 20 cycles of the band's low edge")
    samples = np.interp(grid, t, v)
    samples = samples - np.mean(samples)
    window = np.hanning(count)
    spectrum = np.fft.rfft(samples * window)
    frequency = np.fft.rfftfreq(count, grid[1] - grid[0])

    # one-sided mean square, corrected for the window's energy
    mean_square = 2 * np.abs(spectrum) ** 2 / (np.sum(window ** 2) * count)
    in_band = (frequency >= low_hz) & (frequency <= high_hz)
    power = np.sum(mean_square[in_band]) / 100.0
    if not (np.isfinite(power) and power > 0):
        raise MeasureError("no power in the band, the record holds no noise floor")
    return 10 * math.log10(power / 1e-3)


# Loop gain

def zero_phase_gain(frequency_hz, loop, target_hz):
    """Gain in dB and frequency of the loop's zero-phase crossing nearest target_hz.

    A crossing is where the imaginary part changes sign while the real part is
    positive, so a 180 degree crossing is never taken for one.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != loop.shape or len(frequency_hz) < 2:
        raise MeasureError("loop record needs matching frequency and gain vectors")
    if not np.all(np.isfinite(loop)) or np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("loop record holds non-finite values or unsorted frequencies")
    imaginary = loop.imag
    found = []
    for k in np.flatnonzero(np.sign(imaginary[:-1]) * np.sign(imaginary[1:]) <= 0):
        if imaginary[k] == imaginary[k + 1]:
            continue
        fraction = imaginary[k] / (imaginary[k] - imaginary[k + 1])
        crossing = loop[k] + fraction * (loop[k + 1] - loop[k])
        if crossing.real > 0:
            at = frequency_hz[k] + fraction * (frequency_hz[k + 1] - frequency_hz[k])
            found.append((abs(at - target_hz), at, 20 * math.log10(crossing.real)))
    if not found:
        raise MeasureError("the loop never crosses zero phase")
    _, at, gain = min(found)
    return gain, at


def return_ratio(z11, z21, z12, z22, z_resonator):
    """Return ratio of a transistor's base-emitter transadmittance, 1 at oscillation.

    The z-parameters describe the transistor with its emitter network as a two-port
    between base and emitter, and z_resonator is the impedance on the base. Their
    y-parameters split into a base-emitter branch, a base branch to ground (mostly the
    collector-base capacitance), the emitter network and the transadmittance, and the
    return ratio is that of the transadmittance in this circuit.
    """
    z11, z21, z12, z22, z_resonator = (np.asarray(z, dtype=complex)
                                       for z in (z11, z21, z12, z22, z_resonator))
    determinant = z11 * z22 - z12 * z21
    if np.any(determinant == 0) or np.any(z_resonator == 0):
        raise MeasureError("singular two-port or shorted resonator")
    y11, y12, y21, y22 = z22 / determinant, -z12 / determinant, -z21 / determinant, z11 / determinant
    base_emitter = -y12
    base = y11 + y12
    emitter = y22 + y21
    transadmittance = y12 - y21
    resonator = 1 / z_resonator
    return -transadmittance * (base + resonator) / (
        (base_emitter + emitter) * (base_emitter + base + resonator) - base_emitter ** 2)


# Corners and seeds

def worst(values, kind):
    pairs = list(values.items() if hasattr(values, "items") else values)
    if not pairs:
        raise MeasureError("no figures to pick the worst from")
    for name, value in pairs:
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    if kind == "min":
        return min(pairs, key=lambda pair: pair[1])
    if kind == "max":
        return max(pairs, key=lambda pair: pair[1])
    raise ValueError(f"kind must be 'min' or 'max', not {kind!r}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m weytone.measure")
    parser.add_argument("record", help="wrdata file with time, v(outp) and v(outn)")
    parser.add_argument("--start", type=float, help="window start (s)")
    parser.add_argument("--edge", type=float, help="enable edge 50%% time (s), adds t90_ns")
    args = parser.parse_args(argv)

    try:
        record = read_wrdata(args.record, ["v(outp)", "v(outn)"])
        t, vp, vn = record["time"], record["v(outp)"], record["v(outn)"]
        frequency, _ = tone(t, vp - vn, start=args.start)
        print(f"f_ghz = {frequency / 1e9:.4f}")
        print(f"pout_dbm = {differential_power_dbm(t, vp, vn, start=args.start):.3f}")
        if args.edge is not None:
            print(f"t90_ns = {settle_time(t, vp - vn, args.edge) * 1e9:.4f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
