#!/usr/bin/env python3
"""Figures of the lna benches from the tables that their decks write into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError, rf, timedomain, wrdata
from measure import netlist as spice
from measure import noise as noise_sources

F_RF = 900e6


def folder():
    """The run folder of the deck, or the current one when a post script is run by hand."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def table(name, vectors):
    data = wrdata.read(folder() / name)
    wrdata.require(data, vectors)
    return data


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def noise():
    gain = table("noise_gain.dat", ["frequency", "v(src)", "v(outp)", "v(outn)"])
    density = table("noise.dat", ["frequency", "onoise_spectrum"])
    freq = gain["frequency"].real
    h_emf = (gain["v(outp)"] - gain["v(outn)"]) / gain["v(src)"]
    if not np.allclose(freq, density["frequency"].real):
        raise SystemExit("noise: the gain and noise sweeps have different frequencies")
    show("nf_db", rf.noise_figure_db_quiet_port(freq, density["onoise_spectrum"].real, h_emf, F_RF))

    values = noise_sources.read_print(folder() / "noise_shares.txt")
    if "onoise_rs" in values:
        raise MeasureError("the port resistor rs makes noise, so the figures would count it twice; give it noisy=0")
    reference = noise_sources.port_noise_power(rf.at_frequency(freq, h_emf, F_RF))
    shares = noise_sources.shares(values, device_group(), reference, F_RF)
    show("noise_factor_minus_one", sum(shares.values()))
    for group in NOISE_GROUPS:
        show(f"noise_share_{group}", shares.get(group, 0.0))


NOISE_GROUPS = ["m1", "m2", "m2c", "m3", "m4", "r5", "rp3", "rp4", "rg2", "rb", "bias", "dac", "comparator", "other"]
BLOCK_GROUPS = {"bias_gen": "bias", "trim_dac": "dac", "balance_comparator": "comparator"}
NOISE_INSTANCE = "xlna"


def device_group():
    """A function from an ngspice noise source to its group, from the netlist that was simulated."""
    cells = Path(os.environ.get("SIGNOFF_NETLIST", folder() / "cells.spice"))
    try:
        core = spice.noise_groups(spice.subcircuit(cells.read_text(), "dfb_core"))
    except FileNotFoundError:
        raise SystemExit(f"noise: {cells} is missing") from None
    analog = spice.subcircuit((ROOT / "circuits" / "lna_top.spice").read_text(), "lna_analog")
    blocks = {spice.instance(analog, cell): group for cell, group in BLOCK_GROUPS.items()}
    core_instance = spice.instance(analog, "dfb_core")

    def group(source):
        # sources are named type.instance.instance...device, so n.xlna.xcore.xm1.nsg13_lv_nmos
        path = source.split(".")[1:]
        if len(path) < 3 or path[0] != NOISE_INSTANCE:
            return "other"
        if path[1] == core_instance:
            return core.get(path[2], "other")
        return blocks.get(path[1], "other")

    return group


WHOLE = ["time", "v(vdd)", "v(clk)", "v(rst_n)", "v(rfin)", "v(outp)", "v(outn)", "v(cal_done)", "v(xlna.strobe)",
         "v(xlna.cmp)", "v(xlna.clk_cmp)", "v(grid)", "i(vdd)"] + [f"v(trim{bit})" for bit in range(5)]


def whole_circuit(name):
    """Figures of a power-up, calibration and tone record."""
    data = table(name, WHOLE)
    t, supply = data["time"], data["v(vdd)"]
    vdd = float(supply[-1])
    half = vdd / 2
    diff = data["v(outp)"] - data["v(outn)"]

    ramp_end = float(t[np.argmax(supply >= 0.999 * vdd)])
    release = timedomain.first_crossing_after(t, data["v(rst_n)"], half, "rise", t[0])
    done = timedomain.first_crossing_after(t, data["v(cal_done)"], half, "rise", release)
    first_strobe = timedomain.first_crossing_after(t, data["v(xlna.clk_cmp)"], half, "rise", release)
    grid = timedomain.crossings(t, data["v(grid)"], 0.5, "rise")
    tone_start, tone_stop = float(grid[0]), float(grid[-1])

    # before trim: the reset code 10000 just ahead of the first strobe
    before = timedomain.average(t, diff, first_strobe - 100e-9, first_strobe)
    # settled: both outputs within 1 mV, and their difference within 0.5 mV, of their level at the first strobe
    settle = 0.0
    for trace, tolerance in ((data["v(outp)"], 1e-3), (data["v(outn)"], 1e-3), (diff, 0.5e-3)):
        level = float(np.interp(first_strobe, t, trace))
        early = t <= first_strobe
        settle = max(settle, timedomain.settle_time(t[early], trace[early], level, tolerance, ramp_end))
    after = timedomain.average(t, diff, done + 50e-9, tone_start - 10e-9)

    # the first 10 ns of the tone are left out while the dc block and the outputs take it up
    window = (tone_start + 10e-9, tone_stop)
    gain = 20 * np.log10(timedomain.tone_amplitude(t, diff, F_RF, *window)
                         / timedomain.tone_amplitude(t, data["v(rfin)"], F_RF, *window))
    power = timedomain.average(t, -data["i(vdd)"] * supply, *window)
    code = sum(int(data[f"v(trim{bit})"][-1] > half) << bit for bit in range(5))
    figures = {
        "settle_ns": settle * 1e9,
        "first_strobe_ns": (first_strobe - ramp_end) * 1e9,
        "cal_cycles": timedomain.cycle_count(t, data["v(clk)"], release, done, half),
        "offset_before_mv": abs(before) * 1e3,
        "offset_after_mv": abs(after) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_signed_mv": after * 1e3,
        "tone_gain_db": gain,
        "power_mw": power * 1e3,
        "code": code,
    }
    plot(data, half, folder() / name.replace(".dat", ".png"))
    return figures


def plot(data, half, path):
    """Outputs, strobe, decision and code against time, for the datasheet and the review."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    t = data["time"] * 1e6
    code = sum((data[f"v(trim{bit})"] > half).astype(int) << bit for bit in range(5))
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 6), dpi=80)
    axes[0].plot(t, data["v(outp)"], label="outp")
    axes[0].plot(t, data["v(outn)"], label="outn")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(t, data["v(xlna.clk_cmp)"], label="comparator clock")
    axes[1].plot(t, data["v(xlna.cmp)"] + 1.5 * half * 2, label="cmp")
    axes[1].plot(t, data["v(cal_done)"] + 3 * half * 2, label="cal_done")
    axes[1].set_yticks([])
    axes[1].legend(loc="upper left", fontsize="small")
    axes[2].step(t, code, where="post")
    axes[2].set_ylabel("trim code")
    axes[2].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def startup():
    figures = whole_circuit("startup.dat")
    for name in ("settle_ns", "first_strobe_ns", "cal_cycles", "offset_before_mv", "offset_after_mv", "offset_before_signed_mv",
                 "offset_after_signed_mv", "tone_gain_db", "code"):
        show(name, figures[name])


def sim():
    figures = whole_circuit("sim.dat")
    show("gain_db", figures["tone_gain_db"])
    for name in ("power_mw", "cal_cycles", "offset_before_signed_mv", "offset_after_signed_mv", "code"):
        show(name, figures[name])


BURSTS = 8
SUPPLY_STEPS = 2
LEVEL_WINDOW = 40e-9
OUTPUT_TOLERANCE = 2e-3
DIFFERENCE_TOLERANCE = 1e-3
TAIL = 100e-9
HOLD = 50e-9
LIMIT_CYCLE_SWING = 20e-3


def overload_events(t, source, supply):
    """(start, stop) of every burst and supply step, in time order."""
    bursts = timedomain.active_windows(t, source, 1e-4, 5e-9)
    nominal = float(supply[-1])
    ramp_end = float(t[np.argmax(supply >= nominal * (1 - 1e-3))])
    late = t >= ramp_end
    steps = timedomain.active_windows(t[late], supply[late] - nominal, 1e-3 * nominal, 5e-9)
    if len(bursts) != BURSTS or len(steps) != SUPPLY_STEPS:
        raise MeasureError(f"found {len(bursts)} bursts and {len(steps)} supply steps, expected {BURSTS} and {SUPPLY_STEPS}")
    return sorted(bursts + steps)


def overload():
    data = table("overload.dat", ["time", "v(vdd)", "v(src)", "v(outp)", "v(outn)"])
    t = data["time"]
    outputs = {"outp": data["v(outp)"], "outn": data["v(outn)"], "difference": data["v(outp)"] - data["v(outn)"]}
    tolerances = {"outp": OUTPUT_TOLERANCE, "outn": OUTPUT_TOLERANCE, "difference": DIFFERENCE_TOLERANCE}
    events = overload_events(t, data["v(src)"], data["v(vdd)"])

    worst_recovery, worst_shift, unsettled = 0.0, 0.0, 0
    for index, (start, stop) in enumerate(events):
        following = events[index + 1][0] if index + 1 < len(events) else float(t[-1])
        recovery = 0.0
        for name, trace in outputs.items():
            level = timedomain.average(t, trace, start - LEVEL_WINDOW, start)
            recovery = max(recovery, timedomain.recovery_time(t, trace, level, tolerances[name], stop, following, HOLD))
        shift = (timedomain.average(t, outputs["difference"], following - LEVEL_WINDOW, following)
                 - timedomain.average(t, outputs["difference"], start - LEVEL_WINDOW, start))
        # an output that has not settled 50 ns before the next event counts as the whole quiet time, which fails the row
        shown = f"{recovery * 1e9:.1f} ns" if np.isfinite(recovery) else f"over {(following - stop) * 1e9:.0f} ns"
        print(f"event {index + 1} from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: recovery {shown}, offset shift {shift * 1e3:.3f} mV")
        worst_recovery = max(worst_recovery, min(recovery, following - stop))
        unsettled += int(not np.isfinite(recovery))
        worst_shift = max(worst_shift, abs(shift))

    swing = max(timedomain.peak_to_peak(t, outputs[name], t[-1] - TAIL, t[-1]) for name in ("outp", "outn"))
    show("recovery_ns", worst_recovery * 1e9)
    show("unsettled_events", unsettled)
    show("offset_shift_mv", worst_shift * 1e3)
    show("end_swing_mv", swing * 1e3)
    show("limit_cycle", int(swing > LIMIT_CYCLE_SWING))


BENCHES = {"noise": noise, "overload": overload, "startup": startup, "sim": sim}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except MeasureError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
