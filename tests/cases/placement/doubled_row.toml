# a row name that the locked limits already use
[[separation]]
name = "p2_from_p3"
device = "P2"
from = ["P3"]
min_um = 1.5
