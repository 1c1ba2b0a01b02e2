import numpy as np
import pytest

from benches.chirp_linearity import linearity, read_breakpoints, read_model_curve
from weytone import chirp_table
from weytone.chirp_table import CurveError, fit
from weytone.datasheet_plots import PlotError, figures, model_curve


def write(path, text):
    path.write_text(text)
    return path


def test_committed_table_is_read_whole():
    breakpoints = read_breakpoints()
    assert len(breakpoints) == chirp_table.BREAKPOINTS
    assert np.all(np.diff(breakpoints) > 0)


def test_straight_curve_has_no_failing_step_and_a_shifted_one_fails_every_step():
    vtune = np.arange(241) * 0.005
    curve = (vtune, 120.5 + 2.5 * vtune)
    breakpoints = fit(curve)
    error, step, failures = linearity(curve, breakpoints)
    assert failures == 0 and np.max(np.abs(error)) < 0.5
    error, step, failures = linearity((vtune, 120.5 + 2.5 * vtune + 0.002), breakpoints)
    assert failures == 513 and np.min(error) > 1.5


def test_garbled_model_curve_fails(tmp_path):
    with pytest.raises(CurveError):
        read_model_curve(tmp_path / "none.csv")
    with pytest.raises(CurveError):
        read_model_curve(write(tmp_path / "bad.csv", "vtune_v,f_ghz\n0.0,abc\n"))


def test_bench_figures_and_model_curve_are_read(tmp_path):
    log = write(tmp_path / "command.log",
                "# curve 0.00 V: 120.653 GHz, vbe 0.459 V, base 0.654 V, output 0.848 V, varactor branch 1 fF\n"
                "# curve 0.05 V: 120.700 GHz, vbe 0.458 V, base 0.654 V, output 0.424 V, varactor branch 1 fF\n"
                "f_error_max_ghz = 0.0243\n")
    assert figures(log) == {"f_error_max_ghz": 0.0243}
    tune, frequency, power = model_curve(log)
    assert list(tune) == [0.0, 0.05]
    # 0.848 V peak across 100 ohm is 3.595 mW
    assert power[0] == pytest.approx(5.557, abs=1e-3)
    assert power[0] - power[1] == pytest.approx(6.021, abs=1e-3)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(PlotError):
        figures(tmp_path / "none.log")
    with pytest.raises(PlotError):
        figures(write(tmp_path / "bad.log", "kvco_ratio = seven\n"))
    with pytest.raises(PlotError):
        model_curve(write(tmp_path / "empty.log", "f_error_max_ghz = 0.1\n"))


def test_agreement_record_needs_every_figure(tmp_path):
    from benches.model_record import RecordError, read_figures
    log = tmp_path / "command.log"
    lines = [f"f_{kind}_{tune}_ghz = 120.{k}" for k, (kind, tune) in
             enumerate((kind, tune) for kind in ("model", "transistors") for tune in ("0v0", "0v6", "1v2"))]
    log.write_text("\n".join(lines + ["f_error_max_ghz = 0.3"]) + "\n")
    assert read_figures(log)["f_error_max_ghz"] == 0.3
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(RecordError):
        read_figures(log)
