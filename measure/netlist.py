import dataclasses
import re

from ._checks import MeasureError

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")
RESISTORS = ("rppd", "rhigh", "rsil")
CAPACITORS = ("cap_cmim", "cap_rfcmim", "cparasitic")
OUTPUTS = ("outp", "outn")
SIGNALS = ("rfin",) + OUTPUTS


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    @property
    def kind(self):
        letter = self.name[0]
        if letter == "m" or MOS.fullmatch(self.model):
            return "mos"
        if letter == "r" or self.model in RESISTORS:
            return "res"
        if letter == "c" or self.model in CAPACITORS:
            return "cap"
        return "other"

    @property
    def polarity(self):
        match = MOS.fullmatch(self.model)
        return match[2] if match else ""

    def terminals(self):
        """The nodes that carry the element's own current or charge (a resistor's body tie is left out)."""
        if self.kind == "res" and self.model:
            return self.nodes[:2]
        return self.nodes

    def text(self):
        model = [self.model] if self.model else []
        return " ".join([self.name, *self.nodes, *model, *self.rest])


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.text() for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def base(node):
    """The schematic net of a node; resistance extraction splits a net into NET__n pieces."""
    return node.split("__")[0]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element(line):
    tokens = line.lower().split()
    name, fields = tokens[0], tokens[1:]
    letter = name[0]
    if letter in "rcl":
        if len(fields) < 3:
            raise MeasureError(f"element with fewer than two nodes and a value: {line!r}")
        return Element(name, fields[:2], "", fields[2:])
    if letter == "m":
        if len(fields) < 5:
            raise MeasureError(f"mos line without four nodes and a model: {line!r}")
        return Element(name, fields[:4], fields[4], fields[5:])
    if letter == "x":
        plain = [token for token in fields if "=" not in token]
        first_parameter = len(plain)
        if plain != fields[:first_parameter] or first_parameter < 2:
            raise MeasureError(f"cannot tell the nodes from the subcircuit name in {line!r}")
        return Element(name, fields[:first_parameter - 1], fields[first_parameter - 1], fields[first_parameter:])
    raise MeasureError(f"element of an unsupported type in {line!r}")


def subcircuit(text, name):
    """The named subcircuit of a netlist, flat; nested definitions are refused."""
    name = name.lower()
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if not starts:
        raise MeasureError(f"no .subckt {name} in the netlist")
    if len(starts) > 1:
        raise MeasureError(f"{len(starts)} definitions of .subckt {name} in the netlist")
    head = lines[starts[0]].lower().split()
    if any("=" in token for token in head):
        raise MeasureError(f".subckt {name} has parameters, which are not supported")
    elements = []
    for line in lines[starts[0] + 1:]:
        word = line.split()[0].lower()
        if word == ".ends":
            break
        if word.startswith("."):
            raise MeasureError(f"unexpected card inside .subckt {name}: {line!r}")
        elements.append(element(line))
    else:
        raise MeasureError(f".subckt {name} has no .ends")
    if not elements:
        raise MeasureError(f".subckt {name} is empty")
    return Subcircuit(name, head[2:], elements)


def touches(item, nets):
    return any(base(node) in nets for node in item.terminals())


def loads(core):
    """{gate net: output net} of the PMOS loads that run from vdd to an output."""
    found = {}
    for item in core.elements:
        if item.kind != "mos" or item.polarity != "p":
            continue
        drain, gate, source = (base(node) for node in item.nodes[:3])
        ends = {drain, source}
        if "vdd" not in ends or not ends & set(OUTPUTS):
            continue
        output = (ends - {"vdd"}).pop()
        if found.setdefault(gate, output) != output:
            raise MeasureError(f"the load gate {gate} drives both outputs")
    if sorted(found.values()) != sorted(OUTPUTS):
        raise MeasureError(f"expected one PMOS load gate on each output, found {found or 'none'}")
    return found


def coupling(core, gate):
    """The output whose MIM capacitor drives a load gate, and every element between the two.

    Normally that is the opposite output; a core whose capacitor sits on the gate's own output is
    still cut, so that a slip of that kind is measured rather than refused."""
    if gate not in loads(core):
        raise MeasureError(f"{gate} is not the gate of a PMOS load")
    drivers = {output for output in OUTPUTS for item in core.elements
               if item.model == "cap_cmim" and touches(item, {gate}) and touches(item, {output})}
    if len(drivers) != 1:
        raise MeasureError(f"expected one output coupled to the load gate {gate} by a MIM capacitor, found {sorted(drivers) or 'none'}")
    source = drivers.pop()
    elements = [item for item in core.elements
                if item.kind != "mos" and touches(item, {gate}) and touches(item, {source})]
    return source, elements


def broken(core, drives, name, extra_ports=()):
    """A copy of the core with the cross coupling cut at the load gates in drives.

    drives maps a gate net to the node that the coupling elements' output end moves to. The gate's
    whole branch is copied onto that output, so the output keeps its loading."""
    elements = list(core.elements)
    names = {item.name for item in elements}
    quiet = set(core.ports) - set(SIGNALS)
    for gate, drive in drives.items():
        source, couplers = coupling(core, gate)
        coupler_names = {item.name for item in couplers}
        branch = [item for item in elements if touches(item, {gate})]
        for index, item in enumerate(elements):
            if item.name in coupler_names:
                nodes = [drive if base(node) == source else node for node in item.nodes]
                elements[index] = dataclasses.replace(item, nodes=nodes)
        for item in branch:
            elements.append(_copy(item, gate, source, quiet, names))
    return Subcircuit(name, core.ports + list(extra_ports), elements)


def _copy(item, gate, source, quiet, names):
    def dummy(node):
        return f"{gate}_copy{node[len(gate):]}" if base(node) == gate else None

    if item.kind == "mos" and base(item.nodes[1]) == gate:
        # a load gate alone: channel ends on its bulk
        bulk = item.nodes[3]
        nodes = [bulk, dummy(item.nodes[1]), bulk, bulk]
    else:
        nodes = []
        for position, node in enumerate(item.nodes):
            if dummy(node):
                nodes.append(dummy(node))
            elif base(node) == source or base(node) in quiet:
                nodes.append(node)
            elif item.kind == "mos" and position in (0, 2):
                nodes.append(item.nodes[3])
            else:
                nodes.append("vss")
    name = f"{item.name}_copy"
    while name in names:
        name += "_"
    names.add(name)
    return dataclasses.replace(item, name=name, nodes=nodes)


def _two(item):
    return frozenset(base(node) for node in item.terminals()[:2])


def _channel(item):
    return frozenset(base(node) for node in (item.nodes[0], item.nodes[2]))


def noise_groups(core):
    """{element name: group} of the core's devices, told apart by the nets that they touch."""
    gate_of = {output: gate for gate, output in loads(core).items()}
    groups = {}
    for item in core.elements:
        group = "other"
        if item.kind == "mos":
            channel, gate = _channel(item), base(item.nodes[1])
            if item.polarity == "n" and channel == {"outp", "rfin"}:
                group = "m1"
            elif item.polarity == "n" and channel == {"d2", "vss"}:
                group = "m2"
            elif item.polarity == "n" and channel == {"outn", "d2"}:
                group = "m2c"
            elif item.polarity == "p" and channel == {"vdd", "outp"} and gate == gate_of["outp"]:
                group = "m3"
            elif item.polarity == "p" and channel == {"vdd", "outn"} and gate == gate_of["outn"]:
                group = "m4"
        elif item.kind == "res":
            ends = _two(item)
            if ends == {"rfin", "vss"}:
                group = "r5"
            elif ends == {"vdd", "outp"}:
                group = "rp3"
            elif ends == {"vdd", "outn"}:
                group = "rp4"
            elif ends == {"vb_cs", "g2"}:
                group = "rg2"
            elif len(ends) == 2 and ends & set(gate_of.values()) and not ends & set(SIGNALS):
                group = "rb"
        groups[item.name] = group
    return groups


def instance(parent, model):
    """The name of the one instance of model in a parent subcircuit."""
    found = [item.name for item in parent.elements if item.model == model.lower()]
    if len(found) != 1:
        raise MeasureError(f"{parent.name} holds {len(found)} instances of {model}, expected one")
    return found[0]


def swap_model(parent, model, replacement, name, extra_ports=()):
    """A copy of a parent subcircuit whose instance of model becomes replacement, with more ports on both."""
    target = instance(parent, model)
    elements = [dataclasses.replace(item, nodes=item.nodes + list(extra_ports), model=replacement.lower())
                if item.name == target else item for item in parent.elements]
    return Subcircuit(name, parent.ports + list(extra_ports), elements)


def analog_around(cells, top, drives, suffix, extra_ports=()):
    """lna_analog, and a copy of it around a dfb_core broken as drives says (see broken), as netlist text."""
    core = subcircuit(cells, "dfb_core")
    changed = broken(core, drives, f"dfb_core_{suffix}", extra_ports)
    analog = subcircuit(top, "lna_analog")
    around = swap_model(analog, "dfb_core", changed.name, f"lna_analog_{suffix}", extra_ports)
    return changed.text() + analog.text() + around.text()

