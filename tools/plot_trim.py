#!/usr/bin/env python3
"""Offset against trim code, circuit and model, from the model bench's trim_curve.csv, for the datasheet."""

import argparse
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

HEADER = ["code", "circuit_mv", "model_mv"]
CODES = 32


def read_curve(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != HEADER:
        raise ValueError(f"{path}:1: header is not {','.join(HEADER)}")
    codes, circuit, model = [], [], []
    for number, fields in enumerate(rows[1:], start=2):
        try:
            code, circuit_mv, model_mv = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: not a code and two offsets: {','.join(fields)}") from None
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        codes.append(code)
        circuit.append(circuit_mv)
        model.append(model_mv)
    if codes != list(range(CODES)):
        raise ValueError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return codes, circuit, model


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/signoff/lna/spec/model/tt/trim_curve.csv")
    parser.add_argument("--output", default="doc/trim_curve_tt.png")
    options = parser.parse_args()

    try:
        codes, circuit, model = read_curve(ROOT / options.table)
    except ValueError as error:
        sys.exit(f"plot_trim: {error}")
    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(codes, circuit, marker="o", markersize=3, label="circuit (extracted core)")
    axis.plot(codes, model, linestyle="--", label="model")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.grid(True, alpha=0.3)
    axis.set_xlabel("trim code")
    axis.set_ylabel("v(outp) - v(outn), mV")
    axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / options.output)


if __name__ == "__main__":
    main()
