import math
import os

import numpy as np
import pytest

from weytone import measure
from weytone.measure import (
    MeasureError, dbm, differential_power_dbm, divide_error_ppm, envelope, growth, one_tone,
    read_wrdata, settle_time, settled, side_phasors, tone, worst)

FREQUENCY = 121.7e9
AMPLITUDE = 0.3
TAU = 1.45e-9
EDGE = 0.2e-9


def time_grid(stop, seed=1):
    # ngspice steps are uneven and never above 0.1 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.02e-12, 0.1e-12, int(stop / 0.02e-12) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def distorted_sine(t, amplitude=AMPLITUDE, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    return (0.12 + amplitude * np.sin(omega * t + 0.4)
            + 0.2 * amplitude * np.sin(2 * omega * t + 1.1)
            + 0.05 * amplitude * np.sin(3 * omega * t))


def outputs(t, differential):
    common = 2.1 + 0.02 * np.sin(2 * np.pi * 2 * FREQUENCY * t)
    return common + differential / 2, common - differential / 2


def startup(stop, seed=2):
    t = time_grid(stop, seed)
    swing = AMPLITUDE * np.where(t > EDGE, 1 - np.exp(-(t - EDGE) / TAU), 0.0)
    noise = 1e-4 * np.random.default_rng(seed).standard_normal(len(t))
    return t, swing * np.sin(2 * np.pi * FREQUENCY * t) + noise


def write_wrdata(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value:.8e} " for value in row) + "\n")


@pytest.fixture
def record(tmp_path):
    t = time_grid(0.2e-9)
    vp, vn = outputs(t, distorted_sine(t))
    path = tmp_path / "out.txt"
    write_wrdata(path, t, {"v(outp)": vp, "v(outn)": vn})
    return path


# Tone

def test_tone_ignores_harmonics_and_offset():
    t = time_grid(2e-9)
    frequency, amplitude = tone(t, distorted_sine(t))
    assert abs(frequency - FREQUENCY) < 10e6
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_tone_of_one_output():
    t = time_grid(2e-9)
    vp, _ = outputs(t, distorted_sine(t))
    frequency, amplitude = tone(t, vp)
    assert abs(frequency - FREQUENCY) < 10e6
    assert amplitude == pytest.approx(AMPLITUDE / 2, rel=0.01)


def test_tone_with_noise_near_crossings():
    t = time_grid(2e-9)
    noise = 0.01 * np.random.default_rng(4).standard_normal(len(t))
    frequency, amplitude = tone(t, distorted_sine(t) + noise)
    assert abs(frequency - FREQUENCY) < 10e6
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_tone_uses_only_its_window():
    t = time_grid(2e-9)
    v = np.where(t < 1e-9, distorted_sine(t, 0.1, 118e9), distorted_sine(t))
    frequency, amplitude = tone(t, v, start=1.05e-9, stop=2e-9)
    assert abs(frequency - FREQUENCY) < 10e6
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_swapped_polarity_keeps_frequency_and_power():
    t = time_grid(2e-9)
    vp, vn = outputs(t, distorted_sine(t))
    expected = 10 * math.log10(AMPLITUDE ** 2 / 200 / 1e-3)
    straight = differential_power_dbm(t, vp, vn)
    swapped = differential_power_dbm(t, vn, vp)
    assert straight == pytest.approx(expected, abs=0.05)
    assert swapped == pytest.approx(straight, abs=0.01)
    assert tone(t, vn - vp)[0] == pytest.approx(tone(t, vp - vn)[0], abs=1e6)


def test_too_few_cycles_fails():
    t = time_grid(15 / FREQUENCY)
    with pytest.raises(MeasureError, match="cycles"):
        tone(t, distorted_sine(t))


def test_noise_is_no_tone():
    t = time_grid(1e-9)
    noise = np.random.default_rng(3).standard_normal(len(t))
    with pytest.raises(MeasureError, match="steady tone"):
        tone(t, noise)


def test_envelope_follows_each_cycle():
    t = time_grid(1e-9)
    amplitude = np.where(t < 0.5e-9, 0.1, AMPLITUDE)
    times, swing = envelope(t, distorted_sine(t, amplitude), FREQUENCY)
    assert swing[times < 0.48e-9] == pytest.approx(0.1, rel=0.01)
    assert swing[times > 0.52e-9] == pytest.approx(AMPLITUDE, rel=0.01)


# Start-up (a 1.45 ns settling has a true t90 of 3.34 ns)

@pytest.mark.parametrize("stop", [12e-9, 10e-9])
def test_settle_time_of_slow_startup(stop):
    t, v = startup(stop)
    assert settle_time(t, v, EDGE) == pytest.approx(TAU * math.log(10), abs=0.1e-9)


def test_settle_time_fails_on_short_record():
    t, v = startup(5e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, v, EDGE)


# Settled swing and frequency, cycle by cycle over the last nanosecond

def steady(t, swing=AMPLITUDE, frequency=FREQUENCY):
    # frequency may vary: the phase is its integral
    if np.ndim(frequency):
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(np.diff(t) * (frequency[1:] + frequency[:-1]) / 2)))
    else:
        phase = 2 * np.pi * frequency * t
    return swing * np.sin(phase + 0.4) + 0.1 * swing * np.sin(2 * phase + 1.1)


def test_settled_record_gives_its_swing_and_frequency():
    t = time_grid(3e-9)
    swing, frequency, drift = settled(t, steady(t))
    assert swing == pytest.approx(AMPLITUDE, rel=1e-3)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert abs(drift) < 1e6


def test_drifting_envelope_fails():
    # 1.5% a nanosecond: the last two nanoseconds differ by 1.5%
    t = time_grid(3e-9)
    swing = AMPLITUDE * (1 + 0.015e9 * np.maximum(t - 1e-9, 0))
    with pytest.raises(MeasureError, match="swing has not settled.*by 1.4"):
        settled(t, steady(t, swing))


def test_late_step_of_the_envelope_fails():
    # a 1.5% step 0.2 ns before the end moves the means by 0.3% only
    t = time_grid(3e-9)
    swing = AMPLITUDE * np.where(t > 2.8e-9, 1.015, 1.0)
    with pytest.raises(MeasureError, match="swing moves"):
        settled(t, steady(t, swing))


def test_ringing_envelope_fails():
    # a 2% ring at 3 GHz leaves the nanosecond means equal
    t = time_grid(3e-9)
    swing = AMPLITUDE * (1 + 0.02 * np.sin(2 * np.pi * 3e9 * t))
    with pytest.raises(MeasureError, match="swing moves"):
        settled(t, steady(t, swing))


def test_drifting_frequency_fails_with_its_drift():
    # 200 MHz per ns, 0.16% of the frequency
    t = time_grid(3e-9)
    frequency = FREQUENCY + 0.2e18 * t
    with pytest.raises(MeasureError, match="frequency drifts by 200"):
        settled(t, steady(t, frequency=frequency))


def test_ringing_frequency_fails():
    # 0.1% at 1.5 GHz leaves no drift over the last nanosecond
    t = time_grid(3e-9)
    frequency = FREQUENCY * (1 + 0.001 * np.cos(2 * np.pi * 1.5e9 * (t - 2e-9)))
    with pytest.raises(MeasureError, match="frequency moves"):
        settled(t, steady(t, frequency=frequency))


def test_cycle_jitter_of_the_record_is_no_drift():
    # each period off by 0.04% at random, as a noisy ngspice record
    t = time_grid(3e-9)
    rng = np.random.default_rng(8)
    edges = np.cumsum(rng.normal(1, 0.0004, 400) / FREQUENCY)
    frequency = np.interp(t, edges, 1 / np.diff(edges, prepend=0))
    _, measured, _ = settled(t, steady(t, frequency=frequency))
    assert measured == pytest.approx(FREQUENCY, rel=2e-4)


def test_slow_frequency_drift_is_settled_and_measured():
    # 20 MHz per ns stays within 0.05%, and the drift reads 20 MHz
    t = time_grid(3e-9)
    _, frequency, drift = settled(t, steady(t, frequency=FREQUENCY + 0.02e18 * t))
    assert frequency == pytest.approx(FREQUENCY + 0.02e18 * 2.5e-9, rel=2e-5)
    assert drift == pytest.approx(20e6, rel=0.05)


# One tone above 100 GHz, from 1 GHz up

def test_one_tone_of_a_distorted_sine():
    t = time_grid(1e-9)
    assert one_tone(t, distorted_sine(t)) == pytest.approx(FREQUENCY, abs=1e9)


def test_low_mode_with_a_dominant_harmonic_fails():
    # a 40.6 GHz mode whose third harmonic, at 121.7 GHz, is the larger line
    t = time_grid(1e-9)
    low = 0.1 * np.sin(2 * np.pi * FREQUENCY / 3 * t) + 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasureError, match="not one tone: a line at 4[01]"):
        one_tone(t, low)


def test_low_mode_above_its_harmonic_fails():
    t = time_grid(1e-9)
    low = 0.3 * np.sin(2 * np.pi * 45e9 * t) + 0.1 * np.sin(2 * np.pi * 135e9 * t)
    with pytest.raises(MeasureError, match="strongest line at 45"):
        one_tone(t, low)


def test_second_tone_fails():
    t = time_grid(1e-9)
    with pytest.raises(MeasureError, match="not one tone"):
        one_tone(t, distorted_sine(t) + 0.05 * np.sin(2 * np.pi * 150e9 * t))


# Growth of a noise-started oscillation

def test_growth_of_a_noise_started_sine():
    # grows at 60 per ns from 1e-5 of its final swing, then saturates
    t = time_grid(1.5e-9)
    rate, final = 60e9, 0.4
    envelope_ = final / np.sqrt(1 + np.exp(-2 * rate * (t - 0.4e-9)))
    noise = 1e-7 * np.random.default_rng(7).standard_normal(len(t))
    v = envelope_ * np.sin(2 * np.pi * 120.3e9 * t + 0.3) + noise
    frequency, measured, at = growth(t, v)
    assert frequency == pytest.approx(120.3e9, abs=0.1e9)
    assert measured == pytest.approx(rate, rel=0.05)
    # the envelope passes 1% at ln(100)/rate before 0.4 ns
    assert at == pytest.approx(0.4e-9 - math.log(100) / rate, abs=20e-12)


# Side balance of a pair

@pytest.mark.parametrize("ratio, skew", [(1.1, 3.0), (1 / 1.1, -3.0)])
def test_side_phasors_give_amplitude_and_phase_balance(ratio, skew):
    t = time_grid(0.5e-9)
    omega = 2 * np.pi * FREQUENCY
    vp = 2.0 + 0.2 * ratio * np.sin(omega * t) + 0.02 * np.sin(2 * omega * t)
    vn = 2.0 + 0.2 * np.sin(omega * t + math.pi + math.radians(skew))
    p, n = side_phasors(t, vp, vn)
    assert abs(p) / abs(n) == pytest.approx(ratio, rel=1e-3)
    expected = math.degrees(np.angle(np.exp(-1j * math.radians(180 + skew))))
    assert math.degrees(np.angle(p / n)) == pytest.approx(expected, abs=0.05)


# Power

def test_dbm():
    assert dbm(0.178, 100) == pytest.approx(-8.0, abs=0.01)
    assert dbm(1.0, 50) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasureError):
        dbm(0.0, 100)


# Worst of several figures

@pytest.mark.parametrize("kind, low, high, expected", [
    ("min", ("tt", -3.0), ("slow_hot", -7.5), ("slow_hot", -7.5)),
    ("min", ("slow_hot", -7.5), ("tt", -3.0), ("slow_hot", -7.5)),
    ("max", ("tt", 2.1), ("fast_hot", 2.9), ("fast_hot", 2.9)),
    ("max", ("fast_hot", 2.9), ("tt", 2.1), ("fast_hot", 2.9)),
])
def test_worst_in_both_orders(kind, low, high, expected):
    assert worst([low, high], kind) == expected
    assert worst(dict([high, low]), kind) == expected


@pytest.mark.parametrize("values", [[], [("tt", 1.0), ("ss", math.nan)],
                                    [("ss", math.nan), ("tt", 1.0)]])
def test_worst_fails_on_empty_or_nan(values):
    with pytest.raises(MeasureError):
        worst(values, "min")


# Records

def test_read_wrdata(record):
    data = read_wrdata(record, ["v(outp)", "v(outn)"])
    assert set(data) == {"time", "v(outp)", "v(outn)"}
    assert len(data["time"]) == len(data["v(outn)"]) > 1000
    assert data["v(outp)"][0] > data["v(outn)"][0]


# Cut inside the second and third value, without and with a line end
@pytest.mark.parametrize("cut, ending, message", [
    (25, "", "truncated"),
    (44, "", "truncated"),
    (25, "\n", "has 2 values, 3 expected"),
    (46, "\n", "not numeric"),
])
def test_truncated_record_fails(record, cut, ending, message):
    text = record.read_text()
    end = text.rindex("\n", 0, len(text) - 1)
    record.write_text(text[:end + cut] + ending)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(record, ["v(outp)", "v(outn)"])


@pytest.mark.parametrize("token", ["2.1x0000e+00", "nan", "2.0_5e+00", "1_000", "infinity", "1.5e"])
def test_garbled_record_fails(record, token):
    lines = record.read_text().splitlines(keepends=True)
    fields = lines[500].split()
    fields[1] = token
    lines[500] = " ".join(fields) + "\n"
    record.write_text("".join(lines))
    with pytest.raises(MeasureError, match="line 501"):
        read_wrdata(record, ["v(outp)", "v(outn)"])


@pytest.mark.parametrize("text, value", [
    (" 1e-3", 1e-3), ("-2.5E+01", -25.0), ("1.23456789e-12", 1.23456789e-12), ("+.5", 0.5), ("3.", 3.0),
    ("0", 0.0), ("-inf", -math.inf),
])
def test_number_in_ngspice_format(text, value):
    assert measure.number(text) == value


def test_nan_is_read_for_the_caller_to_judge():
    assert math.isnan(measure.number("nan"))
    assert math.isnan(measure.number("-NaN"))


@pytest.mark.parametrize("text", [
    "2.0_5e+00", "1_000", "infinity", "0x10", "1e", "e5", "", " ", "1.2.3", "1d-3", "\u0661\u0662", "--1", "1e+0_1",
])
def test_number_outside_ngspice_format_fails(text):
    with pytest.raises(MeasureError, match="not a number"):
        measure.number(text)


def test_printed_figure_with_digit_groups_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("f_ghz = 122.5\n")
    assert measure.printed_figures(path) == {"f_ghz": 122.5}
    path.write_text("f_ghz = 12_2.5\n")
    with pytest.raises(MeasureError, match="unreadable f_ghz"):
        measure.printed_figures(path)


def test_missing_column_fails(record):
    with pytest.raises(MeasureError, match=r"no column 'v\(out\)'"):
        read_wrdata(record, ["v(outp)", "v(out)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "none.txt", ["v(outp)"])


def test_short_record_fails(record):
    with pytest.raises(MeasureError, match="rows"):
        read_wrdata(record, ["v(outp)"], min_rows=100000)


def test_time_must_increase(record):
    lines = record.read_text().splitlines(keepends=True)
    lines[300], lines[301] = lines[301], lines[300]
    record.write_text("".join(lines))
    with pytest.raises(MeasureError, match="time does not increase"):
        read_wrdata(record, ["v(outp)"])


def test_record_with_a_gap_fails(tmp_path):
    t = time_grid(0.2e-9)
    t = np.concatenate((t[t < 0.1e-9], t[t > 0.1003e-9]))
    vp, vn = outputs(t, distorted_sine(t))
    path = tmp_path / "gap.txt"
    write_wrdata(path, t, {"v(outp)": vp, "v(outn)": vn})
    read_wrdata(path, ["v(outp)"])
    with pytest.raises(MeasureError, match="gap of 3.9"):
        read_wrdata(path, ["v(outp)"], max_step=0.1e-12)


def test_record_within_its_step_passes(record):
    assert len(read_wrdata(record, ["v(outp)"], max_step=0.1e-12)["time"]) > 100


def test_stored_record_with_a_gap_fails():
    # a piece of an ngspice record with 0.35 ps missing after 20 fs
    path = os.path.join(os.path.dirname(__file__), "cases", "gap.txt")
    with pytest.raises(MeasureError, match="gap"):
        read_wrdata(path, ["v(outp)", "v(outn)"], min_rows=10, max_step=0.1e-12)
    whole = os.path.join(os.path.dirname(__file__), "cases", "whole.txt")
    assert len(read_wrdata(whole, ["v(outp)", "v(outn)"], min_rows=10, max_step=0.1e-12)["time"]) == 12


def test_command_line(record, capsys):
    assert measure.main([str(record)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_ghz"]) == pytest.approx(FREQUENCY / 1e9, abs=0.01)
    assert float(figures["pout_dbm"]) == pytest.approx(dbm(AMPLITUDE, 100), abs=0.05)


# Band power of a disabled output

def test_band_power_of_a_tone_matches_its_dbm():
    t = time_grid(2e-9)
    vp, vn = outputs(t, distorted_sine(t))
    expected = dbm(AMPLITUDE, 100.0)
    got = measure.band_power_dbm(t, vp, vn, 100e9, 140e9)
    assert abs(got - expected) < 0.3
    assert measure.band_power_dbm(t, vn, vp, 100e9, 140e9) == pytest.approx(got, abs=1e-9)


def test_band_power_leaves_out_a_tone_outside_the_band():
    t = time_grid(2e-9)
    tone_outside = 0.3 * np.sin(2 * np.pi * 60e9 * t)
    noise = 1e-5 * np.random.default_rng(3).standard_normal(len(t))
    got = measure.band_power_dbm(t, tone_outside + noise, np.zeros_like(t), 100e9, 140e9)
    assert got < dbm(0.3, 100.0) - 40


def test_band_power_of_a_silent_record_fails():
    t = time_grid(1e-9)
    with pytest.raises(MeasureError):
        measure.band_power_dbm(t, np.zeros_like(t), np.zeros_like(t), 100e9, 140e9)


# Zero-phase loop gain

def resonant_loop(frequency, gain, centre):
    # a band-pass loop: gain at the centre, zero phase there
    q = 5.0
    x = q * (frequency / centre - centre / frequency)
    return gain / (1 + 1j * x)


def test_zero_phase_gain_of_a_band_pass_loop():
    frequency = np.linspace(80e9, 200e9, 601)
    loop = resonant_loop(frequency, 2.0, 121.3e9)
    gain, at = measure.zero_phase_gain(frequency, loop, 122e9)
    assert gain == pytest.approx(20 * math.log10(2.0), abs=0.02)
    assert at == pytest.approx(121.3e9, rel=1e-3)


def test_zero_phase_gain_takes_the_crossing_nearest_the_target():
    # zero phase at 120 GHz (gain 2) and at 200 GHz (gain 8)
    frequency = np.linspace(80e9, 260e9, 901)
    phase = 0.5 * (frequency - 120e9) * (frequency - 200e9) / 1e20
    magnitude = np.interp(frequency, [120e9, 200e9], [2.0, 8.0])
    loop = magnitude * np.exp(-1j * phase)
    for target, expected, gain in ((122e9, 120e9, 2.0), (190e9, 200e9, 8.0)):
        got, at = measure.zero_phase_gain(frequency, loop, target)
        assert at == pytest.approx(expected, rel=1e-3)
        assert got == pytest.approx(20 * math.log10(gain), abs=0.05)


def test_zero_phase_gain_skips_a_180_degree_crossing():
    frequency = np.linspace(80e9, 200e9, 601)
    loop = -resonant_loop(frequency, 2.0, 122e9)
    with pytest.raises(MeasureError):
        measure.zero_phase_gain(frequency, loop, 122e9)


def test_zero_phase_gain_fails_on_garbled_input():
    frequency = np.linspace(80e9, 200e9, 11)
    loop = resonant_loop(frequency, 2.0, 122e9)
    loop[3] = np.nan
    with pytest.raises(MeasureError):
        measure.zero_phase_gain(frequency, loop, 122e9)


# Return ratio of the transistor's transconductance, from a test current across it

def hybrid_pi(frequency, gm=0.4, c_pi=150e-15, r_pi=1e3, c_mu=8e-15, c_e=90e-15, r_e=2e3,
              l_base=30e-12, r_base=1.5):
    s = 2j * np.pi * frequency
    y_pi, y_mu, y_e = 1 / r_pi + s * c_pi, s * c_mu, 1 / r_e + s * c_e
    z_resonator = r_base + s * l_base
    return y_pi, y_mu, y_e, gm, z_resonator


def nodal(y_pi, y_mu, y_e, g, z_resonator):
    # base and emitter nodes of a Colpitts, collector at AC ground, resonator on the base
    y = np.array([[y_pi + y_mu + 1 / z_resonator, -y_pi + 0 * y_pi], [-(y_pi + g), y_pi + g + y_e]])
    return np.moveaxis(y, -1, 0)


def circuit_response(y_pi, y_mu, y_e, gm, z_resonator):
    """Base-emitter voltage over a test current from collector (ground) into the emitter."""
    z = np.linalg.inv(nodal(y_pi, y_mu, y_e, gm, z_resonator))
    # the test current leaves the collector and enters the emitter node
    return z[:, 0, 1] - z[:, 1, 1]


def test_return_ratio_is_blackmans_return_difference():
    frequency = np.linspace(40e9, 250e9, 211)
    y_pi, y_mu, y_e, gm, z_resonator = hybrid_pi(frequency)
    response = circuit_response(y_pi, y_mu, y_e, gm, z_resonator)
    loop = measure.transconductance_return_ratio(np.full(len(frequency), gm), response)
    determinant = np.linalg.det(nodal(y_pi, y_mu, y_e, gm, z_resonator))
    reference = np.linalg.det(nodal(y_pi, y_mu, y_e, 0.0, z_resonator))
    np.testing.assert_allclose(1 - loop, determinant / reference, rtol=1e-9)


def test_return_ratio_of_a_lossless_colpitts_at_resonance():
    gm, c_pi, c_e, l_base, r_base = 0.4, 150e-15, 90e-15, 30e-12, 1.5
    resonance = 1 / (2 * np.pi * np.sqrt(l_base * c_pi * c_e / (c_pi + c_e)))
    frequency = np.linspace(80e9, 200e9, 1201)
    y_pi, y_mu, y_e, _, z_resonator = hybrid_pi(frequency, gm, c_pi, 1e12, 1e-21, c_e, 1e12, l_base, r_base)
    response = circuit_response(y_pi, y_mu, y_e, gm, z_resonator)
    loop = measure.transconductance_return_ratio(np.full(len(frequency), gm), response)
    gain, at = measure.zero_phase_gain(frequency, loop, 122e9)
    expected = gm / ((2 * np.pi * resonance) ** 2 * c_pi * c_e * r_base)
    assert at == pytest.approx(resonance, rel=1e-3)
    assert gain == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_return_ratio_of_mismatched_vectors_fails():
    with pytest.raises(MeasureError):
        measure.transconductance_return_ratio(np.ones(3), np.ones(4))
    with pytest.raises(MeasureError):
        measure.transconductance_return_ratio(np.ones(3), np.array([1, np.nan, 1]))


def test_every_zero_phase_crossing_in_order():
    # zero phase at 50 GHz (gain 0.5) and at 122 GHz (gain 2), 180 degrees nowhere
    frequency = np.linspace(30e9, 200e9, 1701)
    phase = 3 / 11700 * (frequency / 1e9 - 50) * (frequency / 1e9 - 122)
    magnitude = np.interp(frequency, [50e9, 122e9], [0.5, 2.0])
    found = measure.zero_phase_crossings(frequency, magnitude * np.exp(-1j * phase))
    assert [at / 1e9 for at, _ in found] == [pytest.approx(50, rel=1e-4), pytest.approx(122, rel=1e-4)]
    assert [gain for _, gain in found] == [pytest.approx(20 * math.log10(0.5), abs=0.01),
                                          pytest.approx(20 * math.log10(2.0), abs=0.01)]


def test_natural_frequency_of_a_growing_mode():
    # a loop of gain 2 round a resonance of Q 5: 1 - L(s) = 0 at a pole in the right half plane
    centre, q, gain = 121.3e9, 5.0, 2.0
    frequency = np.linspace(80e9, 170e9, 901)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * centre
    loop = gain * (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)
    response = 1 / (1 - loop)
    at, rate, _ = max(measure.natural_frequencies(frequency, response), key=lambda pole: pole[2])
    # s^2 + s w0 (1 - gain)/q + w0^2 = 0
    damping = (1 - gain) / (2 * q)
    assert rate == pytest.approx(-damping * w0, rel=1e-4)
    assert at == pytest.approx(centre * math.sqrt(1 - damping ** 2), rel=1e-5)


def test_natural_frequency_of_a_poor_fit_fails():
    frequency = np.linspace(80e9, 170e9, 901)
    noise = np.random.default_rng(5).standard_normal(901) + 1j * np.random.default_rng(6).standard_normal(901)
    with pytest.raises(MeasureError, match="fit"):
        measure.natural_frequencies(frequency, noise, orders=(2, 4))


def test_growth_before_the_start_asked_for_fails():
    # a ring from the record's start that grows at once, as the NQS step gives an unheld tank
    t = time_grid(1.5e-9)
    v = 0.4 / np.sqrt(1 + np.exp(-2 * 60e9 * (t - 0.12e-9))) * np.sin(2 * np.pi * 120.3e9 * t)
    assert growth(t, v)[2] < 0.1e-9
    with pytest.raises(MeasureError, match="before 0.2 ns"):
        growth(t, v, after=0.2e-9)


def test_growth_after_the_start_asked_for_passes():
    t = time_grid(1.5e-9)
    v = 0.4 / np.sqrt(1 + np.exp(-2 * 60e9 * (t - 0.4e-9))) * np.sin(2 * np.pi * 120.3e9 * t)
    v += 1e-7 * np.random.default_rng(8).standard_normal(len(t))
    assert growth(t, v, after=0.2e-9)[1] == pytest.approx(60e9, rel=0.05)


def test_growth_without_a_final_swing_fails():
    # still growing when the record ends
    t = time_grid(2e-9)
    v = 1e-3 * np.exp(1e9 * t) * np.sin(2 * np.pi * 120.3e9 * t)
    with pytest.raises(MeasureError, match="no final swing"):
        growth(t, v)


# Divider

def divider_record(divide=4.0, drift=0.0, stop=1e-9, seed=3):
    """Clock and divided sides whose phases hold the given ratio; drift in Hz/s moves both."""
    t = time_grid(stop, seed)
    phase = 2 * np.pi * (FREQUENCY * t + drift * t ** 2 / 2)
    clock = AMPLITUDE * np.sin(phase + 0.4) + 0.2 * AMPLITUDE * np.sin(2 * phase + 1.1)
    divided = 0.15 * np.tanh(3 * np.sin(phase / divide + 0.7))
    return t, clock, 1.6 + divided, 1.6 - divided


def test_divide_by_four_reads_near_zero():
    assert divide_error_ppm(*divider_record()) < 5


def test_divide_by_four_with_a_drifting_clock_reads_near_zero():
    # 200 MHz over the nanosecond, far more than a settled oscillator drifts
    assert divide_error_ppm(*divider_record(drift=200e6 / 1e-9)) < 5


def test_divide_by_two_reads_half():
    t, clock, dividedp, dividedn = divider_record(divide=2.0)
    assert divide_error_ppm(t, clock, dividedp, dividedn) == pytest.approx(500000, rel=1e-3)


def test_divided_output_one_percent_off_a_quarter():
    t, clock, dividedp, dividedn = divider_record(divide=4.0 / 1.01)
    assert divide_error_ppm(t, clock, dividedp, dividedn) == pytest.approx(9901, rel=2e-3)


def test_swapped_divided_polarity_reads_the_same():
    t, clock, dividedp, dividedn = divider_record(divide=4.0 / 1.01)
    assert divide_error_ppm(t, clock, dividedn, dividedp) == pytest.approx(
        divide_error_ppm(t, clock, dividedp, dividedn), abs=2)


def test_flat_divided_side_fails():
    t, clock, _, dividedn = divider_record()
    with pytest.raises(MeasureError, match="swing"):
        divide_error_ppm(t, clock, np.full_like(t, 1.6), dividedn)


def test_divided_sides_in_phase_fail():
    t, clock, dividedp, _ = divider_record()
    with pytest.raises(MeasureError, match="antiphase"):
        divide_error_ppm(t, clock, dividedp, 1.6 + (dividedp - 1.6) / 2)


def test_too_few_divided_cycles_fail():
    t, clock, dividedp, dividedn = divider_record(stop=0.5e-9)
    with pytest.raises(MeasureError, match="divided cycles"):
        divide_error_ppm(t, clock, dividedp, dividedn)


@pytest.mark.parametrize("errors", [{"0v0": 12.0, "0v6": 480.0, "1v2": 30.0},
                                    {"0v0": 480.0, "0v6": 12.0, "1v2": 30.0},
                                    {"0v0": 30.0, "0v6": 12.0, "1v2": 480.0}])
def test_worst_divide_error_of_unequal_tunings(errors):
    assert worst(errors, "max")[1] == 480.0
