"""Mismatch Monte Carlo of the freq bench"""

import argparse
import dataclasses
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import ngspice, report, spec
from .errors import AbiwakeError, InputError, ToolError

CONFIG = "signoff/relax_osc.toml"
BENCH = "freq"
CORNER = "tt"
FREQUENCY_ROW = "freq_range"
DUTY_ROW = "duty"
SAMPLE_PREFIX = f"{CORNER}_sample_"
POLL_SECONDS = 10

# Refuse a seed outside 0 to 99999 and more than 10000 samples, because signoff sim gives sample K of --seed S
# the ngspice seed K + (10000 |S| modulo 10^9): such a draw would repeat samples of another seed.
LAST_SEED = 99999
MOST_SAMPLES = 10000


@dataclasses.dataclass(frozen=True)
class Limits:
    row: str
    figure: str
    low: float
    high: float

    def margin(self, value):
        return min(value - self.low, self.high - value)

    def worst(self, samples):
        return min(samples, key=lambda sample: (self.margin(sample[self.figure]), sample["seed"]))

    def outside(self, samples):
        return [sample for sample in samples if not self.low <= sample[self.figure] <= self.high]


def limits(specification, name):
    """The bounds of one row of the freq bench."""
    row = specification.bounds(name)
    bench, _, figure = row.figure.partition(".")
    if bench != BENCH or not figure:
        raise InputError(f"row {name} holds {row.figure}, which is not a figure of the {BENCH} bench")
    return Limits(name, figure, row.minimum, row.maximum)


# Statistics

def spread(samples, figure):
    """Mean and sample standard deviation (n - 1), as signoff's sigma/mean uses."""
    values = [sample[figure] for sample in samples]
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    ratio = sigma / mean if sigma is not None and mean > 0 else None
    return {"mean": mean, "sigma": sigma, "sigma_over_mean": ratio, "least": min(values), "greatest": max(values),
            "least_seed": min(samples, key=lambda sample: sample[figure])["seed"],
            "greatest_seed": max(samples, key=lambda sample: sample[figure])["seed"]}


def summarise(samples, frequency, duty):
    ordered = sorted(samples, key=lambda sample: sample["seed"])
    result = {"samples": ordered, "dead": [sample["seed"] for sample in ordered if sample[frequency.figure] == 0]}
    for bounds in (frequency, duty):
        worst = bounds.worst(ordered)
        result[bounds.figure] = spread(ordered, bounds.figure) | {
            "row": bounds.row, "min": bounds.low, "max": bounds.high, "worst_seed": worst["seed"],
            "worst": worst[bounds.figure], "worst_margin": bounds.margin(worst[bounds.figure])}
    result["duty_outside"] = [{"seed": sample["seed"], duty.figure: sample[duty.figure]}
                              for sample in duty.outside(ordered)]
    return result


# Runs of signoff sim

def command(config, count, seed, out, jobs):
    arguments = ["signoff", "sim", str(config), BENCH, "--corner", CORNER, "--schematic", "--samples", str(count)]
    if seed is not None:
        arguments += ["--seed", str(seed)]
    return arguments + ["--out", str(out), "-j", str(jobs)]


def sample_folders(out):
    return list((Path(out) / "spec" / BENCH).glob(SAMPLE_PREFIX + "*"))


def simulate(arguments, out, count, log_path):
    """Runs signoff sim into its log, counting the finished samples as it goes."""
    executable = shutil.which(arguments[0])
    if not executable:
        raise ToolError("signoff is not on the PATH")
    log_path.parent.mkdir(parents=True, exist_ok=True)
    start, done = time.monotonic(), 0
    with log_path.open("w") as log, subprocess.Popen([executable, *arguments[1:]], stdout=log,
                                                      stderr=subprocess.STDOUT) as process:
        try:
            while True:
                try:
                    status = process.wait(timeout=POLL_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    pass

                # Count the samples whose post has run
                finished = sum((folder / "post.log").is_file() for folder in sample_folders(out))
                if finished != done:
                    done = finished
                    print(f"montecarlo: {done} of {count} samples done after {time.monotonic() - start:.0f} s",
                          flush=True)
        except BaseException:
            process.terminate()
            process.wait()
            raise
    print(f"montecarlo: signoff sim ended with status {status} after {time.monotonic() - start:.0f} s")
    print(log_path.read_text(errors="replace").rstrip(), flush=True)

    # A failed post voids its sample and makes signoff sim exit 1, though the sample's run.log still holds figures
    if status != 0:
        raise ToolError(f"signoff sim exited with status {status}; its output is in {log_path}")


def read_samples(out, count, frequency, duty):
    """Reads the figures that each sample run of signoff sim printed, in the order of their seeds."""
    found = []
    for folder in sample_folders(out):
        word = folder.name.removeprefix(SAMPLE_PREFIX)
        if not word.isdigit():
            raise ToolError(f"{folder}: the folder's name gives no seed")
        found.append((int(word), folder))
    if len(found) != count:
        raise ToolError(f"{Path(out) / 'spec' / BENCH}: {len(found)} sample runs where {count} are due")

    # Read each run's log, since spec/values.csv keeps only the sigma over mean of the samples. signoff sim
    # still exits 0 when a sample prints a garbled figure, so every figure must parse here.
    samples = []
    for index, (seed, folder) in enumerate(sorted(found), 1):
        log = folder / "run.log"
        try:
            if not log.is_file():
                raise ToolError("the run left no run.log")
            figures = ngspice.required_figures(log.read_text(errors="replace"), (frequency.figure, duty.figure))
            if figures[frequency.figure] < 0:
                raise ToolError(f"{frequency.figure} is negative ({figures[frequency.figure]:g})")
            if not 0 <= figures[duty.figure] <= 100:
                raise ToolError(f"{duty.figure} is {figures[duty.figure]:g}, outside 0 to 100")
        except ToolError as error:
            raise ToolError(f"sample {index} (seed {seed}): {error}, in {folder}") from None
        samples.append({"index": index, "seed": seed} | figures)
    return samples


# Tables

def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def table(result, duty):
    corner = result["corner"]
    draw = "the default draw" if result["seed"] is None else f"--seed {result['seed']}"
    lines = [f"Mismatch Monte Carlo of the freq bench on the schematic at {corner['name']} "
             f"({corner['temp']:g} C, {corner['vdd']:g} V), {result['count']} samples of {draw}.", "",
             "| Sample | Seed | freq_khz | duty_pct | Duty |", "|---|---|---|---|---|"]
    for sample in result["samples"]:
        inside = duty.low <= sample[duty.figure] <= duty.high
        lines.append(f"| {sample['index']} | {sample['seed']} | {sample['freq_khz']:.3f} | {sample['duty_pct']:.2f} "
                     f"| {'' if inside else 'outside'} |")
    lines += ["", "| Figure | Mean | Sigma | Sigma/mean | Least (seed) | Greatest (seed) | Limits | Worst (seed) "
                  "| Worst margin |",
              "|---|---|---|---|---|---|---|---|---|"]
    for figure, digits in (("freq_khz", 3), ("duty_pct", 2)):
        row = result[figure]
        lines.append(f"| {figure} | {number(row['mean'], digits)} | {number(row['sigma'], digits)} "
                     f"| {number(row['sigma_over_mean'], 4)} | {number(row['least'], digits)} ({row['least_seed']}) "
                     f"| {number(row['greatest'], digits)} ({row['greatest_seed']}) | {row['min']:g} to {row['max']:g} "
                     f"| {number(row['worst'], digits)} ({row['worst_seed']}) | {number(row['worst_margin'], digits)} |")
    lines.append("")

    # List the dead blocks and the duty outliers
    dead = result["dead"]
    lines.append(f"Dead samples (0 kHz): {', '.join(str(seed) for seed in dead) if dead else 'none'}.")
    outside = result["duty_outside"]
    listed = ", ".join(f"seed {sample['seed']} ({sample['duty_pct']:.2f} %)" for sample in outside)
    lines.append(f"Duty outside {duty.low:g} to {duty.high:g} %: {len(outside)} of {result['count']}"
                 f"{': ' + listed if listed else ''}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.montecarlo",
                                     description="Mismatch Monte Carlo of the freq bench at tt through signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="number of samples")
    parser.add_argument("--seed", type=int, help="signoff sim's --seed, another draw of samples")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--out", default="build/mc/signoff", help="signoff sim's folder, emptied first")
    report.study_options(parser, CONFIG, "build/mc/mc")
    arguments = parser.parse_args(argv)
    own_command = report.command_line("abiwake.montecarlo", argv)
    jobs = report.cores(arguments.jobs)
    try:
        if not 2 <= arguments.samples <= MOST_SAMPLES:
            raise InputError(f"give 2 to {MOST_SAMPLES} samples, not {arguments.samples}")
        if arguments.seed is not None and not 0 <= arguments.seed <= LAST_SEED:
            raise InputError(f"give a seed from 0 to {LAST_SEED}, not {arguments.seed}")
        if not Path(arguments.config).is_file():
            raise InputError(f"{arguments.config}: the signoff configuration is missing")

        # Read the corner and the limits
        specification = spec.load(arguments.spec)
        corner = specification.corner(CORNER)
        frequency, duty = limits(specification, FREQUENCY_ROW), limits(specification, DUTY_ROW)

        # Drop the last run's tables, so that a failed run leaves none
        report.clear_tables(arguments.table)

        # Run the samples and read them
        simulation = command(arguments.config, arguments.samples, arguments.seed, arguments.out, jobs)
        print(f"montecarlo: {' '.join(simulation)}", flush=True)
        simulate(simulation, arguments.out, arguments.samples, Path(arguments.table).with_name("signoff.log"))
        samples = read_samples(arguments.out, arguments.samples, frequency, duty)
    except AbiwakeError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2
    result = summarise(samples, frequency, duty)
    result.update({"command": own_command, "signoff_command": " ".join(simulation), "seed": arguments.seed,
                   "count": arguments.samples, "corner": dataclasses.asdict(corner)})
    text = f"Made by `{own_command}`\n\n" + table(result, duty)
    print(text)
    report.write_tables(arguments.table, text, result, "montecarlo")
    return 0


if __name__ == "__main__":
    sys.exit(main())
