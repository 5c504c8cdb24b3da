"""Planted faults applied to copies"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def n4_wide_sizing(tmp_path):
    # apply the n4_wide fault to a copy of the committed sizing
    assert shutil.which("patch"), "patch is not on the PATH"
    copy = tmp_path / "n4_wide"
    (copy / "sizing").mkdir(parents=True)
    shutil.copy(ROOT / "sizing" / "rsp14t.toml", copy / "sizing" / "rsp14t.toml")
    result = subprocess.run(
        ["patch", "--quiet", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / "n4_wide.patch")],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return copy / "sizing" / "rsp14t.toml"
