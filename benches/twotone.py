#!/usr/bin/env python3
"""Two-tone intercept of lna_analog on the transistors, at mid code and two input levels."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, linearity, ngspice, wrdata
from measure import netlist as spice

TONES = (895e6, 905e6)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
# at -24 dBm the fifth-order products are 24 dB under the third-order ones and the slope from -30 dBm
# is 2.65, so both levels sit where the third-order terms rule
LEVELS_DBM = (-36.0, -30.0)
# the coupling and gate-bias corners sit near 8 to 20 MHz, and every mixing product of the tones
# lies on a 5 MHz grid, so the window is one whole period of that grid
SETTLE = 100e-9
WINDOW = 200e-9
MAX_STEP = 20e-12

DECK = """twotone: lna_analog at mid code, two tones of {level:g} dBm each
.include {header}
.include {cells}
{analog}
vdd vdd 0 {{vdd}}

* code 10000 on the rails, double feedback active, comparator clock held low
iref vdd iref 50u
xlna vdd 0 rfin outp outn iref 0 clk cmp vdd 0 0 0 0 0 vdd vdd vdd vdd vdd 0 lna_analog
rclk clk 0 100

* two tones in series behind 50 ohm, off-chip dc block
vtone1 src mid dc 0 sin(0 {emf:.6g} {f1:g} 0 0 0)
vtone2 mid 0 dc 0 sin(0 {emf:.6g} {f2:g} 0 0 0)
rs src in 50
cblock in rfin 100p

* mixer loads
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u
.option num_threads=1

.control
save v(rfin) v(outp) v(outn)
tran {step:g} {stop:g} 0 {step:g}
rusage trantime tranpoints rejected
set wr_vecnames
set wr_singlescale
wrdata {name}.dat v(rfin) v(outp) v(outn)
.endc
.end
"""


def deck(name, level, cells, analog):
    return DECK.format(level=level, header=os.environ["SIGNOFF_HEADER"], cells=cells, analog=analog,
                       emf=linearity.tone_emf(level), f1=TONES[0], f2=TONES[1], step=MAX_STEP,
                       stop=SETTLE + WINDOW, name=name)


def tones(path, settle=SETTLE, window=WINDOW):
    """Output amplitudes at the tones and the third-order products, and the tones at rfin."""
    data = wrdata.read(path)
    t, rfin, outp, outn = (vector.real for vector in wrdata.require(data, ["time", "v(rfin)", "v(outp)", "v(outn)"]))
    output = linearity.tone_amplitudes(t, outp - outn, TONES + PRODUCTS, settle, settle + window)
    pin = linearity.tone_amplitudes(t, rfin, TONES, settle, settle + window)
    return output[:2], output[2:], pin


def figures(records):
    """Figures from the records of the low and the high level, each (fundamentals, products, rfin tones)."""
    low, high = records
    found = linearity.two_level_iip3((LEVELS_DBM[0], low[0], low[1]), (LEVELS_DBM[1], high[0], high[1]))
    if min(low[2]) <= 0:
        raise MeasureError(f"no tone at rfin ({low[2]})")
    gain = math.sqrt(low[0][0] / low[2][0] * low[0][1] / low[2][1])
    return {**found, "iip3_dbm": found["iip3_low_dbm"], "tone_gain_db": 20 * math.log10(gain)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    analog = spice.subcircuit((ROOT / "circuits" / "lna_top.spice").read_text(), "lna_analog").text()
    names = [f"twotone_{index}" for index in range(len(LEVELS_DBM))]

    # one ngspice process a level, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(ngspice.run, folder, name, deck(name, level, cells, analog), 15)
                for name, level in zip(names, LEVELS_DBM)]
        for run in runs:
            run.result()

    found = figures([tones(folder / f"{name}.dat") for name in names])

    # the model at the same corner and the same two levels, from its own block runs
    from benches import model
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    card, c_load, _ = model.characterise(folder, cells, vdd)
    model.run_model(folder, card, vdd, temp, c_load)
    predicted = model.two_tone(folder)
    found.update({f"model_{name}": value for name, value in predicted.items()})
    found["model_iip3_error_db"] = max(abs(predicted[name] - found[name]) for name in ("iip3_low_dbm", "iip3_high_dbm"))

    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"twotone: {error}")
