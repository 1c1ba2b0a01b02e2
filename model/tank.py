"""Weytone oscillator model: half-circuit admittance, its solution, KVCO and Leeson phase noise."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
INDUCTOR_Q = 15.0
INDUCTOR_Q_HZ = 122e9
BAND_HZ = (121e9, 123e9)


class ModelError(Exception):
    pass


# Elements

def inductor(inductance, omega):
    """Lumped inductor whose series loss gives Q 15 at 122 GHz."""
    return 1j * omega * inductance + 2 * math.pi * INDUCTOR_Q_HZ * inductance / INDUCTOR_Q


@dataclass(frozen=True)
class Tank:
    base: float            # L3, base to vb1
    tail: float            # L1, emitter to tail
    line: float            # L2, emitter to the varactor branch
    emitter_cap: float     # C_E, emitter to ground
    collector_cap: float   # T1 base-collector, to the cascode's low impedance


@dataclass(frozen=True)
class Transistor:
    """T1 at the swing: describing-function averages, per side."""
    g_pi: float
    c_pi: float
    g_m: float
    delay: float

    def input(self, omega):
        return self.g_pi + 1j * omega * self.c_pi

    def transfer(self, omega):
        return self.g_m * np.exp(-1j * omega * self.delay)


@dataclass(frozen=True)
class Branch:
    """DC block and varactor behind the line, as a series R and C."""
    resistance: float
    capacitance: float

    def impedance(self, omega):
        return self.resistance + 1 / (1j * omega * self.capacitance)


# Half circuit

def emitter_load(omega, tank, branch):
    return (1j * omega * tank.emitter_cap + 1 / inductor(tank.tail, omega)
            + 1 / (inductor(tank.line, omega) + branch.impedance(omega)))


def admittance(omega, tank, transistor, branch, transconductance=True):
    """Admittance at T1's base, per side: Y_B + Y_pi Y_E / (Y_pi + G_m + Y_E).

    It vanishes where the circuit oscillates. Without the transconductance it is
    the passive resonator, whose real part is the tank's loss.
    """
    y_base = 1 / inductor(tank.base, omega) + 1j * omega * tank.collector_cap
    y_pi = transistor.input(omega)
    g_m = transistor.transfer(omega) if transconductance else 0
    y_emitter = emitter_load(omega, tank, branch)
    return y_base + y_pi * y_emitter / (y_pi + g_m + y_emitter)


def base_per_vbe(omega, tank, transistor, branch):
    """|V_b / V_be| of the half circuit."""
    y_emitter = emitter_load(omega, tank, branch)
    total = transistor.input(omega) + transistor.transfer(omega) + y_emitter
    return abs(total / y_emitter)


# Extraction from a driven run

@dataclass(frozen=True)
class Drive:
    """Fundamental phasors per side of one driven run of the blocks."""
    frequency: float
    base: complex
    emitter: complex
    line: complex
    base_current: complex       # into the core's base port
    emitter_current: complex    # out of the core's emitter port, into L1 and L2
    line_current: complex       # through L2 into the branch
    output: complex             # outp - outn

    @property
    def vbe(self):
        return abs(self.base - self.emitter)


def transistor_from_drive(drive, tank):
    """T1's averages from the base and emitter port currents, with C_mu and C_E taken out."""
    omega = 2 * math.pi * drive.frequency
    v_be = drive.base - drive.emitter
    if abs(v_be) == 0:
        raise ModelError("no base-emitter swing in the driven run")
    y_pi = (drive.base_current - 1j * omega * tank.collector_cap * drive.base) / v_be
    g_m = (drive.emitter_current + 1j * omega * tank.emitter_cap * drive.emitter) / v_be - y_pi
    return Transistor(y_pi.real, y_pi.imag / omega, abs(g_m), -np.angle(g_m) / omega)


def branch_from_phasors(frequency, voltage, current):
    omega = 2 * math.pi * frequency
    impedance = voltage / current
    if not impedance.imag < 0:
        raise ModelError(f"varactor branch is not capacitive at {frequency / 1e9:.2f} GHz")
    return Branch(impedance.real, -1 / (omega * impedance.imag))


def blend(first, second, share):
    """Element-wise first + share (second - first) of two dataclasses of floats."""
    fields = first.__dataclass_fields__
    return type(first)(**{name: getattr(first, name) + share * (getattr(second, name) - getattr(first, name))
                          for name in fields})


def lagrange(points, values, x):
    """Value at x of the polynomial through (points, values)."""
    total = 0.0
    for k, (point, value) in enumerate(zip(points, values)):
        weight = 1.0
        for j, other in enumerate(points):
            if j != k:
                weight *= (x - other) / (point - other)
        total += weight * value
    return total


# Solution

def resonance(tank, transistor, branch, guess_hz, span_hz=25e9, points=501):
    """Frequency nearest the guess where the susceptance rises through zero."""
    frequency = np.linspace(guess_hz - span_hz, guess_hz + span_hz, points)
    susceptance = np.array([admittance(2 * math.pi * f, tank, transistor, branch).imag for f in frequency])
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if rising.size == 0:
        raise ModelError(f"no resonance within {span_hz / 1e9:.0f} GHz of {guess_hz / 1e9:.2f} GHz")
    k = rising[np.argmin(np.abs(frequency[rising] - guess_hz))]
    return brentq(lambda f: admittance(2 * math.pi * f, tank, transistor, branch).imag,
                  frequency[k], frequency[k + 1], xtol=1e3)


def oscillation(tank, transistor_at, branch, guess_hz, vbe_range):
    """Frequency and T1 base-emitter amplitude at which both parts of the admittance vanish.

    transistor_at(vbe) gives T1's averages at a base-emitter amplitude; the
    conductance rises with the amplitude as T1 compresses.
    """
    def conductance(vbe):
        frequency = resonance(tank, transistor_at(vbe), branch, guess_hz)
        return admittance(2 * math.pi * frequency, tank, transistor_at(vbe), branch).real

    low, high = vbe_range
    g_low, g_high = conductance(low), conductance(high)
    if not g_low < 0 < g_high:
        raise ModelError(f"no amplitude balance between {low:.3f} and {high:.3f} V "
                         f"(conductance {g_low * 1e3:+.2f} and {g_high * 1e3:+.2f} mS)")
    vbe = brentq(conductance, low, high, xtol=1e-5)
    transistor = transistor_at(vbe)
    frequency = resonance(tank, transistor, branch, guess_hz)
    return frequency, vbe, vbe * base_per_vbe(2 * math.pi * frequency, tank, transistor, branch)


def susceptance_slope(tank, transistor, branch, frequency_hz, step_hz=10e6):
    """dB/domega of the admittance per side at a frequency."""
    def susceptance(f):
        return admittance(2 * math.pi * f, tank, transistor, branch).imag
    return (susceptance(frequency_hz + step_hz) - susceptance(frequency_hz - step_hz)) / (4 * math.pi * step_hz)


# Tuning curve

def local_kvco(tune_v, frequency_hz):
    """Slope of each step of the curve, in Hz/V, with the frequency range of each step."""
    tune_v, frequency_hz = np.asarray(tune_v, float), np.asarray(frequency_hz, float)
    if tune_v.ndim != 1 or tune_v.shape != frequency_hz.shape or tune_v.size < 2:
        raise ModelError("tuning curve needs two or more points of tuning and frequency")
    if np.any(np.diff(tune_v) <= 0):
        raise ModelError("tuning voltage does not increase along the curve")
    slope = np.diff(frequency_hz) / np.diff(tune_v)
    low = np.minimum(frequency_hz[:-1], frequency_hz[1:])
    high = np.maximum(frequency_hz[:-1], frequency_hz[1:])
    return slope, low, high


def in_band(frequency_hz, band_hz=BAND_HZ):
    frequency_hz = np.asarray(frequency_hz, float)
    return frequency_hz.min() <= band_hz[0] and frequency_hz.max() >= band_hz[1]


def fine_curve(tune_v, frequency_hz, step_v=0.005):
    """The curve through its points by a monotone cubic, at every step_v."""
    tune_v, frequency_hz = np.asarray(tune_v, float), np.asarray(frequency_hz, float)
    local_kvco(tune_v, frequency_hz)
    fine = np.round(np.arange(tune_v[0], tune_v[-1] + step_v / 2, step_v), 6)
    return fine, PchipInterpolator(tune_v, frequency_hz)(fine)


def kvco_ratio(tune_v, frequency_hz, band_hz=BAND_HZ):
    """Largest over smallest local KVCO among the steps that reach into the band."""
    slope, low, high = local_kvco(tune_v, frequency_hz)
    if not in_band(frequency_hz, band_hz):
        raise ModelError(f"curve spans {np.min(frequency_hz) / 1e9:.2f} to {np.max(frequency_hz) / 1e9:.2f} GHz, "
                         f"short of {band_hz[0] / 1e9:.0f} to {band_hz[1] / 1e9:.0f} GHz")
    inside = slope[(high > band_hz[0]) & (low < band_hz[1])]
    if np.any(inside <= 0):
        raise ModelError("frequency does not rise with tuning inside the band")
    return float(inside.max() / inside.min()), float(inside.max()), float(inside.min())


def tune_for(tune_v, frequency_hz, target_hz):
    """Tuning voltage of a frequency, on the rising step that holds it."""
    slope, low, high = local_kvco(tune_v, frequency_hz)
    if not np.min(frequency_hz) <= target_hz <= np.max(frequency_hz):
        raise ModelError(f"{target_hz / 1e9:.2f} GHz lies outside the curve")
    # half-open steps, so that a target on a grid point belongs to one of them
    steps = np.flatnonzero((low <= target_hz) & ((high > target_hz) | (high == np.max(high))) & (slope > 0))
    if steps.size != 1:
        raise ModelError(f"{target_hz / 1e9:.2f} GHz lies on {steps.size} rising steps of the curve, not one")
    k = steps[0]
    return float(tune_v[k] + (target_hz - frequency_hz[k]) / slope[k])


# Phase noise

def leeson_dbc(noise_current, amplitude, slope, offset_hz):
    """Tank noise term, S_i / (V0^2 B'^2 (2 pi df)^2) on the differential tank.

    With Q = w0 B' / 2G, P_s = V0^2 G / 2 and F = S_i / 4kTG this is Leeson's
    (2FkT / P_s) (f0 / 2Q df)^2, so the loss G needs no value of its own.
    """
    if not (noise_current > 0 and amplitude > 0 and slope > 0 and offset_hz > 0):
        raise ModelError("Leeson term needs a positive noise, amplitude, slope and offset")
    ratio = noise_current ** 2 / (amplitude * slope * 2 * math.pi * offset_hz) ** 2
    return 10 * math.log10(ratio)


def modulation_dbc(sensitivity_hz_per_v, density_v_rthz, offset_hz):
    """Narrow-band FM by a low-frequency noise voltage: (K v)^2 / (2 df^2)."""
    if not density_v_rthz > 0 or not offset_hz > 0 or not math.isfinite(sensitivity_hz_per_v):
        raise ModelError("modulation term needs a positive density and offset and a finite sensitivity")
    ratio = (sensitivity_hz_per_v * density_v_rthz) ** 2 / (2 * offset_hz ** 2)
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def total_dbc(terms_dbc):
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


def leeson_factors(noise_current, amplitude, slope, loss, frequency_hz, temperature_k):
    """Q, signal power and noise factor of the differential tank, for the record."""
    quality = 2 * math.pi * frequency_hz * slope / (2 * loss)
    power = amplitude ** 2 * loss / 2
    factor = noise_current ** 2 / (4 * BOLTZMANN * temperature_k * loss)
    return quality, power, factor
