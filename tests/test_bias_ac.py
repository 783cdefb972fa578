"""Bias loop of the block at AC"""

import fcntl
import json
import math
import os
import re

import numpy as np
import pytest

from abiwake import bias_ac, block, celltest, loops, ngspice, spec, theory
from abiwake.errors import InputError, ToolError, UndecidedError
from test_block import PLACED
from test_loops import NETLIST as CELL_NETLIST
from test_rails import raw_text

FREQUENCIES = np.logspace(0, 8, bias_ac.sample_count())
SHAPE = 1j * FREQUENCIES / 1e5

# Kit figures of cap_mim_m3_1, read from models_capacitors.spice and parameters_cap_nom.spice: W and L each
# grow by 0.15 um, at 2 fF/um^2
MIM_AREA = 2e-15
MIM_GROWTH = 0.15

# The hand and fitted figures must agree within this factor, which a factor of 2 fails
HAND_FACTOR = 1.4
SLOPE_SHARE = 0.03

TOP = CELL_NETLIST + PLACED


def three_poles(gain):
    """A loop of inverted sign with three equal poles, whose phase crosses 0 at sqrt(3) times the pole with
    abs(L) = gain."""
    return -8 * gain / (1 + SHAPE) ** 3


# Barkhausen and Routh-Hurwitz

def test_crossing_just_under_one_passes_and_just_over_fails():
    figures, faults = bias_ac.answer(FREQUENCIES, three_poles(0.99))
    print(figures["crossings"], faults)
    crossing, = figures["crossings"]
    assert crossing["hz"] == pytest.approx(math.sqrt(3) * 1e5, rel=1e-4)
    assert crossing["gain"] == pytest.approx(0.99, rel=1e-4)
    assert faults == [] and figures["right_half"] == 0

    figures, faults = bias_ac.answer(FREQUENCIES, three_poles(1.01))
    print(faults)
    assert figures["crossings"][0]["gain"] == pytest.approx(1.01, rel=1e-4)
    assert any("crosses 0 degrees" in fault and "1.01" in fault for fault in faults)
    assert figures["right_half"] == 2


def test_one_right_half_root_fails():
    print("a one-pole loop with L(0) = 1.2 has 1 - L(s) = 0 at s = +0.2 w, and its phase never crosses 0")
    figures, faults = bias_ac.answer(FREQUENCIES, 1.2 / (1 + SHAPE))
    assert figures["crossings"] == []
    assert figures["right_half"] == 1 and (figures["fit_poles"], figures["fit_zeros"]) == (1, 0)
    real, imaginary = figures["roots_hz"][0]
    assert real == pytest.approx(0.2e5, rel=1e-6) and imaginary == 0
    assert faults == ["1 - L(s) of the fit has 1 right-half-plane roots"]

    figures, faults = bias_ac.answer(FREQUENCIES, 0.99 / (1 + SHAPE))
    assert figures["right_half"] == 0 and faults == []


def test_the_closed_loop_polynomial_is_d_minus_n():
    fit = theory.fit_loop((FREQUENCIES, 1.2 / (1 + SHAPE)), 0, 1)
    print(fit.characteristic())
    assert theory.routh_hurwitz(fit.characteristic()).right_half == 1
    assert bias_ac.roots_hz(fit.characteristic())[0] == pytest.approx(0.2e5, rel=1e-6)


# Fit order

def six_poles():
    return 0.3 / np.prod([1 + 1j * FREQUENCIES / 10 ** power for power in range(3, 9)], axis=0)


def test_fit_over_its_tolerance_fails():
    print("six poles a decade apart, against fits of at most four")
    with pytest.raises(UndecidedError, match="no fit of 1 to 4 poles meets the tolerance 5 %"):
        bias_ac.fitted(FREQUENCIES, six_poles())
    figures, faults = bias_ac.answer(FREQUENCIES, six_poles())
    assert figures["right_half"] is None and figures["fit_poles"] is None
    assert any(fault.startswith("Routh-Hurwitz is undecided: no fit") for fault in faults)


def test_tolerance_either_side_of_the_least_order():
    print("two poles with one sample 1 % off: the two-pole fit misses by about 1 %, a higher order fits the glitch")
    values = 0.3 / ((1 + SHAPE) * (1 + SHAPE / 3))
    values[80] *= 1.01
    fit, zeros, poles = bias_ac.fitted(FREQUENCIES, values)
    assert (poles, zeros) == (2, 0) and 0.005 < fit.error < 0.02
    assert bias_ac.fitted(FREQUENCIES, values, tolerance=fit.error * 1.01)[1:] == (0, 2)
    assert bias_ac.fitted(FREQUENCIES, values, tolerance=fit.error * 0.99)[2] > 2


@pytest.mark.parametrize("values, order", [
    (0.3 / (1 + SHAPE), (1, 0)),
    (0.3 * (1 + SHAPE / 30) / (1 + SHAPE), (1, 1)),
    (0.3 / ((1 + SHAPE) * (1 + SHAPE / 30)), (2, 0)),
    (0.3 * (1 - SHAPE / 10) / ((1 + SHAPE) * (1 + SHAPE / 30)), (2, 1)),
])
def test_the_least_order_that_fits_is_picked(values, order):
    fit, zeros, poles = bias_ac.fitted(FREQUENCIES, values)
    assert (poles, zeros) == order and fit.error < 1e-6


def test_a_zero_on_the_right_is_read_as_such():
    values = 0.3 * (1 - SHAPE / 10) / ((1 + SHAPE) * (1 + SHAPE / 30))
    figures, faults = bias_ac.answer(FREQUENCIES, values)
    assert figures["zeros_hz"] == [[pytest.approx(1e6, rel=1e-6), 0]]
    assert [real for real, _ in figures["poles_hz"]] == pytest.approx([-1e5, -3e6], rel=1e-6)
    assert faults == []


# Largest gain and bandwidth

@pytest.mark.parametrize("first, second", [(0.4, 0.3), (0.3, 0.4)])
def test_largest_gain_in_both_orders(first, second):
    frequencies = np.array([1.0, 10.0, 100.0, 1000.0])
    values = np.array([0.1, first * 1j, -second, 0.2])
    gain, at = bias_ac.largest(frequencies, values)
    assert gain == max(first, second) and at == (10.0 if first > second else 100.0)


def test_roots_at_the_origin_are_kept():
    assert bias_ac.roots_hz([1.0, 2 * math.pi * 1e3, 0.0]) == [0j, pytest.approx(-1e3)]
    assert bias_ac.roots_hz([0.0, 3.0]) == []


def test_bandwidth_of_one_pole():
    assert bias_ac.bandwidth(FREQUENCIES, 0.3 / (1 + SHAPE)) == pytest.approx(1e5, rel=2e-3)
    assert bias_ac.bandwidth(FREQUENCIES, np.full(len(FREQUENCIES), 0.3 + 0j)) is None


def test_second_reading_against_the_dc_slope():
    print("L at 1 Hz against the DC slope 0.305, in the right sense and swapped")
    assert bias_ac.slope_gap(0.3034 - 2e-6j, 0.305) < SLOPE_SHARE
    assert bias_ac.slope_gap(-0.3034 + 2e-6j, 0.305) > 1.9


# Reading a run

def ac_rows(count=None, scale=1.0, names=("frequency", "loop_real", "loop_imaginary")):
    values = 0.3 / (1 + SHAPE)
    rows = [" ".join(names)]
    rows += [f"{frequency * scale:.8e} {value.real:.8e} {value.imag:.8e}"
             for frequency, value in zip(FREQUENCIES, values)][:count]
    return "\n".join(rows) + "\n"


def test_a_good_ac_file_is_read(tmp_path):
    (tmp_path / "ac.txt").write_text(ac_rows())
    frequencies, values = bias_ac.read_response(tmp_path / "ac.txt")
    assert len(frequencies) == 161 and values[0] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("text, says", [
    (None, "no data"),
    (ac_rows().replace("e-0", "x-0", 3), "not a row of numbers"),
    (ac_rows(names=("frequency", "loop_real", "loop_other")), "loop_imaginary"),
    (ac_rows(count=150), "150 frequencies where 161 are due"),
    (ac_rows(scale=1.1), "not 1 to 1e\\+08 Hz"),
    ("frequency loop_real loop_imaginary\n", "no data|fewer than two rows"),
])
def test_missing_or_garbled_ac_file_fails(tmp_path, text, says):
    path = tmp_path / "ac.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ToolError, match=says):
        bias_ac.read_response(path)


HELD = ["v(ramp)", "v(xblock.vhigh)", "v(xblock.vlow)", "v(xblock.q)", "v(xblock.qb)", "v(xblock.pbias)"]


def corner_run(folder, point=(0.7, 1.05, 0.35, 0.0, 3.3, 2.2), names=HELD, rows=None):
    """A corner's run folder as the template leaves it: the raw file of the operating point and the AC table."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.raw").write_text(raw_text(names, [list(point)], ["voltage"] * len(names)))
    (folder / "ac.txt").write_text(ac_rows() if rows is None else rows)
    return folder


LOG = "Circuit: * bias loop of beta_bias broken at nbias inside relax_osc\nNo. of Data Rows : 161\n"


def test_a_corner_run_is_read(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    frequencies, values, held, faults, printed = bias_ac.read(LOG + "gm_n = 1.4e-06\n", corner_run(tmp_path), corner,
                                                              probes=[("gm_n", "@m[gm]")])
    assert faults == [] and held["ramp_share"] == pytest.approx(0.5) and printed == {"gm_n": 1.4e-6}
    assert len(values) == 161


def test_a_node_just_past_the_rails_fails(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    bias_ac.read(LOG, corner_run(tmp_path / "inside", point=(0.7, 1.05, 0.35, 0.0, 3.3, 3.309)), corner)
    with pytest.raises(ToolError, match="xblock.pbias"):
        bias_ac.read(LOG, corner_run(tmp_path / "outside", point=(0.7, 1.05, 0.35, 0.0, 3.3, 3.311)), corner)


def test_a_run_without_its_files_or_a_probe_fails(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    folder = corner_run(tmp_path)
    with pytest.raises(ToolError, match="printed no gm_n"):
        bias_ac.read(LOG, folder, corner, probes=[("gm_n", "@m[gm]")])
    with pytest.raises(ToolError, match="model is missing"):
        bias_ac.read(LOG + "Warning: can't find model 'sky130_fd_pr__nfet_g5v0d10v5'\n", folder, corner)
    with pytest.raises(ToolError, match="no v\\(xblock.q\\)"):
        bias_ac.read(LOG, corner_run(tmp_path / "unnamed", names=[name.replace(".q)", ".r)") for name in HELD]),
                     corner)
    (folder / "ac.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        bias_ac.read(LOG, folder, corner)


@pytest.mark.parametrize("ramp, fails", [(0.524, True), (0.526, False), (0.874, False), (0.876, True)])
def test_ramp_just_inside_and_outside_the_middle_half(ramp, fails):
    print("vlow 0.35 V and vhigh 1.05 V put the middle half at 0.525 to 0.875 V")
    figures, faults = bias_ac.held_state({"v(ramp)": ramp, "v(xblock.vhigh)": 1.05, "v(xblock.vlow)": 0.35,
                                          "v(xblock.q)": 0.0, "v(xblock.qb)": 3.3}, 3.3)
    assert bool(faults) == fails


@pytest.mark.parametrize("q, qb, fails", [(0.0, 3.3, False), (3.3, 0.0, False), (0.32, 2.98, False),
                                          (0.34, 2.96, True), (1.6, 1.7, True)])
def test_latch_at_the_rails_in_either_state(q, qb, fails):
    _, faults = bias_ac.held_state({"v(ramp)": 0.7, "v(xblock.vhigh)": 1.05, "v(xblock.vlow)": 0.35,
                                    "v(xblock.q)": q, "v(xblock.qb)": qb}, 3.3)
    assert bool(faults) == fails


# Inputs

def test_deck_holds_the_block_with_the_bias_broken(tmp_path, spec_path):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(TOP)
    corner = spec.load(spec_path).corner("tt")
    deck = bias_ac.deck(TOP, netlist, corner, "sky130", loops.loop_devices(TOP), 79e-9,
                        probes=[("gm_n", "@m.xblock.xbias.x2.msky130_fd_pr__nfet_g5v0d10v5[gm]")])
    print(deck)
    lines = deck.splitlines()
    assert lines[0] == "* bias loop of beta_bias broken at nbias inside relax_osc, AC at 7.9e-08 A, tt"
    assert "xblock vdd 0 clk ramp nbias mirror replica relax_osc_broken_at_nbias" in lines
    assert "vramp ramp 0 0.7000" in lines and "iin 0 feed dc 7.9e-08 ac 1" in lines
    assert "ac dec 20 1 1e+08" in lines and "echo gm_n = $&gm_n" in lines
    assert any(line.startswith(".nodeset v(xblock.pbias)=2.200 v(nbias)=0.650 v(xblock.xbias.rb)=0.083")
               for line in lines)
    assert not [line for line in lines if line[:1] in "xX" and " m=" in line]


def test_the_lines_see_every_other_cell_as_in_the_block():
    copy, top = bias_ac.broken_block(TOP, loops.loop_devices(TOP))
    _, original = block.top_cell(TOP)
    _, broken = block.top_cell(top, bias_ac.BLOCK)
    assert [item for item in broken if item[0] != "xbias"] == [item for item in original if item[0] != "xbias"]
    assert ("xbias", ["VDD", "VSS", "pbias", "nbias", "vhigh", "vlow", "mirror", "replica"], "beta_bias_with_branch",
            []) in broken
    assert copy.splitlines()[0].split()[1] == "beta_bias_with_branch" and "injector_open" not in copy


def test_the_ramp_sits_between_the_guessed_thresholds(spec_path):
    for corner in loops.corners_of(spec.load(spec_path)):
        scale = (corner.temp + 273.15) / 300.15
        assert 0.35 * scale < bias_ac.ramp_guess(corner) < 1.05 * scale


@pytest.mark.parametrize("text, says", [
    (None, "the netlist is missing"),
    (TOP.replace(".subckt beta_bias", ".subckt other_bias"), "no subcircuit beta_bias"),
    (CELL_NETLIST, "no subcircuit relax_osc"),
])
def test_a_missing_or_wrong_netlist_fails(tmp_path, spec_path, text, says):
    netlist = tmp_path / "relax_osc.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(InputError, match=says):
        bias_ac.run(netlist, spec.load(spec_path), tmp_path / "runs", ["tt"], live={"tt": 79e-9})


@pytest.mark.parametrize("live", [0.0, -1e-9, math.nan, "79n", True])
def test_a_live_current_that_is_not_a_current_fails(tmp_path, spec_path, live):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(TOP)
    with pytest.raises(InputError, match="live current at tt"):
        bias_ac.run(netlist, spec.load(spec_path), tmp_path / "runs", ["tt"], live={"tt": live})


def test_a_run_that_cannot_be_made_exits_two(tmp_path, capsys):
    assert bias_ac.main([str(tmp_path / "relax_osc.spice"), "--folder", str(tmp_path / "runs"), "--table",
                         str(tmp_path / "bias_ac")]) == 2
    assert "the netlist is missing" in capsys.readouterr().err
    assert not (tmp_path / "bias_ac.json").exists()


# The block at tt

def line_devices(text):
    """(instance path, model) of every device gated by nbias and by pbias in the block."""
    found = {"nbias": [], "pbias": []}
    _, placed = block.top_cell(text)
    for instance, nodes, cell, _ in placed:
        ports, devices = celltest.instances(text, cell)
        nets = dict(zip(ports, nodes))
        for name, device_nodes, model in devices:
            if model in (celltest.NFET, celltest.PFET) and nets.get(device_nodes[1]) in found:
                found[nets[device_nodes[1]]].append((f"xblock.{instance}.{name}", model))
    return found


def mim_farads(text, net):
    """The cap_mim_m3_1 of beta_bias on one net, from its drawn W and L and the kit's growth and density."""
    found = [line for line in celltest.joined(text) if re.match(rf"XC\w+ {net} \w+ sky130_fd_pr__cap_mim_m3_1 ", line)]
    assert len(found) == 1, found
    width = float(re.search(r"W=([\d.]+)", found[0])[1])
    length = float(re.search(r"L=([\d.]+)", found[0])[1])
    return MIM_AREA * (width + MIM_GROWTH) * (length + MIM_GROWTH)


@pytest.fixture(scope="session")
def tt_run(block_netlist, tmp_path_factory, spec_path):
    """The question at tt on the session's block netlist, with the gm and gate capacitance of the bias lines."""
    base = tmp_path_factory.getbasetemp()
    folder = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "bias_ac_tt"
    text = block_netlist.read_text()
    devices = line_devices(text)
    probes = [("gm_nbias", ngspice.device_vector("xblock.xbias.XMN1", celltest.NFET, "gm")),
              ("gm_pbias", ngspice.device_vector("xblock.xbias.XMP1", celltest.PFET, "gm"))]
    for net, found in devices.items():
        probes += [(f"cgg_{net}_{index}", ngspice.device_vector(path, model, "cgg"))
                   for index, (path, model) in enumerate(found)]
    with open(f"{folder}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = folder / "bias_ac.json"
        if not record.is_file():
            print("asking the AC question at tt on the block")
            results = bias_ac.run(block_netlist, spec.load(spec_path), folder / "runs", ["tt"], probes=probes)
            folder.mkdir(exist_ok=True)
            record.write_text(json.dumps(results))
    results = json.loads(record.read_text())
    print(bias_ac.table(results))
    return results, text, devices


def test_block_passes_at_tt(tt_run):
    results, _, _ = tt_run
    row, = results["rows"]
    print(row["faults"])
    assert row["faults"] == [] and "| tt |" in bias_ac.table(results) and "| PASS |" in bias_ac.table(results)
    assert 40 < row["live_na"] < 160 and 0.2 < row["low_gain"] < 0.6
    assert row["crossings"] == [] and row["right_half"] == 0 and row["fit_error_pct"] <= 5


def test_low_frequency_gain_is_the_dc_slope(tt_run):
    results, _, _ = tt_run
    row, = results["rows"]
    low = row["low_gain"] * complex(math.cos(math.radians(row["low_phase_deg"])),
                                    math.sin(math.radians(row["low_phase_deg"])))
    print(f"L at 1 Hz {low:.5f} against the DC slope {row['dc_slope']:.5f}")
    assert bias_ac.slope_gap(low, row["dc_slope"]) < SLOPE_SHARE
    assert row["slope_gap_pct"] == pytest.approx(bias_ac.slope_gap(low, row["dc_slope"]) * 100)
    assert bias_ac.slope_gap(-low, row["dc_slope"]) > SLOPE_SHARE


def hand_poles(row, text, devices):
    """The pole of each bias line from gm of its diode over the line's MIM capacitor and gate capacitance."""
    poles = {}
    for net, diode in (("nbias", "gm_nbias"), ("pbias", "gm_pbias")):
        gates = sum(row["probes"][f"cgg_{net}_{index}"] for index in range(len(devices[net])))
        capacitance = mim_farads(text, net) + gates
        poles[net] = row["probes"][diode] / (2 * math.pi * capacitance)
        print(f"{net}: gm {row['probes'][diode] * 1e6:.4g} uS, MIM {mim_farads(text, net) * 1e15:.1f} fF, "
              f"{len(devices[net])} gates {gates * 1e15:.1f} fF, pole {poles[net] / 1e3:.1f} kHz")
    return poles


def test_fitted_poles_against_the_hand_poles(tt_run):
    results, text, devices = tt_run
    row, = results["rows"]
    hand = sorted(hand_poles(row, text, devices).values())
    fitted = sorted(-real for real, imaginary in row["poles_hz"])[:2]
    print(f"hand poles {[round(pole) for pole in hand]} Hz, fitted {[round(pole) for pole in fitted]} Hz")
    assert all(imaginary == 0 for _, imaginary in row["poles_hz"])
    for pole, fit in zip(hand, fitted):
        assert 1 / HAND_FACTOR < fit / pole < HAND_FACTOR


def test_gain_bandwidth_against_the_hand_poles(tt_run):
    results, text, devices = tt_run
    row, = results["rows"]
    first, second = hand_poles(row, text, devices).values()

    # Solve (1 + f^2 / p1^2) (1 + f^2 / p2^2) = 2 for f^2
    a, b = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2
    hand = math.sqrt((-b + math.sqrt(b * b + 4 * a)) / (2 * a))
    print(f"gain-bandwidth: hand {row['low_gain'] * hand / 1e3:.2f} kHz, samples "
          f"{row['low_gain'] * row['bandwidth_hz'] / 1e3:.2f} kHz (-3 dB at {hand / 1e3:.1f} and "
          f"{row['bandwidth_hz'] / 1e3:.1f} kHz)")
    assert 1 / HAND_FACTOR < row["bandwidth_hz"] / hand < HAND_FACTOR
