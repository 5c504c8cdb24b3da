"""Seevinck noise sources in the closed cell"""

from dataclasses import dataclass

from sizer.device_currents import CellNetlistError, read_cell
from sizer.parasitics import base_name
from sizer.topology import STORAGE_NODES

NOISE_PORT = "NOISE"

# the noise lowers what a gate on a stored 1 sees and raises what a gate on a stored 0
# sees, so every source pushes the cell storing Q = 1 towards the flip
POLARITY = {"q": -1, "s1": -1, "qb": 1, "s0": 1}


class SeevinckError(CellNetlistError):
    pass


@dataclass(frozen=True)
class NoiseSource:
    device: str
    gate: str
    node: str
    sign: int

    @property
    def line(self):
        return f"Enoise_{self.device} {self.node} {self.gate} {NOISE_PORT} 0 {self.sign:+d}"


def noise_sources(text):
    cell = read_cell(text)
    # refuse a cell whose nets would merge with the noise port or the nodes behind the sources
    names = {base_name(node) for device in cell.devices for node in (device.drain, device.gate, device.source, device.bulk)}
    names |= {port.lower() for port in cell.ports}
    taken = sorted(name for name in names if name == "noise" or name.startswith("noise_"))
    if taken:
        raise SeevinckError(f"the cell already has net {', '.join(taken)}, which the noise sources would join")

    # give every gate on a storage node its own source; the access devices' gates on WL
    # get none, as WL belongs to the bench and not to the cell's loop
    sources = []
    for device in cell.devices:
        net = base_name(device.gate)
        if net in POLARITY:
            sources.append(NoiseSource(device.name, device.gate, f"noise_{device.name.lower()}", POLARITY[net]))

    driving = {base_name(source.gate) for source in sources}
    missing = [node for node in STORAGE_NODES if node.lower() not in driving]
    if missing:
        raise SeevinckError(f"storage node {', '.join(missing)} drives no gate in the cell")
    return sources


def noise_cell(text):
    sources = noise_sources(text)
    cell = read_cell(text)
    by_device = {source.device: source for source in sources}

    # add the noise port to the end of the port list
    if any("=" in port or port.lower() == "params:" for port in cell.ports):
        raise SeevinckError("the .subckt line carries parameters, after which no port can be added")
    head = cell.head[:-1] + [f"{cell.head[-1].rstrip()} {NOISE_PORT}"]

    # move each gate onto the far side of its source
    body = []
    for line in cell.body:
        fields = line.split()
        source = by_device.get(fields[0]) if fields else None
        if source is None:
            body.append(line)
            continue
        fields[2] = source.node
        body.append(" ".join(fields))
    body.append(f"* noise in series with each gate on Q, QB, S0 and S1, set by the port {NOISE_PORT}")
    body += [source.line for source in sources]

    return "\n".join(head + body + cell.tail) + "\n"
