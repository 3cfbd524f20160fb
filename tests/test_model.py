"""Section fit and op-amp figures of the model bench"""

import math

import numpy as np
import pytest

from phoq import model
from phoq.measure import MeasureError

CASES = model.ngspice.ROOT / "tests" / "cases"
A0 = 4671.3
GBW_HZ = 2.4874e6


def band():
    return 300.0 * 10 ** (np.arange(51) / 50)


def opamp(frequency, a0=A0, gbw=GBW_HZ):
    return a0 / (1 + 1j * frequency * a0 / gbw)


@pytest.mark.parametrize("pole, gain", [(38.479, 1.0011), (731.178, 1.0013),
                                        (2088.148, 0.9987), (23389.485, 1.0009)])
def test_known_section_comes_back(pole, gain):
    frequency = band()
    response = model.section_response(frequency, pole, gain, A0, GBW_HZ)
    found_pole, found_gain, rms = model.fit_section(frequency, response, A0, GBW_HZ)
    assert found_pole == pytest.approx(pole, rel=1e-4)
    assert found_gain == pytest.approx(gain, rel=1e-4)
    assert rms < 1e-9


def test_ideal_section_is_all_pass():
    # With a huge op-amp the form is (1 - s tau) / (1 + s tau): unit size, -90 deg at the pole
    response = model.section_response(np.array([731.178]), 731.178, 1.0, 1e12, 1e18)
    assert abs(response[0]) == pytest.approx(1.0, abs=1e-9)
    assert np.angle(response[0]) == pytest.approx(-math.pi / 2, abs=1e-9)


def test_opamp_of_half_the_bandwidth_is_seen():
    # A section on an op-amp of half the GBW, fitted with the full one, misses by far more than 0.01%
    frequency = band()
    response = model.section_response(frequency, 2088.148, 1.0, A0, GBW_HZ / 2)
    pole, gain, _ = model.fit_section(frequency, response, A0, GBW_HZ)
    assert abs(pole / 2088.148 - 1) > 1e-3 or abs(gain - 1) > 1e-3


def test_bare_all_pass_takes_the_lag_for_a_pole_shift():
    frequency = band()
    response = model.section_response(frequency, 7167.087, 1.0, A0, GBW_HZ)
    pole, _, _ = model.fit_section(frequency, response, 1e12, 1e18)
    assert abs(pole / 7167.087 - 1) > 1e-3


def test_leading_phase_fails():
    # The conjugate response leads, as a section with a swapped sign would
    frequency = band()
    response = np.conj(model.section_response(frequency, 731.178, 1.0, A0, GBW_HZ))
    with pytest.raises(model.FitError):
        model.fit_section(frequency, response, A0, GBW_HZ)


def test_section_without_band_edge_fails():
    frequency = band()[:-1]
    response = model.section_response(frequency, 731.178, 1.0, A0, GBW_HZ)
    with pytest.raises(ValueError):
        model.fit_section(frequency, response, A0, GBW_HZ)


def test_known_opamp():
    frequency = 0.1 * 10 ** (np.arange(226) / 50)
    a0, gbw = model.opamp_gain(frequency, opamp(frequency))
    assert a0 == pytest.approx(A0, rel=1e-6)
    assert gbw == pytest.approx(GBW_HZ, rel=1e-6)


def test_opamp_with_leading_phase_fails():
    frequency = 0.1 * 10 ** (np.arange(226) / 50)
    with pytest.raises(model.FitError):
        model.opamp_gain(frequency, np.conj(opamp(frequency)))


def test_opamp_sweep_starting_above_its_pole_fails():
    frequency = 300.0 * 10 ** (np.arange(51) / 50)
    with pytest.raises(model.FitError):
        model.opamp_gain(frequency, opamp(frequency))


@pytest.mark.parametrize("first, second", [(68.357, 67.113), (67.113, 68.357)])
def test_agreement_in_both_orders(first, second):
    assert model.agreement_db(first, second) == pytest.approx(1.244, abs=1e-9)


def test_agreement_of_no_number_fails():
    with pytest.raises(model.FitError):
        model.agreement_db(float("nan"), 67.0)


def test_missing_section_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_response(tmp_path / "model_q3.txt")


def test_garbled_section_file_fails():
    with pytest.raises(MeasureError):
        model.read_response(CASES / "model_section_garbled.txt")


REFERENCE_OHM = 17.937566
REFERENCE_UH = 711.53713


def reference(frequency, ohm=REFERENCE_OHM, henry=REFERENCE_UH * 1e-6):
    return model.reference_impedance(frequency, ohm, henry)


@pytest.mark.parametrize("ohm, henry", [(17.937566, 711.537e-6), (17.119083, 489.16914e-6),
                                        (0.5, 1e-7), (250.0, 2e-2)])
def test_known_reference_comes_back(ohm, henry):
    frequency = band()
    found_ohm, found_henry, rms = model.fit_reference(frequency, reference(frequency, ohm, henry))
    assert found_ohm == pytest.approx(ohm, rel=1e-9)
    assert found_henry == pytest.approx(henry, rel=1e-9)
    assert rms < 1e-12


def test_reference_of_twice_the_impedance_is_seen():
    frequency = band()
    ohm, henry, _ = model.fit_reference(frequency, 2 * reference(frequency))
    assert ohm == pytest.approx(2 * REFERENCE_OHM, rel=1e-9)
    assert henry == pytest.approx(2 * REFERENCE_UH * 1e-6, rel=1e-9)


@pytest.mark.parametrize("flip", [np.negative, np.conj, lambda z: -np.conj(z)])
def test_reference_of_the_wrong_sign_fails(flip):
    # A current into VREFI of the wrong sign reads a negative resistance
    frequency = band()
    with pytest.raises(model.FitError):
        model.fit_reference(frequency, flip(reference(frequency)))


def test_reference_of_no_current_fails():
    frequency = band()
    with pytest.raises(model.FitError):
        model.fit_reference(frequency, np.zeros(frequency.size, dtype=complex))


def test_reference_of_another_shape_fails():
    # A rise that stops inside the band is no series inductance
    frequency = band()
    impedance = REFERENCE_OHM * (1 + 1j * frequency / 500.0) / (1 + 1j * frequency / 3000.0)
    with pytest.raises(model.FitError, match="rms error"):
        model.fit_reference(frequency, impedance)


def test_reference_without_band_edge_fails():
    frequency = band()[1:]
    with pytest.raises(ValueError):
        model.fit_reference(frequency, reference(frequency))


def test_reference_of_a_run():
    ohm, henry, rms = model.fit_reference(
        *model.read_response(CASES / "model_reference_slow_cold.txt"))
    assert ohm == pytest.approx(REFERENCE_OHM, rel=1e-6)
    assert henry * 1e6 == pytest.approx(REFERENCE_UH, rel=1e-6)
    assert rms < model.REFERENCE_RESIDUAL_LIMIT


def test_missing_reference_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_response(tmp_path / "model_reference.txt")


def test_garbled_reference_file_fails():
    with pytest.raises(MeasureError):
        model.read_response(CASES / "model_reference_garbled.txt")


def test_reference_card_is_in_ohms_and_henries():
    cards = model.model_cards(A0, GBW_HZ, {name: (100.0, 1.0) for name in model.SECTIONS},
                              {name: {"cells": 10} for name in model.SECTIONS},
                              (REFERENCE_OHM, REFERENCE_UH * 1e-6))
    card = [line for line in cards.splitlines() if line.split()[1] == "ap_reference"]
    assert card == [".model ap_reference phoq_reference rout=17.937566 lout=0.00071153713"]
