"""Probe insertion in the drawn section's extraction"""

import pytest

from phoq import bench, measure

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
