"""Writes sweeps/lfp_crossings.toml, the corners of make lfp-crossings."""
import sys
from pathlib import Path

from crossings import crossing_corners

# The variant's crossings take the resistors and capacitors low and high only, against
# the transistors. Its ss_cold and ff_hot come with the included configuration.
PASSIVES = ("low", "high")

HEAD = """\
# Crossing corners of the LFP variant, run outside CI by make lfp-crossings.
# Written by sweeps/lfp_crossings.py: every process at both ends of supply and temperature,
# with the resistors and capacitors low and high against the transistors. tt, ss_cold and
# ff_hot come from signoff/lfp.toml.
include = "signoff/lfp.toml"
"""


def crossings():
    return HEAD + crossing_corners(PASSIVES)


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "sweeps/lfp_crossings.toml").write_text(crossings())
