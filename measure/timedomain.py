import math

import numpy as np

from ._checks import MeasureError, ascending, inside, positive, same_length, scalar, vector, window

EDGES = ("rise", "fall")
STEPS_PER_PERIOD = 20


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, interpolated linearly."""
    time, values = _trace(t, v)
    level = scalar("level", level)
    found = _crossings(time, values, level, _edge(edge))
    if not found.size:
        raise MeasureError(f"no {edge} crossing of {level} V in the data")
    return found


def first_crossing_after(t, v, level, edge, t_from):
    """First crossing of level on the given edge strictly after t_from."""
    time, values = _trace(t, v)
    level = scalar("level", level)
    t_from = inside("t_from", scalar("t_from", t_from), time, "time")
    found = _crossings(time, values, level, _edge(edge))
    found = found[found > t_from]
    if not found.size:
        raise MeasureError(f"no {edge} crossing of {level} V after {t_from} s")
    return float(found[0])


def cycle_count(t, clk, t_from, t_to, level):
    """Number of rising clk crossings in (t_from, t_to]."""
    time, clock = _trace(t, clk, "clk")
    level = scalar("level", level)
    t_from, t_to = window("t_from", t_from, "t_to", t_to, time, "time")
    edges = _crossings(time, clock, level, "rise")
    count = int(np.count_nonzero((edges > t_from) & (edges <= t_to)))
    if count == 0:
        raise MeasureError(f"no rising clock edge through {level} V in ({t_from}, {t_to}] s")
    return count


def comparator_offset(t, vdiff, cmp, level):
    """vdiff at the first rising crossing of cmp through level, in volts."""
    time, differential, decision = _comparator(t, vdiff, cmp)
    level = scalar("level", level)
    trip = _first(_crossings(time, decision, level, "rise"), "rise", level)
    return float(np.interp(trip, time, differential))


def comparator_offset_two_way(t, vdiff, cmp, level):
    """Mean of vdiff at the first rising trip and at the first falling trip after it."""
    time, differential, decision = _comparator(t, vdiff, cmp)
    level = scalar("level", level)
    rise = _first(_crossings(time, decision, level, "rise"), "rise", level)
    falls = _crossings(time, decision, level, "fall")
    fall = _first(falls[falls > rise], "fall", level, after=rise)
    return float(0.5 * (np.interp(rise, time, differential) + np.interp(fall, time, differential)))


def settle_time(t, v, final_value, tolerance, t_from):
    """Time from t_from until v enters final_value +- tolerance for good."""
    time, values = _trace(t, v)
    final_value = scalar("final_value", final_value)
    tolerance = positive("tolerance", tolerance)
    t_from = inside("t_from", scalar("t_from", t_from), time, "time")

    later = time > t_from
    span = np.concatenate(([t_from], time[later]))
    trace = np.concatenate(([np.interp(t_from, time, values)], values[later]))
    settled = _last_exit(span, trace, final_value, tolerance)
    if settled == math.inf:
        raise MeasureError(
            f"never settles: {trace[-1]} at the last point {span[-1]} s is more than "
            f"{tolerance} from {final_value}")
    return settled - t_from


def _last_exit(span, trace, level, tolerance):
    """Time at which trace enters level +- tolerance for the last time: span[0] if it never leaves,
    inf if it ends outside."""
    error = trace - level
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not outside.size:
        return float(span[0])
    last = outside[-1]
    if last == len(trace) - 1:
        return math.inf
    bound = level + math.copysign(tolerance, error[last])
    fraction = (bound - trace[last]) / (trace[last + 1] - trace[last])
    return float(span[last] + fraction * (span[last + 1] - span[last]))


def recovery_time(t, v, level, tolerance, t_from, t_to, hold=0.0):
    """Time from t_from until v stays within level +- tolerance up to t_to.

    It is inf where v does not stay inside for at least hold before t_to, since a trace that swings
    through the band just at t_to has not recovered."""
    time, values = _trace(t, v)
    level = scalar("level", level)
    tolerance = positive("tolerance", tolerance)
    hold = scalar("hold", hold)
    t_from, t_to = window("t_from", t_from, "t_to", t_to, time, "time")

    within = (time > t_from) & (time < t_to)
    span = np.concatenate(([t_from], time[within], [t_to]))
    trace = np.concatenate(([np.interp(t_from, time, values)], values[within], [np.interp(t_to, time, values)]))
    recovery = _last_exit(span, trace, level, tolerance) - t_from
    return recovery if t_to - t_from - recovery >= hold else math.inf


def peak_to_peak(t, v, t_start, t_stop):
    """Largest minus smallest value of v over [t_start, t_stop], ends interpolated."""
    time, values = _trace(t, v)
    t_start, t_stop = window("t_start", t_start, "t_stop", t_stop, time, "time")
    within = (time > t_start) & (time < t_stop)
    trace = np.concatenate(([np.interp(t_start, time, values)], values[within], [np.interp(t_stop, time, values)]))
    return float(np.max(trace) - np.min(trace))


def active_windows(t, v, threshold, gap):
    """(start, stop) of the stretches where |v| exceeds threshold, joining those less than gap apart."""
    time, values = _trace(t, v)
    threshold = positive("threshold", threshold)
    gap = positive("gap", gap)
    active = np.flatnonzero(np.abs(values) > threshold)
    if not active.size:
        return []
    windows = []
    first = previous = active[0]
    for index in active[1:]:
        if index > previous + 1 and time[index] - time[previous] >= gap:
            windows.append(_stretch(time, first, previous))
            first = index
        previous = index
    windows.append(_stretch(time, first, previous))
    return windows


def average(t, v, t_start, t_stop):
    """Time-weighted mean of v over [t_start, t_stop] by the trapezoid rule."""
    time, values = _trace(t, v)
    t_start, t_stop = window("t_start", t_start, "t_stop", t_stop, time, "time")
    within = (time > t_start) & (time < t_stop)
    span = np.concatenate(([t_start], time[within], [t_stop]))
    trace = np.concatenate(([np.interp(t_start, time, values)], values[within], [np.interp(t_stop, time, values)]))
    area = np.sum(0.5 * (trace[1:] + trace[:-1]) * np.diff(span))
    return float(area / (t_stop - t_start))


def tone_amplitude(t, v, freq, t_start, t_stop):
    """Amplitude of a tone of known frequency, by a least-squares sine fit over the window."""
    time, values = _trace(t, v)
    freq = positive("freq", freq)
    t_start, t_stop = window("t_start", t_start, "t_stop", t_stop, time, "time")
    periods = (t_stop - t_start) * freq
    if periods < 3:
        raise MeasureError(f"window holds {periods:.3g} periods of {freq} Hz, at least 3 needed")

    # linear resampling reads a sine low by about (pi f dt)^2 / 3, so a step
    # above 1/20 period (0.8 %) is refused rather than measured
    first = max(np.searchsorted(time, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(time, t_stop, side="left"), len(time) - 1)
    step = float(np.max(np.diff(time[first:last + 1])))
    if step * freq * STEPS_PER_PERIOD > 1 + 1e-9:
        raise MeasureError(
            f"time step {step:.3g} s is coarser than 1/{STEPS_PER_PERIOD} of the {freq:.6g} Hz period, "
            f"so set a smaller tran maximum step")

    # the simulator's time step varies, so fit on a uniform resampled grid
    count = max(2 * (last - first), math.ceil(64 * periods)) + 1
    grid = np.linspace(t_start, t_stop, count)
    resampled = np.interp(grid, time, values)
    phase = 2 * math.pi * freq * (grid - t_start)
    design = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    (cosine, sine, _), *_ = np.linalg.lstsq(design, resampled, rcond=None)
    return float(math.hypot(cosine, sine))


def _stretch(time, first, last):
    # the quiet samples on either side bound the stretch
    start = time[max(first - 1, 0)]
    stop = time[min(last + 1, len(time) - 1)]
    return float(start), float(stop)


def _trace(t, v, name="v"):
    time = vector("t", t)
    values = vector(name, v)
    same_length(("t", name), time, values)
    ascending("t", time, strict=False)
    if time[-1] == time[0]:
        raise MeasureError("t: zero time span")
    return time, values


def _comparator(t, vdiff, cmp):
    time, differential = _trace(t, vdiff, "vdiff")
    decision = vector("cmp", cmp)
    same_length(("t", "cmp"), time, decision)
    return time, differential, decision


def _edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return edge


def _crossings(time, values, level, edge):
    high = values >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def _first(found, edge, level, after=None):
    if not found.size:
        where = "" if after is None else f" after {after} s"
        raise MeasureError(f"cmp: no {edge} crossing of {level} V{where}")
    return float(found[0])
