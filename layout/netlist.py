"""Section sizes from the netlists"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = ROOT / "spice" / "sections.spice"
OPAMP = ROOT / "spice" / "opamp.spice"
SECTION = ROOT / "spice" / "section.spice"

# Pole rows in the serpentine, shared by the device cells and the placement
POLE_PITCH = 2.0
CELL_SIZE = 30.0


def subcircuit(path, name):
    text = path.read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if not body:
        sys.exit(f"netlist: {name} is missing from {path.relative_to(ROOT)}")
    return body[0]


def pole(section):
    """Units of pole_SECTION in series order, the last one apart, and how many sit in the well.

    A unit whose body is the subcircuit's first port (a) is drawn over the n-well
    tied to the section input; one whose body is its third port (bn) is drawn over
    the substrate.
    """
    body = subcircuit(SECTIONS, f"pole_{section}")
    ports = body.split("\n", 1)[0].split()[2:]
    if len(ports) != 3:
        sys.exit(f"netlist: pole_{section} must have the ports a b bn")
    first, _, substrate = ports
    units = []
    for name, body_net, width, length in re.findall(
            r"^(x\S+) \S+ \S+ (\S+) rhigh w=([\d.]+)u l=([\d.]+)u", body, re.M):
        if body_net not in (first, substrate):
            sys.exit(f"netlist: {name} of pole_{section} has body {body_net}")
        units.append({"name": name, "well": body_net == first, "w": float(width),
                      "l": float(length)})
    if len(units) < 3:
        sys.exit(f"netlist: pole_{section} needs at least two equal units and a last one")

    equal, last = units[:-1], units[-1]
    if any((unit["w"], unit["l"]) != (equal[0]["w"], equal[0]["l"]) for unit in equal):
        sys.exit(f"netlist: the units of pole_{section} before the last must all be alike")
    if last["w"] != equal[0]["w"]:
        sys.exit(f"netlist: the last unit of pole_{section} must have the width of the others")

    # The well is one block at the input end, so its units must come first
    well = sum(unit["well"] for unit in units)
    if any(not unit["well"] for unit in units[:well]) or last["well"]:
        sys.exit(f"netlist: the well units of pole_{section} must be the first ones, "
                 "and the last unit must lie over the substrate")
    return {"count": len(equal), "width": equal[0]["w"], "length": equal[0]["l"],
            "last": last["l"], "well": well}


def capacitor_cells(section):
    body = subcircuit(SECTIONS, f"capacitor_{section}")
    cells = re.findall(r"^x\S+ \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", body, re.M)
    if not cells or any(float(w) != CELL_SIZE or float(l) != CELL_SIZE for w, l in cells):
        sys.exit(f"netlist: capacitor_{section} must hold cells of {CELL_SIZE:g} x {CELL_SIZE:g} um")
    return len(cells)


def miller():
    """Width and length in um of the op-amp's Miller capacitor."""
    found = re.search(r"^xmiller \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", OPAMP.read_text(), re.M)
    if not found:
        sys.exit("netlist: xmiller is missing from spice/opamp.spice")
    return float(found[1]), float(found[2])


def opamp_sizes():
    """{instance: (w, l, ng)} in um from spice/opamp.spice."""
    found = re.findall(r"^(x\w+) .* sg13_hv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)",
                       OPAMP.read_text(), re.M)
    return {name: (float(w), float(l), int(ng)) for name, w, l, ng in found}


def gain_unit():
    """Width and length in um of the gain pair's units, which must all be alike."""
    body = subcircuit(SECTION, "section_gain")
    units = set(re.findall(r"^xr[12]\w* \S+ \S+ \S+ rhigh w=([\d.]+)u l=([\d.]+)u", body, re.M))
    if len(units) != 1:
        sys.exit("netlist: the units of section_gain must all have one size")
    width, length = units.pop()
    return float(width), float(length)
