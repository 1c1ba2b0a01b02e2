"""Frequency, amplitude and start-up figures from ngspice wrdata records."""

import argparse
import math
import os
import re
import sys

import numpy as np

MIN_CYCLES = 20
POINTS_PER_CYCLE = 64
MAX_PERIOD_SPREAD = 0.05
FREQUENCY_CYCLES = 16


class MeasureError(Exception):
    pass


# Records

# a number as ngspice prints it; Python's float() also takes digit-group underscores,
# "infinity" and non-ASCII digits, which in a record can only be damage
NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|[-+]?(?:nan|inf)", re.IGNORECASE)


def number(text):
    """One number of a simulator record or log; nan and inf are read, for the caller to judge."""
    field = text.strip()
    if not NUMBER.fullmatch(field):
        raise MeasureError(f"not a number: {text!r}")
    return float(field)


def read_wrdata(path, names, min_rows=100, scale="time", max_step=None):
    """The scale and the named columns of a wrdata record, after checking it whole.

    max_step is the deck's largest time step: a longer step between two rows is a
    gap, which is damage to the record, never a measurement.
    """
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
    for line, row in enumerate(rows, start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {line} has {len(fields)} values, {len(header)} expected")
        try:
            values[line - 2] = [number(field) for field in fields]
        except MeasureError:
            raise MeasureError(f"{path}: line {line} is not numeric: {row.strip()!r}") from None
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        raise MeasureError(f"{path}: line {bad[0][0] + 2} holds a non-finite value")

    time = values[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        line = int(np.argmax(step <= 0)) + 3
        raise MeasureError(f"{path}: {scale} does not increase at line {line}")
    if max_step is not None:
        if not max_step > 0:
            raise MeasureError(f"largest step {max_step} is not positive")
        # ngspice may round a step a little above its limit, never by a tenth of a percent
        if np.any(step > max_step * (1 + 1e-3)):
            line = int(np.argmax(step > max_step * (1 + 1e-3))) + 3
            raise MeasureError(f"{path}: gap of {step[line - 3]:.4g} at line {line}, "
                               f"the deck's largest step is {max_step:.4g}")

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


def side_phasors(t, vp, vn, start=None, stop=None, min_cycles=MIN_CYCLES):
    """Fundamental phasors of two sides over the same whole cycles of their difference.

    The cycles are those of vp - vn, so both phasors share one time base, and their
    ratio gives the amplitude and phase balance of the pair.
    """
    t = np.asarray(t, dtype=float)
    vp, vn = np.asarray(vp, dtype=float), np.asarray(vn, dtype=float)
    if vp.shape != t.shape or vn.shape != t.shape:
        raise MeasureError("time and sides differ in shape")
    tw, difference = _signal(t, vp - vn, start, stop)
    crossings = _rising_crossings(tw, difference)
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} cycles in the window, at least {min_cycles} needed")
    period = (crossings[-1] - crossings[0]) / cycles
    return tuple(complex(np.mean(_phasors(t, side, crossings[0], cycles, period))) for side in (vp, vn))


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

def cycles(t, v, start=None, stop=None):
    """Mid time, frequency and fundamental swing of each whole cycle in a window.

    A cycle runs between two rising crossings, and its swing is the fundamental
    over that cycle alone, so a drift or a ring of the envelope or the frequency
    shows cycle by cycle.
    """
    t, v = _signal(t, v, start, stop)
    crossings = _rising_crossings(t, v)
    if len(crossings) < 2:
        raise MeasureError("no whole cycle in the window")
    periods = np.diff(crossings)
    swings = np.array([abs(_phasors(t, v, begin, 1, period)[0])
                       for begin, period in zip(crossings[:-1], periods)])
    return crossings[:-1] + periods / 2, 1 / periods, swings


def settled(t, v, window=1e-9, swing_tolerance=0.01, frequency_tolerance=5e-4):
    """Final swing and frequency of a record, with the frequency drift over its last window.

    Both count as final only when they have stopped moving: the mean swing over the
    last window is within swing_tolerance of the window before, and every cycle of
    the last window is within swing_tolerance of that swing and frequency_tolerance
    of the mean frequency. An envelope or a frequency that still drifts or rings fails.
    """
    t, v = _signal(t, v)
    end = t[-1]
    if end - 2 * window < t[0]:
        raise MeasureError(f"record is shorter than {2 * window * 1e9:g} ns")
    times, frequency, swing = cycles(t, v, end - 2 * window, end)
    last = times >= end - window
    if np.count_nonzero(last) < MIN_CYCLES or np.count_nonzero(~last) < MIN_CYCLES:
        raise MeasureError(f"fewer than {MIN_CYCLES} cycles in each of the last two windows")
    final, before = np.mean(swing[last]), np.mean(swing[~last])
    change = abs(final - before) / final
    if not change < swing_tolerance:
        raise MeasureError(
            f"swing has not settled, last {window * 1e9:g} ns differs from the "
            f"one before by {change:.2%} (limit {swing_tolerance:.2%})")
    spread = np.max(np.abs(swing[last] - final)) / final
    if not spread < swing_tolerance:
        raise MeasureError(
            f"swing moves by {spread:.2%} cycle by cycle over the last {window * 1e9:g} ns "
            f"(limit {swing_tolerance:.2%})")
    f_final = np.mean(frequency[last])
    drift = np.polyfit(times[last] - end, frequency[last], 1)[0] * window
    if not abs(drift) < frequency_tolerance * f_final:
        raise MeasureError(
            f"frequency drifts by {drift / 1e6:.1f} MHz over the last {window * 1e9:g} ns "
            f"(limit {frequency_tolerance:.3%}, {frequency_tolerance * f_final / 1e6:.0f} MHz)")
    # a single period carries the record's own jitter of a few hundredths of a percent,
    # so the cycles are judged as a running mean of FREQUENCY_CYCLES
    running = np.convolve(frequency[last], np.ones(FREQUENCY_CYCLES) / FREQUENCY_CYCLES, mode="valid")
    spread = np.max(np.abs(running - f_final)) / f_final
    if not spread < frequency_tolerance:
        raise MeasureError(
            f"frequency moves by {spread:.3%} cycle by cycle over the last {window * 1e9:g} ns "
            f"(running mean of {FREQUENCY_CYCLES} cycles, limit {frequency_tolerance:.3%}), "
            f"drift {drift / 1e6:.1f} MHz")
    return float(final), float(f_final), float(drift)


def settle_time(t, v, t_edge, window=1e-9, tolerance=0.01, level=0.9,
                frequency_tolerance=5e-4):
    """Time from t_edge to level of the settled swing; fails on a record that has not settled."""
    t, v = _signal(t, v)
    end = t[-1]
    if end - 2 * window < t_edge:
        raise MeasureError(
            f"record ends {(end - t_edge) * 1e9:.2f} ns after the edge, "
            f"{2 * window * 1e9:.2f} ns needed")
    final, frequency, _ = settled(t, v, window, tolerance, frequency_tolerance)
    times, swing = envelope(t, v, frequency)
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


def spectrum(t, v, start=None, stop=None):
    """Frequencies and one-sided amplitudes of a Hann-windowed record on an even grid."""
    t, v = _signal(t, v, start, stop)
    step = np.min(np.diff(t))
    count = int(np.ceil((t[-1] - t[0]) / step)) + 1
    grid = np.linspace(t[0], t[-1], count)
    samples = np.interp(grid, t, v)
    samples = samples - np.mean(samples)
    window = np.hanning(count)
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / np.sum(window)
    return np.fft.rfftfreq(count, grid[1] - grid[0]), amplitude


def one_tone(t, v, start=None, stop=None, lowest_hz=100e9, floor_hz=1e9, spur_dbc=-20.0):
    """Frequency of the one tone in a window, judged on its spectrum from floor_hz up.

    The strongest line must lie above lowest_hz, and every line that is not a harmonic
    of it must stay spur_dbc below it, so that a low mode whose harmonic dominates the
    output, or a second tone, fails.
    """
    frequency, amplitude = spectrum(t, v, start, stop)
    resolution = frequency[1]
    if resolution > 1.5 * floor_hz:
        raise MeasureError(f"window resolves {resolution / 1e9:.2g} GHz, too coarse for {floor_hz / 1e9:g} GHz")
    above = frequency >= min(floor_hz, resolution)
    if not np.any(amplitude[above] > 0):
        raise MeasureError("no signal in the window")
    k = np.flatnonzero(above)[np.argmax(amplitude[above])]
    main = frequency[k]
    if main < lowest_hz:
        raise MeasureError(f"strongest line at {main / 1e9:.1f} GHz, below {lowest_hz / 1e9:g} GHz")
    # a line is a harmonic of the main one when it lies within four bins of n times it
    harmonic = np.zeros(len(frequency), dtype=bool)
    for n in range(1, int(frequency[-1] / main) + 2):
        harmonic |= np.abs(frequency - n * main) <= 4 * resolution
    others = above & ~harmonic
    if np.any(others):
        worst = np.flatnonzero(others)[np.argmax(amplitude[others])]
        level = 20 * math.log10(max(amplitude[worst], 1e-300) / amplitude[k])
        if not level < spur_dbc:
            raise MeasureError(f"not one tone: a line at {frequency[worst] / 1e9:.1f} GHz is at "
                               f"{level:.1f} dBc of the one at {main / 1e9:.1f} GHz "
                               f"(limit {spur_dbc:g} dBc)")
    return float(main)


def growth(t, v, level=0.01, span=3.0, final_window=0.5e-9, after=None):
    """Frequency and growth rate of a noise-started oscillation as it passes level of its final swing.

    The window runs from level/span to level*span of the final swing, read from the
    envelope. Zero crossings of a growing sine stay evenly spaced, so the frequency is
    the slope of every crossing in the window; the rate is the slope of the log of the
    half-cycle peaks. A window that begins before after (s) fails, since the record is
    not yet at the state whose growth is asked for.
    """
    t, v = _signal(t, v)
    frequency, final = tone(t, v, start=t[-1] - final_window)
    times, swing = envelope(t, v, frequency)
    before = np.mean(swing[(times >= t[-1] - 2 * final_window) & (times < t[-1] - final_window)])
    if not abs(before - final) < 0.05 * final:
        raise MeasureError(f"swing still moves by {abs(before - final) / final:.0%} at the end, "
                           "so the record holds no final swing")
    first = np.flatnonzero(swing >= level * span * final)
    if first.size == 0:
        raise MeasureError(f"swing never reaches {level * span:.1%} of its final value")
    stop = times[first[0]]
    before = np.flatnonzero((swing < level / span * final) & (times < stop))
    if before.size == 0:
        raise MeasureError(f"swing starts above {level / span:.2%} of its final value")
    begin = times[before[-1]]
    if after is not None and begin < after:
        raise MeasureError(f"swing passes {level / span:.2%} of its final value at {begin * 1e9:.3f} ns, "
                           f"before {after * 1e9:g} ns")
    # the level before the oscillation grew, so the window's own mean shifts no crossing
    offset = np.median(v[t <= begin])
    t, v = _signal(t, v, begin, stop)
    x = v - offset
    k = np.flatnonzero(np.sign(x[:-1]) * np.sign(x[1:]) < 0)
    if len(k) < 5:
        raise MeasureError(f"{len(k)} half cycles between {level / span:.2%} and {level * span:.1%}, at least 5 needed")
    crossings = t[k] + (t[k + 1] - t[k]) * (-x[k]) / (x[k + 1] - x[k])
    half_period = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    peaks = np.array([np.max(np.abs(x[(t >= a) & (t < b)])) for a, b in zip(crossings[:-1], crossings[1:])])
    rate = np.polyfit((crossings[:-1] + crossings[1:]) / 2, np.log(peaks), 1)[0]
    return float(1 / (2 * half_period)), float(rate), float((begin + stop) / 2)


# Divider

def divide_error_ppm(t, clock, dividedp, dividedn, ratio=4, start=None, stop=None,
                     min_cycles=MIN_CYCLES):
    """Relative difference of f(clock) from ratio times f(dividedp - dividedn), in ppm.

    Both frequencies are counted over the same span, from the first to the last rising
    crossing of the divided output inside the window, so a frequency that still drifts
    moves both alike. The clock's cycles over that span are its crossing count with the
    ends interpolated. Each side of the divided output must carry the tone in antiphase,
    so a dead side fails rather than reading as a divider.
    """
    t = np.asarray(t, dtype=float)
    dividedp = np.asarray(dividedp, dtype=float)
    dividedn = np.asarray(dividedn, dtype=float)
    if not ratio > 0:
        raise MeasureError(f"ratio {ratio} is not positive")
    if dividedp.shape != t.shape or dividedn.shape != t.shape:
        raise MeasureError("time and divided sides differ in shape")
    tc, xc = _signal(t, clock, start, stop)
    td, xd = _signal(t, dividedp - dividedn, start, stop)
    clock_crossings = _rising_crossings(tc, xc)
    if len(clock_crossings) < 2:
        raise MeasureError("no whole clock cycle in the window")
    crossings = _rising_crossings(td, xd)
    crossings = crossings[(crossings >= clock_crossings[0]) & (crossings <= clock_crossings[-1])]
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise MeasureError(f"{max(cycles, 0)} divided cycles in the window, at least {min_cycles} needed")

    # a flat or common-mode side is no divider output
    period = (crossings[-1] - crossings[0]) / cycles
    sides = [np.mean(_phasors(t, side, crossings[0], cycles, period)) for side in (dividedp, dividedn)]
    if min(abs(side) for side in sides) < 0.25 * max(abs(side) for side in sides):
        raise MeasureError(f"divided sides differ in swing, {abs(sides[0]):.3g} and {abs(sides[1]):.3g} V")
    if abs(np.angle(-sides[1] / sides[0])) > np.pi / 4:
        raise MeasureError("divided sides are not in antiphase")

    clock_cycles = np.diff(np.interp(crossings[[0, -1]], clock_crossings, np.arange(len(clock_crossings))))[0]
    return float(abs(clock_cycles / (ratio * cycles) - 1) * 1e6)


# Power

def printed_figures(path):
    """Every 'name = number' line of a bench's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    return figures_in(open(path).read(), path)


def figures_in(text, source):
    """Every 'name = number' line of a bench's printed text, named source in errors."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            found[name] = number(value)
        except MeasureError:
            raise MeasureError(f"{source}: unreadable {name} = {value}") from None
    return found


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

def _loop_record(frequency_hz, loop):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != loop.shape or len(frequency_hz) < 2:
        raise MeasureError("loop record needs matching frequency and gain vectors")
    if not np.all(np.isfinite(loop)) or np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("loop record holds non-finite values or unsorted frequencies")
    return frequency_hz, loop


def zero_phase_crossings(frequency_hz, loop):
    """Frequency and gain in dB of every zero-phase crossing of a loop, lowest first.

    A crossing is where the imaginary part changes sign while the real part is
    positive, so a 180 degree crossing is never taken for one.
    """
    frequency_hz, loop = _loop_record(frequency_hz, loop)
    imaginary = loop.imag
    found = []
    for k in np.flatnonzero(np.sign(imaginary[:-1]) * np.sign(imaginary[1:]) <= 0):
        if imaginary[k] == imaginary[k + 1]:
            continue
        fraction = imaginary[k] / (imaginary[k] - imaginary[k + 1])
        crossing = loop[k] + fraction * (loop[k + 1] - loop[k])
        at = frequency_hz[k] + fraction * (frequency_hz[k + 1] - frequency_hz[k])
        if crossing.real > 0 and not (found and abs(found[-1][0] - at) < 1e-9 * at):
            found.append((float(at), 20 * math.log10(crossing.real)))
    return found


def zero_phase_gain(frequency_hz, loop, target_hz):
    """Gain in dB and frequency of the loop's zero-phase crossing nearest target_hz."""
    found = zero_phase_crossings(frequency_hz, loop)
    if not found:
        raise MeasureError("the loop never crosses zero phase")
    at, gain = min(found, key=lambda crossing: abs(crossing[0] - target_hz))
    return gain, at


def transconductance_return_ratio(transadmittance, response):
    """Return ratio of a transistor's transconductance, 1 at oscillation, from the closed circuit.

    transadmittance is the transistor's y21 - y12 (collector current from base-emitter
    voltage, less the reverse part), measured on a copy at the same operating point.
    response is the base-emitter voltage over a test current from collector to emitter,
    in parallel with the controlled source, in the closed circuit. The test current and
    the controlled current add, so the response is H0/(1 - g H0), where H0 is the
    response with the transconductance set to zero, and the return ratio g H0 is
    g H/(1 + g H).
    """
    g = np.asarray(transadmittance, dtype=complex)
    h = np.asarray(response, dtype=complex)
    if g.shape != h.shape:
        raise MeasureError("transadmittance and response differ in shape")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(h))):
        raise MeasureError("transadmittance or response holds non-finite values")
    difference = 1 + g * h
    if np.any(np.abs(difference) < 1e-12 * (1 + np.abs(g * h))):
        raise MeasureError("the circuit without the transconductance has a pole on the frequency axis")
    return g * h / difference


def natural_frequencies(frequency_hz, response, orders=(2, 4, 6, 8, 10), tolerance=1e-3):
    """Poles of a response measured along the frequency axis, as (frequency in Hz, growth in 1/s, peak).

    A rational function is fitted to the response by Sanathanan-Koerner iteration, of
    the lowest order in orders that meets the tolerance, and its poles with a positive
    frequency are returned, lowest frequency first, each with the height of its peak on
    the frequency axis (its residue over its distance from the axis), in the response's
    unit: a pole that the fit adds for its own sake has a small one. A pole with a positive growth rate
    is a mode that starts from noise: its frequency is that of the start-up, where a
    return ratio's zero-phase crossing may lie elsewhere when its magnitude slopes.
    """
    frequency_hz, response = _loop_record(frequency_hz, response)
    centre = np.sqrt(frequency_hz[0] * frequency_hz[-1])
    s = 1j * frequency_hz / centre
    misses = []
    for order in orders:
        if len(frequency_hz) < 4 * (order + 1):
            raise MeasureError(f"{len(frequency_hz)} points for a fit of order {order}")
        powers = np.vander(s, order + 1, increasing=True)
        weight = np.ones(len(s))
        for _ in range(30):
            a = np.hstack([powers, -response[:, None] * powers[:, 1:]]) / weight[:, None]
            b = response / weight
            x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
            numerator, denominator = x[:order + 1], np.concatenate(([1.0], x[order + 1:]))
            new = np.abs(powers @ denominator)
            if np.allclose(new, weight, rtol=1e-10):
                break
            weight = new
        fit = (powers @ numerator) / (powers @ denominator)
        error = np.max(np.abs(fit - response)) / np.max(np.abs(response))
        if error < tolerance:
            found = []
            for p in np.roots(denominator[::-1]):
                if p.imag <= 0:
                    continue
                # the pole's peak on the frequency axis: its residue over its distance
                residue = np.polyval(numerator[::-1], p) / np.polyval(np.polyder(denominator[::-1]), p)
                # s was scaled as j f / centre, so a pole p holds (growth/(2 pi) + j f)/centre
                found.append((float(p.imag * centre), float(2 * np.pi * p.real * centre),
                              float(abs(residue) / max(abs(p.real), 1e-12))))
            return sorted(found)
        misses.append(f"{error:.1e} at order {order}")
    raise MeasureError(f"no rational fit meets {tolerance:g}: {', '.join(misses)}")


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
