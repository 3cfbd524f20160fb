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


def quadrature(time, ratio_before, ratio_after, switch_s, freq=1000.0):
    """I leads Q by 90 degrees; I's amplitude over Q's changes at switch_s."""
    ratio = np.where(time < switch_s, ratio_before, ratio_after)
    q_wave = 0.2 * np.sin(2 * math.pi * freq * time)
    i_wave = 0.2 * ratio * np.cos(2 * math.pi * freq * time)
    return i_wave, q_wave


def test_sliding_windows_read_the_imbalance():
    time = np.arange(0.0, 6e-3 + 1e-9, 0.5e-6)
    i_wave, q_wave = quadrature(time, 1.01, 1.0001, 3e-3)
    ends, values = dft.sliding_suppression(time, i_wave, q_wave, 1000.0, 1, 0.0, 0.5e-3)
    assert ends[0] == pytest.approx(1e-3)
    assert ends[-1] == pytest.approx(6e-3)
    # an amplitude ratio of 1.01 in quadrature leaves 20 log(2.01 / 0.01)
    assert values[0] == pytest.approx(20 * math.log10(2.01 / 0.01), abs=0.01)
    assert values[-1] == pytest.approx(20 * math.log10(2.0001 / 0.0001), abs=0.01)


def test_sliding_swapped_outputs_read_negative():
    time = np.arange(0.0, 3e-3 + 1e-9, 0.5e-6)
    i_wave, q_wave = quadrature(time, 1.01, 1.01, 0.0)
    _, values = dft.sliding_suppression(time, q_wave, i_wave, 1000.0, 1, 0.0, 0.5e-3)
    assert np.all(values < -40)


def test_sliding_needs_a_whole_window():
    time = np.arange(0.0, 0.8e-3, 0.5e-6)
    i_wave, q_wave = quadrature(time, 1.0, 1.0, 0.0)
    with pytest.raises(dft.WaveformError):
        dft.sliding_suppression(time, i_wave, q_wave, 1000.0, 1, 0.0, 0.1e-3)


def test_time_to_hold_takes_the_last_miss():
    ends = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert dft.time_to_hold(ends, [40, 50, 44, 46, 47], 45, 0.5) == (3.5, False)
    assert dft.time_to_hold(ends, [44, 40, 46, 46, 47], 45, 0.5) == (2.5, False)
    assert dft.time_to_hold(ends, [46, 46, 46, 46, 47], 45, 0.5) == (0.5, False)


def test_time_to_hold_is_a_bound_when_the_last_window_misses():
    assert dft.time_to_hold([1.0, 2.0, 3.0], [50, 50, 44], 45) == (3.0, True)


@pytest.mark.parametrize("ends, values", [([], []), ([1.0, 2.0], [50.0, float("nan")]),
                                          ([2.0, 1.0], [50.0, 50.0])])
def test_time_to_hold_bad_windows_fail(ends, values):
    with pytest.raises(dft.WaveformError):
        dft.time_to_hold(ends, values, 45)
