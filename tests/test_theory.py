"""Oscillation checks and the book's results"""

import itertools
import math

import numpy as np
import pytest
import sympy

from abiwake import theory
from abiwake.errors import InputError, UndecidedError

TWO_PI = 2 * math.pi


def wien_beta(resistance, capacitance):
    """Equation (1.20): the Wien network from vo to v+, as a function of frequency in Hz."""
    def beta(frequency):
        x = TWO_PI * frequency * resistance * capacitance
        return 1 / (3 + 1j * (x - 1 / x))
    return beta


def example_1_5():
    """Example 1.5: C = 0.01 uF and R from Equation (1.22) for 5 kHz."""
    capacitance = 0.01e-6
    resistance = 1 / (TWO_PI * 5e3 * capacitance)
    return resistance, capacitance


def wien_polynomial(gain, omega):
    """Equation (1.23), s^2 + (3 - A) w0 s + w0^2, from the highest power down."""
    return [1, (3 - gain) * omega, omega ** 2]


def count_roots(coefficients):
    """Right-half, axis and left-half roots, from 50-digit roots of each square-free factor."""
    counts = [0, 0, 0]
    _, factors = sympy.sqf_list(sympy.Poly(coefficients, sympy.Symbol("s")))
    for factor, multiplicity in factors:
        for root in factor.nroots(n=50, maxsteps=200):
            part = sympy.re(root)
            counts[0 if part > 1e-30 else 1 if abs(part) <= 1e-30 else 2] += multiplicity
    return tuple(counts)


# Barkhausen

def test_wien_bridge_phase_crossing_example_1_5():
    print("finding the phase crossing of the Example 1.5 Wien bridge")
    resistance, capacitance = example_1_5()
    beta = wien_beta(resistance, capacitance)
    result = theory.barkhausen(lambda frequency: 3.2 * beta(frequency), span=(100, 1e6), tolerance=1e-6)
    assert len(result.crossings) == 1
    crossing = result.crossings[0]
    assert crossing.frequency == pytest.approx(1 / (TWO_PI * resistance * capacitance), rel=1e-6)
    assert crossing.frequency == pytest.approx(5e3, rel=1e-9)
    assert crossing.gain == pytest.approx(3.2 / 3, rel=1e-9)
    assert crossing.turns == 0 and result.holds


@pytest.mark.parametrize("gain, holds", [(3 * (1 - 1e-6), False), (3.0, True), (3 * (1 + 1e-6), True)])
def test_wien_bridge_gain_condition_at_three(gain, holds):
    print(f"Barkhausen gain condition of the Wien bridge at A = {gain!r}")
    beta = wien_beta(*example_1_5())
    result = theory.barkhausen(lambda frequency: gain * beta(frequency), span=(100, 1e6))
    assert result.holds is holds
    assert result.best.gain == pytest.approx(gain / 3, rel=1e-9)


def test_wien_bridge_from_samples():
    print("Barkhausen on 20 samples a decade of the Wien bridge")
    beta = wien_beta(*example_1_5())
    frequencies = np.logspace(2.13, 6.13, 81)
    result = theory.barkhausen((frequencies, [3.1 * beta(frequency) for frequency in frequencies]))
    crossing = result.crossings[0]
    assert abs(crossing.frequency / 5e3 - 1) <= max(crossing.error, 1e-9) + 1e-6
    assert crossing.error <= 1e-3
    assert crossing.gain == pytest.approx(3.1 / 3, rel=1e-4)


def test_coarse_samples_do_not_place_the_crossing():
    print("Barkhausen on 4 samples a decade with a tight tolerance")
    beta = wien_beta(*example_1_5())
    frequencies = np.logspace(2.1, 6.1, 17)
    with pytest.raises(UndecidedError, match="tolerance"):
        theory.barkhausen((frequencies, [3.1 * beta(frequency) for frequency in frequencies]), tolerance=1e-6)
    frequencies = np.logspace(2.1, 6.1, 5)
    with pytest.raises(UndecidedError, match="tolerance"):
        theory.barkhausen((frequencies, [3.1 * beta(frequency) for frequency in frequencies]))


def two_crossing_loop(first_gain, second_gain):
    """A loop whose phase falls from 540 degrees through 360 at 10 Hz and through 0 at 100 Hz."""
    def loop(frequency):
        position = math.log10(frequency) - 0.5
        phase = TWO_PI * (1.5 - position)
        gain = first_gain + (second_gain - first_gain) * (position - 0.5)
        return gain * complex(math.cos(phase), math.sin(phase))
    return loop


@pytest.mark.parametrize("first, second", [(1.2, 0.8), (0.8, 1.2)])
def test_two_crossings_in_both_orders(first, second):
    print(f"two phase crossings with gains {first} and {second}")
    loop = two_crossing_loop(first, second)
    result = theory.barkhausen(loop, span=(2, 500))
    assert [crossing.frequency for crossing in result.crossings] == pytest.approx([10.0, 100.0], rel=1e-5)
    assert result.crossings[0].turns == result.crossings[1].turns + 1
    assert result.best.gain == pytest.approx(1.2) and result.holds
    assert result.best.frequency == pytest.approx(10.0 if first > second else 100.0)

    frequencies = np.logspace(0.3, 2.7, 97)
    sampled = theory.barkhausen((frequencies, [loop(frequency) for frequency in frequencies]))
    assert sampled.best.frequency == pytest.approx(result.best.frequency, rel=1e-3)

    below = theory.barkhausen(two_crossing_loop(first * 0.8, second * 0.8), span=(2, 500))
    assert not below.holds and len(below.crossings) == 2


def test_crossing_on_a_grid_point():
    print("a phase crossing that lands on a grid point of the span")
    result = theory.barkhausen(two_crossing_loop(1.2, 0.8), span=(1, 1e3), points_per_decade=50)
    assert [crossing.frequency for crossing in result.crossings] == pytest.approx([10.0, 100.0, 1000.0], rel=1e-5)


def test_phase_that_outruns_the_samples():
    print("Barkhausen on a phase of 360 degrees a decade sampled at 3 a decade")
    loop = two_crossing_loop(1.2, 0.8)
    frequencies = np.logspace(0, 3, 10)
    with pytest.raises(UndecidedError, match="too far apart"):
        theory.barkhausen((frequencies, [loop(frequency) for frequency in frequencies]))


@pytest.mark.parametrize("samples, message", [
    (([1, 3, 2, 4], [1, 1, 1, 1]), "rise strictly"),
    (([1, 2, 3], [1, 1, 1]), "at least 4"),
    (([1, 2, 3, 4], [1, np.nan, 1, 1]), "NaN"),
    (([1, 2, 3, 4], [1, 1, 1]), "one value per frequency"),
    (([1j, 2, 3, 4], [1, 1, 1, 1]), "real"),
    (([0, 2, 3, 4], [1, 1, 1, 1]), "positive"),
    ((["a", "b", "c", "d"], [1, 1, 1, 1]), "not numbers"),
    (([1, 2, 3, 4], [1, 0, 1, 1]), "zero"),
    ("garbled", "function or a pair"),
])
def test_barkhausen_rejects_bad_samples(samples, message):
    with pytest.raises(InputError, match=message):
        theory.barkhausen(samples)


def test_barkhausen_function_needs_a_span():
    with pytest.raises(InputError, match="span"):
        theory.barkhausen(lambda frequency: 1.0)
    with pytest.raises(InputError, match="rise"):
        theory.barkhausen(lambda frequency: 1.0, span=(10, 1))
    with pytest.raises(InputError, match="not finite"):
        theory.barkhausen(lambda frequency: complex(math.inf, 0), span=(1, 10))


# Routh-Hurwitz

def leading_entries_by_hand(coefficients):
    """First column of the array from the entries of Section 1.5, for an array with no zero."""
    rows = [list(coefficients[0::2]), list(coefficients[1::2])]
    while len(rows) < len(coefficients):
        above, row = rows[-2], rows[-1]
        above = above + [0] * 2
        row = row + [0] * 2
        rows.append([sympy.Rational(row[0] * above[index + 1] - above[0] * row[index + 1], row[0])
                     for index in range(len(above) - 2)])
    return [row[0] for row in rows]


def test_example_1_3_a():
    print("Routh-Hurwitz array of Equation (1.16)")
    coefficients = [int(value) for value in np.poly([-1, -2, -3, -4])]
    result = theory.routh_hurwitz(coefficients)
    assert list(result.leading) == leading_entries_by_hand(coefficients)
    assert all(entry > 0 for entry in result.leading)
    assert (result.right_half, result.axis, result.left_half) == (0, 0, 4) and result.stable


def test_example_1_3_b():
    print("Routh-Hurwitz array of Equation (1.17)")
    coefficients = [1, 1, 2, 24]
    assert np.allclose(np.polymul([1, 3], [1, -2, 8]), coefficients)
    result = theory.routh_hurwitz(coefficients)
    assert list(result.leading) == leading_entries_by_hand(coefficients)
    assert result.right_half == 2 == count_roots(coefficients)[0]
    assert not result.stable


def test_example_1_4_leading_entries():
    print("Routh-Hurwitz array of Equation (1.18) with symbols")
    gain = sympy.Symbol("A", real=True)
    omega = sympy.Symbol("w0", positive=True)
    rows = theory.routh_array([1, 3 - gain, omega ** 2])
    assert [row[0] for row in rows] == [1, 3 - gain, omega ** 2]
    with pytest.raises(UndecidedError, match="sign"):
        theory.routh_hurwitz([1, 3 - gain, omega ** 2])
    assert theory.routh_hurwitz([1, 3 - sympy.Rational(29, 10), omega ** 2]).stable


@pytest.mark.parametrize("omega", [1.0, TWO_PI * 5e3])
@pytest.mark.parametrize("gain, right, axis", [
    (3 - 1e-9, 0, 0), (3.0, 0, 2), (3 + 1e-9, 2, 0), (sympy.Rational(3), 0, 2), (2.0, 0, 0), (4.0, 2, 0)])
def test_wien_bridge_right_half_roots(omega, gain, right, axis):
    print(f"Equation (1.23) at A = {gain}, w0 = {omega:g}")
    coefficients = wien_polynomial(gain, omega) if omega != 1.0 else [1, 3 - gain, 1]
    result = theory.routh_hurwitz(coefficients)
    assert (result.right_half, result.axis) == (right, axis)
    assert result.left_half == 2 - right - axis


@pytest.mark.parametrize("coefficients", [
    [1, 2, 2, 4, 11, 10],
    [1, 0, 0, 1],
    [1, 1, 1, 1],
    [1, 2, 1, 0],
    [1, 0, 2, 0, 1],
    [1, 1, 0, 0],
    [1, 1, 2, 2, 1, 1],
    [1, 0, -1],
])
def test_special_cases_against_the_roots(coefficients):
    print(f"Routh-Hurwitz special case {coefficients}")
    result = theory.routh_hurwitz(coefficients)
    assert result.notes
    assert (result.right_half, result.axis, result.left_half) == count_roots(coefficients)


def test_small_polynomials_against_the_roots():
    print("Routh-Hurwitz on every monic cubic with entries -2 to 2, every monic quintic with entries -1 to 1 "
          "and a fixed draw of quartics")
    polynomials = [[1, *rest] for rest in itertools.product(range(-2, 3), repeat=3)]
    polynomials += [[1, *rest] for rest in itertools.product(range(-1, 2), repeat=5)]
    generator = np.random.default_rng(20261225)
    polynomials += [[1, *generator.integers(-3, 4, size=4)] for _ in range(80)]
    undecided = 0
    for coefficients in polynomials:
        coefficients = [int(value) for value in coefficients]
        try:
            result = theory.routh_hurwitz(coefficients)
        except UndecidedError:
            undecided += 1
            continue
        assert (result.right_half, result.axis, result.left_half) == count_roots(coefficients), coefficients
    print(f"  {len(polynomials) - undecided} of {len(polynomials)} decided, the rest raised")
    assert undecided < len(polynomials) // 20


@pytest.mark.parametrize("coefficients", [[1, 0, 0, 0, 0, -1], [1, -1, 0, 0, 0, 1, 1]])
def test_undecided_cases_raise(coefficients):
    print(f"Routh-Hurwitz on {coefficients}, which no rule of the array settles")
    with pytest.raises(UndecidedError):
        theory.routh_hurwitz(coefficients)


def test_reciprocal_and_extended_polynomials_settle_a_doubt():
    print("Routh-Hurwitz on s^5 - s^2 - s - 1, where epsilon leaves the count in doubt")
    coefficients = [1, 0, 0, -1, -1, -1]
    result = theory.routh_hurwitz(coefficients)
    assert "instead" in result.notes[0]
    assert (result.right_half, result.axis, result.left_half) == count_roots(coefficients) == (1, 2, 2)


@pytest.mark.parametrize("coefficients, message", [
    ([0, 1, 2], "leading coefficient is zero"),
    ([1], "at least two"),
    ([1, math.nan, 2], "finite"),
    ([1, math.inf, 2], "finite"),
    ([1, 2j, 2], "real"),
    ([1, "x +", 2], "can't be read"),
    ([1, True, 2], "number"),
    (None, "sequence"),
])
def test_routh_rejects_bad_coefficients(coefficients, message):
    with pytest.raises(InputError, match=message):
        theory.routh_hurwitz(coefficients)


# Root locus

@pytest.mark.parametrize("omega", [1.0, TWO_PI * 5e3])
def test_wien_bridge_locus(omega):
    print(f"root locus of Equation (1.23) with w0 = {omega:g}")
    locus = theory.RootLocus.affine([1, 3 * omega, omega ** 2], [0, -omega, 0])
    meetings = locus.meetings()
    assert [meeting.gain for meeting in meetings] == pytest.approx([1.0, 5.0], rel=1e-12)
    assert [meeting.s for meeting in meetings] == pytest.approx([-omega, omega], rel=1e-9)
    crossings = locus.crossings()
    assert len(crossings) == 1
    assert crossings[0].gain == pytest.approx(3.0, rel=1e-12)
    assert crossings[0].omega == pytest.approx(omega, rel=1e-9)
    assert crossings[0].direction == 1


def test_wien_bridge_tracks_follow_the_poles():
    print("tracks of the normalised Wien bridge from A = 0 to 6")
    locus = theory.RootLocus.affine([1, 3, 1], [-1, 0])
    gains = np.linspace(0, 6, 61)
    tracks = locus.tracks(gains)
    assert tracks.shape == (61, 2)
    for gain, roots in zip(gains, tracks):
        assert sorted(np.round(roots, 9), key=lambda root: (root.real, root.imag)) == \
            sorted(np.round(np.roots([1, 3 - gain, 1]), 9), key=lambda root: (root.real, root.imag))
    assert np.max(np.abs(np.diff(tracks, axis=0))) < 0.8
    between = tracks[(gains > 1.05) & (gains < 4.95)]
    assert np.allclose(np.abs(between), 1.0)


def test_example_1_2_axis_crossing():
    print("imaginary-axis crossing of Equation (1.15)")
    w1, w2, w3, feedback = 1e6, 1e8, 1e9, -0.1
    base = [1, w1 + w2, w1 * w2]
    slope = [w1 * w2 * feedback / w3, -w1 * w2 * feedback]
    locus = theory.RootLocus.affine(base, slope)
    crossing = [item for item in locus.crossings() if item.omega > 0]
    gain = -(w1 + w2) * w3 / (w1 * w2 * feedback)
    assert gain == pytest.approx(10100)
    assert len(crossing) == 1
    assert crossing[0].gain == pytest.approx(gain, rel=1e-9)
    assert crossing[0].omega == pytest.approx(math.sqrt(w1 * w2 * (1 - feedback * gain)), rel=1e-9)
    assert crossing[0].omega == pytest.approx(318e6, rel=2e-3)
    assert crossing[0].direction == 1


@pytest.mark.parametrize("w1, w2", [(1e6, 1e8), (1e8, 1e6)])
def test_two_pole_meeting_in_both_orders(w1, w2):
    print(f"meeting gain of the two-pole amplifier with w1 = {w1:g}, w2 = {w2:g}")
    feedback = -0.1
    locus = theory.RootLocus.affine([1, w1 + w2, w1 * w2], [-w1 * w2 * feedback])
    by_hand = (1 / feedback) * (1 - 0.25 * (w1 + w2) ** 2 / (w1 * w2))
    meetings = locus.meetings(span=(0, math.inf))
    assert len(meetings) == 1
    assert meetings[0].gain == pytest.approx(by_hand, rel=1e-9)
    assert meetings[0].s == pytest.approx(-(w1 + w2) / 2, rel=1e-9)
    assert [item for item in locus.crossings(span=(0, math.inf)) if item.omega > 0] == []


def test_three_equal_poles_cross_at_nine():
    print("three equal poles: the s^1 entry of the array vanishes at 1 - bo Ao = 9")
    omega = 1e6
    base = [sympy.Rational(1, 10 ** 18), sympy.Rational(3, 10 ** 12), sympy.Rational(3, 10 ** 6), 1]
    locus = theory.RootLocus.affine(base, [sympy.Rational(1, 10)])
    crossing = [item for item in locus.crossings() if item.omega > 0]
    assert crossing[0].gain == pytest.approx(80, rel=1e-12)
    assert crossing[0].omega == pytest.approx(math.sqrt(3) * omega, rel=1e-9)
    assert locus.meetings()[0].gain == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("build, message", [
    (lambda: theory.RootLocus(theory.S ** 2 * theory.GAIN + 1), "leading coefficient"),
    (lambda: theory.RootLocus(theory.S ** 2 + sympy.Symbol("x") * theory.S), "other than"),
    (lambda: theory.RootLocus(sympy.sin(theory.S) + theory.GAIN), "polynomial"),
    (lambda: theory.RootLocus.affine([1, 2, 3], [0, 0]), "moves no root"),
    (lambda: theory.RootLocus.affine([1, 2, 3], [1, 0, 0]), "degree"),
    (lambda: theory.RootLocus.affine([1, math.nan], [1]), "finite"),
    (lambda: theory.RootLocus.affine([1, 2, 3], None), "sequence"),
])
def test_root_locus_rejects_bad_input(build, message):
    with pytest.raises(InputError, match=message):
        build()


def test_root_locus_rejects_bad_gains():
    locus = theory.RootLocus.affine([1, 3, 1], [-1, 0])
    with pytest.raises(InputError):
        locus.tracks([1.0])
    with pytest.raises(InputError):
        locus.tracks([1.0, math.nan])
    with pytest.raises(InputError):
        locus.meetings(tolerance=0)
    with pytest.raises(InputError, match="low to high"):
        locus.crossings(span=(5, 1))
    with pytest.raises(InputError, match="low, high"):
        locus.meetings(span="all")


# Negative resistance

def series_rlc(inductance, capacitance, resistance):
    def impedance(frequency):
        s = 1j * TWO_PI * frequency
        return resistance + s * inductance + 1 / (s * capacitance)
    return impedance


@pytest.mark.parametrize("factor, starts", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_example_5_1_series_circuit(factor, starts):
    print(f"Example 5.1 with R_IN = -{factor} R_L in series and shunt form")
    load_resistance = 15.0
    load = series_rlc(1.0, 1.0, load_resistance)
    device = -factor * load_resistance
    span = (0.01, 10)
    series = theory.negative_resistance(device, load, span=span)
    shunt = theory.negative_conductance(1 / device, lambda frequency: 1 / load(frequency), span=span)
    assert len(series.points) == 1 and len(shunt.points) == 1
    assert series.points[0].frequency == pytest.approx(1 / TWO_PI, rel=1e-6)
    assert series.points[0].resonance == "series" == shunt.points[0].resonance
    assert series.starts is starts and shunt.starts is starts

    # Natural frequencies of L s^2 + (R_L + R_IN) s + 1/C
    assert theory.routh_hurwitz([1.0, load_resistance + device, 1.0]).right_half == (2 if starts else 0)


@pytest.mark.parametrize("factor, starts", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_parallel_circuit_in_both_forms(factor, starts):
    print(f"parallel RLC with G_IN = -{factor} G_L in shunt and series form")
    inductance, capacitance, conductance = 1e-3, 1e-9, 1e-4

    def load(frequency):
        s = 1j * TWO_PI * frequency
        return conductance + s * capacitance + 1 / (s * inductance)
    device = -factor * conductance
    centre = 1 / (TWO_PI * math.sqrt(inductance * capacitance))
    span = (centre / 10, centre * 10)
    shunt = theory.negative_conductance(device, load, span=span)
    series = theory.negative_resistance(1 / device, lambda frequency: 1 / load(frequency), span=span)
    assert shunt.points[0].resonance == "parallel" == series.points[0].resonance
    assert shunt.points[0].frequency == pytest.approx(centre, rel=1e-6)
    assert shunt.starts is starts and series.starts is starts
    assert theory.routh_hurwitz([capacitance, conductance + device, 1 / inductance]).right_half == \
        (2 if starts else 0)


@pytest.mark.parametrize("factor, starts", [(1.0001, True), (0.9999, False)])
def test_colpitts_gain_condition(factor, starts):
    print(f"Colpitts Z_IN of Equation (5.21) at {factor} of the gm of Equation (5.23)")
    first, second, inductance, loss = 100e-12, 400e-12, 1e-6, 2.0
    total = first * second / (first + second)
    omega = 1 / math.sqrt(inductance * total)
    transconductance = factor * omega ** 2 * first * second * loss

    def device(frequency):
        w = TWO_PI * frequency
        return -transconductance / (w ** 2 * first * second) + 1 / (1j * w * total)

    def load(frequency):
        return loss + 1j * TWO_PI * frequency * inductance
    span = (omega / TWO_PI / 10, omega / TWO_PI * 10)
    series = theory.negative_resistance(device, load, span=span)
    shunt = theory.negative_conductance(lambda frequency: 1 / device(frequency),
                                        lambda frequency: 1 / load(frequency), span=span)
    assert series.points[0].frequency == pytest.approx(omega / TWO_PI, rel=1e-6)
    assert series.starts is starts and shunt.starts is starts


def two_resonance_device(first_resistance, second_resistance):
    """A device whose reactance rises through zero at 10 Hz and 1 kHz and falls through it at 100 Hz."""
    def impedance(frequency):
        position = math.log10(frequency)
        resistance = first_resistance + (second_resistance - first_resistance) * (position - 1) / 2
        return complex(resistance, 100 * math.sin(math.pi * (position - 1)))
    return impedance


@pytest.mark.parametrize("first, second", [(-70.0, -40.0), (-40.0, -70.0)])
def test_two_start_points_in_both_orders(first, second):
    print(f"series resonances with R_IN {first} and {second} against 50 ohms, a parallel one between")
    result = theory.negative_resistance(two_resonance_device(first, second), 50.0, span=(3, 3e3))
    assert [point.frequency for point in result.points] == pytest.approx([10.0, 100.0, 1000.0], rel=1e-5)
    assert [point.resonance for point in result.points] == ["series", "parallel", "series"]
    assert [point.starts for point in result.points] == [first < -50, False, second < -50]
    assert result.starts


def test_parallel_point_starts_on_a_small_negative_resistance():
    print("a parallel resonance in series form starts where abs(R_IN) < R_L")
    result = theory.negative_resistance(two_resonance_device(-40.0, -45.0), 50.0, span=(3, 3e3))
    assert [point.starts for point in result.points] == [False, True, False]
    passive = theory.negative_resistance(two_resonance_device(10.0, 10.0), 50.0, span=(3, 3e3))
    assert not passive.starts


def test_negative_resistance_from_samples():
    print("series form on samples of Example 5.1")
    load = series_rlc(1.0, 1.0, 15.0)
    frequencies = np.logspace(-2, 1, 61)
    result = theory.negative_resistance((frequencies, [-16.0 + 0j] * len(frequencies)),
                                        (frequencies, [load(frequency) for frequency in frequencies]))
    assert result.starts
    assert result.points[0].frequency == pytest.approx(1 / TWO_PI, rel=1e-3)


def test_negative_resistance_rejects_bad_input():
    load = series_rlc(1.0, 1.0, 15.0)
    with pytest.raises(InputError, match="passive"):
        theory.negative_resistance(-16.0, series_rlc(1.0, 1.0, -1.0), span=(0.01, 10))
    with pytest.raises(InputError, match="span"):
        theory.negative_resistance(-16.0, load)
    with pytest.raises(InputError, match="does not change"):
        theory.negative_resistance(-16.0, 15.0, span=(0.01, 10))
    frequencies = np.logspace(-2, 1, 61)
    with pytest.raises(InputError, match="frequencies of"):
        theory.negative_resistance((frequencies, [-16.0] * 61), (frequencies[:-1], [15.0] * 60))
    with pytest.raises(InputError, match="NaN"):
        theory.negative_resistance((frequencies, [math.nan] * 61), load)
    with pytest.raises(InputError, match="function or a pair"):
        theory.negative_resistance(-16.0, True, span=(0.01, 10))


# Relaxation period

def test_relaxation_period_by_hand():
    print("relaxation period of the design centre with equal currents")
    capacitance, step, current, delay = 0.7e-12, 0.65, 50e-9, 250e-9
    result = theory.relaxation_period(capacitance, step, current, current, delay, delay)
    assert result.period == pytest.approx(2 * (capacitance * step / current + 2 * delay), rel=1e-12)
    assert result.period == pytest.approx(
        capacitance * step * (2 / current) + 2 * (delay + delay), rel=1e-12)
    assert result.duty == pytest.approx(0.5)
    assert result.frequency == pytest.approx(1 / result.period)


def ramp_by_steps(capacitance, step, up, down, delay_high, delay_low, periods=3):
    """The ramp traced edge by edge: rise to vhigh, overshoot, fall to vlow, undershoot, and so on."""
    time, voltage, edges = 0.0, 0.0, []
    for _ in range(periods):
        rise = (step - voltage) * capacitance / up + delay_high
        voltage += up * rise / capacitance
        time += rise
        edges.append(("fall", time))
        fall = voltage * capacitance / down + delay_low
        voltage -= down * fall / capacitance
        time += fall
        edges.append(("rise", time))
    rises = [moment for kind, moment in edges if kind == "rise"]
    falls = [moment for kind, moment in edges if kind == "fall"]
    period = rises[-1] - rises[-2]
    high = falls[-1] - rises[-2]
    return period, high / period


@pytest.mark.parametrize("up, down", [(60e-9, 30e-9), (30e-9, 60e-9)])
@pytest.mark.parametrize("delay_high, delay_low", [(400e-9, 150e-9), (150e-9, 400e-9)])
def test_relaxation_period_in_both_orders(up, down, delay_high, delay_low):
    print(f"relaxation period with I_up {up:g}, I_dn {down:g}, t_dH {delay_high:g}, t_dL {delay_low:g}")
    result = theory.relaxation_period(0.7e-12, 0.7, up, down, delay_high, delay_low)
    period, duty = ramp_by_steps(0.7e-12, 0.7, up, down, delay_high, delay_low)
    assert result.period == pytest.approx(period, rel=1e-12)
    assert result.duty == pytest.approx(duty, rel=1e-12)
    assert result.t_up + result.t_down == pytest.approx(result.period)
    swapped = theory.relaxation_period(0.7e-12, 0.7, down, up, delay_low, delay_high)
    assert swapped.duty == pytest.approx(1 - result.duty)


@pytest.mark.parametrize("arguments, message", [
    ((-0.7e-12, 0.7, 50e-9, 50e-9, 0, 0), "capacitance"),
    ((0.7e-12, 0.7, 0.0, 50e-9, 0, 0), "up current"),
    ((0.7e-12, 0.7, 50e-9, -50e-9, 0, 0), "down current"),
    ((0.7e-12, 0.7, 50e-9, 50e-9, -1e-9, 0), "upper comparator delay"),
    ((0.7e-12, math.nan, 50e-9, 50e-9, 0, 0), "finite"),
    ((0.7e-12, "0.7", 50e-9, 50e-9, 0, 0), "real number"),
])
def test_relaxation_period_rejects_bad_input(arguments, message):
    with pytest.raises(InputError, match=message):
        theory.relaxation_period(*arguments)


def test_relaxation_period_without_delay():
    result = theory.relaxation_period(1e-12, 1.0, 1e-6, 2e-6, 0, 0)
    assert result.period == pytest.approx(1.5e-6)
    assert result.duty == pytest.approx(2 / 3)


# Operating region

@pytest.mark.parametrize("vds, holds", [(0.5999, False), (0.6001, True)])
def test_margin_just_past_the_limit(vds, holds):
    result = theory.operating_region({"ramp_high": {"mup": (vds, 0.5)}}, ["mup"])
    assert result.holds is holds
    assert result.worst.margin == pytest.approx(vds - 0.5)


@pytest.mark.parametrize("order", [("mup", "mdn"), ("mdn", "mup")])
def test_worst_device_in_both_orders(order):
    voltages = {"mup": (0.9, 0.2), "mdn": (0.25, 0.1)}
    result = theory.operating_region({"held": {name: voltages[name] for name in order}}, list(order))
    assert [margin.device for margin in result.margins] == ["mdn", "mup"]
    assert result.worst.margin == pytest.approx(0.15) and result.holds


@pytest.mark.parametrize("states", [("ramp_high", "ramp_low"), ("ramp_low", "ramp_high")])
def test_smaller_margin_over_states_in_both_orders(states):
    voltages = {"ramp_high": {"mup": (0.15, 0.1)}, "ramp_low": {"mup": (1.2, 0.1)}}
    result = theory.operating_region({state: voltages[state] for state in states}, ["mup"])
    assert result.worst.state == "ramp_high"
    assert result.worst.margin == pytest.approx(0.05)
    assert not result.holds


@pytest.mark.parametrize("points, saturated, message", [
    ({}, ["mup"], "at least one"),
    ({"held": {"mup": (1.0, 0.2)}}, [], "nothing to check"),
    ({"held": {"mup": (1.0, 0.2)}}, ["mup", "mup"], "twice"),
    ({"held": {"mup": (1.0, 0.2)}}, ["mdn"], "no voltages"),
    ({"held": {"mup": (1.0, -0.2)}}, ["mup"], "negative"),
    ({"held": {"mup": (1.0,)}}, ["mup"], "needs"),
    ({"held": {"mup": (math.nan, 0.2)}}, ["mup"], "finite"),
    ({"held": {"mup": ("1.0", 0.2)}}, ["mup"], "real number"),
])
def test_operating_region_rejects_bad_input(points, saturated, message):
    with pytest.raises(InputError, match=message):
        theory.operating_region(points, saturated)


# Rational fit

def wien_samples(gain, omega, frequencies):
    s = 1j * TWO_PI * frequencies
    return gain * omega * s / (s ** 2 + 3 * omega * s + omega ** 2)


@pytest.mark.parametrize("gain", [2.9, 2.99, 3.01, 3.1])
def test_fit_recovers_the_wien_bridge(gain):
    print(f"rational fit of A beta(jw) at A = {gain}")
    omega = TWO_PI * 5e3
    frequencies = np.logspace(2.3, 5.7, 35)
    fit = theory.fit_loop((frequencies, wien_samples(gain, omega, frequencies)), zeros=1, poles=2)
    assert fit.error < 1e-9
    exact = wien_polynomial(gain, omega)
    fitted = fit.characteristic()
    assert fitted[0] == pytest.approx(1.0)
    assert fitted[1] == pytest.approx(exact[1], rel=1e-6)
    assert fitted[2] == pytest.approx(exact[2], rel=1e-9)
    assert theory.routh_hurwitz(fitted).right_half == theory.routh_hurwitz(exact).right_half == \
        (0 if gain < 3 else 2)


def test_fitted_locus_crosses_where_the_loop_gain_is_one():
    print("root locus of the fitted loop in its own gain")
    omega = TWO_PI * 5e3
    frequencies = np.logspace(2.3, 5.7, 35)
    fit = theory.fit_loop((frequencies, wien_samples(3.2, omega, frequencies)), zeros=1, poles=2)
    crossing = [item for item in fit.locus().crossings() if item.omega > 0]
    assert crossing[0].gain == pytest.approx(3 / 3.2, rel=1e-6)
    assert crossing[0].omega == pytest.approx(omega, rel=1e-6)


def test_fit_of_too_low_an_order_fails():
    omega = TWO_PI * 5e3
    frequencies = np.logspace(2.3, 5.7, 35)
    with pytest.raises(UndecidedError, match="misses"):
        theory.fit_loop((frequencies, wien_samples(3.1, omega, frequencies)), zeros=0, poles=1)


@pytest.mark.parametrize("zeros, poles, count, message", [
    (3, 2, 35, "proper"),
    (1, 0, 35, "poles"),
    (-1, 2, 35, "zeros"),
    (1.0, 2, 35, "zeros"),
    (1, 2, 3, "at least 4"),
])
def test_fit_rejects_bad_input(zeros, poles, count, message):
    frequencies = np.logspace(2.3, 5.7, count)
    with pytest.raises(InputError, match=message):
        theory.fit_loop((frequencies, wien_samples(3.1, TWO_PI * 5e3, frequencies)), zeros=zeros, poles=poles)


def test_fit_tolerance_just_past_the_error():
    print("rational fit of a Wien bridge with one sample moved by 1e-4, against tolerances either side")
    omega = TWO_PI * 5e3
    frequencies = np.logspace(2.3, 5.7, 35)
    values = wien_samples(3.1, omega, frequencies)
    values[17] *= 1 + 1e-4
    error = theory.fit_loop((frequencies, values), 1, 2).error
    assert 1e-6 < error < 1e-4
    assert theory.fit_loop((frequencies, values), 1, 2, tolerance=error * 1.01).error == pytest.approx(error)
    with pytest.raises(UndecidedError, match="misses"):
        theory.fit_loop((frequencies, values), 1, 2, tolerance=error * 0.99)


def test_fit_rejects_bad_iterations():
    frequencies = np.logspace(2.3, 5.7, 35)
    with pytest.raises(InputError, match="iterations"):
        theory.fit_loop((frequencies, wien_samples(3.1, TWO_PI * 5e3, frequencies)), 1, 2, iterations=0)


def test_fit_needs_enough_samples():
    frequencies = np.logspace(2.3, 5.7, 5)
    with pytest.raises(InputError, match="needs at least"):
        theory.fit_loop((frequencies, wien_samples(3.1, TWO_PI * 5e3, frequencies)), zeros=2, poles=4)
