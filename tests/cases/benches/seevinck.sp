* RSP-14T static noise margin by Seevinck's noise sources
* xdut is the cell rewritten by sizer.seevinck: each gate on Q, QB, S0 or S1 sits behind
* a DC source set by the port NOISE, with the polarity that pushes the stored 1 to flip.
* The noise is swept up with WL low (hold), then with WL high and both bitlines at VDD
* (read). The margin is the noise at which Q falls through QB.

.param vdd=1.2

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0
vnoise noise 0 0

xdut bl blb wl vdd 0 noise rsp14t

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}

.control
op
let stored = v(xdut.q) - v(xdut.qb)
let held = stored ge 0.9 * v(vdd)
echo q_minus_qb_v = $&stored
* keep VDD in a variable, because vectors stay behind in the op plot
set supply = $&v(vdd)
if held
  * sweep the noise up with WL low
  dc vnoise 0 $supply 0.5m
  let hold_start = v(xdut.q)[0] - v(xdut.qb)[0]
  echo q_minus_qb_hold_v = $&hold_start
  if hold_start ge 0.9 * $supply
    meas dc noise_hold when v(xdut.q)=v(xdut.qb) cross=1
    let seevinck_hold_mv = noise_hold * 1000
    echo seevinck_hold_mv = $&seevinck_hold_mv
  else
    echo state lost: Q - QB is under 0.9 VDD at the start of the hold sweep and no hold figure is printed
  end

  * sweep it again with WL high; the access device lifts QB, so only the sign of Q - QB is held to
  alter vwl dc = $supply
  dc vnoise 0 $supply 0.5m
  let read_start = v(xdut.q)[0] - v(xdut.qb)[0]
  echo q_minus_qb_read_v = $&read_start
  if read_start gt 0
    meas dc noise_read when v(xdut.q)=v(xdut.qb) cross=1
    let seevinck_read_mv = noise_read * 1000
    echo seevinck_read_mv = $&seevinck_read_mv
  else
    echo state lost: QB is above Q at the start of the read sweep and no read figure is printed
  end
else
  echo state lost: Q - QB is under 0.9 VDD at zero noise and no figure is printed
end
.endc
.end
