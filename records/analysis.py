"""Figures of the long records: raw files, harmonic distortion, noise spectra and
settling of enable cycles."""

import math
from pathlib import Path

import numpy as np

from bomac_meas.errors import MeasureError
from bomac_meas.transient import settling_time


# Raw files

def read_raw(path, names=None):
    """Vectors of an ngspice binary raw file (set filetype=binary, write), scale first.
    Every vector in names must be present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise MeasureError(f"{path}: garbled variable line {line.strip()!r}")
            variables.append(words[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r}, expected real data")
    if len(variables) != count or count < 2:
        raise MeasureError(f"{path}: {len(variables)} variables listed, header says {count}")
    if points < 2:
        raise MeasureError(f"{path}: {points} points")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise MeasureError(f"{path}: {len(data)} bytes of data, expected {8 * count * points} "
                           f"for {points} points of {count} variables")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: NaN or infinite value")
    if (np.diff(table[:, 0]) <= 0).any():
        raise MeasureError(f"{path}: scale {variables[0]!r} does not increase")
    vectors = {name: table[:, index] for index, name in enumerate(variables)}
    missing = [name for name in (names or []) if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(file has {', '.join(variables)})")
    return vectors


def uniform(t, v, start, count, step):
    """v at start + n * step, n = 0 .. count - 1, by linear interpolation."""
    grid = start + step * np.arange(count)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError(f"the grid {grid[0]:g} to {grid[-1]:g} s is outside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    return np.interp(grid, t, v)


def interpolation_loss(t, start, count, step, frequency):
    """Power ratio that linear interpolation from the points t onto the grid of uniform()
    gives a sine of the given frequency: the mean over the grid of
    1 - 2·a·(1 - a)·(1 - cos(2π·f·h)), for a point a fraction a into a gap h."""
    grid = start + step * np.arange(count)
    right = np.clip(np.searchsorted(t, grid, side="right"), 1, len(t) - 1)
    gap = t[right] - t[right - 1]
    fraction = (grid - t[right - 1]) / gap
    return float(np.mean(1 - 2 * fraction * (1 - fraction) * (1 - np.cos(2 * np.pi * frequency * gap))))


# Distortion

def harmonics(samples, cycles, orders=range(2, 11)):
    """Amplitudes of the fundamental and its harmonics in a coherent record that holds
    exactly `cycles` periods, and the largest other bin below the highest harmonic."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    orders = list(orders)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"a coherent record needs a whole number of periods, not {cycles!r}")
    if max(orders) * cycles >= count // 2:
        raise MeasureError(f"{count} samples of {cycles} periods do not reach harmonic {max(orders)}")
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    fundamental = spectrum[cycles]
    if not fundamental > 0:
        raise MeasureError("the record has no fundamental")
    amplitudes = {order: float(spectrum[order * cycles]) for order in orders}
    others = np.ones(max(orders) * cycles + 1, dtype=bool)
    others[0] = False
    others[cycles::cycles] = False
    return float(fundamental), amplitudes, float(spectrum[: len(others)][others].max(initial=0.0))


def thd(samples, cycles, orders=range(2, 11)):
    """Total harmonic distortion over the given orders, as a ratio to the fundamental."""
    fundamental, amplitudes, _ = harmonics(samples, cycles, orders)
    return math.sqrt(sum(a * a for a in amplitudes.values())) / fundamental


# Noise

def welch(x, step, segment):
    """One-sided power spectral density (V²/Hz) by Welch's method: Hann windows of
    `segment` samples, 50 % overlap, a straight line taken out of each. Returns the
    frequencies, the density and the number of segments."""
    x = np.asarray(x, dtype=float)
    segment = int(segment)
    if segment < 8 or len(x) < segment:
        raise MeasureError(f"{len(x)} samples do not hold a segment of {segment}")
    window = np.hanning(segment)
    scale = 2 * step / np.sum(window ** 2)
    ramp = np.linspace(-1, 1, segment)
    total = np.zeros(segment // 2 + 1)
    starts = range(0, len(x) - segment + 1, segment // 2)
    for start in starts:
        piece = x[start:start + segment]
        slope = np.dot(piece, ramp) / np.dot(ramp, ramp)
        piece = piece - piece.mean() - slope * ramp
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = total * scale / len(starts)
    density[0] /= 2
    if segment % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(segment, step), density, len(starts)


def fit_flicker(frequency, density):
    """White and 1/f parts of a noise density (V/rtHz): the power density is taken as
    white² + flicker² · (1 Hz / f), fitted with equal weight on each point's relative
    error. Returns (white, flicker) in V/rtHz, flicker at 1 Hz."""
    f = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(f) < 3 or len(f) != len(power):
        raise MeasureError("the fit needs at least three points of frequency and density")
    if not ((f > 0).all() and (power > 0).all()):
        raise MeasureError("the fit needs positive frequencies and densities")
    basis = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not (white > 0 and flicker > 0):
        raise MeasureError(f"the fit gives a negative part (white {white:g}, 1/f {flicker:g} V²/Hz)")
    return math.sqrt(white), math.sqrt(flicker)


def flicker_density(frequency, white, flicker):
    """Power density (V²/Hz) of the fitted white and 1/f parts."""
    f = np.asarray(frequency, dtype=float)
    return white ** 2 + flicker ** 2 / f


def synthesize(power, count, step, seed):
    """`count` samples at `step` of Gaussian noise with the one-sided power density
    power(f) (V²/Hz), for a source that joins the samples by straight lines. The
    joining filters the density by sinc(f·step)⁴, so each bin is raised to undo it."""
    rng = np.random.default_rng(seed)
    f = np.fft.rfftfreq(count, step)
    amplitude = np.zeros(len(f))
    amplitude[1:] = np.sqrt(power(f[1:]) * count / (2 * step)) / np.sinc(f[1:] * step) ** 2
    spectrum = amplitude * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f))) / math.sqrt(2)
    if count % 2 == 0:
        spectrum[-1] = amplitude[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, count)


def band_ratio(frequency, measured, reference_frequency, reference, centre):
    """Mean of measured / reference over the bins from centre/√2 to centre·√2, the
    reference interpolated on log scales. Returns the mean and the number of bins."""
    f = np.asarray(frequency)
    keep = (f >= centre / math.sqrt(2)) & (f <= centre * math.sqrt(2)) & (f > 0)
    if not keep.any():
        raise MeasureError(f"no bin of the spectrum lies within half an octave of {centre:g} Hz")
    rf = np.asarray(reference_frequency)
    if f[keep][0] < rf[0] or f[keep][-1] > rf[-1]:
        raise MeasureError(f"the reference spectrum ({rf[0]:g} to {rf[-1]:g} Hz) does not "
                           f"cover the band around {centre:g} Hz")
    expected = np.exp(np.interp(np.log(f[keep]), np.log(rf), np.log(reference)))
    return float(np.mean(measured[keep] / expected)), int(keep.sum())


# Enable cycles

def settle(t, v, target, band, start, stop):
    """Time from start until v is within band of target and stays there up to stop,
    or None when it is outside the band at stop."""
    first, last = np.searchsorted(t, [start, stop], side="left")[0], np.searchsorted(t, stop, side="right")
    if last - first < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    window_t = np.concatenate(([start], t[first:last]))
    window_v = np.concatenate(([np.interp(start, t, v)], v[first:last]))
    if abs(window_v[-1] - target) > band:
        return None
    return settling_time(window_t, window_v, target, band, start)
