"""Wake and loop measurements"""

import numpy as np
import pytest

from phoq import measure


def ramp_time():
    return np.linspace(0, 1e-3, 2001)


def test_last_exit_of_a_decay():
    time = ramp_time()
    value = 1.65 + 0.02 * np.exp(-time / 100e-6)
    # 20 mV decays into 5 mV after 100 us * ln 4
    exit_time = measure.last_exit(time, value, 1.65, 5e-3, 0.0)
    assert exit_time == pytest.approx(100e-6 * np.log(4), abs=1e-6)


def test_last_exit_never_left():
    time = ramp_time()
    value = 1.65 + 1e-3 * np.sin(time * 1e4)
    assert measure.last_exit(time, value, 1.65, 5e-3, 50e-6) == 50e-6


def test_still_drifting_output_fails():
    # Centred on the true settled value, a slow drift is outside at the end
    time = ramp_time()
    value = 1.65 + 0.02 * np.exp(-time / 6.7e-3)
    with pytest.raises(measure.MeasureError):
        measure.last_exit(time, value, 1.65, 5e-3, 0.0)


@pytest.mark.parametrize("first, second", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_latest_of_two_outputs(first, second):
    time = ramp_time()
    waves = [1.65 + 0.01 * (time < edge) for edge in (first, second)]
    exits = [measure.last_exit(time, wave, 1.65, 5e-3, 0.0) for wave in waves]
    assert max(exits) == pytest.approx(300e-6, abs=1e-6)


def test_largest_excursion_after_a_time():
    time = ramp_time()
    value = 1.65 + 0.02 * np.exp(-time / 100e-6)
    # 20 mV decays to 20 mV * exp(-2) = 2.71 mV by 200 us
    excursion = measure.largest_excursion(time, value, 1.65, 199.9e-6)
    assert excursion == pytest.approx(0.02 * np.exp(-2), rel=1e-9)


@pytest.mark.parametrize("first, second", [(3e-3, -4e-3), (-4e-3, 3e-3)])
def test_largest_excursion_takes_either_side(first, second):
    time = ramp_time()
    value = 1.65 + first * (abs(time - 300e-6) < 1e-6) + second * (abs(time - 700e-6) < 1e-6)
    assert measure.largest_excursion(time, value, 1.65, 100e-6) == pytest.approx(4e-3)


def test_largest_excursion_of_a_missing_or_garbled_wave_fails():
    time = ramp_time()
    value = np.full_like(time, 1.65)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, value, 1.65, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, value[:-1], 1.65, 0.0)
    value[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, value, 1.65, 0.0)


def test_first_fall():
    time = ramp_time()
    settle = 3.3 * ((time > 50e-6) & (time < 170e-6))
    assert measure.first_fall(time, settle, 1.65, 50e-6) == pytest.approx(170e-6, abs=1e-6)


def test_settle_that_never_falls_fails():
    time = ramp_time()
    with pytest.raises(measure.MeasureError):
        measure.first_fall(time, 3.3 * (time > 50e-6), 1.65, 50e-6)


def two_pole(freq, a0, p1, p2):
    s = 1j * freq
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_two_poles():
    # A0 = 1000, poles at 1 kHz and 1 MHz: crossing near 786 kHz, PM = 51.8 degrees
    freq = np.logspace(1, 8, 1401)
    margin, crossing = measure.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    w = crossing
    expected = 180 - np.degrees(np.arctan(w / 1e3) + np.arctan(w / 1e6))
    assert crossing == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_sign_is_checked():
    freq = np.logspace(1, 8, 701)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))


def test_loop_gain_from_injections():
    # Amplifier a with output impedance z_out driving a network of input impedance z_in
    freq = np.logspace(1, 8, 701)
    a = two_pole(freq, 1000, 1e3, 1e6)
    z_out, z_in = 2e3 + 0 * freq, 50e3 / (1 + 1j * freq / 5e5)
    # Run 1: series source of one volt, left = amplifier side, right = network side
    v_right = 1 / (1 + a + z_out / z_in)
    v_left = v_right - 1
    # Run 2: one ampere into the joined node
    v_joined = z_out / (1 + a + z_out / z_in)
    gain = measure.loop_gain(v_left, v_right, v_joined, v_joined / z_in)
    assert np.allclose(gain, a * z_in / (z_in + z_out))


def test_garbled_loop_gain_fails():
    freq = np.logspace(1, 8, 11)
    gain = two_pole(freq, 1000, 1e3, 1e6)
    gain[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain)


def wake_case(settle_fall=150e-6, output_tau=(40e-6, 40e-6), sense_tau=10e-6, stop=1.1e-3):
    time = np.linspace(0, stop, int(stop / 0.5e-6) + 1)
    release = 50e-6
    after = np.clip(time - release, 0, None)
    settle = 3.3 * ((time < release + settle_fall))
    sense = 5e-6 * (1 - np.exp(-after / sense_tau)) * (time >= release)
    outputs = {name: 1.65 + 0.05 * np.exp(-after / tau) for name, tau in zip("iq", output_tau)}
    return time, release, settle, sense, outputs


def test_wake_time_known_answer():
    time, release, settle, sense, outputs = wake_case(output_tau=(40e-6, 40e-6))
    total, bound, parts = measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                                            {"i": 1.65, "q": 1.65}, 3.3)
    # 50 mV decays into 5 mV after 40 us * ln 10 = 92.1 us; SETTLE falls at 150 us
    assert not bound
    assert parts["i"] == pytest.approx(40e-6 * np.log(10), abs=1e-6)
    assert parts["bias"] == pytest.approx(10e-6 * np.log(20), abs=1e-6)
    assert total == pytest.approx(150e-6, abs=1e-6)


@pytest.mark.parametrize("taus, latest", [((40e-6, 120e-6), "q"), ((120e-6, 40e-6), "i")])
def test_wake_time_takes_latest_output(taus, latest):
    time, release, settle, sense, outputs = wake_case(settle_fall=60e-6, output_tau=taus)
    total, _, parts = measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                                        {"i": 1.65, "q": 1.65}, 3.3)
    assert total == parts[latest] == pytest.approx(120e-6 * np.log(10), abs=1e-6)


def test_wake_time_lower_bound_when_settle_never_falls():
    time, release, settle, sense, outputs = wake_case(settle_fall=5e-3)
    total, bound, _ = measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                                        {"i": 1.65, "q": 1.65}, 3.3)
    assert bound
    assert total == pytest.approx(time[-1] - release)


def test_wake_time_drifting_output_is_a_lower_bound():
    # Centred on the operating point 20 mV away, a slow output is still outside at the end
    time, release, settle, sense, outputs = wake_case()
    total, bound, _ = measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                                        {"i": 1.65, "q": 1.63}, 3.3)
    assert bound and total > 500e-6


def test_wake_time_short_run_and_missing_probe_fail():
    time, release, settle, sense, outputs = wake_case(stop=400e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                          {"i": 1.65, "q": 1.65}, 3.3)
    time, release, settle, sense, outputs = wake_case()
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, release, settle, sense, 5e-6, outputs,
                          {"i": 1.65, "q": 1.65, "i1": 1.65}, 3.3)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, release, settle, sense, float("nan"), outputs,
                          {"i": 1.65, "q": 1.65}, 3.3)


def knee_sweep(knee_a):
    # 50 ohm follower output up to the knee, then 100 kOhm once the source runs out
    current = np.linspace(0, 80e-6, 161)
    voltage = 1.85 - 50 * current - 1e5 * np.clip(current - knee_a, 0, None)
    return current, voltage


@pytest.mark.parametrize("knee", [20e-6, 40e-6])
def test_drive_limit_at_the_knee(knee):
    limit, bound = measure.drive_limit(*knee_sweep(knee), 1000.0)
    assert limit == pytest.approx(knee, abs=0.6e-6)
    assert not bound


def test_drive_limit_reads_a_rising_output_too():
    # A sinking follower's output rises with the load; the slope is taken as a size
    current, voltage = knee_sweep(30e-6)
    limit, _ = measure.drive_limit(current, 3.3 - voltage, 1000.0)
    assert limit == pytest.approx(30e-6, abs=0.6e-6)


def test_drive_limit_beyond_the_sweep_is_a_bound():
    current = np.linspace(0, 80e-6, 161)
    limit, bound = measure.drive_limit(current, 1.85 - 50 * current, 1000.0)
    assert limit == pytest.approx(80e-6)
    assert bound


@pytest.mark.parametrize("current, voltage", [
    ([1e-6, 2e-6, 3e-6], [1.85, 1.85, 1.85]),
    ([0.0, 1e-6, 1e-6], [1.85, 1.85, 1.85]),
    ([0.0, 1e-6, 2e-6], [1.85, np.nan, 1.85]),
    ([0.0], [1.85]),
])
def test_drive_limit_refuses_a_garbled_sweep(current, voltage):
    with pytest.raises(measure.MeasureError):
        measure.drive_limit(current, voltage, 1000.0)


def one_pole_beta(pole_hz, sign=1.0):
    freq = np.logspace(2, 8, 241)
    return freq, sign * 0.5 / (1 + 1j * freq / pole_hz)


@pytest.mark.parametrize("pole", [3e6, 6e6])
def test_feedback_pole_of_one_pole(pole):
    found, bound = measure.feedback_pole(*one_pole_beta(pole))
    assert found == pytest.approx(pole, rel=0.01)
    assert not bound


def test_feedback_pole_above_the_sweep_is_a_bound():
    found, bound = measure.feedback_pole(*one_pole_beta(1e9))
    assert found == pytest.approx(1e8)
    assert bound


@pytest.mark.parametrize("scale", [-1.0, 4.0])
def test_feedback_factor_that_is_no_divider_fails(scale):
    # A swapped sign or a gain in place of a divider ratio is refused
    freq, beta = one_pole_beta(5e6)
    with pytest.raises(measure.MeasureError):
        measure.feedback_pole(freq, scale * beta)


def test_feedback_factor_with_a_gap_fails():
    freq, beta = one_pole_beta(5e6)
    beta[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.feedback_pole(freq, beta)


@pytest.mark.parametrize("figures", [{"i": 70.0, "q": 72.0}, {"q": 72.0, "i": 70.0}])
def test_least_in_both_orders(figures):
    assert measure.least(figures) == ("i", 70.0)


@pytest.mark.parametrize("figures", [{"short": 1e-4, "long": 3e-4},
                                     {"long": 3e-4, "short": 1e-4}])
def test_latest_in_both_orders(figures):
    assert measure.latest(figures) == ("long", 3e-4)


def test_latest_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.latest({})


def test_least_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.least({})


def test_rejection_known_answer():
    frequency = np.array([100.0, 1000.0])
    gain = np.array([1e-3, -2e-3j])
    assert measure.rejection_db(frequency, gain, 100.0) == pytest.approx(60.0)
    assert measure.rejection_db(frequency, gain, 1000.0) == pytest.approx(53.98, abs=0.01)


@pytest.mark.parametrize("frequency, gain", [
    ([100.0, 1000.0], [1e-3, float("nan")]),
    ([100.0, 900.0], [1e-3, 1e-3]),
    ([], []),
])
def test_rejection_bad_sweep_fails(frequency, gain):
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(np.array(frequency), np.array(gain, dtype=complex), 1000.0)
