"""Toy RSP-14T cell for the placement check"""

import gdstk

from sizer.layout.rules import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2,
                                METAL2_TEXT, NWELL, PSD, TEXT, VIA1)

# size the toy devices in um from the lower left corner of their Activ
WIDTH = 0.5
DIFFUSION = 0.5
GATE = 0.2
INTERNAL = 0.6
SINGLE_LENGTH = DIFFUSION + GATE + DIFFUSION
STACK_LENGTH = DIFFUSION + GATE + INTERNAL + GATE + DIFFUSION
DEFAULT_GAP = 2.0

# place the sites from left to right, each with its nets and gates in order
SITES = (
    ("N2", ("Q", "N2", "VSS")),
    ("N0", ("S1", "N0", "VSS")),
    ("N5", ("BL", "N5", "Q")),
    ("P4", ("Q", "P4", "a6")),
    ("P6", ("a6", "P6", "VDD")),
    ("P7P5", ("VDD", "P7", "a7", "P5", "S1")),
    ("P0P1", ("VDD", "P0", "a0", "P1", "S0")),
    ("P2", ("QB", "P2", "a3")),
    ("P3", ("a3", "P3", "VDD")),
    ("N1", ("QB", "N1", "VSS")),
    ("N3", ("S0", "N3", "VSS")),
    ("N4", ("BLB", "N4", "QB")),
)

GATES = {
    "P6": "S0", "P4": "QB", "P3": "S1", "P2": "Q", "P0": "Q", "P1": "S1",
    "P7": "QB", "P5": "S0", "N2": "QB", "N1": "Q", "N0": "QB", "N3": "Q",
    "N5": "WL", "N4": "WL",
}


def site_origins(gaps=None, lifts=None):
    """Lower left corner of each site's Activ; gaps[site] is the gap to its left neighbour."""
    gaps = gaps or {}
    lifts = lifts or {}
    origins = {}
    x = 0.0
    for index, (site, columns) in enumerate(SITES):
        if index:
            x += gaps.get(site, DEFAULT_GAP)
        origins[site] = (x, lifts.get(site, 0.0))
        x += SINGLE_LENGTH if len(columns) == 3 else STACK_LENGTH
    return origins


def _rect(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _label(cell, text, x, y, layer):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def _contact(cell, x, y, net, text_layer=METAL1_TEXT):
    _rect(cell, x - 0.08, y - 0.08, x + 0.08, y + 0.08, CONT)
    _rect(cell, x - 0.15, y - 0.15, x + 0.15, y + 0.15, METAL1)
    if net is not None:
        _label(cell, net, x, y, text_layer)


def draw_cell(path, gaps=None, lifts=None, swap_n0_n3=False, edit_labels=None, top="rsp14t",
              open_a6=False, short_a0_a7=False):
    """Draw the toy cell into path and return its site origins and gate centres.

    Each device is named by one 63/0 label at the centre of its gate. edit_labels,
    when given, takes that map of name to list of points (um) and returns the
    labels to draw instead.
    """
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    origins = site_origins(gaps, lifts)
    gates = dict(GATES)
    sites = dict(SITES)

    # swap the routing of N0 and N3 while their labels stay in place
    if swap_n0_n3:
        gates["N0"], gates["N3"] = gates["N3"], gates["N0"]
        sites["N0"] = ("S0", "N0", "VSS")
        sites["N3"] = ("S1", "N3", "VSS")

    centres = {}
    for site, columns in sites.items():
        x0, y0 = origins[site]
        x = x0
        pmos = site.startswith("P")
        for column, name in enumerate(columns):
            if column % 2 == 0:
                length = DIFFUSION if column in (0, len(columns) - 1) else INTERNAL

                # contact the outer diffusions, leave a shared one floating in the stack
                if length == DIFFUSION:
                    text_layer = METAL1_PIN if name == "BL" else METAL1_TEXT
                    internal = name.startswith("a")
                    _contact(cell, x + length / 2, y0 + WIDTH / 2,
                             None if internal else name, text_layer)
                x += length
            else:
                _rect(cell, x, y0 - 0.2, x + GATE, y0 + 1.1, GATPOLY)
                _rect(cell, x - 0.05, y0 + 0.8, x + GATE + 0.05, y0 + 1.1, GATPOLY)
                _contact(cell, x + GATE / 2, y0 + 0.95, gates[name])
                centres[name] = (x + GATE / 2, y0 + WIDTH / 2)
                x += GATE
        _rect(cell, x0, y0, x, y0 + WIDTH, ACTIV)
        if pmos:
            _rect(cell, x0 - 0.2, y0 - 0.3, x + 0.2, y0 + WIDTH + 0.3, PSD)

    # join a6 and a3 across their gaps in Metal1
    joined = (("P2", "P3"),) if open_a6 else (("P4", "P6"), ("P2", "P3"))
    for left, right in joined:
        x_left = origins[left][0] + SINGLE_LENGTH - DIFFUSION / 2
        x_right = origins[right][0] + DIFFUSION / 2
        y = origins[left][1] + WIDTH / 2
        _rect(cell, x_left, y - 0.1, x_right, y + 0.1, METAL1)

    # contact the shared diffusions a7 and a0 and join them below the row
    if short_a0_a7:
        x_a7 = origins["P7P5"][0] + DIFFUSION + GATE + INTERNAL / 2
        x_a0 = origins["P0P1"][0] + DIFFUSION + GATE + INTERNAL / 2
        y = origins["P7P5"][1] + WIDTH / 2
        for x in (x_a7, x_a0):
            _contact(cell, x, y, None)
            _rect(cell, x - 0.1, y - 1.0, x + 0.1, y, METAL1)
        _rect(cell, x_a7 - 0.1, y - 1.0, x_a0 + 0.1, y - 0.8, METAL1)

    # run WL in Metal2 from N5 to N4
    y_wl = 2.0
    for name in ("N5", "N4"):
        x, y = centres[name][0], origins[name][1] + 0.95
        _rect(cell, x - 0.1, y - 0.1, x + 0.1, y + 0.1, VIA1)
        _rect(cell, x - 0.15, y - 0.15, x + 0.15, y_wl + 0.15, METAL2)
    _rect(cell, centres["N5"][0] - 0.15, y_wl - 0.15, centres["N4"][0] + 0.15, y_wl + 0.15, METAL2)
    _label(cell, "WL", centres["N5"][0], y_wl, METAL2_TEXT)

    # cover the pMOS with one NWell and tie it and the substrate below the row
    x_well0 = origins["P4"][0] - 0.6
    x_well1 = origins["P3"][0] + SINGLE_LENGTH + 0.6
    _rect(cell, x_well0, -2.2, x_well1, 1.6, NWELL)
    _rect(cell, x_well0 + 0.4, -1.9, x_well0 + 1.0, -1.3, ACTIV)
    _contact(cell, x_well0 + 0.7, -1.6, "VDD")
    x_tie = origins["N2"][0]
    _rect(cell, x_tie, -1.9, x_tie + 0.6, -1.3, ACTIV)
    _rect(cell, x_tie - 0.2, -2.1, x_tie + 0.8, -1.1, PSD)
    _contact(cell, x_tie + 0.3, -1.6, "VSS")

    # name each device at its gate on the TEXT layer
    labels = {name: [point] for name, point in centres.items()}
    if edit_labels is not None:
        labels = edit_labels(labels)
    for name, points in labels.items():
        for x, y in points:
            _label(cell, name, x, y, TEXT)

    library.write_gds(str(path))
    return {"origins": origins, "centres": centres}
