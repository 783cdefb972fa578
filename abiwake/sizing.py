"""Cell sizing"""

import dataclasses
import math
from pathlib import Path

import numpy as np

from . import celltest, devices, ngspice, spec
from .errors import InputError, ToolError
from .spec import PROCESSES


# Devices that must stay saturated

def numbered(prefix, count):
    """The instance names prefix1 to prefixN that the schematic templates give a row of units."""
    return [f"{prefix}{index}" for index in range(1, count + 1)]


# The start-up stack, sense and injector sit in triode or off at the live point, so they are left out
BIAS_SATURATED = ("MP1", "MP2", "MPT", "MN1", "MN2")


@dataclasses.dataclass(frozen=True)
class BiasTargets:
    i_b: float = 75e-9
    vhigh: float = 1.05
    vlow: float = 0.35
    k: int = 8
    pair_w: float = 10.0
    pair_l: float = 2.0
    mirror_w: float = 2.0
    mirror_l: float = 8.0
    strip: str = "res_xhigh_po_0p35"
    strip_w: float = 0.35
    longest_strip: float = 60.0
    decap_min: float = 0.3e-12
    settle_max: float = 15e-6


@dataclasses.dataclass(frozen=True)
class StartupTargets:
    pullup_w: float = 0.42
    pullup_l: float = 20.0
    pullup_count: int = 16
    injector_w: float = 1.0
    injector_l: float = 1.0
    # The stack's drain is read where the sense pulls x through the injector's threshold
    hold: float = 0.5
    # At the live point the sense carries count I_B against the stack, and x sits at U_T ln(1 / (1 - ratio)),
    # which is 1.9 U_T for 0.85, far below the injector's threshold
    release_max: float = 0.85
    # Below ratio I_B the sense loses to the stack and the injector runs
    hold_min: float = 0.1
    counts: tuple = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12)
    # The stack's current grows with the square of its overdrive, so the release is checked over the whole
    # supply range at every process and temperature, not at the lock corners alone
    supplies: tuple = (2.5, 5.0)
    temps: tuple = (-40.0, 27.0, 85.0)


def beta_current(k, r_b, temp, slope=1.0):
    """Weak-inversion beta-multiplier current n U_T ln(K) / R_B.

    slope is the factor n that applies to the pair as connected: the slope factor where the
    degenerated device's bulk is tied to its source, and 1 where both bulks are at VSS.
    """
    if k <= 1 or r_b <= 0:
        raise ValueError("the beta multiplier needs K above 1 and a positive R_B")
    return slope * devices.thermal_voltage(temp) * math.log(k) / r_b


def degeneration(diode, source, k, current, ratio=1.0):
    """Source voltage of the K-unit device that carries current while the one-unit diode carries ratio * current.

    diode: {"vg", "id"} of one diode-connected unit; source: {"vg", "vs", "id"} of one unit
    against gate and source voltage. Returns (gate voltage, source voltage).
    """
    gate = devices.voltage_at(diode["vg"], diode["id"], current * ratio)
    gates = np.asarray(source["vg"], float)
    if not gates[0] <= gate <= gates[-1]:
        raise ToolError(f"the gate voltage {gate:.3f} V lies outside the source table")
    currents = np.asarray(source["id"], float)
    at_gate = np.array([np.exp(np.interp(gate, gates, np.log(np.maximum(column, 1e-30))))
                        for column in currents.T])
    falling = at_gate[::-1]
    if not np.all(np.diff(falling) > 0):
        raise ToolError("the source table does not fall as the source rises")
    wanted = current / k
    if not falling[0] <= wanted <= falling[-1]:
        raise ToolError(f"{wanted:.3g} A per unit lies outside the source table")
    voltage = float(np.interp(math.log(wanted), np.log(falling), np.asarray(source["vs"], float)[::-1]))
    return gate, voltage


def mirror_ratio(output, vsd_in, vsd_out):
    """Current of a PMOS copy at vsd_out over that of its diode at vsd_in."""
    return float(np.interp(vsd_out, output["vsd"], output["id"]) / np.interp(vsd_in, output["vsd"], output["id"]))


def split(table, ohms, longest):
    """Equal straight strips in series that make the given resistance, none longer than longest."""
    count = max(1, math.ceil(devices.length_for(table, ohms) / longest))
    while devices.length_for(table, ohms / count) > longest:
        count += 1
    return count, devices.length_for(table, ohms / count)


def string(table, current, vhigh, vlow, longest):
    """Threshold string of equal strips: R_1 from vlow to VSS, R_2 from vhigh to vlow."""
    if not 0 < vlow < vhigh:
        raise InputError(f"the thresholds must satisfy 0 < vlow < vhigh (got {vlow}, {vhigh})")
    r_1, r_2 = vlow / current, (vhigh - vlow) / current
    count_1 = max(1, math.ceil(devices.length_for(table, r_1) / longest))
    while True:
        count_2 = max(1, round(count_1 * r_2 / r_1))
        strip = (r_1 + r_2) / (count_1 + count_2)
        length = devices.length_for(table, strip)
        if length <= longest:
            return count_1, count_2, length
        count_1 += 1


def size_bias(spec, targets=BiasTargets(), corner="tt", folder=devices.CACHE, startup_targets=StartupTargets()):
    """Sizes beta_bias at the typical corner of the specification."""
    centre = spec.corner(corner)
    kit, process, temp, vdd = spec.kit, centre.process, centre.temp, centre.vdd

    # Characterise the devices
    diode, resistor, mim, pmos = devices.parallel([
        lambda: devices.nmos_diode(targets.pair_w, targets.pair_l, kit, process, temp, folder),
        lambda: devices.resistor_table(targets.strip, targets.strip_w, kit, process, temp, folder),
        lambda: devices.mim_table(kit, process, temp, folder),
        lambda: devices.pmos_diode(targets.mirror_w, targets.mirror_l, vdd, kit, process, temp, folder),
    ])
    vsg = devices.voltage_at(pmos["vsg"], pmos["id"], targets.i_b)
    source, output = devices.parallel([
        lambda: devices.nmos_degenerated(targets.pair_w, targets.pair_l, round(vdd - vsg, 3), kit, process, temp, folder),
        lambda: devices.pmos_output(targets.mirror_w, targets.mirror_l, round(vsg, 4), vdd, kit, process, temp, folder),
    ])

    # Solve the core for R_B, with the mirror's output conductance
    guess = devices.voltage_at(diode["vg"], diode["id"], targets.i_b)
    ratio = mirror_ratio(output, vsg, vdd - guess)
    gate, drop = degeneration(diode, source, targets.k, targets.i_b, ratio)
    r_b = drop / targets.i_b
    rb_count, rb_length = split(resistor, r_b, targets.longest_strip)

    # Size the threshold string for the copy's current at vhigh
    copy = targets.i_b * mirror_ratio(output, vsg, vdd - targets.vhigh)
    count_1, count_2, strip_length = string(resistor, copy, targets.vhigh, targets.vlow, targets.longest_strip)
    strip_ohms = devices.resistance(resistor, strip_length)

    # Size the decoupling caps
    side = math.sqrt(targets.decap_min / mim["f_per_um2"])
    while devices.mim_capacitance(mim, side, side) < targets.decap_min:
        side += 0.05
    side = math.ceil(side * 2) / 2
    decap = devices.mim_capacitance(mim, side, side)
    settle = 3 * strip_ohms * (count_1 + count_2) * decap
    if settle > targets.settle_max:
        raise ToolError(f"the thresholds settle in {settle * 1e6:.1f} us, above {targets.settle_max * 1e6:.0f} us")

    sizes = {
        "vdd": vdd, "temp": temp, "i_b_na": round(targets.i_b * 1e9, 3),
        "vhigh": targets.vhigh, "vlow": targets.vlow, "saturated": list(BIAS_SATURATED),
        "mirror": {"w": targets.mirror_w, "l": targets.mirror_l},
        "pair": {"w": targets.pair_w, "l": targets.pair_l, "k": targets.k},
        "rb": {"model": targets.strip, "w": targets.strip_w, "l": round(rb_length, 2), "count": rb_count},
        "string": {"model": targets.strip, "w": targets.strip_w, "l": round(strip_length, 2),
                   "r1_count": count_1, "r2_count": count_2},
        "decap": {"w": side, "l": side},
    }
    report = {
        "corner": corner, "vdd": vdd, "temp": temp,
        "vgs_pair": gate, "v_rb": drop, "mirror_ratio": ratio, "string_current": copy, "r_b": r_b, "vsg_mirror": vsg,
        "slope": devices.slope_factor(diode, targets.i_b, temp),
        "strip_ohms": strip_ohms, "r_1": strip_ohms * count_1, "r_2": strip_ohms * count_2,
        "decap_f": decap, "settle_s": settle,
    }

    # Size the start-up branch on the core just sized, and list it after the pair
    startup, report["startup"] = size_startup(spec, sizes, startup_targets, folder)
    order = list(sizes)
    order[order.index("pair") + 1:order.index("pair") + 1] = list(startup)
    sizes = {name: {**sizes, **startup}[name] for name in order}
    return sizes, report


def corner_name(process, temp, vdd):
    """A corner's name in the specification's manner, such as ss_cold_2v5."""
    suffix = {-40.0: "_cold", 27.0: "", 85.0: "_hot"}.get(float(temp), f"_{temp:g}c")
    return f"{process}{suffix}_{spec.supply_name(vdd)}"


def startup_corners(specification, targets=StartupTargets()):
    """The lock corners, then every process at each temperature at both ends of the supply range."""
    corners = list(specification.corners)
    names = {corner.name for corner in corners}
    for process in PROCESSES:
        for temp in targets.temps:
            for vdd in targets.supplies:
                name = corner_name(process, temp, vdd)
                if name not in names:
                    corners.append(spec.Corner(name, process, vdd, temp))
                    names.add(name)
    return corners


def bias_startup(cell, corner, kit="sky130", hold=0.5, folder=devices.CACHE):
    """Live current of the beta-multiplier core and the current of the start-up pull-up stack at one corner.

    cell holds the [beta_bias] sizes: mirror, pair, rb and startup_pullup. The stack's gates sit on VSS and its
    drain is held at hold volts. The core has no start-up branch, so a nodeset near the live point holds it there.
    """
    mirror, pair, rb, pullup = cell["mirror"], cell["pair"], cell["rb"], cell["startup_pullup"]
    nfet, pfet = celltest.NFET, celltest.PFET
    guesses = celltest.bias_guesses(corner, instance=None)
    lines = [f"* beta-multiplier core and start-up pull-up stack, {corner.name}", ngspice.library(kit, corner.process),
             f".temp {corner.temp}", ".option gmin=1e-15", f"vdd vdd 0 {corner.vdd}",
             f"xmp1 pbias pbias vdd vdd {pfet} w={mirror['w']} l={mirror['l']}",
             f"xmp2 nbias pbias vdd vdd {pfet} w={mirror['w']} l={mirror['l']}",
             f"xmn1 nbias nbias 0 0 {nfet} w={pair['w']} l={pair['l']}"]

    # Repeat the K units and the R_B strips
    lines += [f"xmn2_{unit} pbias nbias rb 0 {nfet} w={pair['w']} l={pair['l']}" for unit in range(1, pair["k"] + 1)]
    ends = ["rb"] + [f"rb_{index}" for index in range(1, rb["count"])] + ["0"]
    lines += [f"xrb{index} {ends[index - 1]} {ends[index]} 0 sky130_fd_pr__{rb['model']} l={rb['l']} mult=1"
              for index in range(1, rb["count"] + 1)]

    # Chain the pull-up stack from VDD to the held drain
    stack = ["vdd"] + [f"su_{index}" for index in range(1, pullup["count"])] + ["x"]
    lines += [f"xms1_{index} {stack[index]} 0 {stack[index - 1]} vdd {pfet} w={pullup['w']} l={pullup['l']}"
              for index in range(1, pullup["count"] + 1)]
    lines += [f"vx x 0 {hold}", celltest.nodeset({node: guesses[node] for node in ("pbias", "nbias", "rb")}),
              ".control", "set num_threads=1", "op",
              f"echo {ngspice.NODES_BEGIN}", "print all", f"echo {ngspice.NODES_END}",
              f"let live = @m.xmn1.m{nfet}[id]", "echo live = $&live",
              "let pull = i(vx)", "echo pull = $&pull", ".endc", ".end", ""]
    deck = "\n".join(lines)

    def compute(run_folder):
        ngspice.run(deck, run_folder, "core")
        log = (Path(run_folder) / "core.log").read_text()
        ngspice.check_rails(ngspice.read_nodes(log), (0.0, corner.vdd))
        printed = ngspice.required_figures(log, ("live", "pull"))
        if not printed["live"] > 1e-9:
            raise ToolError(f"the bias core settled at {printed['live']:.3g} A, not at its live point")
        if not printed["pull"] > 0:
            raise ToolError(f"the pull-up stack carries {printed['pull']:.3g} A into its held drain")
        return {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "hold": hold, **printed}

    return devices.cached("bias_startup", deck, compute, folder)


def release_ratios(rows, count):
    """Stack current over count units of the live current, at each corner."""
    if count < 1:
        raise InputError(f"the sense needs at least one unit, not {count}")
    return {row["corner"]: row["pull"] / (count * row["live"]) for row in rows}


def sense_count(rows, targets=StartupTargets(), lock=None):
    """The fewest sense units that let the injector go at the live point at every corner.

    Fewer units keep the injector running to a larger share of the live current, so the least count that meets
    release_max is taken, and it must still hold the injector on up to hold_min of the live current at the
    lock corners.
    """
    for count in targets.counts:
        ratios = release_ratios(rows, count)
        if max(ratios.values()) <= targets.release_max:
            break
    else:
        raise ToolError(f"no sense of up to {targets.counts[-1]} units lets the injector go below "
                        f"{targets.release_max:g} of the live current")
    held = {name: ratio for name, ratio in ratios.items() if lock is None or name in lock}
    weakest = min(held, key=lambda name: (held[name], name))
    if held[weakest] < targets.hold_min:
        raise ToolError(f"with {count} sense units the injector lets go at {held[weakest]:.3f} of the live current "
                        f"at {weakest}, below {targets.hold_min:g}")
    return count, ratios


def size_startup(specification, cell, targets=StartupTargets(), folder=devices.CACHE):
    """Counts the sense units of the start-up branch from the live current and the stack current at each corner.

    A stack of long PMOS devices with their gates on VSS pulls x up, a sense of pair units on nbias pulls it down,
    and the injector on x pulls current out of pbias. The sense compares the loop's own current, copied by the
    pair's unit device, with the stack, so a charge that a supply ramp puts on nbias reaches both alike.
    """
    pullup = {"w": targets.pullup_w, "l": targets.pullup_l, "count": targets.pullup_count}
    core = {**cell, "startup_pullup": pullup}
    corners = startup_corners(specification, targets)
    tables = devices.parallel([
        lambda corner=corner: bias_startup(core, corner, specification.kit, targets.hold, folder)
        for corner in corners])
    lock = {corner.name for corner in specification.corners}
    rows = [{"corner": corner.name, "lock": corner.name in lock, **table} for corner, table in zip(corners, tables)]
    count, ratios = sense_count(rows, targets, lock)
    sizes = {
        "startup_pullup": pullup,
        "startup_sense": {"w": cell["pair"]["w"], "l": cell["pair"]["l"], "count": count},
        "startup_injector": {"w": targets.injector_w, "l": targets.injector_l},
    }
    report = {"hold": targets.hold, "release_max": targets.release_max, "hold_min": targets.hold_min,
              "rows": [{**row, "ratio": ratios[row["corner"]]} for row in rows]}
    return sizes, report


# Comparator

@dataclasses.dataclass(frozen=True)
class ComparatorTargets:
    tail: float = 300e-9
    pair_widths: tuple = (4.0, 5.0, 6.0, 8.0, 10.0)
    pair_l: float = 1.0
    pair_count: int = 2
    load_w: float = 1.0
    load_l: float = 4.0
    load_count: int = 2
    second_w: float = 0.42
    second_l: float = 1.0
    inverter_wp: float = 0.42
    inverter_wn: float = 0.42
    inverter_l: float = 4.0
    crossing_temp: float = 85.0
    crossing_vdd: float = 2.5
    crossing_vhigh: float = 1.25
    hot_ratio: float = 1.38
    headroom_min: float = 0.1
    unit_width_min: float = 3.4


def input_range(vdd, vhigh, vsg_pair, vdsat_tail):
    """Room left above the tail's saturation voltage with both inputs at vhigh: VDD - vhigh - V_SG - V_SD(tail)."""
    return vdd - vhigh - vsg_pair - vdsat_tail


def size_comparator(spec, bias, targets=ComparatorTargets(), folder=devices.CACHE):
    """Sizes the comparator from the bias cell's unit current and mirror device."""
    kit = spec.kit
    unit = bias["mirror"]
    i_b = bias["i_b_na"] * 1e-9
    if min(targets.pair_widths) < targets.unit_width_min:
        raise InputError(f"a pair unit narrower than {targets.unit_width_min} um is on the width ladder")

    # Count the tail and second-stage copies of the pbias diode
    tail_count = round(targets.tail / i_b)
    if tail_count < 1:
        raise InputError(f"a tail of {targets.tail * 1e9:.0f} nA is less than one {i_b * 1e9:.0f} nA unit")
    shares = 2 * targets.load_count
    if tail_count % shares:
        raise ToolError(f"{tail_count} tail units do not split evenly over {shares} load units, "
                        "so no whole number of second-stage units matches one load unit")
    second_count = tail_count // shares

    # Read the pair and the tail at every MOS corner of the hot, low-supply crossing
    hot_unit = i_b * targets.hot_ratio
    per_pair_unit = hot_unit * tail_count / (2 * targets.pair_count)
    vdd, temp, vhigh = targets.crossing_vdd, targets.crossing_temp, targets.crossing_vhigh
    processes = list(PROCESSES)
    tails = devices.parallel([
        lambda process=process: devices.pmos_copy_saturation(unit["w"], unit["l"], hot_unit, 0.5, vdd, kit, process,
                                                             temp, folder)
        for process in processes])
    crossing = []
    for width in targets.pair_widths:
        diodes = devices.parallel([
            lambda process=process: devices.pmos_diode(width, targets.pair_l, vdd, kit, process, temp, folder)
            for process in processes])
        rows = []
        for process, diode, tail in zip(processes, diodes, tails):
            vsg = devices.voltage_at(diode["vsg"], diode["id"], per_pair_unit)
            rows.append({"process": process, "vsg_pair": vsg, "vdsat_tail": tail["vdsat"],
                         "margin": input_range(vdd, vhigh, vsg, tail["vdsat"])})
        crossing.append((width, rows))
        if min(row["margin"] for row in rows) >= targets.headroom_min:
            break
    else:
        worst = min(crossing[-1][1], key=lambda row: row["margin"])
        raise ToolError(f"no pair width up to {targets.pair_widths[-1]:g} um keeps {targets.headroom_min:g} V of input "
                        f"range at {worst['process']}, {temp:g} C, {vdd:g} V ({worst['margin']:.3f} V)")
    pair_w, rows = crossing[-1]

    saturated = (numbered("MT", tail_count) + numbered("MPA", targets.pair_count) + numbered("MPB", targets.pair_count)
                 + numbered("MNA", targets.load_count) + numbered("MNB", targets.load_count)
                 + numbered("MPS", second_count) + ["MNS"])
    sizes = {
        "i_b_na": bias["i_b_na"], "tail_na": round(tail_count * bias["i_b_na"], 3), "saturated": saturated,
        "tail": {"w": unit["w"], "l": unit["l"], "count": tail_count},
        "pair": {"w": pair_w, "l": targets.pair_l, "count": targets.pair_count},
        "load": {"w": targets.load_w, "l": targets.load_l, "count": targets.load_count},
        "second": {"w": targets.second_w, "l": targets.second_l},
        "second_source": {"w": unit["w"], "l": unit["l"], "count": second_count},
        "inverter": {"wp": targets.inverter_wp, "wn": targets.inverter_wn, "l": targets.inverter_l},
    }
    report = {"crossing": {"vdd": vdd, "temp": temp, "vhigh": vhigh, "unit_current": hot_unit,
                           "pair_current": per_pair_unit},
              "widths": [(width, min(row["margin"] for row in rows)) for width, rows in crossing],
              "rows": rows}
    return sizes, report


# Timing ramp

@dataclasses.dataclass(frozen=True)
class RampTargets:
    frequency: float = 98e3
    # Decision delays at tt from the comparator table of the extracted cell (make characterise), taken at
    # the table's slope. That run checks them against its own table, so a change of the comparator that
    # moves them stops make check.
    t_dh: float = 271.2e-9
    t_dl: float = 257.4e-9
    table_slope: float = 0.13e6
    # The delay grows as the inverse square root of the slope while the first stage slews
    delay_exponent: float = -0.5
    # The rest of ramp: on the schematic the cell's own devices add 7 fF (make ramptest) and the two comparator
    # inputs 24 fF (make characterise), and the remainder is left for the wiring of the layout
    parasitic: float = 50e-15
    cap_min: float = 0.6e-12
    counts: tuple = (1, 2, 3, 4)
    steer_w: float = 0.42
    steer_l: float = 0.5
    dump_w: float = 1.0
    dump_l: float = 0.5


def ramp_capacitance(frequency, dv, i_up, i_dn, t_dh, t_dl):
    """Total ramp capacitance that sets the relaxation period T = C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)."""
    for name, value in (("frequency", frequency), ("dV", dv), ("I_up", i_up), ("I_dn", i_dn)):
        if not value > 0:
            raise InputError(f"the {name} must be positive, not {value!r}")
    ramps = 1 / frequency - 2 * (t_dh + t_dl)
    if not ramps > 0:
        raise ToolError(f"the comparator delays ({t_dh * 1e9:.0f} and {t_dl * 1e9:.0f} ns) leave no time for the ramps "
                        f"at {frequency / 1e3:g} kHz")
    return ramps / (dv * (1 / i_up + 1 / i_dn))


def slope_delays(targets, slope):
    """The table's decision delays moved to another ramp slope."""
    scale = (slope / targets.table_slope) ** targets.delay_exponent
    return targets.t_dh * scale, targets.t_dl * scale


def solve_capacitance(targets, dv, current):
    """Total ramp capacitance for the design frequency, with the delays at the slope that it gives."""
    total = ramp_capacitance(targets.frequency, dv, current, current, targets.t_dh, targets.t_dl)
    for _ in range(20):
        t_dh, t_dl = slope_delays(targets, current / total)
        total = ramp_capacitance(targets.frequency, dv, current, current, t_dh, t_dl)
    return total, (t_dh, t_dl)


def size_timing_ramp(spec, bias, bias_report, targets=RampTargets(), folder=devices.CACHE):
    """Counts the sink and source units and sizes C_T for the design frequency.

    The sink of count NMOS units stays on ramp. The source of twice as many PMOS units is steered either onto
    ramp or into the dump, so the ramp charges with the difference of the two and discharges with the sink.
    Both copy diodes whose drains sit far below VDD, as the nbias diode's feed does, so each unit carries
    I_B times the bias cell's copy ratio.
    """
    unit = bias["i_b_na"] * 1e-9 * bias_report["mirror_ratio"]
    dv = bias["vhigh"] - bias["vlow"]
    mim = devices.mim_table(spec.kit, "tt", 27.0, folder)

    # Take the fewest units that give C_T its least value
    tried = []
    for count in targets.counts:
        total, delays = solve_capacitance(targets, dv, count * unit)
        tried.append((count, total - targets.parasitic))
        if total - targets.parasitic >= targets.cap_min:
            break
    else:
        raise ToolError(f"no count up to {targets.counts[-1]} gives C_T of {targets.cap_min * 1e12:g} pF")
    count, cap = tried[-1]

    # Draw C_T as one square plate
    side = math.sqrt(cap / mim["f_per_um2"])
    for _ in range(3):
        side -= (devices.mim_capacitance(mim, side, side) - cap) / (2 * mim["f_per_um2"] * side + 4 * mim["f_per_um"])
    side = round(side * 20) / 20

    sizes = {
        "i_b_na": bias["i_b_na"], "count": count, "saturated": numbered("MPS", 2 * count) + numbered("MNK", count),
        "source": {"w": bias["mirror"]["w"], "l": bias["mirror"]["l"], "count": 2 * count},
        "sink": {"w": bias["pair"]["w"], "l": bias["pair"]["l"], "count": count},
        "steer": {"w": targets.steer_w, "l": targets.steer_l},
        "dump": {"w": targets.dump_w, "l": targets.dump_l},
        "cap": {"w": side, "l": side},
    }
    report = {"frequency": targets.frequency, "dv": dv, "current": count * unit, "t_dh": delays[0],
              "t_dl": delays[1], "parasitic": targets.parasitic, "tried": tried,
              "cap_f": devices.mim_capacitance(mim, side, side),
              "slope": count * unit / (devices.mim_capacitance(mim, side, side) + targets.parasitic)}
    return sizes, report


# SR latch and clock buffer

LATCH = {
    "nor_p": {"w": 0.84, "l": 1.0},
    "nor_n": {"w": 0.42, "l": 1.0},
    "buffer_first": {"wp": 0.84, "wn": 0.42, "l": 0.5},
    "buffer_second": {"wp": 2.0, "wn": 1.0, "l": 0.5},
}


def size_latch():
    """The latch and buffer sizes: long NOR gates against the comparators' slow edges, a short buffer for CLK."""
    return {"saturated": [], **{name: dict(values) for name, values in LATCH.items()}}
