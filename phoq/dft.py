"""Single-bin DFT of transient waveforms"""

import math
from pathlib import Path

import numpy as np

MAX_STEP_S = 1e-6


class WaveformError(ValueError):
    pass


def distinct_points(time_s, value):
    """Waveform without exactly repeated time points.

    ngspice writes a time twice when its step falls below the printed
    resolution of the time column. A time that goes back is kept, so that
    the caller's check still fails on it.
    """
    distinct = np.concatenate(([True], np.diff(time_s) != 0))
    return time_s[distinct], value[distinct]


def tone_phasor(time_s, value, freq_hz, start_s, periods, max_step_s=MAX_STEP_S):
    """Complex amplitude of one tone over whole periods from start_s.

    The window is integrated by the trapezoid rule on the simulator's own
    time points, which must be no further apart than max_step_s.
    """
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.shape != value.shape or time_s.ndim != 1:
        raise WaveformError("time and value differ in shape")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a value that is not finite")
    if periods < 1 or int(periods) != periods:
        raise WaveformError("the window must hold a whole number of periods")
    stop_s = start_s + periods / freq_hz
    if time_s[0] > start_s or time_s[-1] < stop_s * (1 - 1e-9):
        raise WaveformError(f"waveform from {time_s[0]:g} to {time_s[-1]:g} s does not cover "
                            f"{start_s:g} to {stop_s:g} s")

    time_s, value = distinct_points(time_s, value)

    # Cut the window and put its ends on exact times
    inside = (time_s > start_s) & (time_s < stop_s)
    window_t = np.concatenate(([start_s], time_s[inside], [stop_s]))
    window_v = np.concatenate(([np.interp(start_s, time_s, value)], value[inside],
                               [np.interp(stop_s, time_s, value)]))
    steps = np.diff(window_t)
    if np.any(steps <= 0):
        raise WaveformError("time points are not rising")
    if steps.max() > max_step_s * (1 + 1e-6):
        raise WaveformError(f"largest time step {steps.max():.3g} s exceeds {max_step_s:g} s")

    # Integrate against the complex exponential
    kernel = window_v * np.exp(-2j * math.pi * freq_hz * window_t)
    integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * steps)
    return 2.0 * integral / (stop_s - start_s)


def sliding_suppression(time_s, i_wave, q_wave, freq_hz, periods, start_s, hop_s,
                        max_step_s=MAX_STEP_S):
    """Suppression of I against Q in windows of whole periods, slid from start_s.

    Returns the end time of each window and its suppression in dB.
    """
    from phoq import suppression

    time_s = np.asarray(time_s, dtype=float)
    width = periods / freq_hz
    if hop_s <= 0:
        raise WaveformError("the window must move forward")
    if time_s.size < 2 or time_s[-1] < start_s + width:
        raise WaveformError(f"the waveform ends before its first window from {start_s:g} s")
    count = int(math.floor((time_s[-1] * (1 + 1e-9) - start_s - width) / hop_s)) + 1
    ends, values = [], []
    for number in range(count):
        begin = start_s + number * hop_s
        i_phasor = tone_phasor(time_s, i_wave, freq_hz, begin, periods, max_step_s)
        q_phasor = tone_phasor(time_s, q_wave, freq_hz, begin, periods, max_step_s)
        ratio, deviation = suppression.imbalance(i_phasor, q_phasor)
        ends.append(begin + width)
        values.append(float(suppression.suppression_db(ratio, deviation)))
    return np.array(ends), np.array(values)


def time_to_hold(ends_s, values, limit, origin_s=0.0):
    """Time from origin_s to the end of the first window from which every later one meets limit.

    Returns the time and whether it is only a lower bound, which it is when
    the last window still misses: the time to the end of the run is given then.
    """
    ends_s = np.asarray(ends_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends_s.ndim != 1 or ends_s.shape != values.shape or ends_s.size == 0:
        raise WaveformError("no windows to judge")
    if not (np.all(np.isfinite(ends_s)) and np.all(np.isfinite(values))):
        raise WaveformError("a window holds a value that is not finite")
    if np.any(np.diff(ends_s) <= 0):
        raise WaveformError("window ends are not rising")
    missing = np.nonzero(values < limit)[0]
    if missing.size == 0:
        return float(ends_s[0] - origin_s), False
    if missing[-1] == ends_s.size - 1:
        return float(ends_s[-1] - origin_s), True
    return float(ends_s[missing[-1] + 1] - origin_s), False


def read_transient(path):
    """Read an ngspice wrdata file of time, v(i) and v(q)."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"transient result {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "time":
            continue
        if len(fields) != 3:
            raise WaveformError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise WaveformError(f"transient result {path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1], data[:, 2]
