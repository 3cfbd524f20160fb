"""Deck handling of the command benches"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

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
    for name in ("buffer", "buffer_settle", "output", "inner", "drawn", "settle_section"):
        _, circuit, _ = ngspice.bench_deck(f"loop_{name}", netlist)
        assert ngspice.ramp_nodeset(circuit) == ".nodeset v(xwake.ramp)={vdd}", name


CASES = ngspice.ROOT / "tests" / "cases"
AMPS = ["xdut.xbuf.xamp"] + [f"xdut.x{chain}{number}.xamp" for chain in "iq"
                             for number in range(1, 6)]


def test_power_down_conditions_of_the_wake_bench():
    netlist = CASES / "power_down_cells.spice"
    _, circuit, _ = ngspice.bench_deck("wake", netlist)
    cards = ngspice.power_down_conditions(circuit, netlist)
    print(f"{len(cards)} cards, first {cards[0]}")
    assert len(cards) == len(AMPS)
    assert cards[0] == (".ic v(xdut.xbuf.xamp.tail)=0 v(xdut.xbuf.xamp.diode)=0 "
                        "v(xdut.xbuf.xamp.stage1)=0")
    # The drawn section is flat, so its op-amp nets carry the instance name
    assert cards[1] == (".ic v(xdut.xi1.xamp_stage1)=0 v(xdut.xi1.xamp_tail)=0 "
                        "v(xdut.xi1.xamp_diode)=0")
    assert cards[-1] == (".ic v(xdut.xq5.xamp.tail)=0 v(xdut.xq5.xamp.diode)=0 "
                         "v(xdut.xq5.xamp.stage1)=0")


def test_power_down_conditions_of_the_settle_bench():
    netlist = CASES / "power_down_cells.spice"
    _, circuit, _ = ngspice.bench_deck("settle", netlist)
    cards = ngspice.power_down_conditions(circuit, netlist)
    amps = [card.split()[1].split(".tail")[0][2:] for card in cards]
    print("op-amps:", " ".join(amps))
    assert amps == ["xstage", "xdut.xamp", "xnext.xamp"]


def test_drawn_op_amp_without_a_net_fails():
    netlist = CASES / "power_down_cells_no_diode.spice"
    _, circuit, _ = ngspice.bench_deck("wake", netlist)
    with pytest.raises(ngspice.SimulationError, match="xdut.xi1.xamp lacks the nets diode"):
        ngspice.power_down_conditions(circuit, netlist)


def test_deck_without_an_op_amp_fails(tmp_path):
    netlist = leaf_netlist(tmp_path)
    with pytest.raises(ngspice.SimulationError):
        ngspice.power_down_conditions(["r1 a 0 1k", "xbias a 0 bias"], netlist)


def fake_ngspice(monkeypatch, log):
    def finished(command, **options):
        print(f"fake ngspice on {command[-1]}")
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", finished)


@pytest.mark.parametrize("log", ["ngspice_fallback_log.txt", "ngspice_no_operating_point_log.txt"])
def test_operating_point_by_fallback_or_none_fails(tmp_path, monkeypatch, log):
    fake_ngspice(monkeypatch, (CASES / log).read_text())
    with pytest.raises(ngspice.TransientOperatingPoint):
        ngspice.run("* deck\n.end\n", tmp_path, "plain")


def test_converged_run_returns_its_figures(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, (CASES / "ngspice_converged_log.txt").read_text())
    found = ngspice.figures(ngspice.run("* deck\n.end\n", tmp_path, "plain"))
    assert found == {"settle_us": 164.99}


def deck_dependent_ngspice(monkeypatch, runs, failure="ngspice_no_operating_point_log.txt"):
    def finished(command, cwd, **options):
        deck = (Path(cwd) / command[-1]).read_text()
        runs.append(deck)
        log = "ngspice_converged_log.txt" if ".ic v(" in deck else failure
        print(f"fake ngspice on {command[-1]}, {log}")
        return subprocess.CompletedProcess(command, 0, stdout=(CASES / log).read_text(),
                                           stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", finished)


def corner_in(folder):
    header = folder / "header.spice"
    header.write_text("* slow_cold\n.temp -40\n.param vdd=3.0\n")
    return {"header": header, "netlist": CASES / "power_down_cells.spice", "folder": folder,
            "vdd": 3.0, "temp": -40.0, "corner": "slow_cold"}


@pytest.mark.parametrize("failure", ["ngspice_fallback_log.txt",
                                     "ngspice_no_operating_point_log.txt"])
def test_power_down_run_falls_back_on_first_stages_at_vss(tmp_path, monkeypatch, failure):
    runs = []
    deck_dependent_ngspice(monkeypatch, runs, failure)
    found = ngspice.run_with_code("wake", corner_in(tmp_path), 12, power_down=True)
    assert found == {"settle_us": 164.99}
    assert len(runs) == 2 and ".ic v(" not in runs[0]
    assert runs[1].count(".ic v(") == len(AMPS)


def test_plain_run_needing_the_fallback_fails(tmp_path, monkeypatch):
    runs = []
    deck_dependent_ngspice(monkeypatch, runs)
    with pytest.raises(ngspice.TransientOperatingPoint):
        ngspice.run_with_code("wake", corner_in(tmp_path), 12)
    assert len(runs) == 1


def test_every_composed_deck_stops_without_the_fallback(tmp_path):
    deck = ngspice.compose("bench", corner_in(tmp_path), ["r1 a 0 1k"], ["op"])
    control = deck.split(".control\n", 1)[1].splitlines()
    assert control[:2] == [ngspice.NO_FALLBACK, "op"]


def test_nodesets_from_a_node_voltage_file():
    cards = ngspice.nodeset_cards(CASES / "settle_nodes.txt")
    print(f"{len(cards)} cards, first {cards[0]}")
    assert len(cards) == 12
    assert cards[0] == ".nodeset v(xdut.xbias.vpc)=2.29412"
    assert ".nodeset v(xdut.xbias.startsw)=3.34841e-11" in cards


@pytest.mark.parametrize("case", ["settle_nodes_garbled.txt", "settle_nodes_absent.txt"])
def test_garbled_or_missing_node_voltage_file_fails(case):
    with pytest.raises(ngspice.SimulationError):
        ngspice.nodeset_cards(CASES / case)


def settling_ngspice(monkeypatch, runs, nodes="settle_nodes.txt", settled=True):
    def finished(command, cwd, **options):
        deck = (Path(cwd) / command[-1]).read_text()
        runs.append(deck)
        log = "ngspice_converged_log.txt"
        if "vforcesettle" in deck and not settled:
            log = "ngspice_no_operating_point_log.txt"
        written = re.search(r"^wrnodev (\S+)$", deck, re.M)
        if written and settled and nodes:
            shutil.copyfile(CASES / nodes, Path(cwd) / written.group(1))
        print(f"fake ngspice on {command[-1]}, {log}")
        return subprocess.CompletedProcess(command, 0, stdout=(CASES / log).read_text(),
                                           stderr="")
    monkeypatch.setattr(ngspice.subprocess, "run", finished)


def test_macro_starts_from_its_settle_mode_point(tmp_path, monkeypatch, capsys):
    runs = []
    settling_ngspice(monkeypatch, runs)
    found = ngspice.run_with_code("sideband", corner_in(tmp_path), 7, "sideband_before",
                                  active_op=True)
    assert found == {"settle_us": 164.99}
    assert len(runs) == 2
    settle, active = runs
    assert all(card in settle for card in ngspice.SETTLE_FORCE)
    assert "\nwrnodev sideband_before_settle.ic\n" in settle
    assert f"\nvpd pdsrc 0 {ngspice.SETTLE_RELEASE}\n" in settle
    assert f"\n{ngspice.SETTLE_RUN}\n" in settle and "vpd pdsrc 0 dc 0" not in settle
    assert "vforcesettle" not in active and active.count(".nodeset v(") == 12
    assert ngspice.SETTLE_OPTRAN in active and ngspice.NO_FALLBACK not in active
    assert "reached by the settle-mode nodeset (aid 1 of 7)" in capsys.readouterr().out


def test_deck_without_the_macro_gets_no_settle_mode_aid(tmp_path, monkeypatch):
    runs = []
    settling_ngspice(monkeypatch, runs)
    ngspice.run_with_code("loop_buffer", corner_in(tmp_path), 7, active_op=True)
    assert len(runs) == 1
    assert "vforcesettle" not in runs[0] and ngspice.NO_FALLBACK in runs[0]


def test_settle_mode_point_not_reached_goes_on_to_the_ramp(tmp_path, monkeypatch, capsys):
    # The settle-mode transient is tried once more from the first stages at VSS
    runs = []
    settling_ngspice(monkeypatch, runs, settled=False)
    ngspice.run_with_code("sideband", corner_in(tmp_path), 7, active_op=True)
    assert len(runs) == 3
    assert ".ic v(" not in runs[0] and ".ic v(" in runs[1]
    assert ".nodeset v(xdut.xwake.ramp)=" in runs[2]
    assert "(aid 2 of 7)" in capsys.readouterr().out


def test_settle_mode_run_without_its_node_file_fails(tmp_path, monkeypatch):
    # A file from an earlier run must not stand in for the missing one
    shutil.copyfile(CASES / "settle_nodes.txt", tmp_path / "sideband_settle.ic")
    settling_ngspice(monkeypatch, [], nodes=None)
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.run_with_code("sideband", corner_in(tmp_path), 7, active_op=True)


LATCH = ["vsupply vdd 0 dc 3.3", "xa b a vdd 0 inverter", "xb a b vdd 0 inverter"]


def latch(folder, optran, high, low):
    """Both latch nodes after an operating point from a nodeset of high up and low down."""
    config = tomllib.loads((ngspice.ROOT / "signoff" / "phoq.toml").read_text())
    models = Path(ngspice.pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(f"* typical\n.lib {models / 'cornerMOShv.lib'} mos_tt\n"
                      f".option {config['spice']['options']}\n.temp 27\n.param vdd=3.3\n")
    corner = {"header": header, "netlist": CASES / "latch_cells.spice"}
    control = ["op", 'echo "a = $&v(a)"', 'echo "b = $&v(b)"']
    deck = ngspice.compose("latch", corner, LATCH, control,
                           [f".nodeset v({high})=3.3 v({low})=0"], optran)
    found = ngspice.figures(ngspice.run(deck, folder, f"latch_{high}"))
    print(f"{optran}, {high} set high: a = {found['a']:.4g} V, b = {found['b']:.4g} V")
    return found[high], found[low]


@pytest.mark.parametrize("high, low", [("a", "b"), ("b", "a")])
def test_latch_follows_its_nodeset_under_direct_iteration(tmp_path, high, low):
    up, down = latch(tmp_path, ngspice.SETTLE_OPTRAN, high, low)
    assert up > 3.2 and down < 0.1


def test_latch_ignores_its_nodeset_under_noopiter(tmp_path):
    # Under noopiter both nodesets land on the metastable point, which is why
    # the settle-mode aid turns direct iteration back on
    first = latch(tmp_path, ngspice.NO_FALLBACK, "a", "b")
    second = latch(tmp_path, ngspice.NO_FALLBACK, "b", "a")
    assert abs(first[0] - first[1]) < 1e-3 and abs(second[0] - second[1]) < 1e-3


def test_deck_without_a_pd_source_gets_no_settle_mode_point(tmp_path):
    circuit = ["xdut vdd vss vref in i q pd trim0 trim1 trim2 trim3 isense phoq"]
    with pytest.raises(ngspice.SimulationError, match="PD source"):
        ngspice.settle_nodesets("title", corner_in(tmp_path), circuit, (), "sideband")
