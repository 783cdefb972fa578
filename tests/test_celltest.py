"""Own cell test of beta_bias"""

import pytest

from abiwake import celltest
from abiwake.errors import InputError, ToolError

NETLIST = """* small flat netlist
.subckt beta_bias VDD VSS pbias nbias vhigh vlow
X0 VDD pbias pbias VDD sky130_fd_pr__pfet_g5v0d10v5 w=2
+ l=8
X1 VSS x pbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X3 nbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8
X2 x nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
C0 pbias VSS 1f
.ends
"""


def test_probes_find_the_diode_and_the_injector():
    diodes, injector = celltest.probes(NETLIST)
    assert diodes == ["X0"] and injector == "X1"


def test_probes_refuse_a_netlist_without_injector():
    with pytest.raises(InputError, match="injector"):
        celltest.probes(NETLIST.replace("X1 VSS x", "X1 VSS y"))


def test_probes_refuse_a_missing_port_or_cell():
    with pytest.raises(InputError, match="port vlow"):
        celltest.probes(NETLIST.replace(" vlow\n", "\n", 1))
    with pytest.raises(InputError, match="no subcircuit"):
        celltest.probes(NETLIST.replace("beta_bias", "other"))


def test_escape_just_past_the_limit():
    assert celltest.judge({"pbias_na": 10.1, "nbias_na": 0.0, "injector_na": 10.1})[1] == []
    assert celltest.judge({"pbias_na": 9.9, "nbias_na": 0.0, "injector_na": 9.9})[1] != []


def test_escape_takes_the_larger_current_in_both_orders():
    print("a branch from pbias to nbias carries 6 nA and must not count as 12")
    assert celltest.judge({"pbias_na": 6.0, "nbias_na": 6.0, "injector_na": 6.0})[0] == 6.0
    assert celltest.judge({"pbias_na": 12.0, "nbias_na": 3.0, "injector_na": 12.0})[0] == 12.0
    assert celltest.judge({"pbias_na": 3.0, "nbias_na": 12.0, "injector_na": 12.0})[0] == 12.0


def test_escape_must_flow_in_the_injector():
    drive, faults = celltest.judge({"pbias_na": 50.0, "nbias_na": 0.0, "injector_na": 1.0})
    assert drive == 50.0 and faults


def test_escape_with_a_missing_figure():
    with pytest.raises(ToolError, match="injector_na"):
        celltest.judge({"pbias_na": 50.0, "nbias_na": 0.0})


def test_missing_netlist(tmp_path, spec_path):
    from abiwake import spec
    with pytest.raises(InputError, match="missing"):
        celltest.run(tmp_path / "none.spice", spec.load(spec_path), tmp_path)


def test_release_just_past_the_limit():
    assert celltest.released({"ib_na": 75.0, "injector_na": 0.74}) == []
    assert celltest.released({"ib_na": 75.0, "injector_na": 0.76}) != []


def test_release_with_a_missing_figure():
    with pytest.raises(ToolError, match="injector_na"):
        celltest.released({"ib_na": 75.0})
