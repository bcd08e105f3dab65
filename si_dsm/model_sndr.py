import argparse
import os
import resource
import sys
from pathlib import Path

from si_dsm import model_run, spectrum

TONE_BIN = 857
DEFAULT_DIRECTORY = Path("build/model_sndr")


def characterised_parameters(directory):
    """The parameter file of the run's corner, from the block simulations."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise model_run.ModelRunError(f"no signoff run environment ({error}), and no --parameters given") from None
    # Any failure of the block simulations ends the bench with its own message.
    try:
        from si_dsm import blocks

        parameters = blocks.shared_characterise(blocks.shared_folder(directory), netlist, header, vdd, corner)
    except Exception as error:
        raise model_run.ModelRunError(f"block characterisation failed: {error}") from error
    written = model_run.read_parameters(parameters)["corner"]
    if written != corner:
        raise model_run.ModelRunError(f"the block simulations wrote corner {written}, the run is at {corner}")
    return parameters


def measure(directory, parameters, seed):
    values = model_run.read_parameters(parameters)
    bits, run = model_run.run_sndr(directory / "model", parameters, seed=seed)
    result = spectrum.analyse_bits(bits, tone_bin=TONE_BIN)
    full_scale = values["full_scale_ua"]
    return {
        "sndr_db": result.sndr_db,
        "signal_dbfs": result.signal_dbfs,
        "peak_state1_fs": run.figures["peak_state1_ua"] / full_scale,
        "peak_state2_fs": run.figures["peak_state2_ua"] / full_scale,
        "model_cpu_seconds": run.cpu_seconds,
    }, values["corner"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the real-number model at -6 dBFS")
    parser.add_argument("--parameters", type=Path,
                        help="take this parameter file in place of the block simulations")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's sampled noise")
    parser.add_argument("--directory", type=Path, help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    directory = args.directory or Path(os.environ.get("SIGNOFF_DIR", DEFAULT_DIRECTORY))
    directory = directory.resolve()
    directory.mkdir(parents=True, exist_ok=True)
    try:
        parameters = args.parameters or characterised_parameters(directory)
        figures, corner = measure(directory, parameters, args.seed)
    except (model_run.ModelRunError, spectrum.SpectrumError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1

    print(f"model parameters: {parameters} (corner {corner})")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"command_cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
