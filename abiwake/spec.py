"""Specification reader"""

import csv
import dataclasses
import math
import tomllib
from pathlib import Path

from .errors import InputError

KITS = {"sky130": "sky130A"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# The hot, low-supply crossing that the input range and the loop checks add to the lock corners
CROSSING = Corner("sf_hot_2v5", "sf", 2.5, 85.0)


def supply_name(vdd):
    """The supply part of a corner's name, such as 2v5."""
    return f"{vdd:.1f}".replace(".", "v")


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    corners: tuple[str, ...]
    stretch: bool


@dataclasses.dataclass(frozen=True)
class Spec:
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise InputError(f"the specification has no corner named {name!r}")

    def row(self, name):
        """The one row of this name."""
        found = [row for row in self.rows if row.name == name]
        if not found:
            raise InputError(f"the specification has no row {name}")
        if len(found) > 1:
            raise InputError(f"the specification has {len(found)} rows named {name} where one is due")
        return found[0]

    def bounds(self, name):
        """The row of this name, which must give both a min and a max."""
        row = self.row(name)
        if row.minimum is None or row.maximum is None:
            raise InputError(f"the specification's row {name} must give both a min and a max")
        return row


def load(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: the specification file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML ({error})") from None

    # Check the kit
    kit = data.get("kit")
    if kit not in KITS:
        raise InputError(f"{path}: kit {kit!r} is not one Abiwake can size for (known: {', '.join(KITS)})")

    # Read the corners
    corners = []
    for index, entry in enumerate(data.get("corner", [])):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: corner {index + 1} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise InputError(f"{path}: corner {corner.name} has the unknown process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise InputError(f"{path}: no [[corner]] is given")
    names = [corner.name for corner in corners]

    # Read the rows
    rows = []
    for index, entry in enumerate(data.get("spec", [])):
        try:
            row = Row(str(entry["name"]), str(entry["figure"]),
                      float(entry["min"]) if "min" in entry else None,
                      float(entry["max"]) if "max" in entry else None,
                      tuple(entry.get("corners", names)), bool(entry.get("stretch", False)))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: row {index + 1} lacks or garbles {error}") from None
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise InputError(f"{path}: row {row.name} names unknown corners {', '.join(unknown)}")
        rows.append(row)
    return Spec(kit, tuple(corners), tuple(rows))


# Values of a signoff run

@dataclasses.dataclass(frozen=True)
class Value:
    value: float
    unit: str
    netlist: str


def run_values(path, row, corners):
    """One row's value at each given corner from the spec/values.csv of signoff run or sim, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: signoff's table of values is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise InputError(f"{path}: the header lacks row, where, value or unit")
        lines = [line for line in reader if line["row"] == row]
    found = {}
    for corner in corners:
        chosen = [line for line in lines if line["where"] == corner]
        if len(chosen) != 1:
            raise InputError(f"{path}: {len(chosen)} values of {row} at {corner} where one is due")
        word = chosen[0]["value"]
        try:
            value = float(word)
        except (TypeError, ValueError):
            raise InputError(f"{path}: the value of {row} at {corner} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: the value of {row} at {corner} is not a number: {word!r}")
        found[corner] = Value(value, chosen[0]["unit"] or "", chosen[0].get("netlist") or "")
    return found
