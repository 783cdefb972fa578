"""Device tables from ngspice"""

import hashlib
import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .errors import ToolError

CACHE = Path("build/devices")
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
RESISTOR_LENGTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
MIM_SIDES = (10.0, 20.0)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def cached(kind, deck, compute, folder):
    """Runs the deck once for each distinct text and keeps the parsed table in build/devices."""
    key = hashlib.sha256(deck.encode()).hexdigest()[:16]
    path = Path(folder) / f"{kind}_{key}.json"
    if path.is_file():
        return json.loads(path.read_text())
    # Run and write under this process's own names, because test workers may fill the same table at once
    table = compute(Path(folder) / "runs" / f"{kind}_{key}_{os.getpid()}")
    path.parent.mkdir(parents=True, exist_ok=True)
    written = path.with_suffix(f".{os.getpid()}.tmp")
    written.write_text(json.dumps(table, indent=1))
    os.replace(written, path)
    return table


def _header(title, kit, process, temp):
    return f"* {title}\n{ngspice.library(kit, process)}\n.temp {temp}\n.option gmin=1e-15\n"


def resistor_table(model="res_xhigh_po_0p35", width=0.35, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Resistance of straight strips against drawn length, fitted as R = r_per_um * l + r_ends."""
    lines = [_header(f"{model} strips against length", kit, process, temp)]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines.append(f"v{index} a{index} 0 1\nx{index} a{index} 0 0 sky130_fd_pr__{model} l={length} mult=1")
    lines.append(".control\nset num_threads=1\nop\n" + "\n".join(
        f"let r{index} = -1 / i(v{index})\necho r{index} = $&r{index}" for index in range(len(RESISTOR_LENGTHS)))
        + "\n.endc\n.end\n")
    deck = "\n".join(lines)

    def compute(run_folder):
        printed = ngspice.run(deck, run_folder, "resistor")
        resistances = []
        for index in range(len(RESISTOR_LENGTHS)):
            if f"r{index}" not in printed:
                raise ToolError(f"the resistor table run printed no current for strip {index}")
            resistances.append(printed[f"r{index}"])
        slope, intercept = np.polyfit(RESISTOR_LENGTHS, resistances, 1)
        return {"model": model, "w": width, "temp": temp, "process": process,
                "lengths": list(RESISTOR_LENGTHS), "ohms": resistances,
                "r_per_um": float(slope), "r_ends": float(intercept)}

    return cached("resistor", deck, compute, folder)


def resistance(table, length):
    return table["r_per_um"] * length + table["r_ends"]


def length_for(table, ohms):
    length = (ohms - table["r_ends"]) / table["r_per_um"]
    if length <= 0:
        raise ValueError(f"{ohms:.4g} ohm is below the end resistance of one strip")
    return length


def mim_table(kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Area and perimeter capacitance of cap_mim_m3_1 from an AC run of two square plates."""
    lines = [_header("cap_mim_m3_1 plates at 100 kHz", kit, process, temp)]
    for index, side in enumerate(MIM_SIDES):
        lines.append(f"v{index} a{index} 0 dc 0 ac 1\nx{index} a{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mf=1")
    lines.append(".control\nset num_threads=1\nac lin 1 1e5 1e5\n" + "\n".join(
        f"let c{index} = mag(i(v{index}))\necho c{index} = $&c{index}" for index in range(len(MIM_SIDES))) + "\n.endc\n.end\n")
    deck = "\n".join(lines)

    def compute(run_folder):
        printed = ngspice.run(deck, run_folder, "mim")
        farads = []
        for index in range(len(MIM_SIDES)):
            if f"c{index}" not in printed:
                raise ToolError(f"the MIM table run printed no current for plate {index}")
            farads.append(printed[f"c{index}"] / (2 * math.pi * 1e5))
        areas = [side * side for side in MIM_SIDES]
        perimeters = [4 * side for side in MIM_SIDES]
        per_area, per_perimeter = np.linalg.solve(np.array([areas, perimeters]).T, np.array(farads))
        return {"sides": list(MIM_SIDES), "farads": farads,
                "f_per_um2": float(per_area), "f_per_um": float(per_perimeter)}

    return cached("mim", deck, compute, folder)


def mim_capacitance(table, width, length):
    return table["f_per_um2"] * width * length + table["f_per_um"] * 2 * (width + length)


def nmos_diode(w, l, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Drain current of a diode-connected nfet_g5v0d10v5 unit against gate voltage."""
    deck = (_header("nfet_g5v0d10v5 diode", kit, process, temp)
            + f"vg g 0 0.5\nx1 g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}\n"
            + ".control\nset num_threads=1\ndc vg 0.2 1.2 0.002\nwrdata diode.txt -i(vg)\n.endc\n.end\n")

    def compute(run_folder):
        ngspice.run(deck, run_folder, "diode")
        rows = ngspice.read_table(run_folder / "diode.txt", 1)
        return {"vg": list(np.arange(0.2, 1.2 + 1e-9, 0.002).round(4)), "id": [row[0] for row in rows]}

    table = cached("nmos_diode", deck, compute, folder)
    if len(table["vg"]) != len(table["id"]):
        raise ToolError("the diode table has a gate voltage for each current only when the sweep is complete")
    return table


def nmos_degenerated(w, l, vd, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Drain current of an nfet_g5v0d10v5 unit against gate and source voltage, drain at vd, bulk at 0."""
    deck = (_header("nfet_g5v0d10v5 with raised source", kit, process, temp)
            + f"vg g 0 0.5\nvs s 0 0\nvd d 0 {vd:.4f}\nx1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}\n"
            + ".control\nset num_threads=1\ndc vs 0 0.3 0.002 vg 0.3 1.1 0.01\nwrdata source.txt -i(vd)\n.endc\n.end\n")

    def compute(run_folder):
        ngspice.run(deck, run_folder, "source")
        rows = ngspice.read_table(run_folder / "source.txt", 1)
        sources = np.arange(0, 0.3 + 1e-9, 0.002).round(4)
        gates = np.arange(0.3, 1.1 + 1e-9, 0.01).round(4)
        if len(rows) != len(sources) * len(gates):
            raise ToolError(f"the source sweep wrote {len(rows)} points where {len(sources) * len(gates)} were due")
        currents = np.array([row[0] for row in rows]).reshape(len(gates), len(sources))
        return {"vd": vd, "vs": list(sources), "vg": list(gates), "id": currents.tolist()}

    return cached("nmos_source", deck, compute, folder)


def pmos_diode(w, l, vdd, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Drain current of a diode-connected pfet_g5v0d10v5 unit against source-gate voltage."""
    deck = (_header("pfet_g5v0d10v5 diode", kit, process, temp)
            + f"vdd vdd 0 {vdd}\nvg g 0 {vdd}\nx1 g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}\n"
            + f".control\nset num_threads=1\ndc vg {vdd - 0.2:.3f} {vdd - 1.6:.3f} -0.002\nwrdata diode.txt i(vg)\n.endc\n.end\n")

    def compute(run_folder):
        ngspice.run(deck, run_folder, "diode")
        rows = ngspice.read_table(run_folder / "diode.txt", 1)
        vsg = np.arange(0.2, 1.6 + 1e-9, 0.002).round(4)
        if len(rows) != len(vsg):
            raise ToolError(f"the PMOS diode sweep wrote {len(rows)} points where {len(vsg)} were due")
        return {"vsg": list(vsg), "id": [row[0] for row in rows]}

    return cached("pmos_diode", deck, compute, folder)


def pmos_output(w, l, vsg, vdd, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """Drain current of a pfet_g5v0d10v5 unit at a fixed source-gate voltage against source-drain voltage."""
    deck = (_header("pfet_g5v0d10v5 output", kit, process, temp)
            + f"vdd vdd 0 {vdd}\nvg g 0 {vdd - vsg:.4f}\nvd d 0 0\nx1 d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}\n"
            + f".control\nset num_threads=1\ndc vd {vdd - 0.2:.3f} 0 -0.01\nwrdata output.txt i(vd)\n.endc\n.end\n")

    def compute(run_folder):
        ngspice.run(deck, run_folder, "output")
        rows = ngspice.read_table(run_folder / "output.txt", 1)
        vsd = np.arange(0.2, vdd + 1e-9, 0.01).round(4)
        if len(rows) != len(vsd):
            raise ToolError(f"the PMOS output sweep wrote {len(rows)} points where {len(vsd)} were due")
        return {"vsg": vsg, "vsd": list(vsd), "id": [row[0] for row in rows]}

    return cached("pmos_output", deck, compute, folder)


def pmos_copy_saturation(w, l, current, vsd, vdd, kit="sky130", process="tt", temp=27.0, folder=CACHE):
    """vdsat of a pfet_g5v0d10v5 copy at source-drain voltage vsd, gated by a diode unit that carries current."""
    if not 0 < vsd <= vdd:
        raise ToolError(f"the copy's source-drain voltage {vsd} V must lie between 0 and VDD ({vdd} V)")
    deck = (_header("pfet_g5v0d10v5 copy of a diode unit", kit, process, temp)
            + f"vdd vdd 0 {vdd}\nib g 0 {current:.6g}\nvd d 0 {vdd - vsd:.4f}\n"
            + f"x1 g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}\n"
            + f"x2 d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}\n"
            + f".nodeset v(g)={vdd - 1.0:.3f}\n"
            + ".control\nset num_threads=1\nop\n"
            + "let vdsat = @m.x2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]\necho vdsat = $&vdsat\n"
            + "let vsg = v(vdd) - v(g)\necho vsg = $&vsg\n"
            + "let copy = -i(vd)\necho copy = $&copy\n.endc\n.end\n")

    def compute(run_folder):
        printed = ngspice.run(deck, run_folder, "copy")
        for name in ("vdsat", "vsg", "copy"):
            if name not in printed:
                raise ToolError(f"the PMOS copy run printed no {name}")
        return {"current": current, "vsd": vsd, **{name: printed[name] for name in ("vdsat", "vsg", "copy")}}

    return cached("pmos_copy", deck, compute, folder)


def voltage_at(voltages, currents, current):
    """Voltage at which a monotonic current curve reaches the given current (log interpolation)."""
    voltages, currents = np.asarray(voltages, float), np.asarray(currents, float)
    usable = currents > 0
    logs = np.log(currents[usable])
    if not np.all(np.diff(logs) > 0):
        raise ToolError("the device table is not monotonic where it is read")
    target = math.log(current)
    if not logs[0] <= target <= logs[-1]:
        raise ToolError(f"{current:.3g} A lies outside the device table ({currents[usable][0]:.3g} to {currents[usable][-1]:.3g} A)")
    return float(np.interp(target, logs, voltages[usable]))


def slope_factor(table, current, temp):
    """Weak-inversion slope factor n = dVG / d(ln I) / U_T of a diode table, read at the given current."""
    low = voltage_at(table["vg"], table["id"], current / 1.5)
    high = voltage_at(table["vg"], table["id"], current * 1.5)
    return (high - low) / math.log(1.5 * 1.5) / thermal_voltage(temp)


def parallel(jobs):
    """Runs independent table jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]

