import math

import numpy as np
import pytest

from measure import MeasureError, linearity

FREQS = (890e6, 910e6, 870e6, 930e6)


def two_tone(amplitudes, stop=100e-9, step=10e-12):
    t = np.arange(0, stop + step / 2, step)
    v = 0.3 + sum(a * np.sin(2 * math.pi * f * t + 0.3 * k) for k, (a, f) in enumerate(zip(amplitudes, FREQS)))
    return t, v


def test_tone_amplitudes_of_a_two_tone_record():
    t, v = two_tone([0.2, 0.19, 2e-3, 1e-3])
    np.testing.assert_allclose(linearity.tone_amplitudes(t, v, FREQS, 0, 100e-9), [0.2, 0.19, 2e-3, 1e-3], rtol=1e-4)


def test_tone_amplitudes_refuse_a_coarse_step():
    t, v = two_tone([0.2, 0.2, 2e-3, 2e-3], step=100e-12)
    with pytest.raises(MeasureError, match="coarser"):
        linearity.tone_amplitudes(t, v, FREQS, 0, 100e-9)


def test_tone_amplitudes_refuse_a_window_too_short_for_the_spacing():
    t, v = two_tone([0.2, 0.2, 2e-3, 2e-3])
    with pytest.raises(MeasureError, match="cannot tell"):
        linearity.tone_amplitudes(t, v, FREQS, 0, 20e-9)


def test_tone_amplitudes_refuse_a_garbled_record():
    t, v = two_tone([0.2, 0.2, 2e-3, 2e-3])
    v[10] = math.nan
    with pytest.raises(MeasureError):
        linearity.tone_amplitudes(t, v, FREQS, 0, 100e-9)


def test_iip3_from_products_40_db_down():
    # 40 dB between fundamental and product puts the intercept 20 dB above the input
    assert linearity.iip3_dbm(-30, [1.0, 1.0], [0.01, 0.01]) == pytest.approx(-10)


def test_iip3_takes_the_worse_side():
    assert linearity.iip3_dbm(-30, [1.0, 1.0], [0.01, 0.02]) == pytest.approx(-10 - 10 * math.log10(2))


@pytest.mark.parametrize("fundamentals, products", [([1.0], [0.01, 0.01]), ([1.0, 1.0], [0.0, 0.01]),
                                                    ([1.0, math.nan], [0.01, 0.01])])
def test_iip3_refuses_missing_or_garbled_tones(fundamentals, products):
    with pytest.raises(MeasureError):
        linearity.iip3_dbm(-30, fundamentals, products)


def test_tone_dbm_of_a_20_mv_emf():
    assert linearity.tone_dbm(0.02) == pytest.approx(-30)


def test_tone_emf_inverts_tone_dbm():
    assert linearity.tone_emf(-30) == pytest.approx(0.02)
    assert linearity.tone_dbm(linearity.tone_emf(-24)) == pytest.approx(-24)


def cubic_level(emf, a1=10.0, a3=-40 / 3, stop=100e-9, step=10e-12):
    t = np.arange(0, stop + step / 2, step)
    x = emf * (np.sin(2 * math.pi * FREQS[0] * t) + np.sin(2 * math.pi * FREQS[1] * t + 0.7))
    amplitudes = linearity.tone_amplitudes(t, 0.3 + a1 * x + a3 * x ** 3, FREQS, 0, stop)
    return linearity.tone_dbm(emf), amplitudes[:2], amplitudes[2:]


def test_two_levels_of_a_cubic():
    # a1 x + a3 x^3 has its input intercept at an amplitude of sqrt(4 a1 / (3 |a3|)), here 1 V of emf
    found = linearity.two_level_iip3(cubic_level(linearity.tone_emf(-30)), cubic_level(linearity.tone_emf(-24)))
    assert found["iip3_low_dbm"] == pytest.approx(linearity.tone_dbm(1.0), abs=0.05)
    assert found["iip3_high_dbm"] == pytest.approx(linearity.tone_dbm(1.0), abs=0.1)
    assert found["im3_slope"] == pytest.approx(3, abs=1e-3)


def synthetic_levels(slopes, span=6.0):
    low = (-30.0, [1.0, 1.0], [3e-3, 2e-3])
    high = (-30.0 + span, [2.0, 2.0], [product * 10 ** (slope * span / 20) for product, slope in zip(low[2], slopes)])
    return low, high


@pytest.mark.parametrize("slope", [3.0, 1.0, 2.0])
def test_two_levels_give_the_product_slope(slope):
    assert linearity.two_level_iip3(*synthetic_levels([slope, slope]))["im3_slope"] == pytest.approx(slope)


@pytest.mark.parametrize("slopes, worst", [([3.0, 2.0], 2.0), ([2.0, 3.0], 2.0), ([2.9, 3.5], 3.5), ([3.5, 2.9], 3.5)])
def test_two_levels_take_the_side_farthest_from_3(slopes, worst):
    assert linearity.two_level_iip3(*synthetic_levels(slopes))["im3_slope"] == pytest.approx(worst)


@pytest.mark.parametrize("products", [[0.01, 0.02], [0.02, 0.01]])
def test_two_levels_take_the_worse_side_of_each_intercept(products):
    low = (-30.0, [1.0, 1.0], products)
    high = (-24.0, [2.0, 2.0], [8 * product for product in products])
    found = linearity.two_level_iip3(low, high)
    assert found["iip3_low_dbm"] == pytest.approx(-10 - 10 * math.log10(2))
    assert found["iip3_high_dbm"] == pytest.approx(-24 + 10 * math.log10(2 / 0.16))


@pytest.mark.parametrize("low, high", [
    ((-30.0, [1.0, 1.0], [0.01, 0.01]), (-30.0, [1.0, 1.0], [0.01, 0.01])),
    ((-24.0, [2.0, 2.0], [0.08, 0.08]), (-30.0, [1.0, 1.0], [0.01, 0.01])),
    ((-30.0, [1.0, 1.0], [0.01]), (-24.0, [2.0, 2.0], [0.08, 0.08])),
    ((-30.0, [1.0, 1.0], [0.01, 0.01]), (-24.0, [2.0, 2.0], [0.08, math.nan])),
    ((-30.0, [1.0, 1.0], [0.01, 0.01]), (-24.0, [2.0, 2.0])),
    ((-30.0, [1.0, 1.0], [0.01, 0.01]), None),
    (("-30", [1.0, 1.0], [0.01, 0.01]), (-24.0, [2.0, 2.0], [0.08, 0.08])),
])
def test_two_levels_refuse_garbled_levels(low, high):
    with pytest.raises(MeasureError):
        linearity.two_level_iip3(low, high)
