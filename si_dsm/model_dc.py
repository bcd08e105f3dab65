"""Model DC transfer against the transistors: the model_dc bench."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from si_dsm import ngspice, tracking

DECK = Path("benches/model_dc.sp")
TOP = Path("top/si_dsm.spice")
COLUMNS = ("time", "clk", "y", "y_bar", "mark", "state_p", "state_n")
WINDOW = 200
SETTLE = 8
RESET_CLOCKS = 10


class ComparisonError(Exception):
    pass


# TRANSISTORS

def transistor_run(directory, header, netlist):
    """Run the analog core's DC deck in directory and return its samples."""
    lines = DECK.read_text().splitlines(keepends=True)
    deck = ngspice.write_deck(Path(directory) / DECK.name, lines[0].rstrip(),
                              [header, netlist, TOP], "".join(lines[1:]))
    ngspice.run(deck)
    return read_samples(Path(directory) / "core_tran.txt")


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no sample file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or len(lines[0].split()) != len(COLUMNS):
        raise ComparisonError(f"{path} does not hold the {len(COLUMNS)} columns of the core run")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ComparisonError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ComparisonError(f"{path} has ragged or non-finite lines")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ComparisonError(f"{path} has time that does not increase")
    return data


def transistor_windows(data, window=WINDOW, settle=SETTLE):
    """Corrected bitstream mean of the last window of each input segment of the core run.

    The bit of a clock is y in the middle of p2, which the retiming flop takes at the next
    rising edge. The state is the first integrator's, read in p1 from the held pair B, which
    holds -v1.
    """
    time, clk, y, y_bar, mark, state_p, state_n = data.T
    threshold = np.max(clk) / 2
    if threshold <= 0:
        raise ComparisonError("the clock never rises")
    edges = tracking.rising_edges(time, clk, threshold)
    if len(edges) < RESET_CLOCKS + settle + window + 3:
        raise ComparisonError(f"only {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))
    state = -(state_p - state_n) / tracking.FULL_SCALE
    earliest = edges[RESET_CLOCKS - 1]

    results = []
    for start, end, input_ua in tracking.segments(time, mark):
        k = tracking.last_window(edges, period, end, window)
        if k is None or edges[k + 1] < max(start, earliest) + settle * period:
            continue
        decision_times = edges[k + 2:k + window + 2] - period / 4
        y_high = np.interp(decision_times, time, y) > threshold
        y_bar_high = np.interp(decision_times, time, y_bar) > threshold
        if np.any(y_high == y_bar_high):
            raise ComparisonError(f"y and y_bar equal in {int(np.sum(y_high == y_bar_high))} clocks")
        bits = np.where(y_high, 1.0, -1.0)
        state_start = np.interp(edges[k + 1] + period / 4, time, state)
        state_end = np.interp(edges[k + window + 1] + period / 4, time, state)
        results.append({"input_ua": input_ua,
                        "estimate": tracking.corrected_mean(bits, state_start, state_end)})
    if len(results) != 2:
        raise ComparisonError(f"{len(results)} input segments of {window} clocks, expected two")
    return results


# MODEL

def model_windows(directory, parameters, inputs_ua, window=WINDOW, settle=SETTLE):
    """Corrected bitstream mean of the model over the same window at each DC input."""
    from si_dsm import model_run

    results = []
    for input_ua in inputs_ua:
        record = model_run.run_dc(directory, parameters, input_ua, RESET_CLOCKS + settle + window + 1)
        bits = record["bits"][RESET_CLOCKS + settle:RESET_CLOCKS + settle + window]
        states = record["state1_ua"] / (tracking.FULL_SCALE * 1e6)
        state_start = states[RESET_CLOCKS + settle - 1]
        state_end = states[RESET_CLOCKS + settle + window - 1]
        results.append({"input_ua": input_ua,
                        "estimate": tracking.corrected_mean(bits, state_start, state_end)})
    return results


# COMPARISON

def model_error_pct(transistors, model):
    """Largest difference of the corrected means at equal inputs, in % of full scale."""
    if len(transistors) != len(model) or not transistors:
        raise ComparisonError("the model and the transistors ran different inputs")
    errors = []
    for ours, theirs in zip(transistors, model):
        if abs(ours["input_ua"] - theirs["input_ua"]) > 1e-6:
            raise ComparisonError(f"inputs differ: {ours['input_ua']} and {theirs['input_ua']} uA")
        errors.append(100 * abs(ours["estimate"] - theirs["estimate"]))
    return max(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model_dc: no signoff run environment ({error})", file=sys.stderr)
        return 1
    from si_dsm import blocks

    try:
        shared = blocks.shared_characterise(blocks.shared_folder(directory), netlist, header, vdd, corner)
        # The transistor run is a noiseless transient, so the model runs without noise as well.
        parameters = blocks.without_noise(shared, directory / "blocks" / "parameters.txt")
        transistors = transistor_windows(transistor_run(directory, header, netlist))
        model = model_windows(directory / "model", parameters, [w["input_ua"] for w in transistors])
        error = model_error_pct(transistors, model)
    except (ComparisonError, ngspice.SimulationError, blocks.CharacterisationError,
            RuntimeError) as error:
        print(f"model_dc: {error}", file=sys.stderr)
        return 1
    for ours, theirs in zip(transistors, model):
        print(f"input {ours['input_ua']:+.3f} uA: transistors {ours['estimate']:+.5f}, "
              f"model {theirs['estimate']:+.5f} of the DAC level")
    print(f"model_error_pct = {error:.4f}")
    print(f"command_cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
