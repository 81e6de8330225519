import math
import os
import sys
from pathlib import Path

from mudprobe import raw
from mudprobe.characterise import MeasureError, nef

RAW_FILE = "noise.raw"
OPERATING_PLOT = "Operating Point"
TOTAL_PLOT = "Integrated Noise"

# ngspice writes a vector under the name of its type, so these carry i() and v().
VALID_VECTOR = "valid"
SUPPLY_VECTOR = "i(supply_current)"
INPUT_TOTAL = "inoise_total"

# GROUPS
# Extraction renumbers each cell's devices, so devices are grouped by the cell's instance
# path and by the kit's device name, which the kit's wrapper gives its one MOS element.
CELLS = {
    "opamp": "xdut.xopamp.",
    "clamp": "xdut.xclamp.",
    "bias": "xdut.xbias.",
    "divider": "xdut.xdivider.",
}
CHANNEL = "xdut."
BENCH = "bench"
GROUPS = (*CELLS, BENCH)
OPAMP_TYPES = ("nfet_01v8", "pfet_01v8_lvt", "pfet_01v8")
NMOS = "nfet_01v8"
KIT_PREFIX = "sky130_fd_pr__"
FLICKER = "1overf"

SUM_TOLERANCE = 1e-6


# DEVICES

def vector_name(variable):
    """A raw file's variable without the v() that ngspice puts around a voltage."""
    if variable.lower().startswith("v(") and variable.endswith(")"):
        return variable[2:-1]
    return variable


def input_noise(plot):
    """Each device's and source's integrated input noise in V rms, by its name after inoise_total.

    ngspice names a device's figure inoise_total.NAME (BSIM4) or inoise_total_NAME (resistors)
    and each of its sources the same name with that separator and the source's name added.
    Names keep their leading separator, as in .m.xdut.xopamp.x0.msky130_fd_pr__nfet_01v8.
    """
    found = {}
    for index, variable in enumerate(plot.variables):
        name = vector_name(variable)
        if not name.startswith(INPUT_TOTAL) or name[len(INPUT_TOTAL):len(INPUT_TOTAL) + 1] not in (".", "_"):
            continue
        value = plot.values[index, 0].real
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name} holds {value}, not a noise voltage")
        found[name[len(INPUT_TOTAL):]] = value
    if not found:
        raise MeasureError("the raw file holds no device's noise; was .noise given a points-per-summary?")
    return found


def device_sources(names):
    """Each device's name with its sources' names by source, for names from input_noise."""
    known = set(names)
    sources = {}
    for name in names:
        separator = name[0]
        head, mark, tail = name.rpartition(separator)
        if mark and head in known and tail.isalnum():
            sources.setdefault(head, {})[tail] = name
    source_names = {name for found in sources.values() for name in found.values()}
    return {name: sources.get(name, {}) for name in names if name not in source_names}


def instance_path(name):
    """The device's path under the top, xdut.xopamp.x3.msky130_fd_pr__nfet_01v8, from its name."""
    instance = name[1:]
    letter, dot, path = instance.partition(".")
    if not dot:
        return instance
    if len(letter) != 1 or not path:
        raise MeasureError(f"noise figure {INPUT_TOTAL}{name} names no device")
    return path


def group(path):
    for cell, prefix in CELLS.items():
        if path.startswith(prefix):
            return cell
    if path.startswith(CHANNEL):
        raise MeasureError(f"device {path} lies in the channel but in none of its cells")
    return BENCH


def device_type(path):
    """The kit's device name without its prefix, nfet_01v8, or None for any other element."""
    element = path.rpartition(".")[2]
    if element[1:].startswith(KIT_PREFIX):
        return element[1 + len(KIT_PREFIX):]
    return None


# SHARES

def shares(plot):
    """Input noise power of each group, the op-amp's device types and its NMOS's parts, in V^2."""
    noise = input_noise(plot)
    powers = {name: value**2 for name, value in noise.items()}

    groups = dict.fromkeys(GROUPS, 0.0)
    found = dict.fromkeys(GROUPS, 0)
    types = dict.fromkeys(OPAMP_TYPES, 0.0)
    thermal = flicker = 0.0
    for device, sources in device_sources(noise).items():
        path = instance_path(device)
        if sources:
            summed = sum(powers[name] for name in sources.values())
            if abs(summed - powers[device]) > SUM_TOLERANCE * powers[device]:
                raise MeasureError(f"the noise sources of {path} do not add up to its total")
        cell = group(path)
        groups[cell] += powers[device]
        found[cell] += 1
        if cell != "opamp":
            continue

        kind = device_type(path)
        if kind not in types:
            raise MeasureError(f"op-amp device {path} is none of {', '.join(OPAMP_TYPES)}")
        types[kind] += powers[device]
        if kind != NMOS:
            continue

        # Every source but the flicker one counts as thermal, since the kit's gate current sources are silent.
        if FLICKER not in sources:
            raise MeasureError(f"op-amp NMOS {path} has no {FLICKER} source")
        flicker += powers[sources[FLICKER]]
        thermal += sum(powers[name] for source, name in sources.items() if source != FLICKER)

    for cell in GROUPS:
        if not found[cell]:
            raise MeasureError(f"the raw file holds no device of the {cell}")
        if groups[cell] <= 0:
            raise MeasureError(f"the {cell}'s devices make no noise")
    for kind in OPAMP_TYPES:
        if types[kind] <= 0:
            raise MeasureError(f"the op-amp has no noisy {kind} device")
    if thermal <= 0 or flicker <= 0:
        raise MeasureError("the op-amp's NMOS lack a thermal or a flicker part")
    return {"groups": groups, "types": types, "thermal": thermal, "flicker": flicker}


def single_value(plot, name):
    values = plot[name].real
    if values.size != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{name} in plot '{plot.name}' is not one number")
    return float(values[0])


def figures(path, temperature_c):
    """The bench's figures by name, in uVrms, uA and plain numbers."""
    operating = raw.read_plot(path, OPERATING_PLOT)
    if single_value(operating, VALID_VECTOR) != 1:
        raise MeasureError("the operating point is invalid (bias current or input error out of range)")
    supply_current = single_value(operating, SUPPLY_VECTOR)

    totals = raw.read_plot(path, TOTAL_PLOT)
    input_total = single_value(totals, f"v({INPUT_TOTAL})")
    found = shares(totals)

    # ngspice's total is the sum of the same figures, so the shares must meet it to rounding.
    summed = math.sqrt(sum(found["groups"].values()))
    if abs(summed / input_total - 1) > SUM_TOLERANCE:
        raise MeasureError(
            f"the shares add up to {1e6 * summed:.6g} uVrms against {1e6 * input_total:.6g} uVrms in all"
        )

    values = {f"{cell}_uvrms": 1e6 * math.sqrt(power) for cell, power in found["groups"].items()}
    values["shares_uvrms"] = 1e6 * summed
    values.update({f"opamp_{kind}_uvrms": 1e6 * math.sqrt(power) for kind, power in found["types"].items()})
    values[f"opamp_{NMOS}_thermal_uvrms"] = 1e6 * math.sqrt(found["thermal"])
    values[f"opamp_{NMOS}_flicker_uvrms"] = 1e6 * math.sqrt(found["flicker"])
    values["supply_ua"] = 1e6 * supply_current
    values["nef"] = nef(input_total, supply_current, temperature_c)
    return values


def environment_number(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set; signoff runs this after the noise deck")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} reads '{text}', not a number")
    return value


def main(arguments):
    try:
        if arguments:
            raise MeasureError("usage: python3 -m mudprobe.noise, as the noise bench's post script")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set; signoff runs this after the noise deck")
        values = figures(Path(folder) / RAW_FILE, environment_number("SIGNOFF_TEMP"))
    except (MeasureError, raw.RawFileError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
