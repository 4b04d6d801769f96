"""Running ngspice and reading its log."""

import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"(?m)^\s*(Error\b|ERROR\b|Fatal\b|error:)|Timestep too small|simulation\(s\) aborted|Unable to open|"
                   r"no such vector|failed!|Too (few|many) parameters for subcircuit|^Undefined parameter")


class SimulationError(RuntimeError):
    pass


def problems(log):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in log.split("\n") if ERROR.search(line)]


def run(deck, timeout=1800):
    """Run a deck in batch mode in its own folder, keep its log beside it, and return the log."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    found = problems(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck} (exit code {done.returncode}): {'; '.join(found[:3]) or 'no message'}")
    return log
