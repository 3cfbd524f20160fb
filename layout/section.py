"""Drawn all-pass section i1"""

import math
import sys
from pathlib import Path

import gdstk

from netlist import CELL_SIZE, POLE_PITCH, capacitor_cells, gain_unit, miller, pole

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices.gds"
OUTPUT = ROOT / "build" / "gds" / "section_i1.gds"

ACTIV, POLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0)}
CUTS = {"M1": (19, 0), "M2": (29, 0), "M3": (49, 0), "M4": (66, 0), "M5": (125, 0)}
LABEL = 25
STACK = list(METALS)

# Five R1 (A) and five R2 (B) units cannot share one centroid in ten slots, so this
# order leaves their centroids 0.2 pitch apart with equal second moments
GAIN_ORDER = "ABBABABAAB"
GAIN_WIDTH = gain_unit()[0]
GAIN_PITCH = GAIN_WIDTH + 1.2
CELL_PITCH = CELL_SIZE + 2.0

library = gdstk.Library("section_i1")
top = library.new_cell("section_i1")
kit = {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}
placed = set()


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def line(metal, x0, y0, x1, y1, width=0.4):
    half = width / 2
    box(METALS[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
        max(y0, y1) + half)


def via(x, y, lower, upper):
    """Cuts and pads from one metal to another, centred on (x, y)."""
    for metal in STACK[STACK.index(lower):STACK.index(upper)]:
        cut = 0.42 if metal == "M5" else 0.19
        box(CUTS[metal], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    for metal in STACK[STACK.index(lower):STACK.index(upper) + 1]:
        if metal == "TM1":
            pad = 1.8
        elif metal == "M5" and upper == "TM1":
            pad = 0.8
        else:
            pad = 0.4
        line(metal, x, y, x, y, pad)


def label(metal, text, x, y):
    top.add(gdstk.Label(text, (x, y), layer=METALS[metal][0], texttype=LABEL))


def place(name, x, y, turned=False):
    """A kit cell; turned puts a vertical device on its side, its length along x from x."""
    cell = kit[name]
    if name not in placed:
        library.add(cell)
        placed.add(name)
    if turned:
        top.add(gdstk.Reference(cell, (x + length(name), y), rotation=math.pi / 2))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def length(name):
    """Resistor body or tap active along the cell's y axis."""
    layer = (128, 0) if any((p.layer, p.datatype) == (128, 0) for p in kit[name].polygons) else ACTIV
    return max(p.bounding_box()[1][1] for p in kit[name].polygons if (p.layer, p.datatype) == layer)


def shapes(name, layer):
    return sorted((p.bounding_box() for p in kit[name].polygons
                   if (p.layer, p.datatype) == layer), key=lambda b: b[0][0])


def mos(name, x, y, gate_side):
    """Place a transistor with its gate fingers tied by a poly bar; return strip and pad positions."""
    place(name, x, y)
    height = max(b[1][1] for b in shapes(name, ACTIV))
    width = max(b[1][0] for b in shapes(name, ACTIV))
    fingers = [(b[0][0], b[1][0]) for b in shapes(name, POLY)]
    strips = [x + (b[0][0] + b[1][0]) / 2 for b in shapes(name, METALS["M1"])]
    if gate_side == "top":
        bar, gate_y = (y + height + 0.10, y + height + 0.46), y + height + 0.28
    else:
        bar, gate_y = (y - 0.46, y - 0.10), y - 0.28
    box(POLY, x + fingers[0][0], bar[0], x + fingers[-1][1], bar[1])
    pads = []
    for left, right in fingers:
        centre = x + (left + right) / 2
        box(CONT, centre - 0.08, gate_y - 0.08, centre + 0.08, gate_y + 0.08)
        via(centre, gate_y, "M1", "M2")
        pads.append(centre)
    return {"strips": strips, "pads": pads, "gate_y": gate_y, "bottom": y, "top": y + height,
            "right": x + width}


def drop(x, y0, y1):
    """M1 from a device strip at y0 to a Metal2 bus at y1, with a via onto the bus."""
    box(METALS["M1"], x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))
    via(x, y1, "M1", "M2")


def gate_line(device, x0=None, x1=None):
    pads = device["pads"]
    line("M2", min(pads[0], x0 if x0 is not None else pads[0]), device["gate_y"],
         max(pads[-1], x1 if x1 is not None else pads[-1]), device["gate_y"])


def opamp(ox, oy):
    """Draw the two-stage op-amp with its lower left at (ox, oy); return where its ports land.

    Rows from the bottom: NMOS over the substrate rail, the input pair in the tail
    well, the PMOS bias row. The Miller capacitor sits at the right.
    """
    load1 = mos("load", ox, oy + 3.0, "bottom")
    load2 = mos("load", ox + 6.5, oy + 3.0, "bottom")
    driver = mos("driver", ox + 13.0, oy + 3.0, "bottom")
    pair1 = mos("pair", ox, oy + 20.0, "top")
    place("ntap_pair", pair1["right"] + 1.2, oy + 20.0)
    pair2 = mos("pair", pair1["right"] + 3.4, oy + 20.0, "top")
    place("ntap_row", ox, oy + 44.0)
    tail = mos("tail", ox + 3.2, oy + 44.0, "top")
    sources = mos("source", tail["right"] + 1.24, oy + 44.0, "top")
    bias_tap = sources["right"] + 1.2
    place("ntap_row", bias_tap, oy + 44.0)
    pair_tap = pair1["right"] + 1.7

    place("ptap_opamp", ox - 1.0, oy, turned=True)
    box(TGO, ox - 1.5, oy - 1.0, driver["right"] + 3.0, oy + 55.5)
    box(NWELL, ox - 0.62, oy + 19.38, pair2["right"] + 0.62, oy + 38.62)
    box(NWELL, ox - 0.62, oy + 43.38, bias_tap + 1.62, oy + 54.9)

    # Drains of both neighbouring rows meet in channel 2 on Metal1, so a load drain must never
    # share its x with a pair drain of the other net
    bus = {"out2": oy + 16.4, "stage1": oy + 17.4, "diode": oy + 18.4,
           "tail": oy + 40.0, "out1": oy + 41.0, "vdd": oy + 42.0}
    first = math.ceil(max(driver["right"], bias_tap) + 4.0)
    jumper = {"diode": ox - 2.5, "inn": ox - 0.9, "out": first, "stage1": first + 1.5,
              "inp": first + 3.0}
    null_x, miller_x = first + 5.0, first + 10.0
    right = miller_x + miller()[0]
    rail = oy + 0.5

    # Tie sources to the rail, drains up to channel 2
    for device in (load1, load2, driver):
        for strip in device["strips"][0::2]:
            box(METALS["M1"], strip - 0.08, rail, strip + 0.08, device["bottom"])
    drop(load1["strips"][1], load1["top"], bus["diode"])
    drop(load2["strips"][1], load2["top"], bus["stage1"])
    for strip in driver["strips"][1::2]:
        drop(strip, driver["top"], bus["out2"])

    # Take pair sources up to the tail bus, drains down to channel 2
    for device, net in ((pair1, "diode"), (pair2, "stage1")):
        for strip in device["strips"][0::2]:
            drop(strip, device["top"], bus["tail"])
        for strip in device["strips"][1::2]:
            drop(strip, device["bottom"], bus[net])
    box(METALS["M1"], pair_tap - 0.42, oy + 37.8, pair_tap + 0.42, bus["tail"] + 0.2)
    via(pair_tap, bus["tail"], "M1", "M2")

    # Drop the bias row to channel 1
    for device, drain in ((tail, "tail"), (sources, "out1")):
        for strip in device["strips"][0::2]:
            drop(strip, device["bottom"], bus["vdd"])
        for strip in device["strips"][1::2]:
            drop(strip, device["bottom"], bus[drain])
    for x in (ox + 0.5, bias_tap + 0.5):
        box(METALS["M1"], x - 0.42, bus["vdd"], x + 0.42, oy + 44.2)
        via(x, bus["vdd"], "M1", "M2")

    # Channel buses and gate lines
    line("M2", jumper["diode"] - 0.2, bus["diode"], pair1["strips"][-2], bus["diode"])
    line("M2", load2["strips"][1], bus["stage1"], null_x + 0.5, bus["stage1"])
    line("M2", driver["strips"][1], bus["out2"], null_x + 2.5, bus["out2"])
    line("M2", pair1["strips"][0], bus["tail"], pair2["strips"][-1], bus["tail"])
    line("M2", sources["strips"][1], bus["out1"], jumper["out"], bus["out1"])
    line("M2", ox - 6.0, bus["vdd"], right, bus["vdd"])
    line("M2", jumper["diode"], load1["gate_y"], load2["pads"][-1], load1["gate_y"])
    gate_line(driver, x1=jumper["stage1"])
    gate_line(pair1, x0=jumper["inn"])
    gate_line(pair2, x1=jumper["inp"])
    line("M2", ox - 6.0, tail["gate_y"], sources["pads"][-1], tail["gate_y"])

    # Jump the inner nets on Metal3
    for net, low, high in (("diode", load1["gate_y"], bus["diode"]),
                           ("stage1", driver["gate_y"], bus["stage1"]),
                           ("out", bus["out2"], bus["out1"])):
        line("M3", jumper[net], low, jumper[net], high)
    via(jumper["diode"], load1["gate_y"], "M2", "M3")
    via(jumper["diode"], bus["diode"], "M2", "M3")
    via(jumper["stage1"], driver["gate_y"], "M2", "M3")
    via(jumper["stage1"], bus["stage1"], "M2", "M3")
    via(jumper["out"], bus["out2"], "M2", "M3")
    via(jumper["out"], bus["out1"], "M2", "M3")
    via(jumper["inn"], pair1["gate_y"], "M2", "M3")
    via(jumper["inp"], pair2["gate_y"], "M2", "M3")

    # Miller capacitor, bottom plate on the output, nulling resistor to its top plate
    place("miller", miller_x, oy - 1.0)
    place("null", null_x - 0.5, oy + 22.0)
    via(null_x, bus["stage1"], "M1", "M2")
    box(METALS["M1"], null_x - 0.15, bus["stage1"], null_x + 0.15, oy + 21.7)
    box(METALS["M1"], null_x - 0.15, oy + 24.3, null_x + 0.15, oy + 27.0)
    via(null_x, oy + 27.0, "M1", "TM1")
    box(METALS["TM1"], null_x, oy + 26.1, miller_x + 1.0, oy + 27.9)
    via(null_x + 2.0, bus["out2"], "M2", "M5")
    box(METALS["M5"], null_x + 2.0, bus["out2"] - 0.4, miller_x - 0.4, bus["out2"] + 0.4)

    # Ports on Metal3 jumpers and Metal2 lines at the left edge, and the first-stage bus
    return {"inp": (jumper["inp"], pair2["gate_y"]), "inn": (jumper["inn"], pair1["gate_y"]),
            "out": (jumper["out"], bus["out2"]), "vdd": bus["vdd"], "vbp": tail["gate_y"],
            "stage1": (null_x + 0.5, bus["stage1"]), "left": ox - 6.0, "right": right}


# Gain pair
x0 = 10.0
gain_length = length("gain_unit")
for slot in range(12):
    place("gain_unit", x0, slot * GAIN_PITCH, turned=True)
inn_bar = (x0 - 1.65, x0 - 0.15)
box(METALS["M1"], inn_bar[0], GAIN_PITCH + 0.02, inn_bar[1], 10 * GAIN_PITCH + GAIN_WIDTH - 0.02)
in_x, out_x = x0 + gain_length + 3.0, x0 + gain_length + 6.0
right = x0 + gain_length + 0.15
for slot, side in enumerate(GAIN_ORDER, start=1):
    middle = slot * GAIN_PITCH + GAIN_WIDTH / 2
    end = in_x if side == "A" else out_x
    box(METALS["M1"], right, middle - 0.8, end + 0.2, middle + 0.8)
    via(end, middle, "M1", "M2")

# Guard rails, with the dummies at both ends shorted to them
place("ptap_gain", x0 - 4.0, -2.0, turned=True)
rail_top = 11 * GAIN_PITCH + GAIN_WIDTH + 1.0

# Everything above the gain pair rises with it
lift = rail_top - 62.2
place("ptap_gain", x0 - 4.0, rail_top, turned=True)
for head in (x0 - 0.41, right):
    box(METALS["M1"], head, -1.5, head + 0.26, 1.0)
    box(METALS["M1"], head, 11 * GAIN_PITCH + GAIN_WIDTH - 1.0, head + 0.26, rail_top + 0.5)
for x in (x0 - 3.0, x0 + gain_length + 11.5):
    line("M2", x, -1.5, x, rail_top + 0.5)
    via(x, -1.5, "M1", "M2")
    via(x, rail_top + 0.5, "M1", "M2")


# Pole resistor, a serpentine of equal units and the short last one
resistor = pole("i1")
units = resistor["count"]
unit_length, last_length = length("pole_unit"), length("pole_last")
pole_x, pole_y = x0 + gain_length - unit_length, 66.0 + lift
rows = [pole_y + row * POLE_PITCH for row in range(units + 1)]
for y in rows[:-1]:
    place("pole_unit", pole_x, y, turned=True)
for row in range(units):
    head = pole_x - 0.41 if row % 2 == 0 else pole_x + unit_length + 0.15
    box(METALS["M1"], head, rows[row] + 0.02, head + 0.26, rows[row + 1] + 0.48)
box(METALS["M1"], pole_x + unit_length + 0.15, pole_y + 0.02, in_x + 0.2, pole_y + 0.48)
via(in_x, pole_y + 0.25, "M1", "M2")

# Start the last unit where the serpentine turns into its row, so its free end faces inwards
# after an even count of equal units
if units % 2:
    last_x, free_end, outwards = pole_x, pole_x + last_length + 0.15, 1
else:
    last_x = pole_x + unit_length - last_length
    free_end, outwards = last_x - 0.15, -1
place("pole_last", last_x, rows[-1], turned=True)

# Well under the first units, tied to the input by an ntap at their right end
well_rows = resistor["well"]
if well_rows:
    tap_x = pole_x + unit_length + 1.0
    place("ntap_pole", tap_x, pole_y - 0.5)
    well_top = rows[well_rows - 1] + POLE_PITCH / 2 + 0.25
    box(NWELL, pole_x - 1.0, pole_y - 1.0, tap_x + 1.24, well_top)

# Input and output bars at the right end of the gain pair
line("M2", in_x, -4.0, in_x, pole_y + 0.25)
line("M2", out_x, -7.0, out_x, 10 * GAIN_PITCH + GAIN_WIDTH / 2)
label("M2", "in", in_x, 20.0)
label("M2", "out", out_x, 20.0)
label("M1", "inn", inn_bar[0] + 0.75, 30.0)
label("M1", "vss", 300.0, -1.5)

# Op-amp at the left, its substrate rail strapped to the gain pair's upper rail
ox, oy = x0, 70.0 + lift
amplifier = opamp(ox, oy)
for x in (ox + 25.0, ox + 45.0):
    box(METALS["M1"], x - 0.4, rail_top + 0.5, x + 0.4, oy + 0.5)
label("M2", "vdd", amplifier["left"] + 0.5, amplifier["vdd"])
label("M2", "vbp", amplifier["left"] + 0.5, amplifier["vbp"])

# Inverting input from the inn bar, output along the bottom to R2 and the output bar
inn_x, inn_y = amplifier["inn"]
line("M3", inn_x, 50.0, inn_x, inn_y)
via(inn_x, 50.0, "M1", "M3")
out_jumper, out_y = amplifier["out"]
line("M3", out_jumper, -7.0, out_jumper, out_y)
line("M3", out_jumper, -7.0, out_x, -7.0)
via(out_x, -7.0, "M2", "M3")

# Hold and settle switches: NMOS over a substrate rail, PMOS in a well at VDD
sx, sy = amplifier["right"] + 7.0, 70.0 + lift
line("M2", amplifier["right"], amplifier["vdd"], sx + 18.4, amplifier["vdd"])
place("ptap_switch", sx - 1.0, sy, turned=True)
box(METALS["M1"], sx + 9.6, rail_top + 0.5, sx + 10.4, sy + 0.5)
box(TGO, sx - 6.0, sy - 1.0, sx + 20.0, sy + 16.0)
box(NWELL, sx - 0.62, sy + 7.88, sx + 19.52, sy + 15.12)
hold_n = mos("switch_n", sx, sy + 3.0, "bottom")

# Op-amp's power-down clamp left of the hold switch, so that its gate joins the HOLD line
# and its drain reaches the first-stage bus under the Miller capacitor
clamp = mos("clamp", sx - 5.0, sy + 3.0, "bottom")
clamp_source, clamp_drain = clamp["strips"]
box(METALS["M1"], clamp_source - 0.08, sy + 0.3, clamp_source + 0.08, clamp["bottom"])
box(METALS["M1"], clamp_source - 0.08, sy + 0.3, sx - 0.5, sy + 0.7)
stage1_x, stage1_y = amplifier["stage1"]
drop(clamp_drain, clamp["top"], stage1_y)
line("M2", stage1_x, stage1_y, clamp_drain, stage1_y)
settle_n = mos("switch_n", sx + 9.5, sy + 3.0, "bottom")
hold_p = mos("switch_p", sx, sy + 8.5, "top")
settle_p = mos("switch_p", sx + 9.5, sy + 8.5, "top")
place("ntap_switch", sx + 17.9, sy + 8.5)

# Continue each NMOS strip into the PMOS strip above it
for lower, upper in ((hold_n, hold_p), (settle_n, settle_p)):
    for strip in lower["strips"]:
        box(METALS["M1"], strip - 0.08, lower["top"], strip + 0.08, upper["bottom"])
cap_left, vref_strip = hold_n["strips"]
in_strip, cap_right = settle_n["strips"]
switch_bus = {"in": sy + 6.0, "vref": sy + 6.75, "cap": sy + 7.5}
cap_stack, vref_stack = sx + 32.0, sx + 48.0
for x in (cap_left, cap_right):
    via(x, switch_bus["cap"], "M1", "M2")
via(vref_strip, switch_bus["vref"], "M1", "M2")
via(in_strip, switch_bus["in"], "M1", "M2")
line("M2", cap_left, switch_bus["cap"], cap_stack, switch_bus["cap"])
line("M2", vref_strip, switch_bus["vref"], vref_stack, switch_bus["vref"])
line("M2", in_strip, switch_bus["in"], sx + 21.0, switch_bus["in"])

# Bring the input from the right end along the bottom
line("M3", sx + 21.0, -4.0, in_x, -4.0)
line("M3", sx + 21.0, -4.0, sx + 21.0, switch_bus["in"])
via(sx + 21.0, switch_bus["in"], "M2", "M3")
via(in_x, -4.0, "M2", "M3")

# Switch gates and the well tie
gate_line(hold_n, x0=clamp["pads"][0])
gate_line(hold_p, x0=sx - 3.0)
gate_line(settle_n, x1=sx + 23.0)
gate_line(settle_p)
label("M2", "hold", sx - 2.5, hold_n["gate_y"])
label("M2", "holdb", sx - 2.5, hold_p["gate_y"])
label("M2", "settle", sx + 22.5, settle_n["gate_y"])
label("M2", "settleb", settle_p["pads"][0], settle_p["gate_y"])
line("M2", sx + 18.4, sy + 14.0, sx + 18.4, amplifier["vdd"])
via(sx + 18.4, sy + 14.0, "M1", "M2")

# Capacitor array above the pole resistor, as wide as the gain pair allows, the short row on top
cells = capacitor_cells("i1")
cells_x, cells_y = sx + 38.0, rows[-1] + 8.0
frame = x0 + gain_length + 12.0
fit = int((frame - cells_x + CELL_PITCH - CELL_SIZE - 0.6) // CELL_PITCH)
if fit < 1:
    sys.exit("section: no capacitor cell fits beside the switches")
cell_rows = math.ceil(cells / fit)
columns = math.ceil(cells / cell_rows)
top_columns = cells - (cell_rows - 1) * columns
print(f"section: {units} pole units and a last one of {last_length:g} um, {well_rows} in the well, "
      f"{cells} capacitor cells in {cell_rows} rows of {columns}", flush=True)

# Join the plates in two trees: Metal5 bridges (VREF) along each row and up the last column
# that every row reaches, TopMetal1 bridges (capacitor node) along each row and up column 0
spine = top_columns - 1
for index in range(cells):
    row, column = divmod(index, columns)
    row_columns = top_columns if row == cell_rows - 1 else columns
    x, y = cells_x + column * CELL_PITCH, cells_y + row * CELL_PITCH
    place("cap_unit", x, y)
    if column + 1 < row_columns:
        box(METALS["M5"], x + 29, y + 3, x + 35, y + 6)
        box(METALS["TM1"], x + 28, y + 14, x + 36, y + 16)
    if row + 1 < cell_rows and column == spine:
        box(METALS["M5"], x + 24, y + 29, x + 27, y + 35)
    if row + 1 < cell_rows and column == 0:
        box(METALS["TM1"], x + 14, y + 28, x + 16, y + 36)

# Capacitor node: the pole end rises into the nearest column outside the last unit
b_y = rows[-1] + 0.25
if outwards > 0:
    column = math.ceil((free_end + 2.0 - cells_x - 15.0) / CELL_PITCH)
else:
    column = math.floor((free_end - 2.0 - cells_x - 15.0) / CELL_PITCH)
b_x = cells_x + min(max(column, 0), columns - 1) * CELL_PITCH + 15.0
stack_x = b_x if (b_x - free_end) * outwards >= 2.0 else free_end + 2.0 * outwards
box(METALS["M1"], free_end, b_y - 0.23, stack_x + 0.2 * outwards, b_y + 0.23)
via(stack_x, b_y, "M1", "TM1")
box(METALS["TM1"], stack_x, b_y - 0.9, b_x, b_y + 0.9)
box(METALS["TM1"], b_x - 0.9, b_y, b_x + 0.9, cells_y + 1.5)

# Capacitor node: the switches and the op-amp's non-inverting input into column 0
via(cap_stack, switch_bus["cap"], "M2", "TM1")
box(METALS["TM1"], cap_stack - 0.9, switch_bus["cap"], cap_stack + 0.9, cells_y + 16.9)
box(METALS["TM1"], cap_stack, cells_y + 15.1, cells_x + 1.5, cells_y + 16.9)
if cell_rows < 2:
    sys.exit("section: the capacitor array needs two rows for the op-amp's input to land")
inp_x, inp_y = amplifier["inp"]
cap_y = cells_y + CELL_PITCH + 14.0
line("M3", inp_x, inp_y, inp_x, cap_y)
line("M3", inp_x, cap_y, cap_stack - 2.0, cap_y)
via(cap_stack - 2.0, cap_y, "M3", "TM1")
box(METALS["TM1"], cap_stack - 2.0, cap_y - 0.9, cells_x + 1.5, cap_y + 0.9)

# VREF onto the bottom plates
via(vref_stack, switch_bus["vref"], "M2", "M5")
box(METALS["M5"], vref_stack - 1.0, switch_bus["vref"], vref_stack + 1.0, cells_y)
label("M5", "vref", vref_stack, cells_y - 10.0)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(OUTPUT))
(low, bottom), (high, upper) = top.bounding_box()
print(f"section: wrote {OUTPUT.relative_to(ROOT)}, {high - low:.1f} x {upper - bottom:.1f} um")
