"""RSP-14T 2 x 2 tile"""

import shutil
import subprocess
import sys
from collections import Counter
from itertools import combinations
from pathlib import Path

import gdstk
import pytest

from sizer.layout.tile import BOUNDARY, TileError, boundary_size, build_tile, copies
from sizer.netlist import main as netlist_main
from sizer.topology import TILE_PORTS

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "rsp14t.toml"
CELL_EXPECTED = ROOT / "tests" / "cases" / "rsp14t.expected.spice"
TILE_EXPECTED = ROOT / "tests" / "cases" / "tile" / "tile_subckt.expected.spice"
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache")

# the synthetic cell in um
WIDTH = 4.0
HEIGHT = 3.0
RAIL = 0.3
LINE = 0.2
X_BL = 1.0
X_BLB = 3.0
Y_WL = 1.5

# net: metal layer and box of its line and pin
NETS = {
    "VSS": (8, (0.0, 0.0, WIDTH, RAIL)),
    "VDD": (8, (0.0, HEIGHT - RAIL, WIDTH, HEIGHT)),
    "BL": (10, (X_BL - LINE / 2, 0.0, X_BL + LINE / 2, HEIGHT)),
    "BLB": (10, (X_BLB - LINE / 2, 0.0, X_BLB + LINE / 2, HEIGHT)),
    "WL": (30, (0.0, Y_WL - LINE / 2, WIDTH, Y_WL + LINE / 2)),
    "Q": (8, (1.8, 0.8, 2.2, 1.0)),
}

# the VSS rails of the two rows are apart until the array joins them
TILE_COUNTS = {"BL0": 1, "BLB0": 1, "BL1": 1, "BLB1": 1, "WL0": 1, "WL1": 1, "VDD": 1, "VSS": 2}


def synthetic_cell(boundaries=1, labelled=tuple(NETS)):
    cell = gdstk.Cell("synthetic")
    for _ in range(boundaries):
        cell.add(gdstk.rectangle((0.0, 0.0), (WIDTH, HEIGHT), layer=BOUNDARY[0], datatype=BOUNDARY[1]))

    # draw each net's metal and pin, with its label at the centre
    for net, (layer, (x0, y0, x1, y1)) in NETS.items():
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=2))
        if net in labelled:
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))

    # name a device on the text layer
    cell.add(gdstk.Label("N5", (X_BL + 0.3, 0.6), layer=63, texttype=0))
    return cell


def net_labels(cell):
    return [label for label in cell.labels if label.texttype == 25]


def pin_under(cell, label):
    x, y = label.origin
    pins = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (label.layer, 2)
            and gdstk.inside([(x, y)], polygon)[0]]
    assert len(pins) == 1, f"{label.text} stands on {len(pins)} pins"
    return pins[0].bounding_box()


def test_copies_tile_the_double_box_without_overlap():
    cell = synthetic_cell()
    print(f"placing four copies of a {WIDTH} x {HEIGHT} um cell")
    boxes = []
    for instance, _nets, reference in copies(cell, WIDTH, HEIGHT):
        (box,) = reference.get_polygons(layer=BOUNDARY[0], datatype=BOUNDARY[1])
        (x0, y0), (x1, y1) = box.bounding_box()
        print(f"{instance}: ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        boxes.append(gdstk.rectangle((x0, y0), (x1, y1)))

    # check the corners, the total area and every pair
    corners = sorted(tuple(round(value, 6) for value in box.bounding_box()[0]) for box in boxes)
    assert corners == [(0.0, 0.0), (0.0, HEIGHT), (WIDTH, 0.0), (WIDTH, HEIGHT)]
    assert sum(box.area() for box in boxes) == pytest.approx(4 * WIDTH * HEIGHT)
    for a, b in combinations(boxes, 2):
        assert sum(piece.area() for piece in gdstk.boolean(a, b, "and")) == pytest.approx(0.0, abs=1e-9)

    # check the tile's own boundary
    tile = build_tile(cell)
    print("reading the tile's prBoundary")
    assert len([p for p in tile.polygons if (p.layer, p.datatype) == BOUNDARY]) == 1
    assert boundary_size(tile) == pytest.approx((2 * WIDTH, 2 * HEIGHT))


def test_column_1_and_row_1_stand_mirrored():
    tile = build_tile(synthetic_cell())
    labels = {label.text: label for label in net_labels(tile) if label.text != "VSS"}
    for net, x in (("BL0", X_BL), ("BLB0", X_BLB), ("BL1", 2 * WIDTH - X_BL), ("BLB1", 2 * WIDTH - X_BLB)):
        (x0, y0), (x1, y1) = pin_under(tile, labels[net])
        print(f"{net} at x = {labels[net].origin[0]:.3f}, pin {x0:.3f} to {x1:.3f} over {y0:.3f} to {y1:.3f}")
        assert labels[net].origin[0] == pytest.approx(x)
        assert (x0, x1) == pytest.approx((x - LINE / 2, x + LINE / 2))
        assert (y0, y1) == pytest.approx((0.0, 2 * HEIGHT))

    # check that the WL of row 1 is mirrored about y = H
    for net, y in (("WL0", Y_WL), ("WL1", 2 * HEIGHT - Y_WL)):
        (x0, _), (x1, _) = pin_under(tile, labels[net])
        print(f"{net} at y = {labels[net].origin[1]:.3f}, pin {x0:.3f} to {x1:.3f}")
        assert labels[net].origin[1] == pytest.approx(y)
        assert (x0, x1) == pytest.approx((0.0, 2 * WIDTH))


def test_each_port_is_labelled_once_for_each_piece():
    tile = build_tile(synthetic_cell())
    counts = Counter(label.text for label in net_labels(tile))
    print(f"net labels of the tile: {dict(counts)}")
    assert counts == TILE_COUNTS

    # check the two VSS pieces and the one VDD piece
    rails = sorted(pin_under(tile, label)[0][1] for label in net_labels(tile) if label.text == "VSS")
    assert rails == pytest.approx([0.0, 2 * HEIGHT - RAIL])
    (vdd,) = [label for label in net_labels(tile) if label.text == "VDD"]
    (x0, y0), (x1, y1) = pin_under(tile, vdd)
    assert (x0, y0, x1, y1) == pytest.approx((0.0, HEIGHT - RAIL, 2 * WIDTH, HEIGHT + RAIL))

    # check the device names, one for each copy
    names = sorted(label.text for label in tile.labels if (label.layer, label.texttype) == (63, 0))
    print(f"device names: {names}")
    assert names == ["X00_N5", "X01_N5", "X10_N5", "X11_N5"]


@pytest.mark.parametrize("cell, message", [
    (synthetic_cell(boundaries=0), "0 prBoundary shapes"),
    (synthetic_cell(boundaries=2), "2 prBoundary shapes"),
    (synthetic_cell(labelled=("VSS", "VDD", "BL", "WL")), "0 labels BLB"),
], ids=["no_boundary", "two_boundaries", "no_blb_label"])
def test_a_cell_that_cannot_tile_is_refused(cell, message):
    print(f"tiling a cell that should fail with '{message}'")
    with pytest.raises(TileError, match=message):
        build_tile(cell)


def test_tile_netlist_instances_the_cell_four_times(tmp_path):
    out = tmp_path / "rsp14t_tile.spice"
    print(f"writing the tile netlist to {out}")
    assert netlist_main(["--sizing", str(SIZING), "--tile", "--cell", "rsp14t_tile", "--out", str(out)]) == 0
    text = out.read_text()
    for line in text.splitlines():
        if line.startswith("X") and line.endswith(" rsp14t"):
            print(line)
    assert text == CELL_EXPECTED.read_text() + TILE_EXPECTED.read_text()


def test_tile_command_writes_the_eight_ports(tmp_path):
    out = tmp_path / "rsp14t_tile.gds"
    command = [sys.executable, "-m", "sizer.layout.tile", "--sizing", str(SIZING), "--out", str(out),
               "--cell", "rsp14t_tile"]
    print(" ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr

    # read the tile back: one flat cell with every port on metal
    library = gdstk.read_gds(out)
    assert [cell.name for cell in library.cells] == ["rsp14t_tile"]
    names = {label.text for label in net_labels(library.cells[0])}
    print(f"net labels: {sorted(names)}")
    assert names == set(TILE_PORTS)


def test_make_variants_draws_the_tile(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=LEFT_OUT)
    assert shutil.which("make"), "make is not on the PATH"
    print("make -n variants on a copy of the tree")
    result = subprocess.run(["make", "-n", "variants"], cwd=tree, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.endswith("-m sizer.layout.tile --sizing sizing/rsp14t.toml"
                             " --out build/gds/rsp14t_tile.gds --cell rsp14t_tile") for line in lines)
    assert any(line.endswith("-m sizer.netlist --sizing sizing/rsp14t.toml --tile --cell rsp14t_tile"
                             " --out build/netlist/rsp14t_tile.spice") for line in lines)
