"""Folded noise estimate of the chopped LFP channel, run by signoff after the lfp_noise deck."""

import math
import os
import sys
from pathlib import Path

from mudprobe import raw
from mudprobe.characterise import MeasureError
from mudprobe.noise import device_sources, input_noise, instance_path, single_value

RAW_FILE = "lfp_noise.raw"
OPERATING_PLOT = "Operating Point"
TOTAL_PLOT = "Integrated Noise"

PHASES = (1, 2)
HARMONICS = (1, 3, 5, 7, 9)
BAND_START_HZ = 1.0
BAND_STOP_HZ = 300.0
# Each harmonic's run spans 300 Hz on either side of n f_chop, and the sidebands that fold
# into 1 Hz to 300 Hz take 299 Hz of each 300.
SIDEBAND_SHARE = (BAND_STOP_HZ - BAND_START_HZ) / BAND_STOP_HZ

# GROUPS
# The pair, its tail and the second stage lie outside the choppers and keep their noise
# at baseband. Every other device of the amplifier (the mirror legs, the choppers' own
# switches and the ripple loop that injects between them) has its noise moved to the odd
# harmonics of f_chop, so only its noise around those harmonics reaches the band.
AMPLIFIER = "xdut.xamp."
UNCHOPPED_PREFIXES = ("xtail", "xdriver", "xsource", "xmiller")
CELLS = {
    "clamp": "xdut.xclamp.",
    "bias": "xdut.xbias.",
    "divider": "xdut.xdivider.",
    "clock": "xdut.xclock.",
}
PAIR = "xpair"
GROUPS = ("chopped", "pair", "amplifier", *CELLS, "bench")
DEVICES_LISTED = 5


# FOLDING

def fold_weight(harmonic):
    """Share of the noise at n f_chop that square-wave chopping brings to baseband."""
    return (2 / (harmonic * math.pi)) ** 2


def folded_power(band_powers):
    """Baseband power of chopped devices from their powers around the odd harmonics.

    The series of weights sums to 1/2 over all odd n, so the harmonics above the last run
    are taken at the last run's power.
    """
    harmonics = sorted(band_powers)
    if tuple(harmonics) != HARMONICS:
        raise MeasureError(f"bands at harmonics {harmonics}, not {list(HARMONICS)}")
    power = sum(fold_weight(n) * band_powers[n] for n in harmonics)
    rest = 0.5 - sum(fold_weight(n) for n in harmonics)
    power += rest * band_powers[harmonics[-1]]
    return SIDEBAND_SHARE * power


# DEVICES

def group(path):
    if path.startswith(AMPLIFIER):
        instance = path[len(AMPLIFIER):]
        if instance.startswith(PAIR):
            return "pair"
        if instance.startswith(UNCHOPPED_PREFIXES):
            return "amplifier"
        return "chopped"
    for cell, prefix in CELLS.items():
        if path.startswith(prefix):
            return cell
    if path.startswith("xdut."):
        raise MeasureError(f"device {path} lies in the channel but in none of its cells")
    return "bench"


def device_powers(plot):
    """Each device's input noise power in V^2, by its instance path."""
    noise = input_noise(plot)
    return {instance_path(name): noise[name] ** 2 for name in device_sources(noise)}


# PHASES

def split_phases(plots):
    """The operating point and the six noise plots of each phase, in the deck's order."""
    phases = {}
    current = None
    for plot in plots:
        if plot.name == OPERATING_PLOT and "phase_number" in [name.lower() for name in plot.variables]:
            number = int(round(single_value(plot, "phase_number")))
            if number in phases:
                raise MeasureError(f"phase {number} appears twice in the raw file")
            current = phases[number] = {"operating": plot, "totals": []}
        elif plot.name == TOTAL_PLOT:
            if current is None:
                raise MeasureError("a noise plot comes before any phase's operating point")
            current["totals"].append(plot)
    if sorted(phases) != list(PHASES):
        raise MeasureError(f"the raw file holds phases {sorted(phases)}, not {list(PHASES)}")
    for number, phase in phases.items():
        if len(phase["totals"]) != 1 + len(HARMONICS):
            raise MeasureError(
                f"phase {number} holds {len(phase['totals'])} noise runs, not {1 + len(HARMONICS)}"
            )
    return phases


def estimate(phase):
    """Group powers of one phase in V^2, with the chopped group folded, and per-device figures."""
    if single_value(phase["operating"], "valid") != 1:
        raise MeasureError("the operating point is invalid (bias, input error or integrator out of range)")

    baseband, *bands = phase["totals"]
    devices = device_powers(baseband)
    band_devices = [device_powers(plot) for plot in bands]

    groups = dict.fromkeys(GROUPS, 0.0)
    chopped_baseband = 0.0
    listed = {}
    for path, power in devices.items():
        kind = group(path)
        if kind == "chopped":
            band_powers = {}
            for harmonic, found in zip(HARMONICS, band_devices):
                if path not in found:
                    raise MeasureError(f"device {path} is missing from the band at {harmonic} f_chop")
                band_powers[harmonic] = found[path]
            folded = folded_power(band_powers)
            groups["chopped"] += folded
            chopped_baseband += power
            listed[path] = (folded, "folded")
        else:
            groups[kind] += power
            listed[path] = (power, "unfolded")

    for kind in ("chopped", "pair", "clamp", "divider"):
        if groups[kind] <= 0:
            raise MeasureError(f"the {kind} group makes no noise")
    return groups, chopped_baseband, listed


def figure_lines(phases):
    lines = []
    for number in PHASES:
        groups, chopped_baseband, listed = estimate(phases[number])
        total = math.sqrt(sum(groups.values()))
        lines.append(f"in_uvrms = {1e6 * total:.6g}")
        lines.append(
            f"phase {number}: in_uvrms is an estimate, the chopped devices folded from "
            f"the odd harmonics of f_chop up to the ninth, the rest unfolded from the static-phase run"
        )
        for kind, power in groups.items():
            lines.append(f"phase{number}_{kind}_uvrms = {1e6 * math.sqrt(power):.6g}")
        lines.append(f"phase{number}_chopped_unfolded_uvrms = {1e6 * math.sqrt(chopped_baseband):.6g}")
        largest = sorted(listed.items(), key=lambda item: item[1][0], reverse=True)[:DEVICES_LISTED]
        for path, (power, how) in largest:
            lines.append(f"phase {number} estimate {path}: {1e6 * math.sqrt(power):.4g} uVrms, {how}")
    return lines


def main(arguments):
    try:
        if arguments:
            raise MeasureError("usage: python3 -m mudprobe.lfp_noise, as the lfp_noise bench's post script")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set; signoff runs this after the lfp_noise deck")
        lines = figure_lines(split_phases(raw.read_plots(Path(folder) / RAW_FILE)))
    except (MeasureError, raw.RawFileError, OSError) as error:
        print(f"lfp_noise: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
