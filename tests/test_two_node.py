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
COMMITTED = ROOT / "sizing" / "rsp14t.toml"
FIRST = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"
FLAG = re.compile(r"^(flip_\w+) = ([01])$")


def run_deck(folder, text, sizing=COMMITTED):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    write_netlist(load_sizing(sizing), folder / "rsp14t.spice")
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


def flags_of(result):
    return dict(m.groups() for m in map(FLAG.match, result.stdout.splitlines()) if m)


def test_deck_holds_the_flags_of_case_c1(tmp_path):
    # the design review relies on these three figures at tt and 27 C, recorded on the feasibility sizing
    print("running the two-node strike deck at tt on the feasibility sizing")
    result = run_deck(tmp_path, DECK.read_text(), sizing=FIRST)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "aborted" not in output and "Timestep too small" not in output
    assert flags_of(result) == {"flip_q_s1": "1", "flip_q_qb": "1", "flip_s0_qb": "0"}


def test_deck_refuses_a_run_that_stops_early(tmp_path):
    # a 1 uC strike in 2 ps stops the transient near 99 ps with "Timestep too small"
    text = DECK.read_text().replace("charge=12f tau_a=200p tau_b=50p", "charge=1u tau_a=2p tau_b=1p")
    assert text != DECK.read_text()
    print("running the deck with a strike that stops the transient")
    result = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "before the end of its window" in result.stdout
    assert not flags_of(result)


@pytest.mark.parametrize("old, new", [
    (".ic v(xqqb.q)", "* .ic v(xqqb.q)"),
    (".ic v(xqs1.q)={vdd} v(xqs1.qb)=0", ".ic v(xqs1.q)=0 v(xqs1.qb)={vdd}"),
], ids=["state_left_out", "other_state"])
def test_deck_refuses_a_cell_that_does_not_hold_q_1(tmp_path, old, new):
    print(f"running the deck with {old!r} changed to {new!r}")
    text = DECK.read_text().replace(old, new)
    assert text != DECK.read_text()
    result = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "error: the cells do not hold Q = 1" in result.stdout
    assert not flags_of(result)
