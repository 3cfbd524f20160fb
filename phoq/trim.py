"""Bias trim: code search and trimmed current"""

import argparse
import math
import sys

from phoq import ngspice

TARGET_A = 5.0e-6
FIXED_UNITS = 16
TARGET_CODE = 7
CODES = range(16)
CODES_BITS = range(4)
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
RELEASE_S = 2e-6
EDGE_S = 0.1e-6
START_S = 100e-6
SLOT_S = 20e-6
SAME_PART_TOLERANCE = 2e-3


class TrimError(RuntimeError):
    pass


class NotStarted(TrimError):
    pass


def error_pct(current_a, target_a=TARGET_A):
    """Size of the error from target, in percent."""
    if not (math.isfinite(current_a) and current_a > 0):
        raise TrimError(f"bias current {current_a!r} is not a positive number")
    return abs(current_a / target_a - 1.0) * 100.0


def choose_code(currents, target_a=TARGET_A):
    """Code whose current lies nearest the target; the lower code wins a tie."""
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise TrimError(f"trim table lacks codes {missing}")
    for code in CODES:
        error_pct(currents[code], target_a)
    return min(CODES, key=lambda code: (abs(currents[code] - target_a), code))


def code_sources(supply):
    """PD released at once and the trim pins stepped through every code."""
    release = f"{RELEASE_S:g} {supply:g} {RELEASE_S + EDGE_S:g}"
    lines = [f"vpd pd 0 dc 0 pwl(0 {supply:g} {release} 0)",
             f"vpdb pdb 0 dc 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + EDGE_S:g} {supply:g})"]
    for bit in CODES_BITS:
        points = []
        for code in CODES:
            start = START_S + code * SLOT_S
            level = supply if (code >> bit) & 1 else 0.0
            points.append(f"{start:g} {level:g} {start + SLOT_S - EDGE_S:g} {level:g}")
        lines.append(f"vtrim{bit} trim{bit} 0 dc 0 pwl(0 0 " + " ".join(points) + ")")
    return lines


def search(corner):
    """Sense current for every code at 27 C and 3.3 V, on the bias block alone.

    The bias is the first instance of the search deck and of the macro, so a
    mismatch sample draws the same bias devices in both. PD is released at
    once, the bias is given time to start, and the trim pins then step
    through the codes in one transient.
    """
    print(f"trim search at {corner['corner']}, {TRIM_TEMP:g} C, {TRIM_VDD:g} V", flush=True)
    _, circuit, _ = ngspice.bench_deck("trim_search", corner["netlist"])
    replaced = ("vpd ", "vpdb ") + tuple(f"vtrim{bit} " for bit in CODES_BITS)
    kept = [line for line in circuit if not line.lower().startswith(replaced)]
    if len(circuit) - len(kept) != len(replaced):
        raise TrimError("the search deck lacks one of its vpd, vpdb or vtrim sources")
    control = ["save i(vsense)", f"tran 0.2u {START_S + len(CODES) * SLOT_S:g} 0 1u"]
    for code in CODES:
        start = START_S + code * SLOT_S
        control += [f"meas tran sense_code{code} avg i(vsense) from={start + SLOT_S / 2:g} "
                    f"to={start + SLOT_S - EDGE_S:g}",
                    f'echo "sense_code{code} = $&sense_code{code}"']
    params = (f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}")
    deck = ngspice.compose("trim search", corner, kept + code_sources(TRIM_VDD), control,
                           params)
    found = ngspice.figures(ngspice.run(deck, corner["folder"], "trim_search"))
    currents = {code: ngspice.need(found, f"sense_code{code}")[0] for code in CODES}
    code = choose_code(currents)
    for each in CODES:
        mark = " <" if each == code else ""
        print(f"  code {each:2d}: {currents[each] * 1e6:7.3f} uA{mark}", flush=True)
    if error_pct(currents[code]) > 50:
        raise NotStarted(f"no code comes within half of the target ({currents[code]:.3g} A): "
                         "the bias did not start in the search")
    return code, currents


def same_part(corner, searched_a, bench_a, tolerance=SAME_PART_TOLERANCE):
    """Check that a bench at the search's own conditions reads the searched current.

    Only a bench at 27 C and 3.3 V can be compared. A difference means that
    the search and the bench drew different bias devices.
    """
    if not (math.isclose(corner["temp"], TRIM_TEMP) and math.isclose(corner["vdd"], TRIM_VDD)):
        return False
    error_pct(bench_a, searched_a)
    if abs(bench_a / searched_a - 1.0) > tolerance:
        raise TrimError(f"the bench reads {bench_a:.6g} A where the search read "
                        f"{searched_a:.6g} A at the same code: not the same bias devices")
    return True


def trimmed_current(corner):
    """Trim bench: the sense current with the chosen code at the point's supply."""
    code, currents = search(corner)
    found = ngspice.run_with_code("trim", corner, code, power_down=True)
    (current,) = ngspice.need(found, "sense")
    if same_part(corner, currents[code], current):
        print("the macro reads the searched current at this supply", flush=True)
    print(f"code = {code}")
    print(f"isense_ua = {current * 1e6:.4f}")
    print(f"error_pct = {error_pct(current):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        trimmed_current(ngspice.corner_from_environment())
    except (ngspice.SimulationError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
