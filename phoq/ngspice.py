"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?i)(^error|\berror:|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|doAnalyses|measure .* failed|"
                     r"could not find)")


TRANSIENT_OP = re.compile(r"(?i)transient op started")
NO_OPERATING_POINT = re.compile(r"(?i)transient op failed|"
                                r"operating point could not be simulated")

# Deselect ngspice's transient fallback, so that an operating point that gmin
# and source stepping cannot reach stops the run at once rather than after the
# whole analysis. The first three fields repeat what the sign-off options set:
# no direct iteration, then dynamic gmin stepping and source stepping.
NO_FALLBACK = "optran 0 1 1 0 10u 0"

# Start of the active operating point of a deck that holds the macro: its
# settle-mode point, with SETTLE forced high and HOLD left to the wake block.
# The settle switch lies across the pole resistor, which carries no DC current
# once the capacitor is charged, so both points agree within 0.1 mV. The
# settle-mode point is reached by a short transient from power-down, because
# Newton on the whole macro, in either mode, ends on a singular matrix inside
# a pole resistor in a third of the mismatch samples. Its node voltages are
# read back as nodesets under direct iteration, because under noopiter gmin
# stepping does not follow a nodeset (a cross-coupled latch lands on its
# metastable point either way).
SETTLE_FORCE = ("vforcesettle xdut.settle 0 {vdd}", "vforcesettleb xdut.settleb 0 0")
SETTLE_RELEASE = "pwl(0 {vdd} 5u {vdd} 5.1u 0)"
SETTLE_RUN = "tran 0.2u 100u"
SETTLE_OPTRAN = "optran 1 1 1 0 10u 0"
NODE_VOLTAGE = re.compile(r"(?i)^\.ic\s+v\(([^()\s]+)\)\s*=\s*"
                          r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$")

# Op-amp nets started at VSS in power-down: no device holds the tail and the
# mirror there, and the clamp holds stage1 at VSS
FLOATING_NETS = ("tail", "diode", "stage1")
FLATTENED_NET = re.compile(r"^(x\w*)_(" + "|".join(FLOATING_NETS) + r")$")


# Solver aids tried in turn on an operating point that ngspice could not reach
# by gmin or source stepping. They change only the numerical path: KLU pivots
# differently, 10 TOhm from each node to ground adds under 0.2 pA a node, and a
# nodeset of the settle timer's ramp at the supply (its active level) changes
# the path of gmin stepping. Under noopiter the ramp does not set the timer's
# state, and on the sideband deck at typical it made the point fail where the
# plain one converged, but it does change the path, so it is kept. The KLU aids
# come late, because KLU alone was seen to run for many minutes.
OPERATING_POINT_AIDS = (("{ramp}",), (), (".option klu", "{ramp}"), (".option klu",),
                        (".option rshunt=1e13",), (".option klu rshunt=1e13",))


class SimulationError(RuntimeError):
    pass


class TransientOperatingPoint(SimulationError):
    pass


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def corner_from_environment():
    """Header, netlist, run folder and conditions that the sign-off tool hands over."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by the sign-off tool: " + " ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
    }


def write_spiceinit(folder, osdi=()):
    pdk = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{pdk / 'osdi' / name}'")
    lines += [f"osdi '{path}'" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def preamble(title, header, netlist):
    """Title line, the corner's models and the leaf cells."""
    return f"* {title}\n.include {header}\n.include {netlist}\n"


def split_deck(text):
    """A plain deck as (title, circuit lines, control lines), without its .end card."""
    lines = text.splitlines()
    if not lines:
        raise SimulationError("empty deck")
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        card = line.strip().lower()
        if card == ".control":
            inside = True
        elif card == ".endc":
            inside = False
        elif card == ".end":
            break
        elif inside:
            control.append(line)
        else:
            circuit.append(line)
    if inside:
        raise SimulationError("deck has a .control block with no .endc")
    return lines[0], circuit, control


def corner_params(header):
    """The corner's own .param cards, which the header writes after vdd."""
    lines = Path(header).read_text().splitlines()
    marks = [n for n, line in enumerate(lines) if line.lower().startswith(".param vdd=")]
    if not marks:
        return []
    return [line for line in lines[marks[0] + 1:] if line.lower().startswith(".param ")]


def compose(title, corner, circuit, control, params=(), optran=NO_FALLBACK):
    """A deck of the corner's header, a bench circuit, later cards and a control block.

    The corner's own parameters are repeated after the circuit, because the last
    .param wins and a bench may hold a default for one of them.
    """
    return (preamble(title, corner["header"], corner["netlist"]) + "\n".join(circuit) + "\n"
            + "".join(f"{card}\n" for card in corner_params(corner["header"]))
            + "".join(f"{card}\n" for card in params)
            + ".control\n" + "\n".join([optran] + list(control)) + "\n.endc\n.end\n")


def bench_deck(name, netlist=None):
    """The plain deck of a bench, split into title, circuit and control.

    The project's own include files are put in line, so that a search can
    replace sources, and every subcircuit that the sign-off netlist defines
    (the leaf cells, and a drawn cell's extraction) is dropped from them.
    """
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"bench deck {path} is missing")
    title, circuit, control = split_deck(path.read_text())
    supplied = netlist_cells(netlist) if netlist else set()
    return title, drop_cells(expand_includes(circuit), supplied), control


def netlist_cells(path):
    """Names of the subcircuits that a netlist defines."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"netlist {path} is missing")
    return {line.split()[1].lower() for line in path.read_text().splitlines()
            if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def expand_includes(lines):
    """Put the project's own include files in line."""
    expanded = []
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and \
                fields[1].startswith(("benches/", "spice/", "model/")):
            path = ROOT / fields[1]
            if not path.is_file():
                raise SimulationError(f"included file {path} is missing")
            expanded += expand_includes(path.read_text().splitlines())
        else:
            expanded.append(line)
    return expanded


def drop_cells(lines, names):
    """Lines without the subcircuit definitions of the given names."""
    kept, dropping = [], None
    for line in lines:
        fields = line.lower().split()
        if dropping is None and len(fields) > 1 and fields[0] == ".subckt" and \
                fields[1] in names:
            dropping = fields[1]
        if dropping is None:
            kept.append(line)
        elif fields[:1] == [".ends"]:
            dropping = None
    if dropping:
        raise SimulationError(f"subcircuit {dropping} has no .ends")
    return kept


def run_with_code(name, corner, code, tag=None, control=None, active_op=False,
                  power_down=False, klu=True, params=()):
    """Run a bench deck at the corner with a trim code; return what it printed.

    A control block given here replaces the deck's own, on the same circuit,
    and params are cards put after the circuit, where they win. With
    power_down, the deck's transient starts with PD high, and a run whose
    operating point needs the transient fallback is run again with the first
    stage of every op-amp started at VSS (see power_down_conditions). Without
    klu, the aids that switch to KLU are left out, because KLU breaks a noise
    analysis. An active point of a deck that holds the macro is first started
    from its settle-mode point (see settle_nodesets).
    """
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code {code} is not 0 to 15")
    title, circuit, own = bench_deck(name, corner["netlist"])
    label = tag or name
    fixed = (f".param code={int(code)}",) + tuple(params)

    # Collect the aids, None standing for the settle-mode nodeset
    ramp = ramp_nodeset(circuit)
    aids = OPERATING_POINT_AIDS if active_op else ((),)
    aids = [tuple(card.format(ramp=ramp) for card in aid) for aid in aids
            if (ramp or not any("{ramp}" in card for card in aid))
            and (klu or not any("klu" in card for card in aid))]
    notes = [" ".join(aid) or "the plain operating point" for aid in aids]
    if active_op and holds_macro(circuit):
        aids.insert(0, None)
        notes.insert(0, "the settle-mode nodeset")
    if power_down:
        aids.append(tuple(power_down_conditions(circuit, corner["netlist"])))
        notes.append("the first stage of every op-amp at VSS")

    # Try each in turn
    for number, aid in enumerate(aids, 1):
        try:
            if aid is None:
                cards = settle_nodesets(title, corner, circuit, fixed, label)
                optran = SETTLE_OPTRAN
            else:
                cards, optran = aid, NO_FALLBACK
            deck = compose(f"{title} (code {code})", corner, circuit,
                           own if control is None else control, fixed + tuple(cards), optran)
            found = figures(run(deck, corner["folder"], label))
        except TransientOperatingPoint:
            if number == len(aids):
                raise
            print(f"{label}: operating point not reached, trying {notes[number]}",
                  flush=True)
            continue
        print(f"{label}: operating point reached by {notes[number - 1]} "
              f"(aid {number} of {len(aids)})", flush=True)
        return found


def settle_nodesets(title, corner, circuit, params, name):
    """Nodeset cards of the settle-mode point, 95 us after PD is released.

    The transient starts in power-down, so its own point is the easy one; if
    that fails, the first stage of every op-amp starts at VSS. Node voltages
    come back from wrnodev. A file left by an earlier run is removed first, so
    that a run that writes none cannot pass on old voltages.
    """
    sources = [n for n, line in enumerate(circuit) if line.lower().split()[:2] == ["vpd", "pdsrc"]]
    if len(sources) != 1:
        raise SimulationError("the deck has no single PD source vpd to release")
    released = list(circuit)
    released[sources[0]] = f"vpd pdsrc 0 {SETTLE_RELEASE}"
    path = Path(corner["folder"]) / f"{name}_settle.ic"
    starts = ((), tuple(power_down_conditions(circuit, corner["netlist"])))
    for number, start in enumerate(starts, 1):
        if path.exists():
            path.unlink()
        deck = compose(f"{title} in settle mode", corner, released,
                       [SETTLE_RUN, f"wrnodev {path.name}"],
                       tuple(params) + SETTLE_FORCE + start)
        try:
            run(deck, corner["folder"], f"{name}_settle")
        except TransientOperatingPoint:
            if number == len(starts):
                raise
            continue
        return nodeset_cards(path)


def nodeset_cards(path):
    """The .ic lines of a wrnodev file as .nodeset cards."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"node voltage file {path} is missing")
    cards = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line)
        if not match:
            raise SimulationError(f"{path}: unreadable node voltage: {line}")
        cards.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not cards:
        raise SimulationError(f"{path} holds no node voltage")
    return cards


def top_instances(circuit):
    """Name and subcircuit of every instance outside the subcircuit definitions."""
    inside, found = False, []
    for line in circuit:
        fields = line.split()
        card = fields[0].lower() if fields else ""
        if card in (".subckt", ".ends"):
            inside = card == ".subckt"
        elif not inside and card.startswith("x"):
            found.append((card, fields[-1].lower()))
    return found


def holds_macro(circuit):
    return ("xdut", "phoq") in top_instances(circuit)


def ramp_nodeset(circuit):
    """Nodeset card of the timer ramp at the supply, or None with no wake block."""
    for instance in top_instances(circuit):
        if instance == ("xdut", "phoq"):
            return ".nodeset v(xdut.xwake.ramp)={vdd}"
        if instance == ("xwake", "wake"):
            return ".nodeset v(xwake.ramp)={vdd}"
    return None


def joined_lines(lines):
    """Deck lines with their continuation lines joined on."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(lines):
    """Body lines of every subcircuit, by name, and the lines outside them."""
    bodies, top, current = {}, [], None
    for line in joined_lines(lines):
        fields = line.lower().split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            current = bodies.setdefault(fields[1], [])
        elif fields[:1] == [".ends"]:
            current = None
        elif current is not None:
            current.append(line)
        else:
            top.append(line)
    return bodies, top


def instance_cell(fields):
    """Subcircuit name of an instance line, the last field that is no parameter."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if len(names) > 1 else None


def floating_nets(path, body, bodies, found, depth=0):
    """First-stage nets of every op-amp under one subcircuit body, by op-amp path."""
    if depth > 20:
        raise SimulationError(f"subcircuits nest deeper than 20 levels at {path}")
    for line in body:
        fields = line.lower().split()
        if not fields or fields[0][0] != "x":
            continue
        cell = instance_cell(fields)
        inner = f"{path}.{fields[0]}" if path else fields[0]
        if cell == "opamp":
            found[inner] = [f"{inner}.{net}" for net in FLOATING_NETS]
        elif cell in bodies:
            floating_nets(inner, bodies[cell], bodies, found, depth + 1)

        # A drawn cell is flat, and its extraction names an op-amp net as
        # the instance and the net joined by an underscore (xamp_tail).
        for field in fields[1:] if path else ():
            match = FLATTENED_NET.match(field)
            if match:
                nets = found.setdefault(f"{path}.{match.group(1)}", [])
                if f"{path}.{field}" not in nets:
                    nets.append(f"{path}.{field}")
    return found


def power_down_conditions(circuit, netlist):
    """.ic cards that start the first stage of every op-amp at VSS.

    In power-down the tail source, the input pair and the mirror load of an
    op-amp are all off, so its tail and mirror nodes have no DC level but
    what a few attoamps of leakage give them, and its first-stage node is
    clamped to VSS. At -40 C Newton cannot converge there once gmin stepping
    removes its diagonal conductance, and ngspice falls back to a transient
    operating point. The circuit stays as
    it is: ngspice holds an initial condition through the transient's
    operating point only and lets the nodes go at time zero. Where the plain
    operating point converges it is used instead, because it holds these
    nodes at their leakage level, which the power-down current depends on.
    """
    cells = Path(netlist).read_text().splitlines() if netlist else []
    bodies, _ = subcircuits(cells)
    own, top = subcircuits(circuit)
    bodies.update(own)
    found = floating_nets("", top, bodies, {})
    if not found:
        raise SimulationError("the deck holds no op-amp to start in power-down")
    cards = []
    for amp, nets in found.items():
        named = {net.rsplit(".", 1)[1].rsplit("_", 1)[-1] for net in nets}
        if named != set(FLOATING_NETS):
            raise SimulationError(f"op-amp {amp} lacks the nets "
                                  f"{' '.join(sorted(set(FLOATING_NETS) - named))}")
        cards.append(".ic " + " ".join(f"v({net})=0" for net in nets))
    return cards


def run(deck, folder, name, osdi=()):
    """Run one batch ngspice on a deck and return what it printed.

    An operating point that ngspice could not reach, or reached only by its
    transient fallback, fails the run, and run_with_code answers with its
    solver aids. The fallback can leave the settle timer or the bias start-up
    latch in a wrong state, and the transient after it keeps gmin on the
    diagonal of every node, which at 1e-12 S moved the megohm pole nodes by
    millivolts.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"ngspice: {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if NO_OPERATING_POINT.search(log):
        raise TransientOperatingPoint(f"{name}: the operating point was not reached")
    if TRANSIENT_OP.search(log):
        raise TransientOperatingPoint(f"{name}: the operating point needed the transient "
                                      "fallback")
    if result.returncode != 0 or bad:
        detail = "\n".join(bad[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed\n{detail}")
    return log


def figures(log):
    """Every 'name = number' line that a deck printed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unreadable figure: {line.strip()}") from None
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("missing figures: " + " ".join(missing))
    return [found[name] for name in names]
