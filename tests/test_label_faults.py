"""What the two label faults prove"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sizer.layout import placement

ROOT = Path(__file__).resolve().parents[1]
LIMITS = [ROOT / "signoff" / "rsp14t.placement.toml", ROOT / "signoff" / "rsp14t.placement.project.toml"]


def patched_layout(tmp_path, patch):
    """Draw the committed sizing with the generator of a patched copy of the package."""
    assert shutil.which("patch"), "patch is not on the PATH"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "sizer", copy / "sizer", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "sizing", copy / "sizing")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)],
                   cwd=copy, check=True)
    gds = tmp_path / "rsp14t.gds"
    subprocess.run([sys.executable, "-m", "sizer.layout.rsp14t", "--sizing", "sizing/rsp14t.toml",
                    "--out", str(gds)], cwd=copy, check=True, capture_output=True, text=True)
    return gds


def failed_rows(result):
    return sorted(row["row"] for row in result["rows"] if not row["pass"])


def failed_devices(result):
    return sorted(record["device"] for record in result["identity"]["devices"] if not record["pass"])


@pytest.mark.parametrize("patch, rows, devices", [
    ("labels_n1_n4_swapped.patch", [], ["N1", "N4"]),
    ("labels_n0_n3_swapped.patch", ["n0_from_q_nmos", "n3_from_qb_nmos"], ["N0", "N3"]),
])
def test_label_fault(tmp_path, patch, rows, devices):
    print(f"drawing the cell with {patch} and running the placement check")
    result = placement.run(patched_layout(tmp_path, patch), LIMITS)
    assert not result["errors"]
    assert failed_rows(result) == rows
    assert not result["identity"]["pass"]
    assert failed_devices(result) == devices
    assert not result["pass"]
