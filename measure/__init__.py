from . import flow, netlist, ngspice, noise, rf, timedomain, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "flow", "netlist", "ngspice", "noise", "rf", "timedomain", "wrdata"]
