"""Trim spread record"""

import shutil

import pytest

from phoq import ngspice, spread

CASES = ngspice.ROOT / "tests" / "cases"
LOW = "spread_command_low.txt"
HIGH = "spread_command_high.txt"
OVER = "spread_command_over.txt"


def sample_folder(run, corner, number, command, header="spread_header.spice"):
    """A run folder of one sample of the spread bench, with its own seed."""
    folder = run / "spec" / "spread" / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    text = (CASES / header).read_text().replace("seed=1 ", f"seed={number} ")
    (folder / "header.spice").write_text(text)
    shutil.copy(CASES / command, folder / "command.log")
    return folder


def run_folder(tmp_path, fast, slow):
    """Spread run folders with the given command logs at each corner, by sample number."""
    run = tmp_path / "run"
    for corner, commands in (("fast", fast), ("slow", slow)):
        for number, command in enumerate(commands, 1):
            sample_folder(run, corner, number, command)
    return run


def record(found, changed=()):
    return {"found": found, "samples": len(found["fast"]), "minutes": 12.5,
            "revision": {"commit": "0123abc", "changed": list(changed)},
            "make": "python3 -m phoq.spread run --samples 2 -j 2 --folder build/trim_spread",
            "command": spread.command(2, 2, "build/trim_spread")}


def test_known_record(tmp_path):
    print("reading two samples at each corner")
    found = spread.read_run(run_folder(tmp_path, [LOW, HIGH], [LOW, OVER]), samples=2)
    assert found["fast"][1]["seed"] == 2
    assert found["fast"][0]["code"] == 1
    assert found["fast"][0]["ratio"] == pytest.approx(1.34148)

    print("writing the record")
    text = spread.document(record(found))
    assert "| fast | 1.63% (sample 2) | 1.71% (sample 2) | 1.79% (sample 2) | 0 of 2 |" in text
    assert "| slow | 4.70% (sample 2) | 4.80% (sample 2) | 5.20% (sample 2) | 1 of 2 |" in text
    assert "One sample misses 5% at one supply or more:" in text
    assert "| slow | 2 | 2 | 0 | 1.5240 | 4.70% | 4.80% | 5.20% |" in text
    assert "| fast | ff, bcs resistors and capacitors, 27 C | 2 | 1 to 2 |" in text
    assert "one run at commit `0123abc`, with a clean tree" in text
    assert "signoff sim long/trim.toml spread --corner fast,slow --samples 2 -j 2" in text


def test_clean_record_says_so(tmp_path):
    found = spread.read_run(run_folder(tmp_path, [LOW, HIGH], [HIGH, LOW]), samples=2)
    text = spread.document(record(found, changed=["phoq/spread.py"]))
    assert "No sample misses 5% at any supply." in text
    assert "with uncommitted changes in `phoq/spread.py`" in text


def test_reach_of_the_trim():
    # 0.95 x 23/31 and 1.05 x 23/16
    low, high = spread.reach()
    assert low == pytest.approx(0.704839, abs=1e-6)
    assert high == pytest.approx(1.509375, abs=1e-6)


@pytest.mark.parametrize("order, worst_sample", [((LOW, HIGH), 2), ((HIGH, LOW), 1)])
def test_worst_in_both_orders(tmp_path, order, worst_sample):
    print(f"samples in the order {order}")
    found = spread.read_run(run_folder(tmp_path, order, order), samples=2)
    for supply in spread.SUPPLIES:
        assert spread.worst(found["fast"], supply)["sample"] == worst_sample
    text = spread.document(record(found))
    assert f"| fast | 1.63% (sample {worst_sample}) |" in text


def test_miss_in_both_orders(tmp_path):
    for number, order in enumerate(((LOW, OVER), (OVER, LOW))):
        found = spread.read_run(run_folder(tmp_path / str(number), order, order), samples=2)
        assert [part["ratio"] for part in spread.misses(found["slow"])] == [1.524]


@pytest.mark.parametrize("command", ["spread_command_missing.txt",
                                     "spread_command_garbled.txt"])
def test_missing_or_garbled_figure_fails(tmp_path, command):
    print(f"reading {command}")
    run = run_folder(tmp_path, [LOW, command], [LOW, LOW])
    with pytest.raises(spread.SpreadError):
        spread.read_run(run, samples=2)


def test_missing_log_fails(tmp_path):
    run = run_folder(tmp_path, [LOW, LOW], [LOW, LOW])
    (run / "spec" / "spread" / "slow_sample_2" / "command.log").unlink()
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.read_run(run, samples=2)


def test_nominal_header_fails(tmp_path):
    run = run_folder(tmp_path, [LOW, LOW], [LOW, LOW])
    header = run / "spec" / "spread" / "fast_sample_1" / "header.spice"
    header.write_text(header.read_text().replace("_mismatch", ""))
    with pytest.raises(spread.SpreadError, match="no mismatch"):
        spread.read_run(run, samples=2)


def test_too_few_samples_fail(tmp_path):
    run = run_folder(tmp_path, [LOW, HIGH], [LOW])
    with pytest.raises(spread.SpreadError, match="count at slow is 1, not 2"):
        spread.read_run(run, samples=2)


def test_missing_run_fails(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.read_run(tmp_path / "nothing", samples=2)


def test_negative_error_fails(tmp_path):
    run = run_folder(tmp_path, [LOW, LOW], [LOW, LOW])
    log = run / "spec" / "spread" / "fast_sample_2" / "command.log"
    log.write_text(log.read_text().replace("error_3v6_pct = 0.5196", "error_3v6_pct = -0.5196"))
    with pytest.raises(spread.SpreadError, match="finite magnitude"):
        spread.read_run(run, samples=2)
