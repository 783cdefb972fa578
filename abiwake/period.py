"""Period of the block against the cell figures"""

import argparse
import json
import math
import sys
from pathlib import Path

from . import comparator, report, spec, theory
from .errors import AbiwakeError, InputError

CORNER = "tt"
EXPLAIN_ABOVE = 5.0


def plan_period(c, dv, i_up, i_dn, t_dh, t_dl):
    """The plan's relaxation period C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)."""
    return c * dv * (1 / i_up + 1 / i_dn) + 2 * (t_dh + t_dl)


def difference_pct(computed, measured):
    """How far a computed period lies from the bench's, in % of the bench's."""
    if not measured > 0:
        raise InputError(f"the bench's period must be positive, not {measured!r}")
    return 100 * (computed - measured) / measured


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the {what} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: the {what} is not JSON ({error})") from None


def corner_row(rows, corner, what):
    found = [row for row in rows if isinstance(row, dict) and row.get("corner") == corner]
    if len(found) != 1:
        raise InputError(f"the {what} has {len(found)} rows at {corner} where one is due")
    return found[0]


def figure(row, key, what):
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"the {what} gives no number for {key}")
    return float(value)


def bench_frequency(path, corner=CORNER, row_name="freq_range"):
    """The freq bench's frequency at one corner, in Hz, from signoff's spec/values.csv."""
    found = spec.run_values(path, row_name, [corner])[corner]
    if found.unit != "kHz":
        raise InputError(f"{path}: {row_name} is in {found.unit!r}, not kHz")
    if not found.value > 0:
        raise InputError(f"{path}: the block made no period at {corner} ({found.value:g} kHz)")
    return found.value * 1e3, found.netlist


def ramp_figures(data, corner=CORNER):
    """C, dV and the mean up and down currents of the ramp testbench at one corner, in SI units.

    The currents are the means of the values held at vlow and at vhigh, with the source on ramp for the up
    current and in the dump for the down current.
    """
    rows = data.get("ratios") if isinstance(data, dict) else None
    row = corner_row(rows if isinstance(rows, list) else [], corner, "ramp testbench")
    states = row.get("states")
    if not isinstance(states, dict):
        raise InputError(f"the ramp testbench gives no held states at {corner}")
    up, down = [], []
    for level in ("vlow", "vhigh"):
        up.append(figure(states.get(f"{level}_qb_low"), "net_na", f"ramp testbench at {level} with qb low"))
        down.append(figure(states.get(f"{level}_qb_high"), "i_dn_na", f"ramp testbench at {level} with qb high"))
    capacitance = figure(data, "capacitance_ff", "ramp testbench")
    return {"c_cell": capacitance * 1e-15, "dv": figure(row, "vhigh", "ramp testbench") - figure(row, "vlow", "ramp testbench"),
            "i_up": sum(up) / 2 * 1e-9, "i_dn": sum(down) / 2 * 1e-9}


def comparator_figures(data, corner=CORNER):
    """Delays and the ramp inputs' capacitance of a comparator table at one corner, in SI units."""
    rows = data.get("corners") if isinstance(data, dict) else None
    row = corner_row(rows if isinstance(rows, list) else [], corner, "comparator table")
    return {"t_dh": figure(row, "t_dh_ns", "comparator table") * 1e-9,
            "t_dl": figure(row, "t_dl_ns", "comparator table") * 1e-9,
            "c_inputs": (figure(row, "upper_input_ff", "comparator table")
                         + figure(row, "lower_input_ff", "comparator table")) * 1e-15,
            "slope": figure(row, "slope_v_per_us", "comparator table") * 1e6}


def latch_figures(data, vdd):
    """The latch's delays from set and reset to qb, which turns the ramp, at one supply, in s."""
    rows = data.get("delays") if isinstance(data, dict) else None
    found = [row for row in rows or [] if isinstance(row, dict) and row.get("vdd") == vdd]
    if len(found) != 1:
        raise InputError(f"the latch table has {len(found)} rows at {vdd:g} V where one is due")
    return {"reset_qb": figure(found[0], "reset_qb_rise_ns", "latch table") * 1e-9,
            "set_qb": figure(found[0], "set_qb_fall_ns", "latch table") * 1e-9}


def basis(name, c, dv, i_up, i_dn, t_dh, t_dl, measured):
    """One computed period with its inputs and its difference from the bench."""
    period = plan_period(c, dv, i_up, i_dn, t_dh, t_dl)
    carried = theory.relaxation_period(c, dv, i_up, i_dn, t_dh, t_dl)
    return {"basis": name, "c_ff": c * 1e15, "dv": dv, "i_up_na": i_up * 1e9, "i_dn_na": i_dn * 1e9,
            "t_dh_ns": t_dh * 1e9, "t_dl_ns": t_dl * 1e9, "period_us": period * 1e6,
            "difference_pct": difference_pct(period, measured), "carried_us": carried.period * 1e6,
            "carried_difference_pct": difference_pct(carried.period, measured), "duty_pct": carried.duty * 100}


def compare(ramp, table, latch, measured, schematic=None):
    """The computed periods against the bench's: the plan's formula on the cell figures, then with the
    schematic comparator's delays at the block's slope, then with the latch's delays to qb added."""
    c = ramp["c_cell"] + table["c_inputs"]
    rows = [basis("comparator table", c, ramp["dv"], ramp["i_up"], ramp["i_dn"], table["t_dh"], table["t_dl"],
                  measured)]
    if schematic is not None:
        rows.append(basis("schematic comparator at the block's slope", c, ramp["dv"], ramp["i_up"], ramp["i_dn"],
                          schematic["t_dh"], schematic["t_dl"], measured))
        rows.append(basis("the same with the latch's delays to qb", c, ramp["dv"], ramp["i_up"], ramp["i_dn"],
                          schematic["t_dh"] + latch["reset_qb"], schematic["t_dl"] + latch["set_qb"], measured))
    return rows


def table(rows, measured, netlist, parts):
    lines = [f"Period at {CORNER}, 27 C, 3.3 V: the freq bench on the {netlist or 'block'} gives "
             f"{measured * 1e6:.4f} us ({1e-3 / measured:.2f} kHz)", "",
             f"C on ramp: {parts['c_cell'] * 1e15:.1f} fF of the cell (ramp testbench) and "
             f"{parts['c_inputs'] * 1e15:.1f} fF of the two comparator inputs (comparator table)", "",
             "| basis | C (fF) | dV (V) | I_up (nA) | I_dn (nA) | t_dH (ns) | t_dL (ns) | T, plan's formula (us) "
             "| against the bench (%) | T, overshoots carried (us) | against the bench (%) | duty (%) |",
             "| --- " * 12 + "|"]
    for row in rows:
        lines.append(f"| {row['basis']} | {row['c_ff']:.1f} | {row['dv']:.4f} | {row['i_up_na']:.2f} "
                     f"| {row['i_dn_na']:.2f} | {row['t_dh_ns']:.1f} | {row['t_dl_ns']:.1f} | {row['period_us']:.4f} "
                     f"| {row['difference_pct']:+.2f} | {row['carried_us']:.4f} | {row['carried_difference_pct']:+.2f} "
                     f"| {row['duty_pct']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.period",
                                     description="The block's period against the relaxation period of the cell figures")
    parser.add_argument("--values", default="build/signoff/relax_osc/spec/values.csv", help="signoff's table of values")
    parser.add_argument("--ramp", default="build/timing_ramp/ramp.json", help="the ramp testbench's figures")
    parser.add_argument("--comparator", default="build/comparator/delay.json", help="the comparator table")
    parser.add_argument("--latch", default="build/sr_latch/latch.json", help="the latch testbench's figures")
    parser.add_argument("--schematic", default="build/schematic/comparator.spice",
                        help="the comparator netlist the block's schematic places, characterised at the block's slope")
    parser.add_argument("--bias", default="build/schematic/beta_bias.spice", help="the beta_bias netlist of the block")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/period/runs")
    parser.add_argument("--table", default="build/period/period", help="table stem; .md and .json are written")
    arguments = parser.parse_args(argv)
    try:
        measured_frequency, netlist = bench_frequency(arguments.values)
        measured = 1 / measured_frequency
        ramp = ramp_figures(read_json(arguments.ramp, "ramp testbench's figures"))
        table_figures = comparator_figures(read_json(arguments.comparator, "comparator table"))
        latch = latch_figures(read_json(arguments.latch, "latch testbench's figures"), 3.3)

        # Characterise the block's own comparator at the slope the block gives it
        c = ramp["c_cell"] + table_figures["c_inputs"]
        slope = (ramp["i_up"] + ramp["i_dn"]) / 2 / c
        specification = spec.load(arguments.spec)
        print(f"period: characterising {arguments.schematic} at {CORNER} at {slope / 1e6:.3f} V/us", flush=True)
        rows, _ = comparator.run(arguments.schematic, arguments.bias, specification, arguments.folder, [CORNER],
                                 slope, crossings=False)
        schematic = comparator_figures({"corners": rows})
        results = compare(ramp, table_figures, latch, measured, schematic)
    except AbiwakeError as error:
        print(f"period: {error}", file=sys.stderr)
        return 2
    text = table(results, measured, netlist, {"c_cell": ramp["c_cell"], "c_inputs": table_figures["c_inputs"]})
    print(text)
    report.write_tables(arguments.table, text, {"measured_us": measured * 1e6, "netlist": netlist,
                                                "slope_v_per_us": slope / 1e6, "rows": results}, "period")
    above = [row["basis"] for row in results if abs(row["difference_pct"]) > EXPLAIN_ABOVE]
    if above:
        print(f"period: more than {EXPLAIN_ABOVE:g} % from the bench on {', '.join(above)}; the block's guide "
              "must explain it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
