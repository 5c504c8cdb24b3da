# test case: devices given as a number instead of a table
kit = "ihp-sg13g2"
cell = "rsp14t"
devices = 14
