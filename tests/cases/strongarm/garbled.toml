# test case: a table that is not TOML
kit = "ihp-sg13g2"
cell = "strongarm"

[devices]
PAIR_P = { w_um = 4.0, l_um = 0.26 }
PAIR_N = { w_um = 4.0, l_um = 0.26 }
LATCH_NP = { w_um = 1.0, l_um = 0.26 }
LATCH_NN = { w_um = 1.0, l_um = 0.26 }
LATCH_PP = { w_um = 1.0, l_um = 0.13 }
LATCH_PN = { w_um = 1.0, l_um = 0.13 }
RESET_XP = { w_um = 1.0, l_um = 0.13 }
RESET_XN = { w_um = 1.0, l_um = 0.13 }
RESET_DP = { w_um = 0.5, l_um = 0.13 }
RESET_DN = { w_um = 0.5, l_um = 0.13 }
INV_NP = { w_um = 0.5, l_um = 0.13 }
INV_PP = { w_um = 1.0, l_um = 0.13 }
INV_NN = { w_um = 0.5, l_um = 0.13 }
INV_PN = { w_um = 1.0, l_um = 0.13 }
TAIL = { w_um = 2.0, l_um =
