"""middlebrook and loop_figures against loops whose figures are known."""

import numpy as np
import pytest

from bomac_meas import MeasureError, loop_figures, middlebrook

F = np.logspace(0, 9, 9 * 200 + 1)   # 1 Hz to 1 GHz, 200 points a decade


def poles(f, a0, *fp):
    """a0 / prod(1 + s/p) at s = j 2 pi f, poles given in Hz."""
    return a0 / np.prod([1 + 1j * f / p for p in fp], axis=0)


def root(fn, lo, hi):
    """Frequency between lo and hi where fn changes sign (bisection in log f)."""
    for _ in range(100):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if np.sign(fn(mid)) == np.sign(fn(lo)) else (lo, mid)
    return np.sqrt(lo * hi)


def three_pole_phase(f):
    return -np.degrees(np.arctan(f / 10) + np.arctan(f / 200e3) + np.arctan(f / 2e6))


def test_three_pole_loop():
    T = poles(F, 1e4, 10, 200e3, 2e6)
    fu = root(lambda f: abs(poles(f, 1e4, 10, 200e3, 2e6)) - 1, 1e3, 1e7)
    f180 = root(lambda f: three_pole_phase(f) + 180, 1e5, 1e8)
    r = loop_figures(F, T)
    assert r.a0 == pytest.approx(80 - 10 * np.log10(1.01), abs=1e-3)   # 1 Hz is 0.1 p1
    assert r.ugb == pytest.approx(fu, rel=1e-4)
    assert r.pm == pytest.approx(180 + three_pole_phase(fu), abs=0.01)
    assert r.gm == pytest.approx(-20 * np.log10(abs(poles(f180, 1e4, 10, 200e3, 2e6))),
                                 abs=0.01)
    assert len(r.unity) == 1 and len(r.minus180) == 1
    assert r.minus180[0][0] == pytest.approx(f180, rel=1e-4)


def test_two_poles_and_a_delay_cross_minus_180_plus_k_360():
    # Phase is -atan(f/p1) - atan(f/p2) - 360 f td: down through -180, -540, ...
    td = 200e-9
    f = np.logspace(0, 7.3, 7 * 400 + 1)
    T = poles(f, 1e3, 100, 1e6) * np.exp(-2j * np.pi * f * td)

    def phase(x):
        return -np.degrees(np.arctan(x / 100) + np.arctan(x / 1e6)) - 360 * x * td
    r = loop_figures(f, T)
    levels = (-180, -540, -900, -1260)
    want = [root(lambda x: phase(x) - level, 1e3, f[-1]) for level in levels]
    np.testing.assert_allclose([c[0] for c in r.minus180], want, rtol=1e-4)
    gms = [-20 * np.log10(abs(poles(x, 1e3, 100, 1e6))) for x in want]
    np.testing.assert_allclose([c[1] for c in r.minus180], gms, atol=0.01)
    assert r.gm == pytest.approx(gms[0], abs=0.01)   # |T| falls: the first is worst


def test_resonance_gives_three_unity_crossings():
    # One pole at 10 Hz, then a pair at 1 MHz with zeta 0.02 lifts |T| above 1 again.
    def loop(f):
        s = 1j * f / 1e6
        return poles(f, 1e4, 10) / (1 + 0.04 * s + s * s)
    f = np.logspace(0, 9, 9 * 1000 + 1)   # the peak is 4 % wide: sample it finely
    r = loop_figures(f, loop(f))
    mag = lambda f: abs(loop(f)) - 1
    want = [root(mag, 1e4, 3e5), root(mag, 3e5, 1e6), root(mag, 1e6, 1e8)]
    np.testing.assert_allclose([c[0] for c in r.unity], want, rtol=1e-4)
    pms = [180 + np.degrees(np.angle(loop(f))) for f in want]
    pms[2] -= 360   # past the pair the unwrapped phase is below -180
    np.testing.assert_allclose([c[1] for c in r.unity], pms, atol=0.05)
    assert r.ugb == pytest.approx(want[0], rel=1e-4)
    assert r.pm == pytest.approx(pms[2], abs=0.05) and r.pm < 0
    assert len(r.minus180) == 1
    assert r.gm == pytest.approx(-20 * np.log10(abs(loop(1e6))), abs=0.05)


# Piecewise-linear loops in x = log10 f: dB and phase are exact at the knots,
# so the worst-case picking is checked with known values in both orders.
X = np.linspace(0, 8, 8 * 300 + 1)


def pwl(db_knots, ph_knots):
    db = np.interp(X, *zip(*db_knots))
    ph = np.interp(X, *zip(*ph_knots))
    return 10 ** X, 10 ** (db / 20) * np.exp(1j * np.radians(ph))


THREE_CROSSINGS = [(0, 60), (4, -20), (5, 20), (6, -40), (8, -80)]   # at 3, 4.5, 16/3


@pytest.mark.parametrize("pms", [(30, 80, 60), (80, 60, 30), (60, 30, 80)])
def test_pm_is_the_worst_crossing(pms):
    xs = (3, 4.5, 16 / 3)
    ph = [(0, 0)] + [(x, p - 180) for x, p in zip(xs, pms)] + [(8, -200)]
    r = loop_figures(*pwl(THREE_CROSSINGS, ph))
    np.testing.assert_allclose([c[0] for c in r.unity], 10 ** np.array(xs), rtol=1e-9)
    np.testing.assert_allclose([c[1] for c in r.unity], pms, atol=1e-6)
    assert r.pm == pytest.approx(min(pms), abs=1e-6)
    assert r.ugb == pytest.approx(1e3, rel=1e-9)


def test_ugb_is_the_first_fall_not_the_first_rise():
    # |T| starts below 1, rises through it at x = 1, falls through it at x = 3.
    r = loop_figures(*pwl([(0, -10), (2, 10), (4, -10), (8, -50)], [(0, 0), (8, -240)]))
    np.testing.assert_allclose([c[0] for c in r.unity], [10, 1e3], rtol=1e-9)
    assert r.ugb == pytest.approx(1e3, rel=1e-9)
    assert r.a0 == pytest.approx(-10, abs=1e-9)


PHASE_THRICE = [(0, 0), (3, -120), (3.5, -170), (4, -190), (5, -170), (6, -190),
                (8, -200)]
# -180 is crossed down at 3.75, up at 4.5, down at 5.5


@pytest.mark.parametrize("gms", [(15, 30, 50), (40, 20, 10), (25, 12, 40)])
def test_gm_is_the_worst_minus_180_crossing(gms):
    xs = (3.75, 4.5, 5.5)
    db = [(0, 60), (3, 0)] + [(x, -g) for x, g in zip(xs, gms)] + [(8, -90)]
    r = loop_figures(*pwl(db, PHASE_THRICE))
    f180, gm180 = zip(*r.minus180)
    np.testing.assert_allclose(f180, 10 ** np.array(xs), rtol=1e-9)
    np.testing.assert_allclose(gm180, gms, atol=1e-6)
    assert r.gm == pytest.approx(min(gms), abs=1e-6)
    assert r.pm == pytest.approx(60, abs=1e-6)


def test_inverted_loop_is_refused():
    with pytest.raises(MeasureError, match="not near 0"):
        loop_figures(F, -poles(F, 1e4, 10, 200e3, 2e6))


def test_no_unity_crossing_is_refused():
    with pytest.raises(MeasureError, match="never crosses 1"):
        loop_figures(F, poles(F, 1e4, 10, 200e3, 2e6) * 1e-6)


def test_no_minus_180_crossing_is_refused():
    with pytest.raises(MeasureError, match="never crosses -180"):
        loop_figures(F, poles(F, 1e4, 10, 200e3))


def test_two_poles_without_gain_margin():
    # a two-pole model never reaches -180 deg; its gain margin is then infinite
    result = loop_figures(F, poles(F, 1e4, 20, 2e6), gain_margin=False)
    assert result.gm == float("inf") and result.minus180 == []
    assert result.ugb == pytest.approx(root(lambda f: abs(poles(f, 1e4, 20, 2e6)) - 1, 1e4, 1e7),
                                       rel=1e-3)


@pytest.mark.parametrize("a", [1, 0.1, 30, 2 - 3j])
def test_middlebrook_recovers_t(a):
    # Tv = T(1+a) + a and Ti = T(1+1/a) + 1/a, with a = Zs/Zl, for any T.
    # Up to 10 MHz |T| > 1e-6, so Tv Ti - 1 loses little to cancellation.
    T = poles(F[F < 1e7], 1e4, 10, 200e3, 2e6)
    np.testing.assert_allclose(middlebrook(T * (1 + a) + a, T * (1 + 1 / a) + 1 / a),
                               T, rtol=1e-9)


def test_middlebrook_on_a_simple_circuit():
    # Amplifier -A v_x behind Zs drives node y; Zl loads node x to ground.
    # True T: break at x, load y with Zl: T = A Zl / (Zs + Zl).
    f = np.logspace(2, 8, 61)
    A = poles(f, 1e3, 1e3)
    Zs, Zl = 50e3, 1 / (2j * np.pi * f * 1e-12) + 10e3
    # Voltage injection, v_x = v_y + e: v_y = -A v_x - Zs v_x / Zl, Tv = -v_y / v_x.
    tv = A + Zs / Zl
    # Current injection into node x = y = v: i_x = v / Zl into the load,
    # i_y = (v + A v) / Zs back into the amplifier, Ti = i_y / i_x.
    ti = (1 + A) * Zl / Zs
    np.testing.assert_allclose(middlebrook(tv, ti), A * Zl / (Zs + Zl), rtol=1e-9)
