"""SR latch testbench tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import latch, spec
from abiwake.errors import InputError, MeasureError, ToolError

VDD = 3.3
STEP = 10e-12
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Fresh netlists of the latch, the ramp and the bias schematics, since a clean checkout has no build."""
    folder = tmp_path_factory.mktemp("latch_netlists")
    print(f"netlisting sr_latch, timing_ramp and beta_bias into {folder}")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "sr_latch", "timing_ramp", "beta_bias",
                             "--output-dir", str(folder), "--netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "sr_latch.spice", folder / "timing_ramp.spice", folder / "beta_bias.spice"


def trace(corners, stop, step=STEP):
    """A waveform sampled every step through the given (time, value) corners."""
    times = np.arange(0.0, stop, step)
    corner_times, values = zip(*corners)
    return times, np.interp(times, corner_times, values)


def input_pulse(stop=200e-9):
    """An input that rises from 10 to 30 ns and falls from 100 to 120 ns, so it crosses VDD/2 at 20 and 110 ns."""
    return trace([(0, 0), (10e-9, 0), (30e-9, VDD), (100e-9, VDD), (120e-9, 0), (stop, 0)], stop)


def answer(times, first, second, rising_first, edge=1e-9):
    """An output with 1 ns edges that crosses VDD/2 at first and again at second."""
    start, end = (0.0, VDD) if rising_first else (VDD, 0.0)
    corners = [(0, start), (first - edge / 2, start), (first + edge / 2, end),
               (second - edge / 2, end), (second + edge / 2, start), (times[-1] + STEP, start)]
    return np.interp(times, *zip(*corners))


# Delays

@pytest.mark.parametrize("lag, lead", [(0.4e-9, 1.2e-9), (1.2e-9, 0.4e-9)])
def test_delay_in_both_directions(lag, lead):
    print(f"an inverting output {lag * 1e9:.1f} ns behind the rising input and {lead * 1e9:.1f} ns behind the falling one")
    times, source = input_pulse()
    out = answer(times, 20e-9 + lag, 110e-9 + lead, rising_first=False)
    assert latch.edge_delay(times, source, out, VDD, True, False) == pytest.approx(lag, abs=1e-12)
    assert latch.edge_delay(times, source, out, VDD, False, True) == pytest.approx(lead, abs=1e-12)

    print("the same for an output that follows the input")
    out = answer(times, 20e-9 + lag, 110e-9 + lead, rising_first=True)
    assert latch.edge_delay(times, source, out, VDD, True, True) == pytest.approx(lag, abs=1e-12)
    assert latch.edge_delay(times, source, out, VDD, False, False) == pytest.approx(lead, abs=1e-12)


def test_delay_is_negative_when_the_output_leads():
    print("an output that falls 3 ns before the input reaches VDD/2, after the input has left its rail")
    times, source = input_pulse()
    out = answer(times, 17e-9, 110e-9, rising_first=False)
    assert latch.edge_delay(times, source, out, VDD, True, False) == pytest.approx(-3e-9, abs=1e-12)


def test_output_before_the_input_moves_is_no_answer():
    print("the input passes 10 % of VDD at 12 ns, and an output that falls at 11 ns does not answer it")
    times, source = input_pulse()
    out = answer(times, 11e-9, 110e-9, rising_first=False)
    with pytest.raises(MeasureError, match="does not fall"):
        latch.edge_delay(times, source, out, VDD, True, False)


def test_delay_without_its_events_fails():
    times, source = input_pulse()
    out = answer(times, 21e-9, 111e-9, rising_first=False)
    with pytest.raises(MeasureError, match="never crosses"):
        latch.edge_delay(times, source * 0.4, out, VDD, True, False)
    with pytest.raises(MeasureError, match="never crosses"):
        latch.edge_delay(times, source, out, VDD, True, False, start=150e-9)
    with pytest.raises(MeasureError, match="does not fall"):
        latch.edge_delay(times, source, np.full_like(times, VDD), VDD, True, False)

    print("an output that falls only after the input has fallen back is no answer either")
    late = answer(times, 115e-9, 150e-9, rising_first=False)
    with pytest.raises(MeasureError, match="does not fall"):
        latch.edge_delay(times, source, late, VDD, True, False)


def test_garbled_samples_fail():
    times, source = input_pulse()
    with pytest.raises(InputError):
        latch.edge_delay(times, source, source[:-1], VDD, True, True)
    source[5] = math.nan
    with pytest.raises(InputError):
        latch.edge_delay(times, source, source, VDD, True, True)


@pytest.mark.parametrize("rise, fall", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_rise_and_fall_times_in_both_orders(rise, fall):
    print(f"a linear CLK rise of {rise * 1e9:g} ns and fall of {fall * 1e9:g} ns, rail to rail")
    times, clk = trace([(0, 0), (10e-9, 0), (10e-9 + rise, VDD), (50e-9, VDD), (50e-9 + fall, 0), (80e-9, 0)], 80e-9)
    assert latch.transition(times, clk, VDD, True) == pytest.approx(0.8 * rise, abs=1e-12)
    assert latch.transition(times, clk, VDD, False) == pytest.approx(0.8 * fall, abs=1e-12)
    with pytest.raises(MeasureError):
        latch.transition(times, clk, VDD, True, start=60e-9)


# Charge

def supply_train(periods=3, peak=50e-6, width=20e-9, floor=1e-9, step=1e-9):
    """A floor current with a triangular pulse at the set and reset edges of every period."""
    times = np.arange(0.0, periods * latch.PERIOD + step / 2, step)
    current = np.full_like(times, floor)
    for number in range(periods):
        for at in (latch.SET_AT, latch.RESET_AT):
            begin = number * latch.PERIOD + at
            current += np.interp(times, [begin, begin + width / 2, begin + width], [0, peak, 0], left=0, right=0)
    return times, current


def test_charge_of_a_known_pulse_train():
    times, current = supply_train()
    print("two triangles of 50 uA by 20 ns (0.5 pC each) and 1 nA for 10 us: 1.01 pC in each period")
    figures = latch.supply_charge({"time": times, "draw": current}, VDD)
    assert figures["charge_pc"] == pytest.approx(1.01, rel=1e-6)
    assert figures["clk_load_pc"] == pytest.approx(0.33)
    assert figures["cell_pc"] == pytest.approx(0.68, rel=1e-5)
    assert figures["mean_na"] == pytest.approx(1.01e-12 * 98e3 * 1e9, rel=1e-6)
    assert latch.charge(times, current, 0.0, 30e-6) == pytest.approx(3.03e-12, rel=1e-6)


def test_charge_outside_the_run_fails():
    print("a run of one and a half periods has no whole period after the first")
    times, current = supply_train(periods=1)
    with pytest.raises(InputError, match="outside"):
        latch.supply_charge({"time": times, "draw": current}, VDD)


# Schedules

def pwl_levels(line, at):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times, values = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    return np.interp(at, times, values)


def test_both_asserted_schedule():
    print("each source holds the level of its phase at the sampling window")
    set_line = latch.wave("vset", "set", VDD, [phase[1] for phase in latch.PHASES])
    reset_line = latch.wave("vreset", "reset", VDD, [phase[2] for phase in latch.PHASES])
    for index, (name, set_level, reset_level, _, _) in enumerate(latch.PHASES):
        for offset in latch.SAMPLE:
            at = (index + 1) * latch.PHASE + offset
            assert pwl_levels(set_line, at) == pytest.approx(set_level * VDD), name
            assert pwl_levels(reset_line, at) == pytest.approx(reset_level * VDD), name
    assert "reset released first" in [phase[0] for phase in latch.PHASES]
    assert "set released first" in [phase[0] for phase in latch.PHASES]


def test_grid_covers_every_edge_of_the_second_period():
    line = latch.grid()
    words = line[line.index("pwl(") + 4:-1].split()
    corners = np.array([float(word) for word in words[0::2]])
    assert np.all(np.diff(corners) > 0)
    for edge in (11e-6, 11.73e-6, 16e-6, 16.73e-6):
        near = corners[(corners > edge) & (corners < edge + latch.EDGE + 10e-9)]
        assert len(near) > 0 and np.max(np.diff(near)) == pytest.approx(latch.GRID, rel=1e-3), edge


def test_pulses_last_0p75_us_between_their_half_points():
    line = latch.pulse("vset", "set", VDD, latch.SET_AT)
    _, _, delay, rise, fall, width, period = line[line.index("(") + 1:-1].split()
    assert float(width) + (float(rise) + float(fall)) / 2 == pytest.approx(0.75e-6)
    assert float(period) == pytest.approx(10e-6) and float(rise) == pytest.approx(20e-9)


def test_supply_corners(spec_path):
    corners = latch.supply_corners(spec.load(spec_path))
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt_2v5", "tt", 2.5, 27.0), ("tt_3v3", "tt", 3.3, 27.0), ("tt_5v0", "tt", 5.0, 27.0)]


# Verdicts

def phase(**changes):
    """A settled both-asserted phase: the source on ramp, which charges by I_S - I_dn."""
    row = {"phase": "both after set", "q_due": 0, "qb_due": 0, "set": VDD, "reset": VDD, "q": 0.0, "qb": 0.0,
           "clk": 0.0, "steer_na": 300.0, "dump_na": 0.01, "source_na": 300.0, "sink_na": 150.0, "net_na": 150.0}
    row.update(changes)
    return row


def discharging(**changes):
    """A settled phase with qb high: the source in the dump, and the ramp pulled down by I_dn."""
    row = phase(phase="reset", qb_due=1, qb=VDD, steer_na=0.0, dump_na=300.0, net_na=-150.0)
    row.update(changes)
    return row


def test_settled_phases_pass():
    assert latch.judge_phase(phase(), VDD) == []
    assert latch.judge_phase(discharging(), VDD) == []


@pytest.mark.parametrize("node", ["q", "qb", "clk"])
def test_low_level_just_inside_and_past(node):
    limit = latch.LOW_SHARE * VDD
    assert latch.judge_phase(phase(**{node: limit}), VDD) == []
    faults = latch.judge_phase(phase(**{node: limit * 1.001}), VDD)
    assert any("between the rails" in fault for fault in faults)


@pytest.mark.parametrize("node", ["q", "clk"])
def test_high_level_just_inside_and_past(node):
    limit = latch.HIGH_SHARE * VDD
    held = {"phase": "set", "q_due": 1, "q": VDD, "clk": VDD}
    assert latch.judge_phase(phase(**{**held, node: limit}), VDD) == []
    assert any("between the rails" in fault for fault in latch.judge_phase(phase(**{**held, node: limit * 0.999}), VDD))


def test_both_asserted_must_leave_q_and_qb_low():
    print("a latch where set wins would hold q high with both inputs asserted")
    faults = latch.judge_phase(phase(q=VDD, clk=VDD), VDD)
    assert "q is high where low is due" in faults and "clk is high where low is due" in faults
    assert latch.judge_phase(phase(qb=VDD, steer_na=0.0, dump_na=300.0, net_na=-150.0), VDD) == [
        "qb is high where low is due"]


@pytest.mark.parametrize("row", [phase, discharging])
def test_other_path_just_inside_and_past(row):
    base = row()
    carried = max(base["steer_na"], base["dump_na"])
    other = "dump_na" if base["steer_na"] > base["dump_na"] else "steer_na"
    print(f"the source on one path, {other} carrying just under and just over 1 % of it")
    assert latch.judge_phase(row(**{other: 0.0099 * carried}), VDD) == []
    faults = latch.judge_phase(row(**{other: 0.0101 * carried}), VDD)
    assert len(faults) == 1 and "both paths" in faults[0]


@pytest.mark.parametrize("steer, dump, carrier", [(300.0, 2.0, "ramp"), (2.0, 300.0, "dump")])
def test_path_takes_the_greater_in_both_orders(steer, dump, carrier):
    found, share = latch.path({"steer_na": steer, "dump_na": dump})
    assert found == carrier and share == pytest.approx(2.0 / 300.0)


def test_source_must_follow_qb():
    print("qb low with the source in the dump")
    faults = latch.judge_phase(phase(steer_na=0.0, dump_na=300.0, net_na=-150.0), VDD)
    assert faults == ["the source goes into the dump with qb low"]
    faults = latch.judge_phase(discharging(steer_na=300.0, dump_na=0.0, net_na=150.0), VDD)
    assert faults == ["the source goes into the ramp with qb high"]
    assert latch.judge_phase(phase(steer_na=0.0, dump_na=0.0), VDD) == [
        "neither MPP nor MPR carries the source current"]


def test_ramp_drive_just_inside_and_past():
    print("charging: I_S - I_dn = 150 nA, so at least 135 nA must flow into ramp")
    assert latch.judge_phase(phase(net_na=135.0), VDD) == []
    assert len(latch.judge_phase(phase(net_na=134.9), VDD)) == 1
    print("a net of -150 nA has the right size but the wrong direction")
    assert len(latch.judge_phase(phase(net_na=-150.0), VDD)) == 1
    assert len(latch.judge_phase(phase(net_na=0.0), VDD)) == 1

    print("discharging: I_dn = 150 nA must leave ramp")
    assert latch.judge_phase(discharging(net_na=-135.0), VDD) == []
    assert len(latch.judge_phase(discharging(net_na=-134.9), VDD)) == 1
    assert len(latch.judge_phase(discharging(net_na=150.0), VDD)) == 1


@pytest.mark.parametrize("key", ["q", "qb", "clk", "steer_na", "dump_na", "source_na", "sink_na", "net_na"])
def test_missing_or_garbled_figure_fails(key):
    with pytest.raises(ToolError, match=key):
        latch.judge_phase({name: value for name, value in phase().items() if name != key}, VDD)
    for garbled in (math.nan, "0.1", None, True):
        with pytest.raises(ToolError):
            latch.judge_phase(phase(**{key: garbled}), VDD)


def test_garbled_due_state_fails():
    for garbled in (2, 0.5, None, "1", True):
        with pytest.raises(ToolError, match="due state"):
            latch.judge_phase(phase(q_due=garbled), VDD)


def test_judge_of_the_runs():
    good = {"corner": "tt_3v3", "vdd": VDD, "phases": [phase() for _ in latch.PHASES]}
    assert latch.judge([good]) == []
    bad = dict(good, phases=[phase()] * (len(latch.PHASES) - 1) + [phase(q=VDD, clk=VDD)])
    assert all(fault.startswith("tt_3v3: both after set: ") for fault in latch.judge([bad]))
    with pytest.raises(ToolError):
        latch.judge([])
    with pytest.raises(ToolError, match="phases"):
        latch.judge([dict(good, phases=good["phases"][:-1])])
    with pytest.raises(ToolError, match="vdd"):
        latch.judge([{key: value for key, value in good.items() if key != "vdd"}])


# Netlists

RAMP_NETLIST = """\
.subckt timing_ramp VDD VSS pbias nbias qb ramp
X0 up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X1 VDD pbias up VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X2 up qb ramp up sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X3 dump VSS up up sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X4 dump qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 VSS nbias ramp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
X6 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
.ends
"""


def test_ramp_roles_with_swapped_diffusions():
    roles = latch.ramp_roles(RAMP_NETLIST)
    assert roles == {"steer": ["X2"], "dump": ["X3"], "source": ["X0", "X1"], "sink": ["X5"]}


def test_ramp_roles_of_a_garbled_netlist_fail():
    with pytest.raises(InputError, match="no pass"):
        latch.ramp_roles(RAMP_NETLIST.replace("X2 up qb ramp", "X2 up q ramp"))
    with pytest.raises(InputError, match="2 devices where exactly one a pfet gated by qb"):
        latch.ramp_roles(RAMP_NETLIST.replace(".ends", "X8 ramp qb up up sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n.ends"))
    with pytest.raises(InputError, match="2 devices"):
        latch.ramp_roles(RAMP_NETLIST.replace(".ends", "X7 dump VSS up up sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n.ends"))
    with pytest.raises(InputError, match="no sink"):
        latch.ramp_roles(RAMP_NETLIST.replace("X5 VSS nbias", "X5 VSS pbias"))
    with pytest.raises(InputError, match="ports"):
        latch.ramp_roles(RAMP_NETLIST.replace(" qb ramp\n", " ramp\n", 1))
    with pytest.raises(InputError, match="no subcircuit"):
        latch.ramp_roles(RAMP_NETLIST.replace("timing_ramp", "other"))


def test_instance_follows_the_port_order():
    nets = {"VDD": "vdd_latch", "VSS": "0", "set": "s", "reset": "r", "q": "q", "qb": "qb", "CLK": "clk"}
    ports = ["VSS", "VDD", "reset", "set", "CLK", "qb", "q"]
    assert latch.instance("xlatch", "sr_latch", ports, nets) == "xlatch 0 vdd_latch r s clk qb q sr_latch"
    with pytest.raises(InputError, match="extra"):
        latch.instance("xlatch", "sr_latch", ports + ["extra"], nets)


def test_missing_or_garbled_netlists_fail(tmp_path, cells):
    latch_path, ramp_path, bias_path = cells
    with pytest.raises(InputError, match="sr_latch is missing"):
        latch.netlists(tmp_path / "absent.spice", ramp_path, bias_path)
    garbled = tmp_path / "sr_latch.spice"
    garbled.write_text(latch_path.read_text().replace(" qb CLK\n", " qb\n", 1))
    with pytest.raises(InputError, match="CLK"):
        latch.netlists(garbled, ramp_path, bias_path)


def test_bench_text(spec_path, cells):
    cells = latch.netlists(*cells)
    corner = latch.supply_corners(spec.load(spec_path), [2.5])[0]
    text = latch.bench(cells, corner, "sky130", "both") + latch.control(cells, "both")
    lines = text.splitlines()
    print("the deck holds the latch on its own ammeter and starts the bias from its nodeset")
    assert "vsupply vdd vdd_latch 0" in lines and "cload clk 0 1e-13" in lines
    assert "xlatch vdd_latch 0 set reset q qb clk sr_latch" in lines
    nodeset = next(line for line in lines if line.startswith(".nodeset"))
    assert "v(xbias.rb)=0.083" in nodeset and "v(q)=0.000" in nodeset and "v(qb)=2.500" in nodeset
    assert "set num_threads=1" in lines and "print all" in lines
    assert "@m.xramp.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]" in text
    assert "vgrid" in latch.bench(cells, corner, "sky130", "delay")


# Command line

def test_missing_input_exits_with_two(tmp_path, capsys, cells):
    latch_path = cells[0]
    assert latch.main([str(tmp_path / "absent.spice"), "--folder", str(tmp_path), "--table",
                       str(tmp_path / "latch")]) == 2
    assert "missing" in capsys.readouterr().err
    for garbled in ("3.3,x", "0", "3.3,3.3", "nan"):
        assert latch.main([str(latch_path), "--supplies", garbled, "--folder", str(tmp_path)]) == 2, garbled
    assert not (tmp_path / "latch.json").exists()


def test_ngspice_failure_exits_with_two(tmp_path, capsys, cells):
    latch_path, ramp_path, bias_path = cells
    print("a latch on a model the kit does not have must stop the run")
    broken = tmp_path / "sr_latch.spice"
    broken.write_text(latch_path.read_text().replace("XMNC2 CLK clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5",
                                                "XMNC2 CLK clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v9"))
    assert latch.main([str(broken), "--ramp", str(ramp_path), "--bias", str(bias_path), "--supplies", "3.3",
                       "--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "latch")]) == 2
    assert "ngspice failed" in capsys.readouterr().err


def test_module_at_3v3(tmp_path, cells):
    latch_path, ramp_path, bias_path = cells
    print("running both decks of the schematic latch at 3.3 V")
    stem = tmp_path / "latch"
    assert latch.main([str(latch_path), "--ramp", str(ramp_path), "--bias", str(bias_path), "--supplies", "3.3",
                       "--folder", str(tmp_path / "runs"), "--table", str(stem)]) == 0
    table = json.loads(stem.with_suffix(".json").read_text())
    row = table["delays"][0]
    assert row["corner"] == "tt_3v3"
    assert 0 < row["set_q_rise_ns"] < row["set_clk_rise_ns"] < 10
    assert row["set_clk_rise_ns"] == pytest.approx(row["set_q_rise_ns"] + row["q_clk_rise_ns"], abs=0.01)
    assert row["charge_pc"] > row["clk_load_pc"] == pytest.approx(0.33)
    both = {phase_row["phase"]: phase_row for phase_row in table["both"][0]["phases"]}
    assert both["both after set"]["q"] < 0.1 and both["both after reset"]["qb"] < 0.1
    assert both["both after set"]["net_na"] > 0.9 * (both["both after set"]["source_na"] - both["both after set"]["sink_na"])
    assert (tmp_path / "runs" / "tt_3v3_delay" / "delay.log").is_file()
