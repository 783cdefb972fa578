"""abiwake command line"""

import argparse
import sys
from pathlib import Path

from . import devices, loops, sizes, sizing, spec
from .errors import AbiwakeError

SPEC = "signoff/relax_osc.limits.toml"


def show_bias(cell, report):
    print("beta_bias at {corner}, {temp:g} C, {vdd:g} V".format(**report))
    print()
    print("| quantity | value |")
    print("| --- | --- |")
    rows = [
        ("I_B target", f"{cell['i_b_na']:.1f} nA"),
        ("pair unit W/L, K", f"{cell['pair']['w']:g}/{cell['pair']['l']:g} um, {cell['pair']['k']}"),
        ("pair V_GS", f"{report['vgs_pair']:.3f} V"),
        ("slope factor n of the pair", f"{report['slope']:.3f}"),
        ("drop across R_B", f"{report['v_rb'] * 1e3:.1f} mV"),
        ("R_B", f"{report['r_b'] / 1e6:.3f} Mohm as {cell['rb']['count']} x {cell['rb']['l']:g} um"),
        ("copy to nbias over the diode", f"{report['mirror_ratio']:.4f}"),
        ("mirror W/L, V_SG", f"{cell['mirror']['w']:g}/{cell['mirror']['l']:g} um, {report['vsg_mirror']:.3f} V"),
        ("current of the string", f"{report['string_current'] * 1e9:.2f} nA"),
        ("strip of the string", f"{cell['string']['l']:g} um, {report['strip_ohms'] / 1e3:.1f} kohm"),
        ("R_1 (vlow to VSS)", f"{report['r_1'] / 1e6:.3f} Mohm as {cell['string']['r1_count']} strips"),
        ("R_2 (vhigh to vlow)", f"{report['r_2'] / 1e6:.3f} Mohm as {cell['string']['r2_count']} strips"),
        ("vlow, vhigh", f"{cell['vlow']:g} V, {cell['vhigh']:g} V"),
        ("decoupling MIM", f"{cell['decap']['w']:g} x {cell['decap']['l']:g} um, {report['decap_f'] * 1e12:.3f} pF"),
        ("threshold settling 3 R C", f"{report['settle_s'] * 1e6:.1f} us"),
    ]
    for name, value in rows:
        print(f"| {name} | {value} |")


def show_startup(cell, report):
    pullup, sense, injector = cell["startup_pullup"], cell["startup_sense"], cell["startup_injector"]
    print(f"Start-up branch: {pullup['count']} x {pullup['w']:g}/{pullup['l']:g} um PMOS stack with its gates on VSS, "
          f"sense of {sense['count']} {sense['w']:g}/{sense['l']:g} um units on nbias, "
          f"injector {injector['w']:g}/{injector['l']:g} um")
    print(f"The injector runs while the loop carries less than the ratio times its live current. The ratio must be at "
          f"most {report['release_max']:g} everywhere and at least {report['hold_min']:g} at the lock corners "
          f"(stack drain at {report['hold']:g} V).")
    print()
    print("| corner | process | temp (C) | VDD (V) | live I_B (nA) | stack (nA) | ratio |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    others = [row for row in report["rows"] if not row["lock"]]
    extremes = [max(others, key=lambda row: row["ratio"]), min(others, key=lambda row: row["ratio"])] if others else []
    for row in [row for row in report["rows"] if row["lock"]] + extremes:
        print(f"| {row['corner']} | {row['process']} | {row['temp']:g} | {row['vdd']:g} | {row['live'] * 1e9:.1f} | "
              f"{row['pull'] * 1e9:.1f} | {row['ratio']:.3f} |")
    if others:
        print(f"\nThe last two rows are the largest and least ratio of the {len(others)} corners outside the lock.")


def show_comparator(cell, report):
    crossing = report["crossing"]
    print("comparator")
    print()
    print("| quantity | value |")
    print("| --- | --- |")
    rows = [
        ("tail", f"{cell['tail']['count']} copies of the {cell['tail']['w']:g}/{cell['tail']['l']:g} um pbias diode, "
                 f"{cell['tail_na']:.0f} nA"),
        ("pair unit W/L, units per side", f"{cell['pair']['w']:g}/{cell['pair']['l']:g} um, {cell['pair']['count']}"),
        ("load unit W/L, units per side", f"{cell['load']['w']:g}/{cell['load']['l']:g} um, {cell['load']['count']}"),
        ("second stage", f"{cell['second']['w']:g}/{cell['second']['l']:g} um against {cell['second_source']['count']} pbias "
                         + ("copy" if cell["second_source"]["count"] == 1 else "copies")),
        ("inverter W/L", f"{cell['inverter']['wp']:g} and {cell['inverter']['wn']:g}/{cell['inverter']['l']:g} um"),
        ("widths tried, least input range", ", ".join(f"{width:g} um {margin:.3f} V" for width, margin in report["widths"])),
    ]
    for name, value in rows:
        print(f"| {name} | {value} |")
    print()
    print(f"Input range at {crossing['temp']:g} C, {crossing['vdd']:g} V with vhigh at {crossing['vhigh']:g} V "
          f"and {crossing['pair_current'] * 1e9:.1f} nA in each pair unit")
    print()
    print("| process | V_SG pair (V) | V_SDsat tail (V) | input range (V) |")
    print("| --- | --- | --- | --- |")
    for row in report["rows"]:
        print(f"| {row['process']} | {row['vsg_pair']:.3f} | {row['vdsat_tail']:.3f} | {row['margin']:.3f} |")


def show_timing_ramp(cell, report):
    print("timing_ramp")
    print()
    print("| quantity | value |")
    print("| --- | --- |")
    source, sink = cell["source"], cell["sink"]
    rows = [
        ("design frequency", f"{report['frequency'] / 1e3:g} kHz"),
        ("comparator delays t_dH, t_dL at the ramp slope", f"{report['t_dh'] * 1e9:.1f} ns, {report['t_dl'] * 1e9:.1f} ns"),
        ("dV", f"{report['dv']:.3f} V"),
        ("source", f"{source['count']} copies of the {source['w']:g}/{source['l']:g} um pbias diode, steered"),
        ("sink", f"{sink['count']} copies of the {sink['w']:g}/{sink['l']:g} um nbias diode, always on ramp"),
        ("net up current, down current", f"{report['current'] * 1e9:.0f} nA each"),
        ("counts tried, C_T", ", ".join(f"{count} {cap * 1e12:.3f} pF" for count, cap in report["tried"])),
        ("C_T", f"{cell['cap']['w']:g} x {cell['cap']['l']:g} um, {report['cap_f'] * 1e12:.3f} pF"),
        ("allowance for the rest of ramp", f"{report['parasitic'] * 1e15:.0f} fF"),
        ("ramp slope", f"{report['slope'] / 1e6:.3f} V/us"),
        ("steering pair, dump switch", f"{cell['steer']['w']:g}/{cell['steer']['l']:g} um, "
                                       f"{cell['dump']['w']:g}/{cell['dump']['l']:g} um"),
    ]
    for name, value in rows:
        print(f"| {name} | {value} |")


def show_latch(cell):
    print("sr_latch")
    print()
    print("| device | W/L (um) |")
    print("| --- | --- |")
    print(f"| NOR2 pull-up, pull-down | {cell['nor_p']['w']:g}/{cell['nor_p']['l']:g}, "
          f"{cell['nor_n']['w']:g}/{cell['nor_n']['l']:g} |")
    for name, label in (("buffer_first", "first buffer inverter"), ("buffer_second", "second buffer inverter")):
        stage = cell[name]
        print(f"| {label} | {stage['wp']:g}/{stage['l']:g}, {stage['wn']:g}/{stage['l']:g} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="abiwake", description="Sizing of the start-up clock")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the cells from the specification and print the sizing")
    size.add_argument("--spec", default=SPEC, help="the limits file (default: %(default)s)")
    size.add_argument("--cache", default=str(devices.CACHE), help="folder of the device tables (default: %(default)s)")
    size.add_argument("--write", metavar="FILE", help="write the sizes file, such as design/sizes.toml")
    commands.add_parser("loops", help="answer the loop questions on a relax_osc netlist (abiwake loops --help)")

    # Hand the loop questions their own options
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["loops"]:
        return loops.main(argv[1:])
    arguments = parser.parse_args(argv)

    try:
        specification = spec.load(arguments.spec)
        cell, report = sizing.size_bias(specification, folder=Path(arguments.cache))
        show_bias(cell, report)
        print()
        show_startup(cell, report["startup"])
        comparator, comparator_report = sizing.size_comparator(specification, cell, folder=Path(arguments.cache))
        print()
        show_comparator(comparator, comparator_report)
        ramp, ramp_report = sizing.size_timing_ramp(specification, cell, report, folder=Path(arguments.cache))
        print()
        show_timing_ramp(ramp, ramp_report)
        latch = sizing.size_latch()
        print()
        show_latch(latch)
        if arguments.write:
            path = Path(arguments.write)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(sizes.dumps({"beta_bias": cell, "comparator": comparator, "timing_ramp": ramp,
                                         "sr_latch": latch}))
            print(f"\nwrote {path}")
    except AbiwakeError as error:
        print(f"abiwake: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
