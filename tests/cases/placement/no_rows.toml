# a limits file with no separation rows
