# no listed misses, for the wiring-allowance tests
