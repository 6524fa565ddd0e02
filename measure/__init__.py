from . import devices, flow, linearity, netlist, ngspice, noise, rf, spec_tables, timedomain, trim, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "devices", "flow", "linearity", "netlist", "ngspice", "noise", "rf", "spec_tables",
           "timedomain", "trim", "wrdata"]
