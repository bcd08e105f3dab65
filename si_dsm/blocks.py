import argparse
import fcntl
import hashlib
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from si_dsm import ngspice

FULL_SCALE_UA = 6.5
DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"
CLOCKS = 24
BOLTZMANN = 1.380649e-23

# Ten cubic terms (I, J) of (s/FS)^I (u/FS)^J, in the order of the parameter file
TERMS = ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))

# A term whose normalised column lies this close to the span of the lower terms is not
# resolved by the points (a power of u where u takes two values, for example).
RESOLUTION = 1e-3

# The replica of pair B and the output copy (a = 0.5) must agree on the state within this.
COPY_GAIN_TOLERANCE = 0.05

# Test currents of the comparator's first sweep, in uA. The second sweep places ten currents
# inside the bracket that the first one leaves.
COARSE_SWEEP_UA = (2.0, -2.0, 1.0, -1.0, 0.5, -0.5, 0.25, -0.25, 0.0)
FINE_POINTS = 10

SAMPLE = re.compile(r"^sample (\d+) (\w+) (\S+)\s*$")
RESULT = re.compile(r"^result (\w+) (\S+)\s*$")

PARAMETER_NAMES = (
    ["corner", "full_scale_ua", "dac1_plus_ua", "dac1_minus_ua", "dac2_plus_ua", "dac2_minus_ua",
     "comparator_offset_ua", "noise_a_ua", "noise_b_ua"]
    + [f"error_a_{i}{j}" for i, j in TERMS]
    + [f"error_b_{i}{j}" for i, j in TERMS]
)


class CharacterisationError(Exception):
    pass


# DECKS AND RUNS

def write_deck(name, directory, header, netlist, fills=None, run_name=None):
    template = DECKS / f"{name}.sp"
    if not template.is_file():
        raise CharacterisationError(f"no deck template {template}")
    text = template.read_text()
    fills = dict(fills or {})
    fills["HEADER"] = str(Path(header).resolve())
    fills["NETLIST"] = str(Path(netlist).resolve())
    for key, value in fills.items():
        if f"@{key}@" not in text:
            raise CharacterisationError(f"{template} has no @{key}@")
        text = text.replace(f"@{key}@", value)
    left = re.search(r"@[A-Z]+@", text)
    if left:
        raise CharacterisationError(f"{template} needs {left.group(0)}")
    deck = Path(directory) / f"blocks_{run_name or name}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    """Run one deck in its folder and return its standard output."""
    try:
        return ngspice.run(deck)
    except ngspice.SimulationError as error:
        raise CharacterisationError(str(error)) from None


def parse_output(text):
    """The sample and result lines of a run, as {(clock, name): value} and {name: value}."""
    samples = {}
    results = {}
    for line in text.splitlines():
        if not line.startswith(("sample", "result")):
            continue
        match = SAMPLE.match(line) or RESULT.match(line)
        if not match:
            raise CharacterisationError(f"cannot read '{line.strip()}'")
        try:
            value = float(match.groups()[-1])
        except ValueError:
            raise CharacterisationError(f"not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"value not finite in '{line.strip()}'")
        if len(match.groups()) == 3:
            key = (int(match.group(1)), match.group(2))
            store = samples
        else:
            key = match.group(1)
            store = results
        if key in store:
            raise CharacterisationError(f"{key} given twice")
        store[key] = value
    return samples, results


def sample_array(samples, name, clocks, scale=1e6):
    missing = [k for k in clocks if (k, name) not in samples]
    if missing:
        raise CharacterisationError(f"no {name} sample for clock {missing[0]}")
    return np.array([samples[(k, name)] for k in clocks]) * scale


# FIRST INTEGRATOR

def fit_error(state, step, error, full_scale=FULL_SCALE_UA):
    """Least-squares fit of the error over the cubic terms that the points resolve.

    Returns the coefficients in the order of TERMS (None for a term not resolved) and the
    rms residual, all in the unit of the error.
    """
    state = np.asarray(state, float) / full_scale
    step = np.asarray(step, float) / full_scale
    error = np.asarray(error, float)
    if not (len(state) == len(step) == len(error)) or len(error) == 0:
        raise CharacterisationError("the error points are empty or ragged")
    if not np.all(np.isfinite(state) & np.isfinite(step) & np.isfinite(error)):
        raise CharacterisationError("an error point is not finite")

    accepted = []
    basis = np.zeros((len(error), 0))
    for i, j in TERMS:
        column = state ** i * step ** j
        norm = np.linalg.norm(column)
        if norm == 0:
            continue
        column = column / norm
        residual = column - basis @ (basis.T @ column)
        if np.linalg.norm(residual) < RESOLUTION:
            continue
        basis = np.column_stack([basis, residual / np.linalg.norm(residual)])
        accepted.append((i, j))
    if len(accepted) >= len(error):
        raise CharacterisationError(f"{len(error)} points cannot fit {len(accepted)} terms")

    matrix = np.column_stack([state ** i * step ** j for i, j in accepted])
    solution, *_ = np.linalg.lstsq(matrix, error, rcond=None)
    rms = float(np.sqrt(np.mean((error - matrix @ solution) ** 2)))
    found = dict(zip(accepted, solution))
    return [float(found[term]) if term in found else None for term in TERMS], rms


def integrator_figures(samples, supply, clocks=CLOCKS):
    """Error fits, DAC currents and the replica check from the integrator run, in uA."""
    steps = range(1, clocks + 1)
    after = range(2, clocks + 2)
    held_b_before = sample_array(samples, "held_b", steps)
    held_b_after = sample_array(samples, "held_b", after)
    held_a = sample_array(samples, "held_a", steps)
    signal = sample_array(samples, "input", steps)
    feedback = sample_array(samples, "feedback", steps)
    feedback2 = sample_array(samples, "feedback2", steps)
    data1 = sample_array(samples, "data1", steps, scale=1.0)
    data2 = sample_array(samples, "data2", steps, scale=1.0)
    copy = sample_array(samples, "copy", range(1, clocks + 2))

    # Pair B holds -v1, pair A holds x + v1, and a DAC pin current is y times its level.
    state_before = -held_b_before
    state_after = -held_b_after
    error_a = held_a - state_before - signal
    error_b = state_after - held_a + feedback
    coefficients_a, rms_a = fit_error(state_before, signal, error_a)
    coefficients_b, rms_b = fit_error(held_a, -feedback, error_b)

    figures = {}
    for name, current, data in (("dac1", feedback, data1), ("dac2", feedback2, data2)):
        plus = data > supply / 2
        if plus.all() or not plus.any():
            raise CharacterisationError(f"{name} was not steered both ways")
        figures[f"{name}_plus_ua"] = float(np.mean(current[plus]))
        figures[f"{name}_minus_ua"] = float(-np.mean(current[~plus]))
        if figures[f"{name}_plus_ua"] <= 0 or figures[f"{name}_minus_ua"] <= 0:
            raise CharacterisationError(f"{name} steers against its data")

    held = np.concatenate([state_before, state_after[-1:]])
    gain, offset = np.polyfit(held, copy, 1)
    residual = copy - (gain * held + offset)
    figures["replica_copy_gain"] = float(gain / 0.5)
    figures["replica_copy_offset_na"] = float(offset * 1e3)
    figures["replica_copy_residual_na"] = float(np.max(np.abs(residual)) * 1e3)
    if abs(gain / 0.5 - 1) > COPY_GAIN_TOLERANCE:
        raise CharacterisationError(
            f"the replica of pair B reads {gain / 0.5:.3f} times the output copy's state")

    for phase, coefficients in (("a", coefficients_a), ("b", coefficients_b)):
        for (i, j), value in zip(TERMS, coefficients):
            figures[f"error_{phase}_{i}{j}"] = value
    figures["error_fit_rms_a_na"] = rms_a * 1e3
    figures["error_fit_rms_b_na"] = rms_b * 1e3
    figures["state_min_fs"] = float(np.min(held) / FULL_SCALE_UA)
    figures["state_max_fs"] = float(np.max(held) / FULL_SCALE_UA)
    return figures


# COMPARATOR

def sweep_fills(currents_ua):
    """Clock count and test-current sources of the comparator deck for one sweep."""
    lines = ["* Clock k holds " + ", ".join(f"{value:.4f}" for value in currents_ua) + " uA."]
    for leg, sign in (("p", 1), ("n", -1)):
        lines.append(f"isweep{leg} 0 sweep{leg}_source pwl(0 0")
        level = 0.0
        for k, current in enumerate(list(currents_ua) + [0.0]):
            value = sign * current * 1e-6 / 2
            lines.append(f"+ {{ts + {k}*period}} {level:.6e} {{ts + {k}*period + 1n}} {value:.6e}")
            level = value
        lines[-1] += ")"
    return {"CLOCKS": str(len(currents_ua)), "SWEEP": "\n".join(lines)}


def comparator_points(samples, supply):
    """Current at the comparator's input (uA) and its decision (True for +1) on each clock."""
    clocks = sorted({k for k, name in samples if name == "comparator_input"})
    if not clocks:
        raise CharacterisationError("no comparator samples")
    current = sample_array(samples, "comparator_input", clocks)
    y = sample_array(samples, "y", clocks, scale=1.0)
    yb = sample_array(samples, "yb", clocks, scale=1.0)
    high = y > supply / 2
    if np.any(high == (yb > supply / 2)):
        raise CharacterisationError("the comparator left y and yb equal")
    return current, high


def comparator_offset(current, high):
    """Offset at the comparator input and half the width of its bracket, in uA."""
    current = np.asarray(current, float)
    high = np.asarray(high, bool)
    if high.all() or not high.any():
        raise CharacterisationError("the comparator decided one way over the whole sweep")
    below = float(np.max(current[~high]))
    above = float(np.min(current[high]))
    if below >= above:
        raise CharacterisationError(
            f"the comparator decided -1 at {below:.4f} uA and +1 at {above:.4f} uA")
    return (below + above) / 2, (above - below) / 2


def fine_sweep(test_ua, current_ua, high, points=FINE_POINTS):
    """Test currents that put the comparator's input inside the first sweep's bracket.

    Only part of the test current reaches the comparator, so the input is fitted as a line in
    the test current and inverted. The currents alternate about the middle of the bracket.
    """
    offset, half_width = comparator_offset(current_ua, high)
    gain, intercept = np.polyfit(test_ua, current_ua, 1)
    if gain <= 0.1:
        raise CharacterisationError(f"only {gain:.3f} of the test current reaches the comparator")
    targets = offset + half_width * np.linspace(-1, 1, points + 2)[1:-1]
    order = np.argsort(-np.abs(targets - offset), kind="stable")
    return [float((target - intercept) / gain) for target in targets[order]]


# SAMPLED NOISE

def header_temperature(header):
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise CharacterisationError(f"{header} sets no .temp")


def noise_figures(results, supply, temperature):
    """Input-referred sampled noise of each phase, in uA rms, with the deck's checks."""
    needed = ["p1_a", "p2_a", "p1_b", "p2_b", "transfer_a", "transfer_b", "gate_noise_a",
              "gate_noise_b", "resistor_density", "resistor_resistance"]
    missing = [name for name in needed if name not in results]
    if missing:
        raise CharacterisationError(f"no noise result {missing[0]}")
    if not (results["p1_a"] > 0.9 * supply and results["p2_a"] < 0.1 * supply):
        raise CharacterisationError("the phases were not held at p1 for pair A")
    if not (results["p2_b"] > 0.9 * supply and results["p1_b"] < 0.1 * supply):
        raise CharacterisationError("the phases were not held at p2 for pair B")

    thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * results["resistor_resistance"])
    ratio = results["resistor_density"] / thermal
    if not 0.9 < ratio < 1.1:
        raise CharacterisationError(f"res_high_po makes {ratio:.3f} of its thermal noise in .noise")

    figures = {"resistor_noise_ratio": ratio}
    for phase in ("a", "b"):
        transfer = results[f"transfer_{phase}"]
        if transfer <= 0:
            raise CharacterisationError(f"no transfer to the memory gates of pair {phase.upper()}")
        figures[f"noise_{phase}_ua"] = results[f"gate_noise_{phase}"] / transfer * 1e6
        figures[f"gate_noise_{phase}_uv"] = results[f"gate_noise_{phase}"] * 1e6
        figures[f"transfer_{phase}_kohm"] = transfer / 1e3
    return figures


def comparator_sweep(test_ua, run_name, directory, header, netlist, supply):
    deck = write_deck("comparator", directory, header, netlist, sweep_fills(test_ua), run_name)
    samples, _ = parse_output(run_deck(deck))
    current, high = comparator_points(samples, supply)
    if len(current) != len(test_ua):
        raise CharacterisationError(f"{deck.name} gave {len(current)} clocks, not {len(test_ua)}")
    return current, high


# PARAMETER FILE

def header_supply(header, vdd):
    """The supply that the decks will use, which must be the one asked for."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            value = float(match.group(1))
            if abs(value - float(vdd)) > 1e-9:
                raise CharacterisationError(f"{header} sets vdd = {value}, not {vdd}")
            return value
    raise CharacterisationError(f"{header} sets no vdd")


def measure(directory, netlist, header, vdd, corner):
    """Run the three block decks and return the parameters and the checks that go with them."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for path in (netlist, header):
        if not Path(path).is_file():
            raise CharacterisationError(f"no file {path}")
    supply = header_supply(header, vdd)
    temperature = header_temperature(header)

    samples, _ = parse_output(run_deck(write_deck("integrator", directory, header, netlist)))
    figures = integrator_figures(samples, supply)

    coarse = comparator_sweep(COARSE_SWEEP_UA, "comparator_coarse", directory, header, netlist, supply)
    fine = comparator_sweep(fine_sweep(COARSE_SWEEP_UA, *coarse), "comparator_fine", directory,
                            header, netlist, supply)
    offset, resolution = comparator_offset(np.concatenate([coarse[0], fine[0]]),
                                           np.concatenate([coarse[1], fine[1]]))
    figures["comparator_offset_ua"] = offset
    figures["comparator_offset_resolution_ua"] = resolution

    _, results = parse_output(run_deck(write_deck("noise", directory, header, netlist)))
    figures.update(noise_figures(results, supply, temperature))

    parameters = {"corner": corner, "full_scale_ua": FULL_SCALE_UA}
    for name in PARAMETER_NAMES[2:]:
        parameters[name] = figures.pop(name)
    return parameters, figures


def write_parameters(path, parameters, figures):
    unresolved = [name for name in PARAMETER_NAMES if parameters[name] is None]
    lines = [
        f"# si_dsm block parameters at corner {parameters['corner']}, from ngspice runs of the blocks",
        "# noise_a_ua and noise_b_ua are estimates from .noise with the phases held, not from a",
        "# periodic noise analysis.",
    ]
    if unresolved:
        lines.append("# Not resolved by the block simulation and written as 0: " + " ".join(unresolved))
    for name in sorted(figures):
        lines.append(f"# check {name} {figures[name]:.6g}")
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if name == "corner":
            if not re.fullmatch(r"\w+", str(value)):
                raise CharacterisationError(f"corner '{value}' is not a word")
            lines.append(f"corner {value}")
            continue
        value = 0.0 if value is None else float(value)
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} is not finite")
        lines.append(f"{name} {value:.6g}")
    # Written whole and then renamed, so that a run that stops while writing leaves no file for
    # the other model bench to take.
    staged = Path(path).with_suffix(".partial")
    staged.write_text("\n".join(lines) + "\n")
    staged.replace(path)
    return Path(path)


def read_parameters(path):
    """The parameter file as a dictionary; every name exactly once, nothing else."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES:
            raise CharacterisationError(f"{path}: cannot read '{line.strip()}'")
        if fields[0] in parameters:
            raise CharacterisationError(f"{path}: {fields[0]} given twice")
        if fields[0] == "corner":
            parameters["corner"] = fields[1]
            continue
        try:
            value = float(fields[1])
        except ValueError:
            raise CharacterisationError(f"{path}: {fields[0]} is not a number") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{path}: {fields[0]} is not finite")
        parameters[fields[0]] = value
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise CharacterisationError(f"{path}: no {missing[0]}")
    return parameters


def characterise(directory, netlist, header, vdd, corner, output=None):
    """Simulate the blocks at one corner in directory and write the model's parameter file."""
    parameters, figures = measure(directory, netlist, header, vdd, corner)
    output = Path(output) if output is not None else Path(directory) / "parameters.txt"
    return write_parameters(output, parameters, figures)


# SHARED RUNS
# model_sndr and model_dc simulate the same blocks at each corner. Whichever comes first
# characterises them in a folder named by its inputs, and the other waits for it and takes its
# parameter file.

def shared_folder(run_directory):
    """The folder beside the bench folders of a signoff run, <out>/spec/blocks for a run in
    <out>/spec/BENCH/CORNER."""
    return Path(run_directory).resolve().parents[1] / "blocks"


def inputs_key(netlist, header, vdd, corner):
    """A digest of everything that the block runs read. Comment lines of the netlist are left
    out, because signoff names the bench in the first one."""
    digest = hashlib.sha256()
    for line in Path(netlist).read_text().splitlines(keepends=True):
        if not line.startswith("*"):
            digest.update(line.encode())
    for path in [header, *sorted(DECKS.glob("*.sp")), Path(__file__)]:
        digest.update(Path(path).read_bytes())
    digest.update(f"{vdd} {corner}".encode())
    return digest.hexdigest()[:16]


def shared_characterise(folder, netlist, header, vdd, corner, characterise_blocks=None):
    """The parameter file of these inputs, simulated in folder/CORNER_KEY unless a run of
    another bench has written it there already."""
    for path in (netlist, header):
        if not Path(path).is_file():
            raise CharacterisationError(f"no file {path}")
    run = Path(folder) / f"{corner}_{inputs_key(netlist, header, vdd, corner)}"
    run.mkdir(parents=True, exist_ok=True)
    parameters = run / "parameters.txt"
    with open(run / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not parameters.is_file():
            (characterise_blocks or characterise)(run, netlist, header, vdd, corner)
    if not parameters.is_file():
        raise CharacterisationError(f"the block runs in {run} wrote no parameter file")
    read_parameters(parameters)
    return parameters


def without_noise(source, output):
    """A copy of a parameter file with both noise parameters 0."""
    lines = [f"# {source} with noise_a_ua and noise_b_ua set to 0"]
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("noise_a_ua", "noise_b_ua"):
            line = f"{fields[0]} 0"
        lines.append(line)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    read_parameters(output)
    return Path(output)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Simulate the blocks at the signoff run's corner and write the model's parameters.")
    parser.add_argument("parameter_file", help="output file; a relative path is taken in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    names = ["SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"blocks: {missing[0]} is not set; run inside a signoff command bench", file=sys.stderr)
        return 2
    directory = Path(os.environ["SIGNOFF_DIR"])
    output = Path(args.parameter_file)
    if not output.is_absolute():
        output = directory / output

    try:
        parameters, figures = measure(directory, os.environ["SIGNOFF_NETLIST"],
                                      os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_VDD"],
                                      os.environ["SIGNOFF_CORNER"])
        write_parameters(output, parameters, figures)
        written = read_parameters(output)
    except (CharacterisationError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name in PARAMETER_NAMES[1:]:
        print(f"{name} = {written[name]:.6g}")
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"command_cpu_seconds = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
