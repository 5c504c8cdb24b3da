* RSP-14T write trip point from a bitline sweep
* The stored state is checked with WL low. WL and BLB are then held at VDD and BL
* is swept down from VDD, so the DC solution follows the stored 1 until the cell
* flips. The write margin is the BL voltage at which Q falls through QB.

.param vdd=1.2

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xdut bl blb wl vdd 0 rsp14t

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}

.control
op
let stored = v(xdut.q) - v(xdut.qb)
let held = stored ge 0.9 * v(vdd)
echo q_minus_qb_v = $&stored
* keep VDD in a variable, because vectors stay behind in the op plot
set supply = $&v(vdd)
if held
  alter vwl dc = $supply
  dc vbl $supply 0 -0.5m
  let read_start = v(xdut.q)[0] - v(xdut.qb)[0]
  echo q_minus_qb_read_v = $&read_start
  meas dc bl_flip find v(bl) when v(xdut.q)=v(xdut.qb) cross=1
  let write_margin_mv = bl_flip * 1000
  echo write_margin_mv = $&write_margin_mv
  wrdata write_trip.txt v(xdut.q) v(xdut.qb)
else
  echo state lost: Q - QB is under 0.9 VDD with WL low and no figure is printed
end
.endc
.end
