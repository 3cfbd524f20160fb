"""Waveform measurements of the wake, start-up and loop benches"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """The waveform had not settled by the end of the run."""


def _series(time_s, value, kind=float):
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=kind)
    if time_s.ndim != 1 or time_s.shape != value.shape or time_s.size < 2:
        raise MeasureError("time and value differ in shape or hold no waveform")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError("time points are not rising")
    return time_s, value


def last_exit(time_s, value, center, half_width, start_s):
    """Time after start_s at which value leaves center +- half_width for the last time.

    Returns start_s when it never leaves, and fails when it is still
    outside at the end of the run, because it has not settled at all.
    """
    time_s, value = _series(time_s, value)
    after = time_s >= start_s
    outside = np.abs(value[after] - center) > half_width
    if outside.size == 0:
        raise MeasureError(f"waveform ends before {start_s:g} s")
    if outside[-1]:
        raise NotSettled(f"still {value[-1] - center:+.4g} from {center:.6g} at the end "
                           f"of the run, outside +-{half_width:g}")
    if not outside.any():
        return float(start_s)
    index = np.nonzero(outside)[0][-1]
    return float(time_s[after][index + 1])


def largest_excursion(time_s, value, center, start_s):
    """Largest distance of value from center at or after start_s, either side."""
    time_s, value = _series(time_s, value)
    after = time_s >= start_s
    if not after.any():
        raise MeasureError(f"waveform ends before {start_s:g} s")
    return float(np.max(np.abs(value[after] - center)))


def first_fall(time_s, value, threshold, start_s):
    """First time after start_s at which value falls through threshold and stays below."""
    time_s, value = _series(time_s, value)
    after = time_s >= start_s
    below = value[after] < threshold
    if below.size == 0:
        raise MeasureError(f"waveform ends before {start_s:g} s")
    if not below[-1]:
        raise NotSettled(f"never falls below {threshold:g} after {start_s:g} s")
    above = np.nonzero(~below)[0]
    index = 0 if above.size == 0 else above[-1] + 1
    return float(time_s[after][index])


def wake_time(time_s, release_s, settle, sense, sense_op, outputs, centres, vdd,
              band_v=5e-3, bias_band=0.05, least_run_s=500e-6):
    """Wake-up time after PD release, and whether it is only a lower bound.

    The latest of SETTLE falling through mid-supply, the bias entering its
    band around its operating point for good, and each output leaving its
    band around its own operating point for the last time. A waveform that
    has not settled by the end of the run gives the time to the end.
    """
    time_s = np.asarray(time_s, dtype=float)
    if time_s.size < 2 or time_s[-1] - release_s <= least_run_s:
        raise MeasureError(f"the run ends {(time_s[-1] - release_s) * 1e6:.1f} us after "
                           f"release, not more than {least_run_s * 1e6:g} us")
    missing = sorted(set(centres) - set(outputs)) + sorted(set(outputs) - set(centres))
    if missing:
        raise MeasureError("no waveform or no operating point for " + " ".join(missing))
    if not (math.isfinite(sense_op) and sense_op > 0):
        raise MeasureError(f"bias operating point {sense_op!r} is not a positive current")

    checks = {
        "settle": lambda: first_fall(time_s, settle, vdd / 2, release_s),
        "bias": lambda: last_exit(time_s, sense, sense_op, bias_band * sense_op, release_s),
    }
    for name in outputs:
        checks[name] = (lambda name=name:
                        last_exit(time_s, outputs[name], centres[name], band_v, release_s))
    times, bound = {}, False
    for name, check in checks.items():
        try:
            times[name] = check() - release_s
        except NotSettled:
            times[name] = time_s[-1] - release_s
            bound = True
    return max(times.values()), bound, times


def loop_gain(v_left_1, v_right_1, v_2, i_2):
    """Loop gain from a voltage and a current injection at one break.

    Run 1 drives a series source from the amplifier side (left) to the
    network side (right). Run 2 drives a unit current into the joined
    node, with i_2 the current into the network side.
    """
    v_left_1, v_right_1, v_2, i_2 = (np.asarray(x, dtype=complex)
                                     for x in (v_left_1, v_right_1, v_2, i_2))
    k = -v_left_1 / v_right_1
    z_in = v_2 / i_2
    z_out = v_2 * (1.0 + k)
    gain = k - z_out / z_in
    return gain * z_in / (z_in + z_out)


def phase_margin(freq_hz, gain):
    """Phase margin in degrees at the first unity crossing of a loop gain."""
    freq = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasureError("loop gain and frequency differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is under one at the lowest frequency")
    if np.real(gain[0]) <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (sign)")
    crossing = np.nonzero(magnitude <= 1)[0]
    if crossing.size == 0:
        raise MeasureError("loop gain never falls to one")
    index = crossing[0]
    phase = np.unwrap(np.angle(gain))
    # Interpolate phase at the crossing on a log frequency scale
    f0, f1 = np.log10(freq[index - 1]), np.log10(freq[index])
    m0, m1 = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = m0 / (m0 - m1)
    at_unity = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + np.degrees(at_unity)), float(10 ** (f0 + share * (f1 - f0)))


def feedback_pole(freq_hz, beta):
    """Frequency at which the feedback factor lags its low-frequency value by 45 degrees.

    Returns the top of the sweep, marked as a lower bound, when it never does.
    """
    freq, beta = _series(freq_hz, beta, complex)
    if not 0.05 < abs(beta[0]) < 1.0 or np.real(beta[0]) <= 0:
        raise MeasureError(f"feedback factor {beta[0]:.4g} at the lowest frequency is not "
                           "a divider ratio")
    lag = -np.degrees(np.unwrap(np.angle(beta / beta[0])))
    beyond = np.nonzero(lag >= 45.0)[0]
    if beyond.size == 0:
        return float(freq[-1]), True
    index = beyond[0]
    if index == 0:
        raise MeasureError("feedback factor lags 45 degrees at the lowest frequency")
    share = (45.0 - lag[index - 1]) / (lag[index] - lag[index - 1])
    f0, f1 = np.log10(freq[index - 1]), np.log10(freq[index])
    return float(10 ** (f0 + share * (f1 - f0))), False


def drive_limit(current_a, voltage_v, resistance_ohm):
    """Load current at which a follower's output resistance first exceeds a limit.

    The current is swept up from zero. Returns the last current before the
    incremental resistance dV/dI first rises past resistance_ohm, and the
    largest swept current, marked as a lower bound, when it never does.
    """
    current_a, voltage_v = _series(current_a, voltage_v)
    if current_a[0] != 0:
        raise MeasureError("the load sweep does not start at zero")
    slope = np.abs(np.diff(voltage_v) / np.diff(current_a))
    above = np.nonzero(slope > resistance_ohm)[0]
    if above.size == 0:
        return float(current_a[-1]), True
    return float(current_a[above[0]]), False


def rejection_db(frequency_hz, gain, at_hz):
    """Supply rejection at one swept frequency, from the gain of a 1 V supply ripple."""
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 1:
        raise MeasureError("supply sweep has no points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("supply sweep holds a value that is not finite")
    index = int(np.argmin(np.abs(frequency / at_hz - 1.0)))
    if abs(frequency[index] / at_hz - 1.0) > 1e-6:
        raise MeasureError(f"the supply sweep holds no point at {at_hz:g} Hz")
    if abs(gain[index]) == 0:
        raise MeasureError(f"no ripple at all reaches the output at {at_hz:g} Hz")
    return float(-20.0 * math.log10(abs(gain[index])))


def latest(figures):
    """Name and value of the greatest of several named times."""
    if not figures:
        raise MeasureError("no figures to compare")
    name = max(figures, key=figures.get)
    return name, figures[name]


def least(figures):
    """Name and value of the least of several named figures."""
    if not figures:
        raise MeasureError("no figures to compare")
    name = min(figures, key=figures.get)
    return name, figures[name]
