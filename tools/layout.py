import math
import re
from pathlib import Path

import pya

OUT = Path("build/layout")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
variants = {}


# netlist sizes

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


def subcircuits(path):
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[words[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], **values}
    return found


def um(text):
    return number(text) * 1e6


# drawing

def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(LAYERS[metal][0], 25)).insert(pya.DText(text, x, y))


def grid(value):
    return round(value / 0.005) * 0.005


def fill(cell, name, x1, y1, x2, y2, size, space, margin):
    """Cuts of one size, as many as fit in the box less the margin, centred."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    left = grid((x1 + x2 - columns * pitch + space) / 2)
    bottom = grid((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            rect(cell, name, left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)
    return columns * rows


def via(cell, lower, upper, x1, y1, x2, y2):
    """Stacked cuts from metal lower to metal upper over a box, with the metals drawn over it.
    Returns the fewest cuts of any level."""
    box = pya.DBox(x1, y1, x2, y2)
    first, last = METALS.index(lower), METALS.index(upper)
    counts = []
    for index in range(first, last + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
        if index < last:
            counts.append(join(cell, METALS[index], box, box))
    return min(counts, default=0)


def tie(cell, x1, y1, x2, y2, substrate):
    """A tap: Activ with contacts and Metal1; pSD over it for the substrate, none for a well."""
    rect(cell, "activ", x1, y1, x2, y2)
    rect(cell, "m1", x1, y1, x2, y2)
    fill(cell, "cont", x1, y1, x2, y2, 0.16, 0.2, 0.07)
    if substrate:
        rect(cell, "psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def ring(cell, x1, y1, x2, y2, width, substrate=True):
    tie(cell, x1, y1, x2, y1 + width, substrate)
    tie(cell, x1, y2 - width, x2, y2, substrate)
    tie(cell, x1, y1 + width, x1 + width, y2 - width, substrate)
    tie(cell, x2 - width, y1 + width, x2, y2 - width, substrate)


def pcell(name, **values):
    key = (name, tuple(sorted(values.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", values)
    return variants[key]


def place(parent, child, x, y):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DVector(x, y))))


def shapes_of(cell, name, x=0.0, y=0.0):
    """The merged shapes of a layer in a cell, sorted from left to right, moved by (x, y)."""
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


def overlap(a, b):
    return pya.DBox(max(a.left, b.left), max(a.bottom, b.bottom), min(a.right, b.right), min(a.top, b.top))


def join(cell, lower, a, b):
    """Cuts from metal lower to the one above it where the boxes a (lower) and b (upper) overlap."""
    box = overlap(a, b)
    if CUTS[lower] == "tv1":
        return fill(cell, "tv1", box.left, box.bottom, box.right, box.top, 0.42, 0.42, 0.42)
    return fill(cell, CUTS[lower], box.left, box.bottom, box.right, box.top, 0.19, 0.29, 0.05)


def wire(cell, metal, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def mos(cell, kind, x, y, values, fingers, gate_side, source_low=True, contacts=1, heights=None, insets=(0.0, 0.0),
        pad=0.145):
    """A MOS PCell with Metal2 straps: sources over one half of the fingers and drains over the other,
    and a poly bar contacted at every finger on one side, in one or more rows, with its own Metal2 strap.
    The (source, drain) straps are heights high, or half the finger less 0.4 um, and sit 0.2 um plus
    insets from the ends of the fingers, over Metal1 pads that reach pad either side of the finger centre."""
    device = pcell(kind, w=values["w"], l=values["l"], ng=str(fingers))
    place(cell, device, x, y)
    active = shapes_of(device, "activ", x, y)[0]
    strips = shapes_of(device, "m1", x, y)
    gates = shapes_of(device, "poly", x, y)
    width = active.height()
    heights = dict(zip("SD", heights or (width / 2 - 0.4,) * 2))
    insets = dict(zip("SD", insets))
    straps = {"cuts": [], "strip": min(strip.width() for strip in strips)}
    for role, first in (("S", 0), ("D", 1)):
        if (role == "S") == source_low:
            bottom = y + 0.2 + insets[role]
            band = (bottom, bottom + heights[role])
        else:
            upper = y + width - 0.2 - insets[role]
            band = (upper - heights[role], upper)
        chosen = strips[first::2]
        for strip in chosen:
            middle = strip.center().x
            rect(cell, "m1", middle - pad, band[0], middle + pad, band[1])
            straps["cuts"].append(fill(cell, "v1", middle - pad, band[0], middle + pad, band[1], 0.19, 0.22, 0.05))
        straps[role] = wire(cell, "m2", chosen[0].center().x - 0.145, band[0], chosen[-1].center().x + 0.145, band[1])

    edge, sign = (y + width, 1) if gate_side == "high" else (y, -1)
    more = 0.36 * (contacts - 1)
    near, far = edge + sign * 0.23, edge + sign * (0.53 + more)
    for gate in gates:
        rect(cell, "poly", gate.left, edge + sign * 0.1, gate.right, near + sign * 0.05)
        middle = gate.center().x
        for row in range(contacts):
            rect(cell, "cont", middle - 0.08, edge + sign * (0.3 + 0.36 * row), middle + 0.08, edge + sign * (0.46 + 0.36 * row))
    rect(cell, "poly", gates[0].left - 0.1, near, gates[-1].right + 0.1, far)
    left, right = gates[0].center().x - 0.13, gates[-1].center().x + 0.13
    if right - left < 0.5:
        left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
    # a second contact row gets a second via row too
    bar = 0.51 + more + 0.1 * (contacts > 1)
    rect(cell, "m1", left, edge + sign * 0.25, right, edge + sign * bar)
    fill(cell, "v1", left + 0.015, min(edge + sign * 0.25, edge + sign * bar), right - 0.015,
         max(edge + sign * 0.25, edge + sign * bar), 0.19, 0.22, 0.035)
    straps["G"] = wire(cell, "m2", left, edge + sign * 0.2, right, edge + sign * (0.9 + more))
    straps["active"] = active
    return straps


def resistor(cell, x, y, values, turn=False):
    """An rppd PCell; returns its two Metal1 ends, the lower (or left) one first."""
    device = pcell("rppd", w=values["w"], l=values["l"])
    if turn:
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))))
        ends = [box.transformed(pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))) for box in shapes_of(device, "m1")]
        return sorted(ends, key=lambda box: box.left)
    place(cell, device, x, y)
    return sorted(shapes_of(device, "m1", x, y), key=lambda box: box.bottom)


LARGEST_MIM_UM2 = 5625.0


def capacitor_cell(name, width, length, pads=True):
    """A cmim with both plates brought out on Metal4 below its lower edge: the bottom plate on the left half,
    the top plate through TopMetal1 and TopVia1 on the right half. Without pads the top plate ends on its
    TopMetal1 tab, which is then its terminal."""
    cell = layout.create_cell(name)
    device = pcell("cmim", w=f"{width:.6g}u", l=f"{length:.6g}u")
    place(cell, device, 0, 0)
    plate = shapes_of(device, "tm1")[0]
    middle = grid(width / 2)
    rect(cell, "m5", 0, -3.4, middle - 1.5, -0.5)
    bottom = wire(cell, "m4", 0, -3.4, middle - 1.5, -1.0)
    join(cell, "m4", bottom, pya.DBox(0, -3.4, middle - 1.5, -1.0))
    tab = wire(cell, "tm1", middle + 0.5, -3.6, plate.right, plate.bottom + 1.0)
    if not pads:
        return cell, {"top": tab, "bottom": bottom}, pya.DBox(0, 0, width, length)
    pad = pya.DBox(middle + 0.9, -3.2, plate.right - 0.4, -1.6)
    rect(cell, "m5", pad.left, pad.bottom, pad.right, pad.top)
    join(cell, "m5", pad, pad)
    top = wire(cell, "m4", pad.left, pad.bottom, pad.right, pad.top)
    join(cell, "m4", top, pad)
    return cell, {"top": top, "bottom": bottom}, pya.DBox(0, 0, width, length)


def capacitor(parent, values, x, y, turn=0, mirror=False, parts=1, apart=2.0, pads=True):
    """Places a capacitor, split into equal parallel parts where one would pass the largest MIM area (MIM.g)
    or where more parts are asked for, so that the lower left corner of its MIM lies at (x, y). The parts
    are stacked along the side that carries the terminals, apart by the given space. Returns the terminals
    of each part."""
    width, length = um(values["w"]), um(values["l"])
    parts = max(parts, math.ceil(width * length / LARGEST_MIM_UM2 - 1e-9))
    part_width = round(width / parts, 2)
    cell, ports, mim = capacitor_cell(f"cap_{part_width:g}x{length:g}", part_width, length, pads)
    rotation = pya.DTrans(turn, mirror, 0, 0)
    found = []
    offset = 0.0
    for _ in range(parts):
        box = rotation * mim
        shift = pya.DVector(x - box.left, y - box.bottom)
        if turn in (1, 3):
            shift += pya.DVector(0, offset)
            offset += box.height() + apart
        else:
            shift += pya.DVector(offset, 0)
            offset += box.width() + apart
        placing = pya.DTrans(shift) * rotation
        parent.insert(pya.DCellInstArray(cell.cell_index(), placing))
        found.append({key: placing * terminal for key, terminal in ports.items()})
    return found


# trim dac

DAC_TRACKS = ["vss", "trim_in", "vb_dac", "d4", "d4_b", "d3", "d3_b", "d2", "d2_b", "d1", "d1_b", "d0", "d0_b", "centre", "centre_b"]
TRACK_PITCH = 0.52

# bit of each unit place, top row first; h is the half unit. Every bit with two or more units is
# point-symmetric about the array centre, and bit 0 and the half unit sit diagonally beside it.
DAC_MAP = ["43423434",
           "44210344",
           "443h1244",
           "43432434"]


def gate_of(kind):
    return "centre" if kind == "h" else f"d{kind}"


def track_y(index):
    return 0.25 + TRACK_PITCH * index


def dac_unit(name, devices, dummy):
    """One unit: the source above its steering pair, Metal1 stubs down through the row's track channel."""
    cell = layout.create_cell(name)
    bottom = track_y(len(DAC_TRACKS) - 1) + 0.95
    reach = max(um(devices[name]["w"]) for name in ("xmo", "xmd"))
    bar = bottom + reach + 0.3
    lift = bar + 0.9

    source = devices["xms"]
    source_cell = pcell("pmos", w=source["w"], l=source["l"], ng="1")
    source_width = shapes_of(source_cell, "activ")[0].height()
    source_length = shapes_of(source_cell, "activ")[0].width()
    right = max(5.4, source_length + 0.7)
    width = right + 0.6
    place(cell, source_cell, right - source_length, lift)

    stubs = {}
    pads = []
    for x, switch, gate_net, drain_net in ((0.5, devices["xmo"], "d", "out"), (2.3, devices["xmd"], "d_b", "vss")):
        switch_cell = pcell("pmos", w=switch["w"], l=switch["l"], ng="1")
        place(cell, switch_cell, x, bottom)
        gate = shapes_of(switch_cell, "poly", x, bottom)[0]
        strip_source, strip_drain = shapes_of(switch_cell, "m1", x, bottom)
        centre = gate.center().x
        rect(cell, "poly", gate.left, bottom - 0.4, gate.right, bottom - 0.1)
        rect(cell, "poly", centre - 0.15, bottom - 0.62, centre + 0.15, bottom - 0.32)
        rect(cell, "cont", centre - 0.08, bottom - 0.55, centre + 0.08, bottom - 0.39)
        rect(cell, "m1", centre - 0.12, bottom - 0.6, centre + 0.12, bottom - 0.34)
        stubs[gate_net] = centre
        column = grid(strip_drain.center().x + 0.44)
        rect(cell, "m1", strip_drain.left, strip_drain.bottom, column + 0.12, strip_drain.top)
        stubs[drain_net] = column
        pads.append(strip_source)

    # source gate contact, near the drain end so that one stub place serves every length
    gate = shapes_of(source_cell, "poly", right - source_length, lift)[0]
    strip_supply, strip_drain = shapes_of(source_cell, "m1", right - source_length, lift)
    contact = grid(gate.right - 0.53)
    rect(cell, "poly", gate.left, lift - 0.6, gate.right, lift - 0.1)
    rect(cell, "cont", contact - 0.08, lift - 0.45, contact + 0.08, lift - 0.29)
    rect(cell, "m1", contact - 0.13, lift - 0.5, contact + 0.13, lift - 0.24)
    stubs["vb_dac"] = contact
    pads.append(strip_drain)

    # node s on a Metal2 bar over the pair
    for strip in pads:
        middle = strip.center().x
        rect(cell, "m1", strip.left, min(strip.bottom, bar), strip.right, max(strip.top, bar + 0.3))
        rect(cell, "m1", middle - 0.145, bar, middle + 0.145, bar + 0.3)
        rect(cell, "v1", middle - 0.095, bar + 0.055, middle + 0.095, bar + 0.245)
    rect(cell, "m2", pads[0].center().x - 0.145, bar, pads[-1].center().x + 0.145, bar + 0.3)

    # well tap and supply rail
    rail = lift + source_width + 0.7
    rect(cell, "m1", strip_supply.left, strip_supply.top - 0.01, strip_supply.right, rail + 0.2)
    rect(cell, "activ", 0, rail, width, rail + 0.4)
    rect(cell, "m1", 0, rail - 0.05, width, rail + 0.45)
    for index in range(int(width / 0.5)):
        rect(cell, "cont", 0.17 + 0.5 * index, rail + 0.12, 0.33 + 0.5 * index, rail + 0.28)

    if dummy:
        # every terminal on vdd, so the extraction drops the unit
        rect(cell, "m1", contact - 0.13, lift - 0.5, strip_drain.right, lift - 0.24)
        rect(cell, "m1", strip_drain.center().x - 0.145, bar, strip_drain.center().x + 0.145, lift - 0.24)
        rect(cell, "m1", strip_supply.left, bar, strip_supply.right, lift)
        rect(cell, "m1", pads[1].center().x - 0.145, bar, strip_supply.right, bar + 0.3)
        rect(cell, "m1", 0.1, bottom - 0.6, stubs["vss"] + 0.12, bottom - 0.34)
        for net in ("out", "vss"):
            rect(cell, "m1", stubs[net] - 0.12, bottom - 0.6, stubs[net] + 0.12, bottom)
        rect(cell, "m1", 0.1, bottom - 0.6, 0.34, bar + 0.3)
        rect(cell, "m1", 0.1, bar, pads[0].center().x + 0.145, bar + 0.3)
    else:
        for net, x in stubs.items():
            top = {"vb_dac": lift - 0.24, "d": bottom - 0.34, "d_b": bottom - 0.34}.get(net, bottom)
            rect(cell, "m1", x - 0.12, 0.1, x + 0.12, top)
    return cell, width, rail + 0.7, stubs


def trim_dac(sizes):
    unit, half = sizes["trim_dac_unit"], sizes["trim_dac_half"]
    cells = {"unit": dac_unit("trim_dac_unit", unit, False),
             "half": dac_unit("trim_dac_half", half, False),
             "dummy": dac_unit("trim_dac_dummy", unit, True)}
    width = max(entry[1] for entry in cells.values())
    height = max(entry[2] for entry in cells.values())
    rows, columns = len(DAC_MAP) + 2, len(DAC_MAP[0]) + 2
    assert sorted("".join(DAC_MAP)) == sorted("4" * 16 + "3" * 8 + "2" * 4 + "1" * 2 + "0h")
    assert all(DAC_MAP[row][column] == DAC_MAP[-1 - row][-1 - column] or DAC_MAP[row][column] in "0h"
               for row in range(len(DAC_MAP)) for column in range(len(DAC_MAP[0])))

    # units of each gate net in the netlist
    units = {}
    for name, instance in sizes["trim_dac"].items():
        net = instance["nodes"][3]
        assert instance["nodes"] == ["vdd", "vss", "vb_dac", net, net + "_b", "trim_in"], (name, instance)
        assert instance["model"] == ("trim_dac_half" if net == "centre" else "trim_dac_unit"), (name, instance)
        units[net] = units.get(net, 0) + 1
    places = [gate_of(kind) for kind in "".join(DAC_MAP)]
    assert all(count <= places.count(net) for net, count in units.items()), units
    # places are filled in reading order, so the last places of a short bit are the dummies
    filled = dict.fromkeys(places, 0)
    top = layout.create_cell("trim_dac")

    spines = {net: -1.0 - 0.6 * index for index, net in enumerate(DAC_TRACKS)}
    for row in range(rows):
        y = (rows - 1 - row) * height
        for column in range(columns):
            x = column * width
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            kind = DAC_MAP[row - 1][column - 1] if inner else "dummy"
            if kind != "dummy":
                net = gate_of(kind)
                filled[net] += 1
                if filled[net] > units.get(net, 0):
                    kind = "dummy"
            cell, _, _, stubs = cells["half" if kind == "h" else "dummy" if kind == "dummy" else "unit"]
            place(top, cell, x, y)
            if kind == "dummy":
                continue
            gate = gate_of(kind)
            for net, stub in stubs.items():
                track = {"d": gate, "d_b": gate + "_b", "out": "trim_in"}.get(net, net)
                middle = y + track_y(DAC_TRACKS.index(track))
                rect(top, "v1", x + stub - 0.095, middle - 0.095, x + stub + 0.095, middle + 0.095)
        if 0 < row < rows - 1:
            for index, net in enumerate(DAC_TRACKS):
                middle = y + track_y(index)
                rect(top, "m2", spines[net] - 0.15, middle - 0.15, columns * width - 0.3, middle + 0.15)
                rect(top, "v2", spines[net] - 0.095, middle - 0.095, spines[net] + 0.095, middle + 0.095)

    # spines and ports
    for index, net in enumerate(DAC_TRACKS):
        start = -1.3 if net == "vss" else height + track_y(index) - 0.2
        rect(top, "m3", spines[net] - 0.15, start, spines[net] + 0.15, rows * height + 1.0)
        label(top, "m3", net, spines[net], rows * height + 0.8)
    supply = columns * width + 0.5
    for row in range(rows):
        rail = (rows - row) * height - 0.75
        rect(top, "m1", columns * width - 0.5, rail, supply + 1.0, rail + 0.5)
    rect(top, "m1", supply, 0, supply + 1.0, rows * height)
    label(top, "m1", "vdd", supply + 0.5, rows * height - 1.0)
    rect(top, "nwell", -0.6, 0, supply + 1.5, rows * height + 0.3)

    # substrate ring, tied to vss through the vss spine
    left = spines[DAC_TRACKS[-1]] - 1.2
    ring(top, left - 0.6, -1.6, supply + 3.1, rows * height + 2.1, 0.6)
    via(top, "m1", "m3", spines["vss"] - 0.2, -1.5, spines["vss"] + 0.2, -1.1)
    return top


# dfb core

def share(values, fingers):
    """Sizes of a part of a multi-finger device, with the same finger width."""
    return {"w": f"{um(values['w']) / int(values['ng']) * fingers:.6g}u", "l": values["l"]}


# design currents of the straps and via rows, mA, checked where each is drawn against the kit's DC
# densities from its technology LEF. The supply straps are rated for the 9 mA limit of the core current
# rather than the planned 7.1 mA, because the core bench draws more than that at tt.
CURRENT_MA = {
    "vdd strap": 9.0, "vdd riser": 9.0, "load supply": 9.0,
    "vss strap": 9.0, "cs source column": 1.0,
    "cs drain column": 1.0, "d2 bus": 6.0, "cascode source": 6.0, "cascode drain": 6.0,
    "outn trunk": 6.0, "outn to load": 6.0,
    "cg source column": 0.2, "rfin strap": 1.1, "sink": 1.1,
    "cs finger strip": 0.1, "cg finger strip": 0.07,
    "cg drain column": 0.2, "outp strap": 1.1, "outp riser": 1.1,
}
MA_PER_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0}
MA_PER_CUT = {"v1": 0.4, "v2": 0.4, "v3": 0.4, "v4": 0.4, "tv1": 1.4}


def rated(name, metals, width):
    """A strap of the given width on one or more metals in parallel carries its design current."""
    limit = width * sum(MA_PER_UM[metal] for metal in metals.split("+"))
    assert limit >= CURRENT_MA[name], f"{name}: {width:.2f} um of {metals} carries {limit:.2f} mA, under its {CURRENT_MA[name]} mA"
    ratings.append((name, metals, f"{width:.2f} um", limit))


def rated_cuts(name, cut, count):
    limit = count * MA_PER_CUT[cut]
    assert limit >= CURRENT_MA[name], f"{name}: {count} {cut} cuts carry {limit:.2f} mA, under its {CURRENT_MA[name]} mA"
    ratings.append((name, cut, f"{count} cuts", limit))


ratings = []


def dfb_core(sizes):
    devices = sizes["dfb_core"]
    top = layout.create_cell("dfb_core")
    cg, cs, cascode = devices["xm1"], devices["xm2"], devices["xm2c"]

    # cg and cs interdigitated in mirrored order, so that their centroids coincide; sources low, drains high
    half = ["cg", "cs"] * 3
    order = half + half[::-1]
    pieces = order.count("cg")
    assert int(cg["ng"]) % pieces == 0 == int(cs["ng"]) % pieces
    x, segments = 0.0, []
    # the cg fingers get short source straps and the narrowest pads, because every strap over an interleaved
    # finger couples outp to rfin; the drain straps keep their height for the cuts of the outp budget
    cg_straps = {"heights": (1.2, 2.1), "pad": 0.105}
    for role in order:
        values, side = (cg, "high") if role == "cg" else (cs, "low")
        fingers = int(values["ng"]) // pieces
        straps = mos(top, "nmos", x, 0, share(values, fingers), fingers, side, contacts=2, **(cg_straps if role == "cg" else {}))
        segments.append((role, fingers, straps))
        x = straps["active"].right + 0.6
    end = x - 0.6
    width = segments[0][2]["active"].height()
    centroids = {}
    for role in ("cg", "cs"):
        chosen = [(fingers, straps["active"].center().x) for name, fingers, straps in segments if name == role]
        centroids[role] = sum(fingers * middle for fingers, middle in chosen) / sum(fingers for fingers, _ in chosen)
    print(f"dfb_core centroids: m1 {centroids['cg']:.3f} um, m2 {centroids['cs']:.3f} um")
    assert abs(centroids["cg"] - centroids["cs"]) < 0.01, centroids
    middle = grid(end / 2)

    # heights of the straps below and above the row
    vss_band = (-22.0, -11.4)
    tie_band = (-12.0, -11.4)
    rfin_band = (-9.4, -3.4)
    g2_band = (-2.6, -0.2)
    vb_cg_band = (5.45, 7.0)
    d2_band = (7.4, 9.3)
    outp_band = (2.7, 4.8)

    # columns: sources down to vss and rfin, drains up to d2 and outp
    columns = {"cg": [], "cs": []}
    targets = {"cg": ("rfin", "outp"), "cs": ("vss", "d2")}
    for role, fingers, straps in segments:
        source, drain = straps["S"], straps["D"]
        source_net, drain_net = targets[role]
        rated(f"{role} finger strip", "m1", straps["strip"])
        rated_cuts(f"{role} finger strip", "v1", min(straps["cuts"]))
        if source_net == "vss":
            column = wire(top, "m3", source.left, vss_band[1], source.right, source.top)
            rated("cs source column", "m3", column.width())
            rated_cuts("cs source column", "v2", join(top, "m2", source, column))
        else:
            column = wire(top, "m3", source.left, rfin_band[0], source.right, source.top)
            rated("cg source column", "m3", column.width())
            rated_cuts("cg source column", "v2", join(top, "m2", source, column))
            rated_cuts("cg source column", "v4", via(top, "m3", "m5", source.left, rfin_band[0], source.right, rfin_band[1]))
            rated_cuts("cg source column", "tv1", join(top, "m5", pya.DBox(source.left, rfin_band[0], source.right, rfin_band[1]),
                                                      pya.DBox(source.left, rfin_band[0], source.right, rfin_band[1])))
        if drain_net == "d2":
            plate = wire(top, "m3", drain.left, drain.bottom, drain.right, d2_band[1])
            rated("cs drain column", "m3", plate.width())
            rated_cuts("cs drain column", "v2", join(top, "m2", drain, plate))
        else:
            rated_cuts("cg drain column", "v4", via(top, "m2", "m5", drain.left, drain.bottom, drain.right, drain.top))
            rated_cuts("cg drain column", "tv1", join(top, "m5", drain, drain))
        columns[role].append(column)

    # outp on TopMetal1 over the drains
    outp_strap = wire(top, "tm1", 0.0, outp_band[0], end, outp_band[1])
    rated("outp strap", "tm1", outp_strap.height())

    # vb_cg bus over the cg gates, fed at both ends of the row
    wire(top, "m2", -0.6, vb_cg_band[0] - 0.25, end + 0.6, vb_cg_band[1])
    for place_x in (-2.6, end + 0.6):
        via(top, "m2", "m4", place_x, 1.0, place_x + 2.0, vb_cg_band[1])

    # d2 bus on Metal3 and Metal4 under the cascode, over the whole row
    d2_bus = wire(top, "m3", 0.0, d2_band[0], end, d2_band[1])
    d2_upper = wire(top, "m4", 0.0, d2_band[0] + 0.2, end, d2_band[1])
    rated("d2 bus", "m3+m4", d2_upper.height())
    rated_cuts("d2 bus", "v3", join(top, "m3", d2_bus, d2_upper))

    # cascode above the row, its source strap straight on the d2 bus
    fingers = int(cascode["ng"])
    row = width + 2.5
    # no further left than 42 um, so that the load group's bias lines to its left stay clear
    probe = shapes_of(pcell("nmos", w=cascode["w"], l=cascode["l"], ng=str(fingers)), "activ")[0]
    left = max(round((end - probe.width()) / 2, 2), 42.36)
    # straps of 1.6 um rather than 2.1 um, the drain strap halfway between the d2 bus and the gate strap, keep
    # outn off both; pads of 0.25 um still carry the 0.24 mA of a drain strip
    straps = mos(top, "nmos", left, row, cascode, fingers, "high", heights=(1.6, 1.6), insets=(0.0, 0.25), pad=0.125)
    rated_cuts("cascode source", "v2", join(top, "m2", straps["S"], d2_bus))
    outn_bus = wire(top, "m3", straps["D"].left, straps["D"].bottom, straps["D"].right, straps["D"].top)
    rated_cuts("cascode drain", "v2", join(top, "m2", straps["D"], outn_bus))
    wire(top, "m4", straps["D"].left, straps["D"].bottom, straps["D"].right, straps["D"].top)
    rated_cuts("cascode drain", "v3", join(top, "m3", outn_bus, outn_bus))
    rated("cascode drain", "m3+m4", outn_bus.height())
    cascode_box = straps["active"]
    gate_casc = straps["G"]
    high = (gate_casc.top + 0.8, gate_casc.top + 1.4)

    # loads in one well, sources low on a vdd bus, drains high, each rppd beside its pmos
    base = 19.5
    load_cs = mos(top, "pmos", grid(cascode_box.right - 4.66), base, devices["xm4"], int(devices["xm4"]["ng"]), "high")
    load_cg = mos(top, "pmos", grid(load_cs["active"].right + 2.14), base, devices["xm3"], int(devices["xm3"]["ng"]), "high")
    well = pya.DBox(load_cs["active"].left - 1.7, 16.3, grid(load_cg["active"].right + 2.04), 26.5)
    rect(top, "nwell", well.left, well.bottom, well.right, well.top)
    ring(top, well.left + 0.5, well.bottom + 0.5, well.right - 0.5, well.top - 0.5, 0.5, substrate=False)
    feed_cs = resistor(top, grid(well.left - 1.48 - um(devices["xrp4"]["w"])), 20.3, devices["xrp4"])
    feed_cg = resistor(top, well.right + 1.5, 20.3, devices["xrp3"])
    anchor = feed_cs[0].left - 0.02
    rise_cg = grid(feed_cg[0].right + 2.0)

    # cross-coupling capacitors and the outn pole capacitor above the loads
    # a top plate on outp is reached on TopMetal1 and needs no pads under its tab
    coupling_cs = capacitor(top, devices["xcc4"], anchor - 11.5, 34.0, pads=devices["xcc4"]["nodes"][0] != "outp")[0]
    coupling_cg = capacitor(top, devices["xcc3"], rise_cg - 8.0, 34.0, pads=devices["xcc3"]["nodes"][0] != "outp")[0]
    pole_x = coupling_cg["bottom"].left + um(devices["xcc3"]["w"]) + 3.0
    pole = capacitor(top, devices["xcn"], pole_x, 34.0, turn=2, mirror=True)[0]
    pole_right = pole_x + um(devices["xcn"]["w"])

    # each top plate gets a Metal4 riser down to a Metal3 bar of the output that the netlist ties it to
    plates = [(coupling_cs["top"], devices["xcc4"]["nodes"][0]), (coupling_cg["top"], devices["xcc3"]["nodes"][0]),
              (pole["top"], devices["xcn"]["nodes"][0])]
    assert all(net in ("outp", "outn") for _, net in plates), plates

    def output_bar(net, left, right, bottom, upper):
        """A Metal3 bar from an output's own riser over the risers of every top plate on that output."""
        centres = [grid(terminal.center().x) for terminal, plate_net in plates if plate_net == net]
        return wire(top, "m3", min([left] + [centre - 1.5 for centre in centres]), bottom,
                    max([right] + [centre + 1.5 for centre in centres]), upper)

    # supply bus under the load sources, out to a riser right of the capacitors and up to the vdd strap
    riser_x = grid(pole_right + 2.0)
    riser_width = 5.0
    supply = wire(top, "m3", feed_cs[0].left - 1.0, 17.5, riser_x + riser_width, 21.3)
    wire(top, "m5", supply.left, supply.bottom, supply.right, supply.top)
    rated("load supply", "m3+m5", supply.height())
    # Metal4 is crossed by the outn trunk, the g3 riser and the cn drop, so the two layers meet only clear of them
    for place_x in (supply.left, grid(rise_cg + 2.5)):
        via(top, "m3", "m5", place_x, supply.bottom, place_x + 4.0, supply.top)
    for load in (load_cs, load_cg):
        join(top, "m2", load["S"], supply)
    for left in (well.left + 0.5, well.right - 1.0):
        via(top, "m1", "m3", left, 19.8, left + 0.5, 21.2)
    # the resistor heads get Metal1 outward of their bars, for two rows of cuts
    for low_end, _ in (feed_cs, feed_cg):
        via(top, "m1", "m3", low_end.left, low_end.top - 0.8, low_end.right, low_end.top)
    rated_cuts("vdd riser", "v3", via(top, "m3", "m5", riser_x, supply.bottom, riser_x + riser_width, supply.top))
    drain_cs = wire(top, "m2", feed_cs[1].left, load_cs["D"].bottom, load_cs["D"].right, load_cs["D"].top)
    join(top, "m1", wire(top, "m1", feed_cs[1].left, feed_cs[1].bottom, feed_cs[1].right, feed_cs[1].bottom + 0.8), drain_cs)
    drain_cg = wire(top, "m2", load_cg["D"].left, load_cg["D"].bottom, feed_cg[1].right, load_cg["D"].top)
    join(top, "m1", wire(top, "m1", feed_cg[1].left, feed_cg[1].bottom, feed_cg[1].right, feed_cg[1].bottom + 0.8), drain_cg)

    # outn: cascode drain bus up to the cs load, and on to its top plates. The bar and risers to the
    # plates are wide and well cut, because resistance in series with cc3 turns the phase of the cross
    # coupling and costs more bandwidth than their capacitance does.
    trunk = wire(top, "m4", load_cs["D"].left - 1.8, outn_bus.bottom, load_cs["D"].left + 1.7, drain_cs.top)
    rated("outn trunk", "m4", trunk.width())
    pad = wire(top, "m3", trunk.left, drain_cs.bottom, trunk.right, drain_cs.top)
    rated_cuts("outn to load", "v2", join(top, "m2", drain_cs, pad))
    rated_cuts("outn to load", "v3", join(top, "m3", pad, trunk))
    step = grid(feed_cs[1].left + 4.5)
    riser = wire(top, "m4", step, drain_cs.bottom, step + 2.0, 28.8)
    pad = wire(top, "m3", step, drain_cs.bottom, step + 2.0, drain_cs.top)
    join(top, "m2", drain_cs, pad)
    join(top, "m3", pad, riser)
    across_n = output_bar("outn", step, step + 2.0, 26.8, 28.8)
    join(top, "m3", across_n, riser)
    label(top, "m2", "outn", (trunk.left + drain_cs.right) / 2, drain_cs.center().y)

    # outp: TopMetal1 from the cg drains up to the cg load and its top plates
    rise_p = grid(well.right - 2.5)
    # the pad keeps the Metal3 space to the vdd bus below when the load fingers are short
    landing = pya.DBox(rise_p, max(drain_cg.bottom, supply.top + 0.25), rise_p + 3.0, drain_cg.top)
    outp_plates = [terminal for terminal, net in plates if net == "outp"]
    outp_riser = wire(top, "tm1", rise_p, outp_band[0], rise_p + 3.0, 30.0)
    rated("outp riser", "tm1", outp_riser.width())
    rated_cuts("outp riser", "v2", via(top, "m2", "m5", landing.left, landing.bottom, landing.right, landing.top))
    rated_cuts("outp riser", "tv1", join(top, "m5", outp_riser, landing))
    # the top plate tabs are TopMetal1 already, so outp reaches them on TopMetal1 alone. The bar stays
    # below the bottom plate tabs and enters each top plate tab from underneath, because a bottom plate
    # is the gate of a load and carries the other output.
    for terminal in outp_plates:
        wire(top, "tm1", min(terminal.left, rise_p), 28.2, max(terminal.right, rise_p + 3.0), 30.0)
        wire(top, "tm1", terminal.left, 28.2, terminal.right, terminal.bottom + 1.0)
    label(top, "tm1", "outp", rise_p + 1.5, grid(drain_cg.center().y))

    # hold switches and gate bias resistors
    hold_cs = mos(top, "nmos", anchor - 5.0, 20.5, devices["xs4"], 1, "low")
    hold_cg = mos(top, "nmos", anchor - 2.7, 20.5, devices["xs3"], 1, "low", source_low=False)
    wire(top, "m2", hold_cs["G"].left, hold_cs["G"].bottom, hold_cg["G"].right, hold_cg["G"].top)
    label(top, "m2", "dfb_hold", hold_cs["G"].left + 0.2, hold_cs["G"].center().y)
    bias_cg = resistor(top, anchor - 7.0, 16.0, devices["xrb3"], turn=True)
    bias_cs = resistor(top, anchor - 7.0, 18.2, devices["xrb4"], turn=True)
    rise_g4 = anchor - 6.9

    # g4: cs load gate, hold switch drain, rb4 and the bottom plate of cc4
    wire(top, "m2", rise_g4, load_cs["G"].bottom, load_cs["G"].right, load_cs["G"].top)
    wire(top, "m2", hold_cs["D"].left, hold_cs["D"].bottom, hold_cs["D"].right, load_cs["G"].top)
    via(top, "m2", "m4", rise_g4, load_cs["G"].bottom, rise_g4 + 1.0, load_cs["G"].top)
    end_box = bias_cs[1]
    via(top, "m1", "m4", end_box.left, end_box.bottom - 0.05, rise_g4 + 1.0, end_box.top + 0.05)
    wire(top, "m4", rise_g4, end_box.bottom - 0.05, rise_g4 + 1.0, coupling_cs["bottom"].center().y)

    # g3: cg load gate, hold switch drain, rb3 and the bottom plate of cc3
    line = wire(top, "m3", rise_g4, 16.0, rise_cg + 1.0, 16.6)
    end_box = bias_cg[1]
    via(top, "m1", "m3", end_box.left, line.bottom + 0.05, end_box.right + 0.3, line.top - 0.05)
    drop = wire(top, "m3", hold_cg["D"].left, line.bottom, hold_cg["D"].right + 0.3, hold_cg["D"].top)
    join(top, "m2", hold_cg["D"], drop)
    wire(top, "m2", load_cg["G"].left, load_cg["G"].bottom, rise_cg + 1.0, load_cg["G"].top)
    via(top, "m2", "m4", rise_cg, load_cg["G"].bottom, rise_cg + 1.0, load_cg["G"].top)
    join(top, "m3", line, wire(top, "m4", rise_cg, line.bottom, rise_cg + 1.0, coupling_cg["bottom"].center().y))

    # vb4 and vb3 from the far ends of the resistors to the switch sources
    end_box = bias_cs[0]
    x = end_box.left - 0.07
    via(top, "m1", "m3", x, end_box.bottom - 0.05, x + 0.8, end_box.top + 0.05)
    wire(top, "m3", x, end_box.bottom - 0.05, x + 0.8, 21.7)
    line = wire(top, "m3", x, 20.9, hold_cs["S"].right, 21.7)
    join(top, "m2", hold_cs["S"], line)
    label(top, "m3", "vb4", x + 0.4, 21.3)
    end_box = bias_cg[0]
    x = min(end_box.left, bias_cs[0].left) - 1.57
    via(top, "m1", "m3", end_box.left - 0.17, end_box.bottom - 0.05, end_box.left + 0.43, end_box.top + 0.05)
    wire(top, "m3", x, end_box.bottom - 0.05, end_box.left + 0.43, end_box.top + 0.05)
    wire(top, "m3", x, end_box.bottom - 0.05, x + 0.8, 23.8)
    line = wire(top, "m3", x, 23.0, hold_cg["S"].right, 23.8)
    join(top, "m2", hold_cg["S"], line)
    label(top, "m3", "vb3", x + 0.4, 23.4)

    # outn up to its top plates
    for terminal, net in plates:
        if net == "outn":
            centre = grid(terminal.center().x)
            left = centre - 1.5
            # a riser that would end just short of the step riser runs on into it instead, to leave no notch
            if step + 2.0 < left < step + 2.5:
                left = step + 2.0
            riser = wire(top, "m4", left, across_n.bottom, centre + 1.5, terminal.center().y)
            join(top, "m3", across_n, riser)

    # input: sink right of the row, the two halves of the input capacitor at both ends of the row,
    # gate resistor under the left half
    sink = resistor(top, grid(end + 4.5 + um(devices["xr5"]["l"]) + 0.43), rfin_band[0] - 0.5, devices["xr5"], turn=True)
    rated_cuts("sink", "v1", via(top, "m1", "m5", sink[0].left, rfin_band[0], sink[0].right + 0.6, rfin_band[1]))
    rfin_strap = wire(top, "m5", -1.0, rfin_band[0], sink[0].right + 0.6, rfin_band[1])
    rated("rfin strap", "m5", rfin_strap.height())
    sink_column = wire(top, "m3", sink[1].left - 0.6, vss_band[0], sink[1].right, high[1])
    rated_cuts("sink", "v1", via(top, "m1", "m3", sink[1].left - 0.6, rfin_band[0], sink[1].right, rfin_band[1]))
    cin = devices["xcin"]
    cin_width = um(cin["w"]) / 2
    cin_left = grid(-4.0 - cin_width)
    cin_right = grid(max(sink[1].right, riser_x + riser_width) + 3.0)
    halves = capacitor(top, cin, cin_left, 0.0, apart=cin_right - cin_left - cin_width)
    assert len(halves) == 2
    rfin_top = wire(top, "tm1", halves[0]["top"].left, rfin_band[0], halves[1]["top"].right, rfin_band[1])
    rated("rfin strap", "tm1", rfin_top.height())
    rated_cuts("sink", "tv1", join(top, "m5", pya.DBox(sink[0].left, rfin_band[0], sink[0].right + 0.6, rfin_band[1]), rfin_top))
    g2_bus = wire(top, "m2", halves[0]["bottom"].left, g2_band[0], halves[1]["bottom"].right, g2_band[1])
    for half_terminals in halves:
        bottom = half_terminals["bottom"]
        via(top, "m2", "m4", bottom.left, max(bottom.bottom, g2_band[0]), bottom.right, min(bottom.top, g2_band[1]))
    gate_feed = resistor(top, grid(halves[0]["bottom"].right - 1.0), rfin_band[0] + 0.6, devices["xrg2"], turn=True)
    far, near = gate_feed
    via(top, "m1", "m2", near.left, near.bottom, near.right, near.top)
    wire(top, "m2", near.left - 0.1, near.bottom, near.right + 0.1, g2_bus.bottom)
    via(top, "m1", "m3", far.left, far.bottom, far.right, far.top)
    label(top, "m3", "vb_cs", far.center().x, far.center().y)

    # substrate ties under the row and over the cascode, both on the vss strap through the end columns
    tie_left = -4.2
    tie_right = max(sink_column.right, pole_right)
    for band in (tie_band, high):
        tie(top, tie_left, band[0], tie_right, band[1], True)
    via(top, "m1", "m3", tie_left, tie_band[0], tie_right, tie_band[1])
    left_column = wire(top, "m3", tie_left, vss_band[0], tie_left + 1.0, high[1])
    for column in (left_column, sink_column):
        via(top, "m1", "m3", column.left, high[0], column.right, high[1])

    # decoupling of vb_cg and vb_casc in two halves each beyond the input capacitor, so that both gate
    # buses are fed from both ends
    def halved(values):
        return {"w": f"{um(values['w']) / 2:.6g}u", "l": values["l"]}

    decoupling = halved(devices["xcdec"])
    decoupling_left = grid(cin_left - 4.0 - um(decoupling["w"]))
    decoupling_right = grid(cin_right + cin_width + 4.0)
    ends = [capacitor(top, decoupling, decoupling_left, 10.0)[0],
            capacitor(top, decoupling, decoupling_right, 10.0, turn=2, mirror=True)[0]]
    vb_cg_line = wire(top, "m4", ends[0]["top"].left, vb_cg_band[0], ends[1]["top"].right, vb_cg_band[1])
    wire(top, "m4", ends[0]["top"].left, 1.0, -0.6, vb_cg_band[1])
    wire(top, "m4", end + 0.6, 1.0, ends[1]["top"].right, vb_cg_band[1])
    label(top, "m4", "vb_cg", ends[0]["top"].left + 1.0, vb_cg_line.center().y)
    cascode_decoupling = halved(devices["xcdc"])
    upper = 10.0 + um(decoupling["l"]) + 7.0
    # the right half is flush with the outer edge, so that its vss drop misses the vb_cg plate below
    flush = decoupling_right + um(decoupling["w"]) - um(cascode_decoupling["w"])
    cascode_ends = [capacitor(top, cascode_decoupling, decoupling_left, upper)[0],
                    capacitor(top, cascode_decoupling, flush, upper, turn=2, mirror=True)[0]]

    # the gate bus is doubled on Metal3 only, since the outn trunk crosses it on Metal4
    via(top, "m2", "m3", gate_casc.left, gate_casc.bottom, gate_casc.right, gate_casc.top)
    for side, terminal in enumerate(cascode_ends):
        turn = cascode_box.right + 1.0 if side else cascode_box.left - 4.0
        wire(top, "m3", min(turn, gate_casc.left), gate_casc.bottom, max(turn, gate_casc.right), gate_casc.top)
        landing = wire(top, "m3", turn, 10.6, turn + 3.0, gate_casc.top)
        outside = terminal["top"].right if side else terminal["top"].left
        join(top, "m3", landing, wire(top, "m4", min(turn, outside), 10.6, max(turn + 3.0, outside), gate_casc.top))
        wire(top, "m4", end + 1.2 if side else -0.6, 9.6, outside, gate_casc.top)
        wire(top, "m4", terminal["top"].left, 9.6, terminal["top"].right, terminal["top"].top)
    label(top, "m3", "vb_casc", gate_casc.center().x, gate_casc.center().y)
    outer = [ends[0]["bottom"], ends[1]["bottom"]] + [terminal["bottom"] for terminal in cascode_ends]
    for terminal in outer:
        wire(top, "m4", terminal.left, vss_band[1], terminal.right, terminal.top)
    pole_drop = wire(top, "m4", pole_right - 5.0, high[0], pole_right - 1.0, pole["bottom"].top)
    via(top, "m1", "m4", pole_drop.left, high[0], pole_drop.right, high[1])

    # vss strap along the bottom edge on Metal3 to TopMetal1, the cs source columns straight on it
    strap_left, strap_right = decoupling_left, max(terminal.right for terminal in outer) + 0.6
    for metal in ("m3", "m4", "m5", "tm1"):
        wire(top, metal, strap_left, vss_band[0], strap_right, vss_band[1])
    rated("vss strap", "m4", vss_band[1] - vss_band[0])
    for column in columns["cs"]:
        rated_cuts("cs source column", "v3", via(top, "m3", "tm1", column.left, vss_band[0] + 0.5, column.right, vss_band[1] - 1.0))
    label(top, "m4", "vss", middle, grid(sum(vss_band) / 2))
    for column in columns["cs"]:
        label(top, "m4", "vss", grid(column.center().x), grid(sum(vss_band) / 2))

    # vdd strap along the top edge on Metal5 and TopMetal1, with a riser on either side of the capacitors
    strap_top = grid(max(upper + um(cascode_decoupling["l"]), 10.0 + um(cin["l"]), 34.0 + um(devices["xcc3"]["l"])) + 3.0)
    vdd_band = (strap_top, strap_top + 6.0)
    for metal in ("m5", "tm1"):
        wire(top, metal, strap_left, vdd_band[0], strap_right, vdd_band[1])
    rated("vdd strap", "m5", vdd_band[1] - vdd_band[0])
    # a second riser left of cc4 sits next to the cs load, which draws most of the current
    near_x = grid(anchor - 11.5 - 0.6 - 1.5 - 8.0)
    wire(top, "m5", near_x, supply.bottom, supply.left, supply.top)
    for left, right in ((riser_x, riser_x + riser_width), (near_x, near_x + 8.0)):
        vdd_riser = wire(top, "m5", left, supply.bottom, right, vdd_band[1])
        wire(top, "tm1", left, supply.bottom, right, vdd_band[1])
        rated("vdd riser", "m5", vdd_riser.width())
        rated_cuts("vdd riser", "tv1", join(top, "m5", vdd_riser, pya.DBox(left, supply.bottom, right, supply.top)))
    label(top, "tm1", "vdd", near_x + 4.0, sum(vdd_band) / 2)
    for place_x in (strap_left + 5.0, middle, riser_x + riser_width / 2, strap_right - 5.0):
        label(top, "tm1", "vdd", grid(place_x), sum(vdd_band) / 2)

    # rfin pin on the strap under the middle of the row
    label(top, "tm1", "rfin", middle, grid(sum(rfin_band) / 2))
    for terminal in halves:
        label(top, "tm1", "rfin", grid(terminal["top"].center().x), grid(sum(rfin_band) / 2))

    print("dfb_core current density, the narrowest of each:")
    worst = {}
    for name, layer_name, size, limit in ratings:
        if (name, layer_name) not in worst or limit < worst[name, layer_name][1]:
            worst[name, layer_name] = (size, limit)
    for (name, layer_name), (size, limit) in worst.items():
        print(f"  {name:18s} {layer_name:6s} {size:>10s}  {CURRENT_MA[name]:5.2f} mA, rated {limit:6.2f} mA")
    return top


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    dac = trim_dac(subcircuits("circuits/trim_dac.spice"))
    write(dac)
    write(dfb_core(subcircuits("circuits/dfb_core.spice")))


def write(cell):
    # no write time in the records, so that drawing a commit again gives the same file and the same hash
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


main()
