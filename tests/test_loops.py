"""Bias loop question of abiwake.loops"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from abiwake import celltest, loops, ngspice, spec
from abiwake.errors import InputError, ToolError, UndecidedError
from shared_run import once
from test_fault_startup import PATCH, schematic_copy
from test_rails import raw_text

ROOT = Path(__file__).resolve().parent.parent
LIVE = 80e-9
LIMIT = 10e-9
CURRENTS = np.logspace(-12, -5, 701)

NETLIST = """* extracted style, drain and source swapped on some devices
.subckt beta_bias VDD VSS pbias nbias vhigh vlow
X0 VDD pbias pbias VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X1 VDD pbias nbias VDD sky130_fd_pr__pfet_g5v0d10v5 w=2
+ l=8
X2 VSS nbias nbias VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 w=10 l=2
X3 pbias nbias rb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
X4 VSS x pbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X5 x nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
C0 nbias VSS 1f
.ends
"""


def sweep(with_out, without_out=None, current_in=CURRENTS):
    """A checked sweep of hand-made arrays, the nbias voltage a plain ramp."""
    without_out = with_out if without_out is None else without_out
    vectors = {}
    for side, out in (("with", with_out), ("without", without_out)):
        names = loops.vector_names(side)
        vectors.update({names[0]: current_in, names[1]: out, names[2]: np.linspace(0.1, 1.0, len(current_in))})
    return loops.checked_sweep(vectors)


def live_loop(slope=0.5, margin=None, live=LIVE):
    """I_out with one crossing at live of the given slope, and I_out - I_in held at margin below 20 nA."""
    out = live + slope * (CURRENTS - live)
    if margin is not None:
        low = CURRENTS < 20e-9
        out[low] = CURRENTS[low] + margin
    return out


def faults_of(with_out, without_out=None):
    return loops.answer(sweep(with_out, without_out), LIMIT)


# Devices and copies

def test_devices_found_by_their_connections():
    loop = loops.loop_devices(NETLIST)
    assert (loop.mirrors, loop.diodes, loop.injectors) == (("X1",), ("X2",), ("X4",))


def test_a_missing_mirror_diode_or_port_fails():
    with pytest.raises(InputError, match="mirror output"):
        loops.loop_devices(NETLIST.replace("X1 VDD pbias nbias", "X1 VDD pbias other"))
    with pytest.raises(InputError, match="diode"):
        loops.loop_devices(NETLIST.replace("X2 VSS nbias nbias", "X2 VSS nbias other"))
    with pytest.raises(InputError, match="nbias"):
        loops.loop_devices(NETLIST.replace(" nbias vhigh vlow\n", " vhigh vlow\n", 1))


def test_an_opened_injector_is_left_to_the_escape_margin():
    assert loops.loop_devices(NETLIST.replace("X4 VSS x pbias", "X4 VSS x injector_open")).injectors == ()


def test_copy_breaks_the_loop_at_nbias():
    loop = loops.loop_devices(NETLIST)
    opened = loops.broken_copy(NETLIST, loop, "opened", open_injector=True).splitlines()
    kept = loops.broken_copy(NETLIST, loop, "kept", open_injector=False).splitlines()
    print("\n".join(opened))
    assert opened[0] == ".subckt opened VDD VSS pbias nbias vhigh vlow mirror replica"
    assert "X1 VDD pbias mirror VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8" in opened
    assert "X2_replica VSS replica replica VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 w=10 l=2" in opened
    assert "X4 VSS x injector_open VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1" in opened
    assert "X4 VSS x pbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1" in kept
    assert opened[-1] == kept[-1] == ".ends"


# Crossings

def test_slope_just_under_and_over_one():
    figures, faults = faults_of(live_loop(0.99, margin=20e-9))
    assert figures["slope"] == pytest.approx(0.99) and faults == []
    figures, faults = faults_of(live_loop(1.01))
    assert figures["slope"] == pytest.approx(1.01)
    assert any("slope" in fault for fault in faults)


def test_one_crossing_against_none_and_two():
    assert faults_of(live_loop(margin=20e-9))[1] == []
    figures, faults = faults_of(CURRENTS + 5e-9)
    print(faults)
    assert figures["live_na"] is None and faults == ["0 crossings of I_out = I_in above 1 nA where exactly one is due "
                                                     "(all crossings: none)"]
    second = live_loop(margin=20e-9)
    second[CURRENTS > 1e-6] = CURRENTS[CURRENTS > 1e-6] * 1.2
    figures, faults = faults_of(second)
    assert len(figures["crossings"]) == 2 and figures["escape_na"] is None
    assert faults[0].startswith("2 crossings")


def test_crossing_just_below_one_nanoampere():
    figures, faults = faults_of(live_loop(live=0.95e-9))
    assert figures["crossings"][0]["current_na"] == pytest.approx(0.95, rel=1e-3)
    assert figures["live_na"] is None and faults[0].startswith("0 crossings")
    figures, _ = faults_of(live_loop(live=1.05e-9))
    assert figures["live_na"] == pytest.approx(1.05, rel=1e-3)


def test_a_sample_on_the_crossing_is_undecided():
    with pytest.raises(UndecidedError, match="exactly"):
        loops.crossings([1.0, 2.0, 3.0], [1.5, 2.0, 2.5])


# Agreement and escape

def test_agreement_just_inside_and_past_one_percent():
    with_out = live_loop(margin=20e-9)
    figures, faults = faults_of(with_out, with_out * 1.0099)
    assert figures["agreement_pct"] == pytest.approx(0.99) and faults == []
    figures, faults = faults_of(with_out, with_out * 1.0101)
    assert figures["agreement_pct"] == pytest.approx(1.01)
    assert faults and "differ by 1.01 %" in faults[0]


def test_escape_margin_just_under_and_over_ten_nanoamperes():
    figures, faults = faults_of(live_loop(margin=10.1e-9))
    assert figures["escape_na"] == pytest.approx(10.1) and faults == []
    figures, faults = faults_of(live_loop(margin=9.9e-9))
    assert figures["escape_na"] == pytest.approx(9.9)
    assert faults and "escape margin is 9.9 nA" in faults[0]


def test_escape_margin_without_the_branch_fails():
    print("a loop gain of 8 at low current crosses nowhere near zero, yet leaves no escape margin")
    without = np.minimum(8 * CURRENTS, live_loop())
    figures, faults = faults_of(without)
    assert figures["live_na"] == pytest.approx(LIVE * 1e9, rel=1e-3)
    assert figures["escape_na"] == pytest.approx(7e-3, rel=1e-3)
    assert any("escape margin" in fault for fault in faults)


@pytest.mark.parametrize("margins, least, at", [
    ((12, 20, 30, 40, 50), 12, 1e-12),
    ((50, 40, 30, 20, 12), 12, 1e-8),
    ((30, 20, 11, 40, 50), 11, 1e-10),
])
def test_escape_picks_the_least_in_either_order(margins, least, at):
    current_in = np.array([1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7])
    current_out = current_in + np.array(margins + (0,)) * 1e-9
    margin, current = loops.escape(current_in, current_out, 1e-7)
    assert margin == pytest.approx(least * 1e-9) and current == pytest.approx(at)


def test_escape_reads_the_end_between_samples():
    current_in = np.array([1e-12, 1e-10, 1e-8, 1e-6])
    current_out = current_in + np.array([40e-9, 30e-9, 10e-9, 0.0])
    print("the end at 1 nA lies halfway in log between 30.1 and 20 nA of I_out, and 10 nA at 10 nA lies past it")
    margin, current = loops.escape(current_in, current_out, 1e-8)
    assert current == pytest.approx(1e-9) and margin == pytest.approx(24.05e-9)


def test_escape_limit_comes_from_the_specification(spec_path):
    assert loops.escape_limit(spec.load(spec_path)) == pytest.approx(10e-9)


# Sweep files

def test_missing_or_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(ToolError, match="no data"):
        loops.read_sweep(tmp_path / "sweep.txt")
    names = [name for side in loops.SIDES for name in loops.vector_names(side)]
    rows = [" ".join(["v-sweep", *names])]
    rows += [" ".join(f"{value:.6e}" for value in (index * 1e-3, current, current, 0.5, current, current, 0.5))
             for index, current in enumerate(CURRENTS)]
    good = tmp_path / "good.txt"
    good.write_text("\n".join(rows) + "\n")
    assert len(loops.read_sweep(good)["i(vin_with)"]) == len(CURRENTS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows[:300] + [rows[300].replace("e-", "x-", 1)] + rows[301:]) + "\n")
    with pytest.raises(ToolError, match="not a row of numbers"):
        loops.read_sweep(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[:600]) + "\n")
    with pytest.raises(ToolError, match="short of"):
        loops.read_sweep(short)
    unnamed = tmp_path / "unnamed.txt"
    unnamed.write_text("\n".join([rows[0].replace("i(vout_without)", "i(vout_other)")] + rows[1:]) + "\n")
    with pytest.raises(ToolError, match="i\\(vout_without\\)"):
        loops.read_sweep(unnamed)


# Reading one corner's run

CLEAN_LOG = "Circuit: * bias loop of beta_bias broken at nbias, tt\nNo. of Data Rows : 701\n"


def sweep_rows(repeat=None):
    names = [name for side in loops.SIDES for name in loops.vector_names(side)]
    rows = [" ".join(["v-sweep", *names])]
    for index, current in enumerate(CURRENTS):
        rows.append(" ".join(f"{value:.6e}" for value in (index * 1e-3, current, live_loop()[index], 0.5, current,
                                                            live_loop()[index], 0.5)))
        if index == repeat:
            rows.append(rows[-1])
    return "\n".join(rows) + "\n"


def corner_run(folder, rows=None, top=3.3):
    """A corner's run folder as the template leaves it: the raw file of every node and the sweep table."""
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(v-sweep)", "v(control)", "v(pbias_with)", "v(xwith.rb)", "i(vin_with)"]
    kinds = ["voltage", "voltage", "voltage", "voltage", "current"]
    points = [[0.0, 0.0, 2.2, 0.08, 1e-12], [0.001, 0.001, 2.1, 0.09, 1.02e-12], [0.002, 0.002, top, 0.09, 1e-5]]
    (folder / f"{loops.SWEEP}.raw").write_text(raw_text(names, points, kinds))
    (folder / f"{loops.SWEEP}.txt").write_text(sweep_rows() if rows is None else rows)
    return folder


def test_a_corner_run_reads_its_sweep(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    measured = loops.read(CLEAN_LOG, corner_run(tmp_path / "tt"), corner)
    assert len(measured["i(vin_with)"]) == len(CURRENTS)
    assert loops.answer(measured, LIMIT)[1] == []


def test_a_missing_model_line_fails_the_corner(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    log = CLEAN_LOG + "Warning: can't find model 'sky130_fd_pr__pfet_g5v0d10v5' from line\n"
    with pytest.raises(ToolError, match="model is missing"):
        loops.read(log, corner_run(tmp_path / "tt"), corner)


def test_a_repeated_point_fails_the_corner(tmp_path, spec_path):
    print("a sweep point that gave no new result repeats the row before it")
    corner = spec.load(spec_path).corner("tt")
    with pytest.raises(ToolError, match="does not rise"):
        loops.read(CLEAN_LOG, corner_run(tmp_path / "tt", sweep_rows(repeat=350)), corner)


def test_a_node_just_past_the_rails_fails_the_corner(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    loops.read(CLEAN_LOG, corner_run(tmp_path / "inside", top=3.309), corner)
    with pytest.raises(ToolError, match="pbias_with"):
        loops.read(CLEAN_LOG, corner_run(tmp_path / "outside", top=3.311), corner)


def test_a_corner_without_its_raw_file_fails(tmp_path, spec_path):
    corner = spec.load(spec_path).corner("tt")
    folder = corner_run(tmp_path / "tt")
    (folder / f"{loops.SWEEP}.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        loops.read(CLEAN_LOG, folder, corner)


def test_the_template_holds_both_sides(spec_path, tmp_path):
    netlist = tmp_path / "beta_bias.spice"
    netlist.write_text(NETLIST)
    specification = spec.load(spec_path)
    deck = loops.deck(NETLIST, netlist, spec.CROSSING, specification.kit,
                      loops.loop_devices(NETLIST))
    print(deck)
    lines = deck.splitlines()
    assert lines[0] == "* bias loop of beta_bias broken at nbias, sf_hot_2v5"
    assert ("xwith vdd 0 pbias_with nbias_with vhigh_with vlow_with mirror_with replica_with "
            "beta_bias_with_branch") in lines
    assert "bwithout 0 feed_without i=pow(10, v(control) / 0.1 - 12)" in lines
    assert "dc vcontrol 0 0.7 0.001" in lines and ".temp 85.0" in lines and "vdd vdd 0 2.5" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == ["beta_bias_with_branch",
                                                                                "beta_bias_without_branch"]
    assert any(line.startswith(".nodeset v(pbias_with)=1.400") for line in lines)


def test_a_run_that_cannot_be_made_exits_two(tmp_path, capsys):
    assert loops.main([str(tmp_path / "relax_osc.spice"), "--folder", str(tmp_path / "runs"), "--tables",
                       str(tmp_path)]) == 2
    printed = capsys.readouterr()
    assert "loops PASS" not in printed.out
    for question in loops.QUESTIONS:
        assert f"loops: {question}: " in printed.err and not (tmp_path / f"{question}.json").exists()


def test_unknown_corner_fails(spec_path):
    with pytest.raises(InputError, match="unknown corners nowhere"):
        loops.corners_of(spec.load(spec_path), ["tt", "nowhere"])
    assert [corner.name for corner in loops.corners_of(spec.load(spec_path))][-1] == "sf_hot_2v5"


# The schematic at tt

@pytest.fixture(scope="session")
def schematic(tmp_path_factory):
    """The question at tt on a fresh schematic netlist of beta_bias, since a clean checkout has no build."""
    def command(folder):
        print(f"netlisting beta_bias into {folder}")
        result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "beta_bias", "--output-dir", str(folder),
                                 "--netlist"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        return [sys.executable, "-m", "abiwake.loops", folder / "beta_bias.spice", "--folder", folder / "runs",
                "--tables", folder, "--corners", "tt", "--questions", "bias"], ROOT

    return once(tmp_path_factory, "loops_tt", command)


def test_schematic_answers_at_tt(schematic):
    folder, asked = schematic
    assert asked.returncode == 0, asked.stdout + asked.stderr
    assert "loops PASS" in asked.stdout
    row, = json.loads((folder / "bias.json").read_text())["rows"]
    assert row["corner"] == "tt" and row["faults"] == []
    assert 40 < row["live_na"] < 160 and row["slope"] < 1
    assert (folder / "bias.md").read_text().startswith("| corner |")


def test_escape_margin_against_a_held_operating_point(schematic, spec_path, tmp_path):
    folder, asked = schematic
    assert asked.returncode == 0, asked.stdout + asked.stderr
    row, = json.loads((folder / "bias.json").read_text())["rows"]
    specification = spec.load(spec_path)
    corner = specification.corner("tt")
    netlist = folder / "beta_bias.spice"
    loop = loops.loop_devices(netlist.read_text())

    # Hold nbias of the whole cell where the sweep put it at the least margin
    print(f"holding nbias at {row['escape_nbias_v']:.4f} V, where the sweep reads {row['escape_na']:.4g} nA")
    mirror = " + ".join(f"abs({celltest.current('xbias.' + name, loops.PFET)})" for name in loop.mirrors)
    diode = " + ".join(f"abs({celltest.current('xbias.' + name, loops.NFET)})" for name in loop.diodes)
    injector = " + ".join(f"abs({celltest.current('xbias.' + name, loops.NFET)})" for name in loop.injectors)
    deck = "\n".join([
        "* beta_bias with nbias held", ngspice.library(specification.kit, corner.process), f".include {netlist}",
        f".temp {corner.temp}", ".option gmin=1e-15", f"vdd vdd 0 {corner.vdd}",
        "xbias vdd 0 pbias nbias vhigh vlow beta_bias", f"vhold nbias 0 {row['escape_nbias_v']:.6f}",
        ".control", "set num_threads=1", "op",
        "let held = i(vhold) * 1e9", "echo held_na = $&held",
        f"let copied = ({mirror}) * 1e9", "echo mirror_na = $&copied",
        f"let drained = ({diode}) * 1e9", "echo diode_na = $&drained",
        f"let injected = ({injector}) * 1e9", "echo injector_na = $&injected",
        ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "held")
    figures = ngspice.required_figures((tmp_path / "held.log").read_text(),
                                       ("held_na", "mirror_na", "diode_na", "injector_na"))
    print(f"held source sinks {figures['held_na']:.4g} nA: mirror {figures['mirror_na']:.4g} nA less diode "
          f"{figures['diode_na']:.4g} nA, injector {figures['injector_na']:.4g} nA")
    assert figures["held_na"] == pytest.approx(figures["mirror_na"] - figures["diode_na"], rel=1e-3)
    assert figures["held_na"] == pytest.approx(row["escape_na"], rel=0.05)


# The opened injector

def test_opened_injector_fails_on_the_escape_margin(tmp_path):
    copy = schematic_copy(PATCH, "beta_bias", tmp_path)

    print("sweeping the patched bias loop at tt")
    asked = subprocess.run([sys.executable, "-m", "abiwake.loops", "build/schematic/beta_bias.spice", "--corners", "tt",
                            "--questions", "bias"],
                           cwd=copy, capture_output=True, text=True)
    print(asked.stdout)
    assert asked.returncode == 1, asked.stdout + asked.stderr
    assert "loops FAIL bias tt: the escape margin is" in asked.stdout


# The questions together

def test_an_unknown_question_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        loops.main([str(tmp_path / "relax_osc.spice"), "--questions", "bias,nowhere"])
    assert stopped.value.code == 2
    assert "unknown questions nowhere" in capsys.readouterr().err


def test_plots_need_the_bias_question_at_tt(tmp_path):
    results = {"bias": {"rows": [{"corner": "ss", "live_na": 80.0}]}}
    with pytest.raises(InputError, match="did not run at tt"):
        loops.draw(results, tmp_path / "runs", tmp_path / "figures")


def test_plots_fail_without_the_sweep(tmp_path):
    results = {"bias": {"rows": [{"corner": "tt", "live_na": 80.0}]}}
    with pytest.raises(ToolError):
        loops.draw(results, tmp_path / "runs", tmp_path / "figures")
    assert not (tmp_path / "figures").exists()


def test_live_currents_skip_a_corner_without_a_crossing():
    results = {"rows": [{"corner": "tt", "live_na": 79.0}, {"corner": "ss", "live_na": None}]}
    assert loops.live_currents(results) == {"tt": pytest.approx(79e-9)}
