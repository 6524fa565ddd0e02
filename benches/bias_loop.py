#!/usr/bin/env python3
"""Load-gate loops of bias_gen with the core's load, MSB settling of the CS gate, start-up.

Each loop is broken at the inverting input of its amplifier, a MOS gate, by an inductor that closes
it at DC, and a copy of the amplifier keeps its gate on the replica drain.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import timedomain, wrdata

DECK = """bias loops: {title}
.include {header}
.include cells.spice
{body}
.option num_threads=1
.control
{control}
.endc
.end
"""

# lna_analog with the bias supply on its own pin, so that the bias current can be read
ANALOG = """xbias{tag} {supply} 0 iref{tag} vb_cg{tag} vb_cs{tag} vb_casc{tag} vb3{tag} vb4{tag} vb_dac{tag} trim_in{tag} {bias}
xcore{tag} vdd 0 rfin{tag} outp{tag} outn{tag} vb_cg{tag} vb_cs{tag} vb_casc{tag} vb3{tag} vb4{tag} {hold} dfb_core
xdac{tag} vdd 0 vb_dac{tag} {code} trim_in{tag} trim_dac
xcmp{tag} vdd 0 outp{tag} outn{tag} 0 cmp{tag} balance_comparator
iref{tag} {supply} iref{tag} 50u
rs{tag} rfin{tag} in{tag} 50
cblock{tag} in{tag} 0 100p
xcl1{tag} outp{tag} 0 cap_cmim w=11.55u l=11.55u
xcl2{tag} outn{tag} 0 cap_cmim w=11.55u l=11.55u
"""

# d4 d3 d2 d1 d0, their complements, centre and centre_b at code 10000 with the half unit dumped
MID_CODE = "vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0"
STEP_CODE = "d4 0 0 0 0 d4_b vdd vdd vdd vdd vdd 0"

LOOPS = (("3", "r3"), ("4", "r4"))
HOLDS = (("on", "vdd"), ("off", "0"))


def subckt(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise SystemExit(f"bias_loop: no .subckt {name} in the netlist")
    return match[1].split(), match[2]


def open_bias(netlist, loop, replica):
    """bias_gen with the inverting input of amplifier xa<loop> fed from a new port."""
    ports, body = subckt(netlist, "bias_gen")
    amp = re.search(rf"(?im)^xa{loop}\s.*$", body)
    tokens = amp[0].split() if amp else []
    if replica not in tokens[1:-1]:
        raise SystemExit(f"bias_loop: bias_gen has no xa{loop} with {replica} on an input")
    inn = tokens.index(replica)
    opened = tokens[:inn] + [f"{replica}_open"] + tokens[inn + 1:]
    load = [f"{tokens[0]}_load"] + tokens[1:inn + 1] + ["dummy_out"] + tokens[inn + 2:]
    body = body.replace(amp[0], " ".join(opened))
    body += (f"lbreak {replica} {replica}_open 1g\n"
             f"cbreak loop_test {replica}_open 1\n"
             f"{' '.join(load)}\n")
    name = f"bias_gen_open{loop}"
    return name, f".subckt {name} {' '.join(ports)} loop_test\n{body}.ends {name}\n"


def simulate(folder, name, title, body, control):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], body=body, control=control))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise SystemExit(f"bias_loop: ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def loop_gain(folder, netlist):
    """Open-loop response of each load loop, hold switches closed and open."""
    cells, body, vectors = [], [], []
    for loop, replica in LOOPS:
        name, text = open_bias(netlist, loop, replica)
        cells.append(text)
        for hold, level in HOLDS:
            tag = f"_{loop}{hold}"
            body.append(ANALOG.format(tag=tag, supply="vdd", bias=name, hold=level, code=MID_CODE)
                        .replace(f" {name}\n", f" test{tag} {name}\n"))
            body.append(f"vtest{tag} test{tag} 0 dc 0 ac 1\n")
            vectors.append(f"v(xbias{tag}.{replica})")
    (folder / "cells.spice").write_text(netlist + "\n" + "\n".join(cells))
    control = ("ac dec 40 1e3 1e10\nset wr_vecnames\nset wr_singlescale\n"
               f"wrdata loop.dat {' '.join(vectors)}")
    simulate(folder, "loop", "loop gain", "vdd vdd 0 {vdd}\n" + "".join(body), control)
    data = wrdata.read(folder / "loop.dat")
    wrdata.require(data, ["frequency"] + vectors)
    freq = data["frequency"].real

    figures = {}
    for loop, replica in LOOPS:
        margins, ugfs, gains = [], [], []
        for hold, _ in HOLDS:
            gain = -data[f"v(xbias_{loop}{hold}.{replica})"]
            magnitude = np.abs(gain)
            if magnitude[0] <= 1:
                raise SystemExit(f"bias_loop: loop {loop} with hold {hold} has a DC loop gain of {magnitude[0]:.3g}")
            below = np.flatnonzero(magnitude < 1)
            if not below.size:
                raise SystemExit(f"bias_loop: loop {loop} with hold {hold} never falls under unity gain")
            cross = below[0]
            fraction = np.log(magnitude[cross - 1]) / np.log(magnitude[cross - 1] / magnitude[cross])
            ugf = np.exp(np.log(freq[cross - 1]) + fraction * np.log(freq[cross] / freq[cross - 1]))
            phase = np.unwrap(np.angle(gain))
            margins.append(180 + np.degrees(np.interp(np.log(ugf), np.log(freq), phase)))
            ugfs.append(ugf)
            gains.append(magnitude[0])
        worst = int(np.argmin(margins))
        figures[f"loop{loop}_pm_deg"] = margins[worst]
        figures[f"loop{loop}_ugf_mhz"] = ugfs[worst] / 1e6
        figures[f"loop{loop}_dc_gain_db"] = 20 * np.log10(min(gains))
    return figures


def msb_settling(folder):
    """Bit 4 into and out of the CS replica with the double feedback running."""
    body = ("vdd vdd 0 pwl(0 0 100n {vdd})\n"
            "vhold hold_src 0 pwl(0 0 1n {vdd} 800n {vdd} 800.5n 0)\nrhold hold_src hold 1k\n"
            "* bit 4 from high to low at 1.5 us (16 units in), back at 2.5 us, 0.2 ns edges through 1 kohm\n"
            "vd4 d4_src 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 2.5u 0 2.5002u {vdd})\nrd4 d4_src d4 1k\n"
            "vd4b d4b_src 0 pwl(0 0 1.5u 0 1.5002u {vdd} 2.5u {vdd} 2.5002u 0)\nrd4b d4b_src d4_b 1k\n"
            + ANALOG.format(tag="", supply="vdd", bias="bias_gen", hold="hold", code=STEP_CODE))
    control = ("save v(vb_cs) v(xcore.g2)\ntran 0.5n 3.5u 0 1n\nset wr_vecnames\nset wr_singlescale\n"
               "wrdata step.dat v(vb_cs) v(xcore.g2)")
    simulate(folder, "step", "msb step", body, control)
    data = wrdata.read(folder / "step.dat")
    wrdata.require(data, ["time", "v(vb_cs)", "v(xcore.g2)"])
    t = data["time"].real
    worst = 0.0
    for start, stop in ((1.5e-6, 2.5e-6), (2.5e-6, 3.5e-6)):
        window = (t > start - 200e-9) & (t < stop - 1e-9)
        for name in ("v(vb_cs)", "v(xcore.g2)"):
            trace = data[name].real
            before = timedomain.average(t, trace, start - 100e-9, start - 1e-9)
            final = timedomain.average(t, trace, stop - 100e-9, stop - 1e-9)
            unit = abs(final - before) / 16
            worst = max(worst, timedomain.settle_time(t[window], trace[window], final, unit / 4, start))
    return {"msb_settle_ns": worst * 1e9}


def startup(folder):
    """Supply ramp of 500 ns with the double feedback held: bias outputs against their final level, and
    each load replica's drain against the drop reference, which is where its amplifier must regulate."""
    outputs = ("vb_cg", "vb_cs", "vb_casc", "vb3", "vb4", "vb_dac")
    loops = ("xbias.vref", "xbias.r3", "xbias.r4")
    body = ("vdd vdd 0 pwl(0 0 500n {vdd})\nvbias vdd vdd_bias 0\n"
            + ANALOG.format(tag="", supply="vdd_bias", bias="bias_gen", hold="vdd", code=MID_CODE))
    names = [f"v({name})" for name in outputs + loops]
    control = (f"save {' '.join(names)} i(vbias)\ntran 0.5n 3u 0 2n\nset wr_vecnames\nset wr_singlescale\n"
               f"wrdata ramp.dat {' '.join(names)} i(vbias)")
    simulate(folder, "ramp", "start-up", body, control)
    data = wrdata.read(folder / "ramp.dat")
    wrdata.require(data, ["time", "i(vbias)"] + names)
    t = data["time"].real
    settle = 0.0
    for name in outputs:
        trace = data[f"v({name})"].real
        final = timedomain.average(t, trace, 2.8e-6, 3e-6)
        settle = max(settle, timedomain.settle_time(t, trace, final, 1e-3, 500e-9))
    reference = timedomain.average(t, data["v(xbias.vref)"].real, 2.8e-6, 3e-6)
    error = max(abs(timedomain.average(t, data[f"v({name})"].real, 2.8e-6, 3e-6) - reference) for name in loops[1:])
    # vbias carries the supply current of bias_gen and the reference current
    current = timedomain.average(t, data["i(vbias)"].real, 2.8e-6, 3e-6)
    return {"startup_settle_ns": settle * 1e9, "bias_current_ua": current * 1e6, "load_loop_error_mv": error * 1e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    figures = loop_gain(folder, netlist)
    (folder / "cells.spice").write_text(netlist)
    figures.update(msb_settling(folder))
    figures.update(startup(folder))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
