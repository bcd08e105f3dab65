"""Batch ngspice runs for the benches that simulate from a script."""

import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set numdgt=10
set rndseed=1
"""

# Lines of an ngspice log that void the run, although ngspice may still exit 0
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|unknown subckt"
    r"|could not find|singular matrix|transient op",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


def write_deck(path, title, includes, body):
    """A deck with its title line, the .include lines and the body, written to path."""
    lines = [title] + [f".include {Path(include).resolve()}" for include in includes]
    Path(path).write_text("\n".join(lines) + "\n" + body)
    return Path(path)


def run(deck):
    """Run one deck in its own folder and return its standard output. Raises on any failure."""
    deck = Path(deck).resolve()
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    progress = deck.with_suffix(".err")
    try:
        with open(log, "w") as out, open(progress, "w") as err:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck} (log {log})")
    for line in text.splitlines() + progress.read_text(errors="replace").splitlines():
        if FATAL.search(line):
            raise SimulationError(f"{deck.name}: {line.strip()} (log {log})")
    return text
