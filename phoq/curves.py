"""Datasheet curves from a sign-off run"""

import argparse
import io
import math
import sys
from pathlib import Path

import numpy as np

from phoq import bench, measure, ngspice, suppression, trim

CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SUPPRESSION_LIMIT_DB = 45.0
WAKE_LIMIT_S = 500e-6
WAKE_ZOOM_US = (-2.0, 40.0)
WAKE_SPAN_US = (-20.0, 540.0)
WAKE_SPAN_MV = 20.0
TRIM_BAND = 0.05
DPI = 100
LARGEST_PICTURE_BYTES = 100_000


class CurveError(ValueError):
    pass


def read_figures(path, *names):
    """Values of the named 'name = number' lines of a log, whose repeats must agree."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = ngspice.FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CurveError(f"{path}:{number}: unreadable figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CurveError(f"{path}:{number}: {name} is not finite")
        if name in found and found[name] != value:
            raise CurveError(f"{path}:{number}: {name} is {value:g} here and "
                             f"{found[name]:g} earlier")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{path}: no " + ", ".join(missing))
    return [found[name] for name in names]


def read_sense_currents(path):
    """Sense current of every trim code from the ngspice log of a trim search."""
    values = read_figures(path, *(f"sense_code{code}" for code in trim.CODES))
    currents = dict(zip(trim.CODES, values))
    for code, current in currents.items():
        if not current > 0:
            raise CurveError(f"{path}: sense_code{code} = {current:g} is not a positive current")
    return currents


def read_chosen_code(path):
    """Trim code that a bench printed as 'code = N'."""
    (code,) = read_figures(path, "code")
    if code not in trim.CODES:
        raise CurveError(f"{path}: code = {code:g} is not a trim code")
    return int(code)


def read_conditions(path):
    """Supply and temperature of a corner from its header.spice."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.lower().replace("=", " ").split()
        try:
            if fields[:1] == [".temp"] and len(fields) == 2:
                found["temp"] = float(fields[1])
            elif fields[:2] == [".param", "vdd"] and len(fields) == 3:
                found["vdd"] = float(fields[2])
        except ValueError:
            raise CurveError(f"{path}: unreadable line {line.strip()!r}") from None
    missing = [name for name in ("vdd", "temp") if name not in found]
    if missing:
        raise CurveError(f"{path}: no " + ", ".join(missing))
    return found["vdd"], found["temp"]


def read_extracted(path):
    """Cells that a bench took from their extracted layout, from its cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    cells = set()
    for line in path.read_text().splitlines():
        if line.startswith("* ") and ", extracted by " in line:
            cells.add(line[2:].split(",")[0].strip())
    return cells


def trim_choice(folder):
    """Searched currents and the code the bench ran at, which must agree."""
    folder = Path(folder)
    currents = read_sense_currents(folder / "trim_search.log")
    code = read_chosen_code(folder / "command.log")
    chosen = trim.choose_code(currents)
    if code != chosen:
        raise CurveError(f"{folder}: the bench ran at code {code}, but its search "
                         f"points to code {chosen}")
    return currents, code


def read_suppression(folder):
    """Suppression against frequency before and after trim."""
    folder = Path(folder)
    curves = {}
    for tag in ("before", "after"):
        path = folder / f"ac_{tag}.txt"
        frequency, i_out, q_out = suppression.read_ac(path)
        worst = suppression.worst_in_band(frequency, i_out, q_out)
        curves[tag] = frequency, suppression.suppression_db(*suppression.imbalance(i_out, q_out))
        print(f"  {tag:6s} worst {worst[0]:6.2f} dB at {worst[1]:7.1f} Hz", flush=True)
    if not np.array_equal(curves["before"][0], curves["after"][0]):
        raise CurveError(f"{folder}: ac_before.txt and ac_after.txt differ in frequency")
    return curves


def read_wake(folder):
    """Section outputs against their active operating point, from PD release."""
    folder = Path(folder)
    path = folder / "wake.txt"
    if not path.is_file():
        raise CurveError(f"{path} is missing")

    # Read the waveforms, checked by name
    time, waves = bench.read_wake_table(path)
    if not (np.all(np.isfinite(time)) and np.all(np.diff(time) > 0)):
        raise CurveError(f"{path}: time is not finite and rising")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise CurveError(f"{path}: a waveform holds a value that is not finite")

    # Centre on the bench's own operating point, as the wake measurement does
    (release,) = read_figures(folder / "wake.log", "release_s")
    centres = read_figures(folder / "wake_reference.log",
                           *(f"ref_{name}" for name in bench.OUTPUTS))
    (wake_us,) = read_figures(folder / "command.log", "settle_us")

    # Check the run reaches past the limit
    if not time[0] < release < time[-1] - WAKE_LIMIT_S:
        raise CurveError(f"{path}: the run does not cover {WAKE_LIMIT_S * 1e6:g} us "
                         f"after release at {release * 1e6:g} us")
    deviations = {name: (waves[name] - centre) * 1e3
                  for name, centre in zip(bench.OUTPUTS, centres)}
    return (time - release) * 1e6, deviations, wake_us


def corner_label(folder, corner):
    vdd, temp = read_conditions(Path(folder) / "header.spice")
    return f"{corner}, {vdd:.1f} V, {temp:g} C"


def extracted_cells(spec, name):
    """Cells a bench took from layout, which must be the same at every corner."""
    found = {corner: read_extracted(Path(spec) / name / corner / "cells.spice")
             for corner in CORNERS}
    if len({frozenset(cells) for cells in found.values()}) != 1:
        raise CurveError(f"{name}: the corners differ in their extracted cells: {found}")
    return found[CORNERS[0]]


def source_note(extracted):
    if not extracted:
        return "Transistor level, every block schematic"
    return f"Transistor level, {' and '.join(sorted(extracted))} extracted, other blocks schematic"


def collect(spec):
    """Read every input, so that a bad file stops the run before any picture is drawn."""
    spec = Path(spec)
    if not spec.is_dir():
        raise CurveError(f"{spec} is not a folder")
    data = {"sideband": {}, "wake": {}, "trim": {}, "labels": {}}
    for corner in CORNERS:
        # Read the sideband bench and its trim search
        folder = spec / "sideband" / corner
        print(f"reading sideband at {corner}", flush=True)
        data["labels"][corner] = corner_label(folder, corner)
        data["sideband"][corner] = read_suppression(folder)
        data["trim"][corner] = trim_choice(folder)
        print(f"  code {data['trim'][corner][1]}", flush=True)

        # Read the wake bench
        folder = spec / "wake" / corner
        print(f"reading wake at {corner}", flush=True)
        data["wake"][corner] = read_wake(folder)
        print(f"  wake-up {data['wake'][corner][2]:.2f} us", flush=True)

    # Name the source of every figure
    extracted = extracted_cells(spec, "sideband")
    data["sideband_source"] = source_note(extracted)
    data["wake_source"] = source_note(extracted_cells(spec, "wake"))
    data["trim_source"] = ("Bias block alone at 27 C and 3.3 V, transistor level, "
                           + ("extracted" if "bias" in extracted else "schematic"))
    return data


def pyplot():
    # Import late so that the readers and their tests need no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8})
    return plt


def packed(plt, figure, name):
    from PIL import Image, PngImagePlugin

    # Reduce to a palette, which keeps a picture of thin lines near a third of its size
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)
    drawn.seek(0)
    picture = Image.open(drawn).convert("RGB").quantize(
        colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    note = PngImagePlugin.PngInfo()
    note.add_text("Software", "phoq/curves.py")
    result = io.BytesIO()
    picture.save(result, format="png", optimize=True, pnginfo=note)
    if result.tell() > LARGEST_PICTURE_BYTES:
        raise CurveError(f"{name} came out at {result.tell()} bytes, over "
                         f"{LARGEST_PICTURE_BYTES}")
    print(f"drew {name}", flush=True)
    return result.getvalue()


def draw_suppression(plt, data):
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        colour = CORNER_COLOURS[corner]
        code = data["trim"][corner][1]
        frequency, before = data["sideband"][corner]["before"]
        _, after = data["sideband"][corner]["after"]
        axes.plot(frequency, after, color=colour, linewidth=1.8,
                  label=f"{data['labels'][corner]}, trimmed (code {code})")
        axes.plot(frequency, before, color=colour, linewidth=1.0, linestyle="--",
                  label=f"{data['labels'][corner]}, untrimmed (code {trim.TARGET_CODE})")

    # Draw the limit and shade the failing side
    low, high = suppression.BAND_HZ
    axes.axhline(SUPPRESSION_LIMIT_DB, color="tab:red", linewidth=1.2, linestyle=":")
    axes.axhspan(0, SUPPRESSION_LIMIT_DB, color="tab:red", alpha=0.07, linewidth=0)
    axes.text(low * 1.03, SUPPRESSION_LIMIT_DB + 0.6, f"limit {SUPPRESSION_LIMIT_DB:g} dB",
              color="tab:red")

    axes.set_xscale("log")
    axes.set_xlim(low, high)
    ticks = [300, 500, 700, 1000, 1500, 2000, 3000]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.minorticks_off()
    top = max(max(np.max(curves["before"][1]), np.max(curves["after"][1]))
              for curves in data["sideband"].values())
    axes.set_ylim(SUPPRESSION_LIMIT_DB - 5, 5 * math.ceil(top / 5) + 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Opposite-sideband suppression (dB)")
    axes.set_title("Opposite-sideband suppression, I against Q")
    axes.grid(True, color="0.88")
    axes.legend(loc="upper center", ncol=2, frameon=False)
    figure.text(0.98, 0.01, data["sideband_source"], ha="right", va="bottom",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return packed(plt, figure, "suppression.png")


def draw_wake(plt, data):
    figure, panels = plt.subplots(len(CORNERS), 2, figsize=(8, 7), sharey=True,
                                  gridspec_kw={"width_ratios": (1, 2)})
    blues = plt.get_cmap("Blues")
    oranges = plt.get_cmap("Oranges")
    shades = np.linspace(0.4, 1.0, len(bench.OUTPUTS) // 2)
    colours = [(blues if number < len(shades) else oranges)(shades[number % len(shades)])
               for number in range(len(bench.OUTPUTS))]
    band_mv = bench.WAKE_BAND_V * 1e3
    for row, corner in zip(panels, CORNERS):
        time_us, deviations, wake_us = data["wake"][corner]
        for axes in row:
            for name, colour in zip(bench.OUTPUTS, colours):
                axes.plot(time_us, deviations[name], color=colour, linewidth=1.0, label=name)
            axes.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.12, linewidth=0)
            axes.grid(True, color="0.9")

        # Zoom on the sections charging in turn
        row[0].set_xlim(*WAKE_ZOOM_US)
        row[0].set_ylim(-WAKE_SPAN_MV, WAKE_SPAN_MV)
        row[0].set_yticks([-WAKE_SPAN_MV, -band_mv, 0, band_mv, WAKE_SPAN_MV])
        row[0].set_ylabel("Error (mV)")
        row[0].set_title(data["labels"][corner], loc="left")

        # Mark the wake-up time and the limit on the whole run
        whole = row[1]
        whole.set_xlim(*WAKE_SPAN_US)
        whole.axvline(wake_us, color="0.3", linewidth=1.0, linestyle="--")
        whole.text(wake_us + 6, WAKE_SPAN_MV * 0.7, f"wake-up {wake_us:.1f} us", color="0.2")
        whole.axvline(WAKE_LIMIT_S * 1e6, color="tab:red", linewidth=1.2, linestyle=":")
        whole.text(WAKE_LIMIT_S * 1e6 - 6, WAKE_SPAN_MV * 0.7,
                   f"limit {WAKE_LIMIT_S * 1e6:g} us", color="tab:red", ha="right")
    panels[-1][0].set_xlabel("Time from PD release (us)")
    panels[-1][1].set_xlabel("Time from PD release (us)")
    handles, names = panels[0][0].get_legend_handles_labels()
    figure.legend(handles, names, loc="upper center", ncol=len(names), frameon=False,
                  bbox_to_anchor=(0.5, 0.96), handlelength=1.5, columnspacing=1.0)
    figure.suptitle("Section outputs after PD release, less their active operating "
                    f"point, with the +-{band_mv:g} mV band", fontsize=10)
    figure.text(0.98, 0.005, data["wake_source"], ha="right", va="bottom",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 0.94))
    return packed(plt, figure, "wake.png")


def draw_trim(plt, data):
    figure, axes = plt.subplots(figsize=(8, 5))
    target_ua = trim.TARGET_A * 1e6
    axes.axhspan(target_ua * (1 - TRIM_BAND), target_ua * (1 + TRIM_BAND),
                 color="tab:green", alpha=0.12, linewidth=0)
    axes.axhline(target_ua, color="tab:green", linewidth=1.2)
    axes.text(15.3, target_ua, f"target {target_ua:g} uA\n+-{TRIM_BAND * 100:g}%",
              color="tab:green", va="center", fontsize=8)
    for corner in CORNERS:
        currents, code = data["trim"][corner]
        colour = CORNER_COLOURS[corner]
        values = np.array([currents[each] for each in trim.CODES]) * 1e6
        axes.plot(list(trim.CODES), values, color=colour, marker="o", markersize=3.5,
                  linewidth=1.2, label=f"{corner}, code {code}: {values[code]:.3f} uA")
        axes.plot([code], [values[code]], marker="o", markersize=11, markeredgewidth=1.8,
                  markerfacecolor="none", markeredgecolor=colour, linestyle="none")
    axes.set_xticks(list(trim.CODES))
    axes.set_xlim(-0.5, 17.5)
    axes.set_xlabel("Trim code TRIM[3:0]")
    axes.set_ylabel("ISENSE (uA)")
    axes.set_title("Bias sense current against trim code, chosen code circled")
    axes.grid(True, color="0.88")
    axes.legend(loc="upper left", frameon=False)
    figure.text(0.98, 0.01, data["trim_source"], ha="right", va="bottom",
                fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return packed(plt, figure, "trim.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run")
    parser.add_argument("output", help="folder for the pictures")
    args = parser.parse_args(argv)
    try:
        data = collect(args.spec)
        plt = pyplot()
        pictures = {"suppression.png": draw_suppression(plt, data),
                    "wake.png": draw_wake(plt, data),
                    "trim.png": draw_trim(plt, data)}
    except (CurveError, measure.MeasureError, suppression.ACResultError,
            trim.TrimError, ImportError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        return 1

    # Write only once every picture is drawn
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, picture in pictures.items():
        (output / name).write_bytes(picture)
        print(f"wrote {output / name} ({len(picture) / 1e3:.0f} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
