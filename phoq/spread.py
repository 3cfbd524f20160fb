"""Trim spread of the bias block alone"""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from phoq import ngspice, trim

ROOT = ngspice.ROOT
DOCUMENT = ROOT / "doc" / "trim_spread.md"
CONFIG = "long/trim.toml"
BENCH = "spread"
CORNERS = ("fast", "slow")
CORNER_WORDS = {"fast": "ff, bcs resistors and capacitors",
                "slow": "ss, wcs resistors and capacitors"}
SUPPLIES = (3.0, 3.3, 3.6)
LIMIT_PCT = 5.0
SAMPLES = 500
WORKERS = 2
RUN_FOLDER = "build/trim_spread"


class SpreadError(RuntimeError):
    pass


def supply_name(supply):
    return f"{supply:.1f}".replace(".", "v")


# Bench

def trimmed_at(corner, code, supply):
    """Sense current of the bias alone with a fixed code at one supply, 27 C."""
    title, circuit, control = ngspice.bench_deck("trim_search", corner["netlist"])
    params = (f".temp {trim.TRIM_TEMP:g}", f".param vdd={supply:g}", f".param code={code}")
    deck = ngspice.compose(f"{title} (code {code}, {supply:g} V)", corner, circuit, control,
                           params)
    found = ngspice.figures(ngspice.run(deck, corner["folder"], f"trimmed_{supply_name(supply)}"))
    (current,) = ngspice.need(found, "sense")
    return current


def bench(corner):
    """Search the code at 3.3 V, then read the trimmed current at every supply."""
    code, currents = trim.search(corner)
    print(f"code = {code}")
    print(f"untrimmed_ratio = {currents[trim.TARGET_CODE] / trim.TARGET_A:.5f}", flush=True)

    # Read each supply with the chosen code
    errors, compared = [], False
    for supply in SUPPLIES:
        current = trimmed_at(corner, code, supply)
        point = {"temp": trim.TRIM_TEMP, "vdd": supply}
        if trim.same_part(point, currents[code], current):
            compared = True
            print(f"the run at {supply:g} V reads the searched current", flush=True)
        errors.append(trim.error_pct(current))
        print(f"isense_{supply_name(supply)}_ua = {current * 1e6:.5f}")
        print(f"error_{supply_name(supply)}_pct = {errors[-1]:.4f}", flush=True)

    # Refuse a sample whose supply runs never met the search's own point
    if not compared:
        raise trim.TrimError("no supply run was at the search's own point, so nothing "
                             "shows that the runs drew the searched devices")
    print(f"error_pct = {max(errors):.4f}")


# Run folders

def read_sample(folder):
    """Seed, code, untrimmed ratio and trimmed errors of one mismatch sample."""
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise SpreadError(f"{path} is missing")
    text = header.read_text()
    if "_mismatch" not in text:
        raise SpreadError(f"{header} loads no mismatch models")
    seed = re.search(r"(?im)^\.option\b.*\bseed=(\d+)", text)
    if not seed:
        raise SpreadError(f"{header} names no seed")

    # Take every figure, and refuse one that is not a finite magnitude
    try:
        found = ngspice.figures(log.read_text())
    except ngspice.SimulationError as error:
        raise SpreadError(f"{log}: {error}") from None
    names = {supply: f"error_{supply_name(supply)}_pct" for supply in SUPPLIES}
    missing = [name for name in ["code", "untrimmed_ratio", *names.values()]
               if name not in found]
    if missing:
        raise SpreadError(f"{log} does not print {' '.join(missing)}")
    values = [found["untrimmed_ratio"]] + [found[name] for name in names.values()]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise SpreadError(f"{log} holds a figure that is not a finite magnitude")
    code = found["code"]
    if code != int(code) or int(code) not in trim.CODES:
        raise SpreadError(f"{log} prints code {code:g}, not 0 to 15")
    return {"seed": int(seed.group(1)), "code": int(code),
            "ratio": found["untrimmed_ratio"],
            "errors": {supply: found[name] for supply, name in names.items()}}


def read_run(run_folder, samples, corners=CORNERS):
    """Every mismatch sample of the spread bench at each corner, by sample number."""
    base = Path(run_folder) / "spec" / BENCH
    if not base.is_dir():
        raise SpreadError(f"{base} is missing: the spread bench has not run")
    found = {}
    for corner in corners:
        numbered = []
        for folder in base.iterdir():
            match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)
            if match:
                numbered.append((int(match.group(1)), folder))
        if len(numbered) != samples:
            raise SpreadError(f"{base}: the sample count at {corner} is {len(numbered)}, "
                              f"not {samples}")
        parts = [dict(read_sample(folder), sample=number) for number, folder in sorted(numbered)]
        seeds = [part["seed"] for part in parts]
        if len(set(seeds)) != len(seeds):
            raise SpreadError(f"two samples at {corner} share a seed")
        found[corner] = parts
        print(f"read {len(parts)} samples at {corner}", flush=True)
    return found


# Figures

def worst(parts, supply):
    """The sample of largest error at one supply; the first of equal ones wins."""
    if not parts:
        raise SpreadError("no sample to judge")
    return max(parts, key=lambda part: part["errors"][supply])


def misses(parts, limit=LIMIT_PCT):
    """Samples whose error passes the limit at any supply."""
    return [part for part in parts if max(part["errors"].values()) > limit]


def reach(limit=LIMIT_PCT):
    """Least and most untrimmed current, over the target, that some code trims within limit."""
    target = trim.FIXED_UNITS + trim.TARGET_CODE
    return ((1 - limit / 100) * target / (trim.FIXED_UNITS + max(trim.CODES)),
            (1 + limit / 100) * target / (trim.FIXED_UNITS + min(trim.CODES)))


def relative_sigma(values):
    if len(values) < 2:
        raise SpreadError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def revision():
    """Short commit and the paths that differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SpreadError(f"the commit cannot be read: {error}") from None
    return {"commit": head, "changed": [line[3:] for line in status.splitlines() if line]}


# Document

def fmt_seeds(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def fmt_worst(part, supply):
    return f"{part['errors'][supply]:.2f}% (sample {part['sample']})"


def revision_words(record):
    words = f"commit `{record['revision']['commit']}`"
    changed = record["revision"]["changed"]
    if not changed:
        return words + ", with a clean tree"
    shown = ", ".join(f"`{path}`" for path in changed[:6])
    more = f" and {len(changed) - 6} more" if len(changed) > 6 else ""
    return words + f", with uncommitted changes in {shown}{more}"


def document(record):
    """The text of the trim spread record."""
    found = record["found"]
    low, high = reach()
    supplies = " | ".join(f"Worst at {supply:.1f} V" for supply in SUPPLIES)
    lines = [
        "<!-- Written by phoq/spread.py. Do not edit: rerun `make trim-spread` to renew it. -->",
        "# Trim spread of the bias",
        "",
        "The trim routine searches the code at 27 C and 3.3 V on the bias block alone and "
        "keeps that code at every supply. This record runs the routine on fixed-seed "
        "mismatch samples of the bias at both process extremes, and reads the trimmed "
        "sense current at 3.0, 3.3 and 3.6 V against its 5.0 uA target. The trim row of "
        f"the specification allows an error of at most {LIMIT_PCT:g}%.",
        "",
        f"Every figure below comes from one run at {revision_words(record)}. The bias is its schematic netlist, with the gate line "
        "load of `benches/bias_line.spice`, at 27 C. The run took "
        f"{record['minutes']:.1f} minutes of wall time.",
        "",
        "## Running",
        "",
        "`make trim-spread` runs `python3 -m phoq.spread run`. This record was made by "
        f"`{record['make']}`, which runs",
        "",
        "```",
        " ".join(record["command"]),
        "```",
        "",
        "and then writes this file from the run folders. The configuration `long/trim.toml` "
        "lies outside `signoff/`, so CI does not run it. Each sample is one call of the "
        "spread bench: a trim search over the 16 codes in one transient, then one "
        "transient with the chosen code at each supply. The run at 3.3 V must read the "
        f"searched current within {trim.SAME_PART_TOLERANCE * 100:g}%, which shows that "
        "both drew the same devices.",
        "",
        "| Corner | Process | Samples | Seeds |",
        "|---|---|---|---|",
    ]
    for corner, parts in found.items():
        lines.append(f"| {corner} | {CORNER_WORDS[corner]}, 27 C | {len(parts)} | "
                     f"{fmt_seeds(part['seed'] for part in parts)} |")

    # Trimmed error
    lines += [
        "",
        "## Trimmed error",
        "",
        f"| Corner | {supplies} | Samples over {LIMIT_PCT:g}% |",
        "|---|" + "---|" * len(SUPPLIES) + "---|",
    ]
    for corner, parts in found.items():
        cells = " | ".join(fmt_worst(worst(parts, supply), supply) for supply in SUPPLIES)
        lines.append(f"| {corner} | {cells} | {len(misses(parts))} of {len(parts)} |")
    missed = [(corner, part) for corner, parts in found.items() for part in misses(parts)]
    lines.append("")
    if missed:
        count = "One sample misses" if len(missed) == 1 else f"{len(missed)} samples miss"
        lines += [
            f"{count} {LIMIT_PCT:g}% at one supply or more:",
            "",
            "| Corner | Sample | Seed | Code | Untrimmed | "
            + " | ".join(f"Error at {supply:.1f} V" for supply in SUPPLIES) + " |",
            "|---|---|---|---|---|" + "---|" * len(SUPPLIES),
        ]
        for corner, part in missed:
            errors = " | ".join(f"{part['errors'][supply]:.2f}%" for supply in SUPPLIES)
            lines.append(f"| {corner} | {part['sample']} | {part['seed']} | {part['code']} | "
                         f"{part['ratio']:.4f} | {errors} |")
    else:
        lines.append(f"No sample misses {LIMIT_PCT:g}% at any supply.")

    # Untrimmed spread
    lines += [
        "",
        "## Untrimmed spread",
        "",
        f"With {trim.FIXED_UNITS} fixed units and the target at code {trim.TARGET_CODE}, "
        f"the trim brings untrimmed currents of {low:.3f} to {high:.3f} times the target "
        f"within {LIMIT_PCT:g}%. The untrimmed current below is the searched one at code "
        f"{trim.TARGET_CODE} and 3.3 V, over the target. The room below the top is the "
        "distance from the highest sample to the top of that range, and the room above "
        "the bottom the distance from the lowest sample to its bottom.",
        "",
        "| Corner | Least | Most | Spread (1 sigma) | Room below the top | "
        "Room above the bottom | Codes chosen |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, parts in found.items():
        ratios = [part["ratio"] for part in parts]
        codes = [part["code"] for part in parts]
        lines.append(f"| {corner} | {min(ratios):.4f} | {max(ratios):.4f} | "
                     f"{relative_sigma(ratios) * 100:.2f}% | {(high / max(ratios) - 1) * 100:.1f}% | "
                     f"{(min(ratios) / low - 1) * 100:.1f}% | {min(codes)} to {max(codes)} |")
    lines.append("")
    return "\n".join(lines)


def failure_document(record, error):
    """A short record of a run that stopped before its results."""
    lines = [
        "<!-- Written by phoq/spread.py. Do not edit: rerun `make trim-spread` to renew it. -->",
        "# Trim spread of the bias",
        "",
    ]
    if "revision" in record:
        lines.append(f"The run of `make trim-spread` at {revision_words(record)} stopped "
                     "before its results, so this file holds no figure.")
    else:
        lines.append("The run of `make trim-spread` stopped before its results, so this "
                     "file holds no figure.")
    if "command" in record:
        lines += ["", "```", " ".join(record["command"]), "```"]
    lines += ["", f"The run failed with: {error}", ""]
    return "\n".join(lines)


# Run

def command(samples, workers, folder):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS),
            "--samples", str(samples), "-j", str(workers), "--out", str(folder)]


def run(samples, workers, folder):
    """The spread bench on every sample, then its figures; a missed row is no failure here."""
    record = {"revision": revision(), "samples": samples,
              "make": f"python3 -m phoq.spread run --samples {samples} -j {workers} "
                      f"--folder {folder}",
              "command": command(samples, workers, folder)}
    print("running " + " ".join(record["command"]), flush=True)
    started = time.time()
    result = subprocess.run(record["command"], cwd=ROOT)
    record["minutes"] = (time.time() - started) / 60
    if result.returncode not in (0, 1):
        raise SpreadError(f"signoff sim stopped with exit code {result.returncode}")
    record["found"] = read_run(ROOT / folder, samples)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["bench", "run"])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    parser.add_argument("--folder", default=RUN_FOLDER)
    parser.add_argument("--document", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if args.step == "bench":
        try:
            bench(ngspice.corner_from_environment())
        except (ngspice.SimulationError, trim.TrimError) as error:
            print(f"trim spread failed: {error}", file=sys.stderr)
            return 1
        return 0

    record = {}
    try:
        if args.samples < 2:
            raise SpreadError("the spread needs two samples or more at each corner")
        record = run(args.samples, args.workers, args.folder)
        text = document(record)
    except SpreadError as error:
        Path(args.document).write_text(failure_document(record, error))
        print(f"trim spread failed: {error}", file=sys.stderr)
        return 1
    Path(args.document).write_text(text)
    print(f"wrote {args.document}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
