"""Shares of relax_osc's supply current"""

import argparse
import re
import sys
from pathlib import Path

from . import clock, current, ngspice, rails, report, spec, testbench, waves
from .errors import AbiwakeError, InputError, MeasureError

ROW = "idd"
RUN = "shares"
TOP = "relax_osc"
CELLS = ("beta_bias", "timing_ramp", "comparator", "sr_latch")
PARTS = ("bias", "ramp", "upper", "lower", "latch")
COMPARATORS = ("upper", "lower")

# The stretch over which the comparator's least current is taken: long against the ringing of the ammeters
# and short against the half period in which its second stage is off
TAIL_SPAN = 1e-6

# The copy is the same circuit as the block, so its parts add up to the block's current
PARTS_TOLERANCE = 0.01

# The block, and a copy of it built from its cells with an ammeter in the supply of each part.
# The copy keeps the current bench's old 10 ns step, because its charges per period are small against a step's
# worth of switching current.
CIRCUIT = """\
xdut vdd 0 clk relax_osc
vdd vdd 0 {vdd}
cclk clk 0 100f

* Build the copy from the cells
vcopy copy_vdd 0 {vdd}
vbias copy_vdd copy_vdd_bias 0
vramp copy_vdd copy_vdd_ramp 0
vupper copy_vdd copy_vdd_upper 0
vlower copy_vdd copy_vdd_lower 0
vlatch copy_vdd copy_vdd_latch 0
xbias copy_vdd_bias 0 copy_pbias copy_nbias copy_vhigh copy_vlow beta_bias
xramp copy_vdd_ramp 0 copy_pbias copy_nbias copy_qb copy_ramp timing_ramp
xupper copy_vdd_upper 0 copy_pbias copy_ramp copy_vhigh copy_reset comparator
xlower copy_vdd_lower 0 copy_pbias copy_vlow copy_ramp copy_set comparator
xlatch copy_vdd_latch 0 copy_set copy_reset copy_q copy_qb copy_clk sr_latch
ccopy copy_clk 0 100f

* Start both near the live bias, with ramp at vlow and q high
.nodeset v(xdut.pbias)={vdd-1.1} v(xdut.nbias)=0.65 v(xdut.vhigh)=1.05 v(xdut.vlow)=0.35
.ic v(xdut.ramp)=0.35 v(xdut.q)={vdd} v(xdut.qb)=0
.nodeset v(copy_pbias)={vdd-1.1} v(copy_nbias)=0.65 v(copy_vhigh)=1.05 v(copy_vlow)=0.35
.ic v(copy_ramp)=0.35 v(copy_q)={vdd} v(copy_qb)=0

.control
set num_threads=1

* Write the starting point for the rails check
tran 1n 2n
set filetype=ascii
write start.raw
destroy all

* Run five periods at 67 kHz or more
tran 5n 75u 0 10n
set wr_singlescale
set wr_vecnames
wrdata shares.txt v(clk) i(vdd) v(copy_clk) i(vbias) i(vramp) i(vupper) i(vlower) i(vlatch)
.endc
.end
"""


def deck(corner, netlist_lines):
    """The deck of one corner, with the lines that give the models and the cells."""
    return "\n".join([f"* shares of the supply current of relax_osc, {corner.name}", *netlist_lines,
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", "", CIRCUIT])


def check_netlist(path):
    """Fails unless the netlist defines relax_osc and each of its cells."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the netlist is missing (run `make schematic`)")
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())}
    missing = [name for name in (TOP, *CELLS) if name not in defined]
    if missing:
        raise InputError(f"{path}: defines no {', '.join(missing)}")
    return path


# Reading a run

def shares(vectors, vdd):
    """idd_ua of the block, and the mean current of each part of the copy with the comparators' split."""
    times = vectors["time"]
    idd, periods = current.supply_current(vectors, vdd)
    figures = {"idd_ua": idd * 1e6}

    # Read the copy over its own settled periods
    copy_start, copy_stop, copy_periods = current.window(times, vectors["v(copy_clk)"], vdd / 2)
    if copy_periods != periods:
        raise MeasureError("the copy of the block oscillates where the block does not, or the other way round")
    parts = {}
    for part in PARTS:
        parts[part] = waves.mean(times, vectors[f"i(v{part})"], copy_start, copy_stop, f"i(v{part})")
        figures[f"{part}_ua"] = parts[part] * 1e6
    total = sum(parts.values())
    figures["parts_ua"] = total * 1e6
    if abs(total - idd) > PARTS_TOLERANCE * abs(idd):
        raise MeasureError(f"the parts of the copy draw {total * 1e6:.4g} uA against the block's {idd * 1e6:.4g} uA, "
                           f"so the copy is not wired as the block")

    # Split each comparator into its least current and the charge it draws above that in a period
    period = (copy_stop - copy_start) / copy_periods if copy_periods else 0.0
    for part in COMPARATORS:
        tail = waves.least_mean(times, vectors[f"i(v{part})"], copy_start, copy_stop, TAIL_SPAN, f"i(v{part})")
        figures[f"{part}_tail_ua"] = tail * 1e6
        figures[f"{part}_output_pc"] = (parts[part] - tail) * period * 1e12
    figures["latch_pc"] = parts["latch"] * period * 1e12
    return figures


def measure(folder, vdd):
    rails.check(Path(folder) / rails.START, vdd)
    names = (clock.CLOCK, "i(vdd)", "v(copy_clk)", *(f"i(v{part})" for part in PARTS))
    return shares(clock.read(Path(folder) / f"{RUN}.txt", names), vdd)


# Runs

def corners_of(specification, names=None):
    """The corners of the idd row, or the named ones of these."""
    known = {name: specification.corner(name) for name in specification.row(ROW).corners}
    if names is None:
        return list(known.values())
    unknown = [name for name in names if name not in known]
    if unknown:
        raise InputError(f"unknown corners {', '.join(unknown)} (the {ROW} row's: {', '.join(known)})")
    return [known[name] for name in names]


def run_corner(corner, kit, netlist, folder):
    """Runs one corner in its own folder and reads its figures, or the fault that stopped it."""
    folder = Path(folder) / corner.name

    # Remove the files of an earlier run, so that a run that writes none can't pass on them
    for name in (rails.START, f"{RUN}.txt"):
        (folder / name).unlink(missing_ok=True)
    try:
        testbench.run(deck(corner, [ngspice.library(kit, corner.process), f".include {Path(netlist).resolve()}"]),
                      folder, RUN)
        figures = measure(folder, corner.vdd)
    except AbiwakeError as error:
        print(f"shares: {corner.name} failed: {error}", flush=True)
        return None, str(error)
    print(f"shares: {corner.name} draws {figures['idd_ua']:.4g} uA, parts {figures['parts_ua']:.4g} uA", flush=True)
    return figures, None


def run(netlist, specification, folder, names=None, jobs=None):
    netlist = check_netlist(netlist)
    corners = corners_of(specification, names)
    print(f"shares: running the block and its copy at {len(corners)} corners", flush=True)
    outcomes = testbench.side_by_side([lambda corner=corner: run_corner(corner, specification.kit, netlist, folder)
                                       for corner in corners], jobs)
    rows = []
    for corner, (figures, fault) in zip(corners, outcomes):
        rows.append({"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                     "figures": figures, "fault": fault})
    return {"netlist": str(netlist), "rows": rows}


# Table

COLUMNS = (("idd_ua", "I_DD (uA)", ".4f"), ("bias_ua", "beta_bias (uA)", ".4f"),
           ("ramp_ua", "timing_ramp (uA)", ".4f"), ("upper_ua", "upper (uA)", ".4f"),
           ("lower_ua", "lower (uA)", ".4f"), ("latch_ua", "sr_latch (uA)", ".4f"), ("parts_ua", "sum (uA)", ".4f"),
           ("upper_tail_ua", "upper tail (uA)", ".4f"), ("upper_output_pc", "upper above tail (pC)", ".4f"),
           ("lower_tail_ua", "lower tail (uA)", ".4f"), ("lower_output_pc", "lower above tail (pC)", ".4f"),
           ("latch_pc", "sr_latch (pC)", ".4f"))


def table(results, command):
    lines = [f"Generated by `{command}` on {results['netlist']}.", "",
             "| corner | " + " | ".join(heading for _, heading, _ in COLUMNS) + " | verdict |",
             "| --- " * (len(COLUMNS) + 2) + "|"]
    for row in results["rows"]:
        figures = row["figures"] or {}
        cells = [format(figures[name], form) if name in figures else "-" for name, _, form in COLUMNS]
        lines.append(f"| {row['corner']} | " + " | ".join(cells) + f" | {'FAIL' if row['fault'] else 'PASS'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.shares",
                                     description="Each cell's share of relax_osc's supply current, and each "
                                                 "comparator's charge per period, from a copy built of the cells")
    parser.add_argument("--netlist", default="build/schematic/relax_osc.spice",
                        help="netlist that defines relax_osc and its cells")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--folder", default="build/shares/runs", help="run folders, one for each corner")
    parser.add_argument("--table", default="build/shares/shares", help="table stem; .md and .json are written")
    parser.add_argument("--corners", help="comma-separated corners (default: the idd row's)")
    parser.add_argument("-j", "--jobs", type=int, help="corners at once (default 2)")
    arguments = parser.parse_args(argv)
    command = report.command_line("abiwake.shares", argv)
    try:
        report.clear_tables(arguments.table)
        specification = spec.load(arguments.spec)
        names = arguments.corners.split(",") if arguments.corners else None
        results = run(arguments.netlist, specification, arguments.folder, names, arguments.jobs)
    except AbiwakeError as error:
        print(f"shares: {error}", file=sys.stderr)
        return 2
    text = table(results, command)
    print(text)
    report.write_tables(arguments.table, text, results, "shares")
    return report.verdict("shares", [f"{row['corner']}: {row['fault']}" for row in results["rows"] if row["fault"]])


if __name__ == "__main__":
    sys.exit(main())
