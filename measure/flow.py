import math
import re
import xml.etree.ElementTree as ElementTree

from ._checks import MeasureError

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
ROUTE_ENTRY = re.compile(r"^violation type: \S.*$")
ROUTE_DETAIL = re.compile(r"^\s+(srcs|bbox|comment|congestion information)\b")


def read_report(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such report") from None


def worst_slack(text, corner):
    """Least slack in OpenSTA report_checks output whose every path was timed at corner, in ns."""
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not paths:
        raise MeasureError(f"no timing path in the report for corner {corner}")
    slacks = []
    for path in paths:
        start = path.splitlines()[0]
        corners = CORNER.findall(path)
        if corners != [corner]:
            raise MeasureError(f"{start}: timed at corner {', '.join(corners) or 'none'}, not {corner}")
        found = SLACK.findall(path)
        if len(found) != 1:
            raise MeasureError(f"{start}: {len(found)} slack lines, one expected")
        value, state = found[0]
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{start}: unreadable slack {value!r}") from None
        if not math.isfinite(slack) or (state == "MET") != (slack >= 0):
            raise MeasureError(f"{start}: slack {value} marked {state}")
        slacks.append(slack)
    return min(slacks)


def route_violations(text):
    """Number of violations in the detailed router's DRC report (-output_drc); an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if ROUTE_ENTRY.match(line):
            count += 1
        elif not (line.strip() == "" or (count and ROUTE_DETAIL.match(line))):
            raise MeasureError(f"line {number} of the route report is no part of a violation: {line!r}")
    return count


def drc_errors(text):
    """Number of errors in a KLayout report database, each item counted with its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"unreadable DRC report ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasureError("the DRC report is no KLayout report database with items")
    count = 0
    for item in items.findall("item"):
        if item.find("category") is None:
            raise MeasureError("a DRC item has no rule")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise MeasureError(f"a DRC item has multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count
