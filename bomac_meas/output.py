"""Figures printed for signoff as name = value."""

import sys

from .errors import MeasureError


def print_figures(label, compute):
    """Print the figures that compute() returns, or its error on stderr; the exit status."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
