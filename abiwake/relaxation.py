"""Relaxation question of the block"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import block, celltest, loops, ngspice, rails, testbench
from .errors import InputError, ToolError

COPY = "relax_osc_held"
RAMP_CELL = "timing_ramp"
BIAS_CELL = "beta_bias"
SENSED = "timing_ramp_sensed"
EXPOSED = ("ramp", "q", "qb", "set", "reset", "vhigh", "vlow")
FETS = (celltest.NFET, celltest.PFET)
TEMPLATE = "relaxation"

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
# of the 38 sweeps, all at -40 C. The deck finds the operating point of the bias first, passes its nodes to the
# nodesets through parameters and resets the circuit, so the sweeps start from the bias as found in the same run.
# Both latch states are placed side by side and share only vdd and the swept source. Against one copy in each of
# three runs a corner, at all 19 corners, no least current moved by more than 2 fA and no flip or threshold by
# more than 10 nV.
BIAS = "bias"
RUN = "held"
SEGMENTS = ("below", "above")
BIAS_PORTS = ("pbias", "nbias", "vhigh", "vlow")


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
    """The copies of the held block, one placed for each latch state."""
    copies: tuple[str, ...]
    top_ports: tuple[str, ...]
    senses: tuple[Sense, ...]
    ramp_instance: str
    bias_instance: str
    bias_nets: dict

    def instance(self, direction):
        return f"x{direction}"

    def net(self, net, direction):
        """The deck's name of a net of the top cell in the copy of one direction."""
        if net in ("VDD", "VSS"):
            return {"VDD": "vdd", "VSS": "0"}[net]
        if net in EXPOSED or net in self.top_ports:
            return f"{net}_{direction}".lower()
        return f"{self.instance(direction)}.{net}".lower()

    def ports(self, direction):
        return tuple(self.net(port, direction) for port in (*self.top_ports, *EXPOSED))

    def hold(self, direction):
        return f"vhold_{direction}"

    def sense_vectors(self, direction):
        return tuple(f"i(v.{self.instance(direction)}.{self.ramp_instance}.{sense.source})".lower()
                     for sense in self.senses)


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

    def edit(words):
        for index, net in moves.get(words[0], {}).items():
            words[index] = net
        return [" ".join(words)]

    return block.cell_copy(text, cell, name, edit, tail=[f"{sense.source} ramp {sense.net} 0" for sense in senses])


def bench(text):
    """The copies, ports and senses of the held block."""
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

    # Map the bias ports to the top cell's nets for the nodesets
    bias_ports, _ = celltest.instances(text, BIAS_CELL)
    if len(bias_ports) != len(bias_nodes):
        raise InputError(f"{bias_instance} names {len(bias_nodes)} nodes for the {len(bias_ports)} ports of "
                         f"{BIAS_CELL}")
    bias_nets = dict(zip(bias_ports, bias_nodes))
    missing = [port for port in BIAS_PORTS if port not in bias_nets]
    if missing:
        raise InputError(f"the subcircuit {BIAS_CELL} lacks the ports {', '.join(missing)}")

    senses = ramp_senses(text)
    held = block.copy(text, COPY, expose=EXPOSED, cells={ramp_instance: (SENSED, [])})
    return Bench((sensed_copy(text, senses), held), tuple(top_ports), senses, ramp_instance.lower(),
                 bias_instance.lower(), bias_nets)


def start_voltage(corner, step):
    """The ramp voltage where both directions start: between the guesses of vlow and vhigh, on the step grid."""
    scale = (corner.temp + 273.15) / (celltest.GUESS_TEMP + 273.15)
    middle = (celltest.GUESS_VHIGH + celltest.GUESS_VLOW) / 2 * scale
    return round(middle / step) * step


def vector_names(held, direction):
    """The deck's vectors of one direction in the order of ROLES, then the sense currents."""
    names = [f"v({held.net(net, direction)})" for net in ("ramp", "q", "qb", "set", "reset", "vhigh", "vlow")]
    names.insert(1, f"i({held.hold(direction)})")
    return (*names, *held.sense_vectors(direction))


def segment_ends(corner, step):
    """(name, stop, signed step) of each segment, both from the start voltage."""
    return [("below", 0.0, -step), ("above", corner.vdd, step)]


def bias_guesses(held, corner, direction):
    """celltest's guesses of the bias nodes of one copy, by the deck's names of the nodes."""
    return celltest.bias_guesses(corner, prefix=f"{held.instance(direction)}.",
                                 lines={port: held.net(held.bias_nets[port], direction) for port in BIAS_PORTS},
                                 instance=held.bias_instance)


def bias_nodes(held, corner):
    """(node, parameter, guess) of every bias node of both copies."""
    found = []
    for direction in DIRECTIONS:
        ports = {held.net(held.bias_nets[port], direction): port for port in BIAS_PORTS}
        for node, guess in bias_guesses(held, corner, direction).items():
            found.append((node, f"{direction}_{ports.get(node, 'rb')}", guess))
    return found


def deck(held, netlist, corner, kit, step):
    """The deck of one corner: the bias found with ramp at the start voltage, then ramp swept from there down to
    0 V and up to VDD in both copies, each from the bias as found and its latch in its direction's state."""
    found = bias_nodes(held, corner)
    guesses, nodesets = [], []
    for direction, high in DIRECTIONS.items():
        mine = [(node, parameter, guess) for node, parameter, guess in found if parameter.startswith(f"{direction}_")]
        guesses.append(" ".join(f"{parameter}={guess:.3f}" for _, parameter, guess in mine))
        latch = {held.net("q", direction): corner.vdd if high else 0.0,
                 held.net("qb", direction): 0.0 if high else corner.vdd}
        nodesets.append(" ".join([*(f"v({node})={{{parameter}}}" for node, parameter, _ in mine),
                                  *(f"v({node})={value:.6f}" for node, value in latch.items())]))
    blocks = [{"instance": held.instance(direction), "ports": held.ports(direction), "hold": held.hold(direction),
               "ramp": held.net("ramp", direction)} for direction in DIRECTIONS]
    return testbench.render(
        TEMPLATE, corner=corner, library=ngspice.library(kit, corner.process), netlist=Path(netlist).resolve(),
        copies=held.copies, blocks=blocks, cell=COPY, operating_point_iterations=OPERATING_POINT_ITERATIONS,
        sweep_iterations=SWEEP_ITERATIONS, start=f"{start_voltage(corner, step):.6g}", guesses=guesses,
        nodesets=nodesets, bias=BIAS, bias_nodes=[(node, parameter) for node, parameter, _ in found],
        segments=[{"name": name, "stop": f"{stop:.6g}", "step": f"{signed:.6g}"}
                  for name, stop, signed in segment_ends(corner, step)],
        vectors=[name for direction in DIRECTIONS for name in vector_names(held, direction)])


# Reading the sweeps

ROLES = ("ramp", "current", "q", "qb", "set", "reset", "vhigh", "vlow")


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


def read_segment(path, names, ramps, start, stop, step):
    """The named vectors of one segment, in which each of ramps must step from start to stop on the grid."""
    vectors = ngspice.read_vectors(path, names)
    due = int(round(abs(stop - start) / step)) + 1
    for name in ramps:
        if len(vectors[name]) != due:
            raise ToolError(f"{path}: {len(vectors[name])} points where {due} are due from {start:g} to {stop:g} V")
        if not np.allclose(vectors[name], np.linspace(start, stop, due), rtol=0, atol=step * 1e-3):
            raise ToolError(f"{path}: {name} does not step from {start:g} to {stop:g} V by {step:g} V")
    return {name: vectors[name] for name in names}


def joined(below, above, names):
    """One Sweep in rising ramp from the segment below the start (falling) and the one above it (rising).

    names are the vectors of the direction in the order of ROLES, then the sense currents.
    """
    def column(name):
        return np.concatenate([below[name][::-1], above[name][1:]])

    roles = dict(zip(ROLES, names))
    current = column(roles["current"])
    # Each sense current flows from ramp into a diffusion and the hold's current into the swept source, so their
    # sum is what everything else on ramp supplies
    residual = current + sum((column(name) for name in names[len(ROLES):]), np.zeros_like(current))
    return Sweep(ramp=column(roles["ramp"]), current=current, residual=residual,
                 **{role: column(roles[role]) for role in ROLES[2:]},
                 start_q=(float(below[roles["q"]][0]), float(above[roles["q"]][0])))


def rails_checked(path, corner):
    """Runs the rails check of every node of a raw file, and deletes the file once it has passed."""
    nodes, points = rails.check(path, corner.vdd)
    Path(path).unlink()
    return nodes, points


def tables(folder, corner, held, step):
    """The joined sweep of each direction from the segment tables of a run."""
    folder = Path(folder)
    start = start_voltage(corner, step)
    names = {direction: vector_names(held, direction) for direction in DIRECTIONS}
    every = [name for direction in DIRECTIONS for name in names[direction]]
    ramps = [names[direction][0] for direction in DIRECTIONS]
    segments = {name: read_segment(folder / f"{name}.txt", every, ramps, start, stop, step)
                for name, stop, _ in segment_ends(corner, step)}
    return {direction: joined(segments["below"], segments["above"], names[direction]) for direction in DIRECTIONS}


def read(log, folder, corner, held, step):
    """The joined sweep of each direction and whether ngspice fell back on its transient op, once the log and
    the rails check of every node of both segments have passed."""
    folder = Path(folder)
    testbench.check_log(log, str(folder / f"{RUN}.sp"))
    fallback = FALLBACK in log.lower()
    start = start_voltage(corner, step)
    for name, _, _ in segment_ends(corner, step):
        nodes, points = rails_checked(folder / f"{name}.raw", corner)
        print(f"relaxation: {corner.name} {name} {start:g} V, {nodes} nodes within the rails over {points} points",
              flush=True)
    return tables(folder, corner, held, step), fallback


def read_bias(log, folder, corner, nodes):
    """The bias nodes of the operating point by name and whether ngspice fell back on its transient op, once the
    log and the rails check of every node have passed."""
    folder = Path(folder)
    where = str(folder / f"{RUN}.sp")
    testbench.check_log(log, where)
    nodes_checked, _ = rails_checked(folder / f"{BIAS}.raw", corner)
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

def run_corner(held, netlist, corner, kit, step, folder):
    """Runs one corner in its own folder and reads its bias and both directions."""
    folder = Path(folder) / corner.name

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for name in [f"{BIAS}.raw", *(f"{segment}{suffix}" for segment in SEGMENTS for suffix in (".raw", ".txt"))]:
        (folder / name).unlink(missing_ok=True)
    log = testbench.run(deck(held, netlist, corner, kit, step), folder, RUN)
    read_bias(log, folder, corner, [node for node, _, _ in bias_nodes(held, corner)])
    return read(log, folder, corner, held, step)


def run(netlist, specification, folder, names=None, step=STEP, jobs=None):
    """The relaxation question at each corner, as a list of rows with their faults."""
    netlist = Path(netlist)
    text = loops.netlist_text(netlist)
    if not step > 0:
        raise InputError(f"the step must be a positive voltage, not {step:g}")
    held = bench(text)
    corners = loops.corners_of(specification, names)
    off_grid = sorted({f"{corner.vdd:g} V" for corner in corners
                       if abs(corner.vdd / step - round(corner.vdd / step)) > 1e-6})
    if off_grid:
        raise InputError(f"a step of {step:g} V does not divide the supplies {', '.join(off_grid)}")
    kit = specification.kit
    print(f"relaxation: holding ramp and sensing {', '.join(sense.instance for sense in held.senses)} on it",
          flush=True)
    print(f"relaxation: sweeping ramp out from between the thresholds by {step * 1e3:g} mV at {len(corners)} corners",
          flush=True)

    # Run each corner once, two runs at a time with one thread each
    measured = testbench.side_by_side([lambda corner=corner: run_corner(held, netlist, corner, kit, step, folder)
                                       for corner in corners], jobs)

    # Answer the question at each corner
    rows = []
    for corner, (sweeps, fallback) in zip(corners, measured):
        figures, faults = answer(sweeps["up"], sweeps["down"], corner.vdd, fallback)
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
    parser = loops.question_parser("relaxation", "Current into C_T of relax_osc with ramp held, swept at DC",
                                   "relaxation")
    parser.add_argument("--step", type=float, default=STEP, help=f"ramp step in V (default {STEP:g})")
    parser.add_argument("-j", "--jobs", type=int, help="ngspice runs at a time (default two)")
    arguments = parser.parse_args(argv)
    return loops.answer_alone("relaxation", arguments,
                              lambda specification, names: run(arguments.netlist, specification, arguments.folder,
                                                               names, arguments.step, arguments.jobs),
                              table)


if __name__ == "__main__":
    sys.exit(main())
