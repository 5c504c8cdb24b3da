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


def test_cells_are_extracted_with_resistance():
    print("reading the cells of rsp14t.toml")
    config = tomllib.loads((ROOT / "signoff" / "rsp14t.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"] if cell["name"].startswith("rsp14t")}
    assert sorted(cells) == ["rsp14t", "rsp14t_long", "rsp14t_min", "rsp14t_wide"]
    for name, cell in cells.items():
        assert cell.get("parasitics") == "rc", name
