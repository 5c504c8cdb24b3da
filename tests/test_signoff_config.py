"""Sign-off configurations"""

import fnmatch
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
    assert sorted(cells) == ["rsp14t", "rsp14t_long", "rsp14t_min", "rsp14t_odd", "rsp14t_tile", "rsp14t_wide"]
    for name, cell in cells.items():
        assert cell.get("parasitics") == "rc", name


def spec_rows(block, folder=ROOT / "signoff"):
    # the rows of the locked limits and of the project's own configuration
    rows = []
    for path in (folder / f"{block}.limits.toml", folder / f"{block}.toml"):
        rows += [row["name"] for row in tomllib.loads(path.read_text()).get("spec", [])]
    if not rows:
        raise ValueError(f"{block} has no specification rows")
    return rows


def pending_spec_keys(text):
    keys = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"line {number}: key {parts[0]} has no reason")
        if ":spec:" in parts[0]:
            keys.append(parts[0])
    return keys


def rows_covered(key, rows):
    # a row is covered when the key matches the row or its schematic item
    block, _, item = key.split(":", 2)
    return sorted(row for row in rows if fnmatch.fnmatchcase(row, item) or fnmatch.fnmatchcase(f"{row}/schematic", item))


def wide_or_stale_keys(text, rows_of):
    found = []
    for key in pending_spec_keys(text):
        covered = rows_covered(key, rows_of(key.split(":", 1)[0]))
        if len(covered) != 1:
            found.append(f"{key} covers {', '.join(covered) or 'no row'}")
    return found


CASE_ROWS = {"rsp14t": ["write_time", "write_time_twice", "strike_mc", "strike_mc_zero"]}.get


@pytest.mark.parametrize(
    "line, found",
    [
        ("rsp14t:spec:write_time   slow\n", []),
        ("rsp14t:spec:write_time/schematic   slow\n", []),
        ("rsp14t:spec:write_time*   slow\n", ["rsp14t:spec:write_time* covers write_time, write_time_twice"]),
        ("rsp14t:spec:strike_mc*   no bench\n", ["rsp14t:spec:strike_mc* covers strike_mc, strike_mc_zero"]),
        ("rsp14t:spec:strike_q   no bench\n", ["rsp14t:spec:strike_q covers no row"]),
        ("missing:optimiser   not built\n", []),
    ],
)
def test_a_pending_key_must_cover_one_row(line, found):
    print(f"pending line: {line.strip()}")
    assert wide_or_stale_keys(line, CASE_ROWS) == found


def test_a_pending_key_without_a_reason_fails():
    with pytest.raises(ValueError, match="has no reason"):
        pending_spec_keys("rsp14t:spec:write_time\n")


def test_each_pending_row_of_the_project_covers_one_row():
    # a wider key would also mark a project row such as write_time_twice as open
    text = (ROOT / "signoff" / "pending").read_text()
    print(f"{len(pending_spec_keys(text))} specification keys in signoff/pending")
    assert wide_or_stale_keys(text, spec_rows) == []
