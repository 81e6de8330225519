"""Batch runs of ngspice with a check of what it printed."""

import re
import subprocess
from pathlib import Path

SPICEINIT_LINES = ("set num_threads=1", "set ngbehavior=hsa")

# A failed operating point is followed by ngspice's transient fallback, which exits 0,
# so the log is searched for these as well as for errors. Words are matched whole, so a
# file name that merely contains one, such as a test's folder, does not fail a run.
FAILURE_PATTERN = re.compile(
    r"\berror\b|\bsingular\b|timestep too small|source stepping failed|transient op"
    r"|iteration limit|no convergence|\baborted\b|not available|could not find",
    re.IGNORECASE,
)


class SimulationError(Exception):
    """An ngspice run that failed or reported a failure."""


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    lines = spiceinit.read_text().splitlines() if spiceinit.is_file() else []
    missing = [line for line in SPICEINIT_LINES if line not in (text.strip() for text in lines)]
    if missing or not spiceinit.is_file():
        spiceinit.write_text("".join(line + "\n" for line in lines + missing))


def failure_lines(output):
    """Lines that report a failure, each joined to the line it introduces when it ends in a colon."""
    lines = [line.strip() for line in output.splitlines()]
    failures = []
    for index, line in enumerate(lines):
        if not FAILURE_PATTERN.search(line):
            continue
        following = next((text for text in lines[index + 1:] if text), "")
        failures.append(f"{line} {following}" if line.endswith(":") and following else line)
    return failures


def printed_checks(output, mark):
    """Values that a deck echoed as lines of the mark, a name and a number, by name."""
    checks = {}
    for name, value in re.findall(rf"^{mark}\s+(\w+)\s+(\S+)\s*$", output, re.MULTILINE):
        try:
            checks[name] = float(value)
        except ValueError:
            raise SimulationError(f"printed {name} as '{value}', not a number") from None
    return checks


def run_deck(deck, log=None):
    """Run one deck with `ngspice -b` in its own folder and return what ngspice printed."""
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    prepare_folder(deck.parent)

    try:
        completed = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=deck.parent,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = completed.stdout
    log.write_text(output)

    failures = failure_lines(output)
    first = f": {failures[0]}" if failures else ""
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with status {completed.returncode}{first} (log {log})")
    if failures:
        raise SimulationError(f"ngspice reported '{failures[0]}' (log {log})")
    return output
