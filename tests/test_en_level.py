"""The en_level figures on a synthetic staircase and ramps with known answers."""

import re

import numpy as np
import pytest

from bomac_meas import MeasureError, benches
from test_benches import write

VDD = 1.2
T = np.linspace(0, 1000e-6, 10001)   # tran 100n 1000u
TWELFTHS = list(range(13)) + list(range(11, -1, -1))
VIH, VIL = 0.75, 0.42
T_RISE = 750e-6 + VIH / VDD * 100e-6
T_FALL = 880e-6 + (1 - VIL / VDD) * 100e-6


def en_wave():
    times, values = [0], [0]
    for level in range(1, len(TWELFTHS)):
        times += [level * 30e-6, level * 30e-6 + 1e-6]
        values += [TWELFTHS[level - 1] * VDD / 12, TWELFTHS[level] * VDD / 12]
    times += [750e-6, 850e-6, 880e-6, 980e-6, 1000e-6]
    values += [0, VDD, VDD, 0, 0]
    return np.interp(T, times, values)


def en_i_wave(edges):
    """en_i high between each pair of edge times, with 1 us linear edges."""
    times, values = [0], [0]
    for rise, fall in zip(edges[::2], edges[1::2]):
        times += [rise - 0.5e-6, rise + 0.5e-6, fall - 0.5e-6, fall + 0.5e-6]
        values += [0, VDD, VDD, 0]
    return np.interp(T, times, values)


def supply(plateaus, ramp):
    """20 uA for 10 us after each level's edge, then the level's plateau, then ramp."""
    times, values = [], []
    for level, plateau in enumerate(plateaus):
        start = level * 30e-6
        times += [start + 0.5e-6, start + 10e-6, start + 10.5e-6, start + 30e-6]
        values += [20e-6, 20e-6, plateau, plateau]
    idd = np.interp(T, times, values)
    ramps = T > 750.5e-6
    idd[ramps] = ramp[ramps]
    return idd


def record(plateaus, ramp, edges=(241e-6, 630e-6, T_RISE, T_FALL)):
    return {"time": T, "vdd#branch": -supply(plateaus, ramp), "v(en)": en_wave(),
            "v(xdut.en_i)": en_i_wave(list(edges))}


def plateaus_with(worst_level, worst):
    plateaus = np.full(len(TWELFTHS), 0.2e-6)
    plateaus[8:21] = 5.4e-6
    plateaus[worst_level] = worst
    return plateaus


def one_sample_spike(base, height, at):
    ramp = np.full(T.size, base)
    ramp[np.argmin(np.abs(T - at))] += height
    return ramp


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


@pytest.mark.parametrize("worst_level", [8, 20, 3])
def test_worst_settled_level(folder, worst_level):
    # A one-sample 8 uA spike adds 8 uA * 0.1 us / 2 us = 0.4 uA to the ramps' 5.5 uA.
    ramp = one_sample_spike(5.5e-6, 8e-6, T_RISE)
    write(folder / "en_level.txt", record(plateaus_with(worst_level, 6e-6), ramp))
    assert benches.en_level(folder)["idd_max_ua"] == pytest.approx(6, rel=1e-6)


def test_ramp_above_the_levels(folder):
    ramp = np.where((T > 940e-6) & (T < 945e-6), 6.8e-6, 5.5e-6)
    write(folder / "en_level.txt", record(plateaus_with(20, 6e-6), ramp))
    assert benches.en_level(folder)["idd_max_ua"] == pytest.approx(6.8, rel=1e-6)


def test_spike_on_a_ramp_counts_over_2_us(folder):
    ramp = one_sample_spike(5.5e-6, 30e-6, T_FALL)
    write(folder / "en_level.txt", record(plateaus_with(20, 6e-6), ramp))
    assert benches.en_level(folder)["idd_max_ua"] == pytest.approx(7, rel=1e-6)


def test_thresholds_and_hysteresis(folder):
    write(folder / "en_level.txt", record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6)))
    got = benches.en_level(folder)
    assert got["vih_v"] == pytest.approx(VIH, rel=1e-6)
    assert got["vil_v"] == pytest.approx(VIL, rel=1e-6)
    assert got["hysteresis_mv"] == pytest.approx((VIH - VIL) * 1e3, rel=1e-6)


def test_short_record_fails(folder):
    columns = record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6))
    keep = T <= 990e-6
    write(folder / "en_level.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="ends at"):
        benches.en_level(folder)


def test_level_with_too_few_samples_fails(folder):
    columns = record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6))
    # level 6 keeps one sample in four over its last 10 us
    index = np.arange(T.size)
    sparse = (index > 1700) & (index < 1800) & (index % 4 != 0)
    write(folder / "en_level.txt", {name: values[~sparse] for name, values in columns.items()})
    with pytest.raises(MeasureError, match=r"level 6 holds 2\d samples"):
        benches.en_level(folder)


@pytest.mark.parametrize("edges, message", [
    ((241e-6, 630e-6), "0 times between 750 and 880 us"),
    ((241e-6, 630e-6, T_RISE, 2000e-6), "0 times between 880 and 1000 us"),
    ((241e-6, 630e-6, T_RISE, T_FALL - 10e-6, T_FALL - 5e-6, T_FALL), "3 times"),
    ((241e-6, 630e-6, 700e-6, 760e-6, 900e-6, 1000e-6), "the wrong way between 750"),
])
def test_en_i_without_one_clean_crossing_fails(folder, edges, message):
    write(folder / "en_level.txt",
          record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6), edges))
    with pytest.raises(MeasureError, match=message):
        benches.en_level(folder)


@pytest.mark.parametrize("vector", ["vdd#branch", "v(en)", "v(xdut.en_i)"])
def test_missing_vector_fails(folder, vector):
    columns = record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6))
    del columns[vector]
    write(folder / "en_level.txt", columns)
    with pytest.raises(MeasureError, match=f"no vector {re.escape(vector)}"):
        benches.en_level(folder)


def test_needs_the_corner_vdd(folder, monkeypatch):
    write(folder / "en_level.txt", record(plateaus_with(8, 6e-6), np.full(T.size, 5e-6)))
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        benches.en_level(folder)
