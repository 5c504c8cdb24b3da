# an empty list of devices
[[separation]]
name = "n3_from_qb_nmos"
device = "N3"
from = []
min_um = 1.5
