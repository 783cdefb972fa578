"""Maximum step study of the benches"""

import argparse
import dataclasses
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import clock, ngspice, report, spec, startup, supply
from .errors import AbiwakeError, InputError, ToolError

CONFIG = "signoff/relax_osc.toml"
SPECIFICATION = "signoff/relax_osc.limits.toml"
BENCHES = ("freq", "supply", "startup")
PARAMETER = "max_step"
REFERENCE = 2e-9
CANDIDATES = (1e-8, 2e-8, 5e-8, 1e-7)
SHARE = 0.1

# The freq and supply benches stop at 75 us, so a block whose fifth rise comes later reads 0 kHz
WINDOW_US = 75.0

MC_CORNER = "tt"
MC_ROW = "mc_sigma"
SAMPLES = 40

# Rows of the printed figures, with the startup periods and the supply bench's frequencies held to freq_range
ROWS = {"freq_khz": "freq_range", "duty_pct": "duty", "slope_pct_per_v": "supply_slope",
        "first_edge_us": "startup_edge", "dead_drive_na": "startup_escape", "sigma_over_mean": MC_ROW}
WINDOW_ROW = "freq_range"
WINDOWED = re.compile(r"^(freq_\d+v\d+|counted_\d|rejected)_khz$")

# The startup bench prints the two periods after the first full falling edge for the record only. Glitches in
# the first cycles at the cold corners come and go with the step, so these figures are shown and not judged.
SHOWN = ("first_period_khz", "second_period_khz")

# The early cycles of a power-up change with the step at corners where no figure is nearest its limit, and
# first_edge_us can then jump by microseconds (design review DR-29), so the startup bench runs at every corner
EVERY_CORNER = ("startup",)


@dataclasses.dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None

    def distance(self, value):
        """Distance from value to the nearer bound, negative outside."""
        return min(value - self.low if self.low is not None else math.inf,
                   self.high - value if self.high is not None else math.inf)


def limit(figure, specification):
    """The bound that a figure or threshold test is held to."""
    if figure == "fifth_rise_us":
        return Limit(None, WINDOW_US)
    if figure == "swing_margin":
        return Limit(0.0, None)
    name = WINDOW_ROW if WINDOWED.match(figure) else ROWS.get(figure)
    if name is None:
        raise InputError(f"{figure} is held to no limit")
    row = specification.row(name)
    return Limit(row.minimum, row.maximum)


# Figures of one run

def swing_margin(times, clock_wave, vdd, found, chosen):
    """The least margin by which the phases around the chosen edges pass 90 % or 10 % of VDD, as a share of VDD.

    A phase that reaches the rail has the whole margin of 0.1.
    """
    awake = vdd >= startup.AWAKE * np.max(vdd)
    times, share = times[awake], clock_wave[awake] / vdd[awake]

    # Clip the share at the rails, because the overshoot past them comes and goes with the step
    share = np.clip(share, 0.0, 1.0)
    bounds = [times[0]] + [edge.time for edge in found] + [times[-1]]
    high = [not found[0].rising] + [edge.rising for edge in found]
    margins = []
    for index in chosen:
        for phase in (index, index + 1):
            inside = share[(times >= bounds[phase]) & (times <= bounds[phase + 1])]
            if high[phase]:
                margins.append((np.max(inside) if inside.size else startup.HALF) - startup.HIGH)
            else:
                margins.append(startup.LOW - (np.min(inside) if inside.size else startup.HALF))
    return float(min(margins))


def window_tests(vectors, low_hz, high_hz):
    """The threshold tests of the startup bench: its window and its swing, up to the chain it takes.

    The two periods of the chain taken are counted_1 and counted_2. Of the periods before it, which the window
    or the swing rejected, the one nearest the window is given as rejected. The swing counts only in the chains
    whose two periods lie inside the window, because elsewhere the window has already rejected the chain.
    """
    times, clock_wave, vdd = vectors["time"], vectors[clock.CLOCK], vectors[clock.SUPPLY]
    start = startup.start_time(times, vdd)
    stop = start + startup.WINDOW
    found = startup.edges(times, clock_wave, vdd)
    edge = startup.first_edge(found, start, stop, low_hz, high_hz)
    chosen = [index for index, item in enumerate(found) if start <= item.time <= stop]
    tests = {}
    if edge is not None:
        taken = next(position for position, index in enumerate(chosen) if found[index].time == edge)
        chain = [found[index].time for index in chosen[taken:taken + 5]]
        tests = {"counted_1_khz": 1e-3 / (chain[2] - chain[0]), "counted_2_khz": 1e-3 / (chain[4] - chain[2])}
        chosen = chosen[:taken + 5]

    # Find the periods before the chain taken, or in the whole window when none is taken
    end = stop if edge is None else edge
    falls = [found[index].time for index in chosen if not found[index].rising and found[index].time <= end]
    rejected = [1e-3 / (later - earlier) for earlier, later in zip(falls, falls[1:])]
    if rejected:
        bounds = Limit(low_hz * 1e-3, high_hz * 1e-3)
        tests["rejected_khz"] = min(rejected, key=lambda frequency: abs(bounds.distance(frequency)))

    # Find the chains inside the window
    swung = set()
    for index in chosen:
        chain = found[index:index + 5]
        if len(chain) < 5 or [link.rising for link in chain] != [False, True, False, True, False]:
            continue
        periods = (chain[2].time - chain[0].time, chain[4].time - chain[2].time)
        if all(low_hz <= 1 / period <= high_hz for period in periods):
            swung.update(range(index, index + 5))
    if swung:
        tests["swing_margin"] = swing_margin(times, clock_wave, vdd, found, sorted(swung))
    return tests


def fifth_rise_us(path, vdd):
    vectors = clock.read(path)
    found = clock.rises(vectors["time"], vectors[clock.CLOCK], vdd / 2)
    if len(found) < 5:
        raise ToolError(f"{path}: the clock rises {len(found)} times where five are due")
    return found[4] * 1e6


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ToolError(f"{path}: {error.strerror}") from None


def run_figures(bench, folder, window_hz):
    """Every printed figure and threshold test of one run folder of signoff sim."""
    folder = Path(folder)
    text = read_text(folder / "run.log")
    if (folder / "post.log").is_file():
        text += read_text(folder / "post.log")
    if bench == "freq":
        found = ngspice.required_figures(text, ("freq_khz", "duty_pct", "r5"))
        found["fifth_rise_us"] = found.pop("r5") * 1e6
    elif bench == "supply":
        names = [f"freq_{clock.label(volts)}_khz" for volts in supply.SUPPLIES] + ["slope_pct_per_v"]
        found = ngspice.required_figures(text, names)
        found["fifth_rise_us"] = max(fifth_rise_us(folder / f"clk_{volts}.txt", float(volts))
                                     for volts in supply.SUPPLIES)
    elif bench == "startup":
        names = ("first_edge_us", "first_period_khz", "second_period_khz", "dead_drive_na")
        found = ngspice.required_figures(text, names)
        vectors = clock.read(folder / "startup.txt", (clock.CLOCK, clock.SUPPLY))
        found |= window_tests(vectors, *window_hz)
    else:
        raise InputError(f"no study is set up for the {bench} bench")
    return found


# Judgement

def move_is_good(reference, value, bound):
    """A move is good when it is less than a tenth of the reference's distance to its limit.

    It must also be at most a tenth of the distance at the step itself, or the figure that the step reads would
    at once call for the study again.
    """
    if value is None:
        return False
    move = abs(value - reference)
    return move < SHARE * abs(bound.distance(reference)) and move <= SHARE * abs(bound.distance(value))


def nearest(distances):
    """The corner whose value lies nearest its limit on either side, since a step can flip it either way.

    Ties go to the first corner given.
    """
    if not distances:
        raise InputError("no corner gave a value")
    return min(distances, key=lambda corner: abs(distances[corner]))


def study_corners(survey, specification):
    """The corner nearest its limit for each figure of a bench, from its run at the committed step."""
    distances = {}
    for corner, figures in survey.items():
        for figure, value in figures.items():
            if figure not in SHOWN:
                distances.setdefault(figure, {})[corner] = limit(figure, specification).distance(value)
    return {figure: nearest(group) for figure, group in distances.items()}


def judge(reference, runs, specification):
    """Lines of (figure, step, reference, value, distance, good) for each candidate step of one corner."""
    lines = []
    for figure, value in reference.items():
        if figure in SHOWN:
            continue
        bound = limit(figure, specification)
        for step, figures in runs.items():
            moved = figures.get(figure)
            lines.append({"figure": figure, "step": step, "reference": value, "value": moved,
                          "distance": bound.distance(value), "good": move_is_good(value, moved, bound)})
    return lines


def coarsest(verdicts):
    """The coarsest step that is good with every finer step good too, or None when the finest is not."""
    chosen = None
    for step in sorted(verdicts):
        if not verdicts[step]:
            break
        chosen = step
    return chosen


def sigma_over_mean(values):
    if len(values) < 2:
        raise InputError("sigma over mean needs two samples or more")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise ToolError(f"the samples' mean frequency is {mean:g} kHz")
    return statistics.stdev(values) / mean


# Runs of signoff sim

def steps_word(steps):
    return ",".join(f"{step:g}" for step in steps)


def simulate(bench, corners, steps, out, jobs, config, samples=0):
    """Runs one bench through signoff sim, at the steps given or at the committed step when there are none."""
    executable = shutil.which("signoff")
    if not executable:
        raise ToolError("signoff is not on the PATH")
    arguments = [executable, "sim", config, bench, "--schematic", "--samples", str(samples), "-j", str(jobs),
                 "--out", str(out)]
    if corners:
        arguments += ["--corner", ",".join(corners)]
    if steps:
        arguments += ["--at", f"{PARAMETER}={steps_word(steps)}"]
    command = " ".join(["signoff", *arguments[1:]])
    print(f"steps: {command}", flush=True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(arguments, capture_output=True, text=True)
    log = Path(str(out) + ".log")
    log.write_text(result.stdout + result.stderr)

    # Status 1 also means a row missed at a coarse step, so go on; a voided run then lacks its figures and fails
    if result.returncode not in (0, 1):
        raise ToolError(f"signoff sim {bench} exited with status {result.returncode}; its output is in {log}")
    if result.returncode == 1:
        print(f"steps: signoff sim {bench} exited with status 1; see {log}", flush=True)
    return command


def run_folder(out, bench, corner, step=None, sample=None):
    """The folder of one run as signoff sim names it."""
    name = corner if step is None else f"{corner}_{PARAMETER}_{step:g}"
    if sample is not None:
        name += f"_sample_{sample}"
    folder = Path(out) / "spec" / bench / name
    if not folder.is_dir():
        raise ToolError(f"{folder}: signoff sim left no run here")
    return folder


def sample_folders(out, bench, corner, step):
    """The sample runs of one step, by seed."""
    prefix = f"{corner}_{PARAMETER}_{step:g}_sample_"
    found = {}
    for folder in (Path(out) / "spec" / bench).glob(prefix + "*"):
        word = folder.name.removeprefix(prefix)
        if not word.isdigit():
            raise ToolError(f"{folder}: the folder's name gives no seed")
        found[int(word)] = folder
    return found


# Study

def corner_names(out, bench):
    folder = Path(out) / "spec" / bench
    return sorted(path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name)


def study_bench(bench, specification, out, jobs, config, window_hz, steps, survey_out=None):
    """Survey a bench's corners, then run the reference and the candidates where any figure is nearest its limit."""
    if survey_out is None:
        survey_out = Path(out) / f"{bench}_survey"
        simulate(bench, None, None, survey_out, jobs, config)
    corners = corner_names(survey_out, bench)
    if not corners:
        raise ToolError(f"{survey_out}: no run of the {bench} bench")
    survey = {corner: run_figures(bench, run_folder(survey_out, bench, corner), window_hz) for corner in corners}
    picked = study_corners(survey, specification)
    wanted = corners if bench in EVERY_CORNER else picked.values()
    ordered = [corner.name for corner in specification.corners if corner.name in wanted]
    for name, corner in picked.items():
        print(f"steps: {bench} {name} is nearest its limit at {corner}", flush=True)

    # Run the reference and the candidates at those corners
    simulate(bench, ordered, (REFERENCE, *steps), Path(out) / bench, jobs, config)

    # Judge every figure at every corner run, since a coarse step can break a corner far from any limit
    lines = []
    for corner in ordered:
        reference = run_figures(bench, run_folder(Path(out) / bench, bench, corner, REFERENCE), window_hz)
        runs = {step: run_figures(bench, run_folder(Path(out) / bench, bench, corner, step), window_hz)
                for step in steps}
        lines += [line | {"bench": bench, "corner": corner} for line in judge(reference, runs, specification)]
    return {"picked": picked, "lines": lines}


def sample_lines(out, jobs, config, steps, count, specification):
    """Sigma over mean of the frequency of the Monte Carlo samples at tt, judged at each candidate step."""
    folder = Path(out) / "freq_samples"
    simulate("freq", [MC_CORNER], (REFERENCE, *steps), folder, jobs, config, count)
    values = {}
    for step in (REFERENCE, *steps):
        found = sample_folders(folder, "freq", MC_CORNER, step)
        if len(found) != count:
            raise ToolError(f"{folder}: {len(found)} sample runs at {step:g} s where {count} are due")
        frequencies = [run_figures("freq", found[seed], None)["freq_khz"] for seed in sorted(found)]
        values[step] = {"sigma_over_mean": sigma_over_mean(frequencies)}
    where = f"{MC_CORNER}, {count} samples"
    reference = values.pop(REFERENCE)
    return [line | {"bench": "freq", "corner": where} for line in judge(reference, values, specification)]


def choose(lines, steps):
    verdicts = {step: all(line["good"] for line in lines if line["step"] == step) for step in steps}
    return coarsest(verdicts)


def number(value):
    return "-" if value is None else f"{value:.5g}"


def table(results, steps):
    header = "| Bench | Figure | Corner | At 2 ns | Distance | Tenth | " + " | ".join(
        f"Move at {step * 1e9:g} ns" for step in steps) + " |"
    lines = [f"Made by `{results['command']}`", "", "Maximum step against the 2 ns reference, on the schematic. "
             "A move marked * is not less than a tenth of the distance to the limit.", "", header,
             "|---" * (6 + len(steps)) + "|"]
    for bench in results["benches"]:
        rows = {}
        for line in results[bench]["lines"]:
            rows.setdefault((line["figure"], line["corner"]), {})[line["step"]] = line
        for (figure, corner), by_step in rows.items():
            first = next(iter(by_step.values()))
            cells = [bench, figure, corner, number(first["reference"]), number(first["distance"]),
                     number(SHARE * abs(first["distance"]))]
            for step in steps:
                line = by_step.get(step)
                if line is None:
                    cells.append("")
                    continue
                move = None if line["value"] is None else abs(line["value"] - line["reference"])
                cells.append(("missing" if move is None else number(move)) + ("" if line["good"] else " *"))
            lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    for bench in results["benches"]:
        chosen = results[bench]["step"]
        lines.append(f"{bench}: " + ("no candidate step is good" if chosen is None
                                     else f"the coarsest good step is {chosen * 1e9:g} ns"))

    # List the step error at each chosen step, which sets when the study must be repeated
    lines += ["", "The study must be repeated when a margin falls below ten times the step error.", "",
              "| Bench | Step | Figure | Corner | At 2 ns | At step | Distance | Tenth | Repeat below |",
              "|---" * 9 + "|"]
    for bench in results["benches"]:
        for line in results[bench]["lines"]:
            if line["step"] != results[bench]["step"]:
                continue
            error = abs(line["value"] - line["reference"])
            lines.append(f"| {bench} | {line['step'] * 1e9:g} ns | {line['figure']} | {line['corner']} "
                         f"| {number(line['reference'])} | {number(line['value'])} | {number(line['distance'])} "
                         f"| {number(SHARE * abs(line['distance']))} | {number(10 * error)} |")
    return "\n".join(lines) + "\n"


def run(arguments, specification):
    window_hz = startup.frequency_limits(arguments.spec)
    steps = tuple(sorted(arguments.steps))
    results = {"benches": arguments.benches, "steps": steps}
    for bench in arguments.benches:
        survey = Path(arguments.survey) if arguments.survey else None
        results[bench] = study_bench(bench, specification, arguments.out, arguments.jobs, arguments.config,
                                     window_hz, steps, survey)
        if bench == "freq" and arguments.samples:
            results[bench]["lines"] += sample_lines(arguments.out, arguments.jobs, arguments.config, steps,
                                                    arguments.samples, specification)
        results[bench]["step"] = choose(results[bench]["lines"], steps)
        print(f"steps: {bench} done", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.steps",
                                     description="Convergence of the benches' maximum step against a 2 ns reference")
    parser.add_argument("benches", nargs="*", default=list(BENCHES), help="benches to study")
    parser.add_argument("--steps", type=float, nargs="+", default=list(CANDIDATES), help="candidate steps in s")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo samples at tt, 0 for none")
    parser.add_argument("--survey", help="a signoff run's folder whose spec/ runs replace the survey")
    parser.add_argument("--spec", default=SPECIFICATION)
    parser.add_argument("--out", default="build/steps/signoff", help="signoff sim's folder, emptied first")
    report.study_options(parser, CONFIG, "build/steps/steps")
    arguments = parser.parse_args(argv)
    arguments.command = report.command_line("abiwake.steps", argv)
    arguments.jobs = report.cores(arguments.jobs)
    try:
        unknown = [bench for bench in arguments.benches if bench not in BENCHES]
        if unknown:
            raise InputError(f"no study is set up for {', '.join(unknown)}")
        if not all(REFERENCE < step for step in arguments.steps):
            raise InputError(f"every candidate step must be coarser than the {REFERENCE * 1e9:g} ns reference")
        specification = spec.load(arguments.spec)
        report.clear_tables(arguments.table)
        shutil.rmtree(arguments.out, ignore_errors=True)
        results = run(arguments, specification)
    except AbiwakeError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 2
    results["command"] = arguments.command
    text = table(results, results["steps"])
    print(text)
    report.write_tables(arguments.table, text, results, "steps")
    return report.verdict("steps", [f"{bench}: no candidate step is good" for bench in arguments.benches
                                    if results[bench]["step"] is None])


if __name__ == "__main__":
    sys.exit(main())
