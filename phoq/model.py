"""Model bench: section and reference fits, the Verilog-A cascade and the transistor macro"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from phoq import bench, measure, ngspice, poles, suppression, trim

BAND_HZ = suppression.BAND_HZ
I_NAMES, Q_NAMES = poles.chain_names()
SECTIONS = I_NAMES + Q_NAMES
MODEL_FILES = ("section", "follower", "reference")
SECTION_COMMON = ngspice.ROOT / "spice" / "section.spice"
FIT_GAIN_RANGE = (0.5, 2.0)
FIT_RESIDUAL_LIMIT = 1e-3
OPAMP_LOW_SHARE = 0.1
REFERENCE_RESIDUAL_LIMIT = 5e-3

# Segments of the pole resistor, as `SEGMENTS in model/section.va
LADDER_SEGMENTS = 12


class FitError(measure.MeasureError):
    pass


@dataclass(frozen=True)
class Ladder:
    """Body capacitance of a pole resistor over the section capacitor.

    The first share of the resistance lies over the n-well, whose body is the
    section input, and the rest over the substrate.
    """
    well: float = 0.0
    substrate: float = 0.0
    share: float = 0.0

    def __post_init__(self):
        if not (self.well >= 0 and self.substrate >= 0 and 0 <= self.share <= 1):
            raise FitError(f"no ladder has body {self.well:g} and {self.substrate:g} "
                           f"with a well share of {self.share:g}")
        if (self.well > 0 and self.share == 0) or (self.substrate > 0 and self.share == 1):
            raise FitError("a ladder's body lies over a part of no length")

    @property
    def wells(self):
        """Segments over the well, at least one of each kind where both are present."""
        if self.share <= 0:
            return 0
        if self.share >= 1:
            return LADDER_SEGMENTS
        return min(max(round(LADDER_SEGMENTS * self.share), 1), LADDER_SEGMENTS - 1)

    def segments(self):
        """Resistance, body capacitance and body-on-input flag of every segment, in order."""
        wells = self.wells
        rest = LADDER_SEGMENTS - wells
        resistance, body = [], []
        if wells:
            resistance += [self.share / wells] * wells
            body += [self.well / wells] * wells
        if rest:
            resistance += [(1 - self.share) / rest] * rest
            body += [self.substrate / rest] * rest
        return resistance, body, [k < wells for k in range(LADDER_SEGMENTS)]


NO_BODY = Ladder()


def ladder_of(design, scale=1.0):
    """The ladder of a section as its netlist draws it, with its MIM capacitance
    scaled by the corner's factor. A design given by its cells alone has no body.
    """
    capacitance = section_capacitance(design, scale)
    if "units" not in design:
        return NO_BODY
    unit = poles.body_farad(design["width"], design["unit_um"])
    well = design["well_units"] * unit
    substrate = ((design["units"] - design["well_units"]) * unit
                 + poles.body_farad(design["width"], design["last_um"]))
    return Ladder(well / capacitance, substrate / capacitance, poles.well_share(design))


def section_capacitance(design, scale=1.0):
    return design["cells"] * poles.cell_farad() * scale


def ladder_response(frequency_hz, pole_hz, ladder=NO_BODY):
    """v(cap) / v(in) of the pole network by nodal analysis of its ladder.

    Each segment's body capacitance is lumped half at each end, as the kit's
    rhigh model does per unit. Admittances are in units of 1 / R, where R is
    the whole pole resistance and R C = 1 / (2 pi pole).
    """
    s = 1j * np.atleast_1d(np.asarray(frequency_hz, dtype=float)) / pole_hz
    resistance, body, on_input = ladder.segments()
    count = len(resistance)
    admittance = np.zeros((s.size, count, count), dtype=complex)
    source = np.zeros((s.size, count), dtype=complex)

    # Stamp each segment on nodes 1 to count, node 0 being the driven input
    for k in range(count):
        conductance = 1.0 / resistance[k]
        half = 0.5 * body[k] * s
        for node, other in ((k, k + 1), (k + 1, k)):
            if node == 0:
                continue
            admittance[:, node - 1, node - 1] += conductance + half
            if other == 0:
                source[:, node - 1] += conductance
            else:
                admittance[:, node - 1, other - 1] -= conductance
            if on_input[k]:
                source[:, node - 1] += half

    # Add the section capacitor at the far end
    admittance[:, -1, -1] += s
    return np.linalg.solve(admittance, source[:, :, None])[:, -1, 0]


def closed_loop(frequency_hz, gain, a0, gbw_hz):
    """Closed-loop factor of a section's op-amp, with feedback factor 1 / (1 + gain)."""
    frequency = np.asarray(frequency_hz, dtype=float)
    amplifier = a0 / (1.0 + 1j * frequency * a0 / gbw_hz)
    loop = amplifier / (1.0 + gain)
    return loop / (1.0 + loop)


def section_response(frequency_hz, pole_hz, gain, a0, gbw_hz, ladder=NO_BODY):
    """All-pass section with gain pair R2 / R1 = gain, on an op-amp of one pole.

    The op-amp output is (1 + gain) v(cap) - gain v(in) times the closed-loop
    factor, so the ideal section with no body is (1 - gain s tau) / (1 + s tau).
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    cap = ladder_response(frequency, pole_hz, ladder)
    return closed_loop(frequency, gain, a0, gbw_hz) * ((1.0 + gain) * cap - gain)


def opamp_gain(frequency_hz, gain, band=BAND_HZ):
    """DC gain and gain-bandwidth of an open-loop op-amp AC.

    The gain-bandwidth is the least-squares slope of the imaginary part of 1/A
    against frequency over the band, where a one-pole amplifier gives f / GBW.
    The DC gain is the lowest point, corrected for that pole.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise FitError("op-amp AC has no usable sweep")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise FitError("op-amp AC holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("op-amp AC frequencies are not rising")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if inside.sum() < 3:
        raise FitError("op-amp AC has fewer than three points in the band")
    inverse = 1.0 / gain[inside]
    slope = np.sum(frequency[inside] * inverse.imag) / np.sum(frequency[inside] ** 2)
    if not slope > 0:
        raise FitError("op-amp AC does not lag in the band: its phase has the wrong sign")
    gbw = 1.0 / slope
    a0 = abs(gain[0])
    for _ in range(3):
        a0 = abs(gain[0]) * math.hypot(1.0, frequency[0] * a0 / gbw)
    if not frequency[0] < OPAMP_LOW_SHARE * gbw / a0:
        raise FitError(f"op-amp AC starts at {frequency[0]:g} Hz, not well under its "
                       f"dominant pole at {gbw / a0:.3g} Hz")
    if not a0 > 1.0:
        raise FitError(f"op-amp DC gain {a0:.3g} is under one")
    return a0, gbw


def start_pole(frequency_hz, response):
    """Pole of an ideal all-pass with the same phase, taken as a median over the sweep."""
    phase = np.angle(response)
    phase = np.where(phase > 0, phase - 2 * np.pi, phase)
    lag = np.tan(-phase / 2)
    usable = (lag > 0) & np.isfinite(lag)
    if not usable.any():
        raise FitError("the section's phase does not lag, so it is no all-pass")
    return float(np.median(np.asarray(frequency_hz)[usable] / lag[usable]))


def in_band(frequency_hz, values, band, what):
    """The points of an AC sweep inside the band, which the sweep must cover."""
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.shape != values.shape:
        raise FitError(f"{what} AC has unequal columns")
    suppression._check_grid(frequency, band)
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    frequency, values = frequency[inside], values[inside]
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what} AC holds a value that is not finite")
    return frequency, values


def fit_section(frequency_hz, response, a0, gbw_hz, ladder=NO_BODY, band=BAND_HZ):
    """Pole and gain of a section by complex least squares over the band.

    The op-amp's closed-loop factor and the pole resistor's ladder stay inside
    the fitted form, so that neither is taken for a pole shift. Returns
    (pole, gain, rms residual).
    """
    frequency, response = in_band(frequency_hz, response, band, "section")
    pole0 = start_pole(frequency, response)

    def residual(x):
        error = section_response(frequency, pole0 * math.exp(x[0]), x[1], a0, gbw_hz,
                                 ladder) - response
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [0.0, 1.0], method="lm", xtol=1e-15,
                                    ftol=1e-15, gtol=1e-15, max_nfev=2000)
    if not result.success:
        raise FitError(f"the section fit did not converge: {result.message}")
    pole, gain = pole0 * math.exp(result.x[0]), float(result.x[1])
    rms = float(np.sqrt(np.mean(result.fun ** 2) * 2))
    if not (math.isfinite(pole) and FIT_GAIN_RANGE[0] < gain < FIT_GAIN_RANGE[1]):
        raise FitError(f"the section fit ended at pole {pole:.4g} Hz and gain {gain:.4g}")
    if rms > FIT_RESIDUAL_LIMIT:
        raise FitError(f"the fitted form leaves an rms error of {rms:.3g}")
    return pole, gain, rms


def reference_impedance(frequency_hz, ohm, henry):
    """Output impedance of the reference buffer as a resistance in series with an inductance."""
    frequency = np.asarray(frequency_hz, dtype=float)
    return ohm + 2j * np.pi * frequency * henry


def fit_reference(frequency_hz, impedance, band=BAND_HZ):
    """Series resistance and inductance of the reference buffer's output over the band.

    Complex least squares of R + j w L on the measured impedance splits into the
    mean of the real part and the slope of the imaginary part against w. Returns
    (ohm, henry, rms residual over the rms impedance).
    """
    frequency, impedance = in_band(frequency_hz, impedance, band, "reference")

    omega = 2 * np.pi * frequency
    ohm = float(np.mean(impedance.real))
    henry = float(np.sum(omega * impedance.imag) / np.sum(omega ** 2))
    if not (ohm > 0 and henry > 0):
        raise FitError(f"the reference fit reads {ohm:.4g} ohm and {henry:.4g} H, where a "
                       "follower gives both positive: the AC current into VREFI is missing "
                       "or of the wrong sign")
    error = reference_impedance(frequency, ohm, henry) - impedance
    rms = float(np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(impedance) ** 2)))
    if rms > REFERENCE_RESIDUAL_LIMIT:
        raise FitError(f"a resistance and an inductance leave an rms error of {rms:.3g} "
                       "of the reference's output impedance")
    return ohm, henry, rms


def agreement_db(model_db, transistor_db):
    """Size of the difference between two worst suppressions."""
    values = (float(model_db), float(transistor_db))
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"suppression {values} is not finite")
    return abs(values[0] - values[1])


def read_response(path):
    frequency, (response,) = bench.read_complex(path, 1)
    return frequency, response


def model_paths():
    paths = [ngspice.ROOT / "build" / "model" / f"{name}.osdi" for name in MODEL_FILES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ngspice.SimulationError("compiled model missing (make model): "
                                      + " ".join(missing))
    return paths


def gain_pair_ohm(path=SECTION_COMMON):
    """R1 of the gain pair at the typical sheet resistance, from its parallel units."""
    pair = re.search(r"^\.subckt section_gain .*?^\.ends", Path(path).read_text(), re.M | re.S)
    if not pair:
        raise FitError(f"{path} holds no section_gain")
    units = re.findall(r"^xr1\w* \S+ \S+ \S+ rhigh w=([\d.]+)u l=([\d.]+)u", pair[0], re.M)
    if not units:
        raise FitError(f"section_gain in {path} has no R1 units")
    return 1.0 / sum(1.0 / poles.unit_ohm(float(width), float(length))
                     for width, length in units)


def mim_scale(corner):
    """MIM capacitance at the corner's header over its typical value."""
    _, cap_corner = poles.header_corners(corner["header"])
    if cap_corner not in poles.CMIM_CORNERS:
        raise FitError(f"no MIM figure for {cap_corner}")
    return poles.CMIM_CORNERS[cap_corner]


def model_cards(a0, gbw_hz, fits, designs, reference, scale=1.0):
    """Model cards of the buffer, the reference buffer and every section.

    reference is the fitted (ohm, henry) of the reference buffer's output, and
    scale the MIM capacitance at the corner over its typical value.
    """
    amplifier = f"a0={a0:.10g} gbw={gbw_hz:.10g}"
    ohm, henry = reference
    r1 = gain_pair_ohm()
    lines = [f".model ap_buffer phoq_follower {amplifier}",
             f".model ap_reference phoq_reference rout={ohm:.10g} lout={henry:.10g}"]
    for name in SECTIONS:
        pole, gain = fits[name]
        capacitance = section_capacitance(designs[name], scale)
        ladder = ladder_of(designs[name], scale)
        lines.append(f".model ap_{name} phoq_section pole={pole:.12g} gain={gain:.12g} "
                     f"{amplifier} cpole={capacitance:.10g} r1={r1:.6g} "
                     f"cwell={ladder.well * capacitance:.10g} "
                     f"csub={ladder.substrate * capacitance:.10g} "
                     f"share={ladder.share:.10g} wells={ladder.wells}")
    return "\n".join(lines) + "\n"


def fit_blocks(corner, code, designs):
    """Op-amp gain and GBW, the reference buffer's output impedance, and every
    section's fitted pole and gain, at the code."""
    found = ngspice.run_with_code("model_blocks", corner, code, active_op=True)
    bench.check_running(ngspice.need(found, "op_sense")[0], "model blocks", corner, code)
    folder = Path(corner["folder"])
    a0, gbw = opamp_gain(*read_response(folder / "model_opamp.txt"))
    print(f"a0_db = {20 * math.log10(a0):.3f}")
    print(f"gbw_mhz = {gbw / 1e6:.5f}")

    ohm, henry, rms = fit_reference(*read_response(folder / "model_reference.txt"))
    print(f"  reference: {ohm:.4f} ohm in series with {henry * 1e6:.3f} uH, "
          f"rms error {rms:.2e}", flush=True)
    print(f"reference_ohm = {ohm:.6f}")
    print(f"reference_uh = {henry * 1e6:.5f}")

    fits = {}
    scale = mim_scale(corner)
    print(f"  pole resistor ladders on MIM at {scale:g} of typical", flush=True)
    for name in SECTIONS:
        pole, gain, rms = fit_section(*read_response(folder / f"model_{name}.txt"), a0, gbw,
                                      ladder_of(designs[name], scale))
        fits[name] = (pole, gain)
        print(f"  {name}: pole {pole:10.4f} Hz, gain {gain:.6f}, rms error {rms:.2e}",
              flush=True)
    for name in SECTIONS:
        print(f"pole_{name}_hz = {fits[name][0]:.6f}")
        print(f"gain_{name} = {fits[name][1]:.7f}")
    return a0, gbw, (ohm, henry), fits


def run_model_deck(folder, name, vdd, result=None, params=(), control=None, tag=None,
                   note=""):
    """Run a bench deck of the model with the compiled OSDI; return the result's path.

    A result file left by an earlier run is removed first, so that a run that
    writes none cannot pass on old data.
    """
    folder = Path(folder)
    title, circuit, own = ngspice.bench_deck(name)
    deck = (f"* {title}{note}\n" + "\n".join(circuit) + f"\n.param vdd={vdd:g}\n"
            + "".join(f"{card}\n" for card in params)
            + ".control\n" + "\n".join(own if control is None else control)
            + "\n.endc\n.end\n")
    path = folder / result if result else None
    if path and path.exists():
        path.unlink()
    ngspice.run(deck, folder, tag or name, osdi=model_paths())
    return path


def run_cascade(folder, cards, vdd):
    """AC of the model cascade; worst in-band suppression and its frequency."""
    folder = Path(folder)
    (folder / "model_cards.spice").write_text(cards)
    return suppression.worst_from_file(run_model_deck(folder, "model_ac", vdd, "model_ac.txt"))


def model(corner, code):
    designs = poles.stored_designs()
    a0, gbw, reference, fits = fit_blocks(corner, code, designs)
    cards = model_cards(a0, gbw, fits, designs, reference, mim_scale(corner))
    model_db, model_hz = run_cascade(corner["folder"], cards, corner["vdd"])

    found = ngspice.run_with_code("sideband", corner, code, "model_macro", active_op=True)
    bench.check_active(found, "macro", corner, code)
    macro_db, macro_hz = suppression.worst_from_file(Path(corner["folder"]) / "ac.txt")
    print(f"model_worst_hz = {model_hz:.1f}")
    print(f"transistor_worst_hz = {macro_hz:.1f}")
    print(f"transistor_db = {macro_db:.3f}")
    print(f"suppression_db = {model_db:.3f}")
    print(f"error_db = {agreement_db(model_db, macro_db):.3f}")


def sections(corner, code):
    fit_blocks(corner, code, poles.stored_designs())


BENCHES = {"model": model, "sections": sections}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES), nargs="?", default="model")
    parser.add_argument("--code", type=int, help="skip the trim search")
    args = parser.parse_args(argv)
    try:
        corner = ngspice.corner_from_environment()
        code = args.code
        if code is None:
            code, currents = trim.search(corner)
            corner = dict(corner, searched=currents)
        print(f"code = {code}", flush=True)
        BENCHES[args.bench](corner, code)
    except (ngspice.SimulationError, trim.TrimError, measure.MeasureError,
            suppression.ACResultError, ValueError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
