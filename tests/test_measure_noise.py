import math

import pytest

from measure import MeasureError
from measure import noise

FOUR_K_T0 = 4 * 1.380649e-23 * 290.0


def point(**densities):
    lines = ["frequency = 9.0000000000e+08", "inoise_spectrum = 1.0e-09"]
    total = math.sqrt(sum(value ** 2 for value in densities.values()))
    for name, value in densities.items():
        lines.append(f"onoise_{name} = {value:.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "noise_shares.txt"
    path.write_text(text)
    return path


# reading

def test_print_is_read_with_names_that_hold_spaces(tmp_path):
    path = write(tmp_path, "frequency = 9.0e+08\n"
                           "onoise_n.xlna.xcore.xr5.nr1 = 2.0e-09\n"
                           "onoise_n.xlna.xcore.xr5.nr1_body 1/f noise = 1.0e-11\n"
                           "onoise_n.xlna.xcore.xm1.nsg13_lv_nmos_flicker = 0.0e+00\n"
                           "onoise_n.xlna.xcore.xm1.nsg13_lv_nmos_flicker = 3.0e-11\n")
    values = noise.read_print(path)
    assert values["onoise_n.xlna.xcore.xr5.nr1_body 1/f noise"] == 1e-11
    assert values["onoise_n.xlna.xcore.xm1.nsg13_lv_nmos_flicker"] == 0.0


@pytest.mark.parametrize("text, message", [
    ("", "no values"),
    ("frequency 9e8\n", "not a 'name = value' line"),
    ("onoise_rs = 1.2.3\n", "unreadable value"),
    ("onoise_rs = nan\n", "non-finite value"),
])
def test_garbled_prints_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        noise.read_print(write(tmp_path, text))


def test_missing_print_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        noise.read_print(tmp_path / "noise_shares.txt")


# devices

def test_parts_are_left_out(tmp_path):
    values = noise.read_print(write(tmp_path, point(**{
        "n.x.xm1.nsg13_lv_nmos": 3e-9, "n.x.xm1.nsg13_lv_nmos_idid": 2.9e-9, "r1": 1e-9, "r1_thermal": 1e-9,
        "n.x.xr5.nr1": 2e-9, "n.x.xr5.nr1_body thermal noise": 2e-9})))
    assert noise.device_densities(values) == {"n.x.xm1.nsg13_lv_nmos": 3e-9, "r1": 1e-9, "n.x.xr5.nr1": 2e-9}


# shares

def test_shares_are_noise_factor_parts():
    gain = 4.0
    reference = noise.port_noise_power(gain)
    assert reference == pytest.approx(FOUR_K_T0 * 50 * 16, rel=1e-12)
    # a device with the port's own output noise adds exactly 1 to F, one with half its power 0.5
    port = math.sqrt(reference)
    values = {"frequency": 9e8, "onoise_a": port, "onoise_b": port / math.sqrt(2), "onoise_c": port / 2,
              "onoise_spectrum": port * math.sqrt(1 + 0.5 + 0.25)}
    groups = {"a": "m1", "b": "m2", "c": "m2"}
    assert noise.shares(values, groups.get, reference, 9e8) == pytest.approx({"m1": 1.0, "m2": 0.75}, rel=1e-9)


def test_shares_sum_to_the_noise_factor(tmp_path):
    values = noise.read_print(write(tmp_path, point(**{"n.a.nsg13_lv_nmos": 4e-9, "n.b.nr1": 3e-9})))
    reference = noise.port_noise_power(5.0)
    shares = noise.shares(values, lambda device: device, reference, 9e8)
    assert sum(shares.values()) == pytest.approx(25e-18 / reference, rel=1e-6)
    assert shares["n.a.nsg13_lv_nmos"] / shares["n.b.nr1"] == pytest.approx(16 / 9, rel=1e-6)


def test_shares_fail_on_bad_input():
    reference = noise.port_noise_power(2.0)
    good = {"frequency": 9e8, "onoise_a": 1e-9, "onoise_spectrum": 1e-9}
    with pytest.raises(MeasureError, match="not at 800000000.0 Hz"):
        noise.shares(good, str, reference, 8e8)
    with pytest.raises(MeasureError, match="no onoise_spectrum"):
        noise.shares({"frequency": 9e8, "onoise_a": 1e-9}, str, reference, 9e8)
    with pytest.raises(MeasureError, match="add up to"):
        noise.shares(dict(good, onoise_spectrum=2e-9), str, reference, 9e8)
    with pytest.raises(MeasureError, match="no device noise"):
        noise.shares({"frequency": 9e8, "onoise_spectrum": 1e-9}, str, reference, 9e8)
    with pytest.raises(MeasureError, match="negative density"):
        noise.shares(dict(good, onoise_a=-1e-9), str, reference, 9e8)
    with pytest.raises(MeasureError, match="reference: must be positive"):
        noise.shares(good, str, 0.0, 9e8)
    with pytest.raises(MeasureError, match="unusable gain"):
        noise.port_noise_power(0.0)
