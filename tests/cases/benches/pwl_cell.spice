* Stand-in for the RSP-14T cell with piecewise-linear storage nodes, for the write-time bench's hand check
* The node that a write raises follows a ramp from {start_0} to {end_0} when BLB is high (a 0 written)
* and from {start_1} to {end_1} when BL is high (a 1 written); its partner falls as it rises.
.subckt rsp14t BL BLB WL VDD VSS
vramp_0 ramp_0 VSS pwl(0 0 {start_0} 0 {end_0} 1.2)
vramp_1 ramp_1 VSS pwl(0 0 {start_1} 0 {end_1} 1.2)
bqb qb VSS v = v(BLB, VSS) / 1.2 * v(ramp_0, VSS) + v(BL, VSS) / 1.2 * (1.2 - v(ramp_1, VSS))
bq q VSS v = v(BL, VSS) / 1.2 * v(ramp_1, VSS) + v(BLB, VSS) / 1.2 * (1.2 - v(ramp_0, VSS))
rs0 s0 VSS 1meg
rs1 s1 VSS 1meg
.ends
