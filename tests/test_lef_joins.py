"""Metal joins of multi-port LEF pins"""

import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from sizer.lef_joins import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef_joins"
PYTHON = ROOT / ".venv" / "bin" / "python"
FAULT = ROOT / "tests" / "faults" / "tile_vss_unstrapped.patch"
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache")

# GDS layer and datatype of the stack up to Metal4, and the net text of Metal1
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)

# the synthetic macro in um: VSS rails at the bottom and top edges, a BL line on Metal2
SIZE = 4.0
BOTTOM_RAIL = (0.0, 0.0, SIZE, 0.3)
TOP_RAIL = (0.0, 3.7, SIZE, SIZE)
BL_LINE = (1.0, 0.5, 1.2, 3.5)

# a Metal1 bar from rail to rail at x 1.5 to 1.8
BAR_X = (1.5, 1.8)

# via stacks at x = 2.7 on the rails' centres, with a Metal4 strap between them
STRAP_X = 2.7
RAIL_CENTRES = (0.15, 3.85)
HALF_VIA = 0.095
HALF_PAD = 0.15
BOTTOM_VIA3_TOP = RAIL_CENTRES[0] + HALF_VIA
TOP_VIA3_BOTTOM = RAIL_CENTRES[1] - HALF_VIA

# two VDD pads on Metal2 and the pads of the VSSB pin on Metal1
VDD_PADS = ((3.0, 0.5, 3.4, 1.0), (3.0, 3.0, 3.4, 3.5))
VSSB_PADS = ((3.0, 1.5, 3.5, 2.0), (3.0, 2.5, 3.5, 3.0))

GRID = 0.005


def rails():
    """The two VSS rails with their pins, and the BL line."""
    shapes = []
    for rail in (BOTTOM_RAIL, TOP_RAIL):
        shapes += [(METAL1, rail), (METAL1_PIN, rail)]
    return shapes + [(METAL2, BL_LINE)]


def bar(top=TOP_RAIL[1] + GRID, layer=METAL1):
    return [(layer, (BAR_X[0], BOTTOM_RAIL[3] - GRID, BAR_X[1], top))]


def square(x, y, half):
    return (round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))


def strap(bottom=BOTTOM_VIA3_TOP - HALF_VIA * 2, left_out=()):
    """Via stacks from both rails to Metal4, joined by a Metal4 strap that starts at bottom.

    left_out names vias of the bottom stack to leave out. By default the strap covers the bottom
    Via3 whole.
    """
    shapes = []
    for index, y in enumerate(RAIL_CENTRES):
        for layer, half, name in ((VIA1, HALF_VIA, "Via1"), (METAL2, HALF_PAD, "Metal2"), (VIA2, HALF_VIA, "Via2"),
                                  (METAL3, HALF_PAD, "Metal3"), (VIA3, HALF_VIA, "Via3")):
            if index == 0 and name in left_out:
                continue
            shapes.append((layer, square(STRAP_X, y, half)))
    shapes.append((METAL4, (STRAP_X - 0.2, round(bottom, 3), STRAP_X + 0.2, round(TOP_VIA3_BOTTOM + 2 * HALF_VIA, 3))))
    return shapes


def draw(path, shapes, name="joins", nested=False):
    """Write a GDS of a cell with shapes as (layer, box), in a child cell if nested.

    Both rails take a VSS label, which names one net but must join nothing.
    """
    top = gdstk.Cell(name)
    cells = [top]
    holder = top
    if nested:
        holder = gdstk.Cell(f"{name}_inner")
        top.add(gdstk.Reference(holder))
        cells.append(holder)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        holder.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for rail in (BOTTOM_RAIL, TOP_RAIL):
        top.add(gdstk.Label("VSS", ((rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2),
                            layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(path)
    return path


def run(capsys, *views):
    """Exit code and printed lines of the check on (LEF case, GDS) pairs."""
    arguments = []
    for lef, gds in views:
        arguments += ["--view", f"{lef}={gds}"]
    code = main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out.splitlines(), captured.err


# the port of the bottom and of the top rail in each order
RAIL_PORTS = {
    "two_rails.lef": ("port 1 (line 14)", "port 2 (line 18)"),
    "two_rails_top_first.lef": ("port 2 (line 18)", "port 1 (line 14)"),
}


# ---------------------------------------------------------------- joins on metal

LAYOUTS = {
    "one_metal1_piece": (lambda: rails() + bar(), True),
    "metal1_bar_on_pin_datatype": (lambda: rails() + bar(layer=METAL1_PIN), True),
    "metal1_bar_abutting_the_top_rail": (lambda: rails() + bar(top=TOP_RAIL[1]), True),
    "metal1_bar_one_step_short": (lambda: rails() + bar(top=round(TOP_RAIL[1] - GRID, 3)), False),
    "two_metal1_pieces": (lambda: rails(), False),
    "strap": (lambda: rails() + strap(), True),
    "strap_one_step_over_the_via3": (lambda: rails() + strap(bottom=BOTTOM_VIA3_TOP - GRID), True),
    "strap_abutting_the_via3": (lambda: rails() + strap(bottom=BOTTOM_VIA3_TOP), False),
    "strap_one_step_short": (lambda: rails() + strap(bottom=BOTTOM_VIA3_TOP + GRID), False),
    "strap_without_via1": (lambda: rails() + strap(left_out=("Via1",)), False),
    "strap_without_via2": (lambda: rails() + strap(left_out=("Via2",)), False),
    "strap_without_via3": (lambda: rails() + strap(left_out=("Via3",)), False),
}


@pytest.mark.parametrize("lef", ["two_rails.lef", "two_rails_top_first.lef"], ids=["bottom_first", "top_first"])
@pytest.mark.parametrize("layout", sorted(LAYOUTS))
def test_two_ports_pass_only_when_joined_by_metal(tmp_path, capsys, layout, lef):
    shapes, joined = LAYOUTS[layout]
    gds = draw(tmp_path / f"{layout}.gds", shapes())
    code, lines, _ = run(capsys, (CASES / lef, gds))
    verdict = [line.strip() for line in lines if line.strip().startswith(("PASS joins VSS", "FAIL joins VSS"))]
    if joined:
        assert code == 0
        first = "(2.000, 0.150)" if lef == "two_rails.lef" else "(2.000, 3.850)"
        assert verdict == [f"PASS joins VSS: 2 ports on one metal net, Metal1 at {first}"]
        assert lines[-1] == "lef joins: PASS"
    else:
        assert code == 1
        assert verdict == ["FAIL joins VSS: 2 ports on 2 separate metal pieces"]
        assert lines[-1] == "lef joins: FAIL"

    # check each piece with its port, in either order of the ports
    if not joined:
        pieces = sorted(line.strip() for line in lines if line.strip().startswith("piece on"))
        assert pieces == [f"piece on Metal1 at (2.000, 0.150): {RAIL_PORTS[lef][0]}",
                          f"piece on Metal1 at (2.000, 3.850): {RAIL_PORTS[lef][1]}"]


def test_a_strap_in_a_child_cell_joins_the_rails(tmp_path, capsys):
    gds = draw(tmp_path / "nested.gds", rails() + strap(), nested=True)
    code, lines, _ = run(capsys, (CASES / "two_rails.lef", gds))
    assert code == 0
    assert lines[-1] == "lef joins: PASS"


def test_single_port_pins_are_counted_not_judged(tmp_path, capsys):
    gds = draw(tmp_path / "strap.gds", rails() + strap())
    code, lines, _ = run(capsys, (CASES / "two_rails.lef", gds))
    assert code == 0
    assert "  joins: 2 pins, 1 with more than one port judged, 1 with one port not judged" in lines


@pytest.mark.parametrize("lef", ["vss_then_vdd.lef", "vdd_then_vss.lef"])
def test_the_joined_and_the_apart_pin_in_either_order(tmp_path, capsys, lef):
    gds = draw(tmp_path / "pins.gds", rails() + bar() + [(METAL2, pad) for pad in VDD_PADS])
    code, lines, _ = run(capsys, (CASES / lef, gds))
    verdicts = sorted(line.strip() for line in lines if line.strip().startswith(("PASS", "FAIL")))
    assert code == 1
    assert verdicts == ["FAIL joins VDD: 2 ports on 2 separate metal pieces",
                        "PASS joins VSS: 2 ports on one metal net, Metal1 at (2.000, 0.150)"]
    pieces = sorted(line.strip().split(":")[0] for line in lines if line.strip().startswith("piece on"))
    assert pieces == ["piece on Metal2 at (3.200, 0.750)", "piece on Metal2 at (3.200, 3.250)"]
    assert lines[-1] == "lef joins: FAIL"


# ---------------------------------------------------------------- pins joined outside

def test_a_mustjoin_pin_passes_as_joined_outside(tmp_path, capsys):
    gds = draw(tmp_path / "mustjoin.gds", rails() + bar() + [(METAL1, VSSB_PADS[0])])
    code, lines, _ = run(capsys, (CASES / "mustjoin.lef", gds))
    assert code == 0
    assert "  PASS joins VSSB: MUSTJOIN VSS, joined outside the macro" in lines
    assert lines[-1] == "lef joins: PASS"


def test_a_mustjoin_pin_with_its_own_ports_apart_fails(tmp_path, capsys):
    gds = draw(tmp_path / "mustjoin.gds", rails() + bar() + [(METAL1, pad) for pad in VSSB_PADS])
    code, lines, _ = run(capsys, (CASES / "mustjoin_two_ports.lef", gds))
    assert code == 1
    assert "  PASS joins VSSB: MUSTJOIN VSS, joined outside the macro" in lines
    assert "  FAIL joins VSSB: 2 ports on 2 separate metal pieces" in lines
    assert lines[-1] == "lef joins: FAIL"


def test_a_mustjoin_pin_with_its_own_ports_joined_passes(tmp_path, capsys):
    joined = (VSSB_PADS[0][0], VSSB_PADS[0][1], VSSB_PADS[1][2], VSSB_PADS[1][3])
    gds = draw(tmp_path / "mustjoin.gds", rails() + bar() + [(METAL1, joined)])
    code, lines, _ = run(capsys, (CASES / "mustjoin_two_ports.lef", gds))
    assert code == 0
    assert "  PASS joins VSSB: 2 ports on one metal net, Metal1 at (3.250, 1.750)" in lines


# ---------------------------------------------------------------- undecided and refused inputs

def test_a_port_on_no_metal_fails_as_undecided(tmp_path, capsys):
    gds = draw(tmp_path / "rails.gds", rails() + bar())
    code, lines, _ = run(capsys, (CASES / "no_metal.lef", gds))
    assert code == 1
    assert "  FAIL joins VSS: 1 port rectangle on no metal, undecided" in lines
    assert lines[-1] == "lef joins: FAIL"


@pytest.mark.parametrize("lef, message", [
    ("garbled_rect.lef", "garbled_rect.lef line 16: unparsed line: RECT 0.000 0.000 4.000 ;"),
    ("garbled_keyword.lef", "garbled_keyword.lef line 12: unparsed line: DIRECTON INOUT ;"),
    ("polygon.lef", "polygon.lef line 20: unparsed line: POLYGON"),
    ("truncated.lef", "truncated.lef: ends inside PIN of joins"),
    ("unknown_layer.lef", "unknown_layer.lef line 19: unknown layer Metal9"),
    ("origin.lef", "origin.lef line 9: macro joins has ORIGIN 0.005 0.000, not 0 0"),
    ("absent_macro.lef", "absent_macro.lef line 6: "),
    ("mustjoin_unknown.lef", "mustjoin_unknown.lef line 26: pin VSSB must join VSSX, which is no pin of joins"),
    ("missing.lef", "missing.lef: LEF not found"),
])
def test_an_input_the_check_cannot_read_is_refused(tmp_path, capsys, lef, message):
    gds = draw(tmp_path / "rails.gds", rails() + bar())
    code, lines, error = run(capsys, (CASES / lef, gds))
    assert code == 2
    assert message in error
    assert len(error.strip().splitlines()) == 1
    assert not any(line.startswith("lef joins: ") for line in lines)


def test_a_missing_gds_is_refused(tmp_path, capsys):
    code, _, error = run(capsys, (CASES / "two_rails.lef", tmp_path / "missing.gds"))
    assert code == 2
    assert "missing.gds: GDS not found" in error


def test_a_cut_gds_is_refused(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", rails() + bar()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    code, _, error = run(capsys, (CASES / "two_rails.lef", cut))
    assert code == 2
    assert "cut.gds: unreadable GDS" in error


def test_a_missing_layer_map_is_refused(tmp_path, capsys):
    gds = draw(tmp_path / "rails.gds", rails() + bar())
    code = main(["--map", str(tmp_path / "nokit.map"), "--view", f"{CASES / 'two_rails.lef'}={gds}"])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert "nokit.map: layer map not found" in error


# ---------------------------------------------------------------- the committed views

def test_the_committed_views_pass():
    # build the cell and the tile, which make leaves alone when they are up to date
    print("make gds build/gds/rsp14t_tile.gds")
    subprocess.run(["make", "gds", "build/gds/rsp14t_tile.gds"], cwd=ROOT, check=True, timeout=600)
    command = [str(PYTHON), "-m", "sizer.lef_joins",
               "--view", "views/rsp14t.lef=build/gds/rsp14t.gds",
               "--view", "views/rsp14t_tile.lef=build/gds/rsp14t_tile.gds"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "  PASS rsp14t_tile VSS: 2 ports on one metal net, Metal1 at (6.990, 21.000)" in result.stdout.splitlines()
    assert result.stdout.splitlines()[-1] == "lef joins: PASS"


def test_make_lef_joins_runs_the_check_on_both_views():
    print("make -n lef-joins")
    result = subprocess.run(["make", "-n", "lef-joins"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert any(line.endswith("-m sizer.lef_joins --view views/rsp14t.lef=build/gds/rsp14t.gds"
                             " --view views/rsp14t_tile.lef=build/gds/rsp14t_tile.gds")
               for line in result.stdout.splitlines())


# ---------------------------------------------------------------- the planted fault

def tile_in_copy(tree, out):
    """Draw the tile with the copy's own generator."""
    environment = dict(os.environ, PYTHONPATH=str(tree))
    command = [str(PYTHON), "-m", "sizer.layout.tile", "--out", str(out)]
    result = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return out


def check_in_copy(tree, gds):
    command = [str(PYTHON), "-m", "sizer.lef_joins", "--view", f"views/rsp14t_tile.lef={gds}"]
    environment = dict(os.environ, PYTHONPATH=str(tree))
    result = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def test_the_tile_without_its_vss_strap_fails_on_vss(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=LEFT_OUT)

    # draw and check the unpatched copy first
    print("the tile of an unpatched copy")
    clean = check_in_copy(tree, tile_in_copy(tree, tmp_path / "clean.gds"))
    assert clean.returncode == 0

    # plant the fault
    assert shutil.which("patch"), "patch is not on the PATH"
    result = subprocess.run(["patch", "--quiet", "-p1", "-d", str(tree), "-i", str(FAULT)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    calls = [line for line in (tree / "sizer" / "layout" / "tile.py").read_text().splitlines()
             if line.strip() == "join_vss_rails(tile, site, width, height)"]
    assert calls == []

    print("the tile of the patched copy")
    faulty = check_in_copy(tree, tile_in_copy(tree, tmp_path / "rsp14t_tile.gds"))
    lines = faulty.stdout.splitlines()
    assert faulty.returncode == 1
    assert "  FAIL rsp14t_tile VSS: 2 ports on 2 separate metal pieces" in lines
    assert lines[-1] == "lef joins: FAIL"
