"""Parameters of the BOMAC model from the transistors' runs (equations in doc/model.rst)."""

import math

import numpy as np

from .errors import MeasureError

# the kit's MIM fringe capacitance (cmim_core CJSW), F per um of perimeter
CMIM_FRINGE = 40e-18


def poles(freq, T):
    """DC gain (dB) and poles p1 < p2 (Hz) of the two-pole loop gain
    A0/((1 + s/p1)(1 + s/p2)) that has the gain of T at its lowest frequency, falls
    3 dB where T does, and reaches -135 deg where T does."""
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.ndim != 1 or freq.shape != T.shape or len(freq) < 2:
        raise MeasureError("poles needs two 1-D arrays of equal length >= 2")
    gain = np.abs(T)
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) > 5:
        raise MeasureError(f"poles: the phase at {freq[0]:g} Hz is {phase[0]:.1f} deg, "
                           "so the sweep starts above the dominant pole")
    f3 = _first_crossing(freq, 20 * np.log10(gain), 20 * np.log10(gain[0] / math.sqrt(2)),
                         "the gain never falls by 3 dB")
    f135 = _first_crossing(freq, phase, -135.0, "the phase never reaches -135 deg")

    # exact for two poles: the 3 dB point sets p1, the -135 deg point p2
    p1, p2 = f3, f135
    for _ in range(100):
        lag = 0.75 * math.pi - math.atan(f135 / p1)
        if lag <= 0:
            raise MeasureError("poles: the -135 deg point lies below the dominant pole")
        p2 = f135 / math.tan(lag)
        share = 2 / (1 + (f3 / p2) ** 2) - 1
        if share <= 0:
            raise MeasureError("poles: the 3 dB and -135 deg points fit no two-pole loop")
        p1 = f3 / math.sqrt(share)
    return 20 * math.log10(gain[0]), p1, p2


def _first_crossing(freq, values, level, failure):
    below = values <= level
    if below[0] or not below.any():
        raise MeasureError(f"poles: {failure} between {freq[0]:g} and {freq[-1]:g} Hz")
    i = int(np.argmax(below))
    x = np.log(freq)
    k = (level - values[i - 1]) / (values[i] - values[i - 1])
    return float(np.exp(x[i - 1] + k * (x[i] - x[i - 1])))


def output_stage(freq, ratio, at, c_out):
    """gmo (S) and ro (ohm) of the output stage from |v(out)/v(gate)| against frequency,
    read at the lowest frequency and at `at` Hz, with c_out the capacitance on out."""
    freq = np.asarray(freq, dtype=float)
    ratio = np.abs(np.asarray(ratio, dtype=complex))
    if freq.ndim != 1 or freq.shape != ratio.shape or len(freq) < 2:
        raise MeasureError("output_stage needs two 1-D arrays of equal length >= 2")
    if not freq[0] < at < freq[-1]:
        raise MeasureError(f"output_stage: {at:g} Hz is outside the sweep "
                           f"({freq[0]:g} to {freq[-1]:g} Hz)")
    dc_gain = ratio[0]
    high = float(np.exp(np.interp(np.log(at), np.log(freq), np.log(ratio))))
    if not 0 < high < dc_gain:
        raise MeasureError(f"output_stage: the stage's gain at {at:g} Hz ({high:.3g}) "
                           f"is not below its gain at {freq[0]:g} Hz ({dc_gain:.3g})")
    gmo = high * 2 * math.pi * at * c_out / math.sqrt(1 - (high / dc_gain) ** 2)
    return gmo, dc_gain / gmo


def first_stage(a0_db, p1, p2, gmo, ro, c_load, cc):
    """gm1 (S), r1 (ohm) and c1 (F) that give the loop gain a0_db with poles p1 and
    p2 (Hz), for an output stage gmo, ro driving c_load through cc."""
    w1, w2 = 2 * math.pi * p1, 2 * math.pi * p2
    b1 = 1 / w1 + 1 / w2
    b2 = 1 / (w1 * w2)
    go = 1 / ro
    c_out = c_load + cc
    share = b1 * go - c_out - b2 * go * go / c_out
    if share <= 0:
        raise MeasureError("first_stage: the poles need a negative first-stage "
                           f"conductance (p1 {p1:g} Hz, p2 {p2:g} Hz, ro {ro:g} ohm)")
    g1 = gmo * cc / share
    c1 = b2 * g1 * go / c_out
    gm1 = 10 ** (a0_db / 20) * g1 * go / gmo
    return gm1, 1 / g1, c1


def knee(near, far, near_v=0.15, far_v=0.3):
    """Full current and knee voltage of i = imax (1 - exp(-v / vknee)) through the
    currents near and far at near_v and far_v = 2 near_v from the rail."""
    if not math.isclose(far_v, 2 * near_v):
        raise MeasureError("knee: the far point must be twice as far from the rail")
    if not near > 0:
        raise MeasureError(f"knee: current {near!r} A at {near_v} V is not positive")
    rise = far / near
    if not 1 < rise < 2:
        raise MeasureError(f"knee: the current grows {rise:.3f} times from {near_v} V "
                           f"to {far_v} V, outside the exponential knee's 1 to 2")
    return near / (2 - rise), near_v / -math.log(rise - 1)


def lag_time(t, v, t_edge):
    """Time constant of a first-order lag fitted to v after t_edge, as the area
    between its final value and the record, over the whole change."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("lag_time needs time and value arrays, 1-D, of equal length >= 3")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"lag_time: edge {t_edge:g} s is outside the record")
    keep = t >= t_edge
    t, v = t[keep], v[keep]
    change = v[-1] - v[0]
    if change == 0:
        raise MeasureError("lag_time: the record does not move after the edge")
    left = (v[-1] - v) / change
    tail = left[t >= t_edge + 0.9 * (t[-1] - t_edge)]
    if np.abs(tail).max() > 0.01:
        raise MeasureError("lag_time: the record is still moving over its last tenth")
    return float(np.trapezoid(left, t))


def cmim(w_um, l_um, carea):
    """Capacitance (F) of a MIM capacitor w by l um at area density carea (F/um^2)."""
    return carea * w_um * l_um + CMIM_FRINGE * 2 * (w_um + l_um)


def input_capacitance(freq, admittance, at=10e3):
    """Capacitance (F) of an input admittance against frequency, read at `at` Hz."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or len(freq) < 2:
        raise MeasureError("input_capacitance needs two 1-D arrays of equal length >= 2")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"input_capacitance: {at:g} Hz is outside the sweep")
    susceptance = np.interp(np.log(at), np.log(freq), admittance.imag)
    capacitance = susceptance / (2 * math.pi * at)
    if not capacitance > 0:
        raise MeasureError(f"input_capacitance: the input is not capacitive at {at:g} Hz "
                           f"({capacitance:g} F)")
    return float(capacitance)


def class_ab_current(gain_rest_db, gain_loaded_db, ro, load, current):
    """Rest current (A) of a class-AB pair, 2 iqo sinh(v / 2 iqo gmo), whose gm grows
    by sqrt(1 + (i / 2 iqo)^2) when it drives `current` into a resistive load, from
    the loop's DC gain at rest and with that load."""
    if not (ro > 0 and load > 0 and current > 0):
        raise MeasureError("class_ab_current needs a positive ro, load and current")
    rise = 10 ** ((gain_loaded_db - gain_rest_db) / 20) * (ro + load) / load
    if not rise > 1:
        raise MeasureError(f"class_ab_current: the output stage's gm does not rise with "
                           f"{current * 1e6:.3g} uA (ratio {rise:.3f})")
    return current / (2 * math.sqrt(rise * rise - 1))
