name = "rsp14t"

[[cell]]
name = "rsp14t"
layout = "build/gds/rsp14t.gds"
schematic = "build/netlist/rsp14t.spice"

[[bench]]
name = "snm"
deck = "benches/snm.sp"

[[bench]]
name = "write_time"
deck = "benches/write_time.sp"

[[bench]]
name = "strike"
deck = "benches/strike.sp"
