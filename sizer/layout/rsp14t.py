"""RSP-14T cell layout"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from sizer.layout.mos import CONTACT_HALF, STUB_WIDTH, Gate, chain, pad_span
from sizer.layout.rules import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT,
                                METAL2, METAL2_PIN, METAL2_TEXT, METAL3, METAL3_PIN,
                                METAL3_TEXT, NWELL, PRBOUNDARY, PSD, RULES, TEXT, VIA1,
                                VIA2, GridError, on_grid, snap, snap_up, span)
from sizer.sizing import SizingError, load_sizing
from sizer.topology import CONNECTIONS, PORTS

R = RULES
CELL = "rsp14t"

# least Activ gap between the nMOS and pMOS rows and between the two nMOS chains,
# from the separation limits
CHANNEL = 1.5
SEPARATION = 1.5

RAIL_WIDTH = 0.30
STRAP_WIDTH = R["M1.a"]

# a via with its metal above and below
VIA_HALF = R["V1.a"] / 2
LANDING_HALF = VIA_HALF + R["V1.c1"]

# a gate pad: poly around one contact, Metal1 tall enough to carry a via
PAD_POLY_HALF = R["Cnt.a"] / 2 + R["Cnt.d"]
PAD_METAL_HALF = LANDING_HALF

# a tie is one contact wide and tall enough for the Activ area rule; the pSD around a
# substrate tie grows to meet the pSD area rule
TIE_WIDTH = 2 * CONTACT_HALF
TIE_HEIGHT = snap_up(R["Act.d"] / TIE_WIDTH)
TIE_PSD_GROW = 0.10

# least Metal1 stub and Metal2 bar for the area rules
MIN_STUB = snap_up(R["M1.d"] / STUB_WIDTH)
MIN_BAR = snap_up(R["Mn.d"] / R["Mn.a"])

# half the space rule of each layer that meets the cell edge, so that mirrored cells abut
EDGE_MARGIN = snap_up(R["Act.b"] / 2)

# half the pSD space rule: a side of the pSD that stands closer than this to a cell edge is
# taken out to the edge, where it merges with the mirrored neighbour's
PSD_EDGE = snap_up(R["pSD.b"] / 2)

# a well tie's centre from the cell edge, where the well ends, and the least pSD inset
# beside it
TIE_INSET = snap_up(R["NW.e"] + TIE_WIDTH / 2)
PSD_INSET = snap_up(TIE_INSET + max(R["Cnt.a"] / 2 + R["Cnt.g1"], TIE_WIDTH / 2 + R["pSD.d1"]))


class LayoutError(RuntimeError):
    pass


class Drawing:
    """Shapes of the cell, with the metal layers kept by net for a spacing check."""

    def __init__(self, name=CELL):
        self.cell = gdstk.Cell(name)
        self.metal = {METAL1: [], METAL2: [], METAL3: []}
        self.net_labels = set()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (on_grid(min(x0, x1)), on_grid(min(y0, y1)), on_grid(max(x0, x1)), on_grid(max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if layer in self.metal:
            if net is None:
                raise LayoutError(f"metal on {layer} drawn without a net")
            self.metal[layer].append((net, box))

    def chain(self, placed):
        """Draw a placed chain but its Metal1 and pSD, which the cell draws over whole rows."""
        for gate in placed.gates:
            if CONNECTIONS[gate.name][0] != placed.kind:
                raise LayoutError(f"{gate.name} is drawn in a {placed.kind} chain, "
                                  f"but the connection table makes it {CONNECTIONS[gate.name][0]}")
        for layer, boxes in placed.rects.items():
            if layer in (METAL1, PSD):
                continue
            for box in boxes:
                self.rect(layer, *box)
        for text, x, y in placed.labels:
            self.label(TEXT, text, x, y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
        if layer in (METAL1_TEXT, METAL2_TEXT, METAL3_TEXT):
            self.net_labels.add(text)

    def contact(self, x, y):
        half = R["Cnt.a"] / 2
        self.rect(CONT, x - half, y - half, x + half, y + half)

    def via1(self, x, y, net):
        # land the via on upright metal: side enclosure left and right, endcaps above and below
        self.rect(VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        self.rect(METAL1, x - STUB_WIDTH / 2, y - LANDING_HALF, x + STUB_WIDTH / 2, y + LANDING_HALF, net)
        self.rect(METAL2, x - R["Mn.a"] / 2, y - LANDING_HALF, x + R["Mn.a"] / 2, y + LANDING_HALF, net)

    def via2(self, x, y, net, bar=0):
        """Via2 with its landings; a stacked via's Metal2 runs a bar towards bar's sign."""
        half = R["V2.a"] / 2
        landing = half + R["V2.c1"]
        self.rect(VIA2, x - half, y - half, x + half, y + half)
        self.rect(METAL2, x - R["Mn.a"] / 2, y - landing, x + R["Mn.a"] / 2, y + landing, net)
        if bar:
            end = x - bar * landing + bar * MIN_BAR
            self.rect(METAL2, x - bar * landing, y - R["Mn.a"] / 2, end, y + R["Mn.a"] / 2, net)
        self.rect(METAL3, x - R["Mn.a"] / 2, y - landing, x + R["Mn.a"] / 2, y + landing, net)

    def wire(self, layer, points, width, net):
        """A path of horizontal and vertical segments, each drawn as a rectangle."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise LayoutError(f"{net} wire segment {(xa, ya)} to {(xb, yb)} is not straight")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half, net)

    def pad(self, x, y, length, net):
        """A gate contact pad centred on (x, y) on a gate of the given length."""
        left, right = pad_span(x, length)
        self.rect(GATPOLY, left, y - PAD_POLY_HALF, right, y + PAD_POLY_HALF)
        self.contact(x, y)
        self.rect(METAL1, x - STUB_WIDTH / 2, y - PAD_METAL_HALF,
                  x + STUB_WIDTH / 2, y + PAD_METAL_HALF, net)

    def check_spacing(self):
        """Refuse two nets' metal closer than the layer's space rule."""
        for layer, space in ((METAL1, R["M1.b"]), (METAL2, R["Mn.b"]), (METAL3, R["Mn.b"])):
            shapes = self.metal[layer]
            for i, (net_a, a) in enumerate(shapes):
                for net_b, b in shapes[i + 1:]:
                    if net_a == net_b:
                        continue
                    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
                    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
                    gap = (dx * dx + dy * dy) ** 0.5
                    overlap = a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]
                    if overlap or gap < space - 1e-9:
                        raise LayoutError(
                            f"{net_a} and {net_b} metal {layer} {gap:.3f} um apart at {a} and {b}")


@dataclass
class Placement:
    """Chains placed in the cell and the heights of the routing levels."""

    chains: dict
    width: float
    height: float
    levels: dict = field(default_factory=dict)


def gates_of(sizing, *names):
    return [Gate(n, sizing.devices[n].w_um, sizing.devices[n].l_um) for n in names]


def half_height(placed):
    """Reach of a chain's Activ from its centre line, on the side that reaches further."""
    box = placed.activ_box
    return max(placed.centre_y - box[1], box[3] - placed.centre_y)


def stub_reach(placed):
    """Largest distance of a contact's Metal1 from the chain's centre line."""
    spans = [s for s in placed.contact_span if s is not None]
    return max(max(-low, high) for low, high in spans)


def gate_length(placed, name):
    for gate in placed.gates:
        if gate.name == name:
            return gate.l
    raise LayoutError(f"{name} is not in the chain")


def gate_x(placed, name):
    return placed.gate_x[[g.name for g in placed.gates].index(name)]


def activ_gap(a, b):
    """Edge-to-edge distance of two Activ boxes."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


def shifted(placed, x):
    return placed.moved(x - placed.activ_box[0], 0.0)


def place(sizing):
    """Place the chains in three rows and find the routing levels between them."""

    # draw the chains at y = 0: nMOS row, pMOS row B (lower) and row A (upper)
    gate = lambda *names: gates_of(sizing, *names)
    chains = {
        "n_left": chain("nmos", gate("N5", "N2", "N3"), pad_sides=[-1, 0, 0]),
        "n_right": chain("nmos", gate("N0", "N1", "N4"), pad_sides=[0, 0, -1]),
        "p4": chain("pmos", gate("P4"), pad_sides=[0]),
        "p1": chain("pmos", gate("P1"), pad_sides=[0]),
        "p5": chain("pmos", gate("P5"), pad_sides=[0]),
        "p2": chain("pmos", gate("P2"), pad_sides=[0]),
        "p0": chain("pmos", gate("P0"), pad_sides=[0]),
        "p3": chain("pmos", gate("P3"), pad_sides=[0]),
        "p6": chain("pmos", gate("P6"), pad_sides=[0]),
        "p7": chain("pmos", gate("P7"), pad_sides=[0]),
    }

    # place the nMOS row: the gap keeps N0 from N2 and N5, and N3 from N1 and N4, and
    # widens when P1 and P5 need more room between P4 and P2 in row B
    c = chains
    widths = {name: ch.activ_box[2] - ch.activ_box[0] for name, ch in c.items()}
    row_b = (c["p4"].activ_box[2] - c["p4"].gate_x[0] + R["Act.b"] + widths["p1"] + R["Act.b"]
             + widths["p5"] + R["Act.b"] + c["p2"].gate_x[0] - c["p2"].activ_box[0])
    c["n_left"] = shifted(c["n_left"], EDGE_MARGIN)
    n2_inside = c["n_left"].activ_box[2] - gate_x(c["n_left"], "N2")
    n1_inside = gate_x(c["n_right"], "N1") - c["n_right"].activ_box[0]
    gap = snap_up(max(SEPARATION, row_b - n2_inside - n1_inside))
    c["n_right"] = shifted(c["n_right"], snap(c["n_left"].activ_box[2] + gap))

    # stand P4 on N2's gate and P2 on N1's gate, so that each pair shares one poly column
    c["p4"] = c["p4"].moved(gate_x(c["n_left"], "N2") - c["p4"].gate_x[0], 0.0)
    c["p2"] = c["p2"].moved(gate_x(c["n_right"], "N1") - c["p2"].gate_x[0], 0.0)

    # centre P1 and P5 between them with their S0 and S1 diffusions facing
    middle = (c["p4"].activ_box[2] + c["p2"].activ_box[0]) / 2
    left = snap(middle - (widths["p1"] + R["Act.b"] + widths["p5"]) / 2)
    c["p1"] = shifted(c["p1"], left)
    c["p5"] = shifted(c["p5"], snap(c["p1"].activ_box[2] + R["Act.b"]))
    if c["p1"].activ_box[0] < c["p4"].activ_box[2] + R["Act.b"] - 1e-6 or \
            c["p5"].activ_box[2] > c["p2"].activ_box[0] - R["Act.b"] + 1e-6:
        raise LayoutError("P1 and P5 do not fit between P4 and P2 in row B")

    # stand P3 on P1's gate and P6 on P5's gate in row A, P0 and P7 outside them
    c["p3"] = c["p3"].moved(c["p1"].gate_x[0] - c["p3"].gate_x[0], 0.0)
    c["p6"] = c["p6"].moved(c["p5"].gate_x[0] - c["p6"].gate_x[0], 0.0)
    if c["p6"].activ_box[0] < c["p3"].activ_box[2] + R["Act.b"] - 1e-9:
        raise LayoutError("P3 and P6 overlap in row A")
    c["p0"] = shifted(c["p0"], snap(c["p3"].activ_box[0] - R["Act.b"]
                                    - (c["p0"].activ_box[2] - c["p0"].activ_box[0])))
    c["p7"] = shifted(c["p7"], snap(c["p6"].activ_box[2] + R["Act.b"]))

    # keep P3 from P2 and P6 from P4 across the two rows
    for near, far in (("p3", "p2"), ("p6", "p4")):
        dx = activ_gap(c[near].activ_box[:1] + (0,) + c[near].activ_box[2:3] + (0,),
                       c[far].activ_box[:1] + (0,) + c[far].activ_box[2:3] + (0,))
        if dx < SEPARATION:
            raise LayoutError(f"{near.upper()} stands {dx:.3f} um across from {far.upper()}")

    # leave room for a well tie between the pSD and each end of the cell
    p_boxes = [ch.activ_box for name, ch in c.items() if not name.startswith("n_")]
    shift = snap_up(max(0.0, PSD_INSET - (min(b[0] for b in p_boxes) - R["pSD.i"])))
    if shift:
        c = {name: ch.moved(shift, 0.0) for name, ch in c.items()}
        p_boxes = [ch.activ_box for name, ch in c.items() if not name.startswith("n_")]
    width = snap_up(max(max(ch.activ_box[2] for ch in c.values()) + EDGE_MARGIN,
                        max(b[2] for b in p_boxes) + R["pSD.i"] + PSD_INSET))

    levels = stack_levels(c)
    height = levels.pop("height")
    placed = {name: ch.moved(0.0, levels[row_of(name)]) for name, ch in c.items()}
    return Placement(placed, width, height, levels)


def row_of(name):
    if name.startswith("n_"):
        return "y_n"
    return "y_a" if name in ("p0", "p3", "p6", "p7") else "y_b"


def stack_levels(c):
    """Heights of the rows and of the Metal1 levels in the channels, bottom to top."""
    n_row = [c["n_left"], c["n_right"]]
    b_row = [c["p4"], c["p1"], c["p5"], c["p2"]]
    a_row = [c["p0"], c["p3"], c["p6"], c["p7"]]
    n_half = max(half_height(ch) for ch in n_row)
    b_half = max(half_height(ch) for ch in b_row)
    a_half = max(half_height(ch) for ch in a_row)
    # vias sit on the contacts of every row, so their landings count with the stubs
    n_reach = max([stub_reach(ch) for ch in n_row] + [LANDING_HALF, MIN_STUB / 2])
    b_reach = max([stub_reach(ch) for ch in b_row] + [LANDING_HALF, MIN_STUB / 2])
    a_reach = max([stub_reach(ch) for ch in a_row] + [LANDING_HALF, MIN_STUB / 2])
    b_cap = max(high - ch.centre_y for ch in b_row for _, high in ch.cap_y)
    a_cap = max(ch.centre_y - low for ch in a_row for low, _ in ch.cap_y)
    level_pitch = 2 * PAD_METAL_HALF + R["M1.b"]
    pad_clear = PAD_POLY_HALF + R["Gat.d"]

    # word-line landings under the nMOS row, clear of the VSS rail and the row's contacts
    y_land = RAIL_WIDTH + R["M1.b"] + LANDING_HALF
    word_pads = [ch.pad_contact_y[i] for ch in n_row for i in range(len(ch.gates))
                 if ch.pad_contact_y[i] is not None]
    y_n = snap_up(max(y_land + LANDING_HALF + R["M1.b"] + n_reach,
                      RAIL_WIDTH + R["M1.b"] + PAD_METAL_HALF - min(word_pads)))
    y_land = snap(y_n - n_reach - R["M1.b"] - LANDING_HALF)

    # Q, QB and S0 levels in the channel, then row B at least the channel above the nMOS row
    y_q = snap_up(max(y_n + n_half + pad_clear, y_n + n_reach + R["M1.b"] + PAD_METAL_HALF))
    y_qb = y_q + level_pitch
    y_s0 = y_qb + level_pitch
    y_b = snap_up(max(y_s0 + pad_clear + b_half, y_s0 + PAD_METAL_HALF + R["M1.b"] + b_reach,
                      y_n + n_half + CHANNEL + b_half))

    # spread the slack between Q and QB, which move in opposite directions
    slack = y_b - (snap_up(max(y_s0 + pad_clear + b_half,
                               y_s0 + PAD_METAL_HALF + R["M1.b"] + b_reach)))
    y_qb = snap(y_qb + slack / 2)
    y_s0 = snap(y_s0 + slack)

    # the level between the pMOS rows, then row A and the VDD rail
    # pads between the pMOS rows face the other row's gate ends
    y_s1 = snap_up(max(y_b + b_half + pad_clear, y_b + b_reach + R["M1.b"] + PAD_METAL_HALF,
                       y_b + b_cap + R["Gat.b"] + PAD_POLY_HALF))
    y_a = snap_up(max(y_s1 + pad_clear + a_half, y_s1 + PAD_METAL_HALF + R["M1.b"] + a_reach,
                      y_s1 + PAD_POLY_HALF + R["Gat.b"] + a_cap))
    height = snap_up(max(max(y_a + a_reach, y_a + TIE_HEIGHT / 2) + R["M1.b"] + RAIL_WIDTH,
                         y_a + a_half + R["NW.c"], y_a + TIE_HEIGHT / 2 + R["NW.e"]))
    return {"y_n": y_n, "y_land": y_land, "y_q": y_q, "y_qb": y_qb, "y_s0": y_s0,
            "y_b": y_b, "y_s1": y_s1, "y_a": y_a, "height": height}


def draw_devices(d, placement):
    for placed in placement.chains.values():
        d.chain(placed)


def contact_stub(d, placed, index, net, low=None, high=None):
    """Metal1 over a contact column, stretched to the given heights."""
    x = placed.diffusion_x[index]
    span_low, span_high = placed.contact_span[index]
    low = span_low if low is None else min(low, span_low)
    high = span_high if high is None else max(high, span_high)
    short = MIN_STUB - (high - low)
    if short > 0:
        low, high = low - snap_up(short / 2), high + snap_up(short / 2)
    d.rect(METAL1, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high, net)
    return x


def gate_ends(placed, name):
    """x of a gate and the y of its two poly ends."""
    i = [g.name for g in placed.gates].index(name)
    low, high = placed.cap_y[i]
    return placed.gate_x[i], low, high, placed.gates[i].l


def poly_to(d, placed, name, y, net):
    """Extend a gate's poly to a pad at height y."""
    x, low, high, length = gate_ends(placed, name)
    left, right = span(x, length)
    d.rect(GATPOLY, left, min(y, low), right, max(y, high))
    d.pad(x, y, length, net)
    return x


def column(d, lower, lower_name, upper, upper_name):
    """Join two gates stacked in one column with poly."""
    x, _, low_top, low_length = gate_ends(lower, lower_name)
    x_up, up_bottom, _, up_length = gate_ends(upper, upper_name)
    if abs(x - x_up) > 1e-6:
        raise LayoutError(f"{lower_name} and {upper_name} are not in one column")
    left, right = span(x, max(R["Gat.a"], min(low_length, up_length)))
    d.rect(GATPOLY, left, low_top, right, up_bottom)
    return x


def route_storage(d, p):
    """Q and QB on two straps in the channel, S0 and S1 across the centre of row B."""
    c, lv = p.chains, p.levels
    n_left, n_right = c["n_left"], c["n_right"]

    # share the inverter columns: N2 with P4 on QB, N1 with P2 on Q
    x_qb_column = column(d, n_left, "N2", c["p4"], "P4")
    x_q_column = column(d, n_right, "N1", c["p2"], "P2")
    d.pad(x_qb_column, lv["y_qb"], gate_length(n_left, "N2"), "QB")
    d.pad(x_q_column, lv["y_q"], gate_length(n_right, "N1"), "Q")

    # Q: the two drains straight down and up to the strap, the strap to N3 and the Q column
    x_q = n_left.diffusion_x[1]
    x_q_up = c["p4"].diffusion_x[0]
    contact_stub(d, n_left, 1, "Q", high=lv["y_q"] + STRAP_WIDTH / 2)
    contact_stub(d, c["p4"], 0, "Q", low=lv["y_q"], high=lv["y_s1"] + STRAP_WIDTH / 2)
    x_n3 = poly_to(d, n_left, "N3", lv["y_q"], "Q")
    d.wire(METAL1, [(min(x_q, x_q_up), lv["y_q"]), (x_q_column, lv["y_q"])], STRAP_WIDTH, "Q")
    if not x_q < x_n3 < x_q_column:
        raise LayoutError("N3's pad is not on the Q strap")

    # QB: the mirror, with its strap one level up
    x_qb = n_right.diffusion_x[2]
    x_qb_up = c["p2"].diffusion_x[1]
    contact_stub(d, n_right, 2, "QB", high=lv["y_qb"] + STRAP_WIDTH / 2)
    contact_stub(d, c["p2"], 1, "QB", low=lv["y_qb"], high=lv["y_s1"] + STRAP_WIDTH / 2)
    x_n0 = poly_to(d, n_right, "N0", lv["y_qb"], "QB")
    d.wire(METAL1, [(x_qb_column, lv["y_qb"]), (max(x_qb, x_qb_up), lv["y_qb"])], STRAP_WIDTH, "QB")
    if not x_qb_column < x_n0 < x_qb:
        raise LayoutError("N0's pad is not on the QB strap")

    # P0 and P7 in row A take Q and QB from the drain lines, below row A
    x_p0 = poly_to(d, c["p0"], "P0", lv["y_s1"], "Q")
    d.wire(METAL1, [(x_q_up, lv["y_s1"]), (x_p0, lv["y_s1"])], STRAP_WIDTH, "Q")
    x_p7 = poly_to(d, c["p7"], "P7", lv["y_s1"], "QB")
    d.wire(METAL1, [(x_p7, lv["y_s1"]), (x_qb_up, lv["y_s1"])], STRAP_WIDTH, "QB")

    # S0: Metal2 up from N3's drain, then Metal1 under row B to its drain and P5's pad
    x_s0_n = n_left.diffusion_x[3]
    x_s0_b = c["p1"].diffusion_x[1]
    contact_stub(d, n_left, 3, "S0")
    d.via1(x_s0_n, lv["y_n"], "S0")
    d.wire(METAL2, [(x_s0_n, lv["y_n"]), (x_s0_n, lv["y_s0"])], R["Mn.a"], "S0")
    d.via1(x_s0_n, lv["y_s0"], "S0")
    contact_stub(d, c["p1"], 1, "S0", low=lv["y_s0"])
    x_p5 = poly_to(d, c["p5"], "P5", lv["y_s0"], "S0")
    d.wire(METAL1, [(x_s0_n, lv["y_s0"]), (x_p5, lv["y_s0"])], STRAP_WIDTH, "S0")
    column(d, c["p5"], "P5", c["p6"], "P6")

    # S1: Metal2 from N0's drain to row B's S1 diffusion, then Metal1 over row B to P1
    x_s1_n = n_right.diffusion_x[0]
    x_s1_b = c["p5"].diffusion_x[0]
    contact_stub(d, n_right, 0, "S1")
    d.via1(x_s1_n, lv["y_n"], "S1")
    y_jog = snap((lv["y_q"] + lv["y_qb"]) / 2)
    d.wire(METAL2, [(x_s1_n, lv["y_n"]), (x_s1_n, y_jog), (x_s1_b, y_jog), (x_s1_b, lv["y_b"])],
           R["Mn.a"], "S1")
    d.via1(x_s1_b, lv["y_b"], "S1")
    contact_stub(d, c["p5"], 0, "S1", high=lv["y_s1"])
    x_p1, _, p1_top, _ = gate_ends(c["p1"], "P1")
    column(d, c["p1"], "P1", c["p3"], "P3")
    d.pad(x_p1, lv["y_s1"], gate_length(c["p1"], "P1"), "S1")
    d.wire(METAL1, [(x_p1, lv["y_s1"]), (x_s1_b, lv["y_s1"])], STRAP_WIDTH, "S1")

    # label the storage nodes on their straps
    d.label(METAL1_TEXT, "Q", (x_q + x_n3) / 2, lv["y_q"])
    d.label(METAL1_TEXT, "QB", (x_n0 + x_qb) / 2, lv["y_qb"])
    d.label(METAL1_TEXT, "S0", (x_s0_b + x_p5) / 2, lv["y_s0"])
    d.label(METAL1_TEXT, "S1", (x_p1 + x_s1_b) / 2, lv["y_s1"])


def route_stack_nodes(d, p):
    """The four nodes inside the pull-up stacks, between rows A and B."""
    c, lv = p.chains, p.levels

    # a0 and a7 on Metal1 beside the S1 level
    for upper, lower, net in (("p0", "p1", "a0"), ("p7", "p5", "a7")):
        index_up = 1 if upper == "p0" else 0
        index_low = 0 if lower == "p1" else 1
        x_up = contact_stub(d, c[upper], index_up, net, low=lv["y_s1"])
        x_low = contact_stub(d, c[lower], index_low, net, high=lv["y_s1"])
        d.wire(METAL1, [(x_low, lv["y_s1"]), (x_up, lv["y_s1"])], STRAP_WIDTH, net)

    # a3 and a6 cross each other: a3 on Metal2 at the S1 level, a6 on Metal3 above it
    y_mid = snap((lv["y_s1"] + lv["y_a"]) / 2)
    x_a3_up = contact_stub(d, c["p3"], 0, "a3")
    x_a3_low = contact_stub(d, c["p2"], 0, "a3")
    d.via1(x_a3_up, lv["y_a"], "a3")
    d.via1(x_a3_low, lv["y_b"], "a3")
    d.wire(METAL2, [(x_a3_up, lv["y_a"]), (x_a3_up, lv["y_s1"]), (x_a3_low, lv["y_s1"]),
                    (x_a3_low, lv["y_b"])], R["Mn.a"], "a3")

    x_a6_up = contact_stub(d, c["p6"], 1, "a6")
    x_a6_low = contact_stub(d, c["p4"], 1, "a6")
    for x, y in ((x_a6_up, lv["y_a"]), (x_a6_low, lv["y_b"])):
        d.via1(x, y, "a6")
        d.via2(x, y, "a6", bar=1)
    d.wire(METAL3, [(x_a6_up, lv["y_a"]), (x_a6_up, y_mid), (x_a6_low, y_mid),
                    (x_a6_low, lv["y_b"])], R["Mn.a"], "a6")


def route_supplies(d, p):
    """VSS rail on the bottom edge, VDD rail on the top edge, and the ties."""
    c, lv = p.chains, p.levels
    # draw the rails inside the cell, so that mirrored rows abut them into one
    d.rect(METAL1, 0.0, 0.0, p.width, RAIL_WIDTH, "VSS")
    d.rect(METAL1_PIN, 0.0, 0.0, p.width, RAIL_WIDTH)
    d.label(METAL1_TEXT, "VSS", p.width / 2, RAIL_WIDTH / 2)
    d.rect(METAL1, 0.0, p.height - RAIL_WIDTH, p.width, p.height, "VDD")
    d.rect(METAL1_PIN, 0.0, p.height - RAIL_WIDTH, p.width, p.height)
    d.label(METAL1_TEXT, "VDD", p.width / 2, p.height - RAIL_WIDTH / 2)

    # drop the nMOS sources to the VSS rail
    for name, index in (("n_left", 2), ("n_right", 1)):
        contact_stub(d, c[name], index, "VSS", low=0.0)

    # raise the row A sources to the VDD rail
    for name, index in (("p0", 0), ("p3", 1), ("p6", 0), ("p7", 1)):
        contact_stub(d, c[name], index, "VDD", high=p.height)

    # a substrate tie in the nMOS gap and a well tie at each end of row A
    x_sub = snap((c["n_left"].activ_box[2] + c["n_right"].activ_box[0]) / 2)
    draw_tie(d, x_sub, lv["y_n"], substrate=True)
    d.rect(METAL1, x_sub - STUB_WIDTH / 2, 0.0, x_sub + STUB_WIDTH / 2,
           lv["y_n"] + R["Cnt.a"] / 2 + R["M1.c1"], "VSS")
    # stand the well ties outside the pSD, at the cell's two ends inside the well
    psd = psd_box(p)
    for x in (TIE_INSET, snap(p.width - TIE_INSET)):
        gap = max(psd[0] - x, x - psd[2]) - R["Cnt.a"] / 2
        if gap < R["Cnt.g1"] - 1e-9:
            raise LayoutError(f"no room for a well tie at x = {x:.3f} beside the pSD")
        draw_tie(d, x, lv["y_a"], substrate=False)
        d.rect(METAL1, x - STUB_WIDTH / 2, lv["y_a"] - R["Cnt.a"] / 2 - R["M1.c1"],
               x + STUB_WIDTH / 2, p.height, "VDD")


def route_ports(d, p):
    """BL and BLB on Metal2 across the cell's height, WL on Metal3 across its width."""
    c, lv = p.chains, p.levels
    for name, index, net in (("n_left", 0, "BL"), ("n_right", 3, "BLB")):
        x = contact_stub(d, c[name], index, net)
        d.via1(x, lv["y_n"], net)
        d.rect(METAL2, x - R["Mn.a"] / 2, 0.0, x + R["Mn.a"] / 2, p.height, net)
        d.rect(METAL2_PIN, x - R["Mn.a"] / 2, 0.0, x + R["Mn.a"] / 2, p.height)
        d.label(METAL2_TEXT, net, x, p.height / 2)

    # take each access gate's pad down to a via stack clear of the bitline
    x_bl = c["n_left"].diffusion_x[0]
    x_blb = c["n_right"].diffusion_x[3]
    clear = R["Mn.a"] / 2 + R["Mn.b"] + LANDING_HALF
    for name, gate, x_line, sign in (("n_left", "N5", x_bl, 1), ("n_right", "N4", x_blb, -1)):
        placed = c[name]
        i = [g.name for g in placed.gates].index(gate)
        x_pad, y_pad = placed.gate_x[i], placed.pad_contact_y[i]
        x_land = snap(x_line + sign * clear)
        if sign * (x_land - x_pad) < 0:
            x_land = x_pad
        d.rect(METAL1, x_pad - STUB_WIDTH / 2, min(y_pad - R["Cnt.a"] / 2 - R["M1.c1"], lv["y_land"]),
               x_pad + STUB_WIDTH / 2, y_pad + R["Cnt.a"] / 2 + R["M1.c1"], "WL")
        d.wire(METAL1, [(x_pad, lv["y_land"]), (x_land, lv["y_land"])], 2 * LANDING_HALF, "WL")
        d.via1(x_land, lv["y_land"], "WL")
        d.via2(x_land, lv["y_land"], "WL", bar=sign)
    half = R["Mn.a"] / 2
    d.rect(METAL3, 0.0, lv["y_land"] - half, p.width, lv["y_land"] + half, "WL")
    d.rect(METAL3_PIN, 0.0, lv["y_land"] - half, p.width, lv["y_land"] + half)
    d.label(METAL3_TEXT, "WL", p.width / 2, lv["y_land"])


def psd_box(p):
    """One pSD rectangle over every pMOS chain of both rows."""
    boxes = [ch.activ_box for name, ch in p.chains.items() if not name.startswith("n_")]
    grow = R["pSD.i"]
    return (min(b[0] for b in boxes) - grow, min(b[1] for b in boxes) - grow,
            max(b[2] for b in boxes) + grow, max(b[3] for b in boxes) + grow)


def to_edges(box, p, margin):
    """Take each side of a box that stands less than margin inside the cell out to the cell edge."""
    x0, y0, x1, y1 = box
    return (0.0 if x0 < margin - 1e-9 else x0, 0.0 if y0 < margin - 1e-9 else y0,
            p.width if p.width - x1 < margin - 1e-9 else x1,
            p.height if p.height - y1 < margin - 1e-9 else y1)


def draw_well_and_boundary(d, p):
    rows = [p.chains[n] for n in ("p4", "p1", "p5", "p2")]
    well_low = min(ch.activ_box[1] for ch in rows) - R["NW.c"]
    d.rect(NWELL, 0.0, well_low, p.width, p.height)

    # take the pSD out to an edge that it nearly meets: the VDD rail and the well set the
    # cell's height, so wide row A devices can leave the pSD just short of the top edge
    d.rect(PSD, *to_edges(psd_box(p), p, PSD_EDGE))
    d.rect(PRBOUNDARY, 0.0, 0.0, p.width, p.height)


def draw_tie(d, x, y, substrate):
    """A well or substrate tie with one contact, centred on (x, y)."""
    d.rect(ACTIV, x - TIE_WIDTH / 2, y - TIE_HEIGHT / 2, x + TIE_WIDTH / 2, y + TIE_HEIGHT / 2)
    d.contact(x, y)
    if substrate:
        grow = TIE_PSD_GROW
        d.rect(PSD, x - TIE_WIDTH / 2 - grow, y - TIE_HEIGHT / 2 - grow,
               x + TIE_WIDTH / 2 + grow, y + TIE_HEIGHT / 2 + grow)


def build(sizing, name=CELL):
    placement = place(sizing)
    d = Drawing(name)
    draw_devices(d, placement)
    route_storage(d, placement)
    route_stack_nodes(d, placement)
    route_supplies(d, placement)
    route_ports(d, placement)
    draw_well_and_boundary(d, placement)

    d.check_spacing()
    missing = [port for port in PORTS if port not in d.net_labels]
    if missing:
        raise LayoutError(f"port {', '.join(missing)} has no label on metal")
    return d.cell


def write_gds(cell, path):
    """Write one cell into a GDS library in um."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the RSP-14T cell layout.")
    parser.add_argument("--sizing", default="sizing/rsp14t.toml")
    parser.add_argument("--out", default="build/gds/rsp14t.gds")
    parser.add_argument("--cell", default=CELL, help="name of the top cell")
    args = parser.parse_args(argv)

    try:
        cell = build(load_sizing(args.sizing), args.cell)
    except (SizingError, LayoutError, GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = write_gds(cell, args.out)
    box = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == PRBOUNDARY][0]
    (x0, y0), (x1, y1) = box.bounding_box()
    print(f"wrote {out}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
