"""Extracted wiring"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sizer.topology import STORAGE_NODES

# the supplies, and Magic's substrate names: the kit's own and the program's default
GROUND_NAMES = ("vss", "vdd", "sub!", "vsubs")

# device parameters in um and um2
DEVICE_PARAMETERS = {"w": 1e-6, "l": 1e-6, "ad": 1e-12, "as": 1e-12, "pd": 1e-6, "ps": 1e-6}

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w_um: float
    l_um: float
    ad_um2: float
    as_um2: float
    pd_um: float
    ps_um: float


@dataclass(frozen=True)
class Capacitor:
    name: str
    end_a: str
    end_b: str
    farads: float


@dataclass(frozen=True)
class Resistor:
    name: str
    end_a: str
    end_b: str
    ohms: float


def base_name(piece):
    return piece.lower().split("__", 1)[0]


def spice_number(text, unit=1.0):
    match = NUMBER.fullmatch(text)
    if match is None:
        return None

    # divide the scale by the unit first so that 0.13u reads 0.13 in um
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * (scale / unit)


@dataclass(frozen=True)
class Extracted:
    path: Path
    cell: str
    ports: tuple
    devices: list
    resistors: list
    capacitors: list
    nodes: frozenset

    @property
    def internal_capacitors(self):
        return [cap for cap in self.capacitors if base_name(cap.end_a) == base_name(cap.end_b)]

    def _check_node(self, node):
        base = base_name(node)
        if base not in self.nodes:
            raise ExtractionError(f"{self.path}: the netlist has no node {node!r}")
        return base

    def couplings(self, node):
        base = self._check_node(node)

        # sum each other net's share, leaving out capacitors inside the net
        totals = {}
        for cap in self.capacitors:
            a, b = base_name(cap.end_a), base_name(cap.end_b)
            if a == b:
                continue
            if a == base:
                totals[b] = totals.get(b, 0.0) + cap.farads
            elif b == base:
                totals[a] = totals.get(a, 0.0) + cap.farads

        return dict(sorted(totals.items(), key=lambda item: (-item[1], item[0])))

    def wiring_f(self, node):
        return sum(self.couplings(node).values())

    def coupling_f(self, a, b):
        base_a, base_b = self._check_node(a), self._check_node(b)
        if base_a == base_b:
            raise ExtractionError(f"{self.path}: {a!r} and {b!r} are the same net, which has no coupling to itself")
        return self.couplings(base_a).get(base_b, 0.0)

    def ground_f(self, node):
        totals = self.couplings(node)
        return sum(totals.get(name, 0.0) for name in GROUND_NAMES)


def _logical_lines(path, text):
    # join continuation lines, keeping the physical lines of each
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1][1].append(stripped[1:].strip())
            lines[-1][2].append(raw)
        else:
            lines.append((number, [stripped], [raw]))
    return [(number, " ".join(part for part in parts if part).strip(), raws) for number, parts, raws in lines]


def _parse_device(path, number, tokens):
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6 or any("=" not in token for token in tokens[6:]):
        raise ExtractionError(
            f"{path}:{number}: device line needs name, drain, gate, source, bulk, model and then key=value: "
            f"{' '.join(tokens)}"
        )
    name, drain, gate, source, bulk, model = positional

    parameters = {}
    for token in tokens[6:]:
        key, _, text = token.partition("=")
        parameters[key.lower()] = text
    values = {}
    for key, unit in DEVICE_PARAMETERS.items():
        if key not in parameters:
            raise ExtractionError(f"{path}:{number}: device {name} has no {key}=")
        value = spice_number(parameters[key], unit)
        if value is None or value < 0:
            raise ExtractionError(f"{path}:{number}: device {name}: {key}={parameters[key]} is not a size")
        values[key] = value

    return Device(
        name=name, model=model,
        drain=base_name(drain), gate=base_name(gate), source=base_name(source), bulk=base_name(bulk),
        w_um=values["w"], l_um=values["l"], ad_um2=values["ad"], as_um2=values["as"],
        pd_um=values["pd"], ps_um=values["ps"],
    )


def _parse_two_terminal(path, number, tokens, kind):
    if len(tokens) != 4:
        raise ExtractionError(f"{path}:{number}: {kind} line needs name, two nodes and a value: {' '.join(tokens)}")
    name, end_a, end_b, text = tokens
    value = spice_number(text)
    if value is None:
        raise ExtractionError(f"{path}:{number}: {kind} {name} has a value that is not a number: {text}")
    if value < 0:
        raise ExtractionError(f"{path}:{number}: {kind} {name} is negative: {text}")
    if end_a.lower() == end_b.lower():
        raise ExtractionError(f"{path}:{number}: {kind} {name} has both ends on the same piece {end_a}")
    return name, end_a, end_b, value


def read_extracted(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: extracted netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read the extracted netlist ({error})") from None
    if not text.strip():
        raise ExtractionError(f"{path}: extracted netlist is empty")

    cell = None
    ports = ()
    ended = False
    devices, resistors, capacitors = [], [], []
    nodes = set()

    for number, line, _ in _logical_lines(path, text):
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        # take the one subcircuit of a flat netlist
        if keyword == ".subckt":
            if cell is not None:
                raise ExtractionError(f"{path}:{number}: a second .subckt; a flat extracted netlist has one")
            if len(tokens) < 2:
                raise ExtractionError(f"{path}:{number}: .subckt without a name")
            cell, ports = tokens[1], tuple(tokens[2:])
            nodes.update(base_name(port) for port in ports)
            continue
        if keyword == ".ends":
            if cell is None or ended:
                raise ExtractionError(f"{path}:{number}: .ends without an open .subckt")
            ended = True
            continue
        if keyword == ".end" and ended:
            continue
        if cell is None or ended:
            raise ExtractionError(f"{path}:{number}: line outside the .subckt: {line}")

        # parse the elements
        letter = keyword[0]
        if letter == "x":
            device = _parse_device(path, number, tokens)
            devices.append(device)
            nodes.update((device.drain, device.gate, device.source, device.bulk))
        elif letter == "r":
            name, end_a, end_b, ohms = _parse_two_terminal(path, number, tokens, "resistor")
            resistors.append(Resistor(name, end_a, end_b, ohms))
            nodes.update((base_name(end_a), base_name(end_b)))
        elif letter == "c":
            name, end_a, end_b, farads = _parse_two_terminal(path, number, tokens, "capacitor")
            capacitors.append(Capacitor(name, end_a, end_b, farads))
            nodes.update((base_name(end_a), base_name(end_b)))
        else:
            raise ExtractionError(f"{path}:{number}: unparsed line: {line}")

    if cell is None:
        raise ExtractionError(f"{path}: no .subckt in the extracted netlist")
    if not ended:
        raise ExtractionError(f"{path}: .subckt {cell} has no .ends")
    if not devices:
        raise ExtractionError(f"{path}: .subckt {cell} has no devices")

    return Extracted(
        path=path, cell=cell, ports=ports, devices=devices, resistors=resistors,
        capacitors=capacitors, nodes=frozenset(nodes),
    )


def write_scaled_wiring(source, destination, nodes, factor=0.0):
    source, destination = Path(source), Path(destination)
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor < 0:
        raise ExtractionError(f"scale factor {factor!r} is not a finite number of zero or more")
    if destination.resolve() == source.resolve():
        raise ExtractionError(f"{destination}: the copy would overwrite the extracted netlist it is made from")

    # check the nodes against a full parse before copying
    if isinstance(nodes, str):
        nodes = [nodes]
    extracted = read_extracted(source)
    bases = {extracted._check_node(node) for node in nodes}
    if not bases:
        raise ExtractionError("no node given whose wiring to scale")

    out = []
    changed = 0
    for _, line, raws in _logical_lines(source, source.read_text()):
        tokens = line.split()
        is_capacitor = bool(tokens) and tokens[0][0].lower() == "c" and len(tokens) == 4
        if is_capacitor and (base_name(tokens[1]) in bases or base_name(tokens[2]) in bases):
            changed += 1
            if factor > 0:
                out.append(f"{tokens[0]} {tokens[1]} {tokens[2]} {spice_number(tokens[3]) * factor:.9g}")
            continue
        out.extend(raws)

    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join(out) + "\n")
    return changed


def wiring_table(extracted, nodes=None):
    nodes = [node.lower() for node in (nodes or STORAGE_NODES)]
    lines = [
        f"{extracted.path}: {len(extracted.capacitors)} capacitors, "
        f"{len(extracted.internal_capacitors)} inside one net left out",
        f"{'node':<6}{'wiring fF':>10}   largest couplings fF",
    ]
    for node in nodes:
        couplings = list(extracted.couplings(node).items())[:3]
        largest = "  ".join(f"{name.upper()} {farads * 1e15:.2f}" for name, farads in couplings)
        lines.append(f"{node.upper():<6}{extracted.wiring_f(node) * 1e15:>10.2f}   {largest}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer.parasitics", description="wiring of the storage nodes")
    parser.add_argument("netlist", help="extracted netlist, for example build/extracted/rsp14t.spice")
    parser.add_argument("--nodes", nargs="+", default=list(STORAGE_NODES), help="nodes to list (default: Q QB S0 S1)")
    args = parser.parse_args(argv)

    try:
        lines = wiring_table(read_extracted(args.netlist), args.nodes)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
