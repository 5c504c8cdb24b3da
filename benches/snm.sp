* RSP-14T static noise margin from the butterfly of the two tied halves
* The closed cell xdut holds the stored state. In xdut_qs, Q and S1 are forced
* together to x and QB is read; in xdut_qbs, QB and S0 are forced together and
* Q is read. The halves are swept with WL low (hold), then with WL high and both
* bitlines at VDD (read). The post script takes the largest square of each pair.

.param vdd=1.2

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
vx x 0 0

xdut bl blb wl vdd 0 rsp14t
xdut_qs bl blb wl vdd 0 rsp14t
xdut_qbs bl blb wl vdd 0 rsp14t

* force each half's two inputs to x
vforce_q xdut_qs.q x 0
vforce_s1 xdut_qs.s1 x 0
vforce_qb xdut_qbs.qb x 0
vforce_s0 xdut_qbs.s0 x 0

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}

.control
op
let stored = v(xdut.q) - v(xdut.qb)
let held = stored ge 0.9 * v(vdd)
echo q_minus_qb_v = $&stored
* keep VDD in a variable, because vectors stay behind in the op plot
set supply = $&v(vdd)
if held
  dc vx 0 $supply 2m
  wrdata snm_hold.txt v(xdut_qs.qb) v(xdut_qbs.q)
  alter vwl dc = $supply
  dc vx 0 $supply 2m
  wrdata snm_read.txt v(xdut_qs.qb) v(xdut_qbs.q)
else
  echo state lost: Q - QB is under 0.9 VDD before the sweeps and no figure is printed
end
.endc
.end
