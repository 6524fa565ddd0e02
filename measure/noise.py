import math
import re
from pathlib import Path

from ._checks import MeasureError, positive

BOLTZMANN = 1.380649e-23
_LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)\s*$")


def read_print(path):
    """{vector: value} from an ngspice 'print all' of one noise point, each line 'name = value'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable value {match[2]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value {match[2]!r}")
        values.setdefault(match[1], value)
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def device_densities(values):
    """{device path: output noise density} of each noise source, without the parts that a device also lists."""
    names = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        # a part is listed under its device's name followed by an underscore
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        density = values["onoise_" + name]
        if density < 0:
            raise MeasureError(f"onoise_{name}: negative density {density}")
        devices[name] = density
    return devices


def port_noise_power(h_emf, rs=50.0, t0=290.0):
    """Output noise power density of the port resistor at t0, from the gain of the source EMF to the output."""
    gain = abs(complex(h_emf))
    if not math.isfinite(gain) or gain == 0:
        raise MeasureError(f"h_emf: unusable gain {h_emf}")
    return 4 * BOLTZMANN * positive("t0", t0) * positive("rs", rs) * gain ** 2


def shares(values, group_of, reference, f0):
    """F - 1 by group at f0: each group's output noise power over that of the port resistor.

    The port resistor itself is noiseless in the simulation, and reference is its output noise power
    at the standard temperature (port_noise_power)."""
    reference = positive("reference", reference)
    if "onoise_spectrum" not in values:
        raise MeasureError("no onoise_spectrum among the noise values")
    frequency = values.get("frequency", math.nan)
    if not math.isclose(frequency, positive("f0", f0), rel_tol=1e-6):
        raise MeasureError(f"the noise values are at {frequency} Hz, not at {f0} Hz")
    devices = device_densities(values)
    if not devices:
        raise MeasureError("no device noise among the noise values")

    powers = {}
    for device, density in devices.items():
        group = group_of(device)
        powers[group] = powers.get(group, 0.0) + density ** 2
    total = values["onoise_spectrum"] ** 2
    listed = sum(powers.values())
    if not math.isclose(listed, total, rel_tol=1e-3):
        raise MeasureError(f"the devices add up to {listed:.6g} V^2/Hz of output noise, the total is {total:.6g}")
    return {group: power / reference for group, power in powers.items()}
