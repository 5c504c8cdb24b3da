"""Short ngspice runs for the tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from sizer.netlist import write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases" / "decks"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value!r}") from None

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the output: {', '.join(missing)}")
    return figures


def run_deck(folder, template, names=(), files=(), **values):
    # fail, not skip, when the simulator or the kit is absent
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in files:
        shutil.copyfile(source, folder / name)
    write_spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text((DECKS / template).read_text().format(**values))

    # run in the deck's folder, so that ngspice reads the one-thread .spiceinit beside it
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output[-3000:]}"
    errors = [line for line in output.splitlines() if "error" in line.lower() or "timestep too small" in line.lower()]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    return read_figures(result.stdout, names) if names else result.stdout
