import math

import numpy as np
import pytest

from model.bench import (BenchError, Shape, echoed, inductor_values, noise_contributions, own_tail_noise, phasor,
                         op_elements, print_agreement, reaches_target, varactor_gates)
from model.tank import (BOLTZMANN, INDUCTOR_Q, INDUCTOR_Q_HZ, Branch, Drive, ModelError, Tank, Transistor,
                        admittance, fine_curve, inductor, kvco_ratio, leeson_dbc, leeson_factors, modulation_dbc,
                        oscillation, resonance, susceptance_slope, transistor_from_drive, tune_for)
from weytone.measure import MeasureError, read_wrdata

# A plain tank: the emitter load reduced to one capacitor, so the base sees L3 with
# its series loss in parallel with C_mu and the series pair C_pi, C_E + C_branch.
L3 = 30e-12
OPEN = 1.0
SHORT = 1e-18


def plain_tank(emitter_cap=100e-15, collector_cap=5e-15):
    return Tank(base=L3, tail=OPEN, line=SHORT, emitter_cap=emitter_cap, collector_cap=collector_cap)


def test_inductor_q_matches_the_netlist_value():
    text = open("netlist/inductors.spice").read()
    assert f"122e9*l/{INDUCTOR_Q:g}" in text.replace(" ", "")
    omega = 2 * math.pi * INDUCTOR_Q_HZ
    z = inductor(30e-12, omega)
    assert z.imag / z.real == pytest.approx(15.0)


def test_plain_tank_frequency_and_q_in_closed_form():
    tank = plain_tank()
    transistor = Transistor(g_pi=0.0, c_pi=80e-15, g_m=0.0, delay=0.0)
    branch = Branch(resistance=0.0, capacitance=100e-15)
    capacitance = tank.collector_cap + 1 / (1 / 80e-15 + 1 / (100e-15 + 100e-15))
    resistance = 2 * math.pi * INDUCTOR_Q_HZ * L3 / INDUCTOR_Q

    # L with series R across C: w0^2 = 1/LC - (R/L)^2, and Q = w0^3 L^2 C / R
    omega = math.sqrt(1 / (L3 * capacitance) - (resistance / L3) ** 2)
    found = resonance(tank, transistor, branch, 120e9)
    assert found == pytest.approx(omega / (2 * math.pi), rel=1e-5)

    loss = admittance(omega, tank, transistor, branch).real
    slope = susceptance_slope(tank, transistor, branch, found)
    quality = omega * slope / (2 * loss)
    assert quality == pytest.approx(omega ** 3 * L3 ** 2 * capacitance / resistance, rel=1e-3)
    assert 10 < quality < 20


def test_resonance_follows_a_factor_of_two_in_capacitance():
    tank = plain_tank(emitter_cap=0.0, collector_cap=0.0)
    small = resonance(tank, Transistor(0, 1e-9, 0, 0), Branch(0, 50e-15), 130e9)
    large = resonance(tank, Transistor(0, 1e-9, 0, 0), Branch(0, 100e-15), 130e9, span_hz=60e9)
    assert small / large == pytest.approx(math.sqrt(2), rel=2e-3)


def test_oscillation_balances_a_compressing_transconductance():
    tank = plain_tank()
    branch = Branch(resistance=0.5, capacitance=200e-15)

    def transistor_at(vbe):
        return Transistor(g_pi=2e-3, c_pi=60e-15, g_m=0.2 / (1 + 20 * vbe), delay=0.3e-12)

    frequency, vbe, base = oscillation(tank, transistor_at, branch, 120e9, (0.01, 2.0))
    balance = admittance(2 * math.pi * frequency, tank, transistor_at(vbe), branch)
    assert abs(balance) < 1e-6
    assert base > vbe > 0


def test_oscillation_without_gain_fails():
    with pytest.raises(ModelError):
        oscillation(plain_tank(), lambda vbe: Transistor(1e-3, 60e-15, 0.0, 0.0), Branch(0.5, 200e-15),
                    120e9, (0.1, 1.0))


def test_transistor_from_a_drive_gives_back_its_elements():
    tank = plain_tank()
    omega = 2 * math.pi * 122e9
    transistor = Transistor(g_pi=3e-3, c_pi=70e-15, g_m=0.05, delay=1.1e-12)
    base, emitter = 0.6 + 0.1j, 0.2 - 0.3j
    v_be = base - emitter
    base_current = transistor.input(omega) * v_be + 1j * omega * tank.collector_cap * base
    emitter_current = (transistor.input(omega) + transistor.transfer(omega)) * v_be \
        - 1j * omega * tank.emitter_cap * emitter
    drive = Drive(122e9, base, emitter, 0j, base_current, emitter_current, 0j, 0j)
    found = transistor_from_drive(drive, tank)
    for name in ("g_pi", "c_pi", "g_m", "delay"):
        assert getattr(found, name) == pytest.approx(getattr(transistor, name), rel=1e-9)


def test_leeson_term_by_hand():
    # 1e-11 A/rtHz on 1 V with B' = 1 pS s: 1e-22 / (1e-12 * 2 pi 1e6)^2 = 2.533e-12
    assert leeson_dbc(1e-11, 1.0, 1e-12, 1e6) == pytest.approx(-115.963, abs=1e-3)


def test_leeson_term_gives_the_plans_figure():
    # Q 7, 0.8 V peak on 300 ohm, noise factor 10 dB at 300 K: -82.3 dBc/Hz at 1 MHz
    frequency, quality, loss, factor, temperature = 122e9, 7.0, 1 / 300, 10.0, 300.0
    slope = 2 * quality * loss / (2 * math.pi * frequency)
    noise = math.sqrt(factor * 4 * BOLTZMANN * temperature * loss)
    assert leeson_dbc(noise, 0.8, slope, 1e6) == pytest.approx(-82.3, abs=0.05)
    found_q, power, found_factor = leeson_factors(noise, 0.8, slope, loss, frequency, temperature)
    assert found_q == pytest.approx(quality)
    assert power == pytest.approx(0.64 / 600)
    assert found_factor == pytest.approx(factor)


def test_modulation_term_by_hand():
    # 4 nV/rtHz at 10 GHz/V: 1600 / 2e12 = 8e-10
    assert modulation_dbc(10e9, 4e-9, 1e6) == pytest.approx(-90.969, abs=1e-3)
    assert modulation_dbc(20e9, 4e-9, 1e6) - modulation_dbc(10e9, 4e-9, 1e6) == pytest.approx(6.021, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_kvco_ratio_with_unequal_steps_in_both_orders(reverse):
    tune = np.arange(0, 1.25, 0.05)
    kvco = np.linspace(1e9, 4e9, tune.size - 1)
    if reverse:
        kvco = kvco[::-1]
    frequency = 120.5e9 + np.concatenate(([0.0], np.cumsum(kvco * 0.05)))
    ratio, largest, smallest = kvco_ratio(tune, frequency)
    inside = kvco[(frequency[1:] > 121e9) & (frequency[:-1] < 123e9)]
    assert ratio == pytest.approx(inside.max() / inside.min())
    assert largest == pytest.approx(inside.max())
    assert smallest == pytest.approx(inside.min())
    assert ratio > 1.5


def smooth_curve(tune, shift_hz=0.0):
    """A curve whose KVCO rises from 2 to 6.8 GHz/V, with its exact slope."""
    return 120.4e9 + 2e9 * tune + 2e9 * tune ** 2 + shift_hz, 2e9 + 4e9 * tune


def exact_ratio(shift_hz):
    tune = np.linspace(0, 1.2, 120001)
    frequency, slope = smooth_curve(tune, shift_hz)
    inside = slope[(frequency >= 121e9) & (frequency <= 123e9)]
    return inside.max() / inside.min()


def test_kvco_ratio_on_the_fine_curve_follows_a_shift_of_50_mhz():
    grid = np.round(np.arange(0, 1.2 + 0.025, 0.05), 4)
    ratios = []
    for shift in (0.0, 50e6, -50e6):
        ratio = kvco_ratio(*fine_curve(grid, smooth_curve(grid, shift)[0]))[0]
        assert ratio == pytest.approx(exact_ratio(shift), rel=0.05)
        ratios.append(ratio)
    assert max(ratios) / min(ratios) < 1.10


def test_fine_curve_keeps_the_points_and_steps_5_mv():
    grid = np.round(np.arange(0, 1.2 + 0.025, 0.05), 4)
    frequency = smooth_curve(grid)[0]
    fine, values = fine_curve(grid, frequency)
    assert fine.size == 241 and fine[1] - fine[0] == pytest.approx(0.005)
    assert np.allclose(values[::10], frequency)


def test_fine_curve_of_a_garbled_grid_fails():
    grid = np.array([0.0, 0.05, 0.05, 0.1])
    with pytest.raises(ModelError):
        fine_curve(grid, 121e9 + 1e9 * grid)


CORE = """.subckt core vcc gnd vtune vb1 vb2 vvar vvar_mid vvar_low en_core b1p b1n e1p e1n tail l2p l2n
X1 l2p vgp1 cap_cmim w=16e-6 l=16e-6 m=1
X2 vgp1 vvar gnd rppd w=2e-6 l=1.8e-6
X3 l2n vgn1 cap_cmim w=16e-6 l=16e-6 m=1
X4 vvar vgn1 gnd rppd w=2e-6 l=1.8e-6
X5 l2p vgp2 cap_cmim w=16e-6 l=16e-6 m=1
X6 vgp2 vvar_mid gnd rppd w=2e-6 l=1.8e-6
X7 l2n vgn2 cap_cmim w=16e-6 l=16e-6 m=1
X8 vgn2 vvar_mid gnd rppd w=2e-6 l=1.8e-6
X9 l2p vgp3 cap_cmim w=19.6e-6 l=19.6e-6 m=1
X10 vgp3 vvar_low gnd rppd w=2e-6 l=1.8e-6
X11 l2n vgn3 cap_cmim w=19.6e-6 l=19.6e-6 m=1
X12 vgn3 vvar_low gnd rppd w=2e-6 l=1.8e-6
X13 e1p gnd cap_cmim w=11e-6 l=11e-6 m=1
.ends
"""


def test_varactor_gates_found_by_their_feeds(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert varactor_gates(path) == {"vvar": ("vgp1", "vgn1"), "vvar_mid": ("vgp2", "vgn2"),
                                     "vvar_low": ("vgp3", "vgn3")}


def test_emitter_capacitor_found_in_the_same_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert op_elements(path) == "xcore.x13"
    path.write_text(CORE.replace("X13 e1p gnd", "X13 e1n gnd"))
    with pytest.raises(BenchError):
        op_elements(path)


def test_varactor_level_without_a_gate_on_one_side_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("X12 vgn3 vvar_low", "X12 vgn3 vvar_mid"))
    with pytest.raises(BenchError, match="vvar_low"):
        varactor_gates(path)


def test_varactor_gates_without_a_core_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace(".subckt core", ".subckt other"))
    with pytest.raises(BenchError):
        varactor_gates(path)


def test_kvco_ratio_of_a_curve_short_of_the_band_fails():
    tune = np.arange(0, 1.25, 0.05)
    with pytest.raises(ModelError):
        kvco_ratio(tune, 110e9 + 3e9 * tune)


def test_kvco_ratio_of_a_falling_step_in_the_band_fails():
    tune = np.arange(0, 1.25, 0.05)
    frequency = 120e9 + 4e9 * tune
    frequency[10] = frequency[9] - 1e6
    with pytest.raises(ModelError):
        kvco_ratio(tune, frequency)


def test_tuning_for_a_frequency():
    tune = np.arange(0, 1.25, 0.05)
    assert tune_for(tune, 120e9 + 4e9 * tune, 122e9) == pytest.approx(0.5)


def test_phasor_of_a_known_sine():
    t = np.linspace(0, 100e-12, 20001)
    x = 0.3 + 0.5 * np.cos(2 * math.pi * 120e9 * t - 0.7) + 0.1 * np.cos(2 * math.pi * 240e9 * t)
    value = phasor(t, x, 120e9, 100e-12, 10)
    assert abs(value) == pytest.approx(0.5, rel=1e-4)
    assert np.angle(value) == pytest.approx(-0.7, abs=1e-3)


def test_phasor_of_a_short_record_fails():
    t = np.linspace(0, 20e-12, 2001)
    with pytest.raises(BenchError):
        phasor(t, np.sin(t), 120e9, 20e-12, 10)


def test_echoed_values_are_read_and_a_missing_one_fails():
    text = "model noise tank 1.5e-11\nmodel noise vvar 7.0e-10\n"
    assert echoed(text, "noise") == {"tank": 1.5e-11, "vvar": 7.0e-10}
    with pytest.raises(BenchError):
        echoed(text, "cmu")
    with pytest.raises(BenchError):
        echoed("model cmu 0.6 \nmodel cmu 1.2 nan%\n", "cmu")


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "first_0", ["v(b1p)"])
    garbled = tmp_path / "first_1"
    garbled.write_text("time v(b1p)\n" + "".join(f"{k}e-13 0.1\n" for k in range(200)) + "3e-11 0.1 0.2")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["v(b1p)"])


def test_inductances_read_from_the_top_netlist():
    values = inductor_values("netlist/weytone.spice")
    assert values["l3_base"] == pytest.approx(30.7e-12)
    assert values["l1_tail"] == pytest.approx(100e-12)


# Amplitude shape and noise by source

def test_shape_is_straight_between_runs_and_beyond_them():
    runs = [(Transistor(1e-3 * k, 60e-15, 0.1 / k, 1e-12), 0.1 * k, 0.2 * k) for k in (3, 1, 2)]
    shape = Shape(runs)
    assert shape.transistor(0.15).g_pi == pytest.approx(1.5e-3)
    assert shape.transistor(0.35).g_pi == pytest.approx(3.5e-3)
    assert shape.transistor(0.05).g_pi == pytest.approx(0.5e-3)
    assert shape.output(0.25) == pytest.approx(0.5)


def test_shape_of_one_run_fails():
    with pytest.raises(BenchError):
        Shape([(Transistor(1e-3, 60e-15, 0.1, 1e-12), 0.3, 0.5)])


def raw_noise(path, names, rows):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
              "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    values = []
    for index, row in enumerate(rows):
        values.append(f" {index}\t{row[0]:.6e}")
        values += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(header + ["Values:"] + values) + "\n")
    return path


def test_tail_noise_counts_the_core_and_leaves_out_the_bias_lines(tmp_path):
    names = ["onoise_r.xcore.x227.rppd", "onoise_n.xcore.x8.nsg13_hv_nmos", "onoise_n.xbias.xmn5.nsg13_hv_nmos",
             "onoise_rtune", "onoise_spectrum"]
    path = raw_noise(tmp_path / "tail.raw", names, [(1e5, 3e-9, 4e-9, 50e-9, 1e-9, 51e-9),
                                                    (1e6, 6e-9, 8e-9, 40e-9, 1e-9, 41e-9)])
    assert own_tail_noise(path, 1e6) == pytest.approx(10e-9)
    assert own_tail_noise(path, 1e5) == pytest.approx(5e-9)
    with pytest.raises(BenchError):
        own_tail_noise(path, 3e6)


def test_missing_or_garbled_noise_file_fails(tmp_path):
    with pytest.raises(BenchError):
        noise_contributions(tmp_path / "none.raw")
    garbled = raw_noise(tmp_path / "cut.raw", ["onoise_spectrum"], [(1e6, 1e-9)])
    garbled.write_text(garbled.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(BenchError):
        noise_contributions(garbled)


def test_tuning_beyond_the_curve_fails():
    tune = np.arange(0, 1.25, 0.05)
    with pytest.raises(ModelError):
        tune_for(tune, 120e9 + 4e9 * tune, 130e9)


def test_modulation_with_a_nan_sensitivity_fails():
    with pytest.raises(ModelError):
        modulation_dbc(float("nan"), 4e-9, 1e6)


def test_echoed_value_with_digit_groups_fails():
    assert echoed("model vtail tail 1.25e-01\n", "vtail") == {"tail": 0.125}
    with pytest.raises(BenchError, match="unreadable"):
        echoed("model vtail tail 1.2_5e-01\n", "vtail")


def test_noise_file_with_digit_groups_fails(tmp_path):
    path = raw_noise(tmp_path / "tail.raw", ["onoise_spectrum"], [(1e6, 1.5e-9)])
    assert noise_contributions(path) == {"onoise_spectrum": pytest.approx(1.5e-9)}
    path.write_text(path.read_text().replace("1.500000e-09", "1.5_00000e-09"))
    with pytest.raises(BenchError, match="unreadable"):
        noise_contributions(path)


def test_echoed_nan_fails():
    with pytest.raises(BenchError):
        echoed("model vtail tail nan\n", "vtail")


def test_ac_slope_of_a_capacitor_and_a_falling_record():
    from model.bench import ac_slope
    frequency = np.linspace(100e9, 140e9, 401)
    assert ac_slope(frequency, 2 * math.pi * frequency * 50e-15, 122e9) == pytest.approx(50e-15)
    with pytest.raises(BenchError):
        ac_slope(frequency, -2 * math.pi * frequency * 50e-15, 122e9)
    with pytest.raises(BenchError):
        ac_slope(frequency, 2 * math.pi * frequency * 50e-15, 150e9)


def test_agreement_is_printed_where_122_ghz_lies_outside_the_curve(capsys):
    grid = np.round(np.arange(0, 1.25, 0.05), 4)
    frequency = np.linspace(110.3e9, 114.6e9, len(grid))
    assert not reaches_target(frequency)
    print_agreement(grid, frequency, {0.0: 110.0e9, 0.6: 112.6e9, 1.2: 114.1e9})
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["f_error_max_ghz"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["f_transistors_0v6_ghz"]) == pytest.approx(112.6)


def test_curve_across_the_band_reaches_the_target():
    assert reaches_target(np.linspace(120.6e9, 123.6e9, 25))
    assert not reaches_target(np.linspace(121.5e9, 123.6e9, 25))
