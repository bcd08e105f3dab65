"""Plots for the datasheet, from the samples that the top and loops benches write."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from si_dsm.tracking import FULL_SCALE, TrackingError, read_samples, rising_edges  # noqa: E402


def tracking_plot(samples, output, state_sign=-1.0):
    data = read_samples(samples)
    time, clk, bitstream, ready, mark, state_p, state_n = data[:, :7].T
    threshold = np.max(clk) / 2
    edges = rising_edges(time, clk, threshold)
    period = float(np.median(np.diff(edges)))
    bits = np.where(np.interp(edges + period / 2, time, bitstream) > threshold, 1.0, -1.0)
    state = state_sign * np.interp(edges + period / 4, time, state_p - state_n) / FULL_SCALE
    valid = np.interp(edges, time, ready) > threshold
    input_fs = np.interp(edges, time, mark) * 1e-6 / FULL_SCALE

    # MEAN OVER THE LAST 64 CLOCKS AFTER READY
    length = 64
    first = int(np.argmax(valid))
    mean = np.full(len(bits), np.nan)
    total = np.cumsum(bits[first:])
    mean[first + length:] = (total[length:] - total[:-length]) / length

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=80)
    upper.plot(edges * 1e6, state, lw=0.8, label="first integrator state")
    upper.set_ylabel("state (FS)")
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(edges * 1e6, mean, lw=0.8, label="bitstream, mean of 64 clocks")
    lower.plot(edges * 1e6, input_fs, lw=0.8, ls="--", label="input")
    lower.set_ylabel("FS")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples")
    parser.add_argument("output")
    parser.add_argument("--state-sign", type=float, default=-1.0)
    args = parser.parse_args(argv)
    try:
        tracking_plot(args.samples, args.output, args.state_sign)
    except TrackingError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
