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
