import dataclasses
import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import ROOT, assert_failed, figures, run_module, run_without_signoff, signoff_environment
from mudprobe import model, trim
from mudprobe.deck import settings_from

# The locked row model_gain holds gain_error_db to 0.3 dB.
MODEL_GAIN_LIMIT_DB = 0.3

# The stand-in cells give R_p = 12 / (8 + code) x 50 Mohm, a settle switch of 5 kohm, a divider
# of 5 kohm under 495 kohm, and an op-amp of DC gain 1e4 with one pole at 100 Hz.
IDEAL_BETA = 5e3 / 500e3
IDEAL_A0 = 1e4
IDEAL_GBW_HZ = 1e6
IDEAL_DIVIDER_OHM = 500e3
IDEAL_SETTLE_OHM = 5e3
IDEAL_WHITE_V2HZ = 4 * 1.380649e-23 * 300.15 * (5e3 * 495e3 / 500e3)


def frequencies(start=0.01, stop=10e6, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def two_pole(frequency, a0=IDEAL_A0, first_hz=100.0, second_hz=300e3):
    s = 1j * frequency
    response = a0 / (1 + s / first_hz)
    if second_hz:
        response = response / (1 + s / second_hz)
    return response


def band_pass(frequency, gain=100.0, low_hz=3.0, high_hz=15e3):
    s = 1j * frequency
    return gain * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


# RESPONSES WITH KNOWN ANSWERS

def test_value_at_interpolates_on_a_log_scale():
    frequency = np.array([100.0, 10e3])
    values = np.array([1 + 2j, 3 + 6j])

    assert model.value_at(frequency, values, 1e3) == pytest.approx(2 + 4j)


def test_value_outside_the_sweep_fails():
    with pytest.raises(model.ModelError, match="outside the sweep"):
        model.value_at(np.array([10.0, 100.0]), np.array([1.0, 1.0]), 1e3)


def test_open_loop_two_poles():
    frequency = frequencies(0.1, 100e6, 40)

    a0, gbw, second = model.open_loop(frequency, two_pole(frequency), IDEAL_BETA)

    assert a0 == pytest.approx(IDEAL_A0, rel=1e-3)
    # |A| at the 10 kHz crossover is short of a0 f_first / f by the second pole's 0.06%.
    assert gbw == pytest.approx(IDEAL_GBW_HZ, rel=2e-3)
    assert second == pytest.approx(300e3, rel=0.03)


def test_open_loop_single_pole_has_no_second():
    frequency = frequencies(0.1, 100e6, 40)

    a0, gbw, second = model.open_loop(frequency, two_pole(frequency, second_hz=0), IDEAL_BETA)

    assert (a0, gbw, second) == (pytest.approx(IDEAL_A0, rel=1e-3), pytest.approx(IDEAL_GBW_HZ, rel=1e-3), 0.0)


def test_open_loop_gain_twice_as_large_reads_twice_as_large():
    frequency = frequencies(0.1, 100e6, 40)

    a0, gbw, _ = model.open_loop(frequency, two_pole(frequency, a0=2 * IDEAL_A0), IDEAL_BETA)

    assert a0 == pytest.approx(2 * IDEAL_A0, rel=1e-3)
    assert gbw == pytest.approx(2 * IDEAL_GBW_HZ, rel=5e-3)


def test_inverted_open_loop_fails():
    frequency = frequencies(0.1, 100e6, 40)

    with pytest.raises(model.ModelError, match="inverted"):
        model.open_loop(frequency, -two_pole(frequency), IDEAL_BETA)


def test_open_loop_without_crossover_fails():
    frequency = frequencies(0.1, 1e3, 40)

    with pytest.raises(model.ModelError, match="never falls"):
        model.open_loop(frequency, two_pole(frequency), IDEAL_BETA)


def test_open_loop_without_loop_gain_fails():
    frequency = frequencies(0.1, 100e6, 40)

    with pytest.raises(model.ModelError, match="no loop gain"):
        model.open_loop(frequency, two_pole(frequency, a0=50), IDEAL_BETA)


def test_clamp_resistance_and_capacitance():
    frequency = frequencies(0.01, 10e3, 20)
    admittance = 1 / 50e6 + 2j * math.pi * frequency * 0.3e-12

    resistance, capacitance = model.clamp_admittance(frequency, admittance)

    assert resistance == pytest.approx(50e6, rel=1e-6)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-6)


def test_clamp_with_negative_conductance_fails():
    frequency = frequencies(0.01, 10e3, 20)

    with pytest.raises(model.ModelError, match="not positive"):
        model.clamp_admittance(frequency, -1 / 50e6 + 0 * frequency)


def test_settle_resistance_is_the_clamp_with_settle_n_low_less_r_p():
    frequency = frequencies(0.01, 10e3, 20)
    admittance = 1 / 50e6 + 1 / 5e3 + 2j * math.pi * frequency * 0.3e-12

    assert model.settle_resistance(frequency, admittance, 50e6) == pytest.approx(5e3, rel=1e-9)


def test_settle_switch_that_stays_open_fails():
    frequency = frequencies(0.01, 10e3, 20)
    admittance = 1 / 50e6 + 0 * frequency

    with pytest.raises(model.ModelError, match="does not close it"):
        model.settle_resistance(frequency, admittance, 50e6)


def test_rail_coupling_keeps_its_sign():
    frequency = np.array([900.0, 1000.0, 1100.0])

    assert model.rail_coupling(frequency, 2j * math.pi * frequency * 50e-15) == pytest.approx(50e-15)
    assert model.rail_coupling(frequency, -2j * math.pi * frequency * 18e-15) == pytest.approx(-18e-15)


def test_capacitance_with_the_sign_swapped_fails():
    frequency = frequencies(10, 100e3, 20)

    with pytest.raises(model.ModelError, match="not positive"):
        model.capacitance(frequency, -2j * math.pi * frequency * 1e-12)


def test_noise_fit_white_flicker_and_slope():
    frequency = frequencies(1, 10e3, 20)
    density = np.sqrt(1.3e-15 + 3e-13 / frequency**0.85)

    white, flicker, slope = model.noise_fit(frequency, density)

    assert white == pytest.approx(1.3e-15, rel=0.01)
    assert flicker == pytest.approx(3e-13, rel=0.01)
    assert slope == pytest.approx(0.85)
    assert model.noise_fit_error(frequency, density, white, flicker, slope) < 0.01


def test_noise_fit_of_white_noise_has_no_flicker():
    frequency = frequencies(1, 10e3, 20)

    white, flicker, _ = model.noise_fit(frequency, np.full(frequency.shape, 9e-9))

    assert white == pytest.approx(8.1e-17, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-25)


def test_noise_fit_of_a_zero_density_fails():
    frequency = frequencies(1, 10e3, 20)
    density = np.full(frequency.shape, 9e-9)
    density[5] = 0

    with pytest.raises(model.ModelError, match="zero"):
        model.noise_fit(frequency, density)


def test_supply_gain_in_phase_and_derivative():
    frequency = np.array([900.0, 1000.0, 1100.0])
    response = -2e-3 + 2j * math.pi * frequency * 1e-6

    gain, tau = model.supply_gain(frequency, response)

    assert gain == pytest.approx(-2e-3)
    assert tau == pytest.approx(1e-6)


def test_channel_figures_of_a_band_pass():
    frequency = frequencies()

    found = model.channel_figures(frequency, band_pass(frequency))

    # A 3 Hz and a 15 kHz pole cost 0.019 dB at 1 kHz. The corners are taken 3 dB under
    # that level, which moves each by under 0.5%.
    assert found["gain_db"] == pytest.approx(40 - 0.0193, abs=2e-3)
    assert found["f_low_hz"] == pytest.approx(3.0, rel=5e-3)
    assert found["f_high_hz"] == pytest.approx(15e3, rel=5e-3)


def test_high_corner_needs_a_fall_within_the_sweep():
    frequency = frequencies(0.01, 10e3)

    with pytest.raises(model.ModelError, match="never falls"):
        model.channel_figures(frequency, band_pass(frequency))


def test_garbled_response_fails():
    frequency = frequencies()
    response = band_pass(frequency)
    response[100] = np.nan

    with pytest.raises(model.ModelError, match="infinite or undefined"):
        model.channel_figures(frequency, response)


@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_model_half_a_db_off_fails_the_row(offset_db):
    frequency = frequencies()
    transistors = model.channel_figures(frequency, band_pass(frequency))
    shifted = model.channel_figures(frequency, band_pass(frequency) * 10 ** (offset_db / 20))

    error = model.gain_error_db(shifted["gain_db"], transistors["gain_db"])

    assert error == pytest.approx(0.5, abs=1e-9)
    assert error > MODEL_GAIN_LIMIT_DB


def test_gain_error_is_the_same_in_both_orders():
    assert model.gain_error_db(39.5, 40.0) == model.gain_error_db(40.0, 39.5) == pytest.approx(0.5)


def test_gain_error_of_an_undefined_gain_fails():
    with pytest.raises(model.ModelError):
        model.gain_error_db(math.nan, 40.0)


# PRINTED CHECKS

def test_printed_checks_are_read():
    output = "model_check rb_current 1.02e-06\nother\nmodel_check in_offset -3e-10\n"

    assert model.printed_checks(output) == {"rb_current": 1.02e-06, "in_offset": -3e-10}


def test_garbled_check_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.printed_checks("model_check rb_current 1.0e-6x\n")


def test_missing_check_fails(tmp_path):
    result = model.Run(output="", checks={}, folder=tmp_path)

    with pytest.raises(model.ModelError, match="printed no rb_current"):
        model.check_bias(result, "clamp")


def test_missing_raw_file_fails(tmp_path):
    result = model.Run(output="", checks={}, folder=tmp_path)

    with pytest.raises(model.ModelError, match="does not exist"):
        result.plot("clamp_input")


# THE MODEL'S PARAMETERS

def test_card_names_every_parameter_of_the_module():
    source = (ROOT / "model" / "mudprobe.va").read_text()
    declared = re.findall(r"^\s*parameter real (\w+)", source, re.MULTILINE)
    listed = [field.name for field in dataclasses.fields(model.Parameters)]

    assert sorted(declared) == sorted(listed)


# WHOLE COMMAND ON STAND-IN CELLS

def environment(folder, header="header_plain.spice"):
    return signoff_environment(folder, header, "ideal_cells_pole.spice")


def run_command(folder, **settings):
    return run_module("mudprobe.model", environment(folder, **settings))


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    assert model.OSDI.is_file(), f"{model.OSDI} is missing; make model compiles it"
    folder = tmp_path_factory.mktemp("model")
    return folder, run_command(folder)


def test_command_extracts_the_stand_in_blocks(ideal_run):
    _, completed = ideal_run
    assert completed.returncode == 0, completed.stderr
    found = figures(completed.stdout)

    assert found["code"] == 4
    assert found["rp_mohm"] == pytest.approx(50, rel=1e-3)
    assert found["r_settle_kohm"] == pytest.approx(IDEAL_SETTLE_OHM * 1e-3, rel=1e-4)
    assert found["beta"] == pytest.approx(IDEAL_BETA, rel=1e-4)
    assert found["r_divider_kohm"] == pytest.approx(IDEAL_DIVIDER_OHM * 1e-3, rel=1e-4)
    assert found["a0_db"] == pytest.approx(80, abs=0.01)
    assert found["gbw_mhz"] == pytest.approx(IDEAL_GBW_HZ * 1e-6, rel=0.01)
    assert found["f_second_mhz"] == 0
    assert found["cin_pf"] == pytest.approx(0, abs=1e-6)
    assert found["noise_white_nv"] == pytest.approx(math.sqrt(IDEAL_WHITE_V2HZ) * 1e9, rel=0.01)


def test_command_model_agrees_with_the_stand_in_channel(ideal_run):
    _, completed = ideal_run
    found = figures(completed.stdout)

    # Gain a0 / (1 + a0 beta) = 99.01, less 0.2% for the 10 ohm reference and 0.04 dB for the 10.1 kHz pole.
    assert found["transistor_gain_db"] == pytest.approx(39.854, abs=2e-3)
    assert found["gain_error_db"] < 1e-3
    assert found["model_f_low_hz"] == pytest.approx(found["transistor_f_low_hz"], rel=1e-3)
    assert found["trim_f_low_hz"] == pytest.approx(found["transistor_f_low_hz"], rel=1e-3)
    assert found["model_f_high_hz"] == pytest.approx(found["transistor_f_high_hz"], rel=1e-3)
    assert found["model_psrr_vdd_db"] == pytest.approx(found["transistor_psrr_vdd_db"], abs=0.1)


def test_command_writes_the_parameters(ideal_run):
    folder, _ = ideal_run
    card = (folder / "model_parameters.spice").read_text().splitlines()[-1]
    values = dict(re.findall(r"(\w+)=(\S+)", card))

    assert card.startswith(".model channel_model mudprobe ")
    assert float(values["rp"]) == pytest.approx(50e6, rel=1e-3)
    assert float(values["beta"]) == pytest.approx(IDEAL_BETA, rel=1e-4)
    assert float(values["r_settle"]) == pytest.approx(IDEAL_SETTLE_OHM, rel=1e-4)


@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_model_half_a_db_off_fails_in_the_fixture(ideal_run, offset_db):
    folder, completed = ideal_run
    found = figures(completed.stdout)
    settings = settings_from(environment(folder))
    card = (folder / "model_parameters.spice").read_text()
    values = dict(re.findall(r"(\w+)=(\S+)", card.splitlines()[-1]))
    parameters = model.Parameters(**{name: float(value) for name, value in values.items()})

    # The divider ratio that moves a0 / (1 + a0 beta) by offset_db.
    gain = parameters.a0 / (1 + parameters.a0 * parameters.beta) * 10 ** (offset_db / 20)
    wrong = dataclasses.replace(parameters, beta=(parameters.a0 / gain - 1) / parameters.a0)
    shifted = model.channel_run(settings, 4, "model", wrong)
    error = model.gain_error_db(shifted["gain_db"], found["transistor_gain_db"])

    assert error == pytest.approx(0.5, abs=0.01)
    assert error > MODEL_GAIN_LIMIT_DB


# FAILURES OF THE COMMAND

def test_dead_bias_fails(tmp_path):
    completed = run_command(tmp_path, header="header_dead_bias.spice")

    assert_failed(completed, "R_B current is 0.25 uA")


def test_bad_header_line_fails(tmp_path):
    completed = run_command(tmp_path, header="header_bad_line.spice")

    assert_failed(completed, "ngspice exited with status", "qbroken")


def test_missing_environment_fails(tmp_path):
    completed = run_without_signoff("mudprobe.model")

    assert_failed(completed, "SIGNOFF_HEADER")


def test_missing_compiled_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")

    assert model.main(environment(tmp_path)) == 1
    assert "make model compiles it" in capsys.readouterr().err


def test_trim_corner_that_the_channel_does_not_show_fails(tmp_path, monkeypatch, capsys):
    search = trim.search

    def search_reading_low(settings, run=None, legs=None):
        code, f_low = search(settings, run, legs)
        return code, {key: 0.9 * value for key, value in f_low.items()}

    monkeypatch.setattr(trim, "search", search_reading_low)

    assert model.main(environment(tmp_path)) == 1
    assert "differs from the trim search" in capsys.readouterr().err


# ARRAY EXAMPLE

def test_array_deck_is_what_its_generator_writes():
    specification = importlib.util.spec_from_file_location("array_generator", ROOT / "model" / "array.py")
    generator = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generator)

    assert (ROOT / "model" / "array.spice").read_text() == generator.deck_text()
