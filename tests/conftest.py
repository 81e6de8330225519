import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mudprobe import ngspice  # noqa: E402

RC_RESISTANCE = 100e3
RC_CAPACITANCE = 1e-6
RC_CORNER_HZ = 1 / (2 * math.pi * RC_RESISTANCE * RC_CAPACITANCE)


@pytest.fixture(scope="session")
def rc_raw_files(tmp_path_factory):
    """Binary and ASCII raw files of the plain RC high-pass deck, made by ngspice."""
    folder = tmp_path_factory.mktemp("rc")
    deck = folder / "rc_highpass.spice"
    shutil.copyfile(CASES / "rc_highpass.spice", deck)
    ngspice.run_deck(deck)
    return {"binary": folder / "rc_highpass.raw", "ascii": folder / "rc_highpass_ascii.raw"}


# SIGNOFF COMMAND BENCHES ON STAND-IN CELLS

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


def signoff_environment(folder, header, netlist, vdd="1.8"):
    """The variables that signoff sets for a command bench, pointed at stand-in files."""
    return {
        "SIGNOFF_HEADER": str(CASES / header),
        "SIGNOFF_NETLIST": str(CASES / netlist),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": vdd,
        "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1",
    }


def run_module(module, variables):
    env = dict(os.environ)
    env.update(variables)
    return subprocess.run(
        [sys.executable, "-m", module],
        cwd=ROOT,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )


def figures(stdout):
    """Figures printed as 'name = number', one a line, every line a figure."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"line '{line}' is not a figure"
        found[match[1]] = float(match[2])
    return found


def assert_failed(completed, *words):
    assert completed.returncode != 0
    assert not any(" = " in line for line in completed.stdout.splitlines())
    for word in words:
        assert word in completed.stderr


def run_without_signoff(module):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True, text=True)


def plot_bytes(name, variables, values, title="* stand-in bench"):
    """One plot of a binary ngspice raw file with a single point of real values."""
    lines = [
        f"Title: {title}",
        f"Plotname: {name}",
        "Flags: real",
        f"No. Variables: {len(variables)}",
        "No. Points: 1",
        "Variables:",
        *(f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(variables)),
        "Binary:",
    ]
    return ("\n".join(lines) + "\n").encode("ascii") + np.asarray(values, dtype="<f8").tobytes()
