"""ripple bench tests on a stand-in clock"""

import numpy as np
import pytest

from abiwake import clock, ngspice, ripple
from abiwake.errors import MeasureError, ToolError
from standin import clock_block, edges_pwl, run_bench

RIPPLE_PERIOD = 1 / 1.3e6

# The stand-in's second rise crosses half the supply at 15.005 us, and the deck ripples 50 ns after the
# first sample past it
SETTLED_EDGE = 15.005e-6
GUARD = 50e-9

ONSET = 42e-6
T_0 = 10e-6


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
    print("running the ripple bench on a clock whose period grows by 1 % after its fourth rise")
    run_bench(folder, "ripple", clock_block(rises_at(SHIFTED)))
    return folder


def copy_run(source, target):
    for path in source.iterdir():
        (target / path.name).write_bytes(path.read_bytes())
    return target


def write_wave(path, times, clock_wave, supply):
    rows = np.column_stack([times, clock_wave, supply])
    np.savetxt(path, rows, fmt="%.12e", header="time v(clk) v(vdd)", comments="")


def train(rises_us, stop_us=130.0, vdd=3.3, step_us=0.001):
    times = np.arange(0.0, stop_us, step_us) * 1e-6
    phase = np.zeros_like(times)
    for rise, following in zip(rises_us, rises_us[1:] + [rises_us[-1] + 10]):
        phase[(times >= rise * 1e-6) & (times < (rise + following) / 2 * 1e-6)] = vdd
    return times, phase


def rippled_train(periods):
    """Rises every 10 us up to 45 us, then at the given periods."""
    rises = [5.0, 15.0, 25.0, 35.0, 45.0]
    for period in periods:
        rises.append(rises[-1] + period)
    return train(rises + [rises[-1] + 10.0], step_us=0.005)


def test_a_known_shift_reads_its_deviation(shifted):
    figures = ripple.measure(shifted, 3.3)
    assert figures["t0_us"] == pytest.approx(10.0, abs=1e-3)
    assert figures["period_dev_pct"] == pytest.approx(1.0, abs=0.01)
    for step in range(ripple.RUNS):
        assert figures[f"dev_{step}_pct"] == pytest.approx(1.0, abs=0.01)


def test_the_clean_run_holds_a_still_supply(shifted):
    vectors = ngspice.read_vectors(shifted / ripple.CLEAN, ["v(clk)", "v(vdd)"])
    assert np.all(vectors["v(vdd)"] == pytest.approx(3.3, abs=1e-9))
    assert vectors["time"][-1] == pytest.approx(50e-6)
    assert clock.rises(vectors["time"], vectors["v(clk)"], 1.65)[:4] == pytest.approx(
        [rise * 1e-6 + 5e-9 for rise in SHIFTED[:4]], abs=1e-11)


def test_the_deck_ripples_as_specified(shifted):
    # 100 mV peak to peak centred on the supply at 1.3 MHz, started after the second rise and a quarter period
    # later in each run, up to a quarter period after the seventh clean period that follows
    for step in range(ripple.RUNS):
        vectors = ngspice.read_vectors(shifted / f"ripple_{step}.txt", ["v(vdd)"])
        times, supply = vectors["time"], vectors["v(vdd)"]
        start = ripple.onset(times, supply)
        assert start == pytest.approx(SETTLED_EDGE + GUARD + step * RIPPLE_PERIOD / 4 + 10e-9, abs=12e-9)
        assert np.all(supply[times < SETTLED_EDGE + GUARD] == pytest.approx(3.3))
        after = supply[times > start + 20e-9]
        assert after.max() == pytest.approx(3.35, abs=1e-6) and after.min() == pytest.approx(3.25, abs=1e-6)
        late = (times > 60e-6) & (times < 60e-6 + 20 * RIPPLE_PERIOD)
        assert np.mean(supply[late]) == pytest.approx(3.3, abs=2e-3)
        rising = [edge.time for edge in ripple.waves.crossings(times, supply, 3.3) if edge.rising]
        assert np.diff(rising[2:12]) == pytest.approx(RIPPLE_PERIOD, rel=1e-3)
        assert times[-1] == pytest.approx(SETTLED_EDGE + 7.25 * T_0, abs=40e-9)


def test_every_run_keeps_to_the_8_ns_step(shifted):
    for name in [ripple.CLEAN] + [f"ripple_{step}.txt" for step in range(ripple.RUNS)]:
        times = ngspice.read_vectors(shifted / name)["time"]
        assert np.max(np.diff(times)) == pytest.approx(8e-9, rel=1e-6)


def test_the_ripple_takes_its_parameters(tmp_path):
    run_bench(tmp_path, "ripple", clock_block(rises_at(SHIFTED)), params=[".param ripple_mhz=0.5 ripple_mv=200"])
    vectors = ngspice.read_vectors(tmp_path / "ripple_1.txt", ["v(vdd)"])
    times, supply = vectors["time"], vectors["v(vdd)"]
    assert ripple.onset(times, supply) == pytest.approx(SETTLED_EDGE + GUARD + 0.5e-6 + 10e-9, abs=12e-9)
    assert supply.max() == pytest.approx(3.4, abs=1e-6) and supply.min() == pytest.approx(3.2, abs=1e-6)


@pytest.mark.parametrize("fourth, dead", [(49.9, False), (50.1, True)])
def test_the_clean_run_needs_its_fourth_rise_inside_50_us(tmp_path, fourth, dead):
    rises = [fourth - 30 + 10 * count for count in range(12)]
    print(f"running the ripple bench on a steady clock whose fourth rise comes at {fourth} us")
    run_bench(tmp_path, "ripple", clock_block(rises_at(rises)))
    figures = ripple.measure(tmp_path, 3.3)
    if dead:
        assert figures["t0_us"] == 0.0
        assert all(figures[f"dev_{step}_pct"] == ripple.DEAD_DEVIATION for step in range(ripple.RUNS))
        assert ngspice.read_vectors(tmp_path / "ripple_3.txt")["time"][-1] < 20e-6
    else:
        assert figures["t0_us"] == pytest.approx(10.0, abs=1e-3)
        assert figures["period_dev_pct"] == pytest.approx(0.0, abs=1e-3)


def test_the_clean_reference_needs_two_settled_periods():
    times, wave = train([5.0, 15.0, 25.0, 35.0])
    assert ripple.reference(times, wave, 1.65) == pytest.approx(T_0, rel=1e-4)
    times, wave = train([5.0, 15.0, 25.0])
    assert ripple.reference(times, wave, 1.65) is None


@pytest.mark.parametrize("late", [False, True])
def test_the_largest_of_the_six_wins_in_both_orders(late):
    # One period of 10.2 us and one of 9.9 us among the six, in either order
    rippled = [10.0, 10.2, 10.0, 10.0, 9.9, 10.0]
    if late:
        rippled.reverse()
    times, wave = rippled_train(rippled)
    assert ripple.deviation(times, wave, 1.65, ONSET, T_0) == pytest.approx(2.0, abs=0.01)


def test_the_period_holding_the_onset_is_left_out():
    # The period from 35 to 47 us holds the onset, and only the six after it count
    rises = [5.0, 15.0, 25.0, 35.0, 47.0] + [47.0 + 10.05 * count for count in range(1, 8)]
    times, wave = train(rises)
    assert ripple.deviation(times, wave, 1.65, ONSET, T_0) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("start_us, dead", [(14.9, True), (15.1, False)])
def test_a_run_rippled_before_the_block_settles_has_no_deviation(start_us, dead):
    # The first settled rise is at 15 us
    times, wave = rippled_train([10.0, 10.1, 10.0, 10.0, 10.0, 10.0])
    found = ripple.deviation(times, wave, 1.65, start_us * 1e-6, T_0)
    assert found is None if dead else found == pytest.approx(1.0, abs=0.01)


def test_too_few_rippled_periods_have_no_deviation():
    times, wave = train([5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0, 75.0, 85.0, 95.0])
    assert ripple.deviation(times, wave, 1.65, ONSET, T_0) is None
    times, wave = train([5.0, 15.0, 25.0, 35.0, 45.0, 55.0, 65.0, 75.0, 85.0, 95.0, 105.0])
    assert ripple.deviation(times, wave, 1.65, ONSET, T_0) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("late", [False, True])
def test_the_largest_phase_wins_in_both_orders(shifted, tmp_path, late):
    # Phase 1 runs 0.5 % long and phase 3 runs 1.5 % short, or the other way round
    copy_run(shifted, tmp_path)
    worst = {1: 10.05, 3: 9.85} if not late else {1: 9.85, 3: 10.05}
    for step in range(ripple.RUNS):
        times, wave = rippled_train([worst.get(step, 10.0)] + [10.0] * 5)
        supply = np.where(times < ONSET, 3.3, 3.35)
        write_wave(tmp_path / f"ripple_{step}.txt", times, wave, supply)
    figures = ripple.measure(tmp_path, 3.3)
    assert figures["dev_1_pct"] == pytest.approx(0.5 if not late else 1.5, abs=0.01)
    assert figures["dev_3_pct"] == pytest.approx(1.5 if not late else 0.5, abs=0.01)
    assert figures["period_dev_pct"] == pytest.approx(1.5, abs=0.01)


def test_a_dead_run_reads_the_whole_period(shifted, tmp_path):
    copy_run(shifted, tmp_path)
    vectors = ngspice.read_vectors(shifted / "ripple_2.txt")
    write_wave(tmp_path / "ripple_2.txt", vectors["time"], np.zeros_like(vectors["time"]), vectors["v(vdd)"])
    figures = ripple.measure(tmp_path, 3.3)
    assert figures["dev_2_pct"] == ripple.DEAD_DEVIATION == figures["period_dev_pct"]
    assert figures["dev_1_pct"] == pytest.approx(1.0, abs=0.01)


def test_a_dead_clean_run_reads_the_whole_period(shifted, tmp_path):
    copy_run(shifted, tmp_path)
    vectors = ngspice.read_vectors(shifted / ripple.CLEAN)
    write_wave(tmp_path / ripple.CLEAN, vectors["time"], np.full_like(vectors["time"], 3.3), vectors["v(vdd)"])
    figures = ripple.measure(tmp_path, 3.3)
    assert figures["t0_us"] == 0.0
    assert all(figures[f"dev_{step}_pct"] == ripple.DEAD_DEVIATION for step in range(ripple.RUNS))
    assert figures["period_dev_pct"] == ripple.DEAD_DEVIATION


@pytest.mark.parametrize("moved, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_the_clean_run_must_hold_its_supply_still(shifted, tmp_path, moved, fails):
    copy_run(shifted, tmp_path)
    vectors = ngspice.read_vectors(shifted / ripple.CLEAN)
    supply = vectors["v(vdd)"].copy()
    supply[-1] += moved
    write_wave(tmp_path / ripple.CLEAN, vectors["time"], vectors["v(clk)"], supply)
    if fails:
        with pytest.raises(MeasureError, match="clean run's supply moves"):
            ripple.measure(tmp_path, 3.3)
    else:
        assert ripple.measure(tmp_path, 3.3)["t0_us"] == pytest.approx(10.0, abs=1e-3)


def test_a_run_without_ripple_fails():
    times = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError, match="no ripple"):
        ripple.onset(times, np.full_like(times, 3.3))


@pytest.mark.parametrize("name", ["ripple_3.txt", ripple.CLEAN])
def test_a_missing_or_garbled_run_fails(shifted, tmp_path, name):
    copy_run(shifted, tmp_path)
    (tmp_path / name).write_text("time v(clk) v(vdd)\n0 3.3 3.3\n1e-9 3.3\n")
    with pytest.raises(ToolError, match="columns"):
        ripple.measure(tmp_path, 3.3)
    (tmp_path / name).unlink()
    with pytest.raises(ToolError, match="no data"):
        ripple.measure(tmp_path, 3.3)
