"""Missing and garbled inputs"""

import pytest

from abiwake import cli, ngspice, report, sizes, spec
from abiwake.errors import InputError, ToolError


def test_sizes_file_missing(tmp_path):
    with pytest.raises(InputError, match="missing"):
        sizes.load(tmp_path / "sizes.toml", "beta_bias")


def test_sizes_file_garbled(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[beta_bias\nw = 2\n")
    with pytest.raises(InputError, match="not valid TOML"):
        sizes.load(path, "beta_bias")


def test_sizes_file_lacks_a_key(tmp_path):
    text = open("design/sizes.toml").read().replace("r1_count", "r1_cuont")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(InputError, match="r1_count"):
        sizes.load(path, "beta_bias")


def test_sizes_file_with_a_bad_value(tmp_path):
    text = open("design/sizes.toml").read().replace("k = 8", "k = -8")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(InputError, match="positive"):
        sizes.load(path, "beta_bias")


def test_committed_sizes_load():
    cell = sizes.load("design/sizes.toml", "beta_bias")
    assert cell["pair"]["k"] == 8


def test_wrong_kit(tmp_path, spec_path):
    path = tmp_path / "limits.toml"
    path.write_text(spec_path.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(InputError, match="nokit"):
        spec.load(path)
    with pytest.raises(InputError, match="nokit"):
        ngspice.library("nokit", "tt")


def test_spec_missing_and_garbled(tmp_path):
    with pytest.raises(InputError, match="missing"):
        spec.load(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('kit = "sky130"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(InputError, match="corner 1"):
        spec.load(path)


def test_spec_reads_the_lock(spec_path):
    specification = spec.load(spec_path)
    assert len(specification.corners) == 18
    assert specification.corner("ss_cold_2v5").vdd == 2.5
    assert {row.name for row in specification.rows} >= {"freq_range", "startup_escape", "idd"}


def test_spec_bounds_need_both_ends(spec_path):
    specification = spec.load(spec_path)
    row = specification.bounds("freq_range")
    assert (row.minimum, row.maximum) == (70.0, 130.0)
    with pytest.raises(InputError, match="both a min and a max"):
        specification.bounds("supply_slope")
    with pytest.raises(InputError, match="no row jitter"):
        specification.bounds("jitter")


def test_missing_ngspice(monkeypatch, tmp_path, capsys):
    print("running with no ngspice on the PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not on the PATH"):
        ngspice.run("* empty\n.end\n", tmp_path, "empty")
    assert cli.main(["size", "--cache", str(tmp_path / "devices")]) == 2
    assert "ngspice is not on the PATH" in capsys.readouterr().err


def test_ngspice_failure_is_reported(tmp_path):
    with pytest.raises(ToolError, match="ngspice failed"):
        ngspice.run("* broken\nx1 a b nosuchmodel\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def test_table_with_a_garbled_line(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0 2.0\n 1.1 oops\n")
    with pytest.raises(ToolError, match="not a row of numbers"):
        ngspice.read_table(path, 1)
    path.write_text(" 1.0 2.0 3.0\n")
    with pytest.raises(ToolError, match="columns"):
        ngspice.read_table(path, 1)
    path.write_text("")
    with pytest.raises(ToolError, match="no data"):
        ngspice.read_table(path, 1)


# Reading signoff's values.csv

def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_reads_each_corner_of_a_row(tmp_path):
    path = values_file(tmp_path, ["freq_range,tt_cold,99.5,kHz,schematic", "duty,tt_cold,51,%,schematic",
                                  "freq_range,tt_hot,101.25,kHz,schematic"])
    found = spec.run_values(path, "freq_range", ["tt_hot", "tt_cold"])
    assert found == {"tt_hot": spec.Value(101.25, "kHz", "schematic"),
                     "tt_cold": spec.Value(99.5, "kHz", "schematic")}


@pytest.mark.parametrize("lines,message", [
    (["freq_range,tt_cold,99.5,kHz,schematic"], "0 values of freq_range at tt_hot"),
    (["freq_range,tt_cold,99.5,kHz,schematic", "freq_range,tt_cold,99.6,kHz,schematic",
      "freq_range,tt_hot,1,kHz,schematic"], "2 values of freq_range at tt_cold"),
    (["freq_range,tt_cold,fast,kHz,schematic", "freq_range,tt_hot,1,kHz,schematic"], "not a number"),
    (["freq_range,tt_cold,nan,kHz,schematic", "freq_range,tt_hot,1,kHz,schematic"], "not a number"),
])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(InputError, match=message):
        spec.run_values(values_file(tmp_path, lines), "freq_range", ["tt_cold", "tt_hot"])


def test_missing_values_or_header_fail(tmp_path):
    with pytest.raises(InputError, match="missing"):
        spec.run_values(tmp_path / "none.csv", "freq_range", ["tt"])
    path = tmp_path / "bare.csv"
    path.write_text("freq_range,tt,99\n")
    with pytest.raises(InputError, match="header"):
        spec.run_values(path, "freq_range", ["tt"])


@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_just_past_its_tolerance_is_named(sign):
    rows = [("inside", 1.0, 1.0 + sign * 0.0099, 0.01), ("past", 1.0, 1.0 + sign * 0.0101, 0.01),
            ("garbled", 1.0, float("nan"), 0.01)]
    moved = report.moves(rows)
    assert len(moved) == 2 and moved[0].startswith("past moved from 1 to") and moved[1].startswith("garbled")
