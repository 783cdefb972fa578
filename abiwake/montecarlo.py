"""Mismatch Monte Carlo of the freq bench"""

import argparse
import dataclasses
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import ngspice, rails, report, spec
from .errors import AbiwakeError, InputError, ToolError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "freq.spice"
CORNER = "tt"
FREQUENCY_ROW = "freq_range"
DUTY_ROW = "duty"
DECK = "freq"

# Every run folder gets the kit's ngspice start-up file as .spiceinit. It selects the HSPICE compatibility
# mode, without which ngspice draws other mismatch values for the same seed, so signoff's samples would not
# be reproduced.
SPINIT = Path("libs.tech") / "ngspice" / "spinit"
COMPATIBILITY = "Compatibility modes selected: hs a"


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
    if bench != DECK or not figure:
        raise InputError(f"row {name} holds {row.figure}, which is not a figure of the {DECK} bench")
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


# Decks and runs

def deck(bench, library, corner, seed, netlist):
    title, _, rest = bench.partition("\n")

    # Switch mismatch on after the library, whose tt section sets it to 0 (ngspice keeps the last value)
    lines = [title, library, ".param MC_MM_SWITCH=1", f".option seed={seed}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".include {netlist}", rest]
    return "\n".join(lines)


def run_sample(text, folder, vdd, spinit, frequency, duty):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / rails.START).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spinit)
    ngspice.run(text, folder, DECK)
    log = (folder / f"{DECK}.log").read_text()
    if COMPATIBILITY not in log:
        raise ToolError(f"ngspice did not read the kit's .spiceinit in {folder}, so the draws are not signoff's")

    # Check the figures, where a dead block reads 0 kHz and 0 %
    figures = ngspice.required_figures(log, (frequency.figure, duty.figure))
    if figures[frequency.figure] < 0:
        raise ToolError(f"{frequency.figure} is negative ({figures[frequency.figure]:g})")
    if not 0 <= figures[duty.figure] <= 100:
        raise ToolError(f"{duty.figure} is {figures[duty.figure]:g}, outside 0 to 100")

    rails.check(folder / rails.START, vdd)
    return figures


def workers(count):
    return max(1, min(count, len(os.sched_getaffinity(0))))


def progress(sample, done, count, frequency, duty):
    figures = summarise(done, frequency, duty)
    spread_of = figures[frequency.figure]
    sigma = "-" if spread_of["sigma"] is None else f"{spread_of['sigma']:.3f}"
    ratio = "-" if spread_of["sigma_over_mean"] is None else f"{spread_of['sigma_over_mean']:.4f}"
    return (f"montecarlo: seed {sample['seed']:>3}: {sample[frequency.figure]:8.3f} kHz, duty "
            f"{sample[duty.figure]:6.2f} % | {len(done)} of {count}: mean {spread_of['mean']:.3f} kHz, "
            f"sigma {sigma} kHz, sigma/mean {ratio}, worst seed {spread_of['worst_seed']} "
            f"({spread_of['worst']:.3f} kHz), worst duty seed {figures[duty.figure]['worst_seed']} "
            f"({figures[duty.figure]['worst']:.2f} %)")


def run(netlist, specification, folder, count, bench=BENCH):
    """Runs seeds 1 to count side by side and returns the summary of all samples."""
    netlist, folder, bench = Path(netlist), Path(folder), Path(bench)
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise InputError(f"give at least 2 samples for a sigma, not {count!r}")
    if not netlist.is_file():
        raise InputError(f"{netlist}: the netlist of relax_osc is missing")
    if not bench.is_file():
        raise InputError(f"{bench}: the freq bench is missing")
    text = netlist.read_text()
    if ".subckt relax_osc " not in text.lower():
        raise InputError(f"{netlist}: holds no .subckt relax_osc")

    # Read the corner, the limits and the kit's start-up file
    corner = specification.corner(CORNER)
    frequency, duty = limits(specification, FREQUENCY_ROW), limits(specification, DUTY_ROW)
    library = ngspice.library(specification.kit, corner.process)
    spinit_path = Path(os.environ["PDK_ROOT"]) / spec.KITS[specification.kit] / SPINIT
    if not spinit_path.is_file():
        raise ToolError(f"the kit's ngspice start-up file is missing: {spinit_path}")
    spinit = spinit_path.read_text()

    # Include a copy of the netlist, because a netlist written anew during the run would mix two designs
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "relax_osc.spice"
    copy.write_text(text)
    bench_text = bench.read_text()

    def job(seed):
        try:
            figures = run_sample(deck(bench_text, library, corner, seed, copy.resolve()), folder / f"sample_{seed}",
                                 corner.vdd, spinit, frequency, duty)
        except AbiwakeError as error:
            raise type(error)(f"sample {seed}: {error}") from None
        return {"seed": seed} | figures

    # Run at most one sample per usable core, and stop at the first failed run
    pool_size = workers(count)
    print(f"montecarlo: {count} samples of {netlist} at {corner.name} ({corner.temp:g} C, {corner.vdd:g} V) "
          f"on {pool_size} workers", flush=True)
    done = []
    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        futures = [pool.submit(job, seed) for seed in range(1, count + 1)]
        try:
            for future in as_completed(futures):
                sample = future.result()
                done.append(sample)
                print(progress(sample, done, count, frequency, duty), flush=True)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    result = summarise(done, frequency, duty)
    result.update({"netlist": str(netlist), "corner": dataclasses.asdict(corner), "count": count})
    return result


# Tables

def number(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def table(result):
    corner = result["corner"]
    lines = [f"Mismatch Monte Carlo of the freq bench on `{result['netlist']}` at {corner['name']} "
             f"({corner['temp']:g} C, {corner['vdd']:g} V), seeds 1 to {result['count']}.", "",
             "| Figure | Mean | Sigma | Sigma/mean | Least (seed) | Greatest (seed) | Limits | Worst (seed) "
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
    duty = result["duty_pct"]
    outside = ", ".join(f"{sample['seed']} ({sample['duty_pct']:.2f} %)" for sample in result["duty_outside"])
    lines.append(f"Duty outside {duty['min']:g} to {duty['max']:g} %: {outside if outside else 'none'}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abiwake.montecarlo",
                                     description="Mismatch Monte Carlo of the freq bench at tt")
    parser.add_argument("netlist", help="the block's netlist, such as build/schematic/relax_osc.spice")
    parser.add_argument("--samples", type=int, required=True, help="number of samples, seeded 1 to N")
    parser.add_argument("--folder", default="build/mc", help="run folders, one for each sample")
    parser.add_argument("--spec", default="signoff/relax_osc.limits.toml")
    parser.add_argument("--table", default="build/mc/mc", help="table stem; .md and .json are written")
    arguments = parser.parse_args(argv)
    command = "python -m abiwake.montecarlo " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        specification = spec.load(arguments.spec)
        result = run(arguments.netlist, specification, arguments.folder, arguments.samples)
    except AbiwakeError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 2
    result["command"] = command
    text = f"Made by `{command}`\n\n" + table(result)
    print(text)
    report.write_tables(arguments.table, text, result, "montecarlo")
    return 0


if __name__ == "__main__":
    sys.exit(main())
