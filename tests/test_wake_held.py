"""The held-output wake figures on synthetic records with known answers."""

import numpy as np
import pytest

from bomac_meas import MeasureError, benches
from test_benches import CLEAN_LOG, write

VDD = 1.08
DOWN = 50e-6
EDGE = 1.05e-3
STOP = 1.09e-3


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def record(start, bump=0.0, bump_at=3e-6, tau=1e-6, down=DOWN, edge=EDGE, rest=0.4):
    """Follower at rest, drooping to start while powered down, then settling back to 0.4 V
    with a Gaussian bump of the given height bump_at after the edge."""
    t = np.unique(np.concatenate([np.linspace(0, STOP, 20001), np.linspace(edge, edge + 20e-6, 4001)]))
    en = np.where((t < down) | (t >= edge), VDD, 0.0)
    out = np.full_like(t, rest)
    held = (t >= down) & (t < edge)
    out[held] = rest + (start - rest) * (t[held] - down) / (edge - down)
    after = t >= edge
    out[after] = 0.4 + (start - 0.4) * np.exp(-(t[after] - edge) / tau)
    out += bump * np.exp(-((t - edge - bump_at) / 0.3e-6) ** 2)
    return t, en, out


def save(folder, t, en, out, names=("v(out)", "v(en)")):
    write(folder / "wake_held.txt", {"time": t, names[0]: out, names[1]: en})


@pytest.mark.parametrize("start", [0.36, 0.44])
def test_a_clean_wake_has_no_excursion(folder, start):
    save(folder, *record(start))
    got = benches.wake_held(folder)
    assert got["excursion_mv"] == pytest.approx(0, abs=1e-3)
    assert got["start_v"] == pytest.approx(start, abs=1e-4)
    assert got["wake_us"] == pytest.approx(np.log(abs(start - 0.4) / 4e-3), rel=2e-3)


@pytest.mark.parametrize("start, bump", [(0.36, 0.012), (0.36, -0.05), (0.44, -0.012), (0.44, 0.05)])
def test_the_excursion_is_measured_outside_the_span_either_way(folder, start, bump):
    # a bump at 3 us, where the settling tail is 0.4 V plus 5% of the step
    save(folder, *record(start, bump))
    tail = 0.4 + (start - 0.4) * np.exp(-3)
    peak = tail + bump
    expected = max(peak - max(start, 0.4), min(start, 0.4) - peak, 0) * 1e3
    assert benches.wake_held(folder)["excursion_mv"] == pytest.approx(expected, abs=0.05)


def test_a_bump_inside_the_span_is_no_excursion(folder):
    # 1 mV on a tail that is still 2 mV short of 0.4 V
    save(folder, *record(0.36, bump=0.001))
    assert benches.wake_held(folder)["excursion_mv"] == pytest.approx(0, abs=1e-3)


def test_the_follower_must_rest_at_0p4_v_before_power_down(folder):
    save(folder, *record(0.36, rest=0.41))
    with pytest.raises(MeasureError, match="rests at"):
        benches.wake_held(folder)


def test_power_down_must_last_1_ms(folder):
    save(folder, *record(0.36, edge=0.5e-3))
    with pytest.raises(MeasureError, match="power-down lasts"):
        benches.wake_held(folder)


def test_an_output_that_never_settles_fails(folder):
    save(folder, *record(0.36, tau=100e-6))
    with pytest.raises(MeasureError, match="never settles"):
        benches.wake_held(folder)


def test_no_enable_edge_fails(folder):
    t, en, out = record(0.36)
    save(folder, t, np.full_like(t, VDD), out)
    with pytest.raises(MeasureError, match="never crosses"):
        benches.wake_held(folder)


@pytest.mark.parametrize("text", [None, "", "time v(out)\n0 0.4\n1e-6 garbage\n"])
def test_missing_or_garbled_records_fail(folder, text):
    if text is not None:
        (folder / "wake_held.txt").write_text(text)
    with pytest.raises(MeasureError):
        benches.wake_held(folder)


def test_a_missing_vector_fails(folder):
    save(folder, *record(0.36), names=("v(out)", "v(enable)"))
    with pytest.raises(MeasureError, match="v\\(en\\)"):
        benches.wake_held(folder)


def test_the_entry_kick_and_step_are_read_in_the_first_20_us_of_power_down(folder):
    # a 10 mV dip 2 us after en falls that leaves the held output 3 mV low, from 0.5 us on
    t, en, out = record(0.36)
    after = t >= DOWN + 0.5e-6
    out[after] += -0.003 * (1 - np.exp(-(t[after] - DOWN - 0.5e-6) / 0.2e-6))
    out += -0.007 * np.exp(-((t - DOWN - 2e-6) / 0.3e-6) ** 2)
    save(folder, t, en, out)
    got = benches.wake_held(folder)
    droop = (0.36 - 0.4) * 20e-6 / (EDGE - DOWN)
    assert got["entry_kick_mv"] == pytest.approx(10 - droop * 0.1e3, abs=0.01)
    assert got["entry_step_mv"] == pytest.approx(-3 + droop * 1e3, abs=0.05)


def test_a_quiet_entry_gives_only_the_droop(folder):
    save(folder, *record(0.36))
    got = benches.wake_held(folder)
    droop = (0.36 - 0.4) * 20e-6 / (EDGE - DOWN) * 1e3
    # the largest move is read on the last sample inside the window, 55 ns short of its end
    assert got["entry_kick_mv"] == pytest.approx(-droop, abs=0.01)
    assert got["entry_step_mv"] == pytest.approx(droop, abs=1e-3)
