"""Long runs on the model"""

import math
import re
import shutil

import numpy as np
import pytest

from phoq import long, model, ngspice, suppression

CASES = ngspice.ROOT / "tests" / "cases"
COMMAND = CASES / "long_sections_command.txt"
NOMINAL_POLE_Q1 = 38.488684
REFERENCE_OHM = 17.119083
REFERENCE_UH = 489.16914


def band():
    return 300.0 * 10 ** (np.arange(51) / 50)


def run_folder(tmp_path, name, header, command=COMMAND, scale=1.0):
    """A run folder of the sections bench, every pole scaled by scale."""
    folder = tmp_path / "spec" / "sections" / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / header, folder / "header.spice")
    text = command.read_text()
    text = re.sub(r"(?m)^(pole_\w+_hz) = (\S+)$",
                  lambda match: f"{match.group(1)} = {float(match.group(2)) * scale:.9g}",
                  text)
    (folder / "command.log").write_text(text)
    (folder / "command.log.cmd").write_text("python3 -m phoq.model sections\n")
    return folder


def sample_folder(tmp_path, number, scale=1.0):
    folder = run_folder(tmp_path, f"typical_sample_{number}",
                        "long_sections_header_mismatch.spice", scale=scale)
    header = (folder / "header.spice").read_text().replace("seed=1 ", f"seed={number} ")
    (folder / "header.spice").write_text(header)
    return folder


def test_nominal_figures(tmp_path):
    print("reading the nominal case")
    folder = run_folder(tmp_path, "typical", "long_sections_header.spice")
    found = long.section_figures(folder, mismatch=False)
    assert found["code"] == 6
    assert found["seed"] == 1
    assert found["a0"] == pytest.approx(10 ** (77.095 / 20), rel=1e-9)
    assert found["gbw"] == pytest.approx(2.11707e6, rel=1e-9)
    assert found["reference"] == pytest.approx((REFERENCE_OHM, REFERENCE_UH * 1e-6), rel=1e-9)
    assert found["fits"]["q1"] == pytest.approx((NOMINAL_POLE_Q1, 1.0010644))
    assert set(found["fits"]) == set(model.SECTIONS)


def test_nominal_is_no_sample(tmp_path):
    folder = run_folder(tmp_path, "typical", "long_sections_header.spice")
    with pytest.raises(long.LongRunError):
        long.section_figures(folder, mismatch=True)
    sample = sample_folder(tmp_path, 1)
    with pytest.raises(long.LongRunError):
        long.section_figures(sample, mismatch=False)


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "typical", "long_sections_header.spice",
                        CASES / "long_sections_command_garbled.txt")
    with pytest.raises(long.LongRunError, match="pole_q3_hz"):
        long.section_figures(folder, mismatch=False)


def test_figure_that_is_not_finite_fails(tmp_path):
    folder = run_folder(tmp_path, "typical", "long_sections_header.spice")
    text = (folder / "command.log").read_text().replace("gain_i2 = 1.0010669", "gain_i2 = nan")
    (folder / "command.log").write_text(text)
    with pytest.raises(long.LongRunError):
        long.section_figures(folder, mismatch=False)


def test_missing_header_fails(tmp_path):
    folder = run_folder(tmp_path, "typical", "long_sections_header.spice")
    (folder / "header.spice").unlink()
    with pytest.raises(long.LongRunError):
        long.section_figures(folder, mismatch=False)


def test_samples_in_order(tmp_path):
    run_folder(tmp_path, "typical", "long_sections_header.spice")
    for number in (10, 2, 1):
        sample_folder(tmp_path, number, scale=1 + number * 1e-3)
    nominal, samples = long.read_sections(tmp_path, least_samples=3)
    print("seeds", [sample["seed"] for sample in samples])
    assert [sample["seed"] for sample in samples] == [1, 2, 10]
    assert samples[2]["fits"]["q1"][0] == pytest.approx(NOMINAL_POLE_Q1 * 1.01, rel=1e-8)
    assert nominal["fits"]["q1"][0] == pytest.approx(NOMINAL_POLE_Q1)


def test_too_few_samples_fail(tmp_path):
    run_folder(tmp_path, "typical", "long_sections_header.spice")
    sample_folder(tmp_path, 1)
    with pytest.raises(long.LongRunError):
        long.read_sections(tmp_path, least_samples=2)
    with pytest.raises(long.LongRunError):
        long.read_sections(tmp_path / "nothing", least_samples=1)


def test_shared_seed_fails(tmp_path):
    run_folder(tmp_path, "typical", "long_sections_header.spice")
    sample_folder(tmp_path, 1)
    folder = sample_folder(tmp_path, 2)
    header = (folder / "header.spice").read_text().replace("seed=2 ", "seed=1 ")
    (folder / "header.spice").write_text(header)
    with pytest.raises(long.LongRunError):
        long.read_sections(tmp_path, least_samples=2)


def fits(scale_pole, shift_gain):
    return {"fits": {name: (100.0 * scale_pole, 1.0 + shift_gain) for name in model.SECTIONS}}


def test_known_spreads():
    samples = [fits(0.99, -2e-4), fits(1.01, 2e-4), fits(1.0, 0.0)]
    found = long.spreads(samples)
    for name in model.SECTIONS:
        assert found[name][0] == pytest.approx(0.01, rel=1e-9)
        assert found[name][1] == pytest.approx(2e-4, rel=1e-9)
        assert found[name][2] == pytest.approx(100.0)
    with pytest.raises(long.LongRunError):
        long.spreads(samples[:1])


def test_correlation_is_seen():
    rng = np.random.default_rng(2)
    alone = [{"fits": {name: (100.0 * (1 + 1e-3 * rng.standard_normal()),
                              1.0 + 1e-3 * rng.standard_normal()) for name in model.SECTIONS}}
             for _ in range(60)]
    found, expected = long.correlation(alone)
    print(f"independent: {found:.3f} against {expected:.3f}")
    assert expected == pytest.approx(math.sqrt(2 / (math.pi * 59)))
    assert found == pytest.approx(expected, rel=0.2)
    common = [{"fits": {name: (100.0 * (1 + 1e-3 * z), 1.0 + 1e-3 * z)
                        for name in model.SECTIONS}}
              for z in rng.standard_normal(60)]
    assert long.correlation(common)[0] == pytest.approx(1.0)
    with pytest.raises(long.LongRunError):
        long.correlation([fits(1.0, 0.0)] * 5)


def test_draw_has_the_spread():
    nominal = {name: (1000.0, 1.001) for name in model.SECTIONS}
    spread = {name: (2e-3 if name == "q3" else 1e-3, 5e-4, 0, 0) for name in model.SECTIONS}
    drawn = long.draw(nominal, spread, 20000, seed=4)
    poles = np.array([fit["q3"][0] for fit in drawn])
    gains = np.array([fit["i1"][1] for fit in drawn])
    assert np.std(poles / 1000.0 - 1) == pytest.approx(2e-3, rel=0.03)
    assert np.std(np.array([fit["i1"][0] for fit in drawn]) / 1000.0 - 1) == \
        pytest.approx(1e-3, rel=0.03)
    assert np.std(gains) == pytest.approx(5e-4, rel=0.03)
    assert np.mean(gains) == pytest.approx(1.001, abs=2e-5)
    assert long.draw(nominal, spread, 3, seed=4) == drawn[:3]
    assert long.draw(nominal, spread, 3, seed=5) != drawn[:3]


def test_copies_are_renamed():
    lines = long.copy_cascade(7)
    names = {field for line in lines for field in line.split()
             if field.startswith(("ap_", "phoq_model"))}
    assert {"phoq_model_loaded_7", "ap_q5_7", "ap_reference_7"} <= names
    assert all(name.endswith("_7") for name in names)
    cards = model.model_cards(7000.0, 2e6, {name: (100.0, 1.0) for name in model.SECTIONS},
                              {name: {"cells": 10} for name in model.SECTIONS}, (17.0, 5e-4))
    renamed = long.copy_cards(cards, 7)
    assert len(renamed) == 12 and all(line.split()[1].endswith("_7") for line in renamed)
    with pytest.raises(long.LongRunError):
        long.copy_cards("* not a card\n", 0)


def write_copies(path, frequency, i_out, q_out, order=None):
    """An AC result laid out as ngspice writes every saved vector."""
    names = [f"i{n}" for n in range(len(i_out))] + [f"q{n}" for n in range(len(q_out))]
    columns = dict(zip(names, list(i_out) + list(q_out)))
    order = order or names
    header = ["frequency", "frequency", "frequency"] + [name for name in order for _ in "ri"]
    rows = []
    for k, value in enumerate(frequency):
        row = [value, value, 0.0]
        for name in order:
            row += [columns[name][k].real, columns[name][k].imag]
        rows.append(" ".join(f"{field:.12e}" for field in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def imbalanced(frequency, phase_error):
    q_out = np.exp(-1j * frequency / 1000.0)
    return q_out * 1j * np.exp(1j * phase_error), q_out


@pytest.mark.parametrize("errors", [(0.02, 0.005), (0.005, 0.02)])
def test_each_copy_keeps_its_own_worst(tmp_path, errors):
    frequency = band()
    pairs = [imbalanced(frequency, error) for error in errors]
    path = tmp_path / "model_yield.txt"
    write_copies(path, frequency, [pair[0] for pair in pairs], [pair[1] for pair in pairs],
                 order=["q1", "i0", "q0", "i1"])
    found, i_out, q_out = long.read_copies(path, 2)
    worst = [suppression.worst_in_band(found, i_copy, q_copy)[0]
             for i_copy, q_copy in zip(i_out, q_out)]
    print("worst of each copy", worst)
    assert worst == pytest.approx([float(suppression.suppression_db(1.0, error))
                                   for error in errors], abs=1e-6)


def test_ngspice_batch_is_read():
    frequency, i_out, q_out = long.read_copies(CASES / "long_batch_two.txt", 2)
    assert frequency[0] == 300.0 and frequency[-1] == pytest.approx(3000.0)
    worst = [suppression.worst_in_band(frequency, i_copy, q_copy)[0]
             for i_copy, q_copy in zip(i_out, q_out)]
    assert 45 < min(worst) and max(worst) < 80
    assert worst[0] != pytest.approx(worst[1], abs=1.0)


def test_missing_copy_fails(tmp_path):
    with pytest.raises(suppression.ACResultError):
        long.read_copies(CASES / "long_batch_two.txt", 3)
    with pytest.raises(suppression.ACResultError):
        long.read_copies(tmp_path / "none.txt", 1)


def test_garbled_batch_fails(tmp_path):
    lines = (CASES / "long_batch_two.txt").read_text().splitlines()
    path = tmp_path / "model_yield.txt"
    path.write_text("\n".join(lines[:5] + [lines[5].replace("e-01", "e-0x", 1)]) + "\n")
    with pytest.raises(suppression.ACResultError):
        long.read_copies(path, 2)
    path.write_text("\n".join([lines[0]] + [line + " 1.0" for line in lines[1:]]) + "\n")
    with pytest.raises(suppression.ACResultError):
        long.read_copies(path, 2)
    path.write_text("\n".join(lines[:1]) + "\n")
    with pytest.raises(suppression.ACResultError):
        long.read_copies(path, 2)


@pytest.mark.parametrize("values", [[50.0, 44.0, 60.0, 45.0], [60.0, 45.0, 50.0, 44.0]])
def test_distribution_either_order(values):
    found = long.distribution(values)
    assert found["worst"] == 44.0 and values[found["worst_index"]] == 44.0
    assert found["best"] == 60.0
    assert found["passed"] == 3 and found["share"] == 0.75


def test_known_quantiles():
    found = long.distribution(np.arange(1001.0) / 10 + 40)
    assert found["quantiles"][0.001] == pytest.approx(40.1)
    assert found["quantiles"][0.5] == pytest.approx(90.0)
    assert found["passed"] == 951


def test_bad_distribution_fails():
    with pytest.raises(long.LongRunError):
        long.distribution([])
    with pytest.raises(long.LongRunError):
        long.distribution([50.0, math.nan])


def test_wilson_interval():
    low, high = long.wilson(10000, 10000)
    assert high == pytest.approx(1.0, abs=1e-12)
    assert low == pytest.approx(1 / (1 + 1.96 ** 2 / 10000), rel=1e-9)
    low, high = long.wilson(50, 100)
    assert (low, high) == pytest.approx((0.4038, 0.5962), abs=1e-4)


@pytest.mark.parametrize("order", [(300.0, 1000.0, 3000.0), (3000.0, 1000.0, 300.0)])
def test_least_tone_either_order(order):
    values = {300.0: 70.1, 1000.0: 68.2, 3000.0: 69.0}
    tones = [{"tone_hz": tone, "suppression_db": values[tone]} for tone in order]
    assert long.least_tone(tones)["tone_hz"] == 1000.0
    with pytest.raises(long.LongRunError):
        long.least_tone([])
