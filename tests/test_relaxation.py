"""Relaxation question of abiwake.relaxation"""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import celltest, relaxation, spec, timing_ramp
from abiwake.errors import InputError, ToolError
from shared_run import once
from test_fault_startup import schematic_copy
from test_rails import raw_text

ROOT = Path(__file__).resolve().parent.parent
VDD = 3.3
VHIGH = 1.05
VLOW = 0.35
DRIVE = 150e-9
RAMP = np.round(np.linspace(0.0, VDD, 331), 6)
START = 0.7

# The comparator's offset at tt is under 1 mV (build/comparator/delay.md from `make characterise`), and the
# flip is read on the 2 mV grid of the sweep
OFFSET = 1e-3
FLIP_SLACK = 3e-3

# Two simulations of the same cells with the same bias agree far inside this
AGREEMENT = 0.02

FAULT = ROOT / "tests" / "faults" / "timing_cap_shorted.patch"


def sweep_of(current, q, residual=None):
    """A joined sweep on a 10 mV grid with set asserted below VLOW and reset above VHIGH."""
    q = np.asarray(q, dtype=float)
    start = int(np.flatnonzero(RAMP == START)[0])
    return relaxation.Sweep(
        ramp=RAMP, current=np.asarray(current, dtype=float),
        residual=np.zeros_like(RAMP) if residual is None else np.asarray(residual, dtype=float),
        q=q, qb=VDD - q, set=np.where(RAMP < VLOW, VDD, 0.0), reset=np.where(RAMP > VHIGH, VDD, 0.0),
        vhigh=np.full_like(RAMP, VHIGH), vlow=np.full_like(RAMP, VLOW), start_q=(float(q[start]), float(q[start])))


def up_sweep(current=None, q=None, residual=None):
    """q high until ramp passes VHIGH, charging until then and discharging after."""
    high = RAMP < VHIGH
    q = np.where(high, VDD, 0.0) if q is None else q
    current = np.where(high, DRIVE, -DRIVE) if current is None else current
    return sweep_of(current, q, residual)


def down_sweep(current=None, q=None, residual=None):
    """q low until ramp falls past VLOW, discharging until then and charging after."""
    high = RAMP < VLOW
    q = np.where(high, VDD, 0.0) if q is None else q
    current = np.where(high, DRIVE, -DRIVE) if current is None else current
    return sweep_of(current, q, residual)


def answer(up=None, down=None, fallback=False):
    return relaxation.answer(up or up_sweep(), down or down_sweep(), VDD, fallback)


# Figures of good sweeps

def test_good_sweeps_pass():
    figures, faults = answer()
    print(figures)
    assert faults == []
    assert figures["up_flip_v"] == pytest.approx(1.045) and figures["down_flip_v"] == pytest.approx(0.345)
    assert figures["up_least_na"] == pytest.approx(150) and figures["down_least_na"] == pytest.approx(150)
    assert figures["vhigh_v"] == pytest.approx(VHIGH) and figures["vlow_v"] == pytest.approx(VLOW)
    assert figures["fallback"] is False


# Sign of the current before the flip

def test_one_sign_change_before_the_flip_fails():
    current = np.where(RAMP < 0.6, DRIVE, -DRIVE)
    current[(RAMP >= 0.6) & (RAMP < VHIGH)] = -20e-9
    figures, faults = answer(up=up_sweep(current))
    assert figures["up_least_na"] == pytest.approx(-20) and figures["up_least_at_v"] == pytest.approx(0.6)
    assert faults == ["the current into C_T falls to -20 nA at ramp = 0.6 V before the latch flips at 1.045 V, and "
                      "first to 1 nA or less at 0.6 V, so the block can rest on the way up"]


def test_the_first_resting_point_is_named_apart_from_the_least():
    current = np.where(RAMP < VHIGH, DRIVE, -DRIVE)
    current[RAMP == 0.3], current[RAMP == 0.8] = 0.5e-9, -30e-9
    _, faults = answer(up=up_sweep(current))
    assert faults == ["the current into C_T falls to -30 nA at ramp = 0.8 V before the latch flips at 1.045 V, and "
                      "first to 1 nA or less at 0.3 V, so the block can rest on the way up"]


def test_a_charging_point_on_the_way_down_fails():
    current = np.where(RAMP < VLOW, DRIVE, -DRIVE)
    current[RAMP == 2.0] = 5e-9
    figures, faults = answer(down=down_sweep(current))
    assert figures["down_least_na"] == pytest.approx(-5) and figures["down_least_at_v"] == pytest.approx(2.0)
    assert faults == ["the current out of C_T falls to -5 nA at ramp = 2 V before the latch flips at 0.345 V, and "
                      "first to 1 nA or less at 2 V, so the block can rest on the way down"]


@pytest.mark.parametrize("least, passes", [(1.0, False), (0.999, False), (1.001, True)])
def test_least_drive_around_one_nanoampere(least, passes):
    for direction in ("up", "down"):
        current = np.where(RAMP < (VHIGH if direction == "up" else VLOW), DRIVE, -DRIVE)
        current[RAMP == 0.8] = least * 1e-9 * (1 if direction == "up" else -1)
        made = up_sweep(current) if direction == "up" else down_sweep(current)
        figures, faults = answer(**{direction: made})
        print(direction, figures[f"{direction}_least_na"], faults)
        assert figures[f"{direction}_least_na"] == pytest.approx(least)
        assert (faults == []) == passes


@pytest.mark.parametrize("first, second, least, at", [(5, 4, 4, 0.8), (4, 5, 4, 0.3)])
def test_least_picks_the_smaller_in_either_order(first, second, least, at):
    for direction in ("up", "down"):
        current = np.where(RAMP < (VHIGH if direction == "up" else VLOW), DRIVE, -DRIVE)
        if direction == "up":
            current[RAMP == 0.3], current[RAMP == 0.8] = first * 1e-9, second * 1e-9
        else:
            current[RAMP == 0.8], current[RAMP == 2.0] = -first * 1e-9, -second * 1e-9
        figures, _ = answer(**{direction: up_sweep(current) if direction == "up" else down_sweep(current)})
        assert figures[f"{direction}_least_na"] == pytest.approx(least)
        due = at if direction == "up" else {0.8: 2.0, 0.3: 0.8}[at]
        assert figures[f"{direction}_least_at_v"] == pytest.approx(due)


# The flip

def test_a_sweep_without_a_flip_fails():
    figures, faults = answer(up=up_sweep(np.full_like(RAMP, DRIVE), np.full_like(RAMP, VDD)))
    assert figures["up_flip_v"] is None and figures["vhigh_v"] is None
    assert faults == ["the latch does not flip on the way up, so the block can rest against VDD"]
    figures, faults = answer(down=down_sweep(np.full_like(RAMP, -DRIVE), np.zeros_like(RAMP)))
    assert faults == ["the latch does not flip on the way down, so the block can rest against VSS"]


def test_a_second_flip_fails():
    q = np.where((RAMP < VHIGH) | (RAMP > 2.0), VDD, 0.0)
    _, faults = answer(up=up_sweep(q=q))
    assert faults == ["the latch flips 2 times on the way up where it flips once"]


def test_a_latch_between_its_states_fails():
    q = np.where(RAMP < VHIGH, VDD, 0.0)
    q[(RAMP > 0.5) & (RAMP < 0.6)] = 2.06
    _, faults = answer(up=up_sweep(q=q))
    assert len(faults) == 1 and faults[0].startswith("the latch sits between its states (q = 2.06 V")


def test_a_latch_that_does_not_take_its_start_state_fails():
    made = up_sweep()
    made = relaxation.Sweep(**{**made.__dict__, "start_q": (0.0, VDD)})
    _, faults = answer(up=made)
    assert faults == ["the latch does not hold q high at the start point on the way up (q = 0 V)"]


# Residual and fallback

@pytest.mark.parametrize("residual, passes", [(1.0, True), (1.001, False), (-1.001, False)])
def test_residual_around_one_nanoampere(residual, passes):
    left = np.zeros_like(RAMP)
    left[RAMP == 3.3] = residual * 1e-9
    figures, faults = answer(down=down_sweep(residual=left))
    assert figures["residual_na"] == pytest.approx(residual)
    assert figures["residual_direction"] == "down" and figures["residual_at_v"] == pytest.approx(3.3)
    assert (faults == []) == passes


@pytest.mark.parametrize("up_left, down_left, largest, direction", [(0.5, -0.7, -0.7, "down"), (0.7, -0.5, 0.7, "up")])
def test_largest_residual_in_either_order(up_left, down_left, largest, direction):
    up_residual, down_residual = np.zeros_like(RAMP), np.zeros_like(RAMP)
    up_residual[RAMP == 1.0], down_residual[RAMP == 2.0] = up_left * 1e-9, down_left * 1e-9
    up_residual[RAMP == 3.0] = 0.1e-9
    figures, faults = answer(up_sweep(residual=up_residual), down_sweep(residual=down_residual))
    assert figures["residual_na"] == pytest.approx(largest) and figures["residual_direction"] == direction
    assert faults == []


def test_the_transient_fallback_fails():
    figures, faults = answer(fallback=True)
    assert figures["fallback"] is True
    assert faults == ["an operating point converged only through ngspice's transient op"]


# Netlist of the held block

def test_bench_senses_every_diffusion_on_ramp(block_netlist):
    held = relaxation.bench(block_netlist.read_text())
    assert [sense.instance for sense in held.senses] == ["XMPP", "XMNK1", "XMNK2"]
    for direction in ("up", "down"):
        assert held.sense_vectors(direction) == tuple(f"i(v.x{direction}.xramp.vsense{number})" for number in (1, 2, 3))
    sensed, copied = held.copies
    print(sensed)
    lines = sensed.splitlines()
    assert lines[0] == ".subckt timing_ramp_sensed VDD VSS pbias nbias qb ramp"
    assert any(line.startswith("XMPP vsense1_net qb up VDD sky130_fd_pr__pfet_g5v0d10v5") for line in lines)
    assert any(line.startswith("XMNK2 vsense3_net nbias VSS VSS") for line in lines)
    assert any(line.startswith("XCT ramp VSS sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert "vsense1 ramp vsense1_net 0" in lines and lines[-1] == ".ends"
    assert copied.splitlines()[0] == ".subckt relax_osc_held VDD VSS CLK ramp q qb set reset vhigh vlow"
    assert "xramp VDD VSS pbias nbias qb ramp timing_ramp_sensed" in copied.splitlines()


def test_a_swapped_device_is_sensed_on_its_source():
    text = """.subckt timing_ramp VDD VSS pbias nbias qb ramp
X1 VSS nbias ramp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10
+ l=2
X2 ramp qb up VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
R1 ramp VSS 1e9
.ends
"""
    senses = relaxation.ramp_senses(text)
    assert [(sense.instance, sense.index) for sense in senses] == [("X1", 2), ("X2", 0)]
    lines = relaxation.sensed_copy(text, senses).splitlines()
    assert "X1 VSS nbias vsense1_net VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2" in lines
    assert "R1 ramp VSS 1e9" in lines


def test_the_deck_holds_ramp_and_sets_the_latch(block_netlist, spec_path):
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    held = relaxation.bench(block_netlist.read_text())
    lines = relaxation.deck(held, block_netlist, corner, specification.kit, 0.002).splitlines()
    print("\n".join(line for line in lines if not line.startswith(("X", "*", "+"))))
    assert lines[0] == "* relax_osc with ramp held, tt, latch set and reset"
    assert "xup vdd 0 clk_up ramp_up q_up qb_up set_up reset_up vhigh_up vlow_up relax_osc_held" in lines
    assert "xdown vdd 0 clk_down ramp_down q_down qb_down set_down reset_down vhigh_down vlow_down relax_osc_held" in lines
    assert "vramp sweep 0 0.7" in lines and "vhold_up ramp_up sweep 0" in lines and "vhold_down ramp_down sweep 0" in lines
    assert "dc vramp 0.7 0 -0.002" in lines and "dc vramp 0.7 3.3 0.002" in lines
    assert "write below.raw" in lines and "write above.raw" in lines
    assert (".nodeset v(xup.pbias)={up_pbias} v(xup.nbias)={up_nbias} v(xup.xbias.rb)={up_rb} v(vhigh_up)={up_vhigh} "
            "v(vlow_up)={up_vlow} v(q_up)=3.300000 v(qb_up)=0.000000") in lines
    assert (".nodeset v(xdown.pbias)={down_pbias} v(xdown.nbias)={down_nbias} v(xdown.xbias.rb)={down_rb} "
            "v(vhigh_down)={down_vhigh} v(vlow_down)={down_vlow} v(q_down)=0.000000 v(qb_down)=3.300000") in lines
    wrdata, = {line for line in lines if line.startswith("wrdata below.txt")}
    assert wrdata.split()[2:5] == ["v(ramp_up)", "i(vhold_up)", "v(q_up)"] and "i(v.xdown.xramp.vsense3)" in wrdata

    # The sweeps start from the bias found in the same run
    order = [lines.index(line) for line in ("op", "alterparam up_pbias=$&v(xup.pbias)",
                                            "alterparam down_vlow=$&v(vlow_down)", "reset", "dc vramp 0.7 0 -0.002")]
    assert order == sorted(order) and lines.count("op") == 1 and lines.count("reset") == 1


def test_the_bias_starts_from_the_guesses(block_netlist, spec_path):
    specification = spec.load(spec_path)
    corner = specification.corner("ff_hot_5v0")
    held = relaxation.bench(block_netlist.read_text())
    lines = relaxation.deck(held, block_netlist, corner, specification.kit, 0.002).splitlines()
    assert lines[0] == "* relax_osc with ramp held, ff_hot_5v0, latch set and reset"
    guesses = [line for line in lines if line.startswith(".param")]
    assert guesses == [".param up_pbias=3.900 up_nbias=0.650 up_rb=0.099 up_vhigh=1.253 up_vlow=0.418",
                       ".param down_pbias=3.900 down_nbias=0.650 down_rb=0.099 down_vhigh=1.253 down_vlow=0.418"]
    assert "vramp sweep 0 0.836" in lines and "write bias.raw" in lines
    assert lines.index("op") < lines.index("write bias.raw") < lines.index("reset")
    for direction in ("up", "down"):
        assert f"echo v(x{direction}.xbias.rb) = $&v(x{direction}.xbias.rb)" in lines
        assert f"alterparam {direction}_rb=$&v(x{direction}.xbias.rb)" in lines
    assert not any(line.startswith("dc") for line in lines[:lines.index("reset")])


@pytest.mark.parametrize("name, corner", [("tt", spec.Corner("tt", "tt", 3.3, 27.0)),
                                          ("cold", spec.Corner("c", "ss", 2.5, -40.0)),
                                          ("hot", spec.Corner("h", "ff", 5.0, 85.0))])
def test_start_lies_between_the_thresholds(name, corner):
    scale = (corner.temp + 273.15) / 300.15
    start = relaxation.start_voltage(corner, 0.002)
    print(f"{name}: start {start:.3f} V between {celltest.GUESS_VLOW * scale:.3f} and {celltest.GUESS_VHIGH * scale:.3f} V")
    assert celltest.GUESS_VLOW * scale + 0.15 < start < celltest.GUESS_VHIGH * scale - 0.15
    assert start / 0.002 == pytest.approx(round(start / 0.002))


def test_a_netlist_without_ramp_fails(block_netlist):
    text = re.sub(r"\bramp\b", "slope", block_netlist.read_text())
    with pytest.raises(InputError, match="ramp"):
        relaxation.bench(text)


def test_a_missing_netlist_fails(tmp_path, spec_path, capsys):
    with pytest.raises(InputError, match="the netlist is missing"):
        relaxation.run(tmp_path / "relax_osc.spice", spec.load(spec_path), tmp_path / "runs")
    assert relaxation.main([str(tmp_path / "relax_osc.spice"), "--folder", str(tmp_path / "runs"), "--table",
                            str(tmp_path / "relaxation")]) == 2
    assert "the netlist is missing" in capsys.readouterr().err
    assert not (tmp_path / "relaxation.json").exists()


def test_a_step_off_the_supply_grid_fails(block_netlist, spec_path, tmp_path):
    with pytest.raises(InputError, match="0.003 V does not divide the supplies 2.5 V"):
        relaxation.run(block_netlist, spec.load(spec_path), tmp_path, ["tt", "ss_cold_2v5"], step=0.003)
    with pytest.raises(InputError, match="positive"):
        relaxation.run(block_netlist, spec.load(spec_path), tmp_path, ["tt"], step=0)


# Sweep files

FAKE = relaxation.Bench(copies=(), top_ports=("VDD", "VSS", "CLK"), senses=(relaxation.Sense("XMNK1", 0, "vsense1"),),
                        ramp_instance="xramp", bias_instance="xbias", bias_nets={})


def segment_rows(start, stop, step=0.002, current=DRIVE):
    """A segment table of both copies: up with q high below VHIGH, down with q low above VLOW."""
    names = [name for direction in ("up", "down") for name in relaxation.vector_names(FAKE, direction)]
    rows = [" ".join(["v-sweep", *names])]
    for value in np.linspace(start, stop, int(round(abs(stop - start) / step)) + 1):
        columns = [value]
        for high in (value < VHIGH, value < VLOW):
            drive = current if high else -current
            columns += [value, drive, VDD if high else 0.0, 0.0 if high else VDD, 0.0, 0.0, VHIGH, VLOW, -drive]
        rows.append(" ".join(f"{number:.9e}" for number in columns))
    return rows


def run_folder(folder, rows=None, top=VDD):
    """A corner's folder as the template leaves it: the raw file of every node and the table of each segment."""
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(sweep)", "v(ramp_up)", "v(xup.pbias)", "i(vhold_up)"]
    kinds = ["voltage", "voltage", "voltage", "current"]
    for segment, stop in (("below", 0.0), ("above", VDD)):
        points = [[START, START, 2.2, 1e-7], [stop, stop, top, 1e-7]]
        (folder / f"{segment}.raw").write_text(raw_text(names, points, kinds))
        made = segment_rows(START, stop) if rows is None else rows[segment]
        (folder / f"{segment}.txt").write_text("\n".join(made) + "\n")
    return folder


CORNER = spec.Corner("tt", "tt", VDD, 27.0)
CLEAN_LOG = "Circuit: * relax_osc with ramp held, tt, latch set and reset\nNo. of Data Rows : 1301\n"


def test_both_directions_read_their_segments(tmp_path):
    folder = run_folder(tmp_path / "tt")
    sweeps, fallback = relaxation.read(CLEAN_LOG, folder, CORNER, FAKE, 0.002)
    assert not fallback
    for direction, sweep in sweeps.items():
        assert sweep.ramp[0] == pytest.approx(0) and sweep.ramp[-1] == pytest.approx(VDD) and len(sweep.ramp) == 1651
        assert np.all(np.diff(sweep.ramp) > 0)
        assert np.allclose(sweep.residual, 0)
    assert sweeps["up"].start_q == (VDD, VDD) and sweeps["down"].start_q == (0.0, 0.0)
    assert sweeps["up"].current[0] > 0 > sweeps["down"].current[-1]
    figures, faults = relaxation.answer(sweeps["up"], sweeps["down"], VDD, fallback)
    assert faults == [] and figures["up_flip_v"] == pytest.approx(1.051) and figures["down_flip_v"] == pytest.approx(0.351)

    # The raw files go once checked, and the tables stay
    assert sorted(path.name for path in folder.iterdir()) == ["above.txt", "below.txt"]


def test_a_log_with_the_transient_op_is_read_as_the_fallback(tmp_path):
    log = CLEAN_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n"
    sweeps, fallback = relaxation.read(log, run_folder(tmp_path / "tt"), CORNER, FAKE, 0.002)
    assert fallback
    assert relaxation.answer(sweeps["up"], sweeps["down"], VDD, fallback)[1] == [
        "an operating point converged only through ngspice's transient op"]


def test_missing_or_garbled_sweep_files_fail(tmp_path):
    folder = run_folder(tmp_path / "missing")
    (folder / "above.txt").unlink()
    with pytest.raises(ToolError, match="no data"):
        relaxation.read(CLEAN_LOG, folder, CORNER, FAKE, 0.002)

    above = segment_rows(START, VDD)
    garbled = above[:200] + [above[200].replace("e-", "x-", 1)] + above[201:]
    with pytest.raises(ToolError, match="not a row of numbers"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "garbled", {"below": segment_rows(START, 0), "above": garbled}),
                        CORNER, FAKE, 0.002)
    with pytest.raises(ToolError, match="1300 points where 1301 are due"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "short", {"below": segment_rows(START, 0), "above": above[:-1]}),
                        CORNER, FAKE, 0.002)
    unnamed = [above[0].replace("i(v.xup.xramp.vsense1)", "i(v.other)")] + above[1:]
    with pytest.raises(ToolError, match="vsense1"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "unnamed", {"below": segment_rows(START, 0), "above": unnamed}),
                        CORNER, FAKE, 0.002)
    with pytest.raises(ToolError, match="does not step"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "coarse", {"below": segment_rows(START, 0),
                                                                    "above": segment_rows(START, 2 * VDD - START, 0.004)}),
                        CORNER, FAKE, 0.002)

    # The second copy's ramp is checked on its own
    header, *rows = above
    column = header.split().index("v(ramp_down)")
    shifted = [header] + [" ".join(f"{float(word) + 0.001:.9e}" if index == column else word
                                   for index, word in enumerate(row.split())) for row in rows]
    with pytest.raises(ToolError, match="v\\(ramp_down\\) does not step"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "shifted", {"below": segment_rows(START, 0), "above": shifted}),
                        CORNER, FAKE, 0.002)


def test_a_node_past_the_rails_or_a_missing_raw_file_fails(tmp_path):
    relaxation.read(CLEAN_LOG, run_folder(tmp_path / "inside", top=VDD + 0.009), CORNER, FAKE, 0.002)
    with pytest.raises(ToolError, match="xup.pbias"):
        relaxation.read(CLEAN_LOG, run_folder(tmp_path / "outside", top=VDD + 0.011), CORNER, FAKE, 0.002)
    assert (tmp_path / "outside" / "below.raw").is_file()
    folder = run_folder(tmp_path / "raw")
    (folder / "below.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        relaxation.read(CLEAN_LOG, folder, CORNER, FAKE, 0.002)


def test_an_error_line_fails_the_run(tmp_path):
    with pytest.raises(ToolError, match="model is missing"):
        relaxation.read(CLEAN_LOG + "Warning: can't find model 'sky130_fd_pr__nfet_g5v0d10v5'\n",
                        run_folder(tmp_path / "tt"), CORNER, FAKE, 0.002)


NODES = ["xup.pbias", "vhigh_up"]


def bias_folder(folder, top=VDD):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.raw").write_text(raw_text(["v(xup.pbias)", "v(vhigh_up)", "i(vhold_up)"], [[2.2, top, 1e-7]],
                                              ["voltage", "voltage", "current"]))
    return folder


BIAS_LOG = ("Circuit: * relax_osc with ramp held, tt, latch set and reset\nv(xup.pbias) = 2.117347e+00\n"
            "v(vhigh_up) = 1.049e+00\n")


def test_the_bias_is_read_from_its_log(tmp_path):
    bias, fallback = relaxation.read_bias(BIAS_LOG, bias_folder(tmp_path), CORNER, NODES)
    assert bias == {"xup.pbias": pytest.approx(2.117347), "vhigh_up": pytest.approx(1.049)} and not fallback
    assert not (tmp_path / "bias.raw").exists()
    _, fallback = relaxation.read_bias(BIAS_LOG + "Note: Transient op started\n", bias_folder(tmp_path), CORNER, NODES)
    assert fallback


def test_a_missing_or_garbled_bias_fails(tmp_path):
    with pytest.raises(ToolError, match="printed no v\\(vhigh_up\\)"):
        relaxation.read_bias(BIAS_LOG.replace("v(vhigh_up) = 1.049e+00\n", ""), bias_folder(tmp_path), CORNER, NODES)
    with pytest.raises(ToolError, match="not a number"):
        relaxation.read_bias(BIAS_LOG.replace("1.049e+00", "1.049x+00"), bias_folder(tmp_path), CORNER, NODES)
    with pytest.raises(ToolError, match="vhigh_up"):
        relaxation.read_bias(BIAS_LOG, bias_folder(tmp_path / "outside", top=VDD + 0.011), CORNER, NODES)
    assert (tmp_path / "outside" / "bias.raw").is_file()
    with pytest.raises(ToolError, match="no raw file"):
        relaxation.read_bias(BIAS_LOG, tmp_path / "empty", CORNER, NODES)


# The block at tt

def asked_once(tmp_path_factory, name, netlist_of):
    """Runs the question at tt once for every xdist worker, in the session's folder."""
    def command(folder):
        netlist, cwd = netlist_of(folder)
        return [sys.executable, "-m", "abiwake.relaxation", netlist, "--corners", "tt", "--folder", folder / "runs",
                "--table", folder / "relaxation", "--jobs", "1"], cwd

    return once(tmp_path_factory, name, command)


@pytest.fixture(scope="session")
def schematic(tmp_path_factory, block_netlist):
    return asked_once(tmp_path_factory, "relaxation_tt", lambda folder: (block_netlist, ROOT))


def test_schematic_answers_at_tt(schematic):
    folder, asked = schematic
    assert asked.returncode == 0, asked.stdout + asked.stderr
    assert "relaxation PASS" in asked.stdout
    row, = json.loads((folder / "relaxation.json").read_text())["rows"]
    assert row["corner"] == "tt" and row["faults"] == [] and row["fallback"] is False
    assert 100 < row["up_least_na"] < 300 and 100 < row["down_least_na"] < 300
    assert abs(row["residual_na"]) < 0.01
    assert (folder / "relaxation.md").read_text().startswith("| corner |")

    # One ngspice run answers the corner, and its raw files go once checked
    ran = folder / "runs" / "tt"
    assert sorted(path.name for path in ran.iterdir()) == ["above.txt", "below.txt", "held.log", "held.sp"]


def test_flips_against_the_thresholds_at_tt(schematic):
    folder, asked = schematic
    assert asked.returncode == 0, asked.stdout + asked.stderr
    row, = json.loads((folder / "relaxation.json").read_text())["rows"]
    print(f"flip up {row['up_flip_v']:.4f} V against vhigh {row['vhigh_v']:.4f} V, flip down {row['down_flip_v']:.4f} V "
          f"against vlow {row['vlow_v']:.4f} V")
    assert abs(row["up_flip_v"] - row["vhigh_v"]) <= OFFSET + FLIP_SLACK
    assert abs(row["down_flip_v"] - row["vlow_v"]) <= OFFSET + FLIP_SLACK
    assert row["vhigh_v"] - row["vlow_v"] > 0.5


def agrees(block, bench):
    return abs(block / bench - 1) <= AGREEMENT


def test_currents_against_the_timing_ramp_bench(schematic, block_netlist, spec_path, tmp_path):
    folder, asked = schematic
    assert asked.returncode == 0, asked.stdout + asked.stderr
    specification = spec.load(spec_path)
    corner = specification.corner("tt")

    # Hold ramp at vlow and vhigh in the timing_ramp bench with the same schematic bias, and take the middle
    cells = block_netlist.parent
    ramp_text, bias_text = (cells / "timing_ramp.spice").read_text(), (cells / "beta_bias.spice").read_text()
    probes = (celltest.probes(bias_text)[0], timing_ramp.nbias_diodes(bias_text))
    print("running the timing_ramp bench at tt")
    states, _, _ = timing_ramp.run_corner(cells / "timing_ramp.spice", cells / "beta_bias.spice", corner,
                                          specification.kit, tmp_path, timing_ramp.roles(ramp_text), probes)
    levels = [states[timing_ramp.state_name(level, "low")]["ramp"] for level in timing_ramp.LEVELS]
    middle = sum(levels) / 2
    bench = {qb: np.mean([states[timing_ramp.state_name(level, qb)]["net_current"] for level in timing_ramp.LEVELS])
             for qb in timing_ramp.QB_STATES}

    # Read the block's current into C_T at the same ramp in both directions
    held = relaxation.bench(block_netlist.read_text())
    sweeps = relaxation.tables(folder / "runs" / "tt", corner, held, relaxation.STEP)
    measured = {}
    for direction, qb in (("up", "low"), ("down", "high")):
        sweep = sweeps[direction]
        measured[qb] = float(np.interp(middle, sweep.ramp, sweep.current))
        print(f"{direction}: block {measured[qb] * 1e9:.3f} nA, bench with qb {qb} {bench[qb] * 1e9:.3f} nA at "
              f"ramp = {middle:.4f} V")
        assert agrees(measured[qb], bench[qb])
        assert not agrees(-measured[qb], bench[qb])
    assert measured["low"] > 0 > measured["high"]


# The shorted timing capacitor

def test_shorted_timing_capacitor(tmp_path_factory, tmp_path):
    def patched(folder):
        copy = schematic_copy(FAULT, "timing_ramp", folder)
        return copy / "build" / "schematic" / "relax_osc.spice", copy

    folder, asked = asked_once(tmp_path_factory, "relaxation_shorted", patched)
    assert asked.returncode == 1, asked.stdout + asked.stderr
    row, = json.loads((folder / "relaxation.json").read_text())["rows"]
    print("\n".join(row["faults"]))
    assert any(fault.startswith("the current into C_T falls to") for fault in row["faults"])
    assert abs(row["residual_na"]) > 1e3
