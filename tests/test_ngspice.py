"""Deck handling of the command benches"""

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


def test_expanded_bench_keeps_the_bias_first():
    # The trim search runs the bias alone; its draws match only if it comes first
    _, circuit, _ = ngspice.bench_deck("trim_search")
    instances = [line.split() for line in circuit if line[:1].lower() == "x"]
    assert instances[0][-1] == "bias"
    macro = (ngspice.ROOT / "spice" / "phoq.spice").read_text().splitlines()
    inside = macro[[n for n, line in enumerate(macro) if line.startswith(".subckt phoq")][0]:]
    first = [line.split() for line in inside if line[:1].lower() == "x"][0]
    assert first[-1] == "bias"
