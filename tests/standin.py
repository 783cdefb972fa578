"""Stand-in blocks for the benches' measurement tests"""

import subprocess
from pathlib import Path

from abiwake import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NETS = ("pbias", "nbias", "vhigh", "vlow", "ramp", "q", "qb")


def clock_block(clock, extra=()):
    """A relax_osc of ideal sources for a bench's measurements alone, kept out of the design."""
    lines = [".subckt relax_osc VDD VSS CLK", f"vclock CLK VSS {clock}"]
    lines += [f"r{net} {net} VSS 1meg" for net in NETS]
    return "\n".join(lines + list(extra) + [".ends"])


def edges_pwl(levels, edge=10e-9):
    """A PWL source text from (time, level) steps, each taken in one edge."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + edge, level)]
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def run_bench(folder, bench, circuit, vdd=3.3, params=()):
    """Runs benches/BENCH.spice on a stand-in with the supply and parameters set as signoff sets them."""
    text = (BENCHES / f"{bench}.spice").read_text()
    title, rest = text.split("\n", 1)
    body, end = rest.rsplit(".end", 1)
    deck = "\n".join([title, f".param vdd={vdd}", circuit, body, *params, ".end" + end])
    path = Path(folder) / f"{bench}.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice.executable(), "-b", path.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, (result.stdout + result.stderr)[-800:]
    return ngspice.figures(result.stdout + result.stderr)
