# a miss without a reason, for the wiring-allowance tests
[[miss]]
direction = "write_1"
reason = " "
