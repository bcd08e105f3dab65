import numpy as np
import pytest

from si_dsm import model_dc
from si_dsm.tracking import FULL_SCALE

PERIOD = 408.163e-9
VDD = 1.8


def core_samples(inputs_fs, clocks_each=240, polarity=1.0, state_sign=-1.0):
    """Samples of an ideal first-order loop, written as the core deck writes them: the held
    pair carries -v1 during p1, and y holds the decision from the fall of p1 to the next one."""
    points = []
    state = 0.0
    decision = 1.0
    time = 0.0
    step = PERIOD / 8
    for segment, input_fs in enumerate(inputs_fs):
        for _ in range(clocks_each):
            # P1: held state, then the decision at the falling edge
            for sub in range(8):
                clk = VDD if sub < 4 else 0.0
                if sub == 4:
                    decision = 1.0 if state > 0 else -1.0
                    decision *= polarity
                y = VDD if decision > 0 else 0.0
                held = state_sign * state * FULL_SCALE
                points.append((time, clk, y, VDD - y, input_fs * FULL_SCALE * 1e6, held / 2, -held / 2))
                time += step
            state += input_fs - decision * polarity
    return np.array(points)


def test_ideal_loop_reads_its_inputs():
    results = model_dc.transistor_windows(core_samples([0.4, -0.4]))
    assert [r["input_ua"] for r in results] == pytest.approx([2.6, -2.6])
    assert results[0]["estimate"] == pytest.approx(0.4, abs=2e-3)
    assert results[1]["estimate"] == pytest.approx(-0.4, abs=2e-3)


def test_state_sign_matters():
    # A state read with the wrong sign leaves the end-state correction with the wrong sign, which
    # the ideal loop shows as an error of twice the state change.
    right = model_dc.transistor_windows(core_samples([0.333, -0.333]))
    wrong = model_dc.transistor_windows(core_samples([0.333, -0.333], state_sign=1.0))
    assert right[0]["estimate"] == pytest.approx(0.333, abs=1e-9)
    assert abs(wrong[0]["estimate"] - 0.333) > 1e-3


def test_one_segment_fails():
    with pytest.raises(model_dc.ComparisonError):
        model_dc.transistor_windows(core_samples([0.4]))


def test_equal_y_and_y_bar_fail():
    data = core_samples([0.4, -0.4])
    data[:, 3] = data[:, 2]
    with pytest.raises(model_dc.ComparisonError):
        model_dc.transistor_windows(data)


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_worst_difference_in_either_order(first, second):
    transistors = [{"input_ua": 2.6, "estimate": 0.4}, {"input_ua": -2.6, "estimate": -0.4}]
    model = [{"input_ua": 2.6, "estimate": 0.4 + first}, {"input_ua": -2.6, "estimate": -0.4 - second}]
    assert model_dc.model_error_pct(transistors, model) == pytest.approx(2.0)


def test_different_inputs_fail():
    transistors = [{"input_ua": 2.6, "estimate": 0.4}]
    model = [{"input_ua": -2.6, "estimate": -0.4}]
    with pytest.raises(model_dc.ComparisonError):
        model_dc.model_error_pct(transistors, model)


def test_missing_sample_file_fails(tmp_path):
    with pytest.raises(model_dc.ComparisonError):
        model_dc.read_samples(tmp_path / "core_tran.txt")


def test_garbled_sample_file_fails(tmp_path):
    path = tmp_path / "core_tran.txt"
    path.write_text("time clk y yb mark sp sn\n0 0 0 1.8 2.6 0 0\n1e-9 0 zero 1.8 2.6 0 0\n2e-9 0 0 1.8 2.6 0 0\n")
    with pytest.raises(model_dc.ComparisonError):
        model_dc.read_samples(path)


def test_truncated_sample_file_fails(tmp_path):
    path = tmp_path / "core_tran.txt"
    path.write_text("time clk y yb mark sp sn\n0 0 0 1.8 2.6 0 0\n1e-9 0 0 1.8\n2e-9 0 0 1.8 2.6 0 0\n")
    with pytest.raises(model_dc.ComparisonError):
        model_dc.read_samples(path)


def test_plot_needs_both_transistor_results(tmp_path):
    from si_dsm import model_plots, model_run

    log = tmp_path / "command.log"
    log.write_text("input +2.600 uA: transistors +0.39783, model +0.39989 of the DAC level\n")
    with pytest.raises(model_run.ModelRunError):
        model_plots.transistor_points(log)
    log.write_text(log.read_text() + "input -2.600 uA: transistors -0.39889, model -0.40011 of the DAC level\n")
    assert model_plots.transistor_points(log) == [(2.6, 0.39783), (-2.6, -0.39889)]
