"""Figures printed for signoff as name = value."""

import argparse
import os
import sys
from pathlib import Path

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


def command_bench(label, run_bench, argv):
    """Entry of a command testbench: run_bench(folder, header, netlist) on the files
    that signoff passes, in the folder that it names."""
    parser = argparse.ArgumentParser(prog=f"python3 -m bomac_meas.{label}")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args(argv)
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            print(f"{label}: {path}: no such file", file=sys.stderr)
            return 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return print_figures(label, lambda: run_bench(folder, args.header, args.netlist))
