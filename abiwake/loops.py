"""Loop checks of the block"""

import argparse
import dataclasses
import importlib
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import block, celltest, ngspice, rails, report, spec, testbench
from .errors import AbiwakeError, InputError, ToolError, UndecidedError

CELL = "beta_bias"
PORTS = ("VDD", "VSS", "pbias", "nbias", "vhigh", "vlow")
NFET = celltest.NFET
PFET = celltest.PFET

# Bias loop question
LIVE_MIN = 1e-9
SLOPE_MAX = 1.0
AGREEMENT_MAX = 0.01
ESCAPE_SHARE = 0.1
ESCAPE_ROW = "startup_escape"

# The sweep runs a control voltage from 0 to 0.7 V and a bench source turns it into I_in = 10^(10 v - 12),
# since ngspice's dc has no decade sweep. Keeping the control below 1 V keeps it inside the rails.
SWEEP_LOW = 1e-12
SWEEP_HIGH = 1e-5
CONTROL_PER_DECADE = 0.1
CONTROL_STEP = 0.001
# The swept current settles to reltol of its set value, so the ends are allowed this share
SWEEP_END_SHARE = 0.01
# Give the DC solver counts of iterations, never seconds, so that a run ends the same on any machine
OPERATING_POINT_ITERATIONS = 500
SWEEP_ITERATIONS = 200

SIDES = ("with", "without")
SWEEP = "sweep"
TEMPLATE = "bias_loop"


# Devices of the loop

@dataclasses.dataclass(frozen=True)
class Loop:
    ports: tuple[str, ...]
    mirrors: tuple[str, ...]
    diodes: tuple[str, ...]
    injectors: tuple[str, ...]


def loop_devices(text, cell=CELL):
    """The devices where the bias loop is broken, found by their connections.

    Either diffusion counts as the drain, since extraction may swap drain and source. A cell without an
    injector on pbias is still swept, so that its escape margin fails it.
    """
    ports, found = celltest.with_ports(text, cell, PORTS)
    fets = [(name, nodes, model) for name, nodes, model in found if model in (NFET, PFET) and len(nodes) == 4]
    mirrors = tuple(name for name, nodes, model in fets
                    if model == PFET and nodes[1] == "pbias" and "nbias" in (nodes[0], nodes[2]))
    diodes = tuple(name for name, nodes, model in fets
                   if model == NFET and nodes[1] == "nbias" and {nodes[0], nodes[2]} == {"nbias", "VSS"})
    injectors = tuple(name for name, nodes, model in fets
                      if model == NFET and nodes[1] not in ("nbias", "pbias") and "pbias" in (nodes[0], nodes[2]))
    for named, what in ((mirrors, "pfet gated by pbias with a diffusion on nbias (the mirror output)"),
                        (diodes, "nfet diode on nbias with its source on VSS")):
        if not named:
            raise InputError(f"{cell} has no {what}")
    return Loop(tuple(ports), mirrors, diodes, injectors)


def broken_copy(text, loop, name, open_injector, cell=CELL):
    """The cell as the subcircuit name, broken at nbias, with ports mirror and replica added.

    The mirror output leaves nbias for the port mirror, and a copy of each nbias diode sits on the port
    replica. With open_injector, the injector's diffusion on pbias goes to a net of its own.
    """
    moves = {mirror: ("nbias", "mirror") for mirror in loop.mirrors}
    if open_injector:
        moves.update({injector: ("pbias", "injector_open") for injector in loop.injectors})

    def edit(words):
        if words[0] in moves:
            old, new = moves[words[0]]
            words[1 if words[1] == old else 3] = new
        lines = [" ".join(words)]
        if words[0] in loop.diodes:
            lines.append(" ".join([f"{words[0]}_replica", *("replica" if word == "nbias" else word for word in words[1:5]),
                                   *words[5:]]))
        return lines

    return block.cell_copy(text, cell, name, edit, ports=("mirror", "replica"))


def deck(text, netlist, corner, kit, loop):
    """One DC sweep of I_in into both broken copies, with and without the start-up branch."""
    nets, guesses = {}, {}
    for side in SIDES:
        # Feed nbias from the swept source and lead the mirror output into the replica
        named = {port: {"VDD": "vdd", "VSS": "0"}.get(port, f"{port}_{side}") for port in loop.ports}
        nets[side] = " ".join(named.values())
        guesses.update(celltest.bias_guesses(corner, lines={port: named[port] for port in PORTS[2:]},
                                             instance=f"x{side}"))
        guesses.update({f"mirror_{side}": guesses[named["nbias"]], f"replica_{side}": guesses[named["nbias"]]})

    # Sweep from the live bias guess and keep every node for the rails check
    return testbench.render(
        TEMPLATE, cell=CELL, corner=corner, library=ngspice.library(kit, corner.process),
        netlist=Path(netlist).resolve(),
        copies=[broken_copy(text, loop, f"{CELL}_with_branch", open_injector=False),
                broken_copy(text, loop, f"{CELL}_without_branch", open_injector=True)],
        operating_point_iterations=OPERATING_POINT_ITERATIONS, sweep_iterations=SWEEP_ITERATIONS,
        sides=SIDES, nets=nets, per_decade=f"{CONTROL_PER_DECADE:g}", decades_below=f"{-math.log10(SWEEP_LOW):g}",
        nodeset=celltest.nodeset(guesses), stop=f"{math.log10(SWEEP_HIGH / SWEEP_LOW) * CONTROL_PER_DECADE:g}",
        step=f"{CONTROL_STEP:g}", sweep=SWEEP, vectors=[name for side in SIDES for name in vector_names(side)])


# Reading the sweep

def vector_names(side):
    return f"i(vin_{side})", f"i(vout_{side})", f"v(nbias_{side})"


def checked_sweep(vectors):
    """The swept currents of both sides, which must rise and span 1 pA to 10 uA."""
    for side in SIDES:
        names = vector_names(side)
        missing = [name for name in names if name not in vectors]
        if missing:
            raise ToolError(f"the sweep holds no {', '.join(missing)}")
        current_in = np.asarray(vectors[names[0]], dtype=float)
        if len(current_in) < 3 or any(len(vectors[name]) != len(current_in) for name in names):
            raise ToolError(f"the sweep {side} the branch holds too few or uneven rows")
        if not np.all(np.isfinite([vectors[name] for name in names])):
            raise ToolError(f"the sweep {side} the branch holds a value that is not a finite number")
        if not (current_in[0] > 0 and np.all(np.diff(current_in) > 0)):
            raise ToolError(f"I_in {side} the branch does not rise from a positive start")
        if not (current_in[0] <= SWEEP_LOW * (1 + SWEEP_END_SHARE)
                and current_in[-1] >= SWEEP_HIGH * (1 - SWEEP_END_SHARE)):
            raise ToolError(f"I_in {side} the branch spans {current_in[0]:.3g} to {current_in[-1]:.3g} A, short of "
                            f"{SWEEP_LOW:g} to {SWEEP_HIGH:g} A")
    return {name: np.asarray(vectors[name], dtype=float) for side in SIDES for name in vector_names(side)}


def read_sweep(path):
    names = [name for side in SIDES for name in vector_names(side)]
    return checked_sweep(ngspice.read_vectors(path, names))


# Figures of the question

@dataclasses.dataclass(frozen=True)
class Crossing:
    current: float
    slope: float


def crossings(current_in, current_out):
    """Each place where I_out - I_in changes sign, placed linearly in log I_in, with the slope dI_out/dI_in of
    the two samples around it."""
    current_in, current_out = np.asarray(current_in, dtype=float), np.asarray(current_out, dtype=float)
    difference = current_out - current_in
    if np.any(difference == 0):
        index = int(np.flatnonzero(difference == 0)[0])
        raise UndecidedError(f"I_out equals I_in exactly at the sample {current_in[index]:g} A, so the crossing's "
                             "side can't be told")
    found = []
    logs = np.log(current_in)
    for index in np.flatnonzero(np.sign(difference[:-1]) != np.sign(difference[1:])):
        share = difference[index] / (difference[index] - difference[index + 1])
        current = math.exp(logs[index] + share * (logs[index + 1] - logs[index]))
        slope = (current_out[index + 1] - current_out[index]) / (current_in[index + 1] - current_in[index])
        found.append(Crossing(current, float(slope)))
    return found


def at_current(current_in, values, current):
    """The values interpolated linearly in log I_in at one current inside the sweep."""
    current_in = np.asarray(current_in, dtype=float)
    if not current_in[0] <= current <= current_in[-1]:
        raise UndecidedError(f"{current:g} A lies outside the sweep from {current_in[0]:g} to {current_in[-1]:g} A")
    return float(np.interp(math.log(current), np.log(current_in), np.asarray(values, dtype=float)))


def escape(current_in, current_out, live):
    """The least I_out - I_in from the start of the sweep to a tenth of the live current, and the I_in there."""
    current_in, current_out = np.asarray(current_in, dtype=float), np.asarray(current_out, dtype=float)
    end = ESCAPE_SHARE * live
    inside = current_in <= end
    if not inside.any():
        raise UndecidedError(f"no sample of the sweep lies below a tenth of the live current, {end:g} A")
    currents = np.append(current_in[inside], end)
    margins = np.append(current_out[inside] - current_in[inside], at_current(current_in, current_out, end) - end)
    least = int(np.argmin(margins))
    return float(margins[least]), float(currents[least])


def answer(sweep, escape_min):
    """The figures and faults of the bias loop question from a checked sweep."""
    with_in, with_out, with_nbias = (sweep[name] for name in vector_names("with"))
    without_in, without_out, _ = (sweep[name] for name in vector_names("without"))

    # Find the one live point above 1 nA
    found = crossings(with_in, with_out)
    live_points = [crossing for crossing in found if crossing.current > LIVE_MIN]
    figures = {"crossings": [{"current_na": crossing.current * 1e9, "slope": crossing.slope} for crossing in found],
               "live_na": None, "slope": None, "agreement_pct": None, "escape_na": None, "escape_at_na": None,
               "escape_nbias_v": None}
    if len(live_points) != 1:
        listed = ", ".join(f"{crossing.current * 1e9:.3g} nA" for crossing in found) or "none"
        return figures, [f"{len(live_points)} crossings of I_out = I_in above {LIVE_MIN * 1e9:g} nA where exactly one "
                         f"is due (all crossings: {listed})"]

    # Compare both sides there and read the escape margin below it
    live = live_points[0]
    with_live = at_current(with_in, with_out, live.current)
    without_live = at_current(without_in, without_out, live.current)
    agreement = abs(with_live - without_live) / with_live
    margin, margin_at = escape(with_in, with_out, live.current)
    figures.update(live_na=live.current * 1e9, slope=live.slope, agreement_pct=agreement * 100,
                   escape_na=margin * 1e9, escape_at_na=margin_at * 1e9,
                   escape_nbias_v=at_current(with_in, with_nbias, margin_at))

    # Judge the three figures
    faults = []
    if not live.slope < SLOPE_MAX:
        faults.append(f"the slope dI_out/dI_in at the live point {live.current * 1e9:.3g} nA is {live.slope:.3f}, "
                      f"not below {SLOPE_MAX:g}")
    if not agreement <= AGREEMENT_MAX:
        faults.append(f"I_out with and without the start-up branch differ by {agreement * 100:.3g} % at the live point, "
                      f"more than {AGREEMENT_MAX * 100:g} %")
    if not margin >= escape_min:
        faults.append(f"the escape margin is {margin * 1e9:.4g} nA at I_in = {margin_at * 1e9:.3g} nA, below "
                      f"{escape_min * 1e9:g} nA")
    return figures, faults


def escape_limit(specification):
    """The least escape drive in amperes, from the specification's row startup_escape."""
    row = specification.row(ESCAPE_ROW)
    if row.minimum is None or not row.figure.endswith("_na"):
        raise InputError(f"the specification's row {ESCAPE_ROW} must give a min in nA")
    return row.minimum * 1e-9


# Runs

def netlist_text(netlist):
    """The text of a netlist that must exist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InputError(f"{netlist}: the netlist is missing (run `make schematic`)")
    return netlist.read_text()



def corners_of(specification, names=None):
    """The lock corners of the specification and sf_hot_2v5, or the named ones of these."""
    every = list(specification.corners) + [spec.CROSSING]
    if names is None:
        return every
    known = {corner.name: corner for corner in every}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise InputError(f"unknown corners {', '.join(unknown)} (known: {', '.join(known)})")
    return [known[name] for name in names]


def sweep(text, netlist, corner, kit, loop, folder):
    """Runs the sweep of one corner in its own folder and reads it."""
    folder = Path(folder) / corner.name

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for suffix in (".raw", ".txt"):
        (folder / f"{SWEEP}{suffix}").unlink(missing_ok=True)
    log = testbench.run(deck(text, netlist, corner, kit, loop), folder, SWEEP)
    return read(log, folder, corner)


def read(log, folder, corner):
    """The checked currents of one corner's sweep, once its log and the rails check of every node have passed."""
    testbench.check_log(log, str(Path(folder) / f"{SWEEP}.sp"))
    nodes, points = rails.check(Path(folder) / f"{SWEEP}.raw", corner.vdd)
    print(f"loops: swept {corner.name}, {nodes} nodes within the rails over {points} points", flush=True)
    return read_sweep(Path(folder) / f"{SWEEP}.txt")


def run(netlist, specification, folder, names=None):
    """The bias loop question at each corner, as a list of rows with their faults."""
    netlist = Path(netlist)
    text = netlist_text(netlist)
    loop = loop_devices(text)
    escape_min = escape_limit(specification)
    corners = corners_of(specification, names)
    print(f"loops: breaking {CELL} at nbias: mirror {', '.join(loop.mirrors)}, diode {', '.join(loop.diodes)}, "
          f"injector {', '.join(loop.injectors) or 'none on pbias'}", flush=True)
    print(f"loops: sweeping I_in from {SWEEP_LOW:g} to {SWEEP_HIGH:g} A at {len(corners)} corners", flush=True)

    # Sweep two corners at a time, one ngspice thread each
    sweeps = testbench.side_by_side([lambda corner=corner: sweep(text, netlist, corner, specification.kit, loop, folder)
                                     for corner in corners])

    # Answer the question at each corner
    rows = []
    for corner, measured in zip(corners, sweeps):
        figures, faults = answer(measured, escape_min)
        rows.append({"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     **figures, "faults": faults})
    return {"netlist": str(netlist), "escape_min_na": escape_min * 1e9, "rows": rows}


def number(value, form):
    return "-" if value is None else format(value, form)


def table(results):
    lines = ["| corner | live (nA) | slope | with/without (%) | escape (nA) | at I_in (nA) | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in results["rows"]:
        lines.append(f"| {row['corner']} | {number(row['live_na'], '.2f')} | {number(row['slope'], '.3f')} "
                     f"| {number(row['agreement_pct'], '.3f')} | {number(row['escape_na'], '.4g')} "
                     f"| {number(row['escape_at_na'], '.3g')} | {'FAIL' if row['faults'] else 'PASS'} |")
    return "\n".join(lines) + "\n"


# One question on its own

def question_parser(module, description, question):
    """The options of python -m abiwake.MODULE, which answers one question."""
    parser = argparse.ArgumentParser(prog=f"python -m abiwake.{module}", description=description)
    parser.add_argument("netlist", help="the block netlist, such as build/schematic/relax_osc.spice")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default=f"build/loops/runs/{question}", help="run folders, one for each corner")
    parser.add_argument("--table", default=f"build/loops/{question}", help="table stem; .md and .json are written")
    parser.add_argument("--corners", help="comma-separated corners (default: every lock corner and sf_hot_2v5)")
    return parser


def answer_alone(name, arguments, ask, table):
    """Answers one question with ask(specification, corner names or None), then prints and writes its table.

    Returns 0 on a pass, 1 on a fault and 2 when the question can't run.
    """
    try:
        specification = spec.load(arguments.spec)
        names = arguments.corners.split(",") if arguments.corners else None
        results = ask(specification, names)
    except AbiwakeError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    text = table(results)
    print(text)
    report.write_tables(arguments.table, text, results, name)
    return report.verdict(name, [f"{row['corner']}: {fault}" for row in results["rows"] for fault in row["faults"]])


# The questions of make loops

QUESTIONS = ("bias", "bias_ac", "latch", "relaxation", "region")
TITLES = {"bias": "Bias loop broken at nbias, DC", "bias_ac": "Bias loop broken at nbias, AC at the live point",
          "latch": "Latch broken at the feedback into qb", "relaxation": "Relaxation with ramp held",
          "region": "Operating region"}
FIGURE_CORNER = "tt"


MODULES = {"bias": __name__, "bias_ac": "abiwake.bias_ac", "latch": "abiwake.latch_loop",
           "relaxation": "abiwake.relaxation", "region": "abiwake.region"}


def module(question):
    """The question's module, imported when asked for because it imports this one."""
    return importlib.import_module(MODULES[question])


def live_currents(results):
    """The live current in amperes of each corner where the DC question found one."""
    return {row["corner"]: row["live_na"] * 1e-9 for row in results["rows"] if row["live_na"] is not None}


def draw(results, folder, figures):
    """The DC sweep and the loop gain of the bias loop at tt, as PNGs."""
    from . import loop_figures

    drawn = []
    if "bias" in results:
        row = {row["corner"]: row for row in results["bias"]["rows"]}.get(FIGURE_CORNER)
        if row is None:
            raise InputError(f"the bias question did not run at {FIGURE_CORNER}, so there is nothing to plot")
        measured = read_sweep(Path(folder) / "bias" / FIGURE_CORNER / f"{SWEEP}.txt")
        live = None if row["live_na"] is None else row["live_na"] * 1e-9
        drawn.append(loop_figures.bias_sweep(measured, live, FIGURE_CORNER, Path(figures) / "bias_loop_dc.png"))
    if "bias_ac" in results:
        bias_ac = module("bias_ac")
        frequencies, values = bias_ac.read_response(Path(folder) / "bias_ac" / FIGURE_CORNER / f"{bias_ac.RUN}.txt")
        drawn.append(loop_figures.loop_response(frequencies, values, FIGURE_CORNER,
                                                Path(figures) / "bias_loop_ac.png"))
    for path in drawn:
        print(f"loops: drew {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.loops",
                                     description="Loop questions of relax_osc: the bias loop at DC and AC, the latch, "
                                                 "the relaxation and the operating region")
    parser.add_argument("netlist", help="the block netlist, such as build/schematic/relax_osc.spice")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/loops/runs", help="run folders, one for each question and corner")
    parser.add_argument("--tables", default="build/loops", help="folder of the tables; QUESTION.md and .json are written")
    parser.add_argument("--corners", help="comma-separated corners (default: every lock corner and sf_hot_2v5)")
    parser.add_argument("--questions", default=",".join(QUESTIONS),
                        help="comma-separated questions (default: %(default)s)")
    parser.add_argument("--figures", help="folder for the plots of the bias loop at tt, such as doc/figures")
    arguments = parser.parse_args(argv)
    chosen = arguments.questions.split(",")
    unknown = [question for question in chosen if question not in QUESTIONS]
    if unknown or not chosen:
        parser.error(f"unknown questions {', '.join(unknown)} (known: {', '.join(QUESTIONS)})")

    try:
        specification = spec.load(arguments.spec)
        names = arguments.corners.split(",") if arguments.corners else None
        corners_of(specification, names)
        known = {question: module(question) for question in chosen}
    except AbiwakeError as error:
        print(f"loops: {error}", file=sys.stderr)
        return 2

    # Answer each question, carrying on past one that can't run
    results, broken, faults = {}, [], []
    for question in chosen:
        print(f"loops: {TITLES[question]}", flush=True)
        start = time.monotonic()
        options = {}
        if question == "bias_ac" and "bias" in results:
            options["live"] = live_currents(results["bias"])
        try:
            results[question] = known[question].run(arguments.netlist, specification,
                                                     Path(arguments.folder) / question, names, **options)
        except AbiwakeError as error:
            print(f"loops: {question}: {error}", file=sys.stderr)
            broken.append(question)
            continue
        text = known[question].table(results[question])
        print(f"\n{TITLES[question]}\n\n{text}")
        report.write_tables(Path(arguments.tables) / question, text, results[question], "loops")
        faults += [f"{question} {row['corner']}: {fault}" for row in results[question]["rows"] for fault in row["faults"]]
        print(f"loops: {question} took {time.monotonic() - start:.0f} s", flush=True)

    # Draw the bias loop at tt
    if arguments.figures:
        try:
            draw(results, arguments.folder, arguments.figures)
        except AbiwakeError as error:
            print(f"loops: figures: {error}", file=sys.stderr)
            broken.append("figures")

    # Fail a question that could not run, never pass it
    if broken:
        report.verdict("loops", faults + [f"{', '.join(broken)} could not run"])
        return 2
    return report.verdict("loops", faults)


if __name__ == "__main__":
    sys.exit(main())
