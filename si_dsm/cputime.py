"""CPU time of each bench, from the ngspice logs and command logs of a signoff run."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
COMMAND = re.compile(r"^command_cpu_seconds = ([0-9.eE+-]+)\s*$")


class LogError(Exception):
    pass


def analysis_seconds(log):
    """The analysis time of one run's log, or None where ngspice printed none.

    ngspice's total grows over the analyses of a run and starts again after a reset, so the
    last figure before each drop is added up.
    """
    figures = []
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("Total analysis time"):
            match = ANALYSIS.match(line)
            if not match:
                raise LogError(f"{log}: cannot read '{line.strip()}'")
            figures.append(float(match.group(1)))
    if not figures:
        return None
    return sum(value for value, following in zip(figures, figures[1:] + [0.0]) if following < value)


def command_seconds(log):
    """The CPU time of a command bench's child processes, which it prints last, or None."""
    figures = []
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("command_cpu_seconds"):
            match = COMMAND.match(line)
            if not match:
                raise LogError(f"{log}: cannot read '{line.strip()}'")
            figures.append(float(match.group(1)))
    return figures[-1] if figures else None


def collect(spec_folder):
    spec_folder = Path(spec_folder)
    logs = sorted(list(spec_folder.glob("*/**/run.log")) + list(spec_folder.glob("*/**/command.log")))
    if not logs:
        raise LogError(f"no run.log or command.log under {spec_folder}")
    benches = defaultdict(lambda: {"runs": 0, "seconds": 0.0, "longest": 0.0, "untimed": 0})
    for log in logs:
        bench = log.relative_to(spec_folder).parts[0]
        entry = benches[bench]
        entry["runs"] += 1
        seconds = analysis_seconds(log) if log.name == "run.log" else command_seconds(log)
        if seconds is None:
            entry["untimed"] += 1
            continue
        entry["seconds"] += seconds
        entry["longest"] = max(entry["longest"], seconds)
    return dict(benches)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec of a signoff run")
    args = parser.parse_args(argv)
    try:
        benches = collect(args.spec_folder)
    except LogError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU minutes | Longest run, minutes | Runs with no time |")
    print("|---|---|---|---|---|")
    total = 0.0
    for bench, entry in sorted(benches.items()):
        total += entry["seconds"]
        print(f"| {bench} | {entry['runs']} | {entry['seconds'] / 60:.1f} | {entry['longest'] / 60:.1f} | "
              f"{entry['untimed']} |")
    print(f"| all benches | {sum(e['runs'] for e in benches.values())} | {total / 60:.1f} | | "
          f"{sum(e['untimed'] for e in benches.values())} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
