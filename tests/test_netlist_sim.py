"""Schematic netlist operating point in ngspice"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ngspice_deck import read_figures
from sizer.netlist import write_netlist, write_spiceinit
from sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "sizing" / "rsp14t.toml"
VDD = 1.2
NODES = ("q", "qb", "s0", "s1")

DECK = """\
* RSP-14T operating point at tt, {state}
.lib cornerMOSlv.lib mos_tt
.include rsp14t.spice
.param vdd={vdd}

xdut BL BLB WL VDD VSS rsp14t
vdd VDD 0 {{vdd}}
vss VSS 0 0
vbl BL 0 {{vdd}}
vblb BLB 0 {{vdd}}
vwl WL 0 0

.nodeset v(xdut.q)={q} v(xdut.qb)={qb} v(xdut.s0)={s0} v(xdut.s1)={s1}

.control
op
echo q = $&v(xdut.q)
echo qb = $&v(xdut.qb)
echo s0 = $&v(xdut.s0)
echo s1 = $&v(xdut.s1)
.endc
.end
"""


def run_op(folder, state, nodeset):
    # fail, not skip, when the simulator or the kit is absent
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    write_netlist(load_sizing(COMMITTED), folder / "rsp14t.spice")
    write_spiceinit(folder)
    deck = folder / "op.sp"
    deck.write_text(DECK.format(state=state, vdd=VDD, **nodeset))

    # run in the deck's folder, so that ngspice reads the one-thread .spiceinit beside it
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output}"
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)

    figures = read_figures(result.stdout, NODES)
    print(f"{state}: " + ", ".join(f"{name} = {figures[name]:.4g} V" for name in NODES))
    return figures


def test_holds_a_stored_one(tmp_path):
    figures = run_op(tmp_path, "stored 1", {"q": VDD, "qb": 0, "s0": 0, "s1": VDD})
    assert figures["q"] - figures["qb"] >= 0.9 * VDD
    assert figures["s1"] - figures["s0"] >= 0.9 * VDD


def test_holds_a_stored_zero(tmp_path):
    figures = run_op(tmp_path, "stored 0", {"q": 0, "qb": VDD, "s0": VDD, "s1": 0})
    assert figures["qb"] - figures["q"] >= 0.9 * VDD
    assert figures["s0"] - figures["s1"] >= 0.9 * VDD


def test_reader_takes_all_four_nodes():
    text = "Doing analysis\nq = 1.2\nqb = 2.2E-08\ns0 = 1.3e-08\ns1 = 1.19999\n"
    assert read_figures(text, NODES) == {"q": 1.2, "qb": 2.2e-08, "s0": 1.3e-08, "s1": 1.19999}


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "missing from the output: q, qb, s0, s1"),
        ("q = 1.2\nqb = 0\ns0 = 0\n", "missing from the output: s1"),
        ("q = 1.2\nqb = 0\ns0 = 0\ns1 = nope\n", "s1 is not a number"),
        ("q = 1.2\nq = 0\nqb = 0\ns0 = 0\ns1 = 1.2\n", "q printed twice"),
    ],
    ids=["empty", "one_missing", "garbled", "twice"],
)
def test_reader_fails_on_bad_output(text, message):
    with pytest.raises(ValueError, match=message):
        read_figures(text, NODES)
