import math

import numpy as np

from ._checks import MeasureError, same_length, scalar, vector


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


def taylor2(x, y, z, order=3, degree=5):
    """Coefficients {(i, j): c} of z(x, y) - z(0, 0) = sum of c x^i y^j over 1 <= i + j <= order, about the origin.

    A polynomial of the given total degree is fitted over a whole grid, which must hold the origin inside it."""
    x = vector("x", x, minimum=1)
    y = vector("y", y, minimum=1)
    z = vector("z", z, minimum=1)
    same_length(("x", "y", "z"), x, y, z)
    if not 1 <= order <= degree:
        raise MeasureError(f"order {order} outside 1 .. {degree}")
    powers = [(i, total - i) for total in range(degree + 1) for i in range(total, -1, -1)]
    spans = []
    for name, values in (("x", x), ("y", y)):
        low, high = float(np.min(values)), float(np.max(values))
        if not low < 0 < high:
            raise MeasureError(f"the {name} sweep [{low}, {high}] does not hold 0 inside it")
        if np.unique(values).size < degree + 2:
            raise MeasureError(f"{np.unique(values).size} levels of {name}, too few for degree {degree}")
        spans.append(max(-low, high))
    design = np.column_stack([(x / spans[0]) ** i * (y / spans[1]) ** j for i, j in powers])
    if np.linalg.matrix_rank(design) < len(powers):
        raise MeasureError("the grid does not fix every coefficient of the polynomial")
    fitted, *_ = np.linalg.lstsq(design, z, rcond=None)
    return {(i, j): float(value / (spans[0] ** i * spans[1] ** j))
            for (i, j), value in zip(powers, fitted) if 1 <= i + j <= order}
