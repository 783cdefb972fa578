"""Shared test set-up"""

import fcntl
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="session")
def spec_path():
    return ROOT / "signoff" / "relax_osc.limits.toml"


@pytest.fixture(scope="session")
def device_cache():
    folder = ROOT / "build" / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def pytest_report_header(config):
    return f"PDK_ROOT: {os.environ.get('PDK_ROOT', 'not set')}"


@pytest.fixture(scope="session")
def block_netlist(tmp_path_factory):
    """A fresh schematic netlist of relax_osc with its cells, made once for all xdist workers under a lock."""
    base = tmp_path_factory.getbasetemp()
    folder = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "block_schematic"
    netlist = folder / "relax_osc.spice"
    with open(f"{folder}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not netlist.is_file():
            folder.mkdir(exist_ok=True)
            result = subprocess.run([sys.executable, "-m", "abiwake.schematic", "beta_bias", "comparator", "timing_ramp",
                                     "sr_latch", "relax_osc", "--output-dir", str(folder), "--netlist"],
                                    cwd=ROOT, capture_output=True, text=True)
            assert result.returncode == 0, result.stdout + result.stderr
    return netlist
