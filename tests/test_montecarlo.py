"""Mismatch Monte Carlo tests"""

import json

import pytest

from abiwake import montecarlo, ngspice, spec
from abiwake.errors import InputError, ToolError

FREQUENCY = montecarlo.Limits("freq_range", "freq_khz", 70.0, 130.0)
DUTY = montecarlo.Limits("duty", "duty_pct", 45.0, 55.0)
NETS = ("pbias", "nbias", "vhigh", "vlow", "ramp", "q", "qb")


def samples(*figures):
    return [{"seed": seed, "freq_khz": frequency, "duty_pct": duty}
            for seed, (frequency, duty) in enumerate(figures, 1)]


def test_mean_and_sigma_match_a_hand_calculation():
    # Mean 100, squares 100 + 0 + 100 over n - 1 = 2 give sigma 10
    spread = montecarlo.spread(samples((90.0, 50.0), (100.0, 50.0), (110.0, 50.0)), "freq_khz")
    assert spread["mean"] == pytest.approx(100.0)
    assert spread["sigma"] == pytest.approx(10.0)
    assert spread["sigma_over_mean"] == pytest.approx(0.1)
    assert (spread["least_seed"], spread["greatest_seed"]) == (1, 3)


@pytest.mark.parametrize("figures, worst", [
    (((75.0, 50.0), (100.0, 50.0)), 1),
    (((100.0, 50.0), (75.0, 50.0)), 2),
    (((128.0, 50.0), (73.0, 50.0)), 1),
    (((73.0, 50.0), (128.0, 50.0)), 2),
    (((127.0, 50.0), (72.0, 50.0)), 2),
    (((72.0, 50.0), (127.0, 50.0)), 1),
])
def test_the_worst_frequency_has_the_least_margin(figures, worst):
    assert FREQUENCY.worst(samples(*figures))["seed"] == worst


@pytest.mark.parametrize("figures, worst", [
    (((50.0, 46.0), (50.0, 53.5)), 1),
    (((50.0, 53.5), (50.0, 46.0)), 2),
    (((50.0, 54.5), (50.0, 45.6)), 1),
])
def test_the_worst_duty_has_the_least_margin(figures, worst):
    assert DUTY.worst(samples(*figures))["seed"] == worst


def test_a_dead_sample_is_counted_and_worst():
    result = montecarlo.summarise(samples((100.0, 50.0), (0.0, 0.0), (110.0, 52.0)), FREQUENCY, DUTY)
    assert result["dead"] == [2]
    assert result["freq_khz"]["mean"] == pytest.approx(70.0)
    assert result["freq_khz"]["worst_seed"] == 2 and result["freq_khz"]["worst_margin"] == pytest.approx(-70.0)
    assert result["duty_pct"]["worst_seed"] == 2


def test_duty_outside_the_limits_is_listed():
    result = montecarlo.summarise(samples((100.0, 44.9), (100.0, 45.0), (100.0, 55.0), (100.0, 55.1)),
                                  FREQUENCY, DUTY)
    assert result["duty_outside"] == [{"seed": 1, "duty_pct": 44.9}, {"seed": 4, "duty_pct": 55.1}]
    assert "1 (44.90 %), 4 (55.10 %)" in montecarlo.table(result | {"netlist": "x.spice", "count": 4,
                                                                      "corner": {"name": "tt", "temp": 27, "vdd": 3.3}})


def test_limits_come_from_the_specification(spec_path):
    specification = spec.load(spec_path)
    assert montecarlo.limits(specification, "freq_range") == FREQUENCY
    assert montecarlo.limits(specification, "duty") == DUTY
    with pytest.raises(InputError, match="no row"):
        montecarlo.limits(specification, "jitter")


def test_the_figures_are_read_from_the_log():
    log = "Circuit: * freq bench\nr5 = 4.97e-05\nfreq_khz = 94.5632\nduty_pct = 50.7652\n"
    assert ngspice.required_figures(log, ("freq_khz", "duty_pct")) == {"freq_khz": 94.5632, "duty_pct": 50.7652}


@pytest.mark.parametrize("log, message", [
    ("duty_pct = 50.1\n", "no freq_khz"),
    ("freq_khz = abc\nduty_pct = 50.1\n", "not a number"),
    ("freq_khz = nan\nduty_pct = 50.1\n", "freq_khz is nan"),
    ("freq_khz = 97.1\nfreq_khz = 97.2\nduty_pct = 50.1\n", "twice"),
    ("", "no freq_khz or duty_pct"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(ToolError, match=message):
        ngspice.required_figures(log, ("freq_khz", "duty_pct"))


def test_the_deck_switches_mismatch_on_after_the_library():
    corner = spec.Corner("tt", "tt", 3.3, 27.0)
    lines = montecarlo.deck("* freq bench\nxdut vdd 0 clk relax_osc\n.end\n", ".lib models.spice tt", corner, 7,
                            "relax_osc.spice").splitlines()
    assert lines[:8] == ["* freq bench", ".lib models.spice tt", ".param MC_MM_SWITCH=1", ".option seed=7",
                         ".temp 27", ".param vdd=3.3", ".include relax_osc.spice", "xdut vdd 0 clk relax_osc"]


def test_a_missing_netlist_fails(tmp_path, spec_path, capsys):
    with pytest.raises(InputError, match="missing"):
        montecarlo.run(tmp_path / "relax_osc.spice", spec.load(spec_path), tmp_path / "mc", 2)
    assert montecarlo.main([str(tmp_path / "relax_osc.spice"), "--samples", "2", "--spec", str(spec_path),
                            "--folder", str(tmp_path / "mc"), "--table", str(tmp_path / "mc")]) == 2
    assert "montecarlo: " in capsys.readouterr().err


def stand_in(tmp_path, *extra):
    """A relax_osc of an ideal 100 kHz clock, high for 4 us of every 10 us, with no kit device."""
    lines = [".subckt relax_osc VDD VSS CLK", "vclock CLK VSS pulse(3.3 0 5u 10n 10n 6u 10u)", *extra]
    lines += [f"r{net} {net} VSS 1meg" for net in NETS]
    netlist = tmp_path / "relax_osc.spice"
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    return netlist


def test_two_samples_of_a_stand_in_clock(tmp_path, spec_path):
    stem = tmp_path / "mc"
    assert montecarlo.main([str(stand_in(tmp_path)), "--samples", "2", "--spec", str(spec_path),
                            "--folder", str(tmp_path / "runs"), "--table", str(stem)]) == 0
    result = json.loads(stem.with_suffix(".json").read_text())
    assert [sample["seed"] for sample in result["samples"]] == [1, 2]
    assert result["freq_khz"]["mean"] == pytest.approx(100.0, rel=1e-3)
    assert result["freq_khz"]["sigma"] == pytest.approx(0.0, abs=1e-6)
    assert result["duty_outside"] == [{"seed": 1, "duty_pct": pytest.approx(40.0, abs=0.2)},
                                      {"seed": 2, "duty_pct": pytest.approx(40.0, abs=0.2)}]
    deck = (tmp_path / "runs" / "sample_2" / "freq.sp").read_text()
    assert ".lib " in deck and "sky130.lib.spice tt" in deck and ".option seed=2" in deck


def test_a_start_outside_the_rails_stops_the_run(tmp_path, spec_path, capsys):
    # Drive 5 uA into the 1 Meg on vhigh, so it starts at 5 V
    netlist = stand_in(tmp_path, "ivhigh VSS vhigh 5u")
    assert montecarlo.main([str(netlist), "--samples", "2", "--spec", str(spec_path),
                            "--folder", str(tmp_path / "runs"), "--table", str(tmp_path / "mc")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("montecarlo: sample ") and "xdut.vhigh" in error and error.count("\n") == 1
    assert not (tmp_path / "mc.json").exists()
