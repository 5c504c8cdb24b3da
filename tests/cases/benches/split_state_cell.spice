* Stand-in for the RSP-14T cell with a stored difference of its own in each instance of the write-time bench
* While BLB is high (xdut, storing a 1) Q sits at 1.2 V and QB at {qb_storing_1}. While BLB is low
* (xdut_w1, storing a 0) QB sits at 1.2 V and Q at {q_storing_0}.
.subckt rsp14t BL BLB WL VDD VSS
bq q_level VSS v = v(BLB, VSS) > 0.6 ? 1.2 : {q_storing_0}
bqb qb_level VSS v = v(BLB, VSS) > 0.6 ? {qb_storing_1} : 1.2
rq q q_level 1k
rqb qb qb_level 1k
rs0 s0 qb_level 1k
rs1 s1 q_level 1k
rbl BL VSS 1meg
rwl WL VSS 1meg
.ends
