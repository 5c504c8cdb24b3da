# a device listed twice
[[separation]]
name = "n3_from_qb_nmos"
device = "N3"
from = ["N1", "N4", "N1"]
min_um = 1.5
