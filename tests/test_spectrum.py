"""Sideband spectrum of an I/Q pair"""

import math

import numpy as np
import pytest

from phoq import dft, spectrum
from phoq.suppression import suppression_db

RATE_HZ = 100e3
RECORD_S = 0.1
TONE_HZ = 1000.0


def pair(amplitude_ratio, phase_error, tone_hz=TONE_HZ, size=0.2, time_s=None):
    """I leading Q by 90 degrees plus the phase error, I larger by the ratio."""
    if time_s is None:
        time_s = np.arange(int(RATE_HZ * RECORD_S)) / RATE_HZ
    omega = 2 * math.pi * tone_hz
    i_wave = 1.65 + amplitude_ratio * size * np.cos(omega * time_s + math.pi / 2 + phase_error)
    q_wave = 1.65 + size * np.cos(omega * time_s)
    return i_wave, q_wave


@pytest.mark.parametrize("ratio, error", [(1.01, 0.0), (1.0, 0.01), (0.995, -0.004),
                                          (2.0, 0.0), (1.002, 0.3)])
def test_known_imbalance(ratio, error):
    print(f"pair of ratio {ratio} and phase error {error} rad")
    found = spectrum.sideband(*pair(ratio, error), RATE_HZ, TONE_HZ)
    assert found["suppression_db"] == pytest.approx(float(suppression_db(ratio, error)),
                                                    abs=0.1)
    assert found["i_amplitude"] == pytest.approx(0.2 * ratio, rel=1e-6)
    assert found["q_amplitude"] == pytest.approx(0.2, rel=1e-6)


def test_factor_of_two_is_seen():
    # A pair of ratio 2 reads 20 log10(3), far from a balanced pair
    found = spectrum.sideband(*pair(2.0, 0.0), RATE_HZ, TONE_HZ)
    assert found["suppression_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert found["i_amplitude"] == pytest.approx(0.4, rel=1e-6)


def test_swapped_pair_reads_low():
    i_wave, q_wave = pair(1.001, 0.001)
    right = spectrum.sideband(i_wave, q_wave, RATE_HZ, TONE_HZ)["suppression_db"]
    swapped = spectrum.sideband(q_wave, i_wave, RATE_HZ, TONE_HZ)["suppression_db"]
    print(f"right order {right:.2f} dB, swapped {swapped:.2f} dB")
    assert right > 50
    assert swapped == pytest.approx(-right, abs=0.01)


def test_inverted_q_reads_low():
    i_wave, q_wave = pair(1.0, 0.002)
    found = spectrum.sideband(i_wave, 3.3 - q_wave, RATE_HZ, TONE_HZ)
    assert found["suppression_db"] < 0


def test_perfect_pair_is_held():
    found = spectrum.sideband(*pair(1.0, 0.0), RATE_HZ, TONE_HZ)
    assert 150 < found["suppression_db"] <= 200


def test_spur_is_found_on_either_side():
    time_s = np.arange(int(RATE_HZ * RECORD_S)) / RATE_HZ
    i_wave, q_wave = pair(1.0, 0.001)
    for sign in (1, -1):
        spur = 0.2e-3 * np.exp(2j * math.pi * sign * 2500.0 * time_s)
        found = spectrum.sideband(i_wave + spur.real, q_wave + spur.imag, RATE_HZ, TONE_HZ)
        assert found["other_db"] == pytest.approx(-60.0, abs=0.01)
        assert found["other_hz"] == pytest.approx(sign * 2500.0)


def test_window():
    window = spectrum.blackman_harris(1000)
    assert window.mean() == pytest.approx(spectrum.BLACKMAN_HARRIS[0], rel=1e-12)
    assert window[0] == pytest.approx(6e-5, abs=1e-12)
    assert window[500] == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(window[1:], window[1:][::-1])


def test_simulator_points_come_back():
    # Uneven steps of 0.2 to 1 us, as a simulator would take, from before the record
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.2e-6, 1.0e-6, int(0.12 / 0.2e-6))
    time_s = 0.009 + np.concatenate(([0.0], np.cumsum(steps)))
    time_s = time_s[time_s <= 0.12]
    i_wave, q_wave = pair(1.004, -0.003, time_s=time_s)
    waves = [spectrum.resample(time_s, wave, 0.01, RECORD_S, 1e6) for wave in (i_wave, q_wave)]
    found = spectrum.sideband(*waves, 1e6, TONE_HZ)
    assert found["bin_hz"] == pytest.approx(10.0)
    assert found["suppression_db"] == pytest.approx(float(suppression_db(1.004, -0.003)),
                                                    abs=0.1)


def test_repeated_time_point_is_dropped():
    time_s = np.arange(0, 0.2, 1e-6)
    time_s = np.insert(time_s, 50000, time_s[50000])
    value = np.sin(2 * math.pi * TONE_HZ * time_s)
    resampled = spectrum.resample(time_s, value, 0.01, RECORD_S, 1e6)
    assert resampled[45000] == pytest.approx(math.sin(2 * math.pi * TONE_HZ * 0.055), abs=1e-9)


def test_falling_time_fails():
    time_s = np.arange(0, 0.2, 1e-6)
    time_s[50000], time_s[50001] = time_s[50001], time_s[50000]
    with pytest.raises(dft.WaveformError):
        spectrum.resample(time_s, np.sin(time_s), 0.01, RECORD_S, 1e6)


def test_long_step_fails():
    time_s = np.arange(0, 0.2, 2e-6)
    with pytest.raises(dft.WaveformError):
        spectrum.resample(time_s, np.sin(time_s), 0.01, RECORD_S, 1e6)


def test_short_waveform_fails():
    time_s = np.arange(0, 0.105, 1e-6)
    with pytest.raises(dft.WaveformError):
        spectrum.resample(time_s, np.sin(time_s), 0.01, RECORD_S, 1e6)


def test_record_off_the_grid_fails():
    time_s = np.arange(0, 0.2, 1e-6)
    with pytest.raises(dft.WaveformError):
        spectrum.resample(time_s, np.sin(time_s), 0.01, 0.1000005, 1e6)


def test_tone_off_bin_fails():
    with pytest.raises(dft.WaveformError):
        spectrum.sideband(*pair(1.0, 0.0), RATE_HZ, 1005.0)


def test_garbled_pair_fails():
    i_wave, q_wave = pair(1.0, 0.0)
    i_wave[100] = math.nan
    with pytest.raises(dft.WaveformError):
        spectrum.sideband(i_wave, q_wave, RATE_HZ, TONE_HZ)
    with pytest.raises(dft.WaveformError):
        spectrum.sideband(q_wave[:-1], q_wave, RATE_HZ, TONE_HZ)
    with pytest.raises(dft.WaveformError):
        spectrum.sideband(q_wave * 0, q_wave * 0, RATE_HZ, TONE_HZ)
