* RSP-14T vector list: write 1, read, write 0, read, hold
* The cell starts storing 0. Each step takes 2 ns. A write drives the bitlines through
* inverters of kit devices and a bench switch, with WL high from 0.2 to 1.2 ns of its step.
* A read opens the drivers, precharges both 20 fF bitlines to VDD until 0.3 ns of its step,
* leaves them floating and raises WL from 0.4 to 0.9 ns. The hold keeps WL low while the
* drivers set the bitlines to a 1. read_N_mv is BL - BLB as WL begins to fall, and
* stored_N_mv is Q - QB at the end of step N.

.param vdd=1.2 cbit=20f

vdd vdd 0 {vdd}

* word line: two writes and two reads, low in the hold
vwl wl 0 pwl(0 0 0.2n 0 0.22n {vdd} 1.2n {vdd} 1.22n 0
+ 2.4n 0 2.42n {vdd} 2.9n {vdd} 2.92n 0
+ 4.2n 0 4.22n {vdd} 5.2n {vdd} 5.22n 0
+ 6.4n 0 6.42n {vdd} 6.9n {vdd} 6.92n 0)

* driver inputs, an input at VDD pulls its bitline low: 1 in step 1, 0 in step 3, 1 in step 5
vin_bl in_bl 0 pwl(0 0 3.9n 0 3.95n {vdd} 7.9n {vdd} 7.95n 0)
vin_blb in_blb 0 pwl(0 {vdd} 3.9n {vdd} 3.95n 0 7.9n 0 7.95n {vdd})

* driver switches, closed in steps 1, 3 and 5
vdrive drive 0 pwl(0 {vdd} 1.9n {vdd} 1.95n 0 4.0n 0 4.05n {vdd} 5.9n {vdd} 5.95n 0 8.0n 0 8.05n {vdd})

* precharge switches, closed from the drivers' release to 0.3 ns of each read
vprecharge precharge 0 pwl(0 0 1.95n 0 2.0n {vdd} 2.3n {vdd} 2.31n 0
+ 5.95n 0 6.0n {vdd} 6.3n {vdd} 6.31n 0)

xdrive_bl_n drive_bl in_bl 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_bl_p drive_bl in_bl vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrive_blb_n drive_blb in_blb 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive_blb_p drive_blb in_blb vdd vdd sg13_lv_pmos w=4u l=0.13u
sdrive_bl drive_bl bl drive 0 bitswitch
sdrive_blb drive_blb blb drive 0 bitswitch
sprecharge_bl vdd bl precharge 0 bitswitch
sprecharge_blb vdd blb precharge 0 bitswitch
.model bitswitch sw vt={vdd/2} vh=0.1 ron=100 roff=1e15

cbl bl 0 {cbit}
cblb blb 0 {cbit}

xdut bl blb wl vdd 0 rsp14t

.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.s0)={vdd} v(xdut.s1)=0

.control
tran 2p 10n

* bitline difference as WL begins to fall in each read
meas tran bl_1 find v(bl) at=2.9n
meas tran blb_1 find v(blb) at=2.9n
meas tran bl_2 find v(bl) at=6.9n
meas tran blb_2 find v(blb) at=6.9n
let read_1_mv = 1000 * (bl_1 - blb_1)
let read_2_mv = 1000 * (bl_2 - blb_2)
echo read_1_mv = $&read_1_mv
echo read_2_mv = $&read_2_mv

* stored value at the end of each step
meas tran q_1 find v(xdut.q) at=1.99n
meas tran qb_1 find v(xdut.qb) at=1.99n
let stored_1_mv = 1000 * (q_1 - qb_1)
echo stored_1_mv = $&stored_1_mv
meas tran q_2 find v(xdut.q) at=3.99n
meas tran qb_2 find v(xdut.qb) at=3.99n
let stored_2_mv = 1000 * (q_2 - qb_2)
echo stored_2_mv = $&stored_2_mv
meas tran q_3 find v(xdut.q) at=5.99n
meas tran qb_3 find v(xdut.qb) at=5.99n
let stored_3_mv = 1000 * (q_3 - qb_3)
echo stored_3_mv = $&stored_3_mv
meas tran q_4 find v(xdut.q) at=7.99n
meas tran qb_4 find v(xdut.qb) at=7.99n
let stored_4_mv = 1000 * (q_4 - qb_4)
echo stored_4_mv = $&stored_4_mv
meas tran q_5 find v(xdut.q) at=9.99n
meas tran qb_5 find v(xdut.qb) at=9.99n
let stored_5_mv = 1000 * (q_5 - qb_5)
echo stored_5_mv = $&stored_5_mv
.endc
.end
