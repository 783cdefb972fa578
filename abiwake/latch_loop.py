"""Latch loop question"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import block, celltest, latch, loops, ngspice, rails, testbench
from .errors import InputError, ToolError, UndecidedError

CELL = "sr_latch"
PORTS = latch.LATCH_PORTS
NFET = celltest.NFET
PFET = celltest.PFET
TEMPLATE = "latch_loop"
BROKEN = f"{CELL}_broken"
LOAD = f"{CELL}_load"

GAIN_MIN = 1.0

# The latch's own states sit where one device of each gate is fully on, within microvolts of a rail, so a
# crossing this near a rail is a state and one further in is a balance point.
STATE_BAND = 0.01

# The coarse sweep finds the balance point and checks the rails, and the fine sweeps read the slopes there. The
# deck places the fine sweeps itself, and the window of the coarse sweep read here must match theirs.
# The transfer rises by about 1.5 V in the 1 mV step across its balance point at tt, so the fine sweeps run
# at 10 and 5 uV over that step and one more on either side, and their slopes must agree to SLOPE_AGREEMENT.
# A slope is read from the cubic through four samples. The secant of the two around the crossing moved with
# the step, to 11463 and 11605 at ss_cold_2v5, where the cubic gave 11626 and 11629.
COARSE_STEP = 1e-3
FINE_STEP = 1e-5
WINDOW_STEPS = 1
SLOPE_AGREEMENT = 0.01
OPERATING_POINT_ITERATIONS = 500
SWEEP_ITERATIONS = 200
COARSE = "sweep"
FINE = ("fine", "half")

SCALE = "v-sweep"
OUTPUT = "v(q_open)"
CLOSED = "i(vclosed)"
LOADED = "i(vload)"
BUFFERED = "v(clk_load)"
VECTORS = (OUTPUT, CLOSED, LOADED, BUFFERED)


# Devices of the pair

@dataclasses.dataclass(frozen=True)
class Pair:
    ports: tuple[str, ...]
    feedback: tuple[str, ...]
    drivers: tuple[str, ...]


def fets(found):
    return [(name, nodes, model) for name, nodes, model in found if model in (NFET, PFET) and len(nodes) == 4]


def gate(found, net, what, cell=CELL):
    """The devices with a diffusion on net, which must hold at least one nfet and one pfet."""
    devices = [(name, nodes, model) for name, nodes, model in found if net in (nodes[0], nodes[2])]
    for model in (NFET, PFET):
        if not any(found_model == model for _, _, found_model in devices):
            kind = "nfet" if model == NFET else "pfet"
            raise InputError(f"{cell} has no {kind} with a diffusion on {net}, so {what} is missing")
    return devices


def pair_devices(text, cell=CELL):
    """The gates of the NOR that makes qb fed from q, and the diffusions of the NOR that makes q.

    Either diffusion counts as the output, since extraction may swap drain and source.
    """
    ports, found = celltest.with_ports(text, cell, PORTS)
    found = fets(found)
    feedback = [(name, nodes, model) for name, nodes, model in gate(found, "qb", "the NOR gate that makes qb", cell)
                if nodes[1] == "q"]
    for model in (NFET, PFET):
        if not any(found_model == model for _, _, found_model in feedback):
            kind = "nfet" if model == NFET else "pfet"
            raise InputError(f"the NOR gate that makes qb in {cell} has no {kind} gated by q")
    drivers = gate(found, "q", "the NOR gate that makes q", cell)
    return Pair(tuple(ports), tuple(name for name, _, _ in feedback), tuple(name for name, _, _ in drivers))


def rewired_copy(text, name, moves, added=(), cell=CELL):
    """The cell as the subcircuit name with the ports added, and each device of moves with its nodes moved.

    moves maps a device to (positions, old net, new net): each listed node position on the old net takes the new
    net.
    """
    left = set(moves)

    def edit(words):
        if words[0] in moves:
            positions, old, new = moves[words[0]]
            for position in positions:
                if words[1 + position] == old:
                    words[1 + position] = new
            left.discard(words[0])
        return [" ".join(words)]

    copied = block.cell_copy(text, cell, name, edit, ports=added)
    if left:
        raise InputError(f"the subcircuit {cell} has no device {', '.join(sorted(left))}")
    return copied


def broken_copy(text, pair):
    """The cell with the gates on q of the NOR that makes qb led out to the port broken."""
    return rewired_copy(text, BROKEN, {device: ((1,), "q", "broken") for device in pair.feedback}, ("broken",))


def load_copy(text, pair):
    """The cell with the diffusions of the NOR that makes q taken off q, so that only the rest of the cell loads
    q."""
    return rewired_copy(text, LOAD, {device: ((0, 2), "q", "q_driven") for device in pair.drivers})


def latch_net(text):
    """The net of the block on the latch's q, which must reach no other cell of the block."""
    ports, found = block.top_cell(text)
    latches = [(instance, nodes) for instance, nodes, cell, _ in found if cell == CELL]
    if len(latches) != 1:
        raise InputError(f"the block places {len(latches)} instances of {CELL} where exactly one is due")
    instance, nodes = latches[0]
    cell_ports, _ = celltest.instances(text, CELL)
    if len(nodes) != len(cell_ports):
        raise InputError(f"the instance {instance} gives {len(nodes)} nodes to the {len(cell_ports)} ports of {CELL}")
    net = nodes[cell_ports.index("q")]
    others = [other for other, other_nodes, _, _ in found if other != instance and net in other_nodes]
    if others or net in ports:
        reached = ", ".join(others + (["the block's ports"] if net in ports else []))
        raise InputError(f"the latch's q (net {net}) also reaches {reached}, which this question does not load q with")
    return net


# Deck

def deck(text, netlist, corner, kit, pair):
    """The three copies on one swept source: the broken loop, the closed pair and its load, swept coarsely and then
    finely around the open loop's balance point."""
    low = {"VDD": "vdd", "VSS": "0", "set": "0", "reset": "0"}
    nets = {"open": {**low, "q": "q_open", "qb": "qb_open", "CLK": "clk_open", "broken": "sweep"},
            "closed": {**low, "q": "q_closed", "qb": "qb_closed", "CLK": "clk_closed"},
            "load": {**low, "q": "q_load", "qb": "qb_load", "CLK": "clk_load"}}
    instances = {"open": latch.instance("xopen", BROKEN, pair.ports + ("broken",), nets["open"]),
                 "closed": latch.instance("xclosed", CELL, pair.ports, nets["closed"]),
                 "load": latch.instance("xload", LOAD, pair.ports, nets["load"])}
    return testbench.render(TEMPLATE, cell=CELL, corner=corner, library=ngspice.library(kit, corner.process),
                            netlist=Path(netlist).resolve(), copies=[broken_copy(text, pair), load_copy(text, pair)],
                            operating_point_iterations=OPERATING_POINT_ITERATIONS,
                            sweep_iterations=SWEEP_ITERATIONS, instances=instances, vectors=VECTORS, coarse=COARSE,
                            coarse_step=COARSE_STEP, band=STATE_BAND, margin=WINDOW_STEPS * COARSE_STEP,
                            fine=[{"name": name, "step": step} for name, *_, step in sweeps_of((0.0, 1.0), 1.0)])


# Reading the sweeps

def checked_sweep(vectors, start, stop, step, where="the sweep"):
    """The vectors of one sweep, whose scale must rise by step from start to stop."""
    missing = [name for name in (SCALE, *VECTORS) if name not in vectors]
    if missing:
        raise ToolError(f"{where} holds no {', '.join(missing)}")
    scale = np.asarray(vectors[SCALE], dtype=float)
    if len(scale) < 3 or any(len(vectors[name]) != len(scale) for name in VECTORS):
        raise ToolError(f"{where} holds too few or uneven rows")
    if not np.all(np.isfinite([vectors[name] for name in (SCALE, *VECTORS)])):
        raise ToolError(f"{where} holds a value that is not a finite number")
    if not np.all(np.abs(np.diff(scale) - step) < step / 2):
        raise ToolError(f"{where} does not rise by {step:g} V from point to point")
    if abs(scale[0] - start) > step / 2 or abs(scale[-1] - stop) > step / 2:
        raise ToolError(f"{where} spans {scale[0]:.6g} to {scale[-1]:.6g} V, short of {start:.6g} to {stop:.6g} V")
    return {name: np.asarray(vectors[name], dtype=float) for name in (SCALE, *VECTORS)}


def read_sweep(path, start, stop, step):
    return checked_sweep(ngspice.read_vectors(path, (SCALE, *VECTORS)), start, stop, step, str(path))


# Figures of the question

@dataclasses.dataclass(frozen=True)
class Crossing:
    at: float
    index: int


def crossings(scale, values):
    """Each place where values changes sign, placed linearly between the samples index and index + 1.

    A zero on an end sample is a crossing there, since the states can sit on the rails.
    """
    scale, values = np.asarray(scale, dtype=float), np.asarray(values, dtype=float)
    inside = np.flatnonzero(values[1:-1] == 0)
    if len(inside):
        raise UndecidedError(f"a sample at {scale[inside[0] + 1]:g} V lies exactly on a crossing, so its side "
                             "can't be told")
    found = [Crossing(float(scale[0]), 0)] if values[0] == 0 else []
    for index in np.flatnonzero(values[:-1] * values[1:] < 0):
        share = values[index] / (values[index] - values[index + 1])
        found.append(Crossing(float(scale[index] + share * (scale[index + 1] - scale[index])), int(index)))
    if values[-1] == 0:
        found.append(Crossing(float(scale[-1]), len(values) - 2))
    return found


def balances(found, vdd):
    """The crossings more than STATE_BAND from both rails."""
    return [crossing for crossing in found if STATE_BAND < crossing.at < vdd - STATE_BAND]


def slope(sweep, name, crossing):
    """The slope of a vector at a crossing, from the cubic through the two samples on either side of it."""
    scale, values = sweep[SCALE], sweep[name]
    index = crossing.index
    if index < 1 or index + 2 >= len(scale):
        raise UndecidedError(f"the crossing at {crossing.at:g} V lies too near the end of its sweep for a slope")
    step = scale[index + 1] - scale[index]
    chosen = slice(index - 1, index + 3)
    return float(np.polyfit((scale[chosen] - crossing.at) / step, values[chosen], 3)[-2] / step)


def listed(found):
    return ", ".join(f"{crossing.at:.4f} V" for crossing in found) or "none"


def window(sweep, vdd):
    """The open loop's one balance point on the coarse sweep and the span of the fine sweeps around it, or the
    faults that leave the question without one."""
    found = crossings(sweep[SCALE], sweep[OUTPUT] - sweep[SCALE])
    inner = balances(found, vdd)
    if len(inner) != 1:
        return None, [f"the open loop has {len(inner)} balance points where q = broken, where exactly one is due "
                      f"(all crossings: {listed(found)})"]
    index = inner[0].index
    margin = WINDOW_STEPS * COARSE_STEP
    scale = sweep[SCALE]
    return (max(0.0, float(scale[index]) - margin), min(vdd, float(scale[index + 1]) + margin)), []


@dataclasses.dataclass(frozen=True)
class Slopes:
    balance: float
    gain: float
    g_load: float
    closed: float | None
    g_in: float | None


def slopes(sweep, vdd):
    """The open loop's balance point and gain, G_L there, and the closed pair's balance point and G_in, on one
    fine sweep placed around the open loop's balance point. The closed pair's figures are None unless it
    balances exactly once in the sweep."""
    opened = balances(crossings(sweep[SCALE], sweep[OUTPUT] - sweep[SCALE]), vdd)
    if len(opened) != 1:
        raise UndecidedError(f"the fine sweep holds {len(opened)} balance points of the open loop, where it was "
                             "placed around one")
    balance = opened[0]
    closed = balances(crossings(sweep[SCALE], sweep[CLOSED]), vdd)

    # Read G_L at the balance point, as G_in is read
    found = Slopes(balance.at, slope(sweep, OUTPUT, balance), slope(sweep, LOADED, balance), None, None)
    if len(closed) != 1:
        return found
    return dataclasses.replace(found, closed=closed[0].at, g_in=slope(sweep, CLOSED, closed[0]))


def converged(fine, half):
    """The slopes at the half step, which must agree with the fine step's to SLOPE_AGREEMENT."""
    if (fine.g_in is None) != (half.g_in is None):
        raise UndecidedError("the closed pair balances in only one of the fine sweeps")
    scale = abs(half.g_in) if half.g_in is not None else None
    pairs = [("the gain", fine.gain, half.gain, abs(half.gain))]
    if scale is not None:
        pairs += [("G_in", fine.g_in, half.g_in, scale), ("G_L", fine.g_load, half.g_load, scale)]
    for what, first, second, size in pairs:
        if not abs(first - second) <= SLOPE_AGREEMENT * size:
            raise UndecidedError(f"{what} reads {first:.6g} at the fine step and {second:.6g} at its half, apart "
                                 f"by more than {SLOPE_AGREEMENT * 100:g} %")
    if not abs(fine.balance - half.balance) <= FINE_STEP:
        raise UndecidedError(f"the balance point moves from {fine.balance:.6f} to {half.balance:.6f} V when the step "
                             "is halved")
    return half


def closed_faults(sweep, vdd):
    """Faults of the closed pair's coarse sweep: three zeros of the current, one near each rail and one between."""
    found = crossings(sweep[SCALE], sweep[CLOSED])
    inner = balances(found, vdd)
    low = [crossing for crossing in found if crossing.at <= STATE_BAND]
    high = [crossing for crossing in found if crossing.at >= vdd - STATE_BAND]
    if (len(low), len(inner), len(high)) != (1, 1, 1):
        return [f"the current into the closed pair crosses zero at {listed(found)}, where three crossings are due "
                f"(the low state within {STATE_BAND * 1000:g} mV of VSS, the balance point and the high state within "
                f"{STATE_BAND * 1000:g} mV of VDD)"]
    return []


def load_faults(sweep, vdd):
    """Faults of the load copy: its clock buffer must follow q, so that q reaches the buffer's gates."""
    # G_L of gates alone is zero at DC, so check that the load copy is wired before a zero passes
    start, end = (latch.level(float(sweep[BUFFERED][index]), vdd) for index in (0, -1))
    if (start, end) != (0, 1):
        return [f"CLK of the load copy goes from {sweep[BUFFERED][0]:.3f} to {sweep[BUFFERED][-1]:.3f} V as q rises "
                "from VSS to VDD, so q does not reach the clock buffer"]
    return []


def answer(coarse, fine, half, vdd):
    """The figures and faults of one corner from its coarse sweep and its fine sweeps at two steps."""
    figures = {"crossings_v": [crossing.at for crossing in crossings(coarse[SCALE], coarse[OUTPUT] - coarse[SCALE])],
               "balance_v": None, "gain": None, "g_in_us": None, "g_load_us": None, "load_share": None}
    span, faults = window(coarse, vdd)
    faults += closed_faults(coarse, vdd) + load_faults(coarse, vdd)
    if span is None:
        return figures, faults
    if fine is None or half is None:
        raise ToolError("the fine sweeps around the balance point are missing")
    found = converged(slopes(fine, vdd), slopes(half, vdd))
    figures.update(balance_v=found.balance, gain=found.gain, g_load_us=found.g_load * 1e6)
    if not found.gain > GAIN_MIN:
        faults.append(f"the gain dq/dbroken at the balance point {found.balance:.4f} V is {found.gain:.4g}, not above "
                      f"{GAIN_MIN:g}")
    if found.g_load < 0:
        faults.append(f"the load on q has a negative conductance ({found.g_load * 1e6:.4g} uS), so it is not passive")

    # Check that the closed pair balances where the open loop does
    if found.g_in is None:
        faults.append(f"the closed pair does not balance exactly once in the fine sweeps around the open loop's "
                      f"balance point {found.balance:.4f} V")
        return figures, faults
    figures["g_in_us"] = found.g_in * 1e6
    if not abs(found.closed - found.balance) <= FINE_STEP:
        faults.append(f"the closed pair balances at {found.closed:.5f} V, away from the open loop's "
                      f"{found.balance:.5f} V")

    # Judge the start condition in its shunt form at DC. theory.negative_conductance places it where the total
    # susceptance crosses zero over frequency, but the latch's instability lies at DC, where nothing crosses, so
    # the conductances are compared directly. The closed copy keeps the clock buffer on q, so G_in already holds
    # G_L, and abs(G_in) > G_L asks the pair alone for twice the load.
    if not found.g_in < 0:
        faults.append(f"G_in of the closed pair at its balance point is {found.g_in * 1e6:.4g} uS, not negative")
        return figures, faults
    share = found.g_load / abs(found.g_in)
    figures["load_share"] = share
    if not share < 1:
        faults.append(f"the negative conductance of the closed pair, {abs(found.g_in) * 1e6:.4g} uS, does not exceed "
                      f"the load's {found.g_load * 1e6:.4g} uS")
    return figures, faults


# Runs

def sweeps_of(span, vdd):
    """The sweeps of one deck, as (name, start, stop, step): the coarse one, or the fine pair over span."""
    if span is None:
        return [(COARSE, 0.0, vdd, COARSE_STEP)]
    return [(FINE[0], *span, FINE_STEP), (FINE[1], *span, FINE_STEP / 2)]


def simulate(text, netlist, corner, kit, pair, folder):
    """Runs the corner's deck in its own folder and returns its log and the folder."""
    folder = Path(folder) / corner.name

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for name in (COARSE, *FINE):
        for suffix in (".raw", ".txt"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)
    return testbench.run(deck(text, netlist, corner, kit, pair), folder, TEMPLATE), folder


def read(log, folder, corner, chosen):
    """The checked sweeps of one deck, by name."""
    testbench.check_log(log, str(Path(folder) / f"{TEMPLATE}.sp"))
    found = {}
    for name, start, stop, step in chosen:
        nodes, points = rails.check(Path(folder) / f"{name}.raw", corner.vdd)
        print(f"latch_loop: swept {corner.name} {name}, {nodes} nodes within the rails over {points} points",
              flush=True)
        found[name] = read_sweep(Path(folder) / f"{name}.txt", start, stop, step)
    return found


def corner_answer(text, netlist, corner, kit, pair, folder):
    """The figures and faults of one corner: the coarse sweep, then the fine sweeps that the deck placed around its
    balance point, which must span the window read here."""
    log, folder = simulate(text, netlist, corner, kit, pair, folder)
    coarse = read(log, folder, corner, sweeps_of(None, corner.vdd))[COARSE]
    span, _ = window(coarse, corner.vdd)
    fine = {} if span is None else read(log, folder, corner, sweeps_of(span, corner.vdd))
    return answer(coarse, fine.get(FINE[0]), fine.get(FINE[1]), corner.vdd)


def worst(rows, key, pick):
    """(corner, value) of the row that pick (min or max) chooses by key among the rows that give it."""
    given = [row for row in rows if row.get(key) is not None]
    if not given:
        return None
    chosen = pick(given, key=lambda row: row[key])
    return {"corner": chosen["corner"], key: chosen[key]}


def run(netlist, specification, folder, names=None):
    """The latch loop question at each corner, as a list of rows with their faults."""
    netlist = Path(netlist)
    text = loops.netlist_text(netlist)
    pair = pair_devices(text)
    net = latch_net(text)
    corners = loops.corners_of(specification, names)
    print(f"latch_loop: breaking {CELL} at the gates on q of {', '.join(pair.feedback)}; the load copy takes "
          f"{', '.join(pair.drivers)} off q (net {net} of the block)", flush=True)
    print(f"latch_loop: sweeping at {COARSE_STEP * 1000:g} mV from 0 to VDD, then at {FINE_STEP * 1e6:g} and "
          f"{FINE_STEP / 2 * 1e6:g} uV around the balance point, at {len(corners)} corners", flush=True)

    # Sweep two corners at a time, one ngspice thread each
    answers = testbench.side_by_side([
        lambda corner=corner: corner_answer(text, netlist, corner, specification.kit, pair, folder)
        for corner in corners])

    rows = []
    for corner, (figures, faults) in zip(corners, answers):
        rows.append({"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     **figures, "faults": faults})
    return {"netlist": str(netlist), "feedback": list(pair.feedback), "drivers": list(pair.drivers), "rows": rows,
            "least_gain": worst(rows, "gain", min), "greatest_load_share": worst(rows, "load_share", max)}


def table(results):
    number = loops.number
    lines = ["| corner | balance (V) | gain | G_in (uS) | G_L (uS) | G_L/abs(G_in) | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in results["rows"]:
        lines.append(f"| {row['corner']} | {number(row['balance_v'], '.4f')} | {number(row['gain'], '.4g')} "
                     f"| {number(row['g_in_us'], '.4g')} | {number(row['g_load_us'], '.3g')} "
                     f"| {number(row['load_share'], '.3g')} | {'FAIL' if row['faults'] else 'PASS'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = loops.question_parser("latch_loop", "Latch loop of sr_latch broken at q, swept at DC",
                                      "latch").parse_args(argv)
    return loops.answer_alone("latch_loop", arguments,
                              lambda specification, names: run(arguments.netlist, specification, arguments.folder, names),
                              table)


if __name__ == "__main__":
    sys.exit(main())
