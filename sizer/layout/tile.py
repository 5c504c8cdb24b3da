"""RSP-14T 2 x 2 tile"""

import argparse
import math
import sys

import gdstk

from sizer.layout import rsp14t
from sizer.layout.rules import (METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN, METAL3, METAL3_PIN, METAL4,
                                PRBOUNDARY, RULES, TEXT, VIA1, VIA2, VIA3, snap, snap_up)
from sizer.sizing import SizingError, load_sizing
from sizer.topology import PORTS, TILE, TILE_PORTS

BOUNDARY = PRBOUNDARY
TILE_CELL = "rsp14t_tile"

# Metal1, Metal2 and Metal3 by GDS layer, with the datatypes of their pins and net labels
METALS = (METAL1_PIN[0], METAL2_PIN[0], METAL3_PIN[0])
PIN = METAL1_PIN[1]
NET_TEXT = METAL1_TEXT[1]

# half the side of the square that stands for a label's origin, so that a label on a pin's edge counts
REACH = 0.001
TOLERANCE = 1e-6

# the via stack from a VSS Metal1 riser to the Metal4 strap, with a pad of least area on Metal2 and Metal3
VIA = RULES["V1.a"]
PAD_WIDTH = RULES["Mn.a"]
PAD_LENGTH = snap_up(RULES["Mn.d"] / PAD_WIDTH) + 0.005
STRAP_WIDTH = 0.4


class TileError(RuntimeError):
    pass


def is_pin(polygon):
    return polygon.layer in METALS and polygon.datatype == PIN


def is_net_text(label):
    return label.layer in METALS and label.texttype == NET_TEXT


def stands_on(label, polygon):
    x, y = label.origin
    square = gdstk.rectangle((x - REACH, y - REACH), (x + REACH, y + REACH))
    return polygon.layer == label.layer and bool(gdstk.boolean(square, polygon, "and"))


def boundary_size(cell):
    """Width and height of the cell's one prBoundary rectangle, which must start at the origin."""
    boxes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == BOUNDARY]
    if len(boxes) != 1:
        raise TileError(f"{cell.name} has {len(boxes)} prBoundary shapes on 189/4, not one")
    (x0, y0), (x1, y1) = boxes[0].bounding_box()
    if abs(boxes[0].area() - (x1 - x0) * (y1 - y0)) > TOLERANCE:
        raise TileError(f"{cell.name}'s prBoundary is not a rectangle")
    if abs(x0) > TOLERANCE or abs(y0) > TOLERANCE:
        raise TileError(f"{cell.name}'s prBoundary starts at ({x0:.3f}, {y0:.3f}), not at the origin")
    return x1, y1


def check_ports(cell):
    """Refuse a port without exactly one label on a pin of its metal in the top cell."""
    pins = [polygon for polygon in cell.polygons if is_pin(polygon)]
    for port in PORTS:
        labels = [label for label in cell.labels if is_net_text(label) and label.text == port]
        if len(labels) != 1:
            raise TileError(f"{cell.name} has {len(labels)} labels {port} on metal, not one")
        if not any(stands_on(labels[0], pin) for pin in pins):
            raise TileError(f"{cell.name}'s label {port} stands on no pin of its metal")


def box(x, y, half_width, half_height, layer):
    return gdstk.rectangle((snap(x - half_width), snap(y - half_height)), (snap(x + half_width), snap(y + half_height)),
                           layer=layer[0], datatype=layer[1])


def via_stack(x, y):
    """The vias and pads of one stack from Metal1 to Metal4, as (shape, space that it needs to other shapes)."""
    half_via = VIA / 2
    return [
        (box(x, y, half_via, half_via, VIA1), RULES["V1.b"]),
        (box(x, y, PAD_WIDTH / 2, PAD_LENGTH / 2, METAL2), RULES["Mn.b"]),
        (box(x, y, half_via, half_via, VIA2), RULES["V2.b"]),
        (box(x, y, PAD_WIDTH / 2, PAD_LENGTH / 2, METAL3), RULES["Mn.b"]),
        (box(x, y, half_via, half_via, VIA3), RULES["V2.b"]),
    ]


def vss_metal1(cell):
    """The cell's Metal1 pieces that its VSS label stands on."""
    labels = [label for label in cell.labels if is_net_text(label) and label.text == "VSS"]
    metal1 = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in (METAL1, METAL1_PIN)]
    pieces = gdstk.boolean(metal1, [], "or", layer=METAL1[0], datatype=METAL1[1])
    return [piece for piece in pieces if any(stands_on(label, piece) for label in labels)]


def strap_site(cell):
    """Centre of a via stack on a VSS Metal1 riser, clear of the cell's other vias and metal and of its edges.

    Risers nearer the middle of the cell come first, and each is searched upwards on the drawing grid.
    """
    width, height = boundary_size(cell)
    vss = vss_metal1(cell)
    if not vss:
        raise TileError(f"{cell.name} has no Metal1 under its VSS label")
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    inner = gdstk.rectangle((RULES["Mn.b"], RULES["Mn.b"]), (width - RULES["Mn.b"], height - RULES["Mn.b"]))

    # take Metal1 columns of VSS wide enough to enclose a Via1
    enclosure_x = VIA / 2 + RULES["V1.c"]
    enclosure_y = VIA / 2 + RULES["V1.c1"]
    risers = []
    for polygon in shapes.get(METAL1, []):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if y1 - y0 > x1 - x0 >= 2 * enclosure_x - TOLERANCE and gdstk.boolean(polygon, vss, "not") == []:
            risers.append((abs((x0 + x1) / 2 - width / 2), snap((x0 + x1) / 2), y0, y1))

    for _, x, y0, y1 in sorted(risers):
        steps = int(round((y1 - y0) / 0.005))
        for step in range(steps + 1):
            y = snap(y0 + step * 0.005)
            if gdstk.boolean(box(x, y, enclosure_x, enclosure_y, METAL1), vss, "not"):
                continue
            clear = True
            for shape, space in via_stack(x, y):
                others = shapes.get((shape.layer, shape.datatype), []) + shapes.get((shape.layer, PIN), [])
                grown = gdstk.offset(shape, space - TOLERANCE, join="miter")
                if gdstk.boolean(shape, inner, "not") or (others and gdstk.boolean(grown, others, "and")):
                    clear = False
                    break
            if clear:
                return x, y
    raise TileError(f"{cell.name} has no VSS Metal1 riser with room for a via stack to Metal4")


def join_vss_rails(tile, site, width, height):
    """Join the bottom and top VSS rails by a Metal4 strap over each column of the tile."""
    x, y = site
    end = VIA / 2 + RULES["V2.c1"]
    for column_x in (x, 2 * width - x):
        for row_y in (y, 2 * height - y):
            for shape, _ in via_stack(column_x, row_y):
                tile.add(shape)
        tile.add(gdstk.rectangle((snap(column_x - STRAP_WIDTH / 2), snap(y - end)),
                                 (snap(column_x + STRAP_WIDTH / 2), snap(2 * height - y + end)),
                                 layer=METAL4[0], datatype=METAL4[1]))


def copies(cell, width, height):
    """The four copies as (instance, tile nets by cell port, reference)."""
    placed = []
    for instance, row, column, nets in TILE:
        # mirror column 1 about x = W and row 1 about y = H, so the corner turns by 180 degrees
        reference = gdstk.Reference(
            cell,
            origin=(2 * width * column, 2 * height * row),
            rotation=math.pi if column else 0.0,
            x_reflection=row != column,
        )
        placed.append((instance, dict(zip(PORTS, nets)), reference))
    return placed


def build_tile(cell, name=TILE_CELL):
    width, height = boundary_size(cell)
    check_ports(cell)
    site = strap_site(cell)
    tile = gdstk.Cell(name)
    port_labels = {net: [] for net in TILE_PORTS}
    port_pins = {net: [] for net in TILE_PORTS}

    for instance, tile_nets, reference in copies(cell, width, height):
        polygons = reference.get_polygons(include_paths=True)

        # flatten the copy but its boundary and pins
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != BOUNDARY and not is_pin(polygon):
                tile.add(polygon)

        # drop the net labels and keep each port label's place and pins
        pins = [polygon for polygon in polygons if is_pin(polygon)]
        for label in reference.get_labels():
            if is_net_text(label):
                if label.text in tile_nets:
                    net = tile_nets[label.text]
                    port_labels[net].append(label)
                    port_pins[net] += [pin for pin in pins if stands_on(label, pin)]
                continue

            # keep each device name with its copy's instance, since text on 63/0 joins no net
            if (label.layer, label.texttype) == TEXT:
                tile.add(gdstk.Label(f"{instance}_{label.text}", label.origin, layer=TEXT[0], texttype=TEXT[1]))
                continue
            raise TileError(f"{cell.name} has label {label.text} on {label.layer}/{label.texttype}, "
                            f"neither a net nor a device name")

    join_vss_rails(tile, site, width, height)

    # label each piece of a port once: pins that abut across copies merge into one piece, so BL, WL and
    # VDD take one label each and the two VSS rails one label apiece
    for net in TILE_PORTS:
        for layer in METALS:
            shapes = [pin for pin in port_pins[net] if pin.layer == layer]
            for piece in gdstk.boolean(shapes, [], "or", layer=layer, datatype=PIN):
                label = next(label for label in port_labels[net] if stands_on(label, piece))
                tile.add(piece)
                tile.add(gdstk.Label(net, label.origin, layer=layer, texttype=NET_TEXT))

    tile.add(gdstk.rectangle((0.0, 0.0), (2 * width, 2 * height), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    return tile


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.layout.tile",
                                     description="Write the 2 x 2 tile of the RSP-14T cell.")
    parser.add_argument("--sizing", default="sizing/rsp14t.toml")
    parser.add_argument("--out", default="build/gds/rsp14t_tile.gds")
    parser.add_argument("--cell", default=TILE_CELL, help="name of the tile's top cell")
    args = parser.parse_args(argv)

    try:
        tile = build_tile(rsp14t.build(load_sizing(args.sizing)), args.cell)
    except (SizingError, rsp14t.LayoutError, TileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = rsp14t.write_gds(tile, args.out)
    width, height = boundary_size(tile)
    print(f"wrote {out}: {args.cell}, {width:.3f} x {height:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
