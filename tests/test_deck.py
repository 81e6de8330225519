import math

import pytest

from conftest import CASES, signoff_environment
from mudprobe import deck


def environment(folder, header="header_plain.spice", vdd="1.8"):
    return signoff_environment(folder, header, "ideal_cells.spice", vdd)


# SETTINGS

def test_settings_come_from_the_signoff_variables(tmp_path):
    settings = deck.settings_from(environment(tmp_path, vdd="1.62"))

    assert settings.header == CASES / "header_plain.spice"
    assert settings.netlist == CASES / "ideal_cells.spice"
    assert settings.folder == tmp_path.resolve()
    assert settings.corner == "tt"
    assert settings.vdd == 1.62


def test_missing_variable_is_named(tmp_path):
    variables = environment(tmp_path)
    del variables["SIGNOFF_NETLIST"]

    with pytest.raises(deck.BenchError, match="environment lacks SIGNOFF_NETLIST"):
        deck.settings_from(variables)


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="header_absent.spice does not exist"):
        deck.settings_from(environment(tmp_path, header="header_absent.spice"))


def test_supply_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="SIGNOFF_VDD holds '1v8', not a voltage"):
        deck.settings_from(environment(tmp_path, vdd="1v8"))


# DECK HEAD

def test_head_includes_the_header_and_the_netlist(tmp_path):
    head = deck.deck_head("mudprobe test deck", deck.settings_from(environment(tmp_path)))

    assert head.splitlines()[:3] == [
        "* mudprobe test deck",
        f'.include "{CASES / "header_plain.spice"}"',
        f'.include "{CASES / "ideal_cells.spice"}"',
    ]


def test_head_takes_the_supply_from_signoff_vdd(tmp_path):
    head = deck.deck_head("mudprobe test deck", deck.settings_from(environment(tmp_path, vdd="1.62")))

    assert head.endswith("\n.param vdd=1.62\n")


def test_head_keeps_the_supply_of_the_header(tmp_path):
    settings = deck.settings_from(environment(tmp_path, header="header_vdd.spice", vdd="1.62"))

    assert ".param vdd" not in deck.deck_head("mudprobe test deck", settings)


# OPERATING POINT

@pytest.mark.parametrize(
    "current, accepted",
    [(1.49e-6, True), (1.51e-6, False), (0.51e-6, True), (0.49e-6, False), (-1.0e-6, True)],
)
def test_bias_current_limits(current, accepted):
    if accepted:
        deck.check_bias_current(current)
    else:
        with pytest.raises(deck.BenchError, match="R_B current is"):
            deck.check_bias_current(current)


@pytest.mark.parametrize("offset, accepted", [(0.99e-3, True), (-1.01e-3, False), (math.nan, False)])
def test_input_offset_limits(offset, accepted):
    if accepted:
        deck.check_input_offset(offset)
    else:
        with pytest.raises(deck.BenchError, match="v\\(in\\) - vref is"):
            deck.check_input_offset(offset)


def test_bias_check_prints_the_monitor_current_under_its_mark():
    lines = deck.bias_check("trim_check").splitlines()
    assert lines == [f"let rb_current = {deck.RB_CURRENT}", 'echo "trim_check rb_current $&rb_current"']
