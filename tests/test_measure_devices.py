import math

import numpy as np
import pytest

from measure import MeasureError, devices

FINGERS = [("xlna.xcore.x1", "nsg13_lv_nmos"), ("xlna.xcore.x2", "nsg13_lv_nmos")]


def test_summed_adds_every_finger():
    values = {"@n.xlna.xcore.x1.nsg13_lv_nmos[gm]": 2e-3, "@n.xlna.xcore.x2.nsg13_lv_nmos[gm]": 3e-3}
    assert devices.summed(values, FINGERS, "gm") == pytest.approx(5e-3)


def test_summed_refuses_a_missing_finger():
    with pytest.raises(MeasureError, match="x2"):
        devices.summed({"@n.xlna.xcore.x1.nsg13_lv_nmos[gm]": 2e-3}, FINGERS, "gm")


def test_summed_refuses_no_fingers():
    with pytest.raises(MeasureError):
        devices.summed({}, [], "gm")


def test_taylor_reads_the_coefficients_of_a_polynomial():
    x = np.linspace(-0.1, 0.1, 41)
    y = 1e-3 + 0.02 * x + 0.3 * x ** 2 - 0.5 * x ** 3 + 2.0 * x ** 4
    np.testing.assert_allclose(devices.taylor(x, y), [0.02, 0.3, -0.5], rtol=1e-6)


def test_taylor_of_a_square_law_has_no_cubic_term():
    x = np.linspace(-0.05, 0.05, 21)
    first, second, third = devices.taylor(x, 0.5 * 0.2 * (0.3 + x) ** 2)
    assert first == pytest.approx(0.06)
    assert second == pytest.approx(0.1)
    assert abs(third) < 1e-9


def test_taylor_needs_the_origin_inside_the_sweep():
    x = np.linspace(0.0, 0.1, 21)
    with pytest.raises(MeasureError, match="x = 0"):
        devices.taylor(x, x)


@pytest.mark.parametrize("x, y", [(np.linspace(-1, 1, 5), np.zeros(5)),
                                  (np.linspace(-1, 1, 21), np.full(21, math.nan)),
                                  (np.linspace(1, -1, 21), np.zeros(21))])
def test_taylor_refuses_short_garbled_or_reversed_sweeps(x, y):
    with pytest.raises(MeasureError):
        devices.taylor(x, y)


def test_reciprocal_is_the_mean():
    assert devices.reciprocal(2e-15, 4e-15) == pytest.approx(3e-15)


def test_admittance_parts_of_a_resistor_and_capacitor():
    current = 1e-3 + 1j * 2 * math.pi * 1e8 * 1e-12
    conductance, capacitance = devices.admittance_parts(current, 1e8)
    assert conductance == pytest.approx(1e-3)
    assert capacitance == pytest.approx(1e-12)


@pytest.mark.parametrize("current, frequency", [(1e-3, 0.0), (complex(math.nan, 0), 1e8), ("1e-3", 1e8)])
def test_admittance_parts_refuses_bad_input(current, frequency):
    with pytest.raises((MeasureError, ValueError)):
        devices.admittance_parts(current, frequency)
