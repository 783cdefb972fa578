"""Plots of the bias loop questions"""

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .errors import InputError  # noqa: E402

SIZE = (5.0, 3.4)
DPI = 100

# Leave out the software tag and dates, so that a rerun writes the same bytes
METADATA = {"Software": None}


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
    return path


def bias_sweep(sweep, live, corner, path):
    """I_out against I_in with and without the start-up branch, from a checked sweep of abiwake.loops."""
    from .loops import vector_names

    with_in, with_out, _ = (sweep[name] for name in vector_names("with"))
    without_in, without_out, _ = (sweep[name] for name in vector_names("without"))
    if live is None or not live > 0:
        raise InputError(f"the bias sweep at {corner} has no live point to mark")

    # Plot both sides and the line I_out = I_in
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(with_in * 1e9, np.abs(with_out) * 1e9, label="with the start-up branch")
    axes.loglog(without_in * 1e9, np.abs(without_out) * 1e9, "--", label="without it")
    axes.loglog(with_in * 1e9, with_in * 1e9, ":", color="grey", label="I_out = I_in")
    axes.plot([live * 1e9], [live * 1e9], "o", color="black", label=f"live point, {live * 1e9:.1f} nA")
    axes.set_xlabel("I_in (nA)")
    axes.set_ylabel("I_out (nA)")
    axes.set_title(f"Bias loop broken at nbias, {corner}")
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def loop_response(frequencies, values, corner, path):
    """abs(L) and the phase of L against frequency."""
    frequencies, values = np.asarray(frequencies, dtype=float), np.asarray(values, dtype=complex)
    if len(frequencies) < 2 or len(values) != len(frequencies):
        raise InputError(f"the loop response at {corner} needs two or more samples with a value each")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise InputError(f"the loop response at {corner} holds a value that is not a finite number")

    # Plot the gain over the phase
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    gain.loglog(frequencies, np.abs(values))
    gain.axhline(1.0, color="grey", linestyle=":")
    gain.set_ylabel("abs(L)")
    gain.set_title(f"Bias loop gain L(jw) = i_out / i_in, {corner}")
    gain.grid(True, which="major", alpha=0.3)
    phase.semilogx(frequencies, np.degrees(np.unwrap(np.angle(values))))
    phase.axhline(0.0, color="grey", linestyle=":")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="major", alpha=0.3)
    low, high = frequencies[0], frequencies[-1]
    phase.set_xlim(low, high)
    phase.set_xticks([10.0 ** power for power in range(math.ceil(math.log10(low)), math.floor(math.log10(high)) + 1)])
    return save(figure, path)
