#!/usr/bin/env python3
"""Gain and S11 against frequency at each corner, from the ac runs of a signoff run, for the datasheet."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot

from measure import MeasureError, rf, wrdata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VECTORS = ["frequency", "v(src)", "v(in)", "v(rfin)", "v(outp)", "v(outn)"]


def sweep(folder):
    """The wide sweep with the band sweep's points merged in, in frequency order."""
    tables = []
    for name in ("ac.dat", "band.dat"):
        data = wrdata.read(folder / name)
        tables.append(wrdata.require(data, VECTORS))
    merged = [np.concatenate(parts) for parts in zip(*tables)]
    freq, order = np.unique(merged[0].real, return_index=True)
    return [freq] + [vector[order] for vector in merged[1:]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/lna/spec/ac", help="folder that holds one folder a corner")
    parser.add_argument("--output", default="doc/ac_corners.png")
    options = parser.parse_args()

    figure, (gain_axis, s11_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for corner in CORNERS:
        try:
            freq, src, pin, rfin, outp, outn = sweep(ROOT / options.runs / corner)
            s11 = rf.s11_db(pin, src)
        except MeasureError as error:
            sys.exit(f"plot_ac: {error}")
        gain_axis.semilogx(freq / 1e9, 20 * np.log10(np.abs((outp - outn) / rfin)), label=corner)
        s11_axis.semilogx(freq / 1e9, s11, label=corner)
    gain_axis.axhline(16, color="grey", linestyle=":")
    s11_axis.axhline(-8, color="grey", linestyle=":")
    for axis in (gain_axis, s11_axis):
        axis.axvspan(0.4, 0.9, color="grey", alpha=0.1)
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.set_ylabel("gain (v(outp) - v(outn)) / v(rfin), dB", fontsize="small")
    s11_axis.set_ylabel("S11, dB")
    s11_axis.set_xlabel("frequency (GHz)")
    gain_axis.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / options.output)


if __name__ == "__main__":
    main()
