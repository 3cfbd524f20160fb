"""Probe insertion in the drawn section's extraction, and the frame bench's waveforms"""

import numpy as np
import pytest

from phoq import bench, measure, trim

PORTS = "in out vref hold holdb settle settleb vbp vdd vss"


def extraction(folder, r2_units=5, name="section_i1"):
    lines = [f".subckt {name} {PORTS}", "X0 vss vss vss rhigh l=0.55m w=4u b=0"]
    lines += [f"X{n + 1} inn in vss rhigh l=0.55m w=4u b=0" for n in range(5)]
    lines += [f"X{n + 10} out inn vss rhigh l=0.55m w=4u b=0" for n in range(r2_units)]
    lines += ["X20 out stage1 vss vss sg13_hv_nmos w=12u l=4u", "C0 out vss 10f",
              f".ends {name}"]
    path = folder / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_r2_units_move_to_fb(tmp_path):
    probed = bench.probed_drawn(extraction(tmp_path)).splitlines()
    assert probed[0] == f".subckt probed_drawn_i1 {PORTS} fb"
    moved = [line for line in probed if line.split()[1:3] == ["fb", "inn"]]
    assert len(moved) == 5
    # R1, the driver and the output's own wiring stay on their nets
    assert sum(line.split()[1:3] == ["inn", "in"] for line in probed) == 5
    assert "X20 out stage1 vss vss sg13_hv_nmos w=12u l=4u" in probed
    assert "C0 out vss 10f" in probed


@pytest.mark.parametrize("units", [4, 6])
def test_wrong_r2_count_fails(tmp_path, units):
    with pytest.raises(measure.MeasureError):
        bench.probed_drawn(extraction(tmp_path, units))


def test_schematic_only_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.probed_drawn(extraction(tmp_path, name="section_i2"))


def table(folder, header):
    path = folder / "wave.txt"
    path.write_text(header + "\n 0 1 2\n 1 3 4\n")
    return path


def test_columns_by_vector_name(tmp_path):
    path = table(tmp_path, " time v(a) v(b)")
    time, waves = bench.read_columns(path, ["a", "b"], ["v(a)", "v(b)"])
    assert list(time) == [0, 1]
    assert list(waves["a"]) == [1, 3] and list(waves["b"]) == [2, 4]


def test_swapped_vectors_fail(tmp_path):
    path = table(tmp_path, " time v(b) v(a)")
    with pytest.raises(measure.MeasureError):
        bench.read_columns(path, ["a", "b"], ["v(a)", "v(b)"])


RELEASE = 3e-3


def frame_case(offset=0.02, tau=50e-6, settle_fall=80e-6, drift=0.0, stop=4.5e-3):
    """A frame run: settled until 1 ms, held until release, then each output decays
    from offset with tau, with an optional slow drift."""
    time = np.linspace(0, stop, int(stop / 1e-6) + 1)
    after = np.clip(time - RELEASE, 0, None)
    held = (time >= bench.FRAME_S) & (time < RELEASE)
    waves = {"settle": 3.3 * ((time >= RELEASE) & (time < RELEASE + settle_fall)),
             "hold": 3.3 * held, "mute": 3.3 * held,
             "sense": np.where(held, 0.0, 5e-6), "vref": np.full(time.shape, 1.65)}
    for n, name in enumerate(bench.OUTPUTS):
        wave = 1.6 + 0.01 * n + offset * np.exp(-after / tau) * (time >= RELEASE)
        waves[name] = wave + drift * after
    return time, waves


def test_frame_time_known_answer():
    # 20 mV decays into 5 mV after 50 us * ln 4 = 69.3 us; SETTLE falls at 80 us
    time, waves = frame_case(settle_fall=40e-6)
    total, bound = bench.frame_time(time, waves, RELEASE, 3.3, "frame")
    assert not bound
    assert total == pytest.approx(50e-6 * np.log(4), abs=2e-6)
    time, waves = frame_case(settle_fall=80e-6)
    assert bench.frame_time(time, waves, RELEASE, 3.3, "frame")[0] == \
        pytest.approx(80e-6, abs=2e-6)


def test_frame_time_of_a_drifting_output_is_a_lower_bound():
    # 10 mV a millisecond leaves the band 500 us after the decay and never returns
    time, waves = frame_case(drift=10.0)
    total, bound = bench.frame_time(time, waves, RELEASE, 3.3, "frame")
    assert bound and total == pytest.approx(time[-1] - RELEASE)


def test_frame_starting_in_power_down_fails():
    time, waves = frame_case()
    waves["hold"][:10] = 3.3
    with pytest.raises(trim.TrimError):
        bench.frame_time(time, waves, RELEASE, 3.3, "frame")
    time, waves = frame_case()
    waves["sense"][0] = 0.0
    with pytest.raises(trim.TrimError):
        bench.frame_time(time, waves, RELEASE, 3.3, "frame")


def test_frame_run_ending_before_release_fails():
    time, waves = frame_case(stop=2.5e-3)
    with pytest.raises(measure.MeasureError):
        bench.frame_time(time, waves, RELEASE, 3.3, "frame")


def test_frame_table_missing_or_short_of_a_column_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_frame_table(tmp_path / "frame_2ms.txt")
    vectors = ["v(xdut.settle)", "v(xdut.hold)", "v(xdut.mute)", "i(vsense)", "v(vref)"] + \
        [f"v({bench.probe(name)})" for name in bench.OUTPUTS[:-1]]
    path = tmp_path / "frame_2ms.txt"
    path.write_text(" ".join(["time"] + vectors) + "\n"
                    + "\n".join(" ".join(["1e-6"] * (len(vectors) + 1)) for _ in range(3)))
    with pytest.raises(measure.MeasureError):
        bench.read_frame_table(path)
