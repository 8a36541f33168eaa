"""Figures of the iout_sweep testbench, for signoff's post step."""

import os
import sys
from pathlib import Path

import numpy as np

from bomac_meas import MeasureError, read_wrdata
from bomac_meas.benches import check_log, corner_vdd
from bomac_meas.output import print_figures

RAIL_MARGIN = 0.15


def sweep(folder, name):
    path = Path(folder) / f"iout_sweep_{name}.txt"
    data = read_wrdata(path, ["v-sweep", name])
    return data["v-sweep"], data[name]


def figures(folder):
    check_log(folder)
    vdd = corner_vdd()
    out, source = sweep(folder, "source")
    sink_out, sink = sweep(folder, "sink")
    for voltages in (out, sink_out):
        if voltages[0] > 1e-9 or voltages[-1] < vdd - 1e-6:
            raise MeasureError(f"the sweep runs from {voltages[0]:g} to {voltages[-1]:g} V, "
                               f"not from 0 to {vdd:g} V")
    return {"source_ua": float(np.interp(vdd - RAIL_MARGIN, out, source)) * 1e6,
            "sink_ua": float(np.interp(RAIL_MARGIN, sink_out, sink)) * 1e6,
            "source_mid_ua": float(np.interp(vdd / 2, out, source)) * 1e6,
            "sink_mid_ua": float(np.interp(vdd / 2, sink_out, sink)) * 1e6}


def main():
    return print_figures("iout_sweep", lambda: figures(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    sys.exit(main())
