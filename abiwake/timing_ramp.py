"""Timing ramp testbench"""

import argparse
import dataclasses
import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import celltest, ngspice, report, spec, testbench, theory, waves
from .errors import AbiwakeError, InputError, MeasureError, ToolError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ("VDD", "VSS", "pbias", "nbias", "qb", "ramp")
MODELS = {"source": PFET, "sink": NFET, "pass": PFET, "dump": PFET}

REFERENCE = "tt"
REFERENCE_TEMP = 27.0
MIRROR_BUDGET = 0.03
STEP_BUDGET = 0.01
SATURATION_MIN = 0.1
SUPPLY_ENDS = (2.5, 5.0)

# The comparator table holds no decision delays at 85 C and 2.5 V, so the hot low-supply corner takes those of
# the same process at 85 C and 3.3 V
CROSSING_DELAYS = "sf_hot"

LEVELS = ("vlow", "vhigh")
QB_STATES = ("low", "high")
QUANTITIES = ("source", "sink", "net")
LABELS = {"source": "I_S/I_B", "sink": "I_dn/I_B(n)", "net": "net/I_B"}
HELD_FIGURES = ("source_current", "sink_current", "pbias_diode", "nbias_diode", "net_current", "ramp", "vlow",
                "vhigh", "pbias", "nbias", "capacitance")

# A point whose ramp, net current and capacitance all repeat the previous point's gave no new result
FRESH_FIGURES = ("ramp", "net_current", "capacitance")

# Saturation states: ramp level, side of the overshoot, qb high
SATURATION_STATES = {"top_source_on": ("vhigh", 1, False), "bottom_source_on": ("vlow", -1, False),
                     "bottom_source_off": ("vlow", -1, True)}

# The deck applies the overshoot from its own rounded figures, so the held ramp must land within 10 uV of
# the level plus the overshoot worked out here
SHIFT_AGREE = 10e-6

# Switching transient
HALF_PERIOD = 4.4e-6
EDGE = 10e-9
CYCLES = 2
TIME_STEP = 2e-9
MAX_STEP = 5e-9
BEFORE = (-1.2e-6, -0.1e-6)
AFTER = (0.3e-6, 1.4e-6)
FIT_POINTS = 111
START_AGREE = 0.01
WAVES = ("ramp", "qb", "sink", "pass", "pbias", "nbias", "vlow", "vhigh", "up")
WAVE_FILE = "ramp.txt"

# Hold ramp through 1 mOhm, which drops under a nanovolt, and free it for the transient with 1e18 Ohm, which
# leaks under 1e-17 A
HELD_RESISTANCE = 1e-3
FREE_RESISTANCE = 1e18

# Read C on ramp at 10 MHz. Below about 1 MHz the held ramp moves nbias through the sinks' gate-drain
# capacitance, and the sinks' answer adds up to 2 % to the reading, by an amount that depends on qb.
CAPACITANCE_FREQUENCY = 10e6
CAPACITANCE_AGREE = 0.02


# Netlist roles

def ramp_role(model, drain, gate, source):
    if model == PFET and gate == "pbias" and {drain, source} == {"VDD", "up"}:
        return "source", "VDD"
    if model == NFET and gate == "nbias" and {drain, source} == {"ramp", "VSS"}:
        return "sink", "VSS"
    if model == PFET and gate == "qb" and {drain, source} == {"up", "ramp"}:
        return "pass", "up"
    if model == PFET and gate == "VSS" and {drain, source} == {"up", "dump"}:
        return "dump", "up"
    return None


def roles(text, cell="timing_ramp"):
    """The source and sink units, the pass device and its replica in the dump, marked where the netlist swaps
    drain and source."""
    picked = celltest.saturated(text, cell, PORTS, ramp_role)
    empty = [role for role in MODELS if not any(device.role == role for device in picked)]
    if empty:
        raise InputError(f"{cell} has no {' or '.join(empty)} devices (the nets up, ramp and dump are needed)")
    return picked


def nbias_diodes(text, cell="beta_bias"):
    """The diode-connected nfets on nbias, taking either diffusion as the drain."""
    _, found = celltest.instances(text, cell)
    diodes = [name for name, nodes, model in found
              if model == NFET and len(nodes) == 4 and nodes[1] == "nbias" and {nodes[0], nodes[2]} == {"nbias", "VSS"}]
    if not diodes:
        raise InputError(f"{cell} has no diode-connected nfet from nbias to VSS")
    return diodes


def forward(figures, picked):
    """(vds, vdsat) of the source and sink units in their forward sense, turned where the netlist swaps them."""
    points = {}
    for device in picked:
        if device.role not in ("source", "sink"):
            continue
        vds, vdsat = figures[f"{device.instance}_vds"], figures[f"{device.instance}_vdsat"]
        points[f"{device.role}.{device.instance}"] = (-vds if device.swapped else vds, vdsat)
    return points


# Deck

def state_name(level, qb):
    return f"{level}_qb_{qb}"


def held_states():
    """The held points of every corner in deck order: (state name, level, qb high)."""
    return [(state_name(level, qb), level, qb == "high") for level in LEVELS for qb in QB_STATES]


def figure_names(picked):
    units = [device.instance for device in picked if device.role in ("source", "sink")]
    return HELD_FIGURES + tuple(f"{unit}_{parameter}" for unit in units for parameter in ("vds", "vdsat"))


def transient_stop():
    return 2 * CYCLES * HALF_PERIOD + AFTER[1] + 0.2e-6


def deck(ramp, bias, corner, kit, picked, probes, delay=None, transient=False):
    """The deck of one corner: the held points, the points past the thresholds when delay (t_dH, t_dL) is
    given, and the switching transient when asked for."""
    def path(instance, model):
        return ngspice.device_path(instance, model)

    def role(name):
        return [path(f"xramp.{device.instance}", MODELS[name]) for device in picked if device.role == name]

    points = [{"level": level, "qb_high": qb_high, "past": False} for _, level, qb_high in held_states()]
    saturation = None
    if delay is not None:
        names = [name for name, _, _ in held_states()]
        saturation = {"t_dh": delay[0], "t_dl": delay[1],
                      "top_from": names.index(state_name("vhigh", "low")) + 1,
                      "bottom_from": names.index(state_name("vlow", "high")) + 1}
        points += [{"level": level, "qb_high": qb_high, "past": True}
                   for level, _, qb_high in SATURATION_STATES.values()]
    switching = {"half_period": HALF_PERIOD, "edge": EDGE, "time_step": TIME_STEP, "max_step": MAX_STEP,
                 "stop": transient_stop(), "file": WAVE_FILE}
    units = [{"name": device.instance, "path": path(f"xramp.{device.instance}", MODELS[device.role])}
             for device in picked if device.role in ("source", "sink")]
    return testbench.render(
        "timing_ramp", corner=corner, library=ngspice.library(kit, corner.process), bias=Path(bias).resolve(),
        ramp=Path(ramp).resolve(), nodeset=celltest.nodeset(celltest.bias_guesses(corner)), points=points,
        held_count=len(held_states()), saturation=saturation, transient=transient, switching=switching,
        units=units, sources=role("source"), sinks=role("sink"), passes=role("pass"),
        pbias_diodes=[path(f"xbias.{name}", PFET) for name in probes[0]],
        nbias_diodes=[path(f"xbias.{name}", NFET) for name in probes[1]],
        frequency=CAPACITANCE_FREQUENCY, held_resistance=HELD_RESISTANCE, free_resistance=FREE_RESISTANCE,
        nodes_begin=ngspice.NODES_BEGIN, nodes_end=ngspice.NODES_END)


# Reading a corner

def node_listings(text, where):
    """The node voltages listed at each point, by point number, and the log without the listings."""
    listings, kept, block, point = {}, [], None, 0
    for line in text.splitlines():
        if block is not None:
            block.append(line)
            if line.strip() == ngspice.NODES_END:
                if point in listings:
                    raise ToolError(f"{where}: point {point} listed its nodes twice")
                try:
                    listings[point] = ngspice.read_nodes("\n".join(block))
                except ToolError as error:
                    raise ToolError(f"{where}: point {point}: {error}") from None
                block = None
            continue
        if line.strip() == ngspice.NODES_BEGIN:
            if not point:
                raise ToolError(f"{where}: nodes are listed before the first point")
            block = [line.strip()]
            continue
        match = testbench.POINT.match(line)
        if match and match[1].isdigit():
            point = int(match[1])
        kept.append(line)
    if block is not None:
        raise ToolError(f"{where}: the node listing of point {point} does not end")
    return listings, "\n".join(kept) + "\n"


def _figure(printed, name, where):
    if name not in printed:
        raise ToolError(f"the bench at {where} printed no {name}")
    value = printed[name]
    if not math.isfinite(value):
        raise ToolError(f"the bench at {where} printed {name} = {value}")
    return value


def read_corner(text, corner, picked, delay=None):
    """The held figures of one corner's log by state name, and with delay (t_dH, t_dL) the points past the
    thresholds by saturation state, each point checked against the rails."""
    where = f"the bench at {corner.name}"
    testbench.check_log(text, where)
    listings, rest = node_listings(text, where)
    found = testbench.points(rest, figure_names(picked), where, fresh=FRESH_FIGURES)
    names = [name for name, _, _ in held_states()]
    expected = len(names) + (len(SATURATION_STATES) if delay is not None else 0)
    if len(found) != expected:
        raise ToolError(f"{where} printed {len(found)} points where {expected} are due")

    # Check each operating point against the rails and the signs of its figures
    labels = names + list(SATURATION_STATES)
    for number, (label, figures) in enumerate(zip(labels, found), 1):
        if number not in listings:
            raise ToolError(f"{where} listed no node voltages at point {number} ({label})")
        try:
            ngspice.check_rails(listings[number], (0.0, corner.vdd))
        except ToolError as error:
            raise ToolError(f"{where}, point {number} ({label}): {error}") from None
        for name in ("pbias_diode", "nbias_diode", "capacitance"):
            if not figures[name] > 0:
                raise ToolError(f"{where} reads {name} = {figures[name]:g} at point {number} ({label}), where a "
                                "positive figure is due")
        figures["margins"] = forward(figures, picked)

    states = dict(zip(names, found))
    if delay is None:
        return states, {}

    # Check that the deck held ramp past each threshold by the overshoot worked out from its held figures
    swing = overshoots(states, delay)
    past = dict(zip(SATURATION_STATES, found[len(names):]))
    for name, (level, side, _) in SATURATION_STATES.items():
        reference = states[state_name(level, "low")][level]
        due = reference + (swing["top"] if side > 0 else -swing["bottom"])
        if not abs(past[name]["ramp"] - due) <= SHIFT_AGREE:
            raise ToolError(f"{where} held ramp at {past[name]['ramp']:.6f} V in {name}, where {level} "
                            f"{'plus' if side > 0 else 'less'} the overshoot is {due:.6f} V")
    return states, past


# Mirror ratios

def ratios(figures):
    """I_S over the pbias diode, I_dn over the nbias diode and the net current into ramp over the pbias diode."""
    return {"source": figures["source_current"] / figures["pbias_diode"],
            "sink": figures["sink_current"] / figures["nbias_diode"],
            "net": figures["net_current"] / figures["pbias_diode"]}


def ratio_row(corner, states, judged):
    """One corner's ratios in every held state, from {state name: held figures}."""
    reference = states[state_name("vlow", "low")]
    row = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
           "judged": judged, "i_b_na": reference["pbias_diode"] * 1e9, "i_bn_na": reference["nbias_diode"] * 1e9,
           "vlow": reference["vlow"], "vhigh": reference["vhigh"], "states": {}}
    for name, figures in states.items():
        row["states"][name] = {**ratios(figures), "i_s_na": figures["source_current"] * 1e9,
                               "i_dn_na": figures["sink_current"] * 1e9, "net_na": figures["net_current"] * 1e9,
                               "capacitance_ff": figures["capacitance"] * 1e15}
    return row


def add_deviations(rows):
    """Sets each ratio's deviation from the tt, 27 C row at the same supply in the same state, in percent.

    The mirror budget covers the spread over the MOS corners. How the ratios move with the supply is the
    supply bench's to judge, so each supply end is held to tt at its own supply.
    """
    references = {row["vdd"]: row for row in rows if row["process"] == REFERENCE and row["temp"] == REFERENCE_TEMP}
    for row in rows:
        reference = references.get(row["vdd"])
        if reference is None:
            raise InputError(f"the ratios lack the reference corner {REFERENCE} at {REFERENCE_TEMP:g} C and "
                             f"{row['vdd']:g} V")
        row["reference"] = reference["corner"]
        for name, values in row["states"].items():
            if name not in reference["states"]:
                raise InputError(f"the reference corner {reference['corner']} lacks the state {name}")
            values["deviation_pct"] = {quantity: (values[quantity] / reference["states"][name][quantity] - 1) * 100
                                       for quantity in QUANTITIES}
    return rows


def judge_ratios(rows, budget=MIRROR_BUDGET):
    faults = []
    due = [state_name(level, qb) for level in LEVELS for qb in QB_STATES]
    for row in rows:
        if not row["judged"]:
            continue
        missing = [name for name in due if name not in row["states"]]
        if missing:
            faults.append(f"{row['corner']}: no ratios with ramp at {', '.join(missing)}")
        for name, values in row["states"].items():
            for quantity in QUANTITIES:
                deviation = values["deviation_pct"][quantity]
                if not abs(deviation) <= budget * 100:
                    faults.append(f"{row['corner']}: {LABELS[quantity]} with ramp at {name.replace('_qb_', ' and qb ')} "
                                  f"is {values[quantity]:.4f}, {deviation:+.2f} % from {row['reference']}, past "
                                  f"{budget * 100:g} %")
    return faults


def worst_deviations(rows):
    """The judged ratio farthest from its tt value, for each quantity: (corner, state, deviation in percent)."""
    worst = {}
    for row in rows:
        if not row["judged"]:
            continue
        for name, values in row["states"].items():
            for quantity in QUANTITIES:
                deviation = values["deviation_pct"][quantity]
                if quantity not in worst or abs(deviation) > abs(worst[quantity][2]):
                    worst[quantity] = (row["corner"], name, deviation)
    return worst


# Switching step

@dataclasses.dataclass(frozen=True)
class Line:
    slope: float
    value: float


@dataclasses.dataclass(frozen=True)
class Step:
    time: float
    rising: bool
    before: Line
    after: Line

    @property
    def step(self):
        return self.after.value - self.before.value


def fit_line(times, values, edge, window):
    """Straight line through the samples from edge + window[0] to edge + window[1], valued at the edge."""
    times, values = waves.samples("ramp", times, values)
    start, stop = edge + window[0], edge + window[1]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the fit window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the transient")
    grid = np.linspace(start, stop, FIT_POINTS)
    slope, value = np.polyfit(grid - edge, np.interp(grid, times, values), 1)
    return Line(float(slope), float(value))


def step_at(times, ramp, edge):
    """The ramp's step at one qb edge, which must turn the ramp from charging to discharging or back."""
    before, after = fit_line(times, ramp, edge.time, BEFORE), fit_line(times, ramp, edge.time, AFTER)
    charging, discharging = (before, after) if edge.rising else (after, before)
    if not charging.slope > 0 > discharging.slope:
        raise MeasureError(f"the ramp does not turn at the qb edge at {edge.time * 1e6:.3f} us (slopes "
                           f"{before.slope / 1e6:.4f} and {after.slope / 1e6:.4f} V/us)")
    return Step(edge.time, edge.rising, before, after)


def qb_edges(times, qb, vdd):
    """The qb edges at VDD/2, which must alternate from a rising one, 2 CYCLES of them."""
    edges = waves.crossings(times, qb, vdd / 2, "qb")
    expected = [index % 2 == 0 for index in range(2 * CYCLES)]
    if [edge.rising for edge in edges] != expected:
        raise MeasureError(f"qb crosses VDD/2 {len(edges)} times where {2 * CYCLES} alternating edges from a rising "
                           "one are due")
    return edges


def capacitances(times, sink, passed, steps):
    """C on ramp from the discharge windows, I_dn / |slope|, and from the charge windows, (I_pass - I_dn) / slope."""
    down, up = [], []
    for step in steps:
        for line, window, discharging in ((step.before, BEFORE, not step.rising), (step.after, AFTER, step.rising)):
            start, stop = step.time + window[0], step.time + window[1]
            sunk = waves.mean(times, sink, start, stop, "sink current")
            if discharging:
                down.append(sunk / -line.slope)
            else:
                up.append((waves.mean(times, passed, start, stop, "pass current") - sunk) / line.slope)
    return float(np.mean(down)), float(np.mean(up))


def edge_figures(step, capacitance, dv):
    return {"time_us": step.time * 1e6, "qb": "rising" if step.rising else "falling", "step_mv": step.step * 1e3,
            "charge_fc": capacitance * step.step * 1e15, "share_pct": step.step / dv * 100,
            "slope_before_v_per_us": step.before.slope / 1e6, "slope_after_v_per_us": step.after.slope / 1e6}


def switching(folder, corner, printed, start):
    """Steps at every qb edge of the transient, and C on ramp, checked against the rails and the held operating
    point that printed (its pbias, nbias, vlow and vhigh)."""
    where = corner.name
    times, rows = ngspice.read_table(Path(folder) / WAVE_FILE, len(WAVES), scale=True)
    columns = {name: np.array(values) for name, values in zip(WAVES, zip(*rows))}

    # Check every sampled node against the rails
    spans = {}
    for name in WAVES:
        if name not in ("sink", "pass"):
            spans[f"{name} (least)"], spans[f"{name} (greatest)"] = columns[name].min(), columns[name].max()
    ngspice.check_rails(spans, (0.0, corner.vdd))

    # Check that the transient starts where the operating point lies
    for name in ("pbias", "nbias", "vlow", "vhigh"):
        expected = _figure(printed, name, where)
        if abs(columns[name][0] - expected) > START_AGREE:
            raise ToolError(f"the transient at {where} starts with {name} at {columns[name][0]:.4f} V, away from the "
                            f"operating point's {expected:.4f} V")
    if abs(columns["ramp"][0] - start) > START_AGREE:
        raise ToolError(f"the transient at {where} starts with ramp at {columns['ramp'][0]:.4f} V, not {start:.4f} V")

    # Fit the lines at each edge and read C from the same windows
    steps = [step_at(times, columns["ramp"], edge) for edge in qb_edges(times, columns["qb"], corner.vdd)]
    down, up = capacitances(times, columns["sink"], columns["pass"], steps)
    vlow, vhigh = _figure(printed, "vlow", where), _figure(printed, "vhigh", where)
    return {"corner": corner.name, "vdd": corner.vdd, "start": start, "vlow": vlow, "vhigh": vhigh,
            "dv": vhigh - vlow, "capacitance_ff": down * 1e15, "charging_capacitance_ff": up * 1e15,
            "edges": [edge_figures(step, down, vhigh - vlow) for step in steps]}


def judge_steps(rows, budget=STEP_BUDGET):
    faults = []
    for row in rows:
        for number, edge in enumerate(row["edges"], 1):
            if not abs(edge["share_pct"]) <= budget * 100:
                faults.append(f"{row['corner']} at {row['vdd']:.1f} V: the step at qb edge {number} ({edge['qb']}) is "
                              f"{edge['step_mv']:.2f} mV, {edge['charge_fc']:.1f} fC, {edge['share_pct']:+.2f} % of "
                              f"C dV, past {budget * 100:g} %")
    return faults


def growth(rows):
    """Each edge's step at the highest supply less the one at the lowest, in mV."""
    ordered = sorted(rows, key=lambda row: row["vdd"])
    low, high = ordered[0], ordered[-1]
    return [after["step_mv"] - before["step_mv"] for before, after in zip(low["edges"], high["edges"])]


# Saturation over the swing

def load_delays(path):
    """{corner: (t_dH, t_dL) in seconds} from the comparator table."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the comparator table is missing (run `make characterise`)")
    try:
        rows = json.loads(path.read_text())["corners"]
        delays = {}
        for row in rows:
            high, low = float(row["t_dh_ns"]) * 1e-9, float(row["t_dl_ns"]) * 1e-9
            if not (math.isfinite(high) and math.isfinite(low) and high > 0 and low > 0):
                raise ValueError(f"corner {row['corner']} has delays {high} and {low}")
            delays[str(row["corner"])] = (high, low)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: not a comparator table with t_dh_ns and t_dl_ns at every corner ({error})") from None
    return delays


def delays_for(delays, name):
    source = CROSSING_DELAYS if name == spec.CROSSING.name else name
    if source not in delays:
        raise InputError(f"the comparator table has no delays at {source}")
    return source, delays[source]


def overshoots(states, delay):
    """Overshoot past vhigh at the up slope in t_dH, and past vlow at the down slope in t_dL, in volts."""
    top, bottom = states[state_name("vhigh", "low")], states[state_name("vlow", "high")]
    up_slope = top["net_current"] / top["capacitance"]
    down_slope = -bottom["net_current"] / bottom["capacitance"]
    if not (up_slope > 0 and down_slope > 0):
        raise ToolError(f"the held ramp would move at {up_slope / 1e6:.4f} V/us up and {down_slope / 1e6:.4f} V/us "
                        "down, where both must be positive")
    t_dh, t_dl = delay
    return {"up_slope": up_slope, "down_slope": down_slope, "top": up_slope * t_dh, "bottom": down_slope * t_dl}


def least_margins(states, minimum=SATURATION_MIN):
    """Each role's least margin over its units and the held states, from {state: {role.instance: (vds, vdsat)}}."""
    names = sorted({name for points in states.values() for name in points})
    least = {}
    for role in ("source", "sink"):
        units = [name for name in names if name.startswith(f"{role}.")]
        if not units:
            raise InputError(f"no {role} unit has saturation voltages")
        least[role] = theory.operating_region(states, units, minimum).worst
    return least


def saturation_row(corner, delays_from, delay, swing, states):
    least = least_margins({name: figures["margins"] for name, figures in states.items()})
    row = {"corner": corner.name, "delays_from": delays_from, "t_dh_ns": delay[0] * 1e9, "t_dl_ns": delay[1] * 1e9,
           "up_slope_v_per_us": swing["up_slope"] / 1e6, "down_slope_v_per_us": swing["down_slope"] / 1e6,
           "overshoot_top_mv": swing["top"] * 1e3, "overshoot_bottom_mv": swing["bottom"] * 1e3,
           "top": states["top_source_on"]["ramp"], "bottom": states["bottom_source_on"]["ramp"]}
    for role, margin in least.items():
        row.update({f"{role}_margin": margin.margin, f"{role}_device": margin.device, f"{role}_state": margin.state,
                    f"{role}_vds": margin.vds, f"{role}_vdsat": margin.vdsat})
    return row


def judge_saturation(rows, minimum=SATURATION_MIN):
    faults = []
    for row in rows:
        for role in ("source", "sink"):
            if not row[f"{role}_margin"] >= minimum:
                faults.append(f"{row['corner']}: {row[f'{role}_device']} keeps {row[f'{role}_margin']:.3f} V above its "
                              f"saturation voltage in {row[f'{role}_state']}, below {minimum:g} V")
    return faults


# Runs

def side_by_side(jobs):
    """Runs the jobs, one ngspice process each, two at a time."""
    return testbench.side_by_side(jobs)


def supply_corners(reference, supplies):
    return [spec.Corner(f"{reference.name}_{spec.supply_name(vdd)}", reference.process, vdd, reference.temp)
            for vdd in supplies]


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def run_corner(ramp, bias, corner, kit, folder, picked, probes, delay=None, transient=False):
    """Runs one corner's deck and reads it: (held states, points past the thresholds, switching row or None)."""
    folder = Path(folder)
    (folder / WAVE_FILE).unlink(missing_ok=True)
    text = testbench.run(deck(ramp, bias, corner, kit, picked, probes, delay, transient), folder)
    states, past = read_corner(text, corner, picked, delay)
    steps = None
    if transient:
        start = states[state_name("vlow", "low")]
        steps = switching(folder, corner, start, start["vlow"])
    return states, past, steps


def run(ramp, bias, delays_path, specification, folder, corners=None, supplies=SUPPLY_ENDS, crossing=True):
    """Ratios, steps and saturation margins of the cell; returns the figures as one dictionary."""
    ramp, bias, folder = Path(ramp), Path(bias), Path(folder)
    for path, what in ((ramp, "timing_ramp"), (bias, "beta_bias")):
        if not path.is_file():
            raise InputError(f"{path}: the netlist of {what} is missing")
    texts = {path: path.read_text() for path in (ramp, bias)}
    picked = roles(texts[ramp])
    probes = (celltest.probes(texts[bias])[0], nbias_diodes(texts[bias]))
    delays = load_delays(delays_path)
    digests = {str(path): digest(text) for path, text in texts.items()}
    digests[str(delays_path)] = digest(Path(delays_path).read_text())

    # Run every deck on copies of the netlists, because the decks include them by path as ngspice starts and a
    # netlist written anew during the run would otherwise mix two designs in one table
    given = {"netlist": str(ramp), "bias": str(bias), "delays": str(delays_path)}
    copies = folder / "netlists"
    copies.mkdir(parents=True, exist_ok=True)
    (copies / "timing_ramp.spice").write_text(texts[ramp])
    (copies / "beta_bias.spice").write_text(texts[bias])
    ramp, bias = copies / "timing_ramp.spice", copies / "beta_bias.spice"

    # Choose the corners, with tt always among them as the reference
    names = list(corners) if corners else [corner.name for corner in specification.corners]
    if REFERENCE not in names:
        names.insert(0, REFERENCE)
    locked = [specification.corner(name) for name in names]
    reference = specification.corner(REFERENCE)
    ends = supply_corners(reference, supplies)
    extra = ends + ([spec.CROSSING] if crossing else [])
    checked = locked + ([spec.CROSSING] if crossing else [])
    chosen_delays = {corner.name: delays_for(delays, corner.name) for corner in checked}
    switched = sorted([reference] + ends, key=lambda corner: corner.vdd)

    # Run one deck a corner, the corners with a transient first since they take longest
    every = locked + extra
    order = sorted(every, key=lambda corner: corner not in switched)
    print(f"timing_ramp: {len(every)} corners, one deck each, with ramp held at {len(held_states())} points, "
          f"past the thresholds at {len(checked)} corners and switched at "
          f"{', '.join(f'{corner.vdd:g}' for corner in switched)} V", flush=True)

    def job(corner):
        delay = chosen_delays[corner.name][1] if corner in checked else None
        result = run_corner(ramp, bias, corner, specification.kit, folder / corner.name, picked, probes, delay,
                            corner in switched)
        print(f"timing_ramp: {corner.name} done", flush=True)
        return result

    results = dict(zip((corner.name for corner in order), side_by_side([lambda corner=corner: job(corner)
                                                                         for corner in order])))
    states = {name: result[0] for name, result in results.items()}
    rows = add_deviations([ratio_row(corner, states[corner.name], corner in locked) for corner in every])
    steps = [results[corner.name][2] for corner in switched]
    margins = [saturation_row(corner, *chosen_delays[corner.name],
                              overshoots(states[corner.name], chosen_delays[corner.name][1]), results[corner.name][1])
               for corner in checked]

    # Check that C from the transient agrees with the one read at 10 MHz at tt
    centre = next(row for row in steps if row["corner"] == REFERENCE)
    read = np.mean([states[REFERENCE][state_name(level, "high")]["capacitance"] for level in LEVELS]) * 1e15
    if not abs(centre["capacitance_ff"] / read - 1) <= CAPACITANCE_AGREE:
        raise ToolError(f"C on ramp at {REFERENCE} is {centre['capacitance_ff']:.1f} fF from the transient and "
                        f"{read:.1f} fF at {CAPACITANCE_FREQUENCY / 1e6:g} MHz, more than "
                        f"{CAPACITANCE_AGREE * 100:g} % apart")

    return {**given,
            "digests": digests,
            "ratios": rows, "steps": steps, "growth_mv": growth(steps) if len(steps) > 1 else [],
            "capacitance_ff": centre["capacitance_ff"], "capacitance_read_ff": read, "saturation": margins}


def judge(results):
    faults = judge_ratios(results["ratios"]) + judge_steps(results["steps"]) + judge_saturation(results["saturation"])
    if not any(row["corner"] == REFERENCE for row in results["ratios"]):
        faults.append(f"the reference corner {REFERENCE} was not run")
    if not results["steps"]:
        faults.append("no switching transient was run")
    if not results["saturation"]:
        faults.append("no saturation point was run")
    return faults


# Tables

def _ratio_cell(values, quantity):
    return f"{values[quantity]:.4f} ({values['deviation_pct'][quantity]:+.2f} %)"


def ratio_table(rows):
    header = ["corner", "ramp at", "I_B (nA)"] + [f"{LABELS[quantity]} qb {qb}" for quantity in QUANTITIES
                                                  for qb in QB_STATES]
    lines = ["| " + " | ".join(header) + " |", "| --- " * len(header) + "|"]
    for row in rows:
        for level in LEVELS:
            cells = [_ratio_cell(row["states"][state_name(level, qb)], quantity) for quantity in QUANTITIES
                     for qb in QB_STATES]
            lines.append(f"| {row['corner']} | {level} ({row[level]:.3f} V) | {row['i_b_na']:.2f} | "
                         + " | ".join(cells) + " |")
    return lines


def table(results):
    ratios_rows = results["ratios"]
    judged = [row for row in ratios_rows if row["judged"]]
    unjudged = [row for row in ratios_rows if row["corner"] == REFERENCE] + [row for row in ratios_rows
                                                                            if not row["judged"]]
    lines = ["Inputs (first 12 hex digits of SHA-256): "
             + ", ".join(f"{path} {value}" for path, value in results["digests"].items()), "",
             "Mirror ratios at the lock corners, each with its deviation from tt, 27 C at the same supply "
             f"(budget {MIRROR_BUDGET * 100:g} %)", ""]
    lines += ratio_table(judged)
    lines += ["", "Supply rows and the hot low-supply corner, not judged", ""]
    lines += ratio_table(unjudged)
    lines += [""]
    for quantity, (corner, state, deviation) in worst_deviations(ratios_rows).items():
        lines.append(f"Worst {LABELS[quantity]}: {deviation:+.2f} % at {corner} with ramp at "
                     f"{state.replace('_qb_', ' and qb ')}")

    lines += ["", f"Switching steps at tt (budget {STEP_BUDGET * 100:g} % of C dV)", "",
              "| VDD (V) | edge | qb | time (us) | step (mV) | charge (fC) | share of C dV (%) | C on ramp (fF) |",
              "| --- " * 8 + "|"]
    for row in results["steps"]:
        for number, edge in enumerate(row["edges"], 1):
            lines.append(f"| {row['vdd']:.1f} | {number} | {edge['qb']} | {edge['time_us']:.3f} | {edge['step_mv']:.3f} "
                         f"| {edge['charge_fc']:.2f} | {edge['share_pct']:+.3f} | {row['capacitance_ff']:.1f} |")
    if results["growth_mv"]:
        lines += ["", "Growth of the step from the lowest to the highest supply (mV): "
                  + ", ".join(f"edge {number} {value:+.3f}" for number, value in enumerate(results["growth_mv"], 1))]
    lines += ["", f"C on ramp at {REFERENCE}, 3.3 V: {results['capacitance_ff']:.1f} fF from the discharge slope, "
                  f"{results['capacitance_read_ff']:.1f} fF at {CAPACITANCE_FREQUENCY / 1e6:g} MHz"]

    lines += ["", f"Least saturation margins with ramp past vlow and vhigh by the overshoot (minimum {SATURATION_MIN:g} V)",
              "", "| corner | delays from | overshoot bottom (mV) | overshoot top (mV) | bottom (V) | top (V) "
              "| least source margin (V) | source unit, state | least sink margin (V) | sink unit, state |",
              "| --- " * 10 + "|"]
    for row in results["saturation"]:
        lines.append(f"| {row['corner']} | {row['delays_from']} | {row['overshoot_bottom_mv']:.1f} "
                     f"| {row['overshoot_top_mv']:.1f} | {row['bottom']:.3f} | {row['top']:.3f} "
                     f"| {row['source_margin']:.3f} | {row['source_device']}, {row['source_state']} "
                     f"| {row['sink_margin']:.3f} | {row['sink_device']}, {row['sink_state']} |")
    return "\n".join(lines) + "\n"


# Comparison with another run

# Two runs of the same netlists from the same nodeset agree to the six digits that ngspice prints, about 1e-5,
# so a figure may move by 1e-4 of itself, a tenth of reltol, and a deviation from tt, made of two ratios, by
# 0.02 points. A step is the difference of two lines fitted through ramp, so it may move by vntol (1 uV), its
# charge by 1 uV on 1 pF, its share by 1 uV of the 0.67 V swing at 2.5 V, and the growth by two steps' worth.
AGREE_RELATIVE = 1e-4
AGREE_ABSOLUTE = {"deviation_pct": 0.02, "step_mv": 1e-3, "charge_fc": 1e-3, "share_pct": 1.5e-4, "growth_mv": 2e-3}
LISTS = {"ratios": "corner", "steps": "corner", "saturation": "corner", "edges": None, "growth_mv": None}
UNCOMPARED = ("command", "digests", "netlist", "bias", "delays")


def flatten(data, where=""):
    """{path: value} of every figure and name of a results dictionary, rows of a corner keyed by its name."""
    found = {}
    if isinstance(data, dict):
        for key, value in data.items():
            if not where and key in UNCOMPARED:
                continue
            found.update(flatten(value, f"{where}/{key}" if where else key))
    elif isinstance(data, list):
        key = LISTS.get(where.rsplit("/", 1)[-1])
        for number, value in enumerate(data, 1):
            name = value[key] if key and isinstance(value, dict) and key in value else str(number)
            found.update(flatten(value, f"{where}/{name}"))
    else:
        found[where] = data
    return found


def tolerance(path, value):
    absolute = [AGREE_ABSOLUTE[part] for part in path.split("/") if part in AGREE_ABSOLUTE]
    return absolute[0] if absolute else AGREE_RELATIVE * abs(value)


def figure_kind(path):
    """The kind of a figure's path, without its corner, state and row numbers: ratios/states/source."""
    parts = path.split("/")
    kept = [part for number, part in enumerate(parts)
            if not part.isdigit() and not (number == 1 and parts[0] in LISTS)
            and not (number > 0 and parts[number - 1] == "states")]
    return "/".join(kept)


def compare(old, new):
    """Rows (path, old, new, difference, tolerance) of every figure of two runs, and the faults among them."""
    before, after = flatten(old), flatten(new)
    faults = [f"{path} is in the old run only" for path in before if path not in after]
    faults += [f"{path} is in the new run only" for path in after if path not in before]
    rows = []
    for path, value in before.items():
        if path not in after:
            continue
        other = after[path]
        numbers = [isinstance(item, (int, float)) and not isinstance(item, bool) for item in (value, other)]
        if not all(numbers):
            if any(numbers) or value != other:
                faults.append(f"{path} reads {value!r} in the old run and {other!r} in the new one")
            continue
        if not (math.isfinite(value) and math.isfinite(other)):
            faults.append(f"{path} reads {value} in the old run and {other} in the new one")
            continue
        rows.append((path, value, other, other - value, tolerance(path, value)))
    faults += report.moves([(path, value, other, allowed) for path, value, other, _, allowed in rows])
    return rows, faults


def _share(row):
    _, _, _, difference, allowed = row
    if allowed > 0:
        return abs(difference) / allowed
    return 0.0 if difference == 0 else math.inf


def worst_moves(rows):
    """The row of each kind of figure that moves most against its tolerance: {kind: (count, row)}."""
    worst = {}
    for row in rows:
        kind = figure_kind(row[0])
        count, chosen = worst.get(kind, (0, None))
        if chosen is None or _share(row) > _share(chosen):
            chosen = row
        worst[kind] = (count + 1, chosen)
    return worst


def load_results(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the earlier table is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not a table of timing_ramp ({error})") from None
    if not isinstance(data, dict) or not all(key in data for key in ("ratios", "steps", "saturation")):
        raise InputError(f"{path}: not a table of timing_ramp (no ratios, steps or saturation)")
    return data


def comparison_table(rows, faults, against):
    lines = [f"Against {against}: {len(rows)} figures, {len(faults)} outside their tolerance", "",
             "| figure | count | worst at | old | new | difference | tolerance |", "| --- " * 7 + "|"]
    for kind, (count, (path, value, other, difference, allowed)) in sorted(worst_moves(rows).items()):
        lines.append(f"| {kind} | {count} | {path} | {value:.6g} | {other:.6g} | {difference:+.3g} | {allowed:.3g} |")
    lines += ["", "| figure | old | new | difference | tolerance |", "| --- " * 5 + "|"]
    lines += [f"| {path} | {value:.6g} | {other:.6g} | {difference:+.3g} | {allowed:.3g} |"
              for path, value, other, difference, allowed in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.timing_ramp",
                                     description="Mirror ratios, switching steps and saturation of timing_ramp")
    parser.add_argument("netlist", help="the timing_ramp netlist, such as build/schematic/timing_ramp.spice")
    parser.add_argument("--bias", default="build/extracted/beta_bias.spice", help="the netlist of beta_bias")
    parser.add_argument("--delays", default="build/comparator/delay.json", help="the comparator table")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/timing_ramp/runs", help="run folders, one for each deck")
    parser.add_argument("--table", default="build/timing_ramp/ramp", help="table stem; .md and .json are written")
    parser.add_argument("--corners", help="comma-separated lock corners (default: every corner of the specification)")
    parser.add_argument("--against", metavar="JSON", help="the table of an earlier run to compare every figure with")
    arguments = parser.parse_args(argv)
    command = report.command_line("abiwake.timing_ramp", argv)
    try:
        specification = spec.load(arguments.spec)
        corners = arguments.corners.split(",") if arguments.corners else None
        print(f"timing_ramp: testing {arguments.netlist} on {arguments.bias}", flush=True)
        earlier = load_results(arguments.against) if arguments.against else None
        results = run(arguments.netlist, arguments.bias, arguments.delays, specification, arguments.folder, corners)
    except AbiwakeError as error:
        print(f"timing_ramp: {error}", file=sys.stderr)
        return 2
    results["command"] = command
    text = f"Made by `{command}`\n\n" + table(results)
    faults = judge(results)
    if earlier is not None:
        rows, moved = compare(earlier, results)
        text += "\n" + comparison_table(rows, moved, arguments.against)
        faults += moved
    print(text)
    report.write_tables(arguments.table, text, results, "timing_ramp")
    return report.verdict("timing_ramp", faults)


if __name__ == "__main__":
    sys.exit(main())
