"""Known answers for the long records' analysis, and refusal of missing or garbled files."""

import math

import numpy as np
import pytest

from bomac_meas import MeasureError
from records import analysis, run


def write_raw(path, names, table, flags="real", points=None, tail=b""):
    table = np.asarray(table, dtype="<f8")
    lines = ["Title: test record", "Date: Fri Dec 25 00:00:00  2026", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes() + tail)
    return path


# Raw files

def test_raw_file_reads_back(tmp_path):
    t = np.linspace(0, 1e-3, 11)
    path = write_raw(tmp_path / "a.raw", ["time", "v(out)", "v(in_source)"],
                     np.column_stack([t, np.sin(t * 1e3), np.cos(t * 1e3)]))
    data = analysis.read_raw(path, ["v(out)", "v(in_source)"])
    assert list(data) == ["time", "v(out)", "v(in_source)"]
    assert data["v(in_source)"] == pytest.approx(np.cos(t * 1e3))


def test_raw_file_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        analysis.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("case, message", [
    ("ascii", "not a binary raw file"),
    ("short", "bytes of data"),
    ("long", "bytes of data"),
    ("count", "variables listed"),
    ("complex", "expected real"),
    ("nan", "NaN"),
    ("backwards", "does not increase"),
    ("vector", "no vector v\\(out\\)"),
])
def test_raw_file_garbled(tmp_path, case, message):
    t = np.linspace(0, 1e-3, 11)
    table = np.column_stack([t, np.ones_like(t)])
    names = ["time", "v(out)"]
    path = tmp_path / "bad.raw"
    if case == "ascii":
        path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                        "\t1\tv(out)\tvoltage\nValues:\n0 0\n 1\n1 1\n 1\n")
    elif case == "short":
        write_raw(path, names, table, points=12)
    elif case == "long":
        write_raw(path, names, table, tail=b"\0" * 8)
    elif case == "count":
        path.write_bytes(write_raw(path, names, table).read_bytes().replace(b"Variables: 2", b"Variables: 3"))
    elif case == "complex":
        write_raw(path, names, table, flags="complex")
    elif case == "nan":
        table[4, 1] = np.nan
        write_raw(path, names, table)
    elif case == "backwards":
        table[4, 0] = table[2, 0]
        write_raw(path, names, table)
    elif case == "vector":
        write_raw(path, ["time", "v(in_source)"], table)
    with pytest.raises(MeasureError, match=message):
        analysis.read_raw(path, ["v(out)"])


def test_uniform_grid_must_lie_inside_the_record():
    t = np.linspace(1e-3, 2e-3, 101)
    assert analysis.uniform(t, 2 * t, 1e-3, 11, 1e-4) == pytest.approx(2 * (1e-3 + 1e-4 * np.arange(11)))
    with pytest.raises(MeasureError, match="outside the record"):
        analysis.uniform(t, t, 0.9e-3, 11, 1e-4)


def test_interpolation_loss_of_points_off_the_grid():
    step = 1e-6
    on_grid = np.arange(0, 1e-3, step)
    assert analysis.interpolation_loss(on_grid, 0, 900, step, 1e5) == pytest.approx(1)
    halfway = on_grid + step / 2
    expected = 1 - 0.5 * (1 - math.cos(2 * math.pi * 1e5 * step))
    assert analysis.interpolation_loss(halfway, 1e-6, 900, step, 1e5) == pytest.approx(expected)

    # the same loss, found by interpolating a sine
    t = np.arange(900) * step + 1e-6
    sine = np.sin(2 * np.pi * 1e5 * halfway)
    resampled = np.interp(t, halfway, sine)
    assert np.mean(resampled ** 2) / np.mean(np.sin(2 * np.pi * 1e5 * t) ** 2) == pytest.approx(expected, rel=1e-3)


# Distortion

def test_thd_of_a_sine_with_known_harmonics():
    cycles, count = 16, 4096
    phase = 2 * np.pi * cycles * np.arange(count) / count
    samples = 0.4 + 0.2 * np.sin(phase) + 2e-4 * np.sin(2 * phase + 0.3) + 1e-4 * np.cos(3 * phase) \
        + 5e-5 * np.sin(10 * phase) + 1e-3 * np.sin(11 * phase)
    fundamental, amplitudes, floor = analysis.harmonics(samples, cycles)
    assert fundamental == pytest.approx(0.2)
    assert amplitudes[2] == pytest.approx(2e-4)
    assert amplitudes[3] == pytest.approx(1e-4)
    assert amplitudes[10] == pytest.approx(5e-5)
    assert amplitudes[5] == pytest.approx(0, abs=1e-12)
    assert floor == pytest.approx(0, abs=1e-12)
    # the 11th harmonic lies beyond the orders summed
    expected = math.sqrt(2e-4 ** 2 + 1e-4 ** 2 + 5e-5 ** 2) / 0.2
    assert analysis.thd(samples, cycles) == pytest.approx(expected)


def test_thd_sees_a_tone_between_harmonics_as_floor():
    cycles, count = 16, 4096
    n = np.arange(count)
    samples = np.sin(2 * np.pi * cycles * n / count) + 1e-3 * np.sin(2 * np.pi * 40 * n / count)
    _, _, floor = analysis.harmonics(samples, cycles)
    assert floor == pytest.approx(1e-3)


def test_thd_needs_a_coherent_record_reaching_the_harmonics():
    with pytest.raises(MeasureError, match="whole number"):
        analysis.thd(np.ones(4096), 2.5)
    with pytest.raises(MeasureError, match="do not reach harmonic 10"):
        analysis.thd(np.ones(64), 4)
    with pytest.raises(MeasureError, match="no fundamental"):
        analysis.thd(np.zeros(4096), 16)


# Noise

def test_welch_of_white_noise_gives_its_density():
    step, sigma = 1e-6, 1e-4
    samples = np.random.default_rng(5).normal(0, sigma, 2 ** 18)
    frequency, density, segments = analysis.welch(samples, step, 4096)
    assert segments == 127
    assert frequency[1] == pytest.approx(1 / (4096 * step))
    inner = density[8:-1]
    assert np.mean(inner) == pytest.approx(2 * sigma ** 2 * step, rel=0.02)


def test_welch_of_a_sine_holds_its_power():
    step, count = 1e-3, 2 ** 14
    t = np.arange(count) * step
    frequency, density, _ = analysis.welch(np.sin(2 * np.pi * 62.5 * t), step, 1024)
    # a sine of amplitude 1 carries 0.5 V², spread over the Hann window's 1.5 bins
    assert np.sum(density) * (frequency[1] - frequency[0]) == pytest.approx(0.5, rel=1e-3)


def test_welch_refuses_a_record_shorter_than_a_segment():
    with pytest.raises(MeasureError, match="do not hold a segment"):
        analysis.welch(np.zeros(100), 1e-6, 128)


def test_fit_recovers_white_and_flicker():
    f = np.logspace(-1, 5, 121)
    density = np.sqrt(analysis.flicker_density(f, 90e-9, 6.8e-6))
    white, flicker = analysis.fit_flicker(f, density)
    assert white == pytest.approx(90e-9, rel=1e-6)
    assert flicker == pytest.approx(6.8e-6, rel=1e-6)
    assert (flicker / white) ** 2 == pytest.approx(5709, rel=1e-3)


def test_fit_refuses_bad_input():
    f = np.logspace(0, 4, 20)
    with pytest.raises(MeasureError, match="positive"):
        analysis.fit_flicker(f, np.zeros(20))
    with pytest.raises(MeasureError, match="at least three"):
        analysis.fit_flicker(f[:2], np.ones(2))
    # a density that rises with frequency has no positive 1/f part
    with pytest.raises(MeasureError, match="negative part"):
        analysis.fit_flicker(f, np.sqrt(1e-16 * f))


def test_synthesized_noise_has_the_density_asked_for():
    step, count = 1e-6, 2 ** 20
    power = lambda f: analysis.flicker_density(f, 100e-9, 5e-6)
    samples = analysis.synthesize(power, count, step, seed=3)
    assert np.array_equal(samples, analysis.synthesize(power, count, step, seed=3))
    frequency, density, _ = analysis.welch(samples, step, 2 ** 16)
    # the samples carry the density raised by 1/sinc⁴, for the straight lines between them
    density = density * np.sinc(frequency * step) ** 4
    for centre in (1e3, 1e4, 1e5, 4e5):
        ratio, bins = analysis.band_ratio(frequency, density, frequency[1:], power(frequency[1:]), centre)
        assert bins > 20
        assert ratio == pytest.approx(1, rel=0.06)


def test_band_ratio_needs_bins_and_reference():
    frequency = np.linspace(0, 100, 101)
    measured = 2 * np.ones(101)
    ratio, bins = analysis.band_ratio(frequency, measured, [1, 1000], [1, 1], 10)
    assert ratio == pytest.approx(2) and bins == 7
    with pytest.raises(MeasureError, match="no bin"):
        analysis.band_ratio(frequency, measured, [1, 1000], [1, 1], 0.5)
    with pytest.raises(MeasureError, match="does not cover"):
        analysis.band_ratio(frequency, measured, [20, 1000], [1, 1], 10)


# Enable cycles

def test_settle_times_an_exponential_and_finds_a_miss():
    t = np.linspace(0, 30e-6, 3001)
    v = 0.4 * (1 - np.exp(-t / 2e-6))
    expected = -2e-6 * math.log(4e-3 / 0.4)
    assert analysis.settle(t, v, 0.4, 4e-3, 0, 30e-6) == pytest.approx(expected, rel=1e-3)
    assert analysis.settle(t, v, 0.4, 4e-3, 0, 5e-6) is None


def test_schedule_stays_in_range_and_extends_itself():
    text, events, stop = run.schedule(1.08, 40, 7)
    short_text, short_events, short_stop = run.schedule(1.08, 5, 7)
    assert events[:len(short_events)] == short_events
    assert short_stop == pytest.approx(short_events[-1].stop)
    assert events[0].kind == "wake" and events[0].start == pytest.approx(5e-6)
    assert events[0].level == 0.4
    assert sum(event.kind == "wake" for event in events) == 40
    assert all(0.15 <= event.level <= 1.08 - 0.65 for event in events)
    assert f".csparam cycles_stop={stop + 1e-6:.10g}" in text
    assert text.count("pwl(") == 2


def cycle_record(events, vdd, late_cycle=None, stuck_step=None):
    """Output that answers each event with a 1 us exponential, except a 100 us one for
    the wake of late_cycle and a target 20 mV off for the step stuck_step. Enable is
    high within every event's window, and the output holds between cycles."""
    t = np.arange(0, events[-1].stop + 1e-7, 20e-9)
    out = np.zeros_like(t)
    enable = np.zeros_like(t)
    level = 0.0
    for index, event in enumerate(events):
        inside = (t >= event.start) & (t <= event.stop)
        enable[inside] = vdd
        tau = 100e-6 if event.kind == "wake" and event.cycle == late_cycle else 1e-6
        target = event.level + (0.02 if index == stuck_step else 0.0)
        out[inside] = target + (level - target) * np.exp(-(t[inside] - event.start) / tau)
        level = out[inside][-1]
        out[t > event.stop] = level
    return {"time": t, "v(out)": out, "v(en)": enable}


def test_cycles_are_timed_and_misses_are_listed():
    _, events, _ = run.schedule(1.2, 6, 7)
    data = cycle_record(events, 1.2)
    results = run.measure_cycles(data, events, 1.2, 5e-3)
    summary = run.summarize_cycles(results, 20)
    assert summary["cycles"] == 6 and not summary["late"] and not summary["unsettled"]
    assert 0 < summary["worst_wake_us"] < 10

    stuck = next(index for index, event in enumerate(events) if event.kind == "step" and event.cycle == 2)
    data = cycle_record(events, 1.2, late_cycle=3, stuck_step=stuck)
    summary = run.summarize_cycles(run.measure_cycles(data, events, 1.2, 5e-3), 20)
    assert [event["cycle"] for event in summary["late"]] == [3]
    assert [event["start"] for event in summary["unsettled"]] == [events[stuck].start]
    misses = run.judge({"corners": ["tt"], "results": {("cycles", "tt"): run.measure_cycles(
        data, events, 1.2, 5e-3)}}, {"error_mv": 5.0, "wake_us": 20.0})
    assert len(misses) >= 2 and any("wake-up of cycle 3" in line for line in misses)


def test_cycles_refuse_a_short_record():
    _, events, _ = run.schedule(1.2, 3, 7)
    data = cycle_record(events, 1.2)
    cut = data["time"] < events[-1].stop / 2
    with pytest.raises(MeasureError, match="record ends"):
        run.measure_cycles({name: value[cut] for name, value in data.items()}, events, 1.2, 5e-3)


# Runner

def test_linearity_fails_without_its_record(tmp_path, monkeypatch):
    corner = run.Corner("tt", 1.2, tmp_path, tmp_path)
    monkeypatch.setattr(run, "simulate", lambda run_folder, *args, **kwargs: run_folder)
    with pytest.raises(MeasureError, match="no such file"):
        run.linearity(corner, tmp_path)


def test_a_failed_run_is_written_and_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "run_all", lambda out, reuse: {
        "failures": ["model testbench: 'signoff sim' exited with 1"]})
    doc = tmp_path / "records.rst"
    assert run.main(["--out", str(tmp_path / "out"), "--doc", str(doc)]) == 1
    text = doc.read_text()
    assert "written by records/run.py" in text
    assert "model testbench: 'signoff sim' exited with 1" in text
    assert "none missed" not in text


def test_a_missed_limit_exits_nonzero(tmp_path, monkeypatch):
    figures = {"low": 0.15, "high": 0.55, "thd_db": -80.0, "thd_pct": 0.01, "floor_db": -200.0,
               "source_thd_db": -300.0, "error_mv": 5.2}
    monkeypatch.setattr(run, "run_all", lambda out, reuse: {
        "corners": ["tt"], "results": {("linearity", "tt"): figures}, "failures": []})
    doc = tmp_path / "records.rst"
    assert run.main(["--out", str(tmp_path / "out"), "--doc", str(doc)]) == 1
    assert "largest follower error 5.20 mV, limit 5 mV" in doc.read_text()
