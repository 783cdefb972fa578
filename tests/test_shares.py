"""Current shares run tests on stand-in cells of known current"""

import subprocess
import sys

import numpy as np
import pytest

from abiwake import shares, spec, testbench, waves
from abiwake.errors import InputError, MeasureError, ToolError
from standin import BENCHES

ROOT = BENCHES.parent
PERIOD = 10e-6
TT = spec.Corner("tt", "tt", 3.3, 27.0)

# Each cell draws a known current from VDD, and each comparator a 1 uA pulse for 1 us of every period
CELLS = f"""
.subckt beta_bias VDD VSS pbias nbias vhigh vlow
ibias VDD VSS 200n
rpbias pbias VSS 1meg
rnbias nbias VSS 1meg
rvhigh vhigh VSS 1meg
rvlow vlow VSS 1meg
.ends
.subckt timing_ramp VDD VSS pbias nbias qb ramp
iramp VDD VSS 300n
rramp ramp VSS 1meg
.ends
.subckt comparator VDD VSS pbias inp inn out
itail VDD VSS 300n
ioutput VDD VSS pulse(0 1u 3u 1n 1n 1u {PERIOD:g})
rout out VSS 1meg
.ends
.subckt sr_latch VDD VSS set reset q qb CLK
ilatch VDD VSS 50n
vclock CLK VSS pulse(3.3 0 5u 10n 10n 5u {PERIOD:g})
rq q VSS 1meg
rqb qb VSS 1meg
.ends
"""


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """The instance lines of the design's relax_osc, rendered and netlisted from its schematic."""
    folder = tmp_path_factory.mktemp("shares_netlists")
    print("netlisting relax_osc and its cells")
    result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "beta_bias", "comparator", "timing_ramp",
                             "sr_latch", "relax_osc", "--output-dir", str(folder), "--netlist"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    body = (folder / "relax_osc.spice").read_text().split(".subckt relax_osc ", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines() if line[:1].lower() == "x"]


@pytest.fixture(scope="module")
def known(tmp_path_factory, placed):
    """A run of the shares deck on stand-in cells, wired as the design's top schematic is."""
    folder = tmp_path_factory.mktemp("shares")
    top = "\n".join([".subckt relax_osc VDD VSS CLK"] + [" ".join(words) for words in placed] + [".ends"])
    print("running the shares deck on stand-in cells of known current")
    testbench.run(shares.deck(TT, [CELLS, top]), folder, shares.RUN)
    return folder


def test_known_currents_read_right(known):
    figures = shares.measure(known, 3.3)
    expected = {"bias_ua": 0.2, "ramp_ua": 0.3, "upper_ua": 0.4, "lower_ua": 0.4, "latch_ua": 0.05}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=2e-3), name
    assert figures["idd_ua"] == pytest.approx(1.35, rel=2e-3)
    assert figures["parts_ua"] == pytest.approx(figures["idd_ua"], rel=1e-6)
    assert figures["upper_tail_ua"] == pytest.approx(0.3, rel=2e-3)
    assert figures["lower_output_pc"] == pytest.approx(1.0, rel=5e-3)
    assert figures["latch_pc"] == pytest.approx(0.5, rel=5e-3)


def test_the_copy_is_wired_as_the_top(placed):
    copy = {}
    for line in shares.CIRCUIT.splitlines():
        words = line.split()
        if words and words[0].lower() in ("xbias", "xramp", "xupper", "xlower", "xlatch"):
            nets = ["VDD" if word.startswith("copy_vdd") else "VSS" if word == "0" else word.removeprefix("copy_")
                    for word in words[1:-1]]
            copy[words[0].lower()] = (nets, words[-1])
    design = {words[0].lower(): (words[1:-1], words[-1]) for words in placed}
    for name, (nets, cell) in design.items():
        nets = ["clk" if net == "CLK" else net for net in nets]
        assert copy.pop(name) == (nets, cell), name
    assert not copy


def test_each_part_has_its_own_ammeter():
    for part in shares.PARTS:
        assert f"v{part} copy_vdd copy_vdd_{part} 0" in shares.CIRCUIT
        assert f"x{part} copy_vdd_{part} 0 " in shares.CIRCUIT


def test_the_deck_carries_the_corner():
    deck = shares.deck(spec.Corner("ss_cold", "ss", 3.3, -40.0), [".lib models ss"])
    assert deck.startswith("* shares")
    assert ".temp -40\n" in deck and ".param vdd=3.3\n" in deck and ".lib models ss\n" in deck


def steady(copy_scale=1.0):
    times = np.linspace(0, 75e-6, 75001)
    clock = np.where((times % PERIOD) < PERIOD / 2, 0.0, 3.3)
    columns = {"time": times, "v(clk)": clock, "v(copy_clk)": clock, "i(vdd)": np.full_like(times, -1.0e-6)}
    for part in shares.PARTS:
        columns[f"i(v{part})"] = np.full_like(times, 0.2e-6 * copy_scale)
    return columns


def test_parts_that_do_not_add_up_fail():
    assert shares.shares(steady(), 3.3)["parts_ua"] == pytest.approx(1.0)
    assert shares.shares(steady(1.009), 3.3)["idd_ua"] == pytest.approx(1.0)
    assert shares.shares(steady(0.991), 3.3)["parts_ua"] == pytest.approx(0.991)
    with pytest.raises(MeasureError, match="not wired as the block"):
        shares.shares(steady(1.011), 3.3)
    with pytest.raises(MeasureError, match="not wired as the block"):
        shares.shares(steady(0.989), 3.3)


def test_a_dead_block_reads_its_last_stretch():
    columns = steady()
    columns["v(clk)"] = columns["v(copy_clk)"] = np.zeros_like(columns["time"])
    columns["i(vdd)"] = np.where(columns["time"] < 45e-6, -5e-6, -1e-6)
    figures = shares.shares(columns, 3.3)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["upper_output_pc"] == 0 and figures["latch_pc"] == 0


@pytest.mark.parametrize("dead", ["v(clk)", "v(copy_clk)"])
def test_a_copy_that_oscillates_alone_or_stops_alone_fails(dead):
    columns = steady()
    columns[dead] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="copy"):
        shares.shares(columns, 3.3)


@pytest.mark.parametrize("dip_first", [True, False])
def test_the_least_stretch_in_both_orders(dip_first):
    # 0.3 uA with a 2 us stretch at 0.25 uA, early or late in the window
    times = np.linspace(0, 40e-6, 40001)
    low = (times > 5e-6) & (times < 7e-6) if dip_first else (times > 30e-6) & (times < 32e-6)
    values = np.where(low, 0.25e-6, 0.3e-6)
    values[(times > 15e-6) & (times < 15.2e-6)] = 0.2e-6
    assert waves.least_mean(times, values, 1e-6, 39e-6, 1e-6) == pytest.approx(0.25e-6, rel=1e-3)


def test_a_stretch_that_does_not_fit_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(InputError, match="does not fit"):
        waves.least_mean(times, np.ones_like(times), 1e-6, 2e-6, 2e-6)
    with pytest.raises(InputError, match="outside"):
        waves.least_mean(times, np.ones_like(times), 1e-6, 12e-6, 1e-6)


def test_a_missing_or_garbled_run_fails(known, tmp_path):
    for path in known.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    text = (tmp_path / "shares.txt").read_text()
    (tmp_path / "shares.txt").write_text(text.replace("i(vlatch)", "i(vother)", 1))
    with pytest.raises(ToolError, match="i\\(vlatch\\)"):
        shares.measure(tmp_path, 3.3)
    (tmp_path / "shares.txt").write_text(text.replace("e-0", "e-0x", 1))
    with pytest.raises(ToolError, match="not a row of numbers"):
        shares.measure(tmp_path, 3.3)
    (tmp_path / "start.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        shares.measure(tmp_path, 3.3)


def test_a_netlist_without_a_cell_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        shares.check_netlist(tmp_path / "relax_osc.spice")
    path = tmp_path / "relax_osc.spice"
    path.write_text(CELLS.replace(".subckt comparator", ".subckt other") + ".subckt relax_osc VDD VSS CLK\n.ends\n")
    with pytest.raises(InputError, match="comparator"):
        shares.check_netlist(path)
    path.write_text(CELLS + ".SUBCKT relax_osc VDD VSS CLK\n.ends\n")
    assert shares.check_netlist(path) == path


def test_the_corners_are_the_idd_rows(spec_path):
    specification = spec.load(spec_path)
    corners = shares.corners_of(specification)
    assert [corner.name for corner in corners] == list(specification.row("idd").corners)
    assert len(corners) == 15 and all(corner.vdd == 3.3 for corner in corners)
    assert [corner.name for corner in shares.corners_of(specification, ["ff_hot", "tt"])] == ["ff_hot", "tt"]
    with pytest.raises(InputError, match="ff_hot_5v0"):
        shares.corners_of(specification, ["tt", "ff_hot_5v0"])


def test_a_run_that_writes_nothing_fails_its_corner(tmp_path, spec_path, monkeypatch):
    # ngspice is replaced by a run that leaves the folder empty
    monkeypatch.setattr(testbench, "run", lambda deck, folder, name: "")
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text(CELLS + ".subckt relax_osc VDD VSS CLK\n.ends\n")
    stem = tmp_path / "table" / "shares"
    status = shares.main(["--netlist", str(netlist), "--spec", str(spec_path), "--folder", str(tmp_path / "runs"),
                          "--table", str(stem), "--corners", "tt,ff_hot"])
    assert status == 1
    text = stem.with_suffix(".md").read_text()
    assert "| tt | - |" in text and text.count("FAIL") == 2 and "PASS" not in text


def test_a_table_keeps_good_and_failed_corners_apart():
    figures = {name: 1.0 for name, _, _ in shares.COLUMNS}
    results = {"netlist": "relax_osc.spice", "rows": [
        {"corner": "tt", "figures": figures, "fault": None},
        {"corner": "ff_hot", "figures": None, "fault": "the copy is not wired as the block"}]}
    lines = shares.table(results, "python -m abiwake.shares").splitlines()
    assert lines[0].startswith("Generated by `python -m abiwake.shares`")
    assert lines[4].startswith("| tt | 1.0000 |") and lines[4].endswith("| PASS |")
    assert lines[5].startswith("| ff_hot | - |") and lines[5].endswith("| FAIL |")
