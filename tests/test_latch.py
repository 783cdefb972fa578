"""SR latch testbench tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import latch, spec, testbench
from abiwake.errors import InputError, ToolError

VDD = 3.3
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


@pytest.fixture(scope="module")
def rendered(cells, spec_path):
    """The deck of the schematic latch at 2.5 V, as its lines."""
    corner = latch.supply_corners(spec.load(spec_path), [2.5])[0]
    return latch.deck(latch.netlists(*cells), corner, "sky130").splitlines()


# Measures, run by ngspice on piecewise-linear stand-ins for the latch's waveforms

def measures():
    return testbench.environment().get_template("sr_latch_measures.j2").module


def measured(folder, waves, stop, lines, figures, step=10e-12):
    """Runs the measure lines on sources that follow the (time, value) corners of each wave and reads the
    figures, each printed from the vector of its name."""
    deck = ["* sr_latch measure check"]
    for node, corners in waves.items():
        deck.append(f"v{node} {node} 0 pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in corners) + ")")
    deck += [".control", "set num_threads=1", f"tran {step:g} {stop:g} 0 {step:g}", "echo point = 1", str(lines)]
    deck += [f"echo {figure} = $&{figure}" for figure in figures]
    deck += [".endc", ".end", ""]
    text = testbench.run("\n".join(deck), folder, "measure")
    return testbench.points(text, figures, "measure check")[0]


def input_pulse(stop=200e-9):
    """An input that rises from 10 to 30 ns and falls from 100 to 120 ns, so it crosses VDD/2 at 20 and 110 ns."""
    return [(0, 0), (10e-9, 0), (30e-9, VDD), (100e-9, VDD), (120e-9, 0), (stop, 0)]


def answer(first, second, rising_first, stop=200e-9, edge=1e-9):
    """An output with 1 ns edges that crosses VDD/2 at first and again at second."""
    start, end = (0.0, VDD) if rising_first else (VDD, 0.0)
    return [(0, start), (first - edge / 2, start), (first + edge / 2, end), (second - edge / 2, end),
            (second + edge / 2, start), (stop, start)]


def scaled(corners, factor):
    return [(time, value * factor) for time, value in corners]


def edge_delay(folder, source, out, source_rising, out_rising, start=0.0):
    lines = measures().edge_delay("found", "v(source)", source_rising, "v(out)", out_rising, VDD, start)
    return measured(folder, {"source": source, "out": out}, 200e-9, lines, ["found"])["found"]


@pytest.mark.parametrize("lag, lead", [(0.4e-9, 1.2e-9), (1.2e-9, 0.4e-9)])
def test_delay_in_both_directions(tmp_path, lag, lead):
    print(f"an inverting output {lag * 1e9:.1f} ns behind the rising input and {lead * 1e9:.1f} ns behind the falling one")
    out = answer(20e-9 + lag, 110e-9 + lead, rising_first=False)
    assert edge_delay(tmp_path, input_pulse(), out, True, False) == pytest.approx(lag, abs=1e-12)
    assert edge_delay(tmp_path, input_pulse(), out, False, True) == pytest.approx(lead, abs=1e-12)

    print("the same for an output that follows the input")
    out = answer(20e-9 + lag, 110e-9 + lead, rising_first=True)
    assert edge_delay(tmp_path, input_pulse(), out, True, True) == pytest.approx(lag, abs=1e-12)
    assert edge_delay(tmp_path, input_pulse(), out, False, False) == pytest.approx(lead, abs=1e-12)


def test_delay_is_negative_when_the_output_leads(tmp_path):
    print("an output that falls 3 ns before the input reaches VDD/2, after the input has left its rail")
    out = answer(17e-9, 110e-9, rising_first=False)
    assert edge_delay(tmp_path, input_pulse(), out, True, False) == pytest.approx(-3e-9, abs=1e-12)


def test_input_above_its_onset_is_searched_from_the_start(tmp_path):
    print("an input that starts at 20 % of VDD never passes 10 %, so an output falling at 5 ns answers it")
    source = [(0, 0.2 * VDD), (10e-9, 0.2 * VDD), (30e-9, VDD), (200e-9, VDD)]
    out = answer(5e-9, 150e-9, rising_first=False)
    assert edge_delay(tmp_path, source, out, True, False) == pytest.approx(5e-9 - 17.5e-9, abs=1e-12)


def test_output_before_the_input_moves_is_no_answer(tmp_path):
    print("the input passes 10 % of VDD at 12 ns, and an output that falls at 11 ns does not answer it")
    out = answer(11e-9, 110e-9, rising_first=False)
    with pytest.raises(ToolError, match="found_span"):
        edge_delay(tmp_path, input_pulse(), out, True, False)


def test_delay_without_its_events_fails(tmp_path):
    out = answer(21e-9, 111e-9, rising_first=False)
    print("an input that never reaches VDD/2, and one that does not rise after 150 ns")
    with pytest.raises(ToolError, match="found_in"):
        edge_delay(tmp_path, scaled(input_pulse(), 0.4), out, True, False)
    with pytest.raises(ToolError, match="found_in"):
        edge_delay(tmp_path, input_pulse(), out, True, False, start=150e-9)

    print("an output that never falls")
    with pytest.raises(ToolError, match="found_span"):
        edge_delay(tmp_path, input_pulse(), [(0, VDD), (200e-9, VDD)], True, False)

    print("an output that falls only after the input has fallen back is no answer either")
    late = answer(115e-9, 150e-9, rising_first=False)
    with pytest.raises(ToolError, match="passes only after the source has crossed back"):
        edge_delay(tmp_path, input_pulse(), late, True, False)


@pytest.mark.parametrize("rise, fall", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_rise_and_fall_times_in_both_orders(tmp_path, rise, fall):
    print(f"a linear CLK rise of {rise * 1e9:g} ns and fall of {fall * 1e9:g} ns, rail to rail")
    clk = [(0, 0), (10e-9, 0), (10e-9 + rise, VDD), (50e-9, VDD), (50e-9 + fall, 0), (80e-9, 0)]
    lines = (measures().transition("rising", "v(clk)", VDD, True, 0.0)
             + measures().transition("falling", "v(clk)", VDD, False, 0.0))
    found = measured(tmp_path, {"clk": clk}, 80e-9, lines, ["rising", "falling"])
    assert found["rising"] == pytest.approx(0.8 * rise, abs=1e-12)
    assert found["falling"] == pytest.approx(0.8 * fall, abs=1e-12)

    print("no rising edge after 60 ns")
    with pytest.raises(ToolError, match="late_in"):
        measured(tmp_path, {"clk": clk}, 80e-9, measures().transition("late", "v(clk)", VDD, True, 60e-9), ["late"])


# Charge

PERIOD = 10e-6


def supply_train(periods=3, peak=50e-6, width=20e-9, floor=1e-9):
    """A floor current with a triangular pulse at 1 and 6 us of every period, in A as volts."""
    corners = [(0.0, floor)]
    for number in range(periods):
        for at in (1e-6, 6e-6):
            begin = number * PERIOD + at
            corners += [(begin, floor), (begin + width / 2, floor + peak), (begin + width, floor)]
    return corners + [(periods * PERIOD, floor)]


def test_charge_of_a_known_pulse_train(tmp_path):
    print("two triangles of 50 uA by 20 ns (0.5 pC each) and 1 nA for 10 us: 1.01 pC in each period")
    lines = (measures().supply("v(draw)", VDD, PERIOD, PERIOD, 1e-13, 98e3)
             + measures().integral("whole", "v(draw)", 0.0, 3 * PERIOD) + "let total = whole\n")
    figures = ["charge_pc", "clk_load_pc", "cell_pc", "mean_na", "total"]
    found = measured(tmp_path, {"draw": supply_train()}, 3 * PERIOD, lines, figures, step=1e-9)
    assert found["charge_pc"] == pytest.approx(1.01, rel=1e-5)
    assert found["clk_load_pc"] == pytest.approx(0.33)
    assert found["cell_pc"] == pytest.approx(0.68, rel=1e-5)
    assert found["mean_na"] == pytest.approx(1.01e-12 * 98e3 * 1e9, rel=1e-5)
    assert found["total"] == pytest.approx(3.03e-12, rel=1e-5)


def test_charge_outside_the_run_fails(tmp_path):
    print("a run of one period has no whole period after the first")
    lines = measures().supply("v(draw)", VDD, PERIOD, PERIOD, 1e-13, 98e3)
    with pytest.raises(ToolError, match="outside the run"):
        measured(tmp_path, {"draw": supply_train(periods=1)}, PERIOD, lines, ["charge_pc"], step=1e-9)


def test_mean_of_a_step(tmp_path):
    print("a 1 ns step from 0 to 1 V centred on 30 ns, read from 10 to 60 ns: 0.6 V")
    lines = measures().mean("level", "v(step)", 10e-9, 60e-9)
    assert measured(tmp_path, {"step": [(0, 0), (29.5e-9, 0), (30.5e-9, 1), (80e-9, 1)]}, 80e-9, lines,
                    ["level"])["level"] == pytest.approx(0.6, rel=1e-5)
    with pytest.raises(ToolError, match="outside the run"):
        measured(tmp_path, {"step": [(0, 0), (80e-9, 1)]}, 80e-9, measures().mean("late", "v(step)", 50e-9, 90e-9),
                 ["late"])


# Deck

def source(lines, name):
    """The words of a source's pulse or pwl, and the word after it."""
    line = next(line for line in lines if line.startswith(f"{name} "))
    inside, after = line[line.index("(") + 1:line.rindex(")")], line[line.rindex(")") + 1:]
    return re.findall(r"\{[^}]*\}|[^\s{}]+", inside), after.strip()


def value(word, both):
    """A number of the deck, with an expression in the drive parameter both worked out."""
    if word.startswith("{"):
        return eval(word.strip("{}"), {"__builtins__": {}}, {"both": both})
    return float(word)


def pwl_levels(words, at, both):
    return np.interp(at, [value(word, both) for word in words[0::2]], [value(word, both) for word in words[1::2]])


def test_both_asserted_schedule(rendered):
    print("each input holds the level of its phase at the sampling window in drive 1, and its pulse waits 1 s")
    vdd = 2.5
    for node, column in (("vset", 1), ("vreset", 2)):
        wave, after = source(rendered, f"{node}_wave")
        assert after == "td={1 - both}" and value("{1 - both}", 1) == 0
        for index, phase in enumerate(latch.PHASES):
            for offset in (0.6e-6, 0.95e-6):
                at = (index + 1) * 1e-6 + offset
                assert pwl_levels(wave, at, 1) == pytest.approx(phase[column] * vdd), phase[0]
        pulse, _ = source(rendered, f"{node}_pulse")
        assert value(pulse[2], 1) > 1
    assert "reset released first" in [phase[0] for phase in latch.PHASES]
    assert "set released first" in [phase[0] for phase in latch.PHASES]


def test_delay_drive_holds_the_schedule_off(rendered):
    print("in drive 0 the phase steps wait 1 s, past the 21 us run")
    for node in ("vset", "vreset"):
        wave, after = source(rendered, f"{node}_wave")
        assert after == "td={1 - both}" and value("{1 - both}", 0) == 1
        assert "alterparam both=1" in rendered[rendered.index("echo drive both"):]
        assert "alterparam" not in "\n".join(rendered[:rendered.index("echo drive both")])


def test_grid_covers_every_edge_of_the_second_period(rendered):
    words, _ = source(rendered, "vgrid")
    corners = np.array([float(word) for word in words[0::2]])
    assert np.all(np.diff(corners) > 0)
    for edge in (11e-6, 11.73e-6, 16e-6, 16.73e-6):
        near = corners[(corners > edge) & (corners < edge + 20e-9 + 10e-9)]
        assert len(near) > 0 and np.max(np.diff(near)) == pytest.approx(50e-12, rel=1e-3), edge


def test_pulses_last_0p75_us_between_their_half_points(rendered):
    for node, at in (("vset_pulse", 1e-6), ("vreset_pulse", 6e-6)):
        (low, high, delay, rise, fall, width, period), _ = source(rendered, node)
        assert (float(low), float(high), value(delay, 0)) == (0, 2.5, pytest.approx(at))
        assert float(width) + (float(rise) + float(fall)) / 2 == pytest.approx(0.75e-6)
        assert float(period) == pytest.approx(10e-6) and float(rise) == pytest.approx(20e-9)


def test_bench_text(rendered):
    text = "\n".join(rendered)
    print("the deck holds the latch on its own ammeter and starts the bias from its nodeset")
    assert rendered[0] == "* sr_latch testbench at tt_2v5"
    assert "vsupply vdd vdd_latch 0" in rendered and "cload clk 0 1e-13" in rendered
    assert "xlatch vdd_latch 0 set reset q qb clk sr_latch" in rendered
    nodeset = next(line for line in rendered if line.startswith(".nodeset"))
    assert "v(xbias.rb)=0.083" in nodeset and "v(q)=0.000" in nodeset and "v(qb)=2.500" in nodeset
    assert "set num_threads=1" in rendered and rendered.count("print all") == 2
    assert "@m.xramp.xmpp.msky130_fd_pr__pfet_g5v0d10v5[id]" in text
    assert "alterparam both=1" in rendered and "reset" in rendered
    print("one operating point and one transient for each drive, on one tran line each")
    assert rendered.count("op") == 2
    assert [line for line in rendered if line.startswith("tran ")] == ["tran 50p 21u 0 5n", "tran 50p 9e-06 0 5n"]
    testbench.check_geometry(text)


def test_supply_corners(spec_path):
    corners = latch.supply_corners(spec.load(spec_path))
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt_2v5", "tt", 2.5, 27.0), ("tt_3v3", "tt", 3.3, 27.0), ("tt_5v0", "tt", 5.0, 27.0)]


# Reading a corner's log

DELAY_VALUES = {"set_qb_fall_ns": 0.41, "set_q_rise_ns": 1.12, "reset_q_fall_ns": 0.40, "reset_qb_rise_ns": 1.15,
                "q_clk_rise_ns": 0.77, "q_clk_fall_ns": 0.94, "set_clk_rise_ns": 1.89, "reset_clk_fall_ns": 1.34,
                "clk_rise_ns": 1.23, "clk_fall_ns": 0.95, "charge_pc": 0.481, "clk_load_pc": 0.33,
                "cell_pc": 0.151, "mean_na": 47.1}


def phase_values(index):
    _, set_level, reset_level, q_due, qb_due = latch.PHASES[index]
    charging = not qb_due
    return {"set": set_level * VDD, "reset": reset_level * VDD, "q": q_due * VDD, "qb": qb_due * VDD,
            "clk": q_due * VDD, "steer_na": 309.0 if charging else 4.1e-29, "dump_na": 0.002 if charging else 309.0,
            "source_na": 309.0, "sink_na": 158.2, "net_na": 150.8 if charging else -158.2}


def drive_log(name, points, nodes=None, op_pbias=2.2, tran_pbias=2.2):
    nodes = nodes or {"vdd": VDD, "pbias": op_pbias, "q": 0.0, "qb": VDD}
    lines = [f"drive {name}", "Circuit: * sr_latch testbench at tt_3v3", "saturation nodes begin"]
    lines += [f"{node} = {value:e}" for node, value in nodes.items()]
    lines += ["vdd#branch = -1.2e-05", "saturation nodes end", f"op_pbias = {op_pbias}",
              "No. of Data Rows : 9001", f"tran_pbias = {tran_pbias}"]
    for number, figures in enumerate(points, 1):
        lines.append(f"point = {number}")
        lines.append(f"meas_{number}            =  1.000000e-09 from=  1.000000e-06 to=  2.000000e-06")
        lines += [f"{figure} = {value:g}" for figure, value in figures.items()]
    return lines


def corner_log(delay=None, phases=None, **changes):
    delay = [DELAY_VALUES] if delay is None else delay
    phases = [phase_values(index) for index in range(len(latch.PHASES))] if phases is None else phases
    return "\n".join(drive_log("delay", delay, **changes) + drive_log("both", phases, **changes)) + "\n"


CORNER = latch.supply_corners(spec.load(ROOT / "signoff" / "relax_osc.limits.toml"), [VDD])[0]


def test_a_corner_log_reads():
    delay_row, both_row = latch.read_corner(corner_log(), CORNER, "deck")
    assert delay_row == {"corner": "tt_3v3", "vdd": VDD, "temp": 27.0, **DELAY_VALUES}
    assert list(delay_row)[3:] == list(latch.DELAY_FIGURES)
    assert [row["phase"] for row in both_row["phases"]] == [phase[0] for phase in latch.PHASES]
    assert both_row["phases"][4]["dump_na"] == 309.0 and both_row["phases"][4]["qb_due"] == 1
    assert latch.judge([both_row]) == []


def test_a_missing_model_fails_the_corner():
    text = corner_log().replace("Circuit:", "Warning: can't find model 'sky130_fd_pr__nfet_g5v0d10v5'\nCircuit:", 1)
    with pytest.raises(ToolError, match="model is missing"):
        latch.read_corner(text, CORNER, "deck")


def test_a_repeated_point_fails_the_corner():
    print("a phase whose figures repeat the phase before, as when its analysis failed")
    phases = [phase_values(index) for index in range(len(latch.PHASES))]
    phases[2] = phases[1]
    with pytest.raises(ToolError, match="point 3 gave no new result"):
        latch.read_corner(corner_log(phases=phases), CORNER, "deck")
    print("the delay run repeating its point, and the both-asserted run printing its first point twice")
    with pytest.raises(ToolError, match="point 2 gave no new result"):
        latch.read_corner(corner_log(delay=[DELAY_VALUES, DELAY_VALUES]), CORNER, "deck")
    with pytest.raises(ToolError, match="point 1 comes where point 2 is due"):
        latch.read_corner(corner_log().replace("point = 2", "point = 1", 1), CORNER, "deck")
    with pytest.raises(ToolError, match="2 points where one is due"):
        latch.read_corner(corner_log(delay=[DELAY_VALUES, dict(DELAY_VALUES, mean_na=47.2)]), CORNER, "deck")


@pytest.mark.parametrize("figure", ["set_qb_fall_ns", "clk_fall_ns", "charge_pc", "mean_na"])
def test_a_missing_or_garbled_delay_figure_fails(figure):
    with pytest.raises(ToolError, match=f"printed no {figure}"):
        latch.read_corner(corner_log(delay=[{key: value for key, value in DELAY_VALUES.items() if key != figure}]),
                          CORNER, "deck")
    for garbled, message in (("nan", "nan"), ("0.41ns", "not a number")):
        text = re.sub(rf"^{figure} = .*$", f"{figure} = {garbled}", corner_log(), flags=re.M)
        with pytest.raises(ToolError, match=message):
            latch.read_corner(text, CORNER, "deck")


@pytest.mark.parametrize("figure", latch.PHASE_FIGURES)
def test_a_missing_phase_figure_fails(figure):
    phases = [phase_values(index) for index in range(len(latch.PHASES))]
    del phases[5][figure]
    with pytest.raises(ToolError, match=f"point 6 printed no {figure}"):
        latch.read_corner(corner_log(phases=phases), CORNER, "deck")


def test_a_missing_phase_fails():
    phases = [phase_values(index) for index in range(len(latch.PHASES) - 1)]
    with pytest.raises(ToolError, match="7 phases where 8 are due"):
        latch.read_corner(corner_log(phases=phases), CORNER, "deck")


def test_missing_or_swapped_drives_fail():
    text = corner_log()
    both = text.index("drive both")
    for broken in (text[:both], text[both:], text[both:] + text[:both]):
        with pytest.raises(ToolError, match="delay and both runs"):
            latch.read_corner(broken, CORNER, "deck")


def test_an_error_line_fails_the_corner():
    text = corner_log().replace("No. of Data Rows", "Error: measure  set_qb_fall_out  when(WHEN) : out of interval\n"
                                                    "No. of Data Rows", 1)
    with pytest.raises(ToolError, match="out of interval"):
        latch.read_corner(text, CORNER, "deck")


def test_a_node_outside_the_rails_fails_the_corner():
    print("a node 10 mV past VDD passes, and one 11 mV past fails")
    latch.read_corner(corner_log(nodes={"vdd": VDD, "xbias.rb": VDD + 0.0099}), CORNER, "deck")
    with pytest.raises(ToolError, match="outside the rails"):
        latch.read_corner(corner_log(nodes={"vdd": VDD, "xbias.rb": VDD + 0.011}), CORNER, "deck")
    with pytest.raises(ToolError, match="outside the rails"):
        latch.read_corner(corner_log(nodes={"vdd": VDD, "xbias.rb": -9000.0}), CORNER, "deck")
    with pytest.raises(ToolError, match="no node voltages"):
        latch.read_corner(corner_log().replace("saturation nodes end", "nodes end"), CORNER, "deck")


@pytest.mark.parametrize("shift", [0.0099, -0.0099])
def test_transient_start_just_inside_and_past(shift):
    print(f"the transient starting {shift * 1000:+.1f} mV from the operating point's pbias, then just past 10 mV")
    latch.read_corner(corner_log(op_pbias=2.2, tran_pbias=2.2 + shift), CORNER, "deck")
    with pytest.raises(ToolError, match="away from the operating point"):
        latch.read_corner(corner_log(op_pbias=2.2, tran_pbias=2.2 + shift * 1.02), CORNER, "deck")
    with pytest.raises(ToolError, match="printed no tran_pbias"):
        latch.read_corner(corner_log().replace("tran_pbias = 2.2", "tran_pbias"), CORNER, "deck")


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
    for garbled in (float("nan"), "0.1", None, True):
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


# Agreement with an earlier run

def tables(changes=None):
    """The JSON of a run at 3.3 V, with figures replaced by {(phase or None, figure): value}."""
    delay = {"corner": "tt_3v3", "vdd": VDD, "temp": 27.0, **DELAY_VALUES}
    phases = [{"phase": latch.PHASES[index][0], **phase_values(index)} for index in range(len(latch.PHASES))]
    for (name, figure), value in (changes or {}).items():
        row = delay if name is None else next(row for row in phases if row["phase"] == name)
        row[figure] = value
    return {"delays": [delay], "both": [{"corner": "tt_3v3", "vdd": VDD, "phases": phases}]}


def test_every_figure_is_compared():
    rows = latch.agreement(tables(), tables())
    assert len(rows) == len(latch.DELAY_FIGURES) + len(latch.PHASES) * len(latch.PHASE_FIGURES)
    assert latch.disagreements(rows) == []


@pytest.mark.parametrize("phase, figure, old, inside, past", [
    (None, "set_qb_fall_ns", 0.41, 0.4109, 0.4111),
    (None, "clk_load_pc", 0.33, 0.3300009, 0.3300011),
    (None, "charge_pc", 0.481, 0.481 + 0.000480, 0.481 + 0.000482),
    (None, "cell_pc", 0.151, 0.151 - 0.000480, 0.151 - 0.000482),
    (None, "mean_na", 47.1, 47.1 + 0.0470, 47.1 + 0.0472),
    ("set", "q", VDD, VDD - 0.00099, VDD - 0.00101),
    ("set", "steer_na", 309.0, 309.0 + 0.3099, 309.0 + 0.3101),
    ("set", "dump_na", 0.002, 0.002 + 0.0010019, 0.002 + 0.0010021),
])
def test_tolerance_just_inside_and_past(phase, figure, old, inside, past):
    print(f"{figure} moving from {old} to {inside}, then to {past}, and the same the other way round")
    base = tables({(phase, figure): old})
    assert latch.disagreements(latch.agreement(base, tables({(phase, figure): inside}))) == []
    faults = latch.disagreements(latch.agreement(base, tables({(phase, figure): past})))
    assert len(faults) == 1 and figure in faults[0]
    mirrored = 2 * old - past
    assert len(latch.disagreements(latch.agreement(base, tables({(phase, figure): mirrored})))) == 1


@pytest.mark.parametrize("garbled", [None, float("nan"), "0.41", True])
def test_a_missing_or_garbled_figure_fails_the_comparison(garbled):
    broken = tables()
    broken["delays"][0]["set_q_rise_ns"] = garbled
    with pytest.raises(ToolError, match="set_q_rise_ns"):
        latch.agreement(tables(), broken)
    with pytest.raises(ToolError, match="set_q_rise_ns"):
        latch.agreement(broken, tables())
    del broken["delays"][0]["set_q_rise_ns"]
    with pytest.raises(ToolError, match="lacks set_q_rise_ns"):
        latch.agreement(tables(), broken)


def test_runs_that_do_not_pair_fail_the_comparison():
    other = tables()
    other["delays"][0]["corner"] = "tt_5v0"
    with pytest.raises(ToolError, match="do not pair"):
        latch.agreement(tables(), other)
    other = tables()
    other["both"][0]["phases"].reverse()
    with pytest.raises(ToolError, match="do not pair"):
        latch.agreement(tables(), other)
    other = tables()
    other["both"][0]["phases"].pop()
    with pytest.raises(ToolError, match="8 and 7"):
        latch.agreement(tables(), other)
    with pytest.raises(ToolError, match="no delay rows"):
        latch.agreement({"both": []}, tables())


def test_compare_from_the_command_line(tmp_path, capsys):
    old, new = tmp_path / "old.json", tmp_path / "latch.json"
    old.write_text(json.dumps(tables()))
    new.write_text(json.dumps(tables({("reset", "net_na"): -158.2 + 0.17})))
    print("a net current 0.17 nA off, past its tolerance of 0.16 nA")
    assert latch.main(["--compare", str(old), "--table", str(tmp_path / "latch")]) == 1
    table = (tmp_path / "latch.compare.rst").read_text().splitlines()
    assert len(table) == 4 + len(latch.DELAY_FIGURES) + len(latch.PHASES) * len(latch.PHASE_FIGURES)
    assert "latch FAIL tt_3v3: reset: net_na moved" in capsys.readouterr().out
    new.write_text(json.dumps(tables()))
    assert latch.main(["--compare", str(old), "--table", str(tmp_path / "latch")]) == 0
    assert latch.main(["--compare", str(tmp_path / "absent.json"), "--table", str(tmp_path / "latch")]) == 2
    new.write_text("{")
    assert latch.main(["--compare", str(old), "--table", str(tmp_path / "latch")]) == 2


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


# Command line

def test_missing_input_exits_with_two(tmp_path, capsys, cells):
    latch_path = cells[0]
    assert latch.main([str(tmp_path / "absent.spice"), "--folder", str(tmp_path), "--table",
                       str(tmp_path / "latch")]) == 2
    assert "missing" in capsys.readouterr().err
    for garbled in ("3.3,x", "0", "3.3,3.3", "nan"):
        assert latch.main([str(latch_path), "--supplies", garbled, "--folder", str(tmp_path)]) == 2, garbled
    assert not (tmp_path / "latch.json").exists()
    with pytest.raises(SystemExit) as stop:
        latch.main(["--folder", str(tmp_path)])
    assert stop.value.code == 2


def test_ngspice_failure_exits_with_two(tmp_path, capsys, cells):
    latch_path, ramp_path, bias_path = cells
    print("a latch on a model the kit does not have must stop the run")
    broken = tmp_path / "sr_latch.spice"
    broken.write_text(latch_path.read_text().replace("XMNC2 CLK clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5",
                                                "XMNC2 CLK clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v9"))
    assert latch.main([str(broken), "--ramp", str(ramp_path), "--bias", str(bias_path), "--supplies", "3.3",
                       "--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "latch")]) == 2
    assert "model is missing" in capsys.readouterr().err
    assert not (tmp_path / "latch.json").exists()


def test_module_at_3v3(tmp_path, cells):
    latch_path, ramp_path, bias_path = cells
    print("running the deck of the schematic latch at 3.3 V")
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
    assert (tmp_path / "runs" / "tt_3v3" / "sr_latch.log").is_file()
