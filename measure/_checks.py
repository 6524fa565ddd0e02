import numpy as np


class MeasureError(ValueError):
    """Raised when a measurement cannot be made from the data it was given."""


def vector(name, values, minimum=2, complex_ok=False, minus_infinity_ok=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric vector ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum} needed")
    if np.iscomplexobj(array):
        if not complex_ok:
            raise MeasureError(f"{name}: complex values where real ones are expected")
        array = array.astype(complex)
    else:
        if array.dtype.kind not in "biuf":
            raise MeasureError(f"{name}: non-numeric values (dtype {array.dtype})")
        array = array.astype(float)
    finite = np.isfinite(array)
    if minus_infinity_ok:
        finite |= np.isneginf(array)
    bad = np.flatnonzero(~finite)
    if bad.size:
        raise MeasureError(f"{name}: non-finite value {array[bad[0]]} at index {bad[0]}")
    return array


def scalar(name, value):
    if isinstance(value, (str, bytes)) or np.iscomplexobj(value):
        raise MeasureError(f"{name}: expected a real number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: expected a real number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: non-finite value {number}")
    return number


def positive(name, value):
    number = scalar(name, value)
    if number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


def same_length(names, *arrays):
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        sizes = ", ".join(f"{name}={len(array)}" for name, array in zip(names, arrays))
        raise MeasureError(f"vectors differ in length ({sizes})")


def ascending(name, array, strict):
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0 if strict else steps < 0)
    if bad.size:
        order = "strictly increasing" if strict else "non-decreasing"
        index = bad[0] + 1
        raise MeasureError(f"{name}: not {order} at index {index} ({array[index - 1]} then {array[index]})")


def inside(name, value, axis, axis_name):
    # ngspice rounds sweep and stop points, so allow a hair beyond the ends
    slack = 1e-9 * (axis[-1] - axis[0])
    if value < axis[0] - slack or value > axis[-1] + slack:
        raise MeasureError(f"{name}={value} lies outside the {axis_name} data [{axis[0]}, {axis[-1]}]")
    return min(max(value, axis[0]), axis[-1])


def window(start_name, start, stop_name, stop, axis, axis_name):
    start = inside(start_name, scalar(start_name, start), axis, axis_name)
    stop = inside(stop_name, scalar(stop_name, stop), axis, axis_name)
    if stop <= start:
        raise MeasureError(f"empty window: {start_name}={start} is not below {stop_name}={stop}")
    return start, stop
