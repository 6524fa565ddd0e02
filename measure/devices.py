import math

import numpy as np

from ._checks import MeasureError, ascending, same_length, scalar, vector


def summed(values, fingers, parameter):
    """Sum of one operating-point parameter over the fingers of a device, from {probe: value}.

    Each finger's probe is '@n.PATH.FINGER.MODEL[parameter]'; fingers are (path, model) pairs."""
    if not fingers:
        raise MeasureError(f"{parameter}: no fingers to sum")
    total = 0.0
    for path, model in fingers:
        probe = f"@n.{path}.{model}[{parameter}]"
        if probe not in values:
            raise MeasureError(f"no value for {probe}")
        total += scalar(probe, values[probe])
    return total


def taylor(x, y, order=3, degree=5):
    """Coefficients c1 .. c_order of y(x) - y(0) = c1 x + c2 x^2 + ... about x = 0.

    A polynomial of the given degree is fitted over the whole sweep, which must hold x = 0 inside it."""
    x = vector("x", x, minimum=degree + 2)
    y = vector("y", y, minimum=degree + 2)
    same_length(("x", "y"), x, y)
    ascending("x", x, strict=True)
    if not x[0] < 0 < x[-1]:
        raise MeasureError(f"the sweep [{x[0]}, {x[-1]}] does not hold x = 0 inside it")
    if not 1 <= order <= degree:
        raise MeasureError(f"order {order} outside 1 .. {degree}")
    scale = max(-x[0], x[-1])
    fitted = np.polynomial.polynomial.polyfit(x / scale, y, degree)
    return [float(fitted[power] / scale ** power) for power in range(1, order + 1)]


def reciprocal(c_ab, c_ba):
    """One two-terminal capacitance standing for a pair of transcapacitances, their mean."""
    return 0.5 * (scalar("c_ab", c_ab) + scalar("c_ba", c_ba))


def admittance_parts(current, frequency):
    """(conductance, capacitance) of a one-port driven by 1 V ac, from the complex current into it."""
    frequency = scalar("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if isinstance(current, (str, bytes)):
        raise MeasureError(f"expected a complex current, got {current!r}")
    current = complex(current)
    if not (math.isfinite(current.real) and math.isfinite(current.imag)):
        raise MeasureError(f"non-finite current {current}")
    return current.real, current.imag / (2 * math.pi * frequency)
