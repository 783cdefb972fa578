"""Own cell test of beta_bias"""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import ngspice, spec, testbench
from .errors import AbiwakeError, InputError, ToolError

CORNERS = ("tt", "ss_cold_2v5", "ff_hot_5v0")
ESCAPE_MIN_NA = 10.0
INJECTOR_SHARE = 0.9
RELEASE_SHARE = 0.01
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TEMPLATE = "beta_bias"
FIGURES = ("ib_na", "injector_na", "x", "vhigh", "vlow", "idd_ua", "pbias_na", "nbias_na")
LIVE_FIGURES = ("ib_na", "injector_na", "x", "vhigh", "vlow", "idd_ua")

# A hold's current is read across its own conductance, so one bit of a 5 V node is 0.9 fV times the conductance.
# At 1 kS that came to picoamperes on the opened injector, so the holds conduct 10 S, which leaves a held line
# 41 uV off its rail at the 405 uA drive of ff_hot_5v0.
HOLD_SIEMENS = 10.0

# Nodeset guesses near the live bias: the drop across R_B and the thresholds at 27 C, which follow absolute
# temperature, and the bias lines
GUESS_TEMP = 27.0
GUESS_RB = 0.083
GUESS_VHIGH = 1.05
GUESS_VLOW = 0.35
GUESS_VSG = 1.1
GUESS_NBIAS = 0.65


def bias_guesses(corner, prefix="", lines=None, instance="xbias"):
    """Starting guesses of the bias nodes at a corner, for a beta_bias instance named prefix + instance.

    lines maps the cell's ports pbias, nbias, vhigh and vlow to the nets they drive, where those differ. With
    instance None the cell's inner node rb sits at the top level.
    """
    nets = {"pbias": "pbias", "nbias": "nbias", "vhigh": "vhigh", "vlow": "vlow", **(lines or {})}
    scale = (corner.temp + 273.15) / (GUESS_TEMP + 273.15)
    rb = "rb" if instance is None else f"{prefix}{instance}.rb"
    return {nets["pbias"]: corner.vdd - GUESS_VSG, nets["nbias"]: GUESS_NBIAS, rb: GUESS_RB * scale,
            nets["vhigh"]: GUESS_VHIGH * scale, nets["vlow"]: GUESS_VLOW * scale}


def nodeset(guesses):
    return ".nodeset " + " ".join(f"v({node})={value:.3f}" for node, value in guesses.items())


@dataclasses.dataclass(frozen=True)
class Device:
    """A device of a netlist that must stay saturated, marked where the netlist swaps drain and source."""
    instance: str
    role: str
    swapped: bool


def joined(text):
    """The lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(text, cell, kinds="xX"):
    """(name, nodes, last word) of every element line of the given kinds inside the cell's subcircuit.

    Continuation lines are joined. The last word is the model of a subcircuit device and the value of a
    capacitor.
    """
    inside, found, ports = False, [], None
    for line in joined(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if words[0].lower() == ".ends" and inside:
            break
        if inside and words[0][0] in kinds:
            nodes = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nodes[:-1], nodes[-1]))
    if ports is None:
        raise InputError(f"the netlist has no subcircuit {cell}")
    return ports, found


def with_ports(text, cell, ports):
    """instances() of a subcircuit that must have every one of the given ports."""
    found_ports, found = instances(text, cell)
    missing = [port for port in ports if port not in found_ports]
    if missing:
        raise InputError(f"the subcircuit {cell} lacks the ports {', '.join(missing)}")
    return found_ports, found


def saturated(text, cell, ports, rule):
    """The 5 V devices that rule(model, drain, gate, source) gives a role, as Device rows.

    rule returns (role, the net the source should be on) or None. The ports must all be on the subcircuit.
    """
    _, found = with_ports(text, cell, ports)
    picked = []
    for name, nodes, model in found:
        if model not in (NFET, PFET) or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        chosen = rule(model, drain, gate, source)
        if chosen is not None:
            role, meant = chosen
            picked.append(Device(name, role, swapped=source != meant))
    return picked


def probes(text, cell="beta_bias"):
    """The instance names of the pbias diode and of the start-up injector (the nfet gated by x)."""
    ports, found = instances(text, cell)
    for port in ("VDD", "VSS", "pbias", "nbias", "vhigh", "vlow"):
        if port not in ports:
            raise InputError(f"the subcircuit {cell} has no port {port}")
    # Take either diffusion as the drain, since extraction may swap drain and source
    diodes = [name for name, nodes, model in found
              if model == PFET and len(nodes) == 4 and nodes[1] == "pbias" and "pbias" in (nodes[0], nodes[2])]
    injectors = [name for name, nodes, model in found if model == NFET and len(nodes) == 4 and nodes[1] == "x"]
    if not diodes:
        raise InputError(f"{cell} has no diode-connected pfet on pbias")
    if len(injectors) != 1:
        raise InputError(f"{cell} has {len(injectors)} nfets gated by x where exactly one start-up injector is due")
    return diodes, injectors[0]


def current(name, model):
    return f"@m.{name.lower()}.m{model}[id]"


def held_guesses(corner):
    """(node, live guess, held guess) of each bias node, the held guess being the zero-current state."""
    held = {"pbias": corner.vdd, "nbias": 0.0}
    return [(node, value, held.get(node, 0.0)) for node, value in bias_guesses(corner).items()]


def deck(netlist, corner, kit, diodes, injector):
    """The deck of one corner: the live operating point, then the bias lines held at the zero-current state."""
    return testbench.render(TEMPLATE, corner=corner, library=ngspice.library(kit, corner.process),
                            netlist=Path(netlist).resolve(), guesses=held_guesses(corner),
                            diodes=[current(f"xbias.{name}", PFET) for name in diodes],
                            injector=current(f"xbias.{injector}", NFET), hold_siemens=f"{HOLD_SIEMENS:g}",
                            nodes_begin=ngspice.NODES_BEGIN, nodes_end=ngspice.NODES_END)


def read(text, vdd, where):
    """The live and the held-dead figures of one corner's log, once its live nodes have passed the rails check."""
    testbench.check_log(text, where)
    ngspice.check_rails(ngspice.read_nodes(text), (0.0, vdd))

    # Drop the node listing, whose vhigh and vlow lines read like figures
    lines = text.splitlines()
    begin = lines.index(ngspice.NODES_BEGIN)
    end = lines.index(ngspice.NODES_END, begin)
    found = testbench.points("\n".join(lines[:begin] + lines[end + 1:]), FIGURES, where)
    if len(found) != 2:
        raise ToolError(f"{where}: {len(found)} points where the live and the held-dead point are due")
    return found[0], found[1]


def judge(figures):
    """The escape figure and its verdict from the held-dead run: the larger of the two held currents."""
    for name in ("pbias_na", "nbias_na", "injector_na"):
        if name not in figures:
            raise ToolError(f"the held-dead run printed no {name}")
    drive = max(figures["pbias_na"], figures["nbias_na"])
    faults = []
    if not drive >= ESCAPE_MIN_NA:
        faults.append(f"the start-up branch drives {drive:.3g} nA out of the zero-current state, below {ESCAPE_MIN_NA:g} nA")
    elif not abs(figures["injector_na"]) >= INJECTOR_SHARE * drive:
        faults.append(f"the injector carries {figures['injector_na']:.3g} nA of the {drive:.3g} nA drive")
    return drive, faults


def released(figures):
    """Faults of the live run: the injector must be off once the bias runs."""
    for name in ("ib_na", "injector_na"):
        if name not in figures:
            raise ToolError(f"the live run printed no {name}")
    injected = abs(figures["injector_na"])
    if not injected <= RELEASE_SHARE * figures["ib_na"]:
        return [f"the injector still carries {injected:.3g} nA with the bias running at {figures['ib_na']:.3g} nA"]
    return []


def run(netlist, specification, folder, corners=CORNERS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: the extracted netlist is missing (run `make extract`)")
    diodes, injector = probes(netlist.read_text())
    chosen = [specification.corner(name) for name in corners]
    decks = [deck(netlist, corner, specification.kit, diodes, injector) for corner in chosen]

    # Run each corner in one ngspice process, two corners at a time
    def job(corner, text):
        log = testbench.run(text, Path(folder) / corner.name, TEMPLATE)
        print(f"celltest: ran {corner.name}", flush=True)
        return log

    logs = testbench.side_by_side([lambda corner=corner, text=text: job(corner, text)
                                   for corner, text in zip(chosen, decks)])

    # Report and judge each corner
    print("| corner | I_B (nA) | vhigh (V) | vlow (V) | I_VDD (uA) | x (V) | injector live (nA) "
          "| pbias held (nA) | nbias held (nA) | injector held (nA) | dead_drive_na |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    faults, measured = [], {}
    for corner, log in zip(chosen, logs):
        live, dead = read(log, corner.vdd, str(Path(folder) / corner.name / f"{TEMPLATE}.sp"))
        live = {name: live[name] for name in LIVE_FIGURES}
        live["injector_na"] = abs(live["injector_na"])
        drive, found = judge(dead)
        found = released(live) + found
        faults += [f"{corner.name}: {fault}" for fault in found]
        measured[corner.name] = dict(live, dead_drive_na=drive, held_injector_na=dead["injector_na"])
        print(f"| {corner.name} | {live['ib_na']:.1f} | {live['vhigh']:.3f} | {live['vlow']:.3f} | {live['idd_ua']:.3f} "
              f"| {live['x']:.3f} | {live['injector_na']:.3g} "
              f"| {dead['pbias_na']:.4g} | {dead['nbias_na']:.4g} | {dead['injector_na']:.4g} | {drive:.4g} |")
    return faults, measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.celltest", description="Own cell test of beta_bias")
    parser.add_argument("cell", choices=["beta_bias"])
    parser.add_argument("netlist", help="the extracted netlist, such as build/extracted/beta_bias.spice")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/celltest")
    parser.add_argument("--all-corners", action="store_true", help="run every corner of the specification")
    arguments = parser.parse_args(argv)
    try:
        specification = spec.load(arguments.spec)
        corners = tuple(corner.name for corner in specification.corners) if arguments.all_corners else CORNERS
        faults, _ = run(arguments.netlist, specification, arguments.folder, corners)
    except AbiwakeError as error:
        print(f"celltest: {error}", file=sys.stderr)
        return 2
    if faults:
        for fault in faults:
            print(f"celltest FAIL {fault}")
        return 1
    print("celltest PASS beta_bias")
    return 0


if __name__ == "__main__":
    sys.exit(main())
