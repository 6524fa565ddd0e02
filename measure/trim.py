import numpy as np

from ._checks import MeasureError, scalar, vector

BITS = 5
CODES = 2 ** BITS


def code_text(code):
    if not 0 <= int(code) < CODES:
        raise MeasureError(f"code {code} outside 0 .. {CODES - 1}")
    return format(int(code), f"0{BITS}b")


def bit_weights(offsets):
    """Offset step of each kept bit, bit 0 first, and of the half unit, from measured offsets.

    offsets maps (code, half_in) to the offset in volts. The bit steps are the least-squares fit of
    the codes measured with the half unit out, which must hold code 0 and each single bit; the half
    unit's step is the mean difference over the codes measured both ways. A kept bit lowers the
    offset, so a sound DAC gives positive steps."""
    for key in [(0, False)] + [(1 << bit, False) for bit in range(BITS)]:
        if key not in offsets:
            raise MeasureError(f"no offset at code {code_text(key[0])} with the half unit out")
    codes = sorted(code for code, half in offsets if not half)
    rows = [[1.0] + [-float(code >> bit & 1) for bit in range(BITS)] for code in codes]
    values = [scalar(f"offset at {code_text(code)}", offsets[(code, False)]) for code in codes]
    fitted, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    pairs = [code for code, half in offsets if half and (code, False) in offsets]
    if not pairs:
        raise MeasureError("no code with the half unit both in and out")
    half = float(np.mean([offsets[(code, True)] - offsets[(code, False)] for code in pairs]))
    return [float(weight) for weight in fitted[1:]], half


def lsb(curve):
    """Mean step of an offset curve over its codes, positive when the offset falls with the code."""
    curve = vector("curve", curve, minimum=CODES)
    if curve.size != CODES:
        raise MeasureError(f"curve: {curve.size} codes, expected {CODES}")
    step = (curve[0] - curve[-1]) / (CODES - 1)
    if step <= 0:
        raise MeasureError(f"curve: the offset does not fall from code 0 to code {CODES - 1}")
    return float(step)


def steps(curve):
    """Each of the 31 steps in units of the mean step."""
    size = lsb(curve)
    return -np.diff(vector("curve", curve)) / size


def dnl_lsb(curve):
    """Largest |step / LSB - 1| over the steps of an offset curve."""
    return float(np.max(np.abs(steps(curve) - 1)))


def monotonic(curve):
    """1 when every step lowers the offset, else 0."""
    return int(bool(np.all(steps(curve) > 0)))


def search(offsets):
    """Code that the successive-approximation search reaches on a curve of offsets, one for each code.

    From 10000 down to bit 0, each trial bit is kept when the offset at the trial code is positive (outp
    above outn), because a kept bit lowers the offset."""
    offsets = vector("offsets", offsets, minimum=CODES)
    if offsets.size != CODES:
        raise MeasureError(f"offsets: {offsets.size} codes, expected {CODES}")
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        if offsets[trial] > 0:
            code = trial
    return code
