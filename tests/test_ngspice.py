"""Deck handling of the command benches"""

import pytest

from phoq import ngspice


def test_ramp_of_the_macro():
    circuit = ["vsupply vdd 0 dc {vdd}",
               "xdut vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense phoq"]
    assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xdut.xwake.ramp)={vdd}"


def test_ramp_of_a_wake_block_at_top():
    circuit = ["xbias vdd vss pdi pdb trim0 trim1 trim2 trim3 vbp isense bias",
               "xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake"]
    assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xwake.ramp)={vdd}"


def test_no_ramp_without_a_wake_block():
    circuit = ["xdut vdd vss pd pdb trim0 trim1 trim2 trim3 vbp isense bias"]
    assert ngspice.ramp_nodeset(circuit) is None


def leaf_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join(f".subckt {name} a b\nr1 a b 1k\n.ends {name}\n"
                            for name in ("opamp", "bias", "wake")))
    return path


def test_expanded_bench_keeps_the_bias_first(tmp_path):
    # The trim search runs the bias alone; its draws match only if it comes first
    _, circuit, _ = ngspice.bench_deck("trim_search", leaf_netlist(tmp_path))
    instances = [line.split() for line in circuit if line[:1].lower() == "x"]
    assert instances[0][-1] == "bias"
    macro = (ngspice.ROOT / "spice" / "phoq.spice").read_text().splitlines()
    inside = macro[[n for n, line in enumerate(macro) if line.startswith(".subckt phoq")][0]:]
    first = [line.split() for line in inside if line[:1].lower() == "x"][0]
    assert first[-1] == "bias"


def test_netlist_cells_replace_the_deck_copies(tmp_path):
    _, circuit, _ = ngspice.bench_deck("settle", leaf_netlist(tmp_path))
    defined = [line.split()[1] for line in circuit if line.lower().startswith(".subckt")]
    assert "opamp" not in defined and "bias" not in defined
    assert "section_q1" in defined and "section_gain" in defined


def test_drop_cells_keeps_other_subcircuits():
    lines = [".subckt a x", "r1 x 0 1", ".ends a", ".subckt b x", "r2 x 0 1", ".ends b",
             "xtop n b"]
    assert ngspice.drop_cells(lines, {"a"}) == [".subckt b x", "r2 x 0 1", ".ends b",
                                                "xtop n b"]


def test_drop_cells_refuses_an_open_subcircuit():
    with pytest.raises(ngspice.SimulationError):
        ngspice.drop_cells([".subckt a x", "r1 x 0 1"], {"a"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.netlist_cells(tmp_path / "absent.spice")


def test_ramp_of_the_macro_after_its_definition():
    # The macro's own wake instance lies inside its subcircuit, not at the top
    circuit = [".subckt phoq vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense",
               "xwake vdd vss pd vbp pdi pdb hold holdb settle settleb mute muteb wake",
               ".ends phoq",
               "xdut vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense phoq"]
    assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xdut.xwake.ramp)={vdd}"


def test_ramp_of_every_macro_bench(tmp_path):
    netlist = leaf_netlist(tmp_path)
    for name in ("sideband", "wake", "supply", "tone", "trim"):
        _, circuit, _ = ngspice.bench_deck(name, netlist)
        assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xdut.xwake.ramp)={vdd}", name
    _, circuit, _ = ngspice.bench_deck("loop", netlist)
    assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xwake.ramp)={vdd}"
