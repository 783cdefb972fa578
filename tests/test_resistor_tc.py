"""Resistor temperature coefficient study tests"""

import math

import pytest

from abiwake import ngspice, resistor_tc, sizes, spec
from abiwake.errors import InputError, ToolError

CASE = "tests/cases/res_xhigh_po_model.spice"
STRIP = "sky130_fd_pr__res_xhigh_po_0p35"
STRIP_LENGTH = 50.17

# Hand calculation of the kit's body at tt from its model file: tc1 = -1.47e-3 - 5e-7 * 2000 ohm = -2.47e-3,
# tc2 = 2.7e-6 and tnom = 25 C, so at -40 C (65 K below) 1 + 0.160550 + 0.011408 and at 85 C (60 K above)
# 1 - 0.148200 + 0.009720
HAND_COLD = 1.1719575
HAND_HOT = 0.86152
# A 0.35 um strip: weff = 0.35 - 0.056 = 0.294 um, less 0.0672 * (0.69 - 0.35) for current crowding,
# 0.271152 um; leff = 50.17 - 0.0592 um; body 2000 * 50.1108 / 0.271152 = 369,612 ohm
HAND_BODY_OHM = 2000 * (STRIP_LENGTH - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))


def sizes_table():
    return {"beta_bias": {"vdd": 3.3, "rb": {"model": "res_xhigh_po_0p35", "w": 0.35, "l": 50.17, "count": 3},
                          "string": {"model": "res_xhigh_po_0p35", "w": 0.35, "l": 55.3, "r1_count": 11},
                          "pair": {"w": 10.0, "l": 2.0, "k": 8}},
            "timing_ramp": {"cap": {"w": 22.1, "l": 22.1}}}


# The kit's model file

@pytest.fixture(scope="module")
def kit_model():
    return resistor_tc.read_body_model(resistor_tc.model_path())


def test_reads_the_kits_body_model(kit_model):
    assert kit_model.length_offset == pytest.approx(0.0592)
    assert kit_model.sheet == "sw_sky130_fd_pr__res_xhigh_po_rs"
    assert kit_model.sheet in kit_model.tc1
    assert float(kit_model.tc2) == pytest.approx(2.7e-6)
    assert float(kit_model.tnom) == pytest.approx(25)


def test_ngspice_gives_the_hand_coefficients_at_tt(kit_model, tmp_path):
    print("running one operating point of the kit's expressions at tt")
    found = resistor_tc.coefficients(kit_model, "tt", tmp_path)
    assert found.sheet_ohm == pytest.approx(2000)
    assert found.tc1 == pytest.approx(-2.47e-3)
    assert found.factor(-40) == pytest.approx(HAND_COLD, rel=1e-9)
    assert found.factor(85) == pytest.approx(HAND_HOT, rel=1e-9)
    # About 1.18 and 0.87 of the 27 C value, as the design review gives
    assert found.factor(-40) / found.factor(27) == pytest.approx(1.178, abs=1e-3)
    assert found.factor(85) / found.factor(27) == pytest.approx(0.866, abs=1e-3)


def strip_resistance(folder, temp, length):
    deck = "\n".join([f"* one res_xhigh_po strip at {temp} C", ngspice.library("sky130", "tt"), f".temp {temp}",
                      "v1 a 0 1m", f"x1 a 0 0 {STRIP} l={length}",
                      ".control", "set num_threads=1", "op", "let ohm = 1m / -i(v1)", "echo ohm = $&ohm",
                      ".endc", ".end", ""])
    name = f"strip_{temp:g}_{length:g}".replace("-", "m").replace(".", "p")
    return ngspice.run(deck, folder, name)["ohm"]


@pytest.mark.parametrize("temp,hand", [(-40.0, HAND_COLD), (85.0, HAND_HOT)])
def test_scaled_strip_matches_a_hand_calculation(kit_model, tmp_path, temp, hand):
    """The scaled strip's resistance exceeds the plain one's by the body's change alone."""
    print(f"running one {STRIP_LENGTH} um strip plain and scaled at {temp:g} C")
    scaled = resistor_tc.scaled_length(STRIP_LENGTH, kit_model.length_offset, hand)
    plain_ohm = strip_resistance(tmp_path, temp, STRIP_LENGTH)
    scaled_ohm = strip_resistance(tmp_path, temp, scaled)
    # The heads keep their own coefficient in ngspice, so only the body moves between the two
    assert scaled_ohm - plain_ohm == pytest.approx(HAND_BODY_OHM * (hand - 1), rel=5e-3)
    assert plain_ohm == pytest.approx(HAND_BODY_OHM + 2 * 188.2 / (0.271152 + 1.41), rel=0.02)


# Reading the model file

def test_reads_an_own_case_with_other_numbers():
    model = resistor_tc.read_body_model(CASE)
    assert model.length_offset == pytest.approx(0.5)
    assert model.sheet == "own_sheet"
    assert (model.tc1, model.tc2, model.tnom) == ("-1e-3-1e-7*own_sheet", "4e-6", "20")


@pytest.mark.parametrize("old,new,message", [
    (".model resbody r", ".model headlike r", "resbody"),
    ("leff = {l-0.5}", "leff = {l*0.5}", "effective length"),
    ("rbody0 = {own_sheet*leff/", "rbody0 = {leff*own_sheet/", "rbody0"),
    ("tnom = 20", "tn = 20", "tnom"),
    ("tc2 = 4e-6", "tc2 = 4e-6 tc2 = 5e-6", "twice"),
    (".subckt  sky130_fd_pr__res_xhigh_po ", ".subckt  sky130_fd_pr__res_other ", "no subcircuit"),
])
def test_garbled_model_files_fail(tmp_path, old, new, message):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "model.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError, match=message):
        resistor_tc.read_body_model(path)


def test_missing_model_file_fails(tmp_path, monkeypatch):
    with pytest.raises(InputError, match="missing"):
        resistor_tc.read_body_model(tmp_path / "none.spice")
    with pytest.raises(ToolError, match="missing"):
        resistor_tc.model_path(str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        resistor_tc.model_path()


def test_factor_follows_the_coefficients_in_both_senses():
    coefficients = resistor_tc.Coefficients("tt", 2000.0, -2.47e-3, 2.7e-6, 25.0)
    assert coefficients.factor(25) == 1.0
    assert coefficients.factor(-40) == pytest.approx(HAND_COLD)
    assert coefficients.factor(85) == pytest.approx(HAND_HOT)
    assert coefficients.factor(-40) > 1 > coefficients.factor(85)


# Scaling the sizes

def test_scaled_length_keeps_the_offset():
    assert resistor_tc.scaled_length(50.17, 0.0592, 2.0) == pytest.approx(2 * 50.1108 + 0.0592, abs=1e-3)
    assert resistor_tc.scaled_length(50.17, 0.0592, HAND_HOT) < 50.17 < resistor_tc.scaled_length(50.17, 0.0592,
                                                                                                      HAND_COLD)
    with pytest.raises(InputError, match="offset"):
        resistor_tc.scaled_length(0.05, 0.0592, 1.1)
    with pytest.raises(InputError, match="not positive"):
        resistor_tc.scaled_length(50.17, 0.0592, 0.0)


def test_scales_only_the_strips():
    table = sizes_table()
    scaled = resistor_tc.scaled_sizes(table, 0.0592, HAND_COLD)
    assert scaled["beta_bias"]["rb"]["l"] == pytest.approx((50.17 - 0.0592) * HAND_COLD + 0.0592, abs=1e-3)
    assert scaled["beta_bias"]["string"]["l"] == pytest.approx((55.3 - 0.0592) * HAND_COLD + 0.0592, abs=1e-3)
    assert scaled["beta_bias"]["pair"] == table["beta_bias"]["pair"]
    assert scaled["timing_ramp"] == table["timing_ramp"]
    assert table["beta_bias"]["rb"]["l"] == 50.17, "the table given must stay as it was"


def test_sizes_without_strips_fail():
    with pytest.raises(InputError, match="no res_xhigh_po"):
        resistor_tc.scaled_sizes({"timing_ramp": {"cap": {"w": 1.0, "l": 1.0}}}, 0.0592, 1.1)
    with pytest.raises(InputError, match="no length"):
        resistor_tc.strips({"beta_bias": {"rb": {"model": "res_xhigh_po_0p35", "w": 0.35}}})


def test_written_sizes_read_back(tmp_path):
    path = tmp_path / "sizes.toml"
    scaled = resistor_tc.scaled_sizes(sizes_table(), 0.0592, HAND_HOT)
    resistor_tc.write_sizes(path, scaled, 85.0, HAND_HOT)
    assert sizes.read(path) == scaled
    assert "scaled by 0.861520" in path.read_text()


# Reading signoff sim's folder

def test_reads_the_values_of_a_sim_folder(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                  "freq_range,tt_cold,99.5,kHz,schematic\n"
                                                  "freq_range,tt_hot,101.25,kHz,schematic\n")
    assert resistor_tc.values(tmp_path, "freq_range", ["tt_hot", "tt_cold"]) == {"tt_hot": 101.25, "tt_cold": 99.5}


# Judging the scaled basis

def results(freq, idd):
    return {"freq": {"unit": "kHz", "scaled": freq, "plain": {}},
            "current": {"unit": "uA", "scaled": idd, "plain": {}}}


@pytest.fixture(scope="module")
def specification():
    return spec.load("signoff/relax_osc.limits.toml")


def test_judges_a_case_just_past_each_limit(specification):
    assert resistor_tc.judge(results({"tt_cold": 70.0, "tt_hot": 130.0}, {"tt_hot": 3.0}), specification) == []
    misses = resistor_tc.judge(results({"tt_cold": 69.99, "tt_hot": 130.01}, {"tt_hot": 3.001}), specification)
    assert len(misses) == 3
    assert any("tt_cold" in miss and "below 70" in miss for miss in misses)
    assert any("tt_hot" in miss and "above 130" in miss for miss in misses)
    assert any(miss.startswith("idd at tt_hot") for miss in misses)


def test_plain_figures_are_not_judged(specification):
    given = results({"tt_cold": 100.0}, {"tt_hot": 1.0})
    given["freq"]["plain"] = {"tt_cold": 10.0}
    assert resistor_tc.judge(given, specification) == []


def test_studied_corners_are_the_cold_and_hot_ones(specification):
    names = [corner.name for corner in resistor_tc.studied_corners(specification)]
    assert len(names) == 13
    assert all(specification.corner(name).temp in (-40.0, 85.0) for name in names)
    plain = spec.Spec("sky130", (spec.Corner("tt", "tt", 3.3, 27.0),), ())
    with pytest.raises(InputError, match="away from 27"):
        resistor_tc.studied_corners(plain)


def test_table_prints_both_bases(specification):
    given = results({"tt_cold": 80.0}, {})
    given["freq"]["plain"] = {"tt_cold": 100.0}
    given.update(factors={corner.name: 1.0 for corner in specification.corners}, command="test")
    text = resistor_tc.table(given, specification)
    line = next(line for line in text.splitlines() if line.startswith("| tt_cold "))
    assert "| 100.00 | 80.00 | -20.0 |" in line
    assert math.isclose(float(line.split("|")[5]), 1.0)
