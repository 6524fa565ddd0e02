import math

import numpy as np
import pytest

from measure import MeasureError, timedomain, wrdata

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 2.0, 0.0, 2.0, 0.0])


def uneven_time(stop, small, large, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(small, large, size=int(2 * stop / small) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def clock(time, period, rise=50e-12, high=1.2):
    phase = np.mod(time, period)
    half = period / 2
    return high * np.clip(np.minimum(phase / rise, (half + rise - phase) / rise), 0, 1)


# crossings

def test_crossings_by_edge():
    np.testing.assert_allclose(timedomain.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(timedomain.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall"), [1.75, 3.75])


def test_crossings_of_a_sine_on_an_uneven_grid():
    period = 1 / 9e8
    time = uneven_time(5 * period, period / 300, period / 100)
    values = 0.6 + 0.3 * np.sin(2 * math.pi * time / period)
    np.testing.assert_allclose(timedomain.crossings(time, values, 0.6, "rise"), period * np.arange(1, 5), rtol=1e-4)
    np.testing.assert_allclose(timedomain.crossings(time, values, 0.6, "fall"), period * (np.arange(5) + 0.5), rtol=1e-4)


def test_crossing_at_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert timedomain.crossings(time, values, 1.0, "rise").tolist() == [1.0]
    assert timedomain.crossings(time, values, 1.0, "fall").tolist() == [2.0]


@pytest.mark.parametrize("edge", ["rising", "up", "", None])
def test_crossings_rejects_edge_names(edge):
    with pytest.raises(MeasureError, match="edge must be 'rise' or 'fall'"):
        timedomain.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, edge)


def test_crossings_none_found():
    with pytest.raises(MeasureError, match="no rise crossing of 3.0 V"):
        timedomain.crossings(TRIANGLE_T, TRIANGLE_V, 3.0, "rise")
    with pytest.raises(MeasureError, match="no fall crossing"):
        timedomain.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "fall")


@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "differ in length"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "t: not non-decreasing at index 2"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], "v: non-finite value nan at index 1"),
    ([0.0], [0.0], "1 points, at least 2 needed"),
    ([0.0, 0.0], [0.0, 1.0], "zero time span"),
    ([0.0, 1.0], ["a", "b"], "non-numeric"),
])
def test_traces_are_checked(time, values, message):
    with pytest.raises(MeasureError, match=message):
        timedomain.crossings(time, values, 0.5, "rise")


def test_first_crossing_after():
    assert timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", 0.1) == pytest.approx(0.25)
    assert timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", 0.25) == pytest.approx(2.25)
    assert timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "fall", 0.3) == pytest.approx(1.75)
    assert timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "fall", 2.0) == pytest.approx(3.75)


def test_first_crossing_after_fails():
    with pytest.raises(MeasureError, match="no rise crossing of 0.5 V after 2.5 s"):
        timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "rise", 2.5)
    with pytest.raises(MeasureError, match="t_from=5.0 lies outside"):
        timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "fall", 5.0)
    with pytest.raises(MeasureError, match="edge must be"):
        timedomain.first_crossing_after(TRIANGLE_T, TRIANGLE_V, 0.5, "Rise", 0.0)


def test_crossings_of_the_rc_table(cases):
    data = wrdata.read(cases / "rc_tran.txt")
    time, source = data["time"], data["v(src)"]
    np.testing.assert_allclose(timedomain.crossings(time, source, 0.0, "rise"), [1e-6, 2e-6, 3e-6], rtol=2e-4)
    np.testing.assert_allclose(timedomain.crossings(time, source, 0.0, "fall"), [0.5e-6, 1.5e-6, 2.5e-6], rtol=4e-4)


# clock cycles

def test_cycle_count():
    period = 10e-9
    time = np.linspace(0, 1e-6, 20001)
    clk = clock(time, period)
    edge = 25e-12
    assert timedomain.cycle_count(time, clk, 0.0, 1e-6, 0.6) == 100
    assert timedomain.cycle_count(time, clk, 95e-9, 455e-9, 0.6) == 36
    assert timedomain.cycle_count(time, clk, 100e-9 + edge, 200e-9 + edge, 0.6) == 10
    assert timedomain.cycle_count(time, clk, 100e-9 + edge - 1e-12, 200e-9 + edge - 1e-12, 0.6) == 10
    assert timedomain.cycle_count(time, clk, 100e-9 + edge - 1e-12, 200e-9 + edge + 1e-12, 0.6) == 11
    assert timedomain.cycle_count(time, clk, 100e-9 + edge + 1e-12, 200e-9 + edge - 1e-12, 0.6) == 9


def test_cycle_count_window_is_open_at_the_start():
    time = np.arange(0.0, 21.0)
    clk = np.tile([0.0, 0.6, 1.2, 1.2], 6)[:21]
    assert timedomain.crossings(time, clk, 0.6, "rise").tolist() == [1.0, 5.0, 9.0, 13.0, 17.0]
    assert timedomain.cycle_count(time, clk, 1.0, 9.0, 0.6) == 2
    assert timedomain.cycle_count(time, clk, 0.5, 8.5, 0.6) == 2
    assert timedomain.cycle_count(time, clk, 0.0, 1.0, 0.6) == 1


def test_cycle_count_fails():
    time = np.linspace(0, 1e-6, 20001)
    clk = clock(time, 10e-9)
    with pytest.raises(MeasureError, match="no rising clock edge"):
        timedomain.cycle_count(time, np.zeros_like(time), 0.0, 1e-6, 0.6)
    with pytest.raises(MeasureError, match="no rising clock edge"):
        timedomain.cycle_count(time, clk, 101e-9, 104e-9, 0.6)
    with pytest.raises(MeasureError, match="empty window"):
        timedomain.cycle_count(time, clk, 500e-9, 100e-9, 0.6)
    with pytest.raises(MeasureError, match="t_to=2e-06 lies outside"):
        timedomain.cycle_count(time, clk, 0.0, 2e-6, 0.6)


# comparator offset

def ramp_bench(offset, lag, two_way):
    slope = 20e-3 / 1e-6
    time = np.linspace(0, 2e-6 if two_way else 1e-6, 40001)
    if two_way:
        differential = -10e-3 + slope * np.minimum(time, 2e-6 - time)
    else:
        differential = -10e-3 + slope * time
    up = (offset + 10e-3) / slope + lag
    knots = [0.0, up - 0.5e-9, up + 0.5e-9]
    levels = [0.0, 0.0, 1.2]
    if two_way:
        down = 2e-6 - (offset + 10e-3) / slope + lag
        knots += [down - 0.5e-9, down + 0.5e-9]
        levels += [1.2, 0.0]
    knots.append(time[-1])
    levels.append(levels[-1])
    return time, differential, np.interp(time, knots, levels), slope


@pytest.mark.parametrize("offset", [3.1e-3, -4.7e-3, 0.0])
def test_comparator_offset(offset):
    time, differential, decision, _ = ramp_bench(offset, 0.0, two_way=False)
    assert timedomain.comparator_offset(time, differential, decision, 0.6) == pytest.approx(offset, abs=1e-7)


@pytest.mark.parametrize("offset", [3.1e-3, -4.7e-3])
def test_two_way_offset_cancels_the_lag(offset):
    lag = 20e-9
    time, differential, decision, slope = ramp_bench(offset, lag, two_way=True)
    one_way = timedomain.comparator_offset(time, differential, decision, 0.6)
    assert one_way == pytest.approx(offset + slope * lag, abs=1e-7)
    assert timedomain.comparator_offset_two_way(time, differential, decision, 0.6) == pytest.approx(offset, abs=1e-7)


def test_two_way_ignores_a_fall_before_the_rise():
    lag = 20e-9
    time, differential, decision, _ = ramp_bench(2e-3, lag, two_way=True)
    decision = np.where(time < 5e-9, 1.2 * (1 - time / 5e-9), decision)
    assert timedomain.comparator_offset_two_way(time, differential, decision, 0.6) == pytest.approx(2e-3, abs=1e-7)


def test_comparator_offset_takes_the_first_trip():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    differential = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]) * 1e-3
    early = np.array([0.0, 1.2, 0.0, 0.0, 1.2, 1.2])
    late = np.array([0.0, 0.0, 0.0, 1.2, 0.0, 1.2])
    assert timedomain.comparator_offset(time, differential, early, 0.6) == pytest.approx(-1.5e-3)
    assert timedomain.comparator_offset(time, differential, late, 0.6) == pytest.approx(0.5e-3)


def test_comparator_offset_fails():
    time = np.linspace(0, 1e-6, 101)
    differential = np.linspace(-10e-3, 10e-3, 101)
    with pytest.raises(MeasureError, match="cmp: no rise crossing"):
        timedomain.comparator_offset(time, differential, np.zeros(101), 0.6)
    rising = np.where(time > 0.5e-6, 1.2, 0.0)
    with pytest.raises(MeasureError, match="cmp: no fall crossing of 0.6 V after"):
        timedomain.comparator_offset_two_way(time, differential, rising, 0.6)
    with pytest.raises(MeasureError, match="differ in length"):
        timedomain.comparator_offset(time, differential, rising[:-1], 0.6)


# settling

def test_settle_time_of_an_exponential():
    tau = 50e-9
    start = 100e-9
    time = np.linspace(0, 1e-6, 100001)
    values = 0.8 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    expected = start + tau * math.log(100) - 20e-9
    assert timedomain.settle_time(time, values, 0.8, 0.008, 20e-9) == pytest.approx(expected, rel=1e-4)
    falling = 1.6 - values
    assert timedomain.settle_time(time, falling, 0.8, 0.008, 20e-9) == pytest.approx(expected, rel=1e-4)


def test_settle_time_takes_the_last_exit():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([0.0, 1.2, 0.8, 1.05, 0.99, 1.0, 1.0])
    assert timedomain.settle_time(time, values, 1.0, 0.02, 0.0) == pytest.approx(3 + 0.03 / 0.06)
    values = np.array([0.0, 0.8, 1.2, 0.95, 1.01, 1.0, 1.0])
    assert timedomain.settle_time(time, values, 1.0, 0.02, 0.0) == pytest.approx(3 + 0.03 / 0.06)
    assert timedomain.settle_time(time, values, 1.0, 0.02, 1.5) == pytest.approx(1.5 + 0.03 / 0.06)


def test_settle_time_already_settled():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 1.0])
    assert timedomain.settle_time(time, values, 1.0, 0.01, 1.0) == 0.0
    assert timedomain.settle_time(time, values, 1.0, 0.01, 0.5) == pytest.approx(0.49)


def test_settle_time_fails():
    time = np.linspace(0, 1e-6, 1001)
    values = 0.8 * (1 - np.exp(-time / 400e-9))
    with pytest.raises(MeasureError, match="never settles"):
        timedomain.settle_time(time, values, 0.8, 0.008, 0.0)
    with pytest.raises(MeasureError, match="tolerance: must be positive"):
        timedomain.settle_time(time, values, 0.8, 0.0, 0.0)
    with pytest.raises(MeasureError, match="t_from=-1e-06 lies outside"):
        timedomain.settle_time(time, values, 0.8, 0.1, -1e-6)


# averages

def test_average_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 1.0, 1.0, 4.0])
    area = 0.5 + 0.1 + 0.5 * (1.0 + 4.0) * 2.9
    assert timedomain.average(time, values, 0.0, 4.0) == pytest.approx(area / 4.0, rel=1e-12)
    end = 1.0 + 0.9 * 3.0 / 2.9
    area = 0.5 * (0.5 + 1.0) * 0.5 + 0.1 + 0.5 * (1.0 + end) * 0.9
    assert timedomain.average(time, values, 0.5, 2.0) == pytest.approx(area / 1.5, rel=1e-12)


def test_average_of_supply_current_with_ripple():
    period = 10e-9
    time = uneven_time(1e-6, period / 400, period / 40, seed=3)
    current = 2.5e-3 + 0.4e-3 * np.sin(2 * math.pi * time / period)
    assert timedomain.average(time, current, 0.2e-6, 0.8e-6) == pytest.approx(2.5e-3, rel=1e-4)


def test_average_fails():
    with pytest.raises(MeasureError, match="empty window"):
        timedomain.average(TRIANGLE_T, TRIANGLE_V, 2.0, 2.0)
    with pytest.raises(MeasureError, match="t_stop=5.0 lies outside"):
        timedomain.average(TRIANGLE_T, TRIANGLE_V, 1.0, 5.0)
    with pytest.raises(MeasureError, match="t_start: non-finite"):
        timedomain.average(TRIANGLE_T, TRIANGLE_V, math.nan, 2.0)


# tone amplitude

@pytest.mark.parametrize("periods", [3.0, 7.37, 40.0])
def test_tone_amplitude(periods):
    freq = 9e8
    period = 1 / freq
    start = 20e-9
    time = uneven_time(start + periods * period + 1e-9, period / 200, period / 64)
    values = 0.6 + 0.0123 * np.cos(2 * math.pi * freq * time + 0.7)
    measured = timedomain.tone_amplitude(time, values, freq, start, start + periods * period)
    assert measured == pytest.approx(0.0123, rel=1e-3)


def test_tone_amplitude_with_clustered_steps_and_a_harmonic():
    freq = 9e8
    period = 1 / freq
    fine = np.arange(0, period / 2, period / 500)
    coarse = np.arange(period / 2, period, period / 64)
    time = np.concatenate([cycle * period + np.concatenate((fine, coarse)) for cycle in range(12)])
    phase = 2 * math.pi * freq * time
    values = 0.0123 * np.sin(phase) + 0.005 * np.sin(2 * phase + 0.3)
    measured = timedomain.tone_amplitude(time, values, freq, 2 * period, 10 * period)
    assert measured == pytest.approx(0.0123, rel=1e-3)


def test_tone_amplitude_fails():
    freq = 9e8
    period = 1 / freq
    time = np.linspace(0, 20 * period, 2001)
    values = 0.0123 * np.sin(2 * math.pi * freq * time)
    with pytest.raises(MeasureError, match="window holds 2.9 periods"):
        timedomain.tone_amplitude(time, values, freq, 0.0, 2.9 * period)
    with pytest.raises(MeasureError, match="t_stop=.* lies outside"):
        timedomain.tone_amplitude(time, values, freq, 0.0, 21 * period)
    with pytest.raises(MeasureError, match="freq: must be positive"):
        timedomain.tone_amplitude(time, values, 0.0, 0.0, 10 * period)
    coarse = np.linspace(0, 20 * period, 301)
    with pytest.raises(MeasureError, match="coarser than 1/20 of the"):
        timedomain.tone_amplitude(coarse, np.sin(2 * math.pi * freq * coarse), freq, 0.0, 10 * period)


def test_tone_amplitude_refuses_the_coarse_rc_table(cases):
    data = wrdata.read(cases / "rc_tran.txt")
    with pytest.raises(MeasureError, match="time step 1e-07 s is coarser"):
        timedomain.tone_amplitude(data["time"], data["v(src)"], 1e6, 0.0, 3.2e-6)


# recovery after an event

def decay(time, start, tau, step, level=0.6):
    return level + np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)


def test_recovery_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    trace = decay(time, 2e-7, 3e-8, 0.05)
    expected = 3e-8 * math.log(0.05 / 2e-3)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6) == pytest.approx(expected, rel=1e-3)
    # a twice slower decay takes twice as long
    slower = decay(time, 2e-7, 6e-8, 0.05)
    assert timedomain.recovery_time(time, slower, 0.6, 2e-3, 2e-7, 1e-6) == pytest.approx(2 * expected, rel=1e-3)


def test_recovery_of_a_negative_step():
    time = np.linspace(0, 1e-6, 20001)
    trace = decay(time, 2e-7, 3e-8, -0.05)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6) == pytest.approx(3e-8 * math.log(25), rel=1e-3)


def test_recovery_takes_the_last_exit():
    time = np.linspace(0, 1e-6, 10001)
    trace = np.full_like(time, 0.6)
    trace[(time > 3e-7) & (time < 3.1e-7)] = 0.61
    trace[(time > 5e-7) & (time < 5.2e-7)] = 0.59
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6) == pytest.approx(3.2e-7, abs=2e-10)


def test_recovery_window_ends_before_the_next_event():
    time = np.linspace(0, 1e-6, 10001)
    trace = decay(time, 2e-7, 3e-8, 0.05) + np.where(time > 6e-7, 0.05, 0.0)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 5.5e-7) == pytest.approx(3e-8 * math.log(25), rel=1e-3)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6) == math.inf


def test_recovery_of_a_limit_cycle_is_infinite():
    time = np.linspace(0, 1e-6, 10001)
    trace = 0.6 + 0.1 * np.sin(2 * math.pi * 15e6 * time)
    # it passes through the level just at the end of the window
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6) < 8e-7
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6, hold=5e-8) == math.inf
    assert timedomain.recovery_time(time, np.roll(trace, 5000), 0.6, 2e-3, 2e-7, 1e-6, hold=5e-8) == math.inf


def test_recovery_needs_its_hold():
    time = np.linspace(0, 1e-6, 20001)
    trace = decay(time, 2e-7, 3e-8, 0.05)
    expected = 3e-8 * math.log(25)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6, hold=8e-7 - expected - 1e-9) == pytest.approx(expected, rel=1e-3)
    assert timedomain.recovery_time(time, trace, 0.6, 2e-3, 2e-7, 1e-6, hold=8e-7 - expected + 1e-9) == math.inf


def test_recovery_already_settled():
    time = np.linspace(0, 1e-6, 101)
    assert timedomain.recovery_time(time, np.full(101, 0.601), 0.6, 2e-3, 1e-7, 1e-6) == 0.0


@pytest.mark.parametrize("level, tolerance, t_from, t_to, message", [
    (0.6, 0.0, 1e-7, 1e-6, "tolerance: must be positive"),
    (0.6, 2e-3, 5e-7, 5e-7, "empty window"),
    (0.6, 2e-3, 1e-7, 2e-6, "t_to=2e-06 lies outside"),
    (math.nan, 2e-3, 1e-7, 1e-6, "level: non-finite"),
])
def test_recovery_rejects(level, tolerance, t_from, t_to, message):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match=message):
        timedomain.recovery_time(time, np.full(101, 0.6), level, tolerance, t_from, t_to)


# peak to peak

def test_peak_to_peak_of_a_sine():
    time = np.linspace(0, 1e-6, 100001)
    trace = 0.6 + 0.01 * np.sin(2 * math.pi * 15e6 * time)
    assert timedomain.peak_to_peak(time, trace, 9e-7, 1e-6) == pytest.approx(0.02, rel=1e-4)
    assert timedomain.peak_to_peak(time, trace, 0.0, 1e-8) == pytest.approx(0.01 * math.sin(2 * math.pi * 0.15), rel=1e-3)


def test_peak_to_peak_sees_only_its_window():
    time = np.linspace(0, 1e-6, 1001)
    trace = np.where(time < 5e-7, 0.5, 0.6)
    assert timedomain.peak_to_peak(time, trace, 6e-7, 1e-6) == 0.0
    assert timedomain.peak_to_peak(time, trace, 4e-7, 1e-6) == pytest.approx(0.1)


# event windows

def test_active_windows_of_two_bursts():
    time = np.linspace(0, 1e-6, 200001)
    bursts = [(1e-7, 1.2e-7), (5e-7, 5.2e-7)]
    signal = np.zeros_like(time)
    for start, stop in bursts:
        inside = (time >= start) & (time <= stop)
        signal[inside] = 0.02 * np.sin(2 * math.pi * 9e8 * (time[inside] - start))
    found = timedomain.active_windows(time, signal, 1e-4, 5e-9)
    assert len(found) == 2
    for (start, stop), (expected_start, expected_stop) in zip(found, bursts):
        assert start == pytest.approx(expected_start, abs=2e-11)
        assert stop == pytest.approx(expected_stop, abs=2e-11)


def test_active_windows_of_a_step_and_none():
    time = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 0.06, 0.06, 0.06, 0.0, 0.0])
    assert timedomain.active_windows(time, values, 1e-3, 0.5) == [(1.0, 4.0)]
    assert timedomain.active_windows(time, -values, 1e-3, 0.5) == [(1.0, 4.0)]
    assert timedomain.active_windows(time, np.zeros(7), 1e-3, 0.5) == []
    with pytest.raises(MeasureError, match="threshold: must be positive"):
        timedomain.active_windows(time, values, 0.0, 0.5)
