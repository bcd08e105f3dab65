from pathlib import Path

import numpy as np
import pytest

from si_dsm import model_run

CASES = Path(__file__).parent / "cases"
NOMINAL = CASES / "model_nominal.txt"
IDEAL = CASES / "model_ideal.txt"
FIRST_ACTIVE = 9


def parameters(tmp_path, **changes):
    values = model_run.read_parameters(IDEAL)
    values.update(changes)
    return model_run.write_parameters(tmp_path / "parameters.txt", values)


def reference_loop(values, input_ua, clocks):
    """The interface's equations in uA, clock by clock from a zero state."""
    full_scale = values["full_scale_ua"]

    def error(phase, s, u):
        s, u = s / full_scale, u / full_scale
        return sum(values[f"error_{phase}_{i}{j}"] * s ** int(i) * u ** int(j)
                   for i, j in model_run.ERROR_TERMS)

    v1 = v2 = 0.0
    bits, states1, states2 = [], [], []
    for _ in range(clocks):
        y = 1.0 if v2 > values["comparator_offset_ua"] else -1.0
        held = v1 + input_ua + error("a", v1, input_ua)
        feedback1 = -values["dac1_plus_ua"] if y > 0 else values["dac1_minus_ua"]
        feedback2 = -values["dac2_plus_ua"] if y > 0 else values["dac2_minus_ua"]
        v1, v2 = held + feedback1 + error("b", held, feedback1), v2 + 0.5 * v1 + feedback2
        bits.append(y)
        states1.append(v1)
        states2.append(v2)
    return np.array(bits), np.array(states1), np.array(states2)


# PARAMETER FILE

def test_nominal_file_holds_the_plan_noise():
    values = model_run.read_parameters(NOMINAL)
    assert values["corner"] == "tt"
    assert values["dac1_plus_ua"] == 6.5
    assert values["noise_a_ua"] == values["noise_b_ua"] == 0.021
    assert all(values[f"error_b_{term}"] == 0 for term in model_run.ERROR_TERMS)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("noise_a_ua 0\n", ""), "no value for noise_a_ua"),
    (lambda text: text + "noise_a_ua 0\n", "repeats 'noise_a_ua'"),
    (lambda text: text + "noise_c_ua 0\n", "unknown name 'noise_c_ua'"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua 6.5x"), "no number for 'dac1_plus_ua'"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua nan"), "not finite"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua 6.5 uA"), "not a name and a value"),
])
def test_python_reader_refuses_a_bad_file(tmp_path, edit, message):
    path = tmp_path / "parameters.txt"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.read_parameters(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("noise_a_ua 0\n", ""), "no value for 'noise_a_ua'"),
    (lambda text: text + "noise_a_ua 0\n", "repeats 'noise_a_ua'"),
    (lambda text: text + "noise_c_ua 0\n", "unknown name 'noise_c_ua'"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua 6.5x"), "no number for 'dac1_plus_ua'"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua nan"), "no number for 'dac1_plus_ua'"),
    (lambda text: text.replace("dac1_plus_ua 6.5", "dac1_plus_ua 6.5 uA"), "not a name and a value"),
])
def test_model_refuses_a_bad_file(tmp_path, edit, message):
    path = tmp_path / "parameters.txt"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.run_dc(tmp_path / "run", path, 1.0, 20)


def test_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(model_run.ModelRunError, match="cannot open parameter file"):
        model_run.run_dc(tmp_path / "run", tmp_path / "absent.txt", 1.0, 20)


# LOOP

def test_reset_clocks_then_the_first_decisions(tmp_path):
    record = model_run.run_dc(tmp_path, IDEAL, 2.6, 12)
    assert np.all(record["bits"][:FIRST_ACTIVE] == -1)
    assert np.all(record["state1_ua"][:FIRST_ACTIVE] == 0)
    # From zero states y = -1, so the DAC adds its level: v1 = 2.6 + 6.5, v2 = 6.5.
    assert record["state1_ua"][FIRST_ACTIVE:] == pytest.approx([9.1, 5.2, 1.3], abs=1e-9)
    assert record["state2_ua"][FIRST_ACTIVE:] == pytest.approx([6.5, 4.55, 0.65], abs=1e-9)
    assert list(record["bits"][FIRST_ACTIVE:]) == [-1, 1, 1]


def test_model_follows_the_interface_equations(tmp_path):
    terms = model_run.ERROR_TERMS
    changes = {f"error_a_{term}": 0.011 * (k + 1) * (-1) ** k for k, term in enumerate(terms)}
    changes.update({f"error_b_{term}": -0.007 * (k + 2) * (-1) ** k for k, term in enumerate(terms)})
    changes.update(dac1_plus_ua=6.9, dac1_minus_ua=6.2, dac2_plus_ua=6.0, dac2_minus_ua=7.1,
                   comparator_offset_ua=0.35)
    path = parameters(tmp_path, **changes)
    clocks = 300
    record = model_run.run_dc(tmp_path / "run", path, 1.7, FIRST_ACTIVE + clocks)

    bits, states1, states2 = reference_loop(model_run.read_parameters(path), 1.7, clocks)
    assert np.array_equal(record["bits"][FIRST_ACTIVE:], bits)
    assert record["state1_ua"][FIRST_ACTIVE:] == pytest.approx(states1, abs=1e-6)
    assert record["state2_ua"][FIRST_ACTIVE:] == pytest.approx(states2, abs=1e-6)


@pytest.mark.parametrize("offset, first", [(-0.1, 1), (0.1, -1)])
def test_comparator_offset_sets_the_first_decision(tmp_path, offset, first):
    path = parameters(tmp_path, comparator_offset_ua=offset)
    record = model_run.run_dc(tmp_path / "run", path, 0.0, FIRST_ACTIVE + 1)
    assert record["bits"][FIRST_ACTIVE] == first


@pytest.mark.parametrize("plus, minus", [(7.0, 6.0), (6.0, 7.0)])
def test_dc_transfer_follows_the_dac_level_of_each_sign(tmp_path, plus, minus):
    path = parameters(tmp_path, dac1_plus_ua=plus, dac1_minus_ua=minus)
    clocks = 400
    record = model_run.run_dc(tmp_path / "run", path, 2.0, FIRST_ACTIVE + clocks)
    bits = record["bits"][FIRST_ACTIVE:]
    change = record["state1_ua"][-1] - record["state1_ua"][FIRST_ACTIVE - 1]
    # Every clock adds the input and subtracts the steered level of its sign.
    steered = np.where(bits > 0, plus, -minus)
    assert np.sum(steered) + change == pytest.approx(2.0 * clocks, abs=1e-6)
    assert np.mean(bits) > 0


@pytest.mark.parametrize("input_ua", [2.6, -2.6])
def test_input_offset_term_shifts_the_transfer(tmp_path, input_ua):
    path = parameters(tmp_path, error_a_00=0.65)
    clocks = 400
    record = model_run.run_dc(tmp_path / "run", path, input_ua, FIRST_ACTIVE + clocks)
    bits = record["bits"][FIRST_ACTIVE:]
    change = record["state1_ua"][-1] - record["state1_ua"][FIRST_ACTIVE - 1]
    corrected = (np.sum(bits) * 6.5 + change) / clocks
    assert corrected == pytest.approx(input_ua + 0.65, abs=1e-6)


# NOISE

@pytest.mark.parametrize("noise_a, noise_b", [(0.2, 0.0), (0.0, 0.2), (0.2, 0.1)])
def test_noise_of_each_phase(tmp_path, noise_a, noise_b):
    path = parameters(tmp_path, noise_a_ua=noise_a, noise_b_ua=noise_b)
    clocks = 4000
    record = model_run.run_dc(tmp_path / "run", path, 1.3, FIRST_ACTIVE + clocks)
    bits = record["bits"][FIRST_ACTIVE:]
    states = record["state1_ua"][FIRST_ACTIVE - 1:]
    added = np.diff(states) - 1.3 + 6.5 * bits
    assert np.mean(added) == pytest.approx(0.0, abs=0.02)
    assert np.std(added) == pytest.approx(np.hypot(noise_a, noise_b), rel=0.05)


def test_noise_comes_from_the_seed(tmp_path):
    path = parameters(tmp_path, noise_a_ua=0.1, noise_b_ua=0.1)
    first = model_run.run_dc(tmp_path / "first", path, 1.0, 200, seed=3)
    again = model_run.run_dc(tmp_path / "again", path, 1.0, 200, seed=3)
    other = model_run.run_dc(tmp_path / "other", path, 1.0, 200, seed=4)
    assert np.array_equal(first["state1_ua"], again["state1_ua"])
    assert not np.array_equal(first["state1_ua"], other["state1_ua"])


# RUN FAILURES

def test_compile_error_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb;\n  initial $display(\n endmodule\n")
    with pytest.raises(model_run.ModelRunError, match="iverilog failed"):
        model_run.compile_bench(bench, tmp_path)


def bench(tmp_path, body):
    path = tmp_path / "small_tb.sv"
    path.write_text(f"module small_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return model_run.compile_bench(path, tmp_path / "run", sources=())


def test_fatal_fails(tmp_path):
    compiled = bench(tmp_path, '    $fatal(1, "stop");')
    with pytest.raises(model_run.ModelRunError, match="vvp exited 1"):
        model_run.run(compiled, {})


def test_error_message_fails_with_exit_zero(tmp_path):
    compiled = bench(tmp_path, '    $error("bad");\n    $finish;')
    with pytest.raises(model_run.ModelRunError, match="reported a failure"):
        model_run.run(compiled, {})


def test_run_without_finish_fails(tmp_path):
    compiled = bench(tmp_path, '    $display("done = 1");')
    with pytest.raises(model_run.ModelRunError, match="before its \\$finish"):
        model_run.run(compiled, {})


def test_missing_output_and_figure_fail(tmp_path):
    compiled = bench(tmp_path, '    $display("done = 1");\n    $finish;')
    assert model_run.run(compiled, {}, required=("done",)).figures == {"done": 1.0}
    with pytest.raises(model_run.ModelRunError, match="wrote no"):
        model_run.run(compiled, {}, outputs=[tmp_path / "absent.txt"])
    with pytest.raises(model_run.ModelRunError, match="printed no peak"):
        model_run.run(compiled, {}, required=("peak",))


def test_dc_samples_with_a_missing_line_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("clock y state1_ua state2_ua\n0 0 0 0\n1 1 1.5 2.5\n")
    assert model_run.read_dc_samples(path, 2).shape == (2, 4)
    with pytest.raises(model_run.ModelRunError, match="expected 3 lines"):
        model_run.read_dc_samples(path, 3)
    path.write_text("clock y state1_ua state2_ua\n0 0 0 0\n1 x 1.5 2.5\n")
    with pytest.raises(model_run.ModelRunError, match="not numbers"):
        model_run.read_dc_samples(path, 2)
