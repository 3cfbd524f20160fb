"""Output noise and dynamic range"""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SIGNAL_PEAK_V = 0.2
THERMAL_RATIO_RANGE = (0.8, 1.25)
TOTAL_AGREEMENT = 0.02


class NoiseError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and noise density of an ngspice wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise result {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or [field.lower() for field in lines[0].split()] != \
            ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: header is not frequency onoise_spectrum")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 2:
        raise NoiseError(f"{path}: unreadable table")
    return check_spectrum(data[:, 0], data[:, 1])


def check_spectrum(freq_hz, density):
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != density.shape or freq_hz.size < 2:
        raise NoiseError("spectrum has no sweep")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(density))):
        raise NoiseError("spectrum holds a value that is not finite")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise NoiseError("spectrum frequencies are not positive and rising")
    if np.any(density <= 0):
        raise NoiseError("spectrum holds a density that is not positive")
    return freq_hz, density


def density_at(freq_hz, density, at_hz):
    """Noise density at one frequency, interpolated on log scales."""
    freq_hz, density = check_spectrum(freq_hz, density)
    if not freq_hz[0] <= at_hz <= freq_hz[-1]:
        raise NoiseError(f"{at_hz:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(math.log(at_hz), np.log(freq_hz), np.log(density))))


def integrated(freq_hz, density, band_hz):
    """RMS noise over a band, from the density squared on a log-spaced sweep.

    The density squared is taken as a power law between points, which is
    exact for white and 1/f noise alike.
    """
    freq_hz, density = check_spectrum(freq_hz, density)
    low, high = band_hz
    if freq_hz[0] > low * (1 + 1e-6) or freq_hz[-1] < high * (1 - 1e-6):
        raise NoiseError(f"sweep {freq_hz[0]:g} to {freq_hz[-1]:g} Hz does not cover "
                         f"{low:g} to {high:g} Hz")
    power = density ** 2
    total = 0.0
    for f0, f1, p0, p1 in zip(freq_hz[:-1], freq_hz[1:], power[:-1], power[1:]):
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1.0) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1.0) * ((f1 / f0) ** (slope + 1.0) - 1.0)
    return math.sqrt(total)


def dynamic_range_db(noise_rms_v, peak_v=SIGNAL_PEAK_V):
    """Sine of the given peak over the RMS noise, in dB."""
    if not (math.isfinite(noise_rms_v) and noise_rms_v > 0):
        raise NoiseError(f"noise {noise_rms_v!r} is not a positive number")
    return 20.0 * math.log10(peak_v / math.sqrt(2.0) / noise_rms_v)


def thermal_ratio(density_v, resistance_ohm, temp_c):
    """Noise density squared over 4kTR, which a noisy resistor makes 1."""
    if not (math.isfinite(density_v) and density_v > 0):
        raise NoiseError(f"noise density {density_v!r} is not positive and finite")
    if not (math.isfinite(resistance_ohm) and resistance_ohm > 0):
        raise NoiseError(f"resistance {resistance_ohm!r} is not positive and finite")
    return density_v ** 2 / (4.0 * BOLTZMANN * (temp_c + KELVIN) * resistance_ohm)


def check_thermal(name, density_v, resistance_ohm, temp_c, allowed=THERMAL_RATIO_RANGE):
    ratio = thermal_ratio(density_v, resistance_ohm, temp_c)
    if not allowed[0] <= ratio <= allowed[1]:
        raise NoiseError(f"{name}: noise is {ratio:.3f} times 4kTR, outside "
                         f"{allowed[0]:g} to {allowed[1]:g}")
    return ratio


def check_total(own_v, simulator_v, tolerance=TOTAL_AGREEMENT):
    """The band integral agrees with the simulator's own total."""
    if not (math.isfinite(simulator_v) and simulator_v > 0):
        raise NoiseError(f"simulator total {simulator_v!r} is not positive")
    if abs(own_v / simulator_v - 1.0) > tolerance:
        raise NoiseError(f"band integral {own_v:.4g} V differs from the simulator's "
                         f"{simulator_v:.4g} V")
    return own_v
