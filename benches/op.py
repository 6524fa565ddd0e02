#!/usr/bin/env python3
"""Operating point of lna_analog at codes 00000, 10000 and 11111, on a schematic or an extracted core.

The deck is benches/op_deck.sp. An extracted core has its devices renamed and split into fingers, so
each probe of a core device there is expanded to every finger of that device, found by the nets that
it touches: currents and transconductances add up over the fingers, voltages are read on the first.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, ngspice
from measure import netlist as spice

PROBE = re.compile(r"@n\.xmid\.xcore\.(xm1|xm2c|xm2|xm3|xm4)\.(nsg13_lv_[np]mos)\[(\w+)\]")
MEAS = re.compile(r"^meas tran (\w+) find (@n\.xmid\.xcore\.\S+) at=(\S+)$")
SUMMED = ("ids", "gm", "gds")
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:e[-+]?\d+)?)$", re.M)


def fingers(core):
    """{schematic device name: instance names of its fingers} for the probed core devices."""
    found = {}
    for name, group in spice.noise_groups(core).items():
        if group in ("m1", "m2", "m2c", "m3", "m4"):
            found.setdefault("x" + group, []).append(name.lower())
    missing = {"xm1", "xm2", "xm2c", "xm3", "xm4"} - set(found)
    if missing:
        raise MeasureError(f"op: no device of {', '.join(sorted(missing))} in dfb_core")
    return found


def expand(deck, devices):
    """The deck with every core probe turned into probes of that device's fingers."""
    def probes(match):
        return [f"@n.xmid.xcore.{finger}.{match[2]}[{match[3]}]" for finger in devices[match[1]]]

    lines = []
    for line in deck.splitlines():
        measured = MEAS.match(line)
        if measured and PROBE.fullmatch(measured[2]):
            name, probe, at = measured.groups()
            match = PROBE.fullmatch(probe)
            parts = [f"{name}_f{index}" for index in range(len(devices[match[1]]))]
            for part, each in zip(parts, probes(match)):
                lines.append(f"meas tran {part} find {each} at={at}")
            terms = parts if match[3] in SUMMED else parts[:1]
            lines.append(f"let {name} = " + " + ".join(f"abs({part})" for part in terms))
        elif line.startswith("save ") and PROBE.search(line):
            lines.append(PROBE.sub(lambda match: " ".join(probes(match)), line))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    core = spice.subcircuit(cells.read_text(), "dfb_core")
    template = (ROOT / "benches" / "op_deck.sp").read_text()
    # the models, the cells and the supply of the corner come from the sign-off header and netlist
    body = [line for line in template.splitlines() if not line.startswith((".lib ", ".include ", ".param vdd="))]
    analog = spice.subcircuit((ROOT / "circuits" / "lna_top.spice").read_text(), "lna_analog")
    deck = "\n".join([body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {cells}", analog.text()] + body[1:])
    log = ngspice.run(folder, "op", expand(deck, fingers(core)))
    figures = FIGURE.findall(log)
    if not figures:
        raise MeasureError("op: the deck printed no figures")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"op: {error}")
