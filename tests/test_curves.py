"""Datasheet curve readers"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from phoq import bench, curves, measure, suppression

CASES = Path("tests/cases")

# Bench folders are put together from the cases, because the project ignores *.log
SIDEBAND_FILES = {"trim_search.log": "curves_trim_search.txt",
                  "command.log": "curves_sideband_command.txt",
                  "header.spice": "curves_header.spice", "cells.spice": "curves_cells.spice",
                  "ac_before.txt": "ac_good.txt", "ac_after.txt": "ac_good.txt"}
WAKE_FILES = {"wake.txt": "curves_wake.txt", "wake.log": "curves_wake_log.txt",
              "wake_reference.log": "curves_wake_reference.txt",
              "command.log": "curves_wake_command.txt"}


def bench_folder(folder, files):
    folder.mkdir(parents=True)
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)
    return folder


@pytest.fixture
def sideband(tmp_path):
    return bench_folder(tmp_path / "sideband", SIDEBAND_FILES)


@pytest.fixture
def wake(tmp_path):
    return bench_folder(tmp_path / "wake", WAKE_FILES)


def test_sense_currents_read_back_exactly():
    # The echo lines are the ones the bench reads, not the longer meas lines
    currents = curves.read_sense_currents(CASES / "curves_trim_search.txt")
    assert sorted(currents) == list(range(16))
    assert currents[0] == 2.94545e-06
    assert currents[11] == 4.97045e-06
    assert currents[15] == 5.70682e-06


def test_chosen_code_agrees_with_search(sideband):
    currents, code = curves.trim_choice(sideband)
    assert code == 11
    assert currents[code] == 4.97045e-06


def test_garbled_sense_current_fails():
    with pytest.raises(curves.CurveError, match="sense_code7"):
        curves.read_sense_currents(CASES / "curves_trim_garbled.txt")


def test_missing_sense_current_fails(tmp_path):
    log = tmp_path / "trim_search.log"
    text = (CASES / "curves_trim_search.txt").read_text()
    log.write_text(text.replace("sense_code15 = 5.70682E-06\n", ""))
    with pytest.raises(curves.CurveError, match="sense_code15"):
        curves.read_sense_currents(log)


def test_code_other_than_searched_fails(sideband):
    command = sideband / "command.log"
    command.write_text(command.read_text().replace("code = 11", "code = 12"))
    with pytest.raises(curves.CurveError, match="code 12"):
        curves.trim_choice(sideband)


def test_corner_conditions_and_sources():
    assert curves.read_conditions(CASES / "curves_header.spice") == (3.0, -40.0)
    assert curves.read_extracted(CASES / "curves_cells.spice") == {"section_i1"}


def test_suppression_known_worst(sideband):
    found = curves.read_suppression(sideband)
    frequency, after = found["after"]
    assert frequency[-1] == 3000.0
    assert np.min(after) == pytest.approx(suppression.suppression_db(1.0, 0.005), abs=1e-6)
    assert frequency[np.argmin(after)] == 3000.0


def test_garbled_ac_fails(sideband):
    shutil.copy(CASES / "ac_garbled.txt", sideband / "ac_before.txt")
    with pytest.raises(suppression.ACResultError):
        curves.read_suppression(sideband)


def test_wake_known_deviations(wake):
    time_us, deviations, wake_us = curves.read_wake(wake)
    assert time_us == pytest.approx([-50.0, 0.0, 10.0, 550.0])
    assert wake_us == 110.6
    for number, name in enumerate(bench.OUTPUTS):
        assert deviations[name][2] == pytest.approx(number + 1, abs=1e-6)
        assert deviations[name][3] == pytest.approx(0.0, abs=1e-6)


def test_wake_swapped_columns_fail(wake):
    path = wake / "wake.txt"
    path.write_text(path.read_text().replace("v(xdut.q4)", "v(swap)").replace(
        "v(q) ", "v(xdut.q4) ").replace("v(swap)", "v(q)"))
    with pytest.raises(measure.MeasureError, match="header names"):
        curves.read_wake(wake)


def test_wake_missing_column_fails(wake):
    path = wake / "wake.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-1]) for fields in lines) + "\n")
    with pytest.raises((curves.CurveError, measure.MeasureError)):
        curves.read_wake(wake)


def test_wake_missing_reference_fails(wake):
    path = wake / "wake_reference.log"
    path.write_text(path.read_text().replace("ref_q3 = 1.64991\n", ""))
    with pytest.raises(curves.CurveError, match="ref_q3"):
        curves.read_wake(wake)


def test_missing_bench_draws_nothing(tmp_path, capsys):
    spec = tmp_path / "spec"
    bench_folder(spec / "sideband" / "typical", SIDEBAND_FILES)
    output = tmp_path / "pictures"
    assert curves.main([str(spec), str(output)]) == 1
    assert "wake.txt is missing" in capsys.readouterr().err
    assert not output.exists()
