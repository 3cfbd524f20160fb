"""Sideband spectrum of an I/Q pair"""

import math

import numpy as np

from phoq import dft

# Four-term Blackman-Harris, sidelobes 92 dB down, main lobe four bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4


def blackman_harris(count):
    """Periodic window, so that a tone on a bin lands on that bin alone."""
    phase = 2.0 * math.pi * np.arange(count) / count
    return sum((-1) ** k * weight * np.cos(k * phase)
               for k, weight in enumerate(BLACKMAN_HARRIS))


def resample(time_s, value, start_s, record_s, rate_hz, max_step_s=dft.MAX_STEP_S):
    """Waveform on a uniform grid of record_s * rate_hz points from start_s.

    The simulator's own points are interpolated linearly, so they must be no
    further apart than max_step_s over the record.
    """
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 2:
        raise dft.WaveformError("time and value differ in shape")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise dft.WaveformError("waveform holds a value that is not finite")
    count = record_s * rate_hz
    if count < 2 or abs(count - round(count)) > 1e-6:
        raise dft.WaveformError(f"a record of {record_s:g} s at {rate_hz:g} Hz is not a "
                                "whole number of points")
    grid = start_s + np.arange(int(round(count))) / rate_hz
    if time_s[0] > grid[0] or time_s[-1] < grid[-1]:
        raise dft.WaveformError(f"waveform from {time_s[0]:g} to {time_s[-1]:g} s does not "
                                f"cover {grid[0]:g} to {grid[-1]:g} s")

    time_s, value = dft.distinct_points(time_s, value)

    # Check the steps that the record uses
    first = max(np.searchsorted(time_s, grid[0], side="right") - 1, 0)
    last = min(np.searchsorted(time_s, grid[-1], side="left"), time_s.size - 1)
    steps = np.diff(time_s[first:last + 1])
    if np.any(steps <= 0):
        raise dft.WaveformError("time points are not rising")
    if steps.size and steps.max() > max_step_s * (1 + 1e-6):
        raise dft.WaveformError(f"largest time step {steps.max():.3g} s exceeds "
                                f"{max_step_s:g} s")
    return np.interp(grid, time_s, value)


def sideband(i_wave, q_wave, rate_hz, tone_hz):
    """Wanted and unwanted sideband of one tone in the spectrum of I + jQ.

    With I leading Q by 90 degrees the tone lands at +tone_hz, the wanted
    sideband, and any imbalance puts its image at -tone_hz. Returns a dict of
    the two sideband amplitudes and the I and Q amplitudes (peak, as the
    waveforms), the suppression in dB, and the largest other bin in dB
    against the wanted one.
    """
    i_wave = np.asarray(i_wave, dtype=float)
    q_wave = np.asarray(q_wave, dtype=float)
    if i_wave.ndim != 1 or i_wave.shape != q_wave.shape:
        raise dft.WaveformError("I and Q differ in shape")
    if not (np.all(np.isfinite(i_wave)) and np.all(np.isfinite(q_wave))):
        raise dft.WaveformError("I or Q holds a value that is not finite")
    count = i_wave.size
    bin_hz = rate_hz / count
    tone_bin = tone_hz / bin_hz
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise dft.WaveformError(f"{tone_hz:g} Hz is not on a bin of {bin_hz:g} Hz")
    tone_bin = int(round(tone_bin))
    if not 2 * MAIN_LOBE_BINS < tone_bin < count // 2 - 2 * MAIN_LOBE_BINS:
        raise dft.WaveformError(f"{tone_hz:g} Hz lies too near DC or the Nyquist frequency")

    # Window the complex pair
    window = blackman_harris(count)
    scale = 1.0 / (count * BLACKMAN_HARRIS[0])
    spectrum = np.fft.fft(window * (i_wave + 1j * q_wave)) * scale

    # Read the two sidebands and the rest
    wanted = abs(spectrum[tone_bin])
    unwanted = abs(spectrum[-tone_bin])
    i_amplitude = abs(spectrum[tone_bin] + np.conj(spectrum[-tone_bin]))
    q_amplitude = abs(spectrum[tone_bin] - np.conj(spectrum[-tone_bin]))
    if not wanted > 0:
        raise dft.WaveformError(f"no tone at {tone_hz:g} Hz")
    magnitude = np.abs(spectrum)
    for centre in (0, tone_bin, -tone_bin):
        magnitude[np.arange(centre - MAIN_LOBE_BINS, centre + MAIN_LOBE_BINS + 1)] = 0.0
    other = float(magnitude.max())
    other_bin = int(np.argmax(magnitude))
    other_hz = (other_bin if other_bin <= count // 2 else other_bin - count) * bin_hz

    # Hold a perfect pair at 200 dB, as the suppression formula does
    ratio = wanted / max(unwanted, wanted * 1e-10)
    return {"wanted": wanted, "unwanted": unwanted, "i_amplitude": i_amplitude,
            "q_amplitude": q_amplitude, "suppression_db": 20.0 * math.log10(ratio),
            "other_db": 20.0 * math.log10(max(other, wanted * 1e-10) / wanted),
            "other_hz": other_hz, "bin_hz": bin_hz}
