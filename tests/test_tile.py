"""RSP-14T 2 x 2 tile"""

import random
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from itertools import combinations
from pathlib import Path

import gdstk
import pytest

from sizer.layout import rsp14t
from sizer.layout.rules import NWELL, PSD, RULES
from sizer.layout.tile import (BOUNDARY, STRAP_WIDTH, TileError, boundary_size, build_tile, copies,
                                strap_site)
from sizer.netlist import main as netlist_main
from sizer.sizing import Device, load_sizing
from sizer.topology import TILE_PORTS

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "rsp14t.toml"
CELL_EXPECTED = ROOT / "tests" / "cases" / "rsp14t.expected.spice"
TILE_EXPECTED = ROOT / "tests" / "cases" / "tile" / "tile_subckt.expected.spice"
VARIANTS = [ROOT / "tests" / "cases" / "layout" / f"rsp14t_{name}.toml" for name in ("min", "wide", "long", "odd")]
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

# a VSS riser of Metal1 up from the rail, with room for the via stack of the tile's strap
RISER = (2.395, 0.0, 2.605, 1.0)

# the two VSS rails keep a label each, though the tile's Metal4 straps join them
TILE_COUNTS = {"BL0": 1, "BLB0": 1, "BL1": 1, "BLB1": 1, "WL0": 1, "WL1": 1, "VDD": 1, "VSS": 2}


def synthetic_cell(boundaries=1, labelled=tuple(NETS), riser=RISER):
    cell = gdstk.Cell("synthetic")
    for _ in range(boundaries):
        cell.add(gdstk.rectangle((0.0, 0.0), (WIDTH, HEIGHT), layer=BOUNDARY[0], datatype=BOUNDARY[1]))

    # draw each net's metal and pin, with its label at the centre
    for net, (layer, (x0, y0, x1, y1)) in NETS.items():
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=0))
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=2))
        if net in labelled:
            cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))

    # draw the VSS riser and name a device on the text layer
    if riser:
        x0, y0, x1, y1 = riser
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=8, datatype=0))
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
    (synthetic_cell(riser=None), "no VSS Metal1 riser with room"),
    (synthetic_cell(riser=(2.395, 0.0, 2.600, 1.0)), "no VSS Metal1 riser with room"),
    (synthetic_cell(riser=(2.395, 0.0, 2.605, 0.1)), "no VSS Metal1 riser with room"),
], ids=["no_boundary", "two_boundaries", "no_blb_label", "no_riser", "riser_one_step_narrow", "riser_too_short"])
def test_a_cell_that_cannot_tile_is_refused(cell, message):
    print(f"tiling a cell that should fail with '{message}'")
    with pytest.raises(TileError, match=message):
        build_tile(cell)


def layer_boxes(cell, layer, datatype=0):
    return sorted(tuple(round(value, 6) for corner in polygon.bounding_box() for value in corner)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype))


def test_metal4_straps_join_the_two_vss_rails_in_each_column():
    cell = synthetic_cell()
    x, y = strap_site(cell)
    print(f"via stack on the VSS riser at ({x:.3f}, {y:.3f})")
    assert RISER[0] < x < RISER[2] and RISER[1] < y < RISER[3]

    # check one strap a column, from the stack on the bottom riser to its mirror on the top one
    tile = build_tile(cell)
    straps = layer_boxes(tile, 50)
    print(f"Metal4: {straps}")
    assert len(straps) == 2
    for strap, column_x in zip(straps, (x, 2 * WIDTH - x)):
        x0, y0, x1, y1 = strap
        assert (x0 + x1) / 2 == pytest.approx(column_x) and x1 - x0 == pytest.approx(STRAP_WIDTH)
        assert y0 < y and y1 > 2 * HEIGHT - y
        assert y0 > 0 and y1 < 2 * HEIGHT

    # check the four stacks, each with its three vias on one spot
    stacks = [layer_boxes(tile, layer) for layer in (19, 29, 49)]
    assert stacks[0] == stacks[1] == stacks[2] and len(stacks[0]) == 4
    centres = sorted(((x0 + x1) / 2, (y0 + y1) / 2) for x0, y0, x1, y1 in stacks[0])
    expected = sorted((cx, cy) for cx in (x, 2 * WIDTH - x) for cy in (y, 2 * HEIGHT - y))
    assert [value for centre in centres for value in centre] == pytest.approx(
        [value for centre in expected for value in centre])


# the Metal2 pad is 0.2 um wide, so a riser centred at 3.69 um puts it 0.21 um from the right edge
@pytest.mark.parametrize("riser, near", [((3.590, 0.0, 3.800, 1.0), "edge"), ((3.585, 0.0, 3.795, 1.0), None)],
                         ids=["pad_one_step_inside_the_space", "pad_at_the_space"])
def test_the_strap_keeps_clear_of_the_cells_edges(riser, near):
    print(f"a VSS riser at x {riser[0]:.3f} to {riser[2]:.3f}")
    cell = synthetic_cell(riser=riser)
    if near:
        with pytest.raises(TileError, match="no VSS Metal1 riser with room"):
            strap_site(cell)
    else:
        assert strap_site(cell)


def test_the_committed_tile_has_its_strap_on_the_gap_tie():
    cell = rsp14t.build(load_sizing(SIZING))
    x, y = strap_site(cell)
    width, height = boundary_size(cell)
    print(f"via stack at ({x:.3f}, {y:.3f}) in a {width:.3f} x {height:.3f} um cell")
    assert abs(x - width / 2) < 0.5
    assert y < height / 2


def test_tile_netlist_instances_the_cell_four_times(tmp_path):
    out = tmp_path / "rsp14t_tile.spice"
    print(f"writing the tile netlist to {out}")
    # the feasibility sizing, whose cell netlist the expected copy holds
    first = ROOT / "tests" / "cases" / "layout" / "rsp14t_first.toml"
    assert netlist_main(["--sizing", str(first), "--tile", "--cell", "rsp14t_tile", "--out", str(out)]) == 0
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


# ---------------------------------------------------------------- implant and well edges

# a shape nearer a cell edge than half its layer's space rule, but not on the edge, stands
# closer than the rule to its own mirror image in the next copy
EDGE_LAYERS = {"pSD": (PSD, RULES["pSD.b"] / 2), "NWell": (NWELL, RULES["NW.b"] / 2)}

# the sizing box of the study: the devices that each free value sets, widths 0.15 to 3 um,
# pull-up lengths 0.13 to 0.3 um and every nMOS at 0.13 um, on the 5 nm grid
GROUPS = (("P2", "P3", "P4", "P6"), ("P0", "P1", "P5", "P7"), ("N1", "N2"), ("N0", "N3"), ("N4", "N5"))
WIDTH_STEPS = (30, 600)
PULLUP_LENGTH_STEPS = (26, 60)
NMOS_LENGTH = 0.13
GRID = 0.005
EDGE_TOLERANCE = 1e-6
EDGE_SEED = 20261225
EDGE_DRAWS = 6


class EdgeGapError(ValueError):
    pass


def facing_gaps(cell, layer):
    """Distance from each side of a layer's merged shapes to the cell edge that the side faces.

    The tile mirrors the cell about its right and top edges, and an array of tiles about its
    left and bottom edges, so every edge meets a mirrored copy.
    """
    width, height = boundary_size(cell)
    shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    if not shapes:
        raise EdgeGapError(f"{cell.name} has no shapes on {layer[0]}/{layer[1]}")

    gaps = []
    for polygon in gdstk.boolean(shapes, [], "or"):
        points = [(float(x), float(y)) for x, y in polygon.points]
        pairs = list(zip(points, points[1:] + points[:1]))
        twice_area = sum(xa * yb - xb * ya for (xa, ya), (xb, yb) in pairs)
        turn = 1 if twice_area > 0 else -1

        # the outside of a side lies to its right when the outline runs anticlockwise
        for (xa, ya), (xb, yb) in pairs:
            if abs(xa - xb) > EDGE_TOLERANCE and abs(ya - yb) > EDGE_TOLERANCE:
                raise EdgeGapError(f"{cell.name} has a slanted side from ({xa:.3f}, {ya:.3f}) "
                                   f"to ({xb:.3f}, {yb:.3f}) on {layer[0]}/{layer[1]}")
            out_x = turn * (yb - ya)
            out_y = turn * (xa - xb)
            if out_y > EDGE_TOLERANCE:
                gaps.append(("top", height - ya, (xa, ya, xb, yb)))
            elif out_y < -EDGE_TOLERANCE:
                gaps.append(("bottom", ya, (xa, ya, xb, yb)))
            elif out_x > EDGE_TOLERANCE:
                gaps.append(("right", width - xa, (xa, ya, xb, yb)))
            elif out_x < -EDGE_TOLERANCE:
                gaps.append(("left", xa, (xa, ya, xb, yb)))
    return gaps


def near_edges(cell, layer, margin):
    """Sides that stand off a cell edge by less than margin, or that cross it."""
    return [(edge, round(gap, 6), tuple(round(value, 6) for value in side))
            for edge, gap, side in facing_gaps(cell, layer)
            if gap < -EDGE_TOLERANCE or EDGE_TOLERANCE < gap < margin - EDGE_TOLERANCE]


def edge_cell(*boxes, layer=PSD):
    """A cell of the synthetic cell's size with boxes given as (x0, y0, x1, y1) on one layer."""
    cell = gdstk.Cell("edges")
    cell.add(gdstk.rectangle((0.0, 0.0), (WIDTH, HEIGHT), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return cell


def box_off(edge, gap):
    """A 1 um square in the middle of the cell, moved to stand gap from one edge."""
    x0, y0 = (WIDTH - 1.0) / 2, (HEIGHT - 1.0) / 2
    x0 = {"left": gap, "right": WIDTH - 1.0 - gap}.get(edge, x0)
    y0 = {"bottom": gap, "top": HEIGHT - 1.0 - gap}.get(edge, y0)
    return (x0, y0, x0 + 1.0, y0 + 1.0)


def steps(rng, low, high):
    return round(rng.randrange(low, high + 1) * GRID, 3)


def box_sizings():
    """Sizings drawn at random from the study's box, one width and length for each group."""
    rng = random.Random(EDGE_SEED)
    committed = load_sizing(SIZING)
    sizings = []
    for _ in range(EDGE_DRAWS):
        devices = {}
        for names in GROUPS:
            width = steps(rng, *WIDTH_STEPS)
            length = steps(rng, *PULLUP_LENGTH_STEPS) if names[0].startswith("P") else NMOS_LENGTH
            devices.update({name: Device(width, length) for name in names})
        sizings.append(replace(committed, devices=devices))
    return sizings


EDGE_CASES = ([("committed", lambda: load_sizing(SIZING))]
              + [(path.stem, lambda path=path: load_sizing(path)) for path in VARIANTS]
              + [(f"draw{i}", lambda i=i: box_sizings()[i]) for i in range(EDGE_DRAWS)])


@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("gap, near", [
    (0.0, False), (0.005, True), (0.15, True), (0.155, False), (0.16, False), (-0.005, True),
], ids=["on_edge", "just_off_edge", "just_under_half_rule", "at_half_rule", "past_half_rule", "across_edge"])
def test_edge_gap_check_flags_a_side_between_the_edge_and_half_the_rule(edge, gap, near):
    cell = edge_cell(box_off(edge, gap))
    found = near_edges(cell, PSD, RULES["pSD.b"] / 2)
    print(f"pSD {gap:.3f} um off the {edge} edge: {found}")
    assert bool(found) == near
    assert all(side_edge == edge for side_edge, _, _ in found)


@pytest.mark.parametrize("gap, near", [(0.305, True), (0.31, False)], ids=["just_under_half_rule", "at_half_rule"])
def test_edge_gap_check_takes_the_nwell_half_rule(gap, near):
    cell = edge_cell(box_off("top", gap), layer=NWELL)
    found = near_edges(cell, NWELL, RULES["NW.b"] / 2)
    print(f"NWell {gap:.3f} um off the top edge: {found}")
    assert bool(found) == near


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_edge_gap_check_finds_the_near_shape_in_either_order(order):
    near, far = box_off("top", 0.1), box_off("bottom", 0.5)
    cell = edge_cell(*((near, far) if order == "near_first" else (far, near)))
    found = near_edges(cell, PSD, RULES["pSD.b"] / 2)
    print(f"{order}: {found}")
    assert [(edge, gap) for edge, gap, _ in found] == [("top", 0.1)]


def test_edge_gap_check_finds_a_notch_beside_a_shape_on_the_edge():
    # a box on the top edge merged with a wider one that stops 0.1 um short of it
    cell = edge_cell((1.0, 1.0, 2.0, HEIGHT), (1.5, 1.0, 3.0, HEIGHT - 0.1))
    found = near_edges(cell, PSD, RULES["pSD.b"] / 2)
    print(f"notch: {found}")
    assert [(edge, gap) for edge, gap, _ in found] == [("top", 0.1)]


def test_edge_gap_check_refuses_a_cell_without_the_layer_or_a_boundary():
    print("measuring a cell with no pSD, then a cell with no prBoundary")
    with pytest.raises(EdgeGapError, match="no shapes on 14/0"):
        facing_gaps(edge_cell(), PSD)
    bare = gdstk.Cell("bare")
    bare.add(gdstk.rectangle((1.0, 1.0), (2.0, 2.0), layer=PSD[0], datatype=PSD[1]))
    with pytest.raises(TileError, match="0 prBoundary shapes"):
        facing_gaps(bare, PSD)


def test_edge_gap_check_refuses_a_slanted_side():
    cell = edge_cell()
    cell.add(gdstk.Polygon([(1.0, 1.0), (2.0, 1.0), (1.5, 2.0)], layer=PSD[0], datatype=PSD[1]))
    print("measuring a triangle of pSD")
    with pytest.raises(EdgeGapError, match="slanted side"):
        facing_gaps(cell, PSD)


def test_box_draws_lie_inside_the_box_on_the_grid():
    print(f"drawing {EDGE_DRAWS} sizings with seed {EDGE_SEED}")
    for sizing in box_sizings():
        for name, device in sizing.devices.items():
            width_steps, length_steps = device.w_um / GRID, device.l_um / GRID
            assert abs(width_steps - round(width_steps)) < 1e-6 and abs(length_steps - round(length_steps)) < 1e-6
            assert WIDTH_STEPS[0] <= round(width_steps) <= WIDTH_STEPS[1]
            nmos_steps = round(NMOS_LENGTH / GRID)
            low, high = PULLUP_LENGTH_STEPS if name.startswith("P") else (nmos_steps, nmos_steps)
            assert low <= round(length_steps) <= high


@pytest.mark.parametrize("layer_name", sorted(EDGE_LAYERS))
@pytest.mark.parametrize("case, sizing", EDGE_CASES, ids=[case for case, _ in EDGE_CASES])
def test_implant_and_well_meet_or_clear_the_mirrored_edges(case, sizing, layer_name):
    layer, margin = EDGE_LAYERS[layer_name]
    sizing = sizing()
    print(f"{case}: " + ", ".join(f"{name} {d.w_um}/{d.l_um}" for name, d in sorted(sizing.devices.items())))
    cell = rsp14t.build(sizing)
    gaps = facing_gaps(cell, layer)
    for edge in ("left", "bottom", "right", "top"):
        nearest = min((gap for side_edge, gap, _ in gaps if side_edge == edge), default=None)
        print(f"{layer_name} nearest the {edge} edge: "
              + ("no side faces it" if nearest is None else f"{nearest:.3f} um"))
    found = near_edges(cell, layer, margin)
    assert not found, f"{layer_name} sides between 0 and {margin:.3f} um off an edge: {found}"
