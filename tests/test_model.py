"""Section fit and op-amp figures of the model bench"""

import math
import re

import numpy as np
import pytest

from phoq import model
from phoq.measure import MeasureError

CASES = model.ngspice.ROOT / "tests" / "cases"
A0 = 4671.3
GBW_HZ = 2.4874e6

# Body of section q1 over its capacitor, and its well share
Q1_LADDER = model.Ladder(0.02309, 0.01635, 0.5855)
Q1_DESIGN = {"pole_hz": 38.4788, "cells": 41, "width": 0.505, "units": 78, "unit_um": 292.06,
             "last_um": 166.665, "well_units": 46}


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


@pytest.mark.parametrize("pole, gain", [(38.479, 0.9997), (731.178, 0.9993),
                                        (2088.148, 1.0004), (23389.485, 1.0188)])
def test_known_section_with_ladder_comes_back(pole, gain):
    frequency = band()
    response = model.section_response(frequency, pole, gain, A0, GBW_HZ, Q1_LADDER)
    found_pole, found_gain, rms = model.fit_section(frequency, response, A0, GBW_HZ, Q1_LADDER)
    print(f"pole {pole} Hz: {found_pole:.6f} Hz, gain {found_gain:.7f}, rms {rms:.1e}")
    assert found_pole == pytest.approx(pole, rel=1e-4)
    assert found_gain == pytest.approx(gain, rel=1e-4)
    assert rms < 1e-9


def test_ladder_fitted_without_its_body_leaves_a_residual():
    frequency = band()
    response = model.section_response(frequency, 38.479, 1.0, A0, GBW_HZ, Q1_LADDER)
    _, _, rms = model.fit_section(frequency, response, A0, GBW_HZ)
    assert rms > 1e-4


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


def test_ladder_without_body_is_first_order():
    ratio = np.array([1e-3, 0.3, 1.0, 7.0, 300.0])
    response = model.ladder_response(100.0 * ratio, 100.0, model.NO_BODY)
    assert np.abs(response * (1 + 1j * ratio) - 1).max() < 1e-12


def chain_matrix(ratio, body):
    """v(cap) / v(in) of a ladder with its whole body to ground, by ABCD matrices."""
    segments = model.LADDER_SEGMENTS
    result = []
    for x in ratio:
        s = 1j * x
        total = np.eye(2, dtype=complex)
        for _ in range(segments):
            shunt = np.array([[1, 0], [0.5 * s * body / segments, 1]])
            series = np.array([[1, 1 / segments], [0, 1]])
            total = total @ shunt @ series @ shunt
        total = total @ np.array([[1, 0], [s, 1]])
        result.append(1 / total[0, 0])
    return np.array(result)


def test_substrate_ladder_matches_its_chain_matrix():
    ratio = np.array([0.01, 0.3, 1.0, 7.0, 80.0])
    response = model.ladder_response(ratio, 1.0, model.Ladder(0.0, 0.04, 0.0))
    assert np.abs(response / chain_matrix(ratio, 0.04) - 1).max() < 1e-12


def node_analysis(ratio, ladder):
    """v(cap) / v(in) from element stamps with the input as a source branch."""
    resistance, body, on_input = ladder.segments()
    count = len(resistance)
    # Nodes: 0 ground, 1 input, 2 to count + 1 along the ladder, then the source's current
    size = count + 3
    result = []
    for x in ratio:
        s = 1j * x
        matrix = np.zeros((size, size), dtype=complex)

        def stamp(a, b, admittance):
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                matrix[i, j] += sign * admittance

        for k in range(count):
            left, right = k + 1, k + 2
            stamp(left, right, 1 / resistance[k])
            returned = 1 if on_input[k] else 0
            stamp(left, returned, 0.5 * s * body[k])
            stamp(right, returned, 0.5 * s * body[k])
        stamp(count + 1, 0, s)
        matrix[1, size - 1] = matrix[size - 1, 1] = 1
        matrix[0, 0] = 1
        matrix[0, 1:] = matrix[1:, 0] = 0
        drive = np.zeros(size, dtype=complex)
        drive[size - 1] = 1
        result.append(np.linalg.solve(matrix, drive)[count + 1])
    return np.array(result)


@pytest.mark.parametrize("ladder", [Q1_LADDER, model.Ladder(0.3, 0.0, 1.0),
                                    model.Ladder(0.02, 0.05, 0.25)])
def test_ladder_matches_an_element_stamp(ladder):
    ratio = np.array([0.01, 0.3, 1.0, 7.0, 80.0])
    response = model.ladder_response(ratio, 1.0, ladder)
    assert np.abs(response / node_analysis(ratio, ladder) - 1).max() < 1e-12


@pytest.mark.parametrize("ladder", [model.Ladder(0.0, 1e-3, 0.0), Q1_LADDER,
                                    model.Ladder(0.05, 0.0, 1.0), model.Ladder(0.01, 0.03, 0.4)])
def test_ladder_delay_is_its_elmore_sum(ladder):
    # A body over the substrate delays the capacitor node by R C_body times the
    # mean position of that body along R, (1 + share) / 2. A body on the input
    # adds nothing to first order, so no pole shift comes from the well.
    ratio = 1e-7
    delay = -model.ladder_response(ratio, 1.0, ladder)[0].imag / ratio
    expected = 1 + ladder.substrate * (1 + ladder.share) / 2
    print(f"{ladder}: delay {delay:.12f} of R C, expected {expected:.12f}")
    assert delay == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("well, substrate, share", [(-0.01, 0.0, 0.5), (0.0, 0.01, 1.2),
                                                    (0.01, 0.0, 0.0), (0.0, 0.01, 1.0)])
def test_impossible_ladder_fails(well, substrate, share):
    with pytest.raises(model.FitError):
        model.Ladder(well, substrate, share)


def test_ladder_of_a_design():
    cell = 900 * 1.5e-15 + 120 * 40e-18
    unit = (90 * 0.505 + 50) * 292.06 * 1e-18
    last = (90 * 0.505 + 50) * 166.665 * 1e-18
    for scale in (1.0, 1.1):
        ladder = model.ladder_of(Q1_DESIGN, scale)
        assert ladder.well == pytest.approx(46 * unit / (41 * cell * scale), rel=1e-12)
        assert ladder.substrate == pytest.approx((32 * unit + last) / (41 * cell * scale),
                                                 rel=1e-12)
        assert ladder.share == pytest.approx(46 * 292.06 / (78 * 292.06 + 166.665), rel=1e-12)
    assert ladder.wells == 7
    assert model.ladder_of({"cells": 10}) == model.NO_BODY


def test_verilog_a_has_the_ladder_segments():
    text = (model.ngspice.ROOT / "model" / "section.va").read_text()
    assert re.search(r"^`define SEGMENTS (\d+)$", text, re.M)[1] == str(model.LADDER_SEGMENTS)
    calls = re.findall(r"^\s*`SEGMENT\((\w+), (\w+), (\d+)\)", text, re.M)
    assert [int(k) for _, _, k in calls] == list(range(2, model.LADDER_SEGMENTS + 1))
    assert calls[-1][1] == "cap"


def test_gain_pair_is_read_from_the_netlist():
    assert model.gain_pair_ohm() == pytest.approx(1360 * 500 / (4.4 - 0.08) / 5, rel=1e-12)


@pytest.mark.parametrize("text", [".subckt section_gain in out inn vss\n.ends section_gain\n",
                                  "* no gain pair\n"])
def test_gain_pair_without_units_fails(tmp_path, text):
    path = tmp_path / "section.spice"
    path.write_text(text)
    with pytest.raises(model.FitError):
        model.gain_pair_ohm(path)


@pytest.mark.parametrize("corner, scale", [("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)])
def test_mim_scale_of_a_header(tmp_path, corner, scale):
    header = tmp_path / "header.spice"
    header.write_text(f".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib {corner}\n")
    assert model.mim_scale({"header": header}) == scale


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


def test_section_card_carries_its_ladder():
    designs = {name: {"cells": 10} for name in model.SECTIONS}
    designs["q1"] = Q1_DESIGN
    cards = model.model_cards(A0, GBW_HZ, {name: (100.0, 1.0) for name in model.SECTIONS},
                              designs, (REFERENCE_OHM, REFERENCE_UH * 1e-6), 1.1)
    card = [line for line in cards.splitlines() if line.split()[1] == "ap_q1"][0]
    values = dict(field.split("=") for field in card.split()[3:])
    ladder = model.ladder_of(Q1_DESIGN, 1.1)
    capacitance = float(values["cpole"])
    assert capacitance == pytest.approx(41 * model.poles.cell_farad() * 1.1, rel=1e-9)
    assert float(values["cwell"]) / capacitance == pytest.approx(ladder.well, rel=1e-9)
    assert float(values["csub"]) / capacitance == pytest.approx(ladder.substrate, rel=1e-9)
    assert float(values["share"]) == pytest.approx(ladder.share, rel=1e-9)
    assert values["wells"] == "7"
    assert float(values["r1"]) == pytest.approx(model.gain_pair_ohm(), rel=1e-5)
