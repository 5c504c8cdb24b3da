"""RSP-14T cell layout"""

import argparse
import sys
from pathlib import Path

import gdstk

from sizer.layout.mos import CONTACT_HALF, STUB_WIDTH, Gate, chain
from sizer.layout.rules import (ACTIV, CONT, METAL1, METAL1_PIN, METAL1_TEXT,
                                METAL2, METAL2_PIN, METAL2_TEXT, NWELL, PSD,
                                RULES, TEXT, VIA1, snap, snap_up)
from sizer.sizing import SizingError, load_sizing
from sizer.topology import CONNECTIONS, PORTS

R = RULES
CELL = "rsp14t"

# least Activ gap between the rows, from the separation limits
ROW_GAP = 1.5

# horizontal Metal2 tracks, top to bottom. Where stubs of the two rows share an x, the
# top row's track must lie at least two tracks above the bottom row's, because stubs on
# neighbouring tracks end closer than the space rule: S0 over QB (P6 over P4), S1 over Q
# (N0 over N2, P3 over P2) and WL over Q (N4 over N3). S1 lies four tracks above Q.
TRACKS = ("S1", "S0", "WL", "QB", "Q")
TRACK_PITCH = R["Mn.a"] + R["Mn.b"]
TRACK_MARGIN = 0.2

VIA_HALF = R["V1.a"] / 2
VIA_REACH = VIA_HALF + R["V1.c1"]
RAIL_WIDTH = 0.30

# a tie is one contact wide and tall enough for the Activ area rule; the pSD around a
# substrate tie grows to meet the pSD area rule
TIE_WIDTH = 2 * CONTACT_HALF
TIE_HEIGHT = snap_up(R["Act.d"] / TIE_WIDTH)
TIE_PSD_GROW = 0.10


class LayoutError(RuntimeError):
    pass


class Drawing:
    """Shapes of the cell, with Metal1 and Metal2 kept by net for a spacing check."""

    def __init__(self, name=CELL):
        self.cell = gdstk.Cell(name)
        self.metal = {METAL1: [], METAL2: []}
        self.net_labels = set()

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if layer in self.metal:
            if net is None:
                raise LayoutError(f"metal on {layer} drawn without a net")
            self.metal[layer].append((net, box))

    def chain(self, placed):
        """Draw a placed chain but its Metal1, which the routing draws with its nets."""
        for gate in placed.gates:
            if CONNECTIONS[gate.name][0] != placed.kind:
                raise LayoutError(f"{gate.name} is drawn in a {placed.kind} chain, "
                                  f"but the connection table makes it {CONNECTIONS[gate.name][0]}")
        for layer, boxes in placed.rects.items():
            if layer == METAL1:
                continue
            for box in boxes:
                self.rect(layer, *box)
        for text, x, y in placed.labels:
            self.label(TEXT, text, x, y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))
        if layer in (METAL1_TEXT, METAL2_TEXT):
            self.net_labels.add(text)

    def via(self, x, y):
        self.rect(VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def contact(self, x, y):
        half = R["Cnt.a"] / 2
        self.rect(CONT, x - half, y - half, x + half, y + half)

    def check_spacing(self):
        """Refuse two nets' metal closer than the layer's space rule."""
        for layer, space in ((METAL1, R["M1.b"]), (METAL2, R["Mn.b"])):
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


def gates_of(sizing, *names):
    return [Gate(n, sizing.devices[n].w_um, sizing.devices[n].l_um) for n in names]


def activ_right(placed):
    return placed.activ_box[2]


def build(sizing, name=CELL):
    d = Drawing(name)

    # draw the chains in local coordinates: top-row chains are mirrored so their pads face down
    n0 = chain("nmos", gates_of(sizing, "N0"))
    n2n5 = chain("nmos", gates_of(sizing, "N2", "N5"))
    p5p7p6 = chain("pmos", gates_of(sizing, "P5", "P7", "P6"), [True, False, True, True])
    p4 = chain("pmos", gates_of(sizing, "P4"))
    p1p0p3 = chain("pmos", gates_of(sizing, "P1", "P0", "P3"), [True, False, True, True])
    p2 = chain("pmos", gates_of(sizing, "P2"))
    n1n4 = chain("nmos", gates_of(sizing, "N1", "N4"))
    n3 = chain("nmos", gates_of(sizing, "N3"))

    # stack vertically: VSS rail, bottom row, tracks and ties, top row, VDD rail
    def half_height(c):
        box = c.activ_box
        return (box[3] - box[1]) / 2

    def half_gate(c):
        return max(g.w for g in c.gates) / 2

    bottom = [n2n5, p4, p2, n3]
    top = [n0, p5p7p6, p1p0p3, n1n4]

    def contact_reach(c):
        return max(max(-span[0], span[1]) for span in c.contact_span if span is not None)

    # keep the bottom row's contacts clear of the VSS rail and its well and gates above the cell edge
    rail_vss = (0.0, RAIL_WIDTH)
    y_bottom = snap_up(max(
        rail_vss[1] + R["M1.b"] + max(contact_reach(c) for c in bottom),
        max(half_height(c) for c in (p4, p2)) + R["NW.c"],
        max(half_gate(c) for c in bottom) + R["Gat.c"],
    ))
    track_span = (len(TRACKS) - 1) * TRACK_PITCH
    row_pitch = snap_up(max(
        ROW_GAP + max(half_height(c) for c in top) + max(half_height(c) for c in bottom),
        track_span + 2 * TRACK_MARGIN,
    ))
    y_top = snap(y_bottom + row_pitch)
    middle = (y_top + y_bottom) / 2
    track_y = {net: snap(middle + track_span / 2 - i * TRACK_PITCH) for i, net in enumerate(TRACKS)}

    # place the columns from the left
    x1 = snap_up(CONTACT_HALF)
    top_n0 = n0.moved(x1, y_top, mirror=True)
    bot_n2n5 = n2n5.moved(x1, y_bottom)
    # the well steps down round N5, with P4 under the a6 end of the P5-P7-P6 chain
    well_gap = R["NW.d"] + R["NW.c"]
    p4_offset = p5p7p6.diffusion_x[3] - p4.diffusion_x[1]
    x2 = snap_up(max(activ_right(top_n0) + well_gap,
                     activ_right(bot_n2n5) + well_gap - p4_offset))
    top_p5p7p6 = p5p7p6.moved(x2, y_top, mirror=True)
    bot_p4 = p4.moved(x2 + p4_offset, y_bottom)
    x3 = snap_up(activ_right(top_p5p7p6) + R["Act.b"])
    top_p1p0p3 = p1p0p3.moved(x3, y_top, mirror=True)
    bot_p2 = p2.moved(top_p1p0p3.diffusion_x[3] - p2.diffusion_x[1], y_bottom)
    nwell_right = max(activ_right(top_p1p0p3), activ_right(bot_p2)) + R["NW.c"]
    x4 = snap_up(nwell_right + R["NW.d"])
    well_left_top = top_p5p7p6.activ_box[0] - R["NW.c"]
    well_left_bottom = bot_p4.activ_box[0] - R["NW.c"]
    top_n1n4 = n1n4.moved(x4, y_top, mirror=True)
    bot_n3 = n3.moved(top_n1n4.diffusion_x[2] - n3.diffusion_x[1], y_bottom)
    placed = [top_n0, bot_n2n5, top_p5p7p6, bot_p4, top_p1p0p3, bot_p2, top_n1n4, bot_n3]
    for p in placed:
        d.chain(p)
    right = snap_up(max(activ_right(p) for p in placed) + CONTACT_HALF)

    # route each terminal: (placed chain, diffusion or gate, index, net, where)
    terminals = [
        (top_n0, "d", 0, "VSS", "strap"), (top_n0, "g", 0, "QB", "track"), (top_n0, "d", 1, "S1", "track"),
        (bot_n2n5, "d", 0, "VSS", "rail"), (bot_n2n5, "g", 0, "QB", "track"),
        (bot_n2n5, "d", 1, "Q", "track"), (bot_n2n5, "g", 1, "WL", "track"),
        (bot_n2n5, "d", 2, "BL", "port"),
        (top_p5p7p6, "d", 0, "S1", "track"), (top_p5p7p6, "g", 0, "S0", "track"),
        (top_p5p7p6, "g", 1, "QB", "track"), (top_p5p7p6, "d", 2, "VDD", "rail"),
        (top_p5p7p6, "g", 2, "S0", "track"), (top_p5p7p6, "d", 3, "a6", "link"),
        (bot_p4, "d", 0, "Q", "track"), (bot_p4, "g", 0, "QB", "track"), (bot_p4, "d", 1, "a6", "link"),
        (top_p1p0p3, "d", 0, "S0", "track"), (top_p1p0p3, "g", 0, "S1", "track"),
        (top_p1p0p3, "g", 1, "Q", "track"), (top_p1p0p3, "d", 2, "VDD", "rail"),
        (top_p1p0p3, "g", 2, "S1", "track"), (top_p1p0p3, "d", 3, "a3", "link"),
        (bot_p2, "d", 0, "QB", "track"), (bot_p2, "g", 0, "Q", "track"), (bot_p2, "d", 1, "a3", "link"),
        (top_n1n4, "d", 0, "VSS", "strap"), (top_n1n4, "g", 0, "Q", "track"),
        (top_n1n4, "d", 1, "QB", "track"), (top_n1n4, "g", 1, "WL", "track"),
        (top_n1n4, "d", 2, "BLB", "port"),
        (bot_n3, "d", 0, "VSS", "rail"), (bot_n3, "g", 0, "Q", "track"), (bot_n3, "d", 1, "S0", "track"),
    ]

    vdd_low = snap_up(y_top + max(contact_reach(c) for c in top) + R["M1.b"])
    rail_vdd = (vdd_low, vdd_low + RAIL_WIDTH)

    # place well ties under the top row's VDD contacts and substrate ties on the VSS straps
    well_tie_y = snap(y_top - max(half_height(c) for c in (p5p7p6, p1p0p3))
                      - R["pSD.i"] - R["pSD.d1"] - TIE_HEIGHT / 2)
    substrate_tie_y = snap((y_top + y_bottom) / 2)
    ties = {id(top_p5p7p6): {2: well_tie_y}, id(top_p1p0p3): {2: well_tie_y},
            id(top_n0): {0: substrate_tie_y}, id(top_n1n4): {0: substrate_tie_y}}
    vias = {}
    links = {}
    top_row = {id(c) for c in (top_n0, top_p5p7p6, top_p1p0p3, top_n1n4)}
    for placed_chain, what, index, net, where in terminals:
        is_top = id(placed_chain) in top_row
        if what == "d":
            x = placed_chain.diffusion_x[index]
            low, high = placed_chain.contact_span[index]
            tie_y = ties.get(id(placed_chain), {}).get(index)
            if tie_y is not None:
                draw_tie(d, x, tie_y, substrate=(net == "VSS"))
                low = min(low, tie_y - R["Cnt.a"] / 2 - R["M1.c1"])
        else:
            x = placed_chain.gate_x[index]
            cy = placed_chain.pad_contact_y[index]
            low = cy - R["Cnt.a"] / 2 - R["M1.c1"]
            high = cy + R["Cnt.a"] / 2 + R["M1.c1"]
        if where == "track":
            ty = track_y[net]
            low, high = min(low, ty - VIA_REACH), max(high, ty + VIA_REACH)
            vias.setdefault(net, []).append(x)
            d.via(x, ty)
        elif where == "rail":
            if net == "VSS":
                low = rail_vss[0]
            else:
                high = rail_vdd[1]
        elif where == "strap":
            low = rail_vss[0]
        elif where == "link":
            links.setdefault(net, []).append((x, low, high))
            continue
        # lengthen a short stub to meet the Metal1 area rule: towards the tracks, but a port
        # upwards, because BL has the channel free above it and BLB has N3's S0 stub below it
        short = snap_up(R["M1.d"] / STUB_WIDTH) - (high - low)
        if short > 0:
            if is_top and where != "port":
                low -= short
            else:
                high += short
        d.rect(METAL1, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high, net)
        if where == "port":
            d.rect(METAL1_PIN, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
            d.label(METAL1_TEXT, net, x, (low + high) / 2)

    # join the two ends of each internal node straight across the tracks
    for net, ends in links.items():
        xs = {round(x, 4) for x, _, _ in ends}
        if len(ends) != 2 or len(xs) != 1:
            raise LayoutError(f"internal node {net} is not two aligned contacts: {ends}")
        x = ends[0][0]
        d.rect(METAL1, x - STUB_WIDTH / 2, min(e[1] for e in ends),
               x + STUB_WIDTH / 2, max(e[2] for e in ends), net)

    # draw the Metal2 tracks with their labels
    for net, xs in vias.items():
        ty = track_y[net]
        half = R["Mn.a"] / 2
        x0 = min(xs) - VIA_HALF - R["Mn.c1"]
        x1 = max(xs) + VIA_HALF + R["Mn.c1"]
        d.rect(METAL2, x0, ty - half, x1, ty + half, net)
        label_x = (min(xs) + max(xs)) / 2
        if net == "WL":
            d.rect(METAL2_PIN, x0, ty - half, x1, ty + half)
        d.label(METAL2_TEXT, net, label_x, ty)

    # draw the VSS rail along the bottom and the VDD rail above the well
    d.rect(METAL1, 0.0, rail_vss[0], right, rail_vss[1], "VSS")
    d.rect(METAL1_PIN, 0.0, rail_vss[0], right, rail_vss[1])
    d.label(METAL1_TEXT, "VSS", right / 2, sum(rail_vss) / 2)
    d.rect(METAL1, well_left_top, rail_vdd[0], nwell_right, rail_vdd[1], "VDD")
    d.rect(METAL1_PIN, well_left_top, rail_vdd[0], nwell_right, rail_vdd[1])
    d.label(METAL1_TEXT, "VDD", (well_left_top + nwell_right) / 2, sum(rail_vdd) / 2)

    # draw the well over both pMOS rows: the upper part reaches left over N5 and
    # the lower part starts right of it
    well_low = min(p.activ_box[1] for p in (bot_p4, bot_p2)) - R["NW.c"]
    well_high = max(p.activ_box[3] for p in (top_p5p7p6, top_p1p0p3)) + R["NW.c"]
    well_step = max(bot_n2n5.activ_box[3] + R["NW.d"],
                    max(p.activ_box[3] for p in (bot_p4, bot_p2)) + R["NW.c"])
    d.rect(NWELL, well_left_top, well_step, nwell_right, well_high)
    d.rect(NWELL, well_left_bottom, well_low, nwell_right, well_step)

    d.check_spacing()
    missing = [port for port in PORTS if port not in d.net_labels]
    if missing:
        raise LayoutError(f"port {', '.join(missing)} has no label on metal")
    return d.cell


def draw_tie(d, x, y, substrate):
    """A well or substrate tie with one contact, centred on (x, y)."""
    d.rect(ACTIV, x - TIE_WIDTH / 2, y - TIE_HEIGHT / 2, x + TIE_WIDTH / 2, y + TIE_HEIGHT / 2)
    d.contact(x, y)
    if substrate:
        grow = TIE_PSD_GROW
        d.rect(PSD, x - TIE_WIDTH / 2 - grow, y - TIE_HEIGHT / 2 - grow,
               x + TIE_WIDTH / 2 + grow, y + TIE_HEIGHT / 2 + grow)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the RSP-14T cell layout.")
    parser.add_argument("--sizing", default="sizing/rsp14t.toml")
    parser.add_argument("--out", default="build/gds/rsp14t.gds")
    parser.add_argument("--cell", default=CELL, help="name of the top cell")
    args = parser.parse_args(argv)

    try:
        cell = build(load_sizing(args.sizing), args.cell)
    except (SizingError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"wrote {out}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
