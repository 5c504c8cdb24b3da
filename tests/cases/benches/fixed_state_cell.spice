* Stand-in for the RSP-14T cell whose storage nodes sit at fixed levels, for the benches' state check
* Q sits at {high} and QB at {low} while BLB is high, and the other way round while BLB is low,
* so that both instances of the write-time bench see the same stored difference.
.subckt rsp14t BL BLB WL VDD VSS
bq q_level VSS v = v(BLB, VSS) > 0.6 ? {high} : {low}
bqb qb_level VSS v = v(BLB, VSS) > 0.6 ? {low} : {high}
rq q q_level 1k
rqb qb qb_level 1k
rs0 s0 qb_level 1k
rs1 s1 q_level 1k
rbl BL VSS 1meg
rwl WL VSS 1meg
.ends
