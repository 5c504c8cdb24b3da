"""SG13G2 layout rules and layers"""

import math

# layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXT = (63, 0)
PRBOUNDARY = (189, 4)

# drawing grid in um
GRID = 0.005

# rule values in um (areas in um2), keyed by the rule names of the SG13G2 layout rules
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space or notch
    "Act.c": 0.23,    # Activ drain/source extension
    "Act.d": 0.122,   # Activ area
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space or notch
    "Gat.c": 0.18,    # GatPoly extension over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Gat.e": 0.09,    # GatPoly area
    "Cnt.a": 0.16,    # Cont width, exact
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "Cnt.g1": 0.09,   # pSD space to Cont on nSD-Activ
    "Cnt.g2": 0.09,   # pSD overlap of Cont on pSD-Activ
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space or notch
    "M1.c": 0.00,     # Metal1 enclosure of Cont
    "M1.c1": 0.05,    # Metal1 endcap enclosure of Cont
    "M1.d": 0.09,     # Metal1 area
    "V1.a": 0.19,     # Via1 width, exact
    "V1.b": 0.22,     # Via1 space
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 endcap enclosure of Via1
    "Mn.a": 0.20,     # Metal2 width
    "Mn.b": 0.21,     # Metal2 space or notch
    "Mn.c": 0.005,    # Metal2 enclosure of Via1
    "Mn.c1": 0.05,    # Metal2 endcap enclosure of Via1
    "Mn.d": 0.144,    # Metal2 area
    "V2.a": 0.19,     # Via2 width, exact (Vn.a)
    "V2.b": 0.22,     # Via2 space (Vn.b)
    "V2.c": 0.005,    # Metal2 enclosure of Via2 (Vn.c)
    "V2.c1": 0.05,    # Metal2 endcap enclosure of Via2 (Vn.c1)
    "NW.a": 0.62,     # NWell width
    "NW.b": 0.62,     # NWell space
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to N+Activ
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "NW.f": 0.24,     # NWell space to substrate tie
    "pSD.a": 0.31,    # pSD width
    "pSD.b": 0.31,    # pSD space
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.i": 0.30,    # pSD enclosure of PFET gate
    "pSD.j": 0.30,    # pSD space to NFET gate
    "pSD.k": 0.25,    # pSD area
}


def snap(value):
    """Round a coordinate to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    """Round a coordinate up to the drawing grid."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


class GridError(ValueError):
    pass


def on_grid(value):
    """Return a coordinate that lies on the drawing grid, refusing one that does not."""
    snapped = snap(value)
    if abs(value - snapped) > 1e-6:
        raise GridError(f"{value:.6f} um is off the {GRID * 1000:g} nm grid")
    return snapped


def span(centre, size):
    """Low and high edge of a size drawn about a centre on the grid.

    A size of an odd number of grid steps cannot be centred, so it reaches one step
    further above the centre than below it. Shapes that meet its edges take them from here.
    """
    below = math.floor(size / 2 / GRID + 1e-6) * GRID
    return round(centre - below, 6), round(centre - below + size, 6)
