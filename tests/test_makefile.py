"""Build rules"""

import re
import shutil
import subprocess
import sys
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache")


def copy_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=LEFT_OUT)
    return tree


def dry_run(tree, *targets):
    assert shutil.which("make"), "make is not on the PATH"
    return subprocess.run(["make", "-n", *targets], cwd=tree, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("targets", [(), ("test",)], ids=["make", "make_test"])
def test_fresh_tree_installs_the_package_first(tmp_path, targets):
    tree = copy_tree(tmp_path)
    print(f"make -n {' '.join(targets)} on a copy without .venv")
    result = dry_run(tree, *targets)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    venv = next(i for i, line in enumerate(lines) if line.endswith("-m venv .venv"))
    upgrade = next(i for i, line in enumerate(lines) if line.endswith("--upgrade pip setuptools"))
    install = next(i for i, line in enumerate(lines) if line.endswith(" -e ."))
    first_python_run = next(i for i, line in enumerate(lines) if "-m sizer." in line)
    assert venv < upgrade < install < first_python_run
    assert "-c constraints.txt" in lines[upgrade]
    assert "-c constraints.txt --build-constraint constraints.txt" in lines[install]


def read_constraints(text):
    pins = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([0-9][0-9A-Za-z.+!-]*)", line.strip())
        if not match:
            raise ValueError(f"line {number} is not NAME==VERSION: {line!r}")
        name = re.sub(r"[-_.]+", "-", match.group(1)).lower()
        if name in pins:
            raise ValueError(f"line {number} pins {name} a second time")
        pins[name] = match.group(2)
    return pins


def unpinned(pins, installed):
    # name every installed distribution that the constraints leave out or pin at another version
    return sorted(f"{name} {version} (pinned {pins.get(name, 'nowhere')})" for name, version in installed.items() if pins.get(name) != version)


@pytest.mark.parametrize(
    "text, message",
    [("numpy>=2\n", "not NAME==VERSION"), ("numpy==2.4.6\nNumPy==2.4.6\n", "a second time"), ("numpy\n", "not NAME==VERSION")],
)
def test_a_loose_or_repeated_pin_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read_constraints(text)


def test_an_unpinned_or_other_version_is_named():
    pins = {"numpy": "2.4.6", "scipy": "1.17.1"}
    assert unpinned(pins, {"numpy": "2.4.6", "scipy": "1.17.1"}) == []
    assert unpinned(pins, {"numpy": "2.4.7", "scipy": "1.17.1"}) == ["numpy 2.4.7 (pinned 2.4.6)"]
    assert unpinned(pins, {"numpy": "2.4.6", "gdstk": "1.0.2"}) == ["gdstk 1.0.2 (pinned nowhere)"]


def test_every_installed_package_is_pinned():
    # the environment that runs the tests holds exactly the pinned versions, the project aside
    pins = read_constraints((ROOT / "constraints.txt").read_text())
    installed = {}
    for distribution in metadata.distributions():
        name = re.sub(r"[-_.]+", "-", distribution.metadata["Name"]).lower()
        if name != "fourteen-cell-sizer":
            installed[name] = distribution.version
    print(f"{len(installed)} distributions in {sys.prefix}, {len(pins)} pins")
    assert "pip" in installed and "numpy" in installed
    assert unpinned(pins, installed) == []


def test_missing_placement_rule_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "mk" / "placement.mk").unlink()
    print("make -n test on a copy without mk/placement.mk")
    result = dry_run(tree, "test")
    assert result.returncode != 0
    assert "mk/placement.mk" in result.stderr


def test_the_studies_run_on_the_extracted_cell_and_mc_after_the_study(tmp_path):
    tree = copy_tree(tmp_path)
    result = dry_run(tree, "mc", "JOBS=3")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    extract = next(i for i, line in enumerate(lines) if line.startswith("signoff extract signoff/rsp14t.toml rsp14t"))
    study = next(i for i, line in enumerate(lines) if "-m sizer.qcrit study --jobs 3 --cell build/extracted/rsp14t.spice" in line)
    mc = next(i for i, line in enumerate(lines) if "-m sizer.montecarlo --jobs 3 --cell build/extracted/rsp14t.spice" in line)
    assert extract < study < mc
    assert "--report build/report/qcrit.csv" in lines[study] and "--report build/report/qcrit.csv" in lines[mc]
    assert "test:" in (tree / "Makefile").read_text() and not re.search(r"(?m)^test:.*\b(qcrit|mc)\b", (tree / "Makefile").read_text())


def test_size_runs_the_study_on_the_extracted_cell_with_its_options(tmp_path):
    tree = copy_tree(tmp_path)
    result = dry_run(tree, "size", "TRIALS=3", "JOBS=4", "SEED=7", "STUDY_DIR=/shared/study")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    extract = next(i for i, line in enumerate(lines) if line.startswith("signoff extract signoff/rsp14t.toml rsp14t"))
    study = next(i for i, line in enumerate(lines) if "-m sizer.optimise" in line)
    assert extract < study
    assert lines[study].split("-m sizer.optimise", 1)[1].split() == ["--jobs", "4", "--storage", "/shared/study", "--trials", "3", "--seed", "7"]
    plain = dry_run(tree, "size").stdout.splitlines()
    assert next(line for line in plain if "-m sizer.optimise" in line).split("-m sizer.optimise", 1)[1].split() == ["--jobs", "2", "--storage", "build/study"]
