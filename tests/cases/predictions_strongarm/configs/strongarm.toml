name = "strongarm"

[[cell]]
name = "strongarm"
layout = ""
schematic = "build/netlist/strongarm.spice"

[[bench]]
name = "decision"
deck = "benches/decision.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
