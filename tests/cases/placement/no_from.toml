# the list of devices left out
[[separation]]
name = "n0_from_q_nmos"
device = "N0"
min_um = 1.5
