"""Period comparison tests"""

import json

import pytest

from abiwake import period, theory
from abiwake.errors import InputError


def test_plan_period_by_hand():
    print("C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL) with 1 pF, 0.7 V, 150 and 160 nA, 250 and 240 ns")
    by_hand = 1e-12 * 0.7 * (1 / 150e-9 + 1 / 160e-9) + 2 * (250e-9 + 240e-9)
    assert period.plan_period(1e-12, 0.7, 150e-9, 160e-9, 250e-9, 240e-9) == pytest.approx(by_hand, rel=1e-12)
    assert by_hand == pytest.approx(10.0217e-6, rel=1e-4)

    # At equal currents the overshoots cancel and the carried form agrees
    carried = theory.relaxation_period(1e-12, 0.7, 150e-9, 150e-9, 250e-9, 240e-9).period
    assert carried == pytest.approx(period.plan_period(1e-12, 0.7, 150e-9, 150e-9, 250e-9, 240e-9), rel=1e-12)


def test_difference_has_the_sign_of_the_computed_period():
    assert period.difference_pct(10.5e-6, 10e-6) == pytest.approx(5.0)
    assert period.difference_pct(9.5e-6, 10e-6) == pytest.approx(-5.0)
    with pytest.raises(InputError):
        period.difference_pct(10e-6, 0.0)


def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_bench_frequency_from_signoff_values(tmp_path):
    path = values_csv(tmp_path, ["freq_range,ss,99.1,kHz,schematic", "freq_range,tt,100.27,kHz,schematic",
                                 "duty,tt,51.2,%,schematic"])
    assert period.bench_frequency(path) == (pytest.approx(100.27e3), "schematic")


@pytest.mark.parametrize("rows, match", [
    ([], "0 values of freq_range at tt"),
    (["freq_range,tt,100,kHz,schematic", "freq_range,tt,101,kHz,schematic"], "2 values of freq_range at tt"),
    (["freq_range,tt,garbled,kHz,schematic"], "not a number"),
    (["freq_range,tt,100,Hz,schematic"], "not kHz"),
    (["freq_range,tt,0,kHz,schematic"], "no period"),
])
def test_bench_frequency_missing_or_garbled_fails(tmp_path, rows, match):
    with pytest.raises(InputError, match=match):
        period.bench_frequency(values_csv(tmp_path, rows))
    with pytest.raises(InputError, match="missing"):
        period.bench_frequency(tmp_path / "none.csv")


def ramp_data(**changes):
    states = {"vlow_qb_low": {"net_na": 150.0}, "vhigh_qb_low": {"net_na": 146.0},
              "vlow_qb_high": {"i_dn_na": 157.0}, "vhigh_qb_high": {"i_dn_na": 161.0}}
    row = {"corner": "tt", "vlow": 0.35, "vhigh": 1.05, "states": states}
    row.update(changes)
    return {"ratios": [dict(row, corner="ss"), row], "capacitance_ff": 997.0}


def test_ramp_figures_take_the_means_of_both_levels():
    figures = period.ramp_figures(ramp_data())
    assert figures["i_up"] == pytest.approx(148e-9) and figures["i_dn"] == pytest.approx(159e-9)
    assert figures["dv"] == pytest.approx(0.70) and figures["c_cell"] == pytest.approx(997e-15)


def test_ramp_figures_missing_or_garbled_fail():
    with pytest.raises(InputError, match="qb high"):
        period.ramp_figures(ramp_data(states={"vlow_qb_low": {"net_na": 1.0}, "vhigh_qb_low": {"net_na": 1.0}}))
    with pytest.raises(InputError, match="vhigh"):
        period.ramp_figures(ramp_data(vhigh="1.05"))
    with pytest.raises(InputError, match="0 rows at tt"):
        period.ramp_figures({"ratios": []})
    with pytest.raises(InputError, match="capacitance_ff"):
        period.ramp_figures({key: value for key, value in ramp_data().items() if key != "capacitance_ff"})


def test_comparator_and_latch_figures():
    row = {"corner": "tt", "t_dh_ns": 271.2, "t_dl_ns": 257.4, "upper_input_ff": 12.4, "lower_input_ff": 12.1,
           "slope_v_per_us": 0.13}
    figures = period.comparator_figures({"corners": [row]})
    assert figures["c_inputs"] == pytest.approx(24.5e-15) and figures["t_dh"] == pytest.approx(271.2e-9)
    with pytest.raises(InputError, match="upper_input_ff"):
        period.comparator_figures({"corners": [dict(row, upper_input_ff=None)]})
    latch = {"delays": [{"vdd": 2.5, "reset_qb_rise_ns": 2.1, "set_qb_fall_ns": 1.2},
                        {"vdd": 3.3, "reset_qb_rise_ns": 1.15, "set_qb_fall_ns": 0.45}]}
    assert period.latch_figures(latch, 3.3) == pytest.approx({"reset_qb": 1.15e-9, "set_qb": 0.45e-9})
    with pytest.raises(InputError, match="0 rows at 5 V"):
        period.latch_figures(latch, 5.0)


def test_compare_adds_the_latch_delays_to_the_schematic_rows():
    ramp = {"c_cell": 997e-15, "dv": 0.7, "i_up": 150e-9, "i_dn": 158e-9}
    table = {"t_dh": 271e-9, "t_dl": 257e-9, "c_inputs": 24e-15}
    schematic = {"t_dh": 220e-9, "t_dl": 210e-9}
    latch = {"reset_qb": 1e-9, "set_qb": 0.5e-9}
    measured = 10e-6
    rows = period.compare(ramp, table, latch, measured, schematic)
    assert [row["t_dh_ns"] for row in rows] == pytest.approx([271, 220, 221])
    assert [row["t_dl_ns"] for row in rows] == pytest.approx([257, 210, 210.5])
    assert rows[0]["c_ff"] == pytest.approx(1021)
    expected = period.plan_period(1021e-15, 0.7, 150e-9, 158e-9, 271e-9, 257e-9)
    assert rows[0]["period_us"] == pytest.approx(expected * 1e6)
    assert rows[0]["difference_pct"] == pytest.approx((expected - measured) / measured * 100)


def test_command_line_fails_on_a_missing_input(tmp_path):
    ramp = tmp_path / "ramp.json"
    ramp.write_text(json.dumps(ramp_data()))
    values = values_csv(tmp_path, ["freq_range,tt,100.27,kHz,schematic"])
    status = period.main(["--values", str(values), "--ramp", str(ramp), "--comparator", str(tmp_path / "none.json"),
                          "--table", str(tmp_path / "period")])
    assert status == 2
    assert not (tmp_path / "period.md").exists()
