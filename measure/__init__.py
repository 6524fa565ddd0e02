from . import devices, linearity, netlist, ngspice, noise, rf, timedomain, trim, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "devices", "linearity", "netlist", "ngspice", "noise", "rf", "timedomain", "trim", "wrdata"]
