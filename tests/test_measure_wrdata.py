import math

import numpy as np
import pytest

from measure import MeasureError, wrdata

POLE_HZ = 1 / (2 * math.pi * 50 * 20e-9)


def write(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# tables from ngspice 45

def test_ac_vectors_are_complex(cases):
    data = wrdata.read(cases / "rc_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(src)"]
    freq, out, src = wrdata.require(data, ["frequency", "v(out)", "v(src)"])
    assert freq.dtype == float and out.dtype == complex and src.dtype == complex
    assert len(freq) == 16 and freq[0] == 1e4 and freq[-1] == 1e7
    np.testing.assert_allclose(out, 1 / (1 + 1j * freq / POLE_HZ), rtol=1e-7)
    np.testing.assert_array_equal(src, np.ones(16, dtype=complex))


def test_transient_vectors_are_real(cases):
    data = wrdata.read(cases / "rc_tran.txt")
    assert list(data) == ["time", "v(src)", "v(out)"]
    assert all(vector.dtype == float for vector in data.values())
    time = data["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(3.2e-6)
    np.testing.assert_allclose(data["v(src)"], 0.0123 * np.sin(2 * math.pi * 1e6 * time), atol=2e-10)


def test_noise_spectrum_is_a_density(cases):
    data = wrdata.read(cases / "rc_noise.txt")
    density = data["onoise_spectrum"]
    assert density.dtype == float
    resistor = math.sqrt(4 * 1.380649e-23 * 300.15 * 50)
    magnitude = 1 / np.abs(1 + 1j * data["frequency"] / POLE_HZ)
    np.testing.assert_allclose(density, resistor * magnitude, rtol=1e-6)


# layouts

def test_names_with_spaces(tmp_path):
    path = write(tmp_path,
                 " frequency       v(in,out)       v(in,out)       v(out) - v(in)  v(out) - v(in)  db(v(out))     \n"
                 " 1.00000000e+03  3.94768591e-05  6.28293727e-03 -3.94768591e-05 -6.28293727e-03 -1.71449205e-04 \n"
                 " 1.00000000e+04  3.93231759e-03  6.25847783e-02 -3.93231759e-03 -6.25847783e-02 -1.71115043e-02 \n")
    data = wrdata.read(path)
    assert list(data) == ["frequency", "v(in,out)", "v(out) - v(in)", "db(v(out))"]
    assert data["v(out) - v(in)"][1] == complex(-3.93231759e-03, -6.25847783e-02)
    assert data["db(v(out))"].dtype == float


def test_names_with_spaces_at_fifteen_digits(tmp_path):
    path = write(tmp_path,
                 " frequency              v(out) - v(in)         v(out) - v(in)         mag(v(out))           \n"
                 " 1.000000000000000e+03 -3.947685912053522e-05 -6.282937266758386e-03  9.999802613756330e-01 \n")
    data = wrdata.read(path)
    assert list(data) == ["frequency", "v(out) - v(in)", "mag(v(out))"]
    assert data["v(out) - v(in)"][0] == complex(-3.947685912053522e-05, -6.282937266758386e-03)


def test_long_names_overrun_the_column(tmp_path):
    path = write(tmp_path,
                 " frequency       v(out_with_a_very_long_name) v(out_with_a_very_long_name) vd              vd             \n"
                 " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-05 -6.28293727e-03 \n")
    data = wrdata.read(path)
    assert list(data) == ["frequency", "v(out_with_a_very_long_name)", "vd"]
    assert data["vd"][0] == complex(-3.94768591e-05, -6.28293727e-03)


def test_long_name_with_spaces(tmp_path):
    path = write(tmp_path,
                 " frequency       v(outp_long) - v(outn_long) v(outp_long) - v(outn_long) v(in)           v(in)          \n"
                 " 1.00000000e+03  1.00000000e+00  2.00000000e+00  3.00000000e+00  4.00000000e+00 \n")
    data = wrdata.read(path)
    assert list(data) == ["frequency", "v(outp_long) - v(outn_long)", "v(in)"]
    assert data["v(outp_long) - v(outn_long)"][0] == 1 + 2j
    assert data["v(in)"][0] == 3 + 4j


def test_noise_totals_without_scale(tmp_path):
    path = write(tmp_path,
                 " onoise_total    onoise_total    inoise_total   \n"
                 " 1.73952846e-06  1.73952846e-06  8.36391557e-06 \n")
    data = wrdata.read(path)
    assert list(data) == ["onoise_total", "inoise_total"]
    assert data["onoise_total"][0] == 1.73952846e-06


def test_scale_repeated_without_singlescale(tmp_path):
    path = write(tmp_path,
                 " frequency       v(in)           v(in)           frequency       vd              vd             \n"
                 " 1.00000000e+03  1.00000000e+00  0.00000000e+00  1.00000000e+03 -3.94768591e-05 -6.28293727e-03 \n"
                 " 1.00000000e+04  1.00000000e+00  0.00000000e+00  1.00000000e+04 -3.93231759e-03 -6.25847783e-02 \n")
    data = wrdata.read(path)
    assert list(data) == ["frequency", "v(in)", "vd"]
    assert data["vd"][1] == complex(-3.93231759e-03, -6.25847783e-02)


def test_require_returns_in_request_order(cases):
    data = wrdata.read(cases / "rc_tran.txt")
    out, time = wrdata.require(data, ["v(out)", "time"])
    assert out is data["v(out)"] and time is data["time"]
    (source,) = wrdata.require(data, "v(src)")
    assert source is data["v(src)"]


# failures

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


def test_missing_vector(cases):
    data = wrdata.read(cases / "rc_ac.txt")
    with pytest.raises(MeasureError, match=r"missing vector\(s\) v\(outp\).*present: frequency, v\(out\), v\(src\)"):
        wrdata.require(data, ["v(out)", "v(outp)"])
    with pytest.raises(ValueError):
        wrdata.require(data, [])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (" time            v(a)           \n", "no data rows"),
    (" 0.00000000e+00  1.00000000e+00 \n", "set wr_vecnames"),
    (" time            v(a)           \n 0.00000000e+00  1.0000000oe+00 \n", r":2: non-numeric field '1.0000000oe\+00' in column 2"),
    (" time            v(a)           \n 0.00000000e+00  1_000 \n", ":2: non-numeric field '1_000'"),
    (" time            v(a)           \n 0.00000000e+00  0x10 \n", ":2: non-numeric field '0x10'"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  nan \n", ":3: non-finite field 'nan'"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  -inf \n", ":3: non-finite field '-inf'"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09 \n", ":3: 1 fields, the first row has 2"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00 \n\n 1.00000000e-09  1.00000000e+00 \n", ":3: blank line"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00 \n time            v(a)           \n", ":3: non-numeric field 'time'"),
    (" time            v(a)           \n 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n", "2 names in the header for 3 data columns"),
    (" time            v(a)            v(a)           \n 0.00000000e+00  1.00000000e+00  1.00000000e+00 \n", "written twice against the real scale"),
    (" v-sweep         v(a)            v(a)           \n 0.00000000e+00  1.00000000e+00  1.00000000e+00 \n", "written twice against the real scale"),
    (" frequency       v(a)            v(b)            v(a)           \n 1.00000000e+03  1.00000000e+00  2.00000000e+00  3.00000000e+00 \n", "'v\\(a\\)' appears twice"),
    (" time  v(a) b c d \n 0.00000000e+00  1.00000000e+00 \n", "cannot be split into 2 names"),
    (" frequency       aaaaaaaaaaaaaaaa b c\n 1.00000000e+03  1.00000000e+00  2.00000000e+00 \n", "splits more than one way"),
    (" time v(a) b c d \n 0 1 \n", "does not show the column width"),
])
def test_garbled_tables(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(write(tmp_path, text))


def test_errors_are_value_errors(tmp_path):
    with pytest.raises(ValueError):
        wrdata.read(tmp_path / "absent.txt")
