"""Model bench run by signoff: block runs, the Verilog-A model's parameters, and the model against the transistors."""

import math
import os
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from mudprobe import corner, ngspice, raw, trim
from mudprobe.deck import (
    FIXTURE,
    BenchError,
    bias_check,
    check_bias_current,
    check_input_offset,
    deck_head,
    settings_from,
)

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "mudprobe.osdi"
SURROUNDINGS = ROOT / "bench" / "surroundings.spice"
MONITOR = ROOT / "bench" / "monitor.spice"

# The bias and the monitor that reads its current, for every block deck.
BIAS = f"""xbias vdd vss pb nb mudprobe_bias
.include "{MONITOR}"
xmonitor vdd vss pb mudprobe_bias_monitor
"""

REFERENCE_HZ = 1e3
OPEN_LOOP_DC_HZ = 1.0
CLAMP_DC_HZ = 0.1

# The noise fit spans the flicker region and the recording band, and stops short of the
# high corner, above which the output's own noise dominates what is referred back.
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 10e3
FLICKER_SLOPES = np.round(np.arange(0.5, 1.501, 0.01), 2)

# The recording band's noise sweep. At 50 points a decade from 300 Hz there is no point at
# 7.5 kHz and ngspice ends below its stop, so it stops at 7.6 kHz, whose last point of
# 7.54 kHz takes in the whole band.
BAND_START_HZ = 300.0
NOISE_SWEEP_STOP_HZ = 7.6e3

TRIM_AGREEMENT = 0.01

# Less excess phase than this at the crossover is read as no second pole.
SECOND_POLE_PHASE = math.radians(0.05)

CHECK_MARK = "model_check"


class ModelError(Exception):
    """A block run, parameter or comparison that cannot be trusted."""


@dataclass(frozen=True)
class Parameters:
    rp: float
    cin: float
    c_vdd: float
    c_vss: float
    r_settle: float
    beta: float
    r_divider: float
    a0: float
    gbw: float
    f_second: float
    vos: float
    noise_white: float
    noise_flicker: float
    noise_exponent: float
    gain_vdd: float
    tau_vdd: float
    gain_vss: float
    tau_vss: float
    vdd_nominal: float

    def card(self, name="channel_model"):
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in fields(self))
        return f".model {name} mudprobe {values}"


# RESPONSES

def _sweep(frequency, values):
    try:
        return corner.checked_sweep(frequency, values)
    except corner.MeasureError as error:
        raise ModelError(str(error)) from None


def value_at(frequency, values, at_hz):
    """Complex value at one frequency, interpolated on a log frequency scale."""
    frequency, values = _sweep(frequency, values)
    if not frequency[0] * (1 - 1e-9) <= at_hz <= frequency[-1] * (1 + 1e-9):
        raise ModelError(f"{at_hz:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    log_frequency = np.log10(frequency)
    where = math.log10(at_hz)
    real = np.interp(where, log_frequency, values.real)
    imaginary = np.interp(where, log_frequency, np.imag(values))
    return complex(real, imaginary)


def open_loop(frequency, gain, beta):
    """DC gain, gain-bandwidth and second pole of an open-loop response, at the crossover of a loop of ratio beta.

    The second pole is the phase that the response loses at the crossover beyond its first
    pole's, and is zero where it loses none.
    """
    frequency, gain = _sweep(frequency, gain)
    if not 0 < beta <= 1:
        raise ModelError(f"divider ratio {beta} is not between 0 and 1")
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise ModelError("open-loop response holds a zero")
    a0 = abs(value_at(frequency, gain, OPEN_LOOP_DC_HZ))
    if a0 * beta <= 1:
        raise ModelError(f"open-loop gain {a0:.4g} at {OPEN_LOOP_DC_HZ:g} Hz leaves no loop gain with ratio {beta:.4g}")

    # CROSSOVER
    # The loop crosses over where |A| falls through 1 / beta.
    loop_db = 20 * np.log10(magnitude * beta)
    above = loop_db > 0
    falling = np.flatnonzero(above[:-1] & ~above[1:] & (frequency[:-1] >= OPEN_LOOP_DC_HZ))
    if falling.size == 0:
        raise ModelError(f"open-loop gain never falls through 1 / beta = {1 / beta:.4g}")
    index = falling[0]
    log_frequency = np.log10(frequency)
    step = loop_db[index] / (loop_db[index] - loop_db[index + 1])
    crossover = 10 ** (log_frequency[index] + step * (log_frequency[index + 1] - log_frequency[index]))
    gbw = crossover / beta

    # SECOND POLE
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise ModelError("open-loop response is inverted at the start of the sweep")
    crossover_phase = np.interp(math.log10(crossover), log_frequency, phase)
    excess = -crossover_phase - math.atan(crossover / (gbw / a0))
    if not excess < math.pi / 2:
        raise ModelError(f"open-loop phase at the crossover is {math.degrees(crossover_phase):.1f} degrees")
    f_second = crossover / math.tan(excess) if excess > SECOND_POLE_PHASE else 0.0
    return a0, gbw, f_second


def clamp_admittance(frequency, admittance):
    """Resistance of the clamp at low frequency and its capacitance at the reference frequency."""
    conductance = value_at(frequency, admittance, CLAMP_DC_HZ).real
    if not conductance > 0:
        raise ModelError(f"clamp conductance at {CLAMP_DC_HZ:g} Hz is {conductance:.4g} S, not positive")
    return 1 / conductance, capacitance(frequency, admittance)


def settle_resistance(frequency, admittance, rp):
    """On-resistance of the settle switch, from the clamp's admittance with settle_n low and R_p at the same code."""
    conductance = value_at(frequency, admittance, CLAMP_DC_HZ).real - 1 / rp
    if not conductance > 0:
        raise ModelError(
            f"settle switch adds {conductance:.4g} S to the clamp at {CLAMP_DC_HZ:g} Hz, so settle_n low does not close it"
        )
    return 1 / conductance


def signed_capacitance(frequency, admittance):
    """Capacitance from the susceptance at the reference frequency, with its sign."""
    value = value_at(frequency, admittance, REFERENCE_HZ).imag / (2 * math.pi * REFERENCE_HZ)
    if not math.isfinite(value):
        raise ModelError(f"capacitance at {REFERENCE_HZ:g} Hz is {value}")
    return value


def rail_coupling(frequency, current):
    """Capacitance from a rail into in, from the current that a unit rail drives into in.

    The schematic amplifier returns more current from vss than the rail couples in directly,
    so the coupling may come out negative, and the model takes it with its sign.
    """
    return signed_capacitance(frequency, current)


def capacitance(frequency, admittance):
    """Capacitance from the susceptance at the reference frequency, which must not be negative."""
    value = signed_capacitance(frequency, admittance)
    if not value >= 0:
        raise ModelError(f"capacitance at {REFERENCE_HZ:g} Hz is {value:.4g} F, not positive")
    return value


def _weighted_fit(columns, target):
    """Least-squares pair of non-negative terms, a term that comes out negative dropped and the other refitted."""
    first, second = np.linalg.lstsq(columns, target, rcond=None)[0]
    if second < 0:
        first, second = np.linalg.lstsq(columns[:, :1], target, rcond=None)[0][0], 0.0
    elif first < 0:
        first, second = 0.0, np.linalg.lstsq(columns[:, 1:], target, rcond=None)[0][0]
    return float(first), float(second)


def noise_fit(frequency, density):
    """White density, flicker density at 1 Hz (both in V^2/Hz) and flicker slope, fitted to a density in V/rtHz.

    Each point is weighed by its own size, and the slope is the one of FLICKER_SLOPES
    that leaves the smallest error.
    """
    frequency, density = _sweep(frequency, density)
    density = np.abs(density)
    if np.any(density <= 0):
        raise ModelError("noise density holds a zero")
    power = density**2
    target = np.ones_like(frequency)

    best = None
    for slope in FLICKER_SLOPES:
        columns = np.column_stack([1 / power, 1 / (frequency**slope * power)])
        white, flicker = _weighted_fit(columns, target)
        residual = float(np.sum((columns @ np.array([white, flicker]) - 1) ** 2))
        if best is None or residual < best[0]:
            best = (residual, white, flicker, float(slope))
    _, white, flicker, slope = best
    if white < 0 or flicker < 0 or white + flicker <= 0:
        raise ModelError("noise density fits no positive white or flicker term")
    return white, flicker, slope


def noise_fit_error(frequency, density, white, flicker, slope):
    """Largest error of the fitted density over the sweep, as a fraction of the density."""
    frequency, density = _sweep(frequency, density)
    fitted = np.sqrt(white + flicker / frequency**slope)
    return float(np.max(np.abs(fitted / np.abs(density) - 1)))


def supply_gain(frequency, response):
    """In-phase gain and derivative time constant of a rail's path, from its response at the reference frequency."""
    value = value_at(frequency, response, REFERENCE_HZ)
    return value.real, value.imag / (2 * math.pi * REFERENCE_HZ)


def channel_figures(frequency, response):
    """Gain at the reference frequency in dB and both -3 dB corners of a channel's response."""
    try:
        f_low = corner.low_corner(frequency, response, REFERENCE_HZ)
        f_high = corner.high_corner(frequency, response, REFERENCE_HZ)
    except corner.MeasureError as error:
        raise ModelError(str(error)) from None
    gain = abs(value_at(frequency, response, REFERENCE_HZ))
    return {"gain_db": 20 * math.log10(gain), "f_low_hz": f_low, "f_high_hz": f_high}


def gain_error_db(model_db, transistor_db):
    """Distance of the model's gain from the transistors', as a magnitude."""
    for value in (model_db, transistor_db):
        if not math.isfinite(value):
            raise ModelError(f"gain {value} dB is not a number")
    return abs(model_db - transistor_db)


def error_percent(model, transistor):
    if not transistor > 0 or not math.isfinite(model):
        raise ModelError(f"cannot compare {model} with {transistor}")
    return 100 * abs(model - transistor) / transistor


# RUNS

@dataclass(frozen=True)
class Run:
    output: str
    checks: dict
    folder: Path

    def plot(self, name):
        try:
            return raw.read_plot(self.folder / f"{name}.raw")
        except raw.RawFileError as error:
            raise ModelError(str(error)) from None

    def check(self, name):
        if name not in self.checks:
            raise ModelError(f"ngspice printed no {name}")
        return self.checks[name]


def printed_checks(output):
    try:
        return ngspice.printed_checks(output, CHECK_MARK)
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None


def run(settings, name, text, raw_names):
    """Write and run one deck, after deleting the raw files that it must write afresh."""
    settings.folder.mkdir(parents=True, exist_ok=True)
    deck = settings.folder / f"{name}.spice"
    log = settings.folder / f"{name}.log"
    for stale in [log] + [settings.folder / f"{raw_name}.raw" for raw_name in raw_names]:
        stale.unlink(missing_ok=True)
    deck.write_text(text)
    try:
        output = ngspice.run_deck(deck, log)
    except ngspice.SimulationError as error:
        raise ModelError(f"{name}: {error}") from None
    return Run(output=output, checks=printed_checks(output), folder=settings.folder)


def check_bias(run_result, name):
    try:
        check_bias_current(run_result.check("rb_current"))
    except BenchError as error:
        raise ModelError(f"{name}: {error}") from None


def check_input(run_result, name):
    try:
        check_input_offset(run_result.check("in_offset"))
    except BenchError as error:
        raise ModelError(f"{name}: {error}") from None


# BLOCK DECKS

COUPLED_CURRENT = ("let coupled = i(vinput)", "settype notype coupled")


def rail_runs(signal_source, prefix, vectors, before_write=()):
    """Control lines that move the AC drive from the signal to each rail in turn and write each response."""
    lines = []
    quiet = signal_source
    for rail, source in (("vdd", "vsupply"), ("vss", "vground")):
        lines += [f"alter @{quiet}[acmag] = 0", f"alter @{source}[acmag] = 1", "ac lin 3 900 1.1k"]
        lines += before_write
        lines.append(f"write {prefix}_{rail}.raw {vectors}")
        quiet = source
    return "\n".join(lines)


def divider_deck(settings):
    return deck_head("mudprobe model block divider", settings) + """
* SUPPLY AND REFERENCE
vground vss 0 0
vreference vref vss {vdd/2}
vdrive out vss dc {vdd/2} ac 1

* DIVIDER
xdivider out fb vref vss mudprobe_divider

.control
set filetype=binary
ac dec 20 100 10k
let drive_current = -i(vdrive)
settype notype drive_current
write divider_ratio.raw v(fb) v(out) drive_current
.endc

.end
"""


def open_loop_deck(settings):
    return deck_head("mudprobe model block open loop", settings) + f"""
* SUPPLY AND REFERENCE
vground vss 0 0
vsupply vdd vss {{vdd}}
vreference vref vss {{vdd/2}}

* AMPLIFIER WITH ITS LOAD
{BIAS}xopamp vdd vss inp inn out pb mudprobe_opamp
xdivider out fb vref vss mudprobe_divider
rsample out sample 1k
csample sample vss 2p
vinput inp vss dc {{vdd/2}} ac 1

* DC FEEDBACK
* The divider closes the loop through 1 GH, so out rests where the channel puts it,
* while 1 F holds inn at AC ground from well below 1 Hz.
lfeedback fb inn 1g
cground inn vref 1

.nodeset v(pb)={{vdd-1.08}} v(nb)=0.57 v(out)={{vdd/2}}

.control
set filetype=binary
op
{bias_check(CHECK_MARK)}ac dec 40 0.1 100meg
write open_loop.raw v(out) v(inp)
.endc

.end
"""


def closed_loop_deck(settings):
    return deck_head("mudprobe model block closed loop", settings) + f"""
* SUPPLY AND REFERENCE
* Every source is referred to ground, so a ripple on vss reaches the amplifier alone.
vground vss 0 dc 0 ac 0
vsupply vdd 0 dc {{vdd}} ac 0
vreference vref 0 dc {{vdd/2}} ac 0

* AMPLIFIER WITH ITS LOAD
* The input is held at vref by an ideal source, which also measures its current.
{BIAS}xopamp vdd vss in fb out pb mudprobe_opamp
xdivider out fb vref vss mudprobe_divider
rsample out sample 1k
csample sample vss 2p
vinput in vref dc 0 ac 1

.nodeset v(pb)={{vdd-1.08}} v(nb)=0.57 v(out)={{vdd/2}}

.control
set filetype=binary

* OPERATING POINT
op
{bias_check(CHECK_MARK)}let out_offset = v(out) - v(vref)
echo "{CHECK_MARK} out_offset $&out_offset"

* INPUT ADMITTANCE
ac dec 20 10 100k
let input_admittance = -i(vinput)
settype notype input_admittance
write closed_loop_input.raw input_admittance

* NOISE REFERRED TO THE INPUT
noise v(out) vinput dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot noise1
write closed_loop_noise.raw inoise_spectrum

* GAIN FROM EACH RAIL
* The current that the input source takes is what the rail couples into in.
{rail_runs("vinput", "closed_loop", "v(out) coupled", COUPLED_CURRENT)}
.endc

.end
"""


def clamp_deck(settings, code, settle_low=False):
    """The clamp at one code with settle_n high, or low to measure the settle switch as well."""
    bit0, bit1, bit2 = (code >> bit & 1 for bit in range(3))
    title = f"mudprobe model block clamp code {code}" + (" settle_n low" if settle_low else "")
    settle_level = 0 if settle_low else 1
    raw_name = "clamp_settle_input" if settle_low else "clamp_input"
    return deck_head(title, settings) + f"""
* SUPPLY AND REFERENCE
vground vss 0 0
vsupply vdd vss {{vdd}}
vreference vref vss {{vdd/2}}

* CLAMP AND ITS BIAS
* The input is held at vref by an ideal source, which also measures its current.
{BIAS}xclamp vss in vref nb trim0 trim1 trim2 settle_n mudprobe_clamp
vinput in vref dc 0 ac 1

* STATIC PINS
vtrim0 trim0 vss {{{bit0}*vdd}}
vtrim1 trim1 vss {{{bit1}*vdd}}
vtrim2 trim2 vss {{{bit2}*vdd}}
vsettle settle_n vss {{{settle_level}*vdd}}

.nodeset v(pb)={{vdd-1.08}} v(nb)=0.57

.control
set filetype=binary
op
{bias_check(CHECK_MARK)}ac dec 20 0.01 10k
let input_admittance = -i(vinput)
settype notype input_admittance
write {raw_name}.raw input_admittance
.endc

.end
"""


# CHANNEL DECK

def channel_deck(settings, code, kind, parameters=None):
    """The channel in the electrode fixture, as transistors or as the model."""
    if kind == "transistors":
        title = f"mudprobe model bench transistors code {code}"
        channel = f"""* CHANNEL AS TRANSISTORS
.include "{FIXTURE}"
"""
        preamble = ""
        code_lines = f"alterparam code={code}\nreset\n"
        checks = bias_check(CHECK_MARK)
    elif kind == "model":
        title = f"mudprobe model bench model code {code}"
        channel = f"""* CHANNEL AS THE MODEL
.include "{SURROUNDINGS}"
nchannel vdd vss in vref out settle_n channel_model vos={parameters.vos:.8g}
{parameters.card()}
"""
        preamble = f"pre_osdi {OSDI}\n"
        code_lines = ""
        checks = ""
    else:
        raise ModelError(f"kind '{kind}' is neither transistors nor model")

    return deck_head(title, settings) + f"""
{channel}
* SOURCES
* Every source is referred to ground, so a ripple on vss reaches the channel alone.
vground vss 0 dc 0 ac 0
vsupply vdd 0 dc {{vdd}} ac 0
vreference vref_source 0 dc {{vdd/2}} ac 0
vsignal sig 0 dc 0 ac 1
vsettle settle_source 0 {{vdd}}

.control
{preamble}set filetype=binary
{code_lines}
* OPERATING POINT
op
let in_offset = v(in) - v(vref)
echo "{CHECK_MARK} in_offset $&in_offset"
{checks}
* RESPONSE
ac dec 50 0.01 10meg
write channel_{kind}_response.raw v(sample) v(sig)

* NOISE REFERRED TO THE ELECTRODE
noise v(sample) vsignal dec 50 {BAND_START_HZ:g} {NOISE_SWEEP_STOP_HZ:g}
setplot noise1
write channel_{kind}_noise.raw inoise_spectrum
setplot noise2
echo "{CHECK_MARK} noise_total $&inoise_total"

* GAIN FROM EACH RAIL
{rail_runs("vsignal", f"channel_{kind}", "v(sample)")}
.endc

.end
"""


# PARAMETERS FROM THE BLOCKS

def block_parameters(settings, code, notes=None):
    """Model parameters at this corner, from runs of the divider, the amplifier and the clamp at this code."""
    notes = {} if notes is None else notes

    # DIVIDER RATIO
    divider = run(settings, "block_divider", divider_deck(settings), ["divider_ratio"])
    plot = divider.plot("divider_ratio")
    frequency = plot["frequency"].real
    beta = abs(value_at(frequency, plot["v(fb)"] / plot["v(out)"], REFERENCE_HZ))
    if not 0 < beta < 1:
        raise ModelError(f"divider ratio {beta:.4g} is not between 0 and 1")
    conductance = value_at(frequency, plot["drive_current"] / plot["v(out)"], REFERENCE_HZ).real
    if not conductance > 0:
        raise ModelError(f"divider conductance {conductance:.4g} S is not positive")

    # OPEN-LOOP GAIN AND GAIN-BANDWIDTH
    opened = run(settings, "block_open_loop", open_loop_deck(settings), ["open_loop"])
    check_bias(opened, "open loop")
    plot = opened.plot("open_loop")
    a0, gbw, f_second = open_loop(plot["frequency"].real, plot["v(out)"] / plot["v(inp)"], beta)

    # INPUT, NOISE, OFFSET AND SUPPLY OF THE CLOSED LOOP
    raw_names = ["closed_loop_input", "closed_loop_noise", "closed_loop_vdd", "closed_loop_vss"]
    closed = run(settings, "block_closed_loop", closed_loop_deck(settings), raw_names)
    check_bias(closed, "closed loop")
    plot = closed.plot("closed_loop_input")
    amplifier_capacitance = capacitance(plot["frequency"].real, plot["input_admittance"])
    plot = closed.plot("closed_loop_noise")
    noise_frequency = plot["frequency"].real
    noise_density = plot["inoise_spectrum"].real
    white, flicker, slope = noise_fit(noise_frequency, noise_density)
    notes["noise_fit_error_pct"] = 100 * noise_fit_error(noise_frequency, noise_density, white, flicker, slope)
    gain = a0 / (1 + a0 * beta)
    vos = closed.check("out_offset") / gain
    rails = {}
    coupling = {}
    for rail in ("vdd", "vss"):
        plot = closed.plot(f"closed_loop_{rail}")
        rails[rail] = supply_gain(plot["frequency"].real, plot["v(out)"])
        coupling[rail] = rail_coupling(plot["frequency"].real, plot["coupled"])

    # CLAMP AT THE TRIMMED CODE
    clamped = run(settings, f"block_clamp_code{code}", clamp_deck(settings, code), ["clamp_input"])
    check_bias(clamped, "clamp")
    plot = clamped.plot("clamp_input")
    rp, clamp_capacitance = clamp_admittance(plot["frequency"].real, plot["input_admittance"])

    # SETTLE SWITCH AT THE TRIMMED CODE
    name = f"block_clamp_code{code}_settle"
    settled = run(settings, name, clamp_deck(settings, code, settle_low=True), ["clamp_settle_input"])
    check_bias(settled, "clamp with settle_n low")
    plot = settled.plot("clamp_settle_input")
    r_settle = settle_resistance(plot["frequency"].real, plot["input_admittance"], rp)

    # The rails' share of the amplifier's input capacitance goes to the rails, not to vref.
    to_vref = amplifier_capacitance - coupling["vdd"] - coupling["vss"]
    if to_vref < 0:
        raise ModelError(f"rail coupling exceeds the amplifier's input capacitance of {amplifier_capacitance:.4g} F")
    notes["amplifier_cin_pf"] = amplifier_capacitance * 1e12
    notes["clamp_cin_pf"] = clamp_capacitance * 1e12
    return Parameters(
        rp=rp,
        cin=to_vref + clamp_capacitance,
        c_vdd=coupling["vdd"],
        c_vss=coupling["vss"],
        r_settle=r_settle,
        beta=beta,
        r_divider=1 / conductance,
        a0=a0,
        gbw=gbw,
        f_second=f_second,
        vos=vos,
        noise_white=white,
        noise_flicker=flicker,
        noise_exponent=slope,
        gain_vdd=rails["vdd"][0],
        tau_vdd=rails["vdd"][1],
        gain_vss=rails["vss"][0],
        tau_vss=rails["vss"][1],
        vdd_nominal=settings.vdd,
    )


def parameters_text(parameters, settings, code):
    where = settings.corner or "this corner"
    return f"""* mudprobe model parameters at {where}
* Written by the model bench (python3 -m mudprobe.model) from block runs at code {code}.
* Load build/model/mudprobe.osdi before the netlist, for example with pre_osdi.
{parameters.card()}
"""


# CHANNEL FIGURES

def channel_run(settings, code, kind, parameters=None):
    raw_names = [f"channel_{kind}_{part}" for part in ("response", "noise", "vdd", "vss")]
    name = f"channel_{kind}"
    result = run(settings, name, channel_deck(settings, code, kind, parameters), raw_names)
    if kind == "transistors":
        check_bias(result, name)
    check_input(result, name)

    plot = result.plot(f"channel_{kind}_response")
    frequency = plot["frequency"].real
    response = plot["v(sample)"] / plot["v(sig)"]
    figures = channel_figures(frequency, response)
    signal = abs(value_at(frequency, response, REFERENCE_HZ))
    for rail in ("vdd", "vss"):
        plot = result.plot(f"channel_{kind}_{rail}")
        rail_gain = abs(value_at(plot["frequency"].real, plot["v(sample)"], REFERENCE_HZ))
        if not rail_gain > 0:
            raise ModelError(f"{name}: gain from {rail} is zero, so its rejection has no value")
        figures[f"psrr_{rail}_db"] = 20 * math.log10(signal / rail_gain)
    noise_total = result.check("noise_total")
    if not noise_total > 0:
        raise ModelError(f"{name}: noise total is {noise_total}, not positive")
    figures["noise_uvrms"] = 1e6 * noise_total
    return figures


COMPARED = ("gain_db", "f_low_hz", "f_high_hz", "noise_uvrms", "psrr_vdd_db", "psrr_vss_db")


def figure_lines(model, transistors, parameters, code, notes, trimmed):
    lines = [f"gain_error_db = {gain_error_db(model['gain_db'], transistors['gain_db']):.6g}"]
    for name in COMPARED:
        lines.append(f"model_{name} = {model[name]:.6g}")
        lines.append(f"transistor_{name} = {transistors[name]:.6g}")
        if name == "f_low_hz":
            lines.append(f"trim_f_low_hz = {trimmed[code]:.6g}")
    for name in ("f_low_hz", "f_high_hz", "noise_uvrms"):
        stem = name.rsplit("_", 1)[0]
        lines.append(f"{stem}_error_pct = {error_percent(model[name], transistors[name]):.6g}")
    lines += [
        f"code = {code}",
        f"rp_mohm = {parameters.rp * 1e-6:.6g}",
        f"cin_pf = {parameters.cin * 1e12:.6g}",
        f"c_vdd_ff = {parameters.c_vdd * 1e15:.6g}",
        f"c_vss_ff = {parameters.c_vss * 1e15:.6g}",
        f"r_settle_kohm = {parameters.r_settle * 1e-3:.6g}",
        f"beta = {parameters.beta:.6g}",
        f"r_divider_kohm = {parameters.r_divider * 1e-3:.6g}",
        f"a0_db = {20 * math.log10(parameters.a0):.6g}",
        f"gbw_mhz = {parameters.gbw * 1e-6:.6g}",
        f"f_second_mhz = {parameters.f_second * 1e-6:.6g}",
        f"vos_uv = {parameters.vos * 1e6:.6g}",
        f"noise_white_nv = {math.sqrt(parameters.noise_white) * 1e9:.6g}",
        f"noise_flicker_1hz_nv = {math.sqrt(parameters.noise_flicker) * 1e9:.6g}",
        f"noise_exponent = {parameters.noise_exponent:.6g}",
    ]
    lines += [f"{name} = {value:.6g}" for name, value in notes.items()]
    return lines


def main(environ=None):
    environ = os.environ if environ is None else environ
    where = f" at {environ['SIGNOFF_CORNER']}" if environ.get("SIGNOFF_CORNER") else ""
    try:
        if not OSDI.is_file():
            raise ModelError(f"{OSDI} does not exist; make model compiles it")
        settings = settings_from(environ)

        # CODE FROM THE TRIM SEARCH
        code, trimmed = trim.search(settings)

        # PARAMETERS
        notes = {}
        parameters = block_parameters(settings, code, notes=notes)
        (settings.folder / "model_parameters.spice").write_text(parameters_text(parameters, settings, code))

        # MODEL AGAINST TRANSISTORS
        model = channel_run(settings, code, "model", parameters)
        transistors = channel_run(settings, code, "transistors")

        # The transistors' corner here must be the one that the trim search picked by.
        if abs(transistors["f_low_hz"] / trimmed[code] - 1) > TRIM_AGREEMENT:
            raise ModelError(
                f"transistors' low corner {transistors['f_low_hz']:.4g} Hz differs from the trim "
                f"search's {trimmed[code]:.4g} Hz at code {code}"
            )
        lines = figure_lines(model, transistors, parameters, code, notes, trimmed)
    except (ModelError, BenchError, raw.RawFileError) as error:
        print(f"model bench failed{where}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
