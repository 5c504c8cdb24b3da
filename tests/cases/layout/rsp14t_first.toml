# the feasibility sizing, committed before the sizing study, kept for the layout tests whose hand calculations assume it
kit = "ihp-sg13g2"
cell = "rsp14t"

[devices]
P6 = { w_um = 0.15, l_um = 0.13 }
P4 = { w_um = 0.15, l_um = 0.13 }
P3 = { w_um = 0.15, l_um = 0.13 }
P2 = { w_um = 0.15, l_um = 0.13 }
P0 = { w_um = 0.15, l_um = 0.13 }
P1 = { w_um = 0.15, l_um = 0.13 }
P7 = { w_um = 0.15, l_um = 0.13 }
P5 = { w_um = 0.15, l_um = 0.13 }
N2 = { w_um = 0.5, l_um = 0.13 }
N1 = { w_um = 0.5, l_um = 0.13 }
N0 = { w_um = 0.5, l_um = 0.13 }
N3 = { w_um = 0.5, l_um = 0.13 }
N5 = { w_um = 0.3, l_um = 0.13 }
N4 = { w_um = 0.3, l_um = 0.13 }
