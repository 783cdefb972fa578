"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import InputError, ToolError
from .spec import KITS, PROCESSES

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
FIGURE_WORD = re.compile(NUMBER)
FAILURE = re.compile(r"(^|\s)(error|fatal|could not find|singular matrix|timestep too small|aborted)", re.I)


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise ToolError("ngspice is not on the PATH; install ngspice 45 or put it on the PATH")
    return found


def kit_file(kit, relative, root=None):
    """A file of the kit under PDK_ROOT (or root), such as libs.tech/combined/sky130.lib.spice."""
    if kit not in KITS:
        raise InputError(f"kit {kit!r} is not one Abiwake can simulate (known: {', '.join(KITS)})")
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / KITS[kit] / relative
    if not path.is_file():
        raise ToolError(f"the kit's file is missing: {path}")
    return path


def library(kit, process):
    """The .lib line of the kit's combined models at one process corner."""
    if process not in PROCESSES:
        raise InputError(f"process corner {process!r} is not one of {', '.join(PROCESSES)}")
    return f".lib {kit_file(kit, Path('libs.tech') / 'combined' / 'sky130.lib.spice')} {process}"


def run(deck, folder, name):
    """Runs one deck in batch, one thread, and returns its printed 'name = number' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable(), "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0].strip() if failed else f"exit code {result.returncode}"
        raise ToolError(f"ngspice failed on {path}: {detail}")
    return figures(log)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def required_figures(text, names, who="ngspice"):
    """Reads each 'name = number' line of names from a log, exactly once each; who names the printer in errors."""
    found = {}
    for line in text.splitlines():
        name, equals, word = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ToolError(f"{who} printed {name} twice")
        try:
            value = float(word)
        except ValueError:
            raise ToolError(f"{name} is not a number: {word.strip()!r}") from None
        if not math.isfinite(value):
            raise ToolError(f"{name} is {word.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ToolError(f"{who} printed no {' or '.join(missing)}")
    return found


def read_table(path, columns, scale=False):
    """Reads a wrdata file into a list of rows with the given number of value columns.

    With scale, the scale of each row (time or the swept value) comes back too, as (scale, rows).
    """
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: ngspice wrote no data")
    rows, scales = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ToolError(f"{path}:{number}: not a row of numbers: {line[:60]}") from None
        # Keep the value columns, since wrdata repeats the scale before each vector
        if len(values) != 2 * columns:
            raise ToolError(f"{path}:{number}: {len(values)} columns where {2 * columns} were written")
        rows.append(values[1::2])
        scales.append(values[0])
    if not rows:
        raise ToolError(f"{path}: ngspice wrote no data")
    return (scales, rows) if scale else rows


def read_vectors(path, names=()):
    """Reads a wrdata file written with wr_vecnames and wr_singlescale into a dict of arrays by vector name.

    The scale comes back under its own name (time for a transient). Each name of names must be in the file.
    """
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: ngspice wrote no data")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ToolError(f"{path}: ngspice wrote no data")
    header = lines[0].split()
    if len(set(header)) != len(header) or any(FIGURE_WORD.fullmatch(word) for word in header):
        raise ToolError(f"{path}: the first line is not a list of vector names (write it with wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ToolError(f"{path}:{number}: {len(words)} columns where {len(header)} are named "
                            f"(write it with wr_singlescale)")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ToolError(f"{path}:{number}: not a row of numbers: {line[:60]}") from None
    if len(rows) < 2:
        raise ToolError(f"{path}: fewer than two rows of data")
    columns = np.array(rows).T
    if not np.all(np.isfinite(columns)):
        raise ToolError(f"{path}: a value is not a finite number")
    vectors = {name.lower(): column for name, column in zip(header, columns)}
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise ToolError(f"{path}: holds no {', '.join(missing)}")
    return vectors


# Saturation margins

SATURATION_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
INSTANCE = re.compile(r"[A-Za-z][\w.]*")
DEVICE_LINE = re.compile(r"^device (\d+) (vds|vdsat) =(.*)$")
NODE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
NODES_BEGIN = "saturation nodes begin"
NODES_END = "saturation nodes end"

# A converged operating point is held to reltol x 5 V plus vntol (about 5 mV) of the exact one, while the
# non-physical res_xhigh_po points sit volts to kilovolts out, so 10 mV past a rail separates the two.
RAIL_MARGIN = 0.01


def device_path(instance, model):
    """The path ngspice gives the BSIM4 card inside one kit subcircuit instance."""
    return f"m.{instance.lower()}.m{model}"


def device_vector(instance, model, parameter):
    return f"@{device_path(instance, model)}[{parameter}]"


def saturation_deck(circuit, devices, rails=None, commands=()):
    """The circuit with a control block that prints each device's vds and vdsat at the operating point."""
    lines = [circuit.rstrip("\n"), ".control", "set num_threads=1", "op"]
    if rails is not None:
        lines += [f"echo {NODES_BEGIN}", "print all", f"echo {NODES_END}"]
    for number, (instance, model) in enumerate(devices.items(), 1):
        for parameter in ("vds", "vdsat"):
            lines += [f"let saturation_{parameter}_{number} = {device_vector(instance, model, parameter)}",
                      f"echo device {number} {parameter} = $&saturation_{parameter}_{number}"]
    lines += list(commands)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_saturation(text, devices):
    """Reads the printed (vds, vdsat) of each device from an ngspice log, in the order of devices."""
    names = list(devices)
    found = {}
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        number, parameter, word = int(match[1]), match[2], match[3].strip()
        if not 1 <= number <= len(names):
            raise ToolError(f"ngspice printed {parameter} for device {number}, but only {len(names)} were asked for")
        instance = names[number - 1]
        try:
            value = float(word)
        except ValueError:
            raise ToolError(f"{parameter} of {instance} can't be read from ngspice's output: {word!r}") from None
        if not math.isfinite(value):
            raise ToolError(f"{parameter} of {instance} is {word} at the operating point")
        if (instance, parameter) in found:
            raise ToolError(f"ngspice printed {parameter} of {instance} twice")
        found[instance, parameter] = value

    voltages = {}
    for instance in names:
        missing = [parameter for parameter in ("vds", "vdsat") if (instance, parameter) not in found]
        if missing:
            raise ToolError(f"ngspice printed no {' or '.join(missing)} for {instance}")
        voltages[instance] = (found[instance, "vds"], found[instance, "vdsat"])
    return voltages


def read_nodes(text):
    """Reads the node voltages listed by 'print all' between the two markers of saturation_deck."""
    lines = text.splitlines()
    try:
        begin = lines.index(NODES_BEGIN)
        end = lines.index(NODES_END, begin)
    except ValueError:
        raise ToolError("ngspice printed no node voltages at the operating point") from None

    nodes = {}
    for line in lines[begin + 1:end]:
        if not line.strip():
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise ToolError(f"a line of the node voltages can't be read: {line[:60]}")
        name, word = match[1], match[2]
        # Skip source and inductor currents, which share the listing with the voltages
        if name.endswith("#branch") or name.startswith("@"):
            continue
        try:
            nodes[name] = float(word)
        except ValueError:
            raise ToolError(f"the voltage of node {name} can't be read: {word!r}") from None
    if not nodes:
        raise ToolError("ngspice listed no node voltages at the operating point")
    return nodes


def check_rails(nodes, rails, margin=RAIL_MARGIN):
    """Raises ToolError when a node lies more than margin outside the rails (low, high)."""
    low, high = rails
    outside = {name: value for name, value in nodes.items() if not low - margin <= value <= high + margin}
    if outside:
        worst = max(outside, key=lambda name: max(low - outside[name], outside[name] - high))
        others = f" and {len(outside) - 1} more nodes" if len(outside) > 1 else ""
        raise ToolError(f"node {worst} sits at {outside[worst]:g} V{others}, outside the rails {low:g} V to "
                        f"{high:g} V by more than {margin * 1000:g} mV, so the operating point is not physical")


def _saturation_inputs(circuit, devices, rails):
    if not isinstance(circuit, str) or not circuit.strip():
        raise InputError("the circuit text is empty")
    for card in (".control", ".endc", ".end"):
        if any(line.strip().lower() == card or line.strip().lower().startswith(card + " ")
               for line in circuit.splitlines()):
            raise InputError(f"the circuit must come without {card}, since the control block is added to it")
    if not isinstance(devices, dict) or not devices:
        raise InputError("name at least one device to read vds and vdsat from")
    for instance, model in devices.items():
        if not isinstance(instance, str) or not INSTANCE.fullmatch(instance):
            raise InputError(f"device {instance!r} is not an instance name such as xm1 or x1.xm3")
        if model not in SATURATION_MODELS:
            raise InputError(f"device {instance} has the model {model!r}, which is not one of "
                             f"{', '.join(SATURATION_MODELS)}")
    if len({instance.lower() for instance in devices}) != len(devices):
        raise InputError("a device is named twice (ngspice does not tell case apart)")
    if rails is not None:
        try:
            low, high = (float(value) for value in rails)
        except (TypeError, ValueError):
            raise InputError(f"the rails must be two voltages (low, high), not {rails!r}") from None
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise InputError(f"the rails must be finite with low below high, not {rails!r}")
        rails = (low, high)
    return rails


def saturation_voltages(circuit, folder, name, devices, rails=None, commands=()):
    """Forward vds and vdsat of each named 5 V device at the circuit's operating point.

    devices maps an instance name as written in the circuit (xm1, or x1.xm3 inside a subcircuit) to its kit
    model. With rails (low, high), every node voltage is checked against them first. commands are further
    control lines run after the figures are read, such as a sweep written with wrdata.
    """
    rails = _saturation_inputs(circuit, devices, rails)
    deck = saturation_deck(circuit, devices, rails, commands)

    # Name the device ngspice can't find
    log_path = Path(folder) / f"{name}.log"
    log_path.unlink(missing_ok=True)
    try:
        run(deck, folder, name)
    except ToolError:
        log = log_path.read_text().lower() if log_path.is_file() else ""
        for instance, model in devices.items():
            if f"no such device or model name {device_path(instance, model)}" in log:
                raise ToolError(f"the circuit has no {model} instance {instance}") from None
        raise

    log = log_path.read_text()
    if rails is not None:
        check_rails(read_nodes(log), rails)

    # Keep the signs as printed. BSIM4 gives vds as type x (Vd - Vs) and vdsat as a positive figure, so a
    # PMOS in saturation already reads positive for both. A device with drain and source swapped reads a
    # negative vds and fails its margin.
    return read_saturation(log, devices)


# Raw files

def read_raw(path):
    """Reads an ASCII raw file of real vectors into (names, kinds, points), one list of values per point."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"{path}: ngspice wrote no raw file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Flags") != "real":
        raise ToolError(f"{path}: not a raw file of real vectors (flags {header.get('Flags')!r})")
    try:
        count, total = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ToolError(f"{path}: the raw file gives no number of variables and points") from None

    # Read the variable list
    names, kinds = [], []
    for number in range(count):
        words = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(words) != 3 or words[0] != str(number):
            raise ToolError(f"{path}: variable {number} can't be read")
        names.append(words[1])
        kinds.append(words[2])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ToolError(f"{path}: the raw file has no ASCII values (write it with filetype=ascii)")

    # Read the points, each an index and its first value, then one value a line
    words = " ".join(lines[index + 1:]).split()
    if len(words) != total * (count + 1):
        raise ToolError(f"{path}: {len(words)} words of values where {total} points of {count} variables are due")
    points = []
    for number in range(total):
        chunk = words[number * (count + 1):(number + 1) * (count + 1)]
        if chunk[0] != str(number):
            raise ToolError(f"{path}: point {number} is out of order")
        try:
            points.append([float(word) for word in chunk[1:]])
        except ValueError:
            raise ToolError(f"{path}: point {number} holds a value that is not a number") from None
    if not points:
        raise ToolError(f"{path}: the raw file holds no points")
    return names, kinds, points


def voltages_over(names, kinds, points):
    """The greatest and least value of each node voltage over all points of a raw file."""
    spans = {}
    for column, (name, kind) in enumerate(zip(names, kinds)):
        if kind != "voltage":
            continue
        values = [point[column] for point in points]
        if not all(math.isfinite(value) for value in values):
            raise ToolError(f"node {name} holds a value that is not a finite number")
        spans[name] = (min(values), max(values))
    if not spans:
        raise ToolError("the raw file holds no node voltages")
    return spans
