"""DC tracking of the modulator from the top bench's samples."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 6.5e-6
COLUMNS = 10


class TrackingError(Exception):
    pass


def read_samples(path):
    path = Path(path)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    if not path.is_file():
        raise TrackingError(f"no sample file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise TrackingError(f"{path} holds no samples")
    header = lines[0].split()
    if len(header) != COLUMNS:
        raise TrackingError(f"{path} has {len(header)} columns, expected {COLUMNS}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TrackingError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != COLUMNS:
        raise TrackingError(f"{path} has ragged lines")
    if not np.all(np.isfinite(data)):
        raise TrackingError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TrackingError(f"{path} has time that does not increase")
    return data


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def segments(time, mark):
    change = np.nonzero(np.abs(np.diff(mark)) > 1e-3)[0]
    starts = np.concatenate(([time[0]], time[change + 1]))
    ends = np.concatenate((time[change], [time[-1]]))
    result = []
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time <= end)
        result.append((start, end, float(np.median(mark[inside]))))
    return result


def steered_decisions(time, y, y_bar, dac, steer_times, threshold):
    """The decision that the first DAC steered at each time, +1 or -1, and the count of
    instants at which y and y_bar were equal."""
    # The steering switches are in triode, and their reported drain currents are off by their
    # conductance times the Newton voltage tolerance. So the side comes from their gates, y and
    # y_bar, and the current from the saturated cascode below them.
    current = np.abs(np.interp(steer_times, time, dac))
    if np.any(current < 0.5 * np.median(current)):
        raise TrackingError("the first DAC's current is missing at a steer time")
    y_high = np.interp(steer_times, time, y) > threshold
    y_bar_high = np.interp(steer_times, time, y_bar) > threshold
    # The DAC steers its current into the n output while y is high.
    steered = np.where(y_high, 1.0, -1.0)
    undecided = int(np.sum(y_high == y_bar_high))
    return steered, undecided


def last_window(edges, period, end, window):
    """Index k of the clock edge before the last window of a segment that ends at end: its
    decisions are those retimed at edges k + 2 to k + window + 1. None where it does not fit."""
    inside = np.nonzero(edges + period / 2 <= end - 1e-9)[0]
    if len(inside) == 0 or inside[-1] - window - 1 < 0:
        return None
    return int(inside[-1] - window - 1)


def corrected_mean(bits, state_start, state_end):
    """Bitstream mean over a window, corrected by the first integrator's change of state."""
    return (np.sum(bits) + state_end - state_start) / len(bits)


def track(data, window=200, settle=8, state_sign=1.0, full_scale=FULL_SCALE):
    time, clk, bitstream, ready, mark, state_p, state_n, y, y_bar, dac = data.T
    high = np.max(clk)
    if high <= 0:
        raise TrackingError("the clock never rises")
    threshold = high / 2
    edges = rising_edges(time, clk, threshold)
    if len(edges) < window + 3:
        raise TrackingError(f"only {len(edges)} clock edges")
    period = float(np.median(np.diff(edges)))
    ready_edges = rising_edges(time, ready, threshold)
    if len(ready_edges) == 0:
        raise TrackingError("ready never rises")
    t_ready = ready_edges[0]
    state = state_sign * (state_p - state_n) / full_scale

    results = []
    for start, end, input_ua in segments(time, mark):
        earliest = max(start, t_ready) + settle * period
        k = last_window(edges, period, end, window)
        if k is None or edges[k + 1] < earliest:
            continue
        bit_times = edges[k + 2:k + window + 2] + period / 2
        bits = np.where(np.interp(bit_times, time, bitstream) > threshold, 1.0, -1.0)
        steer_times = edges[k + 2:k + window + 2] - period / 4
        steered, undecided = steered_decisions(time, y, y_bar, dac, steer_times, threshold)
        state_start = np.interp(edges[k + 1] + period / 4, time, state)
        state_end = np.interp(edges[k + window + 1] + period / 4, time, state)
        estimate = corrected_mean(bits, state_start, state_end)
        expected = input_ua * 1e-6 / full_scale
        results.append({
            "input_ua": input_ua,
            "mean": bits.mean(),
            "state_change": state_end - state_start,
            "estimate": estimate,
            "error_pct": abs(estimate - expected) * 100,
            "disagreeing": int(np.sum(bits != steered)),
            "undecided": undecided,
        })
    if len(results) < 2:
        raise TrackingError(f"{len(results)} input segments of {window} clocks after ready, expected two")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples")
    parser.add_argument("--window", type=int, default=200)
    parser.add_argument("--settle", type=int, default=8)
    parser.add_argument("--state-sign", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        results = track(read_samples(args.samples), args.window, args.settle, args.state_sign)
    except TrackingError as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    for number, result in enumerate(results, 1):
        print(f"segment {number}: input {result['input_ua']:+.3f} uA, bit mean {result['mean']:+.4f}, "
              f"state change {result['state_change']:+.4f} FS, estimate {result['estimate']:+.4f} FS, "
              f"{result['disagreeing']} bits unlike the steered decision")
    print(f"disagreeing_clocks = {sum(r['disagreeing'] for r in results)}")
    print(f"undecided_clocks = {sum(r['undecided'] for r in results)}")
    for sign, name in ((1, "plus"), (-1, "minus")):
        chosen = [r["error_pct"] for r in results if np.sign(r["input_ua"]) == sign]
        if chosen:
            print(f"tracking_error_{name}_pct = {max(chosen):.4f}")
    print(f"tracking_error_pct = {max(r['error_pct'] for r in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
