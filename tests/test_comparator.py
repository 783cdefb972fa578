"""Comparator characterisation"""

import fcntl
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import comparator, devices, ngspice, sizes, sizing, spec, testbench, waves
from abiwake.errors import InputError, MeasureError, ToolError

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3


def triangle(rise_delay, fall_delay, slope=0.13e6, span=0.15, step=1e-9):
    """A ramp from -span up to +span and back, and an output that follows it after the given delays."""
    leg = 2 * span / slope
    times = np.arange(0, 2 * leg + 1e-6, step)
    ramp = np.where(times < leg, -span + slope * times, span - slope * (times - leg))
    ramp = np.where(times > 2 * leg, -span, ramp)
    up, down = span / slope, leg + span / slope
    out = np.where((times >= up + rise_delay) & (times < down + fall_delay), VDD, 0.0)
    return times, ramp, out, up, down


# Waveform measurements

def test_crossings_interpolate_both_directions():
    found = waves.crossings([0, 1, 2, 3], [0, 2, 2, 0], 1.0)
    assert found == [waves.Crossing(0.5, True), waves.Crossing(2.5, False)]


@pytest.mark.parametrize("rise, fall", [(200e-9, 300e-9), (300e-9, 200e-9)])
def test_unequal_delays_in_both_orders(rise, fall):
    print(f"measuring a rise delay of {rise * 1e9:.0f} ns and a fall delay of {fall * 1e9:.0f} ns")
    times, ramp, out, _, _ = triangle(rise, fall)
    measured_rise = waves.delay(times, ramp, out, 0.0, VDD / 2, True, True)
    measured_fall = waves.delay(times, ramp, out, 0.0, VDD / 2, False, False)
    assert measured_rise == pytest.approx(rise, abs=2e-9)
    assert measured_fall == pytest.approx(fall, abs=2e-9)


def test_ramp_that_never_crosses_fails():
    times, ramp, out, _, _ = triangle(200e-9, 300e-9)
    with pytest.raises(MeasureError, match="never crosses"):
        waves.delay(times, ramp + 1.0, out, 0.0, VDD / 2, True, True)
    with pytest.raises(MeasureError, match="never crosses"):
        waves.delay(times, ramp, out, 0.0, VDD / 2, True, True, start=times[-1])


def test_output_that_never_decides_fails():
    times, ramp, _, _, _ = triangle(200e-9, 300e-9)
    with pytest.raises(MeasureError, match="does not rise"):
        waves.delay(times, ramp, np.zeros_like(times), 0.0, VDD / 2, True, True)


def test_output_after_the_ramp_turns_back_fails():
    print("an output that rises only after the ramp has crossed back is no decision")
    times, ramp, out, up, down = triangle(200e-9, 300e-9)
    late = np.where(times >= down + 100e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        waves.delay(times, ramp, late, 0.0, VDD / 2, True, True)


def test_garbled_samples_fail():
    with pytest.raises(InputError):
        waves.crossings([0, 1, 1], [0, 1, 2], 0.5)
    with pytest.raises(InputError):
        waves.crossings([0, 1, 2], [0, math.nan, 2], 0.5)
    with pytest.raises(InputError):
        waves.crossings([0, 1], [0, 1, 2], 0.5)


def test_trip_once_and_only_once():
    sweep = np.linspace(-0.02, 0.02, 401)
    assert waves.trip(sweep, np.where(sweep > 0.003, VDD, 0.0), VDD / 2) == pytest.approx(0.003, abs=1e-4)
    with pytest.raises(MeasureError, match="0 times"):
        waves.trip(sweep, np.zeros_like(sweep), VDD / 2)
    with pytest.raises(MeasureError, match="2 times"):
        waves.trip(sweep, np.where(np.abs(sweep) < 0.005, VDD, 0.0), VDD / 2)


def test_mean_of_a_known_pulse_train():
    print("averaging a 1 uA pulse train at 25 % duty")
    times = np.arange(0, 40e-6 + 1e-12, 1e-9)
    current = np.where((times % 4e-6) < 1e-6, 1e-6, 0.0)
    assert waves.mean(times, current, 0.0, 40e-6) == pytest.approx(0.25e-6, rel=2e-3)
    with pytest.raises(InputError):
        waves.mean(times, current, 0.0, 50e-6)


def test_wrdata_with_its_scale(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    assert ngspice.read_table(table, 2, scale=True) == ([0.0, 1e-9], [[1.0, 2.0], [3.0, 4.0]])
    assert ngspice.read_table(table, 2) == [[1.0, 2.0], [3.0, 4.0]]


def test_wrdata_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ToolError, match="no data"):
        ngspice.read_table(tmp_path / "absent.txt", 2, scale=True)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1 x 1 2\n")
    with pytest.raises(ToolError):
        ngspice.read_table(garbled, 2, scale=True)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n")
    with pytest.raises(ToolError):
        ngspice.read_table(short, 2, scale=True)


def test_slope_known_only_at_the_lock_temperatures():
    assert comparator.slope_at(27) == pytest.approx(0.13e6)
    assert comparator.slope_at(-40) < comparator.slope_at(27) < comparator.slope_at(85)
    with pytest.raises(InputError):
        comparator.slope_at(25)


# Verdicts

def row(**changes):
    base = {"corner": "tt", "input_range": 0.2, "saturation_margin": 0.2, "saturation_device": "upper.pair.x1",
            "t_dh_ns": 250.0, "t_dl_ns": 250.0}
    base.update(changes)
    return base


@pytest.mark.parametrize("key", ["input_range", "saturation_margin"])
def test_margins_just_past_the_limit(key):
    assert comparator.judge([row(**{key: 0.1})], []) == []
    assert len(comparator.judge([row(**{key: 0.0999})], [])) == 1
    assert len(comparator.judge([row()], [row(corner="sf_hot_2v5", **{key: 0.0999})])) == 1


@pytest.mark.parametrize("key", ["t_dh_ns", "t_dl_ns"])
def test_delay_budget_just_past_each_end(key):
    for value, faults in ((230.0, 0), (300.0, 0), (229.9, 1), (300.1, 1)):
        assert len(comparator.judge([row(**{key: value})], [])) == faults, value
    print("the budget binds at the design centre only")
    assert comparator.judge([row(), row(corner="tt_cold", **{key: 320.0})], []) == []


def test_design_centre_must_be_characterised():
    assert comparator.judge([row(corner="ss")], []) == ["the design centre tt was not characterised"]


# Hand calculation

def test_ramp_delay_limits():
    i_tail, gm, slope, capacitance, swing = 300e-9, 3e-6, 0.13e6, 10e-15, 0.7
    scale = i_tail / gm

    print("checking the gain-bandwidth limit t = sqrt(2 C dV / (gm S))")
    small = comparator.ramp_delay(i_tail, gm, slope, 1e-18, swing)
    assert small == pytest.approx(math.sqrt(2 * 1e-18 * swing / (gm * slope)), rel=1e-3)

    print("checking the slewing limit t = C dV / I + (I / (gm S)) ln 2")
    large = comparator.ramp_delay(i_tail, gm, slope, 1e-11, swing)
    assert large == pytest.approx(1e-11 * swing / i_tail + scale / slope * math.log(2), rel=1e-9)
    assert comparator.ramp_delay(i_tail, gm, slope, 1e-9, swing) == pytest.approx(1e-9 * swing / i_tail, rel=1e-3)

    between = comparator.ramp_delay(i_tail, gm, slope, capacitance, swing)
    assert small < between < large
    with pytest.raises(InputError):
        comparator.ramp_delay(-i_tail, gm, slope, capacitance, swing)
    with pytest.raises(InputError):
        comparator.ramp_delay(i_tail, gm, slope, capacitance, "garbled")


# Netlist roles

NETLIST = """\
.subckt comparator VDD VSS pbias inp inn out
X0 VDD pbias tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X1 tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X2 mirror inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
X3 tail inn first tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
X4 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
X5 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X6 VSS mirror first VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
X7 second first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
C0 first VSS 1f
.ends
"""


def test_roles_with_swapped_diffusions():
    picked = {device.instance: device for device in comparator.roles(NETLIST)}
    assert {name: device.role for name, device in picked.items()} == {
        "X0": "tail", "X1": "tail", "X2": "pair", "X3": "pair", "X5": "load", "X6": "load"}
    assert [name for name, device in picked.items() if device.swapped] == ["X0", "X3", "X6"]


def test_roles_of_a_garbled_netlist_fail():
    with pytest.raises(InputError, match="ports"):
        comparator.roles(NETLIST.replace(" out\n", " q\n", 1))
    with pytest.raises(InputError, match="no tail"):
        comparator.roles(NETLIST.replace("pbias tail VDD", "nbias tail VDD").replace("tail pbias VDD", "tail nbias VDD"))
    with pytest.raises(InputError):
        comparator.roles(NETLIST.replace("comparator", "other"))


def test_first_node_terms():
    terms, side, wiring = comparator.first_node(NETLIST)
    assert sorted(terms) == sorted([("X3", comparator.PFET, "source"), ("X6", comparator.NFET, "source"),
                                    ("X7", comparator.NFET, "gate")])
    assert side == ["X3"]
    assert wiring == pytest.approx(1e-15)
    with pytest.raises(InputError, match="capacitor"):
        comparator.first_node(NETLIST.replace("C0 first VSS 1f", "C0 first VSS garbled"))
    with pytest.raises(InputError, match="first"):
        comparator.first_node(NETLIST.replace("first", "stage"))


@pytest.mark.parametrize("vds", [1.0, -1.0])
def test_terminal_capacitance_follows_the_operating_mode(vds):
    print(f"a drain of 3 fF intrinsic and 1 fF junction, written as the {'drain' if vds > 0 else 'source'}")
    values = {"cdd": 3e-15, "css": 5e-15, "capbd": 1e-15, "capbs": 2e-15, "vds": vds, "cgg": 7e-15}
    forward = {"cdd": 3e-15, "css": 5e-15, "capbd": 1e-15, "capbs": 9e-15, "vds": 1.0}
    reverse = {"cdd": 3e-15, "css": 5e-15, "capbd": 9e-15, "capbs": 1e-15, "vds": -1.0}
    terminal, case = ("drain", forward) if vds > 0 else ("source", reverse)
    assert comparator.terminal_capacitance(terminal, case) == pytest.approx(4e-15)
    assert comparator.terminal_capacitance("gate", values) == pytest.approx(7e-15)
    with pytest.raises(KeyError):
        comparator.terminal_capacitance("drain", {"cdd": 1e-15})


def test_spice_numbers():
    assert comparator.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert comparator.spice_number("2meg") == pytest.approx(2e6)
    assert comparator.spice_number("3m") == pytest.approx(3e-3)
    assert comparator.spice_number("4.2e-14") == pytest.approx(4.2e-14)
    with pytest.raises(ValueError):
        comparator.spice_number("x")


# Reading a corner's log

LOADING = comparator.first_node(NETLIST)
TRANSIENT = {"side_gm": 3e-6, "trips": 1.0, "supply": 4.1e-7, "start_pbias": 2.2, "start_vhigh": 1.05,
             "start_vlow": 0.35}
EDGES = {"upper": {"trip": 5e-4, "decision": 250e-9, "decision_window": 2.3e-6, "release": 560e-9,
                   "release_window": 3.4e-6},
         "lower": {"trip": 8e-4, "decision": 240e-9, "decision_window": 3.4e-6, "release": 480e-9,
                   "release_window": 2.3e-6}}


def point(picked, side, vdsat=None, transient=False, **changes):
    """The figures one comparator of the bench prints, as the deck names them."""
    figures = {"bias_pbias": 2.2, "bias_vhigh": 1.05, "bias_vlow": 0.35, "tail": 300e-9,
               "tail_node": 2.0 if side == "upper" else 1.3, "mirror": 0.8, "input": 5e-15}
    for device in picked:
        vds = 1.3 if device.role == "tail" else 0.5
        figures[f"vds_{device.instance.lower()}"] = -vds if device.swapped else vds
        figures[f"vdsat_{device.instance.lower()}"] = (vdsat or {}).get(device.instance, 0.1)
    if transient:
        for name in comparator.names(picked, LOADING):
            if name.startswith("load_"):
                figures[name] = 0.5 if name.endswith("_vds") else 1e-15
        figures.update(TRANSIENT, **EDGES[side])
    figures.update(changes)
    return figures


def corner_log(points, nodes=None, extra=()):
    """A log of one corner: the nodes of the operating point, then a point for each comparator."""
    nodes = {"vdd": 3.3, "pbias": 2.2, "xupper.tail": 2.0, "vdd#branch": -1.1e-6} if nodes is None else nodes
    lines = ["Circuit: * comparator characterisation at tt", ngspice.NODES_BEGIN]
    lines += [f"{name} = {value:g}" for name, value in nodes.items()] + [ngspice.NODES_END, *extra]
    for number, side in enumerate(comparator.SIDES, 1):
        lines.append(f"point = {number}")
        lines += [f"{name} = {value:.6g}" for name, value in points[side].items()]
    return "\n".join(lines) + "\n"


def both(picked, transient=True, **changes):
    return {side: point(picked, side, transient=transient, **changes.get(side, {})) for side in comparator.SIDES}


def test_reading_a_corner():
    picked = comparator.roles(NETLIST)
    points = both(picked)
    found = comparator.reading(corner_log(points), "deck", comparator.names(picked, LOADING), 3.3)
    assert found == {side: pytest.approx(points[side]) for side in comparator.SIDES}

    print("the crossing decks print the operating point alone")
    points = both(picked, transient=False)
    found = comparator.reading(corner_log(points), "deck", comparator.names(picked), 3.3)
    assert found["lower"]["tail_node"] == pytest.approx(1.3)


@pytest.mark.parametrize("line", ["warning, can't find model 'sky130_fd_pr__pfet_g5v0d10v5' from line",
                                  "Error: measure  ramp_rise  when(WHEN) : out of interval",
                                  "Error: measure  upper_decided  when(WHEN) : out of interval"])
def test_a_log_with_a_missing_model_or_a_failed_measure_fails(line):
    print(f"a log with: {line}")
    picked = comparator.roles(NETLIST)
    with pytest.raises(ToolError):
        comparator.reading(corner_log(both(picked), extra=[line]), "deck", comparator.names(picked, LOADING), 3.3)


@pytest.mark.parametrize("repeat, message", [("figures", "point 2 gave no new result"),
                                             ("number", "point 1 comes where point 2 is due"),
                                             ("third", "3 points"), ("missing", "1 points")])
def test_a_repeated_or_missing_point_fails(repeat, message):
    picked = comparator.roles(NETLIST)
    points = both(picked)
    text = corner_log(points)
    if repeat == "figures":
        text = corner_log({"upper": points["upper"], "lower": points["upper"]})
    elif repeat == "number":
        text = text.replace("point = 2", "point = 1")
    elif repeat == "third":
        text += "point = 3\n" + text.split("point = 1\n")[1].split("point = 2\n")[0]
    else:
        text = text.split("point = 2\n")[0]
    with pytest.raises(ToolError, match=message):
        comparator.reading(text, "deck", comparator.names(picked, LOADING), 3.3)


@pytest.mark.parametrize("line, garbled, message", [("trip = 0.0005", "", "printed no trip"),
                                                    ("decision = 2.5e-07", "decision = nan", "nan"),
                                                    ("supply = 4.1e-07", "supply = 4.1e-07A", "not a number")])
def test_missing_or_garbled_figures_fail(line, garbled, message):
    picked = comparator.roles(NETLIST)
    text = corner_log(both(picked))
    assert line in text
    with pytest.raises(ToolError, match=message):
        comparator.reading(text.replace(line, garbled, 1), "deck", comparator.names(picked, LOADING), 3.3)


@pytest.mark.parametrize("node, passes", [(3.3 + 0.0099, True), (3.3 + 0.0101, False), (-0.0099, True),
                                          (-0.0101, False)])
def test_rails_just_past_ten_millivolts(node, passes):
    picked = comparator.roles(NETLIST)
    text = corner_log(both(picked), nodes={"vdd": 3.3, "xbias.rb": node})
    if passes:
        comparator.reading(text, "deck", comparator.names(picked, LOADING), 3.3)
    else:
        with pytest.raises(ToolError, match="outside the rails"):
            comparator.reading(text, "deck", comparator.names(picked, LOADING), 3.3)
    with pytest.raises(ToolError, match="no node voltages"):
        comparator.reading(text.replace(ngspice.NODES_BEGIN, ""), "deck", comparator.names(picked, LOADING), 3.3)


@pytest.mark.parametrize("upper, lower", [((250e-9, 560e-9), (240e-9, 480e-9)), ((240e-9, 480e-9), (250e-9, 560e-9))])
def test_delays_and_offsets_of_each_comparator(upper, lower):
    print(f"upper decides in {upper[0] * 1e9:.0f} ns and lower in {lower[0] * 1e9:.0f} ns")
    picked = comparator.roles(NETLIST)
    points = both(picked, upper={"decision": upper[0], "release": upper[1]},
                  lower={"decision": lower[0], "release": lower[1]})
    figures = comparator.measure(points, spec.Corner("tt", "tt", 3.3, 27.0))
    assert (figures["t_dh_ns"], figures["upper_release_ns"]) == pytest.approx((upper[0] * 1e9, upper[1] * 1e9))
    assert (figures["t_dl_ns"], figures["lower_release_ns"]) == pytest.approx((lower[0] * 1e9, lower[1] * 1e9))
    assert (figures["offset_upper_mv"], figures["offset_lower_mv"]) == pytest.approx((0.5, -0.8))
    assert figures["upper_supply_na"] == pytest.approx(410.0)


@pytest.mark.parametrize("side", ["upper", "lower"])
@pytest.mark.parametrize("edge", ["decision", "release"])
def test_an_output_after_the_ramp_turns_back_fails(side, edge):
    print(f"the {side} {edge} just inside and just past the ramp's next crossing")
    picked = comparator.roles(NETLIST)
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    window = EDGES[side][f"{edge}_window"]
    comparator.measure(both(picked, **{side: {edge: window * 0.999}}), corner)
    for value in (window * 1.001, 0.0, -1e-9):
        with pytest.raises(MeasureError, match="within"):
            comparator.measure(both(picked, **{side: {edge: value}}), corner)


@pytest.mark.parametrize("trips, message", [(0.0, "0 times"), (2.0, "2 times"), (1.5, "whole number")])
def test_trip_once_and_only_once_in_the_sweep(trips, message):
    picked = comparator.roles(NETLIST)
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    for side in comparator.SIDES:
        with pytest.raises(ToolError if message == "whole number" else MeasureError, match=message):
            comparator.measure(both(picked, **{side: {"trips": trips}}), corner)


@pytest.mark.parametrize("node", ["pbias", "vhigh", "vlow"])
def test_transient_starts_at_the_operating_point(node):
    picked = comparator.roles(NETLIST)
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    held = point(picked, "upper")[f"bias_{node}"]
    for shift in (0.0099, -0.0099):
        comparator.measure(both(picked, upper={f"start_{node}": held + shift}), corner)
    for shift in (0.0101, -0.0101):
        with pytest.raises(ToolError, match=f"starts with {node}"):
            comparator.measure(both(picked, lower={f"start_{node}": held + shift}), corner)


@pytest.mark.parametrize("order", [(0.12, 0.16), (0.16, 0.12)])
def test_operating_point_takes_the_greater_tail_saturation_voltage(order):
    print(f"two tail units with V_DSsat {order[0]} and {order[1]} V")
    picked = comparator.roles(NETLIST)
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    points = {side: point(picked, side, vdsat={"X0": order[0], "X1": order[1]}) for side in comparator.SIDES}
    figures = comparator.operating(points, picked, corner, None)
    assert figures["vdsat_tail"] == pytest.approx(0.16)
    assert figures["vsg_pair"] == pytest.approx(0.95)
    assert figures["input_range"] == pytest.approx(3.3 - 2.0 - 0.16)
    assert figures["i_b_na"] == pytest.approx(150.0)
    assert figures["saturation_margin"] == pytest.approx(0.4)

    print("a log without vhigh must fail")
    text = corner_log(points)
    with pytest.raises(ToolError, match="printed no bias_vhigh"):
        comparator.reading(text.replace("bias_vhigh = ", "bias_vhi = "), "deck", comparator.names(picked), 3.3)


def full_row(**changes):
    base = {"corner": "tt", "process": "tt", "temp": 27.0, "vdd": 3.3, "slope_v_per_us": 0.13,
            "saturation_device": "lower.pair.X4", "upper_input_ff": None}
    base.update({key: 1.0 for key in comparator.AGREEMENT if key != "upper_input_ff"})
    base.update(changes)
    return base


@pytest.mark.parametrize("key", sorted(comparator.AGREEMENT))
def test_agreement_just_past_each_tolerance(key):
    absolute, relative = comparator.AGREEMENT[key]
    tolerance = absolute + relative * 2.0
    old = full_row(**{key: 2.0})
    for sign in (1, -1):
        _, faults = comparator.agreement([old], [full_row(**{key: 2.0 + sign * tolerance * 0.99})])
        assert faults == []
        _, faults = comparator.agreement([old], [full_row(**{key: 2.0 + sign * tolerance * 1.01})])
        assert len(faults) == 1 and key in faults[0]


def test_agreement_fails_on_a_missing_figure_or_corner():
    table, faults = comparator.agreement([full_row()], [full_row()])
    assert faults == [] and "| tt | t_dh_ns | 1 | 1 | 0 | 2 |" in table
    print("a figure that only one run has, or that is not a number, fails")
    assert len(comparator.agreement([full_row()], [full_row(upper_input_ff=1.0)])[1]) == 1
    assert len(comparator.agreement([full_row(t_dh_ns=None)], [full_row()])[1]) == 1
    assert len(comparator.agreement([full_row()], [full_row(t_dh_ns=math.nan)])[1]) == 1
    assert len(comparator.agreement([full_row()], [full_row(saturation_device="upper.tail.X0")])[1]) == 1
    print("a corner that only one run has fails")
    assert len(comparator.agreement([full_row(), full_row(corner="ss")], [full_row()])[1]) == 1
    assert len(comparator.agreement([full_row()], [full_row(), full_row(corner="ss")])[1]) == 1


def test_shifts_against_a_garbled_table(tmp_path):
    garbled = tmp_path / "table.json"
    garbled.write_text("{\"corners\": 3")
    with pytest.raises(InputError):
        comparator.load_table(garbled)
    with pytest.raises(InputError, match="lacks"):
        comparator.shifts([], [{"corner": "tt"}])


# Sizing

def test_input_range_by_hand():
    assert sizing.input_range(2.5, 1.25, 0.9, 0.15) == pytest.approx(0.2)


def test_size_comparator_on_the_kit(spec_path, device_cache):
    print("sizing the comparator at the hot, low-supply crossing")
    specification = spec.load(spec_path)
    bias, _ = sizing.size_bias(specification, folder=device_cache)
    cell, report = sizing.size_comparator(specification, bias, folder=device_cache)
    assert cell["tail"]["count"] * bias["i_b_na"] == pytest.approx(300, rel=0.15)
    assert (cell["tail"]["w"], cell["tail"]["l"]) == (bias["mirror"]["w"], bias["mirror"]["l"])
    assert cell["second_source"]["count"] * 2 * cell["load"]["count"] == cell["tail"]["count"]
    assert cell["pair"]["w"] >= 3.4 and cell["pair"]["w"] / 8 >= 0.42
    assert {row["process"] for row in report["rows"]} == set(spec.PROCESSES)
    worst = min(report["rows"], key=lambda row: row["margin"])
    assert worst["process"] == "sf" and worst["margin"] >= 0.1

    print("a margin just past the 4 um unit's takes the next width, and one just short of it does not")
    least = report["widths"][0][1]
    wider, _ = sizing.size_comparator(specification, bias, sizing.ComparatorTargets(headroom_min=least + 1e-3),
                                      folder=device_cache)
    same, _ = sizing.size_comparator(specification, bias, sizing.ComparatorTargets(headroom_min=least - 1e-3),
                                     folder=device_cache)
    assert (same["pair"]["w"], wider["pair"]["w"]) == (4.0, 5.0)

    print("a margin no width can give must fail")
    with pytest.raises(ToolError, match="no pair width"):
        sizing.size_comparator(specification, bias, sizing.ComparatorTargets(headroom_min=1.0, pair_widths=(4.0, 5.0)), folder=device_cache)
    with pytest.raises(ToolError, match="split evenly"):
        sizing.size_comparator(specification, bias, sizing.ComparatorTargets(tail=225e-9), folder=device_cache)
    with pytest.raises(InputError):
        sizing.size_comparator(specification, bias, sizing.ComparatorTargets(pair_widths=(3.0, 4.0)),
                               folder=device_cache)


# Simulation

def shared(tmp_path_factory, name):
    """A folder of this session that every xdist worker sees, so that a deck that several tests read runs once."""
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent
    folder = base / name
    folder.mkdir(exist_ok=True)
    return folder


def once(folder, make):
    """The JSON result of make(folder), made by the first worker to take the folder's lock and read by the rest."""
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "result.json"
        if not done.is_file():
            done.write_text(json.dumps(make(folder)))
        return json.loads(done.read_text())


def one_core():
    """Pins a command line to one core of its own, so that two test workers run two ngspice processes at most."""
    usable = sorted(os.sched_getaffinity(0))
    worker = int(os.environ.get("PYTEST_XDIST_WORKER", "gw0")[2:])
    core = usable[worker % len(usable)]
    return lambda: os.sched_setaffinity(0, {core})


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    def make(folder):
        print(f"netlisting the comparator and beta_bias schematics into {folder}")
        result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "comparator", "beta_bias",
                                 "--output-dir", str(folder), "--netlist"], cwd=ROOT, capture_output=True, text=True)
        return {"returncode": result.returncode, "stderr": result.stderr}

    folder = shared(tmp_path_factory, "netlists")
    result = once(folder, make)
    assert result["returncode"] == 0, result["stderr"]
    return folder


def command_line(netlist, bias, folder):
    """Runs the command line at tt and the five crossings, and returns its status, output and tables."""
    stem = folder / "delay"
    result = subprocess.run([sys.executable, "-m", "abiwake.comparator", str(netlist), "--bias", str(bias),
                             "--corners", "tt", "--folder", str(folder / "runs"), "--table", str(stem)],
                            cwd=ROOT, capture_output=True, text=True, preexec_fn=one_core())
    tables = {suffix: stem.with_suffix(suffix).read_text() if stem.with_suffix(suffix).is_file() else None
              for suffix in (".json", ".md")}
    return {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
            "table": json.loads(tables[".json"]) if tables[".json"] else None, "markdown": tables[".md"]}


@pytest.fixture(scope="module")
def bare(netlists, tmp_path_factory):
    def make(folder):
        print("running the command line at tt on the bare schematic")
        return command_line(netlists / "comparator.spice", netlists / "beta_bias.spice", folder)

    result = once(shared(tmp_path_factory, "bare"), make)
    print(result["stdout"][-1500:])
    return result


@pytest.fixture(scope="module")
def loaded(netlists, tmp_path_factory):
    def make(folder):
        # Load the first node as the layout's wiring does, about 10 fF, so that the first stage takes most of
        # the delay as it does in the extracted cell
        print("running the command line at tt on the schematic with 10 fF of wiring on the first node")
        netlist = folder / "loaded.spice"
        netlist.write_text((netlists / "comparator.spice").read_text().replace(".ends", "cwiring first VSS 10f\n.ends", 1))
        return command_line(netlist, netlists / "beta_bias.spice", folder)

    result = once(shared(tmp_path_factory, "loaded"), make)
    print(result["stdout"][-1500:])
    return result


def planted_offset(text, volts):
    """The netlist with a source that lifts the gates of the inp side by volts."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XMPA"):
            line = line.replace(" inp ", " inp_lifted ", 1)
        lines.append(line)
        if words and words[0] == ".subckt":
            lines.append(f"vlift inp_lifted inp {volts:g}")
    return "\n".join(lines) + "\n"


def test_schematic_at_the_design_centre(netlists, bare, loaded, spec_path, tmp_path):
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    netlist, bias = netlists / "comparator.spice", netlists / "beta_bias.spice"
    picked = comparator.roles(netlist.read_text())
    print("reading the schematic's figures at tt from the shared run")
    assert bare["table"] is not None, bare["stderr"]
    base = bare["table"]["corners"][0]
    # The schematic lacks the wiring of the first node, so only the extraction is held to the delay budget
    assert all("outside 230 to 300 ns" in fault for fault in comparator.judge([base], []))
    assert abs(base["offset_upper_mv"]) < 1 and abs(base["offset_lower_mv"]) < 1

    # Hold each ramp input's load between one and two thirds of the oxide capacitance of its pair side
    # (toxe 11.75 nm). The pair runs near weak inversion, where the gate sees less than the strong-inversion
    # two thirds, and the schematic has no wiring on the inputs.
    pair = sizes.load(ROOT / "design" / "sizes.toml", "comparator")["pair"]
    oxide = 3.9 * 8.854e-12 / 11.75e-9 * 1e3 * pair["w"] * pair["l"] * pair["count"]
    print(f"ramp inputs: {base['upper_input_ff']:.2f} and {base['lower_input_ff']:.2f} fF against "
          f"{oxide / 3:.1f} to {2 * oxide / 3:.1f} fF by hand")
    for key in ("upper_input_ff", "lower_input_ff"):
        assert oxide / 3 < base[key] < 2 * oxide / 3, key

    # Hold the delay against the first stage's response, with C from the devices on the first node
    print("reading the capacitance of the first node at the operating point")
    text = netlist.read_text()
    inputs = {side: comparator.input_load(text, net) for side, net in comparator.RAMP_INPUTS.items()}
    bench = comparator.deck(netlist, bias, corner, specification.kit, comparator.slope_at(27), picked, inputs,
                            comparator.first_node(text))
    circuit = bench.split("\n.control\n")[0]
    probes = {"xmns": ("cgg",), "xmpb1": ("cdd", "capbd"), "xmpb2": ("cdd", "capbd"),
              "xmnb1": ("cdd", "capbd"), "xmnb2": ("cdd", "capbd")}
    print("the schematic writes every device forward, so each drain on the node is its netlist drain")
    commands = []
    for instance, parameters in probes.items():
        model = comparator.NFET if instance.startswith("xmn") else comparator.PFET
        for parameter in parameters:
            commands += [f"let value = abs(@m.xupper.{instance}.m{model}[{parameter}])",
                         f"echo {instance}_{parameter} = $&value"]
    ngspice.saturation_voltages(circuit, tmp_path / "caps", "caps", {"xupper.xmns": comparator.NFET},
                                commands=commands)
    printed = ngspice.figures((tmp_path / "caps" / "caps.log").read_text())
    capacitance = sum(printed[f"{instance}_{parameter}"] for instance, parameters in probes.items()
                      for parameter in parameters)
    assert base["first_ff"] == pytest.approx(capacitance * 1e15, rel=0.01)

    print("reading the copy with 10 fF of wiring on the first node from the shared run")
    assert loaded["table"] is not None, loaded["stderr"]
    wired = loaded["table"]["corners"][0]
    assert wired["first_ff"] == pytest.approx(base["first_ff"] + 10, rel=0.01)
    ratio = wired["t_d_hand_ns"] / wired["t_dh_ns"]
    print(f"C = {wired['first_ff']:.2f} fF, gm = {wired['side_gm_us']:.2f} uS, swing = {wired['first_swing']:.3f} V: "
          f"{wired['t_d_hand_ns']:.0f} ns by hand against {wired['t_dh_ns']:.0f} ns simulated")
    # The second stage and the inverter add the rest of the delay
    assert 0.7 < ratio < 1.0
    assert wired["t_dh_ns"] > base["t_dh_ns"] and wired["t_d_hand_ns"] > base["t_d_hand_ns"]

    # Lift the inp gates by 5 mV, which moves both offsets and both pairs of delays by known amounts
    lift = 5e-3
    lifted = tmp_path / "lifted.spice"
    lifted.write_text(planted_offset(text, lift))
    print("characterising a copy with the inp gates lifted by 5 mV")
    moved = comparator.characterise(lifted, bias, corner, specification.kit, tmp_path / "lifted", picked)
    print("the inp gates now sit behind the planted source, so the upper ramp input is left unmeasured")
    assert moved["upper_input_ff"] is None and moved["lower_input_ff"] > 0
    assert moved["offset_upper_mv"] - base["offset_upper_mv"] == pytest.approx(-5.0, abs=0.3)
    assert moved["offset_lower_mv"] - base["offset_lower_mv"] == pytest.approx(-5.0, abs=0.3)
    early = lift / comparator.slope_at(27) * 1e9
    print(f"each decision must come about {early:.0f} ns earlier and each release as much later")
    for key, sign in (("t_dh_ns", -1), ("t_dl_ns", -1), ("upper_release_ns", 1), ("lower_release_ns", 1)):
        assert moved[key] - base[key] == pytest.approx(sign * early, rel=0.35), key


def test_eighth_patch_cuts_both_pairs(tmp_path):
    copy = tmp_path / "design"
    copy.mkdir()
    (copy / "sizes.toml").write_text((ROOT / "design" / "sizes.toml").read_text())
    patch = ROOT / "tests" / "faults" / "comparator_eighth.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    design, cut = sizes.load(ROOT / "design" / "sizes.toml", "comparator"), sizes.load(copy / "sizes.toml", "comparator")
    assert cut["pair"]["w"] == pytest.approx(design["pair"]["w"] / 8)
    assert cut["pair"]["w"] >= 0.42
    assert {key: value for key, value in cut.items() if key != "pair"} == \
        {key: value for key, value in design.items() if key != "pair"}


def test_command_line_writes_the_table(netlists, bare, loaded, tmp_path):
    print("the schematic with 10 fF of wiring on the first node must pass at tt")
    assert loaded["returncode"] == 0, loaded["stderr"]
    assert "comparator PASS" in loaded["stdout"]
    table = loaded["table"]
    assert [row["corner"] for row in table["corners"]] == ["tt"]
    assert [row["corner"] for row in table["crossings"]] == [f"{process}_hot_2v5" for process in spec.PROCESSES]
    assert "| tt |" in loaded["markdown"]

    # Hold V_SG at the hot, low-supply corners against the diode tables that the sizing reads
    print("comparing the bench's pair V_SG with diode tables of one unit at its current")
    pair = sizes.load(ROOT / "design" / "sizes.toml", "comparator")["pair"]
    for row in table["crossings"]:
        diode = devices.pmos_diode(pair["w"], pair["l"], row["vdd"], "sky130", row["process"], row["temp"])
        unit = row["tail_na"] * 1e-9 / (2 * pair["count"])
        assert row["vsg_pair"] == pytest.approx(devices.voltage_at(diode["vsg"], diode["id"], unit), abs=0.01), row

    print("the bare schematic decides too fast for the budget, which must fail and still write the table")
    assert bare["returncode"] == 1, bare["stderr"]
    assert "comparator FAIL tt: t_dh_ns" in bare["stdout"] and "comparator PASS" not in bare["stdout"]
    assert bare["table"] is not None

    print("a missing netlist must fail")
    missing = subprocess.run([sys.executable, "-m", "abiwake.comparator", str(tmp_path / "absent.spice"),
                              "--bias", str(netlists / "beta_bias.spice")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2 and "missing" in missing.stderr


def test_input_load_of_each_ramp_input():
    gated, wiring = comparator.input_load(NETLIST.replace("C0 first VSS 1f", "C0 first VSS 1f\nC1 inp VSS 2f"), "inp")
    assert gated == ["X2"] and wiring == pytest.approx(2e-15)
    gated, wiring = comparator.input_load(NETLIST, "inn")
    assert gated == ["X3"] and wiring == 0.0
    print("a pair gated through a series source gives no devices, so the figure is left unmeasured")
    assert comparator.input_load(NETLIST.replace(" inp ", " other "), "inp") == ([], 0.0)


@pytest.mark.parametrize("scale, faults", [(1.0, 0), (1.019, 0), (1.021, 1), (0.979, 1)])
def test_sized_delays_just_past_the_agreement(scale, faults):
    targets = sizing.RampTargets()
    row = {"corner": "tt", "slope_v_per_us": targets.table_slope / 1e6,
           "t_dh_ns": targets.t_dh * 1e9 * scale, "t_dl_ns": targets.t_dl * 1e9}
    assert len(comparator.sized_delays([row], targets)) == faults
    swapped = dict(row, t_dh_ns=targets.t_dh * 1e9, t_dl_ns=targets.t_dl * 1e9 * scale)
    assert len(comparator.sized_delays([swapped], targets)) == faults

    # Another corner or another slope is not what the ramp was sized from
    assert comparator.sized_delays([dict(row, corner="ss")], targets) == []
    assert comparator.sized_delays([dict(row, slope_v_per_us=0.15)], targets) == []
