"""Figures of the BOMAC testbenches, from the files their decks write."""

import os
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .loop import loop_figures, middlebrook
from .transient import crossing_time, offset as mean_offset, require_decay, settling_time, worst_abs
from .wrdata import read_wrdata

# ngspice lines that void a figure even where the run went on
TROUBLE = re.compile(r"source stepping failed|transient op|timestep too small|no convergence"
                     r"|simulation\(s\) aborted|error", re.IGNORECASE)

# a failed gmin step or a singular matrix is trouble unless a later stepping method completes
RECOVERABLE = re.compile(r"gmin stepping failed|singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"stepping completed", re.IGNORECASE)

WAKE_BAND = 4e-3
ENTRY_WINDOW = 20e-6
BIAS_BAND = 1e-3
BIAS_NODES = ["v(ibias)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vbnc)", "v(xdut.vbpc)",
              "v(xdut.xclassab.vabp)", "v(xdut.xclassab.vabn)"]

# en_level staircase: 25 levels of 30 us, then the ramps up and down
LEVEL_TIME = 30e-6
LEVEL_COUNT = 25
LEVEL_WINDOW = 10e-6
LEVEL_SAMPLES = 50
RAMP_UP = (750e-6, 880e-6)
RAMP_DOWN = (880e-6, 1000e-6)
RAMP_WINDOW = 2e-6
RAMP_SAMPLES = 1000


def check_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{log}: empty file")
    unresolved = None
    for number, line in enumerate(text.splitlines(), start=1):
        # the title that ngspice echoes is free text
        if line.startswith("Circuit:"):
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"{log}:{number}: {line.strip()}")
        if RECOVERABLE.search(line) and unresolved is None:
            unresolved = (number, line.strip())
        elif RECOVERED.search(line):
            unresolved = None
        elif line.startswith("No. of Data Rows") and unresolved:
            break
    if unresolved:
        raise MeasureError(f"{log}:{unresolved[0]}: {unresolved[1]}")


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def loop_response(folder, voltage_file, current_file):
    """Frequencies and loop gain T from the files of a double injection."""
    tv = read_wrdata(Path(folder) / voltage_file, ["tv"])
    ti = read_wrdata(Path(folder) / current_file, ["ti"])
    if not np.array_equal(tv["frequency"], ti["frequency"]):
        raise MeasureError(f"{voltage_file} and {current_file} have different frequencies")
    return tv["frequency"], middlebrook(tv["tv"], ti["ti"])


def loop_gain(folder, voltage_file, current_file, gain_margin=True):
    return loop_figures(*loop_response(folder, voltage_file, current_file), gain_margin)


def require_length(t, stop):
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before {stop:g} s")


def mean_over(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def worst_running_mean(t, v, start, stop, width):
    """Largest mean of v over any window of the given width between start and stop."""
    keep = (t >= start) & (t <= stop)
    t, v = t[keep], v[keep]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    begins = t[t <= t[-1] - width]
    if begins.size == 0:
        raise MeasureError(f"no {width:g} s window between {start:g} and {stop:g} s")
    means = (np.interp(begins + width, t, charge) - np.interp(begins, t, charge)) / width
    return float(means.max())


# Benches

def iq(folder):
    data = read_wrdata(Path(folder) / "iq.txt", ["vdd#branch", "v(out)"])
    t = data["time"]
    require_length(t, 200e-6)
    if abs(data["v(out)"][-1] - 0.4) > 0.02:
        raise MeasureError(f"follower rests at {data['v(out)'][-1]:.4f} V, not near 0.4 V")
    return {"idd_ua": -mean_over(t, data["vdd#branch"], 150e-6, 200e-6) * 1e6}


def pd(folder):
    data = read_wrdata(Path(folder) / "pd.txt", ["vdd#branch", "vforce#branch"])
    return {"idd_na": -worst_abs(data["vdd#branch"]) * 1e9,
            "ileak_na": worst_abs(data["vforce#branch"]) * 1e9}


def loop(folder):
    states = {0: "unloaded", 1: "sink", 2: "source"}
    figures = {}
    margins = {}
    for state, name in states.items():
        result = loop_gain(folder, f"loop_v{state}", f"loop_i{state}")
        step = read_wrdata(Path(folder) / f"step{state}", ["v(out)"])
        require_decay(step["time"], step["v(out)"], 1e-6, 10e-3)
        margins[name] = (result.pm, result.gm)
        if state == 0:
            figures["ugb_khz"] = result.ugb / 1e3
            figures["a0_db"] = result.a0
    for name, (pm, gm) in margins.items():
        figures[f"pm_{name}_deg"] = pm
        figures[f"gm_{name}_db"] = gm
    figures["pm_loaded_deg"] = min(margins["sink"][0], margins["source"][0])
    figures["gm_loaded_db"] = min(margins["sink"][1], margins["source"][1])
    figures["pm_deg"] = min(pm for pm, _ in margins.values())
    figures["gm_db"] = min(gm for _, gm in margins.values())
    return figures


def iout(folder):
    source = read_wrdata(Path(folder) / "iout_source.txt", ["source"])["source"]
    sink = read_wrdata(Path(folder) / "iout_sink.txt", ["sink"])["sink"]
    return {"source_ua": float(source[-1]) * 1e6, "sink_ua": float(sink[-1]) * 1e6}


def flat_name(probe):
    """A probe of a net inside a block, as it reads in the flat extracted netlist.

    Extraction flattens the core, so v(xdut.xclassab.vabp) is written as
    v(xdut.xclassab_vabp) there; nets of the top cell keep their names.
    """
    inner = probe[2:-1]
    top, _, rest = inner.partition(".")
    return f"v({top}.{rest.replace('.', '_')})" if rest else probe


def probes(data, path, names):
    """Each probe under its schematic name, whichever of the two forms the run wrote."""
    found = {}
    for name in names:
        for form in (name, flat_name(name)):
            if form in data:
                found[name] = data[form]
                break
        else:
            raise MeasureError(f"{path}: no vector {name} or {flat_name(name)} "
                               f"(file has {', '.join(data)})")
    return found


def wake(folder):
    path = Path(folder) / "wake.txt"
    data = read_wrdata(path)
    data.update(probes(data, path, ["v(out)", "v(en)"] + BIAS_NODES))
    t = data["time"]
    vdd = corner_vdd()
    edge = crossing_time(t, data["v(en)"], vdd / 2, "rising", t[0])
    figures = {"wake_us": settling_time(t, data["v(out)"], 0.4, WAKE_BAND, edge) * 1e6}

    # each bias gate within 1 mV of its final value, so each mirrored current is within 3%
    bias = [settling_time(t, data[node], data[node][-1], BIAS_BAND, edge) for node in BIAS_NODES]
    figures["bias_us"] = max(bias) * 1e6
    return figures


def power_up(folder):
    """Time from the supply's midpoint until out is within 1% of 0.4 V for good."""
    data = read_wrdata(Path(folder) / "power_up.txt", ["v(out)", "v(vdd)"])
    t, supply = data["time"], data["v(vdd)"]
    vdd = corner_vdd()
    if abs(supply[-1] - vdd) > 1e-3 * vdd:
        raise MeasureError(f"the supply ends at {supply[-1]:.4f} V, not at {vdd:g} V")
    edge = crossing_time(t, supply, vdd / 2, "rising", t[0])
    return {"wake_us": settling_time(t, data["v(out)"], 0.4, WAKE_BAND, edge) * 1e6}


def ramp_threshold(t, en, en_i, level, direction, window):
    """en where en_i crosses level, which it must do exactly once inside the window."""
    start, stop = window
    inside = (t >= start) & (t <= stop)
    crossings = np.count_nonzero(np.diff(en_i[inside] >= level))
    if crossings != 1:
        raise MeasureError(f"en_i crosses {level:g} V {crossings} times between "
                           f"{start * 1e6:g} and {stop * 1e6:g} us, not once")
    time = crossing_time(t, en_i, level, direction, start)
    if time > stop:
        raise MeasureError(f"en_i crosses {level:g} V the wrong way between "
                           f"{start * 1e6:g} and {stop * 1e6:g} us")
    return float(np.interp(time, t, en))


def en_level(folder):
    path = Path(folder) / "en_level.txt"
    data = read_wrdata(path, ["vdd#branch"])
    data.update(probes(data, path, ["v(en)", "v(xdut.en_i)"]))
    t = data["time"]
    require_length(t, RAMP_DOWN[1])
    idd = -data["vdd#branch"]

    # Worst of each level's mean over its last 10 us and of a 2 us running mean on the
    # ramps, which spreads the few pC drawn at each en_i edge instead of reading its
    # peak as a held level.
    settled = []
    for level in range(LEVEL_COUNT):
        stop = (level + 1) * LEVEL_TIME
        samples = np.count_nonzero((t >= stop - LEVEL_WINDOW) & (t <= stop))
        if samples < LEVEL_SAMPLES:
            raise MeasureError(f"level {level + 1} holds {samples} samples in its last "
                               f"{LEVEL_WINDOW * 1e6:g} us, fewer than {LEVEL_SAMPLES}")
        settled.append(mean_over(t, idd, stop - LEVEL_WINDOW, stop))
    samples = np.count_nonzero((t >= RAMP_UP[0]) & (t <= RAMP_DOWN[1]))
    if samples < RAMP_SAMPLES:
        raise MeasureError(f"the ramps hold {samples} samples, fewer than {RAMP_SAMPLES}")
    ramps = worst_running_mean(t, idd, RAMP_UP[0], RAMP_DOWN[1], RAMP_WINDOW)
    worst = max(max(settled), ramps)

    half = corner_vdd() / 2
    vih = ramp_threshold(t, data["v(en)"], data["v(xdut.en_i)"], half, "rising", RAMP_UP)
    vil = ramp_threshold(t, data["v(en)"], data["v(xdut.en_i)"], half, "falling", RAMP_DOWN)
    return {"idd_max_ua": worst * 1e6, "vih_v": vih, "vil_v": vil,
            "hysteresis_mv": (vih - vil) * 1e3}


def wake_held(folder):
    path = Path(folder) / "wake_held.txt"
    data = read_wrdata(path, ["v(out)", "v(en)"])
    t, out, en = data["time"], data["v(out)"], data["v(en)"]
    vdd = corner_vdd()
    down = crossing_time(t, en, vdd / 2, "falling", t[0])
    edge = crossing_time(t, en, vdd / 2, "rising", down)
    if edge - down < 1e-3 * (1 - 1e-3):
        raise MeasureError(f"power-down lasts {(edge - down) * 1e6:.1f} us, not 1 ms")
    held = float(np.interp(down, t, out))
    if abs(held - 0.4) > WAKE_BAND:
        raise MeasureError(f"the follower rests at {held:.4f} V before power-down, not at 0.4 V")

    # entering power-down: the largest move of the held output in the first 20 us, and where
    # it rests at their end (the bench's out leaks far less than a millivolt in that time)
    entry = (t >= down) & (t <= down + ENTRY_WINDOW)
    if entry.sum() < 100:
        raise MeasureError("fewer than 100 samples in the first 20 us of power-down")
    entry_kick = float(np.max(np.abs(out[entry] - held)))
    entry_step = float(np.interp(down + ENTRY_WINDOW, t, out)) - held

    # the output may move from where the load held it towards 0.4 V, and nowhere else
    start = float(np.interp(edge, t, out))
    low, high = min(start, 0.4), max(start, 0.4)
    after = t >= edge
    if after.sum() < 100:
        raise MeasureError("fewer than 100 samples after the enable edge")
    excursion = max(float(np.max(out[after])) - high, low - float(np.min(out[after])), 0.0)
    return {"excursion_mv": excursion * 1e3, "start_v": start,
            "wake_us": settling_time(t, out, 0.4, WAKE_BAND, edge) * 1e6,
            "entry_kick_mv": entry_kick * 1e3, "entry_step_mv": entry_step * 1e3}

def offset(folder):
    data = read_wrdata(Path(folder) / "offset.txt", ["v(out)", "v(inp)"])
    return {"vos_mv": mean_offset(data["v(out)"], data["v(inp)"]) * 1e3}


def follower(folder):
    data = read_wrdata(Path(folder) / "follower.txt", ["v(out)", "v(in_source)"])
    t = data["time"]
    require_length(t, 3e-3)
    third = (t >= 2e-3) & (t <= 3e-3)
    if third.sum() < 100:
        raise MeasureError("the third period holds fewer than 100 samples")
    error = data["v(out)"][third] - data["v(in_source)"][third]
    return {"error_mv": float(np.max(np.abs(error))) * 1e3}


def icmr(folder):
    data = read_wrdata(Path(folder) / "icmr_dc.txt", ["v(out)"])
    vos = data["v(out)"] - corner_vdd() / 2
    ugb = [loop_gain(folder, f"icmr_v{end}", f"icmr_i{end}").ugb for end in (0, 1)]
    return {"vos_max_mv": float(np.max(np.abs(vos))) * 1e3,
            "ugb_bottom_khz": ugb[0] / 1e3, "ugb_top_khz": ugb[1] / 1e3,
            "ugb_min_khz": min(ugb) / 1e3}


def noise(folder):
    data = read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    f = data["frequency"]
    if not f[0] <= 1e3 <= f[-1]:
        raise MeasureError("the noise sweep does not reach 1 kHz")
    if (data["inoise_spectrum"] <= 0).any():
        raise MeasureError("the noise density is zero or negative")
    density = np.exp(np.interp(np.log(1e3), np.log(f), np.log(data["inoise_spectrum"])))
    return {"vn_nv": float(density) * 1e9}


# the power_cycle bench's off windows, edge middle to edge middle
CYCLE_OFF = (0.2e-6, 1e-6, 5e-6)
CYCLE_NAMES = ("dev_0p2us_mv", "dev_1us_mv", "dev_5us_mv")
CYCLE_TAIL = 40e-6


def power_cycle(folder):
    """Deviation of the held output from its value before the first off window.

    excursion_mv is the largest over the record from the first falling edge of en on;
    entry_kick_mv is the signed deviation at the end of the 5 us off window, where the
    output rests wherever entering power-down left it.
    """
    data = read_wrdata(Path(folder) / "power_cycle.txt", ["v(out)", "v(en)"])
    t, out, en = data["time"], data["v(out)"], data["v(en)"]
    vdd = corner_vdd()
    edges = []
    after = t[0]
    for off in CYCLE_OFF:
        down = crossing_time(t, en, vdd / 2, "falling", after)
        up = crossing_time(t, en, vdd / 2, "rising", down)
        if abs((up - down) - off) > 0.02 * off:
            raise MeasureError(f"an off window lasts {(up - down) * 1e6:.3f} us, not {off * 1e6:g} us")
        edges.append((down, up))
        after = up
    if t[-1] < edges[-1][1] + CYCLE_TAIL:
        raise MeasureError(f"the record ends {(t[-1] - edges[-1][1]) * 1e6:.1f} us after the last wake, "
                           f"not {CYCLE_TAIL * 1e6:g} us")
    held = float(np.interp(edges[0][0], t, out))
    if abs(held - 0.4) > WAKE_BAND:
        raise MeasureError(f"the follower rests at {held:.4f} V before the first off window, not at 0.4 V")
    figures = {"start_v": held}
    ends = [down for down, _ in edges[1:]] + [t[-1]]
    for name, (down, _), end in zip(CYCLE_NAMES, edges, ends):
        window = (t >= down) & (t <= end)
        if window.sum() < 100:
            raise MeasureError("fewer than 100 samples from an off window to the next")
        figures[name] = float(np.max(np.abs(out[window] - held))) * 1e3
    figures["excursion_mv"] = max(figures[name] for name in CYCLE_NAMES)
    figures["entry_kick_mv"] = (float(np.interp(edges[-1][1], t, out)) - held) * 1e3
    return figures


BENCHES = {"iq": iq, "pd": pd, "loop": loop, "iout": iout, "wake": wake, "en_level": en_level,
           "wake_held": wake_held, "offset": offset, "follower": follower, "icmr": icmr,
           "noise": noise, "power_cycle": power_cycle, "power_up": power_up}
