import math

import numpy as np
import pytest

from mudprobe import characterise
from mudprobe.characterise import MeasureError


def tone(peak, harmonic_share=0.0, order=3, offset=0.9, drift=0.0, points=6001, stop=6e-3):
    """A 1 kHz tone with one harmonic, an offset and a linear drift, on an uneven time grid."""
    time = np.linspace(0, stop, points)
    time[1:-1] += 0.3 * (stop / points) * np.sin(np.arange(1, points - 1))
    phase = 2 * math.pi * 1e3 * time
    values = offset + drift * time + peak * np.sin(phase) + harmonic_share * peak * np.sin(order * phase + 0.4)
    return time, values


# HARMONICS

def test_one_percent_third_harmonic_reads_one_percent():
    time, values = tone(0.5, harmonic_share=0.01, drift=2.0)
    amplitudes = characterise.harmonic_amplitudes(time, values)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-4)
    assert characterise.thd_percent(amplitudes) == pytest.approx(1.0, rel=1e-3)


def test_double_harmonic_reads_double():
    time, values = tone(0.5, harmonic_share=0.02, order=2)
    assert characterise.thd_percent(characterise.harmonic_amplitudes(time, values)) == pytest.approx(2.0, rel=1e-3)


def test_drift_is_removed_before_projecting():
    # A drift of 100 mV over the window against a 5 mV tone would read as percent without the fit.
    time, values = tone(5e-3, drift=25.0)
    assert characterise.thd_percent(characterise.harmonic_amplitudes(time, values)) < 1e-3


def test_run_shorter_than_the_window_fails():
    time, values = tone(0.5, stop=2e-3, points=2001)
    with pytest.raises(MeasureError, match="shorter than 4 cycles"):
        characterise.harmonic_amplitudes(time, values)


def test_undefined_value_fails():
    time, values = tone(0.5)
    values[100] = np.nan
    with pytest.raises(MeasureError, match="undefined"):
        characterise.harmonic_amplitudes(time, values)


def test_falling_time_fails():
    time, values = tone(0.5)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasureError, match="rise"):
        characterise.harmonic_amplitudes(time, values)


# LARGEST INPUT

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_largest_input_interpolates_in_either_order(order):
    amplitudes = np.array([1e-3, 10e-3, 20e-3, 30e-3])
    distortions = np.array([0.1, 0.5, 1.5, 6.0])
    assert characterise.largest_input(amplitudes[order], distortions[order]) == pytest.approx(15e-3)


def test_largest_input_takes_the_first_crossing():
    amplitudes = [1e-3, 10e-3, 20e-3, 30e-3]
    assert characterise.largest_input(amplitudes, [0.2, 2.0, 0.8, 3.0]) == pytest.approx(1e-3 + 0.8 / 1.8 * 9e-3)


def test_distortion_that_never_reaches_the_limit_fails():
    with pytest.raises(MeasureError, match="stays under"):
        characterise.largest_input([1e-3, 10e-3], [0.1, 0.9])


def test_distortion_over_the_limit_from_the_start_fails():
    with pytest.raises(MeasureError, match="smallest input"):
        characterise.largest_input([1e-3, 10e-3], [1.2, 3.0])


def test_thd_figures_need_every_run():
    with pytest.raises(MeasureError, match="the deck runs 10"):
        characterise.thd_figures([(*tone(0.5), tone(0.5)[1])])


def test_thd_figures_from_a_known_set():
    runs = []
    for peak in characterise.PEAKS_V:
        time, signal = tone(peak, offset=0)
        # The output holds 100 times the input and a third harmonic that grows with its square.
        _, output = tone(100 * peak, harmonic_share=0.1 * (peak / 10e-3) ** 2)
        runs.append((time, signal, output))
    figures = characterise.thd_figures(runs)
    assert figures["thd_1mvpp_pct"] == pytest.approx(0.025, rel=1e-2)
    assert figures["thd_10mvpp_pct"] == pytest.approx(2.5, rel=1e-2)
    assert 5 < figures["largest_input_mvpp"] < 10


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "thd_0.5m").write_text("Title: thd\nNo. Variables: x\n")
    with pytest.raises(characterise.raw.RawFileError):
        characterise.thd_runs(tmp_path)


# NOISE EFFICIENCY FACTOR

def test_nef_of_a_lone_bipolar_transistor_is_one():
    temperature = 27 + characterise.KELVIN
    thermal_voltage = characterise.BOLTZMANN * temperature / characterise.CHARGE
    current, band = 20e-6, 7.2e3
    noise = math.sqrt(math.pi * thermal_voltage * 4 * characterise.BOLTZMANN * temperature * band / (2 * current))
    assert characterise.nef(noise, current, 27) == pytest.approx(1.0, rel=1e-9)
    assert characterise.nef(2 * noise, current, 27) == pytest.approx(2.0, rel=1e-9)
    assert characterise.nef(noise, 4 * current, 27) == pytest.approx(2.0, rel=1e-9)


def test_nef_of_zero_current_fails():
    with pytest.raises(MeasureError, match="positive"):
        characterise.nef(3e-6, 0, 27)
