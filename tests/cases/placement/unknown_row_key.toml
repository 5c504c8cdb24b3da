# a row key that the check does not know (max_um instead of min_um)
[[separation]]
name = "n0_from_q_nmos"
device = "N0"
from = ["N2", "N5"]
max_um = 1.5
