# a device name that the connection table does not have
[[separation]]
name = "n0_from_q_nmos"
device = "N0"
from = ["N2", "N6"]
min_um = 1.5
