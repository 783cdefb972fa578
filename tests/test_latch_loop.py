"""Latch loop question of abiwake.latch_loop"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import latch_loop, ngspice, spec, testbench
from abiwake.celltest import NFET, PFET
from abiwake.errors import InputError, ToolError, UndecidedError
from shared_run import once
from test_rails import raw_text

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
# Off every grid of the sweeps, so that no sample lands on the balance point
BALANCE = 1.500437
G_IN = -1e-3
SCALE, OUTPUT, CLOSED, LOADED, BUFFERED = latch_loop.SCALE, *latch_loop.VECTORS

# Extracted style: other names, some drains and sources swapped, continuation lines
NETLIST = f"""* a block in the form an extraction writes
.subckt relax_osc VDD VSS CLK
xbias VDD VSS pbias nbias vhigh vlow beta_bias
xupper VDD VSS pbias ramp vhigh r comparator
xlower VDD VSS pbias vlow ramp s comparator
xlatch VDD VSS s r out outb CLK sr_latch
.ends
.subckt sr_latch VDD VSS set reset q qb CLK
X0 nq reset VDD VDD {PFET} w=0.84 l=1
X1 nq qb q VDD {PFET} w=0.84 l=1
X2 VSS reset q VSS {NFET} w=0.42
+ l=1
X3 q qb VSS VSS {NFET} w=0.42 l=1
X4 VDD set nb VDD {PFET} w=0.84 l=1
X5 nb q qb VDD {PFET} w=0.84 l=1
X6 qb set VSS VSS {NFET} w=0.42 l=1
X7 VSS q qb VSS {NFET} w=0.42 l=1
X8 clkb q VDD VDD {PFET} w=0.84 l=0.5
X9 VSS q clkb VSS {NFET} w=0.42 l=0.5
X10 CLK clkb VDD VDD {PFET} w=2 l=0.5
X11 CLK clkb VSS VSS {NFET} w=1 l=0.5
C0 q VSS 1f
.ends
"""


# Hand-made sweeps

def steps(start, stop, step):
    return start + step * np.arange(round((stop - start) / step) + 1)


def clipped(gain, balance=BALANCE):
    """A transfer of the given gain through the balance point, held inside the rails."""
    return lambda scale: np.clip(balance + gain * (scale - balance), 0.0, VDD)


def cubic(g_in, balance=BALANCE):
    """A closed pair's current with its states a microvolt inside the rails and slope g_in at the balance point."""
    low, high = 1e-6, VDD - 1e-6
    return lambda scale: g_in * (scale - low) * (scale - balance) * (scale - high) / ((balance - low) * (balance - high))


def linear(g_load, balance=BALANCE):
    return lambda scale: g_load * (scale - balance)


def swept(scale, transfer, current, load, buffer=None):
    buffer = buffer or (lambda values: np.where(values > VDD / 2, VDD, 0.0))
    vectors = {SCALE: scale, OUTPUT: transfer(scale), CLOSED: current(scale), LOADED: load(scale),
               BUFFERED: buffer(scale)}
    return latch_loop.checked_sweep(vectors, scale[0], scale[-1], scale[1] - scale[0])


def answer(transfer=None, current=None, load=None, half=None, buffer=None):
    """The figures and faults of hand-made sweeps, the fine pair placed as the run places them.

    half gives the transfer, current and load of the half step where they differ from the fine step's."""
    transfer, current, load = transfer or clipped(100), current or cubic(G_IN), load or linear(0.0)
    coarse = swept(steps(0.0, VDD, latch_loop.COARSE_STEP), transfer, current, load, buffer)
    span, _ = latch_loop.window(coarse, VDD)
    if span is None:
        return latch_loop.answer(coarse, None, None, VDD)
    fine = swept(steps(*span, latch_loop.FINE_STEP), transfer, current, load)
    halved = swept(steps(*span, latch_loop.FINE_STEP / 2), *(half or (transfer, current, load)))
    return latch_loop.answer(coarse, fine, halved, VDD)


# Devices and copies

def test_devices_found_by_their_connections():
    pair = latch_loop.pair_devices(NETLIST)
    assert pair.feedback == ("X5", "X7") and pair.drivers == ("X1", "X2", "X3")


def test_copies_break_the_feedback_and_take_the_driver_off_q():
    pair = latch_loop.pair_devices(NETLIST)
    broken = latch_loop.broken_copy(NETLIST, pair).splitlines()
    print("\n".join(broken))
    assert broken[0] == ".subckt sr_latch_broken VDD VSS set reset q qb CLK broken"
    assert f"X5 nb broken qb VDD {PFET} w=0.84 l=1" in broken
    assert f"X7 VSS broken qb VSS {NFET} w=0.42 l=1" in broken
    assert f"X8 clkb q VDD VDD {PFET} w=0.84 l=0.5" in broken and "C0 q VSS 1f" in broken
    loaded = latch_loop.load_copy(NETLIST, pair).splitlines()
    assert loaded[0] == ".subckt sr_latch_load VDD VSS set reset q qb CLK"
    assert f"X1 nq qb q_driven VDD {PFET} w=0.84 l=1" in loaded
    assert f"X2 VSS reset q_driven VSS {NFET} w=0.42 l=1" in loaded
    assert f"X5 nb q qb VDD {PFET} w=0.84 l=1" in loaded and broken[-1] == loaded[-1] == ".ends"


@pytest.mark.parametrize("moves, says", [
    ({"X6 qb set": "X6 other set", "X7 VSS q qb": "X7 VSS q other"}, "no nfet with a diffusion on qb"),
    ({"X5 nb q qb": "X5 nb other qb"}, "no pfet gated by q"),
    ({"X7 VSS q qb": "X7 VSS other qb"}, "no nfet gated by q"),
    ({"X1 nq qb q VDD": "X1 nq qb other VDD"}, "no pfet with a diffusion on q,"),
    ({" q qb CLK\n": " q CLK\n"}, "lacks the ports qb"),
])
def test_a_latch_without_its_gates_fails(moves, says):
    text = NETLIST
    for old, new in moves.items():
        assert old in text
        text = text.replace(old, new, 1)
    with pytest.raises(InputError, match=says):
        latch_loop.pair_devices(text)


def test_a_netlist_without_the_latch_fails():
    with pytest.raises(InputError, match="no subcircuit sr_latch"):
        latch_loop.pair_devices(NETLIST.replace("sr_latch", "other_latch"))


def test_q_must_reach_no_other_cell():
    assert latch_loop.latch_net(NETLIST) == "out"
    with pytest.raises(InputError, match="also reaches xupper"):
        latch_loop.latch_net(NETLIST.replace("xupper VDD VSS pbias ramp", "xupper VDD VSS pbias out"))


def test_the_template_places_three_copies_on_one_source(spec_path, tmp_path):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(NETLIST)
    deck = latch_loop.deck(NETLIST, netlist, spec.CROSSING, spec.load(spec_path).kit,
                           latch_loop.pair_devices(NETLIST))
    print(deck)
    lines = deck.splitlines()
    assert lines[0] == "* latch loop of sr_latch broken at q, sf_hot_2v5"
    assert "xopen vdd 0 0 0 q_open qb_open clk_open sweep sr_latch_broken" in lines
    assert "xclosed vdd 0 0 0 q_closed qb_closed clk_closed sr_latch" in lines
    assert "vload sweep q_load 0" in lines and "xload vdd 0 0 0 q_load qb_load clk_load sr_latch_load" in lines
    assert ".temp 85.0" in lines and "vdd vdd 0 2.5" in lines
    assert "dc vsweep 0 2.5 0.001" in lines and "wrdata sweep.txt v(q_open) i(vclosed) i(vload) v(clk_load)" in lines


def test_the_deck_places_the_fine_sweeps_after_the_coarse_one(spec_path, tmp_path):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(NETLIST)
    lines = latch_loop.deck(NETLIST, netlist, spec.CROSSING, spec.load(spec_path).kit,
                            latch_loop.pair_devices(NETLIST)).splitlines()
    coarse = lines.index("dc vsweep 0 2.5 0.001")
    fine = lines.index("dc vsweep $fine_start $fine_stop 1e-05")
    half = lines.index("dc vsweep $fine_start $fine_stop 5e-06")
    guard = lines.index("if abs(balances - 1) lt 0.5")
    assert coarse < guard < fine < half and "wrdata half.txt v(q_open) i(vclosed) i(vload) v(clk_load)" in lines
    assert "let fine_start = place[index] - 0.001" in lines and "let fine_stop = 2.5" in lines
    assert sum(line.startswith("dc ") for line in lines) == 3


# The open loop

def test_gain_just_under_and_over_one():
    figures, faults = answer(clipped(1.01))
    assert figures["gain"] == pytest.approx(1.01) and figures["balance_v"] == pytest.approx(BALANCE)
    assert faults == []
    figures, faults = answer(clipped(0.99))
    print(faults)
    assert figures["gain"] == pytest.approx(0.99)
    assert faults == ["the gain dq/dbroken at the balance point 1.5004 V is 0.99, not above 1"]


def test_no_balance_point_and_two_fail():
    figures, faults = answer(lambda scale: np.maximum(scale - 0.1, 0.0))
    print(faults)
    assert figures["gain"] is None and faults[0].startswith("the open loop has 0 balance points")
    figures, faults = answer(lambda scale: scale - 0.1 * (scale - 1.0004) * (scale - 2.0004))
    assert figures["crossings_v"] == pytest.approx([1.0004, 2.0004])
    assert figures["gain"] is None and faults[0].startswith("the open loop has 2 balance points")


def test_states_on_the_rails_are_not_balance_points():
    print("the clipped transfer meets q = broken on both end samples, and a state 9.5 mV in is still a state")
    figures, faults = answer()
    assert figures["crossings_v"] == pytest.approx([0.0, BALANCE, VDD]) and faults == []
    figures, faults = answer(lambda scale: np.clip(BALANCE + 100 * (scale - BALANCE), 0.0095, VDD))
    assert figures["gain"] == pytest.approx(100) and faults == []
    figures, faults = answer(lambda scale: np.clip(BALANCE + 100 * (scale - BALANCE), 0.0105, VDD))
    assert faults[0].startswith("the open loop has 2 balance points")


def test_slope_is_read_at_the_crossing():
    scale = 1e-5 * np.arange(10)
    at = scale[4] + 0.3e-5
    offset = scale - at
    sweep = {SCALE: scale, OUTPUT: 100 * offset + 1e7 * offset ** 2 + 1e9 * offset ** 3}
    print("the secant of the two samples around the crossing reads 140 on this curve")
    assert (sweep[OUTPUT][5] - sweep[OUTPUT][4]) / 1e-5 == pytest.approx(140, rel=1e-3)
    assert latch_loop.slope(sweep, OUTPUT, latch_loop.Crossing(at, 4)) == pytest.approx(100, rel=1e-9)
    with pytest.raises(UndecidedError, match="too near the end"):
        latch_loop.slope(sweep, OUTPUT, latch_loop.Crossing(scale[0] + 0.3e-5, 0))


def test_a_sample_on_a_balance_point_is_undecided():
    with pytest.raises(UndecidedError, match="exactly on a crossing"):
        latch_loop.crossings([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0])


# The closed pair and its load

def test_negative_conductance_just_over_and_under_the_load():
    figures, faults = answer(load=linear(0.99e-3))
    assert figures["g_in_us"] == pytest.approx(-1000) and figures["g_load_us"] == pytest.approx(990)
    assert figures["load_share"] == pytest.approx(0.99) and faults == []
    figures, faults = answer(load=linear(1.01e-3))
    print(faults)
    assert figures["load_share"] == pytest.approx(1.01)
    assert faults == ["the negative conductance of the closed pair, 1000 uS, does not exceed the load's 1010 uS"]


def test_a_positive_conductance_fails():
    figures, faults = answer(current=cubic(1e-3))
    print(faults)
    assert figures["g_in_us"] == pytest.approx(1000) and figures["load_share"] is None
    assert faults == ["G_in of the closed pair at its balance point is 1000 uS, not negative"]


def test_a_load_of_negative_conductance_fails():
    figures, faults = answer(load=linear(-1e-6))
    assert faults == ["the load on q has a negative conductance (-1 uS), so it is not passive"]


def test_the_closed_pair_needs_both_states():
    print("a current that keeps its sign up to VDD leaves the high state out")
    figures, faults = answer(current=lambda scale: G_IN * (scale - 1e-6) * (scale - BALANCE))
    assert figures["g_in_us"] is not None and len(faults) == 1
    assert faults[0].startswith("the current into the closed pair crosses zero at 0.0000 V, 1.5004 V, where three")


def test_the_closed_pair_must_balance_with_the_open_loop():
    figures, faults = answer(current=cubic(G_IN, balance=BALANCE + 2e-4))
    assert faults == ["the closed pair balances at 1.50064 V, away from the open loop's 1.50044 V"]
    figures, faults = answer(current=cubic(G_IN, balance=BALANCE + 0.2))
    assert figures["g_in_us"] is None and any("does not balance exactly once" in fault for fault in faults)


def test_a_load_copy_off_the_buffer_fails():
    figures, faults = answer(buffer=lambda scale: np.full_like(scale, VDD / 2))
    assert faults == ["CLK of the load copy goes from 1.650 to 1.650 V as q rises from VSS to VDD, so q does not "
                      "reach the clock buffer"]


def test_slopes_that_move_with_the_step_are_undecided():
    with pytest.raises(UndecidedError, match="the gain reads 100 at the fine step and 102"):
        answer(half=(clipped(102), cubic(G_IN), linear(0.0)))
    with pytest.raises(UndecidedError, match="G_in reads -0.001 at the fine step and -0.00102"):
        answer(half=(clipped(100), cubic(-1.02e-3), linear(0.0)))
    figures, faults = answer(half=(clipped(100.9), cubic(-1.009e-3), linear(0.0)))
    assert figures["gain"] == pytest.approx(100.9) and faults == []


@pytest.mark.parametrize("gains, shares, least, greatest", [
    ((900.0, 1800.0), (0.2, 0.1), "ss", "ss"),
    ((1800.0, 900.0), (0.1, 0.2), "ff", "ff"),
])
def test_worst_corner_in_either_order(gains, shares, least, greatest):
    rows = [{"corner": name, "gain": gain, "load_share": share}
            for name, gain, share in zip(("ss", "ff"), gains, shares)]
    rows.append({"corner": "tt", "gain": None, "load_share": None})
    assert latch_loop.worst(rows, "gain", min) == {"corner": least, "gain": 900.0}
    assert latch_loop.worst(rows, "load_share", max) == {"corner": greatest, "load_share": 0.2}
    assert latch_loop.worst(rows[2:], "gain", min) is None


# Sweep files and run folders

def sweep_rows(scale):
    vectors = swept(scale, clipped(100), cubic(G_IN), linear(0.0))
    names = [SCALE, *latch_loop.VECTORS]
    rows = [" ".join(names)]
    rows += [" ".join(f"{vectors[name][index]:.9e}" for name in names) for index in range(len(scale))]
    return "\n".join(rows) + "\n"


def test_missing_or_garbled_sweep_file_fails(tmp_path):
    scale = steps(0.0, VDD, 1e-3)
    with pytest.raises(ToolError, match="no data"):
        latch_loop.read_sweep(tmp_path / "sweep.txt", 0.0, VDD, 1e-3)
    good = tmp_path / "good.txt"
    good.write_text(sweep_rows(scale))
    assert len(latch_loop.read_sweep(good, 0.0, VDD, 1e-3)[OUTPUT]) == len(scale)
    lines = sweep_rows(scale).splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:300] + [lines[300].replace("e-", "x-", 1)] + lines[301:]) + "\n")
    with pytest.raises(ToolError, match="not a row of numbers"):
        latch_loop.read_sweep(garbled, 0.0, VDD, 1e-3)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(ToolError, match="short of"):
        latch_loop.read_sweep(short, 0.0, VDD, 1e-3)
    gap = tmp_path / "gap.txt"
    gap.write_text("\n".join(lines[:1000] + lines[1001:]) + "\n")
    with pytest.raises(ToolError, match="does not rise by 0.001 V"):
        latch_loop.read_sweep(gap, 0.0, VDD, 1e-3)
    unnamed = tmp_path / "unnamed.txt"
    unnamed.write_text(sweep_rows(scale).replace("i(vload)", "i(vother)", 1))
    with pytest.raises(ToolError, match="i\\(vload\\)"):
        latch_loop.read_sweep(unnamed, 0.0, VDD, 1e-3)


def corner_run(folder, top=VDD):
    """A fine run's folder as the template leaves it: the raw files of every node and the sweep tables."""
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(v-sweep)", "v(sweep)", "v(q_open)", "v(xopen.nb)", "i(vclosed)"]
    kinds = ["voltage", "voltage", "voltage", "voltage", "current"]
    points = [[1.4, 1.4, 0.2, 3.1, 1e-6], [1.401, 1.401, 2.9, 3.1, 0.0], [1.402, 1.402, top, 3.1, -1e-6]]
    chosen = latch_loop.sweeps_of((1.4, 1.403), VDD)
    for name, start, stop, step in chosen:
        (folder / f"{name}.raw").write_text(raw_text(names, points, kinds))
        (folder / f"{name}.txt").write_text(sweep_rows(steps(start, stop, step)))
    return folder, chosen


CLEAN_LOG = "Circuit: * latch loop of sr_latch broken at q, tt\nNo. of Data Rows : 301\n"


def test_a_run_folder_is_read_once_its_rails_pass(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    folder, chosen = corner_run(tmp_path / "inside", top=VDD + 0.009)
    found = latch_loop.read(CLEAN_LOG, folder, corner, chosen)
    assert set(found) == {"fine", "half"} and len(found["half"][SCALE]) == 601
    folder, chosen = corner_run(tmp_path / "outside", top=VDD + 0.011)
    with pytest.raises(ToolError, match="q_open"):
        latch_loop.read(CLEAN_LOG, folder, corner, chosen)
    folder, chosen = corner_run(tmp_path / "model")
    with pytest.raises(ToolError, match="model is missing"):
        latch_loop.read(CLEAN_LOG + "Warning: can't find model 'x'\n", folder, corner, chosen)
    (folder / "half.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        latch_loop.read(CLEAN_LOG, folder, corner, chosen)


def test_fine_sweeps_placed_off_the_window_fail(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    folder, _ = corner_run(tmp_path / "placed")
    print("the deck swept 1.400 to 1.403 V, where the coarse sweep read here puts the window a step higher")
    with pytest.raises(ToolError, match="short of 1.401 to 1.404 V"):
        latch_loop.read(CLEAN_LOG, folder, corner, latch_loop.sweeps_of((1.401, 1.404), VDD))
    (folder / "fine.raw").unlink()
    (folder / "fine.txt").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        latch_loop.read(CLEAN_LOG, folder, corner, latch_loop.sweeps_of((1.4, 1.403), VDD))


def test_a_missing_netlist_exits_two(tmp_path, capsys):
    assert latch_loop.main([str(tmp_path / "relax_osc.spice"), "--folder", str(tmp_path / "runs"), "--table",
                            str(tmp_path / "latch")]) == 2
    assert "the netlist is missing" in capsys.readouterr().err
    assert not (tmp_path / "latch.json").exists()


def test_a_block_without_the_latch_exits_two(tmp_path, capsys):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(NETLIST.replace("sr_latch", "other_latch"))
    assert latch_loop.main([str(netlist), "--folder", str(tmp_path / "runs"), "--corners", "tt"]) == 2
    assert "no subcircuit sr_latch" in capsys.readouterr().err


# The schematic at tt

@pytest.fixture(scope="session")
def asked(block_netlist, tmp_path_factory):
    """The question at tt on the session's block netlist, asked once for every xdist worker."""
    return once(tmp_path_factory, "latch_loop_tt",
                lambda folder: ([sys.executable, "-m", "abiwake.latch_loop", block_netlist, "--folder", folder / "runs",
                                 "--table", folder / "latch", "--corners", "tt"], ROOT))


def test_schematic_answers_at_tt(asked):
    folder, result = asked
    assert result.returncode == 0, result.stdout + result.stderr
    assert "latch_loop PASS" in result.stdout
    row, = json.loads((folder / "latch.json").read_text())["rows"]
    assert row["corner"] == "tt" and row["faults"] == []
    assert 0.3 * 3.3 < row["balance_v"] < 0.7 * 3.3 and row["gain"] > 100 and row["g_in_us"] < 0
    assert (folder / "latch.md").read_text().startswith("| corner |")


def test_gain_and_conductance_against_the_operating_point(asked, block_netlist, spec_path, tmp_path):
    folder, result = asked
    assert result.returncode == 0, result.stdout + result.stderr
    row, = json.loads((folder / "latch.json").read_text())["rows"]
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    text = block_netlist.read_text()
    pair = latch_loop.pair_devices(text)

    # Hold the broken input and q at the balance point, read the switching devices, then run both at 1 Hz
    stages = {"qb": ("XMNBB", "XMPBB"), "q": ("XMNQB", "XMPQB")}
    assert set(pair.feedback) == set(stages["qb"]) and set(stages["q"]) <= set(pair.drivers)
    lines = ["* latch pair held at its balance point", ngspice.library(specification.kit, corner.process),
             f".include {block_netlist}", latch_loop.broken_copy(text, pair), f".temp {corner.temp}",
             ".option gmin=1e-15", f"vdd vdd 0 {corner.vdd}", f"vsweep sweep 0 {row['balance_v']:.9f} ac 1",
             "xopen vdd 0 0 0 q_open qb_open clk_open sweep sr_latch_broken",
             "vclosed sweep q_closed 0", "xclosed vdd 0 0 0 q_closed qb_closed clk_closed sr_latch",
             ".control", "set num_threads=1", "op", "echo point = 1"]
    figures = []
    for devices in stages.values():
        for name, model in zip(devices, (NFET, PFET)):
            for parameter in ("gm", "gds"):
                figures.append(f"{name.lower()}_{parameter}")
                lines += [f"let {figures[-1]} = {ngspice.device_vector(f'xopen.{name}', model, parameter)}",
                          f"echo {figures[-1]} = $&{figures[-1]}"]
    lines += ["ac lin 1 1 1", "let ac_gain = real(v(q_open))", "let ac_g_in = real(i(vclosed))",
              "echo ac_gain = $&ac_gain", "echo ac_g_in = $&ac_g_in", ".endc", ".end", ""]
    log = testbench.run("\n".join(lines), tmp_path, "held")
    held, = testbench.points(log, figures + ["ac_gain", "ac_g_in"], "held")

    # Each NOR stage gains (gm_n + gm_p) / (gds_n + gds_p) of its switching devices
    product = 1.0
    for devices in stages.values():
        names = [name.lower() for name in devices]
        stage = sum(held[f"{name}_gm"] for name in names) / sum(held[f"{name}_gds"] for name in names)
        print(f"stage of {', '.join(devices)}: {stage:.2f}")
        product *= stage
    print(f"sweep gain {row['gain']:.1f}, product of the stages {product:.1f}, ac {held['ac_gain']:.1f}; "
          f"sweep G_in {row['g_in_us']:.1f} uS, ac {held['ac_g_in'] * 1e6:.1f} uS")
    assert row["gain"] == pytest.approx(product, rel=0.2)
    assert row["gain"] == pytest.approx(held["ac_gain"], rel=0.01)
    assert row["g_in_us"] == pytest.approx(held["ac_g_in"] * 1e6, rel=0.01)
