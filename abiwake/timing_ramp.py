"""Timing ramp testbench"""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import sys
import threading
from pathlib import Path

import numpy as np

from . import celltest, devices, ngspice, report, spec, theory, waves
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
                "vhigh", "capacitance")

# Saturation states: ramp level, side of the overshoot, qb high
SATURATION_STATES = {"top_source_on": ("vhigh", 1, False), "bottom_source_on": ("vlow", -1, False),
                     "bottom_source_off": ("vlow", -1, True)}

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


def forward(voltages, picked):
    """(vds, vdsat) of the source and sink units in their forward sense, turned where the netlist swaps them."""
    points = {}
    for device in picked:
        if device.role not in ("source", "sink"):
            continue
        vds, vdsat = voltages[f"xramp.{device.instance}"]
        points[f"{device.role}.{device.instance}"] = (-vds if device.swapped else vds, vdsat)
    return points


# Benches

def bench(ramp, bias, corner, kit):
    return [f"* timing_ramp testbench at {corner.name}", ngspice.library(kit, corner.process),
            f".include {Path(bias).resolve()}", f".include {Path(ramp).resolve()}",
            f".temp {corner.temp:g}", ".option gmin=1e-15", f"vdd vdd 0 {corner.vdd:g}",
            "xbias vdd 0 pbias nbias vhigh vlow beta_bias", celltest.nodeset(celltest.bias_guesses(corner)),
            "xramp vdd 0 pbias nbias qb ramp timing_ramp"]


def held_circuit(ramp, bias, corner, kit, level, shift=0.0, qb_high=False):
    """The bench with ramp held at the bias cell's own vlow or vhigh plus shift, and qb held low or high."""
    if level not in LEVELS:
        raise InputError(f"ramp can be held at {' or '.join(LEVELS)}, not {level!r}")
    lines = bench(ramp, bias, corner, kit)
    lines += [f"vqb qb 0 {corner.vdd if qb_high else 0.0:g}", f"elevel level 0 {level} 0 1",
              f"vhold ramp level dc {shift:.6g} ac 1"]
    return "\n".join(lines) + "\n"


def _currents(picked, role):
    return " + ".join(f"abs({ngspice.device_vector(f'xramp.{device.instance}', MODELS[role], 'id')})"
                      for device in picked if device.role == role)


def held_commands(picked, pbias, nbias):
    """Currents, bias lines and the capacitance on ramp at the held operating point."""
    pbias_sum = " + ".join(f"abs({ngspice.device_vector(f'xbias.{name}', PFET, 'id')})" for name in pbias)
    nbias_sum = " + ".join(f"abs({ngspice.device_vector(f'xbias.{name}', NFET, 'id')})" for name in nbias)
    expressions = {"source_current": _currents(picked, "source"), "sink_current": _currents(picked, "sink"),
                   "pbias_diode": pbias_sum, "nbias_diode": nbias_sum, "net_current": "i(vhold)",
                   "ramp": "v(ramp)", "vlow": "v(vlow)", "vhigh": "v(vhigh)"}
    lines = []
    for name, expression in expressions.items():
        lines += [f"let held_{name} = {expression}", f"echo {name} = $&held_{name}"]
    frequency = CAPACITANCE_FREQUENCY
    lines += [f"ac lin 1 {frequency:g} {frequency:g}",
              f"let held_capacitance = -imag(i(vhold)) / (2 * pi * {frequency:g})",
              "echo capacitance = $&held_capacitance"]
    return lines


def transient_circuit(ramp, bias, corner, kit, start):
    """The bench with ramp free from start, and qb from a pulse: charge, discharge, for CYCLES cycles."""
    lines = bench(ramp, bias, corner, kit)
    lines += [f".ic v(ramp)={start:.6g}",
              f"vqb qb 0 pulse(0 {corner.vdd:g} {HALF_PERIOD:g} {EDGE:g} {EDGE:g} {HALF_PERIOD - EDGE:g} "
              f"{2 * HALF_PERIOD:g})"]
    return "\n".join(lines) + "\n"


def transient_stop():
    return 2 * CYCLES * HALF_PERIOD + AFTER[1] + 0.2e-6


def transient_commands(picked):
    saved = " ".join(ngspice.device_vector(f"xramp.{device.instance}", MODELS[device.role], "id")
                     for device in picked if device.role in ("sink", "pass"))
    lines = []
    for node in ("pbias", "nbias", "vlow", "vhigh"):
        lines += [f"let start_{node} = v({node})", f"echo {node} = $&start_{node}"]
    lines += [f"save all {saved}", f"tran {TIME_STEP:g} {transient_stop():.6g} 0 {MAX_STEP:g}",
              f"let sink_current = {_currents(picked, 'sink')}", f"let pass_current = {_currents(picked, 'pass')}",
              "wrdata ramp.txt v(ramp) v(qb) sink_current pass_current v(pbias) v(nbias) v(vlow) v(vhigh) "
              "v(xramp.up)"]
    return lines


def _figure(printed, name, where):
    if name not in printed:
        raise ToolError(f"the bench at {where} printed no {name}")
    value = printed[name]
    if not math.isfinite(value):
        raise ToolError(f"the bench at {where} printed {name} = {value}")
    return value


def _saturated(picked):
    return {f"xramp.{device.instance}": MODELS[device.role] for device in picked if device.role in ("source", "sink")}


def hold(ramp, bias, corner, kit, folder, picked, probes, level, shift=0.0, qb_high=False):
    """One held operating point: its rails check, currents, capacitance on ramp and unit saturation voltages."""
    folder = Path(folder)
    circuit = held_circuit(ramp, bias, corner, kit, level, shift, qb_high)
    voltages = ngspice.saturation_voltages(circuit, folder, "bench", _saturated(picked), rails=(0.0, corner.vdd),
                                           commands=held_commands(picked, *probes))
    printed = ngspice.figures((folder / "bench.log").read_text())
    where = f"{corner.name} with ramp at {level} {shift * 1e3:+.1f} mV and qb {'high' if qb_high else 'low'}"
    figures = {name: _figure(printed, name, where) for name in HELD_FIGURES}
    for name in ("pbias_diode", "nbias_diode", "capacitance"):
        if not figures[name] > 0:
            raise ToolError(f"the bench at {where} reads {name} = {figures[name]:g}, where a positive figure is due")
    figures["margins"] = forward(voltages, picked)
    return figures


# Mirror ratios

def state_name(level, qb):
    return f"{level}_qb_{qb}"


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
    """Steps at every qb edge of the transient, and C on ramp, checked against the rails and the operating point."""
    where = corner.name
    times, rows = ngspice.read_table(Path(folder) / "ramp.txt", len(WAVES), scale=True)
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
    """Runs the jobs with devices.parallel, at most one ngspice run per usable core at a time."""
    gate = threading.BoundedSemaphore(len(os.sched_getaffinity(0)))

    def limited(job):
        with gate:
            return job()

    return devices.parallel([lambda job=job: limited(job) for job in jobs])


def supply_corners(reference, supplies):
    return [spec.Corner(f"{reference.name}_{spec.supply_name(vdd)}", reference.process, vdd, reference.temp)
            for vdd in supplies]


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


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

    # Hold ramp at vlow and vhigh with qb low and high at every corner
    held = [(corner, level, qb) for corner in locked + extra for level in LEVELS for qb in QB_STATES]
    print(f"timing_ramp: holding ramp at {len(locked + extra)} corners ({len(held)} operating points)", flush=True)
    results = side_by_side([lambda corner=corner, level=level, qb=qb:
                            hold(ramp, bias, corner, specification.kit, folder / corner.name / state_name(level, qb),
                                 picked, probes, level, qb_high=qb == "high")
                            for corner, level, qb in held])
    states = {}
    for (corner, level, qb), figures in zip(held, results):
        states.setdefault(corner.name, {})[state_name(level, qb)] = figures
    rows = add_deviations([ratio_row(corner, states[corner.name], corner in locked) for corner in locked + extra])

    # Run the transients from each supply's own vlow, and hold ramp past the thresholds by the overshoots
    transient_corners = sorted([reference] + ends, key=lambda corner: corner.vdd)
    starts = {corner.name: states[corner.name][state_name("vlow", "low")]["vlow"] for corner in transient_corners}
    swings = {corner.name: overshoots(states[corner.name], chosen_delays[corner.name][1]) for corner in checked}
    saturation_jobs = [(corner, name) for corner in checked for name in SATURATION_STATES]
    print(f"timing_ramp: switching transients at {', '.join(f'{corner.vdd:g}' for corner in transient_corners)} V "
          f"and {len(saturation_jobs)} saturation points", flush=True)

    def transient(corner):
        run_folder = folder / corner.name / "switching"
        (run_folder / "ramp.txt").unlink(missing_ok=True)
        circuit = transient_circuit(ramp, bias, corner, specification.kit, starts[corner.name])
        ngspice.saturation_voltages(circuit, run_folder, "bench", _saturated(picked), rails=(0.0, corner.vdd),
                                    commands=transient_commands(picked))
        printed = ngspice.figures((run_folder / "bench.log").read_text())
        return switching(run_folder, corner, printed, starts[corner.name])

    def saturation(corner, name):
        level, side, qb_high = SATURATION_STATES[name]
        swing = swings[corner.name]
        shift = side * (swing["top"] if side > 0 else swing["bottom"])
        return hold(ramp, bias, corner, specification.kit, folder / corner.name / name, picked, probes, level,
                    shift, qb_high)

    jobs = [lambda corner=corner: transient(corner) for corner in transient_corners]
    jobs += [lambda corner=corner, name=name: saturation(corner, name) for corner, name in saturation_jobs]
    results = side_by_side(jobs)
    steps = results[:len(transient_corners)]
    held_past = {}
    for (corner, name), figures in zip(saturation_jobs, results[len(transient_corners):]):
        held_past.setdefault(corner.name, {})[name] = figures
    margins = [saturation_row(corner, *chosen_delays[corner.name], swings[corner.name], held_past[corner.name])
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
    arguments = parser.parse_args(argv)
    command = report.command_line("abiwake.timing_ramp", argv)
    try:
        specification = spec.load(arguments.spec)
        corners = arguments.corners.split(",") if arguments.corners else None
        print(f"timing_ramp: testing {arguments.netlist} on {arguments.bias}", flush=True)
        results = run(arguments.netlist, arguments.bias, arguments.delays, specification, arguments.folder, corners)
    except AbiwakeError as error:
        print(f"timing_ramp: {error}", file=sys.stderr)
        return 2
    results["command"] = command
    text = f"Made by `{command}`\n\n" + table(results)
    print(text)
    report.write_tables(arguments.table, text, results, "timing_ramp")
    return report.verdict("timing_ramp", judge(results))


if __name__ == "__main__":
    sys.exit(main())
