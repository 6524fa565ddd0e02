import math

import numpy as np

from ._checks import MeasureError, ascending, positive, same_length, scalar, vector, window

STEPS_PER_PERIOD = 20


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Amplitudes of tones of known frequencies, by one least-squares fit with a constant over the window."""
    t = vector("t", t)
    v = vector("v", v)
    same_length(("t", "v"), t, v)
    ascending("t", t, strict=True)
    t_start, t_stop = window("t_start", t_start, "t_stop", t_stop, t, "time")
    freqs = [positive("freq", freq) for freq in freqs]
    if not freqs:
        raise MeasureError("no frequencies to fit")
    if len(set(freqs)) != len(freqs):
        raise MeasureError(f"repeated frequency in {freqs}")
    span = t_stop - t_start
    if min(np.diff(sorted(freqs)), default=1 / span) < 1 / span:
        raise MeasureError(f"the window of {span:g} s cannot tell tones closer than {1 / span:g} Hz apart")
    inside = (t >= t_start) & (t <= t_stop)
    time, values = t[inside], v[inside]
    if time.size < 4 * len(freqs) + 4:
        raise MeasureError(f"{time.size} samples in the window, too few for {len(freqs)} tones")
    step = float(np.max(np.diff(time)))
    if step * max(freqs) * STEPS_PER_PERIOD > 1 + 1e-9:
        raise MeasureError(f"time step {step:.3g} s is coarser than 1/{STEPS_PER_PERIOD} of the highest tone's period")

    # the simulator's step varies, so each sample is weighed by the time that it stands for
    weight = np.sqrt(np.gradient(time))
    columns = [np.ones_like(time)]
    for freq in freqs:
        columns += [np.cos(2 * math.pi * freq * time), np.sin(2 * math.pi * freq * time)]
    design = np.column_stack(columns) * weight[:, None]
    fitted, *_ = np.linalg.lstsq(design, values * weight, rcond=None)
    return [float(math.hypot(fitted[1 + 2 * index], fitted[2 + 2 * index])) for index in range(len(freqs))]


def iip3_dbm(pin_dbm, fundamentals, products):
    """Input third-order intercept from a two-tone test, the lower of its two sides.

    pin_dbm is the available power of each tone; fundamentals and products are the output amplitudes
    at f1, f2 and at 2 f1 - f2, 2 f2 - f1."""
    pin_dbm = scalar("pin_dbm", pin_dbm)
    if len(fundamentals) != 2 or len(products) != 2:
        raise MeasureError("expected two fundamentals and two third-order products")
    fundamentals = [positive("fundamental", value) for value in fundamentals]
    products = [positive("third-order product", value) for value in products]
    mean = math.sqrt(fundamentals[0] * fundamentals[1])
    sides = [pin_dbm + 10 * math.log10(mean / product) for product in products]
    return min(sides)


def tone_dbm(emf_peak, rs=50.0):
    """Available power of a sine source of peak EMF emf_peak behind rs, in dBm."""
    emf = positive("emf_peak", emf_peak)
    return 10 * math.log10(emf ** 2 / (8 * positive("rs", rs)) / 1e-3)


def tone_emf(pin_dbm, rs=50.0):
    """Peak EMF of a sine source behind rs whose available power is pin_dbm."""
    power = 1e-3 * 10 ** (scalar("pin_dbm", pin_dbm) / 10)
    return math.sqrt(8 * positive("rs", rs) * power)


def two_level_iip3(low, high):
    """IIP3 at each of two input levels, and the slope of the third-order products between them.

    low and high are (pin_dbm, fundamentals, products) as iip3_dbm takes them, with low at the lower
    available power. The slope is the change of a product in dB per dB of input, taken on each side
    (2 f1 - f2 and 2 f2 - f1), and the side farther from the cubic slope of 3 is returned, so that a
    side swamped by a numerical floor (slope near 0) or by fifth-order terms shows."""
    levels = []
    for name, level in (("low", low), ("high", high)):
        try:
            pin_dbm, fundamentals, products = level
        except (TypeError, ValueError):
            raise MeasureError(f"the {name} level is not (pin_dbm, fundamentals, products): {level!r}") from None
        levels.append((scalar(f"{name} pin_dbm", pin_dbm), iip3_dbm(pin_dbm, fundamentals, products), products))
    (pin_low, iip3_low, products_low), (pin_high, iip3_high, products_high) = levels
    if pin_high <= pin_low:
        raise MeasureError(f"the high level {pin_high} dBm is not above the low level {pin_low} dBm")
    slopes = [20 * math.log10(upper / lower) / (pin_high - pin_low) for lower, upper in zip(products_low, products_high)]
    return {"iip3_low_dbm": iip3_low, "iip3_high_dbm": iip3_high, "im3_slope": max(slopes, key=lambda slope: abs(slope - 3))}
