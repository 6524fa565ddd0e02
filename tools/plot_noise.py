#!/usr/bin/env python3
"""Noise figure against frequency at each corner, from the noise runs of a signoff run, for the datasheet."""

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


def noise_figures(folder):
    """Frequencies of the bench's sweep and the noise figure at each, as the noise bench computes it at 900 MHz."""
    gain = wrdata.read(folder / "noise_gain.dat")
    density = wrdata.read(folder / "noise.dat")
    freq, src, outp, outn = wrdata.require(gain, ["frequency", "v(src)", "v(outp)", "v(outn)"])
    (spectrum,) = wrdata.require(density, ["onoise_spectrum"])
    freq = freq.real
    if not np.allclose(freq, density["frequency"].real):
        raise MeasureError(f"{folder}: the gain and noise sweeps have different frequencies")
    h_emf = (outp - outn) / src
    return freq, np.array([rf.noise_figure_db_quiet_port(freq, spectrum.real, h_emf, point) for point in freq])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/lna/spec/noise", help="folder that holds one folder a corner")
    parser.add_argument("--output", default="doc/nf_corners.png")
    options = parser.parse_args()

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        try:
            freq, nf = noise_figures(ROOT / options.runs / corner)
        except MeasureError as error:
            sys.exit(f"plot_noise: {error}")
        axis.plot(freq / 1e9, nf, marker="o", label=corner)
    axis.axhline(4.5, color="grey", linestyle=":")
    axis.axhline(3.5, color="grey", linestyle="--", linewidth=0.8)
    axis.grid(True, alpha=0.3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure, dB")
    axis.legend(fontsize="small", loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(ROOT / options.output)


if __name__ == "__main__":
    main()
