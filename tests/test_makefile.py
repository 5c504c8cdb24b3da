"""Build rules"""

import shutil
import subprocess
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
    install = next(i for i, line in enumerate(lines) if line.endswith("pip install -q -e ."))
    first_python_run = next(i for i, line in enumerate(lines) if "-m sizer." in line)
    assert venv < install < first_python_run


def test_missing_placement_rule_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "mk" / "placement.mk").unlink()
    print("make -n test on a copy without mk/placement.mk")
    result = dry_run(tree, "test")
    assert result.returncode != 0
    assert "mk/placement.mk" in result.stderr
