# min_um left out
[[separation]]
name = "n0_from_q_nmos"
device = "N0"
from = ["N2", "N5"]
