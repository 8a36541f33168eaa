"""Long records on the Verilog-A model and their checks on the transistors (make records)."""

import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from bomac_meas.benches import WAKE_BAND, follower as follower_error, noise as noise_figure
from bomac_meas.errors import MeasureError
from bomac_meas.model import compose, run_deck
from bomac_meas.transient import crossing_time
from bomac_meas.wrdata import read_wrdata

from . import analysis

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bomac.toml"
LIMITS = ROOT / "signoff" / "bomac.limits.toml"
MODEL_CELLS = [ROOT / "model" / "bomac.spice"]
DOC = ROOT / "doc" / "records.rst"
JOBS = 2

# input range, from 0.15 V to VDD - 0.65 V
LOW = 0.15
HEADROOM = 0.65

# linearity: 16 periods of 1 kHz after 2 ms, 2^16 points
FREQUENCY = 1e3
START = 2e-3
PERIODS = 16
POINTS = 2 ** 16
ORDERS = range(2, 11)

# noise: 20 s on a 1 us grid from 10 ms, Welch over 10 s segments
NOISE_STEP = 1e-6
NOISE_START = 10e-3
NOISE_LENGTH = 20.0
NOISE_SEGMENT = 10.0
NOISE_SEED = 1
FIT_BAND = (0.1, 100e3)
NOISE_POINTS = [0.1, 1.0, 1e3, 10e3, 100e3]

# enable cycles
CYCLES = 500
CYCLES_SEED = 7
CHECK_CYCLES = 8
FIRST_WAKE = 5e-6
WINDOW = 30e-6
EDGE = 10e-9
OFF_TIMES = (2e-6, 200e-6)


# Configuration

def limits():
    data = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in data["spec"]}
    return {
        "corners": [(corner["name"], float(corner["vdd"])) for corner in data["corner"]],
        "error_mv": float(rows["follower"]["max"]),
        "wake_us": float(rows["wake_up"]["max"]),
    }


# Decks

def simulate(run, deck, cells, header, init, files=None):
    """Run one deck in a fresh folder, with extra files written beside it first."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(compose(deck, cells, header))
    for name, content in (files or {}).items():
        if callable(content):
            content(run / name)
        else:
            (run / name).write_text(content)
    return run_deck(run, dict(os.environ, SPICE_USERINIT_DIR=str(init)))


@dataclass
class Corner:
    name: str
    vdd: float
    folder: Path
    init: Path

    @property
    def header(self):
        return self.folder / "header.spice"

    @property
    def model(self):
        return MODEL_CELLS + [self.folder / "bomac_model.spice"]

    @property
    def transistors(self):
        return [self.folder / "cells.spice"]


# Linearity

def linearity(corner, out):
    run = simulate(out / corner.name / "linearity", ROOT / "records" / "linearity.sp",
                   corner.model, corner.header, corner.init)
    data = analysis.read_raw(run / "linearity.raw", ["v(out)", "v(in_source)"])
    t = data["time"]
    stop = START + PERIODS / FREQUENCY
    step = (stop - START) / POINTS
    output = analysis.uniform(t, data["v(out)"], START, POINTS, step)
    source = analysis.uniform(t, data["v(in_source)"], START, POINTS, step)
    window = (t >= START) & (t <= stop)
    error = data["v(out)"][window] - data["v(in_source)"][window]
    fundamental, amplitudes, floor = analysis.harmonics(output, PERIODS, ORDERS)
    ratio = math.sqrt(sum(a * a for a in amplitudes.values())) / fundamental
    return {
        "low": LOW, "high": corner.vdd - HEADROOM,
        "thd_db": 20 * math.log10(ratio), "thd_pct": ratio * 100,
        "floor_db": 20 * math.log10(max(floor, 1e-300) / fundamental),
        "source_thd_db": 20 * math.log10(analysis.thd(source, PERIODS, ORDERS)),
        "error_mv": float(np.max(np.abs(error))) * 1e3,
    }


def period_thd(t, v, start, points=4096):
    """THD of one period of the 1 kHz sine from start."""
    samples = analysis.uniform(t, v, start, points, 1 / FREQUENCY / points)
    return 20 * math.log10(analysis.thd(samples, 1, ORDERS))


def follower_check(corner, out, bench_folder):
    """The follower testbench's three periods on the transistors (signoff's run)
    and on the model (the same deck), each read over its third period."""
    run = simulate(out / corner.name / "follower_model", ROOT / "benches" / "follower.sp",
                   corner.model, corner.header, corner.init)
    figures = {}
    for name, folder in (("transistors", bench_folder), ("model", run)):
        data = read_wrdata(folder / "follower.txt", ["v(out)", "v(in_source)"])
        figures[name] = {
            "error_mv": follower_error(folder)["error_mv"],
            "thd_db": period_thd(data["time"], data["v(out)"], 2e-3),
            "source_thd_db": period_thd(data["time"], data["v(in_source)"], 2e-3),
        }
    return figures


# Noise

def noise(corner, out, seed):
    fit_run = simulate(out / corner.name / "noise_transistors", ROOT / "records" / "noise_transistors.sp",
                       corner.transistors, corner.header, corner.init)
    sweep = read_wrdata(fit_run / "noise_wide.txt", ["inoise_spectrum", "onoise_spectrum"])
    f = sweep["frequency"]
    band = (f >= FIT_BAND[0] * 0.999) & (f <= FIT_BAND[1] * 1.001)
    white, flicker = analysis.fit_flicker(f[band], sweep["inoise_spectrum"][band])
    fitted = np.sqrt(analysis.flicker_density(f[band], white, flicker))
    fit_error = np.abs(20 * np.log10(fitted / sweep["inoise_spectrum"][band]))

    count = int(round((NOISE_START + NOISE_LENGTH) / NOISE_STEP)) + 16
    samples = analysis.synthesize(lambda x: analysis.flicker_density(x, white, flicker),
                                  count, NOISE_STEP, seed)
    run = out / corner.name / "noise"
    started = time.monotonic()
    timing = (f".csparam noise_step={NOISE_STEP:.10g} noise_save={NOISE_START - 1e-3:.10g} "
              f"noise_stop={NOISE_START + NOISE_LENGTH:.10g}\n")
    simulate(run, ROOT / "records" / "noise.sp", corner.model, corner.header, corner.init,
             files={"record.spice": timing,
                    "noise_input.txt": lambda path: filesource(path, samples, NOISE_STEP)})
    seconds = time.monotonic() - started
    (run / "noise_input.txt").unlink()

    data = analysis.read_raw(run / "noise.raw", ["v(out)"])
    length = int(round(NOISE_LENGTH / NOISE_STEP))
    output = analysis.uniform(data["time"], data["v(out)"], NOISE_START, length, NOISE_STEP)
    loss = {centre: 10 * math.log10(analysis.interpolation_loss(data["time"], NOISE_START, length,
                                                                 NOISE_STEP, centre))
            for centre in (10e3, 100e3)}
    del data
    segment = int(round(NOISE_SEGMENT / NOISE_STEP))
    frequency, density, segments = analysis.welch(output, NOISE_STEP, segment)

    # the input as drawn, over the same span, for the share of the draw in each difference
    first = int(round(NOISE_START / NOISE_STEP))
    _, injected, _ = analysis.welch(samples[first:first + length], NOISE_STEP, segment)
    injected *= np.sinc(frequency * NOISE_STEP) ** 4

    points = []
    for centre in NOISE_POINTS:
        ratio, bins = analysis.band_ratio(frequency, density, f, sweep["onoise_spectrum"] ** 2, centre)
        fitted = analysis.flicker_density(frequency[1:], white, flicker)
        source_ratio, _ = analysis.band_ratio(frequency, injected, frequency[1:], fitted, centre)
        fit_ratio, _ = analysis.band_ratio(frequency[1:], fitted, f, sweep["inoise_spectrum"] ** 2, centre)
        reference = float(np.exp(np.interp(np.log(centre), np.log(f), np.log(sweep["onoise_spectrum"]))))
        points.append({"frequency": centre, "noise_nv": reference * 1e9,
                       "record_nv": reference * math.sqrt(ratio) * 1e9,
                       "difference_db": 10 * math.log10(ratio),
                       "injected_db": 10 * math.log10(source_ratio),
                       "fit_db": 10 * math.log10(fit_ratio),
                       "bins": bins, "segments": segments})
    input_1k = float(np.exp(np.interp(np.log(1e3), np.log(f), np.log(sweep["inoise_spectrum"]))))
    return {"white_nv": white * 1e9, "flicker_nv": flicker * 1e9, "corner_hz": (flicker / white) ** 2,
            "fit_error_db": float(np.max(fit_error)), "fit_worst_hz": float(f[band][np.argmax(fit_error)]),
            "input_1k_nv": input_1k * 1e9,
            "seed": seed, "seconds": seconds, "points": points,
            "loss_10k_db": loss[10e3], "loss_100k_db": loss[100e3]}


def filesource(path, samples, step):
    """The file of a filesource model: time and value on each line."""
    rows = np.column_stack([np.arange(len(samples)) * step, samples])
    with open(path, "w") as stream:
        for start in range(0, len(rows), 100000):
            block = rows[start:start + 100000]
            stream.write(("%.9e %.6e\n" * len(block)) % tuple(block.ravel()))


# Enable cycles

@dataclass
class Event:
    kind: str
    cycle: int
    start: float
    stop: float
    level: float
    off: float


def schedule(vdd, cycles, seed):
    """Enable and input waveforms and their events. The first cycle is the wake-up
    testbench's, from 0 V to 0.4 V; later ones power down for a random time, move the
    input while the output floats, and wake. Each wake is followed by one to three
    input steps, all within 0.15 V to VDD - 0.65 V and held for WINDOW each."""
    rng = np.random.default_rng(seed)
    low, high = LOW, vdd - HEADROOM
    level = 0.4
    enable = [(0.0, 0.0)]
    source = [(0.0, level)]
    events = []
    t = FIRST_WAKE
    off = FIRST_WAKE
    for cycle in range(cycles):
        if cycle:
            off = math.exp(rng.uniform(math.log(OFF_TIMES[0]), math.log(OFF_TIMES[1])))
            new = low + rng.uniform() * (high - low)
            enable += [(t, vdd), (t + EDGE, 0.0)]
            source += [(t + off / 2, level), (t + off / 2 + EDGE, new)]
            level = new
            t += off
        enable += [(t, 0.0), (t + EDGE, vdd)]
        events.append(Event("wake", cycle, t, t + WINDOW, level, off))
        t += WINDOW
        for _ in range(int(rng.integers(1, 4))):
            new = low + rng.uniform() * (high - low)
            source += [(t, level), (t + EDGE, new)]
            events.append(Event("step", cycle, t, t + WINDOW, new, 0.0))
            level = new
            t += WINDOW
    # the record runs 1 us past the last window, so rounding cannot cut it short
    lines = [f".csparam cycles_stop={t + 1e-6:.10g}", pwl("Ven en_source 0", enable),
             pwl("Vin in_source 0", source)]
    return "\n".join(lines) + "\n", events, t


def pwl(head, points):
    pairs = [f"{t:.10g} {v:.6g}" for t, v in points]
    lines = [f"{head} pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def cycles(corner, out, cells, name, count, step_band):
    # a shorter schedule is the start of a longer one, because the draws come in cycle order
    text, events, _ = schedule(corner.vdd, count, CYCLES_SEED)
    run = simulate(out / corner.name / name, ROOT / "records" / "cycles.sp", cells, corner.header,
                   corner.init, files={"schedule.spice": text})
    data = analysis.read_raw(run / "cycles.raw", ["v(out)", "v(en)", "v(in_source)"])
    return measure_cycles(data, events, corner.vdd, step_band)


def measure_cycles(data, events, vdd, step_band):
    """Wake-up time to within WAKE_BAND and settling time to within step_band for every
    event, in us; None where the output is outside its band at the window's end."""
    t, out, enable = data["time"], data["v(out)"], data["v(en)"]
    if t[-1] < events[-1].stop * (1 - 1e-9):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the last event at {events[-1].stop:g} s")
    results = []
    for event in events:
        # en is low for at least half the shortest power-down before each wake
        first = max(int(np.searchsorted(t, event.start - OFF_TIMES[0] / 2)) - 1, 0)
        last = int(np.searchsorted(t, event.stop, side="right")) + 1
        window_t, window_out = t[first:last], out[first:last]
        if event.kind == "wake":
            edge = crossing_time(window_t, enable[first:last], vdd / 2, "rising", window_t[0])
            value = analysis.settle(window_t, window_out, event.level, WAKE_BAND, edge, event.stop)
        else:
            value = analysis.settle(window_t, window_out, event.level, step_band, event.start, event.stop)
        results.append({**asdict(event), "us": None if value is None else value * 1e6})
    return results


def summarize_cycles(results, wake_limit):
    wakes = [r for r in results if r["kind"] == "wake"]
    steps = [r for r in results if r["kind"] == "step"]
    late = [r for r in wakes if r["us"] is None or r["us"] > wake_limit]
    unsettled = [r for r in steps if r["us"] is None]
    return {
        "cycles": len(wakes), "steps": len(steps),
        "worst_wake_us": max((r["us"] for r in wakes if r["us"] is not None), default=None),
        "worst_step_us": max((r["us"] for r in steps if r["us"] is not None), default=None),
        "late": late, "unsettled": unsettled,
    }


# Runs

def signoff(arguments, log):
    command = ["signoff", *arguments]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise MeasureError(f"'{' '.join(command)}' exited with {result.returncode} (log {log})")


def run_all(out, reuse_model):
    config = limits()
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    failures = []
    seconds = {}

    model_folder = out / "model"
    if not reuse_model:
        started = time.monotonic()
        try:
            signoff(["sim", CONFIG, "model", "-j", str(JOBS), "--out", str(model_folder)], out / "model.log")
        except MeasureError as error:
            return {"failures": [f"model testbench: {error}"]}
        seconds["model"] = time.monotonic() - started
    init = model_folder / "spice"
    corners = []
    for name, vdd in config["corners"]:
        folder = model_folder / "spec" / "model" / name
        missing = [file for file in ("bomac_model.spice", "header.spice", "cells.spice")
                   if not (folder / file).is_file()]
        if missing:
            failures.append(f"{name}: the model testbench left no {', '.join(missing)} in {folder}")
            continue
        corners.append(Corner(name, vdd, folder, init))

    started = time.monotonic()
    benches = out / "transistors"
    try:
        signoff(["sim", CONFIG, "follower", "noise", "--corner", "tt", "-j", str(JOBS),
                 "--out", str(benches)], out / "transistors.log")
    except MeasureError as error:
        failures.append(f"transistor testbenches at tt: {error}")
    seconds["transistors"] = time.monotonic() - started

    band = config["error_mv"] * 1e-3
    tasks = {}
    for index, corner in enumerate(corners):
        tasks[("noise", corner.name)] = (noise, corner, out, NOISE_SEED + index)
    for corner in corners:
        tasks[("cycles", corner.name)] = (cycles, corner, out, corner.model, "cycles", CYCLES, band)
        tasks[("linearity", corner.name)] = (linearity, corner, out)
    typical = next((corner for corner in corners if corner.name == "tt"), None)
    if typical is None:
        failures.append("tt: no model card, so no check against the transistors")
    else:
        tasks[("cycles_transistors", "tt")] = (cycles, typical, out, typical.transistors,
                                               "cycles_transistors", CHECK_CYCLES, band)
        tasks[("cycles_check", "tt")] = (cycles, typical, out, typical.model, "cycles_check",
                                         CHECK_CYCLES, band)
        tasks[("follower", "tt")] = (follower_check, typical, out,
                                     benches / "spec" / "follower" / "tt")

    def timed(key):
        function, *arguments = tasks[key]
        started = time.monotonic()
        try:
            return key, function(*arguments), None, time.monotonic() - started
        except (MeasureError, OSError) as error:
            return key, None, f"{key[0]} at {key[1]}: {error}", time.monotonic() - started
        except Exception as error:  # a crash is written down as a failure, never dropped
            return (key, None, f"{key[0]} at {key[1]}: {type(error).__name__}: {error}",
                    time.monotonic() - started)

    results = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for key, value, failure, spent in pool.map(timed, tasks):
            seconds[f"{key[0]} {key[1]}"] = spent
            if failure:
                failures.append(failure)
            else:
                results[key] = value
            print(f"{key[0]} {key[1]}: {failure or 'done'} ({spent:.0f} s)", flush=True)

    noise_bench = None
    try:
        noise_bench = noise_figure(benches / "spec" / "noise" / "tt")["vn_nv"]
    except MeasureError as error:
        failures.append(f"noise testbench at tt: {error}")
    return {"corners": [corner.name for corner in corners], "results": results,
            "noise_bench_nv": noise_bench, "failures": failures, "seconds": seconds}


# Judgement and document

def judge(summary, config):
    """Every missed limit, as lines for the document."""
    misses = []
    results = summary.get("results", {})
    for name in summary.get("corners", []):
        figures = results.get(("linearity", name))
        if figures and figures["error_mv"] > config["error_mv"]:
            misses.append(f"linearity at {name}: largest follower error {figures['error_mv']:.2f} mV, "
                          f"limit {config['error_mv']:g} mV")
        events = results.get(("cycles", name))
        if events:
            cycle_summary = summarize_cycles(events, config["wake_us"])
            for event in cycle_summary["late"]:
                misses.append(f"enable cycles at {name}: wake-up of cycle {event['cycle']} at "
                              f"{event['start'] * 1e6:.2f} us to {event['level']:.3f} V took "
                              + (f"{event['us']:.2f} us" if event["us"] is not None
                                 else f"over {WINDOW * 1e6:g} us"))
            for event in cycle_summary["unsettled"]:
                misses.append(f"enable cycles at {name}: step of cycle {event['cycle']} at "
                              f"{event['start'] * 1e6:.2f} us to {event['level']:.3f} V is not within "
                              f"{config['error_mv']:g} mV at the next step")
    return misses


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def corner_table(header, corners, results, kind, cells):
    """A table with one row a corner, from cells(figures) of each record of this kind,
    and 'failed' where the record gave none."""
    rows = []
    for name in corners:
        figures = results.get((kind, name))
        if figures is None:
            rows.append([name, "failed"] + [""] * (len(header) - 2))
        else:
            rows.append([name] + cells(figures))
    return table(header, rows)


def number(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def frequency_text(value):
    return f"{value / 1e3:.3g} kHz" if value >= 1e3 else f"{value:.3g} Hz"


def write_doc(path, summary, run, config, misses):
    results = summary.get("results", {})
    corners = summary.get("corners", [])
    failures = summary.get("failures", [])
    out = [".. written by records/run.py (make records); edit the runner, not this file", "",
           "Long records on the model", "=========================", ""]
    out += [
        "Some behaviour of BOMAC needs records far longer than a transistor run in CI can "
        "afford: distortion over an FFT of 2^16 points, noise down to 0.1 Hz, and hundreds of "
        "enable cycles. We run these on the Verilog-A model (doc/model.rst), with the card that "
        "the model testbench derives from the extracted core at each locked corner, and check "
        "each record once against the transistors in a short run at tt.", "",
        f"Every figure below comes from ``{run['command']}``, started on {run['date']}, with its "
        f"run folders under {run['folder']}. The model cards come from "
        f"``signoff sim {CONFIG} model -j {JOBS} --out {run['folder']}/model`` "
        f"{'of an earlier run, reused' if run.get('reuse_model') else 'of that run'}, and the "
        f"transistor testbenches at tt from ``signoff sim {CONFIG} follower noise --corner tt "
        f"-j {JOBS} --out {run['folder']}/transistors``."]
    if "minutes" in run:
        out[-1] += f" The run took {run['minutes']:.0f} min with {JOBS} simulations at a time."
    out.append("")

    # linearity
    out += ["Linearity", "---------", "",
            "The follower testbench's circuit (1 kHz sine from 0.15 V to VDD - 0.65 V through "
            "1 kOhm, 20 pF and 20 kOhm to VDD/2, all of them the kit's parts) runs for 18 ms. "
            f"The 16 periods after the first 2 ms are interpolated onto {POINTS} evenly spaced "
            "points, so every harmonic falls on its own FFT bin and no window is needed. The "
            "deck limits the transient step to 50 ns. THD sums harmonics 2 to 10. The error is "
            "the largest difference between out and the source over the same 16 periods, at the "
            "simulator's own points.", ""]
    def linearity_cells(figures):
        verdict = "met" if figures["error_mv"] <= config["error_mv"] else "missed"
        return [f"{figures['low']:.2f} to {figures['high']:.2f}", f"{figures['thd_db']:.1f}",
                f"{figures['thd_pct']:.2g}", f"{figures['error_mv']:.2f}",
                f"{config['error_mv']:g}", verdict]

    out += [corner_table(["Corner", "Input (V)", "THD (dB)", "THD (%)", "Error (mV)", "Limit (mV)",
                          "Result"], corners, results, "linearity", linearity_cells), ""]
    floors = [results[("linearity", name)] for name in corners if ("linearity", name) in results]
    if floors:
        out += [
            f"The source's own THD through the same interpolation and FFT is at most "
            f"{max(item['source_thd_db'] for item in floors):.0f} dB, and the largest bin of the "
            f"output between the harmonics is at most {max(item['floor_db'] for item in floors):.0f} dB "
            "below the fundamental, so the interpolation and the FFT add nothing that shows. This "
            "does not bound the simulator's own time-step error, which is periodic and would fall "
            "on the harmonics.", ""]

    # noise
    out += ["Noise", "-----", "",
            "The model has no noise of its own, so the record puts the transistors' input noise "
            "in series with its input. At each corner, .noise of the transistors (the noise "
            "testbench's circuit, 20 pF, swept from 0.1 Hz to 200 kHz, records/noise_transistors.sp) "
            "gives the input-referred density, and a white part plus a 1/f part is fitted to it "
            f"from {frequency_text(FIT_BAND[0])} to {frequency_text(FIT_BAND[1])}.", "",
            "ngspice's trnoise source gives a different sequence on every run here, whatever "
            "rndseed, setseed or the seed option say, and trrandom, which does follow the seed "
            "option, has no 1/f part, so the record uses neither. The runner "
            "draws the noise itself with numpy's generator from a fixed seed, shapes it to the "
            "fit by FFT, and feeds it to the model through an XSPICE filesource as samples 1 us "
            "apart joined by straight lines. The joining filters the density by sinc⁴, which the "
            f"runner undoes before writing the file. The record is {NOISE_LENGTH:g} s long after "
            f"{NOISE_START * 1e3:g} ms, with a transient step of 1 us and trapezoidal integration.", "",
            f"The output density is estimated by Welch's method with {NOISE_SEGMENT:g} s segments "
            "(Hann window, 50 % overlap, a straight line removed from each), so its lowest bin is "
            "at 0.1 Hz. Each figure below is the mean over the bins within half an octave of the "
            "frequency of the record's ratio to the .noise output density, and the table gives the "
            "record's density as that ratio times the .noise figure. With few bins, as at 0.1 Hz "
            "and 1 Hz, the mean scatters by one to a few dB from one seed to another.", ""]
    out += [corner_table(["Corner", "White (nV/rtHz)", "1/f at 1 Hz (nV/rtHz)", "Corner (kHz)",
                          "Fit error (dB)", "Worst at", "Run (s)"], corners, results, "noise",
                         lambda figures: [f"{figures['white_nv']:.1f}", f"{figures['flicker_nv']:.0f}",
                                          f"{figures['corner_hz'] / 1e3:.2f}",
                                          f"{figures['fit_error_db']:.2f}",
                                          frequency_text(figures["fit_worst_hz"]),
                                          f"{figures['seconds']:.0f}"]), ""]
    out += ["The fit error is the largest difference between the fit and the .noise input "
            "density over the fitted band. Run is the wall time of the model's record, the "
            "writing of its input file included.", ""]
    rows = []
    for name in corners:
        figures = results.get(("noise", name))
        if figures is None:
            continue
        for point in figures["points"]:
            rest = point["difference_db"] - point["injected_db"] - point["fit_db"]
            rows.append([name, frequency_text(point["frequency"]), f"{point['noise_nv']:.1f}",
                         f"{point['record_nv']:.1f}", f"{point['difference_db']:+.2f}",
                         f"{point['injected_db']:+.2f}", f"{point['fit_db']:+.2f}", f"{rest:+.2f}",
                         f"{point['bins']} x {point['segments']}"])
    out += [table(["Corner", "Frequency", ".noise (nV/rtHz)", "Record (nV/rtHz)", "Difference (dB)",
                   "Draw (dB)", "Fit (dB)", "Rest (dB)", "Bins x segments"], rows), ""]
    out += ["The difference splits into three parts, each a mean over the same bins. Draw is the "
            "noise that went in (the spectrum of the samples times sinc⁴) against the fit, so it "
            "is the scatter of this one draw. Fit is the fit against the .noise input density. "
            "Rest is what remains, the model's closed-loop response against the transistors' and "
            "the interpolation of the output onto the 1 us grid."]
    losses = [results[("noise", name)] for name in corners if ("noise", name) in results]
    if losses:
        out[-1] += (" From the records' own time points, that interpolation lowers the density by "
                    f"{min(-item['loss_100k_db'] for item in losses):.2f} to "
                    f"{max(-item['loss_100k_db'] for item in losses):.2f} dB at 100 kHz and by at most "
                    f"{max(-item['loss_10k_db'] for item in losses):.3f} dB at 10 kHz.")
    out.append("")
    if summary.get("noise_bench_nv") is not None and ("noise", "tt") in results:
        figures = results[("noise", "tt")]
        out += [f"At tt the noise testbench gives {summary['noise_bench_nv']:.1f} nV/rtHz at 1 kHz, "
                f"and the wide sweep that the fit uses gives {figures['input_1k_nv']:.1f} nV/rtHz. "
                "The record is a comparison with .noise and has no limit of its own. The stretch "
                "limit on input noise at 1 kHz is judged on .noise by the sign-off run.", ""]

    # cycles
    out += ["Enable cycles and input steps", "-----------------------------", "",
            f"The follower with 20 pF runs through {CYCLES} enable cycles at each corner, from a "
            f"schedule drawn with the seed {CYCLES_SEED} (records/cycles.sp, the schedule written "
            "beside it by the runner). The first cycle is the wake-up testbench's case, from 0 V "
            "to 0.4 V. Every later cycle powers down for a time between "
            f"{OFF_TIMES[0] * 1e6:g} us and {OFF_TIMES[1] * 1e6:g} us (uniform on a log scale), "
            "moves the input to a new level halfway through while the output floats, and wakes "
            "with the output where it was left. One to three input steps follow each wake. Every "
            f"level lies between 0.15 V and VDD - 0.65 V, and each wake and step is held for "
            f"{WINDOW * 1e6:g} us.", "",
            "A wake-up is timed from en crossing VDD/2 to the output entering, for good, a band of "
            f"{WAKE_BAND * 1e3:g} mV around the input, the band of the wake-up limit (1 % of 0.4 V), "
            f"and counts as a miss above {config['wake_us']:g} us. The specification has no "
            "settling row for input steps, so a step counts as a miss when the output is not "
            f"within {config['error_mv']:g} mV of its input, the follower error limit, by the next "
            "step. The step column gives the longest time to enter that band for good.", ""]
    def cycle_cells(events):
        cycle_summary = summarize_cycles(events, config["wake_us"])
        verdict = "met" if not (cycle_summary["late"] or cycle_summary["unsettled"]) else "missed"
        return [cycle_summary["cycles"], number(cycle_summary["worst_wake_us"], 2),
                len(cycle_summary["late"]), cycle_summary["steps"],
                number(cycle_summary["worst_step_us"], 2), len(cycle_summary["unsettled"]), verdict]

    out += [corner_table(["Corner", "Wakes", "Worst wake (us)", "Over 20 us", "Steps",
                          "Worst step (us)", "Unsettled", "Result"], corners, results, "cycles",
                         cycle_cells), ""]

    # transistors
    out += ["Against the transistors", "-----------------------", "",
            "Each record is checked once at tt against the extracted core in a run short enough "
            "for the transistors.", ""]
    check = results.get(("follower", "tt"))
    if check:
        transistors, model = check["transistors"], check["model"]
        out += [
            "The follower testbench's three periods, run by signoff on the transistors and "
            "through the same deck on the model, are read over the third period (the testbench's "
            "error, and THD of that one period on 4096 points).", "",
            table(["Figure", "Transistors", "Model", "Difference"], [
                ["Error (mV)", f"{transistors['error_mv']:.3f}", f"{model['error_mv']:.3f}",
                 f"{model['error_mv'] - transistors['error_mv']:+.3f}"],
                ["THD (dB)", f"{transistors['thd_db']:.1f}", f"{model['thd_db']:.1f}",
                 f"{model['thd_db'] - transistors['thd_db']:+.1f}"],
            ]), ""]
        gap = model["thd_db"] - transistors["thd_db"]
        error_gap = model["error_mv"] - transistors["error_mv"]
        error_text = (f"its error is {abs(error_gap):.2f} mV {'higher' if error_gap > 0 else 'lower'} "
                      "than the transistors'.")
        if abs(gap) <= 3:
            out += [f"The model's THD agrees with the transistors' within {abs(gap):.1f} dB, and "
                    + error_text, ""]
        elif abs(gap) <= 10:
            out += [f"The model's harmonics lie {abs(gap):.1f} dB {'above' if gap > 0 else 'below'} "
                    "the transistors', so the THD of the long records is "
                    f"{'pessimistic' if gap > 0 else 'optimistic'} by about as much, and "
                    + error_text, ""]
        else:
            out += [f"The model's harmonics lie {abs(gap):.0f} dB {'above' if gap > 0 else 'below'} "
                    "the transistors', so its THD figures stand for the model alone, not for the "
                    "circuit, and " + error_text, ""]
        long = results.get(("linearity", "tt"))
        if long:
            out += [f"The model's THD over the long record is {long['thd_db']:.1f} dB, against "
                    f"{model['thd_db']:.1f} dB over the one period, and the source's own THD over "
                    f"one period is {max(transistors['source_thd_db'], model['source_thd_db']):.0f} dB "
                    "at most.", ""]
    if ("noise", "tt") in results:
        point = next(p for p in results[("noise", "tt")]["points"] if p["frequency"] == 1e3)
        out += [f"The noise record is itself compared with the transistors' .noise above; at tt and "
                f"1 kHz the two differ by {point['difference_db']:+.2f} dB.", ""]
    transistor_events = results.get(("cycles_transistors", "tt"))
    model_events = results.get(("cycles_check", "tt"))
    if transistor_events and model_events:
        out += [f"The first {CHECK_CYCLES} cycles of the tt schedule run on both, event by event "
                "(times in us, from the enable edge for a wake and from the input edge for a step; "
                "none means the output was outside its band at the end of the window):", ""]
        rows = []
        differences = {"wake": [], "step": []}
        for transistor, model in zip(transistor_events, model_events):
            difference = ""
            if transistor["us"] is not None and model["us"] is not None:
                differences[transistor["kind"]].append(model["us"] - transistor["us"])
                difference = f"{model['us'] - transistor['us']:+.2f}"
            off = f"{transistor['off'] * 1e6:.1f}" if transistor["kind"] == "wake" else ""
            rows.append([transistor["cycle"], transistor["kind"], off, f"{transistor['level']:.3f}",
                         number(transistor["us"], 2), number(model["us"], 2), difference])
        out += [table(["Cycle", "Event", "Off (us)", "Level (V)", "Transistors", "Model", "Difference"],
                      rows), ""]
        out += ["Off is the power-down before a wake, and the first cycle's is the time from the "
                "start of the run with the output at 0 V."]
        if differences["wake"] and differences["step"]:
            out[-1] += (f" The model's wake-ups differ from the transistors' by "
                        f"{min(differences['wake']):+.2f} to {max(differences['wake']):+.2f} us and its "
                        f"steps by {min(differences['step']):+.2f} to {max(differences['step']):+.2f} us.")
            if min(differences["wake"]) < -1:
                out[-1] += (" Where the model wakes sooner, the enable-cycle record above is "
                            "optimistic by as much.")
        out.append("")

    # failures
    out += ["Failures", "--------", ""]
    listed = misses + failures
    if listed:
        out += ["The run missed these limits or could not make these figures:", ""]
        out += [f"- {line}" for line in listed]
    else:
        out += ["Every record ran, and none missed a limit."]
    path.write_text("\n".join(out) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m records.run")
    parser.add_argument("--out", type=Path, default=Path("build/records"))
    parser.add_argument("--reuse-model", action="store_true",
                        help="take the model cards from an earlier run in OUT/model")
    parser.add_argument("--report-only", action="store_true",
                        help="write the document again from OUT/summary.json, simulating nothing")
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    config = limits()
    saved = args.out / "summary.json"
    if args.report_only:
        try:
            stored = json.loads(saved.read_text())
            run, summary = stored["run"], stored["summary"]
        except (OSError, ValueError, KeyError) as error:
            print(f"records: {saved}: {error}", file=sys.stderr)
            return 1
        summary["results"] = {tuple(key.split(" ", 1)): value
                              for key, value in summary.get("results", {}).items()}
    else:
        run = {"command": "python3 -m records.run " + " ".join(shlex.quote(a) for a in argv),
               "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "folder": os.path.relpath(args.out.resolve(), ROOT), "reuse_model": args.reuse_model}
        started = time.monotonic()
        summary = run_all(args.out, args.reuse_model)
        run["minutes"] = (time.monotonic() - started) / 60
        args.out.mkdir(parents=True, exist_ok=True)
        stored = dict(summary, results={" ".join(key): value
                                        for key, value in summary.get("results", {}).items()})
        saved.write_text(json.dumps({"run": run, "summary": stored}, indent=1, default=str) + "\n")
    misses = judge(summary, config)
    write_doc(args.doc, summary, run, config, misses)
    for line in misses + summary.get("failures", []):
        print(f"records: {line}", file=sys.stderr)
    return 1 if misses or summary.get("failures") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
