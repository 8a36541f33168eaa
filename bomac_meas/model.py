"""Model testbench: the transistors' block runs, the model card, the model in the same loop."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .benches import (BIAS_NODES, WAKE_BAND, check_log, corner_vdd, flat_name, loop,
                      loop_gain, loop_response, mean_over, probes, require_length, wake)
from .errors import MeasureError
from .fit import (class_ab_current, cmim, first_stage, input_capacitance, knee, lag_time,
                  output_stage, poles)
from .output import command_bench
from .transient import crossing_time, settling_time
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELL_LINE = ".include $ROOT/spice/bomac.spice"
BENCH_INCLUDE = ".include $ROOT/benches/"
START_INCLUDE = BENCH_INCLUDE + "start.spice"
WRAPPER = ROOT / "model" / "bomac.spice"
CARD = "bomac_model.spice"
LOAD = 20e-12
RESISTOR = 20e3
LOW_END = 0.15
REFERENCE = 100e-9
COMPENSATION = {"fn2", "fp2"}
PROBE = re.compile(r"v\(xdut(\.\w+)+\)")


# Decks

def compose(deck, cells, header, flat=False, start=True):
    """A deck with the corner's header after its title and the given cells in place
    of the schematic include. A bare name is a deck in benches/. With flat, probes of
    nets inside blocks take the names that extraction gives them. The benches' own
    includes are written into the deck, so their probes are renamed too. Without
    start, the bench start (benches/start.spice) and the lines of the control section
    that settle the circuit for it are left out, for cells that have no inner nodes."""
    deck = ROOT / "benches" / deck if isinstance(deck, str) else Path(deck)
    lines = deck.read_text().splitlines()
    if CELL_LINE not in lines:
        raise MeasureError(f"{deck} has no line '{CELL_LINE}'")
    if not start:
        lines = without_start(deck, lines)
    out = [lines[0], f".include {header}"]

    def add(line):
        line = line.replace("$ROOT", str(ROOT))
        if flat:
            line = PROBE.sub(lambda match: flat_name(match.group(0)), line)
        out.append(line)

    for line in lines[1:]:
        if line == CELL_LINE:
            out += [f".include {cell}" for cell in cells]
        elif line.startswith(BENCH_INCLUDE):
            for included in (ROOT / "benches" / line[len(BENCH_INCLUDE):]).read_text().splitlines():
                add(included)
        else:
            add(line)
    return "\n".join(out) + "\n"


def without_start(deck, lines):
    """The deck's lines without the bench start: its include becomes settle = 0, and
    each settling block, from its '* start:' comment to the reset after settle = 0, goes."""
    if START_INCLUDE not in lines:
        return lines
    kept, skipping, back = [], False, False
    for line in lines:
        text = line.strip()
        if line == START_INCLUDE:
            kept.append(".param settle=0")
        elif text.startswith("* start:"):
            skipping, back = True, False
        elif skipping and text == "alterparam settle = 0":
            back = True
        elif skipping and back and text == "reset":
            skipping = False
        elif not skipping:
            kept.append(line)
    if skipping:
        raise MeasureError(f"{deck}: a settling block has no reset after settle = 0")
    return kept


def is_flat(netlist):
    """True for an extracted netlist, whose blocks are no longer subcircuits."""
    text = Path(netlist).read_text().lower()
    return ".subckt bomac " in text and ".subckt bomac_stage1" not in text


def simulate(folder, name, bench, cells, header, flat=False, start=True):
    """Run one deck in its own fresh folder and return that folder."""
    run = Path(folder) / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / "deck.sp").write_text(compose(bench, cells, header, flat, start))
    return run_deck(run)


def run_deck(run, environment=None):
    """Run deck.sp in the folder run with one ngspice, and check its log."""
    result = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=run,
                            env=environment, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{run}: ngspice exited with {result.returncode}: "
                           f"{result.stderr.strip()[-300:]}")
    check_log(run)
    return run


# Figures of the runs

def transient(run, vdd):
    """Wake-up, supply currents, reference voltage and slew rates from model_tran."""
    path = run / "model_tran.txt"
    data = read_wrdata(path, ["v(out)", "v(en)", "v(ibias)", "vdd#branch"])
    t, out = data["time"], data["v(out)"]
    require_length(t, 100e-6)
    edge = crossing_time(t, data["v(en)"], vdd / 2, "rising", t[0])
    awake = t < 59.9e-6
    figures = {
        "wake_us": settling_time(t[awake], out[awake], 0.4, WAKE_BAND, edge) * 1e6,
        "idd_ua": -mean_over(t, data["vdd#branch"], 40e-6, 60e-6) * 1e6,
        "ipd_na": -mean_over(t, data["vdd#branch"], 1e-6, 4.9e-6) * 1e9,
        "vbias": mean_over(t, data["v(ibias)"], 40e-6, 60e-6),
    }

    # 20 to 80 % of each 0.25 V step
    high, low = 0.35, 0.2
    down = (crossing_time(t, out, low, "falling", 60e-6)
            - crossing_time(t, out, high, "falling", 60e-6))
    up = (crossing_time(t, out, high, "rising", 80e-6)
          - crossing_time(t, out, low, "rising", 80e-6))
    figures["slew_down_v_per_us"] = (high - low) / down * 1e-6
    figures["slew_up_v_per_us"] = (high - low) / up * 1e-6
    figures["slew_v_per_us"] = min(figures["slew_down_v_per_us"], figures["slew_up_v_per_us"])
    return figures


def stage(run, drive_run):
    """Output stage transfer and the MIM area density from the loop deck, and the output
    currents from the open-loop deck, which solves its own operating point."""
    data = read_wrdata(run / "stage_ac.txt")
    data.update(probes(data, run / "stage_ac.txt", ["v(out)", "v(xdut.gp)", "v(inn)", "iin"]))
    figures = {"frequency": data["frequency"],
               "ratio": data["v(out)"] / data["v(xdut.gp)"],
               "cin": input_capacitance(data["frequency"], data["iin"] / data["v(inn)"])}
    text = (run / "stage_carea.txt").read_text().split() if (run / "stage_carea.txt").is_file() else []
    try:
        figures["carea"] = float(text[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{run / 'stage_carea.txt'}: no area density") from None
    for name in ("source_near", "source_far", "sink_near", "sink_far"):
        figures[name] = float(read_wrdata(drive_run / f"stage_{name}.txt", [name])[name][-1])
    return figures


def compensation(netlist, carea):
    """The capacitance between out and the cascode sources, read from the netlist."""
    total, found = 0.0, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != "cap_cmim":
            continue
        if {words[1], words[2]} & {"out"} and {words[1], words[2]} & COMPENSATION:
            size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                w, length = (_micron(size[key]) for key in ("w", "l"))
            except (KeyError, ValueError):
                raise MeasureError(f"{netlist}: cannot read the size of {line.strip()}") from None
            total += cmim(w, length, carea)
            found.append(words[0])
    if len(found) != 2:
        raise MeasureError(f"{netlist}: expected two compensation capacitors on out, "
                           f"found {len(found)} ({', '.join(found) or 'none'})")
    return total


def _micron(value):
    return float(value[:-1]) if value.endswith("u") else float(value) * 1e6


# Parameters

def parameters(loop_run, tran, stage_figures, bias_lag, cc, vdd):
    """The model card's parameters from the transistors' runs. The poles come from
    the loop gain of the unity-gain loop with 20 pF (the loop testbench's state 0),
    away from its unity crossing, which the model is then held to."""
    a0, p1, p2 = poles(*loop_response(loop_run, "loop_v0", "loop_i0"))
    gbw = 10 ** (a0 / 20) * p1
    gmo, ro = output_stage(stage_figures["frequency"], stage_figures["ratio"], gbw, LOAD + cc)
    gm1, r1, c1 = first_stage(a0, p1, p2, gmo, ro, LOAD, cc)

    # state 1 of the loop testbench: out at 0.15 V sinking into 20 kOhm to VDD/2
    sinking = loop_gain(loop_run, "loop_v1", "loop_i1").a0
    iqo = class_ab_current(a0, sinking, ro, RESISTOR, (vdd / 2 - LOW_END) / RESISTOR)
    isource, knee_source = knee(stage_figures["source_near"], stage_figures["source_far"])
    isink, knee_sink = knee(stage_figures["sink_near"], stage_figures["sink_far"])
    if not tran["ipd_na"] > 0:
        raise MeasureError(f"the power-down supply current is {tran['ipd_na']:g} nA, not positive")
    return {
        "cin": stage_figures["cin"], "gm1": gm1, "r1": r1, "c1": c1, "cc": cc,
        "islew_up": tran["slew_up_v_per_us"] * 1e6 * cc,
        "islew_down": tran["slew_down_v_per_us"] * 1e6 * cc,
        "gmo": gmo, "iqo": iqo, "ro": ro,
        "isource": isource, "vknee_source": knee_source,
        "isink": isink, "vknee_sink": knee_sink,
        "iq": tran["idd_ua"] * 1e-6, "ipd": tran["ipd_na"] * 1e-9,
        "rbias": tran["vbias"] / REFERENCE, "tau_wake": bias_lag,
    }, {"a0_db": a0, "p1_hz": p1, "p2_hz": p2}


def write_card(path, values):
    lines = [".model bomac_model bomac_va"]
    lines += [f"+ {name}={value:.6e}" for name, value in values.items()]
    Path(path).write_text("* written by bomac_meas.model from this corner's transistor runs\n"
                          + "\n".join(lines) + "\n")


# Bench

def run_bench(folder, header, netlist):
    vdd = corner_vdd()
    folder = Path(folder)
    for old in (folder / CARD, folder / "parameters.json"):
        old.unlink(missing_ok=True)
    cells = [str(Path(netlist).resolve())]
    flat = is_flat(netlist)

    loop_run = simulate(folder, "transistor_loop", "loop.sp", cells, header, flat)
    transistor_loop = loop(loop_run)
    wake_run = simulate(folder, "transistor_wake", "wake.sp", cells, header, flat)
    transistor_wake = wake(wake_run)
    tran = transient(simulate(folder, "transistor_tran", "model_tran.sp", cells, header, flat), vdd)
    stage_figures = stage(simulate(folder, "transistor_stage", "model_stage.sp", cells, header, flat),
                          simulate(folder, "transistor_drive", "model_drive.sp", cells, header, flat))

    data = read_wrdata(wake_run / "wake.txt")
    data.update(probes(data, wake_run / "wake.txt", ["v(en)"] + BIAS_NODES))
    edge = crossing_time(data["time"], data["v(en)"], vdd / 2, "rising", data["time"][0])
    bias_lag = max(lag_time(data["time"], data[node], edge) for node in BIAS_NODES)

    cc = compensation(netlist, stage_figures["carea"])
    values, readings = parameters(loop_run, tran, stage_figures, bias_lag, cc, vdd)
    write_card(folder / CARD, values)
    (folder / "parameters.json").write_text(json.dumps({**values, **readings}, indent=1) + "\n")

    model_cells = [str(WRAPPER), str(folder / CARD)]
    # the model has two poles, so its phase never reaches -180 deg
    model_run = simulate(folder, "model_loop", "loop.sp", model_cells, header, start=False)
    model_gain = loop_gain(model_run, "loop_v0", "loop_i0", gain_margin=False)
    model_loop = {"ugb_khz": model_gain.ugb / 1e3, "a0_db": model_gain.a0,
                  "pm_unloaded_deg": model_gain.pm}
    model_tran = transient(simulate(folder, "model_tran", "model_tran.sp", model_cells, header, start=False), vdd)

    model = {"ugb_khz": model_loop["ugb_khz"], "a0_db": model_loop["a0_db"],
             "pm_deg": model_loop["pm_unloaded_deg"], "slew_v_per_us": model_tran["slew_v_per_us"],
             "idd_ua": model_tran["idd_ua"], "ipd_na": model_tran["ipd_na"],
             "wake_us": model_tran["wake_us"]}
    transistors = {"ugb_khz": transistor_loop["ugb_khz"], "a0_db": transistor_loop["a0_db"],
                   "pm_deg": transistor_loop["pm_unloaded_deg"], "slew_v_per_us": tran["slew_v_per_us"],
                   "idd_ua": tran["idd_ua"], "ipd_na": tran["ipd_na"],
                   "wake_us": transistor_wake["wake_us"]}

    # DC gain with 20 kOhm to VDD/2, out at 0.15 V and at VDD - 0.65 V
    for state, name in ((1, "a0_sink_db"), (2, "a0_source_db")):
        model[name] = loop_gain(model_run, f"loop_v{state}", f"loop_i{state}", gain_margin=False).a0
        transistors[name] = loop_gain(loop_run, f"loop_v{state}", f"loop_i{state}").a0

    figures = dict(model)
    figures["ugb_err_pct"] = abs(model["ugb_khz"] - transistors["ugb_khz"]) / transistors["ugb_khz"] * 100
    figures.update({f"transistor_{name}": value for name, value in transistors.items()})
    figures["transistor_bias_us"] = transistor_wake["bias_us"]
    figures["tau_wake_us"] = bias_lag * 1e6
    figures["p1_hz"] = readings["p1_hz"]
    figures["p2_khz"] = readings["p2_hz"] / 1e3
    return figures


def main(argv):
    return command_bench("model", run_bench, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
