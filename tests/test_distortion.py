"""Harmonic distortion measurement and its record"""

import math
from pathlib import Path

import numpy as np
import pytest

from phoq import dft, distortion

CASES = Path(__file__).parent / "cases"


def distorted(h2, h3, tone=1000.0, stop=26e-3, seed=5):
    # Uneven steps of 0.2 to 1 us, as a simulator would take
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-6, 1.0e-6, int(stop / 0.2e-6)))))
    time = time[time <= stop]
    phase = 2 * math.pi * tone * time
    return time, 1.65 + 0.2 * (np.sin(phase) + h2 * np.cos(2 * phase) + h3 * np.sin(3 * phase))


def test_known_harmonics():
    time, value = distorted(0.01, 0.005)
    phasors = distortion.harmonics(time, value, 1000.0, 15e-3, 10)
    assert abs(phasors[0]) == pytest.approx(0.2, rel=1e-4)
    assert distortion.harmonic_db(phasors, 2) == pytest.approx(-40.0, abs=0.01)
    assert distortion.harmonic_db(phasors, 3) == pytest.approx(-46.02, abs=0.01)
    assert distortion.thd_db(phasors) == pytest.approx(10 * math.log10(1e-4 + 2.5e-5), abs=0.01)


def test_pure_tone_reads_far_down():
    time, value = distorted(0.0, 0.0)
    assert distortion.thd_db(distortion.harmonics(time, value, 1000.0, 15e-3, 10)) < -100


@pytest.mark.parametrize("figures", [{"i": -60.0, "q": -50.0}, {"q": -50.0, "i": -60.0}])
def test_worst_in_both_orders(figures):
    assert distortion.worst(figures) == ("q", -50.0)


def test_missing_tone_fails():
    with pytest.raises(distortion.DistortionError):
        distortion.thd_db([0.0, 1e-3, 1e-3])
    with pytest.raises(distortion.DistortionError):
        distortion.harmonic_db([0.2, 1e-3], 3)


def test_window_past_the_run_fails():
    time, value = distorted(0.01, 0.0, stop=20e-3)
    with pytest.raises(dft.WaveformError):
        distortion.harmonics(time, value, 1000.0, 15e-3, 10)


def test_case_figures_read_i_and_q():
    phasors = {"in": np.array([0.2, 2e-7, 2e-7]),
               "i": np.array([0.2j, 2e-4, 2e-9]),
               "q": np.array([0.2, 2e-9, 2e-3])}
    figures = distortion.case_figures("tone1000_200mv", phasors)
    assert figures["tone1000_200mv_thd_i_db"] == pytest.approx(-60.0, abs=1e-4)
    assert figures["tone1000_200mv_thd_q_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["tone1000_200mv_thd_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["tone1000_200mv_h2_db"] == pytest.approx(-60.0, abs=1e-4)
    assert figures["tone1000_200mv_h3_db"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["tone1000_200mv_out_mv"] == pytest.approx(200.0)
    # I leads Q by exactly 90 degrees at equal amplitude
    assert figures["tone1000_200mv_sideband_db"] > 150


def test_record_of_a_corner():
    found = distortion.read_corner(CASES / "distortion_corner",
                                   cases=((1000.0, 0.2), (300.0, 0.2)))
    assert found["code"] == 6
    assert found["tone1000_200mv_thd_db"] == pytest.approx(-72.5)
    text = distortion.document({"typical": found}, "abc1234",
                               cases=((1000.0, 0.2), (300.0, 0.2)))
    assert "| 1000 Hz | 200 mV | -74.0 dB | -72.5 dB |" in text
    assert "abc1234" in text


@pytest.mark.parametrize("folder", ["distortion_garbled", "distortion_short", "missing"])
def test_bad_record_fails(folder):
    with pytest.raises(Exception) as error:
        distortion.read_corner(CASES / folder, cases=((1000.0, 0.2), (300.0, 0.2)))
    assert error.type.__name__ in ("DistortionError", "SimulationError")
