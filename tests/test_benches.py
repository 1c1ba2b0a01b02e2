import numpy as np
import pytest

from benches.loop_check import agrees
from benches.macro import check_log, mean_current_ma
from benches.pull import frequency as pull_frequency
from benches.startup import rising_edge
from benches.tune import divided_figures
from weytone.measure import MeasureError


@pytest.mark.parametrize("line", [
    "Note: Transient op started",
    " meas tran t1 when v(a)=0 rise=2 failed!",
    "doAnalyses: TRAN:  Timestep too small; trouble with q1",
])
def test_log_with_a_fallback_or_a_failed_measure_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"Circuit: bench\n{line}\nNo. of Data Rows : 10\n")
    with pytest.raises(MeasureError):
        check_log(tmp_path)


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: bench\nNo. of Data Rows : 10\n")
    check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        check_log(tmp_path)


def test_enable_edge_at_its_half_point():
    t = np.linspace(0, 1e-9, 1001)
    enable = np.clip((t - 0.2e-9) / 50e-12, 0, 1) * 3.3
    assert rising_edge(t, enable, 1.65) == pytest.approx(0.225e-9, abs=1e-13)


def test_enable_with_two_rising_edges_fails():
    t = np.linspace(0, 1e-9, 1001)
    enable = 3.3 * ((t > 0.2e-9) & (t < 0.4e-9) | (t > 0.6e-9))
    with pytest.raises(MeasureError):
        rising_edge(t, enable, 1.65)


@pytest.mark.parametrize("pole_hz, pole_rate, held", [
    (122.9e9, 76e9, True),
    (121.8e9, 70e9, True),
    (123.1e9, 70e9, False),
    (122.0e9, 77.1e9, False),
    (122.0e9, 62.9e9, False),
])
def test_pole_rule_on_frequency_and_rate(pole_hz, pole_rate, held):
    assert agrees(pole_hz, pole_rate, 122.0e9, 70e9) is held


def write_record(path, t, v):
    with open(path, "w") as handle:
        handle.write(" time v(outp) v(outn)\n")
        for row in zip(t, 1.5 + v / 2, 1.5 - v / 2):
            handle.write("".join(f" {value:.8e}" for value in row) + "\n")


def test_pull_record_with_a_gap_fails(tmp_path):
    t = np.arange(0, 1.3e-9, 0.09e-12)
    v = 0.4 * np.sin(2 * np.pi * 121.5e9 * t)
    write_record(tmp_path / "pull_matched.txt", t, v)
    assert pull_frequency(str(tmp_path), "pull_matched.txt") == pytest.approx(121.5e9, rel=1e-4)
    gap = (t < 1.0e-9) | (t > 1.0003e-9)
    write_record(tmp_path / "pull_90", t[gap], v[gap])
    with pytest.raises(MeasureError, match="gap"):
        pull_frequency(str(tmp_path), "pull_90")


# Divided figures of the tune bench

def divider_record(divided_hz, step=0.1e-12, stop=2e-9):
    t = np.arange(0, stop + step / 2, step)
    clock = np.sin(2 * np.pi * 120e9 * t)
    divided = 0.1 * np.tanh(4 * np.sin(2 * np.pi * divided_hz * t))
    return t, clock, divided, -divided


def test_tune_divided_figures_of_a_divider():
    error_ppm, dbm = divided_figures(*divider_record(30e9))
    assert error_ppm < 1
    assert -12 < dbm < -5


def test_tune_free_running_divider_gives_no_figures():
    assert divided_figures(*divider_record(17.6e9)) is None


def test_mean_supply_current_from_branch():
    t = np.linspace(0, 1e-9, 101)
    record = {"time": t, "vccd#branch": -11.7e-3 + 1e-3 * np.sin(2 * np.pi * 10e9 * t)}
    assert mean_current_ma(record, "vccd#branch") == pytest.approx(11.7, abs=1e-3)


def test_mismatch_split_reads_figures_strictly_and_counts_its_edits(tmp_path):
    from benches.mismatch_split import edit, figures_in
    assert figures_in("f_ghz = 121.5\npout_dbm = -2.0e+00\n", "run") == {"f_ghz": 121.5, "pout_dbm": -2.0}
    with pytest.raises(MeasureError):
        figures_in("f_ghz = 2.0_5e+00\n", "run")
    (tmp_path / "card.lib").write_text(".param a_mm = 1.0\n.param b_mm = 2.0\n")
    edit(tmp_path, "card.lib", r"^(\.param\s+\w+_mm\s*=\s*)(\S+)", r"\g<1>0", 2)
    assert (tmp_path / "card.lib").read_text() == ".param a_mm = 0\n.param b_mm = 0\n"
    with pytest.raises(MeasureError):
        edit(tmp_path, "card.lib", r"^(\.param\s+\w+_mm\s*=\s*)(\S+)", r"\g<1>0", 3)
