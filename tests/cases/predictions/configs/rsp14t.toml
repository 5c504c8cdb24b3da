name = "rsp14t"

[[bench]]
name = "snm"
deck = "benches/snm.sp"

[[bench]]
name = "write_time"
deck = "benches/write_time.sp"

[[bench]]
name = "strike"
deck = "benches/strike.sp"
