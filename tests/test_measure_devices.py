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


def grid(span_x=0.1, span_y=0.15, count=21):
    x, y = np.meshgrid(np.linspace(-span_x, span_x, count), np.linspace(-span_y, span_y, count))
    return x.ravel(), y.ravel()


def test_taylor2_reads_every_term_of_a_cubic():
    x, y = grid()
    terms = {(1, 0): 2e-3, (0, 1): 5e-4, (2, 0): 3e-3, (1, 1): -7e-3, (0, 2): 4e-4,
             (3, 0): -1e-2, (2, 1): 6e-3, (1, 2): -2e-3, (0, 3): 8e-3}
    z = 1e-3 + sum(value * x ** i * y ** j for (i, j), value in terms.items())
    found = devices.taylor2(x, y, z)
    assert found.keys() == terms.keys()
    for power, value in terms.items():
        assert found[power] == pytest.approx(value, rel=1e-6)


def test_taylor2_keeps_the_axes_apart():
    # a triode law in (vgs, vds): beta (u vds - vds^2 / 2) with u = vov + x, so only x y and y^2 bend it
    x, y = grid()
    beta, vov, vds = 0.02, 0.4, 0.3
    z = beta * ((vov + x) * (vds + y) - (vds + y) ** 2 / 2)
    found = devices.taylor2(x, y, z)
    assert found[(1, 1)] == pytest.approx(beta)
    assert found[(0, 2)] == pytest.approx(-beta / 2)
    assert found[(1, 0)] == pytest.approx(beta * vds)
    assert abs(found[(2, 0)]) < 1e-9 and abs(found[(3, 0)]) < 1e-9


def test_taylor2_needs_the_origin_and_enough_levels():
    x, y = grid()
    with pytest.raises(MeasureError):
        devices.taylor2(x + 0.2, y, x)
    with pytest.raises(MeasureError):
        devices.taylor2(np.sign(x) * 0.1, y, x)
    with pytest.raises(MeasureError):
        devices.taylor2(x, y, x[:-1])
