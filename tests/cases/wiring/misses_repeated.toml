# write_1 listed twice, for the wiring-allowance tests
[[miss]]
direction = "write_1"
reason = "first entry"

[[miss]]
direction = "write_1"
reason = "second entry"
