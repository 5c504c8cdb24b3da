# min_um given as text
[[separation]]
name = "n0_from_q_nmos"
device = "N0"
from = ["N2", "N5"]
min_um = "1.5"
