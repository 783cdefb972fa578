"""Clock measures and the wrdata reader"""

import numpy as np
import pytest

from abiwake import clock, ngspice
from abiwake.errors import InputError, ToolError


def square(periods_us, vdd=3.3, step_us=0.001):
    """A clock that starts high and rises at the end of each given period."""
    stop = sum(periods_us) + 5.0
    times = np.arange(0.0, stop, step_us) * 1e-6
    wave = np.full_like(times, vdd)
    start = 0.0
    for period in periods_us:
        wave[(times >= (start + period / 2) * 1e-6) & (times < (start + period) * 1e-6)] = 0.0
        start += period
    return times, wave


def test_the_settled_periods_skip_the_first_two():
    # A short first period and a long second one are skipped
    times, wave = square([4.0, 20.0, 10.0, 10.0, 10.0, 10.0])
    assert clock.frequency_khz(times, wave, 1.65) == pytest.approx(100.0, rel=1e-3)
    start, stop = clock.settled(times, wave, 1.65)
    assert (start, stop) == (pytest.approx(24e-6, abs=2e-9), pytest.approx(54e-6, abs=2e-9))


def test_fewer_than_five_rises_read_zero():
    times, wave = square([10.0, 10.0, 10.0, 10.0])
    assert len(clock.rises(times, wave, 1.65)) == 4
    assert clock.settled(times, wave, 1.65) is None and clock.frequency_khz(times, wave, 1.65) == 0


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_named_vectors(tmp_path):
    path = write(tmp_path, " time v(clk) i(vdd)\n 0 3.3 -1e-6\n 1e-9 3.2 -2e-6\n")
    vectors = ngspice.read_vectors(path, ["v(CLK)"])
    assert list(vectors) == ["time", "v(clk)", "i(vdd)"]
    assert vectors["i(vdd)"] == pytest.approx([-1e-6, -2e-6])


@pytest.mark.parametrize("text, message", [
    ("0 3.3\n1e-9 3.2\n", "not a list of vector names"),
    ("time v(clk) v(clk)\n0 3.3 3.3\n1e-9 3.2 3.2\n", "not a list of vector names"),
    ("time v(clk)\n0 3.3 0 3.3\n1e-9 3.2 1e-9 3.2\n", "wr_singlescale"),
    ("time v(clk)\n0 3.3\n1e-9 3.x\n", "not a row of numbers"),
    ("time v(clk)\n0 3.3\n1e-9 nan\n", "not a finite number"),
    ("time v(clk)\n0 3.3\n", "fewer than two rows"),
    ("", "no data"),
])
def test_garbled_vectors_fail(tmp_path, text, message):
    with pytest.raises(ToolError, match=message):
        ngspice.read_vectors(write(tmp_path, text))


def test_missing_vectors_fail(tmp_path):
    with pytest.raises(ToolError, match="holds no v\\(clk\\)"):
        ngspice.read_vectors(write(tmp_path, "time v(vdd)\n0 3.3\n1e-9 3.3\n"), ["v(clk)"])
    with pytest.raises(ToolError, match="no data"):
        ngspice.read_vectors(tmp_path / "none.txt")


def test_a_scale_that_does_not_rise_fails(tmp_path):
    with pytest.raises(InputError, match="does not rise"):
        clock.read(write(tmp_path, "time v(clk)\n0 3.3\n0 3.2\n1e-9 3.1\n"))
