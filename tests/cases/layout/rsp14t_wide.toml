# Wide devices with longer pull-ups, for DRC and LVS of the layout generator
kit = "ihp-sg13g2"
cell = "rsp14t"

[devices]
P6 = { w_um = 0.3, l_um = 0.2 }
P4 = { w_um = 0.3, l_um = 0.2 }
P3 = { w_um = 0.3, l_um = 0.2 }
P2 = { w_um = 0.3, l_um = 0.2 }
P0 = { w_um = 0.3, l_um = 0.2 }
P1 = { w_um = 0.3, l_um = 0.2 }
P7 = { w_um = 0.3, l_um = 0.2 }
P5 = { w_um = 0.3, l_um = 0.2 }
N2 = { w_um = 1.0, l_um = 0.13 }
N1 = { w_um = 1.0, l_um = 0.13 }
N0 = { w_um = 1.0, l_um = 0.13 }
N3 = { w_um = 1.0, l_um = 0.13 }
N5 = { w_um = 0.6, l_um = 0.13 }
N4 = { w_um = 0.6, l_um = 0.13 }
