import os
import stat
from pathlib import Path

import numpy as np
import pytest

from si_dsm import blocks

FS = blocks.FULL_SCALE_UA
VDD = 1.8
CASES = Path(__file__).parent / "cases"

# The test clocks of benches/model/integrator.sp
INPUTS = [-1, -1, 0.3, 1, 1, 1, 0.3, 0.3, -0.3, -0.65, -1, -1, -0.65, -0.3, -1, -0.3,
          1, 1, 1, 0.3, 1, 1, 1, 0.3]
DATA = [1, -1, 1, -1, -1, 1, -1, 1, -1, -1, 1, 1, 1, -1, -1, 1, -1, -1, 1, -1, 1, 1, 1, -1]


def cubic(coefficients):
    def error(s, u):
        return sum(c * (s / FS) ** i * (u / FS) ** j for (i, j), c in coefficients.items())
    return error


ERROR_A = cubic({(0, 0): 0.004, (1, 0): -0.011, (0, 1): -0.022, (2, 0): 0.002, (0, 2): 0.004,
                 (2, 1): 0.0016, (0, 3): -0.006})
ERROR_B = cubic({(0, 0): -0.003, (1, 0): -0.006, (0, 1): -0.024, (1, 1): 0.0008, (3, 0): 0.0005})


def integrator_samples(dac_plus=6.45, dac_minus=6.55, dac2_plus=6.40, dac2_minus=6.60,
                       copy_gain=0.5, data=DATA, error_a=ERROR_A, error_b=ERROR_B):
    """Samples of the integrator deck from an integrator with known errors, in A and V."""
    samples = {}
    state = 0.0
    for k, (x, y) in enumerate(zip(INPUTS, data), 1):
        signal = x * FS
        held_a = state + signal + error_a(state, signal)
        feedback = dac_plus if y > 0 else -dac_minus
        samples[(k, "input")] = signal
        samples[(k, "held_b")] = -state
        samples[(k, "copy")] = copy_gain * state
        samples[(k, "held_a")] = held_a
        samples[(k, "feedback")] = feedback
        samples[(k, "feedback2")] = dac2_plus if y < 0 else -dac2_minus
        samples[(k, "data1")] = VDD if y > 0 else 0.0
        samples[(k, "data2")] = VDD if y < 0 else 0.0
        state = held_a - feedback + error_b(held_a, -feedback)
    k = len(INPUTS) + 1
    samples[(k, "input")] = 0.0
    samples[(k, "held_b")] = -state
    samples[(k, "copy")] = copy_gain * state
    return {key: value * 1e-6 if not key[1].startswith("data") else value
            for key, value in samples.items()}


# FIT

def test_fit_recovers_every_term_and_keeps_state_and_input_apart():
    rng = np.random.default_rng(1)
    state = rng.uniform(-3.3, 3.3, 30) * FS
    step = rng.choice([-1, -0.65, -0.3, 0.3, 0.65, 1], 30) * FS
    known = {term: 0.001 * (n + 1) * (-1) ** n for n, term in enumerate(blocks.TERMS)}
    coefficients, rms = blocks.fit_error(state, step, cubic(known)(state, step))
    assert coefficients == pytest.approx([known[term] for term in blocks.TERMS], abs=1e-9)
    assert rms < 1e-9


def test_two_valued_input_leaves_its_powers_unresolved():
    rng = np.random.default_rng(2)
    state = rng.uniform(-3.3, 3.3, 24) * FS
    step = np.where(rng.random(24) > 0.5, 6.55, -6.45)
    coefficients, _ = blocks.fit_error(state, step, ERROR_B(state, step))
    found = dict(zip(blocks.TERMS, coefficients))
    assert found[(0, 2)] is None and found[(1, 2)] is None and found[(0, 3)] is None
    assert found[(0, 1)] == pytest.approx(-0.024, abs=1e-9)
    assert found[(3, 0)] == pytest.approx(0.0005, abs=1e-9)


@pytest.mark.parametrize("state, step, error", [
    ([], [], []),
    ([1.0, 2.0], [1.0], [0.0, 0.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0], [0.0, 0.0, 0.0]),
])
def test_fit_refuses_empty_ragged_or_nan_points(state, step, error):
    with pytest.raises(blocks.CharacterisationError):
        blocks.fit_error(state, step, error)


def test_fit_refuses_fewer_points_than_terms():
    with pytest.raises(blocks.CharacterisationError):
        blocks.fit_error([1.0, 2.0, 3.0], [1.0, -1.0, 0.5], [0.0, 0.1, 0.2])


# INTEGRATOR RUN

def test_integrator_errors_and_dac_levels_are_read_with_their_signs():
    figures = blocks.integrator_figures(integrator_samples(), VDD)
    assert figures["dac1_plus_ua"] == pytest.approx(6.45)
    assert figures["dac1_minus_ua"] == pytest.approx(6.55)
    assert figures["dac2_plus_ua"] == pytest.approx(6.40)
    assert figures["dac2_minus_ua"] == pytest.approx(6.60)
    assert figures["error_a_01"] == pytest.approx(-0.022, abs=1e-6)
    assert figures["error_a_10"] == pytest.approx(-0.011, abs=1e-6)
    assert figures["error_b_01"] == pytest.approx(-0.024, abs=1e-6)
    assert figures["error_b_02"] is None
    assert figures["error_fit_rms_a_na"] < 1e-3
    assert figures["replica_copy_gain"] == pytest.approx(1.0)
    assert figures["state_max_fs"] > 3.0 and figures["state_min_fs"] < -3.0


def test_dac_levels_in_the_other_order():
    figures = blocks.integrator_figures(integrator_samples(dac_plus=6.55, dac_minus=6.45), VDD)
    assert figures["dac1_plus_ua"] == pytest.approx(6.55)
    assert figures["dac1_minus_ua"] == pytest.approx(6.45)


def test_dac_steering_against_its_data_fails():
    samples = integrator_samples()
    for k in range(1, len(INPUTS) + 1):
        samples[(k, "data1")] = VDD - samples[(k, "data1")]
    with pytest.raises(blocks.CharacterisationError, match="dac1"):
        blocks.integrator_figures(samples, VDD)


def test_replica_that_disagrees_with_the_output_copy_fails():
    with pytest.raises(blocks.CharacterisationError, match="output copy"):
        blocks.integrator_figures(integrator_samples(copy_gain=0.25), VDD)


def test_missing_sample_fails():
    samples = integrator_samples()
    del samples[(7, "held_a")]
    with pytest.raises(blocks.CharacterisationError, match="held_a"):
        blocks.integrator_figures(samples, VDD)


def test_recorded_run_at_tt():
    text = (CASES / "blocks_integrator_tt.txt").read_text()
    samples, _ = blocks.parse_output(text)
    figures = blocks.integrator_figures(samples, VDD)
    assert figures["dac1_plus_ua"] == pytest.approx(6.4966, abs=1e-3)
    assert figures["error_a_01"] == pytest.approx(-0.0223, abs=1e-3)
    assert figures["error_fit_rms_a_na"] < 10
    assert figures["error_b_03"] is None


# COMPARATOR

def comparator_samples(offset_ua, currents_ua):
    samples = {}
    for k, current in enumerate(currents_ua, 1):
        high = current > offset_ua
        samples[(k, "comparator_input")] = current * 1e-6
        samples[(k, "y")] = VDD if high else 0.0
        samples[(k, "yb")] = 0.0 if high else VDD
    return samples


SWEEP = [1.5, -1.5, 0.5, -0.6, 0.2, -0.3, 0.09, -0.16, 0.05, -0.12, 0.02, -0.09, 0.0, -0.07]


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_comparator_offset_is_bracketed_with_its_sign(offset):
    current, high = blocks.comparator_points(comparator_samples(offset, SWEEP), VDD)
    found, half_width = blocks.comparator_offset(current, high)
    assert abs(found - offset) <= half_width
    assert half_width < 0.05
    assert np.sign(found) == np.sign(offset)


def test_comparator_that_never_flips_fails():
    current, high = blocks.comparator_points(comparator_samples(5.0, SWEEP), VDD)
    with pytest.raises(blocks.CharacterisationError, match="one way"):
        blocks.comparator_offset(current, high)


def test_comparator_out_of_order_fails():
    samples = comparator_samples(0.0, SWEEP)
    samples[(1, "y")], samples[(1, "yb")] = 0.0, VDD
    current, high = blocks.comparator_points(samples, VDD)
    with pytest.raises(blocks.CharacterisationError, match="decided -1"):
        blocks.comparator_offset(current, high)


def test_comparator_with_equal_outputs_fails():
    samples = comparator_samples(0.0, SWEEP)
    samples[(3, "yb")] = samples[(3, "y")]
    with pytest.raises(blocks.CharacterisationError, match="equal"):
        blocks.comparator_points(samples, VDD)


@pytest.mark.parametrize("offset, residual", [(0.04, -0.3), (-0.04, 0.05)])
def test_fine_sweep_lands_inside_the_bracket(offset, residual):
    test = np.array(blocks.COARSE_SWEEP_UA)
    current = 0.7 * test + residual
    fine = np.array(blocks.fine_sweep(test, current, current > offset))
    reached = 0.7 * fine + residual
    middle, half_width = blocks.comparator_offset(current, current > offset)
    assert len(fine) == blocks.FINE_POINTS
    assert np.all(np.abs(reached - middle) < half_width)
    combined = blocks.comparator_offset(np.concatenate([current, reached]),
                                        np.concatenate([current > offset, reached > offset]))
    assert abs(combined[0] - offset) <= combined[1] < 0.03


def test_fine_sweep_refuses_a_test_current_that_does_not_arrive():
    test = np.array(blocks.COARSE_SWEEP_UA)
    current = 0.01 * test + 0.001 * np.sign(test)
    with pytest.raises(blocks.CharacterisationError, match="reaches"):
        blocks.fine_sweep(test, current, current > 0)


def test_sweep_fills_the_comparator_deck(tmp_path):
    fills = blocks.sweep_fills([0.5, -0.25])
    deck = blocks.write_deck("comparator", tmp_path, tmp_path / "h", tmp_path / "n", fills)
    text = deck.read_text()
    assert ".param clocks = 2" in text
    assert "{ts + 0*period + 1n} 2.500000e-07" in text
    assert "{ts + 1*period + 1n} 1.250000e-07" in text
    assert "{ts + 2*period + 1n} 0.000000e+00)" in text


# NOISE

def noise_results(**changes):
    results = {"p1_a": 1.8, "p2_a": 0.0, "p1_b": 0.0, "p2_b": 1.8, "transfer_a": 3700.0,
               "transfer_b": 3740.0, "gate_noise_a": 134e-6, "gate_noise_b": 132e-6,
               "resistor_resistance": 185e3,
               "resistor_density": np.sqrt(4 * blocks.BOLTZMANN * 300.15 * 185e3)}
    results.update(changes)
    return results


def test_noise_is_referred_through_each_phase_transfer():
    figures = blocks.noise_figures(noise_results(), VDD, 27.0)
    assert figures["noise_a_ua"] == pytest.approx(134e-6 / 3700 * 1e6)
    assert figures["noise_b_ua"] == pytest.approx(132e-6 / 3740 * 1e6)


def test_silent_resistor_fails():
    with pytest.raises(blocks.CharacterisationError, match="res_high_po"):
        blocks.noise_figures(noise_results(resistor_density=1e-12), VDD, 27.0)


def test_phase_not_held_fails():
    with pytest.raises(blocks.CharacterisationError, match="pair B"):
        blocks.noise_figures(noise_results(p1_b=1.8, p2_b=0.0), VDD, 27.0)


def test_missing_noise_result_fails():
    results = noise_results()
    del results["gate_noise_b"]
    with pytest.raises(blocks.CharacterisationError, match="gate_noise_b"):
        blocks.noise_figures(results, VDD, 27.0)


# OUTPUT OF A RUN

def test_output_lines_are_read():
    samples, results = blocks.parse_output("noise\nsample 3 input -4.2E-06\nresult transfer_a 3691\n")
    assert samples == {(3, "input"): -4.2e-6}
    assert results == {"transfer_a": 3691.0}


@pytest.mark.parametrize("text", [
    "sample 3 input \n",
    "sample 3 input abc\n",
    "result transfer_a nan\n",
    "sample 3 input 1e-6\nsample 3 input 2e-6\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(blocks.CharacterisationError):
        blocks.parse_output(text)


def fake_ngspice(folder, monkeypatch, script):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")


def test_run_returns_the_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'sample 1 input 1e-6'\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    assert "sample 1 input" in blocks.run_deck(deck)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("script", [
    "echo 'Error: measure in_p_3 out of interval'\n",
    "echo 'sample 1 input 1e-6'\nexit 1\n",
    "echo 'Note: Transient op started' >&2\n",
])
def test_run_with_an_error_fails(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(blocks.CharacterisationError):
        blocks.run_deck(deck)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(blocks.CharacterisationError, match="PATH"):
        blocks.run_deck(deck)


# DECKS

@pytest.mark.parametrize("name", ["integrator", "comparator", "noise"])
def test_decks_fill_in_the_header_and_netlist(tmp_path, name):
    fills = blocks.sweep_fills([0.1]) if name == "comparator" else None
    deck = blocks.write_deck(name, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", fills)
    text = deck.read_text()
    assert "@" not in text
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {tmp_path / 'cells.spice'}" in text


def test_noise_deck_keeps_the_default_solver():
    assert "klu" not in (blocks.DECKS / "noise.sp").read_text().lower()


def test_integrator_deck_gives_every_sample_that_is_read():
    text = (blocks.DECKS / "integrator.sp").read_text()
    for name in ("input", "held_b", "copy", "held_a", "feedback", "feedback2", "data1", "data2"):
        assert f'echo "sample $&k {name} $&value"' in text
    assert f".param clocks = {blocks.CLOCKS}" in text


def test_template_without_placeholder_fails(tmp_path, monkeypatch):
    (tmp_path / "integrator.sp").write_text("title\n.include @HEADER@\n.end\n")
    monkeypatch.setattr(blocks, "DECKS", tmp_path)
    with pytest.raises(blocks.CharacterisationError, match="@NETLIST@"):
        blocks.write_deck("integrator", tmp_path, "h", "n")


def test_comparator_deck_without_its_sweep_fails(tmp_path):
    with pytest.raises(blocks.CharacterisationError, match="@CLOCKS@"):
        blocks.write_deck("comparator", tmp_path, "h", "n")


def test_header_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=1.62\n")
    assert blocks.header_supply(header, "1.62") == pytest.approx(1.62)
    assert blocks.header_temperature(header) == pytest.approx(-40)
    with pytest.raises(blocks.CharacterisationError):
        blocks.header_supply(header, 1.8)
    header.write_text("* ss\n.param vdd=1.62\n")
    with pytest.raises(blocks.CharacterisationError):
        blocks.header_temperature(header)


# PARAMETER FILE

def parameters():
    values = {"corner": "ss", "full_scale_ua": 6.5, "dac1_plus_ua": 5.49, "dac1_minus_ua": 5.51,
              "dac2_plus_ua": 5.48, "dac2_minus_ua": 5.52, "comparator_offset_ua": -0.004,
              "noise_a_ua": 0.036, "noise_b_ua": 0.035}
    for n, (i, j) in enumerate(blocks.TERMS):
        values[f"error_a_{i}{j}"] = 0.001 * n
        values[f"error_b_{i}{j}"] = None if j >= 2 else -0.001 * n
    return values


def test_parameter_file_round_trip(tmp_path):
    path = blocks.write_parameters(tmp_path / "p.txt", parameters(), {"error_fit_rms_a_na": 3.5})
    text = path.read_text()
    assert "written as 0: error_b_02 error_b_12 error_b_03" in text
    assert "estimate" in text
    read = blocks.read_parameters(path)
    assert read["corner"] == "ss"
    assert read["dac1_minus_ua"] == pytest.approx(5.51)
    assert read["error_b_12"] == 0.0
    assert read["error_a_03"] == pytest.approx(0.009)


@pytest.mark.parametrize("change", ["drop", "repeat", "extra", "text"])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = blocks.write_parameters(tmp_path / "p.txt", parameters(), {})
    lines = path.read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("noise_b_ua"))
    if change == "drop":
        del lines[index]
    elif change == "repeat":
        lines.append(lines[index])
    elif change == "extra":
        lines.append("noise_c_ua 0.01")
    else:
        lines[index] = "noise_b_ua low"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.CharacterisationError):
        blocks.read_parameters(path)


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["parameters.txt"]) == 2


# SHARED RUNS

def test_shared_characterisation_runs_once(tmp_path):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    netlist.write_text(".subckt a x\n.ends\n")
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    calls = []

    def fake(run, *args):
        calls.append(run)
        blocks.write_parameters(Path(run) / "parameters.txt", parameters(), {})

    first = blocks.shared_characterise(tmp_path / "blocks", netlist, header, 1.8, "tt", fake)
    second = blocks.shared_characterise(tmp_path / "blocks", netlist, header, 1.8, "tt", fake)
    assert first == second and len(calls) == 1
    netlist.write_text("* another bench\n.subckt a x\n.ends\n")
    assert blocks.shared_characterise(tmp_path / "blocks", netlist, header, 1.8, "tt", fake) == first
    netlist.write_text(".subckt a y\n.ends\n")
    third = blocks.shared_characterise(tmp_path / "blocks", netlist, header, 1.8, "tt", fake)
    assert third != first and len(calls) == 2


def test_shared_characterisation_fails_without_a_file(tmp_path):
    def fake(run, *args):
        pass

    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    netlist.write_text("*\n")
    header.write_text("*\n")
    with pytest.raises(blocks.CharacterisationError):
        blocks.shared_characterise(tmp_path / "blocks", netlist, header, 1.8, "tt", fake)


def test_shared_folder_lies_beside_the_bench_folders(tmp_path):
    run = tmp_path / "spec" / "model_dc" / "tt"
    run.mkdir(parents=True)
    assert blocks.shared_folder(run) == (tmp_path / "spec" / "blocks").resolve()


def test_copy_without_noise(tmp_path):
    source = blocks.write_parameters(tmp_path / "p.txt", parameters(), {})
    copy = blocks.without_noise(source, tmp_path / "dc" / "p.txt")
    read = blocks.read_parameters(copy)
    assert read["noise_a_ua"] == 0.0 and read["noise_b_ua"] == 0.0
    assert read["dac1_plus_ua"] == pytest.approx(5.49)
    assert blocks.read_parameters(source)["noise_a_ua"] == pytest.approx(0.036)
