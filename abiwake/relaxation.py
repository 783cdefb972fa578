"""Relaxation question of the block"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import block, celltest, ngspice, rails, report, spec, testbench
from .errors import AbiwakeError, InputError, ToolError
from .loops import corners_of

COPY = "relax_osc_held"
RAMP_CELL = "timing_ramp"
BIAS_CELL = "beta_bias"
SENSED = "timing_ramp_sensed"
EXPOSED = ("ramp", "q", "qb", "set", "reset", "vhigh", "vlow")
FETS = (celltest.NFET, celltest.PFET)
TEMPLATE = "relaxation"
INSTANCE = "xheld"

# A point that drives 1 nA or less into C_T in the due sense counts as a place where the block can rest. This is
# the same figure as the balance allowed at ramp.
REST_MIN = 1e-9
RESIDUAL_MAX = 1e-9
FALLBACK = "transient op started"

# q and qb count as a latch state within a tenth of the supply of their rails
LEVEL_SHARE = 0.1

# Step of ramp. Against 1 mV at all 19 corners, 2 mV moved no least current by more than 0.012 % (ss_cold_2v5,
# down), no flip by more than 0.5 mV and no place of a least current by more than one step, and cut the run from
# 4.0 to 2.9 min with two runs at a time.
STEP = 0.002
OPERATING_POINT_ITERATIONS = 500
SWEEP_ITERATIONS = 200

# Both directions start between the thresholds and run outwards, so that every comparator edge on the way asserts
# set or reset and forces the latch. ngspice's DC sweep starts each point from the two previous ones extrapolated
# (the BSIM4 predictor), so the point after a comparator output snaps starts far from any solution. Swept from
# 0 V up, the ff_hot_5v0 block lost q as set released at vlow and Newton settled on the latch's balance point,
# q = qb = 2.06 V, at 1 and 0.5 mV steps alike.
DIRECTIONS = {"up": True, "down": False}

# The latch takes its nodeset only if the bias barely moves once the nodesets are let go. From celltest's guesses
# (nbias 0.65 V, where tt_cold settles at 0.77 V) Newton's first free step left the latch in the wrong state in 6
# of the 38 sweeps, all at -40 C, so an operating point of the bias comes first and the sweeps start from its
# nodes to 1 uV.
BIAS = "bias"
SEGMENTS = ("below", "above")


# Netlist of the held block

@dataclasses.dataclass(frozen=True)
class Sense:
    instance: str
    index: int
    source: str

    @property
    def net(self):
        return f"{self.source}_net"


@dataclasses.dataclass(frozen=True)
class Bench:
    copies: tuple[str, ...]
    ports: tuple[str, ...]
    senses: tuple[Sense, ...]
    sense_vectors: tuple[str, ...]
    bias_nets: dict


def ramp_senses(text, cell=RAMP_CELL):
    """One sense for each diffusion on ramp of a transistor in the cell, drain or source alike, since extraction
    may swap them."""
    ports, found = celltest.instances(text, cell)
    if "ramp" not in ports:
        raise InputError(f"the subcircuit {cell} has no port ramp")
    senses = []
    for name, nodes, model in found:
        if model not in FETS or len(nodes) != 4:
            continue
        for index in (0, 2):
            if nodes[index] == "ramp":
                senses.append(Sense(name, index, f"vsense{len(senses) + 1}"))
    if not senses:
        raise InputError(f"{cell} has no transistor with a diffusion on ramp")
    return tuple(senses)


def sensed_copy(text, senses, cell=RAMP_CELL, name=SENSED):
    """The cell as the subcircuit name, each diffusion on ramp fed through its own 0 V source.

    Every other element stays on ramp, so its current shows in the Kirchhoff residual at ramp.
    """
    moves = {}
    for sense in senses:
        moves.setdefault(sense.instance, {})[sense.index + 1] = sense.net
    lines, inside = [], False
    for line in celltest.joined(text):
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                inside = True
                lines.append(" ".join([".subckt", name, *words[2:]]))
            continue
        if words and words[0].lower() == ".ends":
            lines += [f"{sense.source} ramp {sense.net} 0" for sense in senses]
            lines.append(".ends")
            return "\n".join(lines) + "\n"
        if words and words[0] in moves:
            for index, net in moves[words[0]].items():
                words[index] = net
            line = " ".join(words)
        lines.append(line)
    raise InputError(f"the subcircuit {cell} has no .ends")


def deck_net(net, top_ports):
    """The deck's name of a net of the top cell."""
    if net in EXPOSED or net in top_ports:
        return {"VDD": "vdd", "VSS": "0"}.get(net, net.lower())
    return f"{INSTANCE}.{net}".lower()


def bench(text):
    """The copies, instance ports and sense vectors of the held block."""
    top_ports, found = block.top_cell(text)
    for port in ("VDD", "VSS"):
        if port not in top_ports:
            raise InputError(f"the top cell {block.TOP} has no port {port}")
    placed = {cell: [(instance, nodes) for instance, nodes, placed_cell, _ in found if placed_cell == cell]
              for cell in (RAMP_CELL, BIAS_CELL)}
    for cell, instances in placed.items():
        if len(instances) != 1:
            raise InputError(f"the top cell {block.TOP} places {cell} {len(instances)} times where once is due")
    (ramp_instance, _), = placed[RAMP_CELL]
    (bias_instance, bias_nodes), = placed[BIAS_CELL]

    # Map the bias ports to the deck's nets for the nodeset
    bias_ports, _ = celltest.instances(text, BIAS_CELL)
    if len(bias_ports) != len(bias_nodes):
        raise InputError(f"{bias_instance} names {len(bias_nodes)} nodes for the {len(bias_ports)} ports of "
                         f"{BIAS_CELL}")
    bias_nets = {port: deck_net(net, top_ports) for port, net in zip(bias_ports, bias_nodes)}
    missing = [port for port in ("pbias", "nbias", "vhigh", "vlow") if port not in bias_nets]
    if missing:
        raise InputError(f"the subcircuit {BIAS_CELL} lacks the ports {', '.join(missing)}")
    bias_nets["instance"] = bias_instance.lower()

    senses = ramp_senses(text)
    held = block.copy(text, COPY, expose=EXPOSED, cells={ramp_instance: (SENSED, [])})
    ports = tuple(deck_net(port, top_ports) for port in top_ports) + EXPOSED
    vectors = tuple(f"i(v.{INSTANCE}.{ramp_instance}.{sense.source})".lower() for sense in senses)
    return Bench((sensed_copy(text, senses), held), ports, senses, vectors, bias_nets)


def start_voltage(corner, step):
    """The ramp voltage where both directions start: between the guesses of vlow and vhigh, on the step grid."""
    scale = (corner.temp + 273.15) / (celltest.GUESS_TEMP + 273.15)
    middle = (celltest.GUESS_VHIGH + celltest.GUESS_VLOW) / 2 * scale
    return round(middle / step) * step


def vector_names(held):
    return ("v(ramp)", "i(vramp)", "v(q)", "v(qb)", "v(set)", "v(reset)", "v(vhigh)", "v(vlow)", *held.sense_vectors)


def segment_ends(corner, step):
    """(name, stop, signed step) of each segment, both from the start voltage."""
    return [("below", 0.0, -step), ("above", corner.vdd, step)]


def bias_guesses(held, corner):
    """celltest's guesses of the bias nodes, by the deck's names of the nodes."""
    nets = held.bias_nets
    return celltest.bias_guesses(corner, prefix=f"{INSTANCE}.",
                                 lines={port: nets[port] for port in ("pbias", "nbias", "vhigh", "vlow")},
                                 instance=nets["instance"])


def render(held, netlist, corner, kit, step, nodeset, **context):
    return testbench.render(
        TEMPLATE, corner=corner, library=ngspice.library(kit, corner.process), netlist=Path(netlist).resolve(),
        copies=held.copies, ports=held.ports, cell=COPY, operating_point_iterations=OPERATING_POINT_ITERATIONS,
        sweep_iterations=SWEEP_ITERATIONS, start=f"{start_voltage(corner, step):.6g}", nodeset=nodeset, **context)


def bias_deck(held, netlist, corner, kit, step):
    """The deck of the bias's operating point with ramp held at the start voltage, from celltest's guesses."""
    guesses = bias_guesses(held, corner)
    return render(held, netlist, corner, kit, step, celltest.nodeset(guesses), title="bias", segments=[],
                  nodes=list(guesses), raw=BIAS)


def deck(held, netlist, corner, kit, direction, step, bias):
    """The deck of one direction: ramp swept from the start voltage down to 0 V and up to VDD, each from the
    nodeset of the bias as found and the latch in the direction's state."""
    high = DIRECTIONS[direction]
    values = {**bias, "q": corner.vdd if high else 0.0, "qb": 0.0 if high else corner.vdd}
    nodeset = ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in values.items())
    return render(held, netlist, corner, kit, step, nodeset,
                  title=f"swept {direction} with q {'high' if high else 'low'}",
                  segments=[{"name": name, "stop": f"{stop:.6g}", "step": f"{signed:.6g}"}
                            for name, stop, signed in segment_ends(corner, step)],
                  vectors=vector_names(held))


# Reading the sweeps

@dataclasses.dataclass(frozen=True)
class Sweep:
    """One direction's points in rising ramp, both segments joined at the start voltage."""
    ramp: np.ndarray
    current: np.ndarray
    residual: np.ndarray
    q: np.ndarray
    qb: np.ndarray
    set: np.ndarray
    reset: np.ndarray
    vhigh: np.ndarray
    vlow: np.ndarray
    start_q: tuple[float, float]


def read_segment(path, names, start, stop, step):
    """The named vectors of one segment, which must step ramp from start to stop on the grid."""
    vectors = ngspice.read_vectors(path, names)
    ramp = vectors["v(ramp)"]
    due = int(round(abs(stop - start) / step)) + 1
    if len(ramp) != due:
        raise ToolError(f"{path}: {len(ramp)} points where {due} are due from {start:g} to {stop:g} V")
    if not np.allclose(ramp, np.linspace(start, stop, due), rtol=0, atol=step * 1e-3):
        raise ToolError(f"{path}: ramp does not step from {start:g} to {stop:g} V by {step:g} V")
    return {name: vectors[name] for name in names}


def joined(below, above, sense_vectors):
    """One Sweep in rising ramp from the segment below the start (falling) and the one above it (rising)."""
    def column(name):
        return np.concatenate([below[name][::-1], above[name][1:]])

    current = column("i(vramp)")
    # Each sense current flows from ramp into a diffusion and i(vramp) into the holding source, so their sum is what
    # everything else on ramp supplies
    residual = current + sum((column(name) for name in sense_vectors), np.zeros_like(current))
    return Sweep(ramp=column("v(ramp)"), current=current, residual=residual, q=column("v(q)"), qb=column("v(qb)"),
                 set=column("v(set)"), reset=column("v(reset)"), vhigh=column("v(vhigh)"), vlow=column("v(vlow)"),
                 start_q=(float(below["v(q)"][0]), float(above["v(q)"][0])))


def read(log, folder, corner, held, direction, step):
    """The joined sweep of one direction and whether ngspice fell back on its transient op, once its log and the
    rails check of every node of both segments have passed."""
    folder = Path(folder)
    testbench.check_log(log, str(folder / f"{direction}.sp"))
    fallback = FALLBACK in log.lower()
    start = start_voltage(corner, step)
    segments = {}
    for name, stop, _ in segment_ends(corner, step):
        nodes, points = rails.check(folder / f"{name}.raw", corner.vdd)
        segments[name] = read_segment(folder / f"{name}.txt", vector_names(held), start, stop, step)
        print(f"relaxation: {corner.name} {direction} {name} {start:g} V, {nodes} nodes within the rails over "
              f"{points} points", flush=True)
    return joined(segments["below"], segments["above"], held.sense_vectors), fallback


def read_bias(log, folder, corner, nodes):
    """The bias nodes of the operating point by name and whether ngspice fell back on its transient op, once its
    log and the rails check of every node have passed."""
    folder = Path(folder)
    where = str(folder / f"{BIAS}.sp")
    testbench.check_log(log, where)
    nodes_checked, _ = rails.check(folder / f"{BIAS}.raw", corner.vdd)
    printed = ngspice.required_figures(log, [f"v({node})" for node in nodes], who=where)
    print(f"relaxation: {corner.name} bias found, {nodes_checked} nodes within the rails", flush=True)
    return {node: printed[f"v({node})"] for node in nodes}, FALLBACK in log.lower()


# Figures of the question

def flip_at(ramp, q, index, vdd):
    """The ramp voltage where q crosses half the supply between the samples index and index + 1."""
    share = (q[index] - vdd / 2) / (q[index] - q[index + 1])
    return float(ramp[index] + share * (ramp[index + 1] - ramp[index]))


def between_states(sweep, vdd):
    """The first point, in rising ramp, where set and reset are released and the latch is in neither state."""
    low, high = LEVEL_SHARE * vdd, (1 - LEVEL_SHARE) * vdd
    holding = (sweep.set < vdd / 2) & (sweep.reset < vdd / 2)
    stated = ((sweep.q < low) & (sweep.qb > high)) | ((sweep.q > high) & (sweep.qb < low))
    found = np.flatnonzero(holding & ~stated)
    return None if not len(found) else int(found[0])


def direction_answer(sweep, vdd, direction):
    """(figures, faults) of one direction: where the latch flips and the least drive into C_T before it."""
    rising = DIRECTIONS[direction]
    state = "high" if rising else "low"
    order = slice(None) if rising else slice(None, None, -1)
    ramp, q = sweep.ramp[order], sweep.q[order]
    drive = (sweep.current if rising else -sweep.current)[order]
    high = q > vdd / 2
    faults = []

    # Check the latch's state where the sweeps start and along them
    for value in sweep.start_q:
        if (value > vdd / 2) != rising:
            faults.append(f"the latch does not hold q {state} at the start point on the way {direction} "
                          f"(q = {value:.3g} V)")
            break
    stray = between_states(sweep, vdd)
    if stray is not None:
        faults.append(f"the latch sits between its states (q = {sweep.q[stray]:.3g} V, qb = {sweep.qb[stray]:.3g} V) "
                      f"at ramp = {sweep.ramp[stray]:.4g} V on the way {direction} with set and reset released")
    if high[0] != rising:
        faults.append(f"q starts {'low' if rising else 'high'} at ramp = {ramp[0]:.3g} V on the way {direction}")

    # Find the flip and the least drive before it
    changes = np.flatnonzero(high[:-1] != high[1:])
    end = len(ramp) if not len(changes) else int(changes[0]) + 1
    least = int(np.argmin(drive[:end]))
    flip = None if not len(changes) else flip_at(ramp, q, int(changes[0]), vdd)
    rail = "VDD" if rising else "VSS"
    if flip is None:
        faults.append(f"the latch does not flip on the way {direction}, so the block can rest against {rail}")
    elif len(changes) > 1:
        faults.append(f"the latch flips {len(changes)} times on the way {direction} where it flips once")
    resting = np.flatnonzero(drive[:end] <= REST_MIN)
    if len(resting):
        first = int(resting[0])
        where = "with no flip" if flip is None else f"before the latch flips at {flip:.4g} V"
        faults.append(f"the current {'into' if rising else 'out of'} C_T falls to {drive[least] * 1e9:.4g} nA at "
                      f"ramp = {ramp[least]:.4g} V {where}, and first to {REST_MIN * 1e9:g} nA or less at "
                      f"{ramp[first]:.4g} V, so the block can rest on the way {direction}")
    figures = {f"{direction}_least_na": float(drive[least] * 1e9), f"{direction}_least_at_v": float(ramp[least]),
               f"{direction}_flip_v": flip}
    return figures, faults


def answer(up, down, vdd, fallback):
    """The figures and faults of the question at one corner from both joined sweeps."""
    figures, faults = {}, []
    for direction, sweep in (("up", up), ("down", down)):
        found, failed = direction_answer(sweep, vdd, direction)
        figures.update(found)
        faults += failed

    # Read the thresholds where the latch flips
    for direction, sweep, name in (("up", up, "vhigh"), ("down", down, "vlow")):
        flip = figures[f"{direction}_flip_v"]
        figures[f"{name}_v"] = None if flip is None else float(np.interp(flip, sweep.ramp, getattr(sweep, name)))

    # Find the largest residual at ramp over both sweeps
    worst = max((("up", up), ("down", down)), key=lambda pair: float(np.max(np.abs(pair[1].residual))))
    direction, sweep = worst
    index = int(np.argmax(np.abs(sweep.residual)))
    residual = float(sweep.residual[index])
    figures.update(residual_na=residual * 1e9, residual_at_v=float(sweep.ramp[index]), residual_direction=direction,
                   fallback=bool(fallback))
    if not abs(residual) <= RESIDUAL_MAX:
        faults.append(f"{abs(residual) * 1e9:.4g} nA is left unbalanced at ramp = {sweep.ramp[index]:.4g} V on the way "
                      f"{direction}, more than {RESIDUAL_MAX * 1e9:g} nA")
    if fallback:
        faults.append("an operating point converged only through ngspice's transient op")
    return figures, faults


# Runs

def find_bias(held, netlist, corner, kit, step, folder):
    """Runs the bias's operating point of one corner in its own folder and reads it."""
    folder = Path(folder) / corner.name / BIAS
    (folder / f"{BIAS}.raw").unlink(missing_ok=True)
    log = testbench.run(bias_deck(held, netlist, corner, kit, step), folder, BIAS)
    return read_bias(log, folder, corner, list(bias_guesses(held, corner)))


def sweep(held, netlist, corner, kit, direction, step, bias, folder):
    """Runs one direction of one corner in its own folder and reads it."""
    folder = Path(folder) / corner.name / direction

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for name in SEGMENTS:
        for suffix in (".raw", ".txt"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)
    log = testbench.run(deck(held, netlist, corner, kit, direction, step, bias), folder, direction)
    return read(log, folder, corner, held, direction, step)


def run(netlist, specification, folder, names=None, step=STEP, jobs=None):
    """The relaxation question at each corner, as a list of rows with their faults."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: the netlist is missing (run `make schematic` or `make extract`)")
    if not step > 0:
        raise InputError(f"the step must be a positive voltage, not {step:g}")
    text = netlist.read_text()
    held = bench(text)
    corners = corners_of(specification, names)
    off_grid = sorted({f"{corner.vdd:g} V" for corner in corners
                       if abs(corner.vdd / step - round(corner.vdd / step)) > 1e-6})
    if off_grid:
        raise InputError(f"a step of {step:g} V does not divide the supplies {', '.join(off_grid)}")
    kit = specification.kit
    print(f"relaxation: holding ramp and sensing {', '.join(sense.instance for sense in held.senses)} on it",
          flush=True)
    print(f"relaxation: sweeping ramp out from between the thresholds by {step * 1e3:g} mV at {len(corners)} corners",
          flush=True)

    # Find the bias of each corner, then sweep both directions from it, two runs at a time with one thread each
    biases = testbench.side_by_side([lambda corner=corner: find_bias(held, netlist, corner, kit, step, folder)
                                     for corner in corners], jobs)
    found = dict(zip((corner.name for corner in corners), biases))
    pairs = [(corner, direction) for corner in corners for direction in DIRECTIONS]
    sweeps = testbench.side_by_side([lambda corner=corner, direction=direction:
                                     sweep(held, netlist, corner, kit, direction, step, found[corner.name][0], folder)
                                     for corner, direction in pairs], jobs)
    measured = dict(zip(((corner.name, direction) for corner, direction in pairs), sweeps))

    # Answer the question at each corner
    rows = []
    for corner in corners:
        (up, up_fallback), (down, down_fallback) = (measured[corner.name, direction] for direction in DIRECTIONS)
        fallback = found[corner.name][1] or up_fallback or down_fallback
        figures, faults = answer(up, down, corner.vdd, fallback)
        rows.append({"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     **figures, "faults": faults})
    return {"netlist": str(netlist), "step_v": step, "rest_min_na": REST_MIN * 1e9,
            "residual_max_na": RESIDUAL_MAX * 1e9, "rows": rows}


def number(value, form):
    return "-" if value is None else format(value, form)


def table(results):
    lines = ["| corner | least up (nA) | at (V) | flip up (V) | least down (nA) | at (V) | flip down (V) "
             "| largest residual (nA) | transient op | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in results["rows"]:
        lines.append(f"| {row['corner']} | {number(row['up_least_na'], '.2f')} | {number(row['up_least_at_v'], '.3f')} "
                     f"| {number(row['up_flip_v'], '.4f')} | {number(row['down_least_na'], '.2f')} "
                     f"| {number(row['down_least_at_v'], '.3f')} | {number(row['down_flip_v'], '.4f')} "
                     f"| {number(row['residual_na'], '.3g')} | {'yes' if row['fallback'] else 'no'} "
                     f"| {'FAIL' if row['faults'] else 'PASS'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.relaxation",
                                     description="Current into C_T of relax_osc with ramp held, swept at DC")
    parser.add_argument("netlist", help="the block netlist, such as build/schematic/relax_osc.spice")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/loops/relaxation_runs", help="run folders, one for each corner")
    parser.add_argument("--table", default="build/loops/relaxation", help="table stem; .md and .json are written")
    parser.add_argument("--corners", help="comma-separated corners (default: every lock corner and sf_hot_2v5)")
    parser.add_argument("--step", type=float, default=STEP, help=f"ramp step in V (default {STEP:g})")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default two)")
    arguments = parser.parse_args(argv)
    try:
        specification = spec.load(arguments.spec)
        names = arguments.corners.split(",") if arguments.corners else None
        results = run(arguments.netlist, specification, arguments.folder, names, arguments.step, arguments.jobs)
    except AbiwakeError as error:
        print(f"relaxation: {error}", file=sys.stderr)
        return 2
    text = table(results)
    print(text)
    report.write_tables(arguments.table, text, results, "relaxation")
    return report.verdict("relaxation", [f"{row['corner']}: {fault}" for row in results["rows"]
                                         for fault in row["faults"]])


if __name__ == "__main__":
    sys.exit(main())
