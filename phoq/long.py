"""Long runs on the model: tone spectra and Monte Carlo yield"""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phoq import dft, measure, model, ngspice, poles, spectrum, suppression

ROOT = ngspice.ROOT
DOCUMENT = ROOT / "doc" / "long_runs.md"
CONFIG = "long/long.toml"
CORNER = "typical"
BENCH = "sections"

TONES_HZ = (300.0, 1000.0, 3000.0)
TONE_START_S = 0.1
RECORD_S = 1.0
SAMPLE_RATE_HZ = 1e6
MAX_STEP_S = 1e-6

LIMIT_DB = 45.0
YIELD_SAMPLES = 10000
BATCH_COPIES = 500
SEED = 1
WORKERS = 4
LEAST_MISMATCH_SAMPLES = 30
QUANTILES = (0.001, 0.01, 0.1, 0.5)
BATCH_AGREEMENT_DB = 0.01

MAKE_COMMANDS = (
    f"signoff sim {CONFIG} {BENCH} --corner {CORNER} --samples 60 -j {WORKERS} "
    "--out build/long/sections",
    "python3 -m phoq.long --sections build/long/sections --folder build/long/model",
)


class LongRunError(RuntimeError):
    pass


def section_figures(folder, mismatch):
    """Op-amp and section fits that one run of the sections bench printed.

    The header must load the kit's mismatch models exactly when the run is a
    mismatch sample, so that a nominal run is never taken for a sample.
    """
    folder = Path(folder)
    log, header = folder / "command.log", folder / "header.spice"
    for path in (log, header):
        if not path.is_file():
            raise LongRunError(f"{path} is missing")
    text = header.read_text()
    if ("_mismatch" in text) != mismatch:
        kind = "a mismatch sample" if mismatch else "a nominal run"
        raise LongRunError(f"{folder.name} is not {kind}: its header says otherwise")
    seed = re.search(r"(?im)^\.option\b.*\bseed=(\d+)", text)
    if not seed:
        raise LongRunError(f"{header} names no seed")

    found = ngspice.figures(log.read_text())
    names = ["code", "a0_db", "gbw_mhz", "reference_ohm", "reference_uh"] + \
        [f"{kind}_{name}" for name in model.SECTIONS for kind in ("pole", "gain")]
    keys = {name: f"{name}_hz" if name.startswith("pole_") else name for name in names}
    missing = [key for key in keys.values() if key not in found]
    if missing:
        raise LongRunError(f"{log} does not print {' '.join(missing)}")
    figures = {name: found[key] for name, key in keys.items()}
    if not all(math.isfinite(value) and value > 0 for name, value in figures.items()
               if name != "code"):
        raise LongRunError(f"{log} holds a figure that is not finite and positive")
    return {
        "folder": folder,
        "seed": int(seed.group(1)),
        "code": int(figures["code"]),
        "a0": 10 ** (figures["a0_db"] / 20),
        "gbw": figures["gbw_mhz"] * 1e6,
        "reference": (figures["reference_ohm"], figures["reference_uh"] * 1e-6),
        "fits": {name: (figures[f"pole_{name}"], figures[f"gain_{name}"])
                 for name in model.SECTIONS},
        "seconds": (log.stat().st_mtime - (folder / "command.log.cmd").stat().st_mtime
                    if (folder / "command.log.cmd").is_file() else math.nan),
    }


def read_sections(run_folder, least_samples=LEAST_MISMATCH_SAMPLES):
    """The nominal fit and every mismatch sample of a sections run at typical."""
    base = Path(run_folder) / "spec" / BENCH
    if not base.is_dir():
        raise LongRunError(f"{base} is missing: run the sections bench first")
    nominal = section_figures(base / CORNER, mismatch=False)
    samples = []
    for folder in base.iterdir():
        match = re.fullmatch(rf"{CORNER}_sample_(\d+)", folder.name)
        if match:
            samples.append((int(match.group(1)), folder))
    samples = [section_figures(folder, mismatch=True) for _, folder in sorted(samples)]
    if len(samples) < least_samples:
        raise LongRunError(f"{base} holds {len(samples)} mismatch samples, fewer than "
                           f"{least_samples}")
    seeds = [sample["seed"] for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise LongRunError("two mismatch samples share a seed")
    return nominal, samples


def spreads(samples):
    """Standard deviation of each section's relative pole and of its gain."""
    if len(samples) < 2:
        raise LongRunError("a spread needs two samples or more")
    result = {}
    for name in model.SECTIONS:
        pole = np.array([sample["fits"][name][0] for sample in samples])
        gain = np.array([sample["fits"][name][1] for sample in samples])
        result[name] = (float(np.std(pole / pole.mean() - 1, ddof=1)),
                        float(np.std(gain, ddof=1)),
                        float(pole.mean()), float(gain.mean()))
    return result


def correlation(samples):
    """Mean size of the correlation between two section parameters of the samples,
    and the same for independent parameters, sqrt(2 / (pi (n - 1)))."""
    if len(samples) < 3:
        raise LongRunError("a correlation needs three samples or more")
    columns = []
    for name in model.SECTIONS:
        pole = np.array([sample["fits"][name][0] for sample in samples])
        columns += [pole / pole.mean() - 1,
                    np.array([sample["fits"][name][1] for sample in samples])]
    with np.errstate(invalid="ignore", divide="ignore"):
        matrix = np.corrcoef(np.array(columns))
    if not np.all(np.isfinite(matrix)):
        raise LongRunError("a section parameter does not vary over the samples")
    pairs = matrix[np.triu_indices(len(columns), 1)]
    return float(np.mean(np.abs(pairs))), math.sqrt(2 / (math.pi * (len(samples) - 1)))


def draw(nominal_fits, spread, count, seed=SEED):
    """Section fits of count model samples around the nominal ones.

    Each pole and gain is drawn alone from a normal distribution with its own
    spread, so any correlation between them in the mismatch run is left out.
    """
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((count, len(model.SECTIONS), 2))
    drawn = []
    for row in normal:
        fits = {}
        for (pole_z, gain_z), name in zip(row, model.SECTIONS):
            pole, gain = nominal_fits[name]
            fits[name] = (pole * (1 + spread[name][0] * pole_z),
                          gain + spread[name][1] * gain_z)
        drawn.append(fits)
    return drawn


def copy_cascade(copy):
    """The loaded model cascade, its subcircuits and model cards renamed for one copy."""
    lines = []
    for line in (ROOT / "model" / "cascade.spice").read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = [f"{field}_{copy}" if field.startswith("ap_") or
                  field in ("phoq_model", "phoq_model_loaded") else field
                  for field in line.split()]
        lines.append(" ".join(fields))
    return lines


def copy_cards(cards, copy):
    lines = []
    for line in cards.splitlines():
        fields = line.split()
        if fields[:1] != [".model"] or not fields[1].startswith("ap_"):
            raise LongRunError(f"unexpected model card: {line}")
        fields[1] = f"{fields[1]}_{copy}"
        lines.append(" ".join(fields))
    return lines


def batch_netlist(cards_list):
    """Copies of the loaded cascade, all fed from one input, with I and Q saved."""
    lines = []
    for copy, cards in enumerate(cards_list):
        lines += copy_cards(cards, copy) + copy_cascade(copy)
        lines.append(f"xcopy{copy} in i{copy} q{copy} vref system phoq_model_loaded_{copy}")
        lines.append(f".save v(i{copy}) v(q{copy})")
    return "\n".join(lines) + "\n"


def read_copies(path, count):
    """Frequency and complex I and Q of every copy in a batch's AC result."""
    path = Path(path)
    if not path.is_file():
        raise suppression.ACResultError(f"AC result {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise suppression.ACResultError(f"AC result {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise suppression.ACResultError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise suppression.ACResultError(f"{path}: rows differ from the header in length")
    if not np.all(np.isfinite(data)):
        raise suppression.ACResultError(f"{path}: a value is not finite")

    # Each complex vector fills two columns under its name
    if len(names) % 2 != 1:
        raise suppression.ACResultError(f"{path}: the header is not a scale and complex pairs")
    columns = {}
    for index in range(1, len(names) - 1, 2):
        name = re.sub(r"^v\((.*)\)$", r"\1", names[index].lower())
        if names[index] != names[index + 1]:
            raise suppression.ACResultError(f"{path}: column {index} is not a complex pair")
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    wanted = [f"{side}{copy}" for copy in range(count) for side in ("i", "q")]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise suppression.ACResultError(f"{path}: no column for {' '.join(missing[:4])}")
    i_out = np.array([columns[f"i{copy}"] for copy in range(count)])
    q_out = np.array([columns[f"q{copy}"] for copy in range(count)])
    return data[:, 0], i_out, q_out


def run_batch(folder, cards_list, vdd):
    """Worst in-band suppression and its frequency for every copy in one deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_batch.spice").write_text(batch_netlist(cards_list))
    path = model.run_model_deck(folder, "model_yield", vdd, "model_yield.txt")
    frequency, i_out, q_out = read_copies(path, len(cards_list))
    return [suppression.worst_in_band(frequency, i_copy, q_copy)
            for i_copy, q_copy in zip(i_out, q_out)]


def run_batches(folder, cards_list, vdd, tag, copies=BATCH_COPIES, workers=WORKERS):
    batches = [cards_list[start:start + copies] for start in range(0, len(cards_list), copies)]

    def one(number):
        result = run_batch(Path(folder) / f"{tag}_{number:03d}", batches[number], vdd)
        print(f"{tag}: batch {number + 1} of {len(batches)} done", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, range(len(batches))))
    worst = [pair for result in results for pair in result]
    return np.array([pair[0] for pair in worst]), np.array([pair[1] for pair in worst])


def distribution(values, limit=LIMIT_DB, quantiles=QUANTILES):
    """Share at or above the limit, with the quantiles, the worst and the best."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise LongRunError("no suppression values")
    if not np.all(np.isfinite(values)):
        raise LongRunError("a suppression value is not finite")
    return {"count": int(values.size),
            "passed": int(np.count_nonzero(values >= limit)),
            "share": float(np.count_nonzero(values >= limit) / values.size),
            "quantiles": {q: float(np.quantile(values, q)) for q in quantiles},
            "worst": float(values.min()), "worst_index": int(values.argmin()),
            "best": float(values.max())}


def wilson(passed, count, z=1.96):
    """95% confidence interval of a pass share."""
    share = passed / count
    centre = (share + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count)) / \
        (1 + z * z / count)
    return max(centre - half, 0.0), min(centre + half, 1.0)


def run_tone(folder, cards, vdd, tone_hz):
    """Suppression of one long tone, from the spectrum of I + jQ."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_cards.spice").write_text(cards)
    start = time.time()
    path = model.run_model_deck(folder, "model_tone", vdd, "model_tone.txt",
                                [f".param tone_hz={tone_hz:g}"], note=f" at {tone_hz:g} Hz")
    seconds = time.time() - start
    time_s, i_wave, q_wave = dft.read_transient(path)
    waves = [spectrum.resample(time_s, wave, TONE_START_S, RECORD_S, SAMPLE_RATE_HZ,
                               MAX_STEP_S) for wave in (i_wave, q_wave)]
    inside = (time_s >= TONE_START_S) & (time_s <= TONE_START_S + RECORD_S)
    result = spectrum.sideband(*waves, SAMPLE_RATE_HZ, tone_hz)
    result.update(tone_hz=tone_hz, seconds=seconds, points=int(inside.sum()),
                  largest_step_s=float(np.diff(time_s[inside]).max()))
    print(f"tone {tone_hz:g} Hz: {result['suppression_db']:.2f} dB in {seconds:.0f} s",
          flush=True)
    return result


def ac_at_tones(folder, cards, vdd, tones=TONES_HZ):
    """Suppression of the same cascade from AC at each tone alone."""
    folder = Path(folder)
    (folder / "model_cards.spice").write_text(cards)
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for tone in tones:
        path = folder / f"model_ac_{tone:g}.txt"
        if path.exists():
            path.unlink()
        control += [f"ac lin 1 {tone:g} {tone:g}", f"wrdata {path.name} v(i) v(q)"]
    model.run_model_deck(folder, "model_ac", vdd, control=control, tag="model_ac_tones",
                         note=" at the tones")
    result = {}
    for tone in tones:
        frequency, i_out, q_out = suppression.read_ac(folder / f"model_ac_{tone:g}.txt")
        if frequency.size != 1 or not math.isclose(frequency[0], tone, rel_tol=1e-9):
            raise suppression.ACResultError(f"AC at {tone:g} Hz holds another frequency")
        result[tone] = float(suppression.suppression_db(*suppression.imbalance(i_out, q_out))[0])
    return result


def least_tone(tones):
    """The tone of least suppression."""
    if not tones:
        raise LongRunError("no tone result")
    return min(tones, key=lambda tone: tone["suppression_db"])


def commit():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return found.stdout.strip()


def run(sections_folder, folder, samples=YIELD_SAMPLES, seed=SEED):
    """Every long run; returns what the document records, failures included."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {"commit": commit(), "sections": Path(sections_folder), "folder": folder,
              "samples": samples, "seed": seed, "failures": [], "seconds": {}}
    started = time.time()

    # Read the nominal fit and the mismatch samples
    nominal, mismatch = read_sections(sections_folder)
    record.update(nominal=nominal, mismatch=mismatch)
    designs = poles.stored_designs()
    supply = re.search(r"(?im)^\.param vdd=(\S+)",
                       (nominal["folder"] / "header.spice").read_text())
    if not supply:
        raise LongRunError(f"{nominal['folder'] / 'header.spice'} sets no vdd")
    vdd = float(supply.group(1))
    record["vdd"] = vdd
    cards = model.model_cards(nominal["a0"], nominal["gbw"], nominal["fits"], designs,
                              nominal["reference"])
    print(f"nominal fit at code {nominal['code']}, {len(mismatch)} mismatch samples",
          flush=True)

    # Run the nominal cascade over the band and at each tone
    step = time.time()
    (folder / "nominal").mkdir(exist_ok=True)
    record["band_db"], record["band_hz"] = model.run_cascade(folder / "nominal", cards, vdd)
    record["ac_tones"] = ac_at_tones(folder / "nominal", cards, vdd)
    print(f"nominal model: {record['band_db']:.2f} dB worst at {record['band_hz']:.0f} Hz",
          flush=True)

    # Run the three tones side by side
    def tone(tone_hz):
        try:
            return run_tone(folder / f"tone_{tone_hz:g}", cards, vdd, tone_hz)
        except (ngspice.SimulationError, dft.WaveformError) as error:
            record["failures"].append(f"tone at {tone_hz:g} Hz: {error}")
            return None

    with ThreadPoolExecutor(max_workers=min(WORKERS, len(TONES_HZ))) as pool:
        record["tones"] = [result for result in pool.map(tone, TONES_HZ) if result]
    record["seconds"]["tones"] = time.time() - step

    # Run every mismatch sample's own fit, with the nominal in front as a check
    step = time.time()
    own = [cards] + [model.model_cards(sample["a0"], sample["gbw"], sample["fits"], designs,
                                       sample["reference"]) for sample in mismatch]
    worst, where = run_batches(folder, own, vdd, "mismatch_samples")
    if abs(worst[0] - record["band_db"]) > BATCH_AGREEMENT_DB:
        raise LongRunError(f"the batch reads {worst[0]:.4f} dB for the nominal cascade, "
                           f"the cascade alone {record['band_db']:.4f} dB")
    record["sample_db"], record["sample_hz"] = worst[1:], where[1:]
    record["seconds"]["mismatch_samples"] = time.time() - step

    # Draw the yield samples from the spreads
    step = time.time()
    record["spreads"] = spreads(mismatch)
    record["correlation"] = correlation(mismatch)
    drawn = draw(nominal["fits"], record["spreads"], samples, seed)
    drawn_cards = [model.model_cards(nominal["a0"], nominal["gbw"], fits, designs,
                                     nominal["reference"]) for fits in drawn]
    worst, where = run_batches(folder, drawn_cards, vdd, "yield")
    record["yield_db"], record["yield_hz"] = worst, where
    record["yield"] = distribution(worst)
    record["seconds"]["yield"] = time.time() - step
    np.savetxt(folder / "yield.csv", np.column_stack([np.arange(samples), worst, where]),
               fmt=["%d", "%.4f", "%.2f"], delimiter=",", header="sample,worst_db,worst_hz",
               comments="")
    record["seconds"]["total"] = time.time() - started
    return record


def fmt_hz(value):
    return f"{value / 1e3:.2f} kHz" if value >= 1e3 else f"{value:.1f} Hz"


def document(record):
    """The text of the results document."""
    nominal, mismatch = record["nominal"], record["mismatch"]
    seeds = [sample["seed"] for sample in mismatch]
    sections_seconds = [sample["seconds"] for sample in mismatch]
    lines = [
        "<!-- Written by phoq/long.py. Do not edit: rerun `make long` to renew it. -->",
        "# Long runs on the model",
        "",
        "The Verilog-A model of PHOQ treats each all-pass section as its fitted pole and "
        "high-frequency gain on an op-amp of finite DC gain and gain-bandwidth, and the "
        "input buffer as a follower on the same op-amp. Its parameters come from the "
        "section fits of the model bench (see the design notes, section \"Model\"), "
        "which fit every section alone on transistors at the trimmed code. "
        "Two records are too long for CI and are run on that model by `make long`: "
        "long-tone spectra at 300 Hz, 1 kHz and 3 kHz, and a Monte Carlo yield of the "
        "worst in-band suppression with the section spreads of a transistor mismatch run.",
        "",
        "Every figure below comes from one run of the two commands of `make long` at "
        f"commit `{record['commit']}`, "
        f"at the typical corner (tt, {record['vdd']:g} V, 27 C). Section i1 is its "
        "extracted layout and every other block is its schematic netlist, as in the "
        "sign-off benches.",
        "",
        "## Running",
        "",
        "You need what the sign-off needs, plus the compiled model and the drawn section "
        "(`make model gds`). `make long` then runs:",
        "",
        "```",
        *MAKE_COMMANDS,
        "```",
        "",
        "The first command runs the sections bench of `long/long.toml` at typical, once on "
        f"nominal devices and once on each of {len(mismatch)} mismatch samples, 4 at a "
        "time. Each run "
        "searches its own trim code and prints the op-amp figures and every section's "
        "fitted pole and gain. The second command reads those run folders, runs the "
        "model in ngspice with the compiled OSDI, at most 4 ngspice processes at a time, "
        "and writes this file. The configuration lies outside `signoff/`, so CI does "
        f"not run it. The run recorded here read `{record['sections']}` and ran the model "
        f"in `{record['folder']}`.",
        "",
        "| Step | Wall time |",
        "|---|---|",
        f"| sections bench, nominal | {nominal['seconds'] / 60:.1f} min |",
        f"| sections bench, one mismatch sample | {np.nanmin(sections_seconds) / 60:.1f} to "
        f"{np.nanmax(sections_seconds) / 60:.1f} min |",
        f"| tone spectra, three tones side by side | "
        f"{record['seconds'].get('tones', math.nan) / 60:.1f} min |",
        f"| mismatch samples on the model | "
        f"{record['seconds'].get('mismatch_samples', math.nan):.1f} s |",
        f"| Monte Carlo yield, {record['samples']} samples | "
        f"{record['seconds'].get('yield', math.nan) / 60:.1f} min |",
        f"| second command in all | {record['seconds'].get('total', math.nan) / 60:.1f} min |",
        "",
        "The times of the sections bench are read from the file times of its run folders.",
        "",
        "## Model at typical",
        "",
        f"The nominal run of the sections bench chose trim code {nominal['code']}. Its op-amp "
        f"reads {20 * math.log10(nominal['a0']):.2f} dB of DC gain and "
        f"{nominal['gbw'] / 1e6:.4f} MHz of gain-bandwidth, and the reference buffer's "
        f"output {nominal['reference'][0]:.3f} ohm in series with "
        f"{nominal['reference'][1] * 1e6:.1f} uH. Over 300 Hz to 3 kHz at 50 "
        f"points a decade the model cascade with these parameters reads "
        f"{record['band_db']:.2f} dB of worst suppression, at {fmt_hz(record['band_hz'])}.",
        "",
        "| Section | Pole | Gain | Pole spread (1 sigma) | Gain spread (1 sigma) | "
        "Mean of the samples against nominal, pole | Same, gain |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in model.SECTIONS:
        pole, gain = nominal["fits"][name]
        sigma_pole, sigma_gain, mean_pole, mean_gain = record["spreads"][name]
        lines.append(f"| {name} | {pole:.3f} Hz | {gain:.6f} | {sigma_pole * 100:.4f}% | "
                     f"{sigma_gain * 1e6:.0f} ppm | {(mean_pole / pole - 1) * 100:+.4f}% | "
                     f"{(mean_gain - gain) * 1e6:+.0f} ppm |")
    codes = sorted({sample["code"] for sample in mismatch})
    offsets = [(record["spreads"][name][2] / nominal["fits"][name][0] - 1) * 100
               for name in model.SECTIONS]
    lines += [
        "",
        f"The spreads are the sample standard deviations over the {len(mismatch)} mismatch "
        f"samples of the same run, seeds {min(seeds)} to {max(seeds)} (trim codes "
        f"{', '.join(str(code) for code in codes)}). The pole spread is relative to the "
        "mean pole of the samples. The mean poles of the samples lie "
        f"{min(offsets):+.2f}% to {max(offsets):+.2f}% from the nominal fit, a common shift "
        "that only slides the band, and the draws below are centred on the nominal fit.",
        "",
        "## Long-tone spectra",
        "",
        "A sine of 200 mV peak drives the model cascade through 10 kOhm, with the outputs "
        "loaded by 5 pF and 100 kOhm (`benches/model_tone.sp`). The transient runs with a "
        f"maximum step of {MAX_STEP_S * 1e6:g} us and keeps the outputs from 99 ms. The "
        f"record is {RECORD_S:g} s from {TONE_START_S * 1e3:g} ms, which is more than 20 "
        "time constants of the slowest pole. Each output is interpolated linearly onto a "
        f"uniform grid of {SAMPLE_RATE_HZ / 1e6:g} MHz, and every step of the record is "
        "checked to be no longer than the maximum step.",
        "",
        "The spectrum is the FFT of I + jQ under a periodic four-term Blackman-Harris window "
        f"(coefficients {', '.join(f'{c:g}' for c in spectrum.BLACKMAN_HARRIS)}), with "
        f"{1 / RECORD_S:g} Hz bins, and every tone lies exactly on a bin. With I leading Q "
        "by 90 degrees the tone appears at the positive frequency, the wanted sideband, and "
        "the imbalance puts its image at the negative one. The suppression is the wanted "
        "bin over the image bin, so a correct pair reads high and a swapped pair reads "
        "negative. The largest other bin is taken outside 4 bins of DC and of either "
        "sideband, against the wanted bin, and shows the floor of the method. The AC "
        "column is the same cascade's AC at the tone frequency, through the suppression "
        "formula of the specification.",
        "",
        "| Tone | I | Q | Suppression, spectrum | Suppression, AC | Largest other bin | "
        "Limit | Result | ngspice time |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for tone in record["tones"]:
        met = "met" if tone["suppression_db"] >= LIMIT_DB else "missed"
        lines.append(
            f"| {fmt_hz(tone['tone_hz'])} | {tone['i_amplitude'] * 1e3:.3f} mV | "
            f"{tone['q_amplitude'] * 1e3:.3f} mV | {tone['suppression_db']:.2f} dB | "
            f"{record['ac_tones'][tone['tone_hz']]:.2f} dB | {tone['other_db']:.1f} dB at "
            f"{tone['other_hz']:g} Hz | at least {LIMIT_DB:g} dB | {met} | "
            f"{tone['seconds']:.0f} s |")
    if record["tones"]:
        steps = max(tone["largest_step_s"] for tone in record["tones"])
        points = min(tone["points"] for tone in record["tones"])
        lines += ["", f"The largest time step in any record was {steps * 1e6:.7f} us, "
                      f"and each record held at least {points} time points."]
    result = record["yield"]
    low, high = wilson(result["passed"], result["count"])
    sample_db = record["sample_db"]
    own = distribution(sample_db)
    lines += [
        "",
        "## Monte Carlo yield",
        "",
        f"Each of {result['count']} samples draws every section's pole and gain from a "
        "normal distribution around the nominal fit, with that section's spread from the "
        "table above. Each of the 40 parameters is drawn alone. Over the mismatch samples "
        "the mean size of the correlation between two of them is "
        f"{record['correlation'][0]:.3f}, against {record['correlation'][1]:.3f} that "
        f"{len(mismatch)} samples of independent parameters give by chance, so no "
        "correlation is drawn. The op-amp DC gain and gain-bandwidth and the "
        "reference buffer's output impedance stay at the nominal fit. The generator is "
        "NumPy's default_rng "
        f"with seed {record['seed']}. Each sample's cascade runs in ngspice AC from 300 Hz "
        f"to 3 kHz at 50 points a decade, band edges included, {BATCH_COPIES} copies of "
        "the cascade to a deck (`benches/model_yield.sp`), and its worst in-band "
        "suppression is taken by the suppression routine of the sideband bench. The yield "
        f"is the share of samples at or above {LIMIT_DB:g} dB.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| yield, at least {LIMIT_DB:g} dB | {result['share'] * 100:.2f}% "
        f"({result['passed']} of {result['count']}) |",
        f"| 95% interval of the yield (Wilson) | {low * 100:.2f}% to {high * 100:.2f}% |",
    ]
    for quantile, value in result["quantiles"].items():
        lines.append(f"| {quantile * 100:g}% point | {value:.2f} dB |")
    lines += [
        f"| worst | {result['worst']:.2f} dB (sample {result['worst_index']}, at "
        f"{fmt_hz(record['yield_hz'][result['worst_index']])}) |",
        f"| best | {result['best']:.2f} dB |",
        "",
        "As a check of the drawing, each mismatch sample's own fit (its own op-amp figures, "
        "reference impedance, poles and gains) was also run on the model. The nominal "
        "cascade ran in the same "
        f"deck and agreed with the cascade alone within {BATCH_AGREEMENT_DB:g} dB.",
        "",
        "| Figure | Mismatch samples, own fit | Drawn samples |",
        "|---|---|---|",
        f"| samples | {own['count']} | {result['count']} |",
        f"| worst | {own['worst']:.2f} dB (seed {seeds[own['worst_index']]}) | "
        f"{result['worst']:.2f} dB |",
        f"| 10% point | {own['quantiles'][0.1]:.2f} dB | {result['quantiles'][0.1]:.2f} dB |",
        f"| median | {own['quantiles'][0.5]:.2f} dB | {result['quantiles'][0.5]:.2f} dB |",
        f"| best | {own['best']:.2f} dB | {result['best']:.2f} dB |",
        f"| at least {LIMIT_DB:g} dB | {own['passed']} of {own['count']} | "
        f"{result['passed']} of {result['count']} |",
        "",
        "Every suppression of the drawn samples is in "
        f"`{record['folder'] / 'yield.csv'}` after a run.",
        "",
        "## Failures and limits",
        "",
    ]
    if record["failures"]:
        lines += [f"- Failed: {failure}" for failure in record["failures"]]
    else:
        lines.append("- No step failed.")
    missed = [tone for tone in record["tones"] if tone["suppression_db"] < LIMIT_DB]
    lines += [f"- The tone at {fmt_hz(tone['tone_hz'])} missed {LIMIT_DB:g} dB."
              for tone in missed]
    lines += [
        f"- {result['count'] - result['passed']} of {result['count']} drawn samples read "
        f"under {LIMIT_DB:g} dB.",
        "- Only the typical corner was run. The spreads come from mismatch at typical, and "
        "no sample was drawn at slow_cold or fast_hot.",
        f"- A spread estimated from {len(mismatch)} samples is uncertain by about "
        f"{100 / math.sqrt(2 * (len(mismatch) - 1)):.0f}% (one sigma), which moves the "
        "low quantiles of the yield more than its median.",
        "- The model is linear, so the spectra show no distortion and the noise of the "
        "circuit is not in them.",
        "",
    ]
    return "\n".join(lines)


def failure_document(record, error):
    """A short document for a run that stopped before its results."""
    return "\n".join([
        "<!-- Written by phoq/long.py. Do not edit: rerun `make long` to renew it. -->",
        "# Long runs on the model",
        "",
        f"The long runs of `make long` at commit `{record.get('commit', commit())}` stopped "
        "before their results, so this file holds no figure.",
        "",
        "```",
        *MAKE_COMMANDS,
        "```",
        "",
        f"The run failed with: {error}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sections", required=True,
                        help="output folder of the sections bench with mismatch samples")
    parser.add_argument("--folder", required=True, help="run folder of the model runs")
    parser.add_argument("--samples", type=int, default=YIELD_SAMPLES)
    parser.add_argument("--document", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    record = {}
    try:
        record = run(args.sections, args.folder, args.samples)
        text = document(record)
    except (LongRunError, ngspice.SimulationError, measure.MeasureError, dft.WaveformError,
            suppression.ACResultError, ValueError) as error:
        Path(args.document).write_text(failure_document(record, error))
        print(f"long runs failed: {error}", file=sys.stderr)
        return 1
    Path(args.document).write_text(text)
    print(f"wrote {args.document}", flush=True)
    return 1 if record["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
