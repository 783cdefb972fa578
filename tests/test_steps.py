"""Maximum step study tests"""

import re

import numpy as np
import pytest

from abiwake import clock, spec, steps
from abiwake.errors import InputError, ToolError
from standin import BENCHES, clock_block, run_bench

WINDOW_HZ = (70e3, 130e3)
FREQ_LOG = "r5                  =  4.979714e-05\nfreq_khz = {}\nduty_pct = 51.2404\n"


@pytest.fixture(scope="module")
def specification(spec_path):
    return spec.load(spec_path)


def power_up(periods_us, highs=(), start_us=20.0, vdd=3.3, stop_us=125.0):
    """A clock that falls at start_us and runs periods of the given lengths, each high phase at its share of VDD."""
    times = np.arange(0.0, stop_us, 0.002) * 1e-6
    share = np.ones_like(times)
    time = start_us
    for index, period in enumerate(periods_us):
        middle, end = (time + period / 2) * 1e-6, (time + period) * 1e-6
        share[(times >= time * 1e-6) & (times < middle)] = 0.0
        share[(times >= middle) & (times < end)] = highs[index] if index < len(highs) else 1.0
        time += period
    share[times >= time * 1e-6] = 0.0
    supply = np.clip(times / 10e-6, 0, 1) * vdd
    return {"time": times, clock.CLOCK: share * supply, clock.SUPPLY: supply}


@pytest.mark.parametrize("value, good", [(119.01, True), (118.99, False), (120.9, True), (120.92, False)])
def test_a_move_just_inside_and_past_a_tenth_of_the_distance(specification, value, good):
    # 120 kHz lies 10 kHz from 130, and a step that reads 120.92 kHz is 9.08 kHz from it
    lines = steps.judge({"freq_khz": 120.0}, {5e-8: {"freq_khz": value}}, specification)
    assert lines[0]["distance"] == pytest.approx(10.0)
    assert lines[0]["good"] is good


def test_a_reference_past_its_limit_is_held_to_its_distance_too(specification):
    # 133 kHz lies 3 kHz past 130, so a move of 0.29 kHz away from it is good and 0.31 kHz is not
    lines = steps.judge({"rejected_khz": 133.0}, {1e-8: {"rejected_khz": 133.29}, 2e-8: {"rejected_khz": 133.31}},
                        specification)
    assert [line["good"] for line in lines] == [True, False]


def test_the_early_periods_are_shown_and_not_judged(specification):
    assert steps.judge({"first_period_khz": 250.0}, {1e-8: {"first_period_khz": 35.0}}, specification) == []


def test_a_figure_missing_at_a_candidate_is_not_good(specification):
    lines = steps.judge({"counted_2_khz": 100.0}, {1e-8: {}}, specification)
    assert lines[0]["good"] is False and lines[0]["value"] is None


@pytest.mark.parametrize("verdicts, chosen", [
    ({1e-8: True, 2e-8: True, 5e-8: False, 1e-7: True}, 2e-8),
    ({1e-7: True, 5e-8: False, 2e-8: True, 1e-8: True}, 2e-8),
    ({1e-8: True, 1e-7: True}, 1e-7),
    ({1e-7: True, 1e-8: True}, 1e-7),
    ({1e-8: False, 2e-8: True}, None),
])
def test_the_coarsest_good_step_with_every_finer_step_good(verdicts, chosen):
    assert steps.coarsest(verdicts) == chosen


@pytest.mark.parametrize("distances, corner", [({"ss": 3.0, "ff_cold": 1.5}, "ff_cold"),
                                               ({"ff_cold": 1.5, "ss": 3.0}, "ff_cold"),
                                               ({"tt": 2.0, "sf": -0.5}, "sf"),
                                               ({"sf": -0.5, "tt": 2.0}, "sf"),
                                               ({"tt": 2.0, "sf": -5.0}, "tt"),
                                               ({"sf": -5.0, "tt": 2.0}, "tt")])
def test_the_corner_nearest_its_limit_on_either_side(distances, corner):
    assert steps.nearest(distances) == corner


def test_the_study_corners_leave_out_the_figures_shown_only(specification):
    survey = {"tt": {"duty_pct": 51.0, "rejected_khz": 128.0, "first_period_khz": 129.0},
              "ff_cold": {"duty_pct": 52.0, "rejected_khz": 69.0, "first_period_khz": 300.0}}
    assert steps.study_corners(survey, specification) == {"duty_pct": "ff_cold", "rejected_khz": "ff_cold"}


@pytest.mark.parametrize("highs, margin", [((0.95, 1.0), 0.1), ((1.0, 0.95), 0.05)])
def test_the_swing_counts_only_in_chains_inside_the_window(highs, margin):
    # Both chains before the one taken hold a 131 kHz period, and only the second touches the chain taken
    vectors = power_up([1e3 / 131, 1e3 / 131, 10.0, 10.0, 10.0, 10.0], highs=highs)
    assert steps.window_tests(vectors, *WINDOW_HZ)["swing_margin"] == pytest.approx(margin, abs=1e-6)


def test_every_figure_has_a_limit(specification):
    assert steps.limit("sigma_over_mean", specification) == steps.Limit(None, 0.05)
    assert steps.limit("freq_2v5_khz", specification) == steps.Limit(70.0, 130.0)
    assert steps.limit("counted_2_khz", specification) == steps.Limit(70.0, 130.0)
    with pytest.raises(InputError, match="no limit"):
        steps.limit("r5", specification)


def test_the_window_tests_of_the_chain_taken_and_before_it():
    # 131 kHz fails the window, so the chain from the second fall is taken
    tests = steps.window_tests(power_up([1e3 / 131, 1e3 / 125, 1e3 / 100, 10.0, 10.0, 10.0]), *WINDOW_HZ)
    assert tests == pytest.approx({"counted_1_khz": 125.0, "counted_2_khz": 100.0, "rejected_khz": 131.0,
                                   "swing_margin": 0.1}, rel=1e-3)


@pytest.mark.parametrize("first, second", [(131.0, 300.0), (300.0, 131.0), (131.0, 60.0), (60.0, 131.0)])
def test_the_rejected_period_nearest_the_window(first, second):
    tests = steps.window_tests(power_up([1e3 / first, 1e3 / second, 10.0, 10.0, 10.0, 10.0]), *WINDOW_HZ)
    assert tests["rejected_khz"] == pytest.approx(131.0, rel=1e-3)


def test_a_power_up_that_never_passes_the_window_has_no_counted_period():
    tests = steps.window_tests(power_up([1e3 / 140] * 30), *WINDOW_HZ)
    assert "counted_1_khz" not in tests and "swing_margin" not in tests
    assert tests["rejected_khz"] == pytest.approx(140.0, rel=1e-3)


def test_an_overshoot_past_the_rail_adds_no_margin():
    assert steps.window_tests(power_up([10.0] * 8, highs=(1.04,)), *WINDOW_HZ)["swing_margin"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [(0.93, 0.96), (0.96, 0.93)])
def test_the_swing_margin_is_the_least_of_the_phases(first, second):
    vectors = power_up([10.0] * 8, highs=(first, second))
    assert steps.window_tests(vectors, *WINDOW_HZ)["swing_margin"] == pytest.approx(0.03, abs=1e-6)


def test_the_figures_of_a_freq_run(tmp_path):
    (tmp_path / "run.log").write_text(FREQ_LOG.format(100.162))
    figures = steps.run_figures("freq", tmp_path, None)
    assert figures == pytest.approx({"freq_khz": 100.162, "duty_pct": 51.2404, "fifth_rise_us": 49.79714})


@pytest.mark.parametrize("text, message", [(None, "No such file"), (FREQ_LOG.format("1o0.2"), "not a number"),
                                           (FREQ_LOG.format(100.1).replace("duty_pct = 51.2404\n", ""), "no duty_pct"),
                                           (FREQ_LOG.format(100.1) + "freq_khz = 100.1\n", "twice")])
def test_a_missing_or_garbled_figure_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(ToolError, match=message):
        steps.run_figures("freq", tmp_path, None)


def test_a_sample_spread_needs_a_live_mean():
    assert steps.sigma_over_mean([90.0, 100.0, 110.0]) == pytest.approx(0.1)
    with pytest.raises(ToolError, match="mean"):
        steps.sigma_over_mean([0.0, 0.0])
    with pytest.raises(InputError, match="two samples"):
        steps.sigma_over_mean([100.0])


@pytest.mark.parametrize("bench", steps.BENCHES)
def test_every_long_transient_takes_the_step_parameter(bench):
    text = (BENCHES / f"{bench}.spice").read_text()
    assert len(re.findall(r"^\.param max_step=\S+$", text, re.M)) == 1
    assert re.search(r"^\.csparam max_step=\{max_step\}$", text, re.M)
    runs = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)(.*)$", text, re.M)
    long_runs = [run for run in runs if run[1] != "2n"]
    assert long_runs and all(run[2].split()[1] == "$&max_step" for run in long_runs)


@pytest.mark.parametrize("bench, files, own", [("supply", [f"clk_{volts}.txt" for volts in ("2.5", "3.3", "5.0")], 10e-9),
                                               ("startup", ["startup.txt"], 50e-9)])
def test_a_step_given_after_the_deck_sets_every_long_transient(tmp_path, bench, files, own):
    # signoff sim repeats the --at parameters after the deck, where they override its own
    print(f"running the {bench} bench on a stand-in at the deck's step and at 100 ns")
    block = clock_block("pulse(0 {vdd} 2u 10n 10n 5u 10u)")
    runs = ((tmp_path / "own", (), own), (tmp_path / "given", (".param max_step=1e-07",), 1e-7))
    for folder, params, widest in runs:
        folder.mkdir()
        run_bench(folder, bench, block, params=params)
        for name in files:
            gaps = np.diff(clock.read(folder / name)["time"])
            assert widest * 0.99 < np.max(gaps) < widest * 1.01, name


def test_the_table_marks_a_bad_move_and_gives_ten_times_the_step_error(specification):
    lines = steps.judge({"duty_pct": 51.0}, {2e-8: {"duty_pct": 51.2}, 5e-8: {"duty_pct": 51.38}}, specification)
    results = {"command": "python -m abiwake.steps freq", "benches": ["freq"],
               "freq": {"lines": [line | {"bench": "freq", "corner": "ff_hot_5v0"} for line in lines],
                        "step": steps.choose(lines, (2e-8, 5e-8))}}
    text = steps.table(results, (2e-8, 5e-8))
    assert "| freq | duty_pct | ff_hot_5v0 | 51 | 4 | 0.4 | 0.2 | 0.38 * |" in text
    assert "freq: the coarsest good step is 20 ns" in text
    assert "| freq | 20 ns | duty_pct | ff_hot_5v0 | 51 | 51.2 | 4 | 0.4 | 2 |" in text
