"""Metal joins of multi-port LEF pins"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# the SG13G2 stack from the bottom up, metals and vias in turn
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[0::2]
MAP_PATH = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")

# rows of the map file that hold drawn or pin shapes, as against fill, obstructions and text
DRAWN_TYPES = {"NET", "SPNET", "PIN", "LEFPIN", "VIA"}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NAME = re.compile(r"^[^\s;\"#]+$")

DIRECTIONS = ({"INPUT"}, {"OUTPUT"}, {"OUTPUT", "TRISTATE"}, {"INOUT"}, {"FEEDTHRU"})
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "SCAN", "TIEOFF"}
SHAPES = {"ABUTMENT", "RING", "FEEDTHRU"}
SYMMETRIES = {"X", "Y", "R90"}


class JoinError(Exception):
    """An input that the check cannot judge."""


@dataclass
class Rect:
    layer: str
    line: int
    box: tuple


@dataclass
class Port:
    number: int
    line: int
    rects: list = field(default_factory=list)


@dataclass
class Pin:
    name: str
    line: int
    ports: list = field(default_factory=list)
    mustjoin: str = None
    mustjoin_line: int = 0


@dataclass
class Macro:
    name: str
    line: int
    pins: dict = field(default_factory=dict)


def read_map(path):
    """GDS layer and datatype pairs of each layer of the stack, from the kit's map file."""
    path = Path(path)
    if not path.is_file():
        raise JoinError(f"{path}: layer map not found")
    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] == "NAME":
            continue
        if len(words) != 4 or not words[2].isdigit() or not words[3].isdigit():
            raise JoinError(f"{path} line {number}: unparsed map line: {line.strip()}")
        name, types, layer, datatype = words
        if DRAWN_TYPES & set(types.split(",")):
            layers.setdefault(name, set()).add((int(layer), int(datatype)))
        else:
            layers.setdefault(name, set())
    missing = [name for name in STACK if not layers.get(name)]
    if missing:
        raise JoinError(f"{path}: no drawn layer for {', '.join(missing)}")
    return layers


def number_of(word, where):
    if not NUMBER.match(word):
        raise JoinError(f"{where}: {word!r} is not a number")
    return float(word)


def statement(words, where, line):
    """The words of a statement that ends in a lone semicolon, without it."""
    if len(words) < 2 or words[-1] != ";" or ";" in words[:-1]:
        raise JoinError(f"{where}: unparsed line: {line.strip()}")
    return words[:-1]


def read_lef(path, layers):
    """Macros of a LEF file with their pins, ports and port rectangles."""
    path = Path(path)
    if not path.is_file():
        raise JoinError(f"{path}: LEF not found")
    macros = {}
    blocks = []
    macro = pin = port = None
    layer = None
    ended = False

    # read a statement a line, as Magic writes them
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path} line {number}"
        garbled = JoinError(f"{where}: unparsed line: {line.strip()}")
        if ended:
            raise JoinError(f"{where}: text after END LIBRARY")
        inside = blocks[-1] if blocks else None
        keyword = words[0]

        if inside is None:
            if keyword == "MACRO" and len(words) == 2 and NAME.match(words[1]):
                if words[1] in macros:
                    raise JoinError(f"{where}: a second macro {words[1]}")
                macro = macros[words[1]] = Macro(words[1], number)
                blocks.append("MACRO")
            elif words == ["END", "LIBRARY"]:
                ended = True
            elif keyword in ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS",
                             "NAMESCASESENSITIVE"):
                if len(statement(words, where, line)) != 2:
                    raise garbled
            else:
                raise garbled

        elif inside == "MACRO":
            if keyword == "END":
                if words != ["END", macro.name]:
                    raise garbled
                for other in macro.pins.values():
                    if other.mustjoin is not None and other.mustjoin not in macro.pins:
                        raise JoinError(f"{path} line {other.mustjoin_line}: pin {other.name} must join "
                                        f"{other.mustjoin}, which is no pin of {macro.name}")
                blocks.pop()
            elif keyword == "PIN" and len(words) == 2 and NAME.match(words[1]):
                if words[1] in macro.pins:
                    raise JoinError(f"{where}: a second pin {words[1]} in {macro.name}")
                pin = macro.pins[words[1]] = Pin(words[1], number)
                blocks.append("PIN")
            elif words == ["OBS"]:
                blocks.append("OBS")
            else:
                macro_statement(statement(words, where, line), macro, where, garbled)

        elif inside == "PIN":
            if keyword == "END":
                if words != ["END", pin.name]:
                    raise garbled
                if not pin.ports:
                    raise JoinError(f"{where}: pin {pin.name} has no PORT")
                blocks.pop()
            elif words == ["PORT"]:
                port = Port(len(pin.ports) + 1, number)
                pin.ports.append(port)
                layer = None
                blocks.append("PORT")
            else:
                pin_statement(statement(words, where, line), pin, number, where, garbled)

        elif inside == "PORT":
            if words == ["END"]:
                if not port.rects:
                    raise JoinError(f"{where}: port {port.number} of pin {pin.name} holds no RECT")
                blocks.pop()
                continue
            body = statement(words, where, line)
            if body[0] == "LAYER" and len(body) == 2:
                layer = port_layer(body[1], layers, where)
            elif body[0] == "CLASS" and len(body) == 2 and body[1] in ("NONE", "CORE", "BUMP"):
                pass
            elif body[0] == "RECT" and len(body) == 5:
                if layer is None:
                    raise JoinError(f"{where}: RECT before any LAYER")
                x0, y0, x1, y1 = (number_of(word, where) for word in body[1:])
                port.rects.append(Rect(layer, number, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            else:
                raise garbled

        elif inside == "OBS":
            if words == ["END"]:
                blocks.pop()
                continue
            body = statement(words, where, line)
            if body[0] == "LAYER" and len(body) == 2 and NAME.match(body[1]):
                pass
            elif body[0] == "RECT" and len(body) == 5:
                for word in body[1:]:
                    number_of(word, where)
            else:
                raise garbled

    if blocks:
        raise JoinError(f"{path}: ends inside {blocks[-1]} of {macro.name}")
    if not macros:
        raise JoinError(f"{path}: no MACRO")
    return macros


def macro_statement(body, macro, where, garbled):
    keyword = body[0]
    if keyword == "ORIGIN" and len(body) == 3:
        if any(number_of(word, where) != 0.0 for word in body[1:]):
            raise JoinError(f"{where}: macro {macro.name} has ORIGIN {body[1]} {body[2]}, not 0 0")
    elif keyword == "FOREIGN" and len(body) in (2, 4, 5):
        if body[1] != macro.name:
            raise JoinError(f"{where}: FOREIGN {body[1]} differs from macro {macro.name}")
        if len(body) > 2 and any(number_of(word, where) != 0.0 for word in body[2:4]):
            raise JoinError(f"{where}: macro {macro.name} has FOREIGN offset {body[2]} {body[3]}, not 0 0")
    elif keyword == "SIZE" and len(body) == 4 and body[2] == "BY":
        number_of(body[1], where)
        number_of(body[3], where)
    elif keyword == "CLASS" and len(body) in (2, 3):
        pass
    elif keyword == "SYMMETRY" and len(body) >= 2 and set(body[1:]) <= SYMMETRIES:
        pass
    elif keyword == "SITE" and len(body) == 2:
        pass
    else:
        raise garbled


def pin_statement(body, pin, number, where, garbled):
    keyword = body[0]
    if keyword == "DIRECTION" and set(body[1:]) in DIRECTIONS:
        pass
    elif keyword == "USE" and len(body) == 2 and body[1] in USES:
        pass
    elif keyword == "SHAPE" and len(body) == 2 and body[1] in SHAPES:
        pass
    elif keyword == "MUSTJOIN" and len(body) == 2 and NAME.match(body[1]):
        if body[1] == pin.name:
            raise JoinError(f"{where}: pin {pin.name} must join itself")
        pin.mustjoin = body[1]
        pin.mustjoin_line = number
    elif keyword.startswith("ANTENNA") and len(body) in (2, 4):
        number_of(body[1], where)
        if len(body) == 4 and body[2] != "LAYER":
            raise garbled
    else:
        raise garbled


def port_layer(name, layers, where):
    if name not in layers:
        raise JoinError(f"{where}: unknown layer {name}")
    if name not in METALS:
        raise JoinError(f"{where}: layer {name} is no metal of the stack, so its port cannot be probed")
    return name


def read_layout(path, cell_name, layers, where):
    """The layout with its named cell flattened, and its stack as a netlist of metal and vias."""
    path = Path(path)
    if not path.is_file():
        raise JoinError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JoinError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    top = layout.cell(cell_name)
    if top is None:
        raise JoinError(f"{where}: {path} holds no cell {cell_name} for the macro of that name")

    # flatten the copy read into memory, never the file
    top.flatten(-1, True)

    # merge drawn and pin shapes of each layer, and take no text, so that labels join nothing
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions, flat = {}, {}
    for name in STACK:
        indexes = [layout.layer(*pair) for pair in sorted(layers[name])]
        region = extractor.make_polygon_layer(indexes[0], f"{name}_{indexes[0]}")
        flat[name] = db.Region(top.begin_shapes_rec(indexes[0]))
        for index in indexes[1:]:
            region = region + extractor.make_polygon_layer(index, f"{name}_{index}")
            flat[name] += db.Region(top.begin_shapes_rec(index))

        # shrink each via by one database unit, so that a via which only abuts a metal edge joins nothing
        if name not in METALS:
            region = region.sized(-1)
        extractor.register(region, name)
        regions[name] = region

    # connect each metal to itself and each via to the metals below and above it
    for name in METALS:
        extractor.connect(regions[name])
    for index in range(1, len(STACK), 2):
        extractor.connect(regions[STACK[index - 1]], regions[STACK[index]])
        extractor.connect(regions[STACK[index]], regions[STACK[index + 1]])
    extractor.extract_netlist()
    return layout, extractor, regions, flat


def inner_point(polygon):
    """A point inside a polygon, the mean of the corners of its first trapezoid."""
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def probe_port(port, layout, extractor, regions, flat):
    """Nets that a port's rectangles overlap, each with a point on its piece, and the rectangles on no metal."""
    nets, bare = {}, []
    for rect in port.rects:
        box = db.DBox(*rect.box).to_itype(layout.dbu)
        overlap = flat[rect.layer] & db.Region(box)
        if overlap.is_empty():
            bare.append(rect)
            continue
        for polygon in overlap.each():
            point = inner_point(polygon)
            net = extractor.probe_net(regions[rect.layer], point)
            if net is None:
                raise JoinError(f"{rect.layer} at {point.to_dtype(layout.dbu)} lies on no extracted net")
            nets.setdefault(net.cluster_id, (rect.layer, point.to_dtype(layout.dbu)))
    return nets, bare


def where_on(layer, point):
    return f"{layer} at ({point.x:.3f}, {point.y:.3f})"


def judge_pin(macro, pin, layout, extractor, regions, flat):
    """Lines about one multi-port pin, and whether it passes."""
    title = f"{macro.name} {pin.name}"
    count = len(pin.ports)
    pieces = {}
    undecided = []
    for port in pin.ports:
        nets, bare = probe_port(port, layout, extractor, regions, flat)
        for rect in bare:
            undecided.append(f"    port {port.number} (line {port.line}): RECT of line {rect.line} "
                             f"overlaps no {rect.layer}")
        for key, (layer, point) in nets.items():
            pieces.setdefault(key, (layer, point, []))[2].append(port)

    if undecided:
        rectangles = "rectangle" if len(undecided) == 1 else "rectangles"
        return [f"  FAIL {title}: {len(undecided)} port {rectangles} on no metal, undecided"] + undecided, False
    if len(pieces) == 1:
        ((layer, point, _),) = pieces.values()
        return [f"  PASS {title}: {count} ports on one metal net, {where_on(layer, point)}"], True

    lines = [f"  FAIL {title}: {count} ports on {len(pieces)} separate metal pieces"]
    for layer, point, ports in pieces.values():
        held = ", ".join(f"port {port.number} (line {port.line})" for port in ports)
        lines.append(f"    piece on {where_on(layer, point)}: {held}")
    return lines, False


def check_view(lef_path, gds_path, layers):
    """Lines about each macro of one LEF file against its GDS, and whether all pass."""
    macros = read_lef(lef_path, layers)
    lines, passed = [], True
    for macro in macros.values():
        where = f"{lef_path} line {macro.line}"
        layout, extractor, regions, flat = read_layout(gds_path, macro.name, layers, where)
        judged = single = 0
        for pin in macro.pins.values():
            if pin.mustjoin is not None:
                lines.append(f"  PASS {macro.name} {pin.name}: MUSTJOIN {pin.mustjoin}, joined outside the macro")
            if len(pin.ports) == 1:
                single += 1
                continue
            pin_lines, pin_passed = judge_pin(macro, pin, layout, extractor, regions, flat)
            lines.extend(pin_lines)
            passed = passed and pin_passed
            judged += 1
        lines.append(f"  {macro.name}: {len(macro.pins)} pins, {judged} with more than one port judged, "
                     f"{single} with one port not judged")
    return lines, passed


def view_pair(text):
    lef, separator, gds = text.partition("=")
    if not separator or not lef or not gds:
        raise argparse.ArgumentTypeError(f"{text!r} is not LEF=GDS")
    return Path(lef), Path(gds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.lef_joins",
                                     description="Check that the ports of each multi-port LEF pin are joined by "
                                                 "metal in the layout.")
    parser.add_argument("--view", type=view_pair, action="append", required=True, metavar="LEF=GDS",
                        help="a LEF file and the GDS that it abstracts")
    parser.add_argument("--map", type=Path, default=None,
                        help="layer map of the kit (default: $PDK_ROOT/" + str(MAP_PATH) + ")")
    args = parser.parse_args(argv)

    passed = True
    try:
        if args.map is None:
            if not os.environ.get("PDK_ROOT"):
                raise JoinError("PDK_ROOT is not set and no --map is given")
            args.map = Path(os.environ["PDK_ROOT"]) / MAP_PATH
        layers = read_map(args.map)
        for lef_path, gds_path in args.view:
            print(f"{lef_path} against {gds_path}", flush=True)
            lines, view_passed = check_view(lef_path, gds_path, layers)
            print("\n".join(lines), flush=True)
            passed = passed and view_passed
    except JoinError as error:
        print(f"lef joins: error: {error}", file=sys.stderr)
        return 2

    print(f"lef joins: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
