"""Relaxation period formula against an ideal oscillator deck"""

import math
import re
from pathlib import Path

import pytest

from abiwake import ngspice, theory
from abiwake.errors import ToolError, UndecidedError

DECK = Path(__file__).resolve().parent / "cases" / "relaxation_ideal.sp"
CASES = (1, 2, 3, 4)
PARAMETERS = ("cap", "vlow", "vhigh", "iup", "idn", "tdh", "tdl")
RESULTS = ("period", "duty")


def read_case(figures, case):
    """The parameters and simulated period and duty of one case, refusing a missing or dead figure."""
    values = {}
    for name in PARAMETERS + RESULTS:
        key = f"{name}_{case}"
        if key not in figures:
            raise UndecidedError(f"the deck printed no {key}, so case {case} has no verdict")
        if not math.isfinite(figures[key]):
            raise UndecidedError(f"{key} = {figures[key]} is not a finite number")
        values[name] = figures[key]
    if values["period"] <= 0:
        raise UndecidedError(f"period_{case} = {values['period']:g} s, so the oscillator did not run")
    if not 0 < values["duty"] < 1:
        raise UndecidedError(f"duty_{case} = {values['duty']:g} is not a share of a running period")
    return values


def formula(case, swap_currents=False, swap_delays=False):
    i_up, i_dn = (case["idn"], case["iup"]) if swap_currents else (case["iup"], case["idn"])
    t_dh, t_dl = (case["tdl"], case["tdh"]) if swap_delays else (case["tdh"], case["tdl"])
    return theory.relaxation_period(case["cap"], case["vhigh"] - case["vlow"], i_up, i_dn, t_dh, t_dl)


def ramp_time(case):
    return case["cap"] * (case["vhigh"] - case["vlow"]) * (1 / case["iup"] + 1 / case["idn"])


def miss(value, simulated):
    return abs(value / simulated - 1)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    print(f"running {DECK.name} in ngspice, four cases of unequal currents and delays")
    return ngspice.run(DECK.read_text(), tmp_path_factory.mktemp("relaxation_ideal"), "relaxation_ideal")


@pytest.mark.parametrize("number", CASES)
def test_formula_matches_the_deck(figures, number):
    case = read_case(figures, number)
    expected = formula(case)
    print(f"case {number}: period {case['period']:.6g} s simulated, {expected.period:.6g} s by formula, "
          f"duty {case['duty']:.6g} simulated, {expected.duty:.6g} by formula")

    # Compare the duty as an absolute share of the period
    assert case["period"] == pytest.approx(expected.period, rel=0.01)
    assert case["duty"] == pytest.approx(expected.duty, abs=0.01)


@pytest.mark.parametrize("number", CASES)
def test_delays_are_a_clear_share(figures, number):
    case = read_case(figures, number)
    share = 1 - ramp_time(case) / case["period"]
    print(f"case {number}: the comparator delays take {share:.1%} of the period")
    assert share >= 0.10


@pytest.mark.parametrize("number", CASES)
def test_mistaken_forms_miss_the_deck(figures, number):
    case = read_case(figures, number)
    delays = case["tdh"] + case["tdl"]
    mistakes = {
        "period with 2 (t_dH + t_dL)": miss(ramp_time(case) + 2 * delays, case["period"]),
        "period with the delays counted once": miss(ramp_time(case) + delays, case["period"]),
        "period with t_dH and t_dL swapped": miss(formula(case, swap_delays=True).period, case["period"]),
        "duty with i_up and i_dn swapped": miss(formula(case, swap_currents=True).duty, case["duty"]),
    }
    for name, value in mistakes.items():
        print(f"case {number}: {name} misses by {value:.2%}")

    # The formula duty does not depend on the delays, so the delay swap is caught on the period
    assert formula(case, swap_delays=True).duty == pytest.approx(formula(case).duty, rel=1e-12)
    for name, value in mistakes.items():
        assert value > 0.02, f"case {number}: the {name} misses by only {value:.2%}"


def test_dead_ramp_is_no_verdict(tmp_path):
    print("running the deck with no up current, so the ramp never reaches vhigh")
    dead, count = re.subn(r"^compose up_currents values .*$", "compose up_currents values 0 0 0 0",
                          DECK.read_text(), flags=re.M)
    assert count == 1

    # Expect the runner to refuse the failed measurements, then read what was printed
    with pytest.raises(ToolError):
        ngspice.run(dead, tmp_path, "relaxation_dead")
    printed = ngspice.figures((tmp_path / "relaxation_dead.log").read_text())
    for number in CASES:
        assert printed[f"iup_{number}"] == 0
        with pytest.raises(UndecidedError):
            read_case(printed, number)


def test_zero_figures_are_no_verdict():
    print("reading a case whose period and duty came out as zero")
    printed = {f"{name}_1": 1.0 for name in PARAMETERS}
    with pytest.raises(UndecidedError):
        read_case(dict(printed, period_1=0.0, duty_1=0.5), 1)
    with pytest.raises(UndecidedError):
        read_case(dict(printed, period_1=3.6e-5, duty_1=0.0), 1)
    with pytest.raises(UndecidedError):
        read_case(printed, 1)
