#!/usr/bin/env python3
"""Closed-form gain and input impedance of the core from ngspice operating points, beside the simulated values.

The closed forms are equations (5) and (6) of "Double feedback technique for reduction of noise LNA with gain
enhancement" (K. Raju, R. Sireesha, K. Vijay Kumar), section III, with gmCG = gm1 + gmb1, g1 = gds1 + gds3 and
g2 = gds2 + gds4. The alpha column applies the paper's sizing rule, gm2 = alpha gmCG and gds4 = alpha gds3, to the
same operating point. The divided column scales gm2, gm3 and gm4 by the simulated ratios of their gate voltage to
the voltage that drives it through its coupling capacitor.

Each load of this core is a triode PMOS with an rppd across it, so gds3 and gds4 stand for the load's whole
conductance (the PMOS and its rppd, the rppd's from its DC current and drop), and gds2 for the output conductance of
the cascoded CS stage, gds2 gds2c / (gm2c + gmb2c).
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wrdata

CORNERS = {"tt": ("tt", "typ", 1.20, 27), "ss_cold": ("ss", "wcs", 1.08, -20), "ss_hot": ("ss", "wcs", 1.08, 85),
           "ff_cold": ("ff", "bcs", 1.32, -20)}
DEVICES = {"m1": "n.xlna.xcore.xm1.nsg13_lv_nmos", "m2": "n.xlna.xcore.xm2.nsg13_lv_nmos",
           "m2c": "n.xlna.xcore.xm2c.nsg13_lv_nmos", "m3": "n.xlna.xcore.xm3.nsg13_lv_pmos",
           "m4": "n.xlna.xcore.xm4.nsg13_lv_pmos"}
F_LOW = 100e6

DECK = """size: operating point and low-frequency response at mid code
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.include {root}/circuits/lna_top.spice
.param vdd={vdd}
.temp {temp}
.option num_threads=1 reltol=1e-4
vdd vdd 0 {{vdd}}
iref vdd iref 50u
xlna vdd 0 rfin outp outn iref 0 clk_cmp cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk_cmp 0 100
vsrc src 0 dc 0 ac 1
rs src in 50
cblock in rfin 100p
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
.control
op
{prints}
print v(rfin) > rfin.txt
print v(outp) > outp.txt
print v(outn) > outn.txt
ac lin 1 {f_low} {f_low}
set wr_vecnames
set wr_singlescale
wrdata size_ac.dat v(src) v(in) v(rfin) v(outp) v(outn) v(xlna.xcore.g2) v(xlna.xcore.g3) v(xlna.xcore.g4)
.endc
.end
"""


def simulate(corner, folder):
    process, passive, vdd, temp = CORNERS[corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    prints = "\n".join(f"print @{device}[{value}] > {name}_{value}.txt"
                       for name, device in DEVICES.items() for value in ("ids", "gm", "gmb", "gds"))
    (folder / "size.sp").write_text(DECK.format(models=pdk / "libs.tech/ngspice/models", process=process, passive=passive,
                                                vdd=vdd, temp=temp, root=ROOT, prints=prints, f_low=F_LOW))
    done = subprocess.run(["ngspice", "-b", "size.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "size.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise SystemExit(f"size: ngspice failed; see {folder / 'size.log'}")

    def number(path):
        match = re.search(r"=\s*(\S+)", (folder / path).read_text())
        if not match:
            raise SystemExit(f"size: no value in {folder / path}")
        return float(match[1])

    point = {f"{name}_{value}": number(f"{name}_{value}.txt") for name in DEVICES for value in ("ids", "gm", "gmb", "gds")}
    for node in ("rfin", "outp", "outn"):
        point[f"v_{node}"] = number(f"{node}.txt")
    point["vdd"] = vdd
    return point, wrdata.read(folder / "size_ac.dat")


def closed_form(gm_cg, gm2, gm3, gm4, gds1, gds2, gds3, gds4):
    g1, g2 = gds1 + gds3, gds2 + gds4
    determinant = g1 * g2 - gm3 * gm4
    gain = (gm_cg * (gm4 + g2) + gm2 * (gm3 + g1)) / determinant
    impedance = determinant / (gm_cg * (g2 * gds3 - gm3 * gm4) - gm2 * gm3 * gds1)
    return gain, impedance


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--alpha", type=float, default=1.5)
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    options = parser.parse_args()

    point, response = simulate(options.corner, ROOT / "build" / "size" / options.corner)
    gm_cg = point["m1_gm"] + point["m1_gmb"]
    g_rp3 = (abs(point["m1_ids"]) - abs(point["m3_ids"])) / (point["vdd"] - point["v_outp"])
    g_rp4 = (abs(point["m2_ids"]) - abs(point["m4_ids"])) / (point["vdd"] - point["v_outn"])
    g_cs = point["m2_gds"] * point["m2c_gds"] / (point["m2c_gm"] + point["m2c_gmb"])
    terms = dict(gm_cg=gm_cg, gm2=point["m2_gm"], gm3=point["m3_gm"], gm4=point["m4_gm"],
                 gds1=point["m1_gds"], gds2=g_cs, gds3=point["m3_gds"] + g_rp3, gds4=point["m4_gds"] + g_rp4)
    gain, impedance = closed_form(**terms)
    scaled = dict(terms, gm2=options.alpha * gm_cg, gds4=options.alpha * terms["gds3"])
    gain_alpha, impedance_alpha = closed_form(**scaled)
    sink = point["v_rfin"] / point["m1_ids"]

    # the equations take every gate at its full drive; the coupling capacitors divide against the gate capacitance
    dividers = {"cs gate": abs(response["v(xlna.xcore.g2)"][0] / response["v(rfin)"][0]),
                "m3 gate": abs(response["v(xlna.xcore.g3)"][0] / response["v(outn)"][0]),
                "m4 gate": abs(response["v(xlna.xcore.g4)"][0] / response["v(outp)"][0])}
    divided = dict(terms, gm2=terms["gm2"] * dividers["cs gate"], gm3=terms["gm3"] * dividers["m3 gate"],
                   gm4=terms["gm4"] * dividers["m4 gate"])
    gain_divided, impedance_divided = closed_form(**divided)

    diff = response["v(outp)"][0] - response["v(outn)"][0]
    current = (response["v(src)"][0] - response["v(in)"][0]) / 50
    simulated_gain = abs(diff / response["v(rfin)"][0])
    simulated_impedance = (response["v(rfin)"][0] / current).real

    def parallel(first, second):
        return 1 / (1 / first + 1 / second)

    print(f"operating point at {options.corner}, mid code (mS): gmCG {gm_cg * 1e3:.2f}, gm2 {point['m2_gm'] * 1e3:.2f}, "
          f"gm3 {point['m3_gm'] * 1e3:.2f}, gm4 {point['m4_gm'] * 1e3:.2f}, gds1 {point['m1_gds'] * 1e3:.2f}, "
          f"cs stage {g_cs * 1e3:.3f}, gds3 {point['m3_gds'] * 1e3:.2f} + rp3 {g_rp3 * 1e3:.2f}, "
          f"gds4 {point['m4_gds'] * 1e3:.2f} + rp4 {g_rp4 * 1e3:.2f}")
    print(f"design ratios: gm2/gmCG {point['m2_gm'] / gm_cg:.3f}, load ratio {terms['gds4'] / terms['gds3']:.3f}, "
          f"alpha {options.alpha:g}")
    print(f"cg sink resistance {sink:.1f} ohm")
    print("coupling dividers at " + f"{F_LOW / 1e6:g} MHz: " + ", ".join(f"{name} {value:.3f}" for name, value in dividers.items()))
    print(f"{'':34}{'equation':>12}{'alpha rule':>12}{'divided':>12}{'simulated':>12}")
    print(f"{'differential gain (dB)':34}{20 * math.log10(abs(gain)):12.2f}{20 * math.log10(abs(gain_alpha)):12.2f}"
          f"{20 * math.log10(abs(gain_divided)):12.2f}{20 * math.log10(simulated_gain):12.2f}")
    print(f"{'input impedance, core (ohm)':34}{impedance:12.1f}{impedance_alpha:12.1f}{impedance_divided:12.1f}{'':>12}")
    print(f"{'input impedance, with sink (ohm)':34}{parallel(impedance, sink):12.1f}"
          f"{parallel(impedance_alpha, sink):12.1f}{parallel(impedance_divided, sink):12.1f}{simulated_impedance:12.1f}")
    print(f"simulated values are the real part at {F_LOW / 1e6:g} MHz")


if __name__ == "__main__":
    main()
