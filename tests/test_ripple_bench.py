"""ripple bench tests on a stand-in clock"""

import numpy as np
import pytest

from abiwake import clock, ngspice, ripple
from abiwake.errors import MeasureError, ToolError
from standin import clock_block, edges_pwl, run_bench

ONSET = 42e-6


def rises_at(times_us, vdd=3.3):
    """A clock that rises at each given time and falls half way to the next."""
    steps = [(0.0, vdd)]
    for rise, following in zip(times_us, times_us[1:] + [times_us[-1] + 10]):
        steps += [(rise * 1e-6, vdd), ((rise + following) / 2 * 1e-6, 0.0)]
    steps[1:2] = [(steps[1][0] - 5e-6, 0.0), steps[1]]
    return edges_pwl(steps)


# Clean periods of 10 us up to 35 us, then 10.1 us: 1 % off T_0
SHIFTED = [5.0, 15.0, 25.0, 35.0] + [35.0 + 10.1 * count for count in range(1, 9)]


@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ripple")
    print("running the ripple bench on a clock whose period grows by 1 % after the onset")
    run_bench(folder, "ripple", clock_block(rises_at(SHIFTED)))
    return folder


def test_a_known_shift_reads_its_deviation(shifted):
    figures = ripple.measure(shifted, 3.3)
    assert figures["period_dev_pct"] == pytest.approx(1.0, abs=0.01)
    for step in range(ripple.RUNS):
        assert figures[f"t0_{step}_us"] == pytest.approx(10.0, abs=1e-3)


def test_the_deck_ripples_as_specified(shifted):
    # 100 mV peak to peak centred on the supply at 1.3 MHz, started a quarter period later in each run
    period = 1 / 1.3e6
    for step in range(ripple.RUNS):
        vectors = ngspice.read_vectors(shifted / f"ripple_{step}.txt", ["v(vdd)"])
        times, supply = vectors["time"], vectors["v(vdd)"]
        start = ripple.onset(times, supply)
        assert start == pytest.approx(ONSET + step * period / 4, abs=12e-9)
        assert np.all(supply[times < ONSET + step * period / 4] == pytest.approx(3.3))
        after = supply[times > start + 20e-9]
        assert after.max() == pytest.approx(3.35, abs=1e-6) and after.min() == pytest.approx(3.25, abs=1e-6)
        late = (times > 60e-6) & (times < 60e-6 + 20 * period)
        assert np.mean(supply[late]) == pytest.approx(3.3, abs=2e-3)
        rising = [edge.time for edge in ripple.waves.crossings(times, supply, 3.3) if edge.rising]
        assert np.diff(rising[2:12]) == pytest.approx(period, rel=1e-3)


def test_the_ripple_takes_its_parameters(tmp_path):
    run_bench(tmp_path, "ripple", clock_block(rises_at(SHIFTED)), params=[".param ripple_mhz=0.5 ripple_mv=200"])
    vectors = ngspice.read_vectors(tmp_path / "ripple_1.txt", ["v(vdd)"])
    times, supply = vectors["time"], vectors["v(vdd)"]
    assert ripple.onset(times, supply) == pytest.approx(ONSET + 0.5e-6, abs=12e-9)
    assert supply.max() == pytest.approx(3.4, abs=1e-6) and supply.min() == pytest.approx(3.2, abs=1e-6)


def train(rises_us, stop_us=130.0, vdd=3.3, step_us=0.001):
    times = np.arange(0.0, stop_us, step_us) * 1e-6
    phase = np.zeros_like(times)
    for rise, following in zip(rises_us, rises_us[1:] + [rises_us[-1] + 10]):
        phase[(times >= rise * 1e-6) & (times < (rise + following) / 2 * 1e-6)] = vdd
    return times, phase


@pytest.mark.parametrize("late", [False, True])
def test_the_largest_of_the_six_wins_in_both_orders(late):
    # One period of 10.2 us and one of 9.9 us among the six, in either order
    rippled = [10.0, 10.2, 10.0, 10.0, 9.9, 10.0]
    if late:
        rippled.reverse()
    rises = [5.0, 15.0, 25.0, 35.0, 45.0]
    for period in rippled:
        rises.append(rises[-1] + period)
    times, wave = train(rises + [rises[-1] + 10.0])
    t_0, worst = ripple.deviation(times, wave, 1.65, ONSET)
    assert t_0 == pytest.approx(10e-6, rel=1e-4)
    assert worst == pytest.approx(2.0, abs=0.01)


def test_the_period_holding_the_onset_is_left_out():
    # The period from 35 to 47 us holds the onset, and only the six after it count
    rises = [5.0, 15.0, 25.0, 35.0, 47.0] + [47.0 + 10.05 * count for count in range(1, 8)]
    times, wave = train(rises)
    _, worst = ripple.deviation(times, wave, 1.65, ONSET)
    assert worst == pytest.approx(0.5, abs=0.01)


def test_too_few_periods_have_no_deviation():
    times, wave = train([5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0, 75.0, 85.0, 95.0])
    assert ripple.deviation(times, wave, 1.65, ONSET) is None
    times, wave = train([5.0, 50.0, 60.0, 70.0, 80.0, 90.0, 100.0, 110.0, 120.0])
    assert ripple.deviation(times, wave, 1.65, ONSET) is None


def test_a_dead_run_reads_the_whole_period(shifted, tmp_path):
    for path in shifted.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    vectors = ngspice.read_vectors(shifted / "ripple_2.txt")
    lines = (shifted / "ripple_2.txt").read_text().splitlines()
    dead = [lines[0]] + [line.split()[0] + " 0 " + line.split()[2] for line in lines[1:]]
    (tmp_path / "ripple_2.txt").write_text("\n".join(dead) + "\n")
    figures = ripple.measure(tmp_path, 3.3)
    assert figures["dev_2_pct"] == ripple.DEAD_DEVIATION == figures["period_dev_pct"]
    assert figures["dev_1_pct"] == pytest.approx(1.0, abs=0.01) and len(vectors["time"]) > 1


def test_a_run_without_ripple_fails():
    times = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError, match="no ripple"):
        ripple.onset(times, np.full_like(times, 3.3))


def test_a_missing_or_garbled_run_fails(shifted, tmp_path):
    for path in shifted.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "ripple_3.txt").write_text("time v(clk) v(vdd)\n0 3.3 3.3\n1e-9 3.3\n")
    with pytest.raises(ToolError, match="columns"):
        ripple.measure(tmp_path, 3.3)
    (tmp_path / "ripple_3.txt").unlink()
    with pytest.raises(ToolError, match="no data"):
        ripple.measure(tmp_path, 3.3)
