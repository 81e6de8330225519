import math
import shutil
import sys
from pathlib import Path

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
