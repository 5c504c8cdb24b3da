* Stand-in for the RSP-14T cell whose QB and S0 move to set levels 1 ns after the start, for the strike benches' flip rule
* Q holds the level that .ic gives it on a large capacitor, and S1 follows Q. Before 1 ns, QB and S0 sit
* at the rail opposite Q. After 1 ns they sit at {qb_late_1} and {s0_late_1} while Q is high, and at
* {qb_late_0} and {s0_late_0} while Q is low, so the end of the window shows the state that a test sets.
.subckt rsp14t BL BLB WL VDD VSS
cq q VSS 1u
bqb qb_level VSS v = v(q, VSS) > 0.6 ? (time > 1n ? {qb_late_1} : 0) : (time > 1n ? {qb_late_0} : 1.2)
rqb qb qb_level 1k
bs0 s0_level VSS v = v(q, VSS) > 0.6 ? (time > 1n ? {s0_late_1} : 0) : (time > 1n ? {s0_late_0} : 1.2)
rs0 s0 s0_level 1k
bs1 s1_level VSS v = v(q, VSS)
rs1 s1 s1_level 1k
rbl BL VSS 1meg
rblb BLB VSS 1meg
rwl WL VSS 1meg
.ends
