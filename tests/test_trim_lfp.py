import math

import numpy as np
import pytest

from conftest import signoff_environment
from mudprobe import ngspice, trim
from mudprobe.deck import BenchError, settings_from

F_CHOP_HZ = 50e3
PERIOD_S = 1 / F_CHOP_HZ


def settings(folder, vdd="1.8"):
    return settings_from(signoff_environment(folder, "header_plain.spice", "ideal_cells.spice", vdd))


def square_clock(periods, vdd=1.8, points_per_period=200):
    """Time and a square clock that rises at half a period and every period after, as the deck's pulse does."""
    time = np.linspace(0, periods * PERIOD_S, periods * points_per_period + 1)
    phase = (time / PERIOD_S) % 1
    return time, np.where(phase >= 0.5, vdd, 0.0)


# CHANNEL ARGUMENT

def test_no_argument_is_the_ap_channel():
    assert trim.channel_from([]) is trim.AP


def test_lfp_argument_is_the_variant():
    assert trim.channel_from(["lfp"]) is trim.LFP


def test_unknown_channel_fails_before_any_run(tmp_path):
    environ = signoff_environment(tmp_path, "header_plain.spice", "ideal_cells.spice")

    assert trim.main(environ, ["lfpx"]) == 1
    assert not list(tmp_path.iterdir())


def test_unknown_channel_is_named():
    with pytest.raises(BenchError, match="arguments lfp ap name no channel"):
        trim.channel_from(["lfp", "ap"])


# DECKS OF THE VARIANT

def test_variant_deck_holds_the_clock_in_phase_1(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path), trim.LFP)

    assert "lfp_fixture.spice" in deck
    assert "vclock clock_source vss {vdd}\n" in deck
    assert 'echo "trim_check clock_level $&clock_level"' in deck
    assert "write lfp_trim_code3.raw" in deck
    assert "rshunt" not in deck


def test_variant_sweep_reaches_two_decades_under_the_row(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path), trim.LFP)

    assert "ac dec 50 0.001 10000\n" in deck
    assert trim.LFP.start_hz <= 0.1 / 100


def test_ap_deck_has_no_clock_or_shunt(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path))

    assert "clock" not in deck
    assert "rshunt" not in deck
    assert str(trim.FIXTURE) in deck


def test_shunt_deck_puts_the_resistor_across_in_and_vref(tmp_path):
    deck = trim.deck_text(5, settings(tmp_path), trim.LFP, 1.5e8, "lfp_trim_code5_shunt", "mudprobe_lfp trim code 5 with shunt")

    assert "rshunt in vref 150000000.0\n" in deck
    assert deck.startswith("* mudprobe_lfp trim code 5 with shunt\n")
    assert "write lfp_trim_code5_shunt.raw" in deck


def test_input_deck_forces_in_and_runs_the_clock(tmp_path):
    deck = trim.input_deck_text(4, -1, settings(tmp_path))

    assert "vforce in vref_source dc -0.002\n" in deck
    assert "pulse(0 {vdd} {0.5/f_chop} {edge} {edge} {0.5/f_chop-edge} {1/f_chop})" in deck
    assert "alterparam code=4\n" in deck
    assert "write lfp_input_minus.raw v(chop_clk) i(vforce)" in deck
    assert "uic" not in deck


def test_input_deck_runs_whole_periods_at_the_chopping_step(tmp_path):
    deck = trim.input_deck_text(4, 1, settings(tmp_path))
    line = next(text for text in deck.splitlines() if text.startswith("tran "))
    step, stop, start, max_step = (float(word) for word in line.split()[1:])

    assert max_step == pytest.approx(0.2e-6)
    assert start == 0
    assert stop == pytest.approx((trim.SETTLE_PERIODS + trim.WINDOW_PERIODS + 1) * PERIOD_S)


# OPERATING POINTS

VARIANT_CHECKS = {
    "rb_current": 1.0e-6,
    "in_offset": 1e-9,
    "supply": 1.8,
    "trim0_level": 0.0,
    "trim1_level": 0.0,
    "trim2_level": 1.8,
    "leg_top": 0.6,
    "clock_level": 1.8,
}


def test_variant_point_in_phase_1_is_accepted():
    trim.check_operating_point(4, VARIANT_CHECKS, 1.8, trim.LFP)


def test_variant_point_in_phase_2_is_refused():
    checks = dict(VARIANT_CHECKS, clock_level=0.0)

    with pytest.raises(BenchError, match="chop_clk sits at 0 V"):
        trim.check_operating_point(4, checks, 1.8, trim.LFP)


def test_variant_point_without_the_clock_is_refused():
    checks = {name: value for name, value in VARIANT_CHECKS.items() if name != "clock_level"}

    with pytest.raises(BenchError, match="printed no clock_level"):
        trim.check_operating_point(4, checks, 1.8, trim.LFP)


FORCED_CHECKS = {"rb_current": 1.0e-6, "in_offset": 2e-3, "supply": 1.8, "static_current": 4e-12}


@pytest.mark.parametrize(
    "name, value, accepted",
    [
        ("in_offset", 2.04e-3, True),
        ("in_offset", 2.06e-3, False),
        ("in_offset", -2e-3, False),
        ("rb_current", 0.4e-6, False),
        ("supply", 1.62, False),
    ],
)
def test_forced_point_limits(name, value, accepted):
    checks = dict(FORCED_CHECKS, **{name: value})

    if accepted:
        trim.check_forced_point(1, checks, 1.8)
    else:
        with pytest.raises(BenchError):
            trim.check_forced_point(1, checks, 1.8)


def test_forced_point_without_its_current_is_refused():
    checks = {name: value for name, value in FORCED_CHECKS.items() if name != "static_current"}

    with pytest.raises(BenchError, match="printed no static_current"):
        trim.check_forced_point(1, checks, 1.8)


# WHOLE CHOP PERIODS

def test_window_runs_between_rising_edges():
    time, clock = square_clock(17)
    start, middle, end = trim.whole_periods(time, clock, 1.8, settle_periods=5, window_periods=10)

    assert start == pytest.approx(5.5 * PERIOD_S, rel=1e-3)
    assert middle == pytest.approx(10.5 * PERIOD_S, rel=1e-3)
    assert end == pytest.approx(15.5 * PERIOD_S, rel=1e-3)


def test_clock_that_stopped_fails_the_window():
    time, clock = square_clock(17)
    clock[time > 8 * PERIOD_S] = 0.0

    with pytest.raises(BenchError, match="chop_clk rose 8 times, fewer than the 16"):
        trim.whole_periods(time, clock, 1.8, settle_periods=5, window_periods=10)


def test_mean_over_whole_periods_drops_the_chopping_current():
    time = np.linspace(0, 16 * PERIOD_S, 16 * 397 + 1)
    current = 3e-12 + 2e-6 * np.sin(2 * math.pi * F_CHOP_HZ * time)

    mean = trim.mean_current(time, current, 5.5 * PERIOD_S, 15.5 * PERIOD_S)

    assert mean == pytest.approx(3e-12, abs=1e-14)


def test_mean_takes_the_window_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])

    assert trim.mean_current(time, current, 0.5, 2.5) == pytest.approx((0.75 + 2 + 0.75) / 2)


def test_pair_median_keeps_out_a_single_period_step():
    time, clock = square_clock(25, points_per_period=400)
    edges = trim.window_edges(time, clock, 1.8, settle_periods=2, window_periods=20)
    # Periods alternate 1 and 3 pA, as behind the ripple loop's two-period demodulator, and
    # one period carries a step of 13 pA more.
    period = np.floor((time - edges[0]) / PERIOD_S)
    current = np.where(period % 2 == 0, 1e-12, 3e-12)
    current = np.where(period == 7, current + 13e-12, current)

    assert trim.pair_median_current(time, current, edges) == pytest.approx(2e-12, abs=0.02e-12)
    assert trim.mean_current(time, current, edges[0], edges[-1]) == pytest.approx(2.65e-12, abs=0.02e-12)


def test_odd_number_of_periods_fails_the_pairs():
    time, clock = square_clock(25)
    edges = trim.window_edges(time, clock, 1.8, settle_periods=2, window_periods=21)

    with pytest.raises(BenchError, match="whole pairs"):
        trim.pair_median_current(time, np.zeros_like(time), edges)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-4, 101)

    with pytest.raises(BenchError, match="lies outside the run"):
        trim.mean_current(time, np.zeros_like(time), 5e-5, 2e-4)


def test_halves_that_agree_are_settled():
    trim.check_settled(3.95e-12, 4.1e-12)


def test_current_still_moving_is_refused():
    with pytest.raises(BenchError, match="moved from 3 to 3.5 pA"):
        trim.check_settled(3e-12, 3.5e-12)


# SHUNT

def test_shunt_of_the_review_stand_in():
    # The stand-in with a chopper at the pair's gates drew +19.2 and -8.0 pA beyond the clamp's own current.
    static = (4e-12, -4e-12)
    chopping = (4e-12 + 19.2e-12, -4e-12 - 8.0e-12)

    assert trim.shunt_ohm(static, chopping) == pytest.approx(4e-3 / 27.2e-12)


def test_clamp_current_alone_is_no_shunt():
    assert trim.shunt_ohm((4e-12, -3.8e-12), (4e-12, -3.8e-12)) is None


def test_chopping_that_draws_less_gives_a_negative_shunt():
    assert trim.shunt_ohm((4e-12, -4e-12), (3e-12, -3e-12)) == pytest.approx(-2e9)


def test_input_lines_print_currents_in_pa_and_the_shunt_in_gohm():
    lines = trim.input_lines((4e-12, -4e-12), (23.2e-12, -12e-12), 1.47e8, 0.31)

    assert lines == [
        "f_low_static_hz = 0.31",
        "input_above_pa = 23.2",
        "input_below_pa = -12",
        "input_static_above_pa = 4",
        "input_static_below_pa = -4",
        "shunt_gohm = 0.147",
    ]


def test_judged_corner_replaces_only_f_low_hz():
    f_low = {code: 0.1 + 0.05 * code for code in range(8)}

    lines = trim.figure_lines(4, f_low, {4: 0.6}, judged_hz=1.2)

    assert lines[0] == "f_low_hz = 1.2"
    assert "f_low_code4_hz = 0.3" in lines
    assert "f_low_untrimmed_hz = 0.3" in lines


# INPUT RUN WITH A STAND-IN SIMULATOR

def test_failed_transient_names_the_side(tmp_path):
    def failing_run(deck, log):
        raise ngspice.SimulationError("ngspice reported 'timestep too small'")

    with pytest.raises(BenchError, match="in below vref: ngspice reported 'timestep too small'"):
        trim.measure_input_current(4, -1, settings(tmp_path), run=failing_run)


def test_transient_without_its_raw_file_is_refused(tmp_path):
    output = (
        "input_check rb_current 1e-06\ninput_check in_offset 0.002\n"
        "input_check supply 1.8\ninput_check static_current 4e-12\n"
    )
    (tmp_path / "lfp_input_plus.raw").write_text("left by an earlier run")

    with pytest.raises(BenchError, match="in above vref: raw file .* does not exist"):
        trim.measure_input_current(4, 1, settings(tmp_path), run=lambda deck, log: output)


def test_transient_without_its_checks_is_refused(tmp_path):
    with pytest.raises(BenchError, match="in above vref: ngspice printed no rb_current"):
        trim.measure_input_current(4, 1, settings(tmp_path), run=lambda deck, log: "")
