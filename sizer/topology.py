"""RSP-14T connection table"""

# name: (kind, drain, gate, source); bulk is VDD for pmos and VSS for nmos
CONNECTIONS = {
    "P6": ("pmos", "a6", "S0", "VDD"),
    "P4": ("pmos", "Q", "QB", "a6"),
    "P3": ("pmos", "a3", "S1", "VDD"),
    "P2": ("pmos", "QB", "Q", "a3"),
    "P0": ("pmos", "a0", "Q", "VDD"),
    "P1": ("pmos", "S0", "S1", "a0"),
    "P7": ("pmos", "a7", "QB", "VDD"),
    "P5": ("pmos", "S1", "S0", "a7"),
    "N2": ("nmos", "Q", "QB", "VSS"),
    "N1": ("nmos", "QB", "Q", "VSS"),
    "N0": ("nmos", "S1", "QB", "VSS"),
    "N3": ("nmos", "S0", "Q", "VSS"),
    "N5": ("nmos", "BL", "WL", "Q"),
    "N4": ("nmos", "BLB", "WL", "QB"),
}

PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

STORAGE_NODES = ("Q", "QB", "S0", "S1")
