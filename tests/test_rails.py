"""Rails check and raw reader tests"""

import pytest

from abiwake import ngspice, rails
from abiwake.errors import ToolError


def raw_text(names, points, kinds=None):
    kinds = kinds or ["time"] + ["voltage"] * (len(names) - 1)
    lines = ["Title: * test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for number, point in enumerate(points):
        lines.append(f" {number}\t{point[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in point[1:]]
    return "\n".join(lines) + "\n"


def write(tmp_path, names, points, kinds=None):
    path = tmp_path / "start.raw"
    path.write_text(raw_text(names, points, kinds))
    return path


NAMES = ["time", "v(clk)", "v(xdut.pbias)", "i(vdd)"]
KINDS = ["time", "voltage", "voltage", "current"]


def test_reads_names_kinds_and_points(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, -1e-6], [1e-9, 3.29, 2.21, -2e-6]], KINDS)
    names, kinds, points = ngspice.read_raw(path)
    assert names == NAMES and kinds == KINDS
    assert points[1] == pytest.approx([1e-9, 3.29, 2.21, -2e-6])


def test_inside_the_rails_passes_and_currents_are_left_out(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, -50.0], [1e-9, 0.0, 2.2, 50.0]], KINDS)
    assert rails.check(path, 3.3) == (2, 2)


@pytest.mark.parametrize("value", [3.3 + 0.0101, -0.0101, 9.2e3])
def test_a_node_past_a_rail_fails(tmp_path, value):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, 0.0], [1e-9, 3.3, value, 0.0]], KINDS)
    with pytest.raises(ToolError, match="xdut.pbias"):
        rails.check(path, 3.3)


def test_just_inside_the_margin_passes(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3 + 0.0099, -0.0099, 0.0]], KINDS)
    assert rails.check(path, 3.3) == (2, 1)


def test_the_worst_node_is_named_in_both_orders(tmp_path):
    for first, second, worst in ((4.0, 3.5, "v(clk)"), (3.5, 4.0, "v(xdut.pbias)")):
        path = write(tmp_path, NAMES, [[0, first, second, 0.0]], KINDS)
        with pytest.raises(ToolError, match=rf"node {worst.replace('(', '[(]').replace(')', '[)]')} sits"):
            rails.check(path, 3.3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ToolError, match="no raw file"):
        rails.check(tmp_path / "start.raw", 3.3)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, 0.0]], KINDS)
    path.write_text(path.read_text().replace("2.200000e+00", "2.2x"))
    with pytest.raises(ToolError, match="not a number"):
        rails.check(path, 3.3)


def test_short_values_fail(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, 0.0], [1e-9, 3.3, 2.2, 0.0]], KINDS)
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ToolError, match="words of values"):
        rails.check(path, 3.3)


def test_binary_raw_fails(tmp_path):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, 0.0]], KINDS)
    path.write_text(path.read_text().split("Values:")[0] + "Binary:\n")
    with pytest.raises(ToolError, match="no ASCII values"):
        rails.check(path, 3.3)


def test_no_voltages_fails(tmp_path):
    path = write(tmp_path, ["time", "i(vdd)"], [[0, 1e-6]], ["time", "current"])
    with pytest.raises(ToolError, match="no node voltages"):
        rails.check(path, 3.3)


def test_post_needs_the_supply(tmp_path, monkeypatch):
    path = write(tmp_path, NAMES, [[0, 3.3, 2.2, 0.0]], KINDS)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert rails.main([str(path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert rails.main([str(path)]) == 0
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert rails.main([str(path)]) == 1
