import numpy as np
import pytest

from benches.macro import check_log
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
