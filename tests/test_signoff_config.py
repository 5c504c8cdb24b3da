"""Sign-off configurations"""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# a configuration is NAME.toml; limits and placement files carry a second suffix
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if path.name.count(".") == 1)


def test_every_block_has_a_configuration():
    print("listing the sign-off configurations")
    assert sorted(path.name for path in CONFIGS) == ["rsp14t.toml", "strongarm.toml"]


@pytest.mark.parametrize("path", CONFIGS, ids=lambda path: path.name)
def test_configuration_runs_ngspice_on_one_thread(path):
    print(f"reading [spice] init of {path.name}")
    config = tomllib.loads(path.read_text())
    assert "set num_threads=1" in config["spice"]["init"]
