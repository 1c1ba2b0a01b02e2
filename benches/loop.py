"""Figures of the loop bench: return ratio of T1's transconductance, with the loop closed.

The deck gives T1's transadmittance g = y21 - y12 from two copies at its operating
point, and the base-emitter response H of each mode (differential, common) to test
currents from each T1 collector to its emitter. The return ratio of the transconductance
is g H / (1 + g H) in each mode (weytone.measure.transconductance_return_ratio).
"""

import os

from benches.macro import check_log, post, run_folder
from weytone.measure import (
    MeasureError, natural_frequencies, read_wrdata, transconductance_return_ratio,
    zero_phase_crossings, zero_phase_gain)

TARGET_HZ = 122e9
BAND_HZ = (1e9, 300e9)
COLUMNS = ("g", "h_dm", "h_cm")
# no other zero-phase crossing: the figure stands at this floor
NO_CROSSING_DB = -99.0
# the band of the pole fit, around the main crossing
FIT_BAND = (0.7, 1.4)


def read_loop(folder):
    """Frequency and the differential and common-mode return ratios."""
    record = read_wrdata(os.path.join(folder, "loop.txt"),
                         [f"{name}_{part}" for name in COLUMNS for part in ("re", "im")], scale="frequency")
    value = {name: record[f"{name}_re"] + 1j * record[f"{name}_im"] for name in COLUMNS}
    frequency = record["frequency"]
    if frequency[0] > BAND_HZ[0] * 1.001 or frequency[-1] < BAND_HZ[1] * 0.999:
        raise MeasureError(f"loop record covers {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                           f"{BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} needed")
    return (frequency, transconductance_return_ratio(value["g"], value["h_dm"]),
            transconductance_return_ratio(value["g"], value["h_cm"]), value["h_dm"])


def loop_gain(folder):
    """Gain in dB and frequency of the differential return ratio's zero phase nearest 122 GHz."""
    frequency, differential, _, _ = read_loop(folder)
    return zero_phase_gain(frequency, differential, TARGET_HZ)


def other_crossings(frequency, differential, common, main_hz):
    """Every zero-phase crossing but the main one, as (mode, frequency, gain in dB)."""
    found = [("dm", at, gain) for at, gain in zero_phase_crossings(frequency, differential) if at != main_hz]
    found += [("cm", at, gain) for at, gain in zero_phase_crossings(frequency, common)]
    return found


def pole(frequency, response, near_hz):
    """Frequency and growth rate of the closed circuit's dominant pole near a frequency.

    The response is fitted from 0.7 to 1.4 times the frequency, and the pole with the
    highest peak on the frequency axis within that band is the mode of the loop.
    """
    keep = (frequency >= FIT_BAND[0] * near_hz) & (frequency <= FIT_BAND[1] * near_hz)
    poles = natural_frequencies(frequency[keep], response[keep])
    inside = [p for p in poles if FIT_BAND[0] * near_hz < p[0] < FIT_BAND[1] * near_hz]
    if not inside:
        raise MeasureError(f"no pole near {near_hz / 1e9:.1f} GHz")
    at, rate, _ = max(inside, key=lambda p: p[2])
    return at, rate


def main():
    folder = run_folder()
    check_log(folder)
    frequency, differential, common, response = read_loop(folder)
    gain, main_hz = zero_phase_gain(frequency, differential, TARGET_HZ)
    pole_hz, growth = pole(frequency, response, main_hz)
    others = other_crossings(frequency, differential, common, main_hz)
    print(f"gain_db = {gain:.3f}")
    print(f"f_zero_phase_ghz = {main_hz / 1e9:.3f}")
    print(f"f_pole_ghz = {pole_hz / 1e9:.3f}")
    print(f"growth_per_ns = {growth / 1e9:.2f}")
    for mode, at, value in others:
        print(f"# other zero-phase crossing, {mode}: {at / 1e9:.2f} GHz, {value:.2f} dB")
    worst = max(others, key=lambda crossing: crossing[2]) if others else None
    print(f"other_crossings = {len(others)}")
    print(f"other_gain_max_db = {worst[2] if worst else NO_CROSSING_DB:.3f}")
    if worst:
        print(f"other_gain_max_ghz = {worst[1] / 1e9:.2f}")


if __name__ == "__main__":
    post("loop", main)
