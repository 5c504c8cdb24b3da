# An odd multiple of 5 nm in every width and length, for DRC and LVS of the layout generator
kit = "ihp-sg13g2"
cell = "rsp14t"

[devices]
P6 = { w_um = 0.155, l_um = 0.295 }
P4 = { w_um = 0.365, l_um = 0.205 }
P3 = { w_um = 0.255, l_um = 0.135 }
P2 = { w_um = 0.365, l_um = 0.205 }
P0 = { w_um = 0.255, l_um = 0.175 }
P1 = { w_um = 1.215, l_um = 0.145 }
P7 = { w_um = 0.155, l_um = 0.295 }
P5 = { w_um = 0.255, l_um = 0.175 }
N2 = { w_um = 0.595, l_um = 0.135 }
N1 = { w_um = 2.995, l_um = 0.135 }
N0 = { w_um = 0.305, l_um = 0.145 }
N3 = { w_um = 0.305, l_um = 0.255 }
N5 = { w_um = 0.435, l_um = 0.135 }
N4 = { w_um = 1.785, l_um = 0.165 }
