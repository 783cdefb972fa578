"""Operating region of the block's saturated devices"""

import json
from pathlib import Path

import numpy as np
import pytest

from abiwake import comparator, region, sizes, spec, testbench, theory, timing_ramp
from abiwake.errors import InputError, MeasureError, ToolError, UndecidedError
from test_block import PLACED

ROOT = Path(__file__).resolve().parent.parent
PFET = region.PFET
NFET = region.NFET

# Decision delays of the comparator table at tt, as the timing ramp was sized with
TT_DELAYS = {"corners": [{"corner": "tt", "t_dh_ns": 271.2, "t_dl_ns": 257.4}]}

BLOCK = "* a block in the form xschem writes\n" + PLACED + """.subckt beta_bias VDD VSS pbias nbias vhigh vlow
XMP1 pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=2.0 nf=1 m=1
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=10.0 nf=1 m=1
XRB1 rb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=50.17 mult=1 m=1
.ends
.subckt timing_ramp VDD VSS pbias nbias qb ramp
XMPS1 up pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=2.0 nf=1 m=1
XMPP ramp qb up VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMNK1 ramp nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.0 W=10.0 nf=1 m=1
.ends
.subckt comparator VDD VSS pbias inp inn out
XMT1 tail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8.0 W=2.0 nf=1 m=1
.ends
.subckt sr_latch VDD VSS set reset q qb CLK
XMNQA q reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=0.42 nf=1 m=1
.ends
"""

MARKS = {"beta_bias": ("MP1", "MN1"), "timing_ramp": ("MPS1", "MNK1"), "comparator": ("MT1",), "sr_latch": ()}


def device(name, points=("top",)):
    return region.Marked(name, name, PFET, tuple(points))


# Marks

def test_marks_resolve_to_the_netlist_devices_and_their_points():
    found = {device.name: device for device in region.resolve(BLOCK, MARKS)}
    assert set(found) == {"xbias.MP1", "xbias.MN1", "xramp.MPS1", "xramp.MNK1", "xupper.MT1", "xlower.MT1"}
    assert found["xbias.MP1"].instance == "xbias.XMP1" and found["xbias.MP1"].model == PFET
    assert found["xbias.MN1"].points == ("top", "bottom")
    assert found["xramp.MPS1"].points == ("top",) and found["xramp.MNK1"].points == ("bottom",)
    assert found["xupper.MT1"].points == ("upper",) and found["xlower.MT1"].points == ("lower",)
    assert region.vector(found["xupper.MT1"], "vds") == "@m.xblock.xupper.xmt1.msky130_fd_pr__pfet_g5v0d10v5[vds]"


def test_a_mark_naming_no_device_fails():
    with pytest.raises(InputError, match="MP9 of beta_bias names no device"):
        region.resolve(BLOCK, {**MARKS, "beta_bias": ("MP1", "MP9")})


def test_a_mark_on_a_resistor_or_a_steering_switch_fails():
    with pytest.raises(InputError, match="not a 5 V transistor"):
        region.resolve(BLOCK, {**MARKS, "beta_bias": ("RB1",)})
    with pytest.raises(InputError, match="neither a source nor a sink"):
        region.resolve(BLOCK, {**MARKS, "timing_ramp": ("MPP",)})
    with pytest.raises(InputError, match="no point of the check reads"):
        region.resolve(BLOCK, {**MARKS, "sr_latch": ("MNQA",)})


def test_a_placed_cell_without_marks_and_marks_of_an_unplaced_cell_fail():
    with pytest.raises(InputError, match="no saturated list for sr_latch"):
        region.resolve(BLOCK, {cell: names for cell, names in MARKS.items() if cell != "sr_latch"})
    with pytest.raises(InputError, match="which the block does not place"):
        region.resolve(BLOCK, {**MARKS, "clock": ("MN1",)})


def sizes_file(tmp_path, replace=None):
    text = (ROOT / "design" / "sizes.toml").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_the_committed_sizes_mark_the_planned_devices(tmp_path):
    marks = sizes.marks(ROOT / "design" / "sizes.toml")
    assert marks["beta_bias"] == ("MP1", "MP2", "MPT", "MN1", "MN2")
    assert set(marks["comparator"]) == {"MT1", "MT2", "MT3", "MT4", "MPA1", "MPA2", "MPB1", "MPB2", "MNA1", "MNA2",
                                        "MNB1", "MNB2", "MPS1", "MNS"}
    assert marks["timing_ramp"] == ("MPS1", "MPS2", "MPS3", "MPS4", "MNK1", "MNK2")
    assert marks["sr_latch"] == ()


def test_a_device_marked_twice_fails(tmp_path):
    path = sizes_file(tmp_path, ('"MN1", "MN2"]', '"MN1", "MN2", "mn1"]'))
    with pytest.raises(InputError, match="marks MN1, mn1 as saturated twice"):
        sizes.marks(path)


@pytest.mark.parametrize("replace, message", [
    (None, "missing"),
    (("[comparator]", "[comparator"), "not valid TOML"),
    (('saturated = []\n', ''), "no saturated list"),
    (('saturated = ["MPS1"', 'saturated = "MPS1", ["MPS1"'), "not valid TOML|list of instance names"),
    (('saturated = []', 'saturated = [3]'), "list of instance names"),
])
def test_a_missing_or_garbled_sizes_file_fails(tmp_path, replace, message):
    path = tmp_path / "absent.toml" if replace is None else sizes_file(tmp_path, replace)
    with pytest.raises(InputError, match=message):
        sizes.marks(path)


def test_the_writer_gives_the_sizes_with_their_marks():
    text = sizes.dumps({"sr_latch": {"saturated": [], "nor_p": {"w": 0.84}},
                        "timing_ramp": {"count": 2, "saturated": ["MPS1", "MNK1"]}})
    assert "[sr_latch]\nsaturated = []\n" in text
    assert 'saturated = ["MPS1", "MNK1"]' in text


# Sweeps

def test_trip_point_is_placed_between_samples():
    shift = np.array([-2e-6, 0.0, 2e-6, 4e-6])
    index, share = region.crossing(shift, [0.1, 1.0, 2.5, 3.2], 1.65, "reset_out")
    assert index == 1 and share == pytest.approx(0.65 / 1.5)
    print("a falling output crosses in the same way")
    assert region.crossing(shift, [3.2, 2.5, 1.0, 0.1], 1.65, "set_out") == (1, pytest.approx(0.85 / 1.5))


@pytest.mark.parametrize("output", [[0.1, 0.2, 0.3, 0.4], [3.2, 3.2, 3.1, 3.0], [0.1, 3.0, 0.2, 3.1]])
def test_a_trip_point_not_found_once_in_the_sweep_fails(output):
    with pytest.raises(MeasureError, match="where exactly once is due"):
        region.crossing(np.arange(4) * 1e-6, output, 1.65, "reset_out")


def test_an_output_exactly_at_half_the_supply_is_undecided():
    with pytest.raises(UndecidedError):
        region.crossing(np.arange(3) * 1e-6, [0.1, 1.65, 3.0], 1.65, "reset_out")


def write_sweep(path, devices, shift, rows=None, header=None):
    names = [region.SCALE, *region.COLUMNS] + [region.vector(item, parameter) for item in devices
                                                for parameter in ("vds", "vdsat")]
    lines = [" ".join(header or names)]
    for index, value in enumerate(shift):
        values = [value + region.OFFSET] + [1.0 + index * 0.01] * (len(names) - 1)
        lines.append(" ".join(f"{number:.9e}" for number in values))
    path.write_text("\n".join(lines + (rows or [])) + "\n")
    return path


def test_a_sweep_is_read_with_its_shift(tmp_path):
    devices = [device("xupper.MT1")]
    expected = region.grid(-2e-6, 2e-6, 1e-6)
    sweep = region.read_sweep(write_sweep(tmp_path / "sweep.txt", devices, expected), devices,
                              expected)
    assert sweep[region.SCALE] == pytest.approx(expected, abs=1e-12)
    points = region.device_points(sweep, devices, 1, 0.5)
    assert points["xupper.MT1"] == pytest.approx((1.015, 1.015))


def test_a_missing_short_or_garbled_sweep_fails(tmp_path):
    devices = [device("xupper.MT1")]
    expected = region.grid(-2e-6, 2e-6, 1e-6)
    with pytest.raises(ToolError, match="wrote no data"):
        region.read_sweep(tmp_path / "absent.txt", devices, expected)
    with pytest.raises(ToolError, match="were asked for"):
        region.read_sweep(write_sweep(tmp_path / "short.txt", devices, expected[:-1]), devices, expected)
    with pytest.raises(ToolError, match="not a row of numbers"):
        region.read_sweep(write_sweep(tmp_path / "garbled.txt", devices, expected,
                                      rows=[" ".join(["nan?"] * (2 * 1 + 1 + len(region.COLUMNS)))]), devices, expected)
    names = [region.SCALE, *region.COLUMNS, "@m.other[vds]", "@m.other[vdsat]"]
    with pytest.raises(ToolError, match="holds no"):
        region.read_sweep(write_sweep(tmp_path / "other.txt", devices, expected, header=names), devices, expected)


def test_a_sweep_grid_must_end_on_its_stop():
    assert len(region.grid(0.0, -0.04, -0.004)) == 11
    with pytest.raises(InputError, match="does not end on its grid"):
        region.grid(0.0, 0.0105, 0.001)


def test_a_held_column_off_the_value_worked_out_fails(tmp_path):
    path = tmp_path / "top_held.txt"
    sweep = {"v(span)": np.full(11, 0.0397), "v(base)": np.full(11, region.OFFSET)}
    region.placed(sweep, "v(span)", 0.0397 + 0.9 * region.GRID_AGREE, "the overshoot", path)
    region.placed(sweep, "v(span)", 0.0397 - 0.9 * region.GRID_AGREE, "the overshoot", path)
    with pytest.raises(ToolError, match="held v\\(span\\) at 0.0397 V where the overshoot gives 0.0397000011 V"):
        region.placed(sweep, "v(span)", 0.0397 + 1.1 * region.GRID_AGREE, "the overshoot", path)
    with pytest.raises(ToolError, match="where the bracket gives"):
        region.placed(sweep, "v(base)", region.OFFSET - 1.1 * region.GRID_AGREE, "the bracket", path)


def test_extremes_pair_each_threshold_with_its_own_delay_and_sense():
    top, bottom = region.points_extremes((271.2e-9, 257.4e-9))
    assert (top["name"], top["level"], top["q_high"], top["sign"], top["delay"]) == ("top", "vhigh", True, 1, 271.2e-9)
    assert (bottom["name"], bottom["level"], bottom["q_high"], bottom["sign"], bottom["delay"]) == (
        "bottom", "vlow", False, -1, 257.4e-9)
    upper, lower = region.points_trips()
    assert (upper["level"], upper["q_high"], lower["level"], lower["q_high"]) == ("vhigh", True, "vlow", False)
    assert len(region.grid(upper["start"], upper["stop"], upper["step"])) == round(region.REFINE / region.FINEST) + 3


def test_one_deck_works_out_each_later_sweep(tmp_path, spec_path):
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(BLOCK)
    devices = region.resolve(BLOCK, MARKS)
    deck = region.deck(BLOCK, netlist, spec.load(spec_path).corner("tt"), spec.load(spec_path).kit, devices,
                       (271.2e-9, 257.4e-9))
    print(deck)
    lines = deck.splitlines()
    assert sum(line.startswith("dc ") for line in lines) == 8
    assert "dc vshift 0.08 0.12 0.001" in lines and "dc vshift $&upper_start $&upper_stop 2e-05" in lines
    assert "let top_current = i(vhold)[20]" in lines
    assert "let top_span = 1 * {$top_plot}.top_current / {$top_ac}.top_capacitance * 2.712e-07" in lines
    assert "let bottom_span = -1 * {$bottom_plot}.bottom_current / {$bottom_ac}.bottom_capacitance * 2.574e-07" in lines
    assert lines.count("dc vshift 0.1 1.1 0.1") == 2 and lines.count("dc vshift 0.0999999 0.1000201 1e-07") == 2
    assert "alter vbase dc = {$lower_plot}.lower_base" in lines and "alter vspan dc = bottom_span" in lines
    assert lines.index("alter vspan dc = top_span") > lines.index("print bottom_capacitance")


# Judging

def test_margin_just_over_and_just_under_the_minimum():
    devices = [device("xramp.MPS1")]
    margins, faults = region.judge({"top": {"xramp.MPS1": (0.2001, 0.1)}}, devices)
    assert margins["xramp.MPS1"].margin == pytest.approx(0.1001) and faults == []
    margins, faults = region.judge({"top": {"xramp.MPS1": (0.1999, 0.1)}}, devices)
    assert margins["xramp.MPS1"].margin == pytest.approx(0.0999)
    assert len(faults) == 1 and "xramp.MPS1 keeps 0.100 V" in faults[0] and "at top" in faults[0]


@pytest.mark.parametrize("order", [("top", "bottom"), ("bottom", "top")])
def test_a_device_is_judged_at_the_worst_of_its_points(order):
    devices = [device("xbias.MN1", order)]
    points = {"top": {"xbias.MN1": (0.60, 0.04)}, "bottom": {"xbias.MN1": (0.50, 0.04)}}
    margins, _ = region.judge(points, devices)
    assert margins["xbias.MN1"].state == "bottom" and margins["xbias.MN1"].margin == pytest.approx(0.46)


def test_a_point_the_check_did_not_read_fails():
    with pytest.raises(InputError, match="which the check did not read"):
        region.judge({"top": {"xbias.MN1": (0.6, 0.04)}}, [device("xbias.MN1", ("top", "bottom"))])


@pytest.mark.parametrize("names", [("xupper.MPB1", "xlower.MPA1"), ("xlower.MPA1", "xupper.MPB1")])
def test_the_worst_device_of_each_kind_is_picked_in_either_order(names):
    values = {"xupper.MPB1": ("upper", 0.30), "xlower.MPA1": ("lower", 0.25)}
    margins = {name: theory.Margin(name, values[name][0], values[name][1] + 0.05, 0.05, values[name][1], True)
               for name in names}
    margins["xramp.MNK1"] = theory.Margin("xramp.MNK1", "bottom", 0.3, 0.04, 0.26, True)
    assert region.worst(margins, "trips").device == "xlower.MPA1"
    assert region.worst(margins, "extremes").device == "xramp.MNK1"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_corner_is_picked_in_either_order(order):
    rows = [{"corner": "tt", "extremes_device": "xramp.MNK1", "extremes_point": "bottom", "extremes_margin": 0.27,
             "trips_device": "xlower.MPA1", "trips_point": "lower", "trips_margin": 0.38},
            {"corner": "fs_cold", "extremes_device": "xramp.MNK1", "extremes_point": "bottom", "extremes_margin": 0.29,
             "trips_device": "xlower.MPA1", "trips_point": "lower", "trips_margin": 0.23}]
    assert region.least([rows[index] for index in order]) == ("fs_cold", "xlower.MPA1", "lower", 0.23)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    with pytest.raises(InputError, match="the netlist is missing"):
        region.run(tmp_path / "absent.spice", specification, tmp_path, ["tt"])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(BLOCK.replace(".subckt relax_osc", ".subckt other_top"))
    with pytest.raises(InputError, match="no subcircuit relax_osc"):
        region.run(garbled, specification, tmp_path, ["tt"])
    unmarked = tmp_path / "renamed.spice"
    unmarked.write_text(BLOCK.replace("XMP1", "XMP7"))
    with pytest.raises(InputError, match="names no device"):
        region.run(unmarked, specification, tmp_path, ["tt"])


# One corner in ngspice

@pytest.fixture(scope="module")
def tt_run(block_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("region")
    delays = folder / "delay.json"
    delays.write_text(json.dumps(TT_DELAYS))
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    print("running the check at tt on a fresh schematic of the block")
    return region.run(block_netlist, specification, folder / "runs", ["tt"], delays=delays), folder


def test_the_block_passes_at_tt(tt_run):
    results, _ = tt_run
    row = results["rows"][0]
    assert row["faults"] == [] and "| tt |" in region.table(results) and "PASS |" in region.table(results)
    assert len(row["margins"]) == 39
    print(f"upper trip {row['upper_offset_mv']:+.3f} mV, lower trip {row['lower_offset_mv']:+.3f} mV from the threshold")
    assert abs(row["upper_offset_mv"]) < 5 and abs(row["lower_offset_mv"]) < 5
    print("the overshoot is the slope times the decision delay, the slope I / C")
    assert row["overshoot_top_mv"] == pytest.approx(row["up_slope_v_per_us"] * 271.2e-3 * 1e3, rel=1e-6)
    assert row["top"] - row["vhigh"] == pytest.approx(row["overshoot_top_mv"] * 1e-3, abs=1e-5)
    assert row["vlow"] - row["bottom"] == pytest.approx(row["overshoot_bottom_mv"] * 1e-3, abs=1e-5)
    print("the second-stage devices are saturated at their own trips")
    for name in ("xupper.MNS", "xupper.MPS1", "xlower.MNS", "xlower.MPS1"):
        assert row["margins"][name]["margin"] > 0.5, name


def comparator_margins(netlists, folder):
    """Forward (vds, vdsat) of the comparator bench's saturated devices at tt, with both inputs at the threshold."""
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    corner = specification.corner("tt")
    netlist, bias = netlists / "comparator.spice", netlists / "beta_bias.spice"
    text = netlist.read_text()
    picked = comparator.roles(text)
    inputs = {side: comparator.input_load(text, net) for side, net in comparator.RAMP_INPUTS.items()}
    bench = comparator.deck(netlist, bias, corner, specification.kit, comparator.SLOPES[27.0], picked, inputs)
    log = testbench.run(bench, folder, "bench")
    points = comparator.reading(log, str(folder / "bench.sp"), comparator.names(picked), corner.vdd)
    found = {}
    for side in comparator.SIDES:
        for name, values in comparator._margins(points[side], picked, side).items():
            found[f"x{side}.{name.rsplit('.', 1)[1][1:]}"] = values
    return found


def test_comparator_margins_agree_with_the_comparator_bench(tt_run, block_netlist):
    results, folder = tt_run
    row = results["rows"][0]
    bench = comparator_margins(block_netlist.parent, folder / "comparator")
    assert set(bench) <= set(row["margins"])
    print("| device | trip (V) | comparator bench (V) |")
    for name, (vds, vdsat) in sorted(bench.items()):
        print(f"| {name} | {row['margins'][name]['margin']:.4f} | {vds - vdsat:.4f} |")

    # Tail, input and mirror devices sit on nodes that the offset of under 1 mV hardly moves
    steady = [name for name in bench if name.split(".")[1][:3] in ("MT1", "MT2", "MT3", "MT4", "MPA", "MNA")]
    for name in steady:
        assert row["margins"][name]["margin"] == pytest.approx(bench[name][0] - bench[name][1], abs=0.005), name
    least = min(bench[name][0] - bench[name][1] for name in bench)
    assert min(row["margins"][name]["margin"] for name in bench) == pytest.approx(least, abs=0.005)

    print("a PMOS read with the NMOS sign must fall far outside that agreement")
    for name in steady:
        vds, vdsat = row["points"][row["margins"][name]["point"]][name]
        assert abs((-vds - vdsat) - (bench[name][0] - bench[name][1])) > 0.5, name


def test_ramp_margins_agree_with_the_timing_ramp_bench(tt_run, block_netlist):
    results, folder = tt_run
    row = results["rows"][0]
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    corner = specification.corner("tt")
    ramp, bias = block_netlist.parent / "timing_ramp.spice", block_netlist.parent / "beta_bias.spice"
    picked = timing_ramp.roles(ramp.read_text())
    probes = (region.celltest.probes(bias.read_text())[0], timing_ramp.nbias_diodes(bias.read_text()))
    delay = (TT_DELAYS["corners"][0]["t_dh_ns"] * 1e-9, TT_DELAYS["corners"][0]["t_dl_ns"] * 1e-9)
    _, past, _ = timing_ramp.run_corner(ramp, bias, corner, specification.kit, folder / "ramp", picked, probes, delay)

    print("| device | block (V) | timing_ramp bench (V) |")
    for name, state, bench_name in (("xramp.MPS1", "top_source_on", "source.XMPS1"),
                                    ("xramp.MPS4", "top_source_on", "source.XMPS4"),
                                    ("xramp.MNK1", "bottom_source_off", "sink.XMNK1")):
        vds, vdsat = past[state]["margins"][bench_name]
        print(f"| {name} | {row['margins'][name]['margin']:.4f} | {vds - vdsat:.4f} |")
        assert row["margins"][name]["margin"] == pytest.approx(vds - vdsat, abs=0.005), name
        print("the same device read with the other sense must fail the agreement")
        ours = row["points"][row["margins"][name]["point"]][name]
        assert abs((-ours[0] - ours[1]) - (vds - vdsat)) > 0.5, name


@pytest.mark.parametrize("text", [None, "{not json", json.dumps({"corners": [{"corner": "ss", "t_dh_ns": 280.0,
                                                                              "t_dl_ns": 270.0}]})])
def test_a_missing_garbled_or_short_delay_table_fails(tmp_path, block_netlist, text):
    delays = tmp_path / "delay.json"
    if text is not None:
        delays.write_text(text)
    specification = spec.load(ROOT / "signoff" / "relax_osc.limits.toml")
    with pytest.raises(InputError, match="comparator table"):
        region.run(block_netlist, specification, tmp_path, ["tt"], delays=delays)
