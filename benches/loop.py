#!/usr/bin/env python3
"""Loop gain of the cross-coupled loads, and the least input conductance of the closed core."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError, ngspice, wrdata
from measure import netlist as spice

DECK = """loop: loop gain of the loads and input admittance
.include {header}
.include {cells}
{extra}
vdd vdd 0 {{vdd}}

* loop broken at the outn load gate, 50 ohm port through the dc block
iref vdd iref 50u
xopen vdd 0 rfin outp outn iref 0 clk cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 loop_test lna_analog_open
rclk clk 0 100
vtest loop_test 0 dc 0 ac 1
vsrc src 0 dc 0
rs src in 50
cblock in rfin 100p
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u

* closed core driven by a current at rfin, no source
iref_y vdd iref_y 50u
xclosed vdd 0 rfin_y outp_y outn_y iref_y 0 clk_y cmp_y vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk_y clk_y 0 100
iin 0 rfin_y dc 0 ac 1
xcl1_y outp_y 0 cap_cmim w=11.55u l=11.55u
xcl2_y outn_y 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
ac dec 20 1e6 1e10
set wr_vecnames
set wr_singlescale
wrdata loop.dat v(outp) v(loop_test) v(rfin_y)
.endc
.end
"""

VECTORS = ["frequency", "v(outp)", "v(loop_test)", "v(rfin_y)"]
BROKEN_GATE_OUTPUT = "outn"


def analog_variants(cells, top):
    """lna_analog, and a copy with the loop broken at the gate of the outn load.

    The coupling elements from outp are driven from loop_test there, and a copy of the gate's whole
    branch stays on outp, so its loading is kept."""
    core = spice.subcircuit(cells, "dfb_core")
    gate = {output: gate for gate, output in spice.loads(core).items()}[BROKEN_GATE_OUTPUT]
    return spice.analog_around(cells, top, {gate: "loop_test"}, "open", ["loop_test"])


def figures(data):
    freq = data["frequency"].real
    gain = np.abs(data["v(outp)"] / data["v(loop_test)"])
    peak = int(np.argmax(gain))
    conductance = (1 / data["v(rfin_y)"]).real
    least = int(np.argmin(conductance))
    return {
        "peak_gain": gain[peak],
        "peak_gain_freq_mhz": freq[peak] / 1e6,
        "min_input_conductance_ms": conductance[least] * 1e3,
        "min_input_conductance_freq_mhz": freq[least] / 1e6,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    extra = analog_variants(cells.read_text(), (ROOT / "circuits" / "lna_top.spice").read_text())
    ngspice.run(folder, "loop", DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=cells, extra=extra))
    data = wrdata.read(folder / "loop.dat")
    wrdata.require(data, VECTORS)
    if data["frequency"].real[0] > 1.0001e6 or data["frequency"].real[-1] < 0.9999e10:
        raise MeasureError("the sweep does not span 1 MHz to 10 GHz")
    for name, value in figures(data).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"loop: {error}")
