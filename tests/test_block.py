"""Copies of the block's top cell"""

import pytest

from abiwake import block
from abiwake.errors import InputError

# The top cell as xschem writes it, for the tests of the loop questions
PLACED = """.subckt relax_osc VDD VSS CLK
xbias VDD VSS pbias nbias vhigh vlow beta_bias
xramp VDD VSS pbias nbias qb ramp timing_ramp
xupper VDD VSS pbias ramp vhigh reset comparator
xlower VDD VSS pbias vlow ramp set comparator
xlatch VDD VSS set reset q qb CLK sr_latch
.ends
"""
TOP = ("* a top cell in the form xschem writes, with a continued line\n"
       + PLACED.replace("qb ramp timing_ramp", "qb\n+ ramp timing_ramp")
       + ".subckt beta_bias VDD VSS pbias nbias vhigh vlow\n.ends\n")


def lines_of(text):
    return [line for line in text.splitlines() if line]


def test_plain_copy_keeps_every_instance():
    copied = lines_of(block.copy(TOP, "held", expose=["ramp", "q"]))
    assert copied[0] == ".subckt held VDD VSS CLK ramp q"
    assert copied[2] == "xramp VDD VSS pbias nbias qb ramp timing_ramp"
    assert copied[-1] == ".ends" and len(copied) == 7


def test_rewire_and_swap():
    copied = lines_of(block.copy(TOP, "broken", expose=["reset_cmp", "set_cmp"],
                                 rewire={"xupper": {"reset": "reset_cmp"}, "xlower": {"set": "set_cmp"}},
                                 cells={"xbias": ("beta_bias_with", ["mirror", "replica"])}))
    assert "xupper VDD VSS pbias ramp vhigh reset_cmp comparator" in copied
    assert "xlower VDD VSS pbias vlow ramp set_cmp comparator" in copied
    assert "xbias VDD VSS pbias nbias vhigh vlow mirror replica beta_bias_with" in copied
    # The latch keeps its own set and reset
    assert "xlatch VDD VSS set reset q qb CLK sr_latch" in copied


def test_the_netlisted_top_is_read(block_netlist):
    netlist = block_netlist
    ports, found = block.top_cell(netlist.read_text())
    assert ports == ["VDD", "VSS", "CLK"]
    assert {cell for _, _, cell, _ in found} == {"beta_bias", "timing_ramp", "comparator", "sr_latch"}
    assert {"ramp", "set", "reset", "q", "qb", "pbias", "nbias"} <= block.nets(netlist.read_text())


@pytest.mark.parametrize("call, says", [
    (lambda: block.copy(TOP, "x", rewire={"xnone": {"a": "b"}}), "no instance xnone"),
    (lambda: block.copy(TOP, "x", rewire={"xupper": {"set": "b"}}), "has no net set"),
    (lambda: block.copy(TOP, "x", expose=["nowhere"]), "no net nowhere"),
    (lambda: block.copy(TOP, "x", expose=["ramp", "ramp"]), "brought out twice"),
    (lambda: block.copy(TOP, "x", expose=["VDD"]), "already a port"),
    (lambda: block.copy(TOP, "x y"), "not a subcircuit name"),
    (lambda: block.copy(TOP.replace("relax_osc", "other"), "x"), "no subcircuit relax_osc"),
    (lambda: block.copy(TOP.replace(".ends\n.subckt beta_bias", ".subckt beta_bias", 1), "x"), "not a cell instance"),
    (lambda: block.copy(TOP.replace("xlatch", "r1 a b 1k\nxlatch"), "x"), "not a cell instance"),
    (lambda: block.copy(".subckt relax_osc VDD VSS CLK\n.ends\n", "x"), "places no cell"),
    (lambda: block.copy(".subckt relax_osc VDD VSS CLK\nxa a b c\n", "x"), "has no .ends"),
])
def test_garbled_or_missing_input_fails(call, says):
    with pytest.raises(InputError, match=says):
        call()
