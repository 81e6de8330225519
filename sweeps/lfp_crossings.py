"""Writes sweeps/lfp_crossings.toml, the corners of make lfp-crossings."""
import sys
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = {"cold": 0, "hot": 70}
SUPPLIES = {"low": 1.62, "high": 1.98}
PASSIVES = ("low", "high")

# The variant's own ss_cold and ff_hot come with the included configuration.
INCLUDED = {("ss", "cold", "low", "high"), ("ff", "hot", "high", "low")}

HEAD = """\
# Crossing corners of the LFP variant, run outside CI by make lfp-crossings.
# Written by sweeps/lfp_crossings.py: every process at both ends of supply and temperature,
# with the resistors and capacitors low and high against the transistors. tt, ss_cold and
# ff_hot come from signoff/lfp.toml.
include = "signoff/lfp.toml"
"""


def corner(name, process, vdd, temp, passives):
    lines = ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    lines += [f'res = "{passives}"', f'cap = "{passives}"']
    return "\n".join(lines) + "\n"


def crossings():
    text = HEAD
    for process in PROCESSES:
        for temperature, temp in TEMPERATURES.items():
            for supply, vdd in SUPPLIES.items():
                for passives in PASSIVES:
                    if (process, temperature, supply, passives) in INCLUDED:
                        continue
                    name = f"{process}_{temperature}_{supply}_rc_{passives}"
                    text += corner(name, process, vdd, temp, passives)
    return text


if __name__ == "__main__":
    Path(sys.argv[1] if len(sys.argv) > 1 else "sweeps/lfp_crossings.toml").write_text(crossings())
