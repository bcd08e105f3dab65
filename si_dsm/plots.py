"""Plots for the datasheet, from the samples and logs that the top and supply_step benches write."""

import argparse
import re
import sys
from pathlib import Path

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


def wakeup_plot(samples, run_log, output, state_sign=-1.0, span_us=30.0):
    data = read_samples(samples)
    time, clk, bitstream, ready, mark, state_p, state_n = data[:, :7].T
    release = None
    for line in Path(run_log).read_text().splitlines():
        match = re.match(r"^t_pd_release\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            release = float(match.group(1))
    if release is None:
        raise TrackingError(f"{run_log} gives no t_pd_release")
    shown = time <= release + span_us * 1e-6
    state = state_sign * (state_p - state_n) / FULL_SCALE

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=80)
    upper.plot(time[shown] * 1e6, state[shown], lw=0.6, label="first integrator state")
    upper.set_ylabel("state (FS)")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(time[shown] * 1e6, ready[shown], lw=0.8, label="ready")
    lower.plot(time[shown] * 1e6, bitstream[shown] + 2.2 * np.max(ready), lw=0.4, label="bitstream")
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper left", fontsize=8)
    for axes in (upper, lower):
        axes.axvline(release * 1e6, color="tab:red", ls="--", lw=0.8)
    upper.text(release * 1e6, upper.get_ylim()[1], " pd falls", color="tab:red", va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


SHIFT_LINE = re.compile(r"^clock (\d+) edges ([-+0-9.eE]+) shift_pct ([-+0-9.eE]+)$")


def supply_step_plot(spec_folder, output, limit_pct=0.5):
    bench = Path(spec_folder) / "supply_step"
    runs = sorted(bench.rglob("run.log"))
    if not runs:
        raise TrackingError(f"no supply_step runs under {spec_folder}")
    colors = {}
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=80)
    for log in runs:
        clocks, shifts = [], []
        for line in log.read_text().splitlines():
            match = SHIFT_LINE.match(line.strip())
            if match:
                clocks.append(int(match.group(1)))
                shifts.append(float(match.group(3)))
        if len(clocks) != 25:
            raise TrackingError(f"{log} holds {len(clocks)} clocks, expected 25")
        corner = log.relative_to(bench).parts[0].split("_sample")[0]
        label = None if corner in colors else corner
        colors.setdefault(corner, f"C{len(colors)}")
        axes.plot(clocks, shifts, lw=0.6, marker=".", color=colors[corner], alpha=0.7, label=label)
    axes.axhline(limit_pct, color="tab:red", ls="--", lw=0.8, label="limit")
    axes.legend(loc="upper left", fontsize=8)
    axes.set_xlabel("clock")
    axes.set_ylabel("output shift (%FS)")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    tracking = commands.add_parser("tracking", help="state and bitstream mean of a top run")
    tracking.add_argument("samples")
    tracking.add_argument("output")
    wakeup = commands.add_parser("wakeup", help="release from power-down in a top run")
    wakeup.add_argument("samples")
    wakeup.add_argument("run_log")
    wakeup.add_argument("output")
    supply = commands.add_parser("supply-step", help="output shift of every supply_step run")
    supply.add_argument("spec_folder")
    supply.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.plot == "tracking":
            tracking_plot(args.samples, args.output)
        elif args.plot == "wakeup":
            wakeup_plot(args.samples, args.run_log, args.output)
        else:
            supply_step_plot(args.spec_folder, args.output)
    except TrackingError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
