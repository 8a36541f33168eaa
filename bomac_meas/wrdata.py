"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, names=None):
    """Return name -> array in file order, scale first, a complex pair as one array.
    Every vector in names must be present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(n, line.split()) for n, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    if all(_is_number(tok) for tok in header):
        raise MeasureError(f"{path}: first line is numbers, not vector names "
                           "(the deck needs 'set wr_vecnames')")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no data rows")
    rows = [_parse_row(path, n, toks, len(header)) for n, toks in lines[1:]]
    table = np.array(rows)
    data = _columns(path, header, table)
    _check_scale(path, header[0], data[header[0]], [n for n, _ in lines[1:]])
    missing = [name for name in (names or []) if name not in data]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} "
                           f"(file has {', '.join(data)})")
    return data


def _is_number(tok):
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _parse_row(path, n, toks, ncols):
    if len(toks) != ncols:
        raise MeasureError(f"{path}:{n}: {len(toks)} values, header has {ncols}")
    try:
        row = [float(tok) for tok in toks]
    except ValueError:
        bad = next(tok for tok in toks if not _is_number(tok))
        raise MeasureError(f"{path}:{n}: not a number: {bad!r}") from None
    if not all(math.isfinite(x) for x in row):
        raise MeasureError(f"{path}:{n}: NaN or infinite value in {' '.join(toks)}")
    return row


def _columns(path, header, table):
    data = {}
    i = 0
    while i < len(header):
        name = header[i]
        if name in data:
            raise MeasureError(f"{path}: vector {name!r} appears twice, not as "
                               "an adjacent real/imaginary pair")
        if i + 1 < len(header) and header[i + 1] == name:
            data[name] = table[:, i] + 1j * table[:, i + 1]
            i += 2
        else:
            data[name] = table[:, i]
            i += 1
    return data


def _check_scale(path, name, scale, linenos):
    if np.iscomplexobj(scale):
        raise MeasureError(f"{path}: scale {name!r} is complex")
    step = np.diff(scale)
    bad = step < 0 if name == "time" else step <= 0
    if bad.any():
        k = int(np.argmax(bad))
        kind = "decreases" if step[k] < 0 else "repeats"
        raise MeasureError(f"{path}:{linenos[k + 1]}: scale {name!r} {kind}: "
                           f"{scale[k]:g} then {scale[k + 1]:g}")
