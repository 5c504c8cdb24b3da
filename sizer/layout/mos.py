"""MOS device chains on SG13G2"""

from dataclasses import dataclass, field

from sizer.layout.rules import ACTIV, CONT, GATPOLY, METAL1, PSD, RULES, on_grid, snap, snap_up, span

R = RULES

# Metal1 stub wide enough to carry a Via1 with its side enclosure
STUB_WIDTH = R["V1.a"] + 2 * R["V1.c"]

# half height of a diffusion that holds one contact
CONTACT_HALF = R["Cnt.a"] / 2 + R["Cnt.c"]

# half width of the poly around a gate's contact
PAD_HALF = R["Cnt.a"] / 2 + R["Cnt.d"]


@dataclass(frozen=True)
class Gate:
    name: str
    w: float
    l: float

    @property
    def pad_half(self):
        return max(PAD_HALF, self.l / 2)


def pad_span(x, length):
    """Left and right edge of the poly around a contact on a gate centred on x."""
    left, right = span(x, length)
    return min(left, x - PAD_HALF), max(right, x + PAD_HALF)


@dataclass
class Chain:
    """Devices in series on one Activ, drawn with the channel centre line at y = 0."""

    kind: str
    gates: list
    contacted: list
    pad_side: int
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    diffusion_x: list = field(default_factory=list)
    contact_span: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    cap_y: list = field(default_factory=list)
    centre_y: float = 0.0
    pad_contact_y: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        self.rects.setdefault(layer, []).append(
            (on_grid(min(x0, x1)), on_grid(min(y0, y1)), on_grid(max(x0, x1)), on_grid(max(y0, y1))))

    @property
    def activ_box(self):
        boxes = self.rects[ACTIV]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def moved(self, dx, dy, mirror=False):
        """Return a copy shifted by (dx, dy), mirrored about y = 0 first if asked."""
        sign = -1 if mirror else 1
        out = Chain(self.kind, self.gates, self.contacted, self.pad_side * sign)
        for layer, boxes in self.rects.items():
            for x0, y0, x1, y1 in boxes:
                out.add(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)
        out.labels = [(text, x + dx, sign * y + dy) for text, x, y in self.labels]
        out.diffusion_x = [None if x is None else snap(x + dx) for x in self.diffusion_x]
        out.contact_span = [None if s is None else
                            tuple(sorted((snap(sign * s[0] + dy), snap(sign * s[1] + dy))))
                            for s in self.contact_span]
        out.gate_x = [snap(x + dx) for x in self.gate_x]
        out.cap_y = [tuple(sorted((snap(sign * y0 + dy), snap(sign * y1 + dy)))) for y0, y1 in self.cap_y]
        out.centre_y = snap(sign * self.centre_y + dy)
        out.pad_contact_y = [None if y is None else snap(sign * y + dy) for y in self.pad_contact_y]
        return out


def contact_distance(gate):
    """Centre distance from a gate to the contact beside it."""
    by_stub = STUB_WIDTH + R["M1.b"]
    by_poly = gate.l / 2 + R["Cnt.f"] + R["Cnt.a"] / 2
    by_pad = gate.pad_half + R["Gat.d"] + CONTACT_HALF
    return snap_up(max(by_stub, by_poly, by_pad))


def gate_pitch(left, right):
    """Centre distance of two gates with an uncontacted diffusion between them."""
    by_pad = left.pad_half + right.pad_half + R["Gat.b"]
    by_stub = STUB_WIDTH + R["M1.b"]
    by_step = 0.0
    if left.w != right.w:
        wide, narrow = (left, right) if left.w > right.w else (right, left)
        by_step = wide.l / 2 + R["Act.c"] + R["Gat.d"] + narrow.pad_half
    return snap_up(max(by_pad, by_stub, by_step))


def step_x(left_x, left, right_x, right):
    """Where the Activ between two uncontacted gates changes width."""
    if left.w == right.w:
        return snap((left_x + right_x) / 2)
    if left.w > right.w:
        return span(left_x, left.l)[1] + R["Act.c"]
    return span(right_x, right.l)[0] - R["Act.c"]


def contact_rows(height):
    """Number of contacts that fit in a column of the given diffusion height."""
    pitch = R["Cnt.a"] + R["Cnt.b"]
    usable = height - 2 * R["Cnt.c"]
    return max(1, int((usable - R["Cnt.a"]) / pitch + 1e-9) + 1)


def chain(kind, gates, contacted=None, pad_side=1, pad_sides=None):
    """Draw a series chain of gates; both ends are contacted, inner diffusions as asked."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown device kind {kind!r}")
    if pad_sides is None:
        pad_sides = [pad_side] * len(gates)
    if len(pad_sides) != len(gates) or any(s not in (-1, 0, 1) for s in pad_sides):
        raise ValueError("a chain needs one pad side of -1, 0 or 1 per gate")
    if contacted is None:
        contacted = [True] * (len(gates) + 1)
    if len(contacted) != len(gates) + 1 or not (contacted[0] and contacted[-1]):
        raise ValueError("a chain needs one flag per diffusion and contacted ends")
    out = Chain(kind, list(gates), list(contacted), pad_side)

    # place diffusions and gates along x
    x = CONTACT_HALF
    out.diffusion_x.append(x)
    for i, gate in enumerate(gates):
        if i == 0 or contacted[i]:
            x += contact_distance(gate)
        else:
            x += gate_pitch(gates[i - 1], gate)
        out.gate_x.append(snap(x))
        if contacted[i + 1]:
            x += contact_distance(gate)
            out.diffusion_x.append(snap(x))
        else:
            out.diffusion_x.append(None)

    # draw the channel strip of each gate out to its neighbours
    for i, gate in enumerate(gates):
        gx = out.gate_x[i]
        if contacted[i]:
            left = out.diffusion_x[i]
        else:
            left = step_x(out.gate_x[i - 1], gates[i - 1], gx, gate)
        if contacted[i + 1]:
            right = out.diffusion_x[i + 1]
        else:
            right = step_x(gx, gate, out.gate_x[i + 1], gates[i + 1])
        bottom, top = span(0.0, gate.w)
        out.add(ACTIV, left, bottom, right, top)

    # draw contacted diffusions with a contact column and its Metal1
    for i, cx in enumerate(out.diffusion_x):
        if cx is None:
            out.contact_span.append(None)
            continue
        widths = [g.w for g in gates[max(0, i - 1):i + 1]]
        height = snap_up(max([2 * CONTACT_HALF] + widths))
        bottom, top = span(0.0, height)
        out.add(ACTIV, cx - CONTACT_HALF, bottom, cx + CONTACT_HALF, top)
        rows = contact_rows(height)
        pitch = R["Cnt.a"] + R["Cnt.b"]
        first = -(rows - 1) * pitch / 2
        for k in range(rows):
            cy = first + k * pitch
            out.add(CONT, cx - R["Cnt.a"] / 2, cy - R["Cnt.a"] / 2,
                    cx + R["Cnt.a"] / 2, cy + R["Cnt.a"] / 2)
        low = first - R["Cnt.a"] / 2 - R["M1.c1"]
        high = -first + R["Cnt.a"] / 2 + R["M1.c1"]
        out.add(METAL1, cx - STUB_WIDTH / 2, low, cx + STUB_WIDTH / 2, high)
        out.contact_span.append((snap(low), snap(high)))

    # draw each gate with its end cap on one side and its contact pad on the other
    for i, gate in enumerate(gates):
        gx = out.gate_x[i]
        left, right = span(gx, gate.l)
        bottom, top = span(0.0, gate.w)
        caps = (bottom - R["Gat.c"], top + R["Gat.c"])
        out.cap_y.append(caps)
        s = pad_sides[i]

        # leave a gate without a pad with end caps on both sides, for the cell to extend
        if s == 0:
            out.add(GATPOLY, left, caps[0], right, caps[1])
            out.pad_contact_y.append(None)
            out.labels.append((gate.name, gx, 0.0))
            continue
        pad_low = (top if s > 0 else bottom) + s * R["Gat.d"]
        pad_high = pad_low + s * (R["Cnt.a"] + 2 * R["Cnt.d"])
        out.add(GATPOLY, left, caps[0] if s > 0 else caps[1], right, pad_low)
        pad_left, pad_right = pad_span(gx, gate.l)
        out.add(GATPOLY, pad_left, pad_low, pad_right, pad_high)
        cy = pad_low + s * (R["Cnt.d"] + R["Cnt.a"] / 2)
        out.add(CONT, gx - R["Cnt.a"] / 2, cy - R["Cnt.a"] / 2,
                gx + R["Cnt.a"] / 2, cy + R["Cnt.a"] / 2)
        out.pad_contact_y.append(snap(cy))
        out.add(METAL1, gx - STUB_WIDTH / 2, cy - R["Cnt.a"] / 2 - R["M1.c1"],
                gx + STUB_WIDTH / 2, cy + R["Cnt.a"] / 2 + R["M1.c1"])
        out.labels.append((gate.name, gx, 0.0))

    # cover a pMOS chain with pSD
    if kind == "pmos":
        x0, y0, x1, y1 = out.activ_box
        grow = R["pSD.i"]
        out.add(PSD, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    return out
