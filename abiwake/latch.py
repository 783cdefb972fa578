"""SR latch testbench"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

from . import celltest, ngspice, report, spec, testbench, timing_ramp
from .errors import AbiwakeError, InputError, ToolError

LATCH_PORTS = ("VDD", "VSS", "set", "reset", "q", "qb", "CLK")
BIAS_PORTS = ("VDD", "VSS", "pbias", "nbias", "vhigh", "vlow")
TEMPLATE = "sr_latch"

SUPPLIES = (2.5, 3.3, 5.0)

# Both-asserted schedule: (name, set, reset, expected q, expected qb), one phase each
PHASES = (
    ("set", 1, 0, 1, 0),
    ("both after set", 1, 1, 0, 0),
    ("reset released first", 1, 0, 1, 0),
    ("neither after set", 0, 0, 1, 0),
    ("reset", 0, 1, 0, 1),
    ("both after reset", 1, 1, 0, 0),
    ("set released first", 0, 1, 0, 1),
    ("neither after reset", 0, 0, 0, 1),
)

LOW_SHARE = 0.1
HIGH_SHARE = 0.9
OTHER_PATH_MAX = 0.01
DRIVE_MIN = 0.9
RAILS_AGREE = 0.01

DELAYS = (
    ("set_qb_fall", "set", True, "qb", False),
    ("set_q_rise", "set", True, "q", True),
    ("reset_q_fall", "reset", True, "q", False),
    ("reset_qb_rise", "reset", True, "qb", True),
    ("q_clk_rise", "q", True, "clk", True),
    ("q_clk_fall", "q", False, "clk", False),
    ("set_clk_rise", "set", True, "clk", True),
    ("reset_clk_fall", "reset", True, "clk", False),
)
DRIVES = ("delay", "both")
DELAY_FIGURES = tuple(f"{key}_ns" for key, *_ in DELAYS) + ("clk_rise_ns", "clk_fall_ns", "charge_pc",
                                                             "clk_load_pc", "cell_pc", "mean_na")
PHASE_FIGURES = ("set", "reset", "q", "qb", "clk", "steer_na", "dump_na", "source_na", "sink_na", "net_na")
START_FIGURES = ("op_pbias", "tran_pbias")

# Agreement with an earlier run: delays to 1 ps, levels to 1 mV, charge and currents to ngspice's reltol
# (and its abstol of 1 pA)
DELAY_AGREE_NS = 1e-3
LEVEL_AGREE = 1e-3
RELTOL = 1e-3
ABSTOL_NA = 1e-3


# Netlists

@dataclasses.dataclass(frozen=True)
class Netlists:
    latch: Path
    ramp: Path
    bias: Path
    ports: dict
    steer: str
    dump: str
    sources: tuple
    sinks: tuple


def ramp_roles(text, cell="timing_ramp"):
    """The steering pair (MPP onto ramp, MPR into the dump), the source copies and the sink copies."""
    picked = timing_ramp.roles(text, cell)
    names = {role: [device.instance for device in picked if device.role == role] for role in timing_ramp.MODELS}
    for role, wanted in (("pass", "a pfet gated by qb from up to ramp"),
                         ("dump", "a pfet gated by VSS from up to the dump")):
        if len(names[role]) != 1:
            raise InputError(f"{cell} has {len(names[role])} devices where exactly one {wanted} is due")
    return {"steer": names["pass"], "dump": names["dump"], "source": names["source"], "sink": names["sink"]}


def netlists(latch, ramp, bias):
    paths = [Path(latch), Path(ramp), Path(bias)]
    for path, cell in zip(paths, ("sr_latch", "timing_ramp", "beta_bias")):
        if not path.is_file():
            raise InputError(f"{path}: the netlist of {cell} is missing")
    latch_ports, _ = celltest.with_ports(paths[0].read_text(), "sr_latch", LATCH_PORTS)
    ramp_ports, _ = celltest.with_ports(paths[1].read_text(), "timing_ramp", timing_ramp.PORTS)
    bias_ports, _ = celltest.with_ports(paths[2].read_text(), "beta_bias", BIAS_PORTS)
    roles = ramp_roles(paths[1].read_text())
    return Netlists(*paths, {"sr_latch": latch_ports, "timing_ramp": ramp_ports, "beta_bias": bias_ports},
                    roles["steer"][0], roles["dump"][0], tuple(roles["source"]), tuple(roles["sink"]))


def instance(name, cell, ports, nets):
    """One subcircuit instance line, wired by port name in the order the subcircuit gives."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise InputError(f"the bench has no net for the ports {', '.join(unknown)} of {cell}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


# Deck

def supply_corners(specification, supplies=SUPPLIES):
    base = specification.corner("tt")
    return [dataclasses.replace(base, name=f"tt_{spec.supply_name(vdd)}", vdd=float(vdd))
            for vdd in supplies]


def probes(cells):
    """The drain current vectors of the steering pair, the source copies and the sink copies, by role."""
    groups = {"steer": [(cells.steer, "pass")], "dump": [(cells.dump, "dump")],
              "source": [(name, "source") for name in cells.sources], "sink": [(name, "sink") for name in cells.sinks]}
    return {group: [ngspice.device_vector(f"xramp.{name}", timing_ramp.MODELS[role], "id") for name, role in members]
            for group, members in groups.items()}


def deck(cells, corner, kit):
    """The testbench of one corner: both drives, each from its own operating point."""
    ports = cells.ports
    guesses = celltest.bias_guesses(corner)
    guesses.update({"q": 0.0, "qb": corner.vdd, "clk": 0.0})
    instances = {
        "bias": instance("xbias", "beta_bias", ports["beta_bias"],
                         {"VDD": "vdd", "VSS": "0", "pbias": "pbias", "nbias": "nbias", "vhigh": "vhigh",
                          "vlow": "vlow"}),
        "ramp": instance("xramp", "timing_ramp", ports["timing_ramp"],
                         {"VDD": "vdd", "VSS": "0", "pbias": "pbias", "nbias": "nbias", "qb": "qb", "ramp": "ramp"}),
        "latch": instance("xlatch", "sr_latch", ports["sr_latch"],
                          {"VDD": "vdd_latch", "VSS": "0", "set": "set", "reset": "reset", "q": "q", "qb": "qb",
                           "CLK": "clk"}),
    }
    schedule = {"set": [phase[1] for phase in PHASES], "reset": [phase[2] for phase in PHASES]}
    return testbench.render(TEMPLATE, corner=corner, library=ngspice.library(kit, corner.process),
                            bias=cells.bias.resolve(), ramp=cells.ramp.resolve(), latch=cells.latch.resolve(),
                            instances=instances, nodeset=celltest.nodeset(guesses), schedule=schedule,
                            delays=DELAYS, probes=probes(cells))


# Log

def drives(text, where):
    """The log of each drive, from its marker line to the next, with the node listing of its operating point
    taken out, and the nodes of that listing."""
    lines = text.splitlines()
    markers = [f"drive {name}" for name in DRIVES]
    found = [index for index, line in enumerate(lines) if line.strip() in markers]
    if [lines[index].strip() for index in found] != markers:
        raise ToolError(f"{where}: the log does not hold the {' and '.join(DRIVES)} runs once each, in order")
    parts = {}
    for name, begin, end in zip(DRIVES, found, found[1:] + [len(lines)]):
        part = "\n".join(lines[begin + 1:end])
        nodes = ngspice.read_nodes(part)
        listing = part.index(ngspice.NODES_BEGIN), part.index(ngspice.NODES_END) + len(ngspice.NODES_END)
        parts[name] = part[:listing[0]] + part[listing[1]:], nodes
    return parts


def read_corner(text, corner, where):
    """The delay row and the both-asserted row of one corner from its log."""
    testbench.check_log(text, where)
    parts = drives(text, where)
    for name, (part, nodes) in parts.items():
        try:
            ngspice.check_rails(nodes, (0.0, corner.vdd))
        except ToolError as error:
            raise ToolError(f"{where}: the {name} run: {error}") from None

        # Check that the transient starts where the operating point lies
        start = ngspice.required_figures(part, START_FIGURES)
        if abs(start["tran_pbias"] - start["op_pbias"]) > RAILS_AGREE:
            raise ToolError(f"the {name} run at {corner.name} starts with pbias at {start['tran_pbias']:.4f} V, "
                            f"away from the operating point's {start['op_pbias']:.4f} V")

    delay = testbench.points(parts["delay"][0], DELAY_FIGURES, f"{where} (delay run)")
    if len(delay) != 1:
        raise ToolError(f"{where}: the delay run printed {len(delay)} points where one is due")
    phases = testbench.points(parts["both"][0], PHASE_FIGURES, f"{where} (both-asserted run)")
    if len(phases) != len(PHASES):
        raise ToolError(f"{where}: the both-asserted run printed {len(phases)} phases where {len(PHASES)} are due")

    delay_row = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, **delay[0]}
    rows = [{"phase": name, "q_due": q_due, "qb_due": qb_due, **figures}
            for (name, _, _, q_due, qb_due), figures in zip(PHASES, phases)]
    return delay_row, {"corner": corner.name, "vdd": corner.vdd, "phases": rows}


def simulate(cells, corner, kit, folder):
    """Runs the deck of one corner in its own folder and reads its rows."""
    folder = Path(folder)
    text = testbench.run(deck(cells, corner, kit), folder, TEMPLATE)
    return read_corner(text, corner, str(folder / f"{TEMPLATE}.sp"))


# Verdicts

def level(value, vdd):
    """0 or 1 for a node within 10 % of a rail, None in between."""
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ToolError(f"a node voltage can't be read: {value!r}")
    if value <= LOW_SHARE * vdd:
        return 0
    if value >= HIGH_SHARE * vdd:
        return 1
    return None


def _number(row, key):
    where = row.get("phase", row.get("corner", "?"))
    if key not in row:
        raise ToolError(f"{where} lacks {key}")
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ToolError(f"{key} of {where} is not a number: {value!r}")
    return float(value)


def path(row):
    """Which path carries the source ("ramp" through MPP or "dump" through MPR) and the other's share."""
    steer, dump = abs(_number(row, "steer_na")), abs(_number(row, "dump_na"))
    carried, other = (steer, dump) if steer >= dump else (dump, steer)
    if carried <= 0:
        return None, math.inf
    return ("ramp" if steer >= dump else "dump"), other / carried


def _due(row, key):
    value = row.get(key)
    if isinstance(value, bool) or value not in (0, 1):
        raise ToolError(f"the phase {row.get('phase', '?')} gives no due state {key} (0 or 1): {value!r}")
    return int(value)


def judge_phase(row, vdd):
    """Faults of one phase: latch states, exactly one path for the source, and a driven ramp."""
    faults = []

    # Check the states against the schedule
    states = {}
    for node in ("q", "qb", "clk"):
        states[node] = level(_number(row, node), vdd)
        if states[node] is None:
            faults.append(f"{node} sits at {row[node]:.3f} V, between the rails")
    q_due, qb_due = _due(row, "q_due"), _due(row, "qb_due")
    for node, due in (("q", q_due), ("qb", qb_due), ("clk", q_due)):
        if states[node] is not None and states[node] != due:
            faults.append(f"{node} is {'high' if states[node] else 'low'} where {'high' if due else 'low'} is due")

    # Check the steering of the source
    carrier, share = path(row)
    source, sink, net = _number(row, "source_na"), _number(row, "sink_na"), _number(row, "net_na")
    if carrier is None:
        faults.append("neither MPP nor MPR carries the source current")
        return faults
    if not share < OTHER_PATH_MAX:
        faults.append(f"the source current flows on both paths (the lesser carries {share * 100:.2f} % of the "
                      f"greater)")
    if states["qb"] is not None:
        wanted = "ramp" if states["qb"] == 0 else "dump"
        if carrier != wanted:
            faults.append(f"the source goes into the {carrier} with qb {'high' if states['qb'] else 'low'}")

    # Check that the ramp is driven, up by I_S - I_dn or down by I_dn
    expected = source - sink if carrier == "ramp" else -sink
    if not (net * expected > 0 and abs(net) >= DRIVE_MIN * abs(expected)):
        faults.append(f"the net current into ramp is {net:.1f} nA where {expected:.1f} nA is due "
                      f"(at least {DRIVE_MIN * 100:.0f} % of it)")
    return faults


def judge(both_rows):
    """Faults of every both-asserted run, named by corner and phase."""
    if not both_rows:
        raise ToolError("no both-asserted run was made")
    faults = []
    for corner in both_rows:
        rows = corner.get("phases")
        if not isinstance(rows, list) or len(rows) != len(PHASES):
            raise ToolError(f"the both-asserted run at {corner.get('corner', '?')} lacks phases "
                            f"({len(PHASES)} are due)")
        vdd = _number(corner, "vdd")
        for row in rows:
            faults += [f"{corner.get('corner', '?')}: {row.get('phase', '?')}: {fault}"
                       for fault in judge_phase(row, vdd)]
    return faults


# Tables

def _volts(value):
    # Print a rail as 0.000, never as -0.000
    return f"{round(value, 3) + 0.0:.3f}"


def tables(delay_rows, both_rows):
    lines = ["Delays at 50 % of VDD (ns), tt, 27 C, 100 fF on CLK", "",
             "| VDD (V) | set to qb fall | set to q rise | reset to q fall | reset to qb rise | q to CLK rise "
             "| q to CLK fall | set to CLK rise | reset to CLK fall | CLK rise 10-90 % | CLK fall 90-10 % |",
             "| --- " * 11 + "|"]
    keys = DELAY_FIGURES[:len(DELAYS) + 2]
    for row in delay_rows:
        lines.append(f"| {row['vdd']:.1f} | " + " | ".join(f"{row[key]:.2f}" for key in keys) + " |")
    lines += ["", "VDD charge per period (10 us, the second), including the 100 fF on CLK", "",
              "| VDD (V) | charge (pC) | CLK load C VDD (pC) | rest of the cell (pC) | mean at 98 kHz (nA) |",
              "| --- " * 5 + "|"]
    for row in delay_rows:
        lines.append(f"| {row['vdd']:.1f} | {row['charge_pc']:.4f} | {row['clk_load_pc']:.4f} | {row['cell_pc']:.4f} "
                     f"| {row['mean_na']:.2f} |")
    lines += ["", "Both inputs asserted, ramp held at 0.7 V (currents in nA, voltages in V)", "",
              "| VDD (V) | phase | set | reset | q | qb | CLK | MPP (source to ramp) | MPR (source to dump) "
              "| I_S | I_dn | net into ramp | path |", "| --- " * 13 + "|"]
    for corner in both_rows:
        for row in corner["phases"]:
            carrier, _ = path(row)
            lines.append(f"| {corner['vdd']:.1f} | {row['phase']} | {_volts(row['set'])} | {_volts(row['reset'])} "
                         f"| {_volts(row['q'])} | {_volts(row['qb'])} | {_volts(row['clk'])} | {row['steer_na']:.3g} "
                         f"| {row['dump_na']:.3g} "
                         f"| {row['source_na']:.1f} | {row['sink_na']:.1f} | {row['net_na']:.1f} | {carrier} |")
    return "\n".join(lines) + "\n"


# Agreement with an earlier run

def tolerance(figure, old_row):
    if figure.endswith("_ns"):
        return DELAY_AGREE_NS
    if figure == "clk_load_pc":
        return 1e-6
    if figure in ("charge_pc", "cell_pc"):
        return RELTOL * abs(_number(old_row, "charge_pc"))
    if figure == "mean_na":
        return RELTOL * abs(_number(old_row, figure))
    if figure.endswith("_na"):
        return RELTOL * abs(_number(old_row, figure)) + ABSTOL_NA
    return LEVEL_AGREE


def _paired(old, new, what):
    if not isinstance(old, list) or not isinstance(new, list) or not old:
        raise ToolError(f"the runs give no {what} to compare")
    if len(old) != len(new):
        raise ToolError(f"the runs give {len(old)} and {len(new)} {what}")
    return zip(old, new)


def agreement(old, new):
    """Every figure of two runs side by side, as (corner, phase, figure, old, new, tolerance) rows."""
    rows = []
    for old_row, new_row in _paired(old.get("delays"), new.get("delays"), "delay rows"):
        if old_row.get("corner") != new_row.get("corner"):
            raise ToolError(f"the delay rows of {old_row.get('corner')} and {new_row.get('corner')} do not pair")
        rows += [(old_row["corner"], "", figure, _number(old_row, figure), _number(new_row, figure),
                  tolerance(figure, old_row)) for figure in DELAY_FIGURES]
    for old_corner, new_corner in _paired(old.get("both"), new.get("both"), "both-asserted runs"):
        corner = old_corner.get("corner")
        if corner != new_corner.get("corner"):
            raise ToolError(f"the both-asserted runs of {corner} and {new_corner.get('corner')} do not pair")
        for old_row, new_row in _paired(old_corner.get("phases"), new_corner.get("phases"), f"phases at {corner}"):
            if old_row.get("phase") != new_row.get("phase"):
                raise ToolError(f"the phases {old_row.get('phase')} and {new_row.get('phase')} at {corner} do not pair")
            rows += [(corner, old_row["phase"], figure, _number(old_row, figure), _number(new_row, figure),
                      tolerance(figure, old_row)) for figure in PHASE_FIGURES]
    return rows


def disagreements(rows):
    return report.moves([(f"{corner}: {phase + ': ' if phase else ''}{figure}", old, new, limit)
                         for corner, phase, figure, old, new, limit in rows])


def agreement_table(rows):
    """The rows as a reStructuredText table."""
    cells = [("corner", "phase", "figure", "old", "new", "difference", "tolerance")]
    cells += [(corner, phase or "delay run", figure, f"{old:.6g}", f"{new:.6g}", f"{new - old:+.3g}", f"{limit:.3g}")
              for corner, phase, figure, old, new, limit in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(cells[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the latch table is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: the latch table is not JSON ({error})") from None


def compare(old_path, new_path, output):
    """Writes the table of every figure of two runs and returns the figures outside their tolerance."""
    rows = agreement(read_table(old_path), read_table(new_path))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(agreement_table(rows))
    print(f"latch: compared {len(rows)} figures of {old_path} and {new_path} into {output}")
    return disagreements(rows)


# Runs

def supply_list(text):
    try:
        supplies = [float(word) for word in text.split(",")]
    except ValueError:
        raise InputError(f"the supplies must be numbers in V, not {text!r}") from None
    if not all(math.isfinite(vdd) and vdd > 0 for vdd in supplies) or len(set(supplies)) != len(supplies):
        raise InputError(f"the supplies must be distinct positive voltages, not {text!r}")
    return supplies


def run(cells, specification, folder, supplies=SUPPLIES):
    corners = supply_corners(specification, supplies)
    jobs = [lambda corner=corner: simulate(cells, corner, specification.kit, Path(folder) / corner.name)
            for corner in corners]
    print(f"latch: running one deck a corner at {', '.join(corner.name for corner in corners)}")
    results = testbench.side_by_side(jobs)
    for corner in corners:
        print(f"latch: measured {corner.name}")
    return [delay for delay, _ in results], [both for _, both in results]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.latch",
                                     description="Delays, supply charge and both-asserted states of sr_latch")
    parser.add_argument("netlist", nargs="?", help="the latch's netlist, such as build/schematic/sr_latch.spice")
    parser.add_argument("--ramp", default="build/schematic/timing_ramp.spice", help="the netlist of timing_ramp")
    parser.add_argument("--bias", default="build/extracted/beta_bias.spice", help="the netlist of beta_bias")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/sr_latch/runs", help="run folders, one for each corner")
    parser.add_argument("--table", default="build/sr_latch/latch", help="table stem; .md and .json are written")
    parser.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES),
                        help="comma-separated supplies in V at tt, 27 C")
    parser.add_argument("--compare", metavar="OLD_JSON",
                        help="instead of running, compare the table's figures with an earlier run's and write them "
                             "side by side to STEM.compare.rst")
    arguments = parser.parse_args(argv)

    # Compare two runs
    if arguments.compare:
        try:
            faults = compare(arguments.compare, Path(arguments.table).with_suffix(".json"),
                             Path(arguments.table).with_suffix(".compare.rst"))
        except AbiwakeError as error:
            print(f"latch: {error}", file=sys.stderr)
            return 2
        return report.verdict("latch", faults)

    # Run the testbench
    if not arguments.netlist:
        parser.error("the latch's netlist is needed for a run")
    try:
        supplies = supply_list(arguments.supplies)
        specification = spec.load(arguments.spec)
        cells = netlists(arguments.netlist, arguments.ramp, arguments.bias)
        print(f"latch: testing {arguments.netlist} with {arguments.ramp} on {arguments.bias}")
        delay_rows, both_rows = run(cells, specification, arguments.folder, supplies)
        text = tables(delay_rows, both_rows)
        faults = judge(both_rows)
    except AbiwakeError as error:
        print(f"latch: {error}", file=sys.stderr)
        return 2
    print(text)
    report.write_tables(arguments.table, text, {"netlist": arguments.netlist, "ramp": arguments.ramp,
                                                "bias": arguments.bias, "delays": delay_rows, "both": both_rows},
                        "latch")
    return report.verdict("latch", faults)


if __name__ == "__main__":
    sys.exit(main())
