"""Settling, ringing, crossings, offset and worst_abs on known waveforms."""

import numpy as np
import pytest

from bomac_meas import (MeasureError, crossing_time, offset, require_decay,
                        ringing_decays, settling_time, worst_abs)

TAU = 1e-6
T = np.linspace(0, 20 * TAU, 20001)


@pytest.mark.parametrize("band", [4e-3, 0.04])
def test_settling_of_an_exponential(band):
    v = 0.4 * (1 - np.exp(-T / TAU))
    assert settling_time(T, v, 0.4, band, 0) == pytest.approx(TAU * np.log(0.4 / band),
                                                              rel=1e-4)


def test_settling_counts_from_t_start():
    t0 = 2e-6
    v = np.where(T > t0, -0.4 * (1 - np.exp(-(T - t0) / TAU)), 0)
    want = TAU * np.log(100)
    assert settling_time(T, v, -0.4, 4e-3, t0) == pytest.approx(want, rel=1e-4)


@pytest.mark.parametrize("lobe", [6, 7])   # 6: last exit above target, 7: below
def test_settling_of_a_damped_sine(lobe):
    # Pick the exit first: at w t = pi (lobe + 2/3) the envelope times |sin| is
    # the band, and every later lobe peaks lower (w tau = 2 pi: fast decay).
    w = 2 * np.pi / TAU
    tx = np.pi * (lobe + 2 / 3) / w
    band = 0.1 * np.exp(-tx / TAU) * np.sin(2 * np.pi / 3)
    v = 1.0 + 0.1 * np.exp(-T / TAU) * np.sin(w * T)
    want = tx - 0.5e-6
    assert settling_time(T, v, 1.0, band, 0.5e-6) == pytest.approx(want, rel=1e-4)


def test_never_settles():
    v = 0.4 + 0.01 * np.cos(2 * np.pi * T / TAU)   # ends on a peak
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(T, v, 0.4, 1e-3, 0)


def test_settled_from_the_start():
    v = 0.4 + 1e-4 * np.exp(-T / TAU)
    assert settling_time(T, v, 0.4, 1e-3, 1e-6) == 0.0


def test_record_ends_before_t_start():
    with pytest.raises(MeasureError, match="before t_start"):
        settling_time(T, np.zeros_like(T), 0, 1e-3, 30e-6)


def ring(growth):
    """A 0.1 V step at 1 us followed by ringing that grows at `growth` per us."""
    t = np.linspace(0, 41e-6, 41001)
    after = np.clip(t - 1e-6, 0, None)
    wave = np.exp(growth * after / 1e-6) * np.sin(2 * np.pi * after / 1e-6)
    return t, 0.1 + 0.02 * wave


@pytest.mark.parametrize("growth, decays", [(-0.2, True), (0, False), (0.05, False)])
def test_ringing_decays(growth, decays):
    t, v = ring(growth)
    assert ringing_decays(t, v, 1e-6, 0.1) is decays


def test_ringing_that_starts_again_fails():
    t, v = ring(-0.5)
    late = t > 31e-6   # the last quarter is 31 us to 41 us
    v[late] += 0.02 * np.sin(2 * np.pi * t[late] / 1e-6)
    assert not ringing_decays(t, v, 1e-6, 0.1)


def test_flat_line_has_decayed():
    t = np.linspace(0, 1e-5, 1001)
    assert ringing_decays(t, np.full_like(t, 0.4), 0, 0.1)


def test_tiny_sustained_ripple_passes():
    t, v = ring(0)
    assert ringing_decays(t, 0.1 + (v - 0.1) * 1e-3, 1e-6, 0.1)
    assert not ringing_decays(t, 0.1 + (v - 0.1) * 1e-2, 1e-6, 0.1)


def test_too_few_samples_is_refused():
    t = np.linspace(0, 1e-5, 12)
    with pytest.raises(MeasureError, match="sample the transient finer"):
        ringing_decays(t, np.sin(t * 1e6), 0, 0.1)


def test_require_decay_raises():
    t, v = ring(0)
    with pytest.raises(MeasureError, match="ringing does not decay"):
        require_decay(t, v, 1e-6, 0.1)
    require_decay(*ring(-0.2), 1e-6, 0.1)


@pytest.mark.parametrize("direction, after, want", [
    ("rising", 0, 1 / 12), ("falling", 0, 5 / 12), ("rising", 0.5, 13 / 12),
    ("falling", 0.5, 17 / 12)])
def test_crossing_time(direction, after, want):
    t = np.linspace(0, 2, 20001)
    v = np.sin(2 * np.pi * t)
    assert crossing_time(t, v, 0.5, direction, after) == pytest.approx(want, abs=1e-6)


def test_crossing_time_without_a_crossing():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="never crosses"):
        crossing_time(t, t, 0.5, "falling", 0)
    with pytest.raises(MeasureError, match="direction"):
        crossing_time(t, t, 0.5, "up", 0)


def test_offset_sign():
    v_in = np.array([0.2, 0.4, 0.6])
    assert offset(v_in - 2e-3, v_in) == pytest.approx(-2e-3, abs=1e-12)
    assert offset([0.403, 0.401], [0.4, 0.4]) == pytest.approx(2e-3, abs=1e-12)


@pytest.mark.parametrize("values, want", [
    ([1e-3, -3e-3, 2e-3], -3e-3), ([-1e-3, 3e-3, -2e-3], 3e-3),
    ([-3e-3, 2e-3], -3e-3), ([2e-3, -3e-3], -3e-3), ([3e-3, -2e-3], 3e-3)])
def test_worst_abs(values, want):
    assert worst_abs(values) == want


def test_worst_abs_of_nothing():
    with pytest.raises(MeasureError):
        worst_abs([])
