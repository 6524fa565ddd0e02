from . import flow, netlist, ngspice, noise, rf, spec_tables, timedomain, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "flow", "netlist", "ngspice", "noise", "rf", "spec_tables", "timedomain", "wrdata"]
