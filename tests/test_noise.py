"""Noise integration, dynamic range and the 4kTR check"""

import math
from pathlib import Path

import numpy as np
import pytest

from phoq import noise

CASES = Path(__file__).parent / "cases"
BAND = (300.0, 3000.0)


def log_sweep(points_per_decade=50):
    count = int(round(points_per_decade * math.log10(BAND[1] / BAND[0]))) + 1
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), count)


def test_white_noise_integrates_to_root_bandwidth():
    freq = log_sweep()
    total = noise.integrated(freq, np.full(freq.size, 10e-9), BAND)
    assert total == pytest.approx(10e-9 * math.sqrt(2700.0), rel=1e-9)


def test_flicker_noise_integrates_to_log_of_band():
    # density squared of 1e-12 V2 at 1 Hz falling as 1/f: 1e-12 ln(10) over a decade
    freq = log_sweep(7)
    total = noise.integrated(freq, np.sqrt(1e-12 / freq), BAND)
    assert total == pytest.approx(math.sqrt(1e-12 * math.log(10.0)), rel=1e-9)


def test_density_is_read_between_points():
    freq = np.array([300.0, 3000.0])
    density = np.sqrt(1e-12 / freq)
    assert noise.density_at(freq, density, 1000.0) == pytest.approx(math.sqrt(1e-15), rel=1e-9)


def test_band_outside_sweep_fails():
    freq = np.array([400.0, 3000.0])
    with pytest.raises(noise.NoiseError):
        noise.integrated(freq, np.full(2, 1e-8), BAND)


def test_dynamic_range_known_answer():
    # 200 mV peak is 141.4 mV rms, so 1 uV of noise leaves 103.0 dB
    assert noise.dynamic_range_db(1e-6) == pytest.approx(103.01, abs=0.01)
    assert noise.dynamic_range_db(2e-6) == pytest.approx(103.01 - 6.02, abs=0.01)


def test_resistor_noise_is_four_k_t_r():
    density = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 1e6)
    assert noise.thermal_ratio(density, 1e6, 27.0) == pytest.approx(1.0, rel=1e-9)
    assert noise.thermal_ratio(density, 2e6, 27.0) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("density", [-1e-9, 0.0, float("nan")])
def test_negative_or_missing_noise_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.check_thermal("switch", density, 30e3, 27.0)


def test_half_noise_fails_the_check():
    density = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 30e3 / 2)
    with pytest.raises(noise.NoiseError):
        noise.check_thermal("switch", density, 30e3, 27.0)


def test_total_must_agree_with_simulator():
    assert noise.check_total(1.0e-5, 1.01e-5) == 1.0e-5
    with pytest.raises(noise.NoiseError):
        noise.check_total(1.0e-5, 2.0e-5)


def test_spectrum_file_is_read():
    freq, density = noise.read_spectrum(CASES / "noise_white.txt")
    assert list(freq) == [300.0, 1000.0, 3000.0]
    assert noise.integrated(freq, density, BAND) == pytest.approx(10e-9 * math.sqrt(2700.0))


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_wrong_vector.txt", "missing.txt"])
def test_bad_spectrum_file_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)
