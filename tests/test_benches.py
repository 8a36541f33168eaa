"""The testbench figures and the post-step command on synthetic deck output."""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bomac_meas import MeasureError, benches
from bomac_meas.__main__ import main

ROOT = Path(__file__).parent.parent

# the icmr title contains "error", which must not void the run
CLEAN_LOG = """\
Note: No compatibility mode selected!


Circuit: BOMAC icmr: follower error across the input range with the output held at VDD/2

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 44
"""


def write(path, columns):
    """Write name -> array in wrdata's layout, a complex vector as two columns."""
    names, table = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(f"{name:<16} " for name in names)]
    lines += ["".join(f"{x: .9e} " for x in row) for row in zip(*table)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return tmp_path


# Loop gains

F = 10 ** np.linspace(1, 9, 8 * 40 + 1)   # ac dec 40 10 1g


def loop_t(a0, x_unity, pm, x_180, gm):
    """T piecewise linear in log10 f, so the figures are exact at the knots."""
    x = np.log10(F)
    db = np.interp(x, [1, 2, x_unity, x_180, 9], [a0, a0, 0, -gm, -gm - 60])
    ph = np.interp(x, [1, x_unity, x_180, 9], [0, pm - 180, -180, -240])
    return 10 ** (db / 20) * np.exp(1j * np.radians(ph))


def write_injection(folder, voltage_file, current_file, T):
    # Tv and Ti of a loop with T and Zs/Zl = ratio, which middlebrook undoes
    ratio = 0.5 * (1 + 1j * F / 1e6)
    write(folder / voltage_file, {"frequency": F, "tv": (T + 1) * (1 + ratio) - 1})
    write(folder / current_file, {"frequency": F, "ti": (T + 1) * (1 + 1 / ratio) - 1})


def step(growth):
    """A 10 mV step at 1 us that rings at 1 MHz, its envelope e^(growth t / 3 us)."""
    t = np.linspace(0, 16e-6, 3201)
    after = np.clip(t - 1e-6, 0, None)
    ring = np.exp(growth * after / 3e-6) * np.cos(2 * np.pi * 1e6 * after)
    return {"time": t, "v(out)": 0.4 + 0.01 * (1 - ring) * (t > 1e-6)}


SHAPES = [dict(a0=100, x_unity=5.5, x_180=6.25),
          dict(a0=95, x_unity=5.25, x_180=6.0),
          dict(a0=90, x_unity=5.75, x_180=6.5)]


def write_loop(folder, margins, growing=None):
    for state, ((pm, gm), shape) in enumerate(zip(margins, SHAPES)):
        write_injection(folder, f"loop_v{state}", f"loop_i{state}",
                        loop_t(pm=pm, gm=gm, **shape))
        write(folder / f"step{state}", step(1 if state == growing else -1))


# Log check

def test_clean_log_passes(folder):
    benches.check_log(folder)


@pytest.mark.parametrize("line", [
    "Warning: source stepping failed",
    "Warning: gmin stepping failed",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20",
    "Error: no such vector v(xdut.vbp)",
    "Warning: singular matrix:  check nodes out and out",
    "run simulation(s) aborted"])
def test_trouble_in_log_fails(folder, line):
    (folder / "run.log").write_text(CLEAN_LOG + line + "\nNo. of Data Rows : 2011\n")
    with pytest.raises(MeasureError, match=r"run\.log:11: "):
        benches.check_log(folder)


def test_stepping_that_completes_passes(folder):
    steps = ["Note: Starting dynamic gmin stepping",
             "Warning: singular matrix:  check nodes xdut.gp and vdd#branch",
             "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
             "Note: Source stepping completed"]
    (folder / "run.log").write_text(CLEAN_LOG + "\n".join(steps) + "\nNo. of Data Rows : 1\n")
    benches.check_log(folder)


@pytest.mark.parametrize("text", [None, "", "\n  \n"])
def test_missing_or_empty_log_fails(folder, text):
    log = folder / "run.log"
    log.unlink()
    if text is not None:
        log.write_text(text)
    with pytest.raises(MeasureError, match="run.log"):
        benches.check_log(folder)


# Missing, empty and garbled data

FIRST_FILE = {"iq": "iq.txt", "pd": "pd.txt", "loop": "loop_v0", "iout": "iout_source.txt",
              "wake": "wake.txt", "en_level": "en_level.txt", "wake_held": "wake_held.txt",
              "offset": "offset.txt",
              "follower": "follower.txt", "icmr": "icmr_dc.txt", "noise": "noise.txt",
              "power_cycle": "power_cycle.txt", "power_up": "power_up.txt"}


def test_every_post_step_names_a_known_bench():
    config = tomllib.loads((ROOT / "signoff" / "bomac.toml").read_text())
    posts = [bench.get("post", "") for bench in config["bench"]]
    named = {post.split()[-1] for post in posts if post.startswith("python3 -m bomac_meas")}
    assert named == set(benches.BENCHES) == set(FIRST_FILE)


@pytest.mark.parametrize("bench", FIRST_FILE)
@pytest.mark.parametrize("text", [None, "", "time v(out)\n",
                                  "time v(out)\n0 0.4\n1e-6 garbage\n"])
def test_bad_data_fails(folder, monkeypatch, bench, text):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    if text is not None:
        (folder / FIRST_FILE[bench]).write_text(text)
    with pytest.raises(MeasureError, match=FIRST_FILE[bench]):
        benches.BENCHES[bench](folder)


# Supply currents

def iq_record(v_end=0.4):
    # 10 uA to 140 us, 2 uA to 175 us, 6 uA to 200 us, each step on a repeated time point
    t = np.concatenate([np.linspace(0, 140e-6, 1401), np.linspace(140e-6, 175e-6, 351),
                        np.linspace(175e-6, 200e-6, 251)])
    idd = np.concatenate([np.full(1401, 10e-6), np.full(351, 2e-6), np.full(251, 6e-6)])
    return {"time": t, "vdd#branch": -idd, "v(out)": np.full(t.size, v_end)}


def test_iq_is_the_mean_of_the_last_50_us(folder):
    write(folder / "iq.txt", iq_record())
    # rel=2e-3 is one 100 ns sample, because the window can start a sample late
    assert benches.iq(folder) == {"idd_ua": pytest.approx(4, rel=2e-3)}


def test_iq_fails_on_a_short_record(folder):
    record = iq_record()
    keep = record["time"] <= 180e-6
    write(folder / "iq.txt", {name: values[keep] for name, values in record.items()})
    with pytest.raises(MeasureError, match="ends at"):
        benches.iq(folder)


@pytest.mark.parametrize("v_end", [0.43, 0.37, 0])
def test_iq_fails_when_the_follower_is_not_at_rest(folder, v_end):
    write(folder / "iq.txt", iq_record(v_end))
    with pytest.raises(MeasureError, match="0.4 V"):
        benches.iq(folder)


@pytest.mark.parametrize("first, second", [(40, -25), (-25, 40), (-40, 25), (25, -40)])
def test_pd_keeps_the_sign_of_the_largest(folder, first, second):
    supply = np.full(121, 3e-9)
    supply[30], supply[90] = first * 1e-9, second * 1e-9
    pin = np.full(121, -1e-9)
    pin[20], pin[100] = 10 * second * 1e-9, 10 * first * 1e-9
    write(folder / "pd.txt", {"v-sweep": np.linspace(0, 1.2, 121),
                              "vdd#branch": -supply, "vforce#branch": pin})
    worst = first if abs(first) > abs(second) else second
    got = benches.pd(folder)
    assert got["idd_na"] == pytest.approx(worst, rel=1e-6)
    assert got["ileak_na"] == pytest.approx(10 * worst, rel=1e-6)


def test_iout_and_offset_keep_their_sign(folder):
    write(folder / "iout_source.txt", {"source": [-4e-6]})
    write(folder / "iout_sink.txt", {"sink": [-3e-6]})
    write(folder / "offset.txt", {"v-sweep": [0.4], "v(out)": [0.3985], "v(inp)": [0.4]})
    assert benches.iout(folder) == pytest.approx({"source_ua": -4, "sink_ua": -3})
    assert benches.offset(folder) == pytest.approx({"vos_mv": -1.5})


# Loop bench

@pytest.mark.parametrize("margins", [[(70, 20), (50, 25), (60, 12)],
                                     [(50, 25), (60, 12), (70, 20)],
                                     [(60, 12), (70, 20), (50, 25)]])
def test_loop_takes_the_worst_margins(folder, margins):
    write_loop(folder, margins)
    got = benches.loop(folder)
    pms, gms = zip(*margins)
    assert got["ugb_khz"] == pytest.approx(10 ** 5.5 / 1e3, rel=1e-6)
    assert got["a0_db"] == pytest.approx(100, abs=1e-6)
    assert got["pm_deg"] == pytest.approx(50, abs=1e-4)
    assert got["gm_db"] == pytest.approx(12, abs=1e-4)
    assert [got[f"pm_{name}_deg"] for name in ("unloaded", "sink", "source")] == \
        pytest.approx(pms, abs=1e-4)
    assert [got[f"gm_{name}_db"] for name in ("unloaded", "sink", "source")] == \
        pytest.approx(gms, abs=1e-4)
    assert got["pm_loaded_deg"] == pytest.approx(min(pms[1:]), abs=1e-4)
    assert got["gm_loaded_db"] == pytest.approx(min(gms[1:]), abs=1e-4)


@pytest.mark.parametrize("growing", [0, 1, 2])
def test_loop_fails_on_a_growing_step(folder, capsys, growing):
    write_loop(folder, [(70, 20), (50, 25), (60, 12)], growing)
    with pytest.raises(MeasureError, match="ringing does not decay"):
        benches.loop(folder)
    assert main(["loop"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("loop: ringing does not decay")


def test_loop_fails_on_mismatched_frequencies(folder):
    write_loop(folder, [(70, 20), (50, 25), (60, 12)])
    write(folder / "loop_i1", {"frequency": F * 1.01, "ti": np.full(F.size, 2 + 1j)})
    with pytest.raises(MeasureError, match="different frequencies"):
        benches.loop(folder)


# Wake-up

BIAS_LEVELS = [(0, 0.6), (0, 0.3), (1.08, 0.75), (0, 0.6), (1.08, 0.5), (1.08, 0.7), (0, 0.35)]


def write_wake(folder, slowest, rename=lambda node: node):
    # Enable ramps from 5 us to 6 us, so it crosses VDD/2 = 0.54 V at 5.5 us.
    t = np.linspace(0, 45e-6, 4501)
    after = np.clip(t - 5.5e-6, 0, None)
    columns = {"time": t, "v(out)": 0.4 * (1 - np.exp(-after / 2e-6)),
               "v(en)": np.interp(t, [0, 5e-6, 6e-6], [0, 0, 1.08])}
    taus = [3.5e-6 if k == slowest else 1e-6 + 0.3e-6 * k for k in range(len(BIAS_LEVELS))]
    for node, (start, final), tau in zip(benches.BIAS_NODES, BIAS_LEVELS, taus):
        columns[rename(node)] = final + (start - final) * np.exp(-after / tau)
    write(folder / "wake.txt", columns)
    start, final = BIAS_LEVELS[slowest]
    # the last sample is still a little short of the final value
    return -3.5e-6 * np.log(1e-3 / abs(start - final) + np.exp(-39.5e-6 / 3.5e-6))


@pytest.mark.parametrize("slowest", [0, 5, 2])
def test_wake(folder, monkeypatch, slowest):
    bias = write_wake(folder, slowest)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    got = benches.wake(folder)
    assert got["wake_us"] == pytest.approx(2 * np.log(100), rel=1e-6)
    assert got["bias_us"] == pytest.approx(bias * 1e6, rel=1e-6)


def test_wake_on_the_extracted_core(folder, monkeypatch):
    # the extraction is flat, so a net inside a block is written with an underscore
    bias = write_wake(folder, 5, benches.flat_name)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert benches.flat_name("v(xdut.xclassab.vabp)") == "v(xdut.xclassab_vabp)"
    assert benches.flat_name("v(xdut.vbn)") == "v(xdut.vbn)"
    assert benches.wake(folder)["bias_us"] == pytest.approx(bias * 1e6, rel=1e-6)


def test_wake_without_a_bias_node_fails(folder, monkeypatch):
    write_wake(folder, 0, lambda node: node.replace("vabn", "vabx"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(MeasureError, match="no vector v\\(xdut.xclassab.vabn\\)"):
        benches.wake(folder)


def test_wake_needs_the_corner_vdd(folder):
    write_wake(folder, 0)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        benches.wake(folder)


# Follower and input range

@pytest.mark.parametrize("sign", [1, -1])
def test_follower_error_over_the_third_period(folder, sign):
    t = np.linspace(0, 3e-3, 3001)
    v_in = 0.35 + 0.2 * np.sin(2 * np.pi * 1e3 * t)
    error = 1e-3 * np.sin(2 * np.pi * 3e3 * t)
    for ms, mv in [(0.5, 9), (1.999, -6), (2.3, 4 * sign), (2.7, -3 * sign)]:
        error[round(ms * 1e3)] = mv * 1e-3
    write(folder / "follower.txt", {"time": t, "v(out)": v_in + error, "v(in_source)": v_in})
    assert benches.follower(folder) == {"error_mv": pytest.approx(4, abs=1e-6)}


def test_follower_fails_on_a_short_record(folder):
    t = np.linspace(0, 2.5e-3, 2501)
    write(folder / "follower.txt", {"time": t, "v(out)": t, "v(in_source)": t})
    with pytest.raises(MeasureError, match="ends at"):
        benches.follower(folder)


def test_follower_needs_samples_in_the_third_period(folder):
    t = np.linspace(0, 3e-3, 151)
    write(folder / "follower.txt", {"time": t, "v(out)": t, "v(in_source)": t})
    with pytest.raises(MeasureError, match="fewer than 100"):
        benches.follower(folder)


@pytest.mark.parametrize("sign, x_ends", [(1, (5.25, 5.5)), (-1, (5.5, 5.25))])
def test_icmr(folder, monkeypatch, sign, x_ends):
    vcm = np.linspace(0, 0.43, 44)
    vos = np.full(vcm.size, 0.5e-3)
    vos[2], vos[40] = 3e-3 * sign, -2e-3 * sign
    write(folder / "icmr_dc.txt", {"v-sweep": vcm, "v(out)": 0.54 + vos})
    for end, x_unity in enumerate(x_ends):
        write_injection(folder, f"icmr_v{end}", f"icmr_i{end}",
                        loop_t(a0=100, x_unity=x_unity, pm=60, x_180=6.5, gm=15))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    got = benches.icmr(folder)
    assert got["vos_max_mv"] == pytest.approx(3, abs=1e-6)
    assert got["ugb_bottom_khz"] == pytest.approx(10 ** x_ends[0] / 1e3, rel=1e-6)
    assert got["ugb_top_khz"] == pytest.approx(10 ** x_ends[1] / 1e3, rel=1e-6)
    assert got["ugb_min_khz"] == pytest.approx(10 ** 5.25 / 1e3, rel=1e-6)


# Noise

def test_noise_interpolates_log_log(folder):
    # 1/f density through 120 nV at 1 kHz, which lies between grid points
    f = 150 * 10 ** (np.arange(15) / 7)
    density = 120e-9 * (f / 1e3) ** -0.5
    write(folder / "noise.txt", {"frequency": f, "inoise_spectrum": density,
                                 "onoise_spectrum": 3 * density})
    assert benches.noise(folder) == {"vn_nv": pytest.approx(120, rel=1e-6)}


@pytest.mark.parametrize("f", [np.geomspace(100, 900, 9), np.geomspace(1.1e3, 1e4, 9)])
def test_noise_sweep_must_reach_1_khz(folder, f):
    write(folder / "noise.txt", {"frequency": f, "inoise_spectrum": np.full(f.size, 1e-7)})
    with pytest.raises(MeasureError, match="1 kHz"):
        benches.noise(folder)


def test_zero_noise_density_fails(folder):
    f = np.geomspace(100, 1e4, 9)
    density = np.full(f.size, 1e-7)
    density[3] = 0
    write(folder / "noise.txt", {"frequency": f, "inoise_spectrum": density})
    with pytest.raises(MeasureError, match="zero"):
        benches.noise(folder)


# Post-step command

@pytest.mark.parametrize("argv", [[], ["bogus"], ["iq", "pd"], ["IQ"]])
def test_main_refuses_a_wrong_bench(folder, capsys, argv):
    assert main(argv) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("usage:")


def test_main_prints_figures(folder, capsys):
    write(folder / "iq.txt", iq_record())
    assert main(["iq"]) == 0
    out, err = capsys.readouterr()
    name, value = out.rstrip("\n").split(" = ")
    assert (name, err, out.count("\n")) == ("idd_ua", "", 1)
    assert float(value) == pytest.approx(4, rel=2e-3)


def test_main_fails_on_a_bad_log(folder, capsys):
    write(folder / "iq.txt", iq_record())
    (folder / "run.log").write_text(CLEAN_LOG + "Note: Transient op started\n")
    assert main(["iq"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("iq: ") and "Transient op started" in err


@pytest.mark.parametrize("growing, code", [(None, 0), (2, 1)])
def test_module_exit_code(folder, growing, code):
    write_loop(folder, [(70, 20), (50, 25), (60, 12)], growing)
    run = subprocess.run([sys.executable, "-m", "bomac_meas", "loop"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == code
    if code:
        assert run.stdout == "" and "ringing does not decay" in run.stderr
    else:
        lines = run.stdout.splitlines()
        assert "pm_deg = 50" in lines and "gm_db = 12" in lines and len(lines) == 12
