#!/usr/bin/env python3
"""Figures of the lna benches from the tables that their decks write into SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import rf, timedomain, wrdata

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


def ac():
    data = table("ac.dat", ["frequency", "v(src)", "v(in)", "v(rfin)", "v(outp)", "v(outn)"])
    freq = data["frequency"].real
    diff = data["v(outp)"] - data["v(outn)"]
    gain = diff / data["v(rfin)"]
    show("gain_db", rf.gain_db(freq, gain, F_RF))
    show("gain_emf_db", rf.gain_db(freq, diff / data["v(src)"], F_RF))
    show("s11_max_db", rf.worst_db(freq, rf.s11_db(data["v(in)"], data["v(src)"]), 0.4e9, 0.9e9))
    show("bw_ghz", rf.bandwidth_hz(freq, gain, 0.1e9, 1e9) / 1e9)


def noise():
    gain = table("noise_gain.dat", ["frequency", "v(src)", "v(outp)", "v(outn)"])
    density = table("noise.dat", ["frequency", "onoise_spectrum"])
    h_emf = (gain["v(outp)"] - gain["v(outn)"]) / gain["v(src)"]
    if not np.allclose(gain["frequency"].real, density["frequency"].real):
        raise SystemExit("noise: the gain and noise sweeps have different frequencies")
    show("nf_db", rf.noise_figure_db_from_density(density["frequency"].real, density["onoise_spectrum"].real, h_emf, F_RF))
    for group, share in noise_shares(folder() / "noise_shares.txt").items():
        show(f"noise_share_{group}_pct", share)


NOISE_GROUPS = {"m1": ".xcore.xm1.", "m2": ".xcore.xm2.", "m3": ".xcore.xm3.", "m4": ".xcore.xm4.", "r5": ".xcore.xr5.",
                "core_rppd": ".xcore.xr", "dac": ".xdac.", "bias": ".xbias.", "source": "rs"}


def noise_shares(path):
    """Output noise power over 800 to 1000 MHz by device group, in percent of the total."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SystemExit(f"noise: {path} is missing") from None
    powers, total = dict.fromkeys(NOISE_GROUPS, 0.0), None
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise SystemExit(f"noise: unreadable line in {path}: {line}") from None
        if name == "onoise_total":
            total = number ** 2
            continue
        device = name.removeprefix("onoise_total_")
        if device != "rs" and not device.endswith(("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1")):
            continue
        for group, marker in NOISE_GROUPS.items():
            if (device == marker) if group == "source" else marker in device:
                powers[group] += number ** 2
                break
    if not total:
        raise SystemExit(f"noise: no total output noise in {path}")
    return {group: 100 * power / total for group, power in powers.items()}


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


BENCHES = {"ac": ac, "noise": noise, "startup": startup, "sim": sim}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
