"""Single-bin DFT"""

import math

import numpy as np
import pytest

from phoq import dft


def sampled(amplitude, phase_deg, freq=1000.0, stop=16e-3, seed=3):
    # Uneven steps of 0.2 to 1 us, as a simulator would take
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-6, 1.0e-6, int(stop / 0.2e-6))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop + 10e-6]
    value = 1.65 + amplitude * np.cos(2 * math.pi * freq * time + math.radians(phase_deg))
    return time, value


def test_known_sine():
    time, value = sampled(0.2, 30.0)
    phasor = dft.tone_phasor(time, value, 1000.0, 12e-3, 4)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-5)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=1e-3)


def test_factor_and_sign_are_seen():
    time, value = sampled(0.1, -60.0)
    phasor = dft.tone_phasor(time, value, 1000.0, 12e-3, 4)
    assert abs(phasor) == pytest.approx(0.1, rel=1e-5)
    assert abs(abs(phasor) - 0.2) > 0.09
    assert math.degrees(np.angle(phasor)) == pytest.approx(-60.0, abs=1e-3)


def test_quadrature_pair_gives_suppression():
    from phoq.suppression import imbalance, suppression_db
    time, i_wave = sampled(0.2, 0.0)
    _, q_wave = sampled(0.2 * 1.01, -90.0)
    i_phasor = dft.tone_phasor(time, i_wave, 1000.0, 12e-3, 4)
    q_phasor = dft.tone_phasor(time, q_wave, 1000.0, 12e-3, 4)
    value = float(suppression_db(*imbalance(i_phasor, q_phasor)))
    assert value == pytest.approx(20 * math.log10(2.01 / 0.01), abs=0.05)


def test_coarse_steps_fail():
    time = np.arange(0, 16e-3, 2e-6)
    value = np.cos(2 * math.pi * 1000 * time)
    with pytest.raises(dft.WaveformError):
        dft.tone_phasor(time, value, 1000.0, 12e-3, 4)


def test_short_waveform_fails():
    time, value = sampled(0.2, 0.0, stop=14e-3)
    with pytest.raises(dft.WaveformError):
        dft.tone_phasor(time, value, 1000.0, 12e-3, 4)


def test_partial_periods_fail():
    time, value = sampled(0.2, 0.0)
    with pytest.raises(dft.WaveformError):
        dft.tone_phasor(time, value, 1000.0, 12e-3, 3.5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(dft.WaveformError):
        dft.read_transient(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(i) v(q)\n 0 1.6 1.6\n 1e-6 1.6 nan\n")
    with pytest.raises(dft.WaveformError):
        dft.read_transient(bad)


def test_repeated_time_point_is_dropped():
    time, value = sampled(0.2, 30.0)
    middle = int(np.searchsorted(time, 14e-3))
    time = np.insert(time, middle, time[middle])
    value = np.insert(value, middle, value[middle])
    phasor = dft.tone_phasor(time, value, 1000.0, 12e-3, 4)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-5)


def test_time_going_back_fails():
    time, value = sampled(0.2, 30.0)
    middle = int(np.searchsorted(time, 14e-3))
    time[middle] = time[middle - 2]
    with pytest.raises(dft.WaveformError):
        dft.tone_phasor(time, value, 1000.0, 12e-3, 4)
