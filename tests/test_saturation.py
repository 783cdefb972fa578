"""Saturation margins from ngspice"""

import numpy as np
import pytest

from abiwake import ngspice, theory
from abiwake.errors import InputError, ToolError

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
DEVICES = {"xm1": NFET, "xm2": PFET, "xm3": NFET, "x1.xm1": PFET}
VGS = 1.5
SWEEP_STEP = 0.002
SWEEP_POINTS = 501


def circuit():
    return (f"* saturation reader test\n{ngspice.library('sky130', 'tt')}\n.temp 27\n"
            f"vdd vdd 0 5\nvgn gn 0 {VGS}\nvgp gp 0 {5 - VGS}\n"
            f"vdn dn 0 3\nxm1 dn gn 0 0 {NFET} w=4 l=2\n"
            f"vdp dp 0 2\nxm2 dp gp vdd vdd {PFET} w=4 l=2\n"
            f"vtn tn 0 0.1\nxm3 tn gn 0 0 {NFET} w=4 l=2\n"
            f"vtp tp 0 4.9\nx1 tp gp vdd pfet_unit\n"
            f".subckt pfet_unit d g s\nxm1 d g s s {PFET} w=4 l=2\n.ends\n")


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("saturation")
    print(f"running four 4/2 um units at tt, 27 C, |VGS| = {VGS} V, with a VDS sweep of xm1 and xm2")

    # Negate the current in a let, because wrdata reads "v(dn) -i(vdn)" as one difference
    commands = [f"dc vdn 0 1 {SWEEP_STEP}", "let drain = -i(vdn)", "wrdata nmos_sweep.txt v(dn) drain",
                f"dc vdp 5 4 -{SWEEP_STEP}", "wrdata pmos_sweep.txt v(dp) i(vdp)"]
    voltages = ngspice.saturation_voltages(circuit(), folder, "units", DEVICES, rails=(0, 5), commands=commands)
    return voltages, folder


def knee(rows, offset, sign):
    """VDS where the output conductance has fallen to half its value at VDS = 0."""
    if len(rows) != SWEEP_POINTS:
        raise ToolError(f"the sweep wrote {len(rows)} points where {SWEEP_POINTS} were due")
    vds = np.array([sign * (row[0] - offset) for row in rows])
    current = np.array([row[1] for row in rows])
    assert current[0] == pytest.approx(0, abs=1e-9) and np.all(np.diff(current) > 0)

    # Interpolate the half-conductance crossing
    conductance = np.gradient(current, vds)
    half = 0.5 * conductance[0]
    assert half > 0
    below = np.flatnonzero(conductance <= half)
    assert below.size, "the conductance never fell to half within the sweep"
    after = below[0]
    share = (conductance[after - 1] - half) / (conductance[after - 1] - conductance[after])
    return float(vds[after - 1] + share * (vds[after] - vds[after - 1]))


def test_forward_sense_of_both_polarities(operating_point):
    voltages, _ = operating_point
    for instance, (vds, vdsat) in voltages.items():
        print(f"{instance}: vds {vds:.4f} V, vdsat {vdsat:.4f} V")

    # Check the PMOS reads source to drain
    assert voltages["xm2"][0] == pytest.approx(3.0, abs=0.01)
    assert voltages["x1.xm1"][0] == pytest.approx(0.1, abs=0.01)
    assert voltages["xm1"][0] == pytest.approx(3.0, abs=0.01)
    assert voltages["xm3"][0] == pytest.approx(0.1, abs=0.01)


def test_margins_carry_the_region(operating_point):
    voltages, _ = operating_point
    points = {"tt 27 C": voltages}
    saturated = theory.operating_region(points, ["xm1", "xm2"])
    triode = theory.operating_region(points, ["xm3", "x1.xm1"])
    for margin in saturated.margins + triode.margins:
        print(f"{margin.device}: margin {margin.margin:+.3f} V")

    assert saturated.holds and all(margin.margin > 2 for margin in saturated.margins)
    assert not triode.holds and all(margin.margin < -0.2 for margin in triode.margins)


def test_vdsat_against_the_conductance_knee(operating_point):
    # In the BSIM4 triode current, gds = gds(0) (1 - VDS / VDSsat) for a long channel, so the conductance
    # halves at VDS = VDSsat / 2. Velocity saturation, series resistance and DIBL move this by a few
    # percent at L = 2 um, so 10 % is allowed. A factor of 2 or a sign swap lands far outside.
    voltages, folder = operating_point
    nmos = knee(ngspice.read_table(folder / "nmos_sweep.txt", 2), 0.0, 1)
    pmos = knee(ngspice.read_table(folder / "pmos_sweep.txt", 2), 5.0, -1)
    print(f"xm1: vdsat {voltages['xm1'][1]:.4f} V, twice the knee {2 * nmos:.4f} V")
    print(f"xm2: vdsat {voltages['xm2'][1]:.4f} V, twice the knee {2 * pmos:.4f} V")

    assert voltages["xm1"][1] == pytest.approx(2 * nmos, rel=0.1)
    assert voltages["xm2"][1] == pytest.approx(2 * pmos, rel=0.1)


def test_node_above_the_rail(tmp_path):
    print("running one nfet with a node held 1 V above the 5 V rail")
    text = (f"* node above the rail\n{ngspice.library('sky130', 'tt')}\n.temp 27\n"
            f"vdd vdd 0 5\nvg g 0 1.5\nxm1 vdd g 0 0 {NFET} w=4 l=2\nvhot hot 0 6\nrhot hot 0 1meg\n")
    with pytest.raises(ToolError, match="node hot sits at 6 V"):
        ngspice.saturation_voltages(text, tmp_path, "hot", {"xm1": NFET}, rails=(0, 5))


def test_missing_device(tmp_path):
    print("running a divider without transistors and asking for xm9")
    text = "* no transistors\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
    with pytest.raises(ToolError, match=f"no {NFET} instance xm9"):
        ngspice.saturation_voltages(text, tmp_path, "missing", {"xm9": NFET})


def test_unknown_model_is_refused_before_a_run(tmp_path):
    print("asking for a device with the model nokit_nfet")
    with pytest.raises(InputError, match="nokit_nfet"):
        ngspice.saturation_voltages("* any\nv1 a 0 1\n", tmp_path, "unknown", {"xm1": "nokit_nfet"})
    assert not (tmp_path / "unknown.sp").exists()


def test_garbled_and_missing_values():
    print("parsing printed device lines with a garbled and a missing value")
    devices = {"xm1": NFET, "xm2": PFET}
    good = "device 1 vds = 2.99945\ndevice 1 vdsat = 0.496\ndevice 2 vds = 2.9998\ndevice 2 vdsat = 0.42\n"
    assert ngspice.read_saturation(good, devices) == {"xm1": (2.99945, 0.496), "xm2": (2.9998, 0.42)}

    with pytest.raises(ToolError, match="vdsat of xm2 can't be read"):
        ngspice.read_saturation(good.replace("0.42", "0.4.2"), devices)
    with pytest.raises(ToolError, match="vdsat of xm2 can't be read"):
        ngspice.read_saturation(good.replace("= 0.42", "="), devices)
    with pytest.raises(ToolError, match="vdsat of xm2 is nan"):
        ngspice.read_saturation(good.replace("0.42", "nan"), devices)
    with pytest.raises(ToolError, match="no vds for xm2"):
        ngspice.read_saturation(good.replace("device 2 vds = 2.9998\n", ""), devices)


def test_rails_margin():
    print("checking nodes 9 mV and 11 mV past the rails")
    ngspice.check_rails({"a": 5.009, "b": -0.009}, (0, 5))
    with pytest.raises(ToolError, match="node a"):
        ngspice.check_rails({"a": 5.011, "b": 2.5}, (0, 5))
    with pytest.raises(ToolError, match="node b"):
        ngspice.check_rails({"a": 2.5, "b": -0.011}, (0, 5))
    with pytest.raises(ToolError, match="no node voltages"):
        ngspice.read_nodes("device 1 vds = 1.0\n")
