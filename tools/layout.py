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


def via(cell, lower, upper, x1, y1, x2, y2):
    """Stacked cuts from metal lower to metal upper over a box, with the metals drawn over it."""
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(first, last):
        cut = CUTS[METALS[index]]
        if cut == "tv1":
            fill(cell, cut, x1, y1, x2, y2, 0.42, 0.42, 0.42)
        else:
            fill(cell, cut, x1, y1, x2, y2, 0.19, 0.22, 0.05)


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


def place(parent, child, x, y, mirror=False):
    turn = pya.DTrans.M90 if mirror else pya.DTrans.R0
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(turn, pya.DVector(x, y))))


def shapes_of(cell, name, x=0.0, y=0.0):
    """The merged shapes of a layer in a cell, sorted from left to right, moved by (x, y)."""
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


# trim dac

DAC_TRACKS = ["vss", "trim_in", "vb_dac", "d4", "d4_b", "d3", "d3_b", "d2", "d2_b", "d1", "d1_b", "d0", "d0_b", "centre", "centre_b"]
TRACK_PITCH = 0.52

# bit of each unit place, top row first; h is the half unit. Every bit with two or more units is
# point-symmetric about the array centre, and bit 0 and the half unit sit diagonally beside it.
DAC_MAP = ["43423434",
           "44210344",
           "443h1244",
           "43432434"]


def track_y(index):
    return 0.25 + TRACK_PITCH * index


def dac_unit(name, source, switch, dummy):
    """One unit: the source above its steering pair, Metal1 stubs down through the row's track channel."""
    cell = layout.create_cell(name)
    bottom = track_y(len(DAC_TRACKS) - 1) + 0.95
    lift = bottom + 1.7
    bar = bottom + 0.8

    switch_cell = pcell("pmos", w=switch["w"], l=switch["l"], ng="1")
    source_cell = pcell("pmos", w=source["w"], l=source["l"], ng="1")
    source_width = shapes_of(source_cell, "activ")[0].height()
    source_length = shapes_of(source_cell, "activ")[0].width()
    right = max(5.4, source_length + 0.7)
    width = right + 0.6
    place(cell, source_cell, right - source_length, lift)
    place(cell, switch_cell, 0.5, bottom)
    place(cell, switch_cell, 2.3, bottom)

    stubs = {}
    pads = []
    for x, gate_net, drain_net in ((0.5, "d", "out"), (2.3, "d_b", "vss")):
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
    cells = {"unit": dac_unit("trim_dac_unit", unit["xms"], unit["xmo"], False),
             "half": dac_unit("trim_dac_half", half["xms"], half["xmo"], False),
             "dummy": dac_unit("trim_dac_dummy", unit["xms"], unit["xmo"], True)}
    width = max(entry[1] for entry in cells.values())
    height = max(entry[2] for entry in cells.values())
    rows, columns = len(DAC_MAP) + 2, len(DAC_MAP[0]) + 2
    assert sorted("".join(DAC_MAP)) == sorted("4" * 16 + "3" * 8 + "2" * 4 + "1" * 2 + "0h")
    assert all(DAC_MAP[row][column] == DAC_MAP[-1 - row][-1 - column] or DAC_MAP[row][column] in "0h"
               for row in range(len(DAC_MAP)) for column in range(len(DAC_MAP[0])))
    top = layout.create_cell("trim_dac")

    spines = {net: -1.0 - 0.6 * index for index, net in enumerate(DAC_TRACKS)}
    for row in range(rows):
        y = (rows - 1 - row) * height
        for column in range(columns):
            x = column * width
            inner = 0 < row < rows - 1 and 0 < column < columns - 1
            kind = DAC_MAP[row - 1][column - 1] if inner else "dummy"
            cell, _, _, stubs = cells["half" if kind == "h" else "dummy" if kind == "dummy" else "unit"]
            place(top, cell, x, y)
            if kind == "dummy":
                continue
            gate = "centre" if kind == "h" else f"d{kind}"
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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    dac = trim_dac(subcircuits("circuits/trim_dac.spice"))
    write(dac)


def write(cell):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


main()
