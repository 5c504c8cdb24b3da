# Long devices and unequal stacks, for DRC and LVS of the layout generator
kit = "ihp-sg13g2"
cell = "rsp14t"

[devices]
P6 = { w_um = 0.15, l_um = 0.5 }
P4 = { w_um = 0.15, l_um = 0.5 }
P3 = { w_um = 0.15, l_um = 0.5 }
P2 = { w_um = 0.15, l_um = 0.5 }
P0 = { w_um = 0.15, l_um = 0.5 }
P1 = { w_um = 0.3, l_um = 0.5 }
P7 = { w_um = 0.5, l_um = 0.2 }
P5 = { w_um = 0.15, l_um = 0.5 }
N2 = { w_um = 0.5, l_um = 0.25 }
N1 = { w_um = 0.5, l_um = 0.25 }
N0 = { w_um = 0.5, l_um = 0.25 }
N3 = { w_um = 0.5, l_um = 0.25 }
N5 = { w_um = 0.45, l_um = 0.13 }
N4 = { w_um = 0.45, l_um = 0.13 }
