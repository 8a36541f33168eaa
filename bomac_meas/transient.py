"""Figures of transient records and plain sample sets."""

import numpy as np

from .errors import MeasureError


def _record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("need time and value arrays, 1-D, of equal length >= 2")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("NaN or infinite value in the record")
    if (np.diff(t) < 0).any():
        raise MeasureError("time goes backwards in the record")
    return t, v


def _from(t, v, t0):
    """The record from t0 on, with a point interpolated at t0."""
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"time {t0:g} s is outside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    keep = t > t0
    return (np.concatenate(([t0], t[keep])),
            np.concatenate(([np.interp(t0, t, v)], v[keep])))


def settling_time(t, v, target, band, t_start):
    """Time from t_start until v enters target +- band (volts) and stays there,
    or 0 if it is inside from t_start on."""
    t, v = _record(t, v)
    if not band > 0:
        raise MeasureError(f"settling band must be positive, got {band!r}")
    if t[-1] < t_start:
        raise MeasureError(f"record ends at {t[-1]:g} s, before t_start {t_start:g} s")
    t, v = _from(t, v, t_start)
    outside = np.abs(v - target) > band
    if outside[-1]:
        raise MeasureError(f"never settles: last value {v[-1]:g} V is outside "
                           f"{target:g} +- {band:g} V")
    if not outside.any():
        return 0.0
    i = np.flatnonzero(outside)[-1]
    edge = target + band if v[i] > target else target - band
    k = (edge - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + k * (t[i + 1] - t[i]) - t_start)


def ringing_pp(t, v, t_start, min_samples=5):
    """Peak-to-peak of v in each quarter of [t_start, end of record]."""
    t, v = _record(t, v)
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:g} s is not inside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    edges = np.linspace(t_start, t[-1], 5)
    pp = []
    for k in range(4):
        w = v[(t >= edges[k]) & (t <= edges[k + 1])]
        if len(w) < min_samples:
            raise MeasureError(f"quarter {k + 1} of the record has {len(w)} samples, "
                               f"fewer than {min_samples}: sample the transient finer")
        pp.append(float(w.max() - w.min()))
    return pp


def ringing_decays(t, v, t_start, step):
    """True if the peak-to-peak in the last quarter after t_start is at most half
    that in the second quarter, or at most 1e-3 of the step."""
    return _decays(ringing_pp(t, v, t_start), step)


def _decays(pp, step):
    return pp[3] <= 0.5 * pp[1] or pp[3] <= 1e-3 * abs(step)


def require_decay(t, v, t_start, step):
    """Raise MeasureError unless ringing_decays(t, v, t_start, step)."""
    pp = ringing_pp(t, v, t_start)
    if not _decays(pp, step):
        raise MeasureError(f"ringing does not decay: peak-to-peak {pp[1]:g} V in the "
                           f"second quarter, {pp[3]:g} V in the last (step {step:g} V)")


def crossing_time(t, v, level, direction, after):
    """First time after `after` that v crosses level in direction "rising" or "falling"."""
    t, v = _record(t, v)
    if direction not in ("rising", "falling"):
        raise MeasureError("direction must be 'rising' or 'falling', "
                           f"not {direction!r}")
    t, v = _from(t, v, after)
    if direction == "rising":
        hits = (v[:-1] < level) & (v[1:] >= level)
    else:
        hits = (v[:-1] > level) & (v[1:] <= level)
    if not hits.any():
        raise MeasureError(f"v never crosses {level:g} V {direction} after {after:g} s")
    i = np.flatnonzero(hits)[0]
    k = (level - v[i]) / (v[i + 1] - v[i])
    return float(t[i] + k * (t[i + 1] - t[i]))


def _samples(values):
    a = np.atleast_1d(np.asarray(values, dtype=float))
    if a.size == 0:
        raise MeasureError("no samples")
    if not np.isfinite(a).all():
        raise MeasureError("NaN or infinite sample")
    return a


def offset(v_out, v_in):
    """Mean of v_out - v_in over the given samples, in volts."""
    v_out, v_in = _samples(v_out), _samples(v_in)
    if v_out.shape != v_in.shape:
        raise MeasureError(f"offset: {v_out.size} output samples, "
                           f"{v_in.size} input samples")
    return float(np.mean(v_out - v_in))


def worst_abs(values):
    """The value of largest magnitude, sign kept."""
    a = _samples(values)
    return float(a[np.argmax(np.abs(a))])
