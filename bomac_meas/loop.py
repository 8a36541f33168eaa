"""Loop gain from Middlebrook's double injection, and its margins."""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError


def middlebrook(tv, ti):
    """Loop gain T from the voltage and current return ratios Tv and Ti."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


@dataclass
class LoopFigures:
    """Figures of a loop gain T(f). Frequencies in Hz, angles in deg."""

    a0: float        # 20 log10 |T| at the lowest frequency, dB
    ugb: float       # first frequency where |T| falls through 1
    pm: float        # worst phase margin over all unity crossings
    gm: float        # worst gain margin over all -180 deg crossings, dB
    unity: list      # (frequency, phase margin) at each unity crossing
    minus180: list   # (frequency, gain margin dB) at each -180 deg crossing


def loop_figures(freq, T, gain_margin=True):
    """LoopFigures of T at increasing frequencies freq, interpolated in log f.
    The phase is unwrapped from the lowest frequency, where it must be within +-90 deg.
    Without gain_margin, a phase that never reaches -180 deg gives an infinite gm."""
    f = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise MeasureError("loop_figures needs two 1-D arrays of equal length >= 2")
    if not (np.isfinite(f).all() and np.isfinite(T).all()):
        raise MeasureError("loop_figures: NaN or infinite value")
    if f[0] <= 0 or (np.diff(f) <= 0).any():
        raise MeasureError("loop_figures: frequencies must be positive and increasing")
    if (T == 0).any():
        raise MeasureError("loop_figures: T is zero at some frequency")
    x = np.log10(f)
    db = 20 * np.log10(np.abs(T))
    ph = np.degrees(np.unwrap(np.angle(T)))
    if abs(ph[0]) > 90:
        raise MeasureError(f"loop_figures: phase of T at {f[0]:g} Hz is "
                           f"{ph[0]:.1f} deg, not near 0: positive feedback "
                           "or the loop sign is wrong")

    unity, ugb = [], None
    above = db > 0
    for i in np.flatnonzero(above[:-1] != above[1:]):
        k = -db[i] / (db[i + 1] - db[i])
        fc = 10 ** (x[i] + k * (x[i + 1] - x[i]))
        unity.append((fc, 180 + ph[i] + k * (ph[i + 1] - ph[i])))
        if ugb is None and above[i]:
            ugb = fc
    if not unity:
        raise MeasureError(f"loop_figures: |T| never crosses 1 between {f[0]:g} "
                           f"and {f[-1]:g} Hz (it stays within {db.min():.1f} "
                           f"to {db.max():.1f} dB)")
    if ugb is None:
        raise MeasureError("loop_figures: |T| rises through 1 "
                           "but never falls through it")

    minus180 = []
    turn = np.floor((ph + 180) / 360)
    for i in np.flatnonzero(turn[:-1] != turn[1:]):
        level = 360 * max(turn[i], turn[i + 1]) - 180
        k = (level - ph[i]) / (ph[i + 1] - ph[i])
        fc = 10 ** (x[i] + k * (x[i + 1] - x[i]))
        minus180.append((fc, -(db[i] + k * (db[i + 1] - db[i]))))
    if not minus180 and not gain_margin:
        gm = float("inf")
    elif not minus180:
        raise MeasureError(f"loop_figures: phase never crosses -180 deg between "
                           f"{f[0]:g} and {f[-1]:g} Hz (it stays within "
                           f"{ph.min():.1f} to {ph.max():.1f} deg)")
    else:
        gm = float(min(g for _, g in minus180))

    return LoopFigures(a0=float(db[0]), ugb=float(ugb),
                       pm=float(min(p for _, p in unity)),
                       gm=gm,
                       unity=[(float(a), float(b)) for a, b in unity],
                       minus180=[(float(a), float(b)) for a, b in minus180])
