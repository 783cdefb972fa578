"""Oscillation checks"""

import dataclasses
import math
import numbers

import mpmath
import numpy as np
import sympy
from scipy import interpolate, optimize

from .errors import InputError, UndecidedError

# Gain within this share of one counts as one, to absorb rounding
GAIN_ROUNDING = 1e-9


# Input checks

def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InputError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise InputError(f"{name} must be finite, not {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise InputError(f"{name} must be positive, not {value!r}")
    return value


def _not_negative(name, value):
    value = _real(name, value)
    if value < 0:
        raise InputError(f"{name} must not be negative, not {value!r}")
    return value


# Relaxation period

@dataclasses.dataclass(frozen=True)
class Relaxation:
    period: float
    frequency: float
    duty: float
    t_up: float
    t_down: float


def relaxation_period(c, dv, i_up, i_dn, t_dh, t_dl):
    """Period of a capacitor ramped between two thresholds by comparators that decide late.

    t_dh is the delay from the ramp crossing the upper threshold to the reversal of its current, and t_dl
    the same at the lower threshold. The duty is the share of the period with i_up on.
    """
    c = _positive("the capacitance", c)
    dv = _positive("the threshold step dV", dv)
    i_up = _positive("the up current", i_up)
    i_dn = _positive("the down current", i_dn)
    t_dh = _not_negative("the upper comparator delay", t_dh)
    t_dl = _not_negative("the lower comparator delay", t_dl)

    # Each overshoot builds at one slope and is taken back at the other
    overshoot_high = i_up * t_dh / c
    overshoot_low = i_dn * t_dl / c
    t_up = c * (dv + overshoot_high + overshoot_low) / i_up
    t_down = c * (dv + overshoot_high + overshoot_low) / i_dn
    period = t_up + t_down
    return Relaxation(period=period, frequency=1.0 / period, duty=t_up / period, t_up=t_up, t_down=t_down)


# Operating region

@dataclasses.dataclass(frozen=True)
class Margin:
    device: str
    state: str
    vds: float
    vdsat: float
    margin: float
    holds: bool


@dataclasses.dataclass(frozen=True)
class Region:
    margins: tuple[Margin, ...]
    worst: Margin
    holds: bool


def operating_region(points, saturated, minimum=0.1):
    """Saturation margin V_DS - V_DSsat of each marked device, the smaller over every held state.

    points maps a state name to a mapping of device name to (vds, vdsat), both in the device's forward
    sense (positive for an NMOS and a PMOS alike). The margins come back worst first.
    """
    minimum = _not_negative("the minimum margin", minimum)
    if not isinstance(points, dict) or not points:
        raise InputError("the operating region needs at least one held state of device voltages")
    saturated = list(saturated)
    if not saturated:
        raise InputError("no device is marked as saturated, so there is nothing to check")
    if len(set(saturated)) != len(saturated):
        raise InputError("a device is marked as saturated twice")

    margins = []
    for device in saturated:
        smallest = None
        for state, devices in points.items():
            if not isinstance(devices, dict):
                raise InputError(f"state {state} must map device names to (vds, vdsat), not {devices!r}")
            if device not in devices:
                raise InputError(f"device {device} is marked as saturated but has no voltages in state {state}")
            try:
                vds, vdsat = devices[device]
            except (TypeError, ValueError):
                raise InputError(f"device {device} in state {state} needs (vds, vdsat), not {devices[device]!r}") from None
            vds = _real(f"vds of {device} in state {state}", vds)
            vdsat = _real(f"vdsat of {device} in state {state}", vdsat)
            if vdsat < 0:
                raise InputError(f"vdsat of {device} in state {state} is negative ({vdsat:g} V), so a sign "
                                 "was not turned to the device's forward sense")
            margin = Margin(device, state, vds, vdsat, vds - vdsat, vds - vdsat >= minimum)
            if smallest is None or margin.margin < smallest.margin:
                smallest = margin
        margins.append(smallest)

    margins.sort(key=lambda item: item.margin)
    return Region(margins=tuple(margins), worst=margins[0], holds=all(item.holds for item in margins))


# Responses given as samples or functions

@dataclasses.dataclass(frozen=True)
class _Response:
    frequencies: np.ndarray
    values: np.ndarray
    function: object


def _response(name, response, span=None, points_per_decade=50):
    """Samples of a complex response of frequency in Hz, from (frequencies, values) or from a function."""
    if callable(response):
        if span is None:
            raise InputError(f"{name} is a function, so it needs span=(f_min, f_max) in Hz")
        try:
            low, high = span
        except (TypeError, ValueError):
            raise InputError(f"span of {name} must be (f_min, f_max), not {span!r}") from None
        low, high = _positive("the lowest frequency", low), _positive("the highest frequency", high)
        if high <= low:
            raise InputError(f"span of {name} must rise, not run from {low:g} to {high:g} Hz")
        count = max(8, int(math.ceil(math.log10(high / low) * points_per_decade)) + 1)
        frequencies = np.logspace(math.log10(low), math.log10(high), count)
        values = np.array([_complex_value(name, response, frequency) for frequency in frequencies])
        return _Response(frequencies, values, response)

    try:
        frequencies, values = response
    except (TypeError, ValueError):
        raise InputError(f"{name} must be a function or a pair (frequencies, values)") from None
    frequencies = np.asarray(frequencies)
    values = np.asarray(values)
    if frequencies.ndim != 1 or values.shape != frequencies.shape:
        raise InputError(f"{name} needs one value per frequency, as two flat sequences of equal length")
    if np.iscomplexobj(frequencies):
        raise InputError(f"the frequencies of {name} must be real, not complex")
    if not (np.issubdtype(frequencies.dtype, np.number) and np.issubdtype(values.dtype, np.number)):
        raise InputError(f"{name} holds values that are not numbers")
    frequencies = frequencies.astype(float)
    values = values.astype(complex)
    if len(frequencies) < 4:
        raise InputError(f"{name} has {len(frequencies)} samples, and at least 4 are needed")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise InputError(f"{name} holds a NaN or an infinite sample")
    if frequencies[0] <= 0:
        raise InputError(f"the frequencies of {name} must be positive")
    if np.any(np.diff(frequencies) <= 0):
        raise InputError(f"the frequencies of {name} must rise strictly from sample to sample")
    return _Response(frequencies, values, None)


def _complex_value(name, function, frequency):
    try:
        value = complex(function(frequency))
    except (TypeError, ValueError, ZeroDivisionError) as error:
        raise InputError(f"{name} could not be evaluated at {frequency:g} Hz: {error}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise InputError(f"{name} is not finite at {frequency:g} Hz")
    return value


def _solve(function, low, high, tolerance):
    """Root of a function of frequency between two brackets, to a share of the tolerance."""
    accuracy = tolerance * 1e-3
    left, right = function(low), function(high)

    # Take an end that is zero to rounding, as a root that lands on a sample is
    if left * right > 0:
        end, value, other = (low, left, right) if abs(left) < abs(right) else (high, right, left)
        if abs(value) <= 1e-9 * abs(other):
            return end, 0.0
        raise UndecidedError(f"no sign change between {low:g} and {high:g} Hz to solve")
    root = optimize.brentq(function, low, high, xtol=accuracy * low, rtol=max(accuracy, 4e-16))
    return root, accuracy


def _spline_root(samples, logs, index, tolerance):
    """Root of sampled data between samples index and index + 1, with a bound from the linear root."""
    spline = interpolate.CubicSpline(logs, samples)
    left, right = logs[index], logs[index + 1]
    cubic = optimize.brentq(spline, left, right, xtol=1e-15)
    linear = left - samples[index] * (right - left) / (samples[index + 1] - samples[index])
    return 10 ** cubic, abs(10 ** (cubic - linear) - 1)


# Barkhausen

@dataclasses.dataclass(frozen=True)
class PhaseCrossing:
    frequency: float
    gain: float
    turns: int
    error: float
    holds: bool


@dataclasses.dataclass(frozen=True)
class Barkhausen:
    crossings: tuple[PhaseCrossing, ...]
    best: PhaseCrossing | None
    holds: bool


def barkhausen(loop, span=None, points_per_decade=50, tolerance=1e-3):
    """Frequencies where the loop phase crosses 0 mod 360 degrees, and the gain condition there.

    loop is L(jw) = beta A as a function of frequency in Hz or as samples (frequencies, values), with the
    closed loop A / (1 - beta A) of positive feedback. tolerance is the relative error allowed on each
    crossing's frequency. A function is solved to it; samples that can't place a crossing within it fail.
    A crossing's turns count whole turns of phase from the first sample, whose phase is taken in
    (-180, 180] degrees.
    """
    tolerance = _positive("the frequency tolerance", tolerance)
    response = _response("the loop", loop, span, points_per_decade)
    frequencies, values = response.frequencies, response.values
    if np.any(values == 0):
        raise InputError("the loop is zero at a sample, so its phase is undefined there")

    # Follow the phase from sample to sample
    phase = np.unwrap(np.angle(values))
    steps = np.abs(np.diff(phase))
    if np.any(steps > math.pi / 2):
        worst = int(np.argmax(steps))
        raise UndecidedError(f"the loop phase moves {math.degrees(steps[worst]):.0f} degrees between "
                             f"{frequencies[worst]:g} and {frequencies[worst + 1]:g} Hz, so the samples are "
                             "too far apart to follow it")

    logs = np.log10(frequencies)
    if response.function is None:
        magnitude = interpolate.CubicSpline(logs, np.log(np.abs(values)))
    crossings = []
    for index in range(len(frequencies) - 1):
        lower, upper = sorted((phase[index], phase[index + 1]))
        first = math.ceil(lower / (2 * math.pi))
        last = math.floor(upper / (2 * math.pi))
        for turns in range(first, last + 1):
            target = turns * 2 * math.pi

            # Count a crossing on a sample once, in the interval that starts there
            if phase[index + 1] == target and index + 1 < len(frequencies) - 1:
                continue
            if response.function is not None:
                function = response.function
                root, error = _solve(lambda frequency: np.angle(complex(function(frequency))),
                                     frequencies[index], frequencies[index + 1], tolerance)
                gain = abs(complex(function(root)))
            elif target in (phase[index], phase[index + 1]):
                hit = index if phase[index] == target else index + 1
                root, error, gain = frequencies[hit], 0.0, abs(values[hit])
            else:
                root, error = _spline_root(phase - target, logs, index, tolerance)
                gain = float(np.exp(magnitude(math.log10(root))))
            if error > tolerance:
                raise UndecidedError(f"the loop's phase crossing near {root:g} Hz is placed only to "
                                     f"{error:.2g} from its samples, outside the tolerance {tolerance:g}")
            crossings.append(PhaseCrossing(float(root), float(gain), turns, float(error),
                                           gain >= 1 - GAIN_ROUNDING))

    best = max(crossings, key=lambda item: item.gain) if crossings else None
    return Barkhausen(tuple(crossings), best, any(item.holds for item in crossings))


# Routh-Hurwitz

EPSILON = sympy.Symbol("epsilon", positive=True)


def _coefficient(position, value):
    if isinstance(value, bool):
        raise InputError(f"coefficient {position} must be a number or an expression, not {value!r}")
    if isinstance(value, float):
        if not math.isfinite(value):
            raise InputError(f"coefficient {position} must be finite, not {value!r}")
        return sympy.Rational(value)
    if isinstance(value, complex):
        raise InputError(f"coefficient {position} must be real, not {value!r}")
    try:
        value = sympy.sympify(value, strict=True)
    except (sympy.SympifyError, TypeError):
        raise InputError(f"coefficient {position} can't be read as a number or an expression: {value!r}") from None
    if value.has(sympy.nan, sympy.zoo, sympy.oo, -sympy.oo):
        raise InputError(f"coefficient {position} must be finite, not {value}")
    if value.is_real is False:
        raise InputError(f"coefficient {position} must be real, not {value}")
    return value


def _coefficients(coefficients):
    """Exact coefficients, highest power first, with a leading one that is neither zero nor undefined."""
    try:
        values = list(coefficients)
    except TypeError:
        raise InputError(f"the polynomial must be a sequence of coefficients, not {coefficients!r}") from None
    if len(values) < 2:
        raise InputError("the polynomial needs at least two coefficients (degree 1 or more)")
    values = [_coefficient(position, value) for position, value in enumerate(values)]
    if values[0].is_zero:
        raise InputError("the leading coefficient is zero, so the degree is not what was given")
    return values


def _lowest_term(value):
    """(order, coefficient) of an entry that behaves as coefficient epsilon^order as epsilon goes to zero."""
    numerator, denominator = sympy.fraction(sympy.cancel(value))
    orders = []
    for part in (numerator, denominator):
        terms = sympy.Poly(part, EPSILON).terms()
        order, coefficient = min(terms, key=lambda term: term[0][0])
        orders.append((order[0], coefficient))
    return orders[0][0] - orders[1][0], orders[0][1] / orders[1][1]


def _sign(value, what):
    """Sign of an entry as epsilon goes to zero from above, or None where it is zero."""
    if _is_zero(value):
        return None
    if value.has(EPSILON):
        value = _lowest_term(value)[1]
    value = sympy.cancel(value)
    if value.is_positive:
        return 1
    if value.is_negative:
        return -1
    raise UndecidedError(f"the sign of {what} ({value}) can't be decided; give numbers for its symbols")


def _is_zero(value):
    return sympy.cancel(value) == 0


def routh_array(coefficients):
    """The Routh-Hurwitz array of a polynomial, highest power first, as rows of exact entries.

    This is the plain array of the Foundations of Oscillator Circuit Design, Section 1.5. It stops at a
    zero leading entry; routh_hurwitz handles those.
    """
    values = _coefficients(coefficients)
    degree = len(values) - 1
    rows = [values[0::2], values[1::2]]
    for _ in range(degree - 1):
        above, row = rows[-2], rows[-1]
        if _is_zero(row[0]):
            break
        rows.append(_next_row(above, row))
    return [[sympy.cancel(entry) for entry in row] for row in rows]


def _next_row(above, row):
    width = len(above) - 1 if len(above) > 1 else 1
    padded = list(row) + [sympy.Integer(0)] * (len(above) - len(row) + 1)
    above = list(above) + [sympy.Integer(0)]
    entries = [(padded[0] * above[column + 1] - above[0] * padded[column + 1]) / padded[0]
               for column in range(max(width, 1))]
    return [sympy.together(entry) for entry in entries]


@dataclasses.dataclass(frozen=True)
class Routh:
    array: tuple[tuple, ...]
    leading: tuple
    right_half: int
    axis: int
    left_half: int
    stable: bool
    notes: tuple[str, ...]


def routh_hurwitz(coefficients):
    """Roots of a real polynomial in the right half plane, on the imaginary axis and in the left half.

    coefficients run from the highest power down and may be numbers or sympy expressions whose signs
    sympy can decide. A zero leading entry is replaced by a small positive epsilon. A zero row is replaced
    by the derivative of the auxiliary polynomial of the row above, whose roots are symmetric about the
    origin and include every root on the axis. Where epsilon leaves the count in doubt, the array of the
    reciprocal polynomial s^n D(1/s) is tried, then that of (s + 1) D(s), since neither moves a root
    across the axis. A case that none of these settles raises UndecidedError.
    """
    values = _coefficients(coefficients)
    try:
        return _routh(values)
    except UndecidedError as first:
        if not all(_decidable(value) for value in values):
            raise
        doubt = first
    if not _is_zero(values[-1]):
        try:
            result = _routh(values[::-1] if _sign(values[-1], "the constant term") > 0
                            else [-value for value in values[::-1]])
            return dataclasses.replace(result, notes=(f"{doubt}; the reciprocal polynomial was counted instead",)
                                       + result.notes)
        except UndecidedError:
            pass
    extended = [value + below for value, below in zip(values + [0], [0] + values)]
    try:
        result = _routh(extended)
    except UndecidedError:
        raise doubt from None
    return dataclasses.replace(result, left_half=result.left_half - 1, notes=(
        f"{doubt}; (s + 1) D(s) was counted instead, less its root at -1",) + result.notes)


def _decidable(value):
    try:
        _sign(value, "a coefficient")
    except UndecidedError:
        return False
    return True


def _routh(values):
    degree = len(values) - 1
    rows = [values[0::2], values[1::2]]
    notes = []
    auxiliary = None
    used_epsilon = False

    # Build the array row by row
    while len(rows) < degree + 1 or _is_zero_row(rows[-1]):
        power = degree - (len(rows) - 1)
        row = rows[-1]
        if _is_zero_row(row):
            above = rows[-2]
            order = power + 1
            polynomial = [above[index] if 2 * index <= order else 0 for index in range(len(above))]
            derivative = [entry * (order - 2 * index) for index, entry in enumerate(polynomial)
                          if order - 2 * index > 0]
            rows[-1] = [sympy.together(entry) for entry in derivative]
            if auxiliary is None:
                auxiliary = (len(rows) - 2, order)
            notes.append(f"row s^{power} was zero, so the derivative of the auxiliary polynomial of row "
                         f"s^{order} replaces it")
            continue
        if _is_zero(row[0]):
            if used_epsilon:
                raise UndecidedError(f"row s^{power} has a zero leading entry after epsilon was used once")
            rows[-1] = [EPSILON] + list(row[1:])
            used_epsilon = True
            notes.append(f"row s^{power} had a zero leading entry, replaced by a small positive epsilon")
            continue
        if len(rows) == degree + 1:
            break
        rows.append(_next_row(rows[-2], rows[-1]))

    # Count sign changes down the first column
    leading = [row[0] for row in rows]
    signs = []
    for power, entry in zip(range(degree, -1, -1), leading):
        sign = _sign(entry, f"the leading entry of row s^{power}")
        if sign is None or (used_epsilon and entry != EPSILON and _vanishes(entry)):
            raise UndecidedError(f"the leading entry of row s^{power} vanishes as epsilon goes to zero, "
                                 "so a root may sit on the axis where the epsilon rule can't tell")
        signs.append(sign)
    changes = sum(1 for first, second in zip(signs, signs[1:]) if first != second)
    axis = 0
    if auxiliary is not None:
        start, order = auxiliary
        below = signs[start:]
        axis = order - 2 * sum(1 for first, second in zip(below, below[1:]) if first != second)
    array = tuple(tuple(sympy.cancel(entry) for entry in row) for row in rows)
    return Routh(array=array, leading=tuple(array_row[0] for array_row in array), right_half=changes,
                 axis=axis, left_half=degree - changes - axis, stable=changes == 0 and axis == 0,
                 notes=tuple(notes))


def _is_zero_row(row):
    return all(_is_zero(entry) for entry in row)


def _vanishes(entry):
    return entry.has(EPSILON) and _lowest_term(entry)[0] > 0


# Root locus

S = sympy.Symbol("s")
GAIN = sympy.Symbol("K", real=True)


@dataclasses.dataclass(frozen=True)
class Meeting:
    gain: float
    s: float


@dataclasses.dataclass(frozen=True)
class AxisCrossing:
    gain: float
    omega: float
    direction: int


def _gain_span(span):
    if span is None:
        return -math.inf, math.inf
    try:
        low, high = (float(value) for value in span)
    except (TypeError, ValueError):
        raise InputError(f"the gain span must be (low, high), not {span!r}") from None
    if math.isnan(low) or math.isnan(high) or high < low:
        raise InputError(f"the gain span must run from low to high, not {span!r}")
    return low, high


class RootLocus:
    """Roots of a characteristic polynomial D(s, K) as the gain K sweeps.

    Build it from two coefficient lists with RootLocus.affine(base, slope), for D = base(s) + K slope(s),
    or from a sympy polynomial in S and GAIN. The leading coefficient in s must not depend on the gain.
    Meetings on the real axis and crossings of the imaginary axis are solved exactly and rounded to the
    relative tolerance, never read off a grid.
    """

    def __init__(self, polynomial, s=S, gain=GAIN):
        try:
            polynomial = sympy.sympify(polynomial, strict=True)
        except (sympy.SympifyError, TypeError):
            raise InputError(f"the characteristic polynomial can't be read: {polynomial!r}") from None
        self.s, self.gain = s, gain
        others = polynomial.free_symbols - {s, gain}
        if others:
            names = ", ".join(sorted(str(symbol) for symbol in others))
            raise InputError(f"the characteristic polynomial holds symbols other than s and the gain: {names}")
        if polynomial.has(sympy.nan, sympy.zoo, sympy.oo, -sympy.oo):
            raise InputError("the characteristic polynomial has a coefficient that is not finite")
        if polynomial.has(sympy.Float):
            polynomial = polynomial.replace(lambda item: isinstance(item, sympy.Float),
                                            lambda item: sympy.Rational(float(item)))
        try:
            self.poly = sympy.Poly(polynomial, s)
            coefficients = [sympy.Poly(coefficient, gain) for coefficient in self.poly.all_coeffs()]
        except sympy.PolynomialError:
            raise InputError("the characteristic polynomial must be a polynomial in s and in the gain") from None
        if any(value.is_real is False for coefficient in coefficients for value in coefficient.all_coeffs()):
            raise InputError("the characteristic polynomial must have real coefficients")
        if self.poly.degree() < 1:
            raise InputError("the characteristic polynomial needs degree 1 or more in s")
        lead = self.poly.LC()
        if lead.has(gain):
            raise InputError("the leading coefficient in s depends on the gain, so roots would leave for infinity")
        if lead.is_zero:
            raise InputError("the leading coefficient in s is zero")
        self.degree = self.poly.degree()

    @classmethod
    def affine(cls, base, slope):
        """D(s, K) = base(s) + K slope(s), each a list of coefficients from the highest power down."""
        base = _coefficients(base)
        try:
            slope = [_coefficient(position, value) for position, value in enumerate(list(slope))]
        except TypeError:
            raise InputError(f"the gain's polynomial must be a sequence of coefficients, not {slope!r}") from None
        if not slope or all(value.is_zero for value in slope):
            raise InputError("the gain's polynomial is empty or zero, so the gain moves no root")
        if len(slope) >= len(base) and not slope[len(slope) - len(base)].is_zero:
            raise InputError("the gain's polynomial reaches the degree of the base, so the leading "
                             "coefficient would follow the gain")
        polynomial = sum(value * S ** power for power, value in enumerate(reversed(base)))
        polynomial += GAIN * sum(value * S ** power for power, value in enumerate(reversed(slope)))
        return cls(polynomial)

    def _exact(self, gain):
        gain = sympy.Rational(_real("the gain", gain))
        return [sympy.nsimplify(coefficient.subs(self.gain, gain)) for coefficient in self.poly.all_coeffs()]

    def roots(self, gain):
        """Roots at one gain, in rising order of real part, then imaginary part."""
        roots = np.roots([float(value) for value in self._exact(gain)])
        return np.array(sorted(roots, key=lambda root: (round(root.real, 12), root.imag)), dtype=complex)

    def tracks(self, gains):
        """Roots at each gain, each column following one pole from the gain before."""
        try:
            gains = np.asarray(gains, dtype=float)
        except (TypeError, ValueError):
            raise InputError("the gains must be numbers") from None
        if gains.ndim != 1 or len(gains) < 2 or not np.all(np.isfinite(gains)):
            raise InputError("the gains must be a flat sequence of at least two finite numbers")
        tracks = [self.roots(gains[0])]
        for gain in gains[1:]:
            roots = self.roots(gain)
            distance = np.abs(tracks[-1][:, None] - roots[None, :])
            _, order = optimize.linear_sum_assignment(distance)
            tracks.append(roots[order])
        return np.array(tracks)

    def _real_gains(self, polynomial, span, tolerance):
        """Real roots of a polynomial in the gain within the span, rounded to the tolerance."""
        polynomial = sympy.Poly(sympy.expand(polynomial), self.gain)
        if polynomial.is_zero:
            raise UndecidedError("the condition holds at every gain, so the locus is degenerate")
        if polynomial.degree() < 1:
            return []
        digits = max(20, int(math.ceil(-math.log10(tolerance))) + 10)
        gains = [float(root.evalf(digits)) for root in polynomial.real_roots()]
        low, high = span
        return sorted({gain for gain in gains if low <= gain <= high})

    def meetings(self, span=None, tolerance=1e-9):
        """Gains where two poles meet on the real axis, with the double root there."""
        tolerance = _positive("the tolerance", tolerance)
        span = _gain_span(span)
        found = []
        for gain in self._real_gains(sympy.discriminant(self.poly), span, tolerance):
            double = self._double_root(gain)
            if abs(double.imag) <= 1e-6 * max(1.0, abs(double)):
                found.append(Meeting(gain=gain, s=double.real))
        return found

    def _double_root(self, gain):
        """The root that D shares with its derivative in s at one gain."""
        with mpmath.workdps(40):
            coefficients = [mpmath.mpf(value.evalf(45)) for value in self._exact(gain)]
            derivative = [coefficient * (len(coefficients) - 1 - index)
                          for index, coefficient in enumerate(coefficients[:-1])]
            candidates = mpmath.polyroots(derivative, maxsteps=400, extraprec=80)
            best = min(candidates, key=lambda root: abs(mpmath.polyval(coefficients, root)))
            return complex(best)

    def crossings(self, span=None, tolerance=1e-9):
        """Gains where a root crosses the imaginary axis, with w there and +1 where it enters the right half."""
        tolerance = _positive("the tolerance", tolerance)
        span = _gain_span(span)
        omega = sympy.Symbol("w", positive=True)
        square = sympy.Symbol("u", positive=True)
        value = sympy.expand(self.poly.as_expr().subs(self.s, sympy.I * omega))
        real_part, imaginary_part = value.as_real_imag()
        found = []

        # Cross at the origin
        for gain in self._real_gains(self.poly.as_expr().subs(self.s, 0), span, tolerance):
            found.append(AxisCrossing(gain=gain, omega=0.0, direction=self._direction(gain, 0j)))

        # Cross above the origin, where Re D(jw) and Im D(jw) / w vanish together, in u = w^2
        real_in_u = sympy.expand(sympy.expand(real_part).subs(omega, sympy.sqrt(square)))
        imaginary_in_u = sympy.expand(sympy.cancel(sympy.expand(imaginary_part) / omega).subs(omega, sympy.sqrt(square)))
        if imaginary_in_u == 0:
            raise UndecidedError("the polynomial is even in s, so its roots sit on the axis for whole ranges of gain")
        resultant = sympy.resultant(sympy.Poly(real_in_u, square), sympy.Poly(imaginary_in_u, square))
        for gain in self._real_gains(resultant, span, tolerance):
            for root in self.roots(gain):
                if root.imag > 0 and abs(root.real) <= 1e-6 * abs(root):
                    found.append(AxisCrossing(gain=gain, omega=float(root.imag),
                                              direction=self._direction(gain, 1j * root.imag)))
        return sorted(found, key=lambda item: (item.gain, item.omega))

    def _direction(self, gain, root):
        """+1 where the root moves into the right half as the gain rises, -1 out of it, 0 undecided."""
        expression = self.poly.as_expr()
        at = {self.s: root, self.gain: gain}
        by_s = complex(sympy.diff(expression, self.s).subs(at))
        by_gain = complex(sympy.diff(expression, self.gain).subs(at))
        if by_s == 0:
            return 0
        speed = (-by_gain / by_s).real
        return 0 if speed == 0 else (1 if speed > 0 else -1)


# Negative resistance

@dataclasses.dataclass(frozen=True)
class StartPoint:
    frequency: float
    device: float
    load: float
    resonance: str
    starts: bool


@dataclasses.dataclass(frozen=True)
class StartCondition:
    form: str
    points: tuple[StartPoint, ...]
    starts: bool


def _constant(name, value):
    value = _real(name, value)
    return lambda frequency: complex(value)


def _paired(names, device, load, span, points_per_decade):
    """Device and load on one frequency grid, each a constant, a function or samples.

    Where both are functions or constants, the grid comes from the span and a function is kept for the
    solver. Where either is sampled, the other is taken on its frequencies and the samples decide.
    """
    sides = []
    for name, side in zip(names, (device, load)):
        if isinstance(side, numbers.Real) and not isinstance(side, bool):
            sides.append(_constant(name, side))
        else:
            sides.append(side)
    sampled = [not callable(side) for side in sides]
    if all(sampled):
        first, second = (_response(name, side) for name, side in zip(names, sides))
        if len(first.frequencies) != len(second.frequencies) or not np.allclose(
                first.frequencies, second.frequencies, rtol=1e-12, atol=0):
            raise InputError(f"{names[1]} must be sampled at the frequencies of {names[0]}")
        return first.frequencies, first.values, second.values, None
    if any(sampled):
        index = sampled.index(True)
        samples = _response(names[index], sides[index])
        other = 1 - index
        values = np.array([_complex_value(names[other], sides[other], frequency)
                           for frequency in samples.frequencies])
        pair = (samples.values, values) if index == 0 else (values, samples.values)
        return samples.frequencies, pair[0], pair[1], None
    if span is None:
        raise InputError(f"{names[0]} and {names[1]} are functions or constants, so they need "
                         "span=(f_min, f_max) in Hz")
    first = _response(names[0], sides[0], span, points_per_decade)
    values = np.array([_complex_value(names[1], sides[1], frequency) for frequency in first.frequencies])
    return first.frequencies, first.values, values, tuple(sides)


def _start_condition(form, device, load, span, points_per_decade, tolerance):
    tolerance = _positive("the frequency tolerance", tolerance)
    names = {"series": ("the device impedance", "the load impedance"),
             "shunt": ("the device admittance", "the load admittance")}[form]
    frequencies, device_values, load_values, functions = _paired(names, device, load, span, points_per_decade)
    total = device_values + load_values
    reactance = total.imag
    logs = np.log10(frequencies)
    if np.all(reactance == reactance[0]):
        raise InputError(f"the total {'reactance' if form == 'series' else 'susceptance'} does not change "
                         "with frequency, so there is no resonance to check")

    points = []
    for index in range(len(frequencies) - 1):
        left, right = reactance[index], reactance[index + 1]

        # Take a zero on a sample once, in the interval that starts there
        if right == 0 and index + 1 < len(frequencies) - 1:
            continue
        if not (left == 0 or right == 0 or left * right < 0):
            continue

        # Place the frequency condition, X_in + X_L = 0 or B_in + B_L = 0
        if functions is not None:
            def value(frequency, side):
                return _complex_value(names[side], functions[side], frequency)

            def imaginary(frequency):
                return (value(frequency, 0) + value(frequency, 1)).imag
            frequency, error = _solve(imaginary, frequencies[index], frequencies[index + 1], tolerance)

            # Pass over a lossless pole, where the sign flips through infinity rather than zero
            if abs(imaginary(frequency)) > max(abs(left), abs(right)):
                continue
            device_value, load_value = value(frequency, 0), value(frequency, 1)
            step = frequency * 1e-6
            slope = (imaginary(frequency + step) - imaginary(frequency - step)) / (2 * step)
        else:
            if left == 0 or right == 0:
                frequency, error = frequencies[index if left == 0 else index + 1], 0.0
            else:
                frequency, error = _spline_root(reactance, logs, index, tolerance)
            position = math.log10(frequency)
            device_value = complex(interpolate.CubicSpline(logs, device_values.real)(position),
                                   interpolate.CubicSpline(logs, device_values.imag)(position))
            load_value = complex(interpolate.CubicSpline(logs, load_values.real)(position),
                                 interpolate.CubicSpline(logs, load_values.imag)(position))
            slope = float(interpolate.CubicSpline(logs, reactance)(position, 1))
        if error > tolerance:
            raise UndecidedError(f"the frequency condition near {frequency:g} Hz is placed only to {error:.2g} "
                                 f"from its samples, outside the tolerance {tolerance:g}")
        if load_value.real < 0:
            raise InputError(f"{names[1]} has a negative real part ({load_value.real:g}) at {frequency:g} Hz, "
                             "so it is not a passive load")
        if slope == 0:
            raise UndecidedError(f"the total {'reactance' if form == 'series' else 'susceptance'} touches zero "
                                 f"at {frequency:g} Hz without crossing it")

        # A rising reactance is a series resonance, where the net resistance must be negative
        resonance = "series" if (slope > 0) == (form == "series") else "parallel"
        net = device_value.real + load_value.real
        starts = device_value.real < 0 and net * slope < 0
        points.append(StartPoint(frequency=float(frequency), device=device_value.real, load=load_value.real,
                                 resonance=resonance, starts=bool(starts)))
    return StartCondition(form=form, points=tuple(points), starts=any(point.starts for point in points))


def negative_resistance(device, load, span=None, points_per_decade=50, tolerance=1e-3):
    """Start condition of a one-port oscillator in series form, Z_in(0, w) against Z_L(w).

    At each frequency where X_in + X_L crosses zero, the oscillation starts when R_in < 0 and the net
    resistance and the slope of the net reactance have opposite signs. At a series resonance (reactance
    rising) that is the book's abs(R_in) > R_L. At a parallel resonance seen in series form (reactance
    falling) it turns into abs(R_in) < R_L, which is the shunt form's abs(G_in) > G_L there. Either
    side may be a constant, such as a load resistance in ohms.
    """
    return _start_condition("series", device, load, span, points_per_decade, tolerance)


def negative_conductance(device, load, span=None, points_per_decade=50, tolerance=1e-3):
    """The shunt dual, Y_in(0, w) against Y_L(w): at a parallel resonance G_in < 0 with abs(G_in) > G_L."""
    return _start_condition("shunt", device, load, span, points_per_decade, tolerance)


# Rational fit

@dataclasses.dataclass(frozen=True)
class Fit:
    numerator: tuple[float, ...]
    denominator: tuple[float, ...]
    error: float

    def __call__(self, s):
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def _padded(self):
        """The numerator with leading zeros up to the degree of the denominator."""
        return [0.0] * (len(self.denominator) - len(self.numerator)) + list(self.numerator)

    def characteristic(self, gain=1.0):
        """Closed-loop characteristic polynomial D - gain N, from 1 - gain L(s) = 0."""
        gain = _real("the gain", gain)
        return tuple(denominator - gain * value for denominator, value in zip(self.denominator, self._padded()))

    def locus(self):
        """The root locus of 1 - K L(s) = 0 in the loop's gain K."""
        return RootLocus.affine(self.denominator, [-value for value in self._padded()])


def fit_loop(loop, zeros, poles, iterations=30, tolerance=1e-3):
    """Rational loop function N(s) / D(s) of the given orders, fitted to samples of L(jw) in Hz.

    The fit is Levy's linear least squares, repeated with Sanathanan and Koerner's weights until the
    coefficients settle, on s scaled to the samples' geometric mean frequency. D is monic. A fit whose
    largest relative error over the samples exceeds the tolerance fails.
    """
    if isinstance(zeros, bool) or not isinstance(zeros, int) or zeros < 0:
        raise InputError(f"the number of zeros must be a whole number of 0 or more, not {zeros!r}")
    if isinstance(poles, bool) or not isinstance(poles, int) or poles < 1:
        raise InputError(f"the number of poles must be a whole number of 1 or more, not {poles!r}")
    if zeros > poles:
        raise InputError("the loop must be proper, with no more zeros than poles")
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise InputError(f"the number of iterations must be a whole number of 1 or more, not {iterations!r}")
    tolerance = _positive("the fit tolerance", tolerance)
    response = _response("the loop", loop)
    unknowns = zeros + 1 + poles
    if len(response.frequencies) < unknowns:
        raise InputError(f"the loop has {len(response.frequencies)} samples, and a fit of {zeros} zeros and "
                         f"{poles} poles needs at least {unknowns}")
    values = response.values
    if np.any(values == 0):
        raise InputError("the loop is zero at a sample, so its relative error is undefined there")

    # Solve N(s) - L D(s) = L s^n with D monic, reweighted by the last D
    scale = 2 * math.pi * math.exp(np.mean(np.log(response.frequencies)))
    s = 1j * 2 * math.pi * response.frequencies / scale
    numerator_powers = np.vander(s, zeros + 1, increasing=True)
    denominator_powers = np.vander(s, poles, increasing=True)
    weight = 1.0 / np.abs(values)
    previous = None
    for _ in range(iterations):
        matrix = np.hstack([numerator_powers, -values[:, None] * denominator_powers]) * weight[:, None]
        target = values * s ** poles * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        denominator = np.concatenate([solution[zeros + 1:], [1.0]])
        weight = 1.0 / (np.abs(values) * np.abs(np.polyval(denominator[::-1], s)))
        if previous is not None and np.allclose(solution, previous, rtol=1e-12, atol=1e-14):
            break
        previous = solution

    # Undo the scaling of s and make D monic
    numerator = solution[:zeros + 1] / scale ** np.arange(zeros + 1)
    denominator = np.concatenate([solution[zeros + 1:], [1.0]]) / scale ** np.arange(poles + 1)
    lead = denominator[-1]
    fit = Fit(numerator=tuple(float(value) for value in numerator[::-1] / lead),
              denominator=tuple(float(value) for value in denominator[::-1] / lead), error=0.0)
    error = float(np.max(np.abs(fit(1j * 2 * math.pi * response.frequencies) - values) / np.abs(values)))
    if not math.isfinite(error) or error > tolerance:
        raise UndecidedError(f"the fit of {zeros} zeros and {poles} poles misses the samples by {error:.3g} "
                             f"(relative), more than the tolerance {tolerance:g}")
    return dataclasses.replace(fit, error=error)
