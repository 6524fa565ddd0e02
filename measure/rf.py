import cmath
import math

import numpy as np

from ._checks import MeasureError, ascending, inside, positive, same_length, scalar, vector

BOLTZMANN = 1.380649e-23
HALF_POWER_DB = 10 * math.log10(2)


def s11_db(v_in, v_emf):
    """S11 in dB of a 50 ohm port from its pin voltage and source EMF, elementwise."""
    pin = np.asarray(v_in)
    emf = np.asarray(v_emf)
    for name, array in (("v_in", pin), ("v_emf", emf)):
        if array.size == 0:
            raise MeasureError(f"{name}: no values")
        if array.dtype.kind not in "biufc":
            raise MeasureError(f"{name}: non-numeric values (dtype {array.dtype})")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: non-finite values")
    if pin.shape != emf.shape:
        raise MeasureError(f"v_in and v_emf differ in shape ({pin.shape} and {emf.shape})")
    if np.any(emf == 0):
        raise MeasureError("v_emf: zero source EMF")

    # a perfect match gives -inf dB, which is a true answer
    with np.errstate(divide="ignore"):
        result = 20 * np.log10(np.abs(2 * pin / emf - 1))
    return float(result) if result.ndim == 0 else result


def worst_db(freq, values_db, fmin, fmax):
    """Largest value at the sweep points within [fmin, fmax]."""
    freq = _frequency(freq)
    values_db = vector("values_db", values_db, minimum=1, minus_infinity_ok=True)
    same_length(("freq", "values_db"), freq, values_db)
    band = _band(freq, fmin, fmax)
    return float(np.max(values_db[band]))


def flatness_db(freq, h, fmin, fmax):
    """Largest minus smallest 20 log10 |h| at the sweep points within [fmin, fmax]."""
    freq = _frequency(freq)
    magnitude_db = _decibels("h", h, 20)
    same_length(("freq", "h"), freq, magnitude_db)
    band = _band(freq, fmin, fmax)
    return float(np.max(magnitude_db[band]) - np.min(magnitude_db[band]))


def at_frequency(freq, values, f0):
    """Value at f0, interpolated linearly in log f (real and imaginary parts apart)."""
    freq = _frequency(freq)
    values = vector("values", values, complex_ok=True)
    same_length(("freq", "values"), freq, values)
    f0 = _point(freq, f0)
    position = math.log(f0)
    scale = np.log(freq)
    if np.iscomplexobj(values):
        return complex(np.interp(position, scale, values.real), np.interp(position, scale, values.imag))
    return float(np.interp(position, scale, values))


def gain_db(freq, h, f0):
    """20 log10 |h| at f0, interpolated in dB against log f."""
    freq = _frequency(freq)
    magnitude_db = _decibels("h", h, 20)
    same_length(("freq", "h"), freq, magnitude_db)
    f0 = _point(freq, f0)
    return float(np.interp(math.log(f0), np.log(freq), magnitude_db))


def imbalance_db(freq, v_plus, v_minus, f0):
    """20 log10 |v_plus / v_minus| at f0."""
    plus, minus = _pair(freq, v_plus, v_minus, f0)
    return float(20 * math.log10(abs(plus) / abs(minus)))


def phase_error_deg(freq, v_plus, v_minus, f0):
    """Phase of v_plus / (-v_minus) at f0 in degrees, signed, within (-180, 180]."""
    plus, minus = _pair(freq, v_plus, v_minus, f0)
    angle = math.degrees(cmath.phase(plus / -minus))
    return 180.0 if angle == -180.0 else angle


def bandwidth_hz(freq, h, fmin, fmax):
    """Upper -3 dB frequency above the peak of |h| in [fmin, fmax]."""
    freq = _frequency(freq)
    magnitude_db = _decibels("h", h, 20)
    same_length(("freq", "h"), freq, magnitude_db)
    band = np.flatnonzero(_band(freq, fmin, fmax))
    peak = band[np.argmax(magnitude_db[band])]
    target = magnitude_db[peak] - HALF_POWER_DB

    below = np.flatnonzero(magnitude_db[peak + 1:] <= target)
    if not below.size:
        raise MeasureError(
            f"|h| never falls {HALF_POWER_DB:.4f} dB below its peak at {freq[peak]:.6g} Hz "
            f"up to the last point at {freq[-1]:.6g} Hz")
    upper = peak + 1 + below[0]
    lower = upper - 1
    scale = np.log(freq)
    fraction = (magnitude_db[lower] - target) / (magnitude_db[lower] - magnitude_db[upper])
    return float(math.exp(scale[lower] + fraction * (scale[upper] - scale[lower])))


def _noise_inputs(freq, name, noise, h_emf, f0, rs, t0):
    """Checked frequency grid, EMF gain in dB, point, port resistance and temperature of a noise figure."""
    freq = _frequency(freq)
    transfer_db = _decibels("h_emf", h_emf, 20)
    same_length(("freq", name, "h_emf"), freq, noise, transfer_db)
    return freq, transfer_db, _point(freq, f0), positive("rs", rs), positive("t0", t0)


def noise_figure_db(freq, onoise_psd, h_emf, f0, rs=50.0, t0=290.0):
    """Noise figure at f0 from the output noise PSD in V^2/Hz and the gain from the source EMF."""
    psd_db = _decibels("onoise_psd", onoise_psd, 10, real=True)
    freq, transfer_db, f0, rs, t0 = _noise_inputs(freq, "onoise_psd", psd_db, h_emf, f0, rs, t0)

    position = math.log(f0)
    scale = np.log(freq)
    output_db = np.interp(position, scale, psd_db)
    source_db = 10 * math.log10(4 * BOLTZMANN * t0 * rs) + np.interp(position, scale, transfer_db)
    figure = float(output_db - source_db)

    # the output noise holds the source resistor's own noise, so a figure
    # below 0 dB means a noiseless source or a density passed as a PSD
    if figure < 0:
        raise MeasureError(
            f"noise figure {figure:.3f} dB is below 0 dB: check that onoise_psd is in V^2/Hz "
            f"and that the source resistor is noisy")
    return figure


def noise_figure_db_from_density(freq, onoise_density, h_emf, f0, rs=50.0, t0=290.0):
    """Noise figure from ngspice's onoise_spectrum, which is a density in V/sqrt(Hz)."""
    density = vector("onoise_density", onoise_density)
    if np.any(density < 0):
        raise MeasureError("onoise_density: negative values")
    return noise_figure_db(freq, density**2, h_emf, f0, rs=rs, t0=t0)


def noise_figure_db_quiet_port(freq, onoise_density, h_emf, f0, rs=50.0, t0=290.0):
    """Noise figure at f0 from ngspice's onoise_spectrum of a circuit whose port resistor is noiseless.

    The port resistor's own noise at t0 is added as 4 k t0 rs times the EMF gain squared."""
    density = vector("onoise_density", onoise_density)
    if np.any(density < 0):
        raise MeasureError("onoise_density: negative values")
    freq, transfer_db, f0, rs, t0 = _noise_inputs(freq, "onoise_density", density, h_emf, f0, rs, t0)

    scale = np.log(freq)
    power = float(np.interp(math.log(f0), scale, density ** 2))
    source = 4 * BOLTZMANN * t0 * rs * 10 ** (np.interp(math.log(f0), scale, transfer_db) / 10)
    return 10 * math.log10(1 + power / source)


def _pair(freq, v_plus, v_minus, f0):
    plus = at_frequency(freq, vector("v_plus", v_plus, complex_ok=True), f0)
    minus = at_frequency(freq, vector("v_minus", v_minus, complex_ok=True), f0)
    for name, value in (("v_plus", plus), ("v_minus", minus)):
        if value == 0:
            raise MeasureError(f"{name}: zero at {f0} Hz")
    return complex(plus), complex(minus)


def _frequency(freq):
    freq = vector("freq", freq, minimum=1)
    if np.any(freq <= 0):
        raise MeasureError("freq: log-frequency work needs positive frequencies")
    ascending("freq", freq, strict=True)
    return freq


def _band(freq, fmin, fmax):
    fmin = scalar("fmin", fmin)
    fmax = scalar("fmax", fmax)
    if fmax < fmin:
        raise MeasureError(f"empty band: fmin={fmin} is above fmax={fmax}")
    fmin = inside("fmin", fmin, freq, "frequency")
    fmax = inside("fmax", fmax, freq, "frequency")
    slack = 1e-9 * fmax
    band = (freq >= fmin - slack) & (freq <= fmax + slack)
    if not np.any(band):
        raise MeasureError(f"no sweep point in the band [{fmin}, {fmax}] Hz")
    return band


def _point(freq, f0):
    if len(freq) < 2:
        raise MeasureError(f"freq: {len(freq)} points, at least 2 needed to interpolate")
    return inside("f0", positive("f0", f0), freq, "frequency")


def _decibels(name, values, factor, real=False):
    values = vector(name, values, minimum=1, complex_ok=not real)
    magnitude = np.abs(values)
    if real and np.any(values < 0):
        raise MeasureError(f"{name}: negative values")
    zero = np.flatnonzero(magnitude == 0)
    if zero.size:
        raise MeasureError(f"{name}: zero at index {zero[0]}, no dB value")
    return factor * np.log10(magnitude)
