# a miss that names no write direction, for the wiring-allowance tests
[[miss]]
direction = "write_2"
reason = "no such direction"
