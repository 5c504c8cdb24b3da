# a top-level key that the check does not know
tolerance_um = 0.01

[[separation]]
name = "n0_from_q_nmos"
device = "N0"
from = ["N2", "N5"]
min_um = 1.5
