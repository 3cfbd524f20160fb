"""Bias trim: code search and trimmed current"""

import argparse
import math
import sys

from phoq import ngspice

TARGET_A = 5.0e-6
TARGET_CODE = 6
CODES = range(16)
CODES_BITS = range(4)
TRIM_TEMP = 27.0
TRIM_VDD = 3.3


class TrimError(RuntimeError):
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


def set_code(code, supply):
    return "\n".join(f"alter vtrim{bit} dc={supply if (code >> bit) & 1 else 0:g}"
                     for bit in CODES_BITS)


def search(corner, circuit):
    """Sense current for every code at 27 C and 3.3 V, on the bench's own circuit.

    The search deck holds exactly the circuit lines of the bench that follows,
    so a mismatch sample draws the same devices in both runs. Every source's
    DC value is the active state, and each code gets its own operating point.
    """
    print(f"trim search at {corner['corner']}, {TRIM_TEMP:g} C, {TRIM_VDD:g} V", flush=True)
    control = ["save i(vsense)"]
    for code in CODES:
        control += [set_code(code, TRIM_VDD), "op",
                    f'echo "sense_code{code} = $&i(vsense)"']
    params = (f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD:g}")
    deck = ngspice.compose("trim search", corner, circuit, control, params)
    found = ngspice.figures(ngspice.run(deck, corner["folder"], "trim_search"))
    currents = {code: ngspice.need(found, f"sense_code{code}")[0] for code in CODES}
    code = choose_code(currents)
    for each in CODES:
        mark = " <" if each == code else ""
        print(f"  code {each:2d}: {currents[each] * 1e6:7.3f} uA{mark}", flush=True)
    if error_pct(currents[code]) > 50:
        raise TrimError(f"no code comes within half of the target ({currents[code]:.3g} A): "
                        "the bias did not start in the search")
    return code, currents


def trimmed_current(corner):
    """Trim bench: the sense current with the chosen code at the point's supply."""
    _, circuit, _ = ngspice.bench_deck("trim")
    code, _ = search(corner, circuit)
    found = ngspice.run_with_code("trim", corner, code)
    (current,) = ngspice.need(found, "sense")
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
