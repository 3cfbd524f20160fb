"""Pole placement and all-pass sections"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from phoq import ngspice, suppression

ROOT = Path(__file__).resolve().parent.parent
SECTIONS_FILE = ROOT / "spice" / "sections.spice"
PROBED_FILE = ROOT / "benches" / "probed_sections.spice"

DESIGN_BAND_HZ = (150.0, 6000.0)
SECTIONS_PER_CHAIN = 5
PLACEMENT_GRID = 400
PLACEMENT_STEPS = 200
EXCHANGE_ROUNDS = 20
NEWTON_STEPS = 20

# rhigh at typical, as the kit's model has it
SHEET_OHM = 1360.0
SHEET_OHM_CORNERS = {"res_typ": 1360.0, "res_bcs": 1020.0, "res_wcs": 1700.0}
SHEET_TC_PER_K = -2300e-6
CMIM_CORNERS = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}
NARROWING_UM = 0.08
BODY_AREA_AF_UM2 = 90.0
BODY_EDGE_AF_UM = 50.0
POLE_WIDTH_MIN_UM = 0.5
WIDTH_GRID_UM = 0.005
UNIT_MAX_UM = 300.0
LENGTH_GRID_UM = 0.005

# Body capacitance of every pole resistor at one share of its capacitor, so that
# the corners of body and MIM capacitance move every pole alike
BODY_RATIO_DESIGN = 0.04
BODY_RATIO_LIMIT = 0.045
POLE_AREA_LIMIT_UM2 = 1250.0
POLE_AREA_DESIGN_UM2 = 1300.0

# The first units of each pole resistor lie over an n-well tied to the section
# input. At a share of 1/sqrt(3) of its length the shape of the distributed body
# capacitance cancels to first order, and only a pole shift is left to tune out.
WELL_SHARE = 1.0 / math.sqrt(3.0)
WELL_SHARE_LIMITS = (0.57, 0.59)
LAST_SHARE = (0.3, 0.8)

# Drawn well around its rows: the ntap at the right end and 1 um of margin
POLE_PITCH_UM = 2.0
WELL_MARGIN_X_UM = 3.24
WELL_MARGIN_Y_UM = 0.25

# n-well to substrate junction at zero bias, area and perimeter, as the kit's
# isolation-box diode (ddnwpsub) has it. The diode itself carries a series
# resistance with no capacitance behind it, whose inner node stalled transients
# at the switching edges, so the well is its capacitance alone.
WELL_AREA_AF_UM2 = 70.13
WELL_EDGE_AF_UM = 471.3

CELL_UM = 30.0
CMIM_AREA_FF_UM2 = 1.5
CMIM_EDGE_AF_UM = 40.0

# Whole-chip MIM that the kit recommends (rule MIM.gR); the pole cells take what
# the Miller, timer and bias capacitors leave
MIM_LIMIT_UM2 = 174800.0

# Metal2 wire loads, estimated
WIRE_FF_UM = 0.08
CELL_PITCH_UM = 32.0

# Sections drawn in layout/, whose extracted netlist carries the real wiring
DRAWN = ("i1",)

POLE_GOAL = 5e-4
TUNING_ROUNDS = 6
TUNING_STOP = 5e-5
WINDOW = 0.05
WINDOW_POINTS = 101
CORNER_SWEEP = (0.4, 2.5, 2000)

CHAIN_SUPPRESSION_GOAL_DB = 45.0
CORNERS = {
    "typical": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27.0, "vdd": 3.3},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": -40.0,
                  "vdd": 3.0},
    "fast_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": 85.0,
                 "vdd": 3.6},
}


class PoleError(RuntimeError):
    pass


# Ideal network

def phase_difference(freq_hz, q_poles_hz, i_poles_hz):
    """Phase of I minus phase of Q, in radians, for ideal lag all-pass chains."""
    ratio_q = np.asarray(freq_hz, dtype=float)[:, None] / np.asarray(q_poles_hz)[None, :]
    ratio_i = np.asarray(freq_hz, dtype=float)[:, None] / np.asarray(i_poles_hz)[None, :]
    return 2.0 * (np.arctan(ratio_q).sum(axis=1) - np.arctan(ratio_i).sum(axis=1))


def chain_response(freq_hz, poles_hz):
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)[:, None]
    tau = 1.0 / (2.0 * math.pi * np.asarray(poles_hz, dtype=float))[None, :]
    return np.prod((1.0 - s * tau) / (1.0 + s * tau), axis=1)


def ideal_suppression(freq_hz, q_poles_hz, i_poles_hz):
    amplitude, deviation = suppression.imbalance(chain_response(freq_hz, i_poles_hz),
                                                 chain_response(freq_hz, q_poles_hz))
    return suppression.suppression_db(amplitude, deviation)


def tone_response(poles_hz, freq_hz, time_s, phase_rad=0.0):
    """Output of an ideal lag chain for a unit sine of the given phase switched on at time zero.

    The chain is (-1)^n plus one first-order term for each pole, whose
    responses to a switched sine and a switched cosine are closed-form.
    """
    tau = 1.0 / (2.0 * math.pi * np.asarray(poles_hz, dtype=float))
    if tau.ndim != 1 or tau.size == 0 or np.any(~np.isfinite(tau)) or np.any(tau <= 0):
        raise PoleError("poles must be positive and finite")
    if np.unique(tau).size != tau.size:
        raise PoleError("poles must be distinct")
    omega = 2.0 * math.pi * freq_hz
    t = np.asarray(time_s, dtype=float)
    sine, cosine = np.sin(omega * t), np.cos(omega * t)
    weight_sine, weight_cosine = math.cos(phase_rad), math.sin(phase_rad)
    output = (-1.0) ** tau.size * (weight_sine * sine + weight_cosine * cosine)
    for k, tau_k in enumerate(tau):
        others = np.delete(tau, k)
        residue = 2.0 * np.prod((1.0 + others / tau_k) / (1.0 - others / tau_k))
        wt = omega * tau_k
        decay = np.exp(-t / tau_k)
        switched_sine = sine - wt * cosine + wt * decay
        switched_cosine = cosine + wt * sine - decay
        output += residue * (weight_sine * switched_sine
                             + weight_cosine * switched_cosine) / (1.0 + wt * wt)
    return output


def rc_scale(res_corner, cap_corner, temp_c):
    """RC of the pole network at a corner over its value at typical and 27 C."""
    if res_corner not in SHEET_OHM_CORNERS or cap_corner not in CMIM_CORNERS:
        raise PoleError(f"no RC figures for {res_corner} and {cap_corner}")
    return (SHEET_OHM_CORNERS[res_corner] / SHEET_OHM * (1.0 + SHEET_TC_PER_K * (temp_c - 27.0))
            * CMIM_CORNERS[cap_corner])


def header_corners(header):
    """The resistor and capacitor corners that a sign-off header loads."""
    text = Path(header).read_text()
    found = {}
    for kind, library in (("res", "cornerRES.lib"), ("cap", "cornerCAP.lib")):
        names = re.findall(rf"^\.lib\s+\S*{re.escape(library)}\s+(\S+)", text, re.M | re.I)
        if len(names) != 1:
            raise PoleError(f"{header} loads {len(names)} {library} corners, not one")
        found[kind] = names[0].lower()
    return found["res"], found["cap"]


def split_chains(poles_hz):
    """Interleave sorted poles: Q takes the lowest, so that I leads."""
    ordered = np.sort(np.asarray(poles_hz, dtype=float))
    return ordered[0::2], ordered[1::2]


def _signs(count):
    return np.array([1.0 if n % 2 == 0 else -1.0 for n in range(count)])


def _error(x, u, signs):
    return (2.0 * np.arctan(np.exp(x[:, None] - u[None, :])) * signs).sum(axis=1) - 0.5 * math.pi


def _slope(x, u, signs):
    return (signs / np.cosh(x[:, None] - u[None, :])).sum(axis=1)


def _curvature(x, u, signs):
    offset = x[:, None] - u[None, :]
    return (-signs * np.tanh(offset) / np.cosh(offset)).sum(axis=1)


def _extrema(u, signs, low, high):
    x = np.linspace(low, high, 20 * PLACEMENT_GRID)
    slope = _slope(x, u, signs)
    points = [low]
    for n in np.where(np.sign(slope[1:]) != np.sign(slope[:-1]))[0]:
        point = np.array([0.5 * (x[n] + x[n + 1])])
        for _ in range(NEWTON_STEPS):
            point = point - _slope(point, u, signs) / _curvature(point, u, signs)
        points.append(float(point[0]))
    points.append(high)
    return np.array(points)


def place(band_hz=DESIGN_BAND_HZ, per_chain=SECTIONS_PER_CHAIN):
    """Poles in Hz, sorted, that minimise the worst phase error over the band.

    Works in log angular frequency. An epigraph SLSQP on a grid finds the
    equiripple shape, then a bounded Remez exchange makes the ripple exact.
    """
    count = 2 * per_chain
    signs = _signs(count)
    low, high = (math.log(2 * math.pi * f) for f in band_hz)
    centre = 0.5 * (low + high)
    grid = np.linspace(low, high, PLACEMENT_GRID)

    # start from a geometric spread about the band centre
    spread = 0.72 * (high - low) / (count - 2)
    start = np.r_[centre + spread * (np.arange(count) - 0.5 * (count - 1)), 0.2]

    def bound(z, sign):
        return z[count] - sign * _error(grid, z[:count], signs)

    def bound_jacobian(z, sign):
        slope = sign * signs[None, :] / np.cosh(grid[:, None] - z[None, :count])
        return np.c_[slope, np.ones(grid.size)]

    constraints = [{"type": "ineq", "fun": bound, "jac": bound_jacobian, "args": (sign,)}
                   for sign in (1.0, -1.0)]
    result = minimize(lambda z: z[count], start, jac=lambda z: np.r_[np.zeros(count), 1.0],
                      constraints=constraints, method="SLSQP",
                      options={"maxiter": PLACEMENT_STEPS, "ftol": 1e-14})
    u = np.sort(result.x[:count])

    # level the ripple by exchange
    for _ in range(EXCHANGE_ROUNDS):
        points = _extrema(u, signs, low, high)
        if points.size != count + 1:
            raise PoleError(f"phase error has {points.size} extrema, expected {count + 1}")
        error = _error(points, u, signs)
        if np.ptp(np.abs(error)) < 1e-9 * np.abs(error).max():
            break
        alternation = np.sign(error[0]) * (-1.0) ** np.arange(count + 1)
        ripple = np.abs(error).mean()
        for _ in range(NEWTON_STEPS):
            residual = _error(points, u, signs) - alternation * ripple
            jacobian = np.c_[-signs[None, :] / np.cosh(points[:, None] - u[None, :]),
                             -alternation]
            step = np.linalg.solve(jacobian, -residual)
            u = u + step[:count]
            ripple += step[count]
            if np.abs(step).max() < 1e-14:
                break
    return np.sort(np.exp(u) / (2 * math.pi))


# Section sizing

def cell_farad():
    return (CELL_UM ** 2 * CMIM_AREA_FF_UM2 * 1e-15
            + 4 * CELL_UM * CMIM_EDGE_AF_UM * 1e-18)


def unit_ohm(width_um, length_um):
    return SHEET_OHM * length_um / (width_um - NARROWING_UM)


def body_farad(width_um, length_um):
    return (BODY_AREA_AF_UM2 * width_um + BODY_EDGE_AF_UM) * length_um * 1e-18


def snap(length_um, grid=LENGTH_GRID_UM):
    return round(round(length_um / grid) * grid, 6)


def resistor_length(width_um, capacitance, tau):
    return tau / capacitance * (width_um - NARROWING_UM) / SHEET_OHM


def least_width(capacitance, tau):
    """Narrowest width whose resistor holds the matching area."""
    product = POLE_AREA_DESIGN_UM2 * SHEET_OHM * capacitance / tau
    width = 0.5 * (NARROWING_UM + math.sqrt(NARROWING_UM ** 2 + 4.0 * product))
    return max(POLE_WIDTH_MIN_UM, width)


def body_share(width_um, capacitance, tau):
    return body_farad(width_um, resistor_length(width_um, capacitance, tau)) / capacitance


def least_cells(pole_hz, ratio=BODY_RATIO_DESIGN):
    """Fewest cells for which a resistor of the matching area keeps its body under the ratio."""
    tau = 1.0 / (2 * math.pi * pole_hz)
    for cells in range(1, 5000):
        capacitance = cells * cell_farad()
        if body_share(least_width(capacitance, tau), capacitance, tau) <= ratio:
            return cells
    raise PoleError(f"no cell count keeps the body of the {pole_hz:.2f} Hz pole "
                    f"under {100 * ratio:g}%")


def band_share(pole_hz, band_hz=suppression.BAND_HZ):
    """Share of a pole resistor's kT/C noise that falls in the band, up to a constant."""
    return math.atan(band_hz[1] / pole_hz) - math.atan(band_hz[0] / pole_hz)


def allocate(poles_by_name, total):
    """Cells of each section: the body rule's least, then one at a time to the noisier chain.

    Each pole resistor puts 4kT/C times its band share at its section output, and the
    sections after it pass that on at unit gain, so a cell goes where it cuts the
    noisier chain's sum the most.
    """
    cells = {name: least_cells(pole) for name, pole in poles_by_name.items()}
    if sum(cells.values()) > total:
        raise PoleError(f"the body rule alone takes {sum(cells.values())} cells, "
                        f"over the {total} that the MIM budget leaves")

    def noise(chain):
        return sum(band_share(poles_by_name[name]) / cells[name] for name in cells
                   if name[0] == chain)

    while sum(cells.values()) < total:
        chain = max("iq", key=noise)
        members = [name for name in cells if name[0] == chain]
        best = max(members, key=lambda name: band_share(poles_by_name[name])
                   * (1.0 / cells[name] - 1.0 / (cells[name] + 1)))
        cells[best] += 1
    return cells


def size_section(pole_hz, cells, ratio=BODY_RATIO_DESIGN):
    """Pole resistor for a given cell count, its body at the ratio, its first part over the well."""
    tau = 1.0 / (2 * math.pi * pole_hz)
    capacitance = cells * cell_farad()

    # Widen the resistor until its body capacitance is the common share of C
    constant = ratio * SHEET_OHM * capacitance ** 2 / (tau * 1e-18)
    linear = BODY_EDGE_AF_UM - BODY_AREA_AF_UM2 * NARROWING_UM
    offset = BODY_EDGE_AF_UM * NARROWING_UM + constant
    width = (-linear + math.sqrt(linear ** 2 + 4 * BODY_AREA_AF_UM2 * offset)) \
        / (2 * BODY_AREA_AF_UM2)
    width = math.floor(width / WIDTH_GRID_UM + 1e-9) * WIDTH_GRID_UM
    if width < least_width(capacitance, tau) - WIDTH_GRID_UM:
        raise PoleError(f"{cells} cells are too few for the {pole_hz:.2f} Hz pole")
    length = resistor_length(width, capacitance, tau)

    # Split into equal units, of which the first well_units make up the well share,
    # and a last unit of 0.3 to 0.8 of a unit that the tuning can move both ways
    for well_units in range(1, 1000):
        unit = WELL_SHARE * length / well_units
        units = math.floor(well_units / WELL_SHARE - LAST_SHARE[0])
        remainder = well_units / WELL_SHARE - units
        if unit <= UNIT_MAX_UM and units >= 2 and LAST_SHARE[0] <= remainder <= LAST_SHARE[1]:
            break
    else:
        raise PoleError(f"no unit split found for the {pole_hz:.2f} Hz pole")
    unit = snap(unit)
    return {"pole_hz": pole_hz, "cells": cells, "width": round(width, 3), "units": units,
            "unit_um": unit, "last_um": snap(length - units * unit), "well_units": well_units}


def well_size(design):
    """Drawn n-well under the well units, width and height in um."""
    return (design["unit_um"] + WELL_MARGIN_X_UM,
            design["well_units"] * POLE_PITCH_UM + WELL_MARGIN_Y_UM)


def well_farad(design):
    """Junction capacitance of the pole well to the substrate at zero bias."""
    width, height = well_size(design)
    return (WELL_AREA_AF_UM2 * width * height + WELL_EDGE_AF_UM * 2 * (width + height)) * 1e-18


def well_share(design):
    return design["well_units"] * design["unit_um"] / section_length(design)


def section_length(design):
    return design["units"] * design["unit_um"] + design["last_um"]


def section_body(design):
    return (design["units"] * body_farad(design["width"], design["unit_um"])
            + body_farad(design["width"], design["last_um"]))


def body_ratio(design):
    return section_body(design) / (design["cells"] * cell_farad())


def wire_loads(design):
    """Estimated Metal2 loads: capacitor node across its array, input and output runs."""
    side = math.sqrt(design["cells"]) * CELL_PITCH_UM
    return {"cap": WIRE_FF_UM * (side + 200.0), "in": WIRE_FF_UM * 300.0,
            "out": WIRE_FF_UM * 150.0, "inn": WIRE_FF_UM * 150.0}


# Netlist

def _pole_resistor(name, design):
    width = design["width"]
    area = width * section_length(design)
    lines = [f".subckt pole_{name} a b bn",
             f"* {design['units']} units of {width:g} x {design['unit_um']:g} um and one of "
             f"{design['last_um']:g} um that sets the pole",
             f"* {width:g} um puts the body capacitance at {100 * body_ratio(design):.2f}% of C, "
             f"W L is {area:.0f} um2",
             f"* the first {design['well_units']} units ({100 * well_share(design):.1f}% of the "
             "length) lie over an n-well tied to the input"]
    nodes = ["a"] + [f"n{k}" for k in range(1, design["units"] + 1)] + ["b"]
    for k in range(design["units"]):
        body = "a" if k < design["well_units"] else "bn"
        lines.append(f"xunit{k + 1} {nodes[k]} {nodes[k + 1]} {body} rhigh w={width:g}u "
                     f"l={design['unit_um']:g}u b=0")
    lines.append(f"xlast {nodes[-2]} b bn rhigh w={width:g}u l={design['last_um']:g}u b=0")
    lines.append(f".ends pole_{name}")
    return lines


def _well(name, design):
    width, height = well_size(design)
    return [f".subckt well_{name} a bn",
            f"* junction of the {width:g} x {height:g} um n-well under the first pole units, "
            "which extraction leaves out,",
            "* at zero bias from the junction figures of the kit's isolation-box n-well",
            f"xjunction a bn cparasitic c={well_farad(design) * 1e15:.1f}f",
            f".ends well_{name}"]


def _capacitor(name, design):
    lines = [f".subckt capacitor_{name} top bottom",
             f"* {design['cells']} cells, the fewest for which the pole resistor meets its "
             "body and area rules"]
    for k in range(design["cells"]):
        lines.append(f"xcell{k + 1} top bottom cap_cmim w={CELL_UM:g}u l={CELL_UM:g}u")
    lines.append(f".ends capacitor_{name}")
    return lines


def _section(name, design, probed=False):
    wires = wire_loads(design)
    if probed:
        head = [f".subckt probed_{name} in out amp vref hold holdb settle settleb vbp vdd vss",
                f"* section_{name} with its op-amp output brought out on amp",
                "xamp cap inn amp vbp hold vdd vss opamp"]
    else:
        head = [f".subckt section_{name} in out vref hold holdb settle settleb vbp vdd vss",
                f"* pole {design['pole_hz']:.4f} Hz",
                "xamp cap inn out vbp hold vdd vss opamp"]
    lines = head + [
             "xgain in out inn vss section_gain",
             "xswitches in cap vref hold holdb settle settleb vdd vss section_switches",
             f"xpole in cap vss pole_{name}",
             f"xcapacitor cap vref capacitor_{name}"]
    if probed or name not in DRAWN:
        lines.append("* estimated wire loads")
        for net, load in wires.items():
            lines.append(f"xw{net} {net} vss cparasitic c={load:.1f}f")
    lines.append(f".ends {'probed' if probed else 'section'}_{name}")
    return lines


def netlist(designs):
    lines = ["* PHOQ all-pass sections, ten poles",
             "* Generated by phoq/poles.py (make poles); do not edit by hand.",
             f"* Design band {DESIGN_BAND_HZ[0]:g} to {DESIGN_BAND_HZ[1]:g} Hz, "
             "I leads Q, Q holds the lowest pole."]
    for name, design in designs.items():
        lines.append("")
        lines += _pole_resistor(name, design)
        lines.append("")
        lines += _capacitor(name, design)
        lines.append("")
        lines += _well(name, design)
        lines.append("")
        lines += _section(name, design)
    return "\n".join(lines) + "\n"


def probed_netlist(designs):
    """Copies of the sections whose feedback loop a bench can open at the op-amp output."""
    lines = ["* PHOQ sections with the op-amp output brought out, for the loop bench",
             "* Generated by phoq/poles.py (make poles) with spice/sections.spice; "
             "do not edit by hand."]
    for name, design in designs.items():
        lines.append("")
        lines += _section(name, design, probed=True)
    return "\n".join(lines) + "\n"


def stored_designs(path=SECTIONS_FILE):
    """The sizes that a written netlist holds, so that it can be rewritten without tuning."""
    text = Path(path).read_text()
    i_names, q_names = chain_names()
    designs = {}
    for name in i_names + q_names:
        pole = re.search(rf"^\.subckt pole_{name} .*?^\.ends", text, re.M | re.S)
        capacitor = re.search(rf"^\.subckt capacitor_{name} .*?^\.ends", text, re.M | re.S)
        if not pole or not capacitor:
            raise PoleError(f"pole_{name} or capacitor_{name} is missing from {path}")
        size = r" rhigh w=([\d.]+)u l=([\d.]+)u"
        units = re.findall(r"^xunit\d+ \S+ \S+ (\S+)" + size, pole[0], re.M)
        last = re.search(r"^xlast .*" + size, pole[0], re.M)
        if not units or not last:
            raise PoleError(f"pole_{name} in {path} has no units")
        designs[name] = {"pole_hz": sections_pole(path, name),
                         "cells": len(re.findall(r"^xcell\d+ ", capacitor[0], re.M)),
                         "width": float(units[0][1]), "units": len(units),
                         "unit_um": float(units[0][2]), "last_um": float(last[2]),
                         "well_units": sum(unit[0] == "a" for unit in units)}
    return designs


def chain_names():
    return ([f"i{n}" for n in range(1, SECTIONS_PER_CHAIN + 1)],
            [f"q{n}" for n in range(1, SECTIONS_PER_CHAIN + 1)])


def designs_for(poles_hz, cells_total):
    q_poles, i_poles = split_chains(poles_hz)
    i_names, q_names = chain_names()
    by_name = dict(zip(i_names + q_names, [float(pole) for pole in list(i_poles) + list(q_poles)]))
    cells = allocate(by_name, cells_total)
    return {name: size_section(pole, cells[name]) for name, pole in by_name.items()}


def mim_by_cell(sections_path=SECTIONS_FILE):
    """MIM area in um2 under each subcircuit of the macro, from its netlists."""
    files = [path for path in sorted((ROOT / "spice").glob("*.spice"))
             if path.name != SECTIONS_FILE.name] + [Path(sections_path)]
    bodies, _ = ngspice.subcircuits([line for path in files
                                     for line in path.read_text().splitlines()])

    def area(cell, depth=0):
        if depth > 20 or cell not in bodies:
            raise PoleError(f"subcircuit {cell} is missing or nests too deep")
        total = 0.0
        for line in bodies[cell]:
            fields = line.lower().split()
            if not fields or not fields[0].startswith("x"):
                continue
            child = ngspice.instance_cell(fields)
            if child == "cap_cmim":
                params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                total += float(params["w"].rstrip("u")) * float(params["l"].rstrip("u"))
            elif child in bodies:
                total += area(child, depth + 1)
        return total

    return area


def macro_mim_um2(sections_path=SECTIONS_FILE):
    return mim_by_cell(sections_path)("phoq")


def pole_cells_left(sections_path=SECTIONS_FILE):
    """Pole cells that the MIM budget leaves beside every other capacitor of the macro."""
    area = mim_by_cell(sections_path)
    names = [name for pair in zip(*chain_names()) for name in pair]
    poles_area = sum(area(f"capacitor_{name}") for name in names)
    return int((MIM_LIMIT_UM2 - (area("phoq") - poles_area)) // CELL_UM ** 2)


# Benches

def pdk_models():
    return Path(ngspice.pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def header(corner, sections_path):
    models = pdk_models()
    spice = ROOT / "spice"
    return "\n".join([
        f".lib {models / 'cornerMOShv.lib'} {corner['mos']}",
        f".lib {models / 'cornerRES.lib'} {corner['res']}",
        f".lib {models / 'cornerCAP.lib'} {corner['cap']}",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        f".temp {corner['temp']:g}",
        ".option method=gear reltol=1e-4",
        "* Go straight to gmin stepping: at -40 C the direct operating point meets a",
        "* singular matrix before it recovers.",
        ".option noopiter",
        f".include {spice / 'opamp.spice'}",
        f".include {spice / 'section.spice'}",
        f".include {sections_path}",
    ])


def supplies(corner, controls=True):
    vdd = corner["vdd"]
    lines = [f"vsupply vdd 0 dc {vdd:g}", "vground vss 0 dc 0",
             f"vmid vref 0 dc {vdd / 2:g}",
             "* bias line from one diode-connected unit and an ideal 5 uA sink",
             "xbias vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p "
             "ps=20.68u pd=20.68u",
             "ibias vbp 0 dc 5u"]
    if controls:
        lines += ["* hold and settle released",
                  "vhold hold 0 dc 0", f"vholdb holdb 0 dc {vdd:g}",
                  "vsettle settle 0 dc 0", f"vsettleb settleb 0 dc {vdd:g}"]
    return lines


def pole_deck(name, corner, sections_path, result_file, wide=False, pole=None):
    i_names, q_names = chain_names()
    chain = i_names if name in i_names else q_names
    position = chain.index(name)
    pole = pole or sections_pole(sections_path, name)
    ports = "vref hold holdb settle settleb vbp vdd vss"
    if wide:
        low, high, per_decade = CORNER_SWEEP
        sweep = f"ac dec {per_decade} {pole * low:.6g} {pole * high:.6g}"
    else:
        sweep = f"ac lin {WINDOW_POINTS} {pole * (1 - WINDOW):.6g} {pole * (1 + WINDOW):.6g}"
    lines = [f"* Section {name} alone, pole on its RC", header(corner, sections_path), ""]
    lines += supplies(corner)
    lines += ["", f"vinput in 0 dc {corner['vdd'] / 2:g} ac 1",
              f"xdut in out {ports} section_{name}"]
    if position + 1 < len(chain):
        lines += ["* next section as load, with its well on this output",
                  f"xnext out next {ports} section_{chain[position + 1]}",
                  f"xwellnext out vss well_{chain[position + 1]}"]
    else:
        lines += ["* chain end load", "cload out 0 5p", "rload out vref 100k"]
    lines += ["* pole resistor alone, both ends driven, for its body capacitance",
              "vbody body 0 dc 0 ac 1", f"xbody body body 0 pole_{name}",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              sweep,
              "let body = -imag(i(vbody))/(2*pi*frequency)",
              f"wrdata {result_file} v(xdut.cap) v(in) body", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sections_pole(path, name):
    marker = f".subckt section_{name} "
    lines = Path(path).read_text().splitlines()
    for n, line in enumerate(lines):
        if line.startswith(marker):
            return float(lines[n + 1].split()[2])
    raise PoleError(f"section_{name} is missing from {path}")


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PoleError(f"{path} is missing")
    rows = path.read_text().splitlines()
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise PoleError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 2:
        raise PoleError(f"{path}: expected {columns} columns of data")
    if not np.all(np.isfinite(data)):
        raise PoleError(f"{path}: value is not finite")
    return data


def minus_45_crossing(freq_hz, response):
    """Frequency where the phase passes -45 degrees, interpolated in log frequency."""
    freq = np.asarray(freq_hz, dtype=float)
    phase = np.angle(np.asarray(response, dtype=complex))
    offset = phase + 0.25 * math.pi
    crossings = np.where((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    if crossings.size != 1:
        raise PoleError(f"phase crosses -45 degrees {crossings.size} times in the window")
    n = crossings[0]
    fraction = offset[n] / (offset[n] - offset[n + 1])
    return float(np.exp(np.log(freq[n]) + fraction * np.log(freq[n + 1] / freq[n])))


def measure_pole(name, corner, sections_path, folder, wide=False, pole=None):
    result = Path(folder) / f"pole_{name}.txt"
    if result.exists():
        result.unlink()
    ngspice.run(pole_deck(name, corner, sections_path, result.name, wide, pole), folder,
                f"pole_{name}")
    data = read_table(result, 7)
    response = (data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4])
    return minus_45_crossing(data[:, 0], response), float(np.median(data[:, 5]))


def tune(designs, folder, corner_name="typical"):
    """Trim each last unit until its section's RC pole lands on the placed value."""
    corner = CORNERS[corner_name]
    path = Path(folder) / "sections.spice"
    results = {}
    for name, design in designs.items():
        print(f"tuning section {name} ({design['pole_hz']:.2f} Hz)", flush=True)
        for round_number in range(1, TUNING_ROUNDS + 1):
            path.write_text(netlist(designs))
            measured, body = measure_pole(name, corner, path, folder)
            error = measured / design["pole_hz"] - 1.0
            print(f"  round {round_number}: last unit {design['last_um']:g} um, "
                  f"pole {measured:.4f} Hz, error {100 * error:+.4f}%", flush=True)
            results[name] = {"measured_hz": measured, "error": error, "body_f": body,
                             "rounds": round_number}
            if abs(error) <= TUNING_STOP:
                break

            # Lengthen the pole resistor by the pole's relative excess, on the last unit
            last = snap(design["last_um"] + section_length(design) * error)
            while last <= 0.05 * design["unit_um"] and design["units"] > 1:
                design["units"] -= 1
                last = snap(last + design["unit_um"])
            while last >= 0.95 * design["unit_um"]:
                design["units"] += 1
                last = snap(last - design["unit_um"])
            design["last_um"] = last
    path.write_text(netlist(designs))
    return results


def with_extraction(sections_path, extracted, name, out_path):
    """A sections file in which section_NAME is its extracted layout."""
    lines = Path(sections_path).read_text().splitlines()
    kept = ngspice.drop_cells(lines, {f"section_{name}"})
    if len(kept) == len(lines):
        raise PoleError(f"section_{name} is missing from {sections_path}")
    Path(out_path).write_text("\n".join(kept) + "\n" + Path(extracted).read_text())
    return Path(out_path)


def tune_drawn(folder, config="signoff/section.toml"):
    """Trim the last unit of each drawn section until its extracted pole lands on the placed value.

    Each round draws the section again from spice/sections.spice and extracts it.
    """
    designs = stored_designs()
    corner = CORNERS["typical"]
    worst = 0.0
    for name in DRAWN:
        design = designs[name]
        print(f"tuning drawn section {name} ({design['pole_hz']:.2f} Hz)", flush=True)
        for round_number in range(1, TUNING_ROUNDS + 1):
            for command in (["make", "gds"],
                            ["signoff", "extract", config, f"section_{name}", "--out",
                             str(Path(folder) / "extract"), "--to", str(Path(folder) / "extracted")]):
                done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
                if done.returncode != 0:
                    raise PoleError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
            path = with_extraction(SECTIONS_FILE, Path(folder) / "extracted" / f"section_{name}.spice",
                                   name, Path(folder) / "drawn_sections.spice")
            measured, _ = measure_pole(name, corner, path, folder, pole=design["pole_hz"])
            error = measured / design["pole_hz"] - 1.0
            print(f"  round {round_number}: last unit {design['last_um']:g} um, "
                  f"extracted pole {measured:.4f} Hz, error {100 * error:+.4f}%", flush=True)
            if abs(error) <= TUNING_STOP:
                worst = max(worst, abs(error))
                break
            design["last_um"] = snap(design["last_um"] + section_length(design) * error)
            if not 0.05 * design["unit_um"] < design["last_um"] < 0.95 * design["unit_um"]:
                raise PoleError(f"the last unit of {name} leaves its range at {design['last_um']:g} um")
            SECTIONS_FILE.write_text(netlist(designs))
            PROBED_FILE.write_text(probed_netlist(designs))
        else:
            raise PoleError(f"the drawn pole of {name} did not land within "
                            f"{100 * TUNING_STOP:g}% in {TUNING_ROUNDS} rounds")
    return worst


SWITCH_OFFSETS_V = (-0.2, 0.0, 0.2)
SWITCH_LIMITS_OHM = (20e3, 50e3)


def switch_deck(corner, sections_path):
    """Each switch alone with 10 mV across it, at VREF and 0.2 V either side."""
    vdd = corner["vdd"]
    lines = ["* Hold and settle switch resistance", header(corner, sections_path), "",
             f"vsupply vdd 0 dc {vdd:g}", "vground vss 0 dc 0"]
    for n, offset in enumerate(SWITCH_OFFSETS_V):
        level = vdd / 2 + offset
        lines += [f"* hold on, {offset:+g} V",
                  f"vha{n} ha{n} 0 dc {level + 0.005:.4f}", f"vhb{n} hb{n} 0 dc {level - 0.005:.4f}",
                  f"xhold{n} ha{n} ha{n} hb{n} vdd 0 0 vdd vdd vss section_switches",
                  f"* settle on, {offset:+g} V",
                  f"vsa{n} sa{n} 0 dc {level + 0.005:.4f}", f"vsb{n} sb{n} 0 dc {level - 0.005:.4f}",
                  f"xsettle{n} sa{n} sb{n} sb{n} 0 vdd vdd 0 vdd vss section_switches"]
    lines += ["", ".control", "op"]
    for n in range(len(SWITCH_OFFSETS_V)):
        lines += [f"let hold_ohm_{n} = -0.01/i(vha{n})", f"echo \"hold_ohm_{n} = $&hold_ohm_{n}\"",
                  f"let settle_ohm_{n} = -0.01/i(vsa{n})",
                  f"echo \"settle_ohm_{n} = $&settle_ohm_{n}\""]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_check(corner_name, sections_path, folder):
    corner = CORNERS[corner_name]
    log = ngspice.run(switch_deck(corner, sections_path), Path(folder) / corner_name, "switches")
    found = ngspice.figures(log)
    names = [f"{kind}_ohm_{n}" for kind in ("hold", "settle")
             for n in range(len(SWITCH_OFFSETS_V))]
    values = ngspice.need(found, *names)
    return dict(zip(names, values))


def pole_slide(corner_name, designs, sections_path, folder):
    """Each section's RC pole at a corner over its placed value."""
    slides = {}
    for name, design in designs.items():
        measured, _ = measure_pole(name, CORNERS[corner_name], sections_path,
                                   Path(folder) / corner_name, wide=True)
        slides[name] = measured / design["pole_hz"]
    return slides


def chain_deck(corner, sections_path, result_file):
    i_names, q_names = chain_names()
    ports = "vref hold holdb settle settleb vbp vdd vss"
    lines = ["* Both chains from one ideal source at VREF", header(corner, sections_path), ""]
    lines += supplies(corner)
    lines += ["", f"vinput in 0 dc {corner['vdd'] / 2:g} ac 1"]
    for label, names, output in (("I", i_names, "i"), ("Q", q_names, "q")):
        lines.append(f"* {label} chain")
        nodes = ["in"] + [f"{label.lower()}{n}" for n in range(1, len(names))] + [output]
        for k, name in enumerate(names):
            lines.append(f"x{name} {nodes[k]} {nodes[k + 1]} {ports} section_{name}")
            lines.append(f"xwell{name} {nodes[k]} vss well_{name}")
        lines += [f"cload{output} {output} 0 5p", f"rload{output} {output} vref 100k"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"ac dec 50 {suppression.BAND_HZ[0]:g} {suppression.BAND_HZ[1]:g}",
              f"wrdata {result_file} v(i) v(q)", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_check(corner_name, sections_path, folder):
    corner = CORNERS[corner_name]
    folder = Path(folder) / corner_name
    result = folder / "chain_ac.txt"
    if result.exists():
        result.unlink()
    ngspice.run(chain_deck(corner, sections_path, result.name), folder, "chain")
    return suppression.worst_from_file(result)


# Report

def report(designs, results):
    print()
    print("| Section | Placed pole (Hz) | Units | Width (um) | Unit (um) | Last unit (um) | "
          "Over the well | Area (um2) | R (Mohm, est.) | Cells | C (pF) | Body ratio (%) | "
          "Pole error (%) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for name, design in designs.items():
        result = results[name]
        capacitance = design["cells"] * cell_farad()
        resistance = (design["units"] * unit_ohm(design["width"], design["unit_um"])
                      + unit_ohm(design["width"], design["last_um"]))
        ratio = result["body_f"] / capacitance
        area = design["width"] * section_length(design)
        share = well_share(design)
        worst = max(worst, abs(result["error"]))
        print(f"| {name} | {design['pole_hz']:.3f} | {design['units']} + 1 | "
              f"{design['width']:g} | {design['unit_um']:g} | {design['last_um']:g} | "
              f"{design['well_units']} ({100 * share:.1f}%) | "
              f"{area:.0f} | {resistance / 1e6:.3f} | {design['cells']} | {capacitance * 1e12:.1f} | "
              f"{100 * ratio:.3f} | {100 * result['error']:+.4f} |")
        if ratio > BODY_RATIO_LIMIT:
            raise PoleError(f"section {name}: body capacitance is {100 * ratio:.3f}% of C")
        if area < POLE_AREA_LIMIT_UM2:
            raise PoleError(f"section {name}: pole resistor W L is only {area:.0f} um2")
        if not WELL_SHARE_LIMITS[0] <= share <= WELL_SHARE_LIMITS[1]:
            raise PoleError(f"section {name}: {100 * share:.1f}% of the pole resistor "
                            "lies over the well")
    print(f"worst_pole_error_pct = {100 * worst:.4f}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "poles"))
    parser.add_argument("--corners", nargs="+", default=["typical"], choices=list(CORNERS))
    parser.add_argument("--no-write", action="store_true",
                        help="leave spice/sections.spice as it is")
    parser.add_argument("--drawn", action="store_true",
                        help="tune the drawn sections on their extraction and rewrite the netlists")
    parser.add_argument("--rewrite", action="store_true",
                        help="rewrite spice/sections.spice from the sizes it holds, without tuning")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    if args.drawn:
        try:
            error = tune_drawn(folder)
        except (PoleError, ngspice.SimulationError) as error:
            print(f"poles: {error}", file=sys.stderr)
            return 1
        print(f"drawn_pole_error_pct = {100 * error:.4f} (worst magnitude)")
        return 0

    if args.rewrite:
        try:
            designs = stored_designs()
        except PoleError as error:
            print(f"poles: {error}", file=sys.stderr)
            return 1
        SECTIONS_FILE.write_text(netlist(designs))
        print(f"wrote {SECTIONS_FILE.relative_to(ROOT)} from its stored sizes")
        return 0

    try:
        # place the poles
        poles = place()
        q_poles, i_poles = split_chains(poles)
        freq = np.geomspace(*DESIGN_BAND_HZ, 2001)
        ideal = float(ideal_suppression(freq, q_poles, i_poles).min())
        print("q_poles_hz = " + " ".join(f"{p:.3f}" for p in q_poles))
        print("i_poles_hz = " + " ".join(f"{p:.3f}" for p in i_poles))
        print(f"ideal_suppression_db = {ideal:.2f}")

        # size, tune and write the sections
        cells = pole_cells_left()
        print(f"pole_cells = {cells}")
        designs = designs_for(poles, cells)
        results = tune(designs, folder)
        worst = report(designs, results)
        if worst > POLE_GOAL:
            raise PoleError(f"worst pole error {100 * worst:.4f}% is over "
                            f"{100 * POLE_GOAL:.2f}%")
        tuned = folder / "sections.spice"
        mim = macro_mim_um2(tuned)
        print(f"macro_mim_um2 = {mim:.0f}")
        if mim > MIM_LIMIT_UM2:
            raise PoleError(f"the macro holds {mim:.0f} um2 of MIM, over {MIM_LIMIT_UM2:.0f}")
        if not args.no_write:
            SECTIONS_FILE.write_text(tuned.read_text())
            print(f"wrote {SECTIONS_FILE.relative_to(ROOT)}")
            PROBED_FILE.write_text(probed_netlist(designs))
            print(f"wrote {PROBED_FILE.relative_to(ROOT)}")

        # check the switches at every corner
        failed = False
        print()
        print("| Corner | Switch | " + " | ".join(f"VREF {offset:+.1f} V (kohm)"
                                                  for offset in SWITCH_OFFSETS_V) + " |")
        print("|---|---|" + "---|" * len(SWITCH_OFFSETS_V))
        for corner in CORNERS:
            values = switch_check(corner, tuned, folder)
            for kind in ("hold", "settle"):
                row = [values[f"{kind}_ohm_{n}"] for n in range(len(SWITCH_OFFSETS_V))]
                print(f"| {corner} | {kind} | "
                      + " | ".join(f"{value / 1e3:.1f}" for value in row) + " |")
                inside = all(SWITCH_LIMITS_OHM[0] <= value <= SWITCH_LIMITS_OHM[1]
                             for value in row)
                failed |= not inside
        print(f"switches_inside_limits = {0 if failed else 1}")

        # follow the poles over corners
        for corner in args.corners:
            if corner == "typical":
                continue
            print(f"section poles at {corner}", flush=True)
            slides = pole_slide(corner, designs, tuned, folder)
            print(f"pole_slide.{corner} = {np.mean(list(slides.values())):.4f}")
            print(f"pole_slide_spread_pct.{corner} = "
                  f"{100 * np.ptp(list(slides.values())):.4f}")
            print("  " + " ".join(f"{name} {value:.4f}" for name, value in slides.items()))

        # check both chains
        for corner in args.corners:
            print(f"chain AC at {corner}", flush=True)
            value, where = chain_check(corner, tuned, folder)
            print(f"chain_suppression_db.{corner} = {value:.2f}")
            print(f"chain_worst_hz.{corner} = {where:.1f}")
            failed |= value < CHAIN_SUPPRESSION_GOAL_DB
    except (PoleError, ngspice.SimulationError, suppression.ACResultError) as error:
        print(f"poles: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
