"""The short power-down figures on synthetic records with known answers."""

import numpy as np
import pytest

from bomac_meas import MeasureError, benches
from test_benches import CLEAN_LOG, write

VDD = 1.08
STOP = 175e-6
# off windows as the bench drives them: edge middle to edge middle
WINDOWS = ((20e-6, 0.2e-6), (70e-6, 1e-6), (120e-6, 5e-6))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def record(windows=WINDOWS, rest=0.4, drift=(0.0, 0.0, 0.0), bump=(0.0, 0.0, 0.0), stop=STOP):
    """Follower at rest; in each off window out drifts linearly by drift[i] (V), then settles
    back with a 1 us time constant, and a Gaussian bump of bump[i] (V) 2 us after the wake."""
    t = np.unique(np.concatenate([np.linspace(0, stop, 35001)]
                                 + [np.linspace(down - 0.1e-6, down + off + 0.1e-6, 2001) for down, off in windows]))
    # en with 10 ns edges, whose middles bound each window, as the bench's pwl source drives it
    corners = [(0.0, VDD)]
    for down, off in windows:
        corners += [(down - 5e-9, VDD), (down + 5e-9, 0.0), (down + off - 5e-9, 0.0), (down + off + 5e-9, VDD)]
    corners.append((stop, VDD))
    en = np.interp(t, *zip(*corners))
    out = np.full_like(t, rest)
    for (down, off), step, height in zip(windows, drift, bump):
        up = down + off
        inside = (t >= down) & (t < up)
        out[inside] = rest + step * (t[inside] - down) / off
        after = t >= up
        out[after] += step * np.exp(-(t[after] - up) / 1e-6) * (t[after] < up + 40e-6)
        out += height * np.exp(-((t - up - 2e-6) / 0.3e-6) ** 2)
    return t, en, out


def save(folder, t, en, out):
    write(folder / "power_cycle.txt", {"time": t, "v(out)": out, "v(en)": en})


def test_a_clean_cycle_has_no_deviation(folder):
    save(folder, *record())
    got = benches.power_cycle(folder)
    assert got["start_v"] == pytest.approx(0.4, abs=1e-6)
    assert got["excursion_mv"] == pytest.approx(0, abs=1e-6)
    assert got["entry_kick_mv"] == pytest.approx(0, abs=1e-6)


def test_each_window_reports_its_own_largest_deviation(folder):
    save(folder, *record(bump=(0.003, -0.012, 0.006)))
    got = benches.power_cycle(folder)
    assert got["dev_0p2us_mv"] == pytest.approx(3, abs=0.05)
    assert got["dev_1us_mv"] == pytest.approx(12, abs=0.05)
    assert got["dev_5us_mv"] == pytest.approx(6, abs=0.05)
    assert got["excursion_mv"] == pytest.approx(12, abs=0.05)


def test_the_entry_kick_is_signed_at_the_end_of_the_5_us_window(folder):
    save(folder, *record(drift=(0.0, 0.0, -0.025)))
    got = benches.power_cycle(folder)
    assert got["entry_kick_mv"] == pytest.approx(-25, abs=0.1)
    assert got["excursion_mv"] == pytest.approx(25, abs=0.1)


def test_an_off_window_of_the_wrong_length_fails(folder):
    save(folder, *record(windows=((20e-6, 0.2e-6), (70e-6, 2e-6), (120e-6, 5e-6))))
    with pytest.raises(MeasureError, match="off window lasts"):
        benches.power_cycle(folder)


def test_the_follower_must_rest_at_0p4_v_first(folder):
    save(folder, *record(rest=0.41))
    with pytest.raises(MeasureError, match="rests at"):
        benches.power_cycle(folder)


def test_a_record_that_ends_too_soon_after_the_last_wake_fails(folder):
    save(folder, *record(stop=150e-6))
    with pytest.raises(MeasureError, match="record ends"):
        benches.power_cycle(folder)
