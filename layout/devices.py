"""Kit device cells for the drawn section"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

from netlist import POLE_PITCH, gain_unit, miller, opamp_sizes, pole  # noqa: E402

OUTPUT = ROOT / "build" / "layout" / "devices.gds"
SECTION = "i1"


def bank(sizes, prefix):
    """Equal single-finger units in parallel, as one multi-finger device."""
    units = [size for name, size in sizes.items() if re.fullmatch(prefix + r"\d+", name)]
    if not units or any(size != units[0] for size in units) or units[0][2] != 1:
        sys.exit(f"devices: the {prefix} units in spice/opamp.spice are not equal single fingers")
    width, length, _ = units[0]
    return {"w": len(units) * width * 1e-6, "l": length * 1e-6, "ng": len(units)}


def device(sizes, name):
    width, length, fingers = sizes[name]
    return {"w": width * 1e-6, "l": length * 1e-6, "ng": fingers}


def main():
    sizes = opamp_sizes()
    resistor = pole(SECTION)
    width, unit, last = resistor["width"], resistor["length"], resistor["last"]
    miller_width, miller_length = miller()
    gain_width, gain_length = gain_unit()

    # Sizes in metres, as the PCells take them
    cells = {
        "tail": ("pmosHV", bank(sizes, "xtail")),
        "source": ("pmosHV", bank(sizes, "xsource")),
        "pair": ("pmosHV", device(sizes, "xpair1")),
        "load": ("nmosHV", device(sizes, "xload1")),
        "driver": ("nmosHV", device(sizes, "xdriver")),
        "clamp": ("nmosHV", device(sizes, "xclamp")),
        "switch_n": ("nmosHV", {"w": 2e-6, "l": 6.5e-6, "ng": 1}),
        "switch_p": ("pmosHV", {"w": 6e-6, "l": 6.5e-6, "ng": 1}),
        "gain_unit": ("rhigh", {"w": gain_width * 1e-6, "l": gain_length * 1e-6, "b": 0}),
        "pole_unit": ("rhigh", {"w": width * 1e-6, "l": unit * 1e-6, "b": 0}),
        "pole_last": ("rhigh", {"w": width * 1e-6, "l": last * 1e-6, "b": 0}),
        "null": ("rhigh", {"w": 1e-6, "l": 2e-6, "b": 0}),
        "cap_unit": ("cmim", {"w": 30e-6, "l": 30e-6}),
        "miller": ("cmim", {"w": miller_width * 1e-6, "l": miller_length * 1e-6}),
        "ptap_gain": ("ptap1", {"w": 1e-6, "l": (gain_length + 16.0) * 1e-6}),
        "ptap_switch": ("ptap1", {"w": 1e-6, "l": 22e-6}),
        "ntap_row": ("ntap1", {"w": 1e-6, "l": 10e-6}),
        "ntap_pair": ("ntap1", {"w": 1e-6, "l": 18e-6}),
        "ntap_switch": ("ntap1", {"w": 1e-6, "l": 6e-6}),
    }

    # Tie the pole well along its right end, from below the first row to the last well row
    if resistor["well"]:
        tie = round((resistor["well"] - 1) * POLE_PITCH + 1.0, 3)
        cells["ntap_pole"] = ("ntap1", {"w": 1e-6, "l": tie * 1e-6})

    # Run the PCells one at a time
    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, parameters) in cells.items():
        print(f"devices: {name} from {pcell}", flush=True)
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None or variant.bbox().empty():
            sys.exit(f"devices: the {pcell} PCell drew nothing for {name}")
        cell = layout.create_cell(name)
        cell.copy_shapes(variant)
        layout.delete_cell(variant.cell_index())

    # The op-amp's substrate rail runs under the loads and the driver
    driver = layout.cell("driver").dbbox().width()
    print("devices: ptap_opamp from ptap1", flush=True)
    variant = layout.create_cell("ptap1", "SG13_dev", {"w": 1e-6, "l": round(driver + 15.0) * 1e-6})
    layout.create_cell("ptap_opamp").copy_shapes(variant)
    layout.delete_cell(variant.cell_index())

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(OUTPUT), options)
    print(f"devices: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
