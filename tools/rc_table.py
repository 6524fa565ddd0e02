#!/usr/bin/env python3
"""Ac and noise rows of dfb_core extracted with wire resistance against capacitance only, at eight corners."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, spec_tables

SIGNOFF_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CROSSINGS = ("ss_cold_high", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs")
CORNERS = SIGNOFF_CORNERS + CROSSINGS
ROWS = [("gain", "Gain at 900 MHz, dB"), ("noise_figure", "Noise figure at 900 MHz, dB"),
        ("s11", "Worst S11, 0.4 to 0.9 GHz, dB"), ("bandwidth", "Upper -3 dB frequency, GHz"),
        ("bandwidth_emf", "Upper -3 dB frequency from the source EMF, GHz"),
        ("gain_flatness_emf", "Gain flatness from the source EMF, 0.4 to 0.9 GHz, dB"),
        ("dfb_boost", "Gain boost of the double feedback, dB")]
BINDING = ("gain", "noise_figure", "s11", "bandwidth")
BUDGET = {"noise_figure": 0.2, "gain": 0.5}

# floors over the whole range, above the rows' own limits
FLOOR = {"bandwidth": 1.26, "dfb_boost": 1.5}

# floors that the capacitance-only run must meet as well
BOTH_EXTRACTIONS = ("dfb_boost",)


def limits_of(rows, source):
    """{row: (minimum, maximum)} of spec rows, which must hold the compared ones."""
    found = {row["name"]: (row.get("min"), row.get("max")) for row in rows}
    missing = [name for name, _ in ROWS if name not in found]
    if missing:
        raise MeasureError(f"{source}: no row {', '.join(missing)}")
    return found


def limits(config):
    """{row: (minimum, maximum)} of the compared rows, from a configuration and its includes."""
    parts = spec_tables.read_config(config, ROOT)
    return limits_of([row for part in parts for row in part.get("spec", [])], config)


def figures(run):
    """{row: {corner: value}} of a run folder, which must hold every row at every corner."""
    spec = Path(run) / "spec"
    found = {}
    for value in spec_tables.read_values(spec / "values.csv"):
        found.setdefault(value.row, {})[value.where] = value.value
    for name, _ in ROWS:
        if name not in found:
            raise MeasureError(f"{spec}: no values of row {name}")
        missing = [corner for corner in CORNERS if corner not in found[name]]
        if missing:
            raise MeasureError(f"{spec}: row {name} has no value at {', '.join(missing)}")
    return found


def within(value, bounds):
    minimum, maximum = bounds
    return (minimum is None or value >= minimum) and (maximum is None or value <= maximum)


def compare(capacitance, resistance, limits):
    """Lines of the markdown table and the list of misses."""
    lines = ["| Row | " + " | ".join(f"{corner} C / RC" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    misses = []
    for name, about in ROWS:
        cells = []
        for corner in CORNERS:
            c_value, rc_value = capacitance[name][corner], resistance[name][corner]
            cells.append(f"{c_value:.4g} / {rc_value:.4g}")

            if name in BUDGET and abs(rc_value - c_value) > BUDGET[name]:
                misses.append(f"{name} at {corner} moves {rc_value - c_value:+.3f} with wire resistance, "
                              f"budget {BUDGET[name]}")
            if name in BINDING and not within(rc_value, limits[name]):
                minimum, maximum = limits[name]
                bound = f"at least {minimum}" if minimum is not None else f"at most {maximum}"
                misses.append(f"{name} at {corner} is {rc_value:.4g} with wire resistance, {bound}")

            if name in FLOOR:
                if rc_value < FLOOR[name]:
                    misses.append(f"{name} at {corner} is {rc_value:.4g} with wire resistance, "
                                  f"floor {FLOOR[name]} over the whole range")
                if name in BOTH_EXTRACTIONS and c_value < FLOOR[name]:
                    misses.append(f"{name} at {corner} is {c_value:.4g} with capacitance only, "
                                  f"floor {FLOOR[name]} over the whole range")
        lines.append(f"| {about} | " + " | ".join(cells) + " |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("capacitance", help="signoff sim folder of the capacitance-only run")
    parser.add_argument("resistance", help="signoff sim folder of the run with wire resistance")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lna.toml"), help="configuration with the limits")
    parser.add_argument("--output", required=True, help="markdown table to write")
    arguments = parser.parse_args()
    try:
        bounds = limits(arguments.config)
        capacitance = figures(arguments.capacitance)
        resistance = figures(arguments.resistance)
    except (MeasureError, OSError) as error:
        sys.exit(f"rc_table: {error}")

    lines, misses = compare(capacitance, resistance, bounds)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for miss in misses:
        print(f"rc: {miss}")
    print("rc: budget and floors met at every corner" if not misses else f"rc: {len(misses)} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
