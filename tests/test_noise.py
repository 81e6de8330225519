import math

import pytest

from conftest import assert_failed, figures, plot_bytes, run_module, run_without_signoff
from mudprobe import characterise, noise
from mudprobe.characterise import MeasureError

SUPPLY_A = 20e-6
# The stand-in's output figures are the input ones times this gain, so a swap reads 100 times high.
GAIN = 100.0

OPAMP_NMOS = ".m.xdut.xopamp.x0.msky130_fd_pr__nfet_01v8"
CLAMP_LVT = ".m.xdut.xclamp.x4.msky130_fd_pr__pfet_01v8_lvt"
BIAS_NMOS = ".m.xdut.xbias.x4.msky130_fd_pr__nfet_01v8"


def channel():
    """Devices of a stand-in channel with each source's integrated input noise in uVrms."""
    return {
        OPAMP_NMOS: {"id": 2.0, "1overf": 1.5, "rd": 0.1, "rs": 0.2, "igs": 0.0},
        ".m.xdut.xopamp.x7.msky130_fd_pr__nfet_01v8": {"id": 1.0, "1overf": 0.8, "rbpb": 0.05},
        ".m.xdut.xopamp.x3.msky130_fd_pr__nfet_01v8": {"id": 0.0, "1overf": 0.0},
        ".m.xdut.xopamp.x1.msky130_fd_pr__pfet_01v8_lvt": {"id": 1.8, "1overf": 0.6},
        ".m.xdut.xopamp.x2.msky130_fd_pr__pfet_01v8": {"id": 0.05, "1overf": 0.02},
        CLAMP_LVT: {"id": 0.13, "1overf": 0.01},
        BIAS_NMOS: {"id": 0.3, "1overf": 0.2},
        "_r.xdut.xbias.x12.x0.rbody": {"thermal": 0.1, "1overf": 0.0},
        "_r.xdut.xdivider.x4.x0.rbody": {"thermal": 0.7, "1overf": 0.0},
        "_r.xdut.xdivider.x5.x0.rhead": {"thermal": 0.2, "1overf": 0.0},
        "_rsample": {"thermal": 0.004, "1overf": 0.0},
        ".m.xmonitor.xunit.msky130_fd_pr__pfet_01v8": {"id": 0.003, "1overf": 0.001},
    }


def rms(*values):
    return math.sqrt(sum(value**2 for value in values))


def device_rms(sources):
    return rms(*sources.values())


def group_rms(devices, part):
    return rms(*(device_rms(sources) for name, sources in devices.items() if part in name))


# RAW FILE

def write_raw(folder, devices, valid=1.0, supply=SUPPLY_A, total_scale=1.0, reverse=False):
    """The deck's raw file: operating point, then ngspice's integrated noise of every device and source."""
    figures = {}
    for device, sources in devices.items():
        figures[device] = 1e-6 * device_rms(sources)
        separator = device[0]
        for source, value in sources.items():
            figures[f"{device}{separator}{source}"] = 1e-6 * value
    names = list(figures)[::-1] if reverse else list(figures)
    total = total_scale * 1e-6 * rms(*(device_rms(sources) for sources in devices.values()))

    # ngspice makes the plot's first vector, one output figure, its scale.
    variables = [f"v(onoise_total{names[0]})", "v(inoise_total)", "v(onoise_total)"]
    values = [GAIN * figures[names[0]], total, GAIN * total]
    for name in names:
        variables += [f"v(inoise_total{name})", f"v(onoise_total{name})"]
        values += [figures[name], GAIN * figures[name]]

    path = folder / noise.RAW_FILE
    path.write_bytes(
        plot_bytes("Operating Point", ["v(vss)", "valid", "i(supply_current)"], [0, valid, supply])
        + plot_bytes("Integrated Noise", variables, values)
    )
    return path


def run_post(folder, temperature="27"):
    return run_module("mudprobe.noise", {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temperature})


# KNOWN ANSWER

def test_shares_of_a_stand_in_channel(tmp_path):
    devices = channel()
    values = noise.figures(write_raw(tmp_path, devices), 27)

    for cell in noise.CELLS:
        assert values[f"{cell}_uvrms"] == pytest.approx(group_rms(devices, f".xdut.x{cell}."), rel=1e-9)
    outside = {name: sources for name, sources in devices.items() if ".xdut." not in name}
    assert values["bench_uvrms"] == pytest.approx(group_rms(outside, ""), rel=1e-9)
    assert values["shares_uvrms"] == pytest.approx(group_rms(devices, ""), rel=1e-9)

    expected = {
        "opamp_nfet_01v8_uvrms": rms(2.0, 1.5, 0.1, 0.2, 1.0, 0.8, 0.05),
        "opamp_nfet_01v8_thermal_uvrms": rms(2.0, 0.1, 0.2, 1.0, 0.05),
        "opamp_nfet_01v8_flicker_uvrms": rms(1.5, 0.8),
        "opamp_pfet_01v8_lvt_uvrms": rms(1.8, 0.6),
        "opamp_pfet_01v8_uvrms": rms(0.05, 0.02),
        "supply_ua": 20.0,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-9)

    total = 1e-6 * group_rms(devices, "")
    assert values["nef"] == pytest.approx(characterise.nef(total, SUPPLY_A, 27), rel=1e-12)


def test_thermal_and_flicker_make_up_the_opamp_nmos(tmp_path):
    values = noise.figures(write_raw(tmp_path, channel()), 27)
    parts = rms(values["opamp_nfet_01v8_thermal_uvrms"], values["opamp_nfet_01v8_flicker_uvrms"])
    assert parts == pytest.approx(values["opamp_nfet_01v8_uvrms"], rel=1e-9)


@pytest.mark.parametrize("clamp, bias", [(2.0, 0.3), (0.3, 2.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_cells_keep_their_own_shares(tmp_path, clamp, bias, reverse):
    devices = channel()
    devices[CLAMP_LVT] = {"id": clamp, "1overf": 0.0}
    devices[BIAS_NMOS] = {"id": bias, "1overf": 0.0}
    values = noise.figures(write_raw(tmp_path, devices, reverse=reverse), 27)

    assert values["clamp_uvrms"] == pytest.approx(clamp, rel=1e-9)
    assert values["bias_uvrms"] == pytest.approx(rms(bias, 0.1), rel=1e-9)


def test_post_script_prints_every_figure(tmp_path):
    write_raw(tmp_path, channel())
    completed = run_post(tmp_path, temperature="70")

    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert list(printed) == [
        "opamp_uvrms", "clamp_uvrms", "bias_uvrms", "divider_uvrms", "bench_uvrms", "shares_uvrms",
        "opamp_nfet_01v8_uvrms", "opamp_pfet_01v8_lvt_uvrms", "opamp_pfet_01v8_uvrms",
        "opamp_nfet_01v8_thermal_uvrms", "opamp_nfet_01v8_flicker_uvrms", "supply_ua", "nef",
    ]
    total = 1e-6 * group_rms(channel(), "")
    assert printed["nef"] == pytest.approx(characterise.nef(total, SUPPLY_A, 70), rel=1e-5)


# MISSING AND GARBLED INPUT

def test_run_outside_signoff_fails():
    assert_failed(run_without_signoff("mudprobe.noise"), "SIGNOFF_DIR")


def test_missing_raw_file_fails(tmp_path):
    assert_failed(run_post(tmp_path), "does not exist")


def test_text_in_place_of_a_raw_file_fails(tmp_path):
    (tmp_path / noise.RAW_FILE).write_text("Title: noise\nNo. Variables: x\n")
    assert_failed(run_post(tmp_path), "noise:")


def test_cut_raw_file_fails(tmp_path):
    path = write_raw(tmp_path, channel())
    path.write_bytes(path.read_bytes()[:-80])
    assert_failed(run_post(tmp_path), "points")


def test_missing_temperature_fails(tmp_path):
    write_raw(tmp_path, channel())
    assert_failed(run_post(tmp_path, temperature=""), "SIGNOFF_TEMP")


def test_run_without_a_summary_fails(tmp_path):
    path = write_raw(tmp_path, channel())
    content = path.read_bytes()
    summary = content.index(b"v(inoise_total.")
    path.write_bytes(content[:summary] + content[summary:].replace(b"inoise_total", b"isummary_cut"))
    assert_failed(run_post(tmp_path), "points-per-summary")


@pytest.mark.parametrize("cell", ["opamp", "clamp", "bias", "divider"])
def test_missing_cell_fails(tmp_path, cell):
    devices = {name: sources for name, sources in channel().items() if f".x{cell}." not in name}
    write_raw(tmp_path, devices)
    assert_failed(run_post(tmp_path), f"no device of the {cell}")


def test_missing_bench_devices_fail(tmp_path):
    devices = {name: sources for name, sources in channel().items() if ".xdut." in name}
    write_raw(tmp_path, devices)
    assert_failed(run_post(tmp_path), "no device of the bench")


@pytest.mark.parametrize("name, sources, message", [
    (CLAMP_LVT, {"id": 0.0, "1overf": 0.0}, "make no noise"),
    (".m.xdut.xspare.x0.msky130_fd_pr__nfet_01v8", {"id": 1.0, "1overf": 0.0}, "none of its cells"),
    (".m.xdut.xopamp.x9.msky130_fd_pr__nfet_01v8_lvt", {"id": 1.0, "1overf": 0.0}, "none of nfet_01v8"),
    (OPAMP_NMOS, {"id": 2.0, "rd": 0.1}, "has no 1overf source"),
], ids=["silent cell", "device of no cell", "op-amp device of another type", "op-amp NMOS without flicker"])
def test_wrong_device_fails(tmp_path, name, sources, message):
    devices = channel()
    devices[name] = sources
    write_raw(tmp_path, devices)
    assert_failed(run_post(tmp_path), message)


def test_missing_source_fails(tmp_path):
    path = write_raw(tmp_path, channel())
    name = f"v(inoise_total{OPAMP_NMOS}.id)".encode()
    path.write_bytes(path.read_bytes().replace(name, name.replace(b".id", b"_xx")))
    assert_failed(run_post(tmp_path), "do not add up to its total")


def test_negative_noise_fails(tmp_path):
    devices = channel()
    devices[BIAS_NMOS] = {"id": -0.3, "1overf": 0.2}
    write_raw(tmp_path, devices)
    assert_failed(run_post(tmp_path), "not a noise voltage")


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_shares_that_miss_the_total_fail(tmp_path, scale):
    write_raw(tmp_path, channel(), total_scale=scale)
    assert_failed(run_post(tmp_path), "add up to")


def test_invalid_operating_point_fails(tmp_path):
    write_raw(tmp_path, channel(), valid=0.0)
    assert_failed(run_post(tmp_path), "operating point is invalid")


def test_missing_plot_fails(tmp_path):
    path = write_raw(tmp_path, channel())
    path.write_bytes(path.read_bytes().replace(b"Plotname: Integrated Noise", b"Plotname: Other Noise"))
    with pytest.raises(noise.raw.RawFileError, match="no plot 'Integrated Noise'"):
        noise.figures(path, 27)


def test_zero_supply_current_fails(tmp_path):
    path = write_raw(tmp_path, channel(), supply=0.0)
    with pytest.raises(MeasureError, match="positive"):
        noise.figures(path, 27)
