#!/usr/bin/env python3
"""Verilog-A model of the core with its parameters from block runs at the corner, beside the extracted core."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure import MeasureError, devices, linearity, ngspice, rf, timedomain, trim, wrdata
from measure import netlist as spice
from measure import noise as noise_values
from benches import twotone

F_RF = 900e6
F_LONE = 100e6
REFERENCE_CODE = 16
SWEEP = (-0.1, 0.1, 0.005)

MODEL_NODES = ["rfin", "vb_cg", "g2", "d2", "vb_casc", "outp", "outn", "g3", "g4"]
COUPLINGS = {("rfin", "g2"): "c_in", ("outn", "g3"): "c_c3", ("outp", "g4"): "c_c4", ("vb_cg", "rfin"): "c_gs1",
             ("vb_cg", "outp"): "c_gd1", ("g2", "d2"): "c_gd2", ("vb_casc", "d2"): "c_gs2c",
             ("vb_casc", "outn"): "c_gd2c", ("g3", "outp"): "c_gd3", ("g4", "outn"): "c_gd4",
             ("rfin", "outp"): "c_rfin_outp", ("outp", "outn"): "c_outp_outn"}
CONDUCTANCES = {"rfin": "g5", "g2": "g_rg2", "outp": "g_rp3", "outn": "g_rp4", "g3": "g_rb3", "g4": "g_rb4"}
BIAS = {"vb_cg": "g_cg", "vb_casc": "g_casc"}
# terminals of each device on the model's nodes: drain, gate, source
TERMINALS = {"m1": ("outp", "vb_cg", "rfin"), "m2": ("d2", "g2", "vss"), "m2c": ("outn", "vb_casc", "d2"),
             "m3": ("outp", "g3", "vdd"), "m4": ("outn", "g4", "vdd")}
GROUPS = ["m1", "m2", "m2c", "m3", "m4"]
PARAMETERS = ["ids", "gm", "gmb", "gds", "cgg", "cgd", "cdg", "cgs", "csg", "cdd", "css", "cgsol", "cgdol", "cjd", "cjs",
              "sid", "sfl"]
INNER = {"n": "nsg13_lv_nmos", "p": "nsg13_lv_pmos"}

# lone copies for the polynomial terms: how each net that moves follows the gate drive u and the drain
# drive v of its device (vgs and vds, or vsg and vsd, about the operating point)
DRIVES = {"m1": {"rfin": (-1, 0), "outp": (-1, 1)}, "m2": {"g2": (1, 0)}, "m2c": {"d2": (-1, 0), "outn": (-1, 1)},
          "m3": {"g3": (-1, 0), "outp": (0, -1)}, "m4": {"g4": (-1, 0), "outn": (0, -1)}}
# the net whose source carries the device current, and the sign that turns it into the model's current
CURRENT = {"m1": ("outp", -1), "m2": ("d2", -1), "m2c": ("outn", -1), "m3": ("outp", 1), "m4": ("outn", 1)}
SUFFIX = {"m1": "1", "m2": "2", "m2c": "2c", "m3": "3", "m4": "4"}
# terms of each order in u and v, as the model names them
TERMS = {(2, 0): "kgg", (1, 1): "kgd", (0, 2): "kdd", (3, 0): "kggg", (2, 1): "kggd", (1, 2): "kgdd", (0, 3): "kddd"}
DRAIN_SWEEP = (-0.15, 0.15, 0.015)
# the model's soft limit on each drive: past the 0.17 V that the outputs swing at -24 dBm a tone,
# 6 dB above the upper two-tone level, so that it holds the dc solution near the operating point
# and leaves the signal alone
LIMIT = 0.3

# the same small-signal runs on the circuit and on the model, into files named with the prefix
SMALL_SIGNAL = """set wr_vecnames
set wr_singlescale
ac lin 51 400e6 900e6
wrdata {prefix}band.dat v(src) v(in) v(rfin) v(outp) v(outn)
ac dec 50 1e8 1e10
wrdata {prefix}wide.dat v(rfin) v(outp) v(outn)
ac lin 3 800e6 1000e6
wrdata {prefix}noise_gain.dat v(src) v(outp) v(outn)
noise v(outp,outn) vsrc lin 3 800e6 1000e6
setplot previous
wrdata {prefix}noise.dat onoise_spectrum"""

CIRCUIT = """model: lna_analog at mid code, operating point, trim codes, ac and noise
.include {header}
.include {cells}
{analog}
vdd vdd 0 {vdd}
iref vdd iref 50u
{codes}
xlna vdd 0 rfin outp outn iref 0 clk cmp d4 d3 d2 d1 d0 d4_b d3_b d2_b d1_b d0_b centre centre_b lna_analog
rclk clk 0 100

* 50 ohm port with an off-chip dc block, noiseless (its noise is added at 290 K)
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
cblock in rfin 100p

* mixer loads
xcl1 outp 0 cap_cmim w=11.55u l=11.55u
xcl2 outn 0 cap_cmim w=11.55u l=11.55u

* klu gives wrong .noise results
.option num_threads=1 sparse

.control
op
print {nodes} > nodes.txt
{device_prints}
{small_signal}

* every code with the half unit out, then in
dc vcode 0 {last} 1
wrdata trim_out.dat v(outp) v(outn)
alter vhalf dc = 1
dc vcode 0 {last} 1
wrdata trim_in.dat v(outp) v(outn)
.endc
.end
"""

LONE = """model: lone copies of the core's devices at their operating point
.include {header}
.include {cells}
vgate gate 0 dc 0
vdrain drain 0 dc 0
{lone}
.option num_threads=1

.control
set wr_vecnames
set wr_singlescale
dc vgate {start} {stop} {step} vdrain {drain_start} {drain_stop} {drain_step}
wrdata sweep.dat v(gate) v(drain) {sweep_currents}
ac lin 1 {f_lone} {f_lone}
wrdata lone.dat {ac_currents}
.endc
.end
"""

MODEL = """model: the Verilog-A model at mid code, ac, noise, two tones and the code sweep
.temp {temp}
.option num_threads=1 reltol=1e-4 method=gear
.model lna lna_model {card}
vdd vdd 0 {vdd}
{codes}
nlna vdd 0 rfin outp outn d4 d3 d2 d1 d0 centre lna

* 50 ohm port, noiseless
vsrc src 0 dc 0 ac 1
rs src in 50 noisy=0
cblock in rfin 100p

* mixer loads, as measured on the kit's capacitor
cl1 outp 0 {c_load}
cl2 outn 0 {c_load}

* a copy of the model for each two-tone level, with its own port and loads
{two_tone}

.control
pre_osdi {osdi}
op
print v(rfin) v(outp) v(outn) > model_op.txt
{small_signal}
tran {step:g} {stop:g} 0 {step:g}
wrdata model_tran.dat {tone_outputs}

* every code with the half unit out
dc vcode 0 {last} 1
wrdata model_trim.dat v(outp) v(outn)
.endc
.end
"""

TONE_COPY = """nlna_{tag} vdd 0 rfin_{tag} outp_{tag} outn_{tag} d4 d3 d2 d1 d0 centre lna
vtone1_{tag} src_{tag} mid_{tag} dc 0 sin(0 {emf:.6g} {f1:g} 0 0 0)
vtone2_{tag} mid_{tag} 0 dc 0 sin(0 {emf:.6g} {f2:g} 0 0 0)
rs_{tag} src_{tag} in_{tag} 50 noisy=0
cblock_{tag} in_{tag} rfin_{tag} 100p
cl1_{tag} outp_{tag} 0 {c_load}
cl2_{tag} outn_{tag} 0 {c_load}"""

STARTUP = """model start-up: the search through d_cosim against the model's balance sign
.temp {temp}
.option num_threads=1 reltol=1e-4 method=gear
.model lna lna_model {card}
vdd vdd 0 {vdd}

* 20 MHz clock from 100 ns, reset released at 212 ns, 0.5 ns edges
vclk clk 0 pulse(0 {vdd} 100n 0.5n 0.5n 24.5n 50n)
vrst rst_n 0 pwl(0 0 212n 0 212.5n {vdd})

nlna vdd 0 rfin outp outn trim4 trim3 trim2 trim1 trim0 cal_done lna
rs in 0 50
cblock in rfin 100p
cl1 outp 0 {c_load}
cl2 outn 0 {c_load}

* search
aadc [clk rst_n] [clk_d rst_d] logic_adc
asearch [rst_d cmp_d clk_d] [hold_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] search
adac [done_d trim4_d trim3_d trim2_d trim1_d trim0_d strobe_d clk_cmp_d] [cal_done trim4 trim3 trim2 trim1 trim0 strobe clk_cmp] logic_dac
.model logic_adc adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p
.model search d_cosim simulation="ivlng" delay=100p sim_args=["{vvp}"]
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={half} input_load=1f t_rise=100p t_fall=100p

* balance comparator: the sign of outp - outn latched on the rising edge of clk AND strobe;
* the search reads it at the next rising clock edge
abalance [%vd(outp outn)] [balance_d] balance_adc
astrobe [clk_d strobe_d] clk_cmp_d strobe_and
alatch balance_d clk_cmp_d null null cmp_d null balance_latch
.model balance_adc adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model strobe_and d_and rise_delay=50p fall_delay=50p input_load=1f
.model balance_latch d_dff clk_delay=200p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p

.control
pre_osdi {osdi}
tran 0.1n 2.8u 0 1n
set wr_vecnames
set wr_singlescale
wrdata startup.dat v(clk) v(rst_n) v(outp) v(outn) v(cal_done) v(clk_cmp) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
"""


def code_pins(vdd):
    """Sources of the DAC pins from a code voltage and a half-unit voltage, so that a dc sweep steps the code."""
    lines = [f"vcode code 0 dc {REFERENCE_CODE}", "vhalf half 0 dc 0"]
    for bit in range(trim.BITS):
        level = f"floor(v(code)/{2 ** bit}+0.01)-2*floor(v(code)/{2 ** (bit + 1)}+0.01)"
        lines.append(f"bd{bit} d{bit} 0 v={vdd:g}*({level})")
        lines.append(f"bd{bit}_b d{bit}_b 0 v={vdd:g}-v(d{bit})")
    lines.append(f"bcentre centre 0 v={vdd:g}*(1-v(half))")
    lines.append(f"bcentre_b centre_b 0 v={vdd:g}*v(half)")
    return "\n".join(lines)


def circuit_deck(cells, analog, core, vdd, fingers):
    codes = code_pins(vdd)
    nodes = " ".join(probe for probe in node_probes(core).values())
    prints = []
    for group in GROUPS:
        for path, model in fingers[group]:
            probes = " ".join(f"@n.{path}.{model}[{name}]" for name in PARAMETERS)
            prints.append(f"print {probes} >> devices.txt")
    return CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], cells=cells, analog=analog, vdd=f"{vdd:g}", codes=codes,
                          nodes=nodes, device_prints="\n".join(prints), last=trim.CODES - 1,
                          small_signal=SMALL_SIGNAL.format(prefix=""))


def node_probes(core):
    """{core net: probe in the circuit deck} of every named net that a core device or passive touches."""
    nets = {spice.base(node) for item in core.elements for node in item.nodes if not spice.base(node).startswith("net")}
    probes = {}
    for net in sorted(nets - {"vss", "dfb_hold", "0"}):
        if net in ("vdd", "rfin", "outp", "outn"):
            probes[net] = f"v({net})"
        elif net in core.ports:
            probes[net] = f"v(xlna.{net})"
        else:
            probes[net] = f"v(xlna.xcore.{net})"
    return probes


def core_fingers(core):
    """{group: [(instance path, inner model)]} of the core devices, found by the nets that they touch."""
    groups = spice.noise_groups(core)
    items = {item.name: item for item in core.elements}
    found = {group: [] for group in GROUPS}
    for name, group in groups.items():
        if group in found:
            found[group].append((f"xlna.xcore.{name}", INNER[items[name].polarity]))
    missing = [group for group, members in found.items() if not members]
    if missing:
        raise MeasureError(f"model: no device of {', '.join(missing)} in dfb_core")
    return found


def lone_deck(cells, core, voltages):
    """Lone copies at the operating point: the four transconductors on the sweep, the passives on ac sources."""
    groups = spice.noise_groups(core)
    lines, sweep_currents, ac_probes = [], [], {}

    def source(name, node, net, drive=None, ac=False):
        base = "0"
        if drive:
            base = f"{name}_drive"
            lines.append(f"b{name} {base} 0 v={drive[0]}*v(gate)+{drive[1]}*v(drain)")
        lines.append(f"v{name} {node} {base} dc {voltages[net]:.9g}" + (" ac 1" if ac else ""))

    for group, drives in DRIVES.items():
        members = [item for item in core.elements if groups[item.name] == group]
        used = sorted({spice.base(node) for item in members for node in item.nodes} - {"vss"})
        for net in used:
            source(f"{group}_{net}", f"{group}_{net}", net, drive=drives.get(net))
        for item in members:
            nodes = ["0" if spice.base(node) == "vss" else f"{group}_{spice.base(node)}" for node in item.nodes]
            lines.append(" ".join([f"x{group}_{item.name}", *nodes, item.model, *item.rest]))
        sweep_currents.append(f"i(v{group}_{CURRENT[group][0]})")

    # passives with an end on a model node, driven from that end
    index = 0
    for item in core.elements:
        if item.model not in ("rppd", "cap_cmim"):
            continue
        ends = [spice.base(node) for node in item.terminals()]
        driven = [net for net in ends if net in MODEL_NODES]
        if not driven:
            continue
        tag = f"p{index}"
        index += 1
        for net in sorted({spice.base(node) for node in item.nodes} - {"vss"}):
            source(f"{tag}_{net}", f"{tag}_{net}", net, ac=net == driven[0])
        nodes = ["0" if spice.base(node) == "vss" else f"{tag}_{spice.base(node)}" for node in item.nodes]
        lines.append(" ".join([f"x{tag}", *nodes, item.model, *item.rest]))
        other = driven[1] if len(driven) > 1 else None
        ac_probes[f"i(v{tag}_{driven[0]})"] = (driven[0], other, item.model)

    # bias_gen with the DAC at mid code, its vb_cg or vb_casc output held at the operating point
    for port in BIAS:
        tag = f"b_{port}"
        pins = ["vdd", "0", "0", "0", "0", "0", "vdd", "vdd", "vdd", "vdd", "vdd", "0"]
        pins = [f"{tag}_vdd" if pin == "vdd" else pin for pin in pins]
        lines += [f"v{tag}_vdd {tag}_vdd 0 dc {voltages['vdd']:.9g}", f"i{tag} {tag}_vdd {tag}_iref 50u",
                  f"x{tag} {tag}_vdd 0 {tag}_iref {tag}_vb_cg {tag}_vb_cs {tag}_vb_casc {tag}_vb3 {tag}_vb4 "
                  f"{tag}_vb_dac {tag}_trim_in bias_gen",
                  f"x{tag}_dac {tag}_vdd 0 {tag}_vb_dac {' '.join(pins)} {tag}_trim_in trim_dac"]
        for held in BIAS:
            lines.append(f"v{tag}_{held} {tag}_{held} 0 dc {voltages[held]:.9g}" + (" ac 1" if held == port else ""))
        ac_probes[f"i(v{tag}_{port})"] = (port, None, "bias_gen")

    # the mixer load as the kit draws it
    lines.append("vload load 0 dc 0 ac 1")
    lines.append("xload load 0 cap_cmim w=11.55u l=11.55u")
    ac_probes["i(vload)"] = ("load", None, "cap_cmim")
    deck = LONE.format(header=os.environ["SIGNOFF_HEADER"], cells=cells, lone="\n".join(lines), start=SWEEP[0],
                       stop=SWEEP[1], step=SWEEP[2], drain_start=DRAIN_SWEEP[0],
                       drain_stop=DRAIN_SWEEP[1], drain_step=DRAIN_SWEEP[2], f_lone=f"{F_LONE:g}", sweep_currents=" ".join(sweep_currents),
                       ac_currents=" ".join(ac_probes))
    return deck, sweep_currents, ac_probes


def wire_capacitances(core):
    """Plain and cparasitic capacitors of the netlist, as (net, net, farad)."""
    found = []
    for item in core.elements:
        if item.kind != "cap" or item.model == "cap_cmim":
            continue
        if item.model == "cparasitic":
            values = [token.split("=", 1)[1] for token in item.rest if token.startswith("c=")]
        else:
            values = item.rest[:1]
        if len(values) != 1:
            raise MeasureError(f"model: cannot read the capacitance of {item.text()!r}")
        found.append((spice.base(item.nodes[0]), spice.base(item.nodes[1]), spice_number(values[0])))
    return found


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * suffixes[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"model: unreadable number {text!r}") from None


class Capacitances:
    """Capacitance of each model node to ground, and between the named pairs; other pairs go to ground."""

    def __init__(self):
        self.ground = {node: 0.0 for node in MODEL_NODES}
        self.between = {name: 0.0 for name in COUPLINGS.values()}

    def add(self, first, second, value):
        if first in MODEL_NODES and second in MODEL_NODES:
            name = COUPLINGS.get((first, second)) or COUPLINGS.get((second, first))
            if name:
                self.between[name] += value
            else:
                self.ground[first] += value
                self.ground[second] += value
        elif first in MODEL_NODES:
            self.ground[first] += value
        elif second in MODEL_NODES:
            self.ground[second] += value


def parameters(folder, core, fingers):
    """The model card from the circuit and lone-copy runs."""
    values = noise_values.read_print(folder / "devices.txt")
    probes = node_probes(core)
    nodes = noise_values.read_print(folder / "nodes.txt")
    voltages = {net: nodes[probe] for net, probe in probes.items()}
    # the circuit deck ties vss and dfb_hold to ground
    voltages.update(vss=0.0, dfb_hold=0.0)

    def total(group, name, absolute=True):
        if absolute:
            return sum(abs(devices.summed(values, [finger], name)) for finger in fingers[group])
        return devices.summed(values, fingers[group], name)

    card = {"limit": LIMIT, "vdd_op": voltages["vdd"], "v_rfin": voltages["rfin"], "v_outp": voltages["outp"],
            "v_outn": voltages["outn"], "v_g2": voltages["g2"], "v_d2": voltages["d2"], "v_cg": voltages["vb_cg"],
            "v_casc": voltages["vb_casc"], "vsg3": voltages["vdd"] - voltages["g3"],
            "vsg4": voltages["vdd"] - voltages["g4"]}
    card.update(gm1=total("m1", "gm"), gmb1=total("m1", "gmb"), gds1=total("m1", "gds"), gm2=total("m2", "gm"),
                gds2=total("m2", "gds"), gm2c=total("m2c", "gm"), gmb2c=total("m2c", "gmb"), gds2c=total("m2c", "gds"),
                gm3=total("m3", "gm"), gds3=total("m3", "gds"), gm4=total("m4", "gm"), gds4=total("m4", "gds"),
                sid2c=total("m2c", "sid"))
    for index, group in ((1, "m1"), (2, "m2"), (3, "m3"), (4, "m4")):
        card[f"sid{index}"] = total(group, "sid")
        card[f"sfl{index}"] = total(group, "sfl")

    # device capacitances: intrinsic, overlap and junction, with one capacitor for each pair of transcapacitances
    caps = Capacitances()
    for group, (drain, gate, source) in TERMINALS.items():
        gate_drain = devices.reciprocal(total(group, "cgd", False), total(group, "cdg", False)) + total(group, "cgdol")
        gate_source = devices.reciprocal(total(group, "cgs", False), total(group, "csg", False)) + total(group, "cgsol")
        caps.add(gate, drain, gate_drain)
        caps.add(gate, source, gate_source)
        caps.add(gate, "vss", total(group, "cgg", False) + total(group, "cgsol") + total(group, "cgdol") - gate_drain - gate_source)
        caps.add(drain, "vss", total(group, "cdd", False) + total(group, "cgdol") + total(group, "cjd") - gate_drain)
        caps.add(source, "vss", total(group, "css", False) + total(group, "cgsol") + total(group, "cjs") - gate_source)
    for first, second, value in wire_capacitances(core):
        caps.add(first, second, value)
    return card, caps, voltages


def lone_results(folder, card, caps, sweep_currents, ac_probes):
    sweep = wrdata.read(folder / "sweep.dat")
    wrdata.require(sweep, ["v(gate)", "v(drain)"] + sweep_currents)
    gate, drain = sweep["v(gate)"].real, sweep["v(drain)"].real
    linear = {"m1": (card["gm1"] + card["gmb1"], card["gds1"]), "m2": (card["gm2"], 0.0),
              "m2c": (card["gm2c"] + card["gmb2c"], card["gds2c"]), "m3": (card["gm3"], card["gds3"]),
              "m4": (card["gm4"], card["gds4"])}
    for group, drives in DRIVES.items():
        net, direction = CURRENT[group]
        current = direction * sweep[f"i(v{group}_{net})"].real
        terms = devices.taylor2(gate, drain, current)
        # the sweep's slopes must match the operating point's gm and gds, or the lone copy is not the device
        for found, expected, name in zip((terms[(1, 0)], terms[(0, 1)]), linear[group], ("gm", "gds")):
            if not math.isclose(found, expected, rel_tol=0.05, abs_tol=0.02 * linear[group][0]):
                raise MeasureError(f"model: the dc sweep of {group} gives {name} {found:.4g} S against {expected:.4g} S")
        drain_moves = any(drive[1] for drive in drives.values())
        for power, name in TERMS.items():
            if drain_moves or power[1] == 0:
                card[f"{name}_{SUFFIX[group]}"] = terms[power]

    lone = wrdata.read(folder / "lone.dat")
    wrdata.require(lone, ["frequency"] + list(ac_probes))
    conductance = {node: 0.0 for node in MODEL_NODES}
    c_load = None
    for probe, (node, other, model) in ac_probes.items():
        # the source's current flows out of the copy, so the copy's admittance is its negative
        g, c = devices.admittance_parts(-lone[probe][0], F_LONE)
        if node == "load":
            c_load = c
            continue
        caps.add(node, other or "vss", c)
        if model in ("rppd", "bias_gen"):
            conductance[node] += g
    for node, name in {**CONDUCTANCES, **BIAS}.items():
        if conductance[node] <= 0:
            raise MeasureError(f"model: no conductance found at {node}")
        card[name] = conductance[node]
    card.update({f"c_{node}": value for node, value in caps.ground.items()})
    card.update(caps.between)
    return c_load


def trim_offsets(folder):
    """{(code, half unit in): offset} from the two code sweeps of the circuit."""
    offsets = {}
    for half_in in (False, True):
        data = wrdata.read(folder / f"trim_{'in' if half_in else 'out'}.dat")
        wrdata.require(data, ["v-sweep", "v(outp)", "v(outn)"])
        codes = np.rint(data["v-sweep"].real).astype(int)
        if list(codes) != list(range(trim.CODES)):
            raise MeasureError(f"model: the code sweep holds codes {list(codes)}")
        for code, high, low in zip(codes, data["v(outp)"].real, data["v(outn)"].real):
            offsets[(int(code), half_in)] = float(high - low)
    return offsets


def trim_card(card, offsets):
    """vb_cs steps that give the measured offset steps through the model's dc conductance at outn."""
    weights, half = trim.bit_weights(offsets)
    # at dc the cascode passes gm2 less the share of gds2 at d2, and adds its small output conductance
    node_d2 = card["gm2c"] + card["gmb2c"] + card["gds2c"] + card["gds2"]
    transfer = card["gm2"] * (node_d2 - card["gds2"]) / node_d2
    conductance = card["g_rp4"] + card["gds4"] + card["gds2"] * card["gds2c"] / node_d2
    for bit, weight in enumerate(weights):
        card[f"dv{bit}"] = weight * conductance / transfer
    card["dv_half"] = half * conductance / transfer


def compile_model(folder):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not target.exists():
        raise MeasureError(f"model: openvaf failed on model/lna.va; see {folder / 'openvaf.log'}")
    return target


def model_card(card):
    return " ".join(f"{name}={value:.9g}" for name, value in sorted(card.items()))


def model_deck(card, osdi, vdd, temp, c_load):
    copies = [TONE_COPY.format(tag=index, emf=linearity.tone_emf(level), f1=twotone.TONES[0], f2=twotone.TONES[1],
                               c_load=f"{c_load:.6g}") for index, level in enumerate(twotone.LEVELS_DBM)]
    outputs = " ".join(f"v(outp_{index}) v(outn_{index})" for index in range(len(twotone.LEVELS_DBM)))
    return MODEL.format(temp=temp, card=model_card(card), vdd=f"{vdd:g}", codes=code_pins(vdd), c_load=f"{c_load:.6g}",
                        osdi=osdi, last=trim.CODES - 1, small_signal=SMALL_SIGNAL.format(prefix="model_"),
                        two_tone="\n".join(copies), tone_outputs=outputs, step=twotone.MAX_STEP,
                        stop=twotone.SETTLE + twotone.WINDOW)


def small_signal(band, wide, gain_table, density):
    """Gain at 900 MHz, worst S11 in the band, bandwidth and noise figure at 900 MHz."""
    freq = band["frequency"].real
    gain = rf.gain_db(freq, (band["v(outp)"] - band["v(outn)"]) / band["v(rfin)"], F_RF)
    s11 = rf.worst_db(freq, rf.s11_db(band["v(in)"], band["v(src)"]), 0.4e9, 0.9e9)
    bandwidth = rf.bandwidth_hz(wide["frequency"].real, (wide["v(outp)"] - wide["v(outn)"]) / wide["v(rfin)"], 0.1e9, 1e9)
    noise_freq = gain_table["frequency"].real
    if not np.allclose(noise_freq, density["frequency"].real):
        raise MeasureError("model: the gain and noise sweeps have different frequencies")
    h_emf = (gain_table["v(outp)"] - gain_table["v(outn)"]) / gain_table["v(src)"]
    nf = rf.noise_figure_db_quiet_port(noise_freq, density["onoise_spectrum"].real, h_emf, F_RF)
    return gain, s11, bandwidth / 1e9, nf


def tables(folder, prefix=""):
    found = []
    for name, vectors in (("band.dat", ["frequency", "v(src)", "v(in)", "v(rfin)", "v(outp)", "v(outn)"]),
                          ("wide.dat", ["frequency", "v(rfin)", "v(outp)", "v(outn)"]),
                          ("noise_gain.dat", ["frequency", "v(src)", "v(outp)", "v(outn)"]),
                          ("noise.dat", ["frequency", "onoise_spectrum"])):
        data = wrdata.read(folder / f"{prefix}{name}")
        wrdata.require(data, vectors)
        found.append(data)
    return found


def two_tone(folder):
    """IIP3 of the model at each two-tone level, and the slope of its third-order products."""
    data = wrdata.read(folder / "model_tran.dat")
    names = [f"v({side}_{index})" for index in range(len(twotone.LEVELS_DBM)) for side in ("outp", "outn")]
    wrdata.require(data, ["time"] + names)
    t = data["time"].real
    levels = []
    for index, level in enumerate(twotone.LEVELS_DBM):
        diff = data[f"v(outp_{index})"].real - data[f"v(outn_{index})"].real
        amplitudes = linearity.tone_amplitudes(t, diff, twotone.TONES + twotone.PRODUCTS, twotone.SETTLE,
                                               twotone.SETTLE + twotone.WINDOW)
        levels.append((level, amplitudes[:2], amplitudes[2:]))
    return linearity.two_level_iip3(*levels)


def model_curve(folder):
    data = wrdata.read(folder / "model_trim.dat")
    wrdata.require(data, ["v-sweep", "v(outp)", "v(outn)"])
    if list(np.rint(data["v-sweep"].real).astype(int)) != list(range(trim.CODES)):
        raise MeasureError("model: the model's code sweep does not hold every code")
    return data["v(outp)"].real - data["v(outn)"].real


def startup(folder, card, osdi, vdd, temp, c_load):
    vvp = ROOT / "build" / "logic" / "sar_cosim.vvp"
    if not vvp.exists():
        raise MeasureError(f"model: {vvp} is missing; run make logic")
    deck = STARTUP.format(temp=temp, card=model_card(card), vdd=f"{vdd:g}", half=f"{vdd / 2:g}", vvp=vvp,
                          c_load=f"{c_load:.6g}", osdi=osdi)
    ngspice.run(folder, "model_startup", deck)
    data = wrdata.read(folder / "startup.dat")
    names = ["time", "v(clk)", "v(rst_n)", "v(outp)", "v(outn)", "v(cal_done)", "v(clk_cmp)"] + [f"v(trim{bit})" for bit in range(5)]
    wrdata.require(data, names)
    t = data["time"].real
    half = vdd / 2
    diff = data["v(outp)"].real - data["v(outn)"].real
    release = timedomain.first_crossing_after(t, data["v(rst_n)"].real, half, "rise", t[0])
    done = timedomain.first_crossing_after(t, data["v(cal_done)"].real, half, "rise", release)
    first_strobe = timedomain.first_crossing_after(t, data["v(clk_cmp)"].real, half, "rise", release)
    before = timedomain.average(t, diff, first_strobe - 100e-9, first_strobe)
    after = timedomain.average(t, diff, done + 50e-9, t[-1])
    code = sum(int(data[f"v(trim{bit})"].real[-1] > half) << bit for bit in range(5))
    return {"model_cal_cycles": timedomain.cycle_count(t, data["v(clk)"].real, release, done, half),
            "model_offset_before_mv": abs(before) * 1e3, "model_offset_after_mv": abs(after) * 1e3,
            "model_offset_before_signed_mv": before * 1e3, "model_offset_after_signed_mv": after * 1e3, "model_code": code}


def characterise(folder, cells, vdd):
    """The model card from the transistor runs at the corner, the mixer load, and the circuit's trim offsets."""
    core = spice.subcircuit(cells.read_text(), "dfb_core")
    analog = spice.subcircuit((ROOT / "circuits" / "lna_top.spice").read_text(), "lna_analog").text()
    fingers = core_fingers(core)
    ngspice.run(folder, "circuit", circuit_deck(cells, analog, core, vdd, fingers))
    card, caps, voltages = parameters(folder, core, fingers)
    deck, sweep_currents, ac_probes = lone_deck(cells, core, voltages)
    ngspice.run(folder, "lone", deck)
    c_load = lone_results(folder, card, caps, sweep_currents, ac_probes)
    offsets = trim_offsets(folder)
    trim_card(card, offsets)
    (folder / "lna_model.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in sorted(card.items())))
    return card, c_load, offsets


def run_model(folder, card, vdd, temp, c_load):
    osdi = compile_model(folder)
    ngspice.run(folder, "model", model_deck(card, osdi, vdd, temp, c_load))
    return osdi


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    card, c_load, offsets = characterise(folder, cells, vdd)
    osdi = run_model(folder, card, vdd, temp, c_load)

    circuit = small_signal(*tables(folder))
    model = small_signal(*tables(folder, "model_"))
    curve = model_curve(folder)
    measured = np.array([offsets[(code, False)] for code in range(trim.CODES)])
    fit_error = float(np.max(np.abs(curve - measured)))
    rows = [f"{code},{circuit_v * 1e3:.4f},{model_v * 1e3:.4f}" for code, (circuit_v, model_v) in enumerate(zip(measured, curve))]
    (folder / "trim_curve.csv").write_text("code,circuit_mv,model_mv\n" + "\n".join(rows) + "\n")
    tones = two_tone(folder)
    figures = {"gain_error_db": abs(model[0] - circuit[0]), "gain_error_signed_db": model[0] - circuit[0],
               "iip3_dbm": tones["iip3_low_dbm"], "iip3_high_dbm": tones["iip3_high_dbm"], "im3_slope": tones["im3_slope"],
               "gain_model_db": model[0], "gain_circuit_db": circuit[0],
               "s11_model_db": model[1], "s11_circuit_db": circuit[1],
               "bw_model_ghz": model[2], "bw_circuit_ghz": circuit[2],
               "nf_model_db": model[3], "nf_circuit_db": circuit[3],
               "lsb_mv": trim.lsb(curve) * 1e3, "trim_dnl_lsb": trim.dnl_lsb(curve),
               "trim_monotonic": trim.monotonic(curve), "trim_fit_error_mv": fit_error * 1e3,
               "lsb_circuit_mv": trim.lsb(measured) * 1e3, "trim_dnl_circuit_lsb": trim.dnl_lsb(measured)}
    figures.update(startup(folder, card, osdi, vdd, temp, c_load))

    # the transistors' code: the search run on the circuit's curve with the half unit in, as it is while searching
    figures["circuit_code"] = trim.search([offsets[(code, True)] for code in range(trim.CODES)])
    figures["code_error"] = abs(figures["model_code"] - figures["circuit_code"])
    figures["model_offset_after_lsb"] = figures["model_offset_after_mv"] / figures["lsb_circuit_mv"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"model: {error}")
