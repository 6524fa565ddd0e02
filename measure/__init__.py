from . import netlist, ngspice, noise, rf, spec_tables, timedomain, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "netlist", "ngspice", "noise", "rf", "spec_tables", "timedomain", "wrdata"]
