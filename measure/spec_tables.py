"""Readers of the tables that a signoff spec run leaves in spec/: table.md and values.csv."""

import csv
import dataclasses
import math
import re
import tomllib
from pathlib import Path

from ._checks import MeasureError

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
STATUS = re.compile(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?")
BOUND = re.compile(r"at (least|most) (\S+)")


@dataclasses.dataclass
class TableRow:
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str
    on_schematic: bool
    stretch: bool


@dataclasses.dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def read_config(path, root):
    """A signoff configuration and the files that it includes (named from root), parsed, includes first."""
    def parse(one):
        try:
            return tomllib.loads(_text(one))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{one}: cannot be read ({error})") from None

    config = parse(path)
    includes = config.get("include", [])
    return [parse(Path(root) / name) for name in ([includes] if isinstance(includes, str) else includes)] + [config]


def _number(path, number, name, text, blank_ok):
    if text == "" and blank_ok:
        return None
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {name} {text!r} is not finite")
    return value


def _cells(line):
    # the row text escapes a bar as \|, so split only on bare bars
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def parse_limit(text):
    """(minimum, maximum) of a limit written as signoff writes it, None where there is no bound."""
    if text == "no limit":
        return None, None
    bounds = {"least": None, "most": None}
    for part in text.split(", "):
        found = BOUND.fullmatch(part)
        if not found or bounds[found[1]] is not None:
            raise MeasureError(f"limit {text!r} is not 'at least X', 'at most Y', both, or 'no limit'")
        try:
            bounds[found[1]] = float(found[2])
        except ValueError:
            raise MeasureError(f"limit {text!r}: {found[2]!r} is not a number") from None
    return bounds["least"], bounds["most"]


def parse_status(text):
    """(word, on_schematic, stretch) of a status cell such as 'met on the schematic (stretch)'."""
    found = STATUS.fullmatch(text)
    if not found:
        raise MeasureError(f"status {text!r} is not one that signoff writes")
    return found[1], bool(found[2]), bool(found[3])


def read_table(path):
    """Rows of table.md in file order."""
    lines = _text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER:
        raise MeasureError(f"{path}:1: header is not | {' | '.join(TABLE_HEADER)} |")
    if _cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise MeasureError(f"{path}:2: the header's rule line is missing")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise MeasureError(f"{path}:{number}: not a table row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, least, greatest, status = cells
        parse_limit(limit)
        word, on_schematic, stretch = parse_status(status)
        measured = word != "not measured"
        numbers = [_number(path, number, name, text, not measured)
                   for name, text in (("worst", worst), ("least", least), ("greatest", greatest))]
        if not measured and any(value is not None for value in numbers):
            raise MeasureError(f"{path}:{number}: a row that was not measured holds figures")
        rows.append(TableRow(about, limit, numbers[0], unit, where, numbers[1], numbers[2], word, on_schematic, stretch))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def read_values(path):
    """Every judged value of values.csv, in file order."""
    text = _text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise MeasureError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row or not where:
            raise MeasureError(f"{path}:{number}: empty row or where")
        if netlist not in NETLISTS:
            raise MeasureError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.append(Value(row, where, _number(path, number, "value", value, False), unit, netlist))
    return values


def at_corner(values, corner):
    """The values measured at a corner, its mismatch samples and statistics included."""
    return [one for one in values if one.where == corner or one.where.startswith((corner + " ", corner + ","))]


def worst(numbers, minimum, maximum):
    """The number nearest to failing its limit, or farthest past it. A row with no limit has no worst."""
    if minimum is None and maximum is None:
        raise MeasureError("a row with no limit has no worst value")
    if not numbers:
        raise MeasureError("no values to choose from")

    def margin(value):
        return min(sign * (value - bound) for sign, bound in ((1, minimum), (-1, maximum)) if bound is not None)

    return min(numbers, key=margin)
