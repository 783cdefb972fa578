"""startup bench tests on a stand-in clock of known edges"""

import numpy as np
import pytest

from abiwake import clock, startup
from abiwake.errors import InputError, MeasureError, ToolError
from standin import edges_pwl, run_bench, NETS

LOW_HZ, HIGH_HZ = 70e3, 130e3

# After a fast first period and a runt, the first full falling edge that two good periods follow is at 40 us
STEPS_US = [(0.0, 0.0), (12.0, 3.3), (14.0, 0.0), (16.0, 3.3), (20.0, 0.0), (25.0, 3.3), (30.0, 0.0),
            (35.0, 3.3), (37.0, 1.5), (38.0, 3.3), (40.0, 0.0), (45.0, 3.3), (50.0, 0.0), (55.0, 3.3),
            (60.0, 0.0), (65.0, 3.3), (70.0, 0.0)]
START_3V3 = 10e-6 * (2.5 - startup.START_MARGIN) / 3.3


def block(steps_us, pulled_ohm=110e6, pushed_ohm=165e6):
    """A relax_osc with a known clock, and resistors that load pbias and nbias when they are held."""
    lines = [".subckt relax_osc VDD VSS CLK",
             "vclock CLK VSS " + edges_pwl([(time * 1e-6, level) for time, level in steps_us]),
             f"rpull pbias VSS {pulled_ohm:g}", f"rpush VDD nbias {pushed_ohm:g}"]
    lines += [f"r{net} {net} VSS 1meg" for net in NETS if net not in ("pbias", "nbias")]
    return "\n".join(lines + [".ends"])


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    print("running the startup bench on a clock of known edges")
    printed = run_bench(folder, "startup", block(STEPS_US))
    return folder, printed


def test_a_known_first_edge_reads_right(known):
    folder, _ = known
    figures = startup.measure(folder, 3.3)
    assert figures["first_edge_us"] == pytest.approx((40e-6 - START_3V3) * 1e6, abs=0.01)
    assert figures["first_period_khz"] == pytest.approx(1e3 / 6, rel=1e-3)
    assert figures["second_period_khz"] == pytest.approx(100, rel=1e-3)


def test_the_held_currents_and_the_larger(known):
    _, printed = known
    assert printed["pbias_held_na"] == pytest.approx(30, rel=1e-3)
    assert printed["nbias_held_na"] == pytest.approx(20, rel=1e-3)
    assert printed["dead_drive_na"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("pulled_ohm, pushed_ohm, drive", [(165e6, 110e6, 30), (550e6, 550e6, 6)])
def test_the_larger_held_current_in_the_other_order_and_never_the_sum(tmp_path, pulled_ohm, pushed_ohm, drive):
    printed = run_bench(tmp_path, "startup", block(STEPS_US, pulled_ohm, pushed_ohm))
    assert printed["dead_drive_na"] == pytest.approx(drive, rel=1e-3)


def test_the_window_starts_where_a_2v5_ramp_ends(tmp_path):
    steps = [(time, level * 2.5 / 3.3) for time, level in STEPS_US]
    run_bench(tmp_path, "startup", block(steps), vdd=2.5)
    figures = startup.measure(tmp_path, 2.5)
    assert figures["first_edge_us"] == pytest.approx(30.0, abs=0.01)


def test_the_power_up_starts_from_zero(known):
    folder, _ = known
    vectors = clock.read(folder / "startup.txt", (clock.CLOCK, clock.SUPPLY))
    times, supply = vectors["time"], vectors[clock.SUPPLY]
    assert supply[0] < 1e-3 and np.interp(5e-6, times, supply) == pytest.approx(1.65, rel=1e-3)
    assert np.interp(10e-6, times, supply) == pytest.approx(3.3) and times[-1] >= START_3V3 + startup.WINDOW


def train(steps_us, stop_us=120.0, vdd=3.3, step_us=0.002):
    times = np.arange(0.0, stop_us, step_us) * 1e-6
    wave = np.zeros_like(times)
    for (time, level), (following, _) in zip(steps_us, steps_us[1:] + [(stop_us + 1, 0)]):
        wave[(times >= time * 1e-6) & (times < following * 1e-6)] = level
    supply = np.clip(times / 10e-6, 0, 1) * vdd
    return times, wave, supply


def timed(steps_us, vdd=3.3):
    times, wave, supply = train(steps_us, vdd=vdd)
    return startup.timing({"time": times, clock.CLOCK: wave, clock.SUPPLY: supply}, LOW_HZ, HIGH_HZ)


def periodic(first_period_us, later_period_us=10.0):
    """Full-swing periods from 20 us, the first two of the given length."""
    steps, time = [], 20.0
    for period in [first_period_us, first_period_us] + [later_period_us] * 6:
        steps += [(time, 0.0), (time + period / 2, 3.3)]
        time += period
    return [(0.0, 0.0), (15.0, 3.3)] + steps + [(time, 0.0)]


@pytest.mark.parametrize("period_us, counted", [(1e3 / 69.9, False), (1e3 / 70.1, True),
                                               (1e3 / 129.9, True), (1e3 / 130.1, False)])
def test_periods_just_inside_and_past_the_limits(period_us, counted):
    figures = timed(periodic(period_us))
    first = (20e-6 - START_3V3) * 1e6
    assert (figures["first_edge_us"] == pytest.approx(first, abs=0.01)) == counted
    if not counted:
        assert figures["first_edge_us"] > first


@pytest.mark.parametrize("level, full", [(0.899 * 3.3, False), (0.901 * 3.3, True)])
def test_a_high_phase_just_short_of_and_past_90_percent(level, full):
    steps = [(time, level if value > 0 and 30.0 <= time < 40 else value) for time, value in periodic(10.0)]
    figures = timed(steps)
    assert (figures["first_edge_us"] == pytest.approx((20e-6 - START_3V3) * 1e6, abs=0.01)) == full


@pytest.mark.parametrize("level, full", [(0.101 * 3.3, False), (0.099 * 3.3, True)])
def test_a_low_phase_just_short_of_and_past_10_percent(level, full):
    steps = [(time, level if value == 0 and 30.0 <= time < 40 else value) for time, value in periodic(10.0)]
    figures = timed(steps)
    assert (figures["first_edge_us"] == pytest.approx((20e-6 - START_3V3) * 1e6, abs=0.01)) == full


def test_edges_before_vdd_reaches_2v5_do_not_count():
    steps = [(0.0, 0.0), (1.0, 3.3), (2.0, 0.0), (3.0, 3.3), (4.0, 0.0), (5.0, 3.3), (6.0, 0.0), (7.0, 3.3)]
    figures = timed(steps)
    assert figures["first_edge_us"] == startup.WINDOW * 1e6


def test_no_good_edge_reads_the_window():
    # A dead clock, and good periods that end past the window
    assert timed([(0.0, 0.0)])["first_edge_us"] == startup.WINDOW * 1e6
    assert timed([(0.0, 0.0)])["first_period_khz"] == 0
    late = [(0.0, 0.0), (85.0, 3.3), (90.0, 0.0), (95.0, 3.3), (100.0, 0.0), (105.0, 3.3), (110.0, 0.0)]
    assert timed(late)["first_edge_us"] == startup.WINDOW * 1e6


def test_a_run_shorter_than_the_window_fails():
    times, wave, supply = train([(0.0, 0.0)], stop_us=90.0)
    with pytest.raises(MeasureError, match="before the window"):
        startup.timing({"time": times, clock.CLOCK: wave, clock.SUPPLY: supply}, LOW_HZ, HIGH_HZ)


def test_a_supply_that_never_reaches_2v5_fails():
    times, wave, supply = train([(0.0, 0.0)], vdd=2.4)
    with pytest.raises(MeasureError, match="never reaches"):
        startup.timing({"time": times, clock.CLOCK: wave, clock.SUPPLY: supply}, LOW_HZ, HIGH_HZ)


def test_the_limits_come_from_the_specification(tmp_path, spec_path):
    assert startup.frequency_limits(spec_path) == (70e3, 130e3)
    garbled = tmp_path / "limits.toml"
    garbled.write_text(spec_path.read_text().replace('name = "freq_range"', 'name = "freq_span"'))
    with pytest.raises(InputError, match="freq_range"):
        startup.frequency_limits(garbled)


def test_a_missing_or_garbled_run_fails(known, tmp_path):
    folder, _ = known
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    text = (tmp_path / "startup.txt").read_text()
    (tmp_path / "startup.txt").write_text(text.replace("v(clk)", "v(clock)", 1))
    with pytest.raises(ToolError, match="v\\(clk\\)"):
        startup.measure(tmp_path, 3.3)
    (tmp_path / "startup.txt").unlink()
    with pytest.raises(ToolError, match="no data"):
        startup.measure(tmp_path, 3.3)
    (tmp_path / "held.raw").unlink()
    with pytest.raises(ToolError, match="no raw file"):
        startup.measure(tmp_path, 3.3)
