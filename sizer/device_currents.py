"""Terminal currents of the cell's devices"""

import re
from dataclasses import dataclass

from sizer.parasitics import base_name

# kit devices, each a subcircuit around one PSP instance named N<model>
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
LEAKAGE_NETS = ("VDD", "BL", "BLB")

# PSP reports a p-type device's currents with the sign of an n-type one; its flag
# ctype holds the factor that turns them into currents flowing into the device
CHANNEL_TYPE = {"nmos": 1, "pmos": -1}

# PSP swaps drain and source inside when the drain sits on the source's wrong side,
# and then reports the drain's current as ise and the source's as ide; its flag sdint
# is -1 in that case, so each probe of a drain or source carries its partner as well
PARTNER = {"drain": "source", "source": "drain"}

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?"


class CellNetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    head: list
    body: list
    tail: list
    devices: list


@dataclass(frozen=True)
class Probe:
    device: str
    terminal: str
    net: str
    vector: str
    swapped: str
    interchange: str
    channel: str
    sign: int

    def amperes(self, values):
        # take the partner's current when the model ran with drain and source swapped
        flag = values[self.interchange]
        return self.sign * (values[self.vector] if flag > 0 else values[self.swapped])


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines or lines[-1].lstrip().startswith("*"):
                raise CellNetlistError(f"a continuation line follows no element: {line.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise CellNetlistError(f"a device line has {len(fields)} fields, at least 6 are needed: {line.strip()!r}")
    if any("=" in field for field in fields[1:6]):
        raise CellNetlistError(f"a device line gives a parameter among its nodes or model: {line.strip()!r}")
    model = fields[5].lower()
    if model not in MODELS:
        raise CellNetlistError(f"a device line names no kit device ({', '.join(MODELS)}): {line.strip()!r}")
    return Device(fields[0], *fields[1:5], model)


def read_cell(text):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if re.match(r"\s*\.subckt\b", line, re.I)]
    if not starts:
        raise CellNetlistError("the netlist holds no subcircuit")
    if len(starts) > 1:
        raise CellNetlistError(f"the netlist holds {len(starts)} subcircuits, a flat cell holds one")
    start = starts[0]
    ends = [i for i, line in enumerate(lines) if i > start and re.match(r"\s*\.ends\b", line, re.I)]
    if not ends:
        raise CellNetlistError("the subcircuit has no .ends line")
    end = ends[0]

    header = lines[start].split()
    if len(header) < 2:
        raise CellNetlistError(f"the .subckt line names no cell: {lines[start]!r}")

    # accept only comments outside the subcircuit
    for line in lines[:start] + lines[end + 1:]:
        if line.strip() and not line.lstrip().startswith("*"):
            raise CellNetlistError(f"a line outside the subcircuit is not a comment: {line.strip()!r}")

    # read devices, and pass wiring resistors and capacitors through
    devices = []
    for line in lines[start + 1:end]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        kind = stripped[0].lower()
        if kind == "x":
            devices.append(read_device(stripped))
        elif kind not in "rc":
            raise CellNetlistError(f"a line of the subcircuit is neither a kit device, a resistor nor a capacitor: {stripped!r}")
    if not devices:
        raise CellNetlistError("the subcircuit holds no device")

    return Cell(header[1], tuple(header[2:]), lines[:start + 1], lines[start + 1:end], lines[end:], devices)


def instance_vector(instance, device, name):
    return f"@n.{instance.lower()}.{device.name.lower()}.n{device.model}[{name}]"


def probes(text, nets=LEAKAGE_NETS, instance="xdut"):
    cell = read_cell(text)
    wanted = [net.lower() for net in nets]

    # take every terminal whose piece of net belongs to a wanted net
    found = []
    touched = set()
    for device in cell.devices:
        for terminal in TERMINALS:
            net = base_name(device.net(terminal))
            if net not in wanted:
                continue
            touched.add(net)
            partner = PARTNER.get(terminal, terminal)
            found.append(Probe(
                device.name, terminal, net,
                vector=instance_vector(instance, device, f"i{terminal[0]}e"),
                swapped=instance_vector(instance, device, f"i{partner[0]}e"),
                interchange=instance_vector(instance, device, "sdint"),
                channel=instance_vector(instance, device, "ctype"),
                sign=CHANNEL_TYPE[device.model[-4:]],
            ))

    missing = [net for net, low in zip(nets, wanted) if low not in touched]
    if missing:
        raise CellNetlistError(f"no device terminal is on net {', '.join(missing)}")
    return found


def vectors(found):
    names = []
    for probe in found:
        for name in (probe.vector, probe.swapped, probe.interchange, probe.channel):
            if name not in names:
                names.append(name)
    return names


def print_lines(found):
    return [f"print {name}" for name in vectors(found)]


def read_values(output, found):
    values = {}
    for name in vectors(found):
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.I | re.M)
        matches = pattern.findall(output)
        if len(matches) != 1:
            raise CellNetlistError(f"the output holds {len(matches)} values of {name}, not one")
        if not re.fullmatch(NUMBER, matches[0], re.I):
            raise CellNetlistError(f"{name} is not a number: {matches[0]!r}")
        values[name] = float(matches[0])

    # hold each device's flags to the two values that the model gives them
    for probe in found:
        if values[probe.interchange] not in (1.0, -1.0):
            raise CellNetlistError(f"{probe.interchange} is {values[probe.interchange]:g}, neither 1 nor -1")
        if values[probe.channel] != probe.sign:
            raise CellNetlistError(
                f"{probe.channel} is {values[probe.channel]:g}, but the model name of {probe.device} gives {probe.sign:+d}"
            )
    return values


def sum_amperes(found, values, nets=None):
    chosen = [probe for probe in found if nets is None or probe.net in [net.lower() for net in nets]]
    if not chosen:
        raise CellNetlistError(f"no probe is on net {', '.join(nets or ['(any)'])}")
    return sum(probe.amperes(values) for probe in chosen)
