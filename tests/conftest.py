"""Shared set-up of the tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "tool: runs ngspice or Magic from PATH and prints each step")


@pytest.fixture
def spec_path():
    return ROOT / "specs" / "rxlpf.toml"


@pytest.fixture
def say(capsys):
    """Print past pytest's capture, so that a tool run shows its steps as it goes"""
    def say(text):
        with capsys.disabled():
            print(f"\n  {text}", end="", flush=True)
    return say
