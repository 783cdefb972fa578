"""Comparator characterisation"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import comparator, devices, ngspice, sizes, sizing, spec, waves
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


@pytest.mark.parametrize("order", [(0.12, 0.16), (0.16, 0.12)])
def test_operating_point_takes_the_greater_tail_saturation_voltage(order):
    print(f"two tail units with V_DSsat {order[0]} and {order[1]} V")
    picked = comparator.roles(NETLIST)
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    printed = {"vhigh": 1.05, "vlow": 0.35, "upper_tail_node": 2.0, "upper_tail": 300e-9, "upper_mirror": 0.8}
    voltages = {}
    for side in ("upper", "lower"):
        for device in picked:
            vdsat = {"X0": order[0], "X1": order[1]}.get(device.instance, 0.1)
            vds = 1.3 if device.role == "tail" else 0.5
            voltages[f"x{side}.{device.instance}"] = (-vds if device.swapped else vds, vdsat)
    figures = comparator.operating(printed, voltages, picked, corner, None)
    assert figures["vdsat_tail"] == pytest.approx(0.16)
    assert figures["vsg_pair"] == pytest.approx(0.95)
    assert figures["input_range"] == pytest.approx(3.3 - 2.0 - 0.16)
    assert figures["i_b_na"] == pytest.approx(150.0)
    assert figures["saturation_margin"] == pytest.approx(0.4)
    with pytest.raises(ToolError, match="printed no vhigh"):
        comparator.operating({key: value for key, value in printed.items() if key != "vhigh"}, voltages, picked,
                             corner, None)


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

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    print(f"netlisting the comparator and beta_bias schematics into {folder}")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "comparator", "beta_bias",
                             "--output-dir", str(folder), "--netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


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


def test_schematic_at_the_design_centre(netlists, spec_path):
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    netlist, bias = netlists / "comparator.spice", netlists / "beta_bias.spice"
    picked = comparator.roles(netlist.read_text())
    print("characterising the schematic at tt")
    base = comparator.characterise(netlist, bias, corner, specification.kit, netlists / "tt", picked)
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
    circuit = comparator.deck(netlist, bias, corner, specification.kit, comparator.slope_at(27))
    probes = {"xmns": ("cgg",), "xmpb1": ("cdd", "capbd"), "xmpb2": ("cdd", "capbd"),
              "xmnb1": ("cdd", "capbd"), "xmnb2": ("cdd", "capbd")}
    print("the schematic writes every device forward, so each drain on the node is its netlist drain")
    commands = []
    for instance, parameters in probes.items():
        model = comparator.NFET if instance.startswith("xmn") else comparator.PFET
        for parameter in parameters:
            commands += [f"let value = abs(@m.xupper.{instance}.m{model}[{parameter}])",
                         f"echo {instance}_{parameter} = $&value"]
    ngspice.saturation_voltages(circuit, netlists / "caps", "caps", {"xupper.xmns": comparator.NFET},
                                commands=commands)
    printed = ngspice.figures((netlists / "caps" / "caps.log").read_text())
    capacitance = sum(printed[f"{instance}_{parameter}"] for instance, parameters in probes.items()
                      for parameter in parameters)
    assert base["first_ff"] == pytest.approx(capacitance * 1e15, rel=0.01)

    # Load the first node as the layout's wiring does, about 10 fF, so that the first stage takes most of
    # the delay as it does in the extracted cell
    loaded = netlists / "loaded.spice"
    loaded.write_text(netlist.read_text().replace(".ends", "cwiring first VSS 10f\n.ends", 1))
    print("characterising a copy with 10 fF of wiring on the first node")
    wired = comparator.characterise(loaded, bias, corner, specification.kit, netlists / "loaded", picked)
    assert wired["first_ff"] == pytest.approx(base["first_ff"] + 10, rel=0.01)
    ratio = wired["t_d_hand_ns"] / wired["t_dh_ns"]
    print(f"C = {wired['first_ff']:.2f} fF, gm = {wired['side_gm_us']:.2f} uS, swing = {wired['first_swing']:.3f} V: "
          f"{wired['t_d_hand_ns']:.0f} ns by hand against {wired['t_dh_ns']:.0f} ns simulated")
    # The second stage and the inverter add the rest of the delay
    assert 0.7 < ratio < 1.0
    assert wired["t_dh_ns"] > base["t_dh_ns"] and wired["t_d_hand_ns"] > base["t_d_hand_ns"]

    # Lift the inp gates by 5 mV, which moves both offsets and both pairs of delays by known amounts
    lift = 5e-3
    lifted = netlists / "lifted.spice"
    lifted.write_text(planted_offset(netlist.read_text(), lift))
    print("characterising a copy with the inp gates lifted by 5 mV")
    moved = comparator.characterise(lifted, bias, corner, specification.kit, netlists / "lifted", picked)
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


def run_command_line(netlist, bias, folder):
    stem = folder / "delay"
    result = subprocess.run([sys.executable, "-m", "abiwake.comparator", str(netlist), "--bias", str(bias),
                             "--corners", "tt", "--folder", str(folder / "runs"), "--table", str(stem)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-1500:])
    return result, stem


def test_command_line_writes_the_table(netlists, tmp_path):
    print("running the command line at tt on the schematic with 10 fF of wiring on the first node")
    loaded = tmp_path / "loaded.spice"
    loaded.write_text((netlists / "comparator.spice").read_text().replace(".ends", "cwiring first VSS 10f\n.ends", 1))
    result, stem = run_command_line(loaded, netlists / "beta_bias.spice", tmp_path / "loaded")
    assert result.returncode == 0, result.stderr
    assert "comparator PASS" in result.stdout
    table = json.loads(stem.with_suffix(".json").read_text())
    assert [row["corner"] for row in table["corners"]] == ["tt"]
    assert [row["corner"] for row in table["crossings"]] == [f"{process}_hot_2v5" for process in spec.PROCESSES]
    assert "| tt |" in stem.with_suffix(".md").read_text()

    # Hold V_SG at the hot, low-supply corners against the diode tables that the sizing reads
    print("comparing the bench's pair V_SG with diode tables of one unit at its current")
    pair = sizes.load(ROOT / "design" / "sizes.toml", "comparator")["pair"]
    for row in table["crossings"]:
        diode = devices.pmos_diode(pair["w"], pair["l"], row["vdd"], "sky130", row["process"], row["temp"])
        unit = row["tail_na"] * 1e-9 / (2 * pair["count"])
        assert row["vsg_pair"] == pytest.approx(devices.voltage_at(diode["vsg"], diode["id"], unit), abs=0.01), row

    print("the bare schematic decides too fast for the budget, which must fail and still write the table")
    result, stem = run_command_line(netlists / "comparator.spice", netlists / "beta_bias.spice", tmp_path / "bare")
    assert result.returncode == 1, result.stderr
    assert "comparator FAIL tt: t_dh_ns" in result.stdout and "comparator PASS" not in result.stdout
    assert stem.with_suffix(".json").is_file()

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
