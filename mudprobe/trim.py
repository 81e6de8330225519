"""Trim search of the low corner, run by signoff as the trim command bench of either channel."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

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


# CHANNELS

@dataclass(frozen=True)
class Channel:
    """What the search of one channel needs: its fixture, target and sweep, and whether it has a chopper clock to hold."""

    name: str
    fixture: Path
    prefix: str
    title: str
    target_hz: float
    reference_hz: float
    start_hz: float
    stop_hz: float
    clocked: bool = False


AP = Channel(
    name="ap",
    fixture=FIXTURE,
    prefix="trim",
    title="mudprobe trim",
    target_hz=corner.TARGET_HZ,
    reference_hz=corner.REFERENCE_HZ,
    start_hz=START_HZ,
    stop_hz=STOP_HZ,
)

LFP_FIXTURE = FIXTURE.parent / "lfp_fixture.spice"

# The search holds the chopper clock in phase 1 at every code and runs the chosen code again
# in phase 2. The sweep reaches two decades under the 0.1 Hz row.
LFP = Channel(
    name="lfp",
    fixture=LFP_FIXTURE,
    prefix="lfp_trim",
    title="mudprobe_lfp trim",
    target_hz=0.3,
    reference_hz=100,
    start_hz=1e-3,
    stop_hz=10e3,
    clocked=True,
)

CHANNELS = {channel.name: channel for channel in (AP, LFP)}


# DECK

# Supply, reference and settle level of every deck of the search, before its own signal source.
PINS = """* SUPPLY AND PINS
vground vss 0 0
vsupply vdd vss {vdd}
vreference vref_source vss {vdd/2}
vsettle settle_source vss {vdd}
"""


def run_fresh(settings, name, text, run):
    """Write a deck, delete the last run's raw file and log, run it, and return its output, raw file and log.

    The raw file goes first, because ngspice can stop without writing one.
    """
    deck = settings.folder / f"{name}.spice"
    raw_file = settings.folder / f"{name}.raw"
    log = settings.folder / f"{name}.log"
    settings.folder.mkdir(parents=True, exist_ok=True)
    for stale in (raw_file, log):
        stale.unlink(missing_ok=True)
    deck.write_text(text)
    return run(deck, log), raw_file, log


def titled_plot(raw_file, title):
    """The raw file's last plot, refused when its title is not this run's deck."""
    plot = raw.read_plot(raw_file)
    if plot.title.lstrip("* ").strip() != title:
        raise BenchError(f"raw file {raw_file} is from '{plot.title}', not this run")
    return plot


# Clock level of each held phase. chop_clk high holds phase 1 and low holds phase 2.
CLOCK_LEVEL = {1: "{vdd}", 2: "0"}


def deck_name(code, channel=AP, phase=1):
    suffix = "_phase2" if phase == 2 else ""
    return f"{channel.prefix}_code{code}{suffix}"


def deck_title(code, channel=AP, phase=1):
    suffix = " phase 2" if phase == 2 else ""
    return f"{channel.title} code {code}{suffix}"


def deck_text(code, settings, channel=AP, phase=1):
    """AC deck at one code, with the clock of a clocked channel held in the given phase."""
    raw_name = deck_name(code, channel, phase) + ".raw"
    title = deck_title(code, channel, phase)
    clock = f"vclock clock_source vss {CLOCK_LEVEL[phase]}\n" if channel.clocked else ""
    clock_save = " v(chop_clk)" if channel.clocked else ""
    clock_check = (
        f'let clock_level = v(chop_clk) - v(vss)\necho "{CHECK_MARK} clock_level $&clock_level"\n'
        if channel.clocked
        else ""
    )

    return deck_head(title, settings) + f""".include "{channel.fixture}"

{PINS}vsignal sig vss dc 0 ac 1
{clock}
.save v(sample) v(sig) v(in) v(vref) v(vdd) v(vss) v(trim0) v(trim1) v(trim2) {LEG_NODE} {RB_CURRENT}{clock_save}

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
{clock_check}
* RESPONSE
ac dec {POINTS_PER_DECADE} {channel.start_hz:g} {channel.stop_hz:g}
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


def check_operating_point(code, checks, vdd, channel=AP, phase=1):
    """Raise on an operating point that is not the intended one at this corner, code and held phase."""
    expected = ("rb_current", "in_offset", "supply", "trim0_level", "trim1_level", "trim2_level", "leg_top")
    if channel.clocked:
        expected += ("clock_level",)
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

    if channel.clocked:
        level = checks["clock_level"]
        wanted = vdd if phase == 1 else 0.0
        if abs(level - wanted) > TRIM_LEVEL_TOLERANCE * vdd:
            raise BenchError(
                f"chop_clk sits at {level:.3g} V, not {wanted:g} V, so the choppers are not held in phase {phase}"
            )


# ONE CODE

def measure_code(code, settings, run=None, legs=None, channel=AP, phase=1):
    """Low corner at one code and held phase, from a fresh deck and a fresh raw file.

    The voltage across the trim legs at this code goes into legs, where one is given.
    """
    run = run or ngspice.run_deck
    name = deck_name(code, channel, phase)
    title = deck_title(code, channel, phase)
    where = f"code {code}" + (f" phase {phase}" if channel.clocked else "")
    try:
        output, raw_file, log = run_fresh(settings, name, deck_text(code, settings, channel, phase), run)
    except ngspice.SimulationError as error:
        raise BenchError(f"{where}: {error}") from None

    try:
        checks = printed_checks(output)
        check_operating_point(code, checks, settings.vdd, channel, phase)
    except BenchError as error:
        raise BenchError(f"{where}: {error} (log {log})") from None
    if legs is not None:
        legs[code] = checks["leg_top"]

    try:
        plot = titled_plot(raw_file, title)
        frequency, response = corner.channel_response(plot)
        check_sweep(frequency, channel)
        return corner.low_corner(frequency, response, channel.reference_hz)
    except (raw.RawFileError, corner.MeasureError, BenchError) as error:
        raise BenchError(f"{where}: {error}") from None


def check_sweep(frequency, channel=AP):
    start, stop = channel.start_hz, channel.stop_hz
    decades = math.log10(stop / start)
    if frequency.size < decades * POINTS_PER_DECADE:
        raise BenchError(f"sweep holds {frequency.size} points, fewer than {POINTS_PER_DECADE} a decade")
    if frequency[0] > start * 1.001 or frequency[-1] < stop * 0.999:
        raise BenchError(f"sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, short of {start:g} to {stop:g} Hz")


# SEARCH

def search(settings, run=None, legs=None, channel=AP):
    """Corner at every code and the code nearest the target."""
    f_low = {}
    for code in CODES:
        f_low[code] = measure_code(code, settings, run, legs, channel)
    try:
        chosen = corner.pick_code(f_low, channel.target_hz)
    except corner.MeasureError as error:
        raise BenchError(str(error)) from None
    return chosen, f_low


def figure_lines(chosen, f_low, legs=None, judged_hz=None):
    """Figure lines, with judged_hz as f_low_hz where the judged corner is not the chosen code's own."""
    judged_hz = f_low[chosen] if judged_hz is None else judged_hz
    lines = [
        f"f_low_hz = {judged_hz:.6g}",
        f"f_low_untrimmed_hz = {f_low[UNTRIMMED_CODE]:.6g}",
        f"code = {chosen}",
    ]
    lines += [f"f_low_code{code}_hz = {f_low[code]:.6g}" for code in CODES]
    if legs:
        lines.append(f"leg_vds_v = {min(legs.values()):.6g}")
    return lines


# VARIANT
# The chopped nodes reach in only through the pair's gate capacitance, so in periodic steady
# state chopping adds no DC current and no conductance at in. A static path at in can differ
# between the chopper states only, and the chopped pin sees the mean of the two, so the
# search judges the chosen code in both held phases instead of running a chopping transient.

def judged_corner(corners, target_hz):
    """The corner of whichever phase lies further from the target in ratio, phase 1 on a tie."""
    return max(corners.values(), key=lambda f_low: abs(math.log(f_low / target_hz)))


def search_lfp(settings, run=None, legs=None):
    """Search in phase 1, the chosen code again in phase 2, and the corner judged of the two."""
    chosen, f_low = search(settings, run, legs, LFP)
    corners = {1: f_low[chosen], 2: measure_code(chosen, settings, run, None, LFP, phase=2)}
    extra = [f"f_low_phase{phase}_hz = {corners[phase]:.6g}" for phase in corners]
    return chosen, f_low, judged_corner(corners, LFP.target_hz), extra


def channel_from(arguments):
    if not arguments:
        return AP
    if len(arguments) == 1 and arguments[0] in CHANNELS:
        return CHANNELS[arguments[0]]
    raise BenchError(f"arguments {' '.join(arguments)} name no channel; give none or one of {', '.join(CHANNELS)}")


def main(environ=None, arguments=None):
    environ = os.environ if environ is None else environ
    arguments = sys.argv[1:] if arguments is None else arguments
    where = f" at {environ['SIGNOFF_CORNER']}" if environ.get("SIGNOFF_CORNER") else ""
    try:
        channel = channel_from(arguments)
        settings = settings_from(environ)
        legs = {}
        judged_hz, extra = None, []
        if channel is LFP:
            chosen, f_low, judged_hz, extra = search_lfp(settings, legs=legs)
        else:
            chosen, f_low = search(settings, legs=legs)
    except BenchError as error:
        print(f"trim search failed{where}: {error}", file=sys.stderr)
        return 1

    for line in figure_lines(chosen, f_low, legs, judged_hz) + extra:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
