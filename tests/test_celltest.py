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


def test_release_reads_the_injector_either_way_round():
    print("the live injector figure is printed with its sign, so -0.76 nA against 75 nA must fail too")
    assert celltest.released({"ib_na": 75.0, "injector_na": -0.74}) == []
    assert celltest.released({"ib_na": 75.0, "injector_na": -0.76}) != []


# Reading one corner's log

LIVE = {"ib_na": 75.0, "injector_na": 2.9e-4, "x": 0.007, "vhigh": 1.049, "vlow": 0.35, "idd_ua": 0.328,
        "pbias_na": 0.0, "nbias_na": 0.0}
DEAD = {"ib_na": 1e-6, "injector_na": 203423.0, "x": 3.3, "vhigh": 1e-6, "vlow": 3e-7, "idd_ua": 203.4,
        "pbias_na": 203424.0, "nbias_na": 3.3e-6}


def corner_log(*points, nodes=None):
    """A log as the template prints it: the live node listing, then each point with its figures."""
    nodes = {"vdd": 3.3, "pbias": 2.2, "vhigh": 1.0491, "vlow": 0.3502, "xbias.x": 0.007} if nodes is None else nodes
    lines = ["Circuit: * beta_bias cell test at tt, live and held dead", "saturation nodes begin"]
    lines += [f"{name} = {value:e}" for name, value in nodes.items()]
    lines += ["vdd#branch = -3.280000e-07", "saturation nodes end"]
    for number, figures in enumerate(points, 1):
        lines.append(f"point = {number}")
        lines += [f"{name} = {value:g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_a_corner_log_gives_the_live_and_the_held_point():
    live, dead = celltest.read(corner_log(LIVE, DEAD), 3.3, "tt")
    print("the listing's vhigh of 1.0491 V must not count as the figure")
    assert live == LIVE and dead == DEAD


def test_a_node_just_past_the_rails_fails():
    for high, low in ((3.309, -0.009), (3.3, 0.0)):
        celltest.read(corner_log(LIVE, DEAD, nodes={"vdd": 3.3, "top": high, "bottom": low}), 3.3, "tt")
    for nodes in ({"vdd": 3.3, "top": 3.311}, {"vdd": 3.3, "bottom": -0.011}):
        with pytest.raises(ToolError, match="outside the rails"):
            celltest.read(corner_log(LIVE, DEAD, nodes=nodes), 3.3, "tt")


def test_a_missing_model_line_fails_the_corner():
    text = corner_log(LIVE, DEAD).replace("point = 2", "warning, can't find model 'sky130_fd_pr__nfet_g5v0d10v5'"
                                                       "\npoint = 2")
    with pytest.raises(ToolError, match="model is missing"):
        celltest.read(text, 3.3, "tt")


def test_a_repeated_point_fails_the_corner():
    print("a held-dead op that failed would print the live point's figures again")
    with pytest.raises(ToolError, match="point 2 gave no new result"):
        celltest.read(corner_log(LIVE, LIVE), 3.3, "tt")


@pytest.mark.parametrize("text, message", [
    (corner_log(LIVE), "1 points"),
    (corner_log(LIVE, DEAD, DEAD | {"x": 3.2}), "3 points"),
    (corner_log(LIVE, {name: value for name, value in DEAD.items() if name != "nbias_na"}),
     "point 2 printed no nbias_na"),
    (corner_log(LIVE, DEAD).replace("pbias_na = 203424", "pbias_na = 2.03e5nA"), "not a number"),
    (corner_log(LIVE, DEAD).replace("saturation nodes end\n", ""), "no node voltages"),
    (corner_log(LIVE, DEAD).replace("x = 0.007", "x = 0.007\nx = 0.008"), "twice"),
])
def test_a_short_or_garbled_log_fails_the_corner(text, message):
    with pytest.raises(ToolError, match=message):
        celltest.read(text, 3.3, "tt")


def test_the_template_holds_both_points_and_alters_no_geometry(spec_path, tmp_path):
    from abiwake import spec
    netlist = tmp_path / "beta_bias.spice"
    netlist.write_text(NETLIST)
    specification = spec.load(spec_path)
    diodes, injector = celltest.probes(NETLIST)
    deck = celltest.deck(netlist, specification.corner("ss_cold_2v5"), specification.kit, diodes, injector)
    print(deck)
    lines = deck.splitlines()
    assert lines[0].startswith("* beta_bias cell test at ss_cold_2v5")
    assert [line for line in lines if line.strip() in ("op", "reset", "alterparam held=1")] == \
        ["op", "alterparam held=1", "reset", "op"]
    assert "vdd vdd 0 2.5" in lines and ".temp -40.0" in lines
    assert any(line.startswith(".nodeset v(pbias)={1.400 * (1 - held) + 2.500 * held} v(nbias)={0.650 * (1 - held) "
                               "+ 0.000 * held}") for line in lines)
    assert not any(line.split()[:1] == ["alter"] for line in lines)
