"""SR latch testbench"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import celltest, devices, ngspice, report, spec, timing_ramp, waves
from .errors import AbiwakeError, InputError, MeasureError, ToolError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
LATCH_PORTS = ("VDD", "VSS", "set", "reset", "q", "qb", "CLK")
BIAS_PORTS = ("VDD", "VSS", "pbias", "nbias", "vhigh", "vlow")

SUPPLIES = (2.5, 3.3, 5.0)
PERIOD = 10e-6
FREQUENCY = 98e3
EDGE = 20e-9
PULSE = 0.75e-6
SET_AT = 1e-6
RESET_AT = 6e-6
PERIODS = 2
CLK_LOAD = 100e-15
RAMP_HELD = 0.7
MAX_STEP = 5e-9
GRID = 50e-12
GRID_SPAN = (-2e-9, 40e-9)

# Both-asserted schedule: (name, set, reset, expected q, expected qb), one phase each PHASE long
PHASE = 1e-6
SAMPLE = (0.6e-6, 0.95e-6)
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
DELAY_COLUMNS = ("set", "reset", "q", "qb", "clk", "draw", "pbias")
BOTH_COLUMNS = ("set", "reset", "q", "qb", "clk", "steer", "dump", "source", "sink", "net", "pbias")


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


# Bench

def supply_corners(specification, supplies=SUPPLIES):
    base = specification.corner("tt")
    return [dataclasses.replace(base, name=f"tt_{spec.supply_name(vdd)}", vdd=float(vdd))
            for vdd in supplies]


def pulse(name, node, vdd, at):
    # Keep 0.75 us between the 50 % points of the two edges
    width = PULSE - EDGE
    return f"{name} {node} 0 pulse(0 {vdd:g} {at:.6g} {EDGE:g} {EDGE:g} {width:.6g} {PERIOD:g})"


def grid():
    """An idle source whose corners hold the time step to 50 ps around every input edge of the second period.

    The latch switches in about a nanosecond, but ngspice keeps to the maximum step there (its truncation
    error does not cut the step), and it takes one maximum step for the whole run. A 50 ps maximum step
    over 21 us would be 420,000 steps, so the corners of this source, which are breakpoints, do it locally.
    """
    corners = []
    for at in (SET_AT, RESET_AT):
        for edge in (PERIOD + at, PERIOD + at + PULSE - EDGE):
            count = round((GRID_SPAN[1] - GRID_SPAN[0]) / GRID)
            corners += [edge + GRID_SPAN[0] + index * GRID for index in range(count + 1)]
    return "vgrid grid 0 pwl(0 0 " + " ".join(f"{time:.12g} 0" for time in sorted(corners)) + ")"


def wave(name, node, vdd, levels):
    """A piecewise-linear source that takes each level at the start of its phase with a 20 ns edge."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        start = (index + 1) * PHASE
        if level != points[-1][1] / vdd:
            points += [(start, points[-1][1]), (start + EDGE, level * vdd)]
    words = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    return f"{name} {node} 0 pwl({words})"


def bench(cells, corner, kit, drive):
    """The latch on its own VDD ammeter, with 100 fF on CLK and timing_ramp on qb, ramp held by a source."""
    if drive not in DRIVES:
        raise InputError(f"the bench drives the latch for {' or '.join(DRIVES)}, not {drive!r}")
    vdd = corner.vdd
    ports = cells.ports

    # Start the bias from its nodeset and the latch reset
    guesses = celltest.bias_guesses(corner)
    guesses.update({"q": 0.0, "qb": vdd, "clk": 0.0})
    lines = [f"* sr_latch testbench at {corner.name}", ngspice.library(kit, corner.process),
             f".include {cells.bias.resolve()}", f".include {cells.ramp.resolve()}",
             f".include {cells.latch.resolve()}", f".temp {corner.temp:g}", ".option gmin=1e-15",
             f"vdd vdd 0 {vdd:g}", "vsupply vdd vdd_latch 0",
             instance("xbias", "beta_bias", ports["beta_bias"],
                      {"VDD": "vdd", "VSS": "0", "pbias": "pbias", "nbias": "nbias", "vhigh": "vhigh",
                       "vlow": "vlow"}),
             instance("xramp", "timing_ramp", ports["timing_ramp"],
                      {"VDD": "vdd", "VSS": "0", "pbias": "pbias", "nbias": "nbias", "qb": "qb", "ramp": "ramp"}),
             f"vramp ramp 0 {RAMP_HELD:g}",
             instance("xlatch", "sr_latch", ports["sr_latch"],
                      {"VDD": "vdd_latch", "VSS": "0", "set": "set", "reset": "reset", "q": "q", "qb": "qb",
                       "CLK": "clk"}),
             f"cload clk 0 {CLK_LOAD:g}"]
    if drive == "delay":
        lines += [pulse("vset", "set", vdd, SET_AT), pulse("vreset", "reset", vdd, RESET_AT), grid(), "rgrid grid 0 1meg"]
    else:
        lines += [wave("vset", "set", vdd, [phase[1] for phase in PHASES]),
                  wave("vreset", "reset", vdd, [phase[2] for phase in PHASES])]
    lines.append(celltest.nodeset(guesses))
    return "\n".join(lines) + "\n"


def current(instance_name, model):
    return ngspice.device_vector(f"xramp.{instance_name}", model, "id")


def control(cells, drive):
    lines = [".control", "set num_threads=1", "op", f"echo {ngspice.NODES_BEGIN}", "print all",
             f"echo {ngspice.NODES_END}", "let start_pbias = v(pbias)", "echo pbias = $&start_pbias"]
    if drive == "delay":
        stop = (PERIODS + 0.1) * PERIOD
        lines += [f"tran {GRID:g} {stop:.6g} 0 {MAX_STEP:g}", "let draw = i(vsupply)",
                  "wrdata delay.txt v(set) v(reset) v(q) v(qb) v(clk) draw v(pbias)"]
    else:
        probes = {"steer": [(cells.steer, PFET)], "dump": [(cells.dump, PFET)],
                  "source": [(name, PFET) for name in cells.sources], "sink": [(name, NFET) for name in cells.sinks]}
        saved = " ".join(current(name, model) for group in probes.values() for name, model in group)
        stop = (len(PHASES) + 1) * PHASE
        lines += [f"save all {saved}", f"tran {GRID:g} {stop:.6g} 0 {MAX_STEP:g}"]
        for role, group in probes.items():
            lines.append(f"let {role} = " + " + ".join(f"abs({current(name, model)})" for name, model in group))
        lines += ["let net = i(vramp)",
                  "wrdata both.txt v(set) v(reset) v(q) v(qb) v(clk) steer dump source sink net v(pbias)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cells, corner, kit, folder, drive):
    """Runs one deck, checks its operating point against the rails and returns its waveforms by name."""
    folder = Path(folder)
    data = folder / f"{drive}.txt"
    data.unlink(missing_ok=True)
    printed = ngspice.run(bench(cells, corner, kit, drive) + control(cells, drive), folder, drive)
    ngspice.check_rails(ngspice.read_nodes((folder / f"{drive}.log").read_text()), (0.0, corner.vdd))
    names = DELAY_COLUMNS if drive == "delay" else BOTH_COLUMNS
    times, rows = ngspice.read_table(data, len(names), scale=True)
    columns = np.array(rows).T
    found = {name: columns[index] for index, name in enumerate(names)}
    found["time"] = np.array(times)

    # Check that the transient starts where the operating point lies
    if "pbias" not in printed:
        raise ToolError(f"the {drive} run at {corner.name} printed no pbias")
    if abs(found["pbias"][0] - printed["pbias"]) > RAILS_AGREE:
        raise ToolError(f"the {drive} run at {corner.name} starts with pbias at {found['pbias'][0]:.4f} V, away from "
                        f"the operating point's {printed['pbias']:.4f} V")
    return found


# Measurements

def edge_delay(times, source, out, vdd, source_rising, out_rising, start=0.0):
    """Time from the input's first 50 % crossing after start to the output's 50 % crossing, negative when it leads.

    An input edge of 20 ns is slow against these gates, whose trip points lie far from VDD/2, so the output
    can pass VDD/2 before the input does. Search it from the input's 10 % (or 90 %) crossing up to the
    input's next 50 % crossing.
    """
    half = vdd / 2
    edges = [edge for edge in waves.crossings(times, source, half, "input") if edge.time > start]
    wanted = [edge for edge in edges if edge.rising == source_rising]
    direction = "rising" if source_rising else "falling"
    if not wanted:
        raise MeasureError(f"the input never crosses {half:g} V {direction} after {start * 1e6:g} us")
    crossing = wanted[0]
    later = [edge.time for edge in edges if edge.time > crossing.time]
    limit = later[0] if later else math.inf
    onset_level = (LOW_SHARE if source_rising else HIGH_SHARE) * vdd
    onsets = [edge.time for edge in waves.crossings(times, source, onset_level, "input")
              if edge.rising == source_rising and edge.time <= crossing.time]
    onset = onsets[-1] if onsets else times[0]
    answers = [edge for edge in waves.crossings(times, out, half, "output")
               if onset < edge.time < limit and edge.rising == out_rising]
    if not answers:
        sense = "rise" if out_rising else "fall"
        raise MeasureError(f"the output does not {sense} through {half:g} V on the input edge "
                           f"{direction} at {crossing.time * 1e6:.3f} us")
    return answers[0].time - crossing.time


def transition(times, values, vdd, rising, start=0.0):
    """10 to 90 % rise or 90 to 10 % fall time of the first such edge after start."""
    low, high = LOW_SHARE * vdd, HIGH_SHARE * vdd
    if rising:
        return waves.delay(times, values, values, low, high, True, True, start)
    return waves.delay(times, values, values, high, low, False, False, start)


def charge(times, current, start, stop):
    """Charge a current carries between start and stop."""
    return waves.mean(times, current, start, stop, "supply current") * (stop - start)


def delays(found, vdd, start=PERIOD):
    """Every delay of the table in ns, from the edges of the second period."""
    times = found["time"]
    figures = {}
    for key, source, source_rising, out, out_rising in DELAYS:
        figures[f"{key}_ns"] = edge_delay(times, found[source], found[out], vdd, source_rising, out_rising,
                                          start) * 1e9
    figures["clk_rise_ns"] = transition(times, found["clk"], vdd, True, start) * 1e9
    figures["clk_fall_ns"] = transition(times, found["clk"], vdd, False, start) * 1e9
    return figures


def supply_charge(found, vdd, start=PERIOD):
    """Charge drawn from VDD over one period after the first, and what it comes to at 98 kHz."""
    total = charge(found["time"], found["draw"], start, start + PERIOD)
    load = CLK_LOAD * vdd
    return {"charge_pc": total * 1e12, "clk_load_pc": load * 1e12, "cell_pc": (total - load) * 1e12,
            "mean_na": total * FREQUENCY * 1e9}


def phases(found):
    """Mean of every waveform over the settled end of each phase of the both-asserted schedule."""
    times = found["time"]
    rows = []
    for index, (name, _, _, q_due, qb_due) in enumerate(PHASES):
        begin = (index + 1) * PHASE
        window = (begin + SAMPLE[0], begin + SAMPLE[1])
        row = {"phase": name, "q_due": q_due, "qb_due": qb_due}
        for key in ("set", "reset", "q", "qb", "clk"):
            row[key] = waves.mean(times, found[key], *window, key)
        for key in ("steer", "dump", "source", "sink", "net"):
            row[f"{key}_na"] = waves.mean(times, found[key], *window, key) * 1e9
        rows.append(row)
    return rows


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
    keys = [f"{key}_ns" for key, *_ in DELAYS] + ["clk_rise_ns", "clk_fall_ns"]
    for row in delay_rows:
        lines.append(f"| {row['vdd']:.1f} | " + " | ".join(f"{row[key]:.2f}" for key in keys) + " |")
    lines += ["", f"VDD charge per period ({PERIOD * 1e6:g} us, the second), including the 100 fF on CLK", "",
              "| VDD (V) | charge (pC) | CLK load C VDD (pC) | rest of the cell (pC) | mean at 98 kHz (nA) |",
              "| --- " * 5 + "|"]
    for row in delay_rows:
        lines.append(f"| {row['vdd']:.1f} | {row['charge_pc']:.4f} | {row['clk_load_pc']:.4f} | {row['cell_pc']:.4f} "
                     f"| {row['mean_na']:.2f} |")
    lines += ["", f"Both inputs asserted, ramp held at {RAMP_HELD:g} V (currents in nA, voltages in V)", "",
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
    jobs = []
    for corner in corners:
        for drive in DRIVES:
            jobs.append(lambda corner=corner, drive=drive:
                        simulate(cells, corner, specification.kit, Path(folder) / f"{corner.name}_{drive}", drive))
    print(f"latch: running {len(jobs)} decks at {', '.join(corner.name for corner in corners)}")
    results = devices.parallel(jobs)

    # Measure each supply from its two decks
    delay_rows, both_rows = [], []
    for index, corner in enumerate(corners):
        found, both = results[2 * index], results[2 * index + 1]
        row = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}
        row.update(delays(found, corner.vdd))
        row.update(supply_charge(found, corner.vdd))
        delay_rows.append(row)
        both_rows.append({"corner": corner.name, "vdd": corner.vdd, "phases": phases(both)})
        print(f"latch: measured {corner.name}")
    return delay_rows, both_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.latch",
                                     description="Delays, supply charge and both-asserted states of sr_latch")
    parser.add_argument("netlist", help="the latch's netlist, such as build/schematic/sr_latch.spice")
    parser.add_argument("--ramp", default="build/schematic/timing_ramp.spice", help="the netlist of timing_ramp")
    parser.add_argument("--bias", default="build/extracted/beta_bias.spice", help="the netlist of beta_bias")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/sr_latch/runs", help="run folders, one for each deck")
    parser.add_argument("--table", default="build/sr_latch/latch", help="table stem; .md and .json are written")
    parser.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES),
                        help="comma-separated supplies in V at tt, 27 C")
    arguments = parser.parse_args(argv)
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
