import numpy as np
import pytest

from benches.record import judged, read_echoes, read_figures, rppd_subcircuit
from benches.record_op import convergence, read_point
from benches.record_tank import admittance_zero
from weytone.measure import MeasureError


# Zero of the tank admittance

def parallel_tank(frequency, conductance, inductance=20e-12, capacitance=85e-15):
    omega = 2 * np.pi * frequency
    admittance = conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return admittance.real, admittance.imag


def test_zero_of_a_tank_with_negative_conductance():
    frequency = np.linspace(60e9, 200e9, 2801)
    expected = 1 / (2 * np.pi * np.sqrt(20e-12 * 85e-15))
    assert admittance_zero(frequency, *parallel_tank(frequency, -5e-3)) == pytest.approx(expected, rel=1e-4)


def test_zero_with_positive_conductance_fails():
    frequency = np.linspace(60e9, 200e9, 2801)
    with pytest.raises(MeasureError):
        admittance_zero(frequency, *parallel_tank(frequency, 5e-3))


def test_pole_of_the_admittance_is_no_zero():
    frequency = np.linspace(60e9, 200e9, 2801)
    omega = 2 * np.pi * frequency
    # series LC in parallel with a loss: its susceptance changes sign through a pole only
    admittance = -5e-3 + 1 / (1e-3 + 1j * omega * 20e-12 + 1 / (1j * omega * 85e-15))
    susceptance = admittance.imag
    assert np.any(np.sign(susceptance[:-1]) != np.sign(susceptance[1:]))
    with pytest.raises(MeasureError):
        admittance_zero(frequency, np.full_like(frequency, -5e-3), susceptance)


def test_nearest_zero_to_the_target_is_taken_either_way():
    frequency = np.linspace(60e9, 200e9, 2801)
    low, high = 110e9, 140e9
    susceptance = (frequency - low) * (frequency - high) * 1e-24
    conductance = np.full_like(frequency, -1e-3)
    assert admittance_zero(frequency, conductance, susceptance, 115e9) == pytest.approx(low, rel=1e-6)
    assert admittance_zero(frequency, conductance, susceptance, 135e9) == pytest.approx(high, rel=1e-6)


@pytest.mark.parametrize("case", ["nan", "order", "short", "shape"])
def test_garbled_admittance_fails(case):
    frequency = np.linspace(60e9, 200e9, 101)
    conductance, susceptance = parallel_tank(frequency, -5e-3)
    if case == "nan":
        susceptance[50] = np.nan
    elif case == "order":
        frequency = frequency[::-1]
    elif case == "short":
        frequency, conductance, susceptance = frequency[:3], conductance[:3], susceptance[:3]
    else:
        susceptance = susceptance[:-1]
    with pytest.raises(MeasureError):
        admittance_zero(frequency, conductance, susceptance)


# Operating-point convergence

LOG = """op_point 0
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
op_done 0
op_point 0.6
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
op_done 0.6
op_point 1.2
op_done 1.2
"""


def test_each_point_gets_its_own_method():
    assert convergence(LOG, "0") == "gmin"
    assert convergence(LOG, "0.6") == "transient"
    assert convergence(LOG, "1.2") == "direct"


def test_point_without_its_end_marker_is_aborted():
    assert convergence(LOG.replace("op_done 1.2\n", ""), "1.2") == "aborted"
    assert convergence("", "0") == "aborted"


RAW = """Title: op
No. Variables: 11
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(vb1)\tvoltage
\t2\tv(vb2)\tvoltage
\t3\tv(vvar)\tvoltage
\t4\tv(vbf)\tvoltage
\t5\tv(vbc)\tvoltage
\t6\tv(tail)\tvoltage
\t7\ti(vcc)\tcurrent
\t8\ti(vgnd_core)\tcurrent
\t9\ti(vgnd_buffer)\tcurrent
\t10\ti(vgnd_bias)\tcurrent
Values:
 0\t3.3
\t1.65
\t2.85
\t1.1
\t2.7
\t3.0
\t0.7
\t-0.0617
\t0.0289
\t0.0306
\t0.0023
"""


def test_point_reads_lines_and_signed_currents(tmp_path):
    path = tmp_path / "op_0.6"
    path.write_text(RAW)
    point = read_point(str(path))
    assert point["vb1"] == pytest.approx(1.65)
    assert point["tail"] == pytest.approx(0.7)
    assert point["idd_ma"] == pytest.approx(61.7)
    assert point["core_ma"] == pytest.approx(28.9)


def test_point_with_a_missing_value_fails(tmp_path):
    path = tmp_path / "op_0.6"
    path.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(MeasureError):
        read_point(str(path))
    with pytest.raises(MeasureError):
        read_point(str(tmp_path / "none"))


# Records

def test_renamed_rppd_carries_the_corner_sheet_resistance():
    worst, best = rppd_subcircuit("wcs"), rppd_subcircuit("bcs")
    assert ".subckt rppd_wcs " in worst and ".ends rppd_wcs" in worst
    assert "rsh=286.0" in worst and "rsh=234.0" in best
    assert "rsh_rppd" not in worst


def test_unknown_res_corner_fails():
    with pytest.raises(MeasureError):
        rppd_subcircuit("nokit")


def test_echoed_figures_and_limits():
    figures = read_echoes("vb1 1.65\nen_core0 rise_t90_ps 42.5\nvcc0                 3.3\n")
    assert figures == {"vb1": 1.65, "en_core0.rise_t90_ps": 42.5}
    assert judged("tune", "vce_op_max_v", 1.7)[1] is False
    assert judged("tune", "vce_op_max_v", 1.5)[1] is True
    assert judged("tune", "pout_min_dbm", -9.0)[1] is False
    assert judged("tune", "pout_min_dbm", -7.0)[1] is True


def test_figures_read_only_whole_numbers():
    figures = read_figures("f_ghz = 121.5\npout_dbm = -2.5E+00\nidd_ma = 68.6, vccd\n")
    assert figures == {"f_ghz": 121.5, "pout_dbm": -2.5, "idd_ma": 68.6}


def test_garbled_figures_are_not_read():
    assert read_figures("f_ghz = 2.0_5e+00\nspan = 1.5GHz\nstep = 1.2.3\n") == {}
