"""Temperature coefficient study of the res_xhigh_po strips

ngspice drops the temperature coefficient of the kit's res_xhigh_po body, because the body resistor's value
depends on its own voltage and becomes a behavioural source (design review DR-11). This study reads the body's
coefficients and the sheet resistance from the kit's model file, scales the length of every res_xhigh_po strip
of design/sizes.toml so that its body follows them at each cold and hot lock corner, and runs the freq and
current benches through signoff sim on the plain and the scaled schematics side by side.
"""

import argparse
import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import ngspice, report, sizes, spec
from .errors import AbiwakeError, InputError, ToolError

CONFIG = "signoff/relax_osc.toml"
SPECIFICATION = "signoff/relax_osc.limits.toml"
SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
MODEL_FILE = Path("libs.tech") / "combined" / "continuous" / "models_resistors.spice"
STRIP_PREFIX = "res_xhigh_po"
SCHEMATICS = ("beta_bias", "comparator", "timing_ramp", "sr_latch", "relax_osc")
# The benches and the rows they are held to
BENCHES = {"freq": "freq_range", "current": "idd"}
# Lengths are written to 1 nm, far below the 0.5 % that one strip's scaling moves
LENGTH_DIGITS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEFF = re.compile(rf"\bleff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}")
SHEET = re.compile(r"\brbody0\s*=\s*\{\s*([A-Za-z_]\w*)\s*\*\s*leff\s*/")
BODY_MODEL = re.compile(r"^\.model\s+resbody\s+r\s+(.*)$", re.I)
MODEL_TERM = re.compile(r"(tc1|tc2|tnom)\s*=\s*(\{[^}]*\}|\S+)", re.I)


@dataclasses.dataclass(frozen=True)
class BodyModel:
    """What the kit's model file gives of the body: its length offset and coefficient expressions."""
    path: str
    length_offset: float
    sheet: str
    tc1: str
    tc2: str
    tnom: str


@dataclasses.dataclass(frozen=True)
class Coefficients:
    """The body's coefficients at one process corner, as ngspice evaluates the kit's expressions."""
    process: str
    sheet_ohm: float
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        """The body's resistance at temp over its resistance at tnom."""
        delta = temp - self.tnom
        return 1.0 + self.tc1 * delta + self.tc2 * delta * delta


def model_path(root=None):
    return ngspice.kit_file("sky130", MODEL_FILE, root)


def read_body_model(path):
    """Reads the res_xhigh_po subcircuit of the kit's model file for the body's length offset and coefficients."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the resistor model file is missing")
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == SUBCIRCUIT:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    if not lines:
        raise InputError(f"{path}: no subcircuit {SUBCIRCUIT}")
    text = "\n".join(lines)

    # Read the effective length and the sheet resistance's parameter name
    offset = LEFF.search(text)
    sheet = SHEET.search(text)
    if offset is None:
        raise InputError(f"{path}: {SUBCIRCUIT} gives no effective length of the form leff = {{l-number}}")
    if sheet is None:
        raise InputError(f"{path}: {SUBCIRCUIT} gives no body of the form rbody0 = {{sheet*leff/...}}")

    # Read the body model's coefficients
    models = [BODY_MODEL.match(line) for line in lines]
    models = [match for match in models if match]
    if len(models) != 1:
        raise InputError(f"{path}: {SUBCIRCUIT} has {len(models)} .model resbody lines where one is due")
    terms = {}
    for name, value in MODEL_TERM.findall(models[0][1]):
        name = name.lower()
        if name in terms:
            raise InputError(f"{path}: the body model gives {name} twice")
        terms[name] = value.strip("{}").strip()
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in terms]
    if missing:
        raise InputError(f"{path}: the body model gives no {', '.join(missing)}")
    return BodyModel(str(path), float(offset[1]), sheet[1], terms["tc1"], terms["tc2"], terms["tnom"])


def coefficient_deck(model, process, kit="sky130"):
    """An operating point whose sources carry the kit's expressions at one process corner."""
    return "\n".join([
        f"* res_xhigh_po body coefficients at {process}",
        ngspice.library(kit, process),
        f"vsheet sheet 0 {{{model.sheet}}}",
        f"vtc1 tc1 0 {{{model.tc1}}}",
        f"vtc2 tc2 0 {{{model.tc2}}}",
        f"vtnom tnom 0 {{{model.tnom}}}",
        ".control", "set num_threads=1", "op",
        "let sheet_ohm = v(sheet)", "let tc1_value = v(tc1)", "let tc2_value = v(tc2)", "let tnom_value = v(tnom)",
        "echo sheet_ohm = $&sheet_ohm", "echo tc1 = $&tc1_value", "echo tc2 = $&tc2_value",
        "echo tnom = $&tnom_value", ".endc", ".end", ""])


def coefficients(model, process, folder, kit="sky130"):
    """Evaluates the body's coefficients with ngspice at one process corner."""
    deck = coefficient_deck(model, process, kit)
    ngspice.run(deck, folder, f"coefficients_{process}")
    log = (Path(folder) / f"coefficients_{process}.log").read_text(errors="replace")
    found = ngspice.required_figures(log, ("sheet_ohm", "tc1", "tc2", "tnom"))
    if not found["sheet_ohm"] > 0:
        raise ToolError(f"the sheet resistance at {process} reads {found['sheet_ohm']:g} ohm")
    return Coefficients(process, found["sheet_ohm"], found["tc1"], found["tc2"], found["tnom"])


def scaled_length(length, offset, factor):
    """The drawn length whose effective length is factor times that of length."""
    if not length > offset:
        raise InputError(f"a strip of {length:g} um is not longer than the model's length offset {offset:g} um")
    if not factor > 0:
        raise InputError(f"the scale factor {factor:g} is not positive")
    return round((length - offset) * factor + offset, LENGTH_DIGITS)


def strips(data):
    """(cell, group) of every res_xhigh_po entry of a sizes table."""
    found = []
    for cell, groups in data.items():
        if not isinstance(groups, dict):
            continue
        for group, values in groups.items():
            if isinstance(values, dict) and str(values.get("model", "")).startswith(STRIP_PREFIX):
                if "l" not in values:
                    raise InputError(f"[{cell}.{group}] is a {values['model']} strip with no length")
                found.append((cell, group))
    if not found:
        raise InputError(f"the sizes name no {STRIP_PREFIX} strip, so there is nothing to scale")
    return found


def scaled_sizes(data, offset, factor):
    """A copy of a sizes table with the length of every res_xhigh_po strip scaled by factor."""
    copy = {cell: {group: dict(values) if isinstance(values, dict) else values for group, values in groups.items()}
            if isinstance(groups, dict) else groups for cell, groups in data.items()}
    for cell, group in strips(data):
        copy[cell][group]["l"] = scaled_length(float(data[cell][group]["l"]), offset, factor)
    return copy


def write_sizes(path, data, temp, factor):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = sizes.dumps(data).removeprefix(sizes.HEADER)
    path.write_text(f"# Written by python -m abiwake.resistor_tc: design/sizes.toml with every {STRIP_PREFIX} length\n"
                    f"# scaled by {factor:.6f} for its body at {temp:g} C.\n" + body)


# Runs

def render(sizes_path, output_dir):
    """Renders and netlists the schematics of a sizes file."""
    arguments = [sys.executable, "-m", "abiwake.schematic", "--sizes", str(sizes_path), "--output-dir",
                 str(output_dir), "--netlist", *SCHEMATICS]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise ToolError(f"rendering {sizes_path} failed: {(result.stdout + result.stderr).strip()[-400:]}")


def simulate(bench, corners, schematics, out, jobs, config=CONFIG):
    """Runs one bench at some corners through signoff sim, with the schematics of one folder."""
    executable = shutil.which("signoff")
    if not executable:
        raise ToolError("signoff is not on the PATH")
    arguments = [executable, "sim", config, bench, "--schematic", "--samples", "0", "--corner", ",".join(corners),
                 "-D", f"schematics={schematics}", "--out", str(out), "-j", str(jobs)]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = Path(str(out) + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"signoff sim {bench} exited with status {result.returncode}; its output is in {log}")
    return " ".join(["signoff", *arguments[1:]])


def values(out, row, corners):
    """One row's value at each corner from the spec/values.csv of a signoff sim folder."""
    found = spec.run_values(Path(out) / "spec" / "values.csv", row, corners)
    return {corner: value.value for corner, value in found.items()}


# Judgement

def studied_corners(specification):
    """The lock corners away from 27 C, in the order of the specification."""
    found = [corner for corner in specification.corners if corner.temp != 27.0]
    if not found:
        raise InputError("the specification has no corner away from 27 C")
    return found


def judge(results, specification):
    """A miss for each scaled figure outside its row's limits; the plain figures are printed only."""
    misses = []
    for bench, row_name in BENCHES.items():
        row = specification.row(row_name)
        for corner, value in results[bench]["scaled"].items():
            if row.minimum is not None and value < row.minimum:
                misses.append(f"{row_name} at {corner}: {value:.4g} {results[bench]['unit']} below {row.minimum:g}")
            if row.maximum is not None and value > row.maximum:
                misses.append(f"{row_name} at {corner}: {value:.4g} {results[bench]['unit']} above {row.maximum:g}")
    return misses


def table(results, specification):
    factors = results["factors"]
    lines = [f"Made by `{results['command']}`", "",
             "| corner | process | temp (C) | vdd (V) | body factor | freq plain (kHz) | freq scaled (kHz) "
             "| change (%) | idd plain (uA) | idd scaled (uA) | change (%) |",
             "| --- " * 11 + "|"]
    for corner in studied_corners(specification):
        cells = [corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}",
                 f"{factors[corner.name]:.4f}"]
        for bench, digits in (("freq", 2), ("current", 3)):
            plain = results[bench]["plain"].get(corner.name)
            scaled = results[bench]["scaled"].get(corner.name)
            if plain is None:
                cells += ["-", "-", "-"]
                continue
            change = 100.0 * (scaled / plain - 1.0) if plain else float("nan")
            cells += [f"{plain:.{digits}f}", f"{scaled:.{digits}f}", f"{change:+.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for bench, row_name in BENCHES.items():
        row = specification.row(row_name)
        limit = " and ".join(part for part in (f"at least {row.minimum:g}" if row.minimum is not None else "",
                                               f"at most {row.maximum:g}" if row.maximum is not None else "") if part)
        lines.append(f"{row_name} ({limit} {results[bench]['unit']}) is held at {len(results[bench]['scaled'])} "
                     f"corners on the scaled basis.")
    return "\n".join(lines) + "\n"


def run(specification, model, folder, jobs, sizes_path, plain_schematics, config=CONFIG):
    folder = Path(folder)
    corners = studied_corners(specification)

    # Evaluate the coefficients at each process and scale the strips for each temperature
    processes = sorted({corner.process for corner in corners})
    found = {process: coefficients(model, process, folder / "coefficients") for process in processes}
    data = sizes.read(sizes_path)
    pairs = strips(data)
    names = [f"{cell}.{group}" for cell, group in pairs]
    factors, groups = {}, {}
    for corner in corners:
        factor = found[corner.process].factor(corner.temp)
        factors[corner.name] = factor
        scaled = scaled_sizes(data, model.length_offset, factor)
        key = tuple(scaled[cell][group]["l"] for cell, group in pairs)
        groups.setdefault(key, (scaled, corner.temp, factor, []))[3].append(corner.name)

    # Render one set of scaled schematics for each set of lengths
    sets = []
    for index, (key, (scaled, temp, factor, chosen)) in enumerate(sorted(groups.items()), 1):
        base = folder / f"scaled_{index}"
        write_sizes(base / "sizes.toml", scaled, temp, factor)
        render(base / "sizes.toml", base / "schematic")
        sets.append((base / "schematic", chosen, dict(zip(names, key))))
        print(f"resistor_tc: scaled set {index} for {', '.join(chosen)}: "
              + ", ".join(f"{name} l = {length:g} um" for name, length in sets[-1][2].items()), flush=True)

    # Run each bench on both bases at the corners of its row
    results = {"factors": factors, "coefficients": {p: dataclasses.asdict(c) for p, c in found.items()},
               "model": dataclasses.asdict(model), "sets": [], "commands": []}
    units = {"freq": "kHz", "current": "uA"}
    for bench, row_name in BENCHES.items():
        row = specification.row(row_name)
        wanted = [corner.name for corner in corners if corner.name in row.corners]
        results[bench] = {"row": row_name, "unit": units[bench], "plain": {}, "scaled": {}}
        out = folder / f"{bench}_plain"
        results["commands"].append(simulate(bench, wanted, plain_schematics, out, jobs, config))
        results[bench]["plain"] = values(out, row_name, wanted)
        for index, (schematics, names, _) in enumerate(sets, 1):
            chosen = [name for name in names if name in wanted]
            if not chosen:
                continue
            out = folder / f"{bench}_scaled_{index}"
            results["commands"].append(simulate(bench, chosen, schematics, out, jobs, config))
            results[bench]["scaled"].update(values(out, row_name, chosen))
        print(f"resistor_tc: {bench} done at {len(wanted)} corners on both bases", flush=True)
    results["sets"] = [{"schematics": str(schematics), "corners": names, "lengths_um": lengths}
                       for schematics, names, lengths in sets]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.resistor_tc",
                                     description="freq and current with the res_xhigh_po body's temperature "
                                                 "coefficient, by scaled strip lengths, at the cold and hot corners")
    parser.add_argument("--spec", default=SPECIFICATION)
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--plain", default="build/schematic", help="folder of the plain schematics' netlists")
    parser.add_argument("--folder", default="build/resistor_tc/runs", help="run folder, emptied first")
    report.study_options(parser, CONFIG, "build/resistor_tc/tc")
    arguments = parser.parse_args(argv)
    own_command = report.command_line("abiwake.resistor_tc", argv)
    jobs = report.cores(arguments.jobs)
    try:
        specification = spec.load(arguments.spec)
        model = read_body_model(model_path())
        if not (Path(arguments.plain) / "relax_osc.spice").is_file():
            raise InputError(f"{arguments.plain}: no netlist of relax_osc (run `make schematic`)")
        report.clear_tables(arguments.table)
        shutil.rmtree(arguments.folder, ignore_errors=True)
        results = run(specification, model, arguments.folder, jobs, arguments.sizes, arguments.plain,
                      arguments.config)
    except AbiwakeError as error:
        print(f"resistor_tc: {error}", file=sys.stderr)
        return 2
    results["command"] = own_command
    misses = judge(results, specification)
    results["misses"] = misses
    text = table(results, specification)
    print(text)
    report.write_tables(arguments.table, text, results, "resistor_tc")
    return report.verdict("resistor_tc", misses)


if __name__ == "__main__":
    sys.exit(main())
