"""Mismatch Monte Carlo tests"""

import json
import sys

import pytest

from abiwake import montecarlo, spec
from abiwake.errors import InputError, ToolError

FREQUENCY = montecarlo.Limits("freq_range", "freq_khz", 70.0, 130.0)
DUTY = montecarlo.Limits("duty", "duty_pct", 45.0, 55.0)
GOOD_LOG = "Circuit: * run at tt, 3.3 v, 27 c\nr5                  =  5.527881e-05\nfreq_khz = {}\nduty_pct = {}\n"


def samples(*figures):
    return [{"seed": seed, "freq_khz": frequency, "duty_pct": duty}
            for seed, (frequency, duty) in enumerate(figures, 1)]


def sample_runs(out, logs):
    """Sample folders as signoff sim leaves them, with a run.log of the given text for each seed."""
    for seed, log in logs.items():
        folder = out / "spec" / "freq" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("rails: stand-in\n")
        if log is not None:
            (folder / "run.log").write_text(log)
    (out / "spec" / "freq" / "tt").mkdir(parents=True, exist_ok=True)
    return out


def test_mean_and_sigma_match_a_hand_calculation():
    # Mean 100, squares 100 + 0 + 100 over n - 1 = 2 give sigma 10
    spread = montecarlo.spread(samples((90.0, 50.0), (100.0, 50.0), (110.0, 50.0)), "freq_khz")
    assert spread["mean"] == pytest.approx(100.0)
    assert spread["sigma"] == pytest.approx(10.0)
    assert spread["sigma_over_mean"] == pytest.approx(0.1)
    assert (spread["least_seed"], spread["greatest_seed"]) == (1, 3)


@pytest.mark.parametrize("bounds, figures, worst", [
    (FREQUENCY, ((75.0, 50.0), (100.0, 50.0)), 1),
    (FREQUENCY, ((100.0, 50.0), (75.0, 50.0)), 2),
    (FREQUENCY, ((128.0, 50.0), (73.0, 50.0)), 1),
    (FREQUENCY, ((73.0, 50.0), (128.0, 50.0)), 2),
    (FREQUENCY, ((127.0, 50.0), (72.0, 50.0)), 2),
    (FREQUENCY, ((72.0, 50.0), (127.0, 50.0)), 1),
    (DUTY, ((50.0, 46.0), (50.0, 53.5)), 1),
    (DUTY, ((50.0, 53.5), (50.0, 46.0)), 2),
    (DUTY, ((50.0, 54.5), (50.0, 45.6)), 1),
    (DUTY, ((50.0, 45.6), (50.0, 54.5)), 2),
])
def test_the_worst_sample_has_the_least_margin(bounds, figures, worst):
    assert bounds.worst(samples(*figures))["seed"] == worst


def test_a_dead_sample_is_counted_and_worst():
    result = montecarlo.summarise(samples((100.0, 50.0), (0.0, 0.0), (110.0, 52.0)), FREQUENCY, DUTY)
    assert result["dead"] == [2]
    assert result["freq_khz"]["mean"] == pytest.approx(70.0)
    assert result["freq_khz"]["worst_seed"] == 2 and result["freq_khz"]["worst_margin"] == pytest.approx(-70.0)
    assert result["duty_pct"]["worst_seed"] == 2


def test_a_duty_just_past_either_bound_is_listed():
    figures = samples((100.0, 44.99), (100.0, 45.0), (100.0, 55.0), (100.0, 55.01))
    for index, sample in enumerate(figures, 1):
        sample["index"] = index
    result = montecarlo.summarise(figures, FREQUENCY, DUTY)
    assert result["duty_outside"] == [{"seed": 1, "duty_pct": 44.99}, {"seed": 4, "duty_pct": 55.01}]
    text = montecarlo.table(result | {"seed": None, "count": 4, "corner": {"name": "tt", "temp": 27, "vdd": 3.3}},
                            DUTY)
    assert "Duty outside 45 to 55 %: 2 of 4: seed 1 (44.99 %), seed 4 (55.01 %)." in text
    assert "| 1 | 1 | 100.000 | 44.99 | outside |" in text and "| 2 | 2 | 100.000 | 45.00 |  |" in text


def test_limits_come_from_the_specification(spec_path):
    specification = spec.load(spec_path)
    assert montecarlo.limits(specification, "freq_range") == FREQUENCY
    assert montecarlo.limits(specification, "duty") == DUTY
    with pytest.raises(InputError, match="no row"):
        montecarlo.limits(specification, "jitter")


def test_the_seed_is_passed_only_when_given():
    plain = montecarlo.command("signoff/relax_osc.toml", 40, None, "build/mc/signoff", 2)
    assert plain == ["signoff", "sim", "signoff/relax_osc.toml", "freq", "--corner", "tt", "--schematic",
                     "--samples", "40", "--out", "build/mc/signoff", "-j", "2"]
    seeded = montecarlo.command("signoff/relax_osc.toml", 40, 7, "build/mc/signoff", 2)
    assert seeded[8:12] == ["40", "--seed", "7", "--out"]


def test_the_samples_are_read_in_the_order_of_their_seeds(tmp_path):
    out = sample_runs(tmp_path, {10: GOOD_LOG.format(97.0747, 50.1407), 9: GOOD_LOG.format(94.5632, 50.7652)})
    assert montecarlo.read_samples(out, 2, FREQUENCY, DUTY) == [
        {"index": 1, "seed": 9, "freq_khz": 94.5632, "duty_pct": 50.7652},
        {"index": 2, "seed": 10, "freq_khz": 97.0747, "duty_pct": 50.1407}]


@pytest.mark.parametrize("log, message", [
    ("duty_pct = 50.1\n", "no freq_khz"),
    ("freq_khz = 97.1\n", "no duty_pct"),
    ("", "no freq_khz or duty_pct"),
    ("freq_khz = 97.1\nduty_pct = garbled\n", "duty_pct is not a number"),
    ("freq_khz = nan\nduty_pct = 50.1\n", "freq_khz is nan"),
    ("freq_khz = 97.1\nfreq_khz = 97.2\nduty_pct = 50.1\n", "twice"),
    ("freq_khz = -1\nduty_pct = 50.1\n", "negative"),
    ("freq_khz = 97.1\nduty_pct = 101\n", "outside 0 to 100"),
    (None, "no run.log"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, log, message):
    out = sample_runs(tmp_path, {10001: GOOD_LOG.format(100.0, 50.0), 10002: log})
    with pytest.raises(ToolError, match=rf"sample 2 \(seed 10002\): .*{message}"):
        montecarlo.read_samples(out, 2, FREQUENCY, DUTY)


def test_a_missing_sample_fails(tmp_path):
    out = sample_runs(tmp_path, {1: GOOD_LOG.format(100.0, 50.0), 2: GOOD_LOG.format(101.0, 51.0)})
    with pytest.raises(ToolError, match="2 sample runs where 3 are due"):
        montecarlo.read_samples(out, 3, FREQUENCY, DUTY)
    with pytest.raises(ToolError, match="0 sample runs where 3 are due"):
        montecarlo.read_samples(tmp_path / "none", 3, FREQUENCY, DUTY)


def test_a_folder_without_a_seed_fails(tmp_path):
    out = sample_runs(tmp_path, {1: GOOD_LOG.format(100.0, 50.0), "x": GOOD_LOG.format(101.0, 51.0)})
    with pytest.raises(ToolError, match="gives no seed"):
        montecarlo.read_samples(out, 2, FREQUENCY, DUTY)


def stand_in_signoff(tmp_path, monkeypatch, logs, status):
    """A signoff on the PATH that records its arguments, leaves the given sample runs and exits with status."""
    print(f"stand-in signoff leaves {len(logs)} sample runs and exits with {status}")
    source = sample_runs(tmp_path / "left", logs)
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!{sys.executable}\nimport shutil, sys\n"
                      f"open({str(tmp_path / 'arguments')!r}, 'w').write(' '.join(sys.argv[1:]))\n"
                      "out = sys.argv[sys.argv.index('--out') + 1]\n"
                      f"shutil.copytree({str(source)!r}, out, dirs_exist_ok=True)\n"
                      f"print('freq tt mismatch: stand-in')\nsys.exit({status})\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(montecarlo, "POLL_SECONDS", 0.05)


def run_main(tmp_path, spec_path, *extra):
    return montecarlo.main(["--samples", "2", "--spec", str(spec_path), "--out", str(tmp_path / "out"),
                            "--table", str(tmp_path / "mc" / "mc"), "-j", "2", *extra])


def test_two_samples_are_tabled(tmp_path, monkeypatch, spec_path, capsys):
    stand_in_signoff(tmp_path, monkeypatch,
                     {50001: GOOD_LOG.format(100.541, 52.9232), 50002: GOOD_LOG.format(93.6307, 56.2333)}, 0)
    assert run_main(tmp_path, spec_path, "--seed", "5") == 0
    assert "--samples 2 --seed 5 --out" in (tmp_path / "arguments").read_text()
    result = json.loads((tmp_path / "mc" / "mc.json").read_text())
    assert [sample["seed"] for sample in result["samples"]] == [50001, 50002]
    assert result["freq_khz"]["worst_seed"] == 50002
    assert result["duty_outside"] == [{"seed": 50002, "duty_pct": 56.2333}]
    printed = capsys.readouterr().out
    assert "| 2 | 50002 | 93.631 | 56.23 | outside |" in printed and "freq tt mismatch: stand-in" in printed


@pytest.mark.parametrize("logs, status, message", [
    ({1: GOOD_LOG.format(100.0, 50.0), 2: GOOD_LOG.format(101.0, 51.0)}, 1, "signoff sim exited with status 1"),
    ({1: GOOD_LOG.format(100.0, 50.0), 2: "freq_khz = 101.0\n"}, 0, "sample 2 (seed 2): ngspice printed no duty_pct"),
    ({1: GOOD_LOG.format(100.0, 50.0)}, 0, "1 sample runs where 2 are due"),
])
def test_a_failed_run_fails_without_a_table(tmp_path, monkeypatch, spec_path, capsys, logs, status, message):
    stand_in_signoff(tmp_path, monkeypatch, logs, status)
    (tmp_path / "mc").mkdir()
    (tmp_path / "mc" / "mc.json").write_text("{}")
    assert run_main(tmp_path, spec_path) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "mc" / "mc.json").exists()


@pytest.mark.parametrize("extra, message", [
    (("--seed", "-1"), "seed from 0 to 99999"),
    (("--seed", "100000"), "seed from 0 to 99999"),
    (("--samples", "1"), "2 to 10000 samples"),
    (("--samples", "10001"), "2 to 10000 samples"),
])
def test_a_draw_that_would_repeat_another_is_refused(tmp_path, monkeypatch, spec_path, capsys, extra, message):
    stand_in_signoff(tmp_path, monkeypatch, {}, 0)
    assert run_main(tmp_path, spec_path, *extra) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "arguments").exists()


def test_a_missing_signoff_fails(tmp_path, monkeypatch, spec_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_main(tmp_path, spec_path) == 2
    assert "signoff is not on the PATH" in capsys.readouterr().err
