"""supply bench tests on a stand-in clock"""

import re

import pytest

from abiwake import clock, supply
from abiwake.errors import InputError, ToolError
from standin import BENCHES, clock_block, run_bench

# 100 kHz at 3.3 V, rising by 2 % of that for every volt
LINE = "1e5 * (1 + 0.02 * (vdd - 3.3))"


def line_clock():
    return f"pulse({{vdd}} 0 2u 10n 10n {{0.5 / ({LINE})}} {{1 / ({LINE})}})"


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    print("running the supply bench on a clock that follows a straight line")
    run_bench(folder, "supply", clock_block(line_clock()))
    return folder


def test_a_straight_line_reads_its_slope(swept):
    figures = supply.measure(swept)
    assert figures["slope_pct_per_v"] == pytest.approx(2.0, abs=0.005)
    for volts in supply.SUPPLIES:
        expected = 100 * (1 + 0.02 * (float(volts) - 3.3))
        assert figures[f"freq_{clock.label(volts)}_khz"] == pytest.approx(expected, rel=1e-4)


def test_the_deck_sweeps_the_supplies_of_the_post():
    line = re.search(r"^\s*foreach supply (.*)$", (BENCHES / "supply.spice").read_text(), re.M)
    assert tuple(line[1].split()) == supply.SUPPLIES
    assert supply.REFERENCE in supply.SUPPLIES


def test_the_largest_step_wins_in_both_orders():
    # 3 %/V at the bottom with 1 %/V at the top, then the other way round
    flat = {volts: 100.0 for volts in (2.5, 3.0, 3.3, 3.5, 4.0)}
    steep_low = {**flat, 2.5: 98.5, 4.0: 100.5}
    steep_high = {**flat, 2.5: 99.5, 4.0: 101.5}
    assert supply.slope_pct_per_v(steep_low, 3.3) == pytest.approx(3.0)
    assert supply.slope_pct_per_v(steep_high, 3.3) == pytest.approx(3.0)


def test_a_short_step_weighs_by_its_own_width():
    # 0.2 % over the 0.2 V from 3.3 to 3.5 V is 1 %/V, against 0.5 %/V over a 0.5 V step
    points = {3.0: 100.0, 3.3: 100.0, 3.5: 100.2, 4.0: 100.45}
    assert supply.slope_pct_per_v(points, 3.3) == pytest.approx(1.0)


def test_the_slope_is_over_the_reference_frequency():
    points = {3.3: 50.0, 3.5: 51.0, 4.0: 100.0}
    assert supply.slope_pct_per_v(points, 3.3) == pytest.approx(100 * 98 / 50)


def test_a_dead_point_reads_far_past_the_limit():
    points = {2.5: 0.0, 3.3: 100.0, 5.0: 100.0}
    assert supply.slope_pct_per_v(points, 3.3) == supply.DEAD_SLOPE
    assert supply.slope_pct_per_v({3.3: 0.0, 5.0: 0.0}, 3.3) == supply.DEAD_SLOPE


def test_the_supply_labels():
    assert [clock.label(volts) for volts in ("2.5", "3.0", "5.0")] == ["2v5", "3v0", "5v0"]


def test_a_missing_or_garbled_file_fails(swept, tmp_path):
    for path in swept.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "clk_4.5.txt").write_text((tmp_path / "clk_4.5.txt").read_text().replace("e-", "x-", 3))
    with pytest.raises(ToolError, match="clk_4.5.txt"):
        supply.measure(tmp_path)
    (tmp_path / "clk_4.5.txt").unlink()
    with pytest.raises(ToolError, match="no data"):
        supply.measure(tmp_path)
    (tmp_path / "start_2.5.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        supply.measure(tmp_path)


def test_the_post_prints_every_figure(swept, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert clock.post("supply", supply.measure, [str(swept)]) == 0
    printed = capsys.readouterr().out
    assert "slope_pct_per_v = " in printed and printed.count("_khz = ") == len(supply.SUPPLIES)


def test_the_post_fails_without_its_folder_or_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert clock.post("supply", supply.measure, [str(tmp_path / "none")]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert clock.post("supply", supply.measure, [str(tmp_path)]) == 1
    with pytest.raises(InputError):
        clock.rails.environment_supply()


def test_a_sweep_without_its_reference_fails():
    with pytest.raises(InputError, match="reference"):
        supply.slope_pct_per_v({3.0: 100.0, 3.5: 100.0}, 3.3)
