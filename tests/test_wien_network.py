"""Barkhausen and the rational fit on an ngspice sweep of the Wien network"""

import math
from pathlib import Path

import numpy as np
import pytest

from abiwake import ngspice, theory
from abiwake.errors import ToolError

DECK = Path(__file__).resolve().parent / "cases" / "wien_network.sp"


@pytest.fixture(scope="module")
def beta(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wien_network")
    print(f"running {DECK.name}, an AC sweep of the Example 1.5 network")
    figures = ngspice.run(DECK.read_text(), folder, "wien_network")
    rows = ngspice.read_table(folder / "wien_beta.txt", 3)
    if len(rows) != figures.get("points"):
        raise ToolError(f"the sweep wrote {len(rows)} rows where ngspice counted {figures.get('points')}")
    frequencies = np.array([row[0] for row in rows])
    values = np.array([complex(row[1], row[2]) for row in rows])
    return frequencies, values


def test_sweep_covers_the_design(beta):
    frequencies, _ = beta
    assert frequencies[0] == pytest.approx(200) and frequencies[-1] == pytest.approx(120e3)
    assert len(frequencies) == 56


@pytest.mark.parametrize("gain", [2.9, 3.2])
def test_barkhausen_on_the_sweep(beta, gain):
    frequencies, values = beta
    result = theory.barkhausen((frequencies, gain * values))
    crossing = result.crossings[0]
    print(f"A = {gain}: phase crossing at {crossing.frequency:.2f} Hz to {crossing.error:.1e}, "
          f"loop gain {crossing.gain:.5f}")
    assert len(result.crossings) == 1
    assert crossing.frequency == pytest.approx(5e3, rel=1e-3)
    assert crossing.gain == pytest.approx(gain / 3, rel=1e-4)
    assert result.holds is (gain > 3)


@pytest.mark.parametrize("gain", [2.9, 3.1])
def test_fit_on_the_sweep(beta, gain):
    frequencies, values = beta
    omega = 2 * math.pi * 5e3
    fit = theory.fit_loop((frequencies, gain * values), zeros=1, poles=2)
    print(f"A = {gain}: fitted characteristic {fit.characteristic()}, fit error {fit.error:.1e}")
    polynomial = fit.characteristic()
    assert polynomial[1] == pytest.approx((3 - gain) * omega, rel=1e-3)
    assert polynomial[2] == pytest.approx(omega ** 2, rel=1e-4)
    assert theory.routh_hurwitz(polynomial).right_half == (0 if gain < 3 else 2)
