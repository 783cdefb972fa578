"""Operating region of the block's saturated devices"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import block, celltest, comparator, loops, ngspice, rails, report, sizes, testbench, theory, timing_ramp
from .errors import InputError, MeasureError, ToolError, UndecidedError

NFET = celltest.NFET
PFET = celltest.PFET
SATURATION_MIN = 0.1
TEMPLATE = "region"
COPY = "relax_osc_region"

# The comparators leave set and reset to bench sources, so that forcing the latch fights nothing
REWIRE = {"xupper": {"reset": "reset_out"}, "xlower": {"set": "set_out"}}
NETS = ("ramp", "set", "reset", "set_out", "reset_out", "vhigh", "vlow", "pbias", "nbias")

# Points of the check: ramp level, q high, and for a trip the comparator and its output
EXTREMES = {"top": ("vhigh", True), "bottom": ("vlow", False)}
TRIPS = {"upper": ("vhigh", True, "xupper", "reset_out"), "lower": ("vlow", False, "xlower", "set_out")}
KINDS = {"extremes": tuple(EXTREMES), "trips": tuple(TRIPS)}

# One deck sweeps each trip within the comparator table's offset sweep, then again by REFINE over the bracket
# that ngspice measures there, and reads the ramp's current and capacitance at each threshold. It then holds
# ramp past each threshold by the overshoot in EXTREME_STEPS steps, and sweeps each trip by FINEST over the
# refined bracket. Each later sweep runs one step beyond each end of its bracket. The deck works out the
# overshoots and brackets itself, and each is read back here and must match the one worked out from the sweeps.
COARSE = (-0.02, 0.02, 1e-3)
REFINE = 2e-5
EXTREME_STEPS = 10

# The second stage turns about 21 mV of its output per uV of input at the trip (tt), so MNS and MPS1, whose
# drains sit on it, read 2.7 to 6 mV apart at steps of 1 uV and 0.05 uV. At 0.1 uV every device reads within
# 0.04 mV of 0.05 uV at tt, fs_cold, ss_cold_2v5 and ff_hot_5v0. The others alone read within 0.6 mV at 20 uV.
FINEST = 1e-7

# Read C on ramp at 10 MHz, as the timing_ramp bench does, where the comparators' first stages no longer
# multiply their gate-drain capacitance
CAPACITANCE_FREQUENCY = timing_ramp.CAPACITANCE_FREQUENCY
HELD_RESISTANCE = timing_ramp.HELD_RESISTANCE

# A sweep value must land within this of the grid the deck asked for
GRID_AGREE = 1e-9

OPERATING_POINT_ITERATIONS = loops.OPERATING_POINT_ITERATIONS
SWEEP_ITERATIONS = loops.SWEEP_ITERATIONS

# The swept source gives the shift above this offset, because the sweep's scale is a voltage of the raw file and
# must pass the rails check with the nodes
OFFSET = 0.1
SCALE = "v-sweep"
COLUMNS = ("v(ramp)", "v(vhigh)", "v(vlow)", "v(reset_out)", "v(set_out)", "i(vhold)", "v(base)", "v(span)")

# Files of the held sweeps
HELD = "held"
FINEST_FILE = "finest"


# Marks of design/sizes.toml

@dataclasses.dataclass(frozen=True)
class Marked:
    """A device marked as saturated: the mark, its place in the netlist and the points it is judged at."""
    name: str
    instance: str
    model: str
    points: tuple[str, ...]


def judged_at(cell, placed, mark, nodes, model):
    """The points where one marked device must be saturated.

    The bias is read at both ramp extremes, a ramp source where it is steered onto ramp and a sink with
    ramp below vlow, and a comparator's devices at its own trip.
    """
    if cell == "beta_bias":
        return tuple(EXTREMES)
    if cell == "timing_ramp":
        role = timing_ramp.ramp_role(model, *nodes[:3])
        if role is not None and role[0] == "source":
            return ("top",)
        if role is not None and role[0] == "sink":
            return ("bottom",)
        raise InputError(f"{mark} of timing_ramp is neither a source nor a sink unit, so no point of the check "
                         "reads it")
    trips = [name for name, (_, _, instance, _) in TRIPS.items() if instance == placed]
    if cell == "comparator" and trips:
        return tuple(trips)
    raise InputError(f"{mark} of {cell} (placed as {placed}) is marked as saturated, but no point of the check "
                     "reads that cell")


def resolve(text, marks):
    """Each mark of {cell: names} as a Marked device of the block netlist, in netlist order.

    A schematic netlist writes each template instance with xschem's X before its name. An extracted netlist
    numbers its devices instead, so there the marks will be found through the LVS pairing of extracted and
    schematic devices, and this lookup by name fails every mark.
    """
    _, placements = block.top_cell(text)
    placed_cells = {cell for _, _, cell, _ in placements}
    unplaced = sorted(cell for cell, names in marks.items() if names and cell not in placed_cells)
    if unplaced:
        raise InputError(f"the sizes mark devices of {', '.join(unplaced)}, which the block does not place")

    found = []
    for placed, _, cell, _ in placements:
        if cell not in marks:
            raise InputError(f"the sizes have no saturated list for {cell}, which the block places as {placed}")
        _, devices = celltest.instances(text, cell)
        named = {name.lower(): (name, nodes, model) for name, nodes, model in devices}
        for mark in marks[cell]:
            if f"x{mark.lower()}" not in named:
                raise InputError(f"the mark {mark} of {cell} names no device of the netlist (no instance X{mark})")
            name, nodes, model = named[f"x{mark.lower()}"]
            if model not in (NFET, PFET) or len(nodes) != 4:
                raise InputError(f"the mark {mark} of {cell} names {name}, which is not a 5 V transistor")
            found.append(Marked(f"{placed}.{mark}", f"{placed}.{name}", model,
                                judged_at(cell, placed, mark, nodes, model)))
    if not found:
        raise InputError("the sizes mark no device of the block as saturated")
    return found


def vector(device, parameter):
    """The BSIM4 figure of a marked device in the deck. Its vds runs from the diffusion that the netlist writes
    first, so a device written with drain and source swapped reads a negative V_DS and fails its margin."""
    return ngspice.device_vector(f"xblock.{device.instance}", device.model, parameter)


# Deck

def nodeset(corner):
    """Guesses near the live bias and both comparators at balance, as the comparator bench starts from."""
    guesses = celltest.bias_guesses(corner, prefix="xblock.")
    for level, _, instance, _ in TRIPS.values():
        guesses.update({f"xblock.{instance}.tail": guesses[level] + comparator.NODESET_VSG,
                        f"xblock.{instance}.mirror": comparator.NODESET_MIRROR,
                        f"xblock.{instance}.first": comparator.NODESET_MIRROR,
                        f"xblock.{instance}.second": corner.vdd / 2})
    return celltest.nodeset(guesses)


def grid(start, stop, step):
    """The values a DC sweep from start to stop by step gives."""
    count = int(round((stop - start) / step)) + 1
    if count < 2 or not np.isclose(start + (count - 1) * step, stop, rtol=0, atol=abs(step) * 1e-6):
        raise InputError(f"a sweep from {start:g} to {stop:g} V by {step:g} V does not end on its grid")
    return start + step * np.arange(count)


def deck(text, netlist, corner, kit, devices, delay):
    """One corner's deck: a DC sweep of the shift at each point, each written out with every device vector."""
    copy = block.copy(text, COPY, expose=NETS, rewire=REWIRE)
    vectors = [vector(device, parameter) for device in devices for parameter in ("vds", "vdsat")]
    return testbench.render(
        TEMPLATE, corner=corner, library=ngspice.library(kit, corner.process),
        netlist=Path(netlist).resolve(), copy=copy, cell=COPY, nets=NETS, nodeset=nodeset(corner),
        operating_point_iterations=OPERATING_POINT_ITERATIONS, sweep_iterations=SWEEP_ITERATIONS,
        offset=OFFSET, held_resistance=HELD_RESISTANCE, frequency=CAPACITANCE_FREQUENCY, first=points_first(),
        extremes=points_extremes(delay), trips=points_trips(), finest=FINEST, columns=COLUMNS, vectors=vectors)


# Reading a sweep

def read_sweep(path, devices, expected):
    """The columns and device vectors of one sweep, which must hold exactly the grid it was asked for."""
    names = [SCALE, *COLUMNS] + [vector(device, parameter) for device in devices for parameter in ("vds", "vdsat")]
    vectors = ngspice.read_vectors(path, names)
    vectors[SCALE] = vectors[SCALE] - OFFSET
    shift = vectors[SCALE]
    if len(shift) != len(expected) or not np.allclose(shift, expected, rtol=0, atol=GRID_AGREE):
        raise ToolError(f"{path}: the sweep holds {len(shift)} points where {len(expected)} from {expected[0]:g} to "
                        f"{expected[-1]:g} V were asked for")
    return {name: vectors[name.lower()] for name in names}


def device_points(sweep, devices, index=None, share=None):
    """{device name: (vds, vdsat)} at one sample, or between samples index and index + 1 at share of the way."""
    found = {}
    for device in devices:
        values = []
        for parameter in ("vds", "vdsat"):
            column = sweep[vector(device, parameter)]
            value = column[index] if share is None else column[index] + share * (column[index + 1] - column[index])
            values.append(float(value))
        found[device.name] = tuple(values)
    return found


def crossing(shift, output, level, what):
    """(index, share) of the one place where output passes level, between samples index and index + 1."""
    difference = np.asarray(output, dtype=float) - level
    if np.any(difference == 0):
        at = float(shift[int(np.flatnonzero(difference == 0)[0])])
        raise UndecidedError(f"{what} sits exactly at {level:g} V at the sample {at * 1e3:+.4f} mV, so its side "
                             "can't be told")
    places = np.flatnonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))
    if len(places) != 1:
        raise MeasureError(f"{what} crosses {level:g} V {len(places)} times in the sweep from "
                           f"{shift[0] * 1e3:+.3f} to {shift[-1] * 1e3:+.3f} mV, where exactly once is due")
    index = int(places[0])
    return index, float(difference[index] / (difference[index] - difference[index + 1]))


def at(sweep, name, index, share):
    column = sweep[name]
    return float(column[index] + share * (column[index + 1] - column[index]))


def trip(sweep, side, vdd, devices):
    """The trip of one comparator in a sweep: its shift, ramp and threshold there, and its devices' voltages."""
    level, _, instance, output = TRIPS[side]
    index, share = crossing(sweep[SCALE], sweep[f"v({output})"], vdd / 2, f"{output} of {instance}")
    return {"index": index, "shift": at(sweep, SCALE, index, share), "ramp": at(sweep, "v(ramp)", index, share),
            "threshold": at(sweep, f"v({level})", index, share),
            "devices": device_points(sweep, devices, index, share)}


def reference(sweep, level):
    """The net current that the block drives out of ramp into the hold with ramp exactly at the threshold."""
    zero = np.flatnonzero(np.abs(sweep[SCALE]) <= GRID_AGREE)
    if len(zero) != 1:
        raise ToolError(f"the sweep holds no point with ramp at {level}")
    return float(sweep["i(vhold)"][zero[0]])


# Judging

def judge(points, devices, minimum=SATURATION_MIN):
    """{device: Margin} of each marked device at the worst of its own points, and the faults.

    points maps a point name to {device name: (vds, vdsat)} in the device's forward sense.
    """
    margins, faults = {}, []
    for device in devices:
        missing = [point for point in device.points if point not in points]
        if missing:
            raise InputError(f"{device.name} is judged at {', '.join(missing)}, which the check did not read")
        region = theory.operating_region({point: points[point] for point in device.points}, [device.name], minimum)
        margins[device.name] = region.worst
        if not region.holds:
            worst = region.worst
            faults.append(f"{device.name} keeps {worst.margin:.3f} V above its saturation voltage at {worst.state} "
                          f"(V_DS {worst.vds:.3f} V, V_DSsat {worst.vdsat:.3f} V), below {minimum:g} V")
    return margins, faults


def worst(margins, kind):
    """The least of the margins read at the points of one kind, or None when no device is read there."""
    chosen = [margin for margin in margins.values() if margin.state in KINDS[kind]]
    return min(chosen, key=lambda margin: margin.margin) if chosen else None


def least(rows):
    """The row whose least margin is the smallest: (corner, device, point, margin), or None without margins."""
    best = None
    for row in rows:
        for kind in KINDS:
            margin = row.get(f"{kind}_margin")
            if margin is not None and (best is None or margin < best[3]):
                best = (row["corner"], row[f"{kind}_device"], row[f"{kind}_point"], margin)
    return best


# Runs

def points_first():
    start, stop, step = COARSE
    zero = int(np.flatnonzero(np.abs(grid(*COARSE)) <= GRID_AGREE)[0])
    found = []
    for name, (level, q_high) in EXTREMES.items():
        side = next(side for side, (_, high, _, _) in TRIPS.items() if high == q_high)
        found.append({"name": name, "level": level, "q_high": q_high, "start": start, "stop": stop, "step": step,
                      "zero": zero, "refine": {"name": side, "output": TRIPS[side][3], "step": REFINE}})
    return found


def refined(sweep, side, vdd, devices):
    """The grid that the deck sweeps a trip over once ngspice has measured it in the coarse sweep."""
    low, high = bracket(sweep, side, vdd, devices)
    return grid(low - REFINE, high + REFINE, REFINE)


def points_extremes(delay):
    """The held extremes, each swept from its threshold to the overshoot past it as a share of the overshoot."""
    found = []
    for (name, (level, q_high)), sign, time in zip(EXTREMES.items(), (1, -1), delay):
        found.append({"name": name, "level": level, "q_high": q_high, "sign": sign, "delay": time,
                      "steps": EXTREME_STEPS, "file": f"{name}_{HELD}"})
    return found


def points_trips():
    """A sweep of each trip from a step below its refined bracket to a step above, above the bracket's lower
    sample."""
    return [{"name": name, "level": level, "q_high": q_high, "start": -FINEST, "stop": REFINE + FINEST,
             "step": FINEST, "file": f"{name}_{FINEST_FILE}"} for name, (level, q_high, _, _) in TRIPS.items()]


def bracket(sweep, side, vdd, devices):
    """The two sweep values around one comparator's trip."""
    found = trip(sweep, side, vdd, devices)
    return float(sweep[SCALE][found["index"]]), float(sweep[SCALE][found["index"] + 1])


def placed(sweep, name, expected, what, path):
    """Checks that the deck held a column at the value worked out here, within GRID_AGREE."""
    column = sweep[name]
    if not np.all(np.abs(column - expected) <= GRID_AGREE):
        raise ToolError(f"{path}: the deck held {name} at {column[0]:.9g} V where {what} gives {expected:.9g} V")


def checked(folder, name, corner, devices, expected, base=0.0, span=1.0):
    """One sweep of the deck after the rails check of every node, with its base and span as worked out here."""
    rails.check(folder / f"{name}.raw", corner.vdd)
    path = folder / f"{name}.txt"
    sweep = read_sweep(path, devices, expected)
    placed(sweep, "v(base)", OFFSET + base, "the bracket", path)
    placed(sweep, "v(span)", span, "the overshoot", path)
    return sweep


def run_corner(text, netlist, corner, kit, devices, delay, folder):
    """The deck of one corner: {point: {device: (vds, vdsat)}} and the figures of the row.

    Each sweep is read once the sweeps it was placed from have given where it must lie.
    """
    folder = Path(folder) / corner.name
    names = [*EXTREMES, *TRIPS] + [point["file"] for point in points_extremes(delay) + points_trips()]
    for name in names:
        for suffix in (".raw", ".txt"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)
    log = testbench.run(deck(text, netlist, corner, kit, devices, delay), folder, TEMPLATE)

    # Read the coarse and refined sweeps and C on ramp at each threshold
    sweeps = {}
    for point in points_first():
        name, side = point["name"], point["refine"]["name"]
        sweeps[name] = checked(folder, name, corner, devices, grid(point["start"], point["stop"], point["step"]))
        sweeps[side] = checked(folder, side, corner, devices, refined(sweeps[name], side, corner.vdd, devices))
    names = [f"{name}_capacitance" for name in EXTREMES]
    printed = ngspice.required_figures(log, names, who=f"the deck at {corner.name}")
    capacitances = {name.removesuffix("_capacitance"): value for name, value in printed.items()}
    for name, value in capacitances.items():
        if not value > 0:
            raise ToolError(f"the deck at {corner.name} reads C on ramp = {value:g} F at {name}")

    # Work out the overshoots as the timing_ramp bench does, from the current and C at each threshold
    states = {}
    for name, (level, q_high) in EXTREMES.items():
        current = reference(sweeps[name], level)
        states[timing_ramp.state_name(level, "low" if q_high else "high")] = {
            "net_current": current, "capacitance": capacitances[name]}
    swing = timing_ramp.overshoots(states, delay)

    # Read the held extremes and the finest sweep of each trip
    points, figures = {}, {}
    for point in points_extremes(delay):
        name, level = point["name"], point["level"]
        sweep = checked(folder, point["file"], corner, devices, grid(0.0, 1.0, 1 / point["steps"]), span=swing[name])
        sweep[SCALE] = sweep[SCALE] * point["sign"] * swing[name]
        points[name] = device_points(sweep, devices, -1)
        figures[name] = float(sweep["v(ramp)"][-1])
        figures[level] = float(sweep[f"v({level})"][-1])
    for point in points_trips():
        side, level = point["name"], point["level"]
        low, _ = bracket(sweeps[side], side, corner.vdd, devices)
        base = FINEST * round(low / FINEST)
        sweep = checked(folder, point["file"], corner, devices, grid(point["start"], point["stop"], point["step"]),
                        base=base)
        sweep[SCALE] = sweep[SCALE] + base
        found = trip(sweep, side, corner.vdd, devices)
        points[side] = found["devices"]
        figures.update({f"{side}_trip": found["ramp"], f"{side}_offset_mv": (found["ramp"] - found["threshold"]) * 1e3})
    print(f"region: {corner.name}, {2 * len(EXTREMES) + 2 * len(TRIPS)} sweeps within the rails", flush=True)
    figures.update({"up_slope_v_per_us": swing["up_slope"] / 1e6, "down_slope_v_per_us": swing["down_slope"] / 1e6,
                    "overshoot_top_mv": swing["top"] * 1e3, "overshoot_bottom_mv": swing["bottom"] * 1e3,
                    "capacitance_top_ff": capacitances["top"] * 1e15,
                    "capacitance_bottom_ff": capacitances["bottom"] * 1e15})
    return points, figures


def row_of(corner, delays_from, delay, points, figures, devices):
    margins, faults = judge(points, devices)
    row = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
           "delays_from": delays_from, "t_dh_ns": delay[0] * 1e9, "t_dl_ns": delay[1] * 1e9, **figures}
    for kind in KINDS:
        chosen = worst(margins, kind)
        row.update({f"{kind}_device": chosen.device if chosen else None,
                    f"{kind}_point": chosen.state if chosen else None,
                    f"{kind}_margin": chosen.margin if chosen else None})
    row["margins"] = {name: {"point": margin.state, "vds": margin.vds, "vdsat": margin.vdsat, "margin": margin.margin}
                      for name, margin in margins.items()}
    row["points"] = {point: {name: list(values) for name, values in found.items()} for point, found in points.items()}
    row["faults"] = faults
    return row


def run(netlist, specification, folder, names=None, sizes_path="design/sizes.toml",
        delays="build/comparator/delay.json"):
    """The operating-region check at each corner, as a list of rows with their faults."""
    netlist = Path(netlist)
    text = loops.netlist_text(netlist)
    devices = resolve(text, sizes.marks(sizes_path))
    table = timing_ramp.load_delays(delays)
    corners = loops.corners_of(specification, names)
    chosen = {corner.name: timing_ramp.delays_for(table, corner.name) for corner in corners}
    print(f"region: {len(devices)} devices marked as saturated in {sizes_path}, read at {len(corners)} corners",
          flush=True)

    # Run two corners at a time, one ngspice thread each
    results = testbench.side_by_side([
        lambda corner=corner: run_corner(text, netlist, corner, specification.kit, devices, chosen[corner.name][1],
                                         folder)
        for corner in corners])
    rows = [row_of(corner, *chosen[corner.name], points, figures, devices)
            for corner, (points, figures) in zip(corners, results)]
    return {"netlist": str(netlist), "sizes": str(sizes_path), "delays": str(delays), "minimum_v": SATURATION_MIN,
            "devices": {device.name: list(device.points) for device in devices}, "rows": rows}


# Tables

def number(value, form):
    return "-" if value is None else format(value, form)


def table(results):
    lines = ["| corner | overshoot top (mV) | overshoot bottom (mV) | extremes: worst device | margin (V) "
             "| upper trip (V) | offset (mV) | lower trip (V) | offset (mV) | trips: worst device | margin (V) "
             "| verdict |",
             "| --- " * 12 + "|"]
    for row in results["rows"]:
        lines.append(f"| {row['corner']} | {number(row.get('overshoot_top_mv'), '.1f')} "
                     f"| {number(row.get('overshoot_bottom_mv'), '.1f')} "
                     f"| {row['extremes_device'] or '-'} at {row['extremes_point'] or '-'} "
                     f"| {number(row['extremes_margin'], '.3f')} | {number(row.get('upper_trip'), '.4f')} "
                     f"| {number(row.get('upper_offset_mv'), '+.3f')} | {number(row.get('lower_trip'), '.4f')} "
                     f"| {number(row.get('lower_offset_mv'), '+.3f')} | {row['trips_device'] or '-'} "
                     f"| {number(row['trips_margin'], '.3f')} | {'FAIL' if row['faults'] else 'PASS'} |")
    smallest = least(results["rows"])
    if smallest is not None:
        corner, device, point, margin = smallest
        lines += ["", f"Least margin: {margin:.3f} V, {device} at {point} at {corner} "
                      f"(minimum {results['minimum_v']:g} V)"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = loops.question_parser("region", "Saturation margins of the devices design/sizes.toml marks, at the "
                                             "ramp's extremes and at each comparator's trip", "region")
    parser.add_argument("--sizes", default="design/sizes.toml", help="the sizes file with the saturated marks")
    parser.add_argument("--delays", default="build/comparator/delay.json", help="the comparator table")
    arguments = parser.parse_args(argv)
    command = report.command_line("abiwake.region", argv)

    def ask(specification, names):
        results = run(arguments.netlist, specification, arguments.folder, names, arguments.sizes, arguments.delays)
        return {**results, "command": command}

    return loops.answer_alone("region", arguments, ask, lambda results: f"Made by `{command}`\n\n" + table(results))


if __name__ == "__main__":
    sys.exit(main())
