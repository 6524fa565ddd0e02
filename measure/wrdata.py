import math
import re
from pathlib import Path

import numpy as np

from ._checks import MeasureError

_NUMBER = re.compile(r"^[-+]?\d\.(\d+)[eE][-+]\d+$")
_FIELD = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?(nan|inf|infinity)", re.IGNORECASE)


class Vectors(dict):
    """Vectors by name, in file order, remembering the file they came from."""

    def __init__(self, source, items=()):
        super().__init__(items)
        self.source = str(source)


def read(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if _numeric(header.split()):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (set wr_vecnames before wrdata)")
    if not rows:
        raise MeasureError(f"{path}: vector names but no data rows")

    table = []
    for number, line in enumerate(rows, start=2):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}:{number}: blank line inside the data (one sweep per file is supported)")
        values = []
        for column, token in enumerate(tokens, start=1):
            if not _FIELD.fullmatch(token):
                raise MeasureError(f"{path}:{number}: non-numeric field {token!r} in column {column}")
            value = float(token)
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite field {token!r} in column {column}")
            values.append(value)
        if table and len(values) != len(table[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} fields, the first row has {len(table[0])}")
        table.append(values)
    columns = np.array(table).T

    names = _names(path, header, len(columns), rows[0].split()[0])
    return _vectors(path, names, columns)


def require(data, names):
    """Return the named vectors in order, raising if any is absent."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise MeasureError("no vector names requested")
    missing = [name for name in names if name not in data]
    if missing:
        source = getattr(data, "source", "data")
        raise MeasureError(f"{source}: missing vector(s) {', '.join(missing)}; present: {', '.join(data)}")
    return [data[name] for name in names]


def _numeric(tokens):
    try:
        [float(token) for token in tokens]
    except ValueError:
        return False
    return bool(tokens)


def _names(path, header, count, sample):
    names = header.split()
    if len(names) == count:
        return names
    if len(names) < count:
        raise MeasureError(f"{path}: {len(names)} names in the header for {count} data columns")

    # some names contain spaces, so fall back on the fixed name width, which
    # ngspice sets to the printed width of a number
    match = _NUMBER.match(sample)
    if not match:
        raise MeasureError(f"{path}: header names contain spaces and {sample!r} does not show the column width")
    solutions = _split_fixed(header, count, len(match.group(1)) + 7)
    if len(solutions) != 1:
        problem = "cannot be split" if not solutions else "splits more than one way"
        raise MeasureError(f"{path}: header {problem} into {count} names: {header.strip()!r}")
    return list(solutions[0])


def _split_fixed(header, count, width):
    memo = {}

    def fields(start, left):
        key = (start, left)
        if key in memo:
            return memo[key]
        rest = header[start:]
        found = []
        if left == 0:
            found = [()] if not rest.strip() else []
        elif rest.startswith(" ") and rest[1:2] not in ("", " "):
            body = start + 1
            candidates = []
            short = header[body:body + width]
            name = short.rstrip()
            if len(name) < width and "  " not in name:
                candidates.append((name, body + len(short)))
            for end in range(body + width, len(header) + 1):
                name = header[body:end]
                if "  " in name:
                    break
                if (end == len(header) or header[end] == " ") and not name.endswith(" "):
                    candidates.append((name, end))
            for name, end in candidates:
                for tail in fields(end, left - 1):
                    found.append((name,) + tail)
                    if len(found) > 1:
                        break
                if len(found) > 1:
                    break
        memo[key] = found
        return found

    return fields(0, count)


def _vectors(path, names, columns):
    # a complex vector fills two columns (real, imaginary) under its name
    # written twice, so equal neighbouring names make one complex vector
    scale_name = names[0]
    real_scale = scale_name == "time" or scale_name.endswith("-sweep")
    data = Vectors(path, [(scale_name, columns[0])])
    index = 1
    while index < len(names):
        name = names[index]
        paired = index + 1 < len(names) and names[index + 1] == name
        if paired:
            if real_scale:
                raise MeasureError(f"{path}: {name!r} is written twice against the real scale {scale_name!r}")
            values = columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            values = columns[index]
            index += 1
        if name in data:
            # a plot without a scale (noise totals) repeats its first vector
            # as the scale, and a file written without wr_singlescale repeats
            # the scale before every vector
            if name == scale_name and not paired and np.array_equal(values, data[name]):
                continue
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        data[name] = values
    return data
