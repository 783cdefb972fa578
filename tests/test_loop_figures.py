"""Plots of the bias loop questions"""

import numpy as np
import pytest

from abiwake import loop_figures, loops
from abiwake.errors import InputError

CURRENTS = np.logspace(-12, -5, 71)


def sweep():
    vectors = {}
    for side in loops.SIDES:
        names = loops.vector_names(side)
        vectors.update({names[0]: CURRENTS, names[1]: 80e-9 + 0.3 * (CURRENTS - 80e-9),
                        names[2]: np.linspace(0.1, 1.0, len(CURRENTS))})
    return loops.checked_sweep(vectors)


def test_plots_are_written_the_same_twice(tmp_path):
    frequencies = np.logspace(0, 8, 81)
    values = 0.3 / (1 + 1j * frequencies / 2e3)
    print("drawing both plots twice")
    first = [loop_figures.bias_sweep(sweep(), 80e-9, "tt", tmp_path / "a" / "bias.png"),
             loop_figures.loop_response(frequencies, values, "tt", tmp_path / "a" / "gain.png")]
    second = [loop_figures.bias_sweep(sweep(), 80e-9, "tt", tmp_path / "b" / "bias.png"),
              loop_figures.loop_response(frequencies, values, "tt", tmp_path / "b" / "gain.png")]
    for one, other in zip(first, second):
        assert one.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert one.read_bytes() == other.read_bytes()


@pytest.mark.parametrize("frequencies, values, says", [
    ([1.0], [0.3], "two or more samples"),
    ([1.0, 10.0], [0.3], "two or more samples"),
    ([1.0, 10.0], [0.3, np.nan], "not a finite number"),
])
def test_garbled_response_fails(tmp_path, frequencies, values, says):
    with pytest.raises(InputError, match=says):
        loop_figures.loop_response(frequencies, values, "tt", tmp_path / "gain.png")


def test_sweep_without_a_live_point_fails(tmp_path):
    with pytest.raises(InputError, match="no live point"):
        loop_figures.bias_sweep(sweep(), None, "tt", tmp_path / "bias.png")
