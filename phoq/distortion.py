"""Distortion and input level sweep of the whole macro"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phoq import bench, dft, long, measure, ngspice, suppression, trim

ROOT = ngspice.ROOT
CONFIG = "long/distortion.toml"
BENCH = "distortion"
CORNERS = ("typical", "slow_cold")
DOCUMENT = ROOT / "doc" / "distortion.md"
RUN_FOLDER = "build/distortion"

# (tone in Hz, peak level in V): both tones at 200 mV, then the 1 kHz level sweep
CASES = ((300.0, 0.2), (1000.0, 0.05), (1000.0, 0.1), (1000.0, 0.2), (1000.0, 0.3),
         (1000.0, 0.4), (1000.0, 0.5))
HARMONICS = 5
# The tone comes on at time zero, and the slowest section (q1, 24 Hz and 6.6 ms at
# slow_cold) takes many periods to settle from the start. From 75 ms, 11 of its time
# constants, that transient lies below the harmonics; from 15 ms it read as Q's THD.
WINDOW_START_S = 75e-3
WINDOW_PERIODS = 10
MAX_STEP_S = 1e-6
WORKERS = 2
OUTPUTS = ("in", "i", "q")

MAKE_COMMANDS = (
    f"signoff sim {CONFIG} {BENCH} --corner {','.join(CORNERS)} -j 2 --out {RUN_FOLDER}",
    f"python3 -m phoq.distortion report {RUN_FOLDER}",
)


class DistortionError(RuntimeError):
    pass


def case_name(tone_hz, level_v):
    return f"tone{tone_hz:g}_{level_v * 1e3:g}mv"


def harmonics(time_s, value, tone_hz, start_s, periods, count=HARMONICS):
    """Complex amplitudes of the tone and its harmonics up to count, over whole periods."""
    return np.array([dft.tone_phasor(time_s, value, k * tone_hz, start_s, k * periods)
                     for k in range(1, count + 1)])


def thd_db(phasors):
    """Total harmonic distortion, the harmonics' RMS sum over the tone, in dB."""
    phasors = np.asarray(phasors, dtype=complex)
    if phasors.ndim != 1 or phasors.size < 2 or not np.all(np.isfinite(phasors)):
        raise DistortionError("no tone and harmonics to compare")
    if abs(phasors[0]) == 0:
        raise DistortionError("the tone is missing")
    return 20.0 * math.log10(math.sqrt(np.sum(np.abs(phasors[1:]) ** 2)) / abs(phasors[0]))


def harmonic_db(phasors, k):
    """Harmonic k over the tone, in dB."""
    phasors = np.asarray(phasors, dtype=complex)
    if not 2 <= k <= phasors.size:
        raise DistortionError(f"harmonic {k} was not measured")
    if not (np.all(np.isfinite(phasors)) and abs(phasors[0]) > 0 and abs(phasors[k - 1]) > 0):
        raise DistortionError(f"harmonic {k} or the tone is zero or not finite")
    return 20.0 * math.log10(abs(phasors[k - 1]) / abs(phasors[0]))


def worst(figures):
    """Name and value of the largest of several distortion figures."""
    if not figures:
        raise DistortionError("no figures to compare")
    name = max(figures, key=figures.get)
    return name, figures[name]


def read_waves(path):
    """Time and the in, i and q waveforms of a distortion run, without repeated time points."""
    time, waves = bench.read_columns(path, list(OUTPUTS), [f"v({name})" for name in OUTPUTS])
    kept = np.concatenate(([True], np.diff(time) != 0))
    return time[kept], {name: waves[name][kept] for name in OUTPUTS}


def run_case(corner, code, tone_hz, level_v):
    """One transient with the tone on from the active operating point."""
    name = case_name(tone_hz, level_v)
    folder = Path(corner["folder"]) / name
    _, _, own = ngspice.bench_deck(BENCH, corner["netlist"])
    probes = " ".join(f"v({output})" for output in OUTPUTS)
    stop = WINDOW_START_S + WINDOW_PERIODS / tone_hz
    control = own + [f"save {probes}", f"tran {MAX_STEP_S:g} {stop * 1.001:g} 0 {MAX_STEP_S:g}",
                     "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                     f"wrdata waves.txt {probes}"]
    print(f"{name}: tone on from the active operating point, window from "
          f"{WINDOW_START_S * 1e3:g} ms", flush=True)
    found = ngspice.run_with_code(BENCH, dict(corner, folder=folder), code, BENCH, control,
                                  active_op=True,
                                  params=(f".param tone={tone_hz:g} level={level_v:g}",))
    bench.check_active(found, name, corner, code)
    time, waves = read_waves(folder / "waves.txt")
    return name, {output: harmonics(time, waves[output], tone_hz, WINDOW_START_S,
                                    WINDOW_PERIODS) for output in OUTPUTS}


def case_figures(name, phasors):
    """Printed figures of one case: distortion of I and Q and the sideband at the tone."""
    figures = {}
    for output in OUTPUTS:
        figures[f"{name}_thd_{output}_db"] = thd_db(phasors[output])
    for k in (2, 3):
        figures[f"{name}_h{k}_db"] = worst({output: harmonic_db(phasors[output], k)
                                            for output in ("i", "q")})[1]
    figures[f"{name}_thd_db"] = worst({output: figures[f"{name}_thd_{output}_db"]
                                       for output in ("i", "q")})[1]
    figures[f"{name}_out_mv"] = min(abs(phasors[output][0]) for output in ("i", "q")) * 1e3
    ratio, deviation = suppression.imbalance(phasors["i"][0], phasors["q"][0])
    figures[f"{name}_sideband_db"] = float(suppression.suppression_db(ratio, deviation))
    return figures


def run_corner(corner, cases=CASES, workers=WORKERS):
    """Trim search, then every case at the corner, each in its own folder."""
    code, currents = trim.search(corner)
    corner = dict(corner, searched=currents)
    print(f"code = {code}", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda case: run_case(corner, code, *case), cases))
    for name, phasors in results:
        for figure, value in case_figures(name, phasors).items():
            print(f"{figure} = {value:.3f}", flush=True)


# Report

def read_corner(folder, cases=CASES):
    """Code and figures of one corner's run, every case present."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise DistortionError(f"{log} is missing")
    found = ngspice.figures(log.read_text())
    names = ["code"] + [f"{case_name(*case)}_{figure}" for case in cases
                        for figure in ("thd_in_db", "thd_i_db", "thd_q_db", "h2_db", "h3_db",
                                       "thd_db", "out_mv", "sideband_db")]
    missing = [name for name in names if name not in found]
    if missing:
        raise DistortionError(f"{log} does not print {' '.join(missing[:4])}")
    if not all(math.isfinite(found[name]) for name in names):
        raise DistortionError(f"{log} holds a figure that is not finite")
    return {name: found[name] for name in names}


def document(results, commit, cases=CASES):
    """The distortion record, one table a corner."""
    lines = [
        "<!-- Written by phoq/distortion.py. Do not edit: rerun `make distortion` to renew "
        "it. -->",
        "# Distortion and input level",
        "",
        "The whole macro runs on transistors with section i1 as its extraction, from the "
        "active operating point at the trimmed code, with the tone through its 10 kOhm "
        f"from time zero. The harmonics up to the {HARMONICS}th are single-bin DFTs over "
        f"{WINDOW_PERIODS} whole periods from {WINDOW_START_S * 1e3:g} ms, at a maximum step "
        f"of {MAX_STEP_S * 1e6:g} us. The window starts late because the tone comes on at "
        "time zero and section q1, whose pole is 24 Hz (6.6 ms) at slow_cold, settles "
        "from it slowly: from 15 ms that transient read as Q's distortion. The input column is "
        "the same measure on the IN pin, which carries the ideal source's sine, so it "
        "gives the floor of the method.",
        "",
        f"These figures come from `make distortion` at commit `{commit}`:",
        "",
        "```",
        *MAKE_COMMANDS,
        "```",
        "",
    ]
    for corner, found in results.items():
        lines += [f"## {corner}, code {int(found['code'])}", "",
                  "| Tone | Peak at IN | THD of I | THD of Q | Worst H2 | Worst H3 | "
                  "THD of IN | Output | Suppression at the tone |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for tone_hz, level_v in cases:
            name = case_name(tone_hz, level_v)
            lines.append(
                f"| {tone_hz:g} Hz | {level_v * 1e3:g} mV | {found[name + '_thd_i_db']:.1f} dB | "
                f"{found[name + '_thd_q_db']:.1f} dB | {found[name + '_h2_db']:.1f} dB | "
                f"{found[name + '_h3_db']:.1f} dB | {found[name + '_thd_in_db']:.1f} dB | "
                f"{found[name + '_out_mv']:.1f} mV | {found[name + '_sideband_db']:.1f} dB |")
        lines.append("")
    return "\n".join(lines)


def report(run_folder, path=DOCUMENT, corners=CORNERS):
    base = Path(run_folder) / "spec" / BENCH
    results = {corner: read_corner(base / corner) for corner in corners}
    Path(path).write_text(document(results, long.commit()))
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("run", help="every case at the corner that signoff hands over")
    written = sub.add_parser("report", help="write the record from a finished run")
    written.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        if args.step == "run":
            run_corner(ngspice.corner_from_environment())
        else:
            report(args.folder)
    except (DistortionError, ngspice.SimulationError, trim.TrimError, measure.MeasureError,
            dft.WaveformError, suppression.ACResultError, ValueError) as error:
        print(f"distortion failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
