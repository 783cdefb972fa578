"""Bias loop of the block at AC"""

import cmath
import math
import sys
from pathlib import Path

import numpy as np

from . import block, celltest, loops, ngspice, rails, testbench, theory
from .errors import InputError, ToolError, UndecidedError

CELL = loops.CELL
COPY = f"{CELL}_with_branch"
TOP = block.TOP
BLOCK = f"{TOP}_broken_at_nbias"
PORTS = ("ramp", "nbias", "mirror", "replica")
TEMPLATE = "bias_ac"
RUN = "ac"
OPERATING_POINT_ITERATIONS = 500

# Sweep of L(jw)
START = 1.0
STOP = 100e6
# 20 points a decade. Against 80 a decade at tt and ff_hot_5v0, the fitted poles moved by less than 0.1 % and
# the -3 dB frequency by 0.2 %. At 10 a decade the -3 dB frequency moved by 0.5 %, and the phase crossing of a
# loop of three equal poles could no longer be placed within the Barkhausen tolerance.
PER_DECADE = 20
END_SHARE = 1e-6

# Rational fit, tried from the least order up
FIT_POLES = (1, 2, 3, 4)
FIT_TOLERANCE = 0.05
# fit_loop judges its own error against its tolerance, so it is given this one and the error is judged here
FIT_UNBOUNDED = 1e300

# Held state of the block: ramp inside the middle half of vlow to vhigh, and the latch at the rails
RAMP_SHARE = 0.25
LATCH_SHARE = 0.1


# Deck

def ramp_guess(corner):
    """The middle of the ramp's guessed span, which follows absolute temperature as the thresholds do."""
    scale = (corner.temp + 273.15) / (celltest.GUESS_TEMP + 273.15)
    return 0.5 * (celltest.GUESS_VHIGH + celltest.GUESS_VLOW) * scale


def broken_block(text, loop):
    """The broken bias copy and the block's top around it, with ramp, nbias and the break brought out."""
    copy = loops.broken_copy(text, loop, COPY, open_injector=False)
    top = block.copy(text, BLOCK, expose=PORTS, cells={"xbias": (COPY, ["mirror", "replica"])})
    return copy, top


def deck(text, netlist, corner, kit, loop, live, probes=()):
    """One operating point and AC run of the block, broken at nbias and fed live amperes there.

    probes are (name, vector) pairs printed as name = value after the operating point.
    """
    copy, top = broken_block(text, loop)

    # Start the bias lines from their live guesses and the latch with q low
    lines = {"pbias": "xblock.pbias", "nbias": "nbias", "vhigh": "xblock.vhigh", "vlow": "xblock.vlow"}
    guesses = celltest.bias_guesses(corner, prefix="xblock.", lines=lines)
    guesses.update({"mirror": guesses["nbias"], "replica": guesses["nbias"], "xblock.q": 0.0,
                    "xblock.qb": corner.vdd})
    return testbench.render(
        TEMPLATE, cell=CELL, top=TOP, corner=corner, library=ngspice.library(kit, corner.process),
        netlist=Path(netlist).resolve(), copy=copy, block=top, block_name=BLOCK, ports=PORTS,
        operating_point_iterations=OPERATING_POINT_ITERATIONS, ramp=f"{ramp_guess(corner):.4f}",
        live=f"{live:.6g}", nodeset=celltest.nodeset(guesses), run=RUN, probes=list(probes),
        per_decade=PER_DECADE, start=f"{START:g}", stop=f"{STOP:g}")


# Reading the run

def sample_count():
    return round(math.log10(STOP / START) * PER_DECADE) + 1


def checked_response(vectors, where="the AC run"):
    """Frequencies and complex L of the run, which must span START to STOP at PER_DECADE points a decade."""
    for name in ("frequency", "loop_real", "loop_imaginary"):
        if name not in vectors:
            raise ToolError(f"{where} holds no {name}")
    frequencies = np.asarray(vectors["frequency"], dtype=float)
    values = np.asarray(vectors["loop_real"], dtype=float) + 1j * np.asarray(vectors["loop_imaginary"], dtype=float)
    if len(frequencies) != sample_count() or len(values) != len(frequencies):
        raise ToolError(f"{where} holds {len(frequencies)} frequencies where {sample_count()} are due")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise ToolError(f"{where} holds a value that is not a finite number")
    if not np.all(np.diff(frequencies) > 0):
        raise ToolError(f"the frequencies of {where} do not rise")
    if not (abs(frequencies[0] / START - 1) <= END_SHARE and abs(frequencies[-1] / STOP - 1) <= END_SHARE):
        raise ToolError(f"{where} spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {START:g} to {STOP:g} Hz")
    return frequencies, values


def read_response(path):
    return checked_response(ngspice.read_vectors(path, ("frequency", "loop_real", "loop_imaginary")), str(path))


def operating_point(path, vdd):
    """Node voltages of the operating point's raw file, once every node has passed the rails check."""
    nodes, _ = rails.check(path, vdd)
    names, kinds, points = ngspice.read_raw(path)
    if len(points) != 1:
        raise ToolError(f"{path}: {len(points)} points where one operating point is due")
    return nodes, {name: value for name, kind, value in zip(names, kinds, points[0]) if kind == "voltage"}


def held_state(voltages, vdd):
    """Figures and faults of the held block: ramp inside the middle of its span, and the latch at the rails."""
    wanted = ("v(ramp)", "v(xblock.vhigh)", "v(xblock.vlow)", "v(xblock.q)", "v(xblock.qb)")
    missing = [name for name in wanted if name not in voltages]
    if missing:
        raise ToolError(f"the operating point holds no {', '.join(missing)}")
    ramp, high, low, q, qb = (voltages[name] for name in wanted)
    faults = []
    if not high > low:
        faults.append(f"vhigh {high:.4g} V is not above vlow {low:.4g} V, so the ramp has no span to sit in")
        share = None
    else:
        share = (ramp - low) / (high - low)
        if not RAMP_SHARE <= share <= 1 - RAMP_SHARE:
            faults.append(f"ramp is held at {ramp:.4g} V, {share * 100:.0f} % of the way from vlow {low:.4g} V to "
                          f"vhigh {high:.4g} V, outside the middle {100 - 200 * RAMP_SHARE:.0f} %")
    if not abs(q - qb) >= (1 - 2 * LATCH_SHARE) * vdd:
        faults.append(f"the latch did not settle: q {q:.4g} V, qb {qb:.4g} V on a {vdd:g} V rail")
    figures = {"ramp_v": ramp, "vhigh_v": high, "vlow_v": low, "ramp_share": share, "q_v": q, "qb_v": qb}
    return figures, faults


def read(log, folder, corner, probes=()):
    """The checked response, the held state and the probes of one corner's run."""
    folder = Path(folder)
    testbench.check_log(log, str(folder / f"{RUN}.sp"))
    nodes, voltages = operating_point(folder / f"{RUN}.raw", corner.vdd)
    print(f"bias_ac: {corner.name}: {nodes} nodes of the operating point within the rails", flush=True)
    held, faults = held_state(voltages, corner.vdd)
    printed = {}
    if probes:
        printed = ngspice.required_figures(log, [name for name, _ in probes], who=str(folder / f"{RUN}.log"))
    frequencies, values = read_response(folder / f"{RUN}.txt")
    return frequencies, values, held, faults, printed


def ask(text, netlist, corner, kit, loop, live, folder, probes=()):
    """Runs one corner in its own folder and reads it."""
    folder = Path(folder) / corner.name

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for suffix in (".raw", ".txt"):
        (folder / f"{RUN}{suffix}").unlink(missing_ok=True)
    log = testbench.run(deck(text, netlist, corner, kit, loop, live, probes), folder, RUN)
    return read(log, folder, corner, probes)


# Figures of the response

def largest(frequencies, values):
    """The largest abs(L) of the samples and the frequency where it lies."""
    gains = np.abs(np.asarray(values))
    index = int(np.argmax(gains))
    return float(gains[index]), float(np.asarray(frequencies)[index])


def bandwidth(frequencies, values):
    """The first frequency where abs(L) has fallen to abs(L) at the lowest one over sqrt(2), or None.

    The crossing is placed linearly in log gain over log frequency.
    """
    gains = np.abs(np.asarray(values))
    level = gains[0] / math.sqrt(2)
    below = np.flatnonzero(gains <= level)
    if not len(below) or not level > 0:
        return None
    index = int(below[0])
    logs = np.log(np.asarray(frequencies, dtype=float))
    share = math.log(gains[index - 1] / level) / math.log(gains[index - 1] / gains[index])
    return math.exp(logs[index - 1] + share * (logs[index] - logs[index - 1]))


def fitted(frequencies, values, tolerance=FIT_TOLERANCE):
    """The rational fit of least order (poles, then zeros) whose largest relative error is within tolerance."""
    best = None
    for poles in FIT_POLES:
        for zeros in range(poles + 1):
            try:
                fit = theory.fit_loop((frequencies, values), zeros, poles, tolerance=FIT_UNBOUNDED)
            except UndecidedError:
                continue
            if fit.error <= tolerance:
                return fit, zeros, poles
            if best is None or fit.error < best[0]:
                best = (fit.error, zeros, poles)
    if best is None:
        raise UndecidedError(f"no fit of {FIT_POLES[0]} to {FIT_POLES[-1]} poles gave a finite error")
    error, zeros, poles = best
    raise UndecidedError(f"no fit of {FIT_POLES[0]} to {FIT_POLES[-1]} poles meets the tolerance "
                         f"{tolerance * 100:g} %; the closest, {poles} poles and {zeros} zeros, misses by "
                         f"{error * 100:.3g} %")


def roots_hz(coefficients):
    """Roots of a polynomial in s (highest power first) in Hz, with s scaled so that the roots are near one."""
    coefficients = np.trim_zeros(np.asarray(coefficients, dtype=float), "f")
    origin = len(coefficients) - len(np.trim_zeros(coefficients, "b"))
    coefficients = np.trim_zeros(coefficients, "b")
    degree = len(coefficients) - 1
    roots = [0j] * origin
    if degree >= 1:
        scale = abs(coefficients[-1] / coefficients[0]) ** (1 / degree)
        roots += list(np.roots(coefficients / scale ** np.arange(degree + 1)) * scale / (2 * math.pi))
    return sorted((complex(root) for root in roots), key=lambda root: (abs(root), root.imag))


def pairs(roots):
    return [[root.real, root.imag] for root in roots]


def slope_gap(value, slope):
    """The relative distance of L at the lowest frequency from the DC question's slope dI_out/dI_in."""
    return abs(complex(value) - slope) / abs(slope)


def answer(frequencies, values):
    """The figures and faults of the AC question from a checked response."""
    frequencies, values = np.asarray(frequencies, dtype=float), np.asarray(values, dtype=complex)
    peak, peak_at = largest(frequencies, values)
    figures = {"low_gain": float(abs(values[0])), "low_phase_deg": math.degrees(cmath.phase(values[0])),
               "peak_gain": peak, "peak_hz": peak_at, "bandwidth_hz": bandwidth(frequencies, values),
               "crossings": None, "fit_poles": None, "fit_zeros": None, "fit_error_pct": None,
               "poles_hz": None, "zeros_hz": None, "roots_hz": None, "right_half": None,
               "axis_roots": None}
    faults = []

    # Look for a phase crossing with gain
    try:
        found = theory.barkhausen((frequencies, values))
    except UndecidedError as error:
        faults.append(f"Barkhausen is undecided: {error}")
    else:
        figures["crossings"] = [{"hz": crossing.frequency, "gain": crossing.gain} for crossing in found.crossings]
        faults += [f"the phase of L crosses {360 * crossing.turns} degrees at {crossing.frequency:.4g} Hz with "
                   f"abs(L) = {crossing.gain:.4g}, not below 1" for crossing in found.crossings if crossing.holds]

    # Count the closed loop's right-half roots from the fit
    try:
        fit, zeros, poles = fitted(frequencies, values)
        figures.update(fit_poles=poles, fit_zeros=zeros, fit_error_pct=fit.error * 100,
                       poles_hz=pairs(roots_hz(fit.denominator)), zeros_hz=pairs(roots_hz(fit.numerator)),
                       roots_hz=pairs(roots_hz(fit.characteristic())))
        routh = theory.routh_hurwitz(fit.characteristic())
    except UndecidedError as error:
        faults.append(f"Routh-Hurwitz is undecided: {error}")
    else:
        figures.update(right_half=routh.right_half, axis_roots=routh.axis)
        if routh.right_half:
            faults.append(f"1 - L(s) of the fit has {routh.right_half} right-half-plane roots")
        if routh.axis:
            faults.append(f"1 - L(s) of the fit has {routh.axis} roots on the imaginary axis")
    return figures, faults


# Runs

def live_currents(netlist, specification, folder, corners, live):
    """The live current in A and the DC slope (or None) at each corner: given ones, else the DC question's."""
    found = {}
    for corner in corners:
        if corner.name not in live:
            continue
        value = live[corner.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise InputError(f"the live current at {corner.name} must be a positive number of amperes, not {value!r}")
        found[corner.name] = (float(value), None)
    missing = [corner.name for corner in corners if corner.name not in found]
    if missing:
        print(f"bias_ac: finding the live crossing at {', '.join(missing)} with the DC question", flush=True)
        for row in loops.run(netlist, specification, Path(folder) / "dc", missing)["rows"]:
            found[row["corner"]] = (None if row["live_na"] is None else row["live_na"] * 1e-9, row["slope"])
    return found


def run(netlist, specification, folder, names=None, live=None, probes=()):
    """The AC question at each corner, as a list of rows with their faults.

    live maps a corner's name to its live current in A; the DC question finds the others. probes are
    (name, vector) pairs that each corner prints after its operating point, kept in the row's probes.
    """
    netlist = Path(netlist)
    text = loops.netlist_text(netlist)
    loop = loops.loop_devices(text)

    # Fail on a netlist without the block's top before any run
    broken_block(text, loop)
    corners = loops.corners_of(specification, names)
    currents = live_currents(netlist, specification, folder, corners, dict(live or {}))
    print(f"bias_ac: breaking {CELL} at nbias inside {TOP}, L(jw) from {START:g} to {STOP:g} Hz at "
          f"{PER_DECADE} points a decade, {len(corners)} corners", flush=True)

    # Run two corners at a time, one ngspice thread each
    biased = [corner for corner in corners if currents[corner.name][0] is not None]
    asked = testbench.side_by_side([
        lambda corner=corner: ask(text, netlist, corner, specification.kit, loop, currents[corner.name][0], folder,
                                  probes)
        for corner in biased])
    measured = {corner.name: result for corner, result in zip(biased, asked)}

    # Answer the question at each corner
    rows = []
    for corner in corners:
        current, slope = currents[corner.name]
        row = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
               "live_na": None if current is None else current * 1e9, "dc_slope": slope, "slope_gap_pct": None}
        if corner.name not in measured:
            rows.append({**row, "faults": ["the DC question found no live crossing to bias the loop at"]})
            continue
        frequencies, values, held, faults, printed = measured[corner.name]
        figures, found = answer(frequencies, values)
        if slope is not None:
            row["slope_gap_pct"] = slope_gap(values[0], slope) * 100
        rows.append({**row, **figures, **held, "probes": printed, "faults": faults + found})
        print(f"bias_ac: {corner.name}: fit of {figures['fit_poles']} poles and {figures['fit_zeros']} zeros, "
              f"error {number(figures['fit_error_pct'], '.3g')} %; poles {listed(figures['poles_hz'])}; "
              f"zeros {listed(figures['zeros_hz'])}; roots of 1 - L {listed(figures['roots_hz'])}", flush=True)
    return {"netlist": str(netlist), "start_hz": START, "stop_hz": STOP, "per_decade": PER_DECADE,
            "fit_tolerance_pct": FIT_TOLERANCE * 100, "rows": rows}


# Tables

def number(value, form):
    return "-" if value is None else format(value, form)


def listed(roots):
    """Roots in Hz as written in the log, such as -1.67e+05 or -2e+05+/-3e+04j."""
    if roots is None:
        return "-"
    words = [f"{real:.3g}" if imaginary == 0 else f"{real:.3g}{imaginary:+.3g}j" for real, imaginary in roots
             if imaginary >= 0]
    return ", ".join(words) or "none"


def crossings_text(crossings):
    if crossings is None:
        return "-"
    return ", ".join(f"{item['hz']:.3g} Hz at {item['gain']:.3g}" for item in crossings) or "none"


def table(results):
    lines = ["| corner | live (nA) | abs(L) at 1 Hz | phase at 1 Hz (deg) | largest abs(L) | phase crossings "
             "| fit (poles/zeros) | fit error (%) | right-half roots | verdict |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in results["rows"]:
        order = "-" if row.get("fit_poles") is None else f"{row['fit_poles']}/{row['fit_zeros']}"
        lines.append(f"| {row['corner']} | {number(row['live_na'], '.2f')} | {number(row.get('low_gain'), '.4f')} "
                     f"| {number(row.get('low_phase_deg'), '.3g')} | {number(row.get('peak_gain'), '.4f')} "
                     f"| {crossings_text(row.get('crossings'))} | {order} | {number(row.get('fit_error_pct'), '.3g')} "
                     f"| {number(row.get('right_half'), 'd')} | {'FAIL' if row['faults'] else 'PASS'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = loops.question_parser("bias_ac", "Bias loop of the block broken at nbias, L(jw) at the live point",
                                      "bias_ac").parse_args(argv)
    return loops.answer_alone("bias_ac", arguments,
                              lambda specification, names: run(arguments.netlist, specification, arguments.folder, names),
                              table)


if __name__ == "__main__":
    sys.exit(main())
