# a limit given as a boolean
[[separation]]
name = "n3_from_qb_nmos"
device = "N3"
from = ["N1", "N4"]
min_um = true
