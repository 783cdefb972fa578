"""Comparator characterisation"""

import argparse
import json
import math
import sys
from pathlib import Path

from . import celltest, ngspice, report, sizing, spec, testbench, theory
from .errors import AbiwakeError, InputError, MeasureError, ToolError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PORTS = ("VDD", "VSS", "pbias", "inp", "inn", "out")

# Design ramp slopes (V/s) by temperature. The 27 C slope is that of the design centre. The cold and hot
# ones follow I_B with the resistor's temperature coefficient, which ngspice drops (0.09 V/us at -40 C,
# and 1.38 times the 27 C slope at 85 C).
SLOPES = {-40.0: 0.09e6, 27.0: 0.13e6, 85.0: 0.18e6}
SPAN = 0.15
SETTLE = 1e-6
STEP = 2e-9
SWEEP = (-0.02, 0.02, 2e-5)
LOAD = 5e-15

DELAY_BUDGET = (230e-9, 300e-9)
DESIGN_CENTRE = "tt"
INPUT_RANGE_MIN = 0.1
SATURATION_MIN = 0.1
CROSSING = {"temp": 85.0, "vdd": 2.5, "vhigh": 1.25}

# Nodeset guesses of the comparator nodes: the pair's V_SG and the mirror's V_GS
NODESET_VSG = 1.0
NODESET_MIRROR = 0.8
RAILS_AGREE = 0.01

# The two comparators, each with the ramp edge it decides on and the one it releases on
SIDES = ("upper", "lower")
EDGES = {"upper": ("rise", "fall"), "lower": ("fall", "rise")}


# Hand calculation

def ramp_delay(i_tail, gm, slope, capacitance, swing):
    """First-stage delay of a differential pair with a mirror load on an input ramp.

    The pair steers I_tail tanh(gm v / I_tail) into the output node as the overdrive v = slope t grows, where gm
    is the transconductance of one side. That is its gain-bandwidth response at small v and slewing at large
    v. The node must move by swing, so I_tail (I_tail / (gm slope)) ln cosh(gm slope t / I_tail) = C swing is
    solved for t.
    """
    for name, value in (("tail current", i_tail), ("transconductance", gm), ("slope", slope),
                        ("capacitance", capacitance), ("swing", swing)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(f"the {name} must be a positive number, not {value!r}")
    scale = i_tail / gm
    target = capacitance * swing * slope / (i_tail * scale)

    # Invert ln cosh(x) = target, using x - ln 2 where cosh overflows
    x = math.acosh(math.exp(target)) if target < 300 else target + math.log(2)
    return x * scale / slope


# Netlist roles

def comparator_role(model, drain, gate, source):
    if drain == gate == source:
        return None
    if model == PFET and gate == "pbias" and {drain, source} == {"VDD", "tail"}:
        return "tail", "VDD"
    if model == PFET and gate in ("inp", "inn") and "tail" in (drain, source):
        return "pair", "tail"
    if model == NFET and gate == "mirror" and "VSS" in (drain, source) and {drain, source} & {"mirror", "first"}:
        return "load", "VSS"
    return None


def roles(text, cell="comparator"):
    """The devices that must stay saturated (tail, pair, load), marked where the netlist swaps drain and source."""
    picked = celltest.saturated(text, cell, PORTS, comparator_role)
    counts = {role: sum(device.role == role for device in picked) for role in ("tail", "pair", "load")}
    empty = [role for role, count in counts.items() if count == 0]
    if empty:
        raise InputError(f"{cell} has no {' or '.join(empty)} devices (the nets tail, mirror and first are needed)")
    return picked


def first_node(text, cell="comparator"):
    """What loads the first-stage output: (instance, model, terminal) of each device on it, and wiring capacitance.

    terminal is gate, drain or source as the netlist writes the device. Every capacitor of the netlist that
    touches the node counts whole.
    """
    _, found = celltest.instances(text, cell)
    terms, side = [], []
    for name, nodes, model in found:
        if model not in (NFET, PFET) or len(nodes) != 4 or nodes[0] == nodes[1] == nodes[2]:
            continue
        drain, gate, source, _ = nodes
        for terminal, net in (("gate", gate), ("drain", drain), ("source", source)):
            if net == "first":
                terms.append((name, model, terminal))
        if model == PFET and gate == "inn" and "first" in (drain, source):
            side.append(name)
    if not terms or not side:
        raise InputError(f"{cell} has no first-stage node named first with the inn side of the pair on it")
    wiring = 0.0
    _, capacitors = celltest.instances(text, cell, "cC")
    for name, nodes, value in capacitors:
        if "first" in nodes:
            try:
                wiring += spice_number(value)
            except ValueError:
                raise InputError(f"the capacitor {name} has a value that can't be read: {value!r}") from None
    return terms, side, wiring


def input_load(text, net, cell="comparator"):
    """The pair devices gated by one input and the wiring capacitance on it: (instances, wiring in F).

    A netlist whose pair is not gated by the input itself, such as one with a source in series with the
    gates, gives no devices, and its input capacitance is then left unmeasured.
    """
    _, found = celltest.instances(text, cell)
    gated = [name for name, nodes, model in found
             if model == PFET and len(nodes) == 4 and nodes[1] == net and net not in (nodes[0], nodes[2])]
    wiring = 0.0
    _, capacitors = celltest.instances(text, cell, "cC")
    for name, nodes, value in capacitors:
        if net in nodes:
            try:
                wiring += spice_number(value)
            except ValueError:
                raise InputError(f"the capacitor {name} has a value that can't be read: {value!r}") from None
    return gated, wiring


# The input each comparator takes the ramp on
RAMP_INPUTS = {"upper": "inp", "lower": "inn"}


def terminal_capacitance(terminal, values):
    """Capacitance that one device terminal puts on its node, from the device's operating-point parameters.

    BSIM4 gives cdd and css in the device's operating mode, which turns round when it runs reversed (vds below
    zero), but capbd and capbs for the terminals as the netlist writes them.
    """
    if terminal == "gate":
        return abs(values["cgg"])
    reversed_mode = values["vds"] < 0
    own, other = ("cdd", "css") if terminal == "drain" else ("css", "cdd")
    junction = "capbd" if terminal == "drain" else "capbs"
    return abs(values[other if reversed_mode else own]) + abs(values[junction])


PARAMETERS = {"gate": ("cgg",), "drain": ("cdd", "css", "capbd", "vds"), "source": ("cdd", "css", "capbs", "vds")}


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    """A SPICE number such as 1.2e-15, 1.2f or 3meg."""
    word = word.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            return float(word[:-len(suffix)]) * SUFFIXES[suffix]
    return float(word)


# Bench

def slope_at(temp):
    if float(temp) not in SLOPES:
        raise InputError(f"no design ramp slope is given at {temp:g} C (known: {', '.join(f'{t:g}' for t in SLOPES)})")
    return SLOPES[float(temp)]


def schedule(slope):
    """Times of the sweep's corners: down to -SPAN, up through the threshold to +SPAN, back down, then hold."""
    leg = SPAN / slope
    return {"down": leg, "rising": 2 * leg, "up": 3 * leg, "falling": 4 * leg, "end": 5 * leg, "stop": 5 * leg + SETTLE}


def nodeset(corner, threshold=None):
    """Starting guesses near the live point of the bias and of both comparators at balance.

    The bias lines alone are not enough. From the schematic at ss_cold_2v5 with rb left at zero, Newton steps
    the body of an R_B strip into a power that ngspice can't evaluate before gmin stepping recovers, and that
    error voids the run.
    """
    guesses = celltest.bias_guesses(corner)
    upper = threshold if threshold is not None else guesses["vhigh"]
    guesses.update({"xupper.tail": upper + NODESET_VSG, "xlower.tail": guesses["vlow"] + NODESET_VSG})
    for side in ("upper", "lower"):
        guesses.update({f"x{side}.mirror": NODESET_MIRROR, f"x{side}.first": NODESET_MIRROR,
                        f"x{side}.second": corner.vdd / 2, f"out_{side}": corner.vdd / 2})
    return celltest.nodeset(guesses)


def deck(comparator, bias, corner, kit, slope, picked, inputs, loading=None, threshold=None):
    """The bench of one corner, rendered from its template: two comparators on one beta_bias, wired as the block
    wires them, each on its own ramp.

    The upper one has the ramp on inp against vhigh, the lower one vlow on inp against the ramp on inn. Both
    ramps are the threshold plus one swept source, so both inputs sit exactly at their threshold at the
    operating point. With threshold, the upper comparator compares against a held source instead of vhigh.
    With loading, the first node of first_node(), the deck goes on to the offset sweep and the ramp transient.
    """
    sides = [{"name": side, "decides": EDGES[side][0], "releases": EDGES[side][1],
              "tails": [device.instance.lower() for device in picked if device.role == "tail"],
              "inputs": [instance.lower() for instance in inputs[side][0]]} for side in SIDES]
    terms, gm = [], []
    if loading is not None:
        terms = [{"number": number, "name": instance.lower(), "model": model, "parameters": PARAMETERS[terminal]}
                 for number, (instance, model, terminal) in enumerate(loading[0])]
        gm = [instance.lower() for instance in loading[1]]
    return testbench.render(
        "comparator", corner=corner.name, library=ngspice.library(kit, corner.process),
        bias=Path(bias).resolve(), comparator=Path(comparator).resolve(), temp=corner.temp, vdd=corner.vdd,
        nodeset=nodeset(corner, threshold), times=schedule(slope), span=SPAN,
        reference="vhigh" if threshold is None else "held", held=threshold, load=LOAD, pfet=PFET,
        sides=sides, devices=[{"name": device.instance.lower(), "model": PFET if device.role != "load" else NFET}
                              for device in picked],
        transient=loading is not None, terms=terms, gm=gm, level=corner.vdd / 2,
        sweep={"start": SWEEP[0], "stop": SWEEP[1], "step": SWEEP[2]}, step=STEP)


def names(picked, loading=None):
    """The figures each comparator's point prints, with those of the sweep and the transient when loading is
    given."""
    found = ["bias_pbias", "bias_vhigh", "bias_vlow", "tail", "tail_node", "mirror", "input"]
    for device in picked:
        found += [f"vds_{device.instance.lower()}", f"vdsat_{device.instance.lower()}"]
    if loading is not None:
        found += [f"load_{number}_{parameter}" for number, (_, _, terminal) in enumerate(loading[0])
                  for parameter in PARAMETERS[terminal]]
        found += ["side_gm", "trips", "trip", "decision", "decision_window", "release", "release_window", "supply",
                  "start_pbias", "start_vhigh", "start_vlow"]
    return found


def reading(text, where, figures, vdd):
    """The points of both comparators from one corner's log, {side: figures}, after the log and rails checks."""
    testbench.check_log(text, where)
    found = testbench.points(text, figures, where)
    if len(found) != len(SIDES):
        raise ToolError(f"{where}: ngspice printed {len(found)} points where one for each of the {len(SIDES)} "
                        f"comparators is due")
    ngspice.check_rails(ngspice.read_nodes(text), (0.0, vdd))
    return dict(zip(SIDES, found))


def _margins(point, picked, side):
    """Forward (vds, vdsat) of each saturated device, turned where extraction swapped drain and source."""
    margins = {}
    for device in picked:
        vds, vdsat = point[f"vds_{device.instance.lower()}"], point[f"vdsat_{device.instance.lower()}"]
        margins[f"{side}.{device.role}.{device.instance}"] = (-vds if device.swapped else vds, vdsat)
    return margins


def operating(points, picked, corner, threshold):
    """Input range and saturation figures at the operating point, with both inputs at their threshold."""
    upper = points["upper"]
    upper_threshold = threshold if threshold is not None else upper["bias_vhigh"]
    node = upper["tail_node"]
    margins = {side: _margins(points[side], picked, side) for side in SIDES}
    vdsat_tail = max(vdsat for name, (_, vdsat) in margins["upper"].items() if ".tail." in name)
    vsd_tail = corner.vdd - node
    held = {**margins["upper"], **margins["lower"]}
    region = theory.operating_region({"held": held}, list(held), SATURATION_MIN)
    return {
        "i_b_na": upper["tail"] / sum(device.role == "tail" for device in picked) * 1e9,
        "tail_na": upper["tail"] * 1e9, "vhigh": upper["bias_vhigh"], "vlow": upper["bias_vlow"],
        "threshold": upper_threshold, "vsg_pair": node - upper_threshold, "vsd_tail": vsd_tail,
        "vdsat_tail": vdsat_tail, "input_range": vsd_tail - vdsat_tail,
        "saturation_margin": region.worst.margin, "saturation_device": region.worst.device,
        "first_swing": upper["mirror"],
    }


def trip(point, side, level):
    """The sweep's value where one output passes the level, which it must do exactly once."""
    trips = point["trips"]
    if abs(trips - round(trips)) > 1e-6:
        raise ToolError(f"the {side} output's count of trips is {trips:g}, not a whole number")
    if round(trips) != 1:
        raise MeasureError(f"the {side} output crosses {level:g} V {round(trips)} times in the sweep where once is due")
    return point["trip"]


def delay(point, side, edge, level):
    """The delay of one output edge, which must come before the ramp crosses back."""
    value, window = point[edge], point[f"{edge}_window"]
    if not 0 < value < window:
        sense = "rise" if edge == "decision" else "fall"
        raise MeasureError(f"the {side} output does not {sense} through {level:g} V within {window * 1e9:.1f} ns "
                           f"of the ramp's crossing ({value * 1e9:.1f} ns)")
    return value


def measure(points, corner):
    """Figures of one corner from the offset sweep and the ramp transient."""
    level = corner.vdd / 2

    # Check that the transient starts where the operating point lies
    for side in SIDES:
        for node in ("pbias", "vhigh", "vlow"):
            start, expected = points[side][f"start_{node}"], points[side][f"bias_{node}"]
            if abs(start - expected) > RAILS_AGREE:
                raise ToolError(f"the transient at {corner.name} starts with {node} at {start:.4f} V, away from "
                                f"the operating point's {expected:.4f} V")

    upper, lower = points["upper"], points["lower"]
    return {
        "t_dh_ns": delay(upper, "upper", "decision", level) * 1e9,
        "upper_release_ns": delay(upper, "upper", "release", level) * 1e9,
        "t_dl_ns": delay(lower, "lower", "decision", level) * 1e9,
        "lower_release_ns": delay(lower, "lower", "release", level) * 1e9,
        "offset_upper_mv": trip(upper, "upper", level) * 1e3, "offset_lower_mv": -trip(lower, "lower", level) * 1e3,
        "upper_supply_na": upper["supply"] * 1e9, "lower_supply_na": lower["supply"] * 1e9,
    }


def characterise(comparator, bias, corner, kit, folder, picked, threshold=None, transient=True, slope=None):
    """One corner in one ngspice run: the operating point with its rails check, then the offset sweep and the
    ramp transient.

    slope (V/s) replaces the design slope of the corner's temperature.
    """
    if slope is None:
        slope = slope_at(corner.temp) if transient else SLOPES[27.0]
    text = Path(comparator).read_text()
    loading = first_node(text) if transient else None
    inputs = {side: input_load(text, net) for side, net in RAMP_INPUTS.items()}
    bench = deck(comparator, bias, corner, kit, slope, picked, inputs, loading, threshold)
    log = testbench.run(bench, folder, "bench")
    points = reading(log, str(Path(folder) / "bench.sp"), names(picked, loading), corner.vdd)

    figures = {"corner": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
               "slope_v_per_us": slope / 1e6 if transient else None}
    figures.update(operating(points, picked, corner, threshold))
    for side, (gated, wiring) in inputs.items():
        figures[f"{side}_input_ff"] = (points[side]["input"] + wiring) * 1e15 if gated else None
    if transient:
        figures.update(measure(points, corner))

        # Estimate the decision delay by hand from the first node's load at the operating point
        upper = points["upper"]
        capacitance = loading[2]
        for number, (_, _, terminal) in enumerate(loading[0]):
            values = {parameter: upper[f"load_{number}_{parameter}"] for parameter in PARAMETERS[terminal]}
            capacitance += terminal_capacitance(terminal, values)
        gm = upper["side_gm"]
        figures.update({"first_ff": capacitance * 1e15, "side_gm_us": gm * 1e6,
                        "t_d_hand_ns": ramp_delay(figures["tail_na"] * 1e-9, gm, slope, capacitance,
                                                  figures["first_swing"]) * 1e9})
    return figures


def crossing_corners():
    return [spec.Corner(f"{process}_hot_2v5", process, CROSSING["vdd"], CROSSING["temp"]) for process in spec.PROCESSES]


def run(comparator, bias, specification, folder, corners=None, slope=None, crossings=True, at_once=None):
    """Characterises every named corner of the specification and the five hot, low-supply crossings, one
    ngspice run a corner with at_once of them side by side (two unless given)."""
    comparator, bias = Path(comparator), Path(bias)
    for path, what in ((comparator, "comparator"), (bias, "beta_bias")):
        if not path.is_file():
            raise InputError(f"{path}: the netlist of {what} is missing (run `make extract`)")
    picked = roles(comparator.read_text())
    chosen = [specification.corner(name) for name in corners] if corners else list(specification.corners)
    jobs = [lambda corner=corner: characterise(comparator, bias, corner, specification.kit,
                                               Path(folder) / corner.name, picked, slope=slope)
            for corner in chosen]
    if crossings:
        jobs += [lambda corner=corner: characterise(comparator, bias, corner, specification.kit,
                                                    Path(folder) / corner.name, picked, CROSSING["vhigh"], False)
                 for corner in crossing_corners()]
    results = testbench.side_by_side(jobs, at_once)
    return results[:len(chosen)], results[len(chosen):]


def judge(rows, crossings_rows):
    """Faults of the table: input range and saturation everywhere, and the delay budget at the design centre."""
    faults = []
    for row in rows + crossings_rows:
        if not row["input_range"] >= INPUT_RANGE_MIN:
            faults.append(f"{row['corner']}: the input range is {row['input_range']:.3f} V, below {INPUT_RANGE_MIN:g} V")
        if not row["saturation_margin"] >= SATURATION_MIN:
            faults.append(f"{row['corner']}: {row['saturation_device']} keeps {row['saturation_margin']:.3f} V above "
                          f"its saturation voltage, below {SATURATION_MIN:g} V")
    low, high = DELAY_BUDGET
    for row in rows:
        if row["corner"] != DESIGN_CENTRE:
            continue
        for key in ("t_dh_ns", "t_dl_ns"):
            if not low * 1e9 <= row[key] <= high * 1e9:
                faults.append(f"{row['corner']}: {key} is {row[key]:.1f} ns, outside {low * 1e9:.0f} to {high * 1e9:.0f} ns")
    if not any(row["corner"] == DESIGN_CENTRE for row in rows):
        faults.append(f"the design centre {DESIGN_CENTRE} was not characterised")
    return faults


SIZED_AGREE = 0.02


def sized_delays(rows, targets=None):
    """Faults where the design centre's delays differ from those the timing ramp was sized with."""
    targets = targets or sizing.RampTargets()
    faults = []
    for row in rows:
        if row["corner"] != DESIGN_CENTRE or abs(row["slope_v_per_us"] * 1e6 - targets.table_slope) > 1.0:
            continue
        for key, sized in (("t_dh_ns", targets.t_dh), ("t_dl_ns", targets.t_dl)):
            if not abs(row[key] * 1e-9 / sized - 1) <= SIZED_AGREE:
                faults.append(f"{row['corner']}: {key} is {row[key]:.1f} ns, but the timing ramp was sized with "
                              f"{sized * 1e9:.1f} ns; enter the table's delays in sizing.RampTargets and size again")
    return faults


def table(rows, crossings_rows):
    lines = ["| corner | slope (V/us) | I_B (nA) | tail (nA) | vhigh (V) | vlow (V) | t_dH (ns) | release at vhigh (ns) "
             "| t_dL (ns) | release at vlow (ns) | offset at vhigh (mV) | offset at vlow (mV) | V_SG pair (V) "
             "| input range (V) | least saturation margin (V) | supply upper (nA) | supply lower (nA) "
             "| C first (fF) | t_d by hand (ns) |",
             "| --- " * 19 + "|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['slope_v_per_us']:.2f} | {row['i_b_na']:.1f} | {row['tail_na']:.0f} "
                     f"| {row['vhigh']:.3f} | {row['vlow']:.3f} | {row['t_dh_ns']:.1f} | {row['upper_release_ns']:.1f} "
                     f"| {row['t_dl_ns']:.1f} | {row['lower_release_ns']:.1f} | {row['offset_upper_mv']:.3f} "
                     f"| {row['offset_lower_mv']:.3f} | {row['vsg_pair']:.3f} | {row['input_range']:.3f} "
                     f"| {row['saturation_margin']:.3f} | {row['upper_supply_na']:.0f} | {row['lower_supply_na']:.0f} "
                     f"| {row['first_ff']:.2f} | {row['t_d_hand_ns']:.0f} |")
    lines += ["", f"Input range at {CROSSING['temp']:g} C and {CROSSING['vdd']:g} V with the upper threshold held at "
                  f"{CROSSING['vhigh']:g} V", "",
              "| corner | I_B (nA) | tail (nA) | V_SG pair (V) | V_SD tail (V) | V_SDsat tail (V) | input range (V) "
              "| least saturation margin (V) |", "| --- " * 8 + "|"]
    for row in crossings_rows:
        lines.append(f"| {row['corner']} | {row['i_b_na']:.1f} | {row['tail_na']:.0f} | {row['vsg_pair']:.3f} "
                     f"| {row['vsd_tail']:.3f} | {row['vdsat_tail']:.3f} | {row['input_range']:.3f} "
                     f"| {row['saturation_margin']:.3f} |")
    return "\n".join(lines) + "\n"


def shifts(base, changed):
    """Table of what a changed netlist moves against the base: V_SG, input range and both decision delays."""
    index = {row["corner"]: row for row in base}
    missing = [row["corner"] for row in changed if row["corner"] not in index]
    if missing:
        raise InputError(f"the base table lacks the corners {', '.join(missing)}")
    lines = ["| corner | V_SG base (V) | V_SG changed (V) | shift (mV) | input range base (V) | input range changed (V) "
             "| t_dH base (ns) | t_dH changed (ns) | t_dL base (ns) | t_dL changed (ns) | C first base (fF) "
             "| C first changed (fF) | gm base (uS) | gm changed (uS) |", "| --- " * 14 + "|"]
    for row in changed:
        old = index[row["corner"]]
        moved = " | ".join(f"{old.get(key, math.nan):.{digits}f} | {row.get(key, math.nan):.{digits}f}"
                           for key, digits in (("t_dh_ns", 1), ("t_dl_ns", 1), ("first_ff", 2), ("side_gm_us", 3)))
        lines.append(f"| {row['corner']} | {old['vsg_pair']:.3f} | {row['vsg_pair']:.3f} "
                     f"| {(row['vsg_pair'] - old['vsg_pair']) * 1e3:.1f} | {old['input_range']:.3f} "
                     f"| {row['input_range']:.3f} | {moved} |")
    return "\n".join(lines) + "\n"


# Tolerance of each figure against an earlier run, absolute and relative. A delay may move by one time step
# and an offset by one step of the sweep. The other figures come from the same operating point and must agree
# to 1 mV for a voltage and to ngspice's reltol otherwise.
AGREEMENT = {**dict.fromkeys(("t_dh_ns", "upper_release_ns", "t_dl_ns", "lower_release_ns"), (STEP * 1e9, 0.0)),
             **dict.fromkeys(("offset_upper_mv", "offset_lower_mv"), (SWEEP[2] * 1e3, 0.0)),
             **dict.fromkeys(("vhigh", "vlow", "threshold", "vsg_pair", "vsd_tail", "vdsat_tail", "input_range",
                              "saturation_margin", "first_swing"), (1e-3, 0.0)),
             **dict.fromkeys(("i_b_na", "tail_na", "upper_input_ff", "lower_input_ff", "upper_supply_na",
                              "lower_supply_na", "first_ff", "side_gm_us", "t_d_hand_ns"), (0.0, 1e-3))}
EXACT = ("process", "temp", "vdd", "slope_v_per_us", "saturation_device")


def agreement(base, rows):
    """Every figure against an earlier run's table, as a table, and the faults where one moves past its
    tolerance or is missing from one side."""
    index = {row["corner"]: row for row in base}
    lines = ["| corner | figure | base | this run | difference | tolerance |", "| --- " * 6 + "|"]
    faults = [f"{corner}: the base table has this corner, this run has not"
              for corner in index if corner not in {row["corner"] for row in rows}]
    for row in rows:
        old = index.get(row["corner"])
        if old is None:
            faults.append(f"{row['corner']}: the base table lacks this corner")
            continue
        faults += [f"{row['corner']}: {key} is {row.get(key)!r} against {old.get(key)!r}"
                   for key in EXACT if row.get(key) != old.get(key)]
        for key, (absolute, relative) in AGREEMENT.items():
            if old.get(key) is None and row.get(key) is None:
                continue
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in (old.get(key), row.get(key))):
                faults.append(f"{row['corner']}: {key} is {row.get(key)!r} against {old.get(key)!r}")
                continue
            tolerance = absolute + relative * abs(old[key])
            lines.append(f"| {row['corner']} | {key} | {old[key]:.6g} | {row[key]:.6g} | {row[key] - old[key]:.3g} "
                         f"| {tolerance:.3g} |")
            faults += report.moves([(f"{row['corner']}: {key}", old[key], row[key], tolerance)])
    return "\n".join(lines) + "\n", faults


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the base table is missing")
    try:
        data = json.loads(path.read_text())
        return data["corners"] + data["crossings"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a comparator table ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.comparator",
                                     description="Delay, offset and input range of the comparator at every corner")
    parser.add_argument("netlist", help="the comparator's netlist, such as build/extracted/comparator.spice")
    parser.add_argument("--bias", default="build/extracted/beta_bias.spice", help="the netlist of beta_bias")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/comparator/runs", help="run folders, one for each corner")
    parser.add_argument("--table", default="build/comparator/delay", help="table stem; .md and .json are written")
    parser.add_argument("--corners", help="comma-separated corners (default: every corner of the specification)")
    parser.add_argument("--against", metavar="JSON", help="a table of another netlist to print the shifts against")
    parser.add_argument("--compare", metavar="JSON",
                        help="an earlier run's table to hold every figure to, within the bench's tolerances")
    parser.add_argument("--slope", type=float, metavar="V_PER_US", help="one ramp slope at every corner")
    parser.add_argument("--sized", action="store_true",
                        help="also hold the design centre's delays to those the timing ramp was sized with")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the named corners alone and judge nothing, such as a schematic for a comparison")
    arguments = parser.parse_args(argv)
    try:
        specification = spec.load(arguments.spec)
        corners = arguments.corners.split(",") if arguments.corners else None
        base = load_table(arguments.against) if arguments.against else None
        earlier = load_table(arguments.compare) if arguments.compare else None
        print(f"comparator: characterising {arguments.netlist} on {arguments.bias}")
        slope = arguments.slope * 1e6 if arguments.slope is not None else None
        rows, crossings_rows = run(arguments.netlist, arguments.bias, specification, arguments.folder, corners, slope,
                                   crossings=not arguments.measure_only)
        text = table(rows, crossings_rows)
        if base is not None:
            text += f"\nShifts against {arguments.against}\n\n" + shifts(base, rows + crossings_rows)
        moved = []
        if earlier is not None:
            compared, moved = agreement(earlier, rows + crossings_rows)
            text += f"\nEvery figure against {arguments.compare}\n\n" + compared
    except AbiwakeError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 2
    print(text)
    report.write_tables(arguments.table, text, {"netlist": arguments.netlist, "corners": rows,
                                                "crossings": crossings_rows}, "comparator")
    if arguments.measure_only:
        return report.verdict("comparator", moved) if earlier is not None else 0
    return report.verdict("comparator", judge(rows, crossings_rows) + (sized_delays(rows) if arguments.sized else [])
                          + moved)


if __name__ == "__main__":
    sys.exit(main())
