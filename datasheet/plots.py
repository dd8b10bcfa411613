"""Plots of the channel's recorded runs for the datasheet, written into doc/."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from datasheet import records  # noqa: E402
from datasheet.records import RecordError, number_text  # noqa: E402

RESPONSE_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]
NOISE_CORNER = "ss_hot"
STARTUP_CORNERS = ["tt", "ss_cold"]
DPI = 90


def save(figure, root, name):
    path = Path(root) / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name} ({path.stat().st_size // 1024} kB)")


def response_plot(root, run, responses):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                                   gridspec_kw={"height_ratios": [2, 1]})
    for corner, table in responses.items():
        gain_axes.semilogx(table["frequency_hz"], table["gain_db"], label=corner, linewidth=1.2)
        phase_axes.semilogx(table["frequency_hz"], table["phase_deg"], linewidth=1.2)
    peak = max(float(np.max(table["gain_db"])) for table in responses.values())
    gain_axes.set_ylim(peak - 40, peak + 5)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=8, loc="lower center")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.set_title(f"Channel response on transistors, {', '.join(responses)}\n{run.title}", fontsize=9)
    figure.tight_layout()
    save(figure, root, "response_corners.png")


NOISE_BAND = (10.0, 10e3)


def noise_plot(root, run, table, parts):
    frequency = table["frequency_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))

    # each trace is named with its rms over the noise row's band, integrated from the density
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])

    def rms(density):
        return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))) * 1e6

    axes.loglog(frequency, table["total"] * 1e9, color="black", linewidth=2,
                label=f"total, {number_text(rms(table['total']))} uVrms")
    for name in parts:
        if np.all(table[name] == 0):
            continue
        axes.loglog(frequency, table[name] * 1e9, linewidth=1,
                    label=f"{name}, {number_text(rms(table[name]))} uVrms")
    axes.set_ylim(np.min(table["total"]) * 1e9 / 300, np.max(table["total"]) * 1e9 * 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    band = f"{NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz"
    axes.set_title(f"Input-referred noise density at {NOISE_CORNER}, rms over {band}\n{run.title}", fontsize=9)
    figure.tight_layout()
    save(figure, root, f"noise_{NOISE_CORNER}.png")


def startup_plot(root, run, startups):
    panels = [
        ("supply", "supply current (uA)", 1e6),
        ("outcm", "output cm (V)", 1),
        ("xcm", "X cm (V)", 1),
        ("x2cm", "X2 cm (V)", 1),
    ]
    figure, grid = plt.subplots(len(panels), 1, figsize=(6.4, 6.4), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, (table, timing)) in zip(colours, startups.items()):
        time = table["time"] * 1e3
        for axes, (name, label, scale) in zip(grid, panels):
            axes.plot(time, table[name] * scale, color=colour, linewidth=0.8, label=corner)
            axes.plot(time, table[f"{name}_ref"] * scale, color=colour, linewidth=0.8, linestyle="--")
            axes.set_ylabel(label, fontsize=8)
        for axes in grid:
            axes.axvline(timing["tsettle"] * 1e3, color=colour, linewidth=0.8, linestyle=":")
    for axes in grid:
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    grid[0].legend(fontsize=8, title="solid: run, dashed: operating point, dotted: settle falls",
                   title_fontsize=7, loc="lower right")
    grid[-1].set_xlabel("time from the start of the supply ramp (ms)")
    grid[0].set_title(f"Power-up and settle at {', '.join(startups)}\n{run.title}", fontsize=9)
    figure.tight_layout()
    save(figure, root, "startup.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root holding build/ and doc/")
    options = parser.parse_args(argv)
    root = Path(options.root).resolve()

    # every record is read before any plot is written, so a missing one leaves no mix of old and new plots
    problems = []

    def attempt(read, *arguments):
        try:
            return read(*arguments)
        except RecordError as error:
            problems.append(str(error))
            return None

    config = attempt(records.read_config, root, records.CHANNEL_CONFIG)
    run = attempt(records.read_run, root, records.CHANNEL_RUN, records.CHANNEL_CONFIG, "channel")
    if config:
        names = [corner.name for corner in config.corners]
        for corner in set(RESPONSE_CORNERS + STARTUP_CORNERS + [NOISE_CORNER]) - set(names):
            problems.append(f"{records.CHANNEL_CONFIG}: no corner {corner}")
    responses = {corner: attempt(records.read_response, root, corner) for corner in RESPONSE_CORNERS}
    noise = attempt(records.read_noise, root, NOISE_CORNER)
    startups = {corner: attempt(records.read_startup, root, corner) for corner in STARTUP_CORNERS}
    if problems:
        print("error: plots not written:\n  " + "\n  ".join(problems), file=sys.stderr)
        sys.exit(1)

    response_plot(root, run, responses)
    noise_plot(root, run, *noise)
    startup_plot(root, run, startups)


if __name__ == "__main__":
    main()
