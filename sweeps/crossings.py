"""Writes sweeps/crossings.toml, the corners of make crossings."""
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": 0, "hot": 70}
SUPPLIES = {"low": 1.62, "high": 1.98}
PASSIVES = (None, "low", "high")

# The specification's own corners come with the included configuration.
INCLUDED = {("ss", "cold", "low", "high"), ("ff", "hot", "high", "low")}

# The skewed processes also run at the nominal supply and temperature.
SKEWED = ("sf", "fs")

HEAD = """\
# Crossing corners of the specification's ranges, run outside CI by make crossings.
# Written by sweeps/crossings.py: every process at both ends of supply and temperature,
# with the resistors and capacitors typical, low and high, and the skewed processes at
# 1.8 V and 27 C. ss_cold and ff_hot come from signoff/mudprobe.toml.
include = "signoff/mudprobe.toml"
"""


def corner(name, process, vdd, temp, passives=None):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if passives:
        lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def crossing_corners(passives_corners):
    text = ""
    for process in PROCESSES:
        for temperature, temp in TEMPERATURES.items():
            for supply, vdd in SUPPLIES.items():
                for passives in passives_corners:
                    if (process, temperature, supply, passives) in INCLUDED:
                        continue
                    name = f"{process}_{temperature}_{supply}" + (f"_rc_{passives}" if passives else "")
                    text += corner(name, process, vdd, temp, passives)
    return text


def crossings():
    text = HEAD
    for process in SKEWED:
        text += corner(process, process, 1.8, 27)
    return text + crossing_corners(PASSIVES)


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "sweeps/crossings.toml").write_text(crossings())
