"""Cell testbench decks"""

import pytest

from abiwake import testbench
from abiwake.errors import InputError, ToolError

FIGURES = ("current", "voltage")


def log(*blocks):
    lines = []
    for number, (current, voltage) in enumerate(blocks, 1):
        lines += [f"point = {number}", f"current = {current}", f"voltage = {voltage}"]
    return "\n".join(lines) + "\n"


def test_points_in_order():
    found = testbench.points(log((1e-6, 0.5), (2e-6, 0.6)), FIGURES, "deck")
    assert found == [{"current": 1e-6, "voltage": 0.5}, {"current": 2e-6, "voltage": 0.6}]


def test_a_repeated_point_fails():
    with pytest.raises(ToolError, match="point 2 gave no new result"):
        testbench.points(log((1e-6, 0.5), (1e-6, 0.5)), FIGURES, "deck")


def test_a_repeat_in_one_figure_alone_passes():
    found = testbench.points(log((1e-6, 0.5), (1e-6, 0.6)), FIGURES, "deck")
    assert len(found) == 2


def test_a_missing_figure_fails():
    text = "point = 1\ncurrent = 1e-6\npoint = 2\ncurrent = 2e-6\nvoltage = 0.2\n"
    with pytest.raises(ToolError, match="point 1 printed no voltage"):
        testbench.points(text, FIGURES, "deck")


@pytest.mark.parametrize("text, message", [
    ("point = 1\ncurrent = 1e-6\ncurrent = 2e-6\nvoltage = 1\n", "twice"),
    ("point = 1\ncurrent = 1e-6\nvoltage = nan\n", "nan"),
    ("point = 1\ncurrent = 1e-6\nvoltage = 0.3V\n", "not a number"),
    ("point = 2\ncurrent = 1e-6\nvoltage = 1\n", "point 1 is due"),
    ("current = 1e-6\npoint = 1\nvoltage = 1\n", "before the first point"),
    ("no figures at all\n", "no point"),
])
def test_garbled_points_fail(text, message):
    with pytest.raises(ToolError, match=message):
        testbench.points(text, FIGURES, "deck")


@pytest.mark.parametrize("line", [
    "warning, can't find model 'sky130_fd_pr__nfet_g5v0d10v5' from line",
    "Unable to find definition of model sky130_fd_pr__pfet_g5v0d10v5 - default assumed",
    "Error on line 4 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
])
def test_a_log_with_an_error_or_missing_model_fails(line):
    with pytest.raises(ToolError):
        testbench.check_log(f"point = 1\n{line}\ncurrent = 1\n", "deck")


def test_a_clean_log_passes():
    testbench.check_log("Warning: vdd: no DC value, transient time 0 value used\npoint = 1\n", "deck")


@pytest.mark.parametrize("line", ["alter xm1 w = 2u", "  alter m.xbias.xm3.msky130_fd_pr__nfet_g5v0d10v5 l=8",
                                  "alter @m.x1.m1[nf] = 2", "ALTER xm2 W=1e-6"])
def test_alter_of_geometry_is_refused(line):
    with pytest.raises(InputError, match="alterparam"):
        testbench.check_geometry(f"* deck\n{line}\n")


def test_alter_of_a_source_passes():
    testbench.check_geometry("* deck\nalter vdd dc = 3.3\nalterparam width = 2\nreset\n")


def test_no_template_alters_geometry():
    for name in testbench.names():
        testbench.check_geometry((testbench.TEMPLATES / f"{name}{testbench.SUFFIX}").read_text(), name)


def test_a_missing_template_fails():
    with pytest.raises(InputError, match="no such testbench template"):
        testbench.render("absent_bench")


def test_workers_keep_to_two_unless_told():
    assert 1 <= testbench.workers() <= 2
    with pytest.raises(InputError):
        testbench.workers(0)


def test_corners_keep_their_order():
    assert testbench.side_by_side([lambda value=value: value for value in range(5)]) == list(range(5))


def test_a_rendered_template_that_alters_geometry_is_refused(tmp_path, monkeypatch):
    # The geometry comes in through the context, so only the rendered deck shows the alter
    (tmp_path / f"scratch_bench{testbench.SUFFIX}").write_text("* deck\n.control\nalter xm1 {{ key }} = 2u\n.endc\n")
    monkeypatch.setattr(testbench, "TEMPLATES", tmp_path)
    with pytest.raises(InputError, match="alterparam"):
        testbench.render("scratch_bench", key="w")
    assert "alter xm1 dc = 2u" in testbench.render("scratch_bench", key="dc")
