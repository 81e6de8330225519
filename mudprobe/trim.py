"""Trim search of the low corner, run by signoff as the trim command bench."""

import math
import os
import sys

from mudprobe import corner, ngspice, raw
from mudprobe.deck import (
    FIXTURE,
    RB_CURRENT,
    BenchError,
    bias_check,
    check_bias_current,
    check_input_offset,
    deck_head,
    settings_from,
)

CODES = tuple(range(8))
UNTRIMMED_CODE = 4

TRIM_LEVEL_TOLERANCE = 0.1
LEG_NODE = "v(xdut.xclamp.vg)"
VDD_TOLERANCE_V = 1e-3

START_HZ = 0.01
STOP_HZ = 10e3
POINTS_PER_DECADE = 50

CHECK_MARK = "trim_check"


# DECK

def deck_name(code):
    return f"trim_code{code}"


def deck_title(code):
    return f"mudprobe trim code {code}"


def deck_text(code, settings):
    raw_name = deck_name(code) + ".raw"

    return deck_head(deck_title(code), settings) + f""".include "{FIXTURE}"

* SUPPLY AND PINS
vground vss 0 0
vsupply vdd vss {{vdd}}
vreference vref_source vss {{vdd/2}}
vsettle settle_source vss {{vdd}}
vsignal sig vss dc 0 ac 1

.save v(sample) v(sig) v(in) v(vref) v(vdd) v(vss) v(trim0) v(trim1) v(trim2) {LEG_NODE} {RB_CURRENT}

.control
set filetype=binary

* CODE
alterparam code={code}
reset

* OPERATING POINT
op
let in_offset = v(in) - v(vref)
let supply = v(vdd) - v(vss)
let trim0_level = v(trim0) - v(vss)
let trim1_level = v(trim1) - v(vss)
let trim2_level = v(trim2) - v(vss)
let leg_top = {LEG_NODE} - v(vss)
{bias_check(CHECK_MARK)}echo "{CHECK_MARK} in_offset $&in_offset"
echo "{CHECK_MARK} supply $&supply"
echo "{CHECK_MARK} trim0_level $&trim0_level"
echo "{CHECK_MARK} trim1_level $&trim1_level"
echo "{CHECK_MARK} trim2_level $&trim2_level"
echo "{CHECK_MARK} leg_top $&leg_top"

* RESPONSE
ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}
write {raw_name} v(sample) v(sig)
.endc

.end
"""


# OPERATING POINT

def printed_checks(output):
    try:
        return ngspice.printed_checks(output, CHECK_MARK)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def check_operating_point(code, checks, vdd):
    """Raise on an operating point that is not the intended one at this corner and code."""
    expected = ("rb_current", "in_offset", "supply", "trim0_level", "trim1_level", "trim2_level", "leg_top")
    missing = [name for name in expected if name not in checks]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)} from the operating point")

    supply = checks["supply"]
    if abs(supply - vdd) > VDD_TOLERANCE_V:
        raise BenchError(f"supply is {supply:.4g} V, not SIGNOFF_VDD = {vdd:g} V")

    check_bias_current(checks["rb_current"])
    check_input_offset(checks["in_offset"])

    for bit in range(3):
        level = checks[f"trim{bit}_level"]
        wanted = vdd if code >> bit & 1 else 0.0
        if abs(level - wanted) > TRIM_LEVEL_TOLERANCE * vdd:
            raise BenchError(f"trim{bit} sits at {level:.3g} V, not {wanted:g} V, so the code was not applied")


# ONE CODE

def measure_code(code, settings, run=None, legs=None):
    """Low corner at one code, from a fresh deck and a fresh raw file.

    The voltage across the trim legs at this code goes into legs, where one is given.
    """
    run = run or ngspice.run_deck
    name = deck_name(code)
    deck = settings.folder / f"{name}.spice"
    raw_file = settings.folder / f"{name}.raw"
    log = settings.folder / f"{name}.log"

    # Delete the last run's raw file first, because ngspice can stop without writing one.
    settings.folder.mkdir(parents=True, exist_ok=True)
    for stale in (raw_file, log):
        stale.unlink(missing_ok=True)
    deck.write_text(deck_text(code, settings))

    try:
        output = run(deck, log)
    except ngspice.SimulationError as error:
        raise BenchError(f"code {code}: {error}") from None

    try:
        checks = printed_checks(output)
        check_operating_point(code, checks, settings.vdd)
    except BenchError as error:
        raise BenchError(f"code {code}: {error} (log {log})") from None
    if legs is not None:
        legs[code] = checks["leg_top"]

    try:
        plot = raw.read_plot(raw_file)
        if plot.title.lstrip("* ").strip() != deck_title(code):
            raise BenchError(f"raw file {raw_file} is from '{plot.title}', not this run")
        frequency, response = corner.channel_response(plot)
        check_sweep(frequency)
        return corner.low_corner(frequency, response)
    except (raw.RawFileError, corner.MeasureError, BenchError) as error:
        raise BenchError(f"code {code}: {error}") from None


def check_sweep(frequency):
    decades = math.log10(STOP_HZ / START_HZ)
    if frequency.size < decades * POINTS_PER_DECADE:
        raise BenchError(f"sweep holds {frequency.size} points, fewer than {POINTS_PER_DECADE} a decade")
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < STOP_HZ * 0.999:
        raise BenchError(f"sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, short of {START_HZ:g} to {STOP_HZ:g} Hz")


# SEARCH

def search(settings, run=None, legs=None):
    """Corner at every code and the code nearest the target."""
    f_low = {}
    for code in CODES:
        f_low[code] = measure_code(code, settings, run, legs)
    try:
        chosen = corner.pick_code(f_low)
    except corner.MeasureError as error:
        raise BenchError(str(error)) from None
    return chosen, f_low


def figure_lines(chosen, f_low, legs=None):
    lines = [
        f"f_low_hz = {f_low[chosen]:.6g}",
        f"f_low_untrimmed_hz = {f_low[UNTRIMMED_CODE]:.6g}",
        f"code = {chosen}",
    ]
    lines += [f"f_low_code{code}_hz = {f_low[code]:.6g}" for code in CODES]
    if legs:
        lines.append(f"leg_vds_v = {min(legs.values()):.6g}")
    return lines


def main(environ=None):
    environ = os.environ if environ is None else environ
    where = f" at {environ['SIGNOFF_CORNER']}" if environ.get("SIGNOFF_CORNER") else ""
    try:
        settings = settings_from(environ)
        legs = {}
        chosen, f_low = search(settings, legs=legs)
    except BenchError as error:
        print(f"trim search failed{where}: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(chosen, f_low, legs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
