"""Trim code choice"""

import csv
import math

import pytest

from phoq import trim


def load(name):
    with open(f"tests/cases/{name}") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    return {int(row["code"]): float(row["current_a"]) for row in csv.DictReader(rows)}


def linear_table(scale):
    return {code: scale * trim.TARGET_A * (16 + code) / 23 for code in trim.CODES}


def test_slow_part_known_code():
    # 0.81 x (16 + code)/23 is nearest 1 at code 12, which gives 0.98609
    currents = load("trim_table_slow.csv")
    code = trim.choose_code(currents)
    assert code == 12
    assert trim.error_pct(currents[code]) == pytest.approx(1.391, abs=0.001)


def test_typical_part_takes_target_code():
    assert trim.choose_code(linear_table(1.0)) == trim.TARGET_CODE


@pytest.mark.parametrize("low, high, expected", [(-0.02, 0.03, 9), (-0.03, 0.02, 10)])
def test_nearer_of_unequal_errors(low, high, expected):
    currents = linear_table(0.5)
    currents[9] = trim.TARGET_A * (1 + low)
    currents[10] = trim.TARGET_A * (1 + high)
    assert trim.choose_code(currents) == expected


def test_error_is_a_magnitude():
    # A part 12% low must not read as -12, which a bare upper limit would pass
    assert trim.error_pct(4.4e-6) == pytest.approx(12.0)
    assert trim.error_pct(5.6e-6) == pytest.approx(12.0)


def test_missing_code_fails():
    currents = linear_table(1.0)
    del currents[15]
    with pytest.raises(trim.TrimError):
        trim.choose_code(currents)


@pytest.mark.parametrize("bad", [math.nan, -5e-6, 0.0])
def test_garbled_current_fails(bad):
    currents = linear_table(1.0)
    currents[3] = bad
    with pytest.raises(trim.TrimError):
        trim.choose_code(currents)


TRIM_POINT = {"temp": 27.0, "vdd": 3.3}


def test_same_part_within_tolerance():
    assert trim.same_part(TRIM_POINT, 5.0e-6, 5.005e-6)


@pytest.mark.parametrize("searched, bench", [(5.0e-6, 5.02e-6), (5.02e-6, 5.0e-6),
                                             (5.0e-6, 2.5e-6), (5.0e-6, -5.0e-6)])
def test_other_part_fails_in_both_orders(searched, bench):
    # 0.4% apart in either order, half the current, or the sign swapped
    with pytest.raises(trim.TrimError):
        trim.same_part(TRIM_POINT, searched, bench)


@pytest.mark.parametrize("point", [{"temp": 27.0, "vdd": 3.0}, {"temp": -40.0, "vdd": 3.3}])
def test_same_part_only_at_trim_point(point):
    assert trim.same_part(point, 5.0e-6, 2.5e-6) is False


def test_garbled_bench_current_fails():
    with pytest.raises(trim.TrimError):
        trim.same_part(TRIM_POINT, 5.0e-6, math.nan)
