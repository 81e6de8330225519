"""Trim search of the low corner, run by signoff as the trim command bench of either channel."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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

# The search holds the chopper clock in phase 1, and the chopping transient then shows
# what the static phase cannot see. The sweep reaches two decades under the 0.1 Hz row.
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


def deck_name(code, channel=AP):
    return f"{channel.prefix}_code{code}"


def deck_title(code, channel=AP):
    return f"{channel.title} code {code}"


def deck_text(code, settings, channel=AP, shunt_ohm=None, name=None, title=None):
    """AC deck at one code, with a resistor of shunt_ohm across in and vref where one is given."""
    raw_name = (name or deck_name(code, channel)) + ".raw"
    title = title or deck_title(code, channel)
    shunt = "" if shunt_ohm is None else f"\n* SHUNT FROM THE CHOPPING TRANSIENT\nrshunt in vref {shunt_ohm!r}\n"
    clock = "vclock clock_source vss {vdd}\n" if channel.clocked else ""
    clock_save = " v(chop_clk)" if channel.clocked else ""
    clock_check = (
        f'let clock_level = v(chop_clk) - v(vss)\necho "{CHECK_MARK} clock_level $&clock_level"\n'
        if channel.clocked
        else ""
    )

    return deck_head(title, settings) + f""".include "{channel.fixture}"

{PINS}vsignal sig vss dc 0 ac 1
{clock}{shunt}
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


def check_operating_point(code, checks, vdd, channel=AP):
    """Raise on an operating point that is not the intended one at this corner and code."""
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
        if abs(level - vdd) > TRIM_LEVEL_TOLERANCE * vdd:
            raise BenchError(f"chop_clk sits at {level:.3g} V, not {vdd:g} V, so the choppers are not held in phase 1")


# ONE CODE

def measure_code(code, settings, run=None, legs=None, channel=AP, shunt_ohm=None):
    """Low corner at one code, from a fresh deck and a fresh raw file.

    The voltage across the trim legs at this code goes into legs, where one is given.
    A shunt_ohm puts that resistor across in and vref, in a deck of its own name.
    """
    run = run or ngspice.run_deck
    name = deck_name(code, channel)
    title = deck_title(code, channel)
    if shunt_ohm is not None:
        name += "_shunt"
        title += " with shunt"
    try:
        output, raw_file, log = run_fresh(settings, name, deck_text(code, settings, channel, shunt_ohm, name, title), run)
    except ngspice.SimulationError as error:
        raise BenchError(f"code {code}: {error}") from None

    try:
        checks = printed_checks(output)
        check_operating_point(code, checks, settings.vdd, channel)
    except BenchError as error:
        raise BenchError(f"code {code}: {error} (log {log})") from None
    if legs is not None:
        legs[code] = checks["leg_top"]

    try:
        plot = titled_plot(raw_file, title)
        frequency, response = corner.channel_response(plot)
        check_sweep(frequency, channel)
        return corner.low_corner(frequency, response, channel.reference_hz)
    except (raw.RawFileError, corner.MeasureError, BenchError) as error:
        raise BenchError(f"code {code}: {error}") from None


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


# INPUT CURRENT WHILE CHOPPING
# in is forced 2 mV above and below vref by a source, with the clock running, and the
# mean current from that source over whole chop periods is the current into in.

FORCE_V = 2e-3

# F_CHOP_HZ is the fixture's f_chop. The window is found from the clock's own edges, so a
# fixture with a slower clock leaves too few edges and fails rather than averaging part periods.
F_CHOP_HZ = 50e3

# check_settled refuses a window whose halves differ, so a slower loop asks for more
# SETTLE_PERIODS instead of passing unsettled. Until the ripple loop has settled to
# microvolts, the op-amp's tail drifts and the pair's gate capacitance carries picoamperes
# into in. With in forced, the loop rings for about 2 ms at tt, so the window waits 2 ms.
SETTLE_PERIODS = 100

# The ripple loop's demodulator repeats every two periods, and the current of one period
# differs from the next by about 2 pA, so the window is taken in pairs of periods, ten
# pairs a half.
WINDOW_PERIODS = 40
MAX_STEP_S = 0.2e-6
CURRENT_CHECK_MARK = "input_check"
FORCE_TOLERANCE_V = 0.05e-3

# 0.2 pA at 2 mV is a 10 Gohm shunt, which moves a 0.3 Hz corner by 5%.
SETTLED_TOLERANCE_A = 0.2e-12


def input_deck_name(sign):
    return f"lfp_input_{'plus' if sign > 0 else 'minus'}"


def input_deck_title(code, sign):
    return f"mudprobe_lfp input current at code {code}, in {'above' if sign > 0 else 'below'} vref"


def input_deck_text(code, sign, settings):
    """Chopping transient at one code with in forced FORCE_V above or below vref."""
    raw_name = input_deck_name(sign) + ".raw"
    stop = (SETTLE_PERIODS + WINDOW_PERIODS + 1) / F_CHOP_HZ

    return deck_head(input_deck_title(code, sign), settings) + f""".include "{LFP_FIXTURE}"

{PINS}vsignal sig vss dc 0
vclock clock_source vss pulse(0 {{vdd}} {{0.5/f_chop}} {{edge}} {{edge}} {{0.5/f_chop-edge}} {{1/f_chop}})

* FORCED INPUT
* The source sits on vref_source rather than vref, so in holds still and the electrode's
* 1 nF carries no current that would add to the source's.
vforce in vref_source dc {sign * FORCE_V!r}

.save v(in) v(vref) v(vdd) v(vss) v(chop_clk) i(vforce) {RB_CURRENT}

.control
set filetype=binary

* CODE
alterparam code={code}
reset

* OPERATING POINT
* The pulse starts at vss, so this static point and its currents are phase 2's.
op
let in_offset = v(in) - v(vref)
let supply = v(vdd) - v(vss)
let static_current = -i(vforce)
{bias_check(CURRENT_CHECK_MARK)}echo "{CURRENT_CHECK_MARK} in_offset $&in_offset"
echo "{CURRENT_CHECK_MARK} supply $&supply"
echo "{CURRENT_CHECK_MARK} static_current $&static_current"

* CHOPPING
tran {MAX_STEP_S:g} {stop:g} 0 {MAX_STEP_S:g}
write {raw_name} v(chop_clk) i(vforce)
.endc

.end
"""


def window_edges(time, clock, vdd, settle_periods=SETTLE_PERIODS, window_periods=WINDOW_PERIODS):
    """Rising clock edges that bound the window's whole periods, after settle_periods edges."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    above = clock > vdd / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    needed = settle_periods + window_periods + 1
    if rising.size < needed:
        raise BenchError(f"chop_clk rose {rising.size} times, fewer than the {needed} that the window needs")

    def edge(index):
        before, after = rising[index], rising[index] + 1
        step = (vdd / 2 - clock[before]) / (clock[after] - clock[before])
        return time[before] + step * (time[after] - time[before])

    return np.array([edge(index) for index in range(settle_periods, needed)])


def whole_periods(time, clock, vdd, settle_periods=SETTLE_PERIODS, window_periods=WINDOW_PERIODS):
    """Start, middle and end of the window, at rising clock edges after settle_periods edges.

    The window holds window_periods whole periods, an even number, so that its halves are whole too.
    """
    edges = window_edges(time, clock, vdd, settle_periods, window_periods)
    return edges[0], edges[window_periods // 2], edges[-1]


def pair_median_current(time, current, edges):
    """Median over the edges' span of the mean current of each two whole periods.

    ngspice's current carries an occasional step of a fraction of a femtocoulomb in a single
    period, from its time-step control (about 13 pA for one period in 200 at tt), which the
    median leaves out where a mean would keep it.
    """
    if (len(edges) - 1) % 2:
        raise BenchError(f"{len(edges) - 1} periods do not make whole pairs")
    means = [mean_current(time, current, start, end) for start, end in zip(edges[:-2:2], edges[2::2])]
    return float(np.median(means))


def mean_current(time, current, start, end):
    """Mean of a current between two times, trapezoidal over the simulator's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise BenchError(f"window {start:g} to {end:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(
        ([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)])
    )
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - start))


def check_settled(first, second):
    """Refuse a window whose two halves disagree, because the loop was still settling or the run is too coarse."""
    if abs(second - first) > SETTLED_TOLERANCE_A:
        raise BenchError(
            f"mean current into in moved from {first * 1e12:.4g} to {second * 1e12:.4g} pA between the window's halves, "
            f"more than {SETTLED_TOLERANCE_A * 1e12:g} pA, so it had not settled"
        )


def check_forced_point(sign, checks, vdd):
    expected = ("rb_current", "in_offset", "supply", "static_current")
    missing = [name for name in expected if name not in checks]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)} from the operating point")
    if abs(checks["supply"] - vdd) > VDD_TOLERANCE_V:
        raise BenchError(f"supply is {checks['supply']:.4g} V, not SIGNOFF_VDD = {vdd:g} V")
    check_bias_current(checks["rb_current"])
    offset = checks["in_offset"]
    if abs(offset - sign * FORCE_V) > FORCE_TOLERANCE_V:
        raise BenchError(f"v(in) - vref is {offset * 1e3:.4g} mV, not {sign * FORCE_V * 1e3:g} mV")


def measure_input_current(code, sign, settings, run=None):
    """Static and chopping mean current into in, with in forced FORCE_V above (sign 1) or below (sign -1) vref."""
    run = run or ngspice.run_deck
    name = input_deck_name(sign)
    title = input_deck_title(code, sign)
    where = f"in {'above' if sign > 0 else 'below'} vref"

    try:
        output, raw_file, log = run_fresh(settings, name, input_deck_text(code, sign, settings), run)
        checks = ngspice.printed_checks(output, CURRENT_CHECK_MARK)
    except ngspice.SimulationError as error:
        raise BenchError(f"{where}: {error}") from None
    try:
        check_forced_point(sign, checks, settings.vdd)
        plot = titled_plot(raw_file, title)
        if plot.is_complex:
            raise BenchError(f"raw file {raw_file} holds no transient")
        time = plot["time"].real
        edges = window_edges(time, plot["v(chop_clk)"].real, settings.vdd)
        half = len(edges) // 2
        # ngspice's branch current flows from in through the source, so the current into in is its negative.
        current = -plot["i(vforce)"].real
        chopping = pair_median_current(time, current, edges)
        check_settled(pair_median_current(time, current, edges[:half + 1]), pair_median_current(time, current, edges[half:]))
    except (raw.RawFileError, BenchError) as error:
        raise BenchError(f"{where}: {error} (log {log})") from None
    return checks["static_current"], chopping


def shunt_ohm(static, chopping):
    """Resistance across in and vref that chopping adds, from the currents at +FORCE_V and -FORCE_V.

    static and chopping are pairs of (current above, current below). The static pair is
    the clamp's own R_p and any static path, which the AC runs already hold, so only the
    change that chopping makes is a shunt. None when chopping changes nothing.
    """
    conductance = ((chopping[0] - chopping[1]) - (static[0] - static[1])) / (2 * FORCE_V)
    if conductance == 0:
        return None
    return 1 / conductance


def input_lines(static, chopping, shunt, f_low_static):
    lines = [
        f"f_low_static_hz = {f_low_static:.6g}",
        f"input_above_pa = {chopping[0] * 1e12:.6g}",
        f"input_below_pa = {chopping[1] * 1e12:.6g}",
        f"input_static_above_pa = {static[0] * 1e12:.6g}",
        f"input_static_below_pa = {static[1] * 1e12:.6g}",
    ]
    lines.append(f"shunt_gohm = {shunt / 1e9:.6g}" if shunt is not None else "shunt_gohm = inf")
    return lines


# VARIANT

def search_lfp(settings, run=None, legs=None):
    """Search in phase 1, the input current while chopping at the chosen code, and the corner with its shunt."""
    chosen, f_low = search(settings, run, legs, LFP)
    above = measure_input_current(chosen, 1, settings, run)
    below = measure_input_current(chosen, -1, settings, run)
    static = (above[0], below[0])
    chopping = (above[1], below[1])
    shunt = shunt_ohm(static, chopping)

    # A negative shunt, chopping drawing less than the clamp alone, would lower the corner and,
    # as a negative resistor, can throw the AC run's operating point away, so only a shunt that
    # conducts enters the corner; the printed shunt_gohm keeps its sign.
    judged_hz = f_low[chosen]
    if shunt is not None and shunt > 0:
        judged_hz = measure_code(chosen, settings, run, None, LFP, shunt)
    return chosen, f_low, judged_hz, input_lines(static, chopping, shunt, f_low[chosen])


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
