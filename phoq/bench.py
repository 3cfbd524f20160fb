"""Macro benches run at the trim code chosen for the corner"""

import argparse
import math
import shutil
import sys
from pathlib import Path

import numpy as np

from phoq import dft, measure, ngspice, noise as noise_measure, poles, suppression, trim

OUTPUTS = [f"i{n}" for n in range(1, 5)] + ["i"] + [f"q{n}" for n in range(1, 5)] + ["q"]
WAKE_BAND_V = 5e-3
BIAS_BAND = 0.05
WAKE_LEAST_RUN_S = 500e-6
WAKE_RUN_S = 35e-3
WAKE_DRIFT_FROM_S = 1e-3
FRAME_S = 1e-3
FRAME_HOLDS_S = (2e-3, 10e-3)
FRAME_PROBES = ("settle", "hold", "mute", "sense", "vref")
TONE_HZ = 1000.0
TONE_START_S = 12e-3
TONE_PERIODS = 4
SLIDING_PERIODS = 1
SLIDING_HOP_S = 50e-6
SLIDING_LIMIT_DB = 45.0
IDEAL_RUN_S = 16e-3
IDEAL_STEP_S = 0.5e-6
IDEAL_PHASES = 12
RUNNING_SHARE = 0.5
DRIVE_LIMIT_OHM = 1000.0
LOOP_CASES = ("buffer", "buffer_settle", "output", "inner", "drawn", "settle_section",
              "refbuf", "refbuf_settle")
LOOP_DECKS = ("buffer", "buffer_settle", "output", "inner", "drawn", "settle_section")
FEEDBACK_CASES = ("output", "inner", "drawn")
DRAWN_SECTION = "section_i1"
GAIN_UNITS = 5
NOISE_DEVICES = ("pole", "gain", "input", "settle")
NOISE_SPOT_HZ = 1000.0
REJECTION_CASES = ("steady", "divider")
REJECTION_SPOTS_HZ = (100.0, 1000.0)


def read_columns(path, names, vectors=None):
    """Read a wrdata file with one scale column and the named vectors.

    With vectors, the header must name exactly those ngspice vectors in that
    order, so that a reordered wrdata line cannot swap two waveforms.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != len(names) + 1:
        raise measure.MeasureError(f"{path}: expected {len(names) + 1} columns")
    if vectors is not None and [field.lower() for field in lines[0].split()[1:]] != \
            [vector.lower() for vector in vectors]:
        raise measure.MeasureError(f"{path}: header names {lines[0].split()[1:]}, "
                                   f"not {list(vectors)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: unreadable table")
    return data[:, 0], {name: data[:, n + 1] for n, name in enumerate(names)}


def read_complex(path, count):
    """Read a wrdata file of an AC sweep with count complex vectors."""
    frequency, columns = read_columns(path, [f"{part}{n}" for n in range(count)
                                             for part in ("re", "im")])
    return frequency, [columns[f"re{n}"] + 1j * columns[f"im{n}"] for n in range(count)]


def check_running(sense, tag, corner=None, code=None):
    if not sense > RUNNING_SHARE * trim.TARGET_A:
        raise trim.TrimError(f"{tag}: bias current {sense:.3g} A is under half its target")
    searched = (corner or {}).get("searched", {})
    if code in searched and trim.same_part(corner, searched[code], sense):
        print(f"{tag}: the macro reads the searched current", flush=True)


def check_active(found, tag, corner, code):
    sense, settle, mute, hold = ngspice.need(found, "op_sense", "op_settle", "op_mute",
                                             "op_hold")
    check_running(sense, tag, corner, code)
    for name, level in (("settle", settle), ("mute", mute), ("hold", hold)):
        if level > 0.2 * corner["vdd"]:
            raise trim.TrimError(f"{tag}: {name} is still asserted at the operating point")


def sideband(corner, code):
    """AC of the whole macro at the corner, with the chosen and with the target code."""
    folder = Path(corner["folder"])
    results = {}
    for tag, each in (("before", trim.TARGET_CODE), ("after", code)):
        if tag == "after" and code == trim.TARGET_CODE:
            # the search chose the target code, so the AC before trim is this one
            shutil.copyfile(folder / "ac_before.txt", folder / "ac_after.txt")
            results[tag] = results["before"]
            print("after: the chosen code is the target code, so its AC is the one before trim",
                  flush=True)
            continue
        found = ngspice.run_with_code("sideband", corner, each, f"sideband_{tag}",
                                      active_op=True)
        check_active(found, tag, corner, each)
        path = folder / "ac.txt"
        results[tag] = suppression.worst_from_file(path)
        path.rename(folder / f"ac_{tag}.txt")
    print(f"before_db = {results['before'][0]:.3f}")
    print(f"worst_hz = {results['after'][1]:.1f}")
    print(f"suppression_db = {results['after'][0]:.3f}")


def supply(corner, code):
    found = ngspice.run_with_code("supply", corner, code, power_down=True)
    pd_na, active_ua = ngspice.need(found, "pd_na", "active_ua")
    print(f"pd_na = {pd_na:.4g}")
    print(f"active_ua = {active_ua:.4g}")


def ideal_release(corner, phase_rad):
    """Time for the ideal network at the corner's RC to read the limit after the tone comes on."""
    i_names, q_names = poles.chain_names()
    scale = poles.rc_scale(*poles.header_corners(corner["header"]), corner["temp"])
    chains = [[poles.sections_pole(poles.SECTIONS_FILE, name) / scale for name in names]
              for names in (i_names, q_names)]
    time = np.arange(0.0, IDEAL_RUN_S, IDEAL_STEP_S)
    i_wave, q_wave = (poles.tone_response(chain, TONE_HZ, time, phase_rad) for chain in chains)
    ends, values = dft.sliding_suppression(time, i_wave, q_wave, TONE_HZ, SLIDING_PERIODS,
                                           0.0, SLIDING_HOP_S)
    return scale, dft.time_to_hold(ends, values, SLIDING_LIMIT_DB)


def tone(corner, code):
    found = ngspice.run_with_code("tone", corner, code, power_down=True)
    time, i_wave, q_wave = dft.read_transient(Path(corner["folder"]) / "tone.txt")

    # time from PD release until every later window reads the limit
    (release,) = ngspice.need(found, "release_s")
    ends, values = dft.sliding_suppression(time, i_wave, q_wave, TONE_HZ, SLIDING_PERIODS,
                                           release, SLIDING_HOP_S)
    ready, bound = dft.time_to_hold(ends, values, SLIDING_LIMIT_DB, release)

    # The ideal network from the input's phase at reconnection, and at its worst phase
    (reconnect,) = ngspice.need(found, "reconnect_s")
    phase = 2.0 * math.pi * TONE_HZ * reconnect
    scale, (ideal, ideal_bound) = ideal_release(corner, phase)
    phases = [ideal_release(corner, 2.0 * math.pi * n / IDEAL_PHASES)[1]
              for n in range(IDEAL_PHASES)]
    slowest, slowest_bound = max(phases)
    if bound or ideal_bound or slowest_bound:
        print("a release time is a lower bound: its last window still misses the limit")
    print(f"ideal_rc_scale = {scale:.3f}")
    print(f"reconnect_us = {(reconnect - release) * 1e6:.1f}")
    print(f"release_to_45db_us = {ready * 1e6:.1f}")
    print(f"ideal_to_45db_us = {ideal * 1e6:.1f}")
    print(f"ideal_worst_to_45db_us = {slowest * 1e6:.1f}")
    i_phasor = dft.tone_phasor(time, i_wave, TONE_HZ, TONE_START_S, TONE_PERIODS)
    q_phasor = dft.tone_phasor(time, q_wave, TONE_HZ, TONE_START_S, TONE_PERIODS)
    ratio, deviation = suppression.imbalance(i_phasor, q_phasor)
    print(f"i_mv = {abs(i_phasor) * 1e3:.3f}")
    print(f"q_mv = {abs(q_phasor) * 1e3:.3f}")
    print(f"phase_error_deg = {math.degrees(deviation):.4f}")
    print(f"sideband_db = {float(suppression.suppression_db(ratio, deviation)):.3f}")


def wake(corner, code):
    # Centre each band on an active operating point of this same part, in a run
    # of its own, because the end of the transient would hide a slow drift.
    control = ["op", 'echo "ref_sense = $&i(vsense)"']
    control += [f'echo "ref_{name} = $&v({probe(name)})"' for name in OUTPUTS]
    reference = ngspice.run_with_code("wake", corner, code, "wake_reference", control,
                                      active_op=True)
    sense_op = ngspice.need(reference, "ref_sense")[0]
    centres = dict(zip(OUTPUTS, ngspice.need(reference, *(f"ref_{name}" for name in OUTPUTS))))

    found = ngspice.run_with_code("wake", corner, code, power_down=True)
    (release,) = ngspice.need(found, "release_s")
    time, waves = read_wake_table(Path(corner["folder"]) / "wake.txt")

    # Check the run covers five time constants of the slowest pole at slow_cold
    length = time[-1] - release
    if length < WAKE_RUN_S * (1 - 1e-6):
        raise measure.MeasureError(f"the wake run ends {length * 1e3:.2f} ms after release, "
                                   f"not {WAKE_RUN_S * 1e3:g} ms")
    print(f"run of {length * 1e3:.2f} ms after release", flush=True)

    total, bound, parts = measure.wake_time(
        time, release, waves["settle"], waves["sense"], sense_op,
        {name: waves[name] for name in OUTPUTS}, centres, corner["vdd"],
        WAKE_BAND_V, BIAS_BAND, WAKE_LEAST_RUN_S)
    for name, value in parts.items():
        print(f"  {name:8s} {value * 1e6:8.2f} us", flush=True)

    # Show how far each output strays once the window is long over
    for name in OUTPUTS:
        excursion = measure.largest_excursion(time, waves[name], centres[name],
                                              release + WAKE_DRIFT_FROM_S)
        print(f"  {name:8s} {excursion * 1e3:8.3f} mV at most from its operating point "
              f"after {WAKE_DRIFT_FROM_S * 1e3:g} ms", flush=True)
    if bound:
        print("settle_us is a lower bound: a waveform had not settled by the end of the run")
    print(f"settle_us = {total * 1e6:.2f}")


def frame(corner, code):
    """Wake-up after an active frame, for each length of the power-down that follows."""
    _, _, own = ngspice.bench_deck("frame")
    folder = Path(corner["folder"])
    times = {}
    for hold in FRAME_HOLDS_S:
        tag = f"frame_{hold * 1e3:g}ms"
        release = FRAME_S + hold
        control = [f"tran 1u {release + WAKE_RUN_S:.6g} 0 20u"
                   if line.split()[:1] == ["tran"] else line for line in own]
        ngspice.run_with_code("frame", corner, code, tag, control, active_op=True,
                              params=(f".param hold={hold:.6g}",))
        path = folder / f"{tag}.txt"
        (folder / "frame.txt").replace(path)
        time, waves = read_frame_table(path)
        times[tag], bound = frame_time(time, waves, release, corner["vdd"], tag, corner, code)
        if bound:
            print(f"{tag}: a lower bound, a waveform had not settled by the end of the run")
        print(f"settle_{hold * 1e3:g}ms_us = {times[tag] * 1e6:.2f}")
    name, latest = measure.latest(times)
    print(f"worst after {name}", flush=True)
    print(f"settle_us = {latest * 1e6:.2f}")


def frame_time(time, waves, release, vdd, tag, corner=None, code=None):
    """Wake time after release, each band centred on the run's own active point at t = 0."""
    check_running(waves["sense"][0], tag, corner, code)
    for name in ("settle", "hold", "mute"):
        if waves[name][0] > 0.2 * vdd:
            raise trim.TrimError(f"{tag}: {name} is asserted at the start of the frame")
    if not time[0] < FRAME_S < release < time[-1]:
        raise measure.MeasureError(f"{tag}: the run does not hold the frame and the release")
    centres = {name: waves[name][0] for name in OUTPUTS}

    # Check the frame itself stays at its operating point
    frame_end = int(np.searchsorted(time, FRAME_S))
    drift = max(measure.largest_excursion(time[:frame_end], waves[name][:frame_end],
                                          centres[name], time[0]) for name in OUTPUTS)
    print(f"  {tag}: outputs within {drift * 1e3:.3f} mV of the operating point "
          f"through the frame", flush=True)

    # Show where power-down leaves the pin and the outputs at release
    at_release = int(np.searchsorted(time, release))
    print(f"  {tag}: pin {(waves['vref'][at_release] - waves['vref'][0]) * 1e3:+.3f} mV "
          f"at release", flush=True)
    total, bound, parts = measure.wake_time(
        time, release, waves["settle"], waves["sense"], waves["sense"][0],
        {name: waves[name] for name in OUTPUTS}, centres, vdd,
        WAKE_BAND_V, BIAS_BAND, WAKE_LEAST_RUN_S)
    for name, value in parts.items():
        offset = "" if name in ("settle", "bias") else \
            f", {(waves[name][at_release] - centres[name]) * 1e3:+8.3f} mV at release"
        print(f"  {tag}: {name:8s} {value * 1e6:8.2f} us{offset}", flush=True)
    return total, bound


def read_frame_table(path):
    """Controls, sense current, pin and every section output of a frame run."""
    vectors = ["v(xdut.settle)", "v(xdut.hold)", "v(xdut.mute)", "i(vsense)", "v(vref)"] + \
        [f"v({probe(name)})" for name in OUTPUTS]
    return read_columns(path, list(FRAME_PROBES) + OUTPUTS, vectors)


def settle(corner, code):
    """Capacitor node of the slowest section at the end of a fixed settle window."""
    control = ["op", 'echo "ref_cap = $&v(xdut.cap)"', 'echo "ref_sense = $&i(vsense)"']
    reference = ngspice.run_with_code("settle", corner, code, "settle_reference", control,
                                      active_op=True)
    ref_cap, ref_sense = ngspice.need(reference, "ref_cap", "ref_sense")
    check_running(ref_sense, "settle reference", corner, code)

    found = ngspice.run_with_code("settle", corner, code, power_down=True)
    cap_end, in_end, sense_end = ngspice.need(found, "cap_end", "in_end", "sense_end")
    check_running(sense_end, "settle window")
    print(f"settled_v = {ref_cap:.6f}")
    print(f"offset_mv = {(ref_cap - corner['vdd'] / 2) * 1e3:.3f}")
    print(f"input_error_mv = {abs(in_end - ref_cap) * 1e3:.4f}")
    print(f"error_mv = {abs(cap_end - ref_cap) * 1e3:.4f}")


def drive(corner, code):
    """Largest current each op-amp output sources and sinks at the signal peaks."""
    found = ngspice.run_with_code("drive", corner, code, active_op=True)
    check_running(ngspice.need(found, "op_sense")[0], "drive", corner, code)
    folder = Path(corner["folder"])
    limits = {}
    for case, column in (("source", "sourced"), ("sink", "sunk")):
        current, waves = read_columns(folder / f"drive_{case}.txt", [column],
                                      [f"v({column})"])
        limits[case], bound = measure.drive_limit(current, waves[column], DRIVE_LIMIT_OHM)
        if bound:
            print(f"{case}_ua is a lower bound: the sweep ended first")
        print(f"{case}_ua = {limits[case] * 1e6:.2f}")
    print(f"drive_ua = {min(limits.values()) * 1e6:.2f}")


def noise(corner, code):
    """Output noise of I and Q over the band, and the dynamic range against 200 mV peak."""
    devices = ngspice.run_with_code("noise_devices", corner, code)
    for name in NOISE_DEVICES:
        density, ohm = ngspice.need(devices, f"density_{name}", f"ohm_{name}")
        ratio = noise_measure.check_thermal(name, density, ohm, corner["temp"])
        print(f"  {name:8s} {ohm / 1e3:9.2f} kOhm, noise {ratio:.4f} times 4kTR", flush=True)

    found = ngspice.run_with_code("noise", corner, code, active_op=True, klu=False)
    check_active(found, "noise", corner, code)
    folder = Path(corner["folder"])
    ranges = {}
    for output in ("i", "q"):
        freq, density = noise_measure.read_spectrum(folder / f"noise_{output}.txt")
        total = noise_measure.integrated(freq, density, suppression.BAND_HZ)
        noise_measure.check_total(total, ngspice.need(found, f"total_{output}")[0])
        ranges[output] = noise_measure.dynamic_range_db(total)
        print(f"density_{output}_nv = "
              f"{noise_measure.density_at(freq, density, NOISE_SPOT_HZ) * 1e9:.2f}")
        print(f"noise_{output}_uv = {total * 1e6:.3f}")
        print(f"range_{output}_db = {ranges[output]:.2f}")
    print(f"dynamic_range_db = {measure.least(ranges)[1]:.2f}")


def rejection(corner, code):
    """Supply ripple at I and Q, with VREF steady and with VREF following VDD."""
    found = ngspice.run_with_code("rejection", corner, code, active_op=True)
    check_active(found, "rejection", corner, code)
    figures = {}
    for case in REJECTION_CASES:
        frequency, (i_out, q_out) = read_complex(Path(corner["folder"]) /
                                                 f"rejection_{case}.txt", 2)
        for output, wave in (("i", i_out), ("q", q_out)):
            for spot in REJECTION_SPOTS_HZ:
                name = f"{case}_{output}_{spot:g}hz_db"
                figures[name] = measure.rejection_db(frequency, wave, spot)
                print(f"{name} = {figures[name]:.2f}")
    print(f"rejection_db = {measure.least(figures)[1]:.2f}")


def read_wake_table(path):
    """SETTLE, the sense current and every section output of a wake run."""
    vectors = ["v(xdut.settle)", "i(vsense)"] + [f"v({probe(name)})" for name in OUTPUTS]
    return read_columns(path, ["settle", "sense"] + OUTPUTS, vectors)


def probe(name):
    """Node of a section output in the bench around the macro."""
    return name if name in ("i", "q") else f"xdut.{name}"


def probed_drawn(netlist):
    """The drawn section's extraction with the output end of its R2 units on a port fb.

    The extraction is flat, so its loop cannot be opened at the op-amp output.
    It is opened instead between the output net and the R2 units, which carry
    the whole feedback path from there.
    """
    lines = Path(netlist).read_text().splitlines()
    header = f".subckt {DRAWN_SECTION} "
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(header)]
    if len(starts) != 1:
        raise measure.MeasureError(f"the netlist holds no extracted {DRAWN_SECTION}")
    ends = [n for n in range(starts[0], len(lines)) if lines[n].lower().startswith(".ends")]
    if not ends:
        raise measure.MeasureError(f"{DRAWN_SECTION} has no .ends")
    body, moved = [], 0
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if len(fields) > 4 and fields[4].lower() == "rhigh" and \
                sorted(field.lower() for field in fields[1:3]) == ["inn", "out"]:
            fields[1:3] = ["fb" if field.lower() == "out" else field for field in fields[1:3]]
            line = " ".join(fields)
            moved += 1
        body.append(line)
    if moved != GAIN_UNITS:
        raise measure.MeasureError(f"found {moved} R2 units in {DRAWN_SECTION}, "
                                   f"not {GAIN_UNITS}")
    return "\n".join([lines[starts[0]].replace(DRAWN_SECTION, "probed_drawn_i1", 1) + " fb"]
                     + body + [".ends probed_drawn_i1"]) + "\n"


def loop(corner, code):
    """Least phase margin of the op-amp loops, and the feedback pole over each crossover."""
    folder = Path(corner["folder"])
    (folder / "probed_drawn_i1.spice").write_text(probed_drawn(corner["netlist"]))

    # Each deck holds one circuit, because every AC sweep of ngspice solves its
    # operating point again, over the whole deck.
    for deck in LOOP_DECKS:
        found = ngspice.run_with_code(f"loop_{deck}", corner, code, active_op=True)
        check_running(ngspice.need(found, "op_sense")[0], f"loop_{deck}", corner, code)
    margins, ratios = {}, {}
    for case in LOOP_CASES:
        count = 3 if case in FEEDBACK_CASES else 2
        frequency, voltages = read_complex(folder / f"loop_{case}_voltage.txt", count)
        again, (joined, probe) = read_complex(folder / f"loop_{case}_current.txt", 2)
        if frequency.shape != again.shape or not np.allclose(frequency, again):
            raise measure.MeasureError(f"{case}: the two sweeps differ in frequency")
        # The probe source reads the current from the network back into the amplifier
        gain = measure.loop_gain(voltages[0], voltages[1], joined, 1.0 - probe)
        margins[case], crossing = measure.phase_margin(frequency, gain)
        print(f"  {case:15s} {margins[case]:6.2f} deg at {crossing / 1e6:.3f} MHz, "
              f"{20 * np.log10(abs(gain[0])):.1f} dB at {frequency[0]:g} Hz", flush=True)
        if case in FEEDBACK_CASES:
            # With the section input at AC ground, the gain pair alone carries
            # the injected signal from the output back to the inverting input.
            pole, bound = measure.feedback_pole(frequency, voltages[2] / voltages[1])
            ratios[case] = pole / crossing
            note = " (lower bound)" if bound else ""
            print(f"  {case:15s} feedback pole {pole / 1e6:.3f} MHz{note}, "
                  f"{ratios[case]:.2f} times the crossover", flush=True)
    for case, margin in margins.items():
        print(f"pm_{case}_deg = {margin:.3f}")
    print(f"pm_deg = {min(margins.values()):.3f}")
    print(f"feedback_ratio = {min(ratios.values()):.3f}")


def startup(corner, code):
    found = ngspice.run_with_code("startup", corner, code, power_down=True)
    for name, value in found.items():
        if name.endswith("_us"):
            print(f"{name} = {value:.4g}")
    ngspice.need(found, "settle_us")


BENCHES = {"sideband": sideband, "supply": supply, "tone": tone, "wake": wake,
           "frame": frame,
           "loop": loop, "startup": startup, "settle": settle,
           "drive": drive, "noise": noise,
           "rejection": rejection}


def run(name, corner, code=None):
    if code is None:
        try:
            code, currents = trim.search(corner)
            corner = dict(corner, searched=currents)
        except trim.NotStarted as error:
            # A bias that does not start is what the startup bench measures, so
            # it goes on at the target code and its own figure shows the failure.
            if name != "startup":
                raise
            print(f"{error}; the startup bench runs at the target code", flush=True)
            code = trim.TARGET_CODE
    print(f"code = {code}", flush=True)
    BENCHES[name](corner, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--code", type=int, help="skip the trim search")
    args = parser.parse_args(argv)
    try:
        run(args.bench, ngspice.corner_from_environment(), args.code)
    except (ngspice.SimulationError, trim.TrimError, measure.MeasureError,
            dft.WaveformError, suppression.ACResultError, ValueError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
