# write_0 listed as a miss, for the wiring-allowance tests
[[miss]]
direction = "write_0"
reason = "S1 still runs beside S0 on Metal2 in this floorplan"
