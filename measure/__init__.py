from . import rf, timedomain, wrdata
from ._checks import MeasureError

__all__ = ["MeasureError", "rf", "timedomain", "wrdata"]
