* RSP-14T strike on the two candidate weakest node-states, one mismatch sample a run
* xdut stores a 1 (QB = S0 = 0) and xdut_q0 stores a 0 (Q = S1 = 0), and each has the node
* at 0 V pushed up by the double exponential I0 (exp(-t/tau_a) - exp(-t/tau_b)) from the
* onset at 100 ps. Which of the two is weaker depends on the layout's asymmetry, so both
* are struck. The stored state is checked at 90 ps, and the window runs 2.1 ns past
* the onset.

.param vdd=1.2 charge=24f tau_a=200p tau_b=50p onset=100p
.param i0={charge/(tau_a-tau_b)}

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 0

xdut bl blb wl vdd 0 rsp14t
xdut_q0 bl blb wl vdd 0 rsp14t

* strike currents, each pushing the named net up
istrike_qb 0 xdut.qb exp(0 {i0} {onset} {tau_b} {onset} {tau_a})
istrike_q 0 xdut_q0.q exp(0 {i0} {onset} {tau_b} {onset} {tau_a})

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s0)=0 v(xdut.s1)={vdd}
.ic v(xdut_q0.q)=0 v(xdut_q0.qb)={vdd} v(xdut_q0.s0)={vdd} v(xdut_q0.s1)=0

.control
save v(vdd) v(xdut.q) v(xdut.qb) v(xdut.s0) v(xdut.s1) v(xdut_q0.q) v(xdut_q0.qb) v(xdut_q0.s0) v(xdut_q0.s1)
let window_end = 2.2n
tran 1p $&window_end

* refuse a run that stopped before the end of its window
let stopped = time[length(time) - 1]
if stopped lt window_end - 1p
  echo "error: the transient stopped at $&stopped s, before the end of its window"
  quit 1
end

* check both stored values 10 ps before the onset
let good = 0.9 * v(vdd)[0]
meas tran q_qb_before find v(xdut.q) at=90p
meas tran qb_qb_before find v(xdut.qb) at=90p
meas tran s0_qb_before find v(xdut.s0) at=90p
meas tran s1_qb_before find v(xdut.s1) at=90p
meas tran q_q_before find v(xdut_q0.q) at=90p
meas tran qb_q_before find v(xdut_q0.qb) at=90p
meas tran s0_q_before find v(xdut_q0.s0) at=90p
meas tran s1_q_before find v(xdut_q0.s1) at=90p
let held_qb = (q_qb_before - qb_qb_before ge good) and (s1_qb_before - s0_qb_before ge good)
let held_q = (qb_q_before - q_q_before ge good) and (s0_q_before - s1_q_before ge good)
let stored_1 = q_qb_before - qb_qb_before
let stored_0 = qb_q_before - q_q_before
echo q_minus_qb_v = $&stored_1
echo qb_minus_q_v = $&stored_0

if held_qb and held_q
  * a copy holds only when both stored differences are still 0.9 VDD at the end
  let last = length(time) - 1
  let kept_qb = (v(xdut.q)[last] - v(xdut.qb)[last] ge good) and (v(xdut.s1)[last] - v(xdut.s0)[last] ge good)
  let kept_q = (v(xdut_q0.qb)[last] - v(xdut_q0.q)[last] ge good) and (v(xdut_q0.s0)[last] - v(xdut_q0.s1)[last] ge good)
  let flip_qb_stored_1 = 1 - kept_qb
  let flip_q_stored_0 = 1 - kept_q
  let flip_weakest = flip_qb_stored_1 or flip_q_stored_0
  meas tran qb_high max v(xdut.qb) from=100p to=$&window_end
  meas tran q_high max v(xdut_q0.q) from=100p to=$&window_end
  let qb_stored_1_excursion_mv = (qb_high - qb_qb_before) * 1000
  let q_stored_0_excursion_mv = (q_high - q_q_before) * 1000
  echo flip_qb_stored_1 = $&flip_qb_stored_1
  echo flip_q_stored_0 = $&flip_q_stored_0
  echo flip_weakest = $&flip_weakest
  echo qb_stored_1_excursion_mv = $&qb_stored_1_excursion_mv
  echo q_stored_0_excursion_mv = $&q_stored_0_excursion_mv
else
  echo state lost: a copy does not hold its stored value before the strike and no figure is printed
end
.endc
.end
