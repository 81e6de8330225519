"""Datasheet curves of gain and input noise, drawn from the model bench's runs of a whole signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from mudprobe import raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SOURCE = "signoff run signoff/mudprobe.toml, model bench: extracted op-amp and clamp, schematic bias and divider"
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 110
BAND_TICKS_HZ = (300, 500, 1000, 2000, 5000, 7500)
NOISE_TICKS_NV = (30, 40, 50, 60, 70, 80)


def draw_corners(axes, draw, run_folder, part, values):
    """One curve for each corner and kind, of values(plot) from the channel's raw file of that part."""
    for corner in CORNERS:
        for kind, style in (("transistors", "-"), ("model", "--")):
            plot = raw.read_plot(Path(run_folder) / corner / f"channel_{kind}_{part}.raw")
            draw(plot["frequency"].real, values(plot), style, color=COLOURS[corner], label=f"{corner}, {kind}")


def save(figure, axes, title, target, **legend):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, **legend)
    figure.text(0.01, 0.01, SOURCE, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def gain_figure(run_folder, target):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    draw_corners(axes, axes.semilogx, run_folder, "response", lambda plot: 20 * np.log10(np.abs(plot["v(sample)"] / plot["v(sig)"])))

    # RECORDING BAND
    axes.axvspan(300, 7.5e3, color="0.92", zorder=0)
    axes.axhline(40, color="0.5", linewidth=0.6)
    axes.set_xlim(0.01, 10e6)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, electrode to sampling capacitor (dB)", fontsize=9)
    save(figure, axes, "Channel gain at the trimmed code", target, loc="lower center")


def noise_figure(run_folder, target):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    draw_corners(axes, axes.loglog, run_folder, "noise", lambda plot: 1e9 * np.abs(plot["inoise_spectrum"]))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("referred to the electrode (nV/rtHz)", fontsize=9)
    axes.set_xticks(BAND_TICKS_HZ, [f"{tick:g}" for tick in BAND_TICKS_HZ])
    axes.set_yticks(NOISE_TICKS_NV, [f"{tick:g}" for tick in NOISE_TICKS_NV])
    axes.minorticks_off()
    save(figure, axes, "Input-referred noise density in the recording band", target)


def main(run_folder, target):
    run_folder = Path(run_folder)
    missing = [corner for corner in CORNERS if not (run_folder / corner).is_dir()]
    if missing:
        raise SystemExit(f"{run_folder} holds no model run at {', '.join(missing)}; run signoff run signoff/mudprobe.toml first")
    Path(target).mkdir(parents=True, exist_ok=True)
    try:
        gain_figure(run_folder, Path(target) / "gain_mudprobe.png")
        noise_figure(run_folder, Path(target) / "noise_mudprobe.png")
    except raw.RawFileError as error:
        raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/signoff/mudprobe/spec/model", "doc")))
