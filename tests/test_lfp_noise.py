import math

import pytest

from conftest import assert_failed, figures, plot_bytes, run_module, run_without_signoff
from mudprobe import lfp_noise
from mudprobe.characterise import MeasureError

MIRROR = ".m.xdut.xamp.xdiode1a.msky130_fd_pr__nfet_01v8"
PAIR = ".m.xdut.xamp.xpaira1.msky130_fd_pr__pfet_01v8_lvt"
DRIVER = ".m.xdut.xamp.xdriver1a.msky130_fd_pr__nfet_01v8"
CLAMP = ".m.xdut.xclamp.xmp1.msky130_fd_pr__pfet_01v8_lvt"
DIVIDER = "_r.xdut.xdivider.x4.x0.rbody"
BIAS = ".m.xdut.xbias.x4.msky130_fd_pr__nfet_01v8"
LOAD = "_rsample"

# Baseband and per-harmonic input noise of each stand-in device in uVrms.
BASEBAND = {MIRROR: 2.0, PAIR: 0.8, DRIVER: 0.05, CLAMP: 0.9, DIVIDER: 0.15, BIAS: 0.2, LOAD: 0.01}
BAND = {name: 0.3 for name in BASEBAND}


def rms(*values):
    return math.sqrt(sum(value**2 for value in values))


# RAW FILE

def noise_plot(devices):
    names = list(devices)
    variables = [f"v(onoise_total{names[0]})", "v(inoise_total)"]
    values = [devices[names[0]] * 1e-4, 1e-6 * rms(*devices.values())]
    for name in names:
        variables += [f"v(inoise_total{name})", f"v(onoise_total{name})"]
        values += [1e-6 * devices[name], 1e-4 * devices[name]]
    return plot_bytes("Integrated Noise", variables, values)


def write_raw(folder, baseband=BASEBAND, band=BAND, valid=(1.0, 1.0), phases=(1, 2), harmonics=5):
    content = b""
    for phase in phases:
        content += plot_bytes("Operating Point", ["v(vss)", "phase_number", "valid", "chop_hz"], [0, phase, valid[phase - 1], 50e3])
        content += noise_plot(baseband)
        for _ in range(harmonics):
            content += noise_plot(band)
    path = folder / lfp_noise.RAW_FILE
    path.write_bytes(content)
    return path


def run_post(folder):
    return run_module("mudprobe.lfp_noise", {"SIGNOFF_DIR": str(folder)})


# FOLDING

def test_fold_weights_sum_to_a_half():
    weights = sum(lfp_noise.fold_weight(n) for n in range(1, 200001, 2))
    assert weights == pytest.approx(0.5, rel=1e-5)


def test_flat_noise_folds_to_its_own_density():
    # A white density S over both sidebands of every odd harmonic returns S over the band.
    density = 1e-16
    band_power = density * 2 * lfp_noise.BAND_STOP_HZ
    folded = lfp_noise.folded_power(dict.fromkeys(lfp_noise.HARMONICS, band_power))
    band = lfp_noise.BAND_STOP_HZ - lfp_noise.BAND_START_HZ
    assert folded == pytest.approx(density * band, rel=1e-12)


def test_missing_harmonic_fails():
    with pytest.raises(MeasureError, match="harmonics"):
        lfp_noise.folded_power({1: 1.0, 3: 1.0, 5: 1.0, 7: 1.0})


# KNOWN ANSWER

def test_estimate_folds_the_mirror_and_keeps_the_rest(tmp_path):
    write_raw(tmp_path)
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    printed = figures("\n".join(line for line in lines if " = " in line))

    folded = math.sqrt(lfp_noise.folded_power(dict.fromkeys(lfp_noise.HARMONICS, 0.3**2)))
    assert printed["phase1_chopped_uvrms"] == pytest.approx(folded, rel=1e-5)
    assert printed["phase1_chopped_unfolded_uvrms"] == pytest.approx(2.0, rel=1e-5)
    assert printed["phase1_pair_uvrms"] == pytest.approx(0.8, rel=1e-5)
    assert printed["phase1_amplifier_uvrms"] == pytest.approx(0.05, rel=1e-5)
    assert printed["phase2_clamp_uvrms"] == pytest.approx(0.9, rel=1e-5)
    total = rms(folded, 0.8, 0.05, 0.9, 0.15, 0.2, 0.01)
    assert printed["in_uvrms"] == pytest.approx(total, rel=1e-5)
    assert "estimate" in completed.stdout
    assert completed.stdout.count("in_uvrms = ") == 2


# MISSING AND GARBLED INPUT

def test_run_outside_signoff_fails():
    assert_failed(run_without_signoff("mudprobe.lfp_noise"), "SIGNOFF_DIR")


def test_missing_raw_file_fails(tmp_path):
    assert_failed(run_post(tmp_path), "does not exist")


def test_invalid_operating_point_fails(tmp_path):
    write_raw(tmp_path, valid=(1.0, 0.0))
    assert_failed(run_post(tmp_path), "operating point is invalid")


def test_missing_phase_fails(tmp_path):
    write_raw(tmp_path, phases=(1,))
    assert_failed(run_post(tmp_path), "phases")


def test_missing_band_fails(tmp_path):
    write_raw(tmp_path, harmonics=4)
    assert_failed(run_post(tmp_path), "noise runs")


def test_device_outside_every_cell_fails(tmp_path):
    baseband = dict(BASEBAND)
    baseband[".m.xdut.xstray.x1.msky130_fd_pr__nfet_01v8"] = 0.1
    band = dict(BAND)
    band[".m.xdut.xstray.x1.msky130_fd_pr__nfet_01v8"] = 0.1
    write_raw(tmp_path, baseband, band)
    assert_failed(run_post(tmp_path), "none of its cells")


def test_chopped_device_missing_from_a_band_fails(tmp_path):
    band = {name: value for name, value in BAND.items() if name != MIRROR}
    write_raw(tmp_path, band=band)
    assert_failed(run_post(tmp_path), "missing from the band")
