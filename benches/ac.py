#!/usr/bin/env python3
"""Small-signal figures of lna_analog at mid code, and the gain boost of its double feedback."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ngspice, rf, wrdata
from measure import netlist as spice

F_RF = 900e6

DECK = """ac: mid code, with and without the double feedback
.include {header}
.include {cells}
{extra}
vdd vdd 0 {{vdd}}

* code 10000 on the rails, comparator clock held low
iref vdd iref 50u
xlna vdd 0 rfin outp outn iref 0 clk cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk 0 100
iref_cut vdd iref_cut 50u
xcut vdd 0 rfin_cut outp_cut outn_cut iref_cut 0 clk_cut cmp_cut vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog_cut
rclk_cut clk_cut 0 100

* 50 ohm ports with an off-chip dc block
vsrc src 0 dc 0 ac 1
rs src in 50
cblock in rfin 100p
vsrc_cut src_cut 0 dc 0 ac 1
rs_cut src_cut in_cut 50
cblock_cut in_cut rfin_cut 100p

* mixer loads
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
xcl1_cut outp_cut 0 cap_cmim w=11.55u l=11.55u
xcl2_cut outn_cut 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
set wr_vecnames
set wr_singlescale
ac dec 100 1e8 1e10
wrdata ac.dat {vectors}

* the band again on a grid that holds both of its edges
ac lin 51 400e6 900e6
wrdata band.dat {vectors}
.endc
.end
"""

VECTORS = ["v(src)", "v(in)", "v(rfin)", "v(outp)", "v(outn)", "v(rfin_cut)", "v(outp_cut)", "v(outn_cut)"]


def analog_variants(cells, top):
    """lna_analog, and a copy around a dfb_core with the cross coupling cut.

    The coupling elements end on vss there, so each load gate sits at its bias, and a copy of the
    gate's branch hangs on the output that drove it, so that output keeps its loading."""
    gates = spice.loads(spice.subcircuit(cells, "dfb_core"))
    return spice.analog_around(cells, top, {gate: "vss" for gate in gates}, "cut")


def figures(wide, band):
    """Figures from the wide sweep and from the sweep of the band alone."""
    wide_freq = wide["frequency"].real
    wide_gain = (wide["v(outp)"] - wide["v(outn)"]) / wide["v(rfin)"]
    freq = band["frequency"].real
    diff = band["v(outp)"] - band["v(outn)"]
    gain_db = rf.gain_db(freq, diff / band["v(rfin)"], F_RF)
    gain_emf = diff / band["v(src)"]
    gain_cut = (band["v(outp_cut)"] - band["v(outn_cut)"]) / band["v(rfin_cut)"]
    return {
        "gain_db": gain_db,
        "gain_emf_db": rf.gain_db(freq, gain_emf, F_RF),
        "gain_flatness_emf_db": rf.flatness_db(freq, gain_emf, 0.4e9, 0.9e9),
        "s11_max_db": rf.worst_db(freq, rf.s11_db(band["v(in)"], band["v(src)"]), 0.4e9, 0.9e9),
        "bw_ghz": rf.bandwidth_hz(wide_freq, wide_gain, 0.1e9, 1e9) / 1e9,
        "bw_emf_ghz": rf.bandwidth_hz(wide_freq, (wide["v(outp)"] - wide["v(outn)"]) / wide["v(src)"], 0.1e9, 1e9) / 1e9,
        "dfb_boost_db": gain_db - rf.gain_db(freq, gain_cut, F_RF),
        "imbalance_db": rf.imbalance_db(freq, band["v(outp)"], band["v(outn)"], F_RF),
        "phase_error_deg": rf.phase_error_deg(freq, band["v(outp)"], band["v(outn)"], F_RF),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    extra = analog_variants(cells.read_text(), (ROOT / "circuits" / "lna_top.spice").read_text())
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=cells, extra=extra, vectors=" ".join(VECTORS))
    ngspice.run(folder, "ac", deck)
    tables = []
    for name in ("ac.dat", "band.dat"):
        tables.append(wrdata.read(folder / name))
        wrdata.require(tables[-1], ["frequency"] + VECTORS)
    for name, value in figures(*tables).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"ac: {error}")
