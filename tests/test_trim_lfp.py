import contextlib
import io
import math

import pytest

from conftest import figures, signoff_environment
from mudprobe import ngspice, trim
from mudprobe.deck import BenchError, settings_from

# The stand-in clamp gives R_p = 12 / (8 + code) x 0.5 Gohm against the 1 nF electrode, and the
# stand-in op-amp adds a 5 Gohm path from in to mid-supply in phase 2 only.
ELECTRODE_F = 1e-9
PHASE_2_PATH_OHM = 5e9


def settings(folder, netlist="ideal_cells.spice", vdd="1.8"):
    return settings_from(signoff_environment(folder, "header_plain.spice", netlist, vdd))


def conductance_hz(ohm):
    """Rise of the low corner that a conductance of 1 / ohm across in adds with the electrode's capacitance."""
    return 1 / (2 * math.pi * ELECTRODE_F * ohm)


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


def test_phase_2_deck_holds_the_clock_low_under_its_own_name(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path), trim.LFP, phase=2)

    assert deck.startswith("* mudprobe_lfp trim code 3 phase 2\n")
    assert "vclock clock_source vss 0\n" in deck
    assert "vclock clock_source vss {vdd}" not in deck
    assert "write lfp_trim_code3_phase2.raw" in deck


def test_variant_sweep_reaches_two_decades_under_the_row(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path), trim.LFP)

    assert "ac dec 50 0.001 10000\n" in deck
    assert trim.LFP.start_hz <= 0.1 / 100


def test_ap_deck_has_no_clock_or_shunt(tmp_path):
    deck = trim.deck_text(3, settings(tmp_path))

    assert "clock" not in deck
    assert "rshunt" not in deck
    assert str(trim.FIXTURE) in deck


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


def test_variant_point_in_phase_2_is_refused_for_phase_1():
    checks = dict(VARIANT_CHECKS, clock_level=0.0)

    with pytest.raises(BenchError, match="chop_clk sits at 0 V, not 1.8 V, so the choppers are not held in phase 1"):
        trim.check_operating_point(4, checks, 1.8, trim.LFP)


def test_variant_point_in_phase_2_is_accepted_for_phase_2():
    trim.check_operating_point(4, dict(VARIANT_CHECKS, clock_level=0.0), 1.8, trim.LFP, phase=2)


def test_variant_point_in_phase_1_is_refused_for_phase_2():
    with pytest.raises(BenchError, match="chop_clk sits at 1.8 V, not 0 V, so the choppers are not held in phase 2"):
        trim.check_operating_point(4, VARIANT_CHECKS, 1.8, trim.LFP, phase=2)


def test_variant_point_without_the_clock_is_refused():
    checks = {name: value for name, value in VARIANT_CHECKS.items() if name != "clock_level"}

    with pytest.raises(BenchError, match="printed no clock_level"):
        trim.check_operating_point(4, checks, 1.8, trim.LFP)


# JUDGED CORNER

@pytest.mark.parametrize(
    "phase_1, phase_2, judged",
    [
        (0.29, 0.33, 0.33),
        (0.25, 0.33, 0.25),
        (0.37, 0.25, 0.37),
        (0.19, 0.45, 0.19),
        (0.31, 0.31, 0.31),
    ],
)
def test_judged_corner_is_the_phase_further_from_the_target_in_ratio(phase_1, phase_2, judged):
    assert trim.judged_corner({1: phase_1, 2: phase_2}, 0.3) == judged


def test_judged_corner_replaces_only_f_low_hz():
    f_low = {code: 0.1 + 0.05 * code for code in range(8)}

    lines = trim.figure_lines(4, f_low, {4: 0.6}, judged_hz=1.2)

    assert lines[0] == "f_low_hz = 1.2"
    assert "f_low_code4_hz = 0.3" in lines
    assert "f_low_untrimmed_hz = 0.3" in lines


# WHOLE COMMAND ON IDEAL CELLS OF THE VARIANT

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_lfp")
    environ = signoff_environment(folder, "header_plain.spice", "ideal_cells_lfp.spice")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = trim.main(environ, ["lfp"])
    return folder, status, printed.getvalue()


def test_command_prints_both_phases_after_the_search(ideal_run):
    folder, status, printed = ideal_run
    found = figures(printed)

    assert status == 0
    assert list(found) == ["f_low_hz", "f_low_untrimmed_hz", "code"] + [f"f_low_code{code}_hz" for code in range(8)] + [
        "leg_vds_v",
        "f_low_phase1_hz",
        "f_low_phase2_hz",
    ]
    assert found["code"] == 3
    assert found["f_low_phase1_hz"] == found["f_low_code3_hz"]
    assert [deck.name for deck in folder.glob("*_phase2.spice")] == ["lfp_trim_code3_phase2.spice"]


def test_phase_2_run_sees_the_static_path_of_its_chopper_state(ideal_run):
    _, status, printed = ideal_run
    found = figures(printed)

    # The stand-in path raises phase 2's corner by 31.8 mHz, to 0.323 Hz, further from 0.3 Hz
    # than phase 1's 0.291 Hz, so phase 2's corner is the judged one.
    assert status == 0
    rise = found["f_low_phase2_hz"] - found["f_low_phase1_hz"]
    assert rise == pytest.approx(conductance_hz(PHASE_2_PATH_OHM), rel=0.05)
    assert found["f_low_hz"] == found["f_low_phase2_hz"]


def test_failed_phase_2_run_names_its_phase(tmp_path):
    def failing_run(deck, log):
        if "phase2" in deck.name:
            raise ngspice.SimulationError("ngspice reported 'singular matrix'")
        return ngspice.run_deck(deck, log)

    with pytest.raises(BenchError, match="code 3 phase 2: ngspice reported 'singular matrix'"):
        trim.search_lfp(settings(tmp_path, "ideal_cells_lfp.spice"), run=failing_run)


# KNOWN CONDUCTING SHUNT

SHUNT_OHM = 30e9


def with_shunt(deck, log):
    """Run a search deck with a resistor of SHUNT_OHM across in and vref added before its control block."""
    text = deck.read_text()
    deck.write_text(text.replace(".control\n", f"rshunt in vref {SHUNT_OHM!r}\n\n.control\n", 1))
    return ngspice.run_deck(deck, log)


def test_known_shunt_raises_the_searched_corner_by_its_conductance(tmp_path):
    # A 30 Gohm shunt beside R_p of 0.5 Gohm at code 4 raises the corner by R_p / R_shunt, 1.7%,
    # or 5.3 mHz with the electrode's 1 nF. The corner is read between sweep points 4.7% apart,
    # and its interpolation error changes by at most 1.5% of that rise between the two runs,
    # so 5% of the rise holds the reading and still fails a shunt that the run leaves out.
    alone = trim.measure_code(4, settings(tmp_path, "ideal_cells_lfp.spice"), channel=trim.LFP)
    shunted = trim.measure_code(4, settings(tmp_path, "ideal_cells_lfp.spice"), run=with_shunt, channel=trim.LFP)

    r_p = 1 / (2 * math.pi * ELECTRODE_F * alone)
    expected = alone * (1 + r_p / SHUNT_OHM)

    assert "rshunt in vref 30000000000.0\n" in (tmp_path / "lfp_trim_code4.spice").read_text()
    assert shunted - alone == pytest.approx(expected - alone, rel=0.05)
