"""Bias sizing against hand calculations"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import celltest, devices, ngspice, sizes, sizing, spec
from abiwake.errors import InputError, ToolError

ROOT = Path(__file__).resolve().parent.parent

U_T_27 = 8.617333262e-5 * 300.15


def exponential_tables(slope, source_tied):
    """Weak-inversion tables of one unit: I = I0 exp((VG - VT - a VS) / (n U_T)), a = n with common bulk, 1 when tied."""
    gates = np.round(np.arange(0.3, 1.1 + 1e-9, 0.01), 4)
    sources = np.round(np.arange(0, 0.3 + 1e-9, 0.002), 4)
    weight = 1.0 if source_tied else slope

    def unit(gate, source):
        return 1e-6 * np.exp((gate - 0.8 - weight * source) / (slope * U_T_27))

    diode_gates = np.round(np.arange(0.2, 1.2 + 1e-9, 0.002), 4)
    diode = {"vg": list(diode_gates), "id": list(unit(diode_gates, 0.0))}
    source = {"vg": list(gates), "vs": list(sources), "id": [list(unit(gate, sources)) for gate in gates]}
    return diode, source


def test_beta_current_by_hand():
    print("checking n U_T ln(K) / R_B at 27 C")
    by_hand = 1.5 * 0.025865 * math.log(8) / 1.0e6
    assert sizing.beta_current(8, 1.0e6, 27.0, slope=1.5) == pytest.approx(by_hand, rel=2e-3)
    assert sizing.beta_current(8, 1.0e6, 27.0) == pytest.approx(by_hand / 1.5, rel=2e-3)


def test_beta_current_rejects_bad_input():
    with pytest.raises(ValueError):
        sizing.beta_current(1, 1e6, 27.0)
    with pytest.raises(ValueError):
        sizing.beta_current(8, -1e6, 27.0)


@pytest.mark.parametrize("source_tied", [False, True])
def test_degeneration_matches_weak_inversion(source_tied):
    print(f"solving an exponential pair with the bulk {'tied to the source' if source_tied else 'at VSS'}")
    slope, k, current = 1.4, 8, 75e-9
    diode, source = exponential_tables(slope, source_tied)
    _, drop = sizing.degeneration(diode, source, k, current)
    expected = (slope if source_tied else 1.0) * U_T_27 * math.log(k)
    assert drop == pytest.approx(expected, rel=0.01)
    assert sizing.beta_current(k, drop / current, 27.0, slope if source_tied else 1.0) == pytest.approx(current, rel=0.01)


def test_degeneration_follows_the_mirror_ratio():
    slope, k, current, ratio = 1.4, 8, 75e-9, 1.06
    diode, source = exponential_tables(slope, False)
    _, drop = sizing.degeneration(diode, source, k, current, ratio)
    assert drop == pytest.approx(U_T_27 * math.log(k) + U_T_27 / slope * math.log(ratio), rel=0.01)


def test_degeneration_outside_table_fails():
    diode, source = exponential_tables(1.4, False)
    with pytest.raises(Exception, match="outside"):
        sizing.degeneration(diode, source, 8, 1.0)


LINEAR = {"r_per_um": 7376.0, "r_ends": -238.0}


def test_string_thresholds_by_hand():
    print("checking the string against vlow = I R_1 and vhigh = I (R_1 + R_2)")
    current = 75e-9
    count_1, count_2, length = sizing.string(LINEAR, current, 1.05, 0.35, 60.0)
    strip = 7376.0 * length - 238.0
    assert count_2 == 2 * count_1
    assert length <= 60.0
    assert current * strip * count_1 == pytest.approx(0.35, rel=0.01)
    assert current * strip * (count_1 + count_2) == pytest.approx(1.05, rel=0.01)


def test_string_rejects_swapped_thresholds():
    with pytest.raises(InputError):
        sizing.string(LINEAR, 75e-9, 0.35, 1.05, 60.0)
    with pytest.raises(InputError):
        sizing.string(LINEAR, 75e-9, 0.35, 0.35, 60.0)


def test_split_just_past_the_longest_strip():
    one = 7376.0 * 60.0 - 238.0
    assert sizing.split(LINEAR, one * 0.999, 60.0)[0] == 1
    count, length = sizing.split(LINEAR, one * 1.001, 60.0)
    assert count == 2 and length <= 60.0


def test_mirror_ratio_in_both_orders():
    output = {"vsd": [0.2, 1.0, 2.0, 3.0], "id": [1.0, 1.0, 1.05, 1.10]}
    assert sizing.mirror_ratio(output, 1.0, 3.0) == pytest.approx(1.10)
    assert sizing.mirror_ratio(output, 3.0, 1.0) == pytest.approx(1 / 1.10)


def test_size_bias_on_the_kit(spec_path, device_cache):
    print("sizing beta_bias on the kit's tables at tt, 27 C, 3.3 V")
    cell, report = sizing.size_bias(spec.load(spec_path), folder=device_cache)
    current = cell["i_b_na"] * 1e-9
    temp = report["temp"]

    # The drop lies between the common-bulk and the source-tied weak-inversion values
    low = sizing.beta_current(8, 1.0, temp) * 1.0
    high = sizing.beta_current(8, 1.0, temp, report["slope"]) * 1.0
    assert low < report["v_rb"] < high
    assert report["r_b"] * current == pytest.approx(report["v_rb"], rel=1e-9)
    assert 50 <= cell["i_b_na"] <= 100

    # The string makes the thresholds from the copy's current
    strip = devices.resistance(devices.resistor_table(folder=device_cache), cell["string"]["l"])
    copy = report["string_current"]
    assert copy * strip * cell["string"]["r1_count"] == pytest.approx(cell["vlow"], rel=0.01)
    total = cell["string"]["r1_count"] + cell["string"]["r2_count"]
    assert copy * strip * total == pytest.approx(cell["vhigh"], rel=0.01)
    assert devices.mim_capacitance(devices.mim_table(folder=device_cache), cell["decap"]["w"], cell["decap"]["l"]) >= 0.3e-12


def test_ramp_capacitance_by_hand():
    print("checking C from T = C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)")
    by_hand = (1 / 100e3 - 2 * (250e-9 + 200e-9)) / (0.7 * (1 / 150e-9 + 1 / 100e-9))
    assert sizing.ramp_capacitance(100e3, 0.7, 150e-9, 100e-9, 250e-9, 200e-9) == pytest.approx(by_hand, rel=1e-12)
    assert sizing.ramp_capacitance(100e3, 0.7, 100e-9, 150e-9, 200e-9, 250e-9) == pytest.approx(by_hand, rel=1e-12)


def test_ramp_capacitance_needs_time_for_the_ramps():
    with pytest.raises(Exception, match="leave no time"):
        sizing.ramp_capacitance(100e3, 0.7, 150e-9, 150e-9, 2.5e-6, 2.6e-6)
    with pytest.raises(InputError):
        sizing.ramp_capacitance(100e3, 0.0, 150e-9, 150e-9, 250e-9, 250e-9)


def test_delays_follow_the_slope():
    targets = sizing.RampTargets()
    assert sizing.slope_delays(targets, targets.table_slope) == pytest.approx((targets.t_dh, targets.t_dl))
    t_dh, t_dl = sizing.slope_delays(targets, 4 * targets.table_slope)
    assert (t_dh, t_dl) == pytest.approx((targets.t_dh / 2, targets.t_dl / 2))

    # The solved capacitance gives the design period with the delays at its own slope
    total, (t_dh, t_dl) = sizing.solve_capacitance(targets, 0.7, 150e-9)
    period = total * 0.7 * 2 / 150e-9 + 2 * (t_dh + t_dl)
    assert period == pytest.approx(1 / targets.frequency, rel=1e-6)
    assert (t_dh, t_dl) == pytest.approx(sizing.slope_delays(targets, 150e-9 / total), rel=1e-6)


def test_size_timing_ramp_on_the_kit(spec_path, device_cache):
    specification = spec.load(spec_path)
    bias, report = sizing.size_bias(specification, folder=device_cache)
    ramp, ramp_report = sizing.size_timing_ramp(specification, bias, report, folder=device_cache)
    print(f"timing_ramp: {ramp['count']} sink units, C_T {ramp_report['cap_f'] * 1e12:.3f} pF")

    # The fewest units that reach the least C_T, the source twice the sink, both of the bias cell's units
    counts = [count for count, _ in ramp_report["tried"]]
    caps = [cap for _, cap in ramp_report["tried"]]
    assert counts == list(range(1, ramp["count"] + 1))
    assert caps[-1] >= sizing.RampTargets().cap_min > max(caps[:-1], default=0)
    assert ramp["source"] == {"w": bias["mirror"]["w"], "l": bias["mirror"]["l"], "count": 2 * ramp["count"]}
    assert ramp["sink"] == {"w": bias["pair"]["w"], "l": bias["pair"]["l"], "count": ramp["count"]}

    # The drawn plate is within a rounding step of the capacitance asked for
    mim = devices.mim_table(folder=device_cache)
    side = ramp["cap"]["w"]
    assert devices.mim_capacitance(mim, side - 0.05, side - 0.05) < caps[-1] < devices.mim_capacitance(mim, side + 0.05, side + 0.05)


def test_latch_sizes_are_copies():
    first, second = sizing.size_latch(), sizing.size_latch()
    first["nor_p"]["w"] = 99.0
    assert second["nor_p"]["w"] == sizing.LATCH["nor_p"]["w"]


def stack_rows(*entries):
    """Start-up rows whose stack current is the given multiple of an 80 nA live current."""
    return [{"corner": name, "live": 80e-9, "pull": multiple * 80e-9} for name, multiple in entries]


@pytest.mark.parametrize("reverse", [False, True])
def test_sense_count_takes_the_fewest_units_that_release(reverse):
    targets = sizing.StartupTargets()
    print(f"counting sense units against a release ratio of {targets.release_max:g}")
    rows = stack_rows(("hot", 1.0), ("fast", 3 * targets.release_max))
    count, ratios = sizing.sense_count(rows[::-1] if reverse else rows, targets)
    assert count == 3 and ratios["fast"] == pytest.approx(targets.release_max)

    # Just past the release ratio at one corner takes another unit
    rows = stack_rows(("hot", 1.0), ("fast", 3 * targets.release_max + 0.01))
    count, ratios = sizing.sense_count(rows[::-1] if reverse else rows, targets)
    assert count == 4 and ratios["fast"] == pytest.approx((3 * targets.release_max + 0.01) / 4)


@pytest.mark.parametrize("reverse", [False, True])
def test_sense_count_holds_the_injector_at_the_lock_corners(reverse):
    targets = sizing.StartupTargets()
    print(f"checking the hold ratio of {targets.hold_min:g} at the lock corners")
    fast, held = 3 * targets.release_max, 3 * targets.hold_min
    rows = stack_rows(("fast", fast), ("slow", held + 0.003), ("crossing", held / 2))
    count, ratios = sizing.sense_count(rows[::-1] if reverse else rows, targets, lock={"fast", "slow"})
    assert count == 3 and ratios["crossing"] == pytest.approx(targets.hold_min / 2)

    # Just under the hold ratio at a lock corner, and the weakest corner is named
    rows = stack_rows(("fast", fast), ("slow", held - 0.003), ("cold", held - 0.006))
    with pytest.raises(ToolError, match=f"at cold, below {targets.hold_min:g}"):
        sizing.sense_count(rows[::-1] if reverse else rows, targets, lock={"fast", "slow", "cold"})


def test_sense_count_fails_without_a_releasing_count():
    targets = sizing.StartupTargets()
    with pytest.raises(ToolError, match=f"no sense of up to {targets.counts[-1]} units"):
        sizing.sense_count(stack_rows(("fast", targets.counts[-1] * targets.release_max + 0.01)), targets)
    with pytest.raises(InputError):
        sizing.release_ratios(stack_rows(("fast", 1.0)), 0)


def test_start_up_corners_cover_the_supply_ends(spec_path):
    specification = spec.load(spec_path)
    corners = sizing.startup_corners(specification)
    lock = list(specification.corners)
    assert corners[:len(lock)] == lock
    print(f"{len(corners)} corners: the lock and {len(corners) - len(lock)} more")

    # Every process at each temperature at 2.5 and 5.0 V, each once
    names = [corner.name for corner in corners]
    assert len(names) == len(set(names)) == len(lock) + 27
    assert spec.Corner("sf_hot_2v5", "sf", 2.5, 85.0) in corners
    assert spec.Corner("ff_cold_5v0", "ff", 5.0, -40.0) in corners
    assert spec.Corner("tt_2v5", "tt", 2.5, 27.0) in corners


def test_start_up_core_matches_the_cell(spec_path, device_cache, tmp_path):
    print("comparing the sizing's core run with the whole beta_bias schematic at tt")
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    cell = sizes.load(ROOT / "design" / "sizes.toml", "beta_bias")
    table = sizing.bias_startup(cell, corner, specification.kit, folder=device_cache)

    # Netlist the cell and read its live current and stack current at the operating point
    made = subprocess.run([sys.executable, "-m", "abiwake.schematic", "--output-dir", str(tmp_path), "--netlist",
                           "beta_bias"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    nfet, pfet = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
    deck = "\n".join([
        "* beta_bias at its live point", ngspice.library(specification.kit, corner.process),
        (tmp_path / "beta_bias.spice").read_text(), f".temp {corner.temp}", ".option gmin=1e-15",
        f"vdd vdd 0 {corner.vdd}", "xbias vdd 0 pbias nbias vhigh vlow beta_bias",
        celltest.nodeset(celltest.bias_guesses(corner)),
        ".control", "op", f"let live = @m.xbias.xmn1.m{nfet}[id]", "echo live = $&live",
        f"let pull = @m.xbias.xms1_1.m{pfet}[id]", "echo pull = $&pull", ".endc", ".end", ""])
    printed = ngspice.run(deck, tmp_path / "run", "cell")
    print(f"core {table['live'] * 1e9:.2f} nA and {table['pull'] * 1e9:.2f} nA, "
          f"cell {printed['live'] * 1e9:.2f} nA and {printed['pull'] * 1e9:.2f} nA")
    assert printed["live"] == pytest.approx(table["live"], rel=0.01)
    assert printed["pull"] == pytest.approx(table["pull"], rel=0.03)
