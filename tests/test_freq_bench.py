"""freq bench measurement tests on a stand-in clock"""

import pytest

from abiwake import ngspice
from standin import clock_block, run_bench as run_deck


def run_bench(tmp_path, clock, vdd=3.3):
    return run_deck(tmp_path, "freq", clock_block(clock), vdd)


def test_period_and_duty_of_a_known_clock(tmp_path):
    # High for 4 us of every 10 us, falling first at 5 us
    printed = run_bench(tmp_path, "pulse(3.3 0 5u 10n 10n 6u 10u)")
    assert printed["freq_khz"] == pytest.approx(100.0, rel=1e-3)
    assert printed["duty_pct"] == pytest.approx(40.0, abs=0.2)


def test_the_first_two_periods_are_skipped(tmp_path):
    # A long first low phase moves rise 1 only, so the figures hold
    printed = run_bench(tmp_path, "pwl(0 3.3 5u 3.3 5.01u 0 20u 0 20.01u 3.3 "
                                  + " ".join(f"{20 + 8 * k + 5}u 3.3 {20 + 8 * k + 5.01}u 0 {28 + 8 * k}u 0 "
                                             f"{28 + 8 * k + 0.01}u 3.3" for k in range(7)) + ")")
    assert printed["freq_khz"] == pytest.approx(125.0, rel=2e-3)
    assert printed["duty_pct"] == pytest.approx(100 * 5 / 8, abs=0.3)


def test_a_dead_clock_reads_zero(tmp_path):
    printed = run_bench(tmp_path, "dc 3.3")
    assert printed["freq_khz"] == 0 and printed["duty_pct"] == 0


def test_fewer_than_five_rises_in_the_window_read_zero(tmp_path):
    # 60 kHz needs 83 us for five rises
    printed = run_bench(tmp_path, "pulse(3.3 0 8.33u 10n 10n 8.33u 16.67u)")
    assert printed["freq_khz"] == 0


def test_the_bench_writes_the_start_for_the_rails_check(tmp_path):
    run_bench(tmp_path, "pulse(3.3 0 5u 10n 10n 5u 10u)")
    names, kinds, points = ngspice.read_raw(tmp_path / "start.raw")
    assert "v(xdut.ramp)" in names and len(points) >= 2
