* Stand-in for the RSP-14T cell that keeps the stored value of its .ic, for the state check of strike_mc
* Q holds the level that .ic gives it on a large capacitor. QB sits at {qb_storing_1} while Q is high and
* at {qb_storing_0} while Q is low, S1 follows Q and S0 follows QB, so each instance of a bench shows
* the stored difference of its own stored value, whatever its bitlines.
.subckt rsp14t BL BLB WL VDD VSS
cq q VSS 1u
bqb qb_level VSS v = v(q, VSS) > 0.6 ? {qb_storing_1} : {qb_storing_0}
rqb qb qb_level 1k
bs1 s1_level VSS v = v(q, VSS)
rs1 s1 s1_level 1k
rs0 s0 qb_level 1k
rbl BL VSS 1meg
rblb BLB VSS 1meg
rwl WL VSS 1meg
.ends
