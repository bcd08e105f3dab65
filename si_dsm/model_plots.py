import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from si_dsm import model_run, spectrum, tracking  # noqa: E402
from si_dsm.model_dc import RESET_CLOCKS, SETTLE, WINDOW  # noqa: E402

TRANSISTOR_LINE = re.compile(r"^input ([-+0-9.]+) uA: transistors ([-+0-9.]+), model ([-+0-9.]+) of the DAC level$")

# One period of the test tone: 857 cycles in 8192 decimated samples
RECORD_CLOCKS = 8192 * spectrum.DECIMATION


def spectrum_plot(bits_path, output):
    bits = spectrum.read_bits(bits_path)
    if bits.size < RECORD_CLOCKS:
        raise spectrum.SpectrumError(f"{bits.size} bits are fewer than the {RECORD_CLOCKS} of the plot")
    result = spectrum.analyse(spectrum.decimate(bits))

    magnitude = np.abs(spectrum.windowed_spectrum(bits, RECORD_CLOCKS))
    level = 20 * np.log10(np.maximum(magnitude, 1e-12))
    frequency = np.arange(level.size) * spectrum.CLOCK_HZ / RECORD_CLOCKS

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=80)
    axes.semilogx(frequency[1:], level[1:], lw=0.4, color="tab:blue", rasterized=True)
    axes.axvline(spectrum.BAND_HZ, color="tab:red", ls="--", lw=0.8, label="band edge, 9.6 kHz")
    axes.set_xlim(frequency[1], spectrum.CLOCK_HZ / 2)
    axes.set_ylim(-180, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model bitstream, SNDR {result.sndr_db:.1f} dB after sinc$^3$ decimation", fontsize=10)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    return result


def transistor_points(command_log):
    """Input and corrected bitstream mean of the transistors, from a model_dc run's log."""
    points = []
    for line in Path(command_log).read_text().splitlines():
        match = TRANSISTOR_LINE.match(line.strip())
        if match:
            points.append((float(match.group(1)), float(match.group(2))))
    if len(points) != 2:
        raise model_run.ModelRunError(f"{command_log} holds {len(points)} transistor results, expected two")
    return points


def dc_transfer_plot(parameters, command_log, output, directory, inputs_fs=np.linspace(-0.9, 0.9, 19)):
    full_scale_ua = tracking.FULL_SCALE * 1e6
    model = []
    for input_fs in inputs_fs:
        record = model_run.run_dc(directory, parameters, input_fs * full_scale_ua, RESET_CLOCKS + SETTLE + WINDOW + 1)
        start = RESET_CLOCKS + SETTLE
        states = record["state1_ua"] / full_scale_ua
        model.append(tracking.corrected_mean(record["bits"][start:start + WINDOW], states[start - 1],
                                             states[start + WINDOW - 1]))
    model = np.array(model)
    points = np.array(transistor_points(command_log))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=80)
    upper.plot(inputs_fs, model, lw=0.8, marker=".", label="model")
    upper.plot(points[:, 0] / full_scale_ua, points[:, 1], ls="none", marker="o", mfc="none",
               label="transistors")
    upper.set_ylabel("corrected mean")
    upper.legend(loc="upper left", fontsize=8)
    lower.plot(inputs_fs, 100 * (model - inputs_fs), lw=0.8, marker=".", label="model")
    lower.plot(points[:, 0] / full_scale_ua, 100 * (points[:, 1] - points[:, 0] / full_scale_ua), ls="none",
               marker="o", mfc="none", label="transistors")
    lower.set_ylabel("mean less input (%FS)")
    lower.set_xlabel(f"DC input (FS = {full_scale_ua} uA)")
    lower.legend(loc="lower left", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of the model's bitstream spectrum and DC transfer")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--bits", help="bitstream file of the model's sine bench")
    parser.add_argument("--dc", nargs=2, metavar=("PARAMETERS", "COMMAND_LOG"),
                        help="parameter file and command log of a model_dc run")
    parser.add_argument("--directory", default="build/model_plots", help="folder for the model's DC runs")
    args = parser.parse_args(argv)
    if (args.bits is None) == (args.dc is None):
        parser.error("give either --bits or --dc")
    try:
        if args.bits:
            spectrum_plot(args.bits, args.output)
        else:
            Path(args.directory).mkdir(parents=True, exist_ok=True)
            dc_transfer_plot(args.dc[0], args.dc[1], args.output, args.directory)
    except (spectrum.SpectrumError, model_run.ModelRunError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
