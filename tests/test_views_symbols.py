"""xschem symbols and the cell's testbench"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ngspice_deck import read_figures
from sizer import views
from sizer.benches import deck_text
from sizer.netlist import CELLS, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views"
TESTBENCH = VIEWS / "tb_rsp14t.sch"
SCHEMATIC_NETLIST = ROOT / "build" / "netlist" / "rsp14t.spice"
CELL = "rsp14t"
INSTANCE = "x1"
VDD = 1.2
FIGURES = (
    "qb_minus_q_start_v",
    "write_1_q_minus_qb_v",
    "read_1_bl_minus_blb_v",
    "read_1_q_minus_qb_v",
    "write_0_q_minus_qb_v",
    "read_0_bl_minus_blb_v",
    "read_0_q_minus_qb_v",
)
# the least bitline difference that counts as a read, against 20 fF
READ_SWING_V = 0.1


def netlist_testbench(symbols, out, schematic=TESTBENCH):
    # fail, not skip, when xschem is absent
    assert shutil.which("xschem"), "xschem is not on the PATH"
    out.mkdir(parents=True, exist_ok=True)
    library = f"set XSCHEM_LIBRARY_PATH {symbols}:$XSCHEM_LIBRARY_PATH"
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", library, "-o", str(out), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"xschem exited with {result.returncode}:\n{result.stderr[-2000:]}"
    netlist = out / "tb_rsp14t.spice"
    assert netlist.is_file(), f"xschem wrote no netlist:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"

    # xschem exits 0 and leaves a comment when it cannot find a symbol
    text = netlist.read_text()
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    assert not missing, "xschem did not find a symbol: " + "; ".join(missing)

    # the cell must come only from the included schematic netlist, never from an empty .subckt of xschem
    subckts = [line for line in text.splitlines() if re.match(r"\s*\.subckt\b", line, re.I)]
    assert not subckts, "the testbench's netlist defines a subcircuit: " + "; ".join(subckts)
    return text


def instance_nets(text, instance=INSTANCE, cell=CELL):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [instance]]
    assert len(lines) == 1, f"{len(lines)} lines of instance {instance}, not one"
    tokens = lines[0]
    assert tokens[-1] == cell, f"instance {instance} is a {tokens[-1]}, not a {cell}"
    return tuple(tokens[1:-1])


def simulate(text, folder):
    # fail, not skip, when the simulator, the kit or the cell's netlist is absent
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert SCHEMATIC_NETLIST.is_file(), f"the cell's schematic netlist is missing: {SCHEMATIC_NETLIST} (run make)"

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SCHEMATIC_NETLIST, folder / "rsp14t.spice")
    write_spiceinit(folder)
    (folder / "tb_rsp14t.spice").write_text(text)

    # run in the deck's folder, so that ngspice reads the one-thread .spiceinit beside it
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "tb_rsp14t.spice"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exited with {result.returncode}:\n{output[-3000:]}"
    errors = [line for line in output.splitlines() if re.search(r"error|timestep too small", line, re.I)]
    assert not errors, "ngspice reported errors:\n" + "\n".join(errors)
    figures = read_figures(result.stdout, FIGURES)
    print(", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return figures


def hold_figures(figures):
    # the cell starts from a stored 0, takes a 1 and then a 0, and keeps each through its read
    assert figures["qb_minus_q_start_v"] >= 0.9 * VDD, "no stored 0 before the first write"
    assert figures["write_1_q_minus_qb_v"] >= 0.9 * VDD, "the 1 was not written"
    assert figures["read_1_q_minus_qb_v"] >= 0.9 * VDD, "the read lost the 1"
    assert figures["read_1_bl_minus_blb_v"] >= READ_SWING_V, "the 1 did not read as BL above BLB"
    assert figures["write_0_q_minus_qb_v"] <= -0.9 * VDD, "the 0 was not written"
    assert figures["read_0_q_minus_qb_v"] <= -0.9 * VDD, "the read lost the 0"
    assert figures["read_0_bl_minus_blb_v"] <= -READ_SWING_V, "the 0 did not read as BLB above BL"


def check_testbench(symbols, work):
    views.check_symbol(symbols / f"{CELL}.sym", CELL)
    text = netlist_testbench(symbols, work / "netlist")
    nets = instance_nets(text)
    assert nets == views.cell_ports(CELL), f"instance pins {nets}, the subcircuit's ports {views.cell_ports(CELL)}"
    hold_figures(simulate(text, work / "run"))


def fresh_symbols(folder):
    for cell in CELLS:
        views.write_symbol(cell, folder)
    return folder


def exchange_lines(text, first, second):
    # swap every line that names one pin with the one that names the other, geometry included
    lines = text.splitlines()
    firsts = [i for i, line in enumerate(lines) if f"name={first} " in line or line.startswith(f"T {{{first}}}")]
    seconds = [i for i, line in enumerate(lines) if f"name={second} " in line or line.startswith(f"T {{{second}}}")]
    assert len(firsts) == len(seconds) == 2, "each pin has one box and one name"
    for i, j in zip(firsts, seconds):
        lines[i], lines[j] = lines[j], lines[i]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- symbols


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_symbol_pins_follow_the_subcircuit_ports(tmp_path, cell):
    path = views.write_symbol(cell, tmp_path)
    pins = views.read_pins(path)
    print(f"{cell}: {' '.join(f'{name}/{direction}' for name, direction in pins)}")
    assert tuple(name for name, _ in pins) == tuple(CELLS[cell][2])
    assert views.check_symbol(path, cell) == pins

    # hold the symbol's format lines
    lines = path.read_text().splitlines()
    assert lines[0] == f"v {{xschem version={views.XSCHEM_VERSION} file_version=1.2"
    assert lines[1] == "* generated by python -m sizer.views symbols from the subcircuit ports, do not edit"
    assert 'K {type=subcircuit format="@name @pinlist @symname" template="name=x1"' in lines[4]


def test_rsp14t_pin_directions(tmp_path):
    pins = dict(views.read_pins(views.write_symbol(CELL, tmp_path)))
    assert pins == {"BL": "inout", "BLB": "inout", "WL": "in", "VDD": "inout", "VSS": "inout"}


def test_strongarm_pin_directions(tmp_path):
    pins = dict(views.read_pins(views.write_symbol("strongarm", tmp_path)))
    assert pins["OUTP"] == pins["OUTN"] == "out"
    assert pins["CLK"] == pins["INP"] == pins["INN"] == "in"


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_committed_symbols_equal_a_fresh_generation(cell):
    committed = VIEWS / f"{cell}.sym"
    assert committed.is_file(), f"{committed} is missing (python -m sizer.views symbols --out views)"
    assert committed.read_text() == "\n".join(views.symbol_lines(cell)) + "\n"


def test_command_writes_both_symbols(tmp_path, capsys):
    assert views.main(["symbols", "--out", str(tmp_path)]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == sorted(f"{cell}.sym" for cell in CELLS)


def test_exchanged_pins_fail_the_symbol_check(tmp_path):
    path = views.write_symbol(CELL, tmp_path)
    path.write_text(exchange_lines(path.read_text(), "BL", "BLB"))
    with pytest.raises(views.ViewError, match="pins BLB BL WL VDD VSS"):
        views.check_symbol(path, CELL)


def test_wrong_direction_fails_the_symbol_check(tmp_path):
    path = views.write_symbol(CELL, tmp_path)
    path.write_text(path.read_text().replace("name=WL dir=in}", "name=WL dir=out}"))
    with pytest.raises(views.ViewError, match="pin WL is out, not in"):
        views.check_symbol(path, CELL)


def test_missing_symbol_fails_the_symbol_check(tmp_path):
    with pytest.raises(views.ViewError, match="the symbol is missing"):
        views.check_symbol(tmp_path / "rsp14t.sym", CELL)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("v {xschem", "x {xschem", 1), "version line"),
    (lambda text: text.replace("{name=WL dir=in}", "{name=WL dir=in", 1), "cannot read the pin box"),
    (lambda text: text.replace("name=WL dir=in", "name=WL", 1), "without name and dir"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("B 5")), "no pin box"),
])
def test_garbled_symbol_fails_the_symbol_check(tmp_path, garble, message):
    path = views.write_symbol(CELL, tmp_path)
    path.write_text(garble(path.read_text()))
    with pytest.raises(views.ViewError, match=message):
        views.check_symbol(path, CELL)


def test_port_without_direction_is_refused():
    with pytest.raises(views.ViewError, match="port CLKB has no pin direction"):
        views.pin_places(("CLK", "CLKB"))


def test_unknown_cell_is_refused():
    with pytest.raises(views.ViewError, match="no subcircuit"):
        views.cell_ports("rsp14t_tile")


# ---------------------------------------------------------------- testbench


def test_testbench_writes_and_reads_a_1_and_a_0(tmp_path):
    symbols = fresh_symbols(tmp_path / "symbols")
    check_testbench(symbols, tmp_path)


def test_testbench_takes_the_benches_corner_lines(tmp_path):
    # the code block carries the kit's tt models, the cell and 27 C exactly as a bench deck does
    text = netlist_testbench(fresh_symbols(tmp_path / "symbols"), tmp_path / "netlist")
    setup = deck_text("* title\n", "tt", 27).splitlines()[1:]
    lines = text.splitlines()
    start = lines.index(setup[0])
    assert lines[start:start + len(setup)] == setup


def test_exchanged_bitlines_fail_the_testbench(tmp_path):
    symbols = fresh_symbols(tmp_path / "symbols")
    path = symbols / f"{CELL}.sym"
    path.write_text(exchange_lines(path.read_text(), "BL", "BLB"))

    # the whole check fails at the symbol
    with pytest.raises(views.ViewError):
        check_testbench(symbols, tmp_path / "whole")

    # the netlist alone shows the exchange on the instance line
    text = netlist_testbench(symbols, tmp_path / "netlist")
    assert instance_nets(text) == ("BLB", "BL", "WL", "VDD", "VSS")

    # and the simulation alone stores the opposite value
    figures = simulate(text, tmp_path / "run")
    assert figures["write_1_q_minus_qb_v"] <= -0.9 * VDD
    with pytest.raises(AssertionError, match="the 1 was not written"):
        hold_figures(figures)


def test_renamed_bitline_pins_fail_the_testbench(tmp_path):
    # the names change places but the boxes do not, so only the symbol check sees it
    symbols = fresh_symbols(tmp_path / "symbols")
    path = symbols / f"{CELL}.sym"
    text = path.read_text().replace("name=BL ", "name=SWAP ")
    path.write_text(text.replace("name=BLB ", "name=BL ").replace("name=SWAP ", "name=BLB "))
    with pytest.raises(views.ViewError, match="pins BLB BL"):
        check_testbench(symbols, tmp_path)


def test_missing_symbol_fails_the_testbench(tmp_path):
    symbols = fresh_symbols(tmp_path / "symbols")
    (symbols / f"{CELL}.sym").unlink()
    with pytest.raises(views.ViewError, match="the symbol is missing"):
        check_testbench(symbols, tmp_path / "whole")

    # xschem alone leaves the instance out, which the netlist check refuses
    with pytest.raises(AssertionError, match="xschem did not find a symbol"):
        netlist_testbench(symbols, tmp_path / "netlist")


def test_missing_instance_is_refused():
    with pytest.raises(AssertionError, match="0 lines of instance x1"):
        instance_nets("C1 BL VSS 20f\n")


def test_instance_of_another_cell_is_refused():
    with pytest.raises(AssertionError, match="is a strongarm, not a rsp14t"):
        instance_nets("x1 BL BLB WL VDD VSS strongarm\n")


def test_missing_read_figure_fails():
    with pytest.raises(ValueError, match="figures missing"):
        read_figures("write_1_q_minus_qb_v = 1.2\n", FIGURES)


@pytest.mark.parametrize("name, value", [
    ("read_1_bl_minus_blb_v", READ_SWING_V - 0.001),
    ("read_0_bl_minus_blb_v", -READ_SWING_V + 0.001),
    ("write_1_q_minus_qb_v", 0.9 * VDD - 0.001),
    ("read_0_q_minus_qb_v", -0.9 * VDD + 0.001),
])
def test_figure_just_past_its_limit_fails(name, value):
    figures = {"qb_minus_q_start_v": VDD, "write_1_q_minus_qb_v": VDD, "read_1_q_minus_qb_v": VDD,
               "read_1_bl_minus_blb_v": 1.0, "write_0_q_minus_qb_v": -VDD, "read_0_q_minus_qb_v": -VDD,
               "read_0_bl_minus_blb_v": -1.0}
    hold_figures(figures)
    figures[name] = value
    with pytest.raises(AssertionError):
        hold_figures(figures)
