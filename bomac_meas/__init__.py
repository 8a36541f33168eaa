"""BOMAC measurements: turn what ngspice writes into figures."""

from .errors import MeasureError
from .loop import LoopFigures, loop_figures, middlebrook
from .transient import (crossing_time, offset, require_decay, ringing_decays,
                        ringing_pp, settling_time, worst_abs)
from .wrdata import read_wrdata

__all__ = ["MeasureError", "read_wrdata", "middlebrook", "loop_figures",
           "LoopFigures", "settling_time", "ringing_pp", "ringing_decays",
           "require_decay", "crossing_time", "offset", "worst_abs"]
