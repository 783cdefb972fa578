"""Shared test set-up"""

import os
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
