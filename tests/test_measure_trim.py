import numpy as np
import pytest

from measure import MeasureError, trim

UNITS = [1, 2, 4, 8, 16]


def curve(units, step=2.4e-3, base=38e-3):
    return np.array([base - step * sum(units[bit] for bit in range(5) if code >> bit & 1) for code in range(32)])


def offsets(units, half=1.2e-3, codes=range(32)):
    values = curve(units)
    found = {(code, False): values[code] for code in codes}
    found.update({(code, True): values[code] + half for code in codes})
    return found


def test_bit_weights_of_a_binary_dac():
    weights, half = trim.bit_weights(offsets(UNITS))
    np.testing.assert_allclose(weights, [2.4e-3 * units for units in UNITS], rtol=1e-9)
    assert half == pytest.approx(1.2e-3)


def test_bit_weights_from_the_fewest_codes():
    weights, half = trim.bit_weights(offsets(UNITS, codes=[0, 1, 2, 4, 8, 16, 31]))
    np.testing.assert_allclose(weights, [2.4e-3 * units for units in UNITS], rtol=1e-9)


def test_bit_weights_need_every_single_bit():
    with pytest.raises(MeasureError, match="01000"):
        trim.bit_weights(offsets(UNITS, codes=[0, 1, 2, 4, 16, 31]))


def test_bit_weights_need_the_half_unit_both_ways():
    found = {key: value for key, value in offsets(UNITS).items() if not key[1]}
    with pytest.raises(MeasureError, match="half unit"):
        trim.bit_weights(found)


def test_an_ideal_curve_has_no_dnl():
    values = curve(UNITS)
    assert trim.lsb(values) == pytest.approx(2.4e-3)
    assert trim.dnl_lsb(values) == pytest.approx(0, abs=1e-9)
    assert trim.monotonic(values) == 1


def test_a_bit_short_of_one_unit_gives_a_flat_step():
    values = curve([1, 2, 4, 7, 16])
    # 30 units over 31 steps: the step into 01000 adds 7 units as it drops 7, and the step into 10000
    # adds 16 as it drops 14
    assert trim.lsb(values) == pytest.approx(2.4e-3 * 30 / 31)
    np.testing.assert_allclose(trim.steps(values)[[7, 15]], [0, 2 * 31 / 30])
    assert trim.dnl_lsb(values) == pytest.approx(2 * 31 / 30 - 1)
    assert trim.monotonic(values) == 0


def test_a_curve_that_rises_is_refused():
    with pytest.raises(MeasureError, match="does not fall"):
        trim.lsb(-curve(UNITS))


@pytest.mark.parametrize("values", [np.zeros(31), np.full(32, np.nan)])
def test_a_short_or_garbled_curve_is_refused(values):
    with pytest.raises(MeasureError):
        trim.dnl_lsb(values)


@pytest.mark.parametrize("crossing", [0, 5, 16, 24, 31])
def test_search_lands_where_the_offset_changes_sign(crossing):
    # offset positive up to the crossing code and negative after it
    values = 2.4e-3 * (crossing + 0.5 - np.arange(32))
    assert trim.search(values) == crossing


def test_search_follows_the_sign_of_the_offset():
    # an offset that never changes sign drives the search to one end
    assert trim.search(curve(UNITS) - 0.1) == 0
    assert trim.search(curve(UNITS) + 0.1) == 31


def test_search_of_a_short_curve_is_refused():
    with pytest.raises(MeasureError):
        trim.search(np.zeros(16))
