import math
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "si_dsm_model.sv"
SNDR_BENCH = ROOT / "model" / "model_sndr_tb.sv"
DC_BENCH = ROOT / "model" / "model_dc_tb.sv"
HARNESS = ROOT / "model" / "model_harness.sv"

ERROR_TERMS = ("00", "10", "01", "20", "11", "02", "30", "21", "12", "03")
PARAMETER_NAMES = (
    "corner", "full_scale_ua",
    "dac1_plus_ua", "dac1_minus_ua", "dac2_plus_ua", "dac2_minus_ua",
    "comparator_offset_ua", "noise_a_ua", "noise_b_ua",
    *(f"error_a_{term}" for term in ERROR_TERMS),
    *(f"error_b_{term}" for term in ERROR_TERMS),
)

TONE_CLOCKS = (8192 + 2) * 128
SETTLE_CLOCKS = 1024

# Lines with which Icarus reports a failure that may still exit 0
FAILURE = re.compile(r"^(FATAL|ERROR|VVP error|.*: error:)", re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.MULTILINE)


class ModelRunError(RuntimeError):
    pass


@dataclass
class Run:
    log: str
    cpu_seconds: float
    figures: dict = field(default_factory=dict)


# PARAMETER FILE

def read_parameters(path):
    """The parameter file as a dict, corner as text and every other value as a float, held
    to the rules that the model enforces."""
    path = Path(path)
    if not path.is_file():
        raise ModelRunError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelRunError(f"{path} line {number} is not a name and a value: {line!r}")
        name, text = fields
        if name not in PARAMETER_NAMES:
            raise ModelRunError(f"{path} line {number} has an unknown name {name!r}")
        if name in values:
            raise ModelRunError(f"{path} line {number} repeats {name!r}")
        if name == "corner":
            values[name] = text
            continue
        try:
            value = float(text)
        except ValueError:
            raise ModelRunError(f"{path} line {number} has no number for {name!r}: {text!r}") from None
        if not math.isfinite(value):
            raise ModelRunError(f"{path} line {number} has a value for {name!r} that is not finite")
        values[name] = value
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelRunError(f"{path} has no value for {', '.join(missing)}")
    return values


def write_parameters(path, values, comment=None):
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} {values[name]}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# COMPILE AND RUN

def figures(text):
    """The 'name = number' lines of a run's output."""
    result = {}
    for name, value in FIGURE.findall(text):
        try:
            result[name] = float(value)
        except ValueError:
            raise ModelRunError(f"figure {name} is not a number: {value!r}") from None
    return result


def compile_bench(bench, directory, sources=(MODEL, HARNESS)):
    """Compile the model with a bench into directory and return the vvp file."""
    if shutil.which("iverilog") is None:
        raise ModelRunError("iverilog is not installed")
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    compiled = directory / (Path(bench).stem + ".vvp")
    compiled.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(compiled), *map(str, sources), str(bench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not compiled.is_file():
        raise ModelRunError(f"iverilog failed on {bench}:\n{result.stdout}{result.stderr}")
    return compiled


def run(compiled, plusargs, outputs=(), required=()):
    """Run a compiled bench with vvp. Raises unless it exits 0 at its $finish, reports no
    failure, writes every file of outputs and prints every figure of required."""
    if shutil.which("vvp") is None:
        raise ModelRunError("vvp is not installed")
    compiled = Path(compiled).resolve()
    for output in outputs:
        Path(output).unlink(missing_ok=True)
    command = ["vvp", "-n", str(compiled), *(f"+{name}={value}" for name, value in plusargs.items())]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=compiled.parent, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    compiled.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise ModelRunError(f"vvp exited {result.returncode} on {compiled.name}:\n{log}")
    failure = FAILURE.search(log)
    if failure:
        raise ModelRunError(f"{compiled.name} reported a failure: {failure.group(0)}\n{log}")
    if "$finish called" not in log:
        raise ModelRunError(f"{compiled.name} stopped before its $finish:\n{log}")
    for output in outputs:
        if not Path(output).is_file() or Path(output).stat().st_size == 0:
            raise ModelRunError(f"{compiled.name} wrote no {output}")
    found = figures(log)
    missing = [name for name in required if name not in found]
    if missing:
        raise ModelRunError(f"{compiled.name} printed no {', '.join(missing)}")
    return Run(log=log, cpu_seconds=cpu_seconds, figures=found)


# BENCHES

def run_sndr(directory, parameters, seed=1, clocks=TONE_CLOCKS, settle=SETTLE_CLOCKS, amplitude_dbfs=-6.0):
    """The sine bench: returns its bits file and its run."""
    compiled = compile_bench(SNDR_BENCH, directory)
    bits = Path(directory).resolve() / "model_bits.txt"
    plusargs = {
        "parameters": Path(parameters).resolve(),
        "seed": seed,
        "bits": bits,
        "clocks": clocks,
        "settle": settle,
        "amplitude_dbfs": amplitude_dbfs,
    }
    result = run(compiled, plusargs, outputs=[bits],
                 required=("peak_state1_ua", "peak_state2_ua", "recorded_clocks"))
    if result.figures["recorded_clocks"] != clocks:
        raise ModelRunError(f"the sine bench recorded {result.figures['recorded_clocks']:.0f} clocks, not {clocks}")
    return bits, result


def read_dc_samples(path, clocks):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["clock", "y", "state1_ua", "state2_ua"]:
        raise ModelRunError(f"{path} does not begin with the DC bench's header")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelRunError(f"{path} has a line that is not numbers: {error}") from None
    if data.shape != (clocks, 4):
        raise ModelRunError(f"{path} holds {data.shape} values, expected {clocks} lines of 4")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] != np.arange(clocks)):
        raise ModelRunError(f"{path} has a value that is not finite or a clock out of order")
    if not np.all(np.isin(data[:, 1], (0.0, 1.0))):
        raise ModelRunError(f"{path} has a decision other than 0 or 1")
    return data


def run_dc(directory, parameters, input_ua, clocks, seed=1):
    """The DC bench at one input. Entry k of each array is gated clock k + 1: its decision as
    +1 or -1 and the states that its B phase leaves, in uA. The first 9 clocks are in reset."""
    compiled = compile_bench(DC_BENCH, directory)
    samples = Path(directory).resolve() / f"model_dc_{input_ua:+.4f}.txt"
    plusargs = {
        "parameters": Path(parameters).resolve(),
        "seed": seed,
        "input_ua": repr(float(input_ua)),
        "clocks": clocks,
        "samples": samples,
    }
    result = run(compiled, plusargs, outputs=[samples], required=("recorded_clocks",))
    data = read_dc_samples(samples, clocks)
    return {
        "bits": np.where(data[:, 1] > 0.5, 1.0, -1.0),
        "state1_ua": data[:, 2],
        "state2_ua": data[:, 3],
        "cpu_seconds": result.cpu_seconds,
    }
