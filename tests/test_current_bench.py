"""current bench tests on a stand-in block of known current"""

import re

import numpy as np
import pytest

from abiwake import current
from abiwake.errors import ToolError
from standin import BENCHES, clock_block, run_bench
from test_rails import raw_text

PERIOD = 10e-6

# A stand-in block that draws 1 uA steadily and 1 uA more for the first 2 us of every period
BLOCK = clock_block(f"pulse(3.3 0 5u 10n 10n 5u {PERIOD:g})",
                    ["isteady VDD VSS 1u", f"ipulse VDD VSS pulse(0 1u 1u 1n 1n 2u {PERIOD:g})"])


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("current")
    print("running the current bench on a stand-in block of known current")
    run_bench(folder, "current", BLOCK)
    return folder


def test_a_known_current_reads_right(known):
    figures = current.measure(known, 3.3)
    assert list(figures) == ["idd_ua"]
    assert figures["idd_ua"] == pytest.approx(1.2, rel=2e-3)


def test_the_bench_names_no_cell_but_relax_osc():
    text = (BENCHES / "current.spice").read_text()
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    instances = [line.split() for line in body.splitlines() if line[:1].lower() == "x"]
    assert [words[-1] for words in instances] == ["relax_osc"]
    assert ".subckt" not in text.lower()
    for cell in ("beta_bias", "timing_ramp", "comparator", "sr_latch", "copy_"):
        assert cell not in text


def steady():
    times = np.linspace(0, 75e-6, 75001)
    clock = np.where((times % PERIOD) < PERIOD / 2, 0.0, 3.3)
    return {"time": times, "v(clk)": clock, "i(vdd)": np.where((times % PERIOD) < 2e-6, -2e-6, -1e-6)}


def test_the_window_is_three_whole_periods():
    idd, periods = current.supply_current(steady(), 3.3)
    assert periods == 3
    assert idd == pytest.approx(1.2e-6, rel=1e-3)


def test_a_dead_block_reads_its_last_stretch():
    columns = steady()
    columns["v(clk)"] = np.zeros_like(columns["time"])
    columns["i(vdd)"] = np.where(columns["time"] < 45e-6, -5e-6, -1e-6)
    idd, periods = current.supply_current(columns, 3.3)
    assert periods == 0
    assert idd == pytest.approx(1e-6, rel=1e-3)


def test_a_block_one_rise_short_reads_its_last_stretch():
    # Three settled periods need five rises, the second to the fifth, and the clock rises every 10 us from 5 us
    columns = steady()
    columns["i(vdd)"] = np.where(columns["time"] < 45e-6, -5e-6, -1e-6)
    five = dict(columns, **{"v(clk)": np.where(columns["time"] < 52e-6, columns["v(clk)"], 0.0)})
    assert current.supply_current(five, 3.3)[1] == 3
    four = dict(columns, **{"v(clk)": np.where(columns["time"] < 42e-6, columns["v(clk)"], 0.0)})
    idd, periods = current.supply_current(four, 3.3)
    assert periods == 0
    assert idd == pytest.approx(1e-6, rel=1e-3)


def test_a_start_past_the_rails_fails(known, tmp_path):
    for path in known.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    names = ["time", "v(clk)", "v(xdut.pbias)"]
    (tmp_path / "start.raw").write_text(raw_text(names, [[0, 3.3, 2.2], [1e-9, 3.3, 3.3 + 0.0101]]))
    with pytest.raises(ToolError, match="xdut.pbias"):
        current.measure(tmp_path, 3.3)
    (tmp_path / "start.raw").write_text(raw_text(names, [[0, 3.3, 2.2], [1e-9, 3.3, 3.3 + 0.0099]]))
    assert current.measure(tmp_path, 3.3)["idd_ua"] == pytest.approx(1.2, rel=2e-3)


def test_a_missing_or_garbled_run_fails(known, tmp_path):
    for path in known.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    text = (tmp_path / "current.txt").read_text()
    (tmp_path / "current.txt").write_text(text.replace("i(vdd)", "i(vother)", 1))
    with pytest.raises(ToolError, match="i\\(vdd\\)"):
        current.measure(tmp_path, 3.3)
    (tmp_path / "current.txt").write_text(text.replace("e-0", "e-0x", 1))
    with pytest.raises(ToolError, match="not a row of numbers"):
        current.measure(tmp_path, 3.3)
    (tmp_path / "current.txt").unlink()
    with pytest.raises(ToolError, match="wrote no data"):
        current.measure(tmp_path, 3.3)
    (tmp_path / "current.txt").write_text(text)
    (tmp_path / "start.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        current.measure(tmp_path, 3.3)
