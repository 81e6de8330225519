import math
import os
import sys
from pathlib import Path

import numpy as np

from mudprobe import raw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

TONE_HZ = 1e3
HARMONICS = 5
CYCLES = 4
POINTS_PER_CYCLE = 256
THD_LIMIT_PCT = 1.0

# The thd deck runs these peak amplitudes, and the figures name three of them.
PEAKS_V = (0.5e-3, 2.5e-3, 5e-3, 6e-3, 7e-3, 8e-3, 9e-3, 10e-3, 12.5e-3, 15e-3)
REPORTED_MVPP = (1, 5, 10)
AMPLITUDE_TOLERANCE = 0.02

BAND_START_HZ = 300.0
BAND_STOP_HZ = 7.5e3


class MeasureError(Exception):
    """A figure that cannot be taken from the runs given."""


# HARMONICS

def harmonic_amplitudes(time, values, frequency=TONE_HZ, harmonics=HARMONICS, cycles=CYCLES):
    """Peak amplitude of the fundamental and each harmonic over the last whole cycles.

    The window is resampled evenly, and the mean and a linear drift are fitted together with
    the harmonics, because a drift left in projects onto every sine and sets a floor of its own.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds an infinite or undefined value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from point to point")
    period = 1 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise MeasureError(f"the run is shorter than {cycles} cycles of {frequency:g} Hz")

    grid = start + np.arange(cycles * POINTS_PER_CYCLE) * period / POINTS_PER_CYCLE
    samples = np.interp(grid, time, values)
    phase = 2 * math.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - grid.mean()) / period]
    for order in range(1, harmonics + 1):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    pairs = coefficients[2:].reshape(harmonics, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_percent(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or amplitudes[0] <= 0:
        raise MeasureError("distortion needs a fundamental and at least one harmonic")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def largest_input(amplitudes_vpp, thd_pct, limit=THD_LIMIT_PCT):
    """Input at which the distortion first reaches the limit, interpolated between runs."""
    amplitudes_vpp = np.asarray(amplitudes_vpp, dtype=float)
    thd_pct = np.asarray(thd_pct, dtype=float)
    if amplitudes_vpp.shape != thd_pct.shape or amplitudes_vpp.size < 2:
        raise MeasureError("amplitudes and distortions must be two or more of each")
    order = np.argsort(amplitudes_vpp)
    amplitudes_vpp, thd_pct = amplitudes_vpp[order], thd_pct[order]
    if thd_pct[0] >= limit:
        raise MeasureError(f"the smallest input already has {thd_pct[0]:.3g}% of distortion")
    over = np.nonzero(thd_pct >= limit)[0]
    if over.size == 0:
        raise MeasureError(f"distortion stays under {limit:g}% up to the largest input run")
    index = over[0]
    low, high = amplitudes_vpp[index - 1], amplitudes_vpp[index]
    below, above = thd_pct[index - 1], thd_pct[index]
    return low + (limit - below) * (high - low) / (above - below)


def thd_figures(runs):
    """Figures of the thd deck from (input, output) waveform pairs, one pair a run."""
    if len(runs) != len(PEAKS_V):
        raise MeasureError(f"{len(runs)} runs found, the deck runs {len(PEAKS_V)}")
    inputs, distortions = [], []
    for time, signal, output in runs:
        inputs.append(2 * harmonic_amplitudes(time, signal)[0])
        distortions.append(thd_percent(harmonic_amplitudes(time, output)))
    inputs = np.array(inputs)

    figures = {}
    for mvpp in REPORTED_MVPP:
        matches = np.nonzero(np.abs(inputs / (mvpp * 1e-3) - 1) < AMPLITUDE_TOLERANCE)[0]
        if matches.size != 1:
            raise MeasureError(f"no single run of {mvpp} mVpp among the inputs found")
        figures[f"thd_{mvpp}mvpp_pct"] = distortions[matches[0]]
    figures["largest_input_mvpp"] = 1e3 * largest_input(inputs, distortions)
    return figures


def thd_runs(folder):
    runs = []
    for path in sorted(Path(folder).glob("thd_*")):
        plot = raw.read_plot(path)
        runs.append((plot["time"].real, plot["v(sig)"].real, plot["v(sample)"].real))
    return runs


# NOISE EFFICIENCY FACTOR

def nef(noise_vrms, current_a, temperature_c, band_hz=BAND_STOP_HZ - BAND_START_HZ):
    """Noise efficiency factor, the input noise against a lone bipolar transistor's at the same current.

    NEF = v_ni sqrt(2 I / (pi Ut 4kT BW)).
    """
    if min(noise_vrms, current_a, band_hz) <= 0:
        raise MeasureError("noise, current and bandwidth must be positive")
    temperature = temperature_c + KELVIN
    thermal_voltage = BOLTZMANN * temperature / CHARGE
    return noise_vrms * math.sqrt(2 * current_a / (math.pi * thermal_voltage * 4 * BOLTZMANN * temperature * band_hz))


def main(arguments):
    try:
        if arguments[:1] == ["thd"]:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set; signoff runs this after the thd deck")
            for name, value in thd_figures(thd_runs(folder)).items():
                print(f"{name} = {value:.6g}")
        else:
            raise MeasureError("usage: python3 -m mudprobe.characterise thd")
    except (MeasureError, raw.RawFileError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
