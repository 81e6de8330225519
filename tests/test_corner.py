import math

import numpy as np
import pytest

from conftest import RC_CORNER_HZ
from mudprobe import corner, raw

FREQUENCY = np.logspace(-2, 4, 301)


def high_pass(frequency, corner_hz):
    s = 1j * frequency / corner_hz
    return s / (1 + s)


def low_pass(frequency, corner_hz):
    return 1 / (1 + 1j * frequency / corner_hz)


def bisect_log(function, low, high):
    """Frequency between low and high where function changes sign."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def make_plot(frequency, sample, sig, flags=("complex",)):
    values = np.vstack([np.asarray(frequency, dtype=complex), sample, sig])
    return raw.Plot("test", "AC Analysis", flags, ("frequency", "v(sample)", "v(sig)"), values)


# RC FROM NGSPICE

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_corner_from_ngspice_raw(rc_raw_files, kind):
    plot = raw.read_plot(rc_raw_files[kind])
    frequency, response = corner.channel_response(plot)

    f_low = corner.low_corner(frequency, response)

    assert f_low == pytest.approx(RC_CORNER_HZ, rel=0.01)


def test_rc_raw_rises_with_frequency(rc_raw_files):
    plot = raw.read_plot(rc_raw_files["binary"])
    frequency, response = corner.channel_response(plot)

    assert abs(response[0]) < 0.01
    assert abs(response[-1]) == pytest.approx(1, rel=1e-3)
    assert frequency[0] == pytest.approx(0.01)
    assert frequency[-1] == pytest.approx(1e4)


# ANALYTIC RESPONSES

@pytest.mark.parametrize("corner_hz", [1.0, 3.2, 7.7])
def test_high_pass_corner_within_one_percent(corner_hz):
    response = 100 * high_pass(FREQUENCY, corner_hz)

    assert corner.low_corner(FREQUENCY, response) == pytest.approx(corner_hz, rel=0.01)


def band_pass(frequency):
    # A 1 kHz low-pass takes 3 dB off the gain at the 1 kHz reference, so the level sits
    # 6 dB below the passband and the corner lands at the high-pass pole over sqrt(3).
    return high_pass(frequency, 3.2) * low_pass(frequency, 1e3)


def expected_corner(reference_hz):
    level = abs(band_pass(reference_hz)) / math.sqrt(2)
    return bisect_log(lambda frequency: abs(band_pass(frequency)) - level, 0.01, reference_hz)


def test_corner_is_taken_against_the_gain_at_1khz():
    f_low = corner.low_corner(FREQUENCY, band_pass(FREQUENCY))

    assert f_low == pytest.approx(expected_corner(1e3), rel=0.005)
    assert f_low == pytest.approx(3.2 / math.sqrt(3), rel=0.01)


def test_reference_can_be_moved():
    f_low = corner.low_corner(FREQUENCY, band_pass(FREQUENCY), reference_hz=100.0)

    assert f_low == pytest.approx(expected_corner(100.0), rel=0.005)
    assert f_low > 1.5 * expected_corner(1e3)


def test_falling_response_has_no_low_corner():
    response = low_pass(FREQUENCY, 3.2)

    with pytest.raises(corner.MeasureError, match="never rises"):
        corner.low_corner(FREQUENCY, response)


def test_inverted_response_has_no_low_corner():
    # v(sig)/v(sample) in place of v(sample)/v(sig) falls with frequency.
    sample = 100 * high_pass(FREQUENCY, 3.2)
    plot = make_plot(FREQUENCY, np.ones_like(sample), sample)
    frequency, response = corner.channel_response(plot)

    with pytest.raises(corner.MeasureError):
        corner.low_corner(frequency, response)


def test_response_is_sample_over_sig():
    sample = 100 * high_pass(FREQUENCY, 3.2)
    sig = np.full(FREQUENCY.shape, 0.5 + 0j)
    frequency, response = corner.channel_response(make_plot(FREQUENCY, sample, sig))

    assert abs(response[-1]) == pytest.approx(200, rel=1e-3)
    assert corner.low_corner(frequency, response) == pytest.approx(3.2, rel=0.01)


def test_corner_below_the_sweep_is_refused():
    with pytest.raises(corner.MeasureError, match="never rises"):
        corner.low_corner(FREQUENCY, high_pass(FREQUENCY, 0.001))


def test_reference_outside_the_sweep_is_refused():
    frequency = np.logspace(-2, 2, 201)

    with pytest.raises(corner.MeasureError, match="outside the sweep"):
        corner.low_corner(frequency, high_pass(frequency, 3.2))


def test_real_plot_is_refused():
    plot = make_plot(FREQUENCY, high_pass(FREQUENCY, 3.2), np.ones(FREQUENCY.shape), flags=("real",))

    with pytest.raises(corner.MeasureError, match="real"):
        corner.channel_response(plot)


def test_zero_in_response_is_refused():
    response = high_pass(FREQUENCY, 3.2)
    response[10] = 0

    with pytest.raises(corner.MeasureError, match="zero"):
        corner.low_corner(FREQUENCY, response)


def test_falling_frequencies_are_refused():
    with pytest.raises(corner.MeasureError, match="rise"):
        corner.low_corner(FREQUENCY[::-1], high_pass(FREQUENCY[::-1], 3.2))


# CODE CHOICE

def test_nearest_code_on_a_log_scale():
    # 2.7 Hz is nearer 3.2 Hz on a linear scale, 3.75 Hz on a log scale.
    f_low = {2: 2.7, 3: 3.75, 4: 5.0}

    assert corner.pick_code(f_low) == 3


@pytest.mark.parametrize(
    "pairs, chosen",
    [
        ([(0, 1.5), (1, 2.4), (2, 3.0), (3, 3.6), (4, 4.4)], 2),
        ([(5, 1.1), (6, 9.0), (7, 3.3)], 7),
    ],
)
def test_order_does_not_change_the_code(pairs, chosen):
    assert corner.pick_code(pairs) == chosen
    assert corner.pick_code(list(reversed(pairs))) == chosen
    assert corner.pick_code(dict(reversed(pairs))) == chosen


def test_tie_goes_to_the_lower_code():
    # 2.56 Hz and 4 Hz lie at 1.25 times below and above 3.2 Hz.
    assert corner.pick_code({3: 2.56, 5: 4.0}) == 3
    assert corner.pick_code({5: 4.0, 3: 2.56}) == 3
    assert corner.pick_code({3: 4.0, 5: 2.56}) == 3
    assert corner.pick_code({5: 2.56, 3: 4.0}) == 3


def test_target_can_be_moved():
    f_low = {0: 1.0, 1: 3.2, 2: 10.0}

    assert corner.pick_code(f_low, target_hz=9.0) == 2


@pytest.mark.parametrize("bad", [0.0, -3.2, math.nan, math.inf])
def test_bad_corner_is_refused(bad):
    with pytest.raises(corner.MeasureError, match="code 1"):
        corner.pick_code({0: 3.0, 1: bad})


def test_repeated_code_is_refused():
    with pytest.raises(corner.MeasureError, match="more than once"):
        corner.pick_code([(1, 3.0), (1, 3.3)])


def test_no_codes_are_refused():
    with pytest.raises(corner.MeasureError):
        corner.pick_code({})
