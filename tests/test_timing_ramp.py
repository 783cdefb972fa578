"""Timing ramp testbench tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import ngspice, spec, timing_ramp, waves
from abiwake.errors import InputError, MeasureError, ToolError

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
DV = 0.7

NETLIST = """\
.subckt timing_ramp VDD VSS pbias nbias qb ramp
X0 up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2
X1 VDD pbias up VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=2
X2 ramp qb up up sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42
X3 dump VSS up up sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42
X4 dump qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
X5 ramp nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10
X6 VSS nbias ramp VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10
X7 ramp VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends
"""

BIAS = """\
.subckt beta_bias VDD VSS pbias nbias vhigh vlow
X0 VDD pbias pbias VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X1 VSS x pbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X2 VSS nbias nbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
X3 x nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends
"""


def ramp_wave(edge_rising, step, up=0.15e6, down=0.16e6, edge=4.4e-6, sample=5e-9, wiggle=True):
    """A ramp that turns at the edge with a known step, and a disturbance inside the unfitted span."""
    times = np.arange(0, edge + 2e-6, sample)
    before, after = (up, -down) if edge_rising else (-down, up)
    ramp = np.where(times < edge, 0.6 + before * (times - edge), 0.6 + step + after * (times - edge))
    if wiggle:
        span = (times > edge - 0.1e-6) & (times < edge + 0.3e-6)
        ramp = np.where(span, ramp + 0.02 * np.sin((times - edge) * 3e7), ramp)
    return times, ramp


# Netlist roles

def test_roles_with_swapped_diffusions():
    picked = {device.instance: device for device in timing_ramp.roles(NETLIST)}
    assert {name: device.role for name, device in picked.items()} == {
        "X0": "source", "X1": "source", "X2": "pass", "X3": "dump", "X5": "sink", "X6": "sink"}
    assert [name for name, device in picked.items() if device.swapped] == ["X1", "X6"]


def test_roles_of_a_garbled_netlist_fail():
    with pytest.raises(InputError, match="ports"):
        timing_ramp.roles(NETLIST.replace(" ramp\n", " q\n", 1))
    with pytest.raises(InputError, match="no sink"):
        timing_ramp.roles(NETLIST.replace("nbias VSS VSS", "pbias VSS VSS").replace("VSS nbias ramp", "VSS pbias ramp"))
    with pytest.raises(InputError):
        timing_ramp.roles(NETLIST.replace("timing_ramp", "other"))


def test_nbias_diode_either_way_round():
    assert timing_ramp.nbias_diodes(BIAS) == ["X2"]
    assert timing_ramp.nbias_diodes(BIAS.replace("X2 VSS nbias nbias", "X2 nbias nbias VSS")) == ["X2"]
    with pytest.raises(InputError, match="diode"):
        timing_ramp.nbias_diodes(BIAS.replace("X2 VSS nbias nbias", "X2 VSS nbias x"))


def test_forward_turns_swapped_units():
    print("the swapped units read a negative vds, which must come back positive")
    picked = timing_ramp.roles(NETLIST)
    voltages = {"X0": (0.5, 0.1), "X1": (-0.6, 0.1), "X5": (0.4, 0.1), "X6": (-0.3, 0.1)}
    figures = {f"{unit}_{name}": value for unit, pair in voltages.items() for name, value in zip(("vds", "vdsat"), pair)}
    assert timing_ramp.forward(figures, picked) == {"source.X0": (0.5, 0.1), "source.X1": (0.6, 0.1),
                                                    "sink.X5": (0.4, 0.1), "sink.X6": (0.3, 0.1)}


# Switching step

@pytest.mark.parametrize("edge_rising", [True, False])
def test_step_fit_recovers_a_known_step(edge_rising):
    print(f"a 2 mV step at a {'rising' if edge_rising else 'falling'} qb edge, with a disturbance between the windows")
    times, ramp = ramp_wave(edge_rising, 2e-3)
    step = timing_ramp.step_at(times, ramp, waves.Crossing(4.4e-6, edge_rising))
    assert step.step == pytest.approx(2e-3, abs=1e-6)
    charging, discharging = (step.before, step.after) if edge_rising else (step.after, step.before)
    assert charging.slope == pytest.approx(0.15e6, rel=1e-6)
    assert discharging.slope == pytest.approx(-0.16e6, rel=1e-6)


@pytest.mark.parametrize("edge_rising", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_step_just_past_and_just_under_the_budget(edge_rising, sign):
    for share, faults in ((0.0101, 1), (0.0099, 0)):
        times, ramp = ramp_wave(edge_rising, sign * share * DV, wiggle=False)
        step = timing_ramp.step_at(times, ramp, waves.Crossing(4.4e-6, edge_rising))
        edge = timing_ramp.edge_figures(step, 1e-12, DV)
        assert edge["charge_fc"] == pytest.approx(sign * share * DV * 1e3, rel=1e-4)
        row = {"corner": "tt", "vdd": VDD, "edges": [edge]}
        assert len(timing_ramp.judge_steps([row])) == faults, share


def test_ramp_that_does_not_turn_fails():
    times, ramp = ramp_wave(True, 1e-3)
    with pytest.raises(MeasureError, match="does not turn"):
        timing_ramp.step_at(times, ramp, waves.Crossing(4.4e-6, False))
    with pytest.raises(MeasureError, match="outside"):
        timing_ramp.step_at(times, ramp, waves.Crossing(0.5e-6, True))


def test_qb_edges_must_alternate_from_a_rising_one():
    times = np.arange(0, 20e-6, 10e-9)
    qb = np.where(((times // 4.4e-6) % 2 == 1), VDD, 0.0)
    assert [edge.rising for edge in timing_ramp.qb_edges(times, qb, VDD)] == [True, False, True, False]
    with pytest.raises(MeasureError, match="crosses"):
        timing_ramp.qb_edges(times, VDD - qb, VDD)
    with pytest.raises(MeasureError, match="crosses"):
        timing_ramp.qb_edges(times[times < 10e-6], qb[times < 10e-6], VDD)


def test_capacitance_from_the_discharge_windows():
    print("1 pF discharged by 160 nA and charged by 310 - 160 nA")
    times, ramp = ramp_wave(True, 1e-3, up=0.15e6, down=0.16e6, wiggle=False)
    step = timing_ramp.step_at(times, ramp, waves.Crossing(4.4e-6, True))
    sink, passed = np.full_like(times, 160e-9), np.full_like(times, 310e-9)
    down, up = timing_ramp.capacitances(times, sink, passed, [step])
    assert down == pytest.approx(1e-12, rel=1e-6) and up == pytest.approx(1e-12, rel=1e-6)


def test_growth_takes_the_supply_ends_in_either_order():
    low = {"vdd": 2.5, "edges": [{"step_mv": -2.0}, {"step_mv": -1.0}]}
    high = {"vdd": 5.0, "edges": [{"step_mv": -2.5}, {"step_mv": -0.8}]}
    for rows in ([low, high], [high, low]):
        assert timing_ramp.growth(rows) == pytest.approx([-0.5, 0.2])


# Mirror ratios

def ratio_rows(value, corner="ss", judged=True, vdd=3.3, temp=27.0):
    base = {"source": 4.0, "sink": 2.0, "net": 2.0}
    rows = []
    process = corner.split("_")[0]
    for name, values, flag, process, temp in ((timing_ramp.REFERENCE, base, True, "tt", 27.0),
                                              (corner, {**base, "source": value}, judged, process, temp)):
        states = {timing_ramp.state_name(level, qb): dict(values) for level in timing_ramp.LEVELS
                  for qb in timing_ramp.QB_STATES}
        rows.append({"corner": name, "judged": flag, "states": states, "vdd": 3.3 if flag and name == "tt" else vdd,
                     "process": process, "temp": temp})
    return timing_ramp.add_deviations(rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_just_past_and_just_under_the_budget(sign):
    assert timing_ramp.judge_ratios(ratio_rows(4.0 * (1 + sign * 0.0299))) == []
    faults = timing_ramp.judge_ratios(ratio_rows(4.0 * (1 + sign * 0.0301)))
    assert len(faults) == 4 and all("I_S/I_B" in fault for fault in faults)
    print("a supply row is printed but not judged")
    rows = ratio_rows(4.0 * 1.1, "tt_5v0", judged=False, vdd=5.0)
    assert timing_ramp.judge_ratios(rows) == []

    # A lock corner at 5.0 V is held to tt at 5.0 V, not at 3.3 V
    corner = dict(rows[1], corner="ff_hot_5v0", process="ff", temp=85.0, judged=True)
    corner["states"] = {name: {**values, "source": values["source"] * (1 + sign * 0.0301)}
                        for name, values in rows[1]["states"].items()}
    rows = timing_ramp.add_deviations(rows + [corner])
    faults = timing_ramp.judge_ratios(rows)
    assert len(faults) == 4 and all("from tt_5v0" in fault for fault in faults)


def test_ratios_without_the_reference_or_a_state_fail():
    rows = ratio_rows(4.0)
    with pytest.raises(InputError, match="reference"):
        timing_ramp.add_deviations(rows[1:])
    with pytest.raises(InputError, match="reference corner tt at 27 C and 5 V"):
        timing_ramp.add_deviations([rows[0], dict(rows[1], vdd=5.0)])
    del rows[1]["states"]["vhigh_qb_high"]
    assert timing_ramp.judge_ratios(rows) == ["ss: no ratios with ramp at vhigh_qb_high"]


@pytest.mark.parametrize("order", [(1.02, 0.975), (0.975, 1.02)])
def test_worst_deviation_in_both_orders(order):
    print(f"two corners {order[0] - 1:+.1%} and {order[1] - 1:+.1%} off")
    rows = ratio_rows(4.0 * order[0], "ss") + ratio_rows(4.0 * order[1], "ff")[1:]
    rows = timing_ramp.add_deviations(rows)
    corner, _, deviation = timing_ramp.worst_deviations(rows)["source"]
    assert corner == ("ss" if order[0] < 1 else "ff")
    assert deviation == pytest.approx(-2.5)


def test_ratios_from_held_figures():
    figures = {"source_current": 300e-9, "sink_current": 160e-9, "pbias_diode": 75e-9, "nbias_diode": 80e-9,
               "net_current": 140e-9}
    assert timing_ramp.ratios(figures) == pytest.approx({"source": 4.0, "sink": 2.0, "net": 140 / 75})


# Saturation over the swing

def held_margins(first, second, state_order, unit="sink.X6"):
    """Two held states in the given order, where one sink unit has the given margins and the other 0.3 V."""
    other = "sink.X5" if unit == "sink.X6" else "sink.X6"
    states = {}
    for name, margin in zip(state_order, (first, second)):
        states[name] = {"source.X0": (1.5, 0.15), "source.X1": (1.4, 0.15), other: (0.4, 0.1),
                        unit: (0.1 + margin, 0.1)}
    return states


@pytest.mark.parametrize("unit", ["sink.X5", "sink.X6"])
@pytest.mark.parametrize("order", [("top", "bottom"), ("bottom", "top")])
@pytest.mark.parametrize("margins", [(0.12, 0.2), (0.2, 0.12)])
def test_least_margin_in_both_orders(order, margins, unit):
    least = timing_ramp.least_margins(held_margins(*margins, order, unit))
    assert least["sink"].device == unit and least["sink"].margin == pytest.approx(0.12)
    assert least["sink"].state == order[margins.index(0.12)]
    assert least["source"].device == "source.X1" and least["source"].margin == pytest.approx(1.25)


def saturation_row(sink_margin):
    least = timing_ramp.least_margins(held_margins(sink_margin, 0.3, ("top", "bottom")))
    row = {"corner": "ss_cold_2v5"}
    for role, margin in least.items():
        row.update({f"{role}_margin": margin.margin, f"{role}_device": margin.device, f"{role}_state": margin.state})
    return row


def test_saturation_margin_just_under_the_minimum():
    assert timing_ramp.judge_saturation([saturation_row(0.1)]) == []
    faults = timing_ramp.judge_saturation([saturation_row(0.0999)])
    assert len(faults) == 1 and "sink.X6" in faults[0]


def test_overshoots_from_the_held_currents():
    print("150 nA into 1 pF for 270 ns up and 160 nA for 250 ns down")
    states = {"vhigh_qb_low": {"net_current": 150e-9, "capacitance": 1e-12},
              "vlow_qb_high": {"net_current": -160e-9, "capacitance": 1e-12}}
    swing = timing_ramp.overshoots(states, (270e-9, 250e-9))
    assert swing["top"] == pytest.approx(0.0405) and swing["bottom"] == pytest.approx(0.040)
    states["vlow_qb_high"]["net_current"] = 160e-9
    with pytest.raises(ToolError, match="positive"):
        timing_ramp.overshoots(states, (270e-9, 250e-9))


# Missing and garbled inputs

def delays_table(path, **changes):
    rows = [{"corner": "tt", "t_dh_ns": 271.2, "t_dl_ns": 257.4}, {"corner": "sf_hot", "t_dh_ns": 221.1,
                                                                  "t_dl_ns": 211.8}]
    rows[0].update(changes)
    path.write_text(json.dumps({"corners": rows}))
    return path


def test_delays_missing_or_garbled_fail(tmp_path):
    delays = timing_ramp.load_delays(delays_table(tmp_path / "delay.json"))
    assert delays["tt"] == pytest.approx((271.2e-9, 257.4e-9))
    assert timing_ramp.delays_for(delays, "sf_hot_2v5") == ("sf_hot", delays["sf_hot"])
    with pytest.raises(InputError, match="no delays at ss"):
        timing_ramp.delays_for(delays, "ss")
    with pytest.raises(InputError, match="missing"):
        timing_ramp.load_delays(tmp_path / "absent.json")
    with pytest.raises(InputError):
        timing_ramp.load_delays(delays_table(tmp_path / "short.json", t_dl_ns=None))
    with pytest.raises(InputError):
        timing_ramp.load_delays(delays_table(tmp_path / "negative.json", t_dh_ns=-1.0))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corners\": [")
    with pytest.raises(InputError):
        timing_ramp.load_delays(garbled)


def test_missing_inputs_stop_the_command(tmp_path, capsys):
    netlist, bias = tmp_path / "timing_ramp.spice", tmp_path / "beta_bias.spice"
    netlist.write_text(NETLIST)
    bias.write_text(BIAS)
    delays = delays_table(tmp_path / "delay.json")
    common = ["--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "ramp")]
    print("a missing netlist, bias netlist or comparator table must stop the run before any deck")
    for arguments, message in (([str(tmp_path / "absent.spice"), "--bias", str(bias), "--delays", str(delays)], "missing"),
                               ([str(netlist), "--bias", str(tmp_path / "absent.spice"), "--delays", str(delays)], "missing"),
                               ([str(netlist), "--bias", str(bias), "--delays", str(tmp_path / "absent.json")], "missing")):
        assert timing_ramp.main(arguments + common) == 2
        assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_figure_in_the_printed_output(tmp_path):
    corner = spec.Corner("tt", "tt", VDD, 27.0)
    times = np.arange(0, timing_ramp.transient_stop(), 10e-9)
    qb = np.where(((times - 4.405e-6) // 4.4e-6) % 2 == 0, VDD, 0.0) * (times > 4.405e-6)
    rows = [times, np.full_like(times, 0.5), qb] + [np.full_like(times, value)
                                                    for value in (1e-7, 2e-7, 2.2, 0.67, 0.35, 1.05, 1.0)]
    (tmp_path / "ramp.txt").write_text("\n".join(" ".join(f"{row[0]:.6e} {value:.6e}" for value in row[1:])
                                                 for row in zip(*rows)) + "\n")
    printed = {"pbias": 2.2, "nbias": 0.67, "vlow": 0.35, "vhigh": 1.05}
    with pytest.raises(ToolError, match="printed no vhigh"):
        timing_ramp.switching(tmp_path, corner, {key: value for key, value in printed.items() if key != "vhigh"}, 0.5)
    with pytest.raises(ToolError, match="starts with pbias"):
        timing_ramp.switching(tmp_path, corner, {**printed, "pbias": 2.0}, 0.5)
    print("a flat ramp has no turn at the first qb edge")
    with pytest.raises(MeasureError, match="does not turn"):
        timing_ramp.switching(tmp_path, corner, printed, 0.5)
    (tmp_path / "ramp.txt").write_text("0 0.5 0 garbled\n")
    with pytest.raises(ToolError):
        timing_ramp.switching(tmp_path, corner, printed, 0.5)


# Reading a corner's log

DELAY = (270e-9, 250e-9)
HELD = {"vlow_qb_low": (0.35, 150e-9), "vlow_qb_high": (0.35, -160e-9), "vhigh_qb_low": (1.05, 148e-9),
        "vhigh_qb_high": (1.05, -162e-9)}


def corner_points(delay=DELAY):
    """Figures of the held points and, with delay, of the points past the thresholds by the overshoots."""
    points = [{"ramp": ramp, "net_current": net} for ramp, net in HELD.values()]
    if delay is not None:
        top = HELD["vhigh_qb_low"][1] / 1e-12 * delay[0]
        bottom = -HELD["vlow_qb_high"][1] / 1e-12 * delay[1]
        points += [{"ramp": 1.05 + top, "net_current": 147e-9}, {"ramp": 0.35 - bottom, "net_current": 152e-9},
                   {"ramp": 0.35 - bottom, "net_current": -157e-9}]
    for point in points:
        point.update({"source_current": 300e-9, "sink_current": 160e-9, "pbias_diode": 75e-9, "nbias_diode": 80e-9,
                      "vlow": 0.35, "vhigh": 1.05, "pbias": 2.2, "nbias": 0.67, "capacitance": 1e-12,
                      "X0_vds": 1.9, "X0_vdsat": 0.12, "X1_vds": -1.9, "X1_vdsat": 0.12,
                      "X5_vds": point["ramp"], "X5_vdsat": 0.04, "X6_vds": -point["ramp"], "X6_vdsat": 0.04})
    return points


def corner_log(points, nodes=None):
    """An ngspice log of one corner: each point with its node listing and then its figures."""
    lines = ["Circuit: * timing_ramp testbench at tt"]
    for number, point in enumerate(points, 1):
        listed = nodes or {"vdd": VDD, "ramp": point["ramp"], "vlow": point["vlow"], "xramp.up": 1.3}
        lines += [f"point = {number}", ngspice.NODES_BEGIN] + [f"{name} = {value:.6e}" for name, value in listed.items()]
        lines += ["vhold#branch = 1e-07", ngspice.NODES_END] + [f"{name} = {value:.10g}" for name, value in point.items()]
    return "\n".join(lines) + "\n"


CORNER = spec.Corner("tt", "tt", VDD, 27.0)


@pytest.fixture(scope="module")
def picked():
    return timing_ramp.roles(NETLIST)


def test_a_corner_reads_back(picked):
    states, past = timing_ramp.read_corner(corner_log(corner_points()), CORNER, picked, DELAY)
    assert list(states) == [name for name, _, _ in timing_ramp.held_states()]
    assert list(past) == list(timing_ramp.SATURATION_STATES)
    assert past["top_source_on"]["ramp"] == pytest.approx(1.05 + 0.03996)
    assert past["bottom_source_off"]["margins"]["sink.X6"] == pytest.approx((0.31, 0.04))
    states, past = timing_ramp.read_corner(corner_log(corner_points(None)), CORNER, picked)
    assert len(states) == 4 and past == {}


def test_a_missing_model_line_fails(picked):
    text = corner_log(corner_points()).replace("point = 3\n", "point = 3\nwarning, can't find model 'sky130_fd_pr__nfet_g5v0d10v5'\n")
    with pytest.raises(ToolError, match="model is missing"):
        timing_ramp.read_corner(text, CORNER, picked, DELAY)


def test_a_repeated_point_fails(picked):
    print("point 7 repeats point 6, as a point whose op failed would")
    points = corner_points()
    points[6] = dict(points[5])
    with pytest.raises(ToolError, match="point 7 gave no new result"):
        timing_ramp.read_corner(corner_log(points), CORNER, picked, DELAY)


@pytest.mark.parametrize("name", ["capacitance", "X6_vdsat", "net_current"])
def test_a_missing_figure_fails(picked, name):
    points = corner_points()
    del points[2][name]
    with pytest.raises(ToolError, match=f"point 3 printed no {name}"):
        timing_ramp.read_corner(corner_log(points), CORNER, picked, DELAY)


def test_a_garbled_figure_or_listing_fails(picked):
    text = corner_log(corner_points())
    with pytest.raises(ToolError, match="not a number"):
        timing_ramp.read_corner(text.replace("capacitance = 1e-12", "capacitance = 1e-12F", 1), CORNER, picked, DELAY)
    with pytest.raises(ToolError, match="point 1: a line of the node voltages"):
        timing_ramp.read_corner(text.replace("vdd = 3.300000e+00", "vdd 3.3", 1), CORNER, picked, DELAY)
    with pytest.raises(ToolError, match="does not end"):
        timing_ramp.read_corner(text.rsplit(ngspice.NODES_END, 1)[0], CORNER, picked, DELAY)
    print("a point without its node listing can't be checked against the rails")
    lines = text.splitlines()
    begin = [number for number, line in enumerate(lines) if line == ngspice.NODES_BEGIN][3]
    end = lines.index(ngspice.NODES_END, begin)
    with pytest.raises(ToolError, match="no node voltages at point 4"):
        timing_ramp.read_corner("\n".join(lines[:begin] + lines[end + 1:]), CORNER, picked, DELAY)


def test_a_point_short_or_over_fails(picked):
    with pytest.raises(ToolError, match="4 points where 7 are due"):
        timing_ramp.read_corner(corner_log(corner_points(None)), CORNER, picked, DELAY)
    with pytest.raises(ToolError, match="7 points where 4 are due"):
        timing_ramp.read_corner(corner_log(corner_points()), CORNER, picked)


@pytest.mark.parametrize("node, value, fails", [("xramp.up", -0.0101, True), ("xramp.up", -0.0099, False),
                                                ("xbias.rb", VDD + 0.0101, True), ("xbias.rb", VDD + 0.0099, False)])
def test_a_node_just_outside_the_rails_fails(picked, node, value, fails):
    print(f"{node} at {value:g} V with the rails at 0 and {VDD:g} V")
    text = corner_log(corner_points(), {"vdd": VDD, node: value})
    if fails:
        with pytest.raises(ToolError, match="outside the rails"):
            timing_ramp.read_corner(text, CORNER, picked, DELAY)
    else:
        timing_ramp.read_corner(text, CORNER, picked, DELAY)


@pytest.mark.parametrize("point, sign", [(4, 1), (5, -1), (6, -1)])
def test_a_point_off_its_overshoot_fails(picked, point, sign):
    for miss, fails in ((1.01 * timing_ramp.SHIFT_AGREE, True), (0.99 * timing_ramp.SHIFT_AGREE, False)):
        points = corner_points()
        points[point]["ramp"] += sign * miss
        text = corner_log(points)
        if fails:
            with pytest.raises(ToolError, match="overshoot"):
                timing_ramp.read_corner(text, CORNER, picked, DELAY)
        else:
            timing_ramp.read_corner(text, CORNER, picked, DELAY)


@pytest.mark.parametrize("name", ["pbias_diode", "nbias_diode", "capacitance"])
def test_a_figure_that_must_be_positive_fails(picked, name):
    points = corner_points()
    points[1][name] = 0.0
    with pytest.raises(ToolError, match=f"{name} = 0 at point 2"):
        timing_ramp.read_corner(corner_log(points), CORNER, picked, DELAY)


def test_a_deck_holds_every_point_of_its_corner(tmp_path, monkeypatch, picked):
    monkeypatch.setattr(timing_ramp.ngspice, "library", lambda kit, process: f".lib models {process}")
    probes = (["X0"], ["X2"])
    full = timing_ramp.deck(tmp_path / "a.spice", tmp_path / "b.spice", CORNER, "sky130", picked, probes, DELAY, True)
    held = timing_ramp.deck(tmp_path / "a.spice", tmp_path / "b.spice", CORNER, "sky130", picked, probes)
    assert full.startswith("* timing_ramp testbench at tt\n") and ".control" in full
    assert full.count("echo point = ") == 7 and held.count("echo point = ") == 4
    assert full.count("\nreset\n") == 8 and held.count("\nreset\n") == 4
    assert "tran " in full and "tran " not in held and "top_shift" not in held
    assert "alterparam shift=$top_shift" in full and full.count("alterparam shift=$bottom_shift") == 2
    print("points move by sources alone")
    assert "alter " not in full.replace("alterparam", "")


# Comparison with an earlier run

def results(**changes):
    data = {"command": "python -m abiwake.timing_ramp", "digests": {"a": "1"},
            "ratios": [{"corner": "tt", "vlow": 0.35, "states": {"vlow_qb_low": {"source": 4.0,
                                                                                 "deviation_pct": {"net": 0.5}}}},
                       {"corner": "ss", "vlow": 0.34, "states": {"vlow_qb_low": {"source": 4.1,
                                                                                 "deviation_pct": {"net": 0.7}}}}],
            "steps": [{"corner": "tt", "edges": [{"step_mv": -2.0}, {"step_mv": -1.0}]}],
            "growth_mv": [0.25], "saturation": [{"corner": "tt", "sink_device": "sink.X5", "sink_margin": 0.27}]}
    for path, value in changes.items():
        target = data
        keys = path.split(".")
        for key in keys[:-1]:
            target = target[int(key)] if key.isdigit() else target[key]
        target[int(keys[-1]) if keys[-1].isdigit() else keys[-1]] = value
    return data


@pytest.mark.parametrize("path, old, scale", [("ratios.0.vlow", 0.35, 0.35 * timing_ramp.AGREE_RELATIVE),
                                             ("ratios.1.states.vlow_qb_low.deviation_pct.net", 0.7, 0.02),
                                             ("steps.0.edges.1.step_mv", -1.0, 1e-3), ("growth_mv.0", 0.25, 2e-3)])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_figure_just_past_its_tolerance_fails(path, old, scale, sign):
    for share, faults in ((1.01, 1), (0.99, 0)):
        rows, moved = timing_ramp.compare(results(), results(**{path: old + sign * share * scale}))
        assert len(moved) == faults, (path, share)
        assert len(rows) == 10


def test_a_missing_changed_or_garbled_figure_fails():
    _, moved = timing_ramp.compare(results(), results(**{"saturation.0.sink_device": "sink.X6"}))
    assert moved == ["saturation/tt/sink_device reads 'sink.X5' in the old run and 'sink.X6' in the new one"]
    _, moved = timing_ramp.compare(results(), results(**{"ratios.0.vlow": "0.35 V"}))
    assert len(moved) == 1 and "ratios/tt/vlow" in moved[0]
    _, moved = timing_ramp.compare(results(), results(**{"ratios.0.vlow": math.nan}))
    assert len(moved) == 1
    newer = results()
    del newer["ratios"][1]
    _, moved = timing_ramp.compare(results(), newer)
    assert len(moved) == 4 and all("old run only" in fault for fault in moved)
    print("the command line and the digests differ from run to run and are not compared")
    assert timing_ramp.compare(results(), results(command="other", digests={"b": "2"}))[1] == []


@pytest.mark.parametrize("order", [(1e-6, 3e-5), (3e-5, 1e-6)])
def test_worst_move_in_both_orders(order):
    rows, _ = timing_ramp.compare(results(), results(**{"ratios.0.vlow": 0.35 + order[0], "ratios.1.vlow": 0.34 + order[1]}))
    count, row = timing_ramp.worst_moves(rows)["ratios/vlow"]
    assert count == 2 and row[0] == ("ratios/tt/vlow" if order[0] > order[1] else "ratios/ss/vlow")
    assert row[3] == pytest.approx(3e-5)


def test_an_earlier_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        timing_ramp.load_results(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ratios\": [")
    with pytest.raises(InputError, match="not a table"):
        timing_ramp.load_results(garbled)
    garbled.write_text("{\"ratios\": []}")
    with pytest.raises(InputError, match="not a table"):
        timing_ramp.load_results(garbled)


# Simulation

def test_one_corner_on_the_kit(tmp_path):
    print(f"netlisting timing_ramp and beta_bias into {tmp_path}")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "timing_ramp", "beta_bias",
                             "--output-dir", str(tmp_path), "--netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    delays = delays_table(tmp_path / "delay.json")
    print("holding ramp, switching qb and holding it past the thresholds at tt")
    results = timing_ramp.run(tmp_path / "timing_ramp.spice", tmp_path / "beta_bias.spice", delays, specification,
                              tmp_path / "runs", ["tt"], supplies=(), crossing=False)
    print(timing_ramp.table(results))
    assert timing_ramp.judge(results) == []
    states = results["ratios"][0]["states"]
    assert states["vlow_qb_low"]["source"] == pytest.approx(4.0, rel=0.1)
    assert states["vlow_qb_high"]["sink"] == pytest.approx(2.0, rel=0.05)
    assert states["vlow_qb_high"]["net"] == pytest.approx(-states["vlow_qb_high"]["i_dn_na"]
                                                          / results["ratios"][0]["i_b_na"], rel=1e-3)
    edges = results["steps"][0]["edges"]
    assert [edge["qb"] for edge in edges] == ["rising", "falling", "rising", "falling"]
    assert results["capacitance_ff"] == pytest.approx(results["capacitance_read_ff"], rel=0.02)
    row = results["saturation"][0]
    assert row["overshoot_top_mv"] > 0 and row["overshoot_bottom_mv"] > 0
    assert row["bottom"] == pytest.approx(results["ratios"][0]["vlow"] - row["overshoot_bottom_mv"] / 1e3, abs=1e-4)
