#!/usr/bin/env python3
"""Loop gain of the cross-coupled loads, and the least input conductance of the closed core.

The loop is broken at the outp end of cc4 inside a copy of dfb_core. A second cc4, its bias
resistor and a copy of m4 used as a gate load stay on outp, so the loading is kept.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import wrdata

DECK = """loop gain and input admittance
.include {header}
.include open_core.spice
vdd vdd 0 {{vdd}}
iref vdd iref 50u
xbias vdd 0 iref vb_cg vb_cs vb_load vb_dac bias_gen
xdac vdd 0 vb_dac vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 outp outn trim_dac
xcmp vdd 0 outp outn clk_cmp cmp balance_comparator
rclk clk_cmp 0 100
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
{body}
.option num_threads=1
.control
ac dec 20 1e6 1e10
set wr_vecnames
set wr_singlescale
wrdata {table} {vectors}
.endc
.end
"""

LOOP = """xcore vdd 0 rfin outp outn vb_cg vb_cs vb_load 0 loop_test dfb_core_open
vtest loop_test 0 dc 0 ac 1
vsrc src 0 dc 0
rs src in 50
cblock in rfin 100p
"""

ADMITTANCE = """xcore vdd 0 rfin outp outn vb_cg vb_cs vb_load 0 dfb_core
iin 0 rfin dc 0 ac 1
"""


def open_core(netlist):
    """dfb_core with cc4 fed from a new port, and a dummy cc4 branch left on outp."""
    match = re.search(r"(?ims)^\.subckt\s+dfb_core\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise SystemExit("loop: no .subckt dfb_core in the netlist")
    ports, body = match[1].split(), match[2]
    cc4 = re.search(r"(?im)^(xcc4)\s+outp\s+(g4)\s+(.*)$", body)
    rb4 = re.search(r"(?im)^(xrb4)\s+(\S+)\s+g4\s+(.*)$", body)
    m4 = re.search(r"(?im)^(xm4)\s+outn\s+g4\s+(\S+)\s+(\S+)\s+(.*)$", body)
    if not (cc4 and rb4 and m4):
        raise SystemExit("loop: dfb_core has no xcc4 from outp to g4, xrb4 to g4 or xm4 gated by g4")
    body = body.replace(cc4[0], f"xcc4 loop_test g4 {cc4[3]}")
    body += (f"xcc4_load outp g4_load {cc4[3]}\n"
             f"xrb4_load {rb4[2]} g4_load {rb4[3]}\n"
             f"xm4_load {m4[2]} g4_load {m4[2]} {m4[3]} {m4[4]}\n")
    return f".subckt dfb_core_open {' '.join(ports)} loop_test\n{body}.ends dfb_core_open\n"


def simulate(folder, name, body, vectors):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], body=body, table=f"{name}.dat", vectors=vectors))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small", done.stdout + done.stderr):
        raise SystemExit(f"loop: ngspice failed on {name}; see {folder / (name + '.log')}")
    return wrdata.read(folder / f"{name}.dat")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "open_core.spice").write_text(netlist + "\n" + open_core(netlist))

    loop = simulate(folder, "loop", LOOP, "v(outp) v(loop_test)")
    gain = np.abs(loop["v(outp)"] / loop["v(loop_test)"])
    peak = int(np.argmax(gain))
    print(f"peak_gain = {gain[peak]:.4g}")
    print(f"peak_gain_freq_mhz = {loop['frequency'].real[peak] / 1e6:.4g}")

    admittance = simulate(folder, "admittance", ADMITTANCE, "v(rfin)")
    conductance = (1 / admittance["v(rfin)"]).real
    least = int(np.argmin(conductance))
    print(f"min_input_conductance_ms = {conductance[least] * 1e3:.4g}")
    print(f"min_input_conductance_freq_mhz = {admittance['frequency'].real[least] / 1e6:.4g}")


if __name__ == "__main__":
    main()
