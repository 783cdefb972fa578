"""Own cell test of beta_bias"""

import argparse
import dataclasses
import sys
from pathlib import Path

from . import devices, ngspice, spec
from .errors import AbiwakeError, InputError, ToolError

CORNERS = ("tt", "ss_cold_2v5", "ff_hot_5v0")
ESCAPE_MIN_NA = 10.0
INJECTOR_SHARE = 0.9
RELEASE_SHARE = 0.01
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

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


def deck(netlist, corner, kit, diodes, injector, dead):
    """One operating point of the cell, alive or with the bias lines held at the zero-current state."""
    lines = [f"* beta_bias cell test at {corner.name}{' held dead' if dead else ''}",
             ngspice.library(kit, corner.process), f".include {Path(netlist).resolve()}",
             f".temp {corner.temp}", ".option gmin=1e-15",
             f"vdd vdd 0 {corner.vdd}",
             "xbias vdd 0 pbias nbias vhigh vlow beta_bias"]
    if dead:
        lines += ["vpbias vdd pbias 0", "vnbias nbias 0 0"]
    else:
        lines.append(nodeset(bias_guesses(corner)))
    lines += [".control", "set num_threads=1", "op"]
    if not dead:
        lines += [f"echo {ngspice.NODES_BEGIN}", "print all", f"echo {ngspice.NODES_END}"]
    if dead:
        lines += ["let pulled = i(vpbias) * 1e9", "echo pbias_na = $&pulled",
                  "let pushed = i(vnbias) * 1e9", "echo nbias_na = $&pushed",
                  f"let injected = {current('xbias.' + injector, NFET)} * 1e9", "echo injector_na = $&injected"]
    else:
        diode_sum = " + ".join(f"abs({current('xbias.' + name, PFET)})" for name in diodes)
        lines += [f"let ib = ({diode_sum}) * 1e9", "echo ib_na = $&ib",
                  f"let injected = abs({current('xbias.' + injector, NFET)}) * 1e9", "echo injector_na = $&injected",
                  "let node = v(xbias.x)", "echo x = $&node",
                  "let top = v(vhigh)", "echo vhigh = $&top", "let bottom = v(vlow)", "echo vlow = $&bottom",
                  "let supply = -i(vdd) * 1e6", "echo idd_ua = $&supply"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
    if not figures["injector_na"] <= RELEASE_SHARE * figures["ib_na"]:
        return [f"the injector still carries {figures['injector_na']:.3g} nA with the bias running at {figures['ib_na']:.3g} nA"]
    return []


def run(netlist, specification, folder, corners=CORNERS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: the extracted netlist is missing (run `make extract`)")
    diodes, injector = probes(netlist.read_text())
    chosen = [specification.corner(name) for name in corners]
    jobs = []
    for corner in chosen:
        for dead in (False, True):
            text = deck(netlist, corner, specification.kit, diodes, injector, dead)
            jobs.append(lambda text=text, name=f"{corner.name}_{'dead' if dead else 'live'}":
                        ngspice.run(text, Path(folder), name))
    results = devices.parallel(jobs)

    # Check the live operating points against the rails
    for corner in chosen:
        log = Path(folder) / f"{corner.name}_live.log"
        ngspice.check_rails(ngspice.read_nodes(log.read_text()), (0.0, corner.vdd))

    # Report and judge each corner
    print("| corner | I_B (nA) | vhigh (V) | vlow (V) | I_VDD (uA) | x (V) | injector live (nA) "
          "| pbias held (nA) | nbias held (nA) | injector held (nA) | dead_drive_na |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    faults, measured = [], {}
    for index, corner in enumerate(chosen):
        live, dead = results[2 * index], results[2 * index + 1]
        for name in ("ib_na", "vhigh", "vlow", "idd_ua", "x"):
            if name not in live:
                raise ToolError(f"the live run at {corner.name} printed no {name}")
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
