"""Pole placement and section sizing"""

import math

import numpy as np
import pytest

from phoq import poles
from phoq.suppression import imbalance, suppression_db


@pytest.fixture(scope="module")
def placed():
    print("placing ten poles", flush=True)
    return poles.place()


def worst(placed, low, high):
    q_poles, i_poles = poles.split_chains(placed)
    freq = np.geomspace(low, high, 4001)
    return float(poles.ideal_suppression(freq, q_poles, i_poles).min())


def test_suppression_known_answer():
    # One degree alone gives 20 log10(cot 0.5 deg) = 41.18 dB
    assert suppression_db(1.0, math.radians(1.0)) == pytest.approx(41.183, abs=0.001)

    # A 1% gain error with 5 mrad follows the formula with a = 1.01, p = 0.005
    a, p = 1.01, 0.005
    expected = 10 * math.log10((1 + 2 * a * math.cos(p) + a * a)
                               / (1 - 2 * a * math.cos(p) + a * a))
    assert suppression_db(a, p) == pytest.approx(expected, abs=1e-9)


def test_ideal_pair_meets_both_bands(placed):
    narrow = worst(placed, 200.0, 4500.0)
    wide = worst(placed, 150.0, 6000.0)
    print(f"ideal pair: {narrow:.2f} dB over 200 Hz to 4.5 kHz, {wide:.2f} dB over 150 Hz "
          "to 6 kHz")
    assert narrow >= 55.0
    assert wide >= 75.0


def test_placement_spans_expected_range(placed):
    assert placed.size == 10
    assert np.all(np.diff(placed) > 0)
    assert placed[0] == pytest.approx(38.5, rel=0.02)
    assert placed[-1] == pytest.approx(23400.0, rel=0.02)

    # The optimum is symmetric in log frequency about the band centre
    products = placed * placed[::-1]
    assert np.allclose(products, 150.0 * 6000.0, rtol=1e-6)


def test_placement_is_equiripple(placed):
    q_poles, i_poles = poles.split_chains(placed)
    freq = np.geomspace(150.0, 6000.0, 20001)
    error = poles.phase_difference(freq, q_poles, i_poles) - 0.5 * math.pi
    print(f"peak phase error {np.abs(error).max():.3e} rad")
    assert abs(error[0]) == pytest.approx(np.abs(error).max(), rel=1e-6)
    assert abs(error[-1]) == pytest.approx(np.abs(error).max(), rel=1e-6)


def test_i_leads_q(placed):
    q_poles, i_poles = poles.split_chains(placed)
    assert q_poles[0] == placed[0]
    freq = np.array([1000.0])
    ratio = poles.chain_response(freq, i_poles) / poles.chain_response(freq, q_poles)
    assert np.angle(ratio)[0] == pytest.approx(0.5 * math.pi, abs=1e-3)

    # Swapping the chains turns the lead into a lag and the suppression negative
    amplitude, deviation = imbalance(poles.chain_response(freq, q_poles),
                                     poles.chain_response(freq, i_poles))
    assert suppression_db(amplitude, deviation)[0] < -70.0


def test_one_pole_off_costs_suppression(placed):
    shifted = placed.copy()
    shifted[4] *= 1.001
    q_poles, i_poles = poles.split_chains(shifted)
    freq = np.geomspace(300.0, 3000.0, 201)
    value = float(poles.ideal_suppression(freq, q_poles, i_poles).min())
    print(f"one pole 0.1% high: {value:.2f} dB")
    assert 55.0 < value < 70.0


def test_minus_45_crossing_known_answer():
    freq = np.geomspace(950.0, 1050.0, 51)
    response = 1.0 / (1.0 + 1j * freq / 1000.0)
    assert poles.minus_45_crossing(freq, response) == pytest.approx(1000.0, rel=1e-5)


def test_minus_45_crossing_missing_fails():
    freq = np.geomspace(1100.0, 1200.0, 11)
    with pytest.raises(poles.PoleError):
        poles.minus_45_crossing(freq, 1.0 / (1.0 + 1j * freq / 1000.0))


def test_sizing_meets_rules(placed):
    designs = poles.designs_for(placed, 150)
    assert sum(design["cells"] for design in designs.values()) == 150
    for name, design in designs.items():
        ratio = poles.body_ratio(design)
        area = design["width"] * poles.section_length(design)
        share = poles.well_share(design)
        print(f"{name}: {design['cells']} cells, width {design['width']} um, "
              f"body {100 * ratio:.3f}%, area {area:.0f} um2, well {100 * share:.1f}%")
        assert poles.BODY_RATIO_DESIGN * 0.97 <= ratio <= poles.BODY_RATIO_DESIGN * 1.001
        assert area >= poles.POLE_AREA_LIMIT_UM2
        assert 0.3 * design["unit_um"] < design["last_um"] < 0.8 * design["unit_um"]
        assert abs(share - poles.WELL_SHARE) < 0.002


def test_cells_follow_the_root_of_the_band_share():
    # Least noise for a given sum of C puts C in proportion to the root of each share
    by_name = {"i1": 731.178, "i2": 3661.747, "q1": 731.178, "q2": 3661.747}
    cells = poles.allocate(by_name, 400)
    assert sum(cells.values()) == 400
    expected = math.sqrt(poles.band_share(731.178) / poles.band_share(3661.747))
    assert cells["i1"] / cells["i2"] == pytest.approx(expected, rel=0.02)
    assert cells["q1"] / cells["q2"] == pytest.approx(expected, rel=0.02)


def test_cells_go_to_the_noisier_chain():
    # A chain whose sections sit in the band takes more cells than one whose sit outside it
    cells = poles.allocate({"i1": 1230.891, "q1": 23389.485}, 60)
    assert cells["i1"] > cells["q1"]
    cells = poles.allocate({"q1": 1230.891, "i1": 23389.485}, 60)
    assert cells["q1"] > cells["i1"]


def test_too_few_cells_fail(placed):
    with pytest.raises(poles.PoleError):
        poles.designs_for(placed, 60)


def test_macro_mim_counts_every_instance(tmp_path):
    # The macro's count must hold twelve Miller capacitors and the pole cells
    area = poles.mim_by_cell()
    miller = 54.0 * 54.0
    assert area("opamp") == pytest.approx(miller)
    assert area("refbuf") == pytest.approx(miller)
    cells = sum(area(f"capacitor_{name}") for name in sum(poles.chain_names(), []))
    assert area("phoq") == pytest.approx(cells + 12 * miller + area("bias") + area("wake"))
    assert area("phoq") <= poles.MIM_LIMIT_UM2


def test_narrow_units_carry_less_body_per_ohm():
    narrow = poles.body_farad(0.5, 100.0) / poles.unit_ohm(0.5, 100.0)
    wide = poles.body_farad(2.0, 100.0) / poles.unit_ohm(2.0, 100.0)
    assert narrow < wide / 5


def test_switched_tone_through_one_section():
    from scipy import signal

    pole = 200.0
    tau = 1 / (2 * math.pi * pole)
    time = np.arange(0.0, 10e-3, 1e-6)
    ours = poles.tone_response([pole], 1000.0, time)
    _, reference, _ = signal.lsim(([-tau, 1.0], [tau, 1.0]), np.sin(2 * math.pi * 1000 * time),
                                  time)
    assert np.max(np.abs(ours - reference)) < 1e-4
    # far below the pole the lag section passes the sine with its sign
    slow = poles.tone_response([1e6], 10.0, np.array([0.025]))
    assert slow[0] == pytest.approx(1.0, abs=1e-3)


def test_switched_tone_through_a_chain_settles_to_its_response():
    chain = [50.0, 400.0, 3000.0]
    time = np.arange(0.0, 0.1, 1e-5)
    ours = poles.tone_response(chain, 1000.0, time)
    steady = poles.chain_response([1000.0], chain)[0]
    late = time > 0.09
    expected = np.imag(steady * np.exp(2j * math.pi * 1000 * time[late]))
    assert np.max(np.abs(ours[late] - expected)) < 1e-6
    assert ours[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("chain", [[], [100.0, 100.0], [-5.0]])
def test_switched_tone_bad_poles_fail(chain):
    with pytest.raises(poles.PoleError):
        poles.tone_response(chain, 1000.0, np.zeros(3))


def test_rc_scale_of_the_corners():
    assert poles.rc_scale("res_typ", "cap_typ", 27.0) == pytest.approx(1.0)
    assert poles.rc_scale("res_wcs", "cap_wcs", -40.0) == pytest.approx(1.587, abs=1e-3)
    assert poles.rc_scale("res_bcs", "cap_bcs", 85.0) == pytest.approx(0.585, abs=1e-3)
    with pytest.raises(poles.PoleError):
        poles.rc_scale("res_nokit", "cap_typ", 27.0)


def test_header_corners(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_bcs\n")
    assert poles.header_corners(header) == ("res_wcs", "cap_bcs")
    header.write_text(".lib /kit/cornerRES.lib res_wcs\n")
    with pytest.raises(poles.PoleError):
        poles.header_corners(header)


def test_switched_cosine_through_one_section():
    from scipy import signal

    pole = 200.0
    tau = 1 / (2 * math.pi * pole)
    time = np.arange(0.0, 10e-3, 1e-6)
    ours = poles.tone_response([pole], 1000.0, time, math.pi / 2)
    _, reference, _ = signal.lsim(([-tau, 1.0], [tau, 1.0]), np.cos(2 * math.pi * 1000 * time),
                                  time)
    assert np.max(np.abs(ours - reference)) < 1e-4


def test_extraction_replaces_its_section(tmp_path):
    sections = tmp_path / "sections.spice"
    sections.write_text(".subckt pole_i1 a b bn\nr1 a b 1\n.ends pole_i1\n"
                        ".subckt section_i1 in out\nr2 in out 1\n.ends section_i1\n")
    extracted = tmp_path / "section_i1.spice"
    extracted.write_text(".subckt section_i1 in out\nr9 in out 2\n.ends section_i1\n")
    text = poles.with_extraction(sections, extracted, "i1", tmp_path / "out.spice").read_text()
    assert "r9 in out 2" in text and "r2 in out 1" not in text and "pole_i1" in text


def test_extraction_of_a_missing_section_fails(tmp_path):
    sections = tmp_path / "sections.spice"
    sections.write_text(".subckt pole_i1 a b bn\nr1 a b 1\n.ends pole_i1\n")
    extracted = tmp_path / "section_i1.spice"
    extracted.write_text(".subckt section_i1 in out\n.ends section_i1\n")
    with pytest.raises(poles.PoleError):
        poles.with_extraction(sections, extracted, "i1", tmp_path / "out.spice")


def test_well_junction_known_answer():
    # A 100 x 50 um well: 5000 um2 at 70.13 aF and 300 um of edge at 471.3 aF
    design = {"unit_um": 100.0 - poles.WELL_MARGIN_X_UM,
              "well_units": 1, "units": 2, "last_um": 10.0}
    design["well_units"] = (50.0 - poles.WELL_MARGIN_Y_UM) / poles.POLE_PITCH_UM
    assert poles.well_size(design) == pytest.approx((100.0, 50.0))
    assert poles.well_farad(design) == pytest.approx(5000 * 70.13e-18 + 300 * 471.3e-18)
