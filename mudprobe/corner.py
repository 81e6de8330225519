"""Low -3 dB corner of the channel and the choice of trim code."""

import math

import numpy as np

REFERENCE_HZ = 1e3
TARGET_HZ = 3.2


class MeasureError(Exception):
    """A figure that cannot be taken from the response given."""


def channel_response(plot, output="v(sample)", source="v(sig)"):
    """Frequency and complex gain from an AC plot."""
    if not plot.is_complex:
        raise MeasureError(f"plot '{plot.name}' is real, so it holds no AC response")
    frequency = plot["frequency"].real
    with np.errstate(divide="ignore", invalid="ignore"):
        response = plot[output] / plot[source]
    return frequency, response


def checked_sweep(frequency, values):
    """Frequency and values as arrays, once the frequencies rise and every value is a number."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError("frequency and response must be vectors of one length")
    if frequency.size < 2:
        raise MeasureError("a response of fewer than two points has no corner")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise from point to point")
    if not np.all(np.isfinite(values)):
        raise MeasureError("response holds an infinite or undefined value")
    return frequency, values


def _levels(frequency, response, reference_hz):
    """Log frequency, |H| in dB, and the level 3 dB under |H| at the reference."""
    frequency, response = checked_sweep(frequency, response)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("response holds a zero magnitude")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise MeasureError(
            f"reference {reference_hz:g} Hz lies outside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )

    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(magnitude)
    reference_db = np.interp(math.log10(reference_hz), log_frequency, magnitude_db)
    return frequency, log_frequency, magnitude_db, reference_db - 10 * math.log10(2)


def _crossing(log_frequency, magnitude_db, level_db, index):
    """Frequency between points index and index + 1 at which |H| passes the level, on log scales."""
    step = (level_db - magnitude_db[index]) / (magnitude_db[index + 1] - magnitude_db[index])
    return 10 ** (log_frequency[index] + step * (log_frequency[index + 1] - log_frequency[index]))


def low_corner(frequency, response, reference_hz=REFERENCE_HZ):
    """Lowest frequency at which |H| rises through its value at the reference over sqrt(2)."""
    frequency, log_frequency, magnitude_db, level_db = _levels(frequency, response, reference_hz)
    below = magnitude_db < level_db
    rising = np.flatnonzero(below[:-1] & ~below[1:] & (frequency[:-1] < reference_hz))
    if rising.size == 0:
        raise MeasureError(
            f"|H| never rises through {level_db:.2f} dB below {reference_hz:g} Hz "
            f"(it starts at {magnitude_db[0]:.2f} dB at {frequency[0]:g} Hz)"
        )
    return _crossing(log_frequency, magnitude_db, level_db, rising[0])


def high_corner(frequency, response, reference_hz=REFERENCE_HZ):
    """Lowest frequency above the reference at which |H| falls through its value there over sqrt(2)."""
    frequency, log_frequency, magnitude_db, level_db = _levels(frequency, response, reference_hz)
    below = magnitude_db < level_db
    falling = np.flatnonzero(~below[:-1] & below[1:] & (frequency[1:] > reference_hz))
    if falling.size == 0:
        raise MeasureError(f"|H| never falls 3 dB below its level at {reference_hz:g} Hz within the sweep")
    return _crossing(log_frequency, magnitude_db, level_db, falling[0])


def pick_code(f_low_by_code, target_hz=TARGET_HZ):
    """Code whose corner is nearest the target on a log scale, the lower code on a tie."""
    pairs = list(f_low_by_code.items() if hasattr(f_low_by_code, "items") else f_low_by_code)
    codes = [code for code, _ in pairs]
    if len(set(codes)) != len(codes):
        raise MeasureError(f"codes {codes} are given more than once")
    if not pairs:
        raise MeasureError("no codes to pick from")
    for code, f_low in pairs:
        if not math.isfinite(f_low) or f_low <= 0:
            raise MeasureError(f"code {code} has corner {f_low}, which is not a positive frequency")

    distance = {code: abs(math.log(f_low / target_hz)) for code, f_low in pairs}
    nearest = min(distance.values())

    # Distances that differ only by rounding are a tie, so mirror-image corners such as
    # 2.56 Hz and 4 Hz about 3.2 Hz go to the lower code whatever their order.
    return min(code for code in distance if distance[code] <= nearest + 1e-12)
