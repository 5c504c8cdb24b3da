* RSP-14T write trip point from a slow bitline ramp
* The cell starts from Q = 1 with WL low, and the stored state is checked at 10 ns.
* WL rises at 20 ns, and from 50 ns BL falls linearly from VDD to 0 while BLB stays
* at VDD. The trip is the BL voltage at the time Q falls through QB. The ramp runs
* over 100 us and then over 1 ms, to show how far the ramp rate still moves it.

.param vdd=1.2

vdd vdd 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 pwl(0 0 20n 0 20.1n {vdd})
vbl bl 0 pwl(0 {vdd} 50n {vdd} 100.05u 0)

xdut bl blb wl vdd 0 rsp14t

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}

.control
* ramp over 100 us; a 50 ns step moves BL by 0.6 mV, and the solver shortens it at the flip
tran 50n 100.05u
meas tran q_hold find v(xdut.q) at=10n
meas tran qb_hold find v(xdut.qb) at=10n
meas tran q_read find v(xdut.q) at=45n
meas tran qb_read find v(xdut.qb) at=45n
let stored = q_hold - qb_hold
let read_start = q_read - qb_read
echo q_minus_qb_v = $&stored
echo q_minus_qb_read_v = $&read_start
if stored ge 0.9 * v(vdd)[0]
  meas tran bl_flip find v(bl) when v(xdut.q)=v(xdut.qb) cross=1
  let trip_mv = bl_flip * 1000
  echo write_trip_ramp_100us_mv = $&trip_mv
else
  echo state lost: Q - QB is under 0.9 VDD with WL low and no figure is printed
end

* ramp over 1 ms, keeping VDD in a variable for the new source values
let supply_v = v(vdd)[0]
set supply = $&supply_v
alter @vbl[pwl] = [ 0 $supply 50n $supply 1.00005m 0 ]
tran 500n 1.00005m
meas tran q_hold find v(xdut.q) at=10n
meas tran qb_hold find v(xdut.qb) at=10n
meas tran q_read find v(xdut.q) at=45n
meas tran qb_read find v(xdut.qb) at=45n
let stored = q_hold - qb_hold
let read_start = q_read - qb_read
echo q_minus_qb_v = $&stored
echo q_minus_qb_read_v = $&read_start
if stored ge 0.9 * v(vdd)[0]
  meas tran bl_flip find v(bl) when v(xdut.q)=v(xdut.qb) cross=1
  let trip_mv = bl_flip * 1000
  echo write_trip_ramp_1ms_mv = $&trip_mv
  echo write_trip_ramp_mv = $&trip_mv
else
  echo state lost: Q - QB is under 0.9 VDD with WL low and no figure is printed
end
.endc
.end
