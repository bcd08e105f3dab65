"""Batch ngspice runs for the benches that simulate from a script."""

import os
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines that void a run although ngspice may still exit 0
FATAL = (
    "error:",
    "fatal",
    "simulation(s) aborted",
    "timestep too small",
    "no such vector",
    "unknown subckt",
    "could not find",
)


class SimulationError(Exception):
    pass


def write_deck(path, title, includes, body):
    """A deck with its title line, the .include lines and the body, written to path."""
    lines = [title] + [f".include {Path(include).resolve()}" for include in includes]
    Path(path).write_text("\n".join(lines) + "\n" + body)
    return Path(path)


def run(deck):
    """Run a deck in its own folder and return the log text. Raises on any failure."""
    deck = Path(deck).resolve()
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, ROOT=str(Path.cwd().resolve()))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck} (log {log})")
    lowered = text.lower()
    for marker in FATAL:
        if marker in lowered:
            line = next(line for line in text.splitlines() if marker in line.lower())
            raise SimulationError(f"{deck.name}: {line.strip()} (log {log})")
    return text

