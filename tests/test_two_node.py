"""Two-node strike deck"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizer.netlist import write_netlist, write_spiceinit
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "two_node_strike.sp"
FLAG = re.compile(r"^(flip_\w+) = ([01])$")


def run_deck(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    write_netlist(load_sizing(ROOT / "sizing" / "rsp14t.toml"), folder / "rsp14t.spice")
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


def test_deck_prints_three_flags(tmp_path):
    print("running the two-node strike deck at tt")
    result = run_deck(tmp_path, DECK.read_text())
    flags = dict(m.groups() for m in map(FLAG.match, result.stdout.splitlines()) if m)
    assert set(flags) == {"flip_q_s1", "flip_q_qb", "flip_s0_qb"}


@pytest.mark.parametrize("old, new", [
    (".ic v(xqqb.q)", "* .ic v(xqqb.q)"),
    (".ic v(xqs1.q)={vdd} v(xqs1.qb)=0", ".ic v(xqs1.q)=0 v(xqs1.qb)={vdd}"),
], ids=["state_left_out", "other_state"])
def test_deck_refuses_a_cell_that_does_not_hold_q_1(tmp_path, old, new):
    print(f"running the deck with {old!r} changed to {new!r}")
    text = DECK.read_text().replace(old, new)
    assert text != DECK.read_text()
    result = run_deck(tmp_path, text)
    assert "error: the cells do not hold Q = 1" in result.stdout
    assert not any(FLAG.match(line) for line in result.stdout.splitlines())
