from . import netlist, ngspice, noise, rf, timedomain, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "netlist", "ngspice", "noise", "rf", "timedomain", "wrdata"]
