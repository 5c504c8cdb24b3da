# an entry that is not TOML, for the wiring-allowance tests
[[miss]
direction = "write_1"
