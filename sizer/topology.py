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

# the 2 x 2 tile: its ports, and each copy's instance, row, column and tile nets in the order of PORTS
TILE_PORTS = ("BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS")
TILE = (
    ("X00", 0, 0, ("BL0", "BLB0", "WL0", "VDD", "VSS")),
    ("X01", 0, 1, ("BL1", "BLB1", "WL0", "VDD", "VSS")),
    ("X10", 1, 0, ("BL0", "BLB0", "WL1", "VDD", "VSS")),
    ("X11", 1, 1, ("BL1", "BLB1", "WL1", "VDD", "VSS")),
)

# StrongARM comparator: name: (kind, drain, gate, source), bulk as above
STRONGARM_CONNECTIONS = {
    "TAIL": ("nmos", "tail", "CLK", "VSS"),      # clocked tail
    "PAIR_P": ("nmos", "DP", "INP", "tail"),     # input device of INP
    "PAIR_N": ("nmos", "DN", "INN", "tail"),     # input device of INN
    "LATCH_NP": ("nmos", "XP", "XN", "DP"),      # latch nMOS above PAIR_P
    "LATCH_NN": ("nmos", "XN", "XP", "DN"),      # latch nMOS above PAIR_N
    "LATCH_PP": ("pmos", "XP", "XN", "VDD"),     # latch pMOS on XP
    "LATCH_PN": ("pmos", "XN", "XP", "VDD"),     # latch pMOS on XN
    "RESET_XP": ("pmos", "XP", "CLK", "VDD"),    # reset of the latch node XP
    "RESET_XN": ("pmos", "XN", "CLK", "VDD"),    # reset of the latch node XN
    "RESET_DP": ("pmos", "DP", "CLK", "VDD"),    # reset of the pair drain DP
    "RESET_DN": ("pmos", "DN", "CLK", "VDD"),    # reset of the pair drain DN
    "INV_NP": ("nmos", "OUTP", "XP", "VSS"),     # output inverter of XP, pull-down
    "INV_PP": ("pmos", "OUTP", "XP", "VDD"),     # output inverter of XP, pull-up
    "INV_NN": ("nmos", "OUTN", "XN", "VSS"),     # output inverter of XN, pull-down
    "INV_PN": ("pmos", "OUTN", "XN", "VDD"),     # output inverter of XN, pull-up
}

STRONGARM_PORTS = ("CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS")
