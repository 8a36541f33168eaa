"""Datasheet plots of BOMAC, drawn from the output folders of make datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

from bomac_meas import MeasureError, middlebrook, read_wrdata
from bomac_meas.benches import iq as iq_figures, offset as offset_figures, probes

from .runs import ERRORS, RunError, locked_corners, open_runs, spec_rows

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

SIZE = (6, 4)
DPI = 100
LOAD = "cload_2e-11"
COLOURS = ["black", "tab:blue", "tab:orange", "tab:red"]


def label(corner):
    return f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


# Loop gain

def loop_gain(run, corner):
    folder = run.bench("loop", f"{corner['name']}_{LOAD}")
    tv = read_wrdata(folder / "loop_v0", ["tv"])
    ti = read_wrdata(folder / "loop_i0", ["ti"])
    if not np.array_equal(tv["frequency"], ti["frequency"]):
        raise MeasureError(f"{folder}: loop_v0 and loop_i0 have different frequencies")
    return tv["frequency"], middlebrook(tv["tv"], ti["ti"])


def plot_loop(runs, corners):
    fig, (gain, phase) = figure(2, 1, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        frequency, loop = loop_gain(runs["corners"], corner)
        keep = (frequency >= 0.1) & (frequency <= 100e6)
        gain.semilogx(frequency[keep], 20 * np.log10(np.abs(loop[keep])), color=colour,
                      label=label(corner))
        phase.semilogx(frequency[keep], np.degrees(np.unwrap(np.angle(loop)))[keep],
                       color=colour)
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain, unity-gain follower at 0.4 V, 20 pF", fontsize=10)
    gain.legend(fontsize=7)
    for axes in (gain, phase):
        axes.grid(True, which="major", linewidth=0.3)
    return fig


# Follower

def plot_follower(runs, corners):
    fig, (signal, error) = figure(2, 1, sharex=True)
    for corner, colour in zip(corners, COLOURS):
        path = runs["corners"].bench("follower", corner["name"]) / "follower.txt"
        data = read_wrdata(path, ["v(out)", "v(in_source)"])
        time = data["time"]
        third = (time >= 2e-3) & (time <= 3e-3)
        if third.sum() < 100:
            raise MeasureError(f"{path}: the third period holds fewer than 100 samples")
        milliseconds = (time[third] - 2e-3) * 1e3
        if corner["name"] == "tt":
            signal.plot(milliseconds, data["v(in_source)"][third], color="grey",
                        linewidth=2.5, label="input, tt")
            signal.plot(milliseconds, data["v(out)"][third], color="black",
                        linewidth=0.8, label="output, tt")
        error.plot(milliseconds, (data["v(out)"][third] - data["v(in_source)"][third]) * 1e3,
                   color=colour, linewidth=0.8, label=corner["name"])
    signal.set_ylabel("voltage (V)")
    error.set_ylabel("output - input (mV)")
    error.set_xlabel("time in the third period (ms)")
    signal.set_title("Follower, 1 kHz, 20 pF and 20 kOhm to VDD/2", fontsize=10)
    signal.legend(fontsize=7)
    error.legend(fontsize=7, ncol=2)
    for axes in (signal, error):
        axes.grid(True, linewidth=0.3)
    return fig


# Wake-up

def plot_wake(runs, corners):
    fig, axes = figure()
    for corner, colour in zip(corners, COLOURS):
        path = runs["corners"].bench("wake", corner["name"]) / "wake.txt"
        data = read_wrdata(path)
        data.update(probes(data, path, ["v(out)", "v(en)"]))
        microseconds = data["time"] * 1e6
        axes.plot(microseconds, data["v(out)"], color=colour, label=f"out, {corner['name']}")
        if corner["name"] == "tt":
            axes.plot(microseconds, data["v(en)"], color="grey", linestyle="--",
                      linewidth=0.8, label="en, tt")
    axes.set_xlim(0, 20)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Wake-up, follower at 0.4 V, 20 pF, 0.5 pF on ibias, en rising at 5 us", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    return fig


# Output current

def plot_iout(runs, corners):
    fig, (source, sink) = figure(1, 2, sharey=True)
    for corner, colour in zip(corners, COLOURS):
        where = runs["iout_sweep"].bench("iout_sweep", corner["name"])
        for axes, name in ((source, "source"), (sink, "sink")):
            data = read_wrdata(where / f"iout_sweep_{name}.txt", ["v-sweep", name])
            current = data[name] * 1e6
            keep = current > 0
            axes.semilogy(data["v-sweep"][keep], current[keep], color=colour,
                          label=corner["name"])
    rows = spec_rows()
    for axes, name, row in ((source, "sourced", "iout_source"), (sink, "sunk", "iout_sink")):
        axes.axhline(rows[row]["min"], color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("output voltage (V)")
        axes.set_title(f"Current {name}, 50 mV overdrive", fontsize=10)
        axes.grid(True, which="major", linewidth=0.3)
    source.set_ylabel("output current (uA)")
    source.set_ylim(1, None)
    sink.legend(fontsize=7)
    return fig


# Noise

def plot_noise(runs, corners):
    fig, axes = figure()
    for corner, colour in zip(corners, COLOURS):
        path = runs["corners"].bench("noise", corner["name"]) / "noise.txt"
        data = read_wrdata(path, ["inoise_spectrum"])
        axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, color=colour,
                    label=label(corner))
    axes.axvline(1e3, color="grey", linewidth=0.5)
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([100, 200, 300, 500, 700, 1000])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise, follower at 0.4 V, 1 kOhm source", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    return fig


# Mismatch

def histogram(values, limit, title, unit):
    fig, axes = figure()
    axes.hist(values, bins=12, color="tab:blue", edgecolor="black", linewidth=0.5)
    if limit is not None:
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel(unit)
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    return fig


def plot_offset(runs, corners):
    offsets = [offset_figures(path)["vos_mv"] for path in runs["mismatch"].samples("offset")]
    return histogram(offsets, None, f"Input offset, {len(offsets)} mismatch samples, tt",
                     "offset (mV)")


def plot_iq(runs, corners):
    currents = [iq_figures(path)["idd_ua"] for path in runs["mismatch"].samples("iq")]
    limit = spec_rows()["idd_active_mismatch"]["max"]
    title = f"Active supply current, {len(currents)} mismatch samples, tt"
    return histogram(currents, limit, title, "supply current (uA)")


# Power-down

def plot_powerdown(runs, corners):
    fig, (supply, pin) = figure(1, 2)
    for corner, colour in zip(corners, COLOURS):
        path = runs["corners"].bench("pd", corner["name"]) / "pd.txt"
        data = read_wrdata(path, ["v-sweep", "vdd#branch", "vforce#branch"])
        supply.semilogy(data["v-sweep"], np.abs(data["vdd#branch"]) * 1e9, color=colour,
                        label=corner["name"])
        pin.plot(data["v-sweep"], data["vforce#branch"] * 1e9, color=colour)
    supply.set_ylabel("supply current (nA)")
    supply.set_title("Supply current, en low", fontsize=10)
    pin.set_ylabel("current out of the pin (nA)")
    pin.set_title("Output pin current, en low", fontsize=10)
    supply.legend(fontsize=7)
    for axes in (supply, pin):
        axes.set_xlabel("forced output voltage (V)")
        axes.grid(True, which="major", linewidth=0.3)
    return fig


# file, run, caption
PLOTS = [
    ("datasheet_loop.png", "corners", plot_loop,
     "Loop gain and phase of the unity-gain follower at 0.4 V with 20 pF, at the locked corners."),
    ("datasheet_follower.png", "corners", plot_follower,
     "Follower with a 1 kHz sine from 0.15 V to VDD - 0.65 V into 20 pF and 20 kOhm to VDD/2, "
     "third period. Input and output at tt, and the error at each locked corner."),
    ("datasheet_wake.png", "corners", plot_wake,
     "Wake-up of the follower at 0.4 V with 20 pF, output starting at 0 V, 0.5 pF from ibias to vss, "
     "enable rising at 5 us."),
    ("datasheet_iout.png", "iout_sweep", plot_iout,
     "Output current against the output voltage, open loop with 50 mV input overdrive, "
     "sourced and sunk. The dashed line is the specification's limit."),
    ("datasheet_noise.png", "corners", plot_noise,
     "Input-referred noise density of the follower at 0.4 V from .noise, with the 1 kOhm "
     "source resistor's own noise included."),
    ("datasheet_offset.png", "mismatch", plot_offset,
     "Input offset over 50 fixed-seed mismatch samples at tt."),
    ("datasheet_iq.png", "mismatch", plot_iq,
     "Active supply current over 50 fixed-seed mismatch samples at tt. The dashed line is "
     "the specification's limit for every sample."),
    ("datasheet_powerdown.png", "corners", plot_powerdown,
     "Supply current and output pin current with en low, against the output voltage forced "
     "from 0 V to VDD."),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="output folder of make datasheet")
    parser.add_argument("folder", nargs="?", default="doc", help="where the PNGs go")
    arguments = parser.parse_args(argv)
    try:
        runs = open_runs(arguments.runs)
        corners = locked_corners()
        if len(corners) > len(COLOURS):
            raise RunError(f"{len(corners)} locked corners, colours for {len(COLOURS)}")

        # every plot is drawn before any is written, so a missing file leaves the old set whole
        drawn = [(name, plot(runs, corners)) for name, _, plot, _ in PLOTS]
    except ERRORS as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, fig in drawn:
        save(fig, folder / name)
        print(folder / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
