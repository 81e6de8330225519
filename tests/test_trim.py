import math
import shutil

import pytest

from conftest import assert_failed, figures, run_module, run_without_signoff, signoff_environment
from mudprobe import ngspice, trim
from mudprobe.deck import BenchError, settings_from

# The ideal cells give R_p = 12 / (8 + code) x 50 Mohm against the 1 nF electrode.
IDEAL_POLE_HZ = 1 / (2 * math.pi * 50e6 * 1e-9)


def ideal_corner(code):
    return (8 + code) / 12 * IDEAL_POLE_HZ


def environment(folder, header="header_plain.spice", vdd="1.8"):
    return signoff_environment(folder, header, "ideal_cells.spice", vdd)


def run_command(folder, **settings):
    return run_module("mudprobe.trim", environment(folder, **settings))


# WHOLE COMMAND ON IDEAL CELLS

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    return folder, run_command(folder)


def test_command_prints_every_figure(ideal_run):
    _, completed = ideal_run

    assert completed.returncode == 0, completed.stderr
    names = list(figures(completed.stdout))
    assert names == ["f_low_hz", "f_low_untrimmed_hz", "code"] + [f"f_low_code{code}_hz" for code in range(8)] + [
        "leg_vds_v"
    ]


def test_command_measures_each_code(ideal_run):
    _, completed = ideal_run
    found = figures(completed.stdout)

    for code in range(8):
        assert found[f"f_low_code{code}_hz"] == pytest.approx(ideal_corner(code), rel=0.01)


def test_command_picks_the_code_nearest_3_2_hz(ideal_run):
    _, completed = ideal_run
    found = figures(completed.stdout)

    assert found["code"] == 4
    assert found["f_low_hz"] == found["f_low_code4_hz"]
    assert found["f_low_untrimmed_hz"] == found["f_low_code4_hz"]


def test_command_writes_one_deck_and_raw_file_a_code(ideal_run):
    folder, _ = ideal_run

    for code in range(8):
        deck = (folder / f"trim_code{code}.spice").read_text()
        assert f"alterparam code={code}\n" in deck
        assert "ac dec 50 0.01 10000" in deck
        assert ".param vdd=1.8\n" in deck
        assert (folder / f"trim_code{code}.raw").is_file()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_supply_from_the_header_is_kept(tmp_path):
    completed = run_command(tmp_path, header="header_vdd.spice")

    assert completed.returncode == 0, completed.stderr
    assert ".param vdd" not in (tmp_path / "trim_code0.spice").read_text()
    assert figures(completed.stdout)["code"] == 4


def test_supply_follows_signoff_vdd(tmp_path):
    completed = run_command(tmp_path, vdd="1.62")

    assert completed.returncode == 0, completed.stderr
    assert ".param vdd=1.62\n" in (tmp_path / "trim_code0.spice").read_text()


# FAILURES OF THE COMMAND

def test_bad_header_line_fails_naming_the_code(tmp_path):
    completed = run_command(tmp_path, header="header_bad_line.spice")

    assert_failed(completed, "code 0", "ngspice exited with status", "qbroken")


def test_dead_bias_fails_the_operating_point(tmp_path):
    completed = run_command(tmp_path, header="header_dead_bias.spice")

    assert_failed(completed, "code 0", "R_B current is 0.25 uA")


def test_clamp_off_vref_fails_the_operating_point(tmp_path):
    completed = run_command(tmp_path, header="header_leaky_clamp.spice")

    assert_failed(completed, "code 0", "v(in) - vref")


def test_header_supply_against_signoff_vdd_fails(tmp_path):
    completed = run_command(tmp_path, header="header_vdd.spice", vdd="1.62")

    assert_failed(completed, "code 0", "SIGNOFF_VDD")


def test_missing_environment_fails(tmp_path):
    completed = run_without_signoff("mudprobe.trim")

    assert_failed(completed, "SIGNOFF_HEADER")


# ONE CODE WITH A STAND-IN RUN

def settings(folder, header="header_plain.spice"):
    return settings_from(environment(folder, header=header))


def test_stale_raw_file_is_never_read(ideal_run, tmp_path):
    # A run that writes nothing leaves code 3 with the raw file of an earlier search.
    source, _ = ideal_run
    shutil.copyfile(source / "trim_code3.raw", tmp_path / "trim_code3.raw")
    output = (source / "trim_code3.log").read_text()

    with pytest.raises(BenchError, match="code 3: raw file .* does not exist"):
        trim.measure_code(3, settings(tmp_path), run=lambda deck, log: output)


def test_raw_file_of_another_code_is_refused(ideal_run, tmp_path):
    source, _ = ideal_run
    output = (source / "trim_code5.log").read_text()

    def run_writing_code2(deck, log):
        shutil.copyfile(source / "trim_code2.raw", tmp_path / "trim_code5.raw")
        return output

    with pytest.raises(BenchError, match="code 5: .*trim code 2"):
        trim.measure_code(5, settings(tmp_path), run=run_writing_code2)


def test_code_that_was_not_applied_is_refused(ideal_run, tmp_path):
    source, _ = ideal_run
    output_of_code4 = (source / "trim_code4.log").read_text()

    with pytest.raises(BenchError, match="code 6: trim1 sits at 0 V"):
        trim.measure_code(6, settings(tmp_path), run=lambda deck, log: output_of_code4)


def test_missing_operating_point_print_is_refused(tmp_path):
    with pytest.raises(BenchError, match="code 1: ngspice printed no rb_current"):
        trim.measure_code(1, settings(tmp_path), run=lambda deck, log: "")


def test_simulation_error_names_the_code(tmp_path):
    def failing_run(deck, log):
        raise ngspice.SimulationError("ngspice reported 'Note: Transient op started'")

    with pytest.raises(BenchError, match="code 7: ngspice reported"):
        trim.measure_code(7, settings(tmp_path), run=failing_run)


# OPERATING-POINT CHECK

GOOD_CHECKS = {
    "rb_current": 1.0e-6,
    "in_offset": 1e-9,
    "supply": 1.8,
    "trim0_level": 0.0,
    "trim1_level": 0.0,
    "trim2_level": 1.8,
    "leg_top": 0.45,
}


@pytest.mark.parametrize(
    "name, value, accepted",
    [
        ("rb_current", 1.49e-6, True),
        ("rb_current", 1.51e-6, False),
        ("in_offset", 0.99e-3, True),
        ("in_offset", -1.01e-3, False),
        ("supply", 1.62, False),
        ("trim2_level", 0.0, False),
        ("trim0_level", 1.8, False),
    ],
)
def test_operating_point_limits(name, value, accepted):
    checks = dict(GOOD_CHECKS, **{name: value})

    if accepted:
        trim.check_operating_point(4, checks, 1.8)
    else:
        with pytest.raises(BenchError):
            trim.check_operating_point(4, checks, 1.8)


def test_printed_checks_are_read():
    output = "trim_check rb_current 1.02774E-06\nother line\ntrim_check in_offset -4.3e-10\n"

    assert trim.printed_checks(output) == {"rb_current": 1.02774e-06, "in_offset": -4.3e-10}


# FAILURE LINES OF NGSPICE

def test_failure_lines_join_the_line_they_introduce():
    output = "Circuit: x\nError on line 3 or its substitute:\n  qbroken collector base\n"

    assert ngspice.failure_lines(output) == ["Error on line 3 or its substitute: qbroken collector base"]


def test_failure_lines_ignore_names_that_contain_a_word():
    assert ngspice.failure_lines('binary raw file "/tmp/test_errors0/trim_code0.raw"') == []
    assert ngspice.failure_lines("Note: Transient op started") == ["Note: Transient op started"]


def test_command_prints_the_lowest_leg_voltage(ideal_run):
    _, completed = ideal_run

    # The stand-in clamp halves vref onto its leg node.
    assert figures(completed.stdout)["leg_vds_v"] == pytest.approx(0.45, rel=0.01)
