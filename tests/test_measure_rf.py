import math

import numpy as np
import pytest

from measure import MeasureError, rf, wrdata

KT0 = 1.380649e-23 * 290.0


def one_pole(freq, pole, gain=1.0):
    return gain / (1 + 1j * freq / pole)


def log_between(f_low, f_high, fraction):
    return math.exp(math.log(f_low) + fraction * (math.log(f_high) - math.log(f_low)))


# s11

def test_s11_of_known_loads():
    emf = np.array([1.0, 1.0, 2.0, 1.0, 0.5j])
    pin = np.array([0.6, 0.3, 1.2, 0.5 + 0.25j, 0.5j / 3])
    expected = 20 * np.log10([0.2, 0.4, 0.2, 0.5, 1 / 3])
    np.testing.assert_allclose(rf.s11_db(pin, emf), expected, rtol=1e-12)


def test_s11_of_open_and_matched_port():
    assert rf.s11_db(1.0, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert rf.s11_db(0.5, 1.0) == -math.inf


@pytest.mark.parametrize("pin, emf, message", [
    ([0.5, 0.5], [1.0, 0.0], "zero source EMF"),
    ([0.5, math.nan], [1.0, 1.0], "v_in: non-finite"),
    ([0.5, 0.5], [1.0, math.inf], "v_emf: non-finite"),
    ([0.5, 0.5], [1.0, 1.0, 1.0], "differ in shape"),
    ([], [], "no values"),
    (["0.5"], [1.0], "non-numeric"),
])
def test_s11_rejects(pin, emf, message):
    with pytest.raises(MeasureError, match=message):
        rf.s11_db(pin, emf)


# worst value in a band

def test_worst_picks_the_largest_in_either_order():
    freq = np.array([3e8, 4e8, 5e8, 7e8, 9e8, 1e9])
    assert rf.worst_db(freq, [0.0, -12.0, -8.0, -10.0, -11.0, 0.0], 4e8, 9e8) == -8.0
    assert rf.worst_db(freq, [0.0, -11.0, -10.0, -8.0, -12.0, 0.0], 4e8, 9e8) == -8.0


def test_worst_of_a_perfect_match():
    freq = np.array([4e8, 5e8, 9e8])
    s11 = rf.s11_db([0.5, 0.6, 0.45], [1.0, 1.0, 1.0])
    assert rf.worst_db(freq, s11, 4e8, 5e8) == pytest.approx(-13.9794, abs=1e-4)
    assert rf.worst_db(freq, s11, 4e8, 4e8) == -math.inf
    with pytest.raises(MeasureError, match="non-finite value inf"):
        rf.worst_db(freq, [-9.0, math.inf, -11.0], 4e8, 9e8)


def test_worst_band_edges_are_inclusive():
    freq = np.array([3e8, 4e8, 5e8, 9e8, 1e9])
    assert rf.worst_db(freq, [-1.0, -9.0, -20.0, -20.0, -2.0], 4e8, 9e8) == -9.0
    assert rf.worst_db(freq, [-1.0, -20.0, -20.0, -9.0, -2.0], 4e8, 9e8) == -9.0
    assert rf.worst_db(freq, [-1.0, -20.0, -9.0, -20.0, -2.0], 4.5e8, 6e8) == -9.0


@pytest.mark.parametrize("fmin, fmax, message", [
    (6e8, 8e8, "no sweep point in the band"),
    (9e8, 4e8, "empty band"),
    (3e8, 9e8, "fmin=300000000.0 lies outside"),
    (4e8, 2e9, "fmax=2000000000.0 lies outside"),
    (math.nan, 9e8, "fmin: non-finite"),
])
def test_worst_rejects_bad_bands(fmin, fmax, message):
    freq = np.array([4e8, 5e8, 9e8])
    with pytest.raises(MeasureError, match=message):
        rf.worst_db(freq, [-9.0, -10.0, -11.0], fmin, fmax)


def test_worst_rejects_bad_vectors():
    with pytest.raises(MeasureError, match="differ in length"):
        rf.worst_db([4e8, 5e8, 9e8], [-9.0, -10.0], 4e8, 9e8)
    with pytest.raises(MeasureError, match="values_db: non-finite value nan at index 1"):
        rf.worst_db([4e8, 5e8, 9e8], [-9.0, math.nan, -11.0], 4e8, 9e8)
    with pytest.raises(MeasureError, match="freq: not strictly increasing at index 2"):
        rf.worst_db([4e8, 5e8, 5e8], [-9.0, -10.0, -11.0], 4e8, 5e8)


# interpolation

def test_at_frequency_is_linear_in_log_f():
    freq = np.array([1e8, 1e9, 1e10])
    assert rf.at_frequency(freq, [0.0, 1.0, 3.0], math.sqrt(1e17)) == pytest.approx(0.5, rel=1e-12)
    assert rf.at_frequency(freq, [0.0, 1.0, 3.0], math.sqrt(1e19)) == pytest.approx(2.0, rel=1e-12)
    assert rf.at_frequency(freq, [0.0, 1.0, 3.0], 1e10) == 3.0


def test_at_frequency_keeps_complex_values():
    freq = np.array([1e8, 1e9])
    value = rf.at_frequency(freq, [1 + 2j, 3 - 2j], math.sqrt(1e17))
    assert value == pytest.approx(2 + 0j, abs=1e-12)
    assert isinstance(value, complex)


def test_at_frequency_outside_the_sweep():
    with pytest.raises(MeasureError, match="f0=2000000000.0 lies outside"):
        rf.at_frequency([1e8, 1e9], [0.0, 1.0], 2e9)
    with pytest.raises(MeasureError, match="f0: must be positive"):
        rf.at_frequency([1e8, 1e9], [0.0, 1.0], 0.0)
    with pytest.raises(MeasureError, match="at least 2 needed"):
        rf.at_frequency([1e8], [0.0], 1e8)


def test_gain_is_twenty_log():
    freq = np.logspace(8, 10, 41)
    assert rf.gain_db(freq, np.full(41, -10.0 + 0j), 9e8) == pytest.approx(20.0, abs=1e-12)
    assert rf.gain_db(freq, one_pole(freq, 1e9, 10.0), 1e9) == pytest.approx(20 - 3.0103, abs=2e-3)


def test_gain_rejects_a_zero():
    with pytest.raises(MeasureError, match="h: zero at index 1"):
        rf.gain_db([1e8, 1e9], [1.0, 0.0], 5e8)


# bandwidth

def test_bandwidth_of_one_pole():
    freq = np.logspace(7, 11, 81)
    for pole in (1.5e9, 2.345e9, 7e8):
        assert rf.bandwidth_hz(freq, one_pole(freq, pole, 6.3), 1e7, 9e8) == pytest.approx(pole, rel=0.01)


def test_bandwidth_is_half_power_not_half_voltage():
    freq = np.logspace(7, 11, 401)
    measured = rf.bandwidth_hz(freq, one_pole(freq, 1.5e9), 1e7, 9e8)
    assert measured == pytest.approx(1.5e9, rel=1e-3)
    assert abs(measured - 1.5e9 * math.sqrt(3)) > 0.5e9


def test_bandwidth_counts_from_a_peak():
    freq = np.logspace(7, 11, 401)
    pole = 1.2e9
    quality = 2.0
    ratio = freq / pole
    h = 1 / (1 - ratio**2 + 1j * ratio / quality)
    peak = np.max(np.abs(h))
    magnitude = np.abs(h)
    above = np.flatnonzero((freq > pole) & (magnitude <= peak / math.sqrt(2)))[0]
    measured = rf.bandwidth_hz(freq, h, 1e7, 1e11)
    assert freq[above - 1] < measured <= freq[above]
    assert rf.bandwidth_hz(freq, h, 1e9, 1.3e9) == pytest.approx(measured, rel=1e-12)


def test_bandwidth_refers_to_the_peak_within_the_band():
    freq = np.logspace(7, 11, 401)
    h = one_pole(freq, 1.5e9)
    reference = np.abs(h[freq >= 4e8][0])
    expected = 1.5e9 * math.sqrt(2 / reference**2 - 1)
    assert rf.bandwidth_hz(freq, h, 4e8, 9e8) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_interpolates_in_log_f():
    freq = np.array([1e8, 2e8, 4e8, 8e8, 1.6e9, 3.2e9])
    limit = 2 / math.sqrt(2)
    first = rf.bandwidth_hz(freq, [1.0, 2.0, 1.9, 1.0, 0.5, 0.2], 1e8, 8e8)
    second = rf.bandwidth_hz(freq, [1.0, 1.9, 2.0, 1.0, 0.5, 0.2], 1e8, 8e8)
    db = lambda x: 20 * math.log10(x)
    fraction = (db(1.9) - db(limit)) / (db(1.9) - db(1.0))
    assert first == pytest.approx(log_between(4e8, 8e8, fraction), rel=1e-12)
    fraction = (db(2.0) - db(limit)) / (db(2.0) - db(1.0))
    assert second == pytest.approx(log_between(4e8, 8e8, fraction), rel=1e-12)


def test_bandwidth_takes_the_first_fall():
    freq = np.array([1e8, 2e8, 4e8, 8e8, 1.6e9, 3.2e9])
    assert rf.bandwidth_hz(freq, [2.0, 1.5, 1.0, 1.8, 0.5, 0.2], 1e8, 2e8) < 4e8


def test_bandwidth_must_fall_within_the_data():
    freq = np.logspace(7, 9, 21)
    with pytest.raises(MeasureError, match="never falls 3.0103 dB below its peak"):
        rf.bandwidth_hz(freq, one_pole(freq, 1.5e9), 4e8, 9e8)
    with pytest.raises(MeasureError, match="never falls"):
        rf.bandwidth_hz([1e8, 1e9], [1.0, 2.0], 1e8, 1e9)


def test_bandwidth_of_the_rc_table(cases):
    data = wrdata.read(cases / "rc_ac.txt")
    pole = 1 / (2 * math.pi * 50 * 20e-9)
    h = data["v(out)"] / data["v(src)"]
    assert rf.bandwidth_hz(data["frequency"], h, 1e4, 1e5) == pytest.approx(pole, rel=0.01)


# flatness in a band

def test_flatness_of_one_pole():
    freq = np.linspace(4e8, 9e8, 51)
    expected = 10 * math.log10((1 + (9e8 / 1.5e9) ** 2) / (1 + (4e8 / 1.5e9) ** 2))
    assert rf.flatness_db(freq, one_pole(freq, 1.5e9, 6.0), 4e8, 9e8) == pytest.approx(expected, rel=1e-9)


def test_flatness_counts_a_peak_inside_the_band():
    freq = np.array([3e8, 4e8, 6e8, 8e8, 9e8, 1e9])
    h = [10.0, 1.0, 2.0, 1.5, 1.0, 0.01]
    assert rf.flatness_db(freq, h, 4e8, 9e8) == pytest.approx(20 * math.log10(2.0), abs=1e-12)
    assert rf.flatness_db(freq, [1.0, 1.0, 1.0, 1.0, 1.0, 1.0], 4e8, 9e8) == 0.0


@pytest.mark.parametrize("h, fmin, fmax, message", [
    ([1.0, 0.0, 1.0], 4e8, 9e8, "zero at index 1"),
    ([1.0, 1.0], 4e8, 9e8, "differ"),
    ([1.0, 1.0, 1.0], 9e8, 4e8, "empty band"),
    ([1.0, 1.0, 1.0], 4e8, 1e9, "fmax"),
])
def test_flatness_rejects(h, fmin, fmax, message):
    with pytest.raises(MeasureError, match=message):
        rf.flatness_db([4e8, 6e8, 9e8], h, fmin, fmax)


# noise figure

def test_noise_figure_of_a_known_density():
    freq = np.logspace(8, 10, 21)
    h = one_pole(freq, 1.5e9, 5.0)
    factor = 2.0 + freq / 1e10
    psd = factor * 4 * KT0 * 50 * np.abs(h) ** 2
    assert rf.noise_figure_db(freq, psd, h, 1e9) == pytest.approx(10 * math.log10(2.1), abs=1e-9)
    assert rf.noise_figure_db_from_density(freq, np.sqrt(psd), h, 1e9) == pytest.approx(10 * math.log10(2.1), abs=1e-9)


def test_noise_figure_between_points():
    freq = np.logspace(8, 10, 5)
    h = one_pole(freq, 1.5e9, 5.0)
    psd = 1.6 * 4 * KT0 * 50 * np.abs(h) ** 2
    assert rf.noise_figure_db(freq, psd, h, 9e8) == pytest.approx(10 * math.log10(1.6), abs=1e-9)


def test_noise_figure_source_resistance_and_temperature():
    freq = np.array([8e8, 1e9])
    psd = np.full(2, 2 * 4 * KT0 * 50 * 9.0)
    assert rf.noise_figure_db(freq, psd, [3.0, 3.0], 9e8) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(freq, psd, [3.0, 3.0], 9e8, rs=25.0) == pytest.approx(6.0206, abs=1e-4)
    assert rf.noise_figure_db(freq, psd, [3.0, 3.0], 9e8, t0=145.0) == pytest.approx(6.0206, abs=1e-4)


def test_noise_figure_catches_the_density_square():
    freq = np.array([8e8, 1e9])
    psd = np.full(2, 2 * 4 * KT0 * 50 * 9.0)
    density = np.sqrt(psd)
    assert rf.noise_figure_db(freq, density, [3.0, 3.0], 9e8) > 50
    with pytest.raises(MeasureError, match="below 0 dB"):
        rf.noise_figure_db_from_density(freq, psd, [3.0, 3.0], 9e8)


def test_noise_figure_of_the_rc_tables(cases):
    ac = wrdata.read(cases / "rc_ac.txt")
    noise = wrdata.read(cases / "rc_noise.txt")
    np.testing.assert_array_equal(ac["frequency"], noise["frequency"])
    h = ac["v(out)"] / ac["v(src)"]

    # only the 50 ohm source resistor is noisy, at the simulator's 27 C
    expected = 10 * math.log10(300.15 / 290)
    for f0 in (1e4, 1.5e5, 2e6):
        measured = rf.noise_figure_db_from_density(noise["frequency"], noise["onoise_spectrum"], h, f0)
        assert measured == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("psd, h, f0, keywords, message", [
    ([1e-17, -1e-17], [1.0, 1.0], 9e8, {}, "onoise_psd: negative"),
    ([1e-17, 0.0], [1.0, 1.0], 9e8, {}, "onoise_psd: zero at index 1"),
    ([1e-17, 1e-17], [1.0, 0.0], 9e8, {}, "h_emf: zero at index 1"),
    ([1e-17, math.nan], [1.0, 1.0], 9e8, {}, "onoise_psd: non-finite"),
    ([1e-17, 1e-17], [1.0, 1.0], 2e9, {}, "f0=2000000000.0 lies outside"),
    ([1e-17, 1e-17], [1.0, 1.0], 9e8, {"rs": 0.0}, "rs: must be positive"),
    ([1e-17, 1e-17], [1.0, 1.0], 9e8, {"t0": -1.0}, "t0: must be positive"),
    ([1e-17, 1e-17], [1.0], 9e8, {}, "differ in length"),
    ([1e-17 + 0j, 1e-17], [1.0, 1.0], 9e8, {}, "onoise_psd: complex"),
])
def test_noise_figure_rejects(psd, h, f0, keywords, message):
    with pytest.raises(MeasureError, match=message):
        rf.noise_figure_db([8e8, 1e9], psd, h, f0, **keywords)


def test_density_rejects_negative_values():
    with pytest.raises(MeasureError, match="onoise_density: negative"):
        rf.noise_figure_db_from_density([8e8, 1e9], [1e-9, -1e-9], [1.0, 1.0], 9e8)


# noise figure with a noiseless port resistor

def test_quiet_port_noise_figure():
    freq = np.array([8e8, 9e8, 1e9])
    h = np.array([5.0, 4.0 - 3.0j, 5.0])
    port = 4 * KT0 * 50 * 25
    # device noise equal to the port's own gives F = 2, three times it F = 4
    assert rf.noise_figure_db_quiet_port(freq, np.sqrt(np.full(3, port)), h, 9e8) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert rf.noise_figure_db_quiet_port(freq, np.sqrt(np.full(3, 3 * port)), h, 9e8) == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert rf.noise_figure_db_quiet_port(freq, np.zeros(3), h, 9e8) == 0.0


def test_quiet_port_noise_figure_at_another_temperature():
    freq = np.array([8e8, 1e9])
    density = np.sqrt(np.full(2, 4 * KT0 * 50))
    assert rf.noise_figure_db_quiet_port(freq, density, [1.0, 1.0], 9e8, t0=580.0) == pytest.approx(10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("density, h, message", [
    ([1e-9, -1e-9], [1.0, 1.0], "onoise_density: negative"),
    ([1e-9, 1e-9], [1.0, 0.0], "h_emf: zero at index 1"),
    ([1e-9, math.inf], [1.0, 1.0], "onoise_density: non-finite"),
    ([1e-9, 1e-9, 1e-9], [1.0, 1.0], "differ in length"),
])
def test_quiet_port_noise_figure_rejects(density, h, message):
    with pytest.raises(MeasureError, match=message):
        rf.noise_figure_db_quiet_port([8e8, 1e9], density, h, 9e8)


# balance of the outputs

def test_imbalance_sign_and_size():
    freq = np.array([8e8, 9e8, 1e9])
    plus = np.full(3, 2.0 + 0j)
    minus = np.full(3, -1.0 + 0j)
    assert rf.imbalance_db(freq, plus, minus, 9e8) == pytest.approx(6.0206, abs=1e-4)
    assert rf.imbalance_db(freq, minus, plus, 9e8) == pytest.approx(-6.0206, abs=1e-4)
    assert rf.imbalance_db(freq, plus * 1j, minus, 9e8) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("degrees", [7.5, -7.5, 0.0, 170.0])
def test_phase_error_is_signed_against_antiphase(degrees):
    freq = np.array([8e8, 9e8, 1e9])
    minus = np.full(3, -(0.3 - 0.4j))
    plus = -minus * np.exp(1j * math.radians(degrees)) * 1.7
    assert rf.phase_error_deg(freq, plus, minus, 9e8) == pytest.approx(degrees, abs=1e-9)


def test_phase_error_of_outputs_in_phase_is_half_a_turn():
    freq = np.array([8e8, 1e9])
    assert rf.phase_error_deg(freq, [1.0 + 0j, 1.0], [1.0 + 0j, 1.0], 9e8) == 180.0


def test_phase_of_a_delay_between_the_outputs():
    freq = np.logspace(8, 10, 201)
    delay = 20e-12
    minus = -np.exp(-2j * math.pi * freq * 50e-12)
    plus = np.exp(-2j * math.pi * freq * (50e-12 + delay))
    assert rf.phase_error_deg(freq, plus, minus, 9e8) == pytest.approx(-360 * 9e8 * delay, abs=0.05)


def test_balance_rejects():
    freq = [8e8, 1e9]
    with pytest.raises(MeasureError, match="v_minus: zero"):
        rf.imbalance_db(freq, [1.0, 1.0], [0.0, 0.0], 9e8)
    with pytest.raises(MeasureError, match="v_plus: zero"):
        rf.phase_error_deg(freq, [0j, 0j], [1.0, 1.0], 9e8)
    with pytest.raises(MeasureError, match="lies outside"):
        rf.imbalance_db(freq, [1.0, 1.0], [1.0, 1.0], 2e9)
    with pytest.raises(MeasureError, match="v_plus: non-finite"):
        rf.imbalance_db(freq, [1.0, math.nan], [1.0, 1.0], 9e8)
